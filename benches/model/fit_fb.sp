* fit_fb.sp   feedback network and reference runs for the model fit
* abstol at 1 aA resolves the pseudo-resistor's femtoamperes near zero volts.
.option gmin=1e-18 vntol=1e-9 itl1=300 abstol=1e-18

* ----------------------------------------------------------------------------
* supply, bias, reference
* ----------------------------------------------------------------------------
Vdd   vdd  0    {vdd}
Iref  vdd  iref 10n
Xbias vdd  0 iref pb pc nc isnk isrc stride_bias
Xprb  vdd  0 ref isnk isrc bp bn     stride_prbias
Xref  vdd  0 ref                     stride_ref

* ----------------------------------------------------------------------------
* pseudo-resistor swept against ref, Cin driven
* ----------------------------------------------------------------------------
* g is held to ref by Vg, so the pseudo-resistor sees exactly Vg, as the
* non-inverting network does after an electrode step.
Vin   in   ref  dc 0 ac 0
Vg    g    ref  dc 0
Xfb   in   g ref vdd 0 bp bn        stride_fb

* Cf driven, and f swept, with g held
Vf2   f2   ref  dc 0 ac 0
Vg2   g2   ref  dc 0
Xfb2  ref  g2 f2 vdd 0 bp bn        stride_fb

* everything on g driven
Vg3   g3   ref  dc 0 ac 0
Xfb3  ref  g3 ref vdd 0 bp bn       stride_fb

* ----------------------------------------------------------------------------
* a second divider for its source impedance
* ----------------------------------------------------------------------------
Xref2 vdd  0 ref2                   stride_ref
Itest 0    ref2 dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
optran 1 1 1 0 0 0
op
wrdata fb_ref.dat v(ref2) v(vdd)
alter @Itest[dc] = 1n
op
wrdata fb_ref_load.dat v(ref2)
alter @Itest[dc] = 0

* capacitances, one source at a time
alter @Vin[acmag] = 1
ac lin 1 1k 1k
wrdata fb_cin.dat i(Vg)
alter @Vin[acmag] = 0
alter @Vf2[acmag] = 1
ac lin 1 1k 1k
wrdata fb_cf.dat i(Vg2)
alter @Vf2[acmag] = 0
alter @Vg3[acmag] = 1
ac lin 1 1k 1k
wrdata fb_cg.dat i(Vg3)
alter @Vg3[acmag] = 0
alter @Itest[acmag] = 1
ac lin 1 100 100
wrdata fb_zref.dat v(ref2)

* large-signal laws, both signs over the reach of a 300 mV step, with g
* moving as on the ref side and with f moving as on the output side
dc Vg -0.35 0.35 0.005
wrdata fb_pr.dat i(Vg)
dc Vf2 -0.35 0.35 0.005
wrdata fb_prf.dat i(Vg2)
.endc
.end
