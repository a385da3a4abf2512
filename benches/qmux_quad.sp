qmux quadrant steps: ppf, ctl and qmux from the clock pins to mx, code stepped 0-1-2-3
* figures and set-up: doc/benches.md
.param range_lo=0
.param fclk={1.25e9 - range_lo*0.1875e9}
.csparam fclk={fclk}
.include benches/lib/refclk.spice
.include benches/lib/pindrv.spice
.include benches/lib/coil.spice
.include benches/lib/gmbias.spice
Vdd vdd 0 {vdd}
Vlo lo 0 0
* quadrants from 14 ns, after the gm's input coupling has settled
Vq0 lq0 0 pwl(0 0 18n 0 18.05n {vdd} 22n {vdd} 22.05n 0 26n 0 26.05n {vdd})
Vq1 lq1 0 pwl(0 0 22n 0 22.05n {vdd})
Xs clk_p clk_n ref_p ref_n 0 refclk f={1.25e9-range_lo*0.1875e9} tr2080=50p t0=0
Xppf clk_p clk_n 0 i_p q_p i_n q_n 0 ppf
Xmux vdd 0 i_p q_p i_n q_n s0 s1 s2 s3 s0b s1b s2b s3b mx_p mx_n qmux
Xdq1 lq1 pq1 vdd 0 pindrv
Xdq0 lq0 pq0 vdd 0 pindrv
Xdlo lo plo vdd 0 pindrv
Xdhi vdd pen vdd 0 pindrv
Xctl vdd 0 pq1 pq0 plo plo plo plo plo plo plo plo plo plo plo pen
+ s0 s1 s2 s3 s0b s1b s2b s3b g5 g4 g3 g2 g1 g0 gc3 gc2 gc1 gc0 gr enb ctl
* the gm and its tank, the gm biased from tt currents (the reference's start-up is not this
* bench's question); sclk loads the clock pins as in the IP
Vl vddl vdd 0
Xk vdd 0 clk_p clk_n pen enb p1 p2 p3 p4 p5 p6 p7 p8 sclk
Xgb vdd 0 nbg vcmi gmbias range_lo={range_lo}
Xg vdd 0 mx_p mx_n vcmi nbg pen enb tp tn gm
* nb_load, unused by the load, at vss as the bias block holds it
Xl vddl 0 tp tn 0 plo pen enb load
Xc tp tn 0 coil fc={fclk}
XCT tp tn sky130_fd_pr__cap_mim_m3_1 w=20.7 l=20.7
.save v(ref_p) v(ref_n) v(mx_p) v(mx_n)
.tran 5p {26.8n + 4/fclk + 20p}
.control
run
linearize v(ref_p) v(ref_n) v(mx_p) v(mx_n)
let t = time
let vr = v(ref_p) - v(ref_n)
let vm = v(mx_p) - v(mx_n)
let tw = 4/fclk
let d = vector(4)
let k = 0
while k < 4
  let t1 = 14.8e-9 + 4e-9*k
  let hw = (t ge t1) * (t le t1+tw) * (1 - cos(2*pi*(t-t1)/tw))
  let cw = cos(2*pi*fclk*t)*hw
  let sw = sin(2*pi*fclk*t)*hw
  let zr = mean(vr*cw) - j(mean(vr*sw))
  let zm = mean(vm*cw) - j(mean(vm*sw))
  let d[k] = ph(zr/zm)*180/pi
  if k = 0
    let mx_amp_mv = 2000*mag(zm)/mean(hw)
  end
  let k = k + 1
end
let s = vector(4)
let s[0] = d[1] - d[0]
let s[1] = d[2] - d[1]
let s[2] = d[3] - d[2]
let s[3] = d[0] - d[3]
let s = s - 360*floor(s/360)
let qstep01_deg = s[0]
let qstep12_deg = s[1]
let qstep23_deg = s[2]
let qstep30_deg = s[3]
let qstep_err_deg = vecmax(abs(s - 90))
echo "qstep01_deg = $&qstep01_deg"
echo "qstep12_deg = $&qstep12_deg"
echo "qstep23_deg = $&qstep23_deg"
echo "qstep30_deg = $&qstep30_deg"
echo "qstep_err_deg = $&qstep_err_deg"
echo "mx_amp_mv = $&mx_amp_mv"
.endc
.end
