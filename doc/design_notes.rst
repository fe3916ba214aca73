.. ===========================================================================
.. design_notes.rst   design failures met on the way, cause and fix
.. ===========================================================================

==========================
Stride design failure notes
==========================

Each note below records one design failure of the schematic, its cause and
its fix. Figures are from hand-run decks or `signoff sim` on the schematic at
the corner named.

1 Wide single fingers
=====================

A second-stage load drawn as one 46 um wide sg13_lv_pmos finger carried
8.8 nA where 460 nA was intended, and the OTA had no second-stage gain. The
kit's model gives far too little current for a single finger wider than
about 40 um. Every wide device is now split into 2 um fingers with ng, and
current ratios are finger counts of the same finger.

2 Bias mirror error from drain voltage
======================================

The nmos copies of the 10 nA reference gave 12.1 nA into the pmos diodes,
because a 20 um long sg13_lv_nmos in weak inversion still gains 20% from
0.17 V to 0.73 V of drain voltage. The reference branch is now a stacked
diode pair and every copy has its own cascode, so the copies see the
diode's drain voltage.

3 Mirror cascode without room
=============================

With a low-voltage cascode on the diode side of the first-stage mirror, the
diode-side cascode and the mirror output sat 20 to 60 mV inside triode at
ff_hot. A long sg13_lv_nmos has a threshold near 0.1 V at ff_hot, less than
the two saturation voltages that this cascode needs. The diode side is now a
plain diode, and nc comes from a replica stack (mirror device under
common-gate device) that holds x at the diode's Vgs.

4 Second-stage gain
===================

A 0.5/0.15 um second-stage nmos held o1 at 0.31 V at ff_hot but gave an
intrinsic gain near 16, and the OTA's DC gain was 53 dB. M6 is now a narrow
long device (0.15/3 um) in strong inversion, which holds o1 near 0.35 V at
ff_hot and brings the DC loop gain of the follower to 70 to 77 dB over the
corners.

5 Silent transient operating point
==================================

The channel benches first reported sensible figures at tt while ngspice had
failed gmin and source stepping and fallen back to a transient operating
point, which left the input nodes where they started (reference at 0.12 of
the supply in one run). Every bench now runs `optran 1 1 1 0 0 0`, so a
failed operating point stops the run, and the channel benches use
vntol = 1 nV, itl1 = 20000 and a node set on the input nodes to converge.

6 Input gate leakage against the pseudo-resistor
================================================

sg13_lv_pmos tunnels about 0.3 pA/um2 through its gate at 50 to 100 nA. The
pseudo-resistor must carry that current, and its incremental resistance
falls to n UT / Ileak. Input devices of a few um2 would move the high-pass
corner past 2 Hz, so the inputs are 0.3/0.3 um units, 0.4 um2 a node, and
the pairs' flicker noise (148 uVrms at tt) misses the noise row. It stays
on the pending list.

7 Input leakage imbalance
=========================

With the inn devices draining into the mirror diode at 0.13 V and the inp
devices into o1 and x at 0.18 to 0.35 V, the two inputs tunnelled different
currents, and the output sat 131 mV above the reference at ff_hot. The inn
devices now land one diode (t1) above the mirror, near o1, and the offset
is 37 mV at ff_hot.

8 Tail headroom at the slow corners
===================================

With 200 nA tails, the 0.3/0.3 um inputs needed about 0.43 V of Vsg at
ss_cold, and with the inputs 50 mV above the reference from leakage, the
tails sat 18 mV inside triode at ss_cold and 30 mV at ss_hot. The tails now
carry 100 nA, which lowers Vsg by about 30 mV, and the bandwidth
(2.4 to 3.0 kHz over the corners) still clears the 2 kHz stretch row.

9 Thin-oxide pseudo-resistor
============================

A first feedback network on sg13_lv devices tunnelled tens of fA into g at
ff_hot through the gates of its pseudo-resistor, and 1 Tohm turned that into
tens of mV at the output. A second try, the present replica bias moved
device for device onto sg13_lv with the nfet bodies on the substrate, gave
0.18 Gohm at tt (fb_rpr, schematic) and no operating point at ff_hot or
ss_hot. A long sg13_lv_pmos carries about 0.75 pA at zero Vsg, so 1 Tohm
needs its gate about 0.1 V above its source. A diode-connected replica
cannot sit there, and the UT ln 22 and UT ln 584 shifts of the replica loops
are far too small to make up the difference. The pseudo-resistors and their
bias stay on sg13_hv devices, which departs from the specification's
sg13_lv devices; the row stands on the pending list.

10 Isolated p-wells and aborted step runs
=========================================

With the pseudo-resistor nfets in isolated p-wells (isolbox) tied to f and
ref, 10 of the 18 channel_step runs stopped with a time step too small at
the isolbox diodes. The nfets and their replicas now sit on the substrate.
In weak inversion a current with the body on the substrate goes as
exp(-Vs/UT) for a given gate, so the replica ratios hold whatever the body
effect: fb_rpr reads 942 to 1149 Gohm over the four corners against 854
to 1165 Gohm with the wells (schematic, hand-run fb_rpr decks with a 60 s
step window).

