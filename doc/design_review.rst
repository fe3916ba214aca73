.. ===========================================================================
.. design_review.rst   review findings of the Stride plan
.. ===========================================================================

===========================
Stride design review record
===========================

1 Findings
==========

The plan of the channel was reviewed before any design work by readers who
worked concrete cases through it, and the plan was fixed where they showed a
fault. A second reading of the plan found one more case (S1). The table below
keeps each finding, its severity, the fix, and the test or run that covers it.
Figures quoted here are from the schematic at the named corner.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - o1, the gate-source voltage of the second-stage nmos, falls by over
       0.1 V from ss_cold to ff_hot and left the sink and the common-gate
       device in triode at ff_hot.
     - high
     - M6 is a narrow long nmos (0.15/3 um) in strong inversion, holding o1
       near 0.35 V at ff_hot. The mirror's diode side is a plain diode, with
       x held at the diode's Vgs by a replica stack, because a second
       cascode needs a threshold of two saturation voltages.
     - row headroom (channel_op.sat_margin_mv) at every corner, row gain at
       every corner
   * - R2
     - The non-dominant poles of the indirect return form a complex pair
       that took the phase margin near 31 degrees at 10 pF.
     - high
     - Pair ratio, Cc and gm6 set so that the Tian loop gain of the follower
       keeps its margin at 10 pF.
     - rows ota_phase_margin and ota_phase_margin_mismatch at 10 pF
   * - R3
     - A cascoded tail has no room at ss_cold.
     - high
     - Single long tails (10/2 um, five fingers of the bias unit, 50 nA),
       reference at 0.36 VDD (N3).
     - row headroom at ss_cold; own row tail_margin_mismatch
   * - R4
     - A 300 mV electrode step starves the tails until the pseudo-resistor
       discharges the input, and no bench saw it.
     - high
     - channel_step applies the step on each electrode and on both, in both
       signs, and prints the dead time and the least tail margin.
     - rows step_dead_time, step_dead_time_tt and step_dead_time_ff_hot
       of stride_step at every corner (see S1 and N5), and the model's step
       record beside channel_step's (R9)
   * - R5
     - The high-pass floor ignored the bcs capacitor.
     - high
     - Cf 600 fF and Cin 30 pF (design failure notes, note 20), the
       high-pass corner judged with the inputs' gate current in place.
     - rows highpass and highpass_margin at every corner; the crossings
       run, whose passive crossings include bcs capacitors
   * - R6
     - Pseudo-resistor noise was under-budgeted by 2.5 times.
     - medium
     - Cin 30 pF and Rpr near 1 Tohm at ff_hot (fb_rpr). channel_noise
       prints the pseudo-resistor term as its own figure.
     - row noise at ff_hot, figure channel_noise.feedback_uvrms
   * - R7
     - The mirror's output device always feeds the signal into x, so a
       right-half-plane zero through Cc is always present.
     - medium
     - Direct share a = 0.56, above the floor of 0.3. The model carries a
       left-half-plane and a right-half-plane zero, fitted from the OTA's
       Tian loop gain at each corner.
     - rows ota_phase_margin and model_agreement
   * - R8
     - Pairs landing on x with the opposite sign would lower the signal
       transconductance while the noise stays.
     - medium
     - Every pair lands with the sign of the direct path (inp devices on o1
       or x, each inn device on t1 or the mirror's diode beside its inp
       counterpart).
     - row noise; the pair-ratio sweep of the compensation report
       (``make compensation``)
   * - R9
     - A linear model of the pseudo-resistor cannot show step recovery.
     - medium
     - The model fits an exponential law on each side of the pseudo-resistor
       from DC sweeps of stride_fb to 350 mV, and carries the OTA's input
       common-mode range and output range.
     - the model's step record beside channel_step's
       (``make model-records``, doc/records/step_comparison.txt), reported
       beside the row model_agreement
   * - R10
     - The locked corners missed the lowest bandwidth corner.
     - low
     - Corner ss_hot (ss, 0.9 V, 70 C, wcs passives) is locked.
     - rows bandwidth and bandwidth_stretch at ss_hot
   * - S1
     - With a plain subthreshold pfet the pseudo-resistor has no upper bound.
       It is 30 times its ff_hot value at tt and more at ss_cold, where a
       300 mV step on inp starves a tail that has 0.09 V to spare until the
       19.3 pF input node discharges through it, several minutes.
     - high
     - The pseudo-resistor is bias-controlled by replicas on ref, which hold
       it within a small factor of its ff_hot value at every corner, and its
       two devices conduct exponentially more for a large excursion of
       either sign.
     - row highpass_margin of stride.toml at every corner, which judges the
       pseudo-resistance while it carries the inputs' gate current (the
       rows rpr_min and rpr_max were removed, see N2); row step_dead_time
       of the configuration stride_step

