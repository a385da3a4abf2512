* qmux: quadrant mux of the novtank phase rotator (SKY130, sky130A).
* Two one-hot 4:1 transmission-gate muxes with the differential swap, at the low common mode
* of the ppf (vcmp = 0 V), plus a replica mux into dummy loads that keeps every ppf output
* equally loaded in every code.
*
* Ports (in order): vdd vss i_p q_p i_n q_n s0 s1 s2 s3 s0b s1b s2b s3b mx_p mx_n
*   i_p q_p i_n q_n  ppf outputs (q_p lags i_p by 90 deg), DC at vcmp = 0 V
*   s0..s3           one-hot quadrant selects (high = selected), s0b..s3b their complements
*   mx_p, mx_n       to the gm input: k=0 (i_p, i_n), k=1 (q_p, q_n), k=2 (i_n, i_p), k=3 (q_n, q_p)
*
* Budget (architecture section 5, R6): w Ron Cload <= 0.1 at ss_cold, 1.25 GHz, so a 5 % Ron
* mismatch moves a quadrant <= 0.3 deg. At 0 V CM the NMOS half has VGS = vdd - 0.15 V at the
* top of the swing (>= 0.45 V overdrive at ss_cold); the PMOS half is off there (VSG ~ 0) and is
* kept at 1 um (TG form, little capacitance).
* Load balance: the dummy mux dp/dn is the main mux rotated by one quadrant (dp takes what mx_p
* takes in code k+1), so each ppf output drives exactly one on switch into one equal load
* (the gm input or its replica) whatever the code; without it the selected pair alone carries the
* gm input and the ppf quadrature moves by degrees (nodal calc; about 0.04 deg per fF of unequal load).
* Replica of the gm input on dp/dn (cells/gm.spice): the same coupling MIM (w 10) in series with
* the same res_high_po (w 0.35 l 3.05) to an AC ground, and a kit nfet_01v8 for the gate. The gm
* gate sits at vcmi with the pair in saturation and its source degenerated; no port brings vcmi
* here and a biased replica would need a tail current, so the replica gate sits at 0 V (device
* off) and its width is scaled so that its gate capacitance equals the pair's effective one.
* The width ratio is fitted on the cascoded gm (sizing/size_qmux.py): benches/qmux_gmin.sp
* compares the two through the mux itself, within 1.2 fF at tt, ss_cold and ff_hot, whatever the
* tank phase (-46 to +52 deg at tt). The ratio follows the pair's degeneration: the first gm,
* with 296 ohm between its sources, needed 1.107.
* Junctions: ad = as = 0.29 W um^2, pd = ps = 2 (W + 0.29) um (one finger); the nf=8 replica
* device: ad = as = 0.29 W, pd = ps = 2 W + 0.58 nf (as in cells/gm.spice).
* Sizes: sizing/size_qmux.py (ss_cold gm/ID table, nfet_01v8 L 0.15).
.subckt qmux vdd vss i_p q_p i_n q_n s0 s1 s2 s3 s0b s1b s2b s3b mx_p mx_n
* NMOS halves: W 9.5 um, Ron <= 98 ohm at ss_cold (table), wRC ~ 0.09 into ~116 fF (estimate)
* main mux, mx_p
XN1 mx_p s0 i_p vss sky130_fd_pr__nfet_01v8 w=9.5 l=0.15 nf=1 ad=2.755 as=2.755 pd=19.58 ps=19.58
XP1 mx_p s0b i_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 mx_p s1 q_p vss sky130_fd_pr__nfet_01v8 w=9.5 l=0.15 nf=1 ad=2.755 as=2.755 pd=19.58 ps=19.58
XP2 mx_p s1b q_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN3 mx_p s2 i_n vss sky130_fd_pr__nfet_01v8 w=9.5 l=0.15 nf=1 ad=2.755 as=2.755 pd=19.58 ps=19.58
XP3 mx_p s2b i_n vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN4 mx_p s3 q_n vss sky130_fd_pr__nfet_01v8 w=9.5 l=0.15 nf=1 ad=2.755 as=2.755 pd=19.58 ps=19.58
XP4 mx_p s3b q_n vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* main mux, mx_n (swapped)
XN5 mx_n s0 i_n vss sky130_fd_pr__nfet_01v8 w=9.5 l=0.15 nf=1 ad=2.755 as=2.755 pd=19.58 ps=19.58
XP5 mx_n s0b i_n vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN6 mx_n s1 q_n vss sky130_fd_pr__nfet_01v8 w=9.5 l=0.15 nf=1 ad=2.755 as=2.755 pd=19.58 ps=19.58
XP6 mx_n s1b q_n vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN7 mx_n s2 i_p vss sky130_fd_pr__nfet_01v8 w=9.5 l=0.15 nf=1 ad=2.755 as=2.755 pd=19.58 ps=19.58
XP7 mx_n s2b i_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN8 mx_n s3 q_p vss sky130_fd_pr__nfet_01v8 w=9.5 l=0.15 nf=1 ad=2.755 as=2.755 pd=19.58 ps=19.58
XP8 mx_n s3b q_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dummy mux, dp (main mux rotated by one quadrant)
XN9 dp s0 q_p vss sky130_fd_pr__nfet_01v8 w=9.5 l=0.15 nf=1 ad=2.755 as=2.755 pd=19.58 ps=19.58
XP9 dp s0b q_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN10 dp s1 i_n vss sky130_fd_pr__nfet_01v8 w=9.5 l=0.15 nf=1 ad=2.755 as=2.755 pd=19.58 ps=19.58
XP10 dp s1b i_n vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN11 dp s2 q_n vss sky130_fd_pr__nfet_01v8 w=9.5 l=0.15 nf=1 ad=2.755 as=2.755 pd=19.58 ps=19.58
XP11 dp s2b q_n vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN12 dp s3 i_p vss sky130_fd_pr__nfet_01v8 w=9.5 l=0.15 nf=1 ad=2.755 as=2.755 pd=19.58 ps=19.58
XP12 dp s3b i_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dummy mux, dn
XN13 dn s0 q_n vss sky130_fd_pr__nfet_01v8 w=9.5 l=0.15 nf=1 ad=2.755 as=2.755 pd=19.58 ps=19.58
XP13 dn s0b q_n vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN14 dn s1 i_p vss sky130_fd_pr__nfet_01v8 w=9.5 l=0.15 nf=1 ad=2.755 as=2.755 pd=19.58 ps=19.58
XP14 dn s1b i_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN15 dn s2 q_p vss sky130_fd_pr__nfet_01v8 w=9.5 l=0.15 nf=1 ad=2.755 as=2.755 pd=19.58 ps=19.58
XP15 dn s2b q_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN16 dn s3 i_n vss sky130_fd_pr__nfet_01v8 w=9.5 l=0.15 nf=1 ad=2.755 as=2.755 pd=19.58 ps=19.58
XP16 dn s3b i_n vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dummy loads: replica of the gm input (cells/gm.spice XC1, XRB1, XM1)
* coupling MIM as in the gm (200 fF, top plate on the gate side)
XCD1 gdp dp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCD2 gdn dn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* gate bias resistor as in the gm (about 4 kohm); vss stands for vcmi, which is an AC ground
* for the differential signal
XRD1 gdp vss vss sky130_fd_pr__res_high_po w=0.35 l=3.05
XRD2 gdn vss vss sky130_fd_pr__res_high_po w=0.35 l=3.05
* gate capacitance: nfet_01v8 l 0.15 nf 8 like the pair, off at 0 V, its width scaled from the
* pair's 42 um to the pair's effective gate capacitance (sizing/size_qmux.py)
XMD1 vss gdp vss vss sky130_fd_pr__nfet_01v8 w=60.5 l=0.15 nf=8 ad=17.545 as=17.545 pd=125.64 ps=125.64
XMD2 vss gdn vss vss sky130_fd_pr__nfet_01v8 w=60.5 l=0.15 nf=8 ad=17.545 as=17.545 pd=125.64 ps=125.64
* estimated wire load, replica: the mx wire (10 fF, as CWmxp) and the gm's own input wire (5 fF)
CWdp dp vss 15f
CWdn dn vss 15f
* estimated wire load: mx to the gm input 10 fF, selects from ctl 5 fF each
CWmxp mx_p vss 10f
CWmxn mx_n vss 10f
CWs0 s0 vss 5f
CWs1 s1 vss 5f
CWs2 s2 vss 5f
CWs3 s3 vss 5f
CWs0b s0b vss 5f
CWs1b s1b vss 5f
CWs2b s2b vss 5f
CWs3b s3b vss 5f
.ends qmux
