ppf quadrature, amplitude balance and loss at the carrier (reference source, qmux load)
* figures and set-up: doc/benches.md
.param range_lo=0
.param tedge=50p
.param fclk={1.25e9 - range_lo*0.1875e9}
.csparam fclk={fclk}
.include benches/lib/refclk.spice
.include benches/lib/pindrv.spice
.include benches/lib/coil.spice
.include benches/lib/gmbias.spice
Vdd vdd 0 {vdd}
Vlo lo 0 0
Xs clk_p clk_n ref_p ref_n 0 refclk f={1.25e9-range_lo*0.1875e9} tr2080={tedge} t0=0
Xppf clk_p clk_n 0 i_p q_p i_n q_n 0 ppf
Xmux vdd 0 i_p q_p i_n q_n s0 s1 s2 s3 s0b s1b s2b s3b mx_p mx_n qmux
* static pins, all low: quadrant 0
Xdq1 lo pq1 vdd 0 pindrv
Xdq0 lo pq0 vdd 0 pindrv
Xdlo lo plo vdd 0 pindrv
Xdhi vdd pen vdd 0 pindrv
Xctl vdd 0 pq1 pq0 plo plo plo plo plo plo plo plo plo plo plo pen
+ s0 s1 s2 s3 s0b s1b s2b s3b g5 g4 g3 g2 g1 g0 gc3 gc2 gc1 gc0 gr enb ctl
* the mux's real load: the gm cell, biased from tt currents (the reference's start-up is not
* this bench's question), its load and the coil, the tank tuned near the carrier by a fixed MIM
* (the dummy mux inside qmux carries a replica of it); sclk loads the clock pins as in the IP
Vl vddl vdd 0
Xk vdd 0 clk_p clk_n pen enb p1 p2 p3 p4 p5 p6 p7 p8 sclk
Xgb vdd 0 nbg vcmi gmbias range_lo={range_lo}
Xg vdd 0 mx_p mx_n vcmi nbg pen enb tp tn gm
* nb_load, unused by the load, at vss as the bias block holds it
Xl vddl 0 tp tn 0 plo pen enb load
Xc tp tn 0 coil fc={fclk}
XCT tp tn sky130_fd_pr__cap_mim_m3_1 w=20.7 l=20.7
.save v(clk_p) v(clk_n) v(i_p) v(i_n) v(q_p) v(q_n)
* measured from 12 ns, after the gm's input coupling has settled
.tran 5p {12n + 8/fclk + 20p}
.control
run
linearize v(clk_p) v(clk_n) v(i_p) v(i_n) v(q_p) v(q_n)
let t = time
let t1 = 12e-9
let tw = 8/fclk
let hw = (t ge t1) * (t le t1+tw) * (1 - cos(2*pi*(t-t1)/tw))
let cw = cos(2*pi*fclk*t)*hw
let sw = sin(2*pi*fclk*t)*hw
let vi = v(i_p) - v(i_n)
let vq = v(q_p) - v(q_n)
let vp = v(clk_p) - v(clk_n)
let zi = mean(vi*cw) - j(mean(vi*sw))
let zq = mean(vq*cw) - j(mean(vq*sw))
let zp = mean(vp*cw) - j(mean(vp*sw))
let lag = ph(zi/zq)*180/pi
let quad_err_deg = lag - 90
let imb_db = db(zq/zi)
let loss_db = db(zp/zi)
let amp_i_mv = 2000*mag(zi)/mean(hw)
let win = (t ge t1) * (t le t1+tw)
let vcm_mv = 1000*mean(v(i_p)*win)/mean(win)
let fclk_ghz = fclk/1e9
echo "fclk_ghz = $&fclk_ghz"
echo "quad_err_deg = $&quad_err_deg"
echo "imb_db = $&imb_db"
echo "loss_db = $&loss_db"
echo "amp_i_mv = $&amp_i_mv"
echo "vcm_mv = $&vcm_mv"
.endc
.end
