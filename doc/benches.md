# Benches

Every bench is a plain ngspice deck under benches/ or a Python command bench in novtank/, run by
`signoff` at the corners of the locked limits. Clocks come from the bench reference source
(benches/lib/refclk.spice: 50 ohm a side, 0.8 V pp differential, 50 ps edges), static pins from
two kit inverters (benches/lib/pindrv.spice), the tank pins see the coil model
(benches/lib/coil.spice) and the outputs the sampler (benches/lib/sampler.spice). Each deck
prints its figures as `name = number`. This page gives what each bench asks and how its
figures are defined.

The front-end benches ppf_quad and qmux_quad need the gm only as the mux's load: they bias it
from tt currents into copies of the bias block's output diodes (benches/lib/gmbias.spice) and
keep sclk on the clock pins, so they measure from 12 to 14 ns on, with no reference start-up
in the run. The reference's resistor is switched by the reference clock, so a block bench that
needs the reference's currents runs the real bias and sclk, clocked by a 50 ohm source of their own
(benches/lib/refbias.spice), and measures after they have started. A DC operating point of the
reference holds only its bleed, so the .ac benches on a biased gm (gm_rout, qmux_gmin) run a
60 ns transient of the reference first and hold the gm's nb_gm and vcmi at its mean over the
last 10 ns for the .op and .ac. Those two nodes are then driven by plain sources: the figures
are of the gm at the reference's operating point, not of the reference.

## Whole circuit

**whole** (novtank/whole.py) runs the trim search and then judges the trimmed circuit. Every
record but the two power-ups starts in power-down, and en rises at 2 ns with the code already set. The main record
holds code 0 for 45 ns and 32 more cycles, steps all six bits to code 63 and holds it for 26
cycles, and ends on code 32 for 16 cycles. A separate record holds code 63 from en for 45 ns
and 32 cycles, then powers down for 10 ns (the code turns to 0 halfway) and wakes with code 0
for 45 ns and 8 cycles. A third record ramps vdd, the pin drivers' supply and every high pin
(en among them) linearly from 0 in 10 ns with the clock running, and holds code 0 for 45 ns and
8 cycles after the ramp. The three run side by side once the search has chosen its pair. A
fourth record is the same power-up through a 1 us ramp. It runs at a 40 ps largest step with a
reference record of its own at that step, code 0 from en after the long power-down for 45 ns
and 4 cycles (simulator settings, below). These two start at the search's first pair while the
search runs, and run again at the chosen pair if the search moves.

| figure | definition |
|---|---|
| ctrim_code, rtrim_code | the pair that the search chose |
| ctrim_centre | the ctrim code (fractional) where the quadrant is centred, from the asymmetry |
| trim_records | main records that the search ran |
| d0_deg, d32_deg, d63_deg | output delay behind the reference, last 3 cycles of each held code |
| cov_deg | code 63 of the separate hold minus code 0 of the main record |
| cov_step_deg | the same inside the main record (code 63 after the step) |
| amp0_mv, amp32_mv, amp63_mv, tank_amp_min_mv | differential tank amplitude, peak, last 3 cycles |
| swing_pct | worst output of codes 0, 32 and 63: lowest high level minus highest low level over 3 cycles, each clipped at the rails, over vdd |
| ripple0_deg, ripple63_deg, phase_ripple_deg | peak-to-peak of the per-cycle delay over 32 cycles at codes 0 and 63 |
| p_mw | mean supply power over the last 5 ns of code 32 |
| ipd_ua | mean supply current in power-down, 0.5 to 1.9 ns |
| wake_long_ns | from en rising after the long power-down until every later cycle is within 2 degrees of code 0's settled delay (d0_deg) |
| wake_short_ns | the same from en rising after the 10 ns power-down |
| wake_power_up_ns | the same from the end of the 10 ns supply ramp |
| d0_slow_step_deg | code 0's delay in the reference record at 40 ps |
| wake_slow_power_up_ns | the same from the end of the 1 us supply ramp, against d0_slow_step_deg |
| wake_ns | the worst of the four; a record still outside the band at its end prints its own length, a lower bound, and says so |
| settle_cycles | cycles from the 0 to 63 step until every later cycle is within 2 degrees of the separate hold's code-63 delay; at least 25 cycles must follow the step |