11 Undecoupled pseudo-resistor gates
====================================

The runs still stopped after the step, now at the reference input. A
hand-run step deck at tt showed bp rising from 0.26 V to 0.40 V while the
input node rose by 0.23 V. bp carries pA, so the gate charge of the
pseudo-resistors moved it, and both pseudo-resistors with it, for about
3 ms, until the output came off the rail.
bp and bn now each carry 1 pF of cap_cmim to ref, and all nine step cases
run at tt. With the bottom plate on ref, the operating point then failed in
11 of 30 ss_hot mismatch samples of ota_loop: the kit's cap_cmim puts a
55 mohm resistor in series with its top plate, and on a pA node that
conductance swamps the node's own in double precision. The top plates now
face ref, and all 30 samples converge (signoff sim of ota_loop at ss_hot,
cload 2p, 30 samples).

12 Hidden negative saturation margin
====================================

channel_op built its list of margins with compose from $& expansions, which
read a negative value wrongly, so the least margin skipped it. The mirror
diode M3 sat 3.5 mV below its saturation voltage at ff_hot while the bench
printed 45 mV. The bench now fills the vector element by element, and M3
and M4 are 2 um wide instead of 4 um, which raises the diode's Vgs and gives
30 mV of margin at ff_hot (schematic, hand-run channel_op deck).

13 Step dead time at ss_cold
============================

A 300 mV step on inp raises the non-inverting input by 0.23 V, and at
ss_cold the tails have only 3 to 8 mV of margin at the quiescent point, so
the channel counts as dead until that input has returned to within a few mV
of its rest level. Three attempts are recorded, all on the schematic: the
isolated-well network of note 10 (9.94 s where it ran, with 10 of 18 runs
aborted); the decoupled gates of note 11 with the bottom plates on the
gates (10.05 to 10.14 s in hand-run channel_step decks, over the 10 s limit
of step_dead_time); and the reference moved to 0.36 of the supply, which
gave 20 mV of tail margin at ss_cold but no operating point at ss_hot and
was dropped. With the final netlists (2 um mirror, top plates on ref) and
the current tolerance of note 14, the step run gives 9.74 to 9.83 s for the
+300 mV steps on inp at ss_cold, within the limit by 0.17 s.

14 False convergence after the rail
===================================

The step run at ss_cold with +300 mV on inp and -300 mV on inn stopped with
a time step too small 1.9 ms after the step, whatever the time-step limit
(down to 5 ms), gmin (1e-15 S) or iteration limit. A record with a 1 us
limit showed the cause: the tails sit at the supply, o1 climbs on fA
currents, and the output is just leaving the rail, so every current that
decides the next step is far below ngspice's default current tolerance of
1 pA. Newton accepted a point that had not converged, and the next step
could not be solved from it. channel_step now sets abstol to 0.1 fA, two
decades below the 10 fA forward current of a pseudo-resistor at rest. The
dead time still depends on it: 9.62 s at 1 fA and 9.77 s at 0.1 fA for that
case (hand-run decks, schematic), and 0.01 fA ran over 30 minutes for 7 s
of record, so the figure carries about 0.2 s of numerical doubt.

15 Input common-mode room at the slow corner
============================================

The first cut held its tails 3.2 mV out of triode at ss_cold, and after a
differential 300 mV step they sat up to 93 mV inside triode for 9.8 s. Each
tail needs the supply less ref, less the lift of the inputs above ref, less
the pair's Vsg. The lift comes from the gate current (note 16) and hardly
moves with the pairs' width, because a wider pair lowers Vsg by n UT ln 2 a
doubling and raises its gate current, and so the lift, by the same amount.
Three changes together give the room. The first stage runs at 150 nA
instead of 300 nA (tails of 5 fingers), which lowers Vsg by about 25 mV. The
reference moves from 0.38 to 0.36 of the supply (18 of 50 divider
segments), 18 mV at 0.9 V. Pair A's units are 0.22/0.5 um, long enough to
take the low threshold of a longer device. Cc falls from 3.75 to 1.84 pF, so
the OTA keeps its unity-gain frequency at half the first-stage
transconductance. The reference at 0.36 had failed at ss_hot with 100 nA
tails (note 13), but converges at every corner with 50 nA tails.

The least tail margin is now 48.2 mV at ss_cold, and 22.8 mV over the 30
mismatch samples there (own row tail_margin_mismatch). Power falls from
0.92 to 0.77 uW at tt. The figures are from the last stride run of
2026-12-25 on the extracted OTA, with the input capacitors of note 20.

16 Gate current against the noise row
=====================================

The noise row asks for 10 uVrms from 1 Hz to 1 kHz, and the channel gives
139 to 158 uVrms, almost all of it flicker noise of the input pairs. The
gate currents below are from `signoff sim` runs of channel_op on a working
copy with 0 V sources between the feedback networks and the OTA inputs, on
the schematic with the final sizes, so at the OTA's own gate and drain
voltages. Each input node carries
1.34 um of gate width and 0.49 um2 of gate area (two 0.22/0.5 um units and
three 0.3/0.3 um units).

