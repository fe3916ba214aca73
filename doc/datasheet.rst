.. ===========================================================================
.. datasheet.rst   Stride biopotential channel datasheet
.. ===========================================================================

=====================================
Stride biopotential channel datasheet
=====================================

1 Function
==========

Stride is one channel of a biopotential front end for wearable ECG and EMG
patches, on IHP SG13G2. It is a capacitively coupled amplifier with a
midband gain of 34 dB (Cin/Cf = 30 pF/600 fF) from the electrode pair inp,
inn to out less ref. Its passband runs from under the 2 Hz of the
high-pass row to over 2.6 kHz into the 5 pF sampling capacitor of an ADC at
every corner of section 4, and its lower end stays under 2 Hz at every
crossing of supply and temperature (section 5.3). It draws 0.78 uW from
1.0 V at 27 C.

The OTA has two stages with hybrid frequency compensation. Three unbalanced
pfet input pairs in weak inversion set the share of signal current that
returns through the compensation capacitor Cc and the source of a
common-gate device. Balanced pseudo-resistors across the feedback capacitors
set the high-pass corner, and an rhigh divider at 0.36 of the supply sets
the reference, which reaches the amplifier only through the non-inverting
feedback capacitor. A cascoded mirror distributes the 10 nA reference
current to every branch.

The channel is built from sg13_lv devices, except the pseudo-resistors and
their replica bias, which are sg13_hv devices. That departure stands on the
pending list. The channel contains no logic and no self-biased block.

2 Block diagram
===============

The channel and its blocks are shown below. Each block is one SPICE
subcircuit. The OTA is also drawn, and its extracted netlist is what the
channel figures of this datasheet simulate.

.. code-block:: text

               Cin            Cf || Rpr
     inn ----||----+--------||--/\/\----+
                   | gn                 |
                   +--(-)  stride_ota   |
                          first stage --+-- Cc --> x
                          second stage -+------------ out (5 pF ADC)
                   +--(+)
     inp ----||----+--------||--/\/\--+
               Cin  gp        Cf || Rpr|
                                       ref <-- stride_ref (rhigh divider, cap_cmim)
     iref (10 nA) --> stride_bias --> pb, pc, nc to the OTA
                                  --> isnk, isrc --> stride_prbias --> bp, bn to Rpr

3 Pins
======

The ports of stride_channel are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 10 12 78

   * - Pin
     - Direction
     - Function
   * - vdd
     - supply
     - positive supply, 0.9 to 1.1 V
   * - vss
     - supply
     - ground
   * - inp
     - input
     - non-inverting electrode input, coupled through Cin
   * - inn
     - input
     - inverting electrode input, coupled through Cin
   * - iref
     - input
     - reference current, 10 nA flowing into the pin
   * - out
     - output
     - channel output, drives the 5 pF ADC sampling capacitor
   * - ref
     - output
     - reference at 0.36 of the supply, for a pseudo-differential ADC. It
       must see no more than the 5 pF sampling capacitor of section 4.

4 Operating conditions
======================

The channel is specified under the conditions in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Value
   * - supply vdd
     - 0.9 to 1.1 V, 1.0 V typical
   * - temperature
     - 0 to 70 C
   * - reference current into iref
     - 10 nA
   * - load on out
     - 5 pF, connected at all times
   * - load on ref
     - 5 pF, connected at all times
   * - electrode impedance, each input
     - 51 kohm parallel 47 nF
   * - common-mode interference on the electrodes
     - none (no common-mode input range is specified)

The figures are taken at the four corners in the following table. Passive
corners (bcs, wcs) apply to resistors, MIM capacitors and HBTs together.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - MOS
     - Supply
     - Temperature
     - Passives
   * - tt
     - tt
     - 1.0 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 0.9 V
     - 0 C
     - wcs
   * - ss_hot
     - ss
     - 0.9 V
     - 70 C
     - wcs
   * - ff_hot
     - ff
     - 1.1 V
     - 70 C
     - bcs

