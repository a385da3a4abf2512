# Drawn bank

The bank (cells/bank.spice) is the only drawn core of novtank. layout/bank.py draws it with
gdstk into build/layout/bank.gds, together with one unit alone (build/layout/bank_unit.gds) for
the off-capacitance bench. `make layout` runs it, `signoff run signoff/bank.toml` checks both
cells (Magic and KLayout DRC, netgen LVS, extraction, the step per unit at three corners and the
planted fault), and `python3 layout/plot.py` redraws doc/bank_layout.png from the GDS.

![bank layout](bank_layout.png)

## Floorplan

The 63 units sit in an 8 x 8 core with one spare cell, inside a ring of 36 dummy cells. A cell is
11.66 x 10.65 um. Cells that are point-symmetric about the centre carry the same bit, so every
bit's centroid is the array's centre (bit 0, a single unit, sits next to it and the spare cell
is its mirror). The pairs are handed out by distance from the centre in ruler order
(5 4 5 3 5 4 5 2 ...), which spreads every bit from the centre to the edge. Bits by row, top row
first, d the spare:

    5 3 2 5 4 5 5 4
    5 3 4 4 5 5 5 4
    5 5 5 3 5 4 3 4
    5 5 5 5 d 4 2 1
    1 2 4 0 5 5 5 5
    4 3 4 5 3 5 5 5
    4 5 5 5 4 4 3 5
    4 5 5 4 5 2 3 5

Odd columns are mirrored, so neighbouring columns face tank_p MIM to tank_p MIM and tank_n to
tank_n. A dummy cell is the unit's MIM pair alone, with both plates tied to vss, which LVS drops
as shorted devices.

## Unit

The two MIMs (tank_p on the left, tank_n on the right in an unmirrored cell) sit over the
transistors. The series switch lies along x with its gate in the middle, the pa contacts above
and pb below. Each contact has its own li finger out to a met1 strip held 0.42 um off the gate,
because a solid li strip and a met1 strip next to the gate coupled pa to pb by 2.1 fF. Three
via1 and three via2 cuts take each strip up to a small met3 tab of its MIM's bottom plate. The pb
stack climbs to met3 over its own strip, so only its met3 tab crosses the pa strip. The two
pull-downs sit at the switch's right end, their gates joined by a poly spine, with the tap rails
(met1, vss) above and below. The top plates are 1.55 um wide on met4, held in from the capm edge
to cut their fringe onto the bottom plate, which adds to Cu and so to the on-state loss. Each
sits 0.3 um from the capm edge on the side its tank stripe comes from (1.8 um on the other), so
the met5 stub to its via4 crosses little of the bottom plate.

## Routing

| net | layer | path |
|---|---|---|
| g5..g0, gd5..gd0 | met1 | up to 12 tracks under each core row, only for the bits the row holds, met2 stubs up to the gate heads |
| g5..g0 | met2 | spines at the left edge, down to the gate-delay resistors |
| gd5..gd0 | met2 | spines at the right edge, down to the gate-delay resistors |
| vss | met1, met2 | two rails per row, a spine at the far left |
| tank_p, tank_n | met5 | one 1.6 um stripe in each gap between facing columns, combed from a bus above (tank_p) and below (tank_n), a via4 stub onto every top plate |

The six res_high_po (w = 0.35 um, straight, 5.2 to 33 um long) lie under the array with one
shared rpm, psdm and npc block. Their gd ends line up next to the gd spines, so the long met1 runs
to the left spines are on the driven g lines and the gd lines stay short.

## Ports

| port | layer | where |
|---|---|---|
| tank_p | met5 | bus above the array |
| tank_n | met5 | bus below the array |
| vss | met2 | left spine |
| g5..g0 | met2 | left spines |

The bit-5 plate that benches/bank_wake.sp probes (xu5_00/pa) carries a met3 label.

## Figures

Area of the drawn bank: 15,256 um^2 (125.2 x 121.9 um with the resistors). benches/bank_c.sp on the extracted bank against the schematic without wire loads:

| figure | tt extracted | tt schematic | ss_cold extracted | ff_hot extracted |
|---|---|---|---|---|
| dc_ff (fF) | 10.00 | 10.84 | 12.08 | 8.21 |
| coff_ff (fF) | 4.98 | 3.60 | 5.38 | 4.54 |
| c0_ff (fF) | 347 | 227 | 372 | 319 |
| g_on_pct (% of G) | 2.26 | 2.12 | 3.02 | 1.82 |
| g_off_pct (% of G) | 0.058 | 0.067 | 0.073 | 0.042 |
| ron_ohm | 71.3 | 72.1 | 70.0 | 79.0 |

The off capacitance and the on-state loss at ss_cold are over their limits (signoff/pending).
Of the 120 fF that the layout adds to code 0 at tt, about 87 fF is the 63 units' extra off
capacitance and the rest is the tank wiring to vss and between the tank nodes.
The extracted bank holds 400 devices and about 1,700 capacitors, so benches that simulate it run
slower: benches/bank_wake.sp (two banks) took 2 min 42 s at tt against 1 min 41 s on the
schematic.
The extraction is capacitance only, so contact and via resistance are not in ron_ohm.

Extracted wiring capacitance of the bank's nets (all of a net's coupling, devices excluded):

| net | bit 0 | bit 1 | bit 2 | bit 3 | bit 4 | bit 5 |
|---|---|---|---|---|---|---|
| g (fF) | 38 | 53 | 72 | 93 | 130 | 179 |
| gd (fF) | 33 | 46 | 59 | 98 | 132 | 165 |

tank_p carries 135 fF and tank_n 125 fF besides the units' MIMs (70 and 54 fF of it to vss,
4 fF between them, the rest mostly onto the bottom plates).

## Pull-down gate delay

The gate lines are far heavier than a schematic estimate would suggest. Every bit's units spread
over the whole array, so its lines cross all eight rows, and the gd spines run side by side at
the right edge (gd5 couples 39 fF to gd4 and 36 fF to gd3). The gd wiring is therefore the gate
delay's capacitor, and each bit has its own resistor for a time constant of 1.15 ns at tt with
no padding MIM:

| bit | gd node (fF) | resistor l (um) | R (kOhm) |
|---|---|---|---|
| 5 | 188 | 5.2 | 6.1 |
| 4 | 144 | 7.1 | 8.0 |
| 3 | 104 | 10.1 | 11.0 |
| 2 | 62 | 17.6 | 18.5 |
| 1 | 48 | 23.2 | 24.1 |
| 0 | 34 | 33.0 | 33.9 |

The gd node is the wiring plus 2^(k+1) x 0.36 fF of pull-down gates, and sizing/size_bank.py
prints the lengths from the wiring table above. With one bit switching and the others held, gd
on the extracted bank reaches 63 % of its swing this long after a 50 ps step on g (through
200 Ohm) crosses mid-swing, rising or falling, and the pull-downs are off (gd below 0.5 V) this
long after g falls through mid-swing:

| corner | gd to 63 % (ns) | pull-downs off (ns) |
|---|---|---|
| tt | 1.09 to 1.24 | 1.44 to 1.58 |
| ss_cold | 1.15 to 1.27 | 1.38 to 1.50 |
| ff_hot | 1.00 to 1.17 | 1.43 to 1.59 |

Bits 5 and 4 are the slowest at every corner.

With these resistors benches/ctl_edges.sp reads a static ctl current of 0.45 nA at tt, 0.41 nA at
ss_cold and 125 nA at ff_hot (junction leakage, as on the schematic), against 4.4 to 4.8 uA with
the earlier 50 kOhm resistors, and the g5 edge is 64, 76 and 62 ps (63 ps at tt before). The wake
rows of benches/bank_wake.sp hold at every corner (both benches by signoff sim of 45eb1c1; the
plate is its mean over whole carrier cycles):

| corner | drift after 15 ns (deg) | plate (mV) | hold (ns) |
|---|---|---|---|
| tt | 0.17 | -17.3 | 18.9 |
| ss_cold | 0.18 | -15.4 | 27.8 |
| ff_hot | 0.17 | -20.0 | 14.8 |
