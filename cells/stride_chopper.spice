* ----------------------------------------------------------------------------
* stride_chopper.spice   four transmission-gate chopper
* ----------------------------------------------------------------------------
* Phase 1 connects a-ya and b-yb, phase 2 a-yb and b-ya. The widths are
* parameters, because the input chopper must settle 10 pF through 51 kohm
* electrodes while the feedback and servo choppers face a few hundred fF
* to 5 pF. Both widths sit at the kit's shortest length.

.subckt stride_chopper vdd vss a b ya yb p1 p1b p2 p2b wn=8u wp=16u

* --- Phase 1 ----------------------------------------------------------------
XN1a  a   p1   ya  vss  sg13_lv_nmos  w={wn} l=0.13u
XP1a  a   p1b  ya  vdd  sg13_lv_pmos  w={wp} l=0.13u
XN1b  b   p1   yb  vss  sg13_lv_nmos  w={wn} l=0.13u
XP1b  b   p1b  yb  vdd  sg13_lv_pmos  w={wp} l=0.13u

* --- Phase 2 ----------------------------------------------------------------
XN2a  a   p2   yb  vss  sg13_lv_nmos  w={wn} l=0.13u
XP2a  a   p2b  yb  vdd  sg13_lv_pmos  w={wp} l=0.13u
XN2b  b   p2   ya  vss  sg13_lv_nmos  w={wn} l=0.13u
XP2b  b   p2b  ya  vdd  sg13_lv_pmos  w={wp} l=0.13u

.ends stride_chopper