The table below lists, for one node, the gate current that the
pseudo-resistor carries, the high-pass corner of the channel (channel_ac,
schematic), the shot noise of that current referred through Cin = 15 pF,
and the flicker noise of the node's devices.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gate current, inp / inn (fA)
     - High-pass corner (Hz)
     - Shot noise, both nodes (uVrms)
     - Channel noise (uVrms)
   * - tt
     - 142 / 171
     - 1.80
     - 3.4
     - 141
   * - ss_cold
     - 59 / 73
     - 0.97
     - 2.2
     - 139
   * - ss_hot
     - 68 / 74
     - 0.86
     - 2.3
     - 158
   * - ff_hot
     - 97 / 78
     - 1.04
     - 2.5
     - 147

The channel noise column is from the stride run of 2026-12-25 with the
extracted OTA, whose gate current is lower (note 17).

The gate current flows out of the gate, mostly by gate-to-source overlap
tunnelling (about 160 fA per um of width at tt, nearly independent of Vsg).
The gate-to-drain overlap term has the opposite sign and cancels part of it
when the drain sits well below the gate, so the drains of both inputs are
held near o1. A pseudo-resistor carrying a current I has an incremental
resistance of at most n UT / I, so 1.8 Hz with Cf = 300 fF allows about
110 fA a node at tt. Flicker noise is about 23 uV um / sqrt(W L) per root
hertz at 1 Hz, times 2.6 for the band, and the two nodes add in power, so
10 uVrms needs about 90 um2 a node. A hand-run deck of one 90 um2 sg13_lv
pmos at tt (gate at 0.36 V, drain at 0.3 V, 75 nA) gives 3.4 pA of gate
current as a 30/3 um device and 9.6 pA as a 9/10 um one. The pseudo-resistor
then falls to n UT / I, 3.5 to 10 Gohm, and the high-pass corner with
Cf = 600 fF rises to 27 to 76 Hz. The noise
row therefore cannot be met with gates DC-coupled to Tohm nodes in
sg13_lv devices. Only a structure that moves the signal away from the
input gate current, such as chopping, can.

Attempt 2 varied the input sizing. Each variant below was simulated with
channel_ac at the four corners, channel_noise at tt and channel_op at
ss_cold and ff_hot with 30 mismatch samples (signoff sim, schematic, 150 nA
first stage).

.. list-table::
   :header-rows: 1

   * - Input units
     - Noise, tt (uVrms)
     - Highest high-pass corner (Hz)
     - Tail margin, ss_cold, nominal / least of 30 (mV)
   * - all 0.3/0.3, pair A 0.22/0.3
     - 153.4
     - 1.77 (tt)
     - 39.4 / 4.2
   * - pair A 0.22/0.5, the rest 0.3/0.3 (kept)
     - 140.9
     - 1.80 (tt)
     - 41.6 / 10.8
   * - all units 0.4 um long
     - 132.3
     - 1.85 (tt)
     - not run
   * - pair A 0.22/1.0, the rest 0.3/0.3
     - 132.0
     - 1.92 (tt)
     - 29.6 / 2 of 30 samples without an operating point
   * - all units 0.15 um wide (pair A 0.15/0.45)
     - 204.9
     - 1.11 (tt)
     - 21.1 / 1 of 30 samples without an operating point

The kept sizing gives the least noise that holds the high-pass corner
within 10% of its limit. Attempt 3 was the circuit change of note 15 (half
the first-stage current, the reference at 0.36 of the supply). It raised
the input room, as intended, and left the noise where the analysis puts it
(149 uVrms before, 141 after at tt, extracted OTA), because flicker noise
does not depend on the current and the gate current hardly does. The row
stays open with 139.0 to 157.8 uVrms over the corners (last stride run of
2026-12-25, extracted OTA, with the input capacitors of note 20).

17 Gate current of the extracted OTA
====================================

The channel with the extracted OTA gave a high-pass corner of 1.37 Hz at
tt against 1.80 Hz with the schematic, and the inputs drew 97 and 117 fA
against 142 and 171 fA. Magic's netlist sets pre_layout=0 on every device,
and the kit's parameter sets then shorten the overlap length (lov), which is
meant for the overlap capacitance that extraction counts on its own. The
overlap tunnelling falls with it: one 0.3/0.3 um pmos at tt draws 57 fA
with the flag left at its default and 39 fA with pre_layout=0 (hand-run
deck). Silicon does not change its gate current with the extractor, so
the schematic figure of the high-pass corner (1.80 Hz at tt) is the design
figure, and the row's extracted figure is optimistic by about a quarter.

18 Third sg13_lv pseudo-resistor
================================

