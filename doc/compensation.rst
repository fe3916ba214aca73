.. ===========================================================================
.. compensation.rst   pair ratio, reference level and Cc of the OTA
.. ===========================================================================

==============================
Stride OTA compensation report
==============================

1 Chosen design
===============

The OTA returns its compensation current from out through Cc to x, the
source of the common-gate device, and the three input pairs set how much of
the inp current lands directly on o1 (the direct share) and how much on x.
The reference divider sets the input common mode and with it the room left
to the tails. The three values chosen for the committed design are given
below.

.. list-table::
   :header-rows: 1
   :widths: 24 18 58

   * - Quantity
     - Value
     - How it is set
   * - direct share
     - 0.56 (5/9)
     - pair A and the single inp unit of pair B on o1, both inp units of
       pair C on x, so 42 of the 75 nA of the inp side land on o1
   * - reference level
     - 0.36 of the supply
     - 18 of 50 equal rhigh segments in the divider
   * - Cc
     - 1.84 pF
     - one 35 x 35 um cap_cmim, with its perimeter

Every figure in this report comes from three runs made by ``make
compensation``. The schematic run is ``signoff sim verify/compensation.toml
compensation --corner tt --schematic``, and the extracted run is the same
command without ``--schematic``. The corner run repeats the schematic run
with ``--corner ss_cold,ss_hot,ff_hot`` for the chosen point and the Miller
points only. The full record, with the input hashes, is
doc/records/compensation.txt.

2 Method
========

The bench compensation is a command (scripts/compensation.py) that writes a
variant netlist for each sweep point and runs the project's own decks on it
through the kit header and netlist that signoff hands it. A share point moves
inp units between o1 and x, a Cc point resizes the plate, and a reference
point moves divider segments from the top leg to the bottom leg. The
committed cells are never edited. Each point runs the benches listed below,
and the figures are measured by the same scripts and options as in the
sign-off.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Bench
     - Figures
   * - ota_loop
     - unity-gain frequency and phase margin of the OTA follower from a Tian
       probe, at 2, 5 and 10 pF
   * - channel_ac
     - upper -3 dB frequency of the channel into 5 pF
   * - channel_noise
     - input-referred noise from 1 Hz to 1 kHz
   * - channel_op
     - output level less the reference, least tail saturation margin
   * - channel_rejection
     - supply rejection at 50 Hz and 1 kHz with equal electrodes, and the
       OTA's supply current

The supply rejection is the signal gain over the gain from vdd to out less
ref, with the channel built from its blocks so that a 0 V source can read the
OTA's supply current. The sweeps use the schematic OTA, because a changed
share or plate has no layout. The extracted OTA is run at the chosen point
only, at tt. The sweeps run at tt (1.0 V, 27 C).

3 Direct share
==============

The share hardly moves the loop at tt. Between 0.33 and 1 the unity-gain
frequency stays within 6% and the phase margin at 10 pF within 4 degrees,
with the chosen 0.56 highest at every load. The share moves the output level
by 19 mV and the 50 Hz supply rejection by 5.4 dB over the sweep. The sweep
is given below (schematic run, tt).

.. list-table::
   :header-rows: 1
   :widths: 10 12 10 10 10 12 14 12 10

   * - Share
     - fu, 10 pF (kHz)
     - PM 2 pF (deg)
     - PM 5 pF (deg)
     - PM 10 pF (deg)
     - Bandwidth (Hz)
     - Out less ref (mV)
     - PSRR 50 Hz (dB)
     - PSRR 1 kHz (dB)
   * - 0.33
     - 177
     - 107.6
     - 105.3
     - 101.2
     - 3172
     - -17.4
     - 81.6
     - 53.1
   * - **0.56**
     - 176
     - 110.7
     - 108.3
     - 104.1
     - 3145
     - -10.9
     - 79.5
     - 53.1
   * - 0.78
     - 171
     - 107.8
     - 105.4
     - 101.4
     - 3140
     - -3.9
     - 78.0
     - 53.0
   * - 1.00
     - 168
     - 106.4
     - 104.0
     - 100.1
     - 3136
     - 1.9
     - 76.2
     - 53.0

