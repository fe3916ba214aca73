* ----------------------------------------------------------------------------
* stride_bias.spice   cascoded mirror of the 10 nA reference
* ----------------------------------------------------------------------------
* The reference current enters iref. The unit pmos finger (2u/2u at 10 nA)
* is repeated by every tail and load, so pb ratios are finger counts. Single
* sg13_lv fingers wider than about 40 um simulate far too little current.
*
* The nmos side is a stacked-diode cascode, because a 20 um long sg13_lv_nmos
* in weak inversion still gains 20% from 0.17 V to 0.73 V of Vds. Nothing
* here is self-biased, and every branch starts from iref.

.subckt stride_bias vdd vss iref pb pc nc isnk isrc

* reference stack, cascode diode over the mirror diode
XMr1  iref iref r1   vss sg13_lv_nmos w=1u   l=80u   ; a quarter density, so the mirror drains clear Vdsat at ff_hot
XMr0  r1   r1   vss  vss sg13_lv_nmos w=1u   l=20u   ; mirror diode, 10 nA

* 10 nA into the pmos unit diode
XMn1  n1   r1   vss  vss sg13_lv_nmos w=1u   l=20u
XMn1c pb   iref n1   vss sg13_lv_nmos w=1u   l=20u

* 10 nA into the pmos cascode diode, uncascoded because pc sits too low
* at ss_cold for a cascode, and its current only sets a cascode gate
XMn2  pc   r1   vss  vss sg13_lv_nmos w=1u   l=20u

* 1 nA for the replica, one finger of a ten-finger diode
XMn3  n3   r1   vss  vss sg13_lv_nmos w=1u   l=20u   ; 10 nA into the pmos decade diode
XMn3c pd   iref n3   vss sg13_lv_nmos w=1u   l=20u
XMpd  pd   pd   vdd  vdd sg13_lv_pmos w=20u  l=10u ng=10 ; pmos decade diode
XMp3  isrc pd   vdd  vdd sg13_lv_pmos w=2u   l=10u   ; 1 nA source
XMp4  nd   pb   vdd  vdd sg13_lv_pmos w=2u   l=2u    ; 10 nA into the nmos decade diode
XMnd  nd   nd   vss  vss sg13_lv_nmos w=10u  l=20u ng=10 ; nmos decade diode
XMn6  isnk nd   vss  vss sg13_lv_nmos w=1u   l=20u   ; 1 nA sink

* pmos unit diode
XMp0  pb   pb   vdd  vdd sg13_lv_pmos w=2u   l=2u    ; unit finger, 10 nA

* pmos cascode bias, low-density diode
XMp1  pc   pc   vdd  vdd sg13_lv_pmos w=0.15u l=30u  ; about 0.15 V below the load's Vsg

* nmos cascode bias, x and a sit one mirror Vgs above ground
XMp2  nc   pb   vdd  vdd sg13_lv_pmos w=2u   l=2u    ; 10 nA
XMn4  nc   nc   n4   vss sg13_lv_nmos w=1u   l=4u    ; replica of the common-gate device
XMn5  n4   n4   vss  vss sg13_lv_nmos w=1u   l=100u  ; mirror replica, a little below its density

.ends stride_bias
