* Bias of a block bench: the real reference and sclk, clocked from a 50 ohm reference source of
* their own, 1 pF on each pin for the polyphase filter that shares them in the IP.
.subckt refbias vdd vss en enb rt3 rt2 rt1 rt0 range_lo nb_gm nb_load nb_buf vcmi
+ params: f=1.25e9
Xsrc ck_p ck_n ckr_p ckr_n vss refclk f={f}
Cpp ck_p vss 1p
Cpn ck_n vss 1p
Xk vdd vss ck_p ck_n en enb p1 p2 p3 p4 p5 p6 p7 p8 sclk
Xb vdd vss en enb rt3 rt2 rt1 rt0 range_lo p1 p2 p3 p4 p5 p6 p7 p8 nb_gm nb_load nb_buf vcmi bias
.ends refbias
