# Stride

Stride is the front-end channel of a wearable ECG and EMG patch chip. It is a
capacitively coupled biopotential amplifier on IHP SG13G2, built from
sg13_lv devices, that gives 34 dB and at least 1 kHz of bandwidth into the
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

RESULTS_TABLE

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
