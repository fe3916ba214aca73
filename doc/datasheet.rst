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
inn to out less ref, with a passband from under 0.7 Hz to over 2.5 kHz into
the 5 pF sampling capacitor of an ADC at every corner. It draws 0.77 uW from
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
       must see no more than a sampling capacitor.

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
     - 5 pF
   * - load on ref
     - 5 pF
   * - electrode impedance, each input
     - 51 kohm parallel 47 nF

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

5 Electrical characteristics
============================

5.1 Specification rows
----------------------

Every row of the specification that is met is listed in the following
table, with the value at the worst corner. "Stride run" is ``signoff run
signoff/stride.toml`` on the committed netlists and layout, and each figure
comes from the extracted OTA inside the schematic channel unless the table
says schematic. Stretch rows gate nothing. The figures are those of the
stride run of 2026-12-25, before the bias was mended for the review's
finding M2 and the model took its three-terminal pseudo-resistor law. The
README's table gives the runs of 2026-12-26, which differ most in
headroom (12.2 mV at ss_hot), the high-pass corner (0.874 Hz at ff_hot) and
the model's high-pass corner (0.805 Hz), and this datasheet is brought up
to date with the chopped channel's.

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
     - 33.94 dB
     - tt (33.88 dB at ss_hot)
     - extracted OTA, stride run, channel_ac
   * - bandwidth, upper -3 dB into 5 pF
     - at least 1 kHz
     - 2566 Hz
     - ss_hot
     - extracted OTA, stride run, channel_ac
   * - bandwidth_stretch
     - at least 2 kHz
     - 2566 Hz
     - ss_hot
     - extracted OTA, stride run, channel_ac
   * - highpass, lower -3 dB
     - at most 2 Hz
     - 0.680 Hz
     - tt
     - extracted OTA, stride run, channel_ac
   * - ota_phase_margin, unity-gain follower, 2 to 10 pF
     - at least 45 deg
     - 100.6 deg
     - ff_hot, 10 pF
     - extracted OTA, stride run, ota_loop
   * - ota_phase_margin_mismatch, 30 samples, 2 and 10 pF
     - at least 45 deg
     - 98.2 deg
     - ff_hot, 10 pF, sample 13
     - extracted OTA, stride run, ota_loop
   * - loop_phase_margin, channel loop, 2 to 10 pF
     - at least 45 deg
     - 90.4 deg
     - ff_hot, 10 pF
     - extracted OTA, stride run, channel_loop
   * - output_level, out less ref
     - -100 to 100 mV
     - -10.0 mV
     - tt
     - extracted OTA, stride run, channel_op
   * - output_level_mismatch, 30 samples
     - -100 to 100 mV
     - 45.0 mV
     - ff_hot, sample 19
     - extracted OTA, stride run, channel_op
   * - reference_ratio, ref over vdd
     - 0.35 to 0.5
     - 0.360
     - every corner
     - schematic, stride run, channel_op
   * - headroom, least saturation margin
     - at least 0 mV
     - 29.5 mV
     - ff_hot
     - extracted OTA, stride run, channel_op
   * - power, 1.0 V and 27 C
     - at most 1.5 uW
     - 0.772 uW
     - tt
     - extracted OTA, stride run, channel_tran
   * - function, 2 mVpp 100 Hz sine
     - 33 to 34.5 dB
     - 33.92 dB
     - ff_hot (33.86 dB least)
     - extracted OTA, stride run, channel_tran
   * - function_ecg, one-second ECG record
     - 33 to 34.5 dB
     - 33.67 dB
     - tt
     - extracted OTA, stride run, channel_ecg
   * - model_agreement, closed-loop bandwidth of the model against the
       transistors
     - at most 15%
     - 0.98%
     - ff_hot (0.76% least)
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
     - 157.8 uVrms at ss_hot (139.0 to 157.8 uVrms over the corners),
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

The pending list also holds three items that are not rows of the
specification: the pseudo-resistors and their bias on sg13_hv devices
(design failure notes, notes 9 and 18), one of 400 samples of the 200-sample
mismatch run of channel_op without an operating point (note 25), and a gap
in the kit's DRC deck for wide-metal spacing, which the project's own rule
check covers.

5.3 The project's own rows
--------------------------

The project holds itself to the further rows in the following table. "OTA
run" is ``signoff run signoff/stride_ota.toml`` and "step run" is ``signoff
run signoff/stride_step.toml``.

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
     - 0.680 Hz
     - tt
     - extracted OTA, stride run, channel_ac
   * - ota_drawn_phase_margin, 10 pF
     - at least 45 deg
     - 100.2 deg
     - ff_hot
     - extracted OTA with bias from kit devices in the testbench, OTA run,
       ota_drawn_loop
   * - tail_margin_mismatch, 30 samples
     - at least 0 mV
     - 22.8 mV
     - ss_cold, sample 21
     - extracted OTA, stride run, channel_op
   * - leakage_offset, one feedback network
     - -10 to 10 mV
     - -0.66 mV
     - ss_hot
     - schematic, stride run, fb_rpr
   * - rhigh_thermal_noise, ratio to a plain resistor
     - 0.9 to 1.1
     - 1.00
     - every corner
     - schematic, stride run, ref_op
   * - step_dead_time, +300 mV on inp with -300 or +300 mV on inn
     - at most 10 s
     - 2.41 s
     - ss_cold, -300 mV on inn
     - extracted OTA, step run, channel_step
   * - power_up_time
     - at most 10 s
     - 2.91 s
     - ss_cold
     - extracted OTA, step run, channel_powerup
   * - model_highpass, lower -3 dB of the model
     - at most 2 Hz
     - 1.40 Hz
     - tt (0.50 Hz least, ss_hot)
     - model, stride run, model_fit

