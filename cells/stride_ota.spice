* ----------------------------------------------------------------------------
* stride_ota.spice   two-stage OTA with hybrid compensation
* ----------------------------------------------------------------------------
* Each pair has its own single tail and its own n-well tied to that tail.
* Pair A is balanced and lands on o1. Pair B (inp small, inn large) lands its
* inp half on o1, pair C (inp large, inn small) lands its inp half on x, so
* the direct share is (25 + 17) / 75 = 0.56 and the standing currents of
* the two unbalanced pairs cancel in the mirror.
*
* The input side of the mirror is a plain diode. nc is a replica stack that
* holds x at the diode's Vgs, so M3 and M4 see the same Vds. A second cascode
* on the diode side needs a threshold above two saturation voltages, which
* the long sg13_lv_nmos (0.1 V at ff_hot) does not have.
*
* Each inn unit drains near the node of its inp counterpart, so the two
* inputs tunnel alike. Pair B's inn half lands on the diode d1, beside pair
* C's inp half on x, and the other inn units land on t1, one diode above d1,
* near o1. A drain well below the gate cancels part of the gate-to-source
* tunnelling through its overlap, and t1 and o1 hold their level while the
* gates follow ref, so only the low nodes d1 and x keep that cancellation at
* 0.9 V. When hot, Mx loses more Vgs than M6, t1 falls below o1, the inn
* node tunnels less, and out sits a few tens of mV above ref.
*
* The input devices are kept near minimum area on purpose. Their gate
* current, mostly gate-to-source overlap tunnelling, is about 160 fA per um
* of width at tt, and every femtoamp into an input node has to cross a
* pseudo-resistor, whose incremental resistance then falls to n UT / Ig.

.subckt stride_ota vdd vss inp inn pb pc nc out

* ============================================================================
* first stage
* ============================================================================

* tails, 5 fingers of the 10 nA bias device
XMta  ta  pb  vdd vdd sg13_lv_pmos w=10u   l=2u ng=5  ; 50 nA, Vsd room at ss_cold
XMtb  tb  pb  vdd vdd sg13_lv_pmos w=10u   l=2u ng=5  ; 50 nA
XMtc  tc  pb  vdd vdd sg13_lv_pmos w=10u   l=2u ng=5  ; 50 nA

* pair A, balanced, 25 nA a side, each side split for a common centroid
XMa1  t1  inn ta  ta  sg13_lv_pmos w=0.22u l=0.5u     ; 0.75 unit at B and C density, long for area
XMa2  t1  inn ta  ta  sg13_lv_pmos w=0.22u l=0.5u     ; own instance, own mismatch
XMa3  o1  inp ta  ta  sg13_lv_pmos w=0.22u l=0.5u     ; direct
XMa4  o1  inp ta  ta  sg13_lv_pmos w=0.22u l=0.5u     ; direct

* pair B, 2:1, inp half small
XMb1  d1  inn tb  tb  sg13_lv_pmos w=0.3u  l=0.3u     ; 33 nA over two units, onto the diode like Mc2
XMb2  d1  inn tb  tb  sg13_lv_pmos w=0.3u  l=0.3u     ; own instance, own mismatch
XMb3  o1  inp tb  tb  sg13_lv_pmos w=0.3u  l=0.3u     ; 17 nA, direct

* pair C, 1:2, inp half large
XMc1  t1  inn tc  tc  sg13_lv_pmos w=0.3u  l=0.3u     ; 17 nA
XMc2  x   inp tc  tc  sg13_lv_pmos w=0.3u  l=0.3u     ; 33 nA over two units, indirect
XMc3  x   inp tc  tc  sg13_lv_pmos w=0.3u  l=0.3u     ; own instance, own mismatch

* mirror, 75 nA a side, output cascoded by the common-gate device
XMx   t1  t1  d1  vss sg13_lv_nmos w=4u    l=1u       ; 42 nA level shift, t1 near o1 at ff, 0 C
XM3   d1  d1  vss vss sg13_lv_nmos w=1u    l=8u       ; plain diode, narrow so Vgs clears Vdsat at ff_hot
XM4   x   d1  vss vss sg13_lv_nmos w=1u    l=8u       ; output device drains into x
XMcg  o1  nc  x   vss sg13_lv_nmos w=2u    l=1u       ; common-gate device, gmc

* ============================================================================
* second stage
* ============================================================================
* M6 is narrow and long, in strong inversion, so that its Vgs holds o1 above
* 0.3 V at ff_hot, where the sink and the common-gate device of the first
* stage need 4 UT each. A short device would do the same through its higher
* threshold, but its intrinsic gain is near 16.

XM6   out o1  vss vss sg13_lv_nmos w=0.15u l=3u       ; 460 nA, o1 near 0.35 V at ff_hot
XM7   s7  pb  vdd vdd sg13_lv_pmos w=92u   l=2u ng=46 ; 46 fingers of the 10 nA device
XM8   out pc  s7  vdd sg13_lv_pmos w=20u   l=0.5u ng=4 ; load cascode

* compensation, Cc from out to the common-gate source
XCc   out x   cap_cmim w=35u l=35u                    ; 1.84 pF plus perimeter

.ends stride_ota
