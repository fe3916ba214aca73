* channel_ac.sp   closed-loop response of the channel into 5 pF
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
Vsp   sp   cm   dc 0 ac 0.5
Vsn   sn   cm   dc 0 ac 0.5 180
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
* a failed operating point must stop the run, never fall back to a transient one
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames
op
if v(out) < 0.05
  echo "channel_ac: output stuck at the low rail"
  quit 1
end
ac dec 40 0.01 1meg
let h = v(out) - v(ref)
wrdata ac.dat h
.endc
.end