Every row of section 5 is taken with the load capacitors on out and ref
connected at all times (5 pF each, or 2 to 10 pF on out in the phase margin
rows). An ADC that samples onto its own capacitor must reset it near the
reference level, or let it track long enough for out and ref to settle. A
capacitor reset to a rail between short tracking windows draws a charge that
out recovers only at the channel's own bandwidth and ref only through the
reference divider, and the held samples then fall short of the gain row. No
run of the project covers such sampling.

Every row is taken with no common-mode interference on the electrodes. The
electrodes' common mode reaches the OTA's inputs through Cin undivided, and a
large one takes the input pairs out of saturation and moves the gain outside
its row. No common-mode input range is specified or measured, and the
rejection figures of section 6 are small-signal figures.

5 Electrical characteristics
============================

5.1 Specification rows
----------------------

Every row of the specification that is met is listed in the following
table, with the value at the worst corner. "Stride run" is ``signoff run
signoff/stride.toml`` of 2026-12-26 on the committed netlists and layout,
and each figure comes from the extracted OTA inside the schematic channel
unless the table says schematic. Stretch rows gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 24 16 14 18 28

   * - Row
     - Limit
     - Worst
     - Where
     - Source and run
   * - gain, differential to out less ref, 100 Hz
     - 33 to 34.5 dB
     - 33.93 dB
     - tt (33.85 dB at ss_hot)
     - extracted OTA, stride run, channel_ac
   * - bandwidth, upper -3 dB into 5 pF
     - at least 1 kHz
     - 2609 Hz
     - ss_hot
     - extracted OTA, stride run, channel_ac
   * - bandwidth_stretch
     - at least 2 kHz
     - 2609 Hz
     - ss_hot
     - extracted OTA, stride run, channel_ac
   * - highpass, lower -3 dB
     - at most 2 Hz
     - 0.814 Hz
     - ff_hot
     - extracted OTA, stride run, channel_ac
   * - ota_phase_margin, unity-gain follower, 2 to 10 pF
     - at least 45 deg
     - 100.4 deg
     - ff_hot, 10 pF
     - extracted OTA, stride run, ota_loop
   * - ota_phase_margin_mismatch, 30 samples, 2 and 10 pF
     - at least 45 deg
     - 97.2 deg
     - ff_hot, 10 pF, sample 25
     - extracted OTA, stride run, ota_loop
   * - loop_phase_margin, channel loop, 2 to 10 pF
     - at least 45 deg
     - 90.4 deg
     - ff_hot, 10 pF
     - extracted OTA, stride run, channel_loop
   * - output_level, out less ref
     - -100 to 100 mV
     - 26.6 mV
     - ff_hot
     - extracted OTA, stride run, channel_op
   * - reference_ratio, ref over vdd
     - 0.35 to 0.5
     - 0.360
     - every corner
     - schematic, stride run, channel_op
   * - headroom, least saturation margin
     - at least 0 mV
     - 12.2 mV
     - ss_hot
     - extracted OTA, stride run, channel_op
   * - power, 1.0 V and 27 C
     - at most 1.5 uW
     - 0.784 uW
     - tt
     - extracted OTA, stride run, channel_tran
   * - function, 2 mVpp 100 Hz sine
     - 33 to 34.5 dB
     - 33.92 dB
     - ff_hot (33.83 dB least)
     - extracted OTA, stride run, channel_tran
   * - function_ecg, one-second ECG record
     - 33 to 34.5 dB
     - 33.69 dB
     - tt
     - extracted OTA, stride run, channel_ecg
   * - model_agreement, closed-loop bandwidth of the model against the
       transistors
     - at most 15%
     - 0.95%
     - ff_hot (0.65% least)
     - model fitted at the corner against the extracted OTA, stride run,
       model_fit

5.2 Open rows
-------------

The rows of the specification that are not met are listed in the following
table with their best figure and the reason. They stand in the pending list,
which every sign-off run prints.

