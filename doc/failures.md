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
- **Hold not rearmed after a short power-down, and absent at power-up.** The resistor that timed
  the hold after en rose also recharged the timer's MIM while en was low, so a power-down
  shorter than about four time constants (19 ns each) left it part-charged: after 10 ns off the
  hold lasted 0.6 ns instead of 18.3 ns (ctl alone, tt). At power-up with en high the MIM, tied
  to vss, started empty and the hold never asserted. Either way the off plates were released
  while the tank common mode still moved. No whole-circuit record had powered down twice or
  ramped the supply. whole at tt (signoff sim of 6ea00f1's circuit, the short power-down then in
  a record of its own after 45 ns of code 0): code 0 still 2.26 deg from its phase after a long
  power-down 57.6 ns after a 10 ns power-down (1.25 GHz), and 5.23 and 5.08 deg off 57.6 and
  59.3 ns after a 10 ns supply ramp. Fix: the MIM hangs from vdd, so the timer starts held at
  power-up, and a 10.5 um PMOS refills it while en is low. whole (signoff sim of 45eb1c1), worst
  of both ranges: 24.5, 33.9 and 19.8 ns after a 10 ns power-down and 20.7, 32.0 and 16.0 ns
  after the ramp (tt, ss_cold, ff_hot), against 40.
- **Plate level read at one instant.** bank_wake's plate_mv sampled a floating plate that
  carries about 52 mV pk-pk of the tank's swing, so the 0.4 ns later release of the rearmed
  hold moved it from 11.2 to -42.2 mV at tt while the plate's mean moved from -13.0 to
  -17.3 mV. Fix: the mean over the 4 carrier cycles that end 10 ns after the release.
- **Hold ended early through a slow power-up.** With en following vdd, en's complement is low from
  the start of a ramp, so the timer's resistor drained its node while the supply still rose:
  through a 1 us ramp the hold ended 471 ns before the ramp's end at tt, at vdd 0.95 V (ctl
  alone), and the plates kept the tank common mode's later rise. No record had ramped the supply
  slower than the timer. whole at tt, 1.25 GHz (signoff sim of 5ab8aa7, the earlier ctl): code 0
  2.96 deg (3.53 at a 10 ps step, scratch) from its phase after a long power-down at the end of
  its record, 51 ns after the end of a 1 us ramp. Fix: a supply-rise detector re-arms a short hold
  (about 4 ns) each time the supply has risen by about 0.1 V since the hold last ended, so the
  plates keep at most the last step. Two detectors were not kept. An auto-zeroed inverter (a step
  of 0.03 to 0.1 V; in scratch whole runs at 1.25 GHz code 0 was within 0.6 deg of its reference
  40 ns after the ramp at the three corners) drew 2.4 to 18 uA with en high, against ctl_static's
  1 uA. A diode-and-mirror PMOS pair that refilled the 19 ns timer held its trigger past the end
  of a 10 ns ramp and lengthened that hold by about 9 ns at tt and ss_cold (ctl alone); with the
  pair filling a short hold of its own, the 10 ns ramp's hold ends within 5 ns of where it did.
  whole (CI run of 0a2dc61): 0.8 to 17.9 ns after the 1 us ramp, against 40, and code 0 within 0.4
  deg of its reference at each record's end (read from the records of the CI run of 612ec9d, whose whole figures 0a2dc61 repeats).
- **Whole CI run out of memory.** Each whole-bench ngspice kept every node (no save line), about
  1 GB a record; with the 1 us records started beside the searches, about twenty ran at once and
  the kernel ended the 1 us record at ff_hot, 1.25 GHz (CI run of 82ca6fb). Fix: each record
  saves only the vectors it writes; the same search record reads the same figures.
