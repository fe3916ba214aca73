* chop_ota_loop.sp   chopped OTA follower in each frozen phase, Tian probe at the output
.param cload=5p phase1=1

* ----------------------------------------------------------------------------
* supply, bias, reference
* ----------------------------------------------------------------------------
Vdd   vdd  0    {vdd}
Iref  vdd  iref 10n
Xbias vdd  0 iref pb pc nc isnk isrc stride_bias
Xref  vdd  0 ref                     stride_ref

* The 1 nA sink and source feed the pseudo-resistor bias in the channel.
* Hold them at mid-supply so that neither node floats.
Vsnk  isnk 0    {0.5*vdd}
Vsrc  isrc 0    {0.5*vdd}

* ----------------------------------------------------------------------------
* frozen phase
* ----------------------------------------------------------------------------
Vp1   p1   0    {phase1*vdd}
Vp1b  p1b  0    {(1-phase1)*vdd}
Vp2   p2   0    {(1-phase1)*vdd}
Vp2b  p2b  0    {phase1*vdd}

* The follower closes on inn in phase 1 and on inp in phase 2. Unity buffers
* route the two inputs, so that one OTA instance, with one mismatch draw, runs
* both phases after an alterparam. They keep the input capacitance off out,
* which reads about one degree less margin than a direct connection.
Einn  inn  innr fbk  0 {phase1}
Einr  innr 0    ref  0 {1-phase1}
Einp  inp  inpf ref  0 {phase1}
Einf  inpf 0    fbk  0 {1-phase1}

* ----------------------------------------------------------------------------
* follower with the probe between out and the fed-back input
* ----------------------------------------------------------------------------
Xota  vdd  0 inp inn pb pc nc p1 p1b p2 p2b out stride_ota_chop
Vprb  out  fbk  dc 0 ac 1
Iprb  0    out  dc 0 ac 0
CL    out  0    {cload}

.control
* a failed operating point must stop the run, never fall back to a transient one
optran 0 1 1 0 0 0
set wr_singlescale
set wr_vecnames

* ----------------------------------------------------------------------------
* phase 1
* ----------------------------------------------------------------------------
op
let out_ref_p1_mv = 1000 * (v(out) - v(ref))
print out_ref_p1_mv
if abs(v(out) - v(ref)) > 0.05
  echo "chop_ota_loop: follower does not settle at the reference in phase 1"
  quit 1
end
ac dec 40 10 100meg
alter @Vprb[acmag] = 0
alter @Iprb[acmag] = 1
ac dec 40 10 100meg
wrdata tian_p1.dat ac1.v(out) ac1.i(Vprb) ac2.v(out) ac2.i(Vprb)

* ----------------------------------------------------------------------------
* phase 2
* ----------------------------------------------------------------------------
alterparam phase1 = 0
reset
optran 0 1 1 0 0 0
op
let out_ref_p2_mv = 1000 * (v(out) - v(ref))
print out_ref_p2_mv
if abs(v(out) - v(ref)) > 0.05
  echo "chop_ota_loop: follower does not settle at the reference in phase 2"
  quit 1
end
ac dec 40 10 100meg
alter @Vprb[acmag] = 0
alter @Iprb[acmag] = 1
ac dec 40 10 100meg
wrdata tian_p2.dat ac3.v(out) ac3.i(Vprb) ac4.v(out) ac4.i(Vprb)
.endc
.end
