# ctl

Static CMOS decodes the quadrant bits into one-hot selects with complements, drives the bank,
ctrim and range gates, and makes enb. It draws no static current.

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
rises with the supply, so the hold is already asserted and ends about 25 ns after the start of
a 10 ns supply ramp at tt (35 ns at ss_cold, 20 ns at ff_hot). These figures come from ctl
alone with en driven through two kit inverters.

Each gate line is driven by a pin inverter, a NAND2 with the inverted hold and two inverters at
fan-out 4. The final stages are sized at ss_cold for 80 ps into their loads (g5 is about
0.52 pF), against the 100 ps row. Every PMOS has L = 0.18 um, which leaks 70 times less at
ff_hot than L = 0.15 um, and Wp/Wn = 5 balances the edges at ss_cold.
