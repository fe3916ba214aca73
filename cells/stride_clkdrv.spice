* ----------------------------------------------------------------------------
* stride_clkdrv.spice   non-overlapping chopper phases from chop
* ----------------------------------------------------------------------------
* p1 is high while chop is low, p2 while chop is high. Each phase starts from
* a NOR whose inputs are chop (or its complement) and both lines of the other
* phase, taken at the driver outputs, so a phase can only turn on once the
* other one's nmos gate has fallen and its pmos gate has risen. A long nmos
* then delays the turn-on edge alone, which sets the gap with margin over
* the wiring of the lines. The turn-off path has no slow device.

.subckt stride_clkdrv vdd vss chop p1 p1b p2 p2b

* ============================================================================
* input
* ============================================================================
XMcn  chopb chop  vss  vss  sg13_lv_nmos w=0.15u l=0.13u   ; smallest, one gate load
XMcp  chopb chop  vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u   ; twice the nmos for a mid-rail threshold

* ============================================================================
* phase 1, on while chop is low
* ============================================================================

* start gate, a1 = chop nor p2 nor (not p2b)
XM1n1 a1    chop  vss  vss  sg13_lv_nmos w=0.15u l=0.13u   ; smallest, turn-off is not timed
XM1n2 a1    p2    vss  vss  sg13_lv_nmos w=0.15u l=0.13u
XM1n3 a1    q2    vss  vss  sg13_lv_nmos w=0.15u l=0.13u
XM1p1 s1a   chop  vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u   ; slow stack adds to the gap
XM1p2 s1b   p2    s1a  vdd  sg13_lv_pmos w=0.3u  l=0.13u
XM1p3 a1    q2    s1b  vdd  sg13_lv_pmos w=0.3u  l=0.13u

* turn-on delay
XM1dn d1    a1    vss  vss  sg13_lv_nmos w=0.15u l=10u     ; slow pull-down starts the phase, 15 ns at tt
XM1dp d1    a1    vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u   ; fast pull-up ends it
XC1d  d1    vss   cap_cmim  w=4u l=4u                      ; 25 fF, 12 ns of gap left at ff_hot

* buffers
XM1en e1    d1    vss  vss  sg13_lv_nmos w=0.15u l=0.13u   ; smallest, d1 falls slowly
XM1ep e1    d1    vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u
XM1fn f1    e1    vss  vss  sg13_lv_nmos w=0.15u l=0.13u   ; drives one 3 um driver
XM1fp f1    e1    vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u

* line drivers
XM1pn p1    f1    vss  vss  sg13_lv_nmos w=1u    l=0.13u   ; 2 ns edges into 250 fF at ss_cold
XM1pp p1    f1    vdd  vdd  sg13_lv_pmos w=2u    l=0.13u   ; matches the nmos edge
XM1bn p1b   e1    vss  vss  sg13_lv_nmos w=1u    l=0.13u
XM1bp p1b   e1    vdd  vdd  sg13_lv_pmos w=2u    l=0.13u

* pmos gate of phase 1 seen by phase 2
XM1qn q1    p1b   vss  vss  sg13_lv_nmos w=0.15u l=0.13u   ; smallest, light load on p1b
XM1qp q1    p1b   vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u

* ============================================================================
* phase 2, on while chop is high
* ============================================================================

* start gate, a2 = chopb nor p1 nor (not p1b)
XM2n1 a2    chopb vss  vss  sg13_lv_nmos w=0.15u l=0.13u   ; sizes as phase 1
XM2n2 a2    p1    vss  vss  sg13_lv_nmos w=0.15u l=0.13u
XM2n3 a2    q1    vss  vss  sg13_lv_nmos w=0.15u l=0.13u
XM2p1 s2a   chopb vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u
XM2p2 s2b   p1    s2a  vdd  sg13_lv_pmos w=0.3u  l=0.13u
XM2p3 a2    q1    s2b  vdd  sg13_lv_pmos w=0.3u  l=0.13u

* turn-on delay
XM2dn d2    a2    vss  vss  sg13_lv_nmos w=0.15u l=10u
XM2dp d2    a2    vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u
XC2d  d2    vss   cap_cmim  w=4u l=4u

* buffers
XM2en e2    d2    vss  vss  sg13_lv_nmos w=0.15u l=0.13u
XM2ep e2    d2    vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u
XM2fn f2    e2    vss  vss  sg13_lv_nmos w=0.15u l=0.13u
XM2fp f2    e2    vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u

* line drivers
XM2pn p2    f2    vss  vss  sg13_lv_nmos w=1u    l=0.13u
XM2pp p2    f2    vdd  vdd  sg13_lv_pmos w=2u    l=0.13u
XM2bn p2b   e2    vss  vss  sg13_lv_nmos w=1u    l=0.13u
XM2bp p2b   e2    vdd  vdd  sg13_lv_pmos w=2u    l=0.13u

* pmos gate of phase 2 seen by phase 1
XM2qn q2    p2b   vss  vss  sg13_lv_nmos w=0.15u l=0.13u
XM2qp q2    p2b   vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u

.ends stride_clkdrv
