# Design failures: reference, slice clock and load

## Capacitance across the reference's resistor
**What.** The first switched-capacitor reference, with a 0.8 pF filter from the resistor node
s2 to its top, ran into bursts of 3 mA load current and relaxed back, about every 24 ns (tt).
**Cause.** A capacitor across the resistor removes M2's degeneration at high frequency, where
the K-times mirror gives the positive loop a gain above one. The sampling capacitors of the
slices act the same way while they are connected.
**Fix.** No capacitor across the resistor. M2's gate-source capacitance is padded instead (1 pF
MIM from pg to s2), so s2 follows pg at high frequency and M2's current does not.

## Differential slices remembered the previous packet
**What.** With slices that sample across h2-s2 and reset by shorting their two nodes, the loop
rang for 60 to 80 ns with a period near 30 ns, although the same core on a 2 kohm resistor
settled in 10 ns.
**Cause.** The on units' plates are held at vss by their pull-downs, so each slice node is a
capacitor to ground. The shorted nodes settle at the mean of the previous sample, so half of the
packet depended on s2 eight cycles earlier: a delay inside the loop.
**Fix.** Single-ended slices. The unit's tank_p side sits on the top node, the switched node is
sampled onto s2 and reset to the top node, so every packet is C (v(h2) - v(s2)) of that cycle.
This doubles the packet per unit, and the core runs at twice the current for the same density.

## Coff cannot be subtracted by crossed dummies
**What.** Off units connected with their plates crossed were meant to subtract Coff, so that
the slice would transfer n (Cu/2 - Coff) like the bank's step. They added capacitance instead.
**Cause.** A passive switched-capacitor network between two nodes only has positive
conductance. Crossing a symmetric two-terminal capacitor changes nothing.
**Fix.** None passive. The slice's capacitance is that of on units (MIM with its junctions);
only the trim step is Cu - Coff. The Coff leverage on the bank's step is left to the trim.

## Limiter without gain
**What.** The first limiter stage swung 0.13 V pp for 0.39 V pp in at 1.25 GHz, and the counter
never clocked.
**Cause.** 20 kohm of feedback across long-channel (L 0.3) self-biased inverters: the feedback
conductance was comparable to their gm.
**Fix.** L 0.15 and 60 um of res_high_po (about 56 kohm); the stage swings 0.24 to 1.37 V.

## Cross-coupled pair shorted in power-down
**What.** sclk drew 24.6 uA with en low (tt) against its 1 uA share.
**Cause.** With the limiter header off, both second-stage PMOS still conducted into the floating
header node, which shorted the outputs of the cross-coupled squaring pair.
**Fix.** The pair was removed; the second stage alone gives rail-to-rail edges.

## nb_gm cascode in triode at ss_cold
**What.** The cascode of the nb_gm copy sat 164 mV inside triode at ss_cold (R13's case again).
**Cause.** pg - nb_gm is below 0.1 V at ss_cold: the load's density sets Vsg1 and the tail
mirror's unit sets nb_gm.
**Fix.** No cascode on the nb_gm copy; the range finger has its own header instead of a
switched cascode.

## No cascode on the nb_gm copy moved the tail by 20 %
**What.** Without the cascode the nb_gm unit current rose from 51 to 61 uA at tt and the load's G
from 1.95 to 2.17 mS, and this error grows with the supply.
**Cause.** The copy's Vsd (vdd - nb_gm, about 1 V at tt) against M1's Vsd = Vsg1 (about 0.55 V);
at L 0.35 the output conductance turns that into a current error that moves over the corners.
**Fix.** The cascode is back, with MK at a third of M1's density so that the cascodes sit about
0.1 V higher (cells/bias.md). This is a compromise: at ss_cold the nb_gm cascode keeps 65 mV,
and at ff_hot the copy itself and M2 sit in triode (-65 and -19 mV). Neither end meets the
100 mV of R13, because nb_gm comes within 0.1 V of pg at ss_cold and lies far below it at ff_hot;
a cascode bias that follows nb_gm is the next step.

## Tail current rippling at f/8
**What.** The per-cycle average of the nb_gm unit current repeats an 8-cycle pattern of
+-3.4 % at tt, so the start-up figure (within 2 % of final) never settles: 75 ns.
**Cause.** The counter's taps are q outputs for slices 1 to 4 and their inverted copies for
slices 5 to 8, one gate later, so the windows of the two halves open and close at different
points of the carrier-rate ripple on s2. Delaying the window openings by about 150 ps behind the
closings did not remove it.
**Fix.** A 3 ns pole on the nb_gm copy's gate (3 kohm, 1 pF, held at vdd in power-down): the
start-up figure fell to 36 ns at tt and 31 ns at ff_hot; ss_cold is at 49.6 ns. The pattern
itself remains; taps of equal delay (a second set of flip-flops taking the complement) would
remove it at the source.

## Trim span short of the need
**What.** rtrim codes 0 to 15 move the load's G from x0.812 to x1.097 of code 10 at tt, 1.35 : 1,
against the x0.80 to x1.15 the corners need with two codes to spare. Steps are 1.0 to 3.0 %.
**Cause.** The slice's capacitance goes 1.52 : 1 over the codes, but the core's gm1 R_eq falls
as its density rises (the same drift that costs 10 % at ss_cold), so G follows C only as C^0.72.
**Fix.** Not yet. Fewer base units a slice widen the span at the cost of the step at code 0.

## No clock: a high current, not the bleed's
**What.** With en high and no clock, the nb_gm unit current sat at 3.4 times (tt) and 0.6 times
(ff_hot) its clocked value, not at the bleed's 0.15 %.
**Cause.** The counter stops with three slices joined to s2. Their 2.7 pF with the 23 kohm bleed
remove M2's degeneration below a few MHz, and the loop runs on its high-frequency gain.
**Fix.** Not yet; the current is defined and non-zero, as R18 asks, and settles after the clock
arrives. Parking every slice in reset while the clock is absent would need a clock detector.

## Dead after a 10 us ramp at ss_cold
**What.** After the 10 us supply ramp (clock arriving 200 ns before its end) the reference
stayed at zero current at ss_cold; the 10 ns ramp and en started it.
**Cause.** The one-shot start-up relied on XCS coupling sx up with the supply; a 10 us ramp
couples nothing and sx stayed low.
**Fix.** A weak always-on pull-up on sx (pfet_01v8 0.42/8) keeps the start-up armed until the
core's current lifts nr, so it kicks whenever the current is near zero.