The input-referred noise is 140.3 to 141.0 uVrms at every share point. It is
set by the input gate current and flicker noise, not by the compensation.

.. figure:: figures/compensation_share.png

   Phase margin of the OTA follower and channel bandwidth against the direct
   share. Schematic run of ``make compensation``, schematic OTA, tt.

4 Compensation capacitor
========================

Cc sets the gain-bandwidth, and the channel bandwidth follows it as 1/Cc
(4821 Hz at 1.2 pF, 2321 Hz at 2.5 pF). The phase margin at 10 pF stays
between 98 and 107 degrees across the sweep. The chosen 1.84 pF gives 3145 Hz at tt,
and the sign-off run gives 2566 Hz at ss_hot with the extracted OTA, above
the 2 kHz of the bandwidth stretch row. Note that a smaller Cc would still
hold the phase margin row at tt, and the margin at the other corners was not
swept. The sweep is given below (schematic run, tt).

.. list-table::
   :header-rows: 1
   :widths: 10 12 10 10 10 12 14 12 10

   * - Cc (pF)
     - fu, 10 pF (kHz)
     - PM 2 pF (deg)
     - PM 5 pF (deg)
     - PM 10 pF (deg)
     - Bandwidth (Hz)
     - Out less ref (mV)
     - PSRR 50 Hz (dB)
     - PSRR 1 kHz (dB)
   * - 1.20
     - 272
     - 108.8
     - 104.8
     - 98.0
     - 4821
     - -10.9
     - 82.1
     - 56.7
   * - 1.50
     - 217
     - 109.9
     - 106.8
     - 101.6
     - 3860
     - -10.9
     - 80.9
     - 54.8
   * - **1.84**
     - 176
     - 110.7
     - 108.3
     - 104.1
     - 3145
     - -10.9
     - 79.5
     - 53.1
   * - 2.50
     - 130
     - 111.7
     - 109.9
     - 107.0
     - 2321
     - -10.9
     - 77.1
     - 50.4

.. figure:: figures/compensation_cc.png

   Phase margin of the OTA follower and channel bandwidth against Cc, with
   the two Miller points of section 6. Schematic run of ``make
   compensation``, schematic OTA and schematic Miller OTA, tt.

5 Reference level
=================

The reference leaves the loop and the bandwidth unchanged, and sets the
tails' room. From 0.36 to 0.48 of the supply the least tail margin falls
from 151 mV to 39 mV at tt, about 9.3 mV for each 1% of the supply, and the
50 Hz supply rejection falls by 6.8 dB. The slow cold corner at 0.9 V has
the least room, and there the sign-off run leaves the tails 22.8 mV across
mismatch at 0.36, so the reference is held at the low end of the 0.35 to 0.5
that the specification allows. The sweep is given below (schematic run, tt).

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 16 14 14 14

   * - Ref over supply
     - Tail margin (mV)
     - Least margin (mV)
     - Out less ref (mV)
     - PSRR 50 Hz (dB)
     - PSRR 1 kHz (dB)
     - Bandwidth (Hz)
   * - **0.36**
     - 151
     - 90
     - -10.9
     - 79.5
     - 53.1
     - 3145
   * - 0.40
     - 113
     - 90
     - -9.9
     - 77.9
     - 52.2
     - 3145
   * - 0.44
     - 75
     - 75
     - -11.0
     - 76.2
     - 51.3
     - 3144
   * - 0.48
     - 39
     - 39
     - -12.0
     - 72.7
     - 50.4
     - 3139

The least margin column is the least saturation margin over the tails,
mirrors, common-gate device and second stage.

.. figure:: figures/compensation_ref.png

   Saturation margins, output level and supply rejection against the
   reference level. Schematic run of ``make compensation``, schematic OTA,
   tt.

6 Miller reference
==================

