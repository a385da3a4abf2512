# Design failures

Each failure met while designing, with its cause and its fix (or why it is still open). Figures
name the bench and corner that showed them; "schematic" throughout.

## Front end (ppf, qmux, ctl)
- **Quadrature error 3.1 to 3.3 deg from an unequal load.** Only the selected ppf outputs carried
  the gm load; RC-CR quadrature is exact only with a symmetric load (nodal calculation). Fix: a
  second, rotated mux inside qmux drives replica loads, so every ppf output sees one on-switch
  into an equal load in every code.
- **Mux Ron estimated 2.3x too high.** Ron was estimated from the saturation gm; an ngspice Ron
  sweep at ss_cold gave 125 to 147 ohm for W = 6 um. Fix: triode estimate 2 ID/(VGS - VT) with
  VT from the gm/ID table, within 7 % of the simulation.
- **g5 edge 81 ps into 175 fF, about 95 ps at the full load.** The pre-stage and pin edges were
  slower than the first calibration assumed. Fix: driver constant recalibrated on ctl_edges at
  ss_cold.
- **PMOS leakage over budget at ff_hot.** L = 0.15 um PMOS leak about 3.9 nA/um at 85 C. Fix:
  L = 0.18 um in ctl; ctl_edges ff_hot: 51 nA.

- **Alternating 3rd-harmonic crossing error over budget (R5).** The RC-CR first stage leaves the
  source's 3rd harmonic turning with the fundamental (ppf_harm tt: -17.4 dB against -28.6 dB
  for the other rotation), so the limiter's crossing error alternates between I and Q
  quadrants: rotation bench tt, xalt 0.65 to 1.2 deg against +-0.4 deg. Attempts, each on a
  nodal model of the ppf with the mux and gm load over RC corners, both carriers and 50/30 ps
  edges: (1) RC prefilter ladders: at most about 2 dB better; (2) a twin-T notch: loaded by the
  50 ohm source and the ppf input, about 10 dB of fundamental lost; (3) a reversed polyphase
  stage notching 3f: 1.2 to 1.5 dB of rejection a dB of lost amplitude (6 dB for -3.1 dB),
  over the 10 dB loss budget and lowering the tank swing. Open: harmonic_crossing_c0/_c63 stand
  in signoff/pending.
- **Mux switches shrank with the load estimate.** Changing the gm load assumed by the qmux sizing
  from 60 to 31 fF also cut the switch width from 9.5 to 5.5 um. Fix: the switch sizing keeps
  the 60 fF assumption as margin on the Ron budget; the dummy load follows the real gm input.

## Core (gm, load, bias)
- **Tail 0.63 mA instead of 0.9 mA.** Copies and load devices used other finger widths than the
  reference device and fell into other model bins (about 11 % error). Fix: every matched PMOS is
  built of fingers of the reference width.
- **Load conductance 2.21 mS instead of 1.95 mS.** A diode's conductance is gm + gds. Fix: design
  point moved to gm/ID 7.5.
- **Binary resistor trim could not give steps <= 3.5 % over a 1.68 : 1 span** (a linear trim
  gives 4.5 % steps at the low-R end). Fix: a res_high_po string with geometric taps selected by
  a tree of equal switches.
- **Start-up ringing, 88 ns to settle.** Capacitance on the resistor node made the start-up loop
  ring and the injector was too strong. Fix: bulk of M2 to vdd, smaller switches, a weaker
  injector; startup bench: 22 to 30 ns.
- **Power-down leakage 8.2 uA at ff_hot** through low-Vt mirror copies. Fix: regular-Vt header
  switches on every branch; startup bench ff_hot: 0.17 uA.
- **Tank swing 41 mV.** The degeneration was sized with the differential Gm, a factor of 2.
  Fix: pair gm/ID 12, degeneration 1.8; gm_lin tt: 63 mV (still under the 70 mV row).

## Tank capacitors and buffer (bank, tankfix, buf)
- **Bank budgets conflict.** With the on-loss budget (3 % of G at ss_cold) and a 10.7 fF step, the
  switch's junction and overlap capacitance (about 0.9 fF/um) sets Coff near 3.7 fF, over the
  2 to 3 fF budget. Open: bank_coff stands in signoff/pending.
- **Buffer AM-to-PM of 58 deg.** Two CML stages of gain 1.8 left the CMOS inverter's input
  amplitude-dependent. Fix: six CML stages; buf_ampm: 6.9 to 8.7 deg, still over the 1 deg row.
- **Buffer AM-to-PM, second attempt: corners.** Eight faster stages with a series RC between each
  pair's sources (300 ohm res_high_po, 80 fF) reverse each stage's amplitude-dependent delay and
  met 0.95 deg at tt, but gave -3.9 deg at ss_cold and +11.3 deg at ff_hot (buf_ampm, 1.25 GHz)
  for 3.1 mW more: the resistor moves +-45 % with the resistor corner, and at ff_hot the low
  load resistors cut the swing so the chain no longer limits at 25 mV. Set aside; the six-stage
  buffer stays.
