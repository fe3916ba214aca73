# Stride

Stride is the front-end channel of a wearable ECG and EMG patch chip. It is a
capacitively coupled biopotential amplifier on IHP SG13G2, built from
sg13_lv devices, that gives 34 dB and at least 1 kHz of bandwidth into the
5 pF sampling capacitor of an ADC, from a 1.0 V supply and under 1.5 uW. Its
OTA has two stages with hybrid frequency compensation: three unbalanced pfet
pairs in weak inversion set the share of signal current that returns through
the compensation capacitor and the source of a common-gate device.

The project holds two channels. The unchopped channel (stride_channel) is
signed off at four corners with its OTA drawn and extracted. It meets every
row but noise, which is out of reach with its input gates DC-coupled to
Tohm nodes, and its pseudo-resistors are still on sg13_hv devices, a listed
departure. The chopped channel (stride_chop_channel) is the noise fix: the
input is chopped at 16.384 kHz ahead of the input capacitors, the OTA
carries a drain chopper that demodulates inside its first stage, and a DC
servo sets the high-pass corner. It is a first cut, judged at tt, on
schematic transistors with a small clock controller in synthesised logic.

## 1 Block diagrams

### 1.1 Unchopped channel

The unchopped channel is shown below. Each block is one hand-written SPICE subcircuit
in cells/. The OTA is also drawn (layout/stride_ota.py, a klayout.db script
on the kit's PCells), and its extracted netlist is what the channel
benches simulate.

```
            Cin            Cf || Rpr
  inn ----||----+--------||--/\/\----+
                | gn                 |
                +--(-)  stride_ota   |
                       first stage --+-- Cc --> x
                       second stage -+------------ out (5 pF ADC)
                +--(+)
  inp ----||----+--------||--/\/\--+
            Cin  gp        Cf || Rpr|
                                    ref <-- stride_ref (rhigh divider, cap_cmim)
  iref (10 nA) --> stride_bias --> pb, pc, nc to the OTA
                               --> isnk, isrc --> stride_prbias --> bp, bn to Rpr
```

The blocks and their ports are listed in the following table.

| Block | Ports | Function |
|---|---|---|
| stride_bias | vdd vss iref pb pc nc isnk isrc | cascoded mirrors of the 10 nA reference |
| stride_ota | vdd vss inp inn pb pc nc out | three pfet pairs with single tails, mirror load and common-gate device, nmos second stage with cascoded load, Cc from out to x |
| stride_fb | in g f vdd vss bp bn | Cin, Cf and the bias-controlled pseudo-resistor |
| stride_prbias | vdd vss ref isnk isrc bp bn | replicas that set the pseudo-resistor gates from ref |
| stride_ref | vdd vss ref | rhigh divider at 0.36 of the supply, cap_cmim decoupling |
| stride_channel | vdd vss inp inn iref out ref | the channel |

### 1.2 Chopped channel

The chopped channel is shown below. Each analog block is one hand-written
SPICE subcircuit in cells/, and the clock controller is
rtl/stride_chop_ctrl.sv, synthesised onto the kit's sg13g2 cells.

```
                 CHin          Cin 10 pF
  inp --+-- X ---- cp ---||--+---- gp --+------------------+
  inn --+-- X ---- cn ---||--+---- gn --|  stride_ota_chop |-- out (5 pF ADC)
                             |          |  drain, mirror   |
                   Rb to ref +          |  choppers, Cc    |
                             |          +------------------+
                             +--||-- Cf 200 fF --- X CHfb --- out, ref
                             +--||-- C_dsl 5 pF -- X CHdsl -- vdp, vdn <-- stride_dsl <-- out, ref
                                                                            ^ settle
  clk 32.768 kHz --> stride_chop_ctrl --> chop --> stride_clkdrv --> p1 p1b p2 p2b (every X)
  rst_n ----------^        ^ ovld <-- stride_ovld <-- out
```

In phase 1 inp reaches gp, out drives the Cf on gn and vdp the C_dsl on gp.
In phase 2 every chopper exchanges its pairs and the OTA's drain chopper
inverts the OTA, so out less ref follows inp less inn in both phases. The
flicker noise and offset of the input pairs, the mirror, Rb and the drain
switches sit at 16.384 kHz, outside the band. The blocks and their ports
are listed in the following table.

| Block | Ports | Function |
|---|---|---|
| stride_chop_ctrl | vdd vss clk rst_n ovld chop settle | chopping phase at half the clock, settle held for 32 clock edges after reset or an overload |
| stride_clkdrv | vdd vss chop p1 p1b p2 p2b | two non-overlapping phases with their complements, 14 ns gap at tt |
| stride_chopper | vdd vss a b ya yb p1 p1b p2 p2b | four transmission gates (CHin, CHfb, CHdsl) |
| stride_ota_chop | vdd vss inp inn pb pc nc p1 p1b p2 p2b out | stride_ota at twice its first-stage current, with six drain switches a phase and a chopped mirror |
| stride_rb | g ref vdd vss pb | balanced pseudo-resistor of about 1 Gohm from an OTA input to ref |
| stride_dsl | vdd vss out ref settle p1 p1b p2 p2b pb vdp vdn | Gm-C servo of out less ref with chopped class-AB buffers, time constant cut while settle is high |
| stride_ovld | vdd vss out pb ovld | window comparator that restarts the settle count after an electrode step |
| stride_chop_core | vdd vss inp inn iref p1 p1b p2 p2b settle out fb ref pb | choppers, capacitors, OTA, input bias and servo, with the OTA output (out) apart from the node it feeds back (fb) |
| stride_chop_channel | vdd vss inp inn iref clk rst_n out ref | the chopped channel: stride_chop_core with out and fb joined, the controller, the phase driver and the overload comparator |

## 2 Results

### 2.1 Unchopped channel

The channel benches simulate the extracted OTA (drawn, DRC clean, LVS
matched) inside the schematic channel, whose other blocks have estimated
wire loads. Every figure below is the worst over the corners tt, ss_cold,
ss_hot and ff_hot unless a corner is named. The last column names the run:
"stride run" is `signoff run signoff/stride.toml`, "OTA run" is
`signoff run signoff/stride_ota.toml`, "step run" is `signoff run
signoff/stride_step.toml` and "schematic run" is `signoff run
signoff/stride_schematic.toml`, all of 2026-12-26 on the committed netlists
and layout. Every row is taken with the load capacitors on out and ref
connected at all times and with no common-mode interference on the
electrodes. The Stride biopotential channel datasheet, section 4, says how
an ADC may sample out and ref, and that no common-mode input range is
specified.

| Row | Limit | Worst | Where | Range | Status | Source | Run |
|---|---|---|---|---|---|---|---|
| gain | 33 to 34.5 dB | 33.85 dB | ss_hot | 33.85 to 33.93 dB | met | extracted OTA | stride run, channel_ac |
| bandwidth | at least 1 kHz | 2609 Hz | ss_hot | 2609 to 3191 Hz | met | extracted OTA | stride run, channel_ac |
| bandwidth_stretch | at least 2 kHz | 2609 Hz | ss_hot | 2609 to 3191 Hz | met (stretch) | extracted OTA | stride run, channel_ac |
| highpass | at most 2 Hz | 0.814 Hz | ff_hot | 0.368 to 0.814 Hz | met | extracted OTA | stride run, channel_ac |
| highpass_margin (own row) | at most 1.8 Hz | 0.814 Hz | ff_hot | 0.368 to 0.814 Hz | met | extracted OTA | stride run, channel_ac |
| highpass_schematic (own row) | at most 1.8 Hz | 0.911 Hz | ff_hot | 0.433 to 0.911 Hz | met | schematic OTA | schematic run, channel_ac |
| highpass_crossings (own row), the four corners and the nine other crossings of supply and temperature with tt, ss and ff and their own passives | at most 2 Hz | 1.637 Hz | ff with bcs passives, 0.9 V, 0 C | 0.414 to 1.637 Hz | met | schematic OTA | schematic run, channel_ac |
| noise, 1 Hz to 1 kHz | at most 10 uVrms | 157.8 uVrms | ss_hot | 138.7 to 157.8 uVrms | missed, out of reach (pending) | extracted OTA | stride run, channel_noise |
| noise_stretch | at most 5 uVrms | 157.8 uVrms | ss_hot | 138.7 to 157.8 uVrms | missed (stretch) | extracted OTA | stride run, channel_noise |
| ota_phase_margin, 2 to 10 pF | at least 45 deg | 100.4 deg | ff_hot, 10 pF | 100.4 to 111.3 deg | met | extracted OTA | stride run, ota_loop |
| ota_phase_margin_mismatch | at least 45 deg | 97.2 deg | ff_hot, 10 pF, sample 25 | 97.2 to 113.6 deg | met | extracted OTA | stride run, ota_loop |
| ota_drawn_phase_margin (own row), 2 to 10 pF | at least 45 deg | 100.5 deg | ff_hot, 10 pF | 100.5 to 111.3 deg | met | extracted OTA, bias from kit devices in the bench | OTA run, ota_drawn_loop |
| loop_phase_margin, 2 to 10 pF | at least 45 deg | 90.4 deg | ff_hot, 10 pF | 90.4 to 91.0 deg | met | extracted OTA | stride run, channel_loop |
| output_level | -100 to 100 mV | 26.6 mV | ff_hot | -3.46 to 26.6 mV | met | extracted OTA | stride run, channel_op |
| output_level_mismatch | -100 to 100 mV | 49.0 mV | ff_hot, sample 16 | -19.2 to 49.0 mV over 119 of 120 values | missed: sample 13 at ss_cold finds no operating point (pending) | extracted OTA | stride run, channel_op |
| reference_ratio | 0.35 to 0.5 | 0.360 | | 0.360 | met | schematic | stride run, channel_op |
| headroom (saturation margin) | at least 0 mV | 12.2 mV | ss_hot | 12.2 to 86.8 mV | met | extracted OTA | stride run, channel_op |
| tail_margin_mismatch (own row) | at least 0 mV | 33.9 mV | ss_cold, sample 11 | 29 of 30 samples | missed: sample 13 finds no operating point (pending) | extracted OTA | stride run, channel_op |
| power, tt | at most 1.5 uW | 0.784 uW | tt | | met | extracted OTA | stride run, channel_tran |
| function (100 Hz sine) | 33 to 34.5 dB | 33.83 dB | ss_hot | 33.83 to 33.92 dB | met | extracted OTA | stride run, channel_tran |
| function_ecg, tt | 33 to 34.5 dB | 33.69 dB | tt | | met | extracted OTA | stride run, channel_ecg |
| model_agreement | at most 15% | 0.95% | ff_hot | 0.65 to 0.95% | met | model against extracted OTA | stride run, model_fit |
| model_highpass (own row) | at most 2 Hz | 0.784 Hz | ff_hot | 0.334 to 0.784 Hz | met | model | stride run, model_fit |
| model_highpass_agreement (own row) | at most 15% | 14.1% | ss_hot | 3.6 to 14.1% | met | model against extracted OTA | stride run, model_fit |
| leakage_offset (own row) | -10 to 10 mV | -0.51 mV | ss_hot | -0.51 to -0.05 mV | met | schematic | stride run, fb_rpr |
| rhigh_thermal_noise (own row) | 0.9 to 1.1 | 1.00 | | 1.00 | met | schematic | stride run, ref_op |
| step_dead_time (own row), +300 mV on inp with 0 or +300 mV on inn, ss_cold and ss_hot. The dead time runs from the end of the step's 1 ms edge until out stays within 100 mV of ref with every tail of the OTA saturated. It does not cover the input pairs' own devices. | at most 10 s | 2.32 s | ss_cold, 0 V on inn | 1.14 s (ss_hot) to 2.32 s | met | extracted OTA | step run, channel_step |
| step_dead_time_tt (own row), -300 mV on inn, dead time as in step_dead_time | at most 10 s | 0.187 s | tt | | met | extracted OTA | step run, channel_step |
| step_dead_time_ff_hot (own row), -300 mV on inp and +300 mV on inn, dead time as in step_dead_time | at most 10 s | 0.144 s | ff_hot | | met | extracted OTA | step run, channel_step |
| power_up_time (own row), from the start of a 10 us supply ramp until out stays within 0.2 V of ref with every tail of the OTA saturated | at most 10 s | 2.87 s | ss_cold | 3.5 us (tt) to 2.87 s | met | extracted OTA | step run, channel_powerup |

The drawn OTA covers 8571 um2 with zero DRC errors and an LVS match, and
its layout passes the project's own LU.b and wide-metal spacing checks
(`make rules`). Its picture is doc/figures/stride_ota_layout.png.

The extracted OTA draws about a quarter less gate current than the
schematic, because Magic's netlist sets the kit's post-layout flag, which
shortens the overlap length and with it the overlap tunnelling (design
failure notes, note 17). The high-pass corner with the schematic OTA is
therefore the design figure. The own row highpass_schematic holds it to
1.8 Hz at the four locked corners (at most 0.911 Hz, schematic run), and the
own row highpass_crossings holds it to the specification's 2 Hz at those
corners and at the nine other crossings of 0.9 and 1.1 V with 0 and 70 C,
tt, ss and ff transistors each with their own passives (at most 1.637 Hz,
at ff with bcs passives, 0.9 V and 0 C, schematic run).

After a negative step on inp the gain recovers more slowly than the dead
time, and at ss_hot it fails to come back within 1 dB until well after the
dead time ends.

CI runs the longest electrode-step cases of each corner. All nine
cases at every corner (`make step`), the shortest bench of each block at the
crossings (`make crossings`) and ota_loop and channel_op at 200 mismatch
samples at ss_cold and ff_hot (`make mismatch`) run outside CI, and each
writes its results, failures too, to doc/records through
scripts/record_runs.py.

The Verilog-A model of the channel (models/stride_channel.va, compiled by
OpenVAF) is fitted at each corner from block runs of the OTA, the feedback
network and the reference (scripts/model_fit.py, bench model_fit), and its
closed-loop bandwidth is compared with the transistor channel in the same
run. It carries the records too long for CI: the electrode step in both signs
on each electrode and on both, at every corner, and 10 s of ECG with a
300 mV offset step (`make model-records`, doc/records/model.txt, and the
step dead times beside the transistor figures in
doc/records/step_comparison.txt). Its pseudo-resistor law takes both ends
of the device relative to ref (design failure notes, note 29), and its
high-pass corner lies within 14.1% of the transistors' at every corner (own
row model_highpass_agreement).

