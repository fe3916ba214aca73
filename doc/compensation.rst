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
by 21 mV and the 50 Hz supply rejection by 4.0 dB over the sweep. The sweep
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
     - 180
     - 107.5
     - 105.1
     - 101.0
     - 3223
     - -5.1
     - 78.6
     - 53.3
   * - **0.56**
     - 179
     - 110.7
     - 108.3
     - 104.1
     - 3197
     - 4.1
     - 77.1
     - 53.2
   * - 0.78
     - 174
     - 107.8
     - 105.4
     - 101.3
     - 3191
     - 10.7
     - 76.0
     - 53.2
   * - 1.00
     - 171
     - 106.4
     - 104.0
     - 100.1
     - 3187
     - 15.5
     - 74.6
     - 53.1

The input-referred noise is 140.1 to 140.8 uVrms at every share point. It is
set by the input gate current and flicker noise, not by the compensation.

.. figure:: figures/compensation_share.png

   Phase margin of the OTA follower and channel bandwidth against the direct
   share. Schematic run of ``make compensation``, schematic OTA, tt.

4 Compensation capacitor
========================

Cc sets the gain-bandwidth, and the channel bandwidth follows it as 1/Cc
(4897 Hz at 1.2 pF, 2360 Hz at 2.5 pF). The phase margin at 10 pF stays
between 97.9 and 107 degrees across the sweep. The chosen 1.84 pF gives 3197 Hz at
tt, and the stride run gives 2609 Hz at ss_hot with the extracted OTA, above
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
     - 276
     - 108.7
     - 104.8
     - 97.9
     - 4897
     - 4.1
     - 79.5
     - 56.9
   * - 1.50
     - 220
     - 109.9
     - 106.8
     - 101.5
     - 3923
     - 4.1
     - 78.3
     - 55.0
   * - **1.84**
     - 179
     - 110.7
     - 108.3
     - 104.1
     - 3197
     - 4.1
     - 77.1
     - 53.2
   * - 2.50
     - 132
     - 111.7
     - 109.9
     - 107.0
     - 2360
     - 4.1
     - 75.1
     - 50.6

.. figure:: figures/compensation_cc.png

   Phase margin of the OTA follower and channel bandwidth against Cc, with
   the two Miller points of section 6. Schematic run of ``make
   compensation``, schematic OTA and schematic Miller OTA, tt.

5 Reference level
=================

The reference leaves the loop and the bandwidth unchanged, and sets the
tails' room. From 0.36 to 0.48 of the supply the least tail margin falls
from 150 mV to 39 mV at tt, about 9.2 mV for each 1% of the supply, and the
50 Hz supply rejection falls by 4.7 dB. The slow cold corner at 0.9 V has
the least room, and there the stride run leaves the tails 33.9 mV across
the 29 of 30 mismatch samples that find an operating point at 0.36, so the
reference is held at the low end of the 0.35 to 0.5 that the specification
allows. The sweep is given below (schematic run, tt).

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
     - 150
     - 87
     - 4.1
     - 77.1
     - 53.2
     - 3197
   * - 0.40
     - 112
     - 91
     - 2.6
     - 76.1
     - 52.3
     - 3196
   * - 0.44
     - 74
     - 74
     - 2.2
     - 75.1
     - 51.4
     - 3194
   * - 0.48
     - 39
     - 39
     - -0.4
     - 72.4
     - 50.6
     - 3189

The least margin column is the least saturation margin over the tails,
mirrors, common-gate device, second stage and bias devices, from the same
run's printed figures.

.. figure:: figures/compensation_ref.png

   Saturation margins, output level and supply rejection against the
   reference level. Schematic run of ``make compensation``, schematic OTA,
   tt.

6 Miller reference
==================

The Miller OTA (cells/stride_ota_miller.spice) keeps every device of
stride_ota at the same 619 nA of OTA current, lands all inp units on o1, and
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
     - 179.2
     - 182.7
     - 74.4
     - 228.8
   * - phase margin at 2 / 5 / 10 pF (deg)
     - 110.7 / 108.3 / 104.1
     - 110.3 / 107.6 / 102.9
     - 80.2 / 60.9 / 46.2
     - 59.2 / 73.0 / 70.7
   * - supply rejection at 50 Hz (dB)
     - 77.1
     - 77.6
     - 73.0
     - 77.9
   * - supply rejection at 1 kHz (dB)
     - 53.2
     - 53.2
     - 50.6
     - 60.7
   * - channel bandwidth into 5 pF (Hz)
     - 3197
     - 3191
     - 2420
     - 7735
   * - bandwidth per uA of OTA current (Hz/uA)
     - 5162
     - 5150
     - 3908
     - 12492

Against the first Miller point, stride_ota gives 32% more bandwidth per
microampere with a 24% smaller Cc and keeps over 100 degrees where the
Miller OTA has 46. The second Miller point gives 2.4 times the bandwidth of
stride_ota at tt, because its margin comes from a pole-zero cancellation
between an rhigh resistor and gm6 of the second stage rather than from Cc.

7 Corners
=========

Both Miller points were sized at tt alone, and each loses its margin at
one of the other corners. The first has 35.8 degrees at 10 pF at ff_hot, and
the second 40.7 degrees at 2 pF at ss_cold, both under the 45 degrees that
stride_ota must hold. stride_ota keeps at least 101.9 degrees at every corner.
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
     - 111.7 / 109.5 / 105.7
     - 96.2 / 74.4 / 57.3
     - 40.7 / 62.0 / 71.2
   * - ss_cold
     - bandwidth (Hz)
     - 3186
     - 2397
     - 7427
   * - ss_hot
     - PM 2 / 5 / 10 pF (deg)
     - 111.0 / 108.3 / 104.0
     - 81.4 / 62.9 / 48.4
     - 62.7 / 75.9 / 73.6
   * - ss_hot
     - bandwidth (Hz)
     - 2614
     - 1967
     - 6195
   * - ff_hot
     - PM 2 / 5 / 10 pF (deg)
     - 109.4 / 106.6 / 101.9
     - 65.0 / 48.0 / 35.8
     - 79.3 / 69.3 / 55.6
   * - ff_hot
     - bandwidth (Hz)
     - 3172
     - 2406
     - 7925

Supply rejection and the output level at every corner are in the record.
The large-Rz Miller point has no output level at ff_hot, because its
channel_op run stopped on a singular matrix there, a failure that the
record lists.

8 Not covered
=============

The following was not run, and no figure above stands for it:

* the sweeps at ss_cold, ss_hot and ff_hot, and any run across mismatch
* a finer search of Rz and Cc for the Miller OTA that holds 45 degrees at
  every corner, or of Cc for stride_ota below 1.2 pF
* layout of either Miller point, so its figures carry only the 20 fF plate
  estimate on out