The Miller OTA (cells/stride_ota_miller.spice) keeps every device of
stride_ota at the same 609 nA of OTA current, lands all inp units on o1, and
returns Cc from out to o1 through a nulling resistor Rz. It is a comparison
only and passes or fails nothing. Two points are run. The first has Rz near
1.4/gm6 (0.40 Mohm), which moves the right-half-plane zero into the left
half plane far above the crossover, and the least Cc on a 1 um plate step
(2.41 pF) that holds 45 degrees at 10 pF. The second has a large Rz (2.4 Mohm) whose zero cancels
the output pole, with 0.73 pF, a point taken from a coarse search at tt for
45 degrees at 2 and 10 pF. The figures are compared below.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - stride_ota, schematic
     - stride_ota, extracted
     - Miller, schematic
     - Miller, large Rz, schematic
   * - Cc (pF)
     - 1.84
     - 1.84
     - 2.41
     - 0.73
   * - unity-gain frequency at 10 pF (kHz)
     - 176.5
     - 179.9
     - 73.4
     - 223.8
   * - phase margin at 2 / 5 / 10 pF (deg)
     - 110.7 / 108.3 / 104.1
     - 110.3 / 107.6 / 103.0
     - 79.9 / 60.7 / 46.0
     - 60.0 / 73.3 / 70.7
   * - supply rejection at 50 Hz (dB)
     - 79.5
     - 78.9
     - 74.5
     - 80.1
   * - supply rejection at 1 kHz (dB)
     - 53.1
     - 53.0
     - 50.4
     - 60.6
   * - channel bandwidth into 5 pF (Hz)
     - 3145
     - 3139
     - 2379
     - 7619
   * - bandwidth per uA of OTA current (Hz/uA)
     - 5166
     - 5153
     - 3908
     - 12515

Against the first Miller point, stride_ota gives 32% more bandwidth per
microampere with a 24% smaller Cc and keeps over 100 degrees where the
Miller OTA has 46. The second Miller point gives 2.4 times the bandwidth of
stride_ota at tt, because its margin comes from a pole-zero cancellation
between an rhigh resistor and gm6 of the second stage rather than from Cc.

7 Corners
=========

Both Miller points were sized at tt alone, and each loses its margin at
one of the other corners. The first has 35.7 degrees at 10 pF at ff_hot, and
the second 41.2 degrees at 2 pF at ss_cold, both under the 45 degrees that
stride_ota must hold. stride_ota keeps at least 102 degrees at every corner.
The figures are given below (corner run, schematic).

.. list-table::
   :header-rows: 1
   :widths: 12 26 20 20 22

   * - Corner
     - Figure
     - stride_ota
     - Miller
     - Miller, large Rz
   * - ss_cold
     - PM 2 / 5 / 10 pF (deg)
     - 111.6 / 109.4 / 105.7
     - 95.9 / 74.2 / 57.2
     - 41.2 / 62.5 / 71.4
   * - ss_cold
     - bandwidth (Hz)
     - 3149
     - 2369
     - 7350
   * - ss_hot
     - PM 2 / 5 / 10 pF (deg)
     - 111.0 / 108.3 / 104.0
     - 81.1 / 62.7 / 48.2
     - 63.3 / 76.1 / 73.5
   * - ss_hot
     - bandwidth (Hz)
     - 2571
     - 1931
     - 6110
   * - ff_hot
     - PM 2 / 5 / 10 pF (deg)
     - 109.5 / 106.7 / 102.0
     - 64.8 / 47.9 / 35.7
     - 80.0 / 68.9 / 55.0
   * - ff_hot
     - bandwidth (Hz)
     - 3071
     - 2328
     - 7686

Supply rejection and the output level at every corner are in the record.

8 Not covered
=============

The following was not run, and no figure above stands for it:

* the sweeps at ss_cold, ss_hot and ff_hot, and any run across mismatch
* a finer search of Rz and Cc for the Miller OTA that holds 45 degrees at
  every corner, or of Cc for stride_ota below 1.2 pF
* layout of either Miller point, so its figures carry only the 20 fF plate
  estimate on out