Two circuit faults are planted in stride.toml, each a patch of
tests/faults applied to a copy: Cf left at the first cut's 300 fF
(cf_first_cut_size), caught by the model's row model_gain through the fitted
Cf, and one Cin plate left out (cin_plate_missing), caught by the row gain.
The layout fault of stride_ota.toml (pair_b_well_on_tc) is caught by LVS.

The compensation report (doc/compensation.rst, `make compensation`) gives the
pair ratio, reference level and Cc with sweeps of their effect, and a plain
Miller OTA at equal current beside stride_ota. The datasheet
(doc/datasheet.rst, curves by `make plots`) collects the figures of this
table, the supply and common-mode rejection at 50 Hz and the model's records.

Rows not met, and parts of the specification not built yet, stand in
signoff/pending, which CI prints. The noise row is out of reach with
sg13_lv input gates DC-coupled to Tohm nodes (note 16), and the
pseudo-resistors stay on sg13_hv devices after three attempts on sg13_lv
(note 18).

### 2.2 Chopped channel

The chopped channel is a first cut, judged at tt. Its benches simulate the
schematic transistors, with the controller's gate netlist on event-driven
models of the kit's cells. The runs are of 2026-12-26: "chop run" is
`signoff run signoff/stride_chop.toml`, which CI runs at every corner, and
"records" is `make chop-records`, the clocked benches and the loop bench at
tt only, recorded in doc/records/chop_tt.txt. The results at tt are listed
in the following table.

