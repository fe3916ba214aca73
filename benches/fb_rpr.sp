* fb_rpr.sp   pseudo-resistor value, leakage and step recovery

* The bench ground sits at the reference level (vss at -0.36 vdd), because
* the 55 mohm series resistor inside cap_cmim leaves about 1e-14 S of
* round-off at g, and every volt between g and ground would read as several
* fA of false current.
*
* gmin is 1e-16 S, four decades below the 1e-12 S of the pseudo-resistor.
* vntol is 1 nV, because with the default 1 uV a node held only by 1 Tohm
* stops iterating tens of mV away from its solution.

.option gmin=1e-16 vntol=1e-9

* --- Supply, reference and bias ---------------------------------------------
Vsup   vdd   vss   {vdd}
Vlow   vss   0     {-0.36*vdd}
Isnk   isnk  vss   1n
Isrc   vddb  isrc  1n
Xref   vdd   vss   ref                        stride_ref
Vbsup  vdd   vddb  0
Vbref  ref   refb  0
Xbias  vddb  vss   refb isnk  isrc  bp  bn    stride_prbias

* --- Resistance and leakage, g held 1 mV either side of ref -----------------
Eup    gup   0     ref  0  1
Vup    hup   gup   1m
Xup    inup  hup   ref  vdd  vss  bp  bn      stride_fb
Vinup  inup  0     0

Edn    gdn   0     ref  0  1
Vdn    hdn   gdn   -1m
Xdn    indn  hdn   ref  vdd  vss  bp  bn      stride_fb
Vindn  indn  0     0

Eq     gq    0     ref  0  1
Vq     hq    gq    0
Xq     inq   hq    ref  vdd  vss  bp  bn      stride_fb
Vinq   inq   0     0

* --- Feedback capacitance ---------------------------------------------------
* Both ends sit on ground, because ref would move with the test current.
Vc     hc    0     0
Xc     inc   hc    fc   vdd  vss  bp  bn      stride_fb
Vinc   inc   0     0
Vfc    fc    0     dc 0 ac 1

* --- Step recovery, OTA input on g -----------------------------------------
* The OTA input reads 0.64 fF in a follower at tt, and 5 fF bounds its
* 0.4 um2 of gate without the bootstrap. The wire load of g is in stride_fb.
Xpos   inpos gpos  ref  vdd  vss  bp  bn      stride_fb
Cpos   gpos  vss   5f
Vpos   inpos 0     pwl(0 0 1m 0 1.001m 0.3)
Xneg   inneg gneg  ref  vdd  vss  bp  bn      stride_fb
Cneg   gneg  vss   5f
Vneg   inneg 0     pwl(0 0 1m 0 1.001m -0.3)

.control
set num_threads=1

* Operating point check
* The transient op fallback is switched off, because it hands back a state
* that never settled. A failed op then leaves opgood at 0 in the const plot.
let opgood = 0
optran 1 1 1 0 0 0
op
let supply = v(vdd) - v(vss)
let refpos = (v(ref) - v(vss)) / supply
let bnpos = (v(bn) - v(vss)) / supply
let bppos = (v(bp) - v(vss)) / supply
let refok = (refpos gt 0.3) and (refpos lt 0.55)
let bnok = (bnpos gt 0.05) and (bnpos lt 0.95)
let bpok = (bppos gt 0.05) and (bppos lt 0.95)
let opgood = refok and bnok and bpok
if opgood = 0
  echo ERROR: fb_rpr operating point did not converge
  quit 1
end

* Resistance and leakage
let gpr = (i(vdn) - i(vup)) / 2m
let rpr_gohm = 1e-9 / gpr
let leak_fa = 1e15 * i(vq)
let leak_offset_mv = 1e-3 * leak_fa * rpr_gohm
let bias_supply_na = 1e9 * i(vbsup)
let bias_ref_pa = 1e12 * i(vbref)
let gpos0 = v(gpos)
let gneg0 = v(gneg)
echo rpr_gohm = $&rpr_gohm
echo leak_fa = $&leak_fa
echo leak_offset_mv = $&leak_offset_mv
echo bias_supply_na = $&bias_supply_na
echo bias_ref_pa = $&bias_ref_pa

* Feedback capacitance and corner frequency
ac lin 1 1k 1k
let cf_ff = 1e15 * mag(i(vc)) / (2 * pi * 1k)
let f_low_hz = 1 / (2 * pi * op1.rpr_gohm * 1e9 * cf_ff * 1e-15)
echo cf_ff = $&cf_ff
echo f_low_hz = $&f_low_hz

* Step recovery
tran 10m 600 0 0.5
let devpos = v(gpos) - op1.gpos0
let devneg = v(gneg) - op1.gneg0
meas tran step_pos_v max devpos
meas tran step_neg_v min devneg
meas tran settle_pos when devpos=5m fall=last
meas tran settle_neg when devneg=-5m rise=last
let recover_pos_s = settle_pos - 1m
let recover_neg_s = settle_neg - 1m
echo recover_pos_s = $&recover_pos_s
echo recover_neg_s = $&recover_neg_s
.endc

.end