.. list-table::
   :header-rows: 1
   :widths: 18 14 26 42

   * - Row
     - Limit
     - Best figure
     - Reason
   * - noise, input-referred, 1 Hz to 1 kHz
     - at most 10 uVrms
     - 157.8 uVrms at ss_hot (138.7 to 157.8 uVrms over the corners),
       extracted OTA, stride run, channel_noise
     - Out of reach while the sg13_lv input gates are DC-coupled to Tohm
       nodes. The 90 um2 of input a node that 10 uVrms needs tunnels 3.4 to
       9.6 pA of gate current at tt in a hand-run deck, which would put the
       high-pass corner at 27 to 76 Hz.
       Almost all of the noise is flicker noise of the input pairs. Three
       attempts are recorded in the design failure notes, note 16.
   * - noise_stretch
     - at most 5 uVrms
     - 157.8 uVrms at ss_hot
     - as the row noise
   * - output_level_mismatch, 30 samples at each corner
     - -100 to 100 mV
     - -19.2 to 49.0 mV over 119 of 120 values, 49.0 mV at ff_hot,
       sample 16, extracted OTA, stride run, channel_op
     - Mismatch sample 13 at ss_cold finds no operating point, since the
       bias was mended for the review's finding M2 (design failure notes,
       note 28).

The pending list also holds items that are not rows of the specification:
the pseudo-resistors and their bias on sg13_hv devices (design failure
notes, notes 9 and 18), the samples of the 200-sample mismatch run of
channel_op at ss_cold that find no operating point or hold a bias device
inside triode (note 25), the pseudo-resistance row of the crossings run,
a gap in the kit's DRC deck for wide-metal spacing, which the project's own
rule check covers, and the open parts of the chopped channel.

5.3 The project's own rows
--------------------------

The project holds itself to the further rows in the following table. "OTA
run" is ``signoff run signoff/stride_ota.toml``, "step run" is ``signoff
run signoff/stride_step.toml`` and "schematic run" is ``signoff run
signoff/stride_schematic.toml``.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 16 28

   * - Row
     - Limit
     - Worst
     - Where
     - Source and run
   * - highpass_margin
     - at most 1.8 Hz
     - 0.814 Hz
     - ff_hot
     - extracted OTA, stride run, channel_ac
   * - highpass_schematic, the four corners of section 4
     - at most 1.8 Hz
     - 0.911 Hz
     - ff_hot
     - schematic OTA, schematic run, channel_ac
   * - highpass_crossings, the four corners and the nine other crossings
       of 0.9 and 1.1 V with 0 and 70 C, tt, ss and ff each with their own
       passives
     - at most 2 Hz
     - 1.637 Hz
     - ff with bcs passives, 0.9 V, 0 C (0.414 Hz least)
     - schematic OTA, schematic run, channel_ac
   * - ota_drawn_phase_margin, 10 pF
     - at least 45 deg
     - 100.5 deg
     - ff_hot
     - extracted OTA with bias from kit devices in the testbench, OTA run,
       ota_drawn_loop
   * - tail_margin_mismatch, 30 samples
     - at least 0 mV
     - 33.9 mV over 29 samples, open: sample 13 finds no operating point
     - ss_cold, sample 11
     - extracted OTA, stride run, channel_op
   * - leakage_offset, one feedback network
     - -10 to 10 mV
     - -0.51 mV
     - ss_hot
     - schematic, stride run, fb_rpr
   * - rhigh_thermal_noise, ratio to a plain resistor
     - 0.9 to 1.1
     - 1.00
     - every corner
     - schematic, stride run, ref_op
   * - step_dead_time, +300 mV on inp, alone or with +300 mV on inn. The
       dead time runs from the end of the step's 1 ms edge until the output
       stays within 100 mV of the reference with every tail of the OTA
       saturated. It does not cover the input pairs' own devices.
     - at most 10 s
     - 2.32 s
     - ss_cold, inp alone
     - extracted OTA, step run, channel_step
   * - power_up_time, from the start of a 10 us supply ramp with the
       electrodes at the body level until the output stays within 0.2 V of
       the reference with every tail of the OTA saturated
     - at most 10 s
     - 2.87 s
     - ss_cold
     - extracted OTA, step run, channel_powerup
   * - model_highpass, lower -3 dB of the model
     - at most 2 Hz
     - 0.784 Hz
     - ff_hot (0.334 Hz least, ss_cold)
     - model, stride run, model_fit