The search (novtank/trim.py, transient_search) cannot use the .ac: the reference's resistor is
switched by the reference clock, so a DC operating point holds only its bleed. It measures a
shorter record at one pair (code 0 for 45 ns and 4 cycles, then 63 and 32 for 12 cycles each,
at a 10 ps time step like the judged records), fits a local surface (asymmetry linear in ctrim, coverage linear in
rtrim and quadratic off centre) and measures next the pair that the selection rule prefers on
that surface. It first centres ctrim at its starting rtrim and moves rtrim alone, so that both slopes are
measured apart. It starts at the pair it chose at the same corner and range in the CI run of
e04de20 (novtank/benchkit.py, START), so that a search whose answer has not moved ends after
one or two records. The rule of design review finding R9 picks, among pairs within 88.0 +- 0.5
degrees (else 87.3 to 88.7), the least off-centre and then the nearest to 88.0. The search
stops when its choice was measured already, or after four records.

**rotation** (novtank/rotation.py) runs the same search, takes quadrant 0 from the main record
of the chosen pair and runs beside it one record for each other quadrant (codes 64k for 45 ns and 8 cycles, 64k + 32
for 14 cycles, 64k + 63 for 14 cycles). It prints the four boundary steps (63 to 64, 127 to
128, 191 to 192, 255 to 0), the crossing error of each quadrant against quadrant 0 at codes 0
and 63 with its alternating part, (x0 - x1 + x2 - x3)/4 (finding R5), and the boundary steps of
the rising and the falling output edges taken apart.

## Front end

**ppf_quad** drives the ppf from the reference source, loaded by the real mux (code 0 from the
real ctl) and through it the real gm input (biased from gmbias), with sclk on the same clock
pins. On the fundamentals (Hann-windowed DFT over 8 whole cycles after 12 ns) it prints quad_err_deg, the phase of i minus that of q minus 90 (a reversed
rotation reads -180), imb_db = 20 log10 |q|/|i|, loss_db from the pins to i, amp_i_mv and
vcm_mv.

With the gm biased from gmbias, the window at 12 ns and the simulator settings below,
`signoff sim` at tt, range 0, nominal, gave quad_err_deg 0.0225 and qstep_err_deg 0.0226 in 30
and 45 s; biased by the reference and measured after 34 ns, with reltol 1e-4 (commit ab0e794),
they gave 0.0288 and 0.0238 in 168 and 219 s. ppf_quad with its window moved to 30 ns read
0.0153.

ppf_quad and qmux_quad run at a 5 ps largest time step. At tt, range 0, nominal, the 1 ps step
gave quad_err_deg 0.0284 and qstep_err_deg 0.0241 where 5 ps gives 0.0288 and 0.0238, in a
quarter of the time (`signoff sim` of both benches at commit ab0e794).

**ppf_harm** prints the 3rd harmonic against the fundamental at i_p and q_p (h3_ip_db,
h3_qp_db), the crossing delay that it would give after an ideal limiter placed there
(xdly_i_deg, xdly_q_deg, from (A3/A1) sin(phi3 - 3 phi1)) and its alternating part xalt_deg, and
the harmonic split into the sequence that rotates like the fundamental and the opposite one
(h3_pos_db, h3_neg_db). It is informative and gates nothing.

**gm_lin** drives the gm pair and its diode load from the real reference (nb_gm, vcmi) with the
mux outputs at 75 mV pk a side around 0 V through 300 ohm, the mux's on-resistance estimate. The
tank is the bench coil (16 nH, Q 10 at the carrier) with a fixed MIM across it, tuned to the
carrier at tt. The bank, tankfix and buffer are not in this bench. en rises at 2 ns with the
supply up. It prints amp_mv (fundamental of the differential tank voltage, mV pk, 26.4 to 30 ns),
hd3_dbc, i_tail_ma, v_cm (tank common mode) and gcm_settle_ns (the gate common mode within 1 % of
its final value, from en rising).

