* ----------------------------------------------------------------------------
* stride_rb.spice   balanced pseudo-resistor from an OTA input to ref
* ----------------------------------------------------------------------------
* An nfet and a pfet in parallel, each gate set by a diode replica whose
* source sits on ref. In weak inversion with no voltage across it, each
* device conducts its replica's current over UT divided by the width ratio.
* The pair reads 0.72 Gohm at tt, and 0.12 to 1.15 Gohm over the corners as
* the tenth-density sources track pb loosely. A gate current of either sign
* is taken by the device that then conducts exponentially, so 100 pA moves
* the input by 11 to 75 mV.

.subckt stride_rb g ref vdd vss pb

* --- nfet side --------------------------------------------------------------
XPn    vbn   pb    vdd   vdd   sg13_lv_pmos  w=2u    l=20u          ; about 1 nA, a tenth of the pb unit
XNr    vbn   vbn   ref   vss   sg13_lv_nmos  w=80u   l=10u  ng=8    ; replica, 80 units
XMn    g     vbn   ref   vss   sg13_lv_nmos  w=1u    l=10u          ; one unit, 1.4 Gohm at tt

* --- pfet side --------------------------------------------------------------
* The pfets sit in a well on ref, so the replica's Vsg stays small enough
* for the sink under it at ss_cold.
XPd    nd    pb    vdd   vdd   sg13_lv_pmos  w=2u    l=20u          ; about 1 nA
XNd    nd    nd    vss   vss   sg13_lv_nmos  w=1u    l=20u          ; sink diode
XNs    vbp   nd    vss   vss   sg13_lv_nmos  w=1u    l=20u          ; 1 nA out of the replica
XPr    vbp   vbp   ref   ref   sg13_lv_pmos  w=80u   l=10u  ng=8    ; replica, 80 units
XMp    g     vbp   ref   ref   sg13_lv_pmos  w=1u    l=10u          ; one unit, 1.4 Gohm at tt

.ends stride_rb
