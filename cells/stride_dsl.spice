* ----------------------------------------------------------------------------
* stride_dsl.spice   DC servo, Gm-C integrator with chopped buffers
* ----------------------------------------------------------------------------
* A long sg13_lv_nmos at ff_hot passes about 1 nA at zero Vgs, so no device
* here is biased at picoamps by a diode. The integrator's picoampere currents
* come from current splitters instead: a nanoampere current enters a common
* source node, one small short device takes about 1/1200 of it to the
* integrating node, and wide devices of the same length take the rest to the
* buffer output. The source node floats to whatever Vgs the split needs, so
* it works below zero Vgs as well. Every splitter drain sits near the same
* level, because short devices gain current with Vds.
*
* The splitters divide the pair's signal and every bias error alike, so a
* mismatch of the nanoampere sources refers to the Gm input as that current
* over the pair's gm. Only currents that enter intp and intn directly count
* against the integrator's picoampere budget.
*
* While settle is high, the settle share of each splitter (four fifths of
* it) is switched from the buffer output to the integrating node, which
* raises Gm about a thousand times. In the normal mode the same share runs into
* the buffer output, so the off switch between it and the integrating node
* sees only the buffer's chopped offset.

* ============================================================================
* unit stacks and switch
* ============================================================================

* four short pmos units in series, the small side of a splitter
.subckt stride_dsl_pstack d g s b
XP1  d   g   m1  b  sg13_lv_pmos w=1u l=0.13u
XP2  m1  g   m2  b  sg13_lv_pmos w=1u l=0.13u
XP3  m2  g   m3  b  sg13_lv_pmos w=1u l=0.13u
XP4  m3  g   s   b  sg13_lv_pmos w=1u l=0.13u
.ends stride_dsl_pstack

* ten units of the pb device in series, 1 nA
.subckt stride_dsl_pb10 d pb vdd
XP1  m1  pb  vdd vdd sg13_lv_pmos w=2u l=2u
XP2  m2  pb  m1  vdd sg13_lv_pmos w=2u l=2u
XP3  m3  pb  m2  vdd sg13_lv_pmos w=2u l=2u
XP4  m4  pb  m3  vdd sg13_lv_pmos w=2u l=2u
XP5  m5  pb  m4  vdd sg13_lv_pmos w=2u l=2u
XP6  m6  pb  m5  vdd sg13_lv_pmos w=2u l=2u
XP7  m7  pb  m6  vdd sg13_lv_pmos w=2u l=2u
XP8  m8  pb  m7  vdd sg13_lv_pmos w=2u l=2u
XP9  m9  pb  m8  vdd sg13_lv_pmos w=2u l=2u
XP10 d   pb  m9  vdd sg13_lv_pmos w=2u l=2u
.ends stride_dsl_pb10

* four units of the pb device in series, 2.5 nA
.subckt stride_dsl_pb4 d pb vdd
XP1  m1  pb  vdd vdd sg13_lv_pmos w=2u l=2u
XP2  m2  pb  m1  vdd sg13_lv_pmos w=2u l=2u
XP3  m3  pb  m2  vdd sg13_lv_pmos w=2u l=2u
XP4  d   pb  m3  vdd sg13_lv_pmos w=2u l=2u
.ends stride_dsl_pb4

* eight short nmos units in series, the nb diode and the class-AB sinks; the
* stack keeps the short units' threshold and gives 1 um2 of gate for flicker
.subckt stride_dsl_nb8 d g s vss
XN1  d   g   m1  vss sg13_lv_nmos w=1u l=0.13u
XN2  m1  g   m2  vss sg13_lv_nmos w=1u l=0.13u
XN3  m2  g   m3  vss sg13_lv_nmos w=1u l=0.13u
XN4  m3  g   m4  vss sg13_lv_nmos w=1u l=0.13u
XN5  m4  g   m5  vss sg13_lv_nmos w=1u l=0.13u
XN6  m5  g   m6  vss sg13_lv_nmos w=1u l=0.13u
XN7  m6  g   m7  vss sg13_lv_nmos w=1u l=0.13u
XN8  m7  g   s   vss sg13_lv_nmos w=1u l=0.13u
.ends stride_dsl_nb8