| Row | Limit | At tt | Status | Source | Run |
|---|---|---|---|---|---|
| gain | 33 to 34.5 dB | 33.67 dB | met at tt, pending | schematic | records, chop_tran |
| bandwidth | at least 1 kHz | 2279 Hz | met at tt, pending | schematic | records, chop_tran |
| highpass | at most 2 Hz | 0.504 Hz | met at tt, pending | schematic, decay fitted to the level before the step | records, chop_hp |
| noise, 1 Hz to 1 kHz | at most 10 uVrms | 219 uVrms | missed (pending) | estimate from .noise | chop run, chop_noise |
| ota_phase_margin, 2 to 10 pF | at least 45 deg | 67.8 deg (10 pF) | met, 60.1 deg at worst (ff_hot, 10 pF) | schematic | chop run, chop_ota_loop |
| ota_phase_margin_mismatch | at least 45 deg | | met, 57.0 deg at worst (ff_hot, 10 pF, sample 25) | schematic | chop run, chop_ota_loop |
| loop_phase_margin, 2 to 10 pF | at least 45 deg | 95.9 deg (10 pF) | met at tt, pending | schematic | records, chop_loop |
| dsl_phase_margin | at least 45 deg | 76.0 deg | met, 76.0 to 87.6 deg over the corners | schematic | chop run, chop_dsl_loop |
| output_level | -100 to 100 mV | -2.28 mV | met at tt, pending | schematic | records, chop_op |
| reference_ratio | 0.35 to 0.5 | 0.360 | met at tt, pending | schematic | records, chop_op |
| headroom | at least 0 mV | 50.2 mV | met at tt, pending | schematic | records, chop_op |
| power | at most 1.5 uW | 0.895 uW | met at tt, pending | schematic, controller from Liberty leakage | records, chop_tran |
| function_ecg | 33 to 34.5 dB | no figure | the run stops with a time step too small 36.5 ms into the excerpt (pending) | schematic | records, chop_ecg |
| logic_bench | 0 failures | 0 | met | RTL and gate netlist in Icarus | chop run, chop_logic |
| input_switch (own row) | at most 60 kohm | 1.69 kohm | met, 37.8 kohm at worst (ss_cold) | schematic | chop run, chop_switch |
| chop_phase_gap (own row) | at least 1 ns | 14.4 ns | met, 11.9 ns at worst (ff_hot) | schematic | chop run, chop_clk |
| chop_rate (own row) | 16383 to 16385 Hz | 16384 Hz | met at every corner | event models | chop run, chop_clk |
| chop_settle_edges (own row) | 32 | 32 | met at every corner | event models | chop run, chop_clk |

