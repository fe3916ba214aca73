* chop_ecg.sp   clocked channel, 100 ms ECG excerpt holding one QRS complex
.include $ROOT/cells/stride_chop_channel.spice
.include $ROOT/benches/chop_bench.inc

* ----------------------------------------------------------------------------
* excerpt between the electrodes from 2 ms after settle, inn at the body level
* ----------------------------------------------------------------------------
* The excerpt's R wave falls 70 ms in.
.param ecg_delay = {settled + 1m}
.csparam ecg_delay = {ecg_delay}
.include $ROOT/tests/cases/ecg_excerpt.inc
Vbody ecgn  cm    0
Rep   ecgp  inp   51k
Cep   ecgp  inp   47n
Ren   cm    inn   51k
Cen   cm    inn   47n

.save v(ecgp) v(ecgn) v(out) v(ref)

.control
set wr_singlescale
set wr_vecnames
* a failed operating point must stop the run, never fall back to a transient one
optran 0 1 1 0 0 0

let stop = ecg_delay + 100m
tran 1u $&stop 0 1u
let vin  = v(ecgp) - v(ecgn)
let vout = v(out) - v(ref)
linearize vin vout
wrdata ecg.dat vin vout
.endc
.end
