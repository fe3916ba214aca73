* chop_dsl_loop.sp   servo output buffer in each frozen phase, Tian probe at its output
.include $ROOT/cells/stride_dsl.spice
.param phase1=1

* ----------------------------------------------------------------------------
* supply, bias, reference
* ----------------------------------------------------------------------------
Vdd   vdd  0    {vdd}
Iref  vdd  iref 10n
Xbias vdd  0 iref pb pc nc isnk isrc stride_bias
Xref  vdd  0 ref                     stride_ref
Xdb   vdd  0 pb nb vbn vbp           stride_dsl_bias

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

* ----------------------------------------------------------------------------
* both buffers, the vdp one cut by the probe
* ----------------------------------------------------------------------------
* Each input sits on a source at ref, where the integrating nodes idle. The
* buffer output node and its feedback input are separate ports of
* stride_dsl_buf, so the probe goes between them.
Eintp intp 0    ref  0  1
Eintn intn 0    ref  0  1
Xbufp vdd  0 intp fbp vdp p1 p1b p2 p2b pb nb vbn vbp stride_dsl_buf
Xbufn vdd  0 intn vdn vdn p1 p1b p2 p2b pb nb vbn vbp stride_dsl_buf
Vprb  vdp  fbp  dc 0 ac 1
Iprb  0    vdp  dc 0 ac 0

* ----------------------------------------------------------------------------
* servo chopper and C_dsl, the OTA inputs held at ref
* ----------------------------------------------------------------------------
Xchdsl vdd 0 vdp vdn dp dn p1 p1b p2 p2b             stride_chopper wn=1u wp=2u
XCdp   gp  dp  cap_cmim  w=57.7e-6  l=57.7e-6
XCdn   gn  dn  cap_cmim  w=57.7e-6  l=57.7e-6
Cpar_dp  dp  0  40f
Cpar_dn  dn  0  40f
Egp   gp   0    ref  0  1
Egn   gn   0    ref  0  1

.control
* a failed operating point must stop the run, never fall back to a transient one
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames

* ----------------------------------------------------------------------------
* phase 1
* ----------------------------------------------------------------------------
op
let out_in_p1_mv = 1000 * (v(vdp) - v(intp))
print out_in_p1_mv
if abs(v(vdp) - v(intp)) > 0.05
  echo "chop_dsl_loop: buffer does not follow its input in phase 1"
  quit 1
end
ac dec 40 10 100meg
alter @Vprb[acmag] = 0
alter @Iprb[acmag] = 1
ac dec 40 10 100meg
wrdata tian_p1.dat ac1.v(vdp) ac1.i(Vprb) ac2.v(vdp) ac2.i(Vprb)

* ----------------------------------------------------------------------------
* phase 2
* ----------------------------------------------------------------------------
alterparam phase1 = 0
reset
alter @Vprb[acmag] = 1
alter @Iprb[acmag] = 0
optran 1 1 1 0 0 0
op
let out_in_p2_mv = 1000 * (v(vdp) - v(intp))
print out_in_p2_mv
if abs(v(vdp) - v(intp)) > 0.05
  echo "chop_dsl_loop: buffer does not follow its input in phase 2"
  quit 1
end
ac dec 40 10 100meg
alter @Vprb[acmag] = 0
alter @Iprb[acmag] = 1
ac dec 40 10 100meg
wrdata tian_p2.dat ac3.v(vdp) ac3.i(Vprb) ac4.v(vdp) ac4.i(Vprb)
.endc
.end