The extracted OTA draws less gate current than the schematic, because the
kit's post-layout flag shortens the overlap length, so the schematic OTA's
high-pass corner is the design figure. Its worst crossing is ff transistors
with bcs passives at 0.9 V and 0 C.

After a negative step on inp the gain recovers more slowly than the dead
time, and at ss_hot it fails to come back within 1 dB until well after the
dead time ends. Every run of this section is of 2026-12-26.

6 Supply and common-mode rejection
==================================

Rejection is measured at 50 Hz with unequal electrodes. One electrode is
fed through 102 kohm parallel 23.5 nF (twice the impedance of the other,
51 kohm parallel 47 nF), so that common mode is partly converted into a
differential signal as it is by a poor skin contact. The poor contact is
placed on inn and then on inp, and the worse of the two is the figure.
CMRR is the differential gain over the gain from the common-mode source to
out less ref, and PSRR is the differential gain over the gain from vdd to
out less ref.

The figures are given in the following table. They come from the run of
2026-12-26 that ``make plots`` makes, ``signoff sim verify/datasheet.toml
channel_ac channel_rejection --corner tt,ss_cold,ss_hot,ff_hot``, with the
extracted OTA (bench channel_rejection, no mismatch).

.. list-table::
   :header-rows: 1
   :widths: 12 14 13 13 16 16 16

   * - Corner
     - Gain at 50 Hz
     - CMRR, poor inn
     - CMRR, poor inp
     - CMRR, equal electrodes
     - PSRR, worst placement
     - PSRR, equal electrodes
   * - tt
     - 33.93 dB
     - 71.6 dB
     - 71.2 dB
     - 71.4 dB
     - 77.5 dB
     - 77.6 dB
   * - ss_cold
     - 33.93 dB
     - 76.9 dB
     - 77.8 dB
     - 77.4 dB
     - 74.6 dB
     - 74.7 dB
   * - ss_hot
     - 33.85 dB
     - 48.8 dB
     - 48.7 dB
     - 48.8 dB
     - 73.0 dB
     - 73.1 dB
   * - ff_hot
     - 33.92 dB
     - 62.1 dB
     - 62.0 dB
     - 62.0 dB
     - 74.7 dB
     - 74.8 dB

The worst figures are 48.7 dB of CMRR and 73.0 dB of PSRR, both at ss_hot.
The electrode imbalance moves CMRR by less than 0.5 dB at every corner,
because the input capacitor sees a high common-mode impedance at the gate
node. The common-mode figure is therefore set by the channel's own
common-mode gain. The runs hold no device mismatch, which will lower the
common-mode figure, and no mismatch run of this bench has been made. The
specification sets no limit on either figure.

7 Typical curves
================

Every curve below, and the model's curves of section 8, is made by ``make
plots``, which runs ``signoff sim`` on verify/datasheet.toml and
verify/model.toml into build/plots and draws the figures with
scripts/datasheet_plots.py. Each caption names the bench, the corners and
whether the OTA is extracted or schematic.

.. figure:: figures/channel_bode.png

   Closed-loop response from the electrodes to out less ref at the four
   corners. Bench channel_ac, extracted OTA.

.. figure:: figures/channel_noise.png

   Input-referred noise density at tt, with its contributors grouped as the
   sign-off noise figure groups them (the OTA is every device not listed in
   another group). Bench channel_noise, extracted OTA.

.. figure:: figures/ota_loop_tian.png

   Loop gain of the OTA in unity-gain feedback with 10 pF, from a Tian probe
   at the output, at the four corners. Bench ota_loop at cload = 10 pF,
   extracted OTA.

.. figure:: figures/channel_rejection.png

   CMRR and PSRR against frequency with one electrode at twice the impedance
   of the other, the worse placement at each frequency, at the four corners.
   Bench channel_rejection, extracted OTA.