The ripple at the chopping frequency is 117 mVpp at tt (records,
chop_tran), the OTA's systematic offset integrated on Cc, as the plan
expected. The rows marked pending run outside CI, because one clocked run
with the servo in transistors takes from 2 minutes (chop_op) to about 40
minutes (chop_hp) at tt, and their corners and mismatch samples would take CI
hours. The noise row misses by a wide margin: the servo's common-mode
control, the buffers' white noise and the unfiltered bias lines of the
stages after the drain chopper give almost all of it, while the chopped OTA
gives 6.9 uVrms (design failure notes, note 41). The servo reaches half the
range that a 300 mV electrode offset needs, and the clocked 300 mV step of
chop_step stops with a time step too small 16.5 ms after the step, so its
dead time has no figure yet.
The model's chopped mode, the controller's OpenROAD flow and the planted
faults of the new parts are not built yet. Each of these stands in
signoff/pending.

## 3 Use

Two commands do all the set-up on a fresh machine. The first runs the
channel's main job at tt (AC response, 100 Hz sine and ECG record) and
prints its figures, and the second runs the tests of the measurement
scripts.

```
make tt
make test
```

`make signoff` builds the drawn OTA and the channel model, runs the
project's own layout rules on the OTA and then the whole sign-off, as CI does
in .ci/run. The runs outside CI are `make step`, `make crossings`, `make
mismatch`, `make model-records`, `make compensation` and `make
chop-records`, each recorded in doc/records, and `make plots` draws the
datasheet's curves. `make chop-tt` runs the chopped channel's clocked tones
at tt, and `make logic` synthesises the controller with Yosys and writes
its SPICE netlist (cells/stride_chop_ctrl.spice, generated by
scripts/gates_to_spice.py).

