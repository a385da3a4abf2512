* ppf: prefilter, low common-mode coupling and two-stage RC polyphase filter (cells/ppf.md)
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
