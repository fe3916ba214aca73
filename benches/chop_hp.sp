* chop_hp.sp   clocked channel, decay after a 1 mV differential step
.include $ROOT/cells/stride_chop_channel.spice
.include $ROOT/benches/chop_bench.inc

* ----------------------------------------------------------------------------
* 1 mV step on inp 2 ms after settle, inn at the body level
* ----------------------------------------------------------------------------
.param step_at = {settled + 1m}
.csparam step_at = {step_at}
Vsp   sp    cm    pwl(0 0 {step_at} 0 {step_at + 10u} 1m)
Vsn   sn    cm    dc 0
Rep   sp    inp   51k
Cep   sp    inp   47n
Ren   sn    inn   51k
Cen   sn    inn   47n

.save v(out) v(ref)

.control
set wr_singlescale
set wr_vecnames
* a failed operating point must stop the run, never fall back to a transient one
optran 0 1 1 0 0 0

* 50 ms of decay, a third of the time constant of a 1 Hz corner
let stop = step_at + 52m
tran 1u $&stop 0 1u
let vout = v(out) - v(ref)
linearize vout
wrdata hp.dat vout
.endc
.end
