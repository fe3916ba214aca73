* channel_tran.sp   2 mVpp 100 Hz sine through the electrodes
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
* differential source through two electrode impedances
* ----------------------------------------------------------------------------
Vsp   sp   cm   dc 0 sin(0 0.5m 100)
Vsn   sn   cm   dc 0 sin(0 -0.5m 100)
Rep   sp   inp  51k
Cep   sp   inp  47n
Ren   sn   inn  51k
Cen   sn   inn  47n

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
tran 10u 30m 0 50u

* supply power, reference current included
meas tran supply_a avg i(Vdd) from=10m to=30m
meas tran supply_v avg v(vdd) from=10m to=30m
let power_uw = -1e6 * supply_v * supply_a
print power_uw

let vin = v(sp) - v(sn)
let vout = v(out) - v(ref)
wrdata tran.dat vin vout
.endc
.end
