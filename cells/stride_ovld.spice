* ----------------------------------------------------------------------------
* stride_ovld.spice   output overload window comparator
* ----------------------------------------------------------------------------
* ovld rises while out sits above 0.66 or below 0.12 of the supply, that is
* 0.30 V above or 0.24 V below ref, which an electrode step reaches and a
* signal within the output range does not. Both thresholds come from one
* rhigh divider, so they track ref and the supply as its own divider does.
* The clock controller synchronises ovld and holds the settle mode for 32
* clock periods after it falls, so the comparators need no hysteresis.

.subckt stride_ovld vdd vss out pb ovld

* --- Thresholds -------------------------------------------------------------
* 300 um segments, 41 Mohm in all, 24 nA at 1.0 V
XRtop  vdd   thh   vss  rhigh  w=0.5e-6  l=300e-6  b=16    ; 17 segments
XRmid  thh   thl   vss  rhigh  w=0.5e-6  l=300e-6  b=26    ; 27 segments
XRbot  thl   vss   vss  rhigh  w=0.5e-6  l=300e-6  b=5     ; 6 segments, 0.12 of the supply

* --- Bias -------------------------------------------------------------------
XPt1   tl    pb    vdd   vdd   sg13_lv_pmos  w=2u    l=2u           ; 10 nA tail, low comparator
XPs    ns    pb    vdd   vdd   sg13_lv_pmos  w=2u    l=2u           ; 10 nA into the sink diode
XNs    ns    ns    vss   vss   sg13_lv_nmos  w=1u    l=4u
XNt2   th    ns    vss   vss   sg13_lv_nmos  w=1u    l=4u           ; 10 nA tail, high comparator

* --- High side, nfet pair near 0.66 of the supply ---------------------------
XNa    hi_b  out   th    vss   sg13_lv_nmos  w=2u    l=1u           ; hi_b falls while out is above thh
XNb    hm    thh   th    vss   sg13_lv_nmos  w=2u    l=1u
XPa    hi_b  hm    vdd   vdd   sg13_lv_pmos  w=2u    l=1u
XPb    hm    hm    vdd   vdd   sg13_lv_pmos  w=2u    l=1u

* --- Low side, pfet pair near 0.12 of the supply ----------------------------
XPc    lo    out   tl    vdd   sg13_lv_pmos  w=2u    l=1u           ; lo rises while out is below thl
XPd    lm    thl   tl    vdd   sg13_lv_pmos  w=2u    l=1u
XNc    lo    lm    vss   vss   sg13_lv_nmos  w=1u    l=1u
XNd    lm    lm    vss   vss   sg13_lv_nmos  w=1u    l=1u

* --- Second stages ----------------------------------------------------------
* hi_b swings only down to the high pair's source, near 0.5 V, and lo only
* up to the low pair's, so each drives a current-limited gain stage.
XPg    hi    hi_b  vdd   vdd   sg13_lv_pmos  w=1u    l=1u           ; hi rises while hi_b is low
XNg    hi    ns    vss   vss   sg13_lv_nmos  w=1u    l=4u           ; 10 nA pull-down
XNh    lo_b  lo    vss   vss   sg13_lv_nmos  w=2u    l=1u           ; lo_b falls while lo is high
XPh    lo_b  pb    vdd   vdd   sg13_lv_pmos  w=2u    l=2u           ; 10 nA pull-up

* --- ovld = hi or not lo_b -------------------------------------------------
XPi    hi_n  hi    vdd   vdd   sg13_lv_pmos  w=0.3u  l=0.5u
XNi    hi_n  hi    vss   vss   sg13_lv_nmos  w=0.3u  l=0.5u
XPn1   ovld  hi_n  vdd   vdd   sg13_lv_pmos  w=0.3u  l=0.5u
XPn2   ovld  lo_b  vdd   vdd   sg13_lv_pmos  w=0.3u  l=0.5u
XNn1   ovld  hi_n  nn    vss   sg13_lv_nmos  w=0.3u  l=0.5u
XNn2   nn    lo_b  vss   vss   sg13_lv_nmos  w=0.3u  l=0.5u

.ends stride_ovld
