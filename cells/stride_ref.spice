* ----------------------------------------------------------------------------
* stride_ref.spice   channel reference at 0.36 of the supply
* ----------------------------------------------------------------------------

.subckt stride_ref vdd vss ref

* --- Divider ----------------------------------------------------------------
* Both legs use the same 61 um segment, so the ratio 18/50 holds at every
* sheet-resistance corner. 10 Mohm at tt, 2.3 Mohm seen from ref.
XRtop  vdd  ref  vss  rhigh  w=0.5e-6  l=61e-6  b=31    ; 32 segments, 6.4 Mohm
XRbot  ref  vss  vss  rhigh  w=0.5e-6  l=61e-6  b=17    ; 18 segments, 3.6 Mohm

* --- Decoupling -------------------------------------------------------------
* 10 pF puts the divider pole at 6.7 Hz. Bottom plates sit on ref.
XCd1   vss  ref  cap_cmim  w=57.7e-6  l=57.7e-6    ; 5 pF, MIM.g caps one plate at 5625 um2
XCd2   vss  ref  cap_cmim  w=57.7e-6  l=57.7e-6    ; 5 pF

* --- Layout parasitic estimates ---------------------------------------------
* Remove when the extracted netlist is used.
Cpar_ref  ref  vss  80f    ; two Metal5 plates, 58.9 x 58.9 um at 11.6 aF/um2

.ends stride_ref
