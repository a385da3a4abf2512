# Design failures: gm and the range switch

## A wider pair gave less swing
What: with the degeneration cut to 80 ohm, widening the pair from 42 to 64 um (gm/ID 14 to 17)
lowered the tank swing at tt from 84 to 79 mV pk (gm_lin).
Cause: the gate is fed through the coupling MIM, and the wider pair's gate capacitance took
more of the mux's swing than its extra gm gave back.
Fix: the pair stays at gm/ID 14 (42 um) and the coupling MIM goes from 150 to 200 fF. The swing
at ss_cold rose from 60 to 66 mV pk with the larger MIM, and to 76 mV with the l = 0.25 cascode.

## Cascode of minimum length
What: a cascode of l = 0.15 left 45 uS of differential output conductance at ff_hot (gm_rout),
against 20 uS.
Cause: at ff_hot each side carries 0.7 mA and gm/gds of a 0.15 um device is below 8 there.
Fix: cascodes of l = 0.25 at the same width: 9.9 uS at ff_hot.

## Wide-swing cascode bias did not track
What: vcas from a diode over a long triode device (l = 3 to 5) left the pair 34 mV from
saturation at ss_cold with l = 3. With l = 5 the PMOS mirror left saturation at tt, so vcas sat
near vdd and was still rising 27 ns after en.
Cause: the triode device's Vds ran from 0.37 V (ss_cold) to 0.87 V (ff_hot), while the pair's
source, which vcas must follow, only moves from 0.22 to 0.44 V.
Fix: a one-ninth replica of the pair as a follower from vcmi copies the pair's source, and a
5.6 kohm resistor plus a cascode replica diode sit above it. The pair's margin is now 100 mV at
ss_cold and 180 to 240 mV at tt and ff_hot.

## Scratch decks without the runner's ngspice settings
What: an operating point run by hand gave 0.32 mA a side in the tail, where the benches gave
0.45 mA.
Cause: the deck ran outside the run folder, without `ngbehavior=hsa`, which the kit's models
need.
Fix: scratch decks run in a folder holding the runner's .spiceinit.

## Range switch widened without resizing the MIM
What: doubling the range switch's width halved its loss, but the range step fell from 389 to
367 fF at tt (tankfix_c).
Cause: the wider switch adds about 30 fF of off capacitance on each plate, and the step is
Cu/2 - Coff.
Fix: the range MIM grows from 20.34 to 21.14 um a side: 392 fF at tt.

## Gate common mode slower with the larger coupling MIMs
What: the gm gates took 20.0 ns to settle within 1 % at ss_cold (gm_lin), against 13.6 ns with
the first circuit's gm.
Cause: at en, vcmi charges both coupling MIMs and the pair's gates from 0 V, and the 200 fF MIMs
and the wider pair doubled the charge that the vcmi branch's 80 uA had to supply.
Fix: the vcmi branch of the bias block carries 160 uA (two fingers of the same diode, so vcmi
stays where it was): 15.0 ns at ss_cold. At tt it stays at 20 ns, set by the reference's own
settling.

## Replica of the gm input in the quadrant mux
What: after the cascode went in, the mux's replica load was 6.8 to 9.3 fF smaller than the real
gm input (qmux_gmin), against 3 fF.
Cause: the replica's width ratio (1.107 times the pair's width) had been fitted to a pair with
296 ohm between its sources, whose sources follow the gates and hide part of the gate-source
capacitance. With 80 ohm they follow less, so more of it is seen from the mux.
Fix: the ratio is refitted to 1.44 on qmux_gmin: within 1.2 fF at tt, ss_cold and ff_hot.
