Design review
=============

The plan was reviewed before any circuit was drawn (R1 to R10), a second review of the plan added
two cases (S1, S2), the first circuit was reviewed on its netlists and sign-off run (R11 to R15),
and the change of the reference and the buffer that it led to was reviewed twice (R16 to R22). R34
and R35 are faults of the wake hold found in the landed circuit. Each row gives the failing case, its
severity, the fix or the reason for none, and the row or run that covers it with today's figure.
Severity is *high* where a binding row of the specification fails without the fix, *medium* where a
project row or a budget fails, and *low* where only a margin or a measurement is at stake.

Figures are ranges over the three locked corners and both ranges where the row has them, from
.ci/run (`signoff run signoff/novtank.toml` and `signoff/bank.toml`) on a clean clone of commit
f21fa10, 2026-12-22, transistors with the extracted bank, except where a cell names a `signoff sim`
run of commit 0d207c4 (the bias core, the load and the buffer changed after that CI run; those runs
use the same decks and the extracted bank) or the CI run of 0a2dc61 (the wake hold).
startup has no figure at ff_hot in the CI run (its 10 us ramp ran into the bench's time-out there);
the text says where a figure of that bench comes from the runs' own logs.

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
     - bank_c on the extracted bank: step 8.21 to 12.08 fF a unit (bank_step); off-bank loss 0.04 to 0.07 % of G (bank_off_loss); Coff 4.54 to 5.38 fF against 3 (bank_coff, pending)
   * - R2
     - A 2 kohm switch lost 18 uS a unit, 41 % of G with all units on.
     - high
     - Ron <= 150 ohm at ss_cold; Coff re-budgeted to 2 to 3 fF.
     - bank_c: all-on loss 1.82 to 3.02 % of G, over 3 at ss_cold (bank_on_loss, pending); Ron 70 to 79 ohm (bank_ron)
   * - R3
     - A 0.2 mA tail gave 33 mV pk at the quadrant ends.
     - high
     - Tail about 0.9 mA at tt through the diode load; the buffer limits from the tank floor.
     - gm_lin (0d207c4): tail 0.75 to 0.84 mA (gm_tail); tank 78 to 93 mV pk at mid code (gm_swing); buf_ampm 1.43 to 3.81 deg (buffer at 797d029, pending)
   * - R4
     - Polyphase quadrature error 3.0 to 3.8 degrees at RC x1.32 and x0.73 with tied inputs.
     - high
     - Stage 1 driven RC-CR, quadrature exact for any RC with a symmetric load.
     - ppf_quad, 4 mismatch samples at every corner: quadrature -0.13 to +0.14 deg (ppf_quadrature); balance -0.39 to +0.06 dB; qmux_gmin replica within 0.66 fF
   * - R5
     - The clock's 3rd harmonic alternates the crossing error between I and Q quadrants, -3.9
       and +5.2 degrees unfiltered.
     - high
     - Shared RC prefilter, linear gm pair, the tank. Three passive filters that did more were
       each over the 10 dB loss budget (doc/failures.md).
     - rotation at tt: alternating part -0.08 to 0.54 deg at code 0 and 0.33 to 0.78 deg at code 63 against 0.4 (harmonic_crossing_c0, _c63, pending)
   * - R6
     - At 0.9 V common mode neither half of a mux switch conducts at ss_cold.
     - high
     - The ppf and qmux sit at a 0 V common mode, where the NMOS half has 0.45 V of overdrive.
     - qmux_ron at ss_cold: w Ron C 0.089 (qmux_wrc); whole at ss_cold swing 100 %
   * - R7
     - A DC-coupled buffer input has no tail headroom at ss_cold's 0.53 V tank common mode.
     - high
     - The buffer input is AC-coupled.
     - buf_zin: 0.60 to 0.64 % of G (buf_coupling_loss); buf_wake 6.5 to 9.1 ns; whole (CI run of 0a2dc61): wake 20.0 to 34.8 ns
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
     - tests/test_trim.py on the tank's own equation (eight cases, two starting points); whole: the transient search chose ctrim 2 to 8 and rtrim 0 to 15 in 1 to 2 records, starting at each corner's pair of the run before
   * - R10
     - ctrim had no margin at ff_hot in the low range.
     - medium
     - ctrim steps about 30 fF, span about 450 fF.
     - tankfix_c: step 25.5 to 34.9 fF, span 383 to 524 fF; chosen ctrim 2 to 8 (ctrim_margin met)
   * - S1
     - Off bank units keep a charge after wake, 4 to 6 degrees 40 ns later.
     - high
     - ctl holds every unit on through power-down and about 19 ns after en.
     - bank_wake (CI run of 0a2dc61) on the extracted bank: 0.18 deg after the release (bank_wake_drift); plates -19 to -13 mV; hold 15.2 to 28.4 ns
   * - S2
     - A buffer offset moves the rising and falling edges apart at a quadrant boundary.
     - medium
     - A linear first stage and a second AC coupling remove stage 1's offset; the limiting
       stages' mismatch is open.
     - buf_ampm with 4 samples at ss_cold (buffer at 797d029): edges apart 0.001 to 0.34 deg against 0.5 (buf_edge_offset); a second draw of samples (seed 100, not a gate) read 0.42 to 0.61 deg; rotation at tt: edge boundary steps 0.92 to 3.45 deg
   * - R11
     - A poly-referenced load needs 3 : 1 of trim over the RC corners against 1.675 : 1, so
       coverage missed at ff_hot (85.8 and 81.0 degrees).
     - high
     - The reference's resistor is switched-capacitor, clocked by the reference, its slices
       replicas of the bank unit.
     - whole (0d207c4): coverage 87.17 to 88.57 deg at every corner and range (coverage), with rtrim at or past code 13 at tt and ss_cold and at 0 at ff_hot, 1.0625 GHz (rtrim_margin, pending)
   * - R12
     - Six slow CML stages give 6 to 8 degrees of AM-to-PM.
     - medium
     - Large, fast gain ahead of limiting. Open after three attempts until the specification is
       built.
     - buf_ampm (buffer at 797d029): 1.43 to 3.81 deg from 35 to 150 mV pk (pending, three attempts in doc/failures.md)
   * - R13
     - The bias core's cascode had 4 mV of headroom at ss_cold and the core mirror was 11 % off.
     - medium
     - Wells tied to sources where body effect eats headroom; 100 mV from saturation.
     - load_g at ss_cold (0d207c4): least Vds - Vdsat of the core and the nb_gm copy 143 mV against 100 (bias_headroom)
   * - R14
     - range_lo scaled the load by 0.75, not 0.711: another width was another model bin.
     - medium
     - Unit fingers of one width in every ratioed pair.
     - load_g (0d207c4): range ratio -0.14 to +3.01 % from the searched need 0.666, over at ff_hot (load_range_ratio, pending)
   * - R15
     - settle took its final value from the cycles it judged, and swing counted overshoot.
     - medium
     - settle against a separate hold of code 63, at least 25 cycles after the step; swing from
       the lowest high and highest low level, clipped.
     - tests/test_phase.py (a first-order step of 4 cycles reads 15 to 17 cycles; an output
       14 % short reads 86 %); whole: settle 6 to 9 cycles against a separate 32-cycle hold of code 63; swing 100 %
   * - R16
     - Sparse switched-capacitor packets need 10 ns of filtering, which wake cannot afford.
     - high
     - Interleaved slices put one packet on every carrier cycle; ripple judged at codes 0 and 63.
     - whole (CI run of 0a2dc61): phase ripple 0.011 to 0.18 deg against 0.2 at codes 0 and 63, the largest at ss_cold, 1.0625 GHz (phase_ripple); wake 20.0 to 34.8 ns
   * - R17
     - MIM-only slices leave the Coff part of the bank step to the trim.
     - medium
     - Slices are replicas of the bank unit with its switch.
     - the slices are bank-unit replicas, but their on units are mostly MIM, so they follow the MIM and not Cu/2 - Coff: with the faithful core (0d207c4) the corners' needs span about 1.5 : 1, and rtrim ends at 15 and 0 at ss_cold and ff_hot (rtrim_margin, pending)
   * - R18
     - With no clock the switched-capacitor reference has zero current as its only state.
     - high
     - A res_high_po bleed of about 10 R; the start-up stays armed below it.
     - startup: the clock arriving 100 ns after en, worst of four events 35.2 to 48.9 ns at tt and ss_cold against 40, over at ss_cold; at ff_hot the 10 us ramp ran into the bench's time-out on KLU; with each run on Sparse, signoff sim after that run gave 29.6 and 31.1 ns there; on the core of 0d207c4 (signoff sim, ss_cold only) 45.6 and 54.6 ns (startup, pending)
   * - R19
     - The tank's smallest amplitude lay below the buffer's floor.
     - medium
     - The gm pair's swing restored; the buffer's AM-to-PM row spans from the tank row's floor.
     - whole (0d207c4): smallest tank amplitude 27.8 to 49.1 mV pk against 35, under at ss_cold (tank_amp_min, pending); buf_ampm spans 35 to 150 mV pk
   * - R20
     - A 10 us ramp through a clocked reference is 12,500 cycles per run.
     - low
     - In CI the slow ramp runs on the bleed until its last 200 ns; the clocked ramp is a make
       target.
     - startup in CI runs the 10 us ramp on the bleed until its last 200 ns; make startup-slow ran once, at tt on commit ab0e794 before the matched slice phases, and settled 0.0 ns after the ramp (doc/startup-slow.md; pending: not rerun since)
   * - R21
     - The losses that do not follow the bank's step leave 1.75 to 2.4 : 1 of trim need.
     - high
     - A faithful core, a cascoded gm pair, a smaller range-switch loss, the range ratio set to
       the need.
     - gm_rout: 4.0 to 6.1 uS (gm_output_g); tankfix_c: range switch 26 to 38 uS against 45 (range_switch_loss); load_g (0d207c4): G x R_eq -2.68 to +2.40 % from tt (load_tracks_req); trim span about 1.38 : 1 (rtrim rows, pending)
   * - R22
     - Swing, cascode and a faithful core compete for the same headroom.
     - high
     - Degeneration about 100 ohm, density limited by the cascode, coverage landed at
       88.0 +- 0.5.
     - gm_lin (0d207c4): HD3 -57 to -48 dBc; gm_rout (0d207c4, ss_cold and ff_hot): margins 151, 81 and 301 mV or more; load_g (0d207c4): tank CM 0.94 V at ss_cold (load_cm); coverage_centred met at four of six corner-ranges (pending)
   * - R34
     - After 10 ns of power-down the hold lasted 0.6 ns, and at power-up it never asserted.
     - high
     - Timer MIM tied to vdd, refilled by a PMOS while en is low.
     - whole (CI run of 0a2dc61): wake_short_powerdown and wake_power_up, 18.8 to 34.8 ns
   * - R35
     - Through a 1 us ramp with en high the hold ended 471 ns early: code 0 3.0 deg off.
     - high
     - A short re-hold on each 0.1 V of supply rise.
     - whole (CI run of 0a2dc61): wake_slow_power_up 0.8 to 17.9 ns; ctl_ramp 0 to 40 mV left
