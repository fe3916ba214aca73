* ----------------------------------------------------------------------------
* stride_ota_miller.spice   plain Miller OTA, comparison only
* ----------------------------------------------------------------------------
* Every device but the compensation is that of stride_ota, at the same
* current from the same bias ports. All inp units land on o1, so the three
* pairs act as one plain differential pair with a direct share of 1. Cc
* returns from out to o1 through Rz, and x only carries the mirror's half.
*
* Cc and Rz were sized in the OTA loop bench at tt, schematic. gm6 is 3.6 uS
* there, so Rz of 0.40 Mohm (1.4/gm6) puts the zero in the left half plane
* near 550 kHz, and 2.41 pF is the least Cc on a 1 um side step that holds
* 45 degrees at 10 pF (a 39 um side gives 44.99 degrees).
* A larger Rz with a smaller Cc cancels the output pole instead, and also
* holds 45 degrees at tt. The comparison runs carry one such point beside
* this one.

.subckt stride_ota_miller vdd vss inp inn pb pc nc out

* ============================================================================
* first stage
* ============================================================================

* tails, as in stride_ota
XMta  ta  pb  vdd vdd sg13_lv_pmos w=10u   l=2u ng=5  ; 50 nA
XMtb  tb  pb  vdd vdd sg13_lv_pmos w=10u   l=2u ng=5  ; 50 nA
XMtc  tc  pb  vdd vdd sg13_lv_pmos w=10u   l=2u ng=5  ; 50 nA

* pair A
XMa1  t1  inn ta  ta  sg13_lv_pmos w=0.22u l=0.5u
XMa2  t1  inn ta  ta  sg13_lv_pmos w=0.22u l=0.5u
XMa3  o1  inp ta  ta  sg13_lv_pmos w=0.22u l=0.5u
XMa4  o1  inp ta  ta  sg13_lv_pmos w=0.22u l=0.5u

* pair B
XMb1  d1  inn tb  tb  sg13_lv_pmos w=0.3u  l=0.3u
XMb2  d1  inn tb  tb  sg13_lv_pmos w=0.3u  l=0.3u
XMb3  o1  inp tb  tb  sg13_lv_pmos w=0.3u  l=0.3u

* pair C, inp half on o1 where stride_ota lands it on x
XMc1  t1  inn tc  tc  sg13_lv_pmos w=0.3u  l=0.3u
XMc2  o1  inp tc  tc  sg13_lv_pmos w=0.3u  l=0.3u
XMc3  o1  inp tc  tc  sg13_lv_pmos w=0.3u  l=0.3u

* mirror and its output cascode, as in stride_ota
XMx   t1  t1  d1  vss sg13_lv_nmos w=4u    l=1u
XM3   d1  d1  vss vss sg13_lv_nmos w=1u    l=8u
XM4   x   d1  vss vss sg13_lv_nmos w=1u    l=8u
XMcg  o1  nc  x   vss sg13_lv_nmos w=2u    l=1u       ; plain cascode here, no return through x

* ============================================================================
* second stage, as in stride_ota
* ============================================================================

XM6   out o1  vss vss sg13_lv_nmos w=0.15u l=3u       ; 460 nA, gm6 3.6 uS at tt
XM7   s7  pb  vdd vdd sg13_lv_pmos w=92u   l=2u ng=46
XM8   out pc  s7  vdd sg13_lv_pmos w=20u   l=0.5u ng=4

* ============================================================================
* Miller compensation
* ============================================================================

XRz   o1  z   vss rhigh w=0.5e-6 l=61e-6 b=1          ; two 61 um segments, 0.40 Mohm at tt
XCc   z   out cap_cmim w=40u l=40u                    ; 2.41 pF, top plate on z

* Remove when an extracted netlist is used. The bottom plate faces out,
* Metal5 at 11.6 aF/um2 with 0.6 um margin.
Cpar_cc  out  vss  20f                               ; 41.2 x 41.2 um plate

.ends stride_ota_miller