* ----------------------------------------------------------------------------
* transmission gate, on while en is high
* ----------------------------------------------------------------------------
.subckt stride_dsl_tg a b en enb vdd vss
XN   a   en   b   vss  sg13_lv_nmos w=0.15u l=0.13u         ; narrowest, gate tunnelling into a and b scales with width
XP   a   enb  b   vdd  sg13_lv_pmos w=0.15u l=0.13u
.ends stride_dsl_tg

* ============================================================================
* class-AB unity buffer, chopped
* ============================================================================
* out is the output drain node and fb the inverting input, joined in
* stride_dsl and apart in the stability bench. In phase 1 pair device 2 takes
* in and lands on gn, in phase 2 device 1 does; the mirror swaps its diode
* and output with them, so the pair's and the mirror's flicker noise and
* offset move to the chopping frequency. gn and gp are joined by the
* floating class-AB control (Xcn, Xcp), whose gates come from replica stacks
* in stride_dsl_bias, so the output pair idles near 8 nA and either side can
* pass over 100 nA.

.subckt stride_dsl_buf vdd vss in fb out p1 p1b p2 p2b pb nb vbn vbp

* --- input chopper ------------------------------------------------------------
Xi1  in   g2   p1  p1b  vdd vss  stride_dsl_tg
Xi2  fb   g1   p1  p1b  vdd vss  stride_dsl_tg
Xi3  in   g1   p2  p2b  vdd vss  stride_dsl_tg
Xi4  fb   g2   p2  p2b  vdd vss  stride_dsl_tg

* --- pair ---------------------------------------------------------------------
XMt  t    pb   vdd  vdd  sg13_lv_pmos w=2u   l=2u          ; 10 nA tail, one pb unit
XM1  x1   g1   t    t    sg13_lv_pmos w=1u   l=2u          ; 2 um2, narrow to halve the drain overlap tunnelling
XM2  x2   g2   t    t    sg13_lv_pmos w=1u   l=2u

* --- drain chopper ------------------------------------------------------------
* nmos only, every node here sits below 0.45 V
XSd1 x1   p1   nd   vss  sg13_lv_nmos w=1u   l=0.5u
XSd2 x2   p1   gn   vss  sg13_lv_nmos w=1u   l=0.5u
XSd3 x1   p2   gn   vss  sg13_lv_nmos w=1u   l=0.5u
XSd4 x2   p2   nd   vss  sg13_lv_nmos w=1u   l=0.5u

* --- mirror, chopped ----------------------------------------------------------
XMa  ma   nd   vss  vss  sg13_lv_nmos w=0.5u l=4u          ; 5 nA, long for a low gm against the pair's
XMb  mb   nd   vss  vss  sg13_lv_nmos w=0.5u l=4u
XSm1 ma   p1   nd   vss  sg13_lv_nmos w=1u   l=0.5u
XSm2 mb   p1   gn   vss  sg13_lv_nmos w=1u   l=0.5u
XSm3 mb   p2   nd   vss  sg13_lv_nmos w=1u   l=0.5u
XSm4 ma   p2   gn   vss  sg13_lv_nmos w=1u   l=0.5u

* --- floating class-AB control ------------------------------------------------
Xip  gp   pb   vdd  stride_dsl_pb4                          ; 2.5 nA into gp
Xin  gn   nb   vss  vss stride_dsl_nb8                      ; 2.5 nA out of gn, its flicker reaches the output unchopped
XMcn gp   vbn  gn   vss  sg13_lv_nmos w=0.3u l=0.13u
XMcp gn   vbp  gp   vdd  sg13_lv_pmos w=0.6u l=0.13u

* --- output -------------------------------------------------------------------
XMno out  gn   vss  vss  sg13_lv_nmos w=0.9u l=0.13u       ; short, so its ff_hot leakage stays under the idle current
XMpo out  gp   vdd  vdd  sg13_lv_pmos w=1.5u l=0.13u