2 Findings on the first cut
===========================

The first cut was read again in its netlists and in the waveforms of a
full sign-off run, and six more findings were made. The table below keeps
them as the first table does. Figures are from the stride run of
2026-12-25 with the extracted OTA in the schematic channel unless another
run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The input pairs, 0.4 um2 a node, give 148 of the 149 uVrms of
       channel noise at tt against the 10 uVrms of the row noise.
     - high
     - Analysis and attempts 2 and 3 in design failure note 16. The gate
       current of sg13_lv inputs large enough for 10 uVrms (3.4 to 9.6 pA for
       90 um2 at tt) would put the high-pass corner at 27 to 76 Hz, so the
       row is out of reach in
       this structure. The kept sizing (pair A 0.22/0.5 um) gives 139.0 to
       157.8 uVrms.
     - row noise, open in signoff/pending with its best figure
   * - N2
     - f_low was 1.986 Hz at tt against 2 Hz, and fb_rpr judged the
       pseudo-resistance at zero current, a point the channel never holds.
     - high
     - Notes 15 and 20 (less lift of the inputs, pair A longer, Cin and Cf
       doubled). The rows rpr_min and rpr_max were removed, because the
       pseudo-resistors carry the gate current in the channel. fb_rpr still
       prints the zero-current figure.
     - own row highpass_margin (at most 1.8 Hz) at every corner, 0.814 Hz
       at ff_hot in the stride run of 2026-12-26 (0.911 Hz on the
       schematic OTA, note 17); own row highpass_crossings of
       stride_schematic.toml, 1.637 Hz at its worst crossing on the
       schematic OTA in the run of 2026-12-26
   * - N3
     - The tails had 3.2 mV of margin at ss_cold and sat 93 mV inside
       triode for 9.8 s after a differential 300 mV step.
     - high
     - Half the first-stage current, the reference at 0.36 of the supply,
       pair A longer (note 15). Least tail margin 48.2 mV at ss_cold.
     - row headroom; own row tail_margin_mismatch (22.8 mV, least of 30
       samples at ss_cold); row step_dead_time
   * - N4
     - ref_op ran in no row, so the check that rhigh makes thermal noise
       in .noise ran nowhere.
     - low
     - ref_op has its own row on the ratio of rhigh band noise to that of
       a plain resistor.
     - own row rhigh_thermal_noise (1.00 at every corner)
   * - N5
     - channel_step ran at tt and ss_cold only, and power-up was not
       measured.
     - medium
     - The step configuration runs every locked corner, and power-up
       settling has a bench of its own.
     - rows step_dead_time, step_dead_time_tt, step_dead_time_ff_hot and
       power_up_time of stride_step at every corner (2.41 s and 2.91 s at
       worst, at ss_cold); the full step set by `make step`, recorded in
       doc/records/step.txt, where all 36 cases give a figure (design
       failure notes, note 24)
   * - N6
     - The pseudo-resistors and their bias are sg13_hv devices, against the
       specification's sg13_lv devices, after two attempts.
     - medium
     - A third attempt, a stack of zero-Vgs sg13_lv devices, spreads 3500
       times over the corners (note 18). The departure stays listed.
     - signoff/pending, lv_devices