- **ctl_ramp first loaded ctl with 50 fF a line,** not with its next stages. Fix: the bank,
  tankfix, enb's switches and the mux gates as in ctl_edges; at 1 us the last hold then ends
  -22.0, +5.0 and -15.0 ns from the ramp's end with 40, 0 and 30 mV left (tt, ss_cold, ff_hot;
  signoff sim), against -14.0, +6.4, -13.5 ns and 25, 0, 27 mV with 50 fF (CI run of 612ec9d).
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
- **Buffer edge offset with mismatch (second review, case 2).** buf_edge_offset read 0.74 to
  2.60 deg over the 4 ss_cold samples against 0.5, and 0.11 deg at the corner itself (`signoff
  sim` of buf_ampm at ss_cold on commit 5483254, the same as the CI run). Cause: the CMOS
  inverters, not the limiting stages. On a one-buffer copy of buf_ampm at ss_cold with mismatch
  off, 5 mV on a single device moved the edge offset by 0.42 deg (first inverter's NMOS), 0.15
  (its PMOS), 0.24 and 0.31 (second inverter's NMOS and PMOS), 0.08 (third inverter's NMOS), and
  by 0.22, 0.09 and 0.04 deg for one device of the stage 2, 3 and 4 pairs. The threshold spread
  at ss_cold (40 instances each) is 13.2 mV for the first inverter's NMOS, 10.0 mV for its PMOS
  and 4.8 mV for a limiting-stage device, so the inverters of the two sides gave about 97 % of a
  1.8 deg sigma. The second inverter was DC-coupled to the self-biased first one and compared
  its own switching point with the first one's on an output that swings only 0.5 to 1.2 V.
  Fix: the second inverter AC-coupled (100 fF) and self-biased by 20 kOhm from its own output,
  with a footer and pull-ups for power-down, and stages 3, 4 and 5 AC-coupled like stage 2.
  Coupling the second inverter alone removed the first inverter's share (0.005 deg for 5 mV) but
  raised stage 2's to 0.70 deg, so the chain's couplings are needed as well. `signoff sim` of
  buf_ampm at ss_cold with the 4 samples: offs_deg 0.34, 0.001, 0.13 and 0.17 deg (0.05 at the
  corner). The other buffer rows still hold at tt, ss_cold and ff_hot (figures in the buffer's
  cell document), and one buffer takes 0.11 mW more at tt (3.66 against 3.54 mW). The margin is
  thin: another draw (`--seed 100`) read 0.42, 0.60, 0.58 and 0.56 deg, so the sigma is near 0.4
  deg. Open: by the same single-device shifts, the second inverters (about 0.27 deg), the third
  inverters (about 0.17) and stage 5's pair (about 0.11) now lead. A wider second inverter only
  moved the share to stage 5 (stage 5's pair rose from 0.08 to 0.18 deg for 5 mV).
- **Edge offset: duty-cycle loop not kept.** RC averages of out_p and out_n drove an NMOS pair
  whose drains sank current from the first inverters' inputs (2.45 deg of edge offset per uA at
  ss_cold). What went wrong, all on the one-buffer copy at ss_cold: the pair's common-mode current
  raised both first-inverter outputs and moved each output's duty cycle to 65 %, and that
  common-mode path is positive feedback (with a resistor returning the current, the averages
  fell to 0.42 V and the pair stayed off). Sensing through a divider to the header node gave a
  loop gain of only 1.3 to 3, and a 60 kOhm self-bias for more gain made the loop ring at an
  8 ns period. With mismatch the averages differ in the no-signal operating point, so the loop
  starts saturated and recovers with a 5 ns time constant: seeds 1 to 4 read 1.5 to 5.9 deg in
  the 7 to 11 ns window, against 0.06 to 2.2 deg without the loop. A working loop needs
  sensing without a divider (its mismatch is outside the loop), no correction while the signal
  is absent and a gain near 10 with a sense pole near 15 ns.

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

## Reference, slice clock and load (switched-capacitor reference)

### Capacitance across the reference's resistor
**What.** The first switched-capacitor reference, with a 0.8 pF filter from the resistor node
s2 to its top, ran into bursts of 3 mA load current and relaxed back, about every 24 ns (tt).
**Cause.** A capacitor across the resistor removes M2's degeneration at high frequency, where
the K-times mirror gives the positive loop a gain above one. The sampling capacitors of the
slices act the same way while they are connected.
**Fix.** No capacitor across the resistor. M2's gate-source capacitance is padded instead (1 pF
MIM from pg to s2), so s2 follows pg at high frequency and M2's current does not.

### Differential slices remembered the previous packet
**What.** With slices that sample across h2-s2 and reset by shorting their two nodes, the loop
rang for 60 to 80 ns with a period near 30 ns, although the same core on a 2 kohm resistor
settled in 10 ns.
**Cause.** The on units' plates are held at vss by their pull-downs, so each slice node is a
capacitor to ground. The shorted nodes settle at the mean of the previous sample, so half of the
packet depended on s2 eight cycles earlier: a delay inside the loop.
**Fix.** Single-ended slices. The unit's tank_p side sits on the top node, the switched node is
sampled onto s2 and reset to the top node, so every packet is C (v(h2) - v(s2)) of that cycle.
This doubles the packet per unit, and the core runs at twice the current for the same density.

