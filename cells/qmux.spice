* qmux: quadrant mux with swap and a replica load (cells/qmux.md)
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
