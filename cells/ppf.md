# ppf

The front end turns the differential reference clock into four phases. A shunt MIM prefilter at
the pins forms one pole with the 50 ohm source, MIM coupling moves the clock to a low common
mode (vcmp, tied to vss at the top), and a two-stage passive RC polyphase filter in res_high_po
and cap_mim_m3_1 gives i and q, with q_p lagging i_p by 90 degrees.

| port | meaning |
|---|---|
| clk_p, clk_n | reference clock pins, 50 ohm a side, common mode 0.9 V |
| vcmp | low common mode of the filter and the mux (tied to vss) |
| i_p, i_n, q_p, q_n | in-phase and quadrature outputs |
| vss | ground, MIM bottom plates of the prefilter, resistor bodies |

Stage 1 is driven RC-CR. Its in-phase inputs take the coupled clock and its quadrature inputs
sit at AC ground, so its outputs are in exact quadrature for any R and C (design review finding
R4). Stage 2 evens the amplitudes. In both stages output k takes R from input k and C from the
input that lags it by 90 degrees, which passes the sequence in which q lags i. The poles at 1.0
and 1.33 GHz cover both carriers.

Each polyphase resistor is three parallel segments, so that each draws its own mismatch and the
quadrature sigma stays near 0.06 degrees (nodal calculation). The four outputs see equal loads
in every code because the mux carries a replica of the gm input (see qmux.md), and an unequal
load costs about 0.04 degrees of quadrature a femtofarad.

The 3rd harmonic of a clock with real edges leaves a polyphase filter mostly in the
fundamental's own rotation, so its crossing error alternates between I and Q quadrants (R5).
The prefilter, the linear gm pair and the tank take it down, and the rotation bench prints what
is left.
