* ----------------------------------------------------------------------------
* stride_prbias.spice   gate bias for the channel pseudo-resistors
* ----------------------------------------------------------------------------

.subckt stride_prbias vdd vss ref isnk isrc bp bn

* --- Reference mirrors ------------------------------------------------------
XDs    isrc  isrc  vss   vss   sg13_hv_nmos  w=30u   l=8u   ng=15   ; isrc input, 1 nA
XNp    dp    isrc  vss   vss   sg13_hv_nmos  w=4u    l=8u   ng=2    ; 133 pA into Dp
XDp    dp    dp    vdd   vdd   sg13_hv_pmos  w=10u   l=8u   ng=5    ; 26.7 pA a finger
XPr    bn    dp    vdd   vdd   sg13_hv_pmos  w=2u    l=8u           ; 26.7 pA into Rn

* The Pa stack acts as one 32 um long device, and its inner drains carry no
* contact.
XPa1   cn    dp    pa1   vdd   sg13_hv_pmos  w=2u    l=8u   ad=0.68p pd=4.68u as=0.36p ps=4.36u  ; 6.7 pA into An
XPa2   pa1   dp    pa2   vdd   sg13_hv_pmos  w=2u    l=8u   ad=0.36p pd=4.36u as=0.36p ps=4.36u  ; stack
XPa3   pa2   dp    pa3   vdd   sg13_hv_pmos  w=2u    l=8u   ad=0.36p pd=4.36u as=0.36p ps=4.36u  ; stack
XPa4   pa3   dp    vdd   vdd   sg13_hv_pmos  w=2u    l=8u   ad=0.36p pd=4.36u as=0.68p ps=4.68u  ; stack

* --- nfet loop --------------------------------------------------------------
* An and Bn share a gate and the substrate, so ref - isnk = UT ln 584 at every
* corner. Rn shares gate and substrate with the pseudo-resistor nfet, and in
* weak inversion the current goes as exp(-Vs/UT) for a given gate, so each Rn
* finger on isnk carries 584 times the pseudo-resistor's current on ref.
XAn    cn    cn    ref   vss   sg13_hv_nmos  w=16u   l=4u   ng=4    ; density reference on ref
XBn    vdd   cn    isnk  vss   sg13_hv_nmos  w=4u    l=4u           ; takes 0.97 nA of isnk
XRn    bn    bn    isnk  vss   sg13_hv_nmos  w=2.4u  l=4u   ng=4    ; four pseudo-resistor nfets

* --- pfet loop --------------------------------------------------------------
* Q1 shares the gate of An at 1/22 of its density, so sp - ref = UT ln 22.
* Rp shares gate and body with the pseudo-resistor pfet, so each Rp finger
* on sp carries 22 times the pseudo-resistor's current on ref.
XQ1    vdd   cn    sp    vss   sg13_hv_nmos  w=24u   l=4u   ng=6    ; follower carrying Rp current
XRp    bp    bp    sp    ref   sg13_hv_pmos  w=6u    l=10u  ng=2    ; two pseudo-resistor pfets, body on ref
XNc    dc    bn    ref   vss   sg13_hv_nmos  w=24u   l=4u   ng=40   ; 40 pseudo-resistor nfets, 0.46 pA
XDc    dc    dc    vdd   vdd   sg13_hv_pmos  w=0.5u  l=10u          ; Nc current as a source
XMc    en    dc    vdd   vdd   sg13_hv_pmos  w=0.5u  l=10u          ; copy into De
XDe    en    en    vss   vss   sg13_hv_nmos  w=0.5u  l=10u          ; Nc current as a sink
XMe    bp    en    vss   vss   sg13_hv_nmos  w=0.5u  l=10u          ; sink under Rp, 90 mV on its drain at ss_cold

* --- Return path on ref -----------------------------------------------------
* An and Nc push 7.1 pA into ref and Pb takes 6.4 pA back out, so the divider
* carries under 2 pA from this block. Pb only passes current, so its thin
* oxide does no harm.
XPb    rb    rb    ref   ref   sg13_lv_pmos  w=1u    l=1u           ; low threshold keeps rb above 0.2 V at ss_cold
XMb    rb    en    vss   vss   sg13_hv_nmos  w=7u    l=10u  ng=14   ; 14 times De

* --- Gate hold --------------------------------------------------------------
* Without these, a 300 mV electrode step moved bp by 140 mV for about 3 ms.
* The top plate and its 55 mohm series resistor face ref, because on a pA
* node they broke the operating point in double precision.
XCbp   ref   bp    cap_cmim  w=25.8e-6  l=25.8e-6   ; 1 pF, bp holds through a 300 mV electrode step
XCbn   ref   bn    cap_cmim  w=25.8e-6  l=25.8e-6   ; 1 pF, the same for bn

.ends stride_prbias
