* ----------------------------------------------------------------------------
* stride_ota_chop.spice   HFC OTA with drain and mirror choppers
* ----------------------------------------------------------------------------
* Pairs and tails follow stride_ota at twice its first-stage current. In
* phase 1 pair B lands its inp half on o1 and pair C its inp half on x. In
* phase 2 the nmos switches hand both roles over, so C lands its inn half on
* o1 and B its inn half on x, and pair A swaps o1 and t1. The direct share
* (0.56) and the standing currents of o1, t1 and x are the same in both
* phases, and out follows inp - inn in phase 1 and inn - inp in phase 2.
* p1b and p2b are not used, because every switched node sits below 0.5 V,
* where a pmos switch would not conduct.
*
* The o1 level is the narrowest window of the design. The common-gate device
* and the mirror need o1 above 0.32 V at ff_hot, and the pairs need it below
* 0.50 V at ss_hot with the inputs 40 mV below ref. The pairs therefore run
* at a density that raises their Vsg by 80 mV over a wide unit (the tails
* keep 43 mV at ss_cold). M6 is long, because a long device's Vgs spreads
* least across corners, but no longer than the margin allows (a 1/30 um
* device left almost none).

.subckt stride_ota_chop vdd vss inp inn pb pc nc p1 p1b p2 p2b out

* ============================================================================
* first stage
* ============================================================================

* tails, 10 fingers of the 10 nA bias device
XMta  ta  pb  vdd vdd sg13_lv_pmos w=20u  l=2u ng=10     ; 100 nA
XMtb  tb  pb  vdd vdd sg13_lv_pmos w=20u  l=2u ng=10     ; 100 nA
XMtc  tc  pb  vdd vdd sg13_lv_pmos w=20u  l=2u ng=10     ; 100 nA

* pair A, balanced
XMa1  an  inn ta  ta  sg13_lv_pmos w=3u   l=6.7u         ; 20 um2, flicker corner near 1 kHz
XMa2  an  inn ta  ta  sg13_lv_pmos w=3u   l=6.7u         ; own instance, own mismatch
XMa3  ap  inp ta  ta  sg13_lv_pmos w=3u   l=6.7u         ; W/L 0.45 for Vsg, see above
XMa4  ap  inp ta  ta  sg13_lv_pmos w=3u   l=6.7u

* pair B, inp half small
XMb1  bn  inn tb  tb  sg13_lv_pmos w=3u   l=6.7u         ; 67 nA over two units
XMb2  bn  inn tb  tb  sg13_lv_pmos w=3u   l=6.7u
XMb3  bp  inp tb  tb  sg13_lv_pmos w=3u   l=6.7u         ; 33 nA

* pair C, inp half large
XMc1  cn  inn tc  tc  sg13_lv_pmos w=3u   l=6.7u         ; 33 nA
XMc2  cp  inp tc  tc  sg13_lv_pmos w=3u   l=6.7u         ; 67 nA over two units
XMc3  cp  inp tc  tc  sg13_lv_pmos w=3u   l=6.7u

* ============================================================================
* drain chopper
* ============================================================================
* L = 0.5 um, because at ss_cold a 0.13 um switch with its source near
* 0.45 V barely turns on and drops 0.4 V. These drop 6 mV there.

* phase 1, B direct, C indirect
XSap1 ap  p1  o1  vss sg13_lv_nmos w=1u   l=0.5u
XSan1 an  p1  t1  vss sg13_lv_nmos w=1u   l=0.5u
XSbp1 bp  p1  o1  vss sg13_lv_nmos w=1u   l=0.5u
XSbn1 bn  p1  t1  vss sg13_lv_nmos w=1u   l=0.5u
XScp1 cp  p1  x   vss sg13_lv_nmos w=1u   l=0.5u
XScn1 cn  p1  t1  vss sg13_lv_nmos w=1u   l=0.5u

* phase 2, C direct, B indirect
XSap2 ap  p2  t1  vss sg13_lv_nmos w=1u   l=0.5u
XSan2 an  p2  o1  vss sg13_lv_nmos w=1u   l=0.5u
XSbp2 bp  p2  t1  vss sg13_lv_nmos w=1u   l=0.5u
XSbn2 bn  p2  x   vss sg13_lv_nmos w=1u   l=0.5u
XScp2 cp  p2  t1  vss sg13_lv_nmos w=1u   l=0.5u
XScn2 cn  p2  o1  vss sg13_lv_nmos w=1u   l=0.5u

* ============================================================================
* mirror, chopped
* ============================================================================
* XM3 and XM4 trade the diode and output roles every phase, which moves
* their flicker noise to the chopping frequency with that of the pairs. An
* unchopped mirror would need about 800 um2 a device, whose gate capacitance
* puts the d1 pole far below the crossover.
*
* t1 sits one resistor drop above d1 so that the inn drains stay near o1.
* A diode-connected nmos there moved 0.16 V between ff_hot and ss_cold and
* pushed the inn devices out of saturation at ss_cold.

XRx   t1  d1  vss rhigh w=0.5u l=41u b=5                 ; 6 x 41 um, 0.12 V at tt
XM3   m3  d1  vss vss sg13_lv_nmos w=1u   l=8u           ; 150 nA, narrow so Vgs clears Vdsat at ff_hot
XM4   m4  d1  vss vss sg13_lv_nmos w=1u   l=8u           ; same, diode in phase 2
XSm31 m3  p1  d1  vss sg13_lv_nmos w=1u   l=0.5u
XSm41 m4  p1  x   vss sg13_lv_nmos w=1u   l=0.5u
XSm32 m3  p2  x   vss sg13_lv_nmos w=1u   l=0.5u
XSm42 m4  p2  d1  vss sg13_lv_nmos w=1u   l=0.5u

* common-gate device, 83 nA
XMcg  o1  nc  x   vss sg13_lv_nmos w=6u   l=1u           ; width splits the ff_hot room between XM4 and XMcg

* ============================================================================
* second stage
* ============================================================================

XM6   out o1  vss vss sg13_lv_nmos w=0.3u l=8u           ; o1 0.36 V at ff_hot, 0.47 V at ss_hot
XM7   s7  pb  vdd vdd sg13_lv_pmos w=60u  l=2u ng=30     ; 300 nA, 30 fingers of the 10 nA device
XM8   out pc  s7  vdd sg13_lv_pmos w=12u  l=0.5u ng=3    ; load cascode, 4 um fingers, 150 mV room at ss_hot

* compensation, bottom plate on out to keep its parasitic off x
XCc   x   out cap_cmim w=41u l=41u                       ; 2.53 pF, 60 deg at ff_hot and 10 pF

.ends stride_ota_chop