The third attempt on sg13_lv devices was a stack of 24 pmos, each 0.15/10 um
with its gate and n-well on its source, half of them turned each way so
that the chain conducts alike in both directions. With no gate-source
voltage it needs no replica bias and tunnels almost nothing into g. One
such device at 1 mV measures 860 Gohm at tt, 34 Tohm at ss, 0 C, 595 Gohm at
ss, 70 C and 9.8 Gohm at ff, 70 C (hand-run decks), a spread of 3500. The
stack gave 230 Gohm at ff_hot, a high-pass corner of 2.56 Hz with no gate
current at all (fb_rpr, schematic), and no operating point at tt, ss_cold
and ss_hot, where it is tens of Tohm. A stack long enough for 500 Gohm at
ff_hot would reach about 40 Tohm at tt and 1.5 Pohm at ss_cold, and an
electrode step would take hours to recover. The pseudo-resistors stay on
sg13_hv devices, a departure from the specification's sg13_lv devices that
stays listed.

19 Device probes on the extracted OTA
=====================================

Magic names the extracted devices by finger (X0 to X90), so the device
probes of channel_op and channel_step found nothing once the drawn OTA was
simulated. channel_op now reads the saturation voltages from copies of the
margin devices in benches/ota_probes.inc, driven through E sources from the
channel's own nodes. With the extracted OTA, one mismatch sample of 30 at
ss_cold then had no operating point. A node set on the three tail nodes,
o1, x and d1 brings every sample to convergence. In channel_step the same
copies, with abstol at 0.1 fA, left the operating point unsolved at ss_cold
and ff_hot, so that bench takes the tails' saturation voltage as 4 UT, the
model's Vdsat in weak inversion (93.7 mV against 94.1 mV at ss_cold).

fb_rpr also lost its operating point at every corner when the reference
moved to 0.36 of the supply, because its ground was still held at 0.38 of
the supply below vss. The ground now sits at the new reference level.

20 High-pass corner at the ff, cold crossing
============================================

At the crossing of ff transistors with wcs passives at 0 C the high-pass
corner was 2.75 Hz with the schematic OTA (2.68 Hz in the first crossings
run), over the 2 Hz of the row highpass. Cold ff devices tunnel about twice
their ff_hot current into inn (206 fA against 78 fA with the extracted
OTA), because the gate current of a unit grows with its drain voltage and
the inn drains (t1) sit higher there. Only the inverting node's current
sets the corner, since the non-inverting node sees Cin and not Cf.
The variants below were each run with channel_ac at the crossing
(`signoff sim --schematic` of the crossings configuration) and channel_op
at ff_hot and ss_cold with 30 mismatch samples.

.. list-table::
   :header-rows: 1

   * - Variant
     - High-pass corner, ff with wcs passives at 0 C (Hz)
     - Other effect
   * - level shifter Mx 6 um wide
     - 2.54
     - output 31 mV above ref at ff_hot, 83 mV in the worst sample
   * - Mx 20 um wide
     - 2.05
     - output 89 mV above ref at ff_hot
   * - input units 0.2 um wide, pair A 0.15/0.5 um
     - 1.99
     - least tail margin at ss_cold 2.4 mV over 30 samples
   * - input units 0.25 um wide and Mx 6 um
     - 2.19
     - output 27 mV above ref at ff_hot
   * - Cin 22.5 pF, Cf 450 fF
     - 1.81
     -
   * - Cin 22.5 pF, Cf 450 fF and Mx 6 um
     - 1.69
     - no operating point in channel_ac at ss_cold
   * - Cin 30 pF, Cf 600 fF (kept)
     - 1.38
     - step dead time at ss_cold from 1.20 to 2.38 s

Cin and Cf are now 30 pF and 600 fF, the same gain, half the high-pass
corner for a given current, and half the shot noise of that current at the
input. The input capacitors take about 20000 um2 more of MIM for each input.
Cin first took eight 50 um plates, which put eight of the kit's 55 mohm
top-plate resistors on g, and up to 8 of 30 mismatch samples at ss_cold
found no operating point. Four 70.7 um plates, under the 5625 um2 that
MIM.g allows a plate, converge in every sample.
The figures of note 16 were taken with Cin = 15 pF and Cf = 300 fF.

21 Model dead time from its own tail law
========================================

The first model step record gave 8.47 s at ss_cold with +300 mV on both
electrodes, against 2.42 s on transistors. The record took the tails as
saturated while the model's fitted tail law kept 98% of its current, and
that law, fitted to the follower's supply current over the whole fall, put
the level 31 mV below where the transistor tails leave saturation (the
inputs then decay through Tohm for seconds). The record now ends the dead
time where the tails of the OTA follower sweep reach zero margin (the
channel_step criterion, taken from the same block run), and gives 2.12 s.
The tail law itself is fitted only over the part of the sweep where the
follower still follows, because the points past the rail had first set the
floor of the current and a slope of 155 mV.

22 Model high-pass corner and negative steps
============================================

