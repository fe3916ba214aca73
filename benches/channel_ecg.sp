* channel_ecg.sp   one-second synthetic ECG through the electrodes
.include $ROOT/cells/stride_channel.spice

* gmin 1e-18 S sits six decades below the pseudo-resistor conductance, and
* vntol 1 nV keeps Newton iterating on the 1 Tohm input nodes
.option gmin=1e-18 vntol=1e-9 itl1=20000

* ----------------------------------------------------------------------------
* supply, reference current, body
* ----------------------------------------------------------------------------
Vdd   vdd  0    {vdd}
Iref  vdd  iref 10n
Vcm   cm   0    {0.5*vdd}

* ----------------------------------------------------------------------------
* ECG between the electrodes, inn at the body level
* ----------------------------------------------------------------------------
.include $ROOT/tests/cases/ecg_record.inc
Vbody ecgn cm   0
Rep   ecgp inp  51k
Cep   ecgp inp  47n
Ren   cm   inn  51k
Cen   cm   inn  47n

* start Newton near the leakage-raised input level
.nodeset v(xdut.gp)={0.42*vdd} v(xdut.gn)={0.42*vdd} v(out)={0.36*vdd}
+ v(xdut.xota.ta)={0.83*vdd} v(xdut.xota.tb)={0.83*vdd} v(xdut.xota.tc)={0.83*vdd}
+ v(xdut.xota.o1)={0.55*vdd} v(xdut.xota.x)={0.27*vdd} v(xdut.xota.d1)={0.27*vdd}
Xdut  vdd  0 inp inn iref out ref stride_channel
CL    out  0    5p
Cref  ref  0    5p

.control
set wr_singlescale
set wr_vecnames
* a failed operating point must stop the run, never fall back to a transient one
optran 1 1 1 0 0 0
op
tran 0.5m 1 0 0.5m

let vin = v(ecgp) - v(ecgn)
let vout = v(out) - v(ref)
wrdata ecg.dat vin vout
.endc
.end
