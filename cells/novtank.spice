* novtank: the phase rotator top level (README.md, block diagram)
.subckt novtank vdd vss clk_p clk_n q1 q0 b5 b4 b3 b2 b1 b0 range_lo ct3 ct2 ct1 ct0
+ rt3 rt2 rt1 rt0 en tank_p tank_n out_p out_n
Xppf clk_p clk_n vss i_p q_p i_n q_n vss ppf
Xctl vdd vss q1 q0 b5 b4 b3 b2 b1 b0 range_lo ct3 ct2 ct1 ct0 en
+ s0 s1 s2 s3 s0b s1b s2b s3b g5 g4 g3 g2 g1 g0 gc3 gc2 gc1 gc0 gr enb ctl
Xqmux vdd vss i_p q_p i_n q_n s0 s1 s2 s3 s0b s1b s2b s3b mx_p mx_n qmux
Xgm vdd vss mx_p mx_n vcmi nb_gm en enb tank_p tank_n gm
Xload vdd vss tank_p tank_n nb_load range_lo en enb load
Xsclk vdd vss clk_p clk_n en enb phb1 phb2 phb3 phb4 phb5 phb6 phb7 phb8 sclk
Xbias vdd vss en enb rt3 rt2 rt1 rt0 range_lo phb1 phb2 phb3 phb4 phb5 phb6 phb7 phb8
+ nb_gm nb_load nb_buf vcmi bias
Xbank tank_p tank_n vss g5 g4 g3 g2 g1 g0 bank
Xfix tank_p tank_n vss gc3 gc2 gc1 gc0 gr tankfix
Xbuf vdd vss tank_p tank_n nb_buf en enb out_p out_n buf
* vcmp (the polyphase filter's common mode) is vss: the NMOS halves of the mux conduct best there
.ends novtank