### Coff cannot be subtracted by crossed dummies
**What.** Off units connected with their plates crossed were meant to subtract Coff, so that
the slice would transfer n (Cu/2 - Coff) like the bank's step. They added capacitance instead.
**Cause.** A passive switched-capacitor network between two nodes only has positive
conductance. Crossing a symmetric two-terminal capacitor changes nothing.
**Fix.** None passive. The slice's capacitance is that of on units (MIM with its junctions);
only the trim step is Cu - Coff. The Coff leverage on the bank's step is left to the trim.

### Limiter without gain
**What.** The first limiter stage swung 0.13 V pp for 0.39 V pp in at 1.25 GHz, and the counter
never clocked.
**Cause.** 20 kohm of feedback across long-channel (L 0.3) self-biased inverters: the feedback
conductance was comparable to their gm.
**Fix.** L 0.15 and 60 um of res_high_po (about 56 kohm); the stage swings 0.24 to 1.37 V.

### Cross-coupled pair shorted in power-down
**What.** sclk drew 24.6 uA with en low (tt) against its 1 uA share.
**Cause.** With the limiter header off, both second-stage PMOS still conducted into the floating
header node, which shorted the outputs of the cross-coupled squaring pair.
**Fix.** The pair was removed; the second stage alone gives rail-to-rail edges.