The model's high-pass corner is about twice the transistors' (1.40 Hz
against 0.68 Hz at tt, 0.50 against 0.35 Hz at ss_hot; model_fit of the
stride run), while the upper corner agrees within 1% at every corner. The
operating points agree (gp 61.5 mV above ref in the model against 60.4 mV,
gn 66 mV above out against 69 mV), and an AC run of stride_fb alone at 60 mV
across gives 3.94 pS, the 254 Gohm that the fitted law gives. The cause of
the lower corner in the channel has not been found. Two laws are fitted,
one with g moving and one with f moving, because the pfet's body follows f,
and both give the same corner. The model row model_highpass therefore
judges a pessimistic figure.

The step record agrees where it sets the row. With +300 mV on inp the model
gives 2.12 s at ss_cold, 1.60 s at ss_hot and 0.017 s at tt, against 2.41,
1.60 and 0.017 s on transistors. With -300 mV on inp it is 10 to 15 times
slower than the transistors (0.35 against 0.025 s at ss_cold, 2.06 against
0.19 s at ss_hot), and with -300 mV on both electrodes it shows no dead time
where the transistors show up to 0.15 s. The side-by-side record is
doc/records/step_comparison.txt.

23 Slow operating points in the fit decks
=========================================

The first OTA fit deck took 2.5 minutes at tt, 25 to 35 s an analysis,
because each analysis first ran itl1 = 20000 Newton iterations at the
channel benches' setting before it fell back to gmin stepping. The fit
decks use itl1 = 300 and converge through gmin stepping to the same point
(gate currents equal to four digits) in 2.4 s an analysis.

24 Step cases without a figure
==============================

Five of the 36 cases of the full step set gave no dead time. With +300 mV on
inn at ff_hot and tt, the time step stayed at picoseconds from the start of
the transient and the runs did not finish in 30 minutes, and three ss_hot
cases stopped with a time step too small at iref 6 to 14 ms after the step.
Both came from abstol at 0.1 fA, which asks Newton for branch currents
finer than double precision holds beside the nanoamperes of the bias. In
hand-run decks, trtol 1 or 1 pF on iref each let the ss_hot cases finish
but left the slow ones at microseconds after 10 minutes, and abstol 1 fA
alone let the slow ones finish but not the ss_hot case with +300 mV on inp.
channel_step now runs at abstol 1 fA with trtol 1, which finishes every
case. The longest case moves by 2.6 ms (2.41735 s at 1 fA against 2.41999 s
at 0.1 fA, ss_cold, +300 mV on both electrodes). The run stops at 30 s, three
times the 10 s that the rows allow, where it ran to 120 s.

25 Operating point of single mismatch samples
=============================================

In the 200-sample run of channel_op at ss_cold (``make mismatch``) one
sample finds no operating point: direct Newton, gmin stepping and source
stepping all fail, and the run gives 399 of 400 values. Three attempts were
made and none closes it.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - 1, rerun with the current netlists (2026-12-26)
     - sample 192 at ss_cold still fails, every other sample converges
   * - 2, node set of o1 at 0.50 of the supply in place of 0.55
     - sample 192 converges (13.4 mV below ref), samples 83 and 120 at
       ss_cold fail instead
   * - 3, hand-run decks of sample 192: itl1 300, gmin and source steps at
       100, gmin 1e-16, and an operating point at gmin 1e-16 to 1e-10
       before the one at 1e-18
     - each fails at least one of its operating points, so signoff voids
       the run; without the node set, or with out at 0.33 of the supply,
       the sample converges to 14.6 and 15.0 mV below ref

Every sample that converges lies within the output-level row (-50.1 to
57.8 mV over the 399 values of the run of attempt 1, -50.6 to 55.6 mV over
the 398 of attempt 2). The node set stays at 0.55
of the supply, the setting of the CI runs, whose 30 samples at every corner
converge, and the case stays in signoff/pending.

26 Planted faults that were not caught
======================================

The first circuit fault aimed at the model was the Rn replica of
stride_prbias at one finger in place of four, and a second try put Rp at one
finger in place of two. Neither moved the model's high-pass corner by more
than 2% (1.40 to 1.38 Hz at tt), because the pseudo-resistor carries the
inputs' gate current at the quiescent point and its incremental resistance
is then near n UT over that current, whatever its gate bias. The fault that
stands leaves Cf at the first cut's 300 fF, which the fit reads as c_f and
which doubles the model's corner. The second fault first swapped the
divider's legs (reference at 0.64 of the supply). channel_op then found no
operating point, which signoff counts as an error and not as a caught
fault, so the fault now leaves one Cin plate out, which the gain row
catches.

27 Model without the right-half-plane zero
==========================================

The first model held only the left-half-plane zero and the pole pair, and
its bandwidth was 0.7% to 7.5% off the transistors' (7.5% at ss_cold). The
OTA's feed-forward through Cc puts a right-half-plane zero near 15 MHz, and
the fit with both zeros brings every corner within 1% (stride run,
model_fit).

28 Bias mirrors in the margin list
==================================

