* ----------------------------------------------------------------------------
* stride_ota_in.spice   HFC first stage, three pfet pairs
* ----------------------------------------------------------------------------
* Each pair has its own single tail and its own n-well tied to that tail.
* Pair A is balanced and lands on o1. Pair B (inp small, inn large) lands its
* inp half on o1, pair C (inp large, inn small) lands its inp half on x, so
* the direct share is (50 + 33) / 150 = 0.56 and the standing currents of
* the two unbalanced pairs cancel in the mirror.
*
* The input side of the mirror is a plain diode. nc is a replica stack that
* holds x at the diode's Vgs, so M3 and M4 see the same Vds. A second cascode
* on the diode side needs a threshold above two saturation voltages, which
* the long sg13_lv_nmos (0.1 V at ff_hot) does not have. The inn devices
* land on t1, one diode above d1, so that their drains sit near o1 like those
* of the inp devices and the gate currents of the two inputs stay matched.
*
* The input devices are kept near minimum area on purpose. Gate tunnelling of
* sg13_lv_pmos is about 0.3 pA/um2 at 50 to 100 nA, and every femtoamp into
* an input node has to cross a pseudo-resistor, whose incremental resistance
* then falls to n UT / Ileak. Above about 100 fA a node the high-pass corner
* leaves 2 Hz.

.subckt stride_ota_in vdd vss inp inn pb nc x o1

* tails, 10 fingers of the 10 nA bias device
XMta  ta  pb vdd vdd sg13_lv_pmos w=20u   l=2u ng=10 ; 100 nA, 4UT at ss_cold
XMtb  tb  pb vdd vdd sg13_lv_pmos w=20u   l=2u ng=10 ; 100 nA
XMtc  tc  pb vdd vdd sg13_lv_pmos w=20u   l=2u ng=10 ; 100 nA

* pair A, balanced, 50 nA a side
XMa1  t1  inn ta ta  sg13_lv_pmos w=0.45u l=0.3u    ; 1.5 units, same density as B and C
XMa2  o1  inp ta ta  sg13_lv_pmos w=0.45u l=0.3u    ; 1.5 units, direct

* pair B, 2:1, inp half small
XMb1  t1  inn tb tb  sg13_lv_pmos w=0.3u  l=0.3u    ; 67 nA over two units
XMb2  t1  inn tb tb  sg13_lv_pmos w=0.3u  l=0.3u    ; own instance, own mismatch
XMb3  o1  inp tb tb  sg13_lv_pmos w=0.3u  l=0.3u    ; 33 nA, direct

* pair C, 1:2, inp half large
XMc1  t1  inn tc tc  sg13_lv_pmos w=0.3u  l=0.3u    ; 33 nA
XMc2  x   inp tc tc  sg13_lv_pmos w=0.3u  l=0.3u    ; 67 nA over two units, indirect
XMc3  x   inp tc tc  sg13_lv_pmos w=0.3u  l=0.3u    ; own instance, own mismatch

* mirror, 150 nA a side, output cascoded by the common-gate device
XMx   t1  t1  d1  vss sg13_lv_nmos w=4u   l=1u      ; level shift, inn drains near o1
XM3   d1  d1  vss vss sg13_lv_nmos w=2u   l=8u      ; plain diode, narrow so Vgs clears Vdsat at ff_hot
XM4   x   d1  vss vss sg13_lv_nmos w=2u   l=8u      ; output device drains into x
XMcg  o1  nc  x   vss sg13_lv_nmos w=4u   l=1u      ; common-gate device, gmc

.ends stride_ota_in
