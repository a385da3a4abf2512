ppf harmonics: 3rd harmonic against the fundamental at i_p and q_p, real-edge source
* figures and set-up: doc/benches.md
.param range_lo=0
.param fclk={1.25e9 - range_lo*0.1875e9}
.param tedge=50p
.csparam fclk={fclk}
.include benches/lib/refclk.spice
.include benches/lib/pindrv.spice
Vdd vdd 0 {vdd}
Vlo lo 0 0
Xs clk_p clk_n ref_p ref_n 0 refclk f={fclk} tr2080={tedge} t0=0
Xppf clk_p clk_n 0 i_p q_p i_n q_n 0 ppf
Xmux vdd 0 i_p q_p i_n q_n s0 s1 s2 s3 s0b s1b s2b s3b mx_p mx_n qmux
Xdq1 lo pq1 vdd 0 pindrv
Xdq0 lo pq0 vdd 0 pindrv
Xdlo lo plo vdd 0 pindrv
Xdhi vdd pen vdd 0 pindrv
Xctl vdd 0 pq1 pq0 plo plo plo plo plo plo plo plo plo plo plo pen
+ s0 s1 s2 s3 s0b s1b s2b s3b g5 g4 g3 g2 g1 g0 gc3 gc2 gc1 gc0 gr enb ctl
XCG1 mx_p 0 sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33
XCG2 mx_n 0 sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33
.save v(ref_p) v(i_p) v(i_n) v(q_p) v(q_n)
.tran 1p {4n + 8/fclk + 20p}
.control
run
linearize v(ref_p) v(i_p) v(i_n) v(q_p) v(q_n)
let t = time
let t1 = 4e-9
let tw = 8/fclk
let hw = (t ge t1) * (t le t1+tw) * (1 - cos(2*pi*(t-t1)/tw))
let c1 = cos(2*pi*fclk*t)*hw
let s1 = sin(2*pi*fclk*t)*hw
let c3 = cos(6*pi*fclk*t)*hw
let s3 = sin(6*pi*fclk*t)*hw
let vr = v(ref_p)
let vip = v(i_p)
let vqp = v(q_p)
let vi = v(i_p) - v(i_n)
let vq = v(q_p) - v(q_n)
let h3_src_db = db(mean(vr*c3) - j(mean(vr*s3))) - db(mean(vr*c1) - j(mean(vr*s1)))
let h3_ip_db = db(mean(vip*c3) - j(mean(vip*s3))) - db(mean(vip*c1) - j(mean(vip*s1)))
let h3_qp_db = db(mean(vqp*c3) - j(mean(vqp*s3))) - db(mean(vqp*c1) - j(mean(vqp*s1)))
let zi1 = mean(vi*c1) - j(mean(vi*s1))
let zi3 = mean(vi*c3) - j(mean(vi*s3))
let zq1 = mean(vq*c1) - j(mean(vq*s1))
let zq3 = mean(vq*c3) - j(mean(vq*s3))
let psi_i = ph(zi3) - 3*ph(zi1)
let psi_q = ph(zq3) - 3*ph(zq1)
let xdly_i_deg = (mag(zi3)/mag(zi1))*sin(psi_i)*180/pi
let xdly_q_deg = (mag(zq3)/mag(zq1))*sin(psi_q)*180/pi
let xalt_deg = (xdly_q_deg - xdly_i_deg)/2
let p1 = zi1 + j(zq1)
let h3_pos_db = db(zi3 + j(zq3)) - db(p1)
let h3_neg_db = db(zi3 - j(zq3)) - db(p1)
echo "h3_src_db = $&h3_src_db"
echo "h3_ip_db = $&h3_ip_db"
echo "h3_qp_db = $&h3_qp_db"
echo "xdly_i_deg = $&xdly_i_deg"
echo "xdly_q_deg = $&xdly_q_deg"
echo "xalt_deg = $&xalt_deg"
echo "h3_pos_db = $&h3_pos_db"
echo "h3_neg_db = $&h3_neg_db"
.endc
.end