With the bias devices added to channel_op's margin list, the cascode Mn2c
of stride_bias sat inside triode at ss_cold, and the mirror drains under
the cascode diode had no room at ff_hot. Mn2c is gone, because pc only sets
a cascode gate and sits too low at ss_cold for a cascode under it, and the
cascode diode Mr1 is a quarter of the density (1/80 um), so the mirror
drains clear Vdsat at ff_hot. The pseudo-resistor pfets of stride_fb and
stride_prbias are ten times wider, so bp clears the sink under it. Since
then channel_op finds no operating point for mismatch samples 6 and 27 at
ss_cold, two of CI's 30, which stand in the pending list.

29 Pseudo-resistor law with the wrong terminals
===============================================

The model's pseudo-resistor law took only the voltage across the device,
fitted with one end held at ref, while in the channel both ends move
relative to ref. The law is now one expression in V(g, ref) and V(f, ref),
fitted to both sweeps of stride_fb at once at each corner, and the OTA's
gate currents are taken at the channel's quiescent input level. The row
model_highpass_agreement holds the model's high-pass corner within 15% of
the transistors' at every corner.

30 Dead time measured to the wrong level
========================================

The step benches ended the dead time when the output was back within
0.2 V of ref, while the row output_level allows 100 mV. The dead time now
ends within 100 mV of ref with every tail saturated, which lengthens it.

31 Two supply-rejection benches
===============================

channel_psrr with compensation_psrr.py and channel_rejection with
rejection.py both measured the supply transfer, so two benches and two
scripts held one figure. One bench (channel_rejection) and one script
(rejection.py) remain.

32 First-stage output window of the chopped OTA
===============================================

At twice the unchopped first-stage current, o1 must stay above 0.32 V at
ff_hot for the common-gate device and the mirror, and below 0.50 V at
ss_hot for the pairs with their inputs 40 mV below ref. The first sizing
left under 10 mV at one end. The pairs now run at a density that raises
their Vsg by 80 mV, and M6 is long (0.3/8 um), since a long device's Vgs
spreads least across corners, but not as long as 1/30 um, which left
almost no margin.

33 Level shift of the chopped mirror
====================================

t1 must sit above the mirror diode d1 so that the inn drains stay near o1.
A diode-connected nmos there moved 0.16 V between ff_hot and ss_cold and
put the inn devices out of saturation at ss_cold. A 41 um rhigh resistor
drops 0.12 V at tt instead and tracks the current.

34 Drain switches at minimum length
===================================

At ss_cold a 0.13 um nmos drain switch with its source near 0.45 V barely
turns on and dropped 0.4 V. The switches are 1/0.5 um and drop 6 mV there.
Six switches a phase are needed, not four, because pair A exchanges o1 and
t1 while pairs B and C exchange their direct and indirect roles.

35 Mirror noise of the chopped OTA
==================================

An unchopped mirror needs about 800 um2 a device for the noise budget, and
that gate capacitance put the d1 pole far below the crossover. The mirror
devices XM3 and XM4 now trade the diode and output roles every phase, so
their flicker noise moves to the chopping frequency with that of the pairs.

36 Pole-pair budget of the chopped OTA
======================================

The plan's hybrid-compensation budget asks for a pole pair with Q of at
most 1 at 10 pF. With the chopped OTA's currents the pair has Q near 3.6,
and the sizings tried inside the o1 window of note 32 left it above 1. The Tian
loop gain is what the rows judge, and it gives 68 degrees at 10 pF and
97 degrees at 2 pF at tt (chop_ota_loop, schematic), so the Q budget is
dropped in favour of the margin.

37 Settle after an electrode step
=================================

The plan runs the servo's settle mode only after reset. After a 300 mV
electrode step the servo then recovers at its normal rate, a time constant
of seconds, and the output stays saturated. A window comparator on out
(stride_ovld) flags an output beyond the row output_level's range, and the
controller restarts the settle count, so an electrode step settles like a
reset.

38 Frozen-phase operating point
===============================

Frozen in one phase, Cf and C_dsl block every DC path from the output to
the OTA inputs, so the output rails at the OTA's offset and .noise and the
loop probe see a saturated stage. chop_noise and chop_loop close a DC loop
through 1 Tohm from out to the inverting input. The offset was first
nulled by a bisection on a current into the other input, which took about
14 operating points a phase, each needing source stepping once the servo
was in transistors, and a chop_loop run took over 15 minutes a load. A
1 nS transconductance found the current in one operating point, but with
that current then fixed in its place Newton found no operating point. The
transconductance now stays, reading out through a 1 Mohm, 1 F low-pass, so
it adds nothing above 1 uHz. A bench resistor across each integrating
capacitor of the servo holds it linear.

39 Kit flip-flops in ngspice
============================

