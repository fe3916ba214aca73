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
