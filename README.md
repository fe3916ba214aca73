# Stride

Stride is the front-end channel of a wearable ECG and EMG patch chip. It is a
capacitively coupled biopotential amplifier on IHP SG13G2, built from
sg13_lv devices (the pseudo-resistors and their bias are still on sg13_hv
devices, a listed departure), that gives 34 dB and at least 1 kHz of bandwidth into the
5 pF sampling capacitor of an ADC, from a 1.0 V supply and under 1.5 uW. Its
OTA has two stages with hybrid frequency compensation: three unbalanced pfet
pairs in weak inversion set the share of signal current that returns through
the compensation capacitor and the source of a common-gate device.

## 1 Block diagram

The channel is shown below. Each block is one hand-written SPICE subcircuit
in cells/.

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
| stride_ota_in | vdd vss inp inn pb nc x o1 | three pfet pairs with single tails, mirror load, common-gate device |
| stride_ota_out | vdd vss o1 pb pc out | nmos common-source stage with cascoded pmos load |
| stride_ota | vdd vss inp inn pb pc nc out | both stages and Cc from out to x |
| stride_fb | in g f vdd vss bp bn | Cin, Cf and the bias-controlled pseudo-resistor |
| stride_prbias | vdd vss ref isnk isrc bp bn | replicas that set the pseudo-resistor gates from ref |
| stride_ref | vdd vss ref | rhigh divider at 0.38 of the supply, cap_cmim decoupling |
| stride_channel | vdd vss inp inn iref out ref | the channel |

## 2 Results

Every figure below is from the schematic (hand-written netlists with
estimated wire loads, no layout extracted), worst over the corners tt,
ss_cold, ss_hot and ff_hot unless a corner is named. The run that made each
figure is named in the last column: "stride run" is `signoff run
signoff/stride.toml` and "step run" is `signoff run signoff/stride_step.toml`,
both of 2026-12-25 on the committed netlists.

| Row | Limit | Worst (schematic) | Where | Range | Status | Run |
|---|---|---|---|---|---|---|
| gain | 33 to 34.5 dB | 33.94 dB | ss_cold | 33.90 to 33.94 dB | met | stride run, channel_ac |
| bandwidth | at least 1 kHz | 2397 Hz | ss_hot | 2397 to 2930 Hz | met | stride run, channel_ac |
| bandwidth_stretch | at least 2 kHz | 2397 Hz | ss_hot | 2397 to 2930 Hz | met (stretch) | stride run, channel_ac |
| highpass | at most 2 Hz | 1.986 Hz | tt | 0.916 to 1.986 Hz | met, 0.7% to spare | stride run, channel_ac |
| noise, 1 Hz to 1 kHz | at most 10 uVrms | 166.7 uVrms | ss_hot | 146.0 to 166.7 uVrms | missed, pending | stride run, channel_noise |
| noise_stretch | at most 5 uVrms | 166.7 uVrms | ss_hot | 146.0 to 166.7 uVrms | missed (stretch) | stride run, channel_noise |
| ota_phase_margin, 2 to 10 pF | at least 45 deg | 98.4 deg | ff_hot, 10 pF | 98.4 to 108.6 deg | met | stride run, ota_loop |
| ota_phase_margin_mismatch | at least 45 deg | 95.1 deg | ff_hot, 10 pF, sample 13 | 95.1 to 111.6 deg | met | stride run, ota_loop |
| loop_phase_margin, 2 to 10 pF | at least 45 deg | 90.5 deg | ff_hot, 10 pF | 90.5 to 90.9 deg | met | stride run, channel_loop |
| output_level | -100 to 100 mV | -11.9 mV | tt | -11.9 to -3.9 mV | met | stride run, channel_op |
| output_level_mismatch | -100 to 100 mV | 55.8 mV | ff_hot, sample 17 | -33.6 to 55.8 mV | met | stride run, channel_op |
| reference_ratio | 0.35 to 0.5 | 0.380 | | 0.380 | met | stride run, channel_op |
| headroom (saturation margin) | at least 0 mV | 3.2 mV | ss_cold | 3.2 to 98.8 mV | met | stride run, channel_op |
| power, tt | at most 1.5 uW | 0.920 uW | tt | | met | stride run, channel_tran |
| function (100 Hz sine) | 33 to 34.5 dB | 33.89 dB | ff_hot | 33.86 to 33.89 dB | met | stride run, channel_tran |
| function_ecg, tt | 33 to 34.5 dB | 33.19 dB | tt | | met | stride run, channel_ecg |
| model_agreement | at most 15% | not measured | | | pending, model not built | |
| rpr_min (own row) | at least 500 Gohm | 941 Gohm | ff_hot | 941 to 1131 Gohm | met | stride run, fb_rpr |
| rpr_max (own row) | at most 2000 Gohm | 1131 Gohm | ss_hot | 941 to 1131 Gohm | met | stride run, fb_rpr |
| leakage_offset (own row) | -10 to 10 mV | -0.69 mV | ss_hot | -0.69 to -0.05 mV | met | stride run, fb_rpr |
| step_dead_time (own row), tt and ss_cold | at most 10 s | 9.83 s | ss_cold, +300 mV on both electrodes | 0 to 9.83 s over 18 runs | met, 0.17 s to spare | step run, channel_step |

Rows not met, and parts of the specification not built yet, stand in
signoff/pending, which CI prints. The most important are the noise row (the
input pairs are kept tiny against gate tunnelling), the pseudo-resistors on
sg13_hv devices where the specification asks for sg13_lv, and the step runs
at ss_hot and ff_hot, which are not made yet. The step dead time at ss_cold
moves by about 0.15 s with ngspice's current tolerance (design failure
notes, note 14), so its 0.17 s to spare is thin.

## 3 Use

Two commands do all the set-up on a fresh machine. The first runs the
channel's main job at tt (AC response, 100 Hz sine and ECG record) and
prints its figures, and the second runs the tests of the measurement
scripts.

```
make tt
make test
```

`make signoff` runs the whole sign-off, as CI does in .ci/run.

The sign-off command `signoff` is a tool that the project needs, and it is
installed on the machine, not in this repository. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in signoff/pending, which CI prints.

## 4 Files

The files of the project are listed below.

| Path | Content |
|---|---|
| cells/ | one subcircuit a block |
| benches/ | ngspice testbenches, printing `name = value` figures |
| scripts/ | measurement scripts run after the benches, and the ECG record generator |
| tests/ | pytest cases of the scripts, on synthetic responses with known answers |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | the design review record and the design failure notes |