The clocked benches first simulated the controller as the kit's transistor
cells. A single sg13g2_dfrbp_1 toggling at 32.768 kHz stopped ngspice with
"timestep too small" at a random clock edge, 0.2 to 40 ms in, under every
option set tried (gear and trap, maxord 1, reltol to 1e-5, chgtol to
1e-16, trtol, itl4, gmin, rshunt, cshunt to 10 fF, KLU, newtrunc, a 1 ohm
and a 1 kohm clock source, 10 and 50 ns edges and a smooth edge). The whole
controller took 13 ms a time step, so a 30 ms clocked record would take
hours. The 20 fF of wire capacitance on clk and rst_n, added first, did not
help. The generated gate netlist now runs on event-driven models of the
same kit cells (cells/sg13g2_stdcell_events.spice), with the same names and
pins and the Liberty's leakage as a supply current, and Icarus checks the
netlist against the kit's Verilog cells. The transistor cells stand in the
pending list.

40 Clocked run time
===================

The plan's estimate of a few minutes for 20 ms of clocked channel was low
by about five times. chop_op, 8 ms of settle and 2 ms of record, took 5
minutes at tt with reltol 1e-4, because the event models lower trtol to 1
and half of its Newton iterations went to two operating points found by
gmin stepping. The settle count is now 32 clock edges, which is about six
time constants of the servo loop in settle mode, and the overload
comparator holds settle for as long as the output is outside its window,
so a long recovery is not cut short. xtrtol keeps trtol at its default,
reltol is 1e-3 (chop_tran at tt with an ideal servo moved by 0.001 dB in
gain and 0.03% in f_high against 1e-4), each run finds one operating point
and tries plain Newton before gmin stepping, and the servo's integrating
nodes start centred, since the operating point rails them with the output.
chop_op then takes about 25 s and chop_tran about 4 minutes at tt.

41 Noise of the first chopped cut
=================================

chop_noise gives 219 uVrms at tt against the row's 10 uVrms (schematic,
estimate from .noise of the frozen phases). The chopped OTA, with every
source between the input chopper and the drain chopper taken at f_ch,
gives 6.9 uVrms, inside the plan's budget. The rest is outside the chopped
path. The servo gives 219 uVrms, nearly all the flicker noise of the
0.3/0.13 um nmos mirror (XMcd, XMco) of its common-mode control, 152 uVrms
from each device at the input, by a path that the frozen bench does not
split further. The buffers' white noise, which the plan's budget
left out, adds about 23 uVrms by the block's own estimate. The bias lines
add 12.3 uVrms, because nc and pb reach the common-gate device and the
second-stage load after the drain chopper with no filter, and the
reference adds 6.5 uVrms through Cf. The fixes are a common-mode control
built from large devices, or one that cannot reach the difference of vdp
and vdn, a low-pass between each buffer and the servo chopper, and RC
filters on the bias lines of the stages after the drain chopper. This is
attempt 1 of the chopped channel's noise row.

42 Servo bias at picoamperes
============================

An sg13_lv nmos passes about 1.2 nA at zero Vgs at ff_hot when long and
about 0.16 nA when short, so no diode can bias the servo's integrator at
picoamperes. Current splitters take the place of mirrors: a nanoampere
enters a common source node, one small device takes about 1/1200 of it to
the integrating node and wide devices take the rest, and the source node
floats to whatever Vgs the split needs. The first splitters were 3 to 5
times off their ratio, because the wide devices drained to the rails and
drain-induced barrier lowering raised their current. Every splitter now
drains at the buffer-output level, and the nmos side uses one small device,
since a stack carried 3.6 times less than its ratio.

43 Servo buffers
================

The first class-AB buffers had 24 to 38 degrees of margin, because the
right-half-plane zero of the Miller capacitors sat near the output pole. A
4 Mohm rhigh in series with each capacitor gives 76 degrees at tt
(dsl_phase_margin, chop run). The class-AB sink of 0.15/0.13 um gave
76 uVrms of unchopped flicker and is now a stack of eight short units, and
an eight-unit diode mirrored to single short devices put the output idle
2.6 times off, so stacks mirror only to stacks. The buffers' input current
depends on their level, because the chopper switches and the pair tunnel,
which acts as a leak of about 1 pS at tt and 7 pS at ff_hot against a Gm of
11 pS. Transmission gates of 0.15 um halved it, and the rest stays open.

44 Servo range
==============

C_dsl is half of Cin, so a 300 mV electrode offset needs 600 mV between vdp
and vdn. The servo was designed for +-0.3 V, half of that, because its
target was set from the offset itself. A second pass on the buffers (40 nA
tails, wider pair and mirror) lowered the servo's own noise from 32 to
18 uVrms at vdp less vdn in a block noise bench of the servo alone, at
twice the rest current, and narrowed the range to about +-0.17 V, so it was
not taken. A series resistor and reservoir capacitor after each buffer
cannot filter the band, because the swap current of C_dsl holds the
resistor near 1 Mohm and a useful corner would then need nanofarads. The
range needs a rail-to-rail chopped buffer input with the outputs' mean at
mid-supply, or the split servo of the plan with a coarse capacitive DAC.

45 Clocked runs with the servo in transistors
=============================================

