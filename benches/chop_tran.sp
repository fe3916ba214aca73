* chop_tran.sp   clocked channel, a 100 Hz tone and tones from 1 to 4 kHz
.include $ROOT/cells/stride_chop_channel.spice
.include $ROOT/benches/chop_bench.inc

* ----------------------------------------------------------------------------
* tones on inp from the end of settle, inn at the body level
* ----------------------------------------------------------------------------
* 0.5 mV at 100 Hz and 0.2 mV a tone above 1 kHz keep the output under
* 100 mV at any alignment of the tones
Vt0   sp    t1    dc 0 sin(0 0.5m 100  {settled})
Vt1   t1    t2    dc 0 sin(0 0.2m 1000 {settled})
Vt2   t2    t3    dc 0 sin(0 0.2m 1500 {settled})
Vt3   t3    t4    dc 0 sin(0 0.2m 2000 {settled})
Vt4   t4    t5    dc 0 sin(0 0.2m 2500 {settled})
Vt5   t5    t6    dc 0 sin(0 0.2m 3000 {settled})
Vt6   t6    t7    dc 0 sin(0 0.2m 3500 {settled})
Vt7   t7    cm    dc 0 sin(0 0.2m 4000 {settled})
Vsn   sn    cm    dc 0
Rep   sp    inp   51k
Cep   sp    inp   47n
Ren   sn    inn   51k
Cen   sn    inn   47n

.save v(sp) v(sn) v(out) v(ref) v(vdd) i(Vdd)

.control
set wr_singlescale
set wr_vecnames
* a failed operating point must stop the run, never fall back to a transient one
optran 0 1 1 0 0 0

* settle, 1 ms for the servo to leave its settle mode, then 20 ms of
* record, and 2 us more because linearize ends on the last whole step
let stop = settled + 21m + 2u
tran 1u $&stop 0 1u
linearize v(sp) v(sn) v(out) v(ref) v(vdd) i(Vdd)
let vin  = v(sp) - v(sn)
let vout = v(out) - v(ref)
let idd  = -i(Vdd)
let vsup = v(vdd)
wrdata tran.dat vin vout idd vsup
.endc
.end