8 Behavioural model
===================

The model (models/stride_channel.va) is a continuous-time Verilog-A module
compiled by OpenVAF. It holds the channel as the equations of its parts,
each parameter named after the quantity it is, and it carries the records
that are too long for the transistors. It has no cross, timer, transition,
idtmod or absdelay. Its elements are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Part
     - Equation and parameters
   * - input and feedback networks
     - Cin from each input to gp or gn (c_in), Cf from gn to out and from gp
       to ref (c_f), and c_p from each OTA input to vss
   * - pseudo-resistors
     - i = a_n (exp(-v_f / UT) - exp(-v_g / UT)) + a_p exp(v_f / (n_p UT))
       (exp((v_g - v_f) / UT) - 1), with v_g and v_f the two ends of the
       device against ref, one law for both networks, and thermal noise
       4kT di/dv
   * - gate current
     - i_gate_p and i_gate_n into gp and gn, with shot noise 2q|i|
   * - OTA
     - A(s) = a0 (1 + s/wz)(1 - s/wrz) / ((1 + s/wp1)(1 + s/(q w0) +
       s^2/w0^2)), the pair's tanh law over v_lin, the tails' current falling
       as 1/(1 + exp((v_low - v_cm_knee)/v_cm_slope)) with the lower input
       v_low, the output between v_out_min and v_out_max, an input offset
       v_os, and input noise s_white + k_flicker / f^alpha_flicker
   * - reference
     - ref_ratio of the supply behind r_ref, with c_ref and the thermal noise
       of r_ref
   * - supply
     - i_supply from vdd

The bench model_fit of the stride run fits every parameter at each corner
from block runs made in the same run through the kit's models: the OTA as a
follower at the reference level (Tian loop gain into 5 pF plus Cf, input
noise, gate currents, output range and a common-mode sweep), the feedback
network (capacitances at 1 kHz and DC sweeps of the pseudo-resistor to
350 mV either way) and the reference divider. Each fit prints its residual
and the bench fails on a fit that does not converge. It then runs the model
channel and the transistor channel into 5 pF and compares their upper
corners. The main fitted figures are given in the following table (stride
run, model_fit).

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - open-loop DC gain (dB)
     - 80.4
     - 78.8
     - 68.0
     - 79.7
   * - gain-bandwidth a0 f_p1 (kHz)
     - 161.8
     - 161.7
     - 130.7
     - 159.8
   * - left-half-plane zero (kHz)
     - 388
     - 379
     - 314
     - 397
   * - right-half-plane zero (MHz)
     - 15.7
     - 16.6
     - 14.6
     - 15.1
   * - pole pair f_0 (MHz) and q
     - 1.27, 1.16
     - 1.34, 1.21
     - 1.11, 1.07
     - 1.16, 1.11
   * - gate current into gp, gn (fA)
     - 98, 92
     - 40, 42
     - 47, 42
     - 109, 35
   * - pseudo-resistor a_n, a_p (fA) and n_p
     - 10.9, 9.8, 1.60
     - 10.8, 9.8, 1.57
     - 11.5, 16.6, 1.71
     - 8.1, 35.6, 1.66
   * - OTA input noise, white (nV/rtHz) and at 1 Hz (uV/rtHz)
     - 179, 52.5
     - 162, 51.8
     - 204, 59.0
     - 205, 54.5

The model against the transistors is given in the following table (stride
run, model_fit, transistor figures with the extracted OTA).

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - upper corner, model (Hz)
     - 3168
     - 3154
     - 2592
     - 3137
   * - upper corner, transistors (Hz)
     - 3191
     - 3180
     - 2609
     - 3167
   * - bw_error_pct
     - 0.71
     - 0.81
     - 0.65
     - 0.95
   * - high-pass corner, model (Hz)
     - 0.525
     - 0.334
     - 0.339
     - 0.784
   * - high-pass corner, transistors (Hz)
     - 0.569
     - 0.368
     - 0.395
     - 0.814

