# ctl

Static CMOS decodes the quadrant bits into one-hot selects with complements, drives the bank,
ctrim and range gates, and makes enb. It draws no static current (ctl_static).

| output | function |
|---|---|
| sK, sKb | quadrant K = 2 q1 + q0 selected, and its complement |
| gK | bK or hold |
| gcK | ctK or hold |
| gr | range_lo or hold |
| enb | not en |

The hold is high while en is low and for about 19 ns after en rises (15 ns at ff_hot, 28 ns at
ss_cold, bank_wake). Every capacitor unit is then on with its plates at vss while the tank
common mode falls from near vdd to its running value, so the off units are released at rest and
their plates do not drift after wake.

The hold's timer is a res_high_po into a MIM whose other plate is vdd. While en is low, a PMOS
refills the timer node within about 2 ns, so the hold lasts its full time after any power-down
longer than that (the same to 0.1 ns after 2 ns and 10 ns of power-down). At power-up the node
rises with the supply, so a ramp fast against the timer finds the hold already asserted.

The tank common mode follows the supply, so a slow power-up with en high needs the plates
clamped until the supply stops rising, which the timer alone cannot do. A supply-rise detector
therefore re-arms a short hold (about 4 ns, its own RC) each time the supply has risen by about
0.1 V since the hold last ended. While the hold is high, a diode-connected PMOS sets a node one
PMOS drop below vdd on a MIM. When the hold ends, that node is held, and a PMOS eight times wider
with the same gate drive carries about e^(dV / n Ut) times its rest current after the supply
rises by dV. Once that current passes a trip current set by 300 kohm, an inverter fills the
short timer. So whatever the ramp time, the last hold ends with at most about one step of the
supply still to come. The ctl_ramp deck as it stood at 82ca6fb, with 50 fF on each output in
place of the next stages (ctl alone, en following vdd through two kit inverters; signoff sim
with tramp swept, on the circuit of this page):

| ramp | tt | ss_cold | ff_hot |
|---|---|---|---|
| 10 ns | +17.5 ns, 0 mV | +25.5 ns, 0 mV | +14.4 ns, 0 mV |
| 100 ns | +7.0 ns, 0 mV | +14.0 ns, 0 mV | +3.7 ns, 0 mV |
| 1 us | -14.0 ns, 25 mV | +6.4 ns, 0 mV | -13.5 ns, 27 mV |
| 3 us | -83 ns, 50 mV | -114 ns, 62 mV | +3.2 ns, 0 mV |
| 100 us | -2.5 us, 45 mV | -3.3 us, 53 mV | -0.9 us, 18 mV |

Each cell is the hold's last end from the ramp's end, then the supply's rise after it. With
its real next stages (bank, tankfix, enb's switches, the mux gates; ctl_ramp now, signoff sim
at 1 us) the hold last ends -22.0, +5.0 and -15.0 ns from the ramp's end with 40, 0 and 30 mV
left (tt, ss_cold, ff_hot); the other ramp times were not rerun with those loads. In
ctl-alone decks of the same set-up at 1 and 10 us (scratch runs, not in the project), the step
between holds above 1 V of supply was 0.04 to 0.12 V. A supply rise of that size in operation
re-arms the short hold too, which turns every unit on for a few nanoseconds (not run on the
whole circuit); a fall does not. At rest nothing conducts but the wide PMOS's rest current, and
its node only leaks towards vdd, away from a trigger.

Each gate line is driven by a pin inverter, a NAND2 with the inverted hold and two inverters at
fan-out 4. The final stages are sized at ss_cold for 80 ps into their loads (g5 is about
0.52 pF), against the 100 ps row. Every PMOS has L = 0.18 um, which leaks 70 times less at
ff_hot than L = 0.15 um, and Wp/Wn = 5 balances the edges at ss_cold.