**gm_rout** holds the gm cell at its operating point (bias from the real reference at rtrim code
14, gates at the mux's 0 V through 300 ohm, the real diode load on the tank). Two 0 V ammeters
sit between the tank nodes and the gm drains, and a differential AC current across the tank at
the range's carrier gives the gm's own admittance Y = (i_p - i_n)/2 / (v_p - v_n). It prints
g_out_us and c_out_ff (differential, as the tank sees them), v_cm, and the margins Vds - Vdsat
of the tail, the pair and the cascode (the cascode's less 50 mV for the tank swing).

**tankfix_c** drives four copies of tankfix, each by its own AC probe at the tank common mode:
ctrim 0 with the range off, ctrim 1, ctrim 15, and ctrim 0 with the range on. Y = (i_p - i_n)/2
per volt differential, C = Im(Y)/w and G = Re(Y). The range capacitor is read at 1.0625 GHz and
ctrim at 1.25 GHz, with static gates.

**qmux_ron** forces i_p with a plain source (a source impedance would add to the figure) and
loads mx_p with a 60 fF model of the gm input. A .dc with 100 uA drawn from mx_p gives ron_ohm
at 0 V and ron_max_ohm over +-0.15 V; a .ac gives wrc = -Im(H)/Re(H) of H = v(mx_p)/v(i_p) at the
carrier, and wrc_max scales it by ron_max_ohm/ron_ohm.

**qmux_quad** steps q1 q0 through 00, 01, 10, 11 every 4 ns from 14 ns from the clock pins through ppf, ctl and qmux into the real gm, and prints the four delay steps at mx and qstep_err_deg, the
largest |step - 90|.

**qmux_gmin** compares, by .ac through the mux in code 0, the admittance that i_p sees (the real
gm input) with the one that q_p sees (the replica), with the tank at about +58, +11 and -38
degrees: dc_k_ff is the capacitance difference and dg_k_us the conductance difference.

## Buffer

**buf_ampm** drives five buffers through 50 ohm a side, each with its sampler: 35, 50, 100 and
150 mV pk differential (35 mV is the floor that the tank_amp_min row holds), and 35 mV pk with a
5 mV offset added to one stage-1 input device. ampm_deg is the spread of the output crossing
phase of the first four against the source's own zero crossings, over 4 cycles after the
couplings settle; offs_deg is the rising against the falling edge shift of the fifth; swing_pct
and p_mw are the output swing and one buffer's power. nb_buf comes from the bias block with
its slices idle: it is set by its own resistor, so the bench runs no sclk (at tt, ampm_deg 6.1621
against 6.1598 with the clocked reference, in 2.0 against 3.1 min).

**buf_wake** steps en at 3 ns. The tank is a 1.25 GHz sine present from 6 ns whose common mode
falls from vdd to its running value between 6 and 15 ns, as in the whole circuit. wake_ns is the
time from en after which every rising output crossing is within 1 degree of the last one (38 to
40 ns); a gap of more than 1.5 periods between crossings counts as a bad cycle. nb_buf comes
from the bias block with its slices idle, as in buf_ampm (at tt wake_ns 7.370 against 7.37 in
the CI run of 2cb2b0d, in 126 s).

**buf_pd** holds en low and prints the buffer's own supply current (ipd_ua, last 5 ns of 20).
**buf_zin** drives the inputs with an AC probe at the tank common mode and prints the input
conductance against G = 2.75 mS (g_in_pct).

## Control and bank

**ctl_edges** drives the real ctl into the real bank and tankfix and the mux select loads. It
prints the 20 to 80 % edges of g5 (g5_edge_ps, the worse), the charge into g5 over vdd
(c_g5_ff) and the mean supply current in 1 ns quiet windows with b5 high and low
(idd_static_na, the larger).

**ctl_ramp** ramps vdd linearly from 0 in 1 us (the parameter tramp) into ctl with its real
next stages as in ctl_edges (the bank and tankfix, their tank pins following the supply 0.55 V
below it, the power-down switches on enb and the mux switch gates), every pin through two kit
inverters on the ramping supply and en's input tied to vdd. It prints release_ns, the hold's last end (g5 falling through half the supply) from the
ramp's end, and rest_mv, the supply's rise after it, which is what the floating plates keep.

**bank_wake** compares a bank and tankfix that wake (copy A: the ctl holds every unit on while
the tank common mode falls by 0.55 V, then releases them) with an identical pair that never
slept (copy R). It prints hold_ns (en rising to g5 falling), plate_mv (the mean of a plate of
copy A over the 4 carrier cycles that end 10 ns after the release) and the tank phase of A minus
R 5, 10 and 15 ns after the release (drift_5_deg, drift_10_deg, drift_15_deg). An off plate
carries about 52 mV pk-pk of the tank's swing through its MIM, so only a whole-cycle mean gives
its level. It runs at an 8 ps step: at tt drift_15_deg read 0.1800 against 0.1755 at 4 ps, in
151 against 287 s.

**startup** runs the bias block with sclk on the 50 ohm reference, its real loads (the gm
pair, the diode load, a buffer mirror stand-in on nb_buf) and one nb_gm unit device whose drain
current is measured. Run 1 ramps vdd in 10 ns with the clock running and en following vdd; en
falls 80 ns after the ramp and rises again 60 ns later. Run 2 is a 10 us ramp on the bleed alone,
with the clock starting 200 ns before its end. In run 3 vdd is up, en rises at 20 ns with no
clock, and the clock starts 100 ns later. Settling is judged on the per-cycle average of the
unit current, from the end of the ramp, en rising or the clock's arrival (the later), to the
last cycle outside 2 % of final. ioff_ua is the bias block's supply current 30 to 59 ns after en
falls in run 1. The short runs take a 20 ps largest step. At ss_cold, range 0, 10 ps and 20 ps
gave the same settle_ns (49.6) and ioff_ua (0.9865 and 0.9864), in 16.5 and 14.5 minutes
(`signoff sim` at commit c953c14).

**bias_trim** clocks the bias block through sclk from the 50 ohm source and feeds the real gm
pair and load. The code steps from 0 to 15 in one transient (pin drivers, one code every 35 ns
after 95 ns at code 0). A 10 uA pk differential test current at the carrier reads G of the load
and the gm drains by demodulation over the last 10 cycles of each code. Steps are in % of the
lower code's G, and ratios are against code 10. It runs at a 10 ps largest step. At tt, 5 ps and
10 ps gave the same ratios to four places and step_max_pct 2.6636 and 2.6639 (`signoff sim` at
commit c953c14), in about three quarters of the time.

**sclk** runs sclk on the 50 ohm reference with its real load, the bias block at rtrim code 0.
The counter starts in 1010, the worst of the illegal states (one slice sampling where three
should). legal_cycles counts the clock edges until the counter is legal for good. The slice
phases are a static decode of the state, with three neighbouring slices sampling in every legal
state, and they lag it by up to a cycle at ss_cold. For the delay from the reference edge to each
phase's falling edge (window opens) and rising edge (window closes) it prints the mean over the
eight phases within a cycle, the spread (max - min), and phase_skew_ps, the larger of the two
spreads. nonoverlap_ps is the least time from a window closing to the next one opening at the
same edge. p_mw is the power over 16 cycles at the end of the running part (50 ns), and ipd_ua
the supply current with en low and the clock still at the pins. The slices' packets reach the
gm tail through nb_gm, so the pk-pk of its per-cycle mean over eight cycles after 40 ns
(tail_gate_pp_uv) stands for the per-cycle packet pattern.

## Simulator settings

Every run uses ngspice's own reltol (1e-3) and the KLU solver (signoff/novtank.toml, [spice]).
A search record of the whole bench at tt, range 0, ctrim 2, rtrim 10 (69 ns at a 10 ps step)
read coverage 88.702 and asymmetry -0.186 deg with reltol 1e-4 and the Sparse solver in 5.0
min, and 88.695 and -0.178 deg with these settings in 3.0 min (KLU alone gave the same
figures as Sparse, a fifth faster). The judged records of whole and rotation run at a 10 ps
largest step: the main record at the same pair gave at 5 and 10 ps a coverage step of 88.664
and 88.704 deg, ripple 0.0164 deg, wake 22.4 ns, settle 6 cycles and swing 100 % at both,
tank amplitudes within 0.1 mV, in 7.8 and 4.6 min. A 20 ps search record moved the asymmetry
by 0.38 deg and was not kept. The 1 us power-up and its reference record run at a 40 ps largest
step. At tt, 1.25 GHz, 40 ps moved code 0's delay after a long power-down by +2.38 deg against
10 ps, which the reference record at the same step takes out. The power-up's offset from its
reference read 2.96 deg at 40 ps against 3.53 at 10 ps on the earlier ctl, whose hold ended
471 ns before the ramp's end, and -0.08 against -0.17 deg on a scratch detector (wake 3.2 ns at
both); 40 ps reads the offset up to a sixth low. The 1 us record took about 20 minutes against 47
(scratch runs beside other jobs; the 10 ps one against the main record at 10 ps). Every record
saves only the vectors that it writes out: without that, each ngspice kept every node, about
1 GB a record, and beside the rest of CI the 1 us record at ff_hot was ended by the kernel for
want of memory (CI run of 82ca6fb). whole's time-out is 90 minutes: beside the rest of CI the
1 us records took 40 to 44 minutes in that run and 35 to 40 in the CI run of 612ec9d.

The transients that only bias a block from the real reference before a .ac or .noise
(gm_rout, qmux_gmin, jitter) and load_g run at a 10 ps largest step, against 5 ps before. At
tt, range 0: jitter's rms_fs 193.637 at 10 ps and 193.634 at 5 ps (4.3 against 8.1 min; at 20
ps it read 210.6, not kept); load_g's g_r_dev_pct -0.757 against -0.767, g_ratio_err_pct
-2.264 against -2.229, headroom_mv 110.5 at both (337 against 505 s); gm_rout's g_out_us
6.0421 against 6.0428 (183 against 226 s). .noise does not run on
KLU, so jitter selects the Sparse solver for it. startup selects Sparse too, in each of its three runs
after the run's reset: on KLU its 10 us ramp at ff_hot ran past the bench's 30-minute time-out
(doc/failures.md).

## Not covered by these runs

- The crossings of the corners (slow and cold at high supply, fast and hot at low supply, the
  passives against the transistors) are run by `make crossings` outside CI (doc/crossings.md),
  which has not completed a run. At the crossing of slow transistors with low passives
  (1.62 V, -40 C), coverage misses in both ranges, and the trim cannot bring it to 87 degrees.
- Phase noise is not simulated: ngspice has no periodic noise analysis, and the jitter row is an
  estimate from .noise.
- The wake is judged with code 0 only, after a long and a 10 ns power-down and after linear
  supply ramps of 10 ns and 1 us. Shorter power-downs, other ramp times and ramps that stop and
  start again are not run on the whole circuit; ctl alone holds for the same time after 2 ns and
  10 ns of power-down, and ctl_ramp runs ctl with its next stages through one 1 us ramp in CI.
- A supply that rises in operation is not run: ctl re-arms its short hold after a rise of about
  0.1 V (cells/ctl.md), and the phase through that hold is not judged.
- The 10 us supply ramp with the clock running throughout is a make target (startup-slow); its
  one run, at tt on an earlier slice clock, is in doc/startup-slow.md.
