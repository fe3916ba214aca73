* chop_switch.sp   on-resistance of an input chopper switch at mid-supply

* ----------------------------------------------------------------------------
* one input chopper in phase 1, both sides at the body level
* ----------------------------------------------------------------------------
* Mid-supply is where the nmos and pmos of a transmission gate both have the
* least overdrive, so the resistance peaks there.
Vdd   vdd  0    {vdd}
Vp1   p1   0    {vdd}
Vp1b  p1b  0    0
Vp2   p2   0    0
Vp2b  p2b  0    {vdd}
Va    a    0    {0.5*vdd}
Vya   ya   0    {0.5*vdd - 1m}
Vb    b    0    {0.5*vdd}
Vyb   yb   0    {0.5*vdd}
Xch   vdd  0 a b ya yb p1 p1b p2 p2b stride_chopper wn=8u wp=16u

.control
op
let r_kohm = 1e-3 * 1m / i(Vya)
print r_kohm
.endc
.end
