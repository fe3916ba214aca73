* channel_loop.sp   loop gain of the channel, Tian probe at the OTA output
.include $ROOT/cells/stride_channel.spice
.param cload=5p

* gmin 1e-18 S sits six decades below the pseudo-resistor conductance, and
* vntol 1 nV keeps Newton iterating on the 1 Tohm input nodes
.option gmin=1e-18 vntol=1e-9 itl1=20000

* ----------------------------------------------------------------------------
* supply, reference current, electrodes at the body level
* ----------------------------------------------------------------------------
Vdd   vdd  0    {vdd}
Iref  vdd  iref 10n
Vcm   cm   0    {0.5*vdd}
Rep   cm   inp  51k
Cep   cm   inp  47n
Ren   cm   inn  51k
Cen   cm   inn  47n

* ----------------------------------------------------------------------------
* channel, built from its blocks so the probe sits inside the loop
* ----------------------------------------------------------------------------
Xbias vdd  0 iref pb pc nc isnk isrc stride_bias
Xprb  vdd  0 ref isnk isrc bp bn     stride_prbias
Xref  vdd  0 ref                     stride_ref
Xfbn  inn  gn fb vdd 0 bp bn         stride_fb
Xfbp  inp  gp ref vdd 0 bp bn        stride_fb
Xota  vdd  0 gp gn pb pc nc out      stride_ota

* start Newton near the leakage-raised input level
.nodeset v(gp)={0.42*vdd} v(gn)={0.42*vdd} v(out)={0.36*vdd}
+ v(xota.ta)={0.83*vdd} v(xota.tb)={0.83*vdd} v(xota.tc)={0.83*vdd}
+ v(xota.o1)={0.55*vdd} v(xota.x)={0.27*vdd} v(xota.d1)={0.27*vdd}
Vprb  out  fb   dc 0 ac 1
Iprb  0    out  dc 0 ac 0
CL    out  0    {cload}
Cref  ref  0    5p

.control
* a failed operating point must stop the run, never fall back to a transient one
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames
op
if abs(v(out) - v(ref)) > 0.1
  echo "channel_loop: output more than 100 mV from the reference"
  quit 1
end

* voltage injection, then current injection
ac dec 40 1 100meg
alter @Vprb[acmag] = 0
alter @Iprb[acmag] = 1
ac dec 40 1 100meg
wrdata tian.dat ac1.v(out) ac1.i(Vprb) ac2.v(out) ac2.i(Vprb)
.endc
.end
