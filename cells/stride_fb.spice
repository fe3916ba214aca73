* ----------------------------------------------------------------------------
* stride_fb.spice   input capacitor, feedback capacitor and pseudo-resistor
* ----------------------------------------------------------------------------

.subckt stride_fb in g f vdd vss bp bn

* --- Capacitors -------------------------------------------------------------
* Top plates face g, so the bottom-plate parasitics land on in and f. Cf is
* 600 fF rather than 300 fF so that the inputs' gate current, which the
* pseudo-resistor carries, keeps the high-pass corner under 1.8 Hz at ff
* with wcs passives at 0 C. Cin stays four plates, because every plate puts
* the kit's 55 mohm top-plate resistor on g, and eight of them kept up to 8
* of 30 mismatch samples from an operating point.
XCin1  g   in   cap_cmim  w=70.7e-6     l=70.7e-6    ; Cin quarter, MIM.g caps a plate at 5625 um2
XCin2  g   in   cap_cmim  w=70.7e-6     l=70.7e-6    ; Cin quarter
XCin3  g   in   cap_cmim  w=70.7e-6     l=70.7e-6    ; Cin quarter
XCin4  g   in   cap_cmim  w=70.7e-6     l=70.7e-6    ; Cin quarter, 30.04 pF in all
XCf    g   f    cap_cmim  w=19.95e-6    l=19.95e-6   ; Cf 600 fF, Cin/Cf = 50.0

* --- Pseudo-resistor --------------------------------------------------------
* Thick oxide, because the lv oxide tunnels tens of fA into g at ff_hot and
* 1 Tohm turns that into tens of mV. This departs from the sg13_lv devices of
* the specification and is on the pending list. Both bodies match those of
* the replicas in stride_prbias.
XMn    g   bn   f   vss   sg13_hv_nmos  w=0.6u  l=4u    ; pulls g up after a negative step
XMp    g   bp   f   f     sg13_hv_pmos  w=3u    l=10u   ; pulls g down after a positive step, wide so bp clears the sink

* --- Layout parasitic estimates ---------------------------------------------
* Remove when the extracted netlist is used. Metal5 plates with 0.6 um margin
* at 11.6 aF/um2, the series stack of the specification's area capacitances.
Cpar_in  in  vss  240f    ; Cin bottom plates, 4 x 71.9 x 71.9 um
Cpar_f   f   vss  5.2f    ; Cf bottom plate, 21.2 x 21.2 um
Cpar_g   g   vss  20f     ; wire load at g

.ends stride_fb