### nb_gm cascode in triode at ss_cold
**What.** The cascode of the nb_gm copy sat 164 mV inside triode at ss_cold (R13's case again).
**Cause.** pg - nb_gm is below 0.1 V at ss_cold: the load's density sets Vsg1 and the tail
mirror's unit sets nb_gm.
**Fix.** No cascode on the nb_gm copy; the range finger has its own header instead of a
switched cascode.

### No cascode on the nb_gm copy moved the tail by 20 %
**What.** Without the cascode the nb_gm unit current rose from 51 to 61 uA at tt and the load's G
from 1.95 to 2.17 mS, and this error grows with the supply.
**Cause.** The copy's Vsd (vdd - nb_gm, about 1 V at tt) against M1's Vsd = Vsg1 (about 0.55 V);
at L 0.35 the output conductance turns that into a current error that moves over the corners.
**Fix.** The cascode is back, with MK at a third of M1's density so that the cascodes sit about
0.1 V higher (cells/bias.md). This is a compromise: at ss_cold the nb_gm cascode keeps 65 mV,
and at ff_hot the copy itself and M2 sit in triode (-65 and -19 mV). Neither end meets the
100 mV of R13, because nb_gm comes within 0.1 V of pg at ss_cold and lies far below it at ff_hot;
a cascode bias that follows nb_gm is the next step.

### Tail current rippling at f/8
**What.** The per-cycle average of the nb_gm unit current repeats an 8-cycle pattern of
+-3.4 % at tt, so the start-up figure (within 2 % of final) never settles: 75 ns.
**Cause.** The counter's taps are q outputs for slices 1 to 4 and their inverted copies for
slices 5 to 8, one gate later, so the windows of the two halves open and close at different
points of the carrier-rate ripple on s2. Delaying the window openings by about 150 ps behind the
closings did not remove it.
**Fix.** A 3 ns pole on the nb_gm copy's gate (3 kohm, 1 pF, held at vdd in power-down): the
start-up figure fell to 36 ns at tt and 31 ns at ff_hot; ss_cold is at 49.6 ns. The pattern
itself remains; taps of equal delay (a second set of flip-flops taking the complement) would
remove it at the source. The counter's taps have since been made alike (next entry).

### Slice phases of two kinds
**What.** The eight slice phases did not open and close at the same delay from the reference
edge. On the sclk bench with the earlier counter, the openings spread over 162 ps at tt, 231 ps
at ss_cold and 114 ps at ff_hot (phases 4 to 7 late), the closings over 47, 107 and 30 ps, and
two slices' windows overlapped at one edge (17 ps at tt, 58 ps at ss_cold). The per-cycle mean
of nb_gm carried a 1.69 mV pk-pk pattern at f/8 at tt, and the CI run of commit 2cb2b0d showed
phase_ripple of 0.29 to 0.86 deg against 0.2 deg.
**Cause.** Slices 1 to 4 were decoded from the flip-flops' q outputs and slices 5 to 8 from qb,
an inverter after q, and the q output (a NOR with the reset) rose through two series PMOS.
**Fix.** A slave whose q and qb are mirror images (an equal pull-down stack on each side of the
latch), the counter's own logic on the taps with dummies that give every tap the same load, and
the master's mf inverter twice as wide so that the qb side's stack gate has settled at ss_cold.
sclk bench: spread 4.4 ps at tt, 7.8 ps at ss_cold, 4.2 ps at ff_hot; windows 136 to 235 ps
apart; nb_gm pattern 0.13 mV pk-pk at tt; 0.393 mW at tt. The spread is now a row of its own
(sclk_phase_skew). The whole bench at ss_cold, 1.25 GHz (ctrim 6, rtrim 14) then gave
phase_ripple 0.050 deg at code 0 and 0.298 deg at code 63, against 0.655 deg in the CI run, so
code 63 still misses for another reason; the other corners and ranges were not rerun.

### Symmetric slave: three attempts
**What.** (1) A ratioed latch written by pull-down stacks and read through eight tap inverters
met the spread at tt (3.9 ps) but not at ss_cold (12.4 ps), at 0.413 mW against 0.4. (2) Clocked
inverters driving both outputs (pull-up stacks on ckb) gave 8 ps at ss_cold but 0.431 mW.
(3) The clocked inverters' clock devices shared by the four flip-flops drew 111 uA in power-down.
**Cause.** (1) The latch's PMOS raises the output about 190 ps after the stack pulls the other
side down (ss_cold), so the next flip-flop's master settled only 80 ps before the edge, and mf
(two gates after the data) later than mb, so the qb side was written later. (2) A PMOS clock
device on ckb in every flip-flop and a bigger ckb inverter. (3) With the shared clock devices off, the
stacks of two flip-flops join a high and a low output.
**Fix.** The ratioed latch kept, the tap inverters replaced by dummy loads (one data input and
one logic input on every tap), the mf inverter doubled and the ck inverter cut to 0.63/1.26 um.

### Trim span short of the need
**What.** rtrim codes 0 to 15 move the load's G from x0.812 to x1.097 of code 10 at tt, 1.35 : 1,
against the x0.80 to x1.15 the corners need with two codes to spare. Steps are 1.0 to 3.0 %.
**Cause.** The slice's capacitance goes 1.52 : 1 over the codes, but the core's gm1 R_eq falls
as its density rises (the same drift that costs 10 % at ss_cold), so G follows C only as C^0.72.
**Fix.** Not yet. Fewer base units a slice widen the span at the cost of the step at code 0.
**Analysis (CI run of f21fa10, bias_trim at tt).** G(code) fits (23 + code)^0.628 in units of
one trim step (code 0 1.370, code 10 1.718, code 15 1.877 mS; the fit gives codes 2 and 13
within 0.2 %). A trim linear in C has its largest relative step at code 0, so with that step at
3.2 % (3.5 % at ss_cold, which runs 1.11 times tt's steps) codes 2 to 13 span at most 1.30 : 1,
and 1.34 : 1 even if G followed C exactly. The corners need 1.44 : 1 over those codes. Only a
trim whose steps are equal in ratio (15 thermometer units of growing size, decoded from the four
pins) reaches it, and then only at 3.35 % a step. Note also that the rtrim rows fix the
reference at code 10, and no integer reference code meets x0.80 at code 2 and x1.15 at code 13
with every step at most 3.5 % (code 9 falls 0.2 % short at the top with every step at 3.5 %).

### No clock: a high current, not the bleed's
**What.** With en high and no clock, the nb_gm unit current sat at 3.4 times (tt) and 0.6 times
(ff_hot) its clocked value, not at the bleed's 0.15 %.
**Cause.** The counter stops with three slices joined to s2. Their 2.7 pF with the 23 kohm bleed
remove M2's degeneration below a few MHz, and the loop runs on its high-frequency gain.
**Fix.** Not yet; the current is defined and non-zero, as R18 asks, and settles after the clock
arrives. Parking every slice in reset while the clock is absent would need a clock detector.

### Dead after a 10 us ramp at ss_cold
**What.** After the 10 us supply ramp (clock arriving 200 ns before its end) the reference
stayed at zero current at ss_cold; the 10 ns ramp and en started it.
**Cause.** The one-shot start-up relied on XCS coupling sx up with the supply; a 10 us ramp
couples nothing and sx stayed low.
**Fix.** A weak always-on pull-up on sx (pfet_01v8 0.42/8) keeps the start-up armed until the
core's current lifts nr, so it kicks whenever the current is near zero.

### Core tracking by its mirrors (not kept)
**What.** The load's G R_eq fell 9.8 % from tt to ss_cold (load_tracks_req, CI run of 2cb2b0d)
and the nb_gm cascode had 65 mV of headroom there.
**Cause.** Not the constant-gm law: in a DC deck with an ideal resistor of each corner's R_eq,
M2's Vds forced equal to M1's and an exact NMOS mirror, G R_eq held within 0.3 % over the three
corners. The error came from the mirrors. M3's drain sat at pcas (0.34 V at ss_cold) against
M4's 0.82 V, which put I1/I2 at 0.94. M2 sat in triode at ff_hot, and the nb_gm copy from pg had
to match M1's Vsd with no room for its cascode at ss_cold.
**Tried.** M3 sinking at pg on a long lvt NMOS mirror (L 2), MK on a current of its own, and
nb_gm taken from the NMOS side through a 1:1 PMOS mirror. On load_g this gave -3.6 % at ss_cold
and 166 mV of headroom, but the ss_cold start-up went from 49.6 to 55 to 57 ns (about 2 pF of
mirror gate on nr against 0.45 pF), the off current rose to 1.2 to 1.3 uA, and the core sat at
almost no current with the clock absent. The whole bench (search records only, stopped after
two) then read 51.5 and 52.5 deg of coverage at ss_cold, 1.25 GHz (ctrim 2 and 1, rtrim 10, near
the ctrim centre), where the kept core needs rtrim 14 for 85.5 deg, and 69.8 and 75.8 deg at
ff_hot, 1.0625 GHz (ctrim 2 and 6). Something outside the load_g bench moved the tank's loss
that much; it was not traced, and the change was not kept.
**Next.** Keep the measured error budget (the mirrors' drain matching) and re-centre the trim
with the whole bench at every corner before a change to the core is taken.

### Core tracking by its mirrors, second attempt
**What.** The load's G R_eq still sat 9.3 % below the deck's tt value at ss_cold (load_g at
1.25 GHz, code 10).
**Tried.** Each change was first run on load_g's own decks from the CI run of f21fa10 (1.25 GHz
only, tt, ss_cold and ff_hot), so the figures are against that run's tt constants.

| core | G R_eq against tt: ss_cold, tt, ff_hot | I3/I4: ss_cold, tt, ff_hot | least headroom at ss_cold |
|---|---|---|---|
| first | -9.3, -0.6, -1.7 % | 0.941, 1.003, 1.039 | 69 mV |
| lvt self-cascodes on M3 and M4 (48/0.5, gate nr) | -3.1, -1.4, -6.3 % | 0.977, 1.000, 1.014 | -44 mV (M3) |
| the same, MK of 28 fingers | -1.3, +3.0, +3.1 % | 0.973, 0.999, 1.012 | -46 mV (M3) |
| the same, MK of 21 fingers | -0.4, +6.2, +9.7 % | 0.968, 0.998, 1.010 | -48 mV (M3) |
| M1 as a cascoded diode, MK on its own replica branch | +21, +28, +47 % | 1.000, 1.005, 1.009 | -43 mV |

**Cause.** The self-cascodes hold M3's and M4's drains together, so the NMOS mirror is exact
within 3 %. That exposed a second error of about -5 % at ff_hot that M3's drain had hidden.
There the core runs in weak inversion and its current follows M2's drain voltage through DIBL:
M2 sits at 0.15 V against M1's 0.38 V, and MK's width alone (42, 28, 21, 14 fingers) moved G at
ff_hot by -6, +3, +10 and +19 %. With MK in M1's branch the self-cascodes leave M3 about 0.12 V
of drain, inside its Vdsat. The nb_gm copy has no room for its cascode at ss_cold either way,
because its unit diode (regular Vt) sits within 0.1 V of pg there.
**Fix.** The core was then sized on a DC deck of the core alone, with each corner's R_eq as a
resistor and a load replica on the nb_gm copy (about a second a corner), and checked on load_g.
The kept core: M3's branch ends at pg, both NMOS mirror devices (lvt) sit under native cascodes
gated by nr, pcas comes from a replica of pg and a wide MK fed by a copy of M4, K = 4, and the
nb_gm copy is cascoded at M1's density into an lvt unit diode (the gm's tails are lvt too). On
load_g (`signoff sim` of commit 0d207c4) the load's G R_eq against tt is -0.96 and -2.68 % at
ss_cold and -0.86 and +2.40 % at ff_hot (1.25 and 1.0625 GHz), and the least headroom at ss_cold
is 143 mV. On the whole bench of the same runs, coverage is 87.17 to 88.57 deg at every corner
and range and the phase ripple at most 0.16 deg; the trim's ends bound ff_hot and tt, and
ss_cold rests on ctrim (rtrim rows).
**Tried on the way.** An nb_gm copy taken from the NMOS side through an L 2 PMOS mirror met the
tracking in the DC deck, but its gates slewed from vdd on 40 uA and nb_gm settled 60 ns after
en. M2 at 48 fingers (K = 48/14, which set the load's G 11 % lower with the same load) met the
tracking on load_g (-0.85 and -1.27 % at ss_cold, -1.57 and +2.19 % at ff_hot), but the current
overshot by about 60 % after en and took 53 ns to settle within 2 % at ss_cold, 1.0625 GHz
(startup bench, scratch runs), because the loop's positive feedback sat nearer one, and bias_trim
at ss_cold read a step of -0.34 % where its first segment had not settled. K = 4 settled in 35 ns
there. With K = 4 and the load at 44 fingers the first search records put ff_hot, 1.0625 GHz at
84.5 deg at rtrim 0 and tt at rtrim 9, so the load went to 40 fingers, which moves every corner
about five codes up and leaves the top end to ctrim at ss_cold.
**Still open.** At ff_hot M2 runs at the edge of saturation, so G there leans on MK's width.

### Range ratio against the plan's needs
**What.** In the CI run of f21fa10 the trim search chose rtrim 10 at 1.25 GHz and 8 at 1.0625 GHz
at tt, so the lower range's load was about 5 % too strong, though load_range_ratio (against the
plan's 1.40 / 1.95 mS = 0.718) was met.
**Cause.** The plan's needs were calculated; the searched trim codes at tt put the ratio that the
two ranges need at 0.666.
**Fix.** The row's reference is the searched ratio, 0.666, and range_lo keeps 3/4 of the load's
fingers and of the nb_gm copy (30 of 40, 6 of 8) where it kept 4/5.

## Cascoded gm and the range switch

### A wider pair gave less swing
What: with the degeneration cut to 80 ohm, widening the pair from 42 to 64 um (gm/ID 14 to 17)
lowered the tank swing at tt from 84 to 79 mV pk (gm_lin).
Cause: the gate is fed through the coupling MIM, and the wider pair's gate capacitance took
more of the mux's swing than its extra gm gave back.
Fix: the pair stays at gm/ID 14 (42 um) and the coupling MIM goes from 150 to 200 fF. The swing
at ss_cold rose from 60 to 66 mV pk with the larger MIM, and to 76 mV with the l = 0.25 cascode.

### Cascode of minimum length
What: a cascode of l = 0.15 left 45 uS of differential output conductance at ff_hot (gm_rout),
against 20 uS.
Cause: at ff_hot each side carries 0.7 mA and gm/gds of a 0.15 um device is below 8 there.
Fix: cascodes of l = 0.25 at the same width: 9.9 uS at ff_hot.

### Wide-swing cascode bias did not track
What: vcas from a diode over a long triode device (l = 3 to 5) left the pair 34 mV from
saturation at ss_cold with l = 3. With l = 5 the PMOS mirror left saturation at tt, so vcas sat
near vdd and was still rising 27 ns after en.
Cause: the triode device's Vds ran from 0.37 V (ss_cold) to 0.87 V (ff_hot), while the pair's
source, which vcas must follow, only moves from 0.22 to 0.44 V.
Fix: a one-ninth replica of the pair as a follower from vcmi copies the pair's source, and a
5.6 kohm resistor plus a cascode replica diode sit above it. The pair's margin is now 100 mV at
ss_cold and 180 to 240 mV at tt and ff_hot.

### Scratch decks without the runner's ngspice settings
What: an operating point run by hand gave 0.32 mA a side in the tail, where the benches gave
0.45 mA.
Cause: the deck ran outside the run folder, without `ngbehavior=hsa`, which the kit's models
need.
Fix: scratch decks run in a folder holding the runner's .spiceinit.

### Range switch widened without resizing the MIM
What: doubling the range switch's width halved its loss, but the range step fell from 389 to
367 fF at tt (tankfix_c).
Cause: the wider switch adds about 30 fF of off capacitance on each plate, and the step is
Cu/2 - Coff.
Fix: the range MIM grows from 20.34 to 21.14 um a side: 392 fF at tt.

### Gate common mode slower with the larger coupling MIMs
What: the gm gates took 20.0 ns to settle within 1 % at ss_cold (gm_lin), against 13.6 ns with
the first circuit's gm.
Cause: at en, vcmi charges both coupling MIMs and the pair's gates from 0 V, and the 200 fF MIMs
and the wider pair doubled the charge that the vcmi branch's 80 uA had to supply.
Fix: the vcmi branch of the bias block carries 160 uA (two fingers of the same diode, so vcmi
stays where it was): 15.0 ns at ss_cold. At tt it stays at 20 ns, set by the reference's own
settling.

### Replica of the gm input in the quadrant mux
What: after the cascode went in, the mux's replica load was 6.8 to 9.3 fF smaller than the real
gm input (qmux_gmin), against 3 fF.
Cause: the replica's width ratio (1.107 times the pair's width) had been fitted to a pair with
296 ohm between its sources, whose sources follow the gates and hide part of the gate-source
capacitance. With 80 ohm they follow less, so more of it is seen from the mux.
Fix: the ratio is refitted to 1.44 on qmux_gmin: within 1.2 fF at tt, ss_cold and ff_hot.

## Drawn bank

The drawn bank is made by layout/bank.py and signed off by signoff/bank.toml. Each entry gives
what failed, its cause and the fix.

### Cut sizes off by one grid step
KLayout flagged every via3 of the MIM arrays (via3.1_b, cuts must be exactly 0.2 um). The
script snapped both corners of a cut to the 5 nm grid on their own, so a cut that started on a
half step rounded one way at the bottom and the other way at the top (0.195 or 0.205 um). Fix:
snap one corner and the size, then add them.

### Via4 stacked on the MIM contacts
Magic reported "MiM cap contact width < 0.32 um" on every unit MIM. Its MIM contact (via3 on
capm) and via4 share the met4 plane and do not stack, so a via4 over the via3 array cuts the
contacts into slivers. Fix: the via3 array stays in the lower part of the top plate and the via4
sits above it.

### Via1 enclosure
KLayout flagged via.5a and m2.5 (0.085 um of met1 and met2 on two adjacent sides) where a via1
landed on a 0.26 um gate track or spine. Fix: every via1 gets 0.32 um square pads on both metals.

### Gate track against the rail of the row below
The lowest gate track of a row and the top vss rail of the row below were 0.14 um apart, and the
via1 pad on the track cut that to 0.11 um (m1.2). Fix: the row pitch went from 10.6 to 10.65 um.

### Bit 0 twice
LVS counted 2 MIMs and 3 NMOS more than the schematic. The ruler sequence gave the centre pair of
cells bit 0 on both cells (64 units). Fix: the centre pair holds bit 0 and the spare dummy.

### Unit bench on the extracted bank
benches/bank_c.sp stopped with "unknown subckt bank_unit". Once the bank is extracted, its flat
netlist replaces cells/bank.spice, which carried bank_unit as well. Fix: bank_unit is drawn as
a cell of its own (the array's unit with its rails joined) and extracted, so the off
capacitance is measured on the layout too.

### Tank buses coupled to each other
The first array had c0 = 509 fF at tt against 227 fF for the schematic. Interleaved met5 stripes
3.1 um wide with 2.7 um gaps ran over all 20 columns, tank_p next to tank_n, and coupled them by
113 fF, which adds straight to the differential code-0 capacitance. Fix: odd columns are mirrored
so that neighbouring columns face tank_p to tank_p and tank_n to tank_n, the stripes are 1.6 um
wide and cover the core only. The coupling fell to 27 fF and c0 to 376 fF.

### Plate parasitics (open)
On the extracted unit the off capacitance is 5.2 fF at tt (4.8 to 5.6 fF over the corners),
against 3.6 fF for the schematic without wire loads. Per plate the layout adds 1.6 fF from pa to
pb (mostly the 10 um contact strips on both sides of the switch gate, a met1 strip alone gave
0.65 fF), 1.9 fF to vss (the met3 plate and the strips over the substrate) and 1.0 fF from the top
plate to its own bottom plate. Moving the met1 strips 0.42 um off the gate, reaching the plates
through small met3 tabs and shrinking the met4 top plates took the unit from 5.5 to 5.2 fF. Pb
then still crossed the pa strip on met2. Taking pb up to met3 over its own strip, so that only
its met3 tab crosses, cut pa to pb from 1.43 to 1.32 fF and the off capacitance to 4.99 fF at tt
(4.55 to 5.39 fF over the corners), and code 0 by 2.7 fF. On the extraction, each further 0.1 um
between the strips and the gate saves only 0.03 fF per plate, and a unit without its upper vss
rail under the MIMs only 0.1 fF to vss, so neither was kept. What remains is the li fingers
facing each other across the gate and the plates over the substrate. The top-plate fringe and the
tank wiring over the bottom plates also raise the on-state loss at ss_cold to 3.03 % of G (limit
3 %). Moving each top plate to 0.3 um from the capm edge on the side of its tank stripe, so that
the met5 stub to its via4 crosses less of the bottom plate, cut the tank wiring onto the plates
by 4 to 5 fF per tank node, the loss to 3.02 % of G and code 0 by a further 3 fF.

### Gate lines heavier than estimated
With the drawn bank, benches/ctl_edges.sp at tt read 8.4 uA of ctl supply current in its quiet
window (limit 1 uA, 4.4 nA on the schematic). The current was ctl still charging bit 5's
pull-down gates through the 50 kOhm gate-delay resistor: every core row carried all 12 gate
tracks across the whole array, 0.2 um apart, and gd5 had 278 fF of wiring against the
schematic's 5 fF estimate. Tracks now run only where a row holds the bit, and only as far as its
last unit, are 0.17 um wide, and are ordered so that the bits present in every row sit next to
rare ones. gd5 fell to 171 fF and the current to 4.4 to 4.8 uA over the corners, still over the
limit, because the units of a bit spread over the whole array and the gd spines couple to each
other. Fix: the gd wiring is now the gate-delay capacitor. Every bit has its own resistor
(6.1 to 33.9 kOhm) for a time constant of 1.15 ns on its extracted gd node, the padding MIMs are
gone, and the resistors end next to the gd spines so that gd carries no long met1 run. The
current is 0.4 nA at tt and 124 nA at ff_hot (junction leakage, as on the schematic).

## Measurements and the trim search
- **Trim search wandered on a coupled surface.** The first search on transients moved ctrim and
  rtrim together from its start and fitted both slopes from the same points; on the first
  circuit at tt it went from rtrim 8 to 15 and back (four records, coverage 94.6, 87.5, 90.6,
  85.2 deg). Cause: with both codes moving at once the off-centre loss and the rtrim slope
  cannot be told apart. Fix: it centres ctrim at the starting rtrim first, then moves rtrim
  alone, and only then fits the surface (tests/test_trim.py, eight tank cases, two starts).
- **ctrim centre at code 2 with the drawn bank.** The extracted bank adds about 120 fF at code 0
  (the units' off capacitance, 5.0 against 3.6 fF on the schematic) and the wider range switch
  about 30 fF, so the tank centres at ctrim 2 at tt (whole bench, asymmetry -0.05 deg at ctrim
  2) where the plan put it at 7. Open: the fixed capacitance has to come down by about 150 fF
  (bank unit Coff, range switch, load diodes) before ctrim has two codes to spare at ss_cold.
- **Coverage still misses at ss_cold and ff_hot with the switched-capacitor reference.** CI run
  of 2cb2b0d: 85.51 deg (ss_cold, 1.25 GHz, rtrim 14) and 84.13 deg (ff_hot, 1.0625 GHz,
  rtrim 0). Cause: the slices' on units are mostly MIM, so R_eq follows the MIM corner (x1.115)
  while the bank's step moves x1.2 (design review finding R17 foresaw it); the core's G R_eq
  falls 9.8 % at ss_cold as its inversion level moves; the trim is linear in C while G follows
  C^0.72, a span of about 1.35 : 1. Open: slices whose step carries the unit's Coff as the
  bank's does, a core whose gm R stays put, and fewer base units a slice.
- **Block benches measured the gm load before the reference had started.** ppf_quad and
  qmux_quad took their windows from 4 ns, when the clocked reference was still starting, so the
  gm input they load the mux with was not yet biased. Fix: their windows start at 34 ns. Since
  then the gm there is biased from tt currents into copies of the bias block's output diodes
  (benches/lib/gmbias.spice), biased from the operating point on, and the windows start at 12
  and 14 ns.
- **CI over its time.** The CI of 539f33d did not finish within 120 minutes. A whole-bench
  search record that took about 2 minutes in earlier runs took 5.0 minutes on the same machine
  later, idle, and the whole and rotation benches ran into their 60-minute time-outs. Cause:
  each run repeated work that set no figure, at the machine's speed of the day: the front-end
  benches ran the clocked reference for 34 ns only to bias the gm, buf_ampm and buf_wake ran
  sclk and the slices for a resistor-set nb_buf, the searches started at tt's pair at every
  corner, and the simulator ran at reltol 1e-4 on the Sparse solver. Fix: KLU and ngspice's own
  reltol, 10 ps judged records, starts at each corner's last pair, gmbias in the front-end
  benches, idle slices where only nb_buf is needed, 8 to 10 ps steps where a comparison showed
  the same figures (doc/benches.md, simulator settings).
- **Start-up at ff_hot ran past its time-out on KLU.** In the CI run of f21fa10 the startup
  bench's 10 us ramp (its second run) had not finished after 30 minutes at ff_hot in either
  range, so the bench gave no figure there. The same run alone to the ramp's end took 7.5 min
  on Sparse at reltol 1e-4 and 3.3 min on Sparse at reltol 1e-3; on KLU at either reltol it had
  not finished after 15 min. Cause: the KLU solver on this slow ramp at ff_hot (not traced
  further). A first fix selected Sparse once at the deck's start, and the ramp was still slow:
  each run's reset reads the configuration's options anew, KLU among them. Fix: each of the
  deck's three runs selects Sparse after its reset. At ff_hot, range 0, the bench then took 6.0
  min and gave settle_ns 29.6 (`signoff sim` after the CI run).