The model's high-pass corner lies within 14.1% of the transistors' at every
corner (own row model_highpass_agreement, at most 15%), below it at each.

The model carries the electrode-step record at every corner, each
electrode and both in both signs, and 10 s of ECG with a 300 mV offset step
on inp at 2 s. Both come from ``make model-records`` (``signoff run
verify/model.toml``), which fits the model afresh in every run, and are
recorded with their failures in doc/records/model.txt. On transistors
(bench channel_step) the dead time ends when the output stays within
100 mV of the reference with every tail of the OTA saturated. The model
has no tails, so its dead time ends when the output stays within 100 mV
of the reference and the lower input stays below the level where the tails
leave saturation in the OTA's follower sweep. Neither covers the input
pairs' own devices (section 5.3). The model's
longest dead time at each corner is compared with the transistors' figure
for the same case in the following table (doc/records/step_comparison.txt
holds every case).

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - Model's longest case
     - Model (s)
     - Transistors, channel_step (s)
   * - ss_cold
     - +300 mV on inp with -300 mV on inn
     - 2.35
     - 2.32
   * - ss_hot
     - +300 mV on inp
     - 1.07
     - 1.14
   * - ff_hot
     - -300 mV on inn
     - 0.093
     - 0.102
   * - tt
     - -300 mV on inn
     - 0.167
     - 0.187

The positive steps on inp, which set the longest dead time at ss_cold and
ss_hot, agree within 7%. Negative steps on inp recover two to three times
faster in the model than on transistors, and a negative step on both
electrodes ends at once in the model, so 7 of the 36 cases lie outside a
factor of two (doc/records/step_comparison.txt). Every dead time is under
2.4 s, in the model and on transistors (``make step``, doc/records/step.txt,
every one of the 36 cases).

In the ECG record the R-wave gain over the beats from 6 s to 10 s is 33.41 to
33.63 dB over the corners, and the output's median then lies 18.6 mV
(ff_hot) or less from the reference (model, doc/records/model.txt).

.. figure:: figures/model_step.png

   Output and input room after +300 mV on both electrodes at ss_cold, from
   the model. ``signoff sim verify/model.toml model_step --corner ss_cold``
   with step_p and step_n at 0.3, drawn by ``make plots``.

.. figure:: figures/model_ecg.png

   ECG record through the electrodes with +300 mV on inp at 2 s, at ss_cold,
   from the model. ``signoff sim verify/model.toml model_ecg --corner
   ss_cold``, drawn by ``make plots``.

9 Compensation
==============

The OTA is compensated by a 1.84 pF Cc returned to x, with a direct share of
0.56 and the reference at 0.36 of the supply. Sweeps of the three, and a
plain Miller OTA at equal current beside stride_ota, are given in the Stride
OTA compensation report, made by ``make compensation``. stride_ota keeps more
than 100 degrees of phase margin at 10 pF at every corner. Against a Miller
OTA sized for 45 degrees at 10 pF at tt it gives 32% more bandwidth per
microampere with a smaller Cc, while a Miller OTA whose nulling resistor
cancels the output pole gives 2.4 times the bandwidth at tt and loses its
margin at ss_cold (schematic runs of the report).

10 Layout
=========

The OTA, with both stages and Cc, is drawn by a klayout.db script on the
kit's PCells. Each ratioed pair is placed in common centroid in its own
n-well, with dummies at both ends. It covers 8571 um2, with zero DRC errors and an LVS match in the
OTA run. It also passes the project's own latch-up tie (LU.b) and wide-metal
spacing checks (``make rules``). The other blocks are not drawn and are
simulated as schematics with estimated wire loads.

.. figure:: figures/stride_ota_layout.png

   Drawn stride_ota, made by ``make layout-png`` from build/gds/stride_ota.gds
   (drawn layout, not a simulation).

11 Logic
========

The channel contains no logic. The specification's logic bench, its
OpenROAD flow with slack at the slow and fast corners, and its planted logic
fault therefore do not apply.
