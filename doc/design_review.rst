Design review
=============

The plan was reviewed before any circuit was drawn (R1 to R10), a second review of the plan
added two cases (S1, S2), the first circuit was reviewed on its netlists and sign-off run (R11
to R15), and the change of the reference and the buffer that it led to was reviewed twice (R16
to R22). Each row gives the failing case, its severity, the fix or the reason for none, and the
row or run that covers it with today's figure. Severity is *high* where a binding row of the
specification fails without the fix, *medium* where a project row or a budget fails, and *low*
where only a margin or a measurement is at stake.

FIGURES_RUN

.. list-table::
   :header-rows: 1
   :widths: 4 28 6 28 34

   * - #
     - failing case
     - severity
     - fix, or why none
     - row or run, today's figure
   * - R1
     - The bank's plate pull-downs were on while a unit was off, so an off unit still showed
       about 11 fF and coverage fell below 10 degrees.
     - high
     - The pull-downs share the switch's gate, delayed, and the off plates float.
     - FIG_R1
   * - R2
     - A 2 kohm switch lost 18 uS a unit, 41 % of G with all units on.
     - high
     - Ron <= 150 ohm at ss_cold; Coff re-budgeted to 2 to 3 fF.
     - FIG_R2
   * - R3
     - A 0.2 mA tail gave 33 mV pk at the quadrant ends.
     - high
     - Tail about 0.9 mA at tt through the diode load; the buffer limits from the tank floor.
     - FIG_R3
   * - R4
     - Polyphase quadrature error 3.0 to 3.8 degrees at RC x1.32 and x0.73 with tied inputs.
     - high
     - Stage 1 driven RC-CR, quadrature exact for any RC with a symmetric load.
     - FIG_R4
   * - R5
     - The clock's 3rd harmonic alternates the crossing error between I and Q quadrants, -3.9
       and +5.2 degrees unfiltered.
     - high
     - Shared RC prefilter, linear gm pair, the tank. Three passive filters that did more were
       each over the 10 dB loss budget (doc/failures.md).
     - FIG_R5
   * - R6
     - At 0.9 V common mode neither half of a mux switch conducts at ss_cold.
     - high
     - The ppf and qmux sit at a 0 V common mode, where the NMOS half has 0.45 V of overdrive.
     - FIG_R6
   * - R7
     - A DC-coupled buffer input has no tail headroom at ss_cold's 0.53 V tank common mode.
     - high
     - The buffer input is AC-coupled.
     - FIG_R7
   * - R8
     - A model without the phase between the ppf and the tank misses agreement by 2.3 to 3.5
       degrees.
     - high
     - The model's front end comes from a block bench per corner.
     - The Verilog-A model is not built yet (signoff/pending).
   * - R9
     - A sequential trim search jumps over the 2 degree window off centre.
     - medium
     - Joint search over both codes, nearest 88.0 and least off-centre.
     - tests/test_trim.py on the tank's own equation (six cases, two starting points); FIG_R9
   * - R10
     - ctrim had no margin at ff_hot in the low range.
     - medium
     - ctrim steps about 30 fF, span about 450 fF.
     - FIG_R10
   * - S1
     - Off bank units keep a charge after wake, 4 to 6 degrees 40 ns later.
     - high
     - ctl holds every unit on through power-down and about 18 ns after en.
     - FIG_S1
   * - S2
     - A buffer offset moves the rising and falling edges apart at a quadrant boundary.
     - medium
     - A linear first stage and a second AC coupling remove stage 1's offset; the limiting
       stages' mismatch is open.
     - FIG_S2
   * - R11
     - A poly-referenced load needs 3 : 1 of trim over the RC corners against 1.675 : 1, so
       coverage missed at ff_hot (85.8 and 81.0 degrees).
     - high
     - The reference's resistor is switched-capacitor, clocked by the reference, its slices
       replicas of the bank unit.
     - FIG_R11
   * - R12
     - Six slow CML stages give 6 to 8 degrees of AM-to-PM.
     - medium
     - Large, fast gain ahead of limiting. Open after three attempts until the specification is
       built.
     - FIG_R12
   * - R13
     - The bias core's cascode had 4 mV of headroom at ss_cold and the core mirror was 11 % off.
     - medium
     - Wells tied to sources where body effect eats headroom; 100 mV from saturation.
     - FIG_R13
   * - R14
     - range_lo scaled the load by 0.75, not 0.711: another width was another model bin.
     - medium
     - Unit fingers of one width in every ratioed pair.
     - FIG_R14
   * - R15
     - settle took its final value from the cycles it judged, and swing counted overshoot.
     - medium
     - settle against a separate hold of code 63, at least 25 cycles after the step; swing from
       the lowest high and highest low level, clipped.
     - tests/test_phase.py (a first-order step of 4 cycles reads 15 to 17 cycles; an output
       14 % short reads 86 %); FIG_R15
   * - R16
     - Sparse switched-capacitor packets need 10 ns of filtering, which wake cannot afford.
     - high
     - Interleaved slices put one packet on every carrier cycle; ripple judged at codes 0 and 63.
     - FIG_R16
   * - R17
     - MIM-only slices leave the Coff part of the bank step to the trim.
     - medium
     - Slices are replicas of the bank unit with its switch.
     - FIG_R17
   * - R18
     - With no clock the switched-capacitor reference has zero current as its only state.
     - high
     - A res_high_po bleed of about 10 R; the start-up stays armed below it.
     - FIG_R18
   * - R19
     - The tank's smallest amplitude lay below the buffer's floor.
     - medium
     - The gm pair's swing restored; the buffer's AM-to-PM row spans from the tank row's floor.
     - FIG_R19
   * - R20
     - A 10 us ramp through a clocked reference is 12,500 cycles per run.
     - low
     - In CI the slow ramp runs on the bleed until its last 200 ns; the clocked ramp is a make
       target.
     - FIG_R20
   * - R21
     - The losses that do not follow the bank's step leave 1.75 to 2.4 : 1 of trim need.
     - high
     - A faithful core, a cascoded gm pair, a smaller range-switch loss, the range ratio set to
       the need.
     - FIG_R21
   * - R22
     - Swing, cascode and a faithful core compete for the same headroom.
     - high
     - Degeneration about 100 ohm, density limited by the cascode, coverage landed at
       88.0 +- 0.5.
     - FIG_R22
