# qmux

Two one-hot 4:1 transmission-gate muxes with the differential swap pick the quadrant at the
polyphase filter's low common mode (0 V). There the NMOS half has at least 0.45 V of overdrive
at ss_cold, where a 0.9 V common mode would leave both halves off (R6). The PMOS half is kept at
1 um, since it is off at 0 V.

| select | mx_p, mx_n |
|---|---|
| s0 | i_p, i_n |
| s1 | q_p, q_n |
| s2 | i_n, i_p |
| s3 | q_n, q_p |

A dummy mux, rotated by one quadrant, drives a replica of the gm input, so every ppf output sees
one on switch into one equal load whatever the code. The replica is the gm cell's coupling MIM
and gate resistor with a kit nfet_01v8 at 0 V whose width makes its gate capacitance equal to
the pair's effective one. The width ratio is fitted on the cascoded gm
(sizing/size_qmux.py) and follows the pair's degeneration: the first gm, with 296 ohm between
its sources, needed 1.107 and the cascoded one 1.44. The qmux_gmin bench compares the real gm
input with the replica through the mux itself.

The budget is w Ron Cload <= 0.1 at ss_cold and 1.25 GHz, so that a 5 % mismatch of Ron moves a
quadrant by at most 0.3 degrees.