* --- compensation -------------------------------------------------------------
XCcn gn   zn   cap_cmim w=41u l=41u                          ; 2.5 pF
XCcp gp   zp   cap_cmim w=41u l=41u
XRzn zn   out  vss rhigh w=0.5e-6 l=61e-6 b=23               ; 4 Mohm, past 1/gm of the idling output pair
XRzp zp   out  vss rhigh w=0.5e-6 l=61e-6 b=23

.ends stride_dsl_buf

* ============================================================================
* buffer bias, replica stacks of the class-AB control
* ============================================================================
.subckt stride_dsl_bias vdd vss pb nb vbn vbp

* nmos sink bias, 2.5 nA into a stack of short units, since long ones leak
* nanoamps at ff_hot
Xnb  nb   pb   vdd  stride_dsl_pb4
Xnbd nb   nb   vss  vss stride_dsl_nb8

* vbn, replica of the output nmos under the control nmos
Xrn  vbn  pb   vdd  stride_dsl_pb10                         ; 1 nA
XMr1 vbn  vbn  rn   vss  sg13_lv_nmos w=0.3u l=0.13u      ; as XMcn
XMr0 rn   rn   vss  vss  sg13_lv_nmos w=0.15u l=0.13u     ; a sixth of XMno

* vbp, replica of the output pmos over the control pmos
XMr2 rp   rp   vdd  vdd  sg13_lv_pmos w=0.375u l=0.13u    ; a quarter of XMpo
XMr3 vbp  vbp  rp   vdd  sg13_lv_pmos w=0.6u l=0.13u      ; as XMcp
Xr4  vbp  nb   r4   vss stride_dsl_nb8                      ; 1.25 nA, two stacks in series
Xr5  r4   nb   vss  vss stride_dsl_nb8

.ends stride_dsl_bias

* ============================================================================
* servo
* ============================================================================
.subckt stride_dsl vdd vss out ref settle p1 p1b p2 p2b pb vdp vdn

* --- settle control -----------------------------------------------------------
XMsn setb settle vss vss sg13_lv_nmos w=0.15u l=0.13u
XMsp setb settle vdd vdd sg13_lv_pmos w=0.3u  l=0.13u

* --- Gm pair ------------------------------------------------------------------
* out on device 1, whose current leaves intp's sink splitter, so intp falls
* while out sits above ref
Xtail gt  pb   vdd  stride_dsl_pb10                         ; 1 nA
XMg1  snp out  gt   gt   sg13_lv_pmos w=4u l=4u             ; 16 um2, its flicker is integrated
XMg2  snn ref  gt   gt   sg13_lv_pmos w=4u l=4u

* --- bottom splitters, sink from intp and intn --------------------------------
* snp and snn carry the pair current in and the CM sink current out, and the
* difference, about 1.6 nA, runs up through the splitter
XMsp1 snp  cm   vss  vss  sg13_lv_nmos w=0.3u l=0.13u       ; CM sink, about 2 nA
XMsn1 snn  cm   vss  vss  sg13_lv_nmos w=0.3u l=0.13u
XMbnp intp vgn  snp  vss  sg13_lv_nmos w=1u   l=0.13u        ; about 1/1200 of the split
XMbdp vdp  vgn  snp  vss  sg13_lv_nmos w=100u l=0.13u ng=10  ; dump
XMbsp tnp  vgn  snp  vss  sg13_lv_nmos w=420u l=0.13u ng=42  ; settle share
XMbnn intn vgn  snn  vss  sg13_lv_nmos w=1u   l=0.13u
XMbdn vdn  vgn  snn  vss  sg13_lv_nmos w=100u l=0.13u ng=10
XMbsn tnn  vgn  snn  vss  sg13_lv_nmos w=420u l=0.13u ng=42

