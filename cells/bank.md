# bank: the 6-bit switched-MIM bank

The bank sets the phase inside a quadrant. Its 63 units hang across the tank, and a unit that is
on adds its series MIM pair to the differential capacitance, so more units give more delay. Bit k
is 2^k separate unit instances, each with its own mismatch draw. The bank is the drawn core of
the IP (layout/bank.py, doc/bank-layout.md).

| pin | function |
|---|---|
| tank_p, tank_n | tank nodes, the MIMs' top plates |
| vss | ground, the pull-downs' sources |
| g5 to g0 | bit gates, high is on |

## Unit

Each unit has one MIM from each tank node, with the top plate at the tank node. The bottom
plates are joined by one NMOS switch, and two small NMOS pull the bottom plates to vss, so they
conduct only while the unit is on. Off, the plates float (design review R1).

The budget comes from architecture sections 3 and 5 (design review R1, R2). The differential
step a unit is dC = Cu/2 - Coff, about 10.7 fF, so the span of 63 units is about 0.675 pF. The
switch's Ron is sized so that all 63 units on add at most 3 % of G = 2.75 mS at 1.25 GHz at
ss_cold, and the bank off loses at most 1 % of G. Sizes come from sizing/size_bank.py.

## Pull-down timing

The pull-downs' gates take the bit's gate through a res_high_po into the pull-downs and the
drawn gd line (33 to 165 fF of wiring), a time constant of about 1.15 ns. The pull-downs
therefore turn off about 1 ns after the switch, so the switch's channel charge at turn-off
(about 16 fC, which would leave -0.24 V on each plate) drains to vss instead of staying on the
floating plates. At turn-on they join about 1 ns late, which is harmless because the switch
already ties the plates together.

## Wake

The control block holds every gate high while en is low and for about 19 ns after en rises,
after a power-down of any length, so all plates sit at vss while the tank common mode falls to
its running value. At power-up with en high it holds them again for a few nanoseconds each time
the supply has risen by about 0.1 V since the hold last ended, whatever the ramp time
(cells/ctl.md), so the plates never keep more than the last such step of the common mode. When
released, the plates are at their resting level (junction and pull-down leakage to vss).
Without the hold, a
0.5 V fall of the tank common mode left the floating plates near -0.38 V for microseconds, and
the code-0 phase was 15.7 deg (1.25 GHz) from its recovered value 45 ns after en rose (whole
bench, tt). A 500 kohm bleed per plate cost 0.8 % of G and 2 fF of Coff and was not kept.
benches/bank_wake.sp shows the hold with the real ctl.