3 Findings on the landed channel and the chopped plan
=====================================================

The landed channel was read with its benches, and the chopped plan was
worked through by hand and with small device decks. The table below keeps
each finding, its fix and the test or run that covers it. Figures are from
the schematic at tt unless a corner is named, and those of the chopped
channel come from the runs recorded in doc/records/chop_tt.txt.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The model's pseudo-resistor law took only the voltage across the
       device, fitted with one end at ref, and put the model's high-pass
       corner at about twice the transistors'.
     - high
     - One law in V(g, ref) and V(f, ref), fitted to both sweeps of
       stride_fb at once, with the OTA's gate currents at the channel's
       quiescent input level (design failure notes, note 29).
     - own row model_highpass_agreement of stride.toml (within 15% at every
       corner); the step comparison in doc/records/step_comparison.txt
   * - M2
     - The headroom row read only the OTA's devices, while the cascode of
       stride_bias sat 25 mV inside triode at ss_cold.
     - medium
     - The bias devices of stride_bias and stride_prbias join channel_op's
       margin list, and the bias is mended (note 28).
     - row headroom of stride.toml at every corner
   * - M3
     - The high-pass rows judged the extracted OTA, whose post-layout flag
       cuts the overlap tunnelling by about a quarter.
     - medium
     - A configuration of the schematic OTA holds the corner with the
       physical gate current.
     - own rows highpass_schematic (at most 1.8 Hz at the locked corners)
       and highpass_crossings (at most 2 Hz at every crossing) of
       stride_schematic.toml
   * - M4
     - The README named a divider fault that no longer exists, and the
       noise pending row quoted figures that the runs did not give.
     - low
     - The README names the three planted faults, and the pending row
       is restated from channel_noise.
     - reading of the README and signoff/pending
   * - M5
     - The schematic OTA's high-pass corner was 2.21 Hz at ff with bcs
       passives, 0.9 V and 0 C, a crossing no run covered.
     - high
     - Pair B's inn half drains into the mirror diode (note 48).
     - own row highpass_crossings
   * - M6
     - The datasheet left the dead time undefined, kept an old criterion,
       and was silent on the ADC's sampling and the common-mode range.
     - low
     - Definitions and operating conditions stated.
     - reading of the README and datasheet
   * - C1
     - A Miller servo passes its own input noise to the channel input at
       half its value.
     - high
     - A Gm-C servo whose Gm inputs sit on out and ref, with chopped
       class-AB buffers. The servo still gives 219 uVrms at the input at
       tt, almost all from the small mirror of its common-mode control,
       and the buffers' white noise, which the plan did not count, adds
       more (design failure notes, notes 41 and 44).
     - chop_noise, its servo group; the noise row stands in
       signoff/pending; the input switches by the own row input_switch
       (37.8 kohm at ss_cold, chop run)
   * - C2
     - C_dsl swapping at every edge draws about 100 nA from the servo, and
       a 300 mV offset needs 600 mV between vdp and vdn.
     - high
     - Class-AB buffers good for over 100 nA each way. The servo reaches
       +-0.3 V between vdp and vdn, half the range that a 300 mV offset
       needs.
     - chop_step at tt (own row chop_step_dead_time of verify/chop.toml);
       the range stands in signoff/pending
   * - C3
     - The noise estimate moved only the pairs and tails to f_ch, and the
       frozen servo railed.
     - medium
     - Every source between the choppers is taken at f_ch, and a bench
       resistor across the integrating capacitors keeps the servo linear.
     - chop_noise, its printed groups
   * - C4
     - One clocked second of ECG takes over an hour.
     - medium
     - A clocked excerpt of 100 ms holding one QRS complex.
     - chop_ecg (row function_ecg), run at tt by make chop-records
   * - C5
     - The electrodes in series with the input take 0.29 dB of gain.
     - low
     - The gain bench drives the channel through the electrode impedance.
     - chop_tran (row gain), run at tt by make chop-records
