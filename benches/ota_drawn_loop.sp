* ota_drawn_loop.sp   drawn OTA in unity-gain feedback, Tian probe at the output
.param cload=10p

* ----------------------------------------------------------------------------
* supply, bench current, reference at 0.36 of the supply
* ----------------------------------------------------------------------------
Vdd   vdd  0    {vdd}
Iref  vdd  iref 10n
Vref  ref  0    {0.36*vdd}

* ----------------------------------------------------------------------------
* bias, the device lines of the stride_bias schematic
* ----------------------------------------------------------------------------
XMr1  iref iref r1   0   sg13_lv_nmos w=1u   l=80u
XMr0  r1   r1   0    0   sg13_lv_nmos w=1u   l=20u
XMn1  n1   r1   0    0   sg13_lv_nmos w=1u   l=20u
XMn1c pb   iref n1   0   sg13_lv_nmos w=1u   l=20u
XMn2  pc   r1   0    0   sg13_lv_nmos w=1u   l=20u
XMn3  n3   r1   0    0   sg13_lv_nmos w=1u   l=20u
XMn3c pd   iref n3   0   sg13_lv_nmos w=1u   l=20u
XMpd  pd   pd   vdd  vdd sg13_lv_pmos w=20u  l=10u ng=10
XMp3  isrc pd   vdd  vdd sg13_lv_pmos w=2u   l=10u
XMp4  nd   pb   vdd  vdd sg13_lv_pmos w=2u   l=2u
XMnd  nd   nd   0    0   sg13_lv_nmos w=10u  l=20u ng=10
XMn6  isnk nd   0    0   sg13_lv_nmos w=1u   l=20u
XMp0  pb   pb   vdd  vdd sg13_lv_pmos w=2u   l=2u
XMp1  pc   pc   vdd  vdd sg13_lv_pmos w=0.15u l=30u
XMp2  nc   pb   vdd  vdd sg13_lv_pmos w=2u   l=2u
XMn4  nc   nc   n4   0   sg13_lv_nmos w=1u   l=4u
XMn5  n4   n4   0    0   sg13_lv_nmos w=1u   l=100u

* The 1 nA sink and source feed the pseudo-resistor bias in the channel.
* Hold them at mid-supply so that neither node floats.
Vsnk  isnk 0    {0.5*vdd}
Vsrc  isrc 0    {0.5*vdd}

* ----------------------------------------------------------------------------
* follower with the probe between out and inn
* ----------------------------------------------------------------------------
Xota  vdd  0 ref fbk pb pc nc out    stride_ota
Vprb  out  fbk  dc 0 ac 1
Iprb  0    out  dc 0 ac 0
CL    out  0    {cload}

.control
* a failed operating point must stop the run, never fall back to a transient one
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames
op
if abs(v(out) - v(ref)) > 0.05
  echo "ota_drawn_loop: follower does not settle at the reference"
  quit 1
end

* voltage injection, then current injection
ac dec 40 10 100meg
alter @Vprb[acmag] = 0
alter @Iprb[acmag] = 1
ac dec 40 10 100meg
wrdata tian.dat ac1.v(out) ac1.i(Vprb) ac2.v(out) ac2.i(Vprb)
.endc
.end