With the servo in transistors a clocked millisecond costs about a minute
at tt, against about 11 s with an ideal servo, and the frozen benches'
operating points need source stepping after gmin stepping fails. The
clocked 300 mV step (chop_step) and the ECG excerpt (chop_ecg) stop with a
time step too small 16.5 ms after the step and 36.5 ms into the excerpt,
and the rhigh resistors report voltages beyond their model's range while
the output is saturated. These runs are recorded in doc/records/chop_tt.txt
as they ended, and the chopped channel's clocked rows run outside CI.

46 Bench and script faults met on the clocked runs
==================================================

The following faults of the benches and their scripts stopped runs, each
with its cause and fix.

- chop_op and chop_tran stopped 2 us short of their windows, because
  linearize ends on the last whole step before the stop. The runs now go
  2 us past the window.
- chop_loop read no loop gain, because its operating points share the plot
  count with the ac runs, so the plots were not ac1 to ac4. It now names
  the plots it writes from $curplot.
- chop_noise.py failed on every ngspice ASCII raw file, because ngspice
  writes a blank line between points. The reader now skips blank lines.
- chop_noise found none of its cells, because a command bench gets only
  the cells that its cell key names. The bench now names them.
- The event-driven cell models first held the flip-flop's output at
  unknown, because ngspice node names are case-insensitive, so the digital
  node q and the port Q were one node. Every digital node now has a d
  prefix.
- chop_hp gave no figure, because a decay 6 times slower than its 49 ms
  window cannot be told from a drift when its level is fitted too. The fit
  now takes the level from the output before the step.

47 Frozen benches with their own copy of the channel
====================================================

chop_loop and chop_noise first built the channel from its blocks in the
bench, because the probe must sit between the OTA output and the node it
feeds back, while stride_chop_channel joined the two inside. Two copies of
the netlist could then drift from the product. stride_chop_core now holds
the analog channel with out and fb as separate ports, stride_chop_channel
joins them and adds the controller, the phase driver and the overload
comparator, and both frozen benches instantiate stride_chop_core.

48 High-pass corner at ff, 0.9 V and 0 C
========================================

With the schematic OTA the high-pass corner was 2.21 Hz at ff transistors
with bcs passives, 0.9 V and 0 C, a crossing that no run covered. Hand-run
copies of channel_ac with 0 V sources between the feedback networks and the
OTA inputs gave 415 fA out of inn and 308 fA out of inp there. All five inn
units drained into t1, which the mirror diode and Mx hold near 0.37 V at
either supply, while the gates follow ref and sat at 0.404 V. With the drain
33 mV below the gate the overlap term at the drain hardly cancels the
gate-to-source tunnelling: one 0.3/0.3 um unit at these voltages tunnels
105 fA at its source and takes back 12 fA at its drain (hand-run device
deck, operating point of the kit's PSP model). The inp node keeps pair C's
inp half on x, 0.2 V below the gates, and so tunnelled less.

Pair B's inn half (Mb1, Mb2) now drains into the mirror diode d1, beside
pair C's inp half on x, so every inn unit drains near the node of its inp
counterpart. The inn node then tunnels 304 fA at the crossing and the
corner falls to 1.64 Hz. Mx carries 42 nA instead of 75 nA. The width of
Mx trades the corner against the output level at hot corners, where Mx in
weak inversion loses more Vgs than M6 in strong inversion and t1 falls up
to 120 mV below o1. The variants below are from the same hand-run copies
with the schematic OTA.

.. list-table::
   :header-rows: 1

   * - Mx (um)
     - High-pass corner, ff, bcs, 0.9 V, 0 C (Hz)
     - Output less ref, ff_hot (mV)
     - Gate current at ff_hot, inn / inp (fA)
   * - all inn units on t1, Mx 4/1 (before)
     - 2.20
     - 9.3
     - 119 / 149
   * - 4/1 (kept)
     - 1.63
     - 34.3
     - 37 / 150
   * - 2/1
     - 1.75
     - 26.5
     - 63 / 150
   * - 1/4
     - 1.90
     - 13.7
     - 102 / 149
   * - 0.3/4
     - 2.01
     - 5.3
     - 133 / 150

Mx stays 4/1 um. With the extracted OTA the output sits 26.6 mV above ref
at ff_hot and 49.0 mV in the worst of 30 mismatch samples there (stride
run), inside the 100 mV of the row. The move also changes the residue of
the common-mode gain, because pair B's inn half now works at a larger Vds:
CMRR at 50 Hz with the extracted OTA went from 76.3, 57.5, 50.8 and 64.9 dB
to 71.2, 76.9, 48.7 and 62.0 dB at tt, ss_cold, ss_hot and ff_hot
(channel_rejection, worse electrode placement). The specification sets no
limit on it.

In the 200-sample mismatch run of channel_op at ss_cold, 6 samples found
no operating point after the move against 2 before, with the same 14
samples holding a bias device inside triode. t1, the one inner node of the
OTA that channel_op left out of its node set, now starts at 0.55 of the
supply like o1, and 2 of the 200 samples then miss (13 and 73), while
every one of the 200 at ff_hot converges. With that node set, channel_op of
the compensation report's large-Rz Miller point stops on a singular matrix
at ff_hot, a comparison figure that the record lists as a failure.