ngspice, KLayout, OpenVAF (`openvaf`, which compiles the model), Yosys and
Icarus Verilog (`iverilog`, `vvp`) must be installed with the IHP SG13G2 kit
under PDK_ROOT, and .ci/run stops if one is missing. The sign-off command `signoff` is a tool that the project needs,
and it is installed on the machine, not in this repository. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in signoff/pending, which CI prints.

## 4 Files

The files of the project are listed below.

| Path | Content |
|---|---|
| cells/ | one subcircuit a block, the plain Miller OTA kept for comparison, the controller's generated gate netlist and the event-driven models of the kit cells that it uses |
| rtl/ | the clock controller in SystemVerilog and its testbenches |
| models/ | the Verilog-A model of the channel |
| benches/ | ngspice testbenches, printing `name = value` figures, and in benches/model the block runs of the model fit and the model's own benches |
| scripts/ | measurement scripts run after the benches, the model fit, the compensation sweeps, record and plot generators, and the ECG record generator |
| tests/ | pytest cases of the scripts and the layout rule checks, and the planted circuit and layout faults |
| verify/ | configurations run outside CI: the full step set, the crossings, the 200-sample mismatch runs, the model's records, the compensation sweeps, the datasheet's curves and the chopped channel's clocked benches |
| signoff/ | the configuration, the locked limits and the pending list |
| layout/ | the OTA's layout script, the project's own layout rule checks and the picture generator |
| doc/ | the datasheet, the compensation report, the design review record, the design failure notes, the figures and the records of the runs outside CI |