With the schematic OTA the high-pass corner is 0.91 Hz at tt and 1.37 Hz at
the worst crossing (ff transistors with wcs passives at 0 C). The extracted
OTA draws less gate current, because the kit's post-layout flag shortens the
overlap length, so the schematic figure is the design figure for this row.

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

The figures are given in the following table. They come from ``signoff sim
verify/datasheet.toml channel_ac channel_rejection --corner
tt,ss_cold,ss_hot,ff_hot`` with the extracted OTA (bench channel_rejection,
no mismatch).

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
     - 33.95 dB
     - 76.1 dB
     - 76.5 dB
     - 76.3 dB
     - 78.6 dB
     - 78.8 dB
   * - ss_cold
     - 33.95 dB
     - 57.5 dB
     - 57.6 dB
     - 57.6 dB
     - 74.4 dB
     - 74.6 dB
   * - ss_hot
     - 33.88 dB
     - 53.6 dB
     - 53.5 dB
     - 53.6 dB
     - 73.1 dB
     - 73.2 dB
   * - ff_hot
     - 33.94 dB
     - 67.8 dB
     - 67.6 dB
     - 67.7 dB
     - 77.1 dB
     - 77.2 dB

The worst figures are 53.5 dB of CMRR and 73.1 dB of PSRR, both at ss_hot.
The electrode imbalance moves CMRR by less than 0.4 dB at every corner,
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
     - i = i_pr (exp(v / v_pos) - exp(-v / v_neg)), one law for the network
       on ref (g moves) and one for the network on out (f moves), with
       thermal noise 4kT di/dv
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
     - 80.6
     - 78.9
     - 68.4
     - 80.0
   * - gain-bandwidth a0 f_p1 (kHz)
     - 159.3
     - 159.8
     - 128.7
     - 155.0
   * - left-half-plane zero (kHz)
     - 382
     - 376
     - 310
     - 385
   * - right-half-plane zero (MHz)
     - 15.2
     - 16.1
     - 14.1
     - 14.5
   * - pole pair f_0 (MHz) and q
     - 1.25, 1.16
     - 1.33, 1.21
     - 1.10, 1.08
     - 1.14, 1.11
   * - gate current into gp, gn (fA)
     - 113, 135
     - 42, 52
     - 50, 55
     - 165, 123
   * - pseudo-resistor on ref, i_pr (fA), v_pos and v_neg (mV)
     - 11.4, 26.8, 26.1
     - 12.9, 25.1, 24.1
     - 11.5, 29.8, 29.8
     - 9.3, 29.4, 30.5
   * - OTA input noise, white (nV/rtHz) and at 1 Hz (uV/rtHz)
     - 181, 52.6
     - 162, 51.9
     - 205, 59.0
     - 209, 54.5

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
     - 3115
     - 3114
     - 2545
     - 3036
   * - upper corner, transistors (Hz)
     - 3139
     - 3143
     - 2566
     - 3066
   * - bw_error_pct
     - 0.76
     - 0.92
     - 0.81
     - 0.98
   * - high-pass corner, model (Hz)
     - 1.40
     - 0.60
     - 0.50
     - 1.20
   * - high-pass corner, transistors (Hz)
     - 0.68
     - 0.40
     - 0.35
     - 0.46

The model's high-pass corner is about twice the transistors', although the
operating points of the inputs agree within 3 mV and an AC run of the
feedback network alone gives the fitted law's conductance. The cause has not
been found (design failure notes, note 22), and the model's figure is the
pessimistic one.

The model carries the electrode-step record at every corner, each
electrode and both in both signs, and 10 s of ECG with a 300 mV offset step
on inp at 2 s. Both come from ``make model-records`` (``signoff run
verify/model.toml``), which fits the model afresh in every run, and are
recorded with their failures in doc/records/model.txt. The dead time ends
when the output is back within 0.2 V of the reference and the lower input
is below the level where the tails leave saturation in the OTA's follower
sweep, the criterion of the transistor bench channel_step. The model's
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
     - +300 mV on inp, on both
     - 2.12
     - 2.41
   * - ss_hot
     - -300 mV on inp with +300 mV on inn
     - 2.06
     - 0.24
   * - ff_hot
     - -300 mV on inp with +300 mV on inn
     - 0.45
     - 0.052
   * - tt
     - -300 mV on inp with +300 mV on inn
     - 0.28
     - 0.022

The positive steps on inp, which set the longest transistor dead time at
ss_cold and ss_hot, agree within 13%. Negative steps on inp recover 10 to 15
times slower in the model than on transistors, so the model's dead times
there are pessimistic (note 22). Every dead time is under 2.2 s in the
model and under 2.5 s on transistors (``make step``, doc/records/step.txt,
every one of the 36 cases).

In the ECG record the R-wave gain over the beats from 6 s to 10 s is 33.32 to
33.50 dB over the corners, against 33.79 dB before the step at ss_cold, and
the output's median then lies 5.0 mV (ff_hot) or less from the reference
(model, doc/records/model.txt).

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
