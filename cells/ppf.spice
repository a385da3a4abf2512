* ppf: clock input front end of the novtank phase rotator (SKY130, sky130A).
* Pin prefilter, AC coupling to a low common mode, and a two-stage passive RC polyphase filter
* that turns the differential reference clock into four phases at 0/90/180/270 degrees.
*
* Ports (in order): clk_p clk_n vcmp i_p q_p i_n q_n vss
*   clk_p, clk_n  reference clock pins (source: 50 ohm per side, CM 0.9 V)
*   vcmp          low common mode of the filter and the quadrant mux (0 to 0.3 V); tie to vss
*                 at the top (a rail holds in power-down with no static current)
*   i_p, i_n      in-phase outputs; q_p, q_n quadrature outputs, q_p LAGS i_p by 90 degrees
*   vss           ground (MIM prefilter bottom plates, resistor bodies)
*
* Budget (architecture section 5; R4, R5, R6): quadrature <= 0.3 deg with mismatch at every
* corner, loss <= 10 dB from the pins, one-pole prefilter of the 50 ohm source with about
* 2.5 pF per pin, outputs at the low CM held in power-down. Load: each output sees the quadrant
* mux, which in every code connects it through one switch to one gm input or its replica in
* the mux (about 31 fF with 5.6 kohm at the carrier, the two within 1.7 fF: benches/qmux_gmin.sp),
* so the four outputs are equally loaded whatever the code (an unequal load on the selected
* pair alone gives degrees of quadrature error, nodal calc; about 0.04 deg per fF).
*
* Topology. Stage 1 is driven RC-CR: its in-phase inputs are the coupled clock (a_ip, a_in),
* its quadrature inputs sit at AC ground (vcmp), so its outputs are in exact quadrature for
* any R and C (R4). Stage 2 evens the amplitudes. In both stages output k takes R from input k
* and C from the input that lags it by 90 degrees (order I+, Q+, I-, Q-), which passes the
* sequence in which Q lags I. Poles 1.0 and 1.33 GHz cover 1.0625 and 1.25 GHz.
* The coupled nodes a_ip/a_in get their DC level from vcmp through XRB1/XRB2 (tau 9 ns).
* MIM top plate (first terminal) on the higher-impedance node, bottom plate on the driven one.
* Each polyphase resistor is three parallel res_high_po segments, w 5.73 um, so that each
* copy draws its own mismatch and the average reaches about 0.18 % (quadrature sigma near
* 0.06 deg, nodal calculation). No MOSFET in this cell.
* Sizes: sizing/size_ppf.py (kit formulas for res_high_po and cap_mim_m3_1, typical).
* Harmonics (R5): the 3rd harmonic of the clock leaves this filter mostly in the fundamental's
* own rotation (benches/ppf_harm.sp: -17 dB against the fundamental at tt, ss_cold, ff_hot,
* 50 ps edges), so it alternates between I and Q quadrants; the tank that follows has to take
* it down further. The prefilter value is a first setting, to be tuned on the whole chain.
.subckt ppf clk_p clk_n vcmp i_p q_p i_n q_n vss
* pin prefilter: 2 x 1.25 pF per pin, one pole with the 50 ohm source near 1.27 GHz (R5)
XCP1 clk_p vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
XCP2 clk_p vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
XCP3 clk_n vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
XCP4 clk_n vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
* input coupling: 2 x 1.5 pF per side, |Z| 42 ohm at 1.25 GHz against ~250 ohm of filter input
XCC1 a_ip clk_p sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
XCC2 a_ip clk_p sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
XCC3 a_in clk_n sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
XCC4 a_in clk_n sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
* DC level of the in-phase island from vcmp: 3 kohm >> 250 ohm (< 0.1 dB), tau 9 ns with XCC
XRB1 a_ip vcmp vss sky130_fd_pr__res_high_po w=1 l=8.05
XRB2 a_in vcmp vss sky130_fd_pr__res_high_po w=1 l=8.05
* stage 1 (pole 1.0 GHz), RC-CR drive: R 3 x 750 ohm in parallel = 250 ohm (matching)
XR1a1 b_ip a_ip vss sky130_fd_pr__res_high_po w=5.73 l=11.94
XR1a2 b_ip a_ip vss sky130_fd_pr__res_high_po w=5.73 l=11.94
XR1a3 b_ip a_ip vss sky130_fd_pr__res_high_po w=5.73 l=11.94
XR1b1 b_qp vcmp vss sky130_fd_pr__res_high_po w=5.73 l=11.94
XR1b2 b_qp vcmp vss sky130_fd_pr__res_high_po w=5.73 l=11.94
XR1b3 b_qp vcmp vss sky130_fd_pr__res_high_po w=5.73 l=11.94
XR1c1 b_in a_in vss sky130_fd_pr__res_high_po w=5.73 l=11.94
XR1c2 b_in a_in vss sky130_fd_pr__res_high_po w=5.73 l=11.94
XR1c3 b_in a_in vss sky130_fd_pr__res_high_po w=5.73 l=11.94
XR1d1 b_qn vcmp vss sky130_fd_pr__res_high_po w=5.73 l=11.94
XR1d2 b_qn vcmp vss sky130_fd_pr__res_high_po w=5.73 l=11.94
XR1d3 b_qn vcmp vss sky130_fd_pr__res_high_po w=5.73 l=11.94
* stage 1 C 636 fF = 1/(2 pi 1.0 GHz 250 ohm), from the input that lags by 90 degrees
XC1a b_ip vcmp sky130_fd_pr__cap_mim_m3_1 w=17.69 l=17.69
XC1b b_qp a_in sky130_fd_pr__cap_mim_m3_1 w=17.69 l=17.69
XC1c b_in vcmp sky130_fd_pr__cap_mim_m3_1 w=17.69 l=17.69
XC1d b_qn a_ip sky130_fd_pr__cap_mim_m3_1 w=17.69 l=17.69
* stage 2 (pole 1.33 GHz): R 3 x 750 ohm in parallel = 250 ohm
XR2a1 i_p b_ip vss sky130_fd_pr__res_high_po w=5.73 l=11.94
XR2a2 i_p b_ip vss sky130_fd_pr__res_high_po w=5.73 l=11.94
XR2a3 i_p b_ip vss sky130_fd_pr__res_high_po w=5.73 l=11.94
XR2b1 q_p b_qp vss sky130_fd_pr__res_high_po w=5.73 l=11.94
XR2b2 q_p b_qp vss sky130_fd_pr__res_high_po w=5.73 l=11.94
XR2b3 q_p b_qp vss sky130_fd_pr__res_high_po w=5.73 l=11.94
XR2c1 i_n b_in vss sky130_fd_pr__res_high_po w=5.73 l=11.94
XR2c2 i_n b_in vss sky130_fd_pr__res_high_po w=5.73 l=11.94
XR2c3 i_n b_in vss sky130_fd_pr__res_high_po w=5.73 l=11.94
XR2d1 q_n b_qn vss sky130_fd_pr__res_high_po w=5.73 l=11.94
XR2d2 q_n b_qn vss sky130_fd_pr__res_high_po w=5.73 l=11.94
XR2d3 q_n b_qn vss sky130_fd_pr__res_high_po w=5.73 l=11.94
* stage 2 C 479 fF = 1/(2 pi 1.33 GHz 250 ohm), from the input that lags by 90 degrees
XC2a i_p b_qp sky130_fd_pr__cap_mim_m3_1 w=15.32 l=15.32
XC2b q_p b_in sky130_fd_pr__cap_mim_m3_1 w=15.32 l=15.32
XC2c i_n b_qn sky130_fd_pr__cap_mim_m3_1 w=15.32 l=15.32
XC2d q_n b_ip sky130_fd_pr__cap_mim_m3_1 w=15.32 l=15.32
* estimated wire load: pins to the prefilter 10 fF, outputs to the quadrant mux 10 fF, vcmp 5 fF
CWclkp clk_p vss 10f
CWclkn clk_n vss 10f
CWip i_p vss 10f
CWqp q_p vss 10f
CWin i_n vss 10f
CWqn q_n vss 10f
CWvcmp vcmp vss 5f
.ends ppf
