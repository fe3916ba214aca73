* ----------------------------------------------------------------------------
* stride_chop_core.spice   chopped channel without its clock and overload logic
* ----------------------------------------------------------------------------
* The input chopper sits on the electrode side of Cin, where its charge
* injection lands on the low-impedance electrodes. In phase 1 inp reaches
* gp, fb drives the Cf on gn and vdp drives the C_dsl on gp; in phase 2
* every pair is exchanged and the OTA inverts, so out less ref follows inp
* less inn in both phases. out is the OTA's output and fb the node that the
* feedback chopper and the servo read. stride_chop_channel joins them; the
* frozen-phase benches keep them apart for the loop probe. pb, the bias
* line, also feeds the overload comparator.

.subckt stride_chop_core vdd vss inp inn iref p1 p1b p2 p2b settle out fb ref pb

* ============================================================================
* bias, reference
* ============================================================================
Xbias  vdd vss iref pb pc nc isnk isrc                  stride_bias
Xref   vdd vss ref                                      stride_ref

* ============================================================================
* input chopper and Cin
* ============================================================================
* 8/0.13 um and 16/0.13 um gates hold each switch under 40 kohm at ss_cold
Xchin  vdd vss inp inn cp cn p1 p1b p2 p2b              stride_chopper wn=8u wp=16u
XCinp1 gp  cp  cap_cmim  w=57.7e-6  l=57.7e-6           ; Cin half, 5 pF
XCinp2 gp  cp  cap_cmim  w=57.7e-6  l=57.7e-6           ; Cin half
XCinn1 gn  cn  cap_cmim  w=57.7e-6  l=57.7e-6           ; Cin half
XCinn2 gn  cn  cap_cmim  w=57.7e-6  l=57.7e-6           ; Cin half

* ============================================================================
* feedback chopper and Cf
* ============================================================================
Xchfb  vdd vss ref fb fp fn p1 p1b p2 p2b               stride_chopper wn=1u wp=2u
XCfp   gp  fp  cap_cmim  w=11.5e-6  l=11.5e-6           ; Cf 200 fF, Cin/Cf = 50
XCfn   gn  fn  cap_cmim  w=11.5e-6  l=11.5e-6           ; Cf

* ============================================================================
* servo chopper and C_dsl
* ============================================================================
Xchdsl vdd vss vdp vdn dp dn p1 p1b p2 p2b              stride_chopper wn=1u wp=2u
XCdp   gp  dp  cap_cmim  w=57.7e-6  l=57.7e-6           ; C_dsl 5 pF, Cin/2
XCdn   gn  dn  cap_cmim  w=57.7e-6  l=57.7e-6           ; C_dsl

* ============================================================================
* input bias, amplifier, servo
* ============================================================================
Xrbp   gp  ref vdd vss pb                               stride_rb
Xrbn   gn  ref vdd vss pb                               stride_rb
Xota   vdd vss gp gn pb pc nc p1 p1b p2 p2b out         stride_ota_chop
Xdsl   vdd vss fb ref settle p1 p1b p2 p2b pb vdp vdn   stride_dsl

* ============================================================================
* layout parasitic estimates
* ============================================================================
* Metal5 plates with 0.6 um margin at 11.6 aF/um2 on the bottom-plate side
Cpar_cp  cp  vss  80f     ; two Cin bottom plates, 58.9 x 58.9 um
Cpar_cn  cn  vss  80f
Cpar_dp  dp  vss  40f     ; C_dsl bottom plate
Cpar_dn  dn  vss  40f
Cpar_fp  fp  vss  2f      ; Cf bottom plate, 12.7 x 12.7 um
Cpar_fn  fn  vss  2f
Cpar_gp  gp  vss  30f     ; wire load at the OTA inputs, three plates meet there
Cpar_gn  gn  vss  30f

.ends stride_chop_core
