* channel_rejection.sp   supply and common-mode rejection of the channel
.include $ROOT/cells/stride_channel.spice

* gmin 1e-18 S sits six decades below the pseudo-resistor conductance, and
* vntol 1 nV keeps Newton iterating on the 1 Tohm input nodes
.option gmin=1e-18 vntol=1e-9 itl1=20000

* ----------------------------------------------------------------------------
* supply, reference current, body
* ----------------------------------------------------------------------------
Vdd   vdd  0    {vdd} ac 0
Iref  vdd  iref 10n
Vcm   cm   0    {0.5*vdd} ac 0

* ----------------------------------------------------------------------------
* differential source through two unequal electrode impedances
* ----------------------------------------------------------------------------
* The poor electrode has twice the impedance of the other (102 kohm ||
* 23.5 nF, the 51 kohm || 47 nF of the other benches twice in series). The
* imbalance turns common mode into a differential signal through the 30 pF
* input capacitors, as a poor contact does on skin, and matched electrodes
* would hide that path. The run is made with the poor contact on inn and again
* on inp, because the converted signal changes sign and may add to or cancel
* the channel's own common-mode response. A third run with equal contacts
* shows how much of the figure the imbalance sets.
.param contact_p=1 contact_n=2
Vsp   sp   cm   dc 0 ac 0
Vsn   sn   cm   dc 0 ac 0
Rep   sp   inp  {51k*contact_p}
Cep   sp   inp  {47n/contact_p}
Ren   sn   inn  {51k*contact_n}
Cen   sn   inn  {47n/contact_n}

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
  echo "channel_rejection: output stuck at the low rail"
  quit 1
end
let supply_na = -1e9 * i(Vdd)
echo "supply_na = $&supply_na"

* ----------------------------------------------------------------------------
* poor contact on inn
* ----------------------------------------------------------------------------
* differential
alter @Vsp[acmag] = 0.5
alter @Vsn[acmag] = 0.5
alter @Vsn[acphase] = 180
ac dec 20 1 10k
let dm = v(out) - v(ref)
alter @Vsp[acmag] = 0
alter @Vsn[acmag] = 0

* common mode
alter @Vcm[acmag] = 1
ac dec 20 1 10k
let cm = v(out) - v(ref)
alter @Vcm[acmag] = 0

* supply
alter @Vdd[acmag] = 1
ac dec 20 1 10k
let ps = v(out) - v(ref)
alter @Vdd[acmag] = 0

* ----------------------------------------------------------------------------
* poor contact on inp
* ----------------------------------------------------------------------------
alterparam contact_p=2
alterparam contact_n=1
reset
* differential
alter @Vsp[acmag] = 0.5
alter @Vsn[acmag] = 0.5
alter @Vsn[acphase] = 180
ac dec 20 1 10k
let dm = v(out) - v(ref)
alter @Vsp[acmag] = 0
alter @Vsn[acmag] = 0

* common mode
alter @Vcm[acmag] = 1
ac dec 20 1 10k
let cm = v(out) - v(ref)
alter @Vcm[acmag] = 0

* supply
alter @Vdd[acmag] = 1
ac dec 20 1 10k
let ps = v(out) - v(ref)
alter @Vdd[acmag] = 0

* ----------------------------------------------------------------------------
* equal contacts, for comparison
* ----------------------------------------------------------------------------
alterparam contact_p=1
alterparam contact_n=1
reset
* differential
alter @Vsp[acmag] = 0.5
alter @Vsn[acmag] = 0.5
alter @Vsn[acphase] = 180
ac dec 20 1 10k
let dm = v(out) - v(ref)
alter @Vsp[acmag] = 0
alter @Vsn[acmag] = 0

* common mode
alter @Vcm[acmag] = 1
ac dec 20 1 10k
let cm = v(out) - v(ref)
alter @Vcm[acmag] = 0

* supply
alter @Vdd[acmag] = 1
ac dec 20 1 10k
let ps = v(out) - v(ref)
alter @Vdd[acmag] = 0

wrdata rejection.dat ac1.dm ac2.cm ac3.ps ac4.dm ac5.cm ac6.ps ac7.dm ac8.cm ac9.ps
.endc
.end