- **Buffer AM-to-PM, third attempt: tracking.** (1) A triode NMOS as the degeneration resistor
  (gate on en) tracks the pair's source level, not its gm: about 1 kOhm instead of 300 ohm, and
  the chain's gain fell to about 1. (2) A replica loop setting every tail so that I x R_load is a
  fixed share of vdd never regulated: the 5-transistor amplifier's inputs sit 0.2 to 0.4 V
  below vdd, where its devices fall into triode. Neither reached a corner run; the six-stage
  buffer stays (buf_ampm: 7.9 deg tt, 8.1 deg ff_hot at 1.25 GHz). What it needs, from these
  attempts: a swing set by a reference (level-shifted replica loop), degeneration that scales
  with the load resistor, and full limiting two stages before the inverters. buf_ampm stands
  in signoff/pending.
- **Buffer outputs stuck at ss_cold.** A half-width replica inverter sat 0.1 to 0.2 V off the real
  inverter's trip point, and a transmission-gate bias path rectified the input. Fix: full-size
  replica, linear 40 kOhm res_high_po bias path.
- **Off plates pushed negative at wake (second review, case 1).** In power-down the diode load
  pulls the tank to vdd; at wake the common mode falls and the floating plates of the off units
  go to about -0.38 V and recover only by leakage: bank_wake showed 4 to 6 deg of code-0 phase
  error after 40 ns, the whole bench at tt 15.7 deg (1.25 GHz range) 45 ns after en. A
  res_high_po bleed per plate fixed the drift but cost too much loss and off capacitance; an
  always-on long NMOS would add about 40 uS a plate of channel capacitance loss (calc). Fix:
  ctl holds every bank, ctrim and range unit on (plates at vss) through power-down and about
  18 ns after en rises (14 ns ff_hot, 27 ns ss_cold), so the plates sit at rest while the
  common mode falls; whole tt: wake 24 ns, 0.13 deg from the recovered phase.
- **Channel charge left on the plates at unit turn-off.** The pull-downs shared the switch's
  gate, so the switch's channel charge (about 16 fC) stayed on the plates. Fix: the pull-downs'
  gate follows the switch's through 50 kOhm, so they turn off after it.
- **Hold delay longer than designed** (21.9 ns against 16 ns at tt): the RC estimate left out the
  inverter's switching point. Fix: a calibration factor in size_ctl.py and a shorter resistor.
- **Load and gm junctions overcounted.** Multi-finger drains were estimated as 0.29 W; now
  counted per diffusion strip.
- **No buffer output at ss_cold in the whole circuit.** Vtn + |Vtp| of the regular devices
  (0.71 + 0.93 V) exceeds vdd = 1.62 V at ss_cold, so an inverter held at its switching point
  is subthreshold and has no gain at 1.25 GHz. Fix: the first two inverters in low-Vt devices;
  whole ss_cold: swing 106.7 %.
- **Buffer bias settling after wake.** The CMOS inverters' AC-coupled replica bias (40 kOhm,
  100 fF) took many ns to settle with the signal present: a code held 12 ns from the operating
  point read up to 22 deg off at the output while the tank was within 2.8 deg (tt, 1.0625 GHz).
  Fix: inverters self-biased by 20 kOhm feedback; buf_wake tt: 8 ns.
- **Buffer tail current followed the rtrim code.** nb_buf was a copy of the constant-gm current
  (x0.49 at rtrim 0). Fix: (vdd - Vgs)/R in res_high_po, the same at every rtrim code.

## Integration
- **Whole-circuit transient too slow.** 108 ns at a 2 ps step took about 20 minutes (about 20 ms
  a step for the whole circuit). Fix: 5 ps step (0.08 deg from 2 ps at tt, code 0) and four
  shorter transients side by side (wake record, and codes 0, 32 and 63 from the operating point).
- **Wake measurement stopped on a silent output.** The first cycles after en rises have no
  carrier at the output, and the phase tracker raised an error. Fix: such a cycle counts as not
  settled.
- **Tank centred at ctrim code 0 at tt.** The fixed capacitance overruns its budget: the load and
  gm drains give about 123 fF differential against 20 fF, and the off bank 63 x 3.74 fF. Partly
  fixed: the 130 fF centring MIM removed and the drain junctions counted per strip; the centre is
  at ctrim 5 at tt (design point 7). The load diodes (pfet_01v8_lvt, L 0.35, gm/ID 8.7) still
  carry about 87 fF; regular PMOS at L 0.15 would save about 70 fF but puts the tank common mode
  near 0.5 V at ss_cold, under its 0.7 V floor.
- **Trim codes from the .ac missed on the transient.** At ss_cold the transient's coverage was
  about 5 deg wider than the .ac's (code 63's tank amplitude is small there, and the buffer's
  AM-to-PM adds delay). Fix: the transients confirm the choice, and where they miss the band the
  joint search runs again with the target moved by the measured offset.
- **Two CI runs of the same circuit gave different trim choices.** The rotation bench at tt,
  1.0625 GHz, read a transient coverage of 87.28 deg at ctrim 5 rtrim 10 in one run and 88.95
  deg in the next (commits 65ed3d1 and 687f2cb, no circuit changed), chose rtrim 9 and 11, and
  the second run missed rotation_max (4.52 deg). Rerun alone, the deck gives 87.28 deg again.
  Cause: each ngspice start rewrote the run folder's .spiceinit (truncating it) while the run
  started just before could still be reading it, so that run could start without one thread and
  the kit's HSPICE compatibility setting. Fix: the .spiceinit is written once, by an atomic
  rename (novtank.spice.write_spiceinit).