* --- top splitters, source into intp and intn ---------------------------------
Xtsp  spp  pb   vdd  stride_dsl_pb10                         ; 1 nA
Xtsn  spn  pb   vdd  stride_dsl_pb10
Xtpp  intp vgp  spp  vdd stride_dsl_pstack
XMtdp vdp  vgp  spp  vdd  sg13_lv_pmos w=75u  l=0.13u ng=8
XMtsp tpp  vgp  spp  vdd  sg13_lv_pmos w=300u l=0.13u ng=30
Xtpn  intn vgp  spn  vdd stride_dsl_pstack
XMtdn vdn  vgp  spn  vdd  sg13_lv_pmos w=75u  l=0.13u ng=8
XMtsn tpn  vgp  spn  vdd  sg13_lv_pmos w=300u l=0.13u ng=30

* --- splitter gate bias ------------------------------------------------------
* a diode near 90 times the splitter's current density holds each source
* node about 0.15 V from its rail at every corner
Xvgn  vgn  pb   vdd  stride_dsl_pb10
XMvgn vgn  vgn  vss  vss  sg13_lv_nmos w=4u l=0.13u
XMvgp vgp  vgp  vdd  vdd  sg13_lv_pmos w=4u l=0.13u
Xvgs  vgp  nb   vgs  vss stride_dsl_nb8                     ; about 1.3 nA
Xvgt  vgs  nb   vss  vss stride_dsl_nb8

* --- settle switches ----------------------------------------------------------
Xs1  tnp  intp settle setb vdd vss stride_dsl_tg
Xs2  tnp  vdp  setb settle vdd vss stride_dsl_tg
Xs3  tnn  intn settle setb vdd vss stride_dsl_tg
Xs4  tnn  vdn  setb settle vdd vss stride_dsl_tg
Xs5  tpp  intp settle setb vdd vss stride_dsl_tg
Xs6  tpp  vdp  setb settle vdd vss stride_dsl_tg
Xs7  tpn  intn settle setb vdd vss stride_dsl_tg
Xs8  tpn  vdn  setb settle vdd vss stride_dsl_tg

* --- integrating capacitors ---------------------------------------------------
* intp and intn hold these plates, the splitter stacks' drains, the settle
* switches and the buffer input choppers. 20 pF between them and 2.5 pF to
* ground on each act as 42.5 pF a side for the difference.
XCi1  intp intn cap_cmim w=57.7u l=57.7u
XCi2  intp intn cap_cmim w=57.7u l=57.7u
XCi3  intn intp cap_cmim w=57.7u l=57.7u                     ; two plates each way, balanced parasitics
XCi4  intn intp cap_cmim w=57.7u l=57.7u
XCgp  intp vss  cap_cmim w=40.8u l=40.8u                     ; 2.5 pF, CM loop
XCgn  intn vss  cap_cmim w=40.8u l=40.8u

* --- common-mode control ------------------------------------------------------
* Two pairs, vdp and vdn each against ref, sum their currents, so the mean
* of vdp and vdn is sensed even when the difference saturates both pairs.
Xcta  cta  pb   vdd  stride_dsl_pb10                         ; 1 nA
Xctb  ctb  pb   vdd  stride_dsl_pb10
XMca1 c1   vdp  cta  cta  sg13_lv_pmos w=2u l=2u
XMca2 cm   ref  cta  cta  sg13_lv_pmos w=2u l=2u
XMcb1 c1   vdn  ctb  ctb  sg13_lv_pmos w=2u l=2u
XMcb2 cm   ref  ctb  ctb  sg13_lv_pmos w=2u l=2u
XMcd  c1   c1   vss  vss  sg13_lv_nmos w=0.3u l=0.13u
XMco  cm   c1   vss  vss  sg13_lv_nmos w=0.3u l=0.13u

* --- bias and buffers ---------------------------------------------------------
Xbias vdd  vss  pb  nb  vbn  vbp                             stride_dsl_bias
Xbufp vdd  vss  intp vdp vdp p1 p1b p2 p2b pb nb vbn vbp     stride_dsl_buf
Xbufn vdd  vss  intn vdn vdn p1 p1b p2 p2b pb nb vbn vbp     stride_dsl_buf

.ends stride_dsl
