# bias: the clocked constant-gm reference

The reference sets the load's conductance, so it must follow the bank's step over the corners
rather than a poly resistor (architecture section 4, design review R11). Its resistor is a
switched capacitor, R_eq = 1/(f C_slice), built from copies of the bank unit and clocked by the
reference clock through sclk.

## Core

A PMOS beta multiplier with K = 4. M1 (14 fingers of 2.75 um, pfet_01v8_lvt L 0.35) is diode
connected like the load and runs at the load's density, about 11 uA a finger at tt. M2 (56
fingers) sits above the resistor with the cascode MC2 on its drain. Every ratioed PMOS has its
well on its source.

The core's G follows 1/R_eq only if the two branches see the same drain voltages, and we found
both mirrors short of that (doc/failures.md, core tracking by its mirrors). The NMOS mirror M3/M4
(lvt, L 1) sits under native cascodes whose gates are on nr, so M3's and M4's drains are at
the same voltage at every corner; M3's branch ends at pg. The cascode gate pcas comes from a
branch of its own: a replica diode of M1 (pgr, about pg) and a wide diode MK below it, fed by a
copy of M4's current. MK runs at about a fifth of MC2's density, which puts M2's drain 0.07 to
0.15 V above pg. At ff_hot the core runs in weak inversion and its current follows M2's drain
voltage through DIBL, so MK's width is the knob that sets the ff_hot corner: a wider MK starves
M2, a denser one lifts G. K = 48/14 gave the load's G about 11 % less than K = 4 with the
same load, but it left the loop's positive feedback so near one that the current took 53 ns to
settle after en at ss_cold; with K = 4 the load has 40 fingers, which puts the corners' needs
between the trim's ends as far as the trim's span allows (doc/failures.md).

On load_g (code 10, `signoff sim` of commit 0d207c4) the load's G R_eq against tt is -0.96 and
-0.86 % at 1.25 GHz and -2.68 and +2.40 % at 1.0625 GHz (ss_cold, ff_hot), and every non-diode
core device keeps at least 143 mV over Vdsat at ss_cold. At ff_hot the lower range's load sits
3.0 % above the needs' ratio, because the core's lower current there puts it deeper in weak
inversion.

The sampling capacitance acts as a capacitor across the resistor at high frequency, where M2
without degeneration would give the loop a gain above one. A 1 pF MIM from pg to s2 makes s2
follow pg there (doc/failures.md).

## The switched-capacitor resistor

Eight slices, each a group of bank units (MIM pair, series switch, plate pull-downs, the
devices of cells/bank.spice) with tank_p on the top node h2. The other side, node n, is sampled
onto s2 and then reset to h2:

| phase (active low, from sclk) | slice k |
|---|---|
| phb k | n joined to s2 (three cycles) |
| phb k+4 | n joined to h2 (three cycles) |

The two windows of a slice are a cycle apart, and the slices are staggered by one cycle, so one
packet C_slice (v(h2) - v(s2)) starts every reference cycle and the ripple sits on the carrier.
The packet depends on nothing earlier than its own window.

A slice holds 19 units always on and 15 trim units, bit k switching 2^k of them on or off. A
trim step is Cu - Coff of one unit (about 23 fF against about 0.9 pF), at most 4.2 % of C at
code 0. The slice's C goes 1.52 : 1 over the codes, but the load's G follows it only as about
C^0.72, because the core's gm1 R_eq falls as its density rises: at tt the codes span x0.81 to
x1.10 of code 10 in steps of 1.0 to 3.0 % (benches/bias_trim.sp).

With the pull-downs on, an on unit's plates sit at vss and the slice's capacitance is mostly
MIM. The bank's step Cu/2 - Coff moves more than the MIM over the corners, and a passive
switched capacitor cannot subtract Coff, so that part of the spread stays with the trim.

## Ripple

One packet starts every reference cycle, so most of the ripple sits on the carrier. sclk's
flip-flops give q and qb as mirror images and every tap carries the same load, so the eight
slice phases open and close within a few ps of the same delay from the reference edge
(sclk_phase_skew, sclk bench: 4.4 ps at tt, 7.8 ps at ss_cold, 4.2 ps at ff_hot). The tail
current then carries almost no pattern at f/8: the per-cycle mean of nb_gm varies by 0.13 mV
pk-pk at tt, against 1.69 mV with the earlier taps (sclk bench, 40 ns). The nb_gm copy's gate
sits behind a pole of about 3 ns (3 kohm, 1 pF MIM), held at vdd with pg in power-down.

## Bleed, start-up and power-down

A res_high_po of about 26 R_eq across the resistor keeps a DC path with the clock stopped, and
the start-up (sx precharged in power-down and held up by a weak PMOS, XMS pulling pcas until
nr turns XMD on) lifts the core out of the zero state, and stays armed while the current is
near zero. Note that without a clock the core does not sit at the
bleed's small current: three slices stay connected to s2, that capacitance removes M2's
degeneration, and the core runs at 0.6 to 3.4 times its clocked current (tt, ff_hot) until the
clock arrives. The bleed is 4 % of the
conductance, so its poly corner moves G by about 1.6 %. In power-down the headers open, pg and
pcas go to vdd and the NMOS gates and outputs to vss.

## Outputs

nb_gm is a cascoded copy of M1 (8 fingers, its gate behind the 3 ns pole) whose cascodes sit on
pcas at M1's density, so the copy's Vsd is within 0.15 V of M1's. The two range fingers have a
header and a cascode of their own, so the other six keep their density in either range. The tail
mirror's unit diode and the gm's tails are lvt: with a regular-Vt unit, nb_gm came within 0.1 V
of pg at ss_cold and left the copy's cascode no headroom.

| pin | at tt, code 10 | note |
|---|---|---|
| nb_gm | 8-finger copy into nfet_01v8_lvt w=7.2 l=0.5 | range_lo = 1 opens the two range fingers' header: 3/4 |
| nb_buf | 50 uA, (vdd - Vgs)/R | unchanged, independent of the trim |
| vcmi | about 170 uA into a short diode | plain 16-finger copy |
| nb_load | vss | unused |

The range ratio of the load is the needs' 0.666, taken from the trim search at tt (the plan's
1.40 / 1.95 mS = 0.718 left the 1.0625 GHz range two codes below the other): f C gives x0.857
with the bleed, and 3/4 of the fingers (30 of 40 in the load) gives the rest.
