* ----------------------------------------------------------------------------
* sg13g2_stdcell_events.spice   event-driven models of the sg13g2 cells used
* ----------------------------------------------------------------------------
* Same names and pin orders as the kit's SPICE cells, so the generated
* controller netlist runs on either. Each cell reads its inputs at half the
* supply, works as XSPICE digital primitives, and drives its outputs rail to
* rail in 1 ns. A DC source from VDD to VSS carries the cell's leakage from
* the kit's typical Liberty (1.2 V, 25 C), a high estimate at 1.0 V.
*
* The kit's transistor cells are not used in the clocked benches, because a
* lone sg13g2_dfrbp_1 toggling at 32.768 kHz stops ngspice with "timestep too
* small" at a random clock edge, and the controller costs 13 ms a time step.

.model ev_adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd})
.model ev_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=1n t_fall=1n)
.model ev_inv  d_inverter(rise_delay=1n fall_delay=1n)
.model ev_and  d_and(rise_delay=1n fall_delay=1n)
.model ev_nand d_nand(rise_delay=1n fall_delay=1n)
.model ev_or   d_or(rise_delay=1n fall_delay=1n)
.model ev_nor  d_nor(rise_delay=1n fall_delay=1n)
.model ev_xnor d_xnor(rise_delay=1n fall_delay=1n)
.model ev_xor  d_xor(rise_delay=1n fall_delay=1n)
.model ev_dff  d_dff(clk_delay=1n set_delay=1n reset_delay=1n rise_delay=1n fall_delay=1n)

* ============================================================================
* combinational cells
* ============================================================================
.subckt sg13g2_inv_1 Y A VDD VSS
Ain  [A] [da]                           ev_adc
Ag   da dy                              ev_inv
Aout [dy] [Y]                           ev_dac
Ilk  VDD VSS                            52.5p
.ends sg13g2_inv_1

.subckt sg13g2_nand2_1 Y A B VDD VSS
Ain  [A B] [da db]                      ev_adc
Ag   [da db] dy                         ev_nand
Aout [dy] [Y]                           ev_dac
Ilk  VDD VSS                            67.7p
.ends sg13g2_nand2_1

.subckt sg13g2_nand4_1 Y A B C D VDD VSS
Ain  [A B C D] [da db dc dd]            ev_adc
Ag   [da db dc dd] dy                   ev_nand
Aout [dy] [Y]                           ev_dac
Ilk  VDD VSS                            76.3p
.ends sg13g2_nand4_1

.subckt sg13g2_or3_1 X A B C VDD VSS
Ain  [A B C] [da db dc]                 ev_adc
Ag   [da db dc] dx                      ev_or
Aout [dx] [X]                           ev_dac
Ilk  VDD VSS                            101.6p
.ends sg13g2_or3_1

.subckt sg13g2_and2_1 X A B VDD VSS
Ain  [A B] [da db]                      ev_adc
Ag   [da db] dx                         ev_and
Aout [dx] [X]                           ev_dac
Ilk  VDD VSS                            114.7p
.ends sg13g2_and2_1

.subckt sg13g2_and3_1 X A B C VDD VSS
Ain  [A B C] [da db dc]                 ev_adc
Ag   [da db dc] dx                      ev_and
Aout [dx] [X]                           ev_dac
Ilk  VDD VSS                            122.2p
.ends sg13g2_and3_1

.subckt sg13g2_nor2_1 Y A B VDD VSS
Ain  [A B] [da db]                      ev_adc
Ag   [da db] dy                         ev_nor
Aout [dy] [Y]                           ev_dac
Ilk  VDD VSS                            69.1p
.ends sg13g2_nor2_1

.subckt sg13g2_nor3_1 Y A B C VDD VSS
Ain  [A B C] [da db dc]                 ev_adc
Ag   [da db dc] dy                      ev_nor
Aout [dy] [Y]                           ev_dac
Ilk  VDD VSS                            79.2p
.ends sg13g2_nor3_1

.subckt sg13g2_xnor2_1 Y A B VDD VSS
Ain  [A B] [da db]                      ev_adc
Ag   [da db] dy                         ev_xnor
Aout [dy] [Y]                           ev_dac
Ilk  VDD VSS                            162.3p
.ends sg13g2_xnor2_1

.subckt sg13g2_nand3_1 Y A B C VDD VSS
Ain  [A B C] [da db dc]                 ev_adc
Ag   [da db dc] dy                      ev_nand
Aout [dy] [Y]                           ev_dac
Ilk  VDD VSS                            72.7p
.ends sg13g2_nand3_1

.subckt sg13g2_and4_1 X A B C D VDD VSS
Ain  [A B C D] [da db dc dd]            ev_adc
Ag   [da db dc dd] dx                   ev_and
Aout [dx] [X]                           ev_dac
Ilk  VDD VSS                            126.6p
.ends sg13g2_and4_1

.subckt sg13g2_xor2_1 X A B VDD VSS
Ain  [A B] [da db]                      ev_adc
Ag   [da db] dx                         ev_xor
Aout [dx] [X]                           ev_dac
Ilk  VDD VSS                            154.0p
.ends sg13g2_xor2_1

* X = (A1 & A2) | B1
.subckt sg13g2_a21o_1 X A1 A2 B1 VDD VSS
Ain  [A1 A2 B1] [da1 da2 db1]           ev_adc
Aand [da1 da2] dp                       ev_and
Ag   [dp db1] dx                        ev_or
Aout [dx] [X]                           ev_dac
Ilk  VDD VSS                            131.9p
.ends sg13g2_a21o_1

* Y = !((A1 & A2) | B1)
.subckt sg13g2_a21oi_1 Y A1 A2 B1 VDD VSS
Ain  [A1 A2 B1] [da1 da2 db1]           ev_adc
Aand [da1 da2] dp                       ev_and
Ag   [dp db1] dy                        ev_nor
Aout [dy] [Y]                           ev_dac
Ilk  VDD VSS                            95.4p
.ends sg13g2_a21oi_1

* Y = !((A1 | A2) & B1)
.subckt sg13g2_o21ai_1 Y A1 A2 B1 VDD VSS
Ain  [A1 A2 B1] [da1 da2 db1]           ev_adc
Aor  [da1 da2] ds                       ev_or
Ag   [ds db1] dy                        ev_nand
Aout [dy] [Y]                           ev_dac
Ilk  VDD VSS                            105.5p
.ends sg13g2_o21ai_1

* ============================================================================
* flip-flop, rising edge, active-low asynchronous reset
* ============================================================================
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
Ain  [CLK D RESET_B] [dclk dd dreset_b] ev_adc
Ares dreset_b dreset                    ev_inv
Aff  dd dclk null dreset dq dq_n        ev_dff
Aout [dq dq_n] [Q Q_N]                  ev_dac
Ilk  VDD VSS                            472.5p
.ends sg13g2_dfrbp_1

