* channel_psrr.sp   supply rejection of the channel into 5 pF

* ----------------------------------------------------------------------------
* channel, built from its blocks so the OTA's supply current can be read
* ----------------------------------------------------------------------------
Xbias vdd  0 iref pb pc nc isnk isrc stride_bias
Xprb  vdd  0 ref isnk isrc bp bn     stride_prbias
Xref  vdd  0 ref                     stride_ref
Xfbn  inn  gn out vdd 0 bp bn        stride_fb
Xfbp  inp  gp ref vdd 0 bp bn        stride_fb
Xota  vota 0 gp gn pb pc nc out      stride_ota

* gmin 1e-18 S sits six decades below the pseudo-resistor conductance, and
* vntol 1 nV keeps Newton iterating on the 1 Tohm input nodes
.option gmin=1e-18 vntol=1e-9 itl1=20000

* ----------------------------------------------------------------------------
* supply, OTA supply sense, reference current, body
* ----------------------------------------------------------------------------
Vdd   vdd  0    dc {vdd} ac 0
Vota  vdd  vota dc 0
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
.nodeset v(gp)={0.42*vdd} v(gn)={0.42*vdd} v(out)={0.36*vdd}
+ v(xota.ta)={0.83*vdd} v(xota.tb)={0.83*vdd} v(xota.tc)={0.83*vdd}
+ v(xota.o1)={0.55*vdd} v(xota.x)={0.27*vdd} v(xota.d1)={0.27*vdd}
CL    out  0    5p
Cref  ref  0    5p

.control
* a failed operating point must stop the run, never fall back to a transient one
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames
op
if v(out) < 0.05
  echo "channel_psrr: output stuck at the low rail"
  quit 1
end
let ota_supply_na = 1e9 * i(Vota)
let supply_na = -1e9 * i(Vdd)
echo "ota_supply_na = $&ota_supply_na"
echo "supply_na = $&supply_na"

* signal, then supply
ac dec 40 1 100k
alter @Vsp[acmag] = 0
alter @Vsn[acmag] = 0
alter @Vdd[acmag] = 1
ac dec 40 1 100k
let signal = ac1.v(out) - ac1.v(ref)
let supply = ac2.v(out) - ac2.v(ref)
wrdata psrr.dat signal supply
.endc
.end
