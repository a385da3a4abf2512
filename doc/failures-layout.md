# Design failures: drawn bank

The drawn bank is made by layout/bank.py and signed off by signoff/bank.toml. Each entry gives
what failed, its cause and the fix.

## Cut sizes off by one grid step
KLayout flagged every via3 of the MIM arrays (via3.1_b, cuts must be exactly 0.2 um). The
script snapped both corners of a cut to the 5 nm grid on their own, so a cut that started on a
half step rounded one way at the bottom and the other way at the top (0.195 or 0.205 um). Fix:
snap one corner and the size, then add them.

## Via4 stacked on the MIM contacts
Magic reported "MiM cap contact width < 0.32 um" on every unit MIM. Its MIM contact (via3 on
capm) and via4 share the met4 plane and do not stack, so a via4 over the via3 array cuts the
contacts into slivers. Fix: the via3 array stays in the lower part of the top plate and the via4
sits above it.

## Via1 enclosure
KLayout flagged via.5a and m2.5 (0.085 um of met1 and met2 on two adjacent sides) where a via1
landed on a 0.26 um gate track or spine. Fix: every via1 gets 0.32 um square pads on both metals.

## Gate track against the rail of the row below
The lowest gate track of a row and the top vss rail of the row below were 0.14 um apart, and the
via1 pad on the track cut that to 0.11 um (m1.2). Fix: the row pitch went from 10.6 to 10.65 um.

## Bit 0 twice
LVS counted 2 MIMs and 3 NMOS more than the schematic. The ruler sequence gave the centre pair of
cells bit 0 on both cells (64 units). Fix: the centre pair holds bit 0 and the spare dummy.

## Unit bench on the extracted bank
benches/bank_c.sp stopped with "unknown subckt bank_unit". Once the bank is extracted, its flat
netlist replaces cells/bank.spice, which carried bank_unit as well. Fix: bank_unit is drawn as
a cell of its own (the array's unit with its rails joined) and extracted, so the off
capacitance is measured on the layout too.

## Tank buses coupled to each other
The first array had c0 = 509 fF at tt against 227 fF for the schematic. Interleaved met5 stripes
3.1 um wide with 2.7 um gaps ran over all 20 columns, tank_p next to tank_n, and coupled them by
113 fF, which adds straight to the differential code-0 capacitance. Fix: odd columns are mirrored
so that neighbouring columns face tank_p to tank_p and tank_n to tank_n, the stripes are 1.6 um
wide and cover the core only. The coupling fell to 27 fF and c0 to 376 fF.

## Plate parasitics (open)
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

## Gate lines heavier than estimated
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
