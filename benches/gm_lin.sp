gm_lin: gm pair + diode load + coil + a fixed MIM at the carrier: swing, 3rd harmonic, tail, wake
* figures and set-up: doc/benches.md
.include benches/lib/pindrv.spice
.include benches/lib/coil.spice
.include benches/lib/refclk.spice
.include benches/lib/refbias.spice
.param range_lo=0
.param code=14
.param fc={1.25e9 - range_lo*0.1875e9}
.param cfix={range_lo > 0.5 ? 25.0 : 20.7}
.csparam fcv={fc}
.param vin=75m
.param c3={floor(code/8)} c2={floor(code/4)-2*floor(code/8)}
.param c1={floor(code/2)-2*floor(code/4)} c0={code-2*floor(code/2)}
Vdd vdd 0 {vdd}
Vl vddl vdd 0
Ven len 0 pwl(0 0 2n 0 2.05n {vdd})
Venb lenb 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
Vr3 l3 0 {vdd*c3}
Vr2 l2 0 {vdd*c2}
Vr1 l1 0 {vdd*c1}
Vr0 l0 0 {vdd*c0}
Vrl lrl 0 {vdd*range_lo}
Xd1 len en vdd 0 pindrv
Xd2 lenb enb vdd 0 pindrv
Xd3 l3 rt3 vdd 0 pindrv
Xd4 l2 rt2 vdd 0 pindrv
Xd5 l1 rt1 vdd 0 pindrv
Xd6 l0 rt0 vdd 0 pindrv
Xd7 lrl rl vdd 0 pindrv
Xb vdd 0 en enb rt3 rt2 rt1 rt0 rl nbg nbl nbb vcmi refbias f={fc}
XMB vdd nbb 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
Vip sp 0 sin(0 {vin} {fc})
Vin sn 0 sin(0 {-vin} {fc})
Rmp sp mxp 300
Rmn sn mxn 300
Xg vdd 0 mxp mxn vcmi nbg en enb tp tn gm
Xl vddl 0 tp tn nbl rl en enb load
Xc tp tn 0 coil fc={fc}
XCT tp tn sky130_fd_pr__cap_mim_m3_1 w={cfix} l={cfix}
.tran 1p 30n 0 2p
.control
set noaskquit
run
let gcm = (v(xg.gp) + v(xg.gn))/2
meas tran gfin avg gcm from=28n to=30n
let w = time ge 2n
let gs = (vecmax(w * (abs(gcm - gfin) gt 0.01*gfin) * time) - 2e-9)*1e9
echo "gcm_settle_ns = $&gs"
meas tran itl avg i(vl) from=26n to=30n
let itm = -itl*1e3
echo "i_tail_ma = $&itm"
meas tran vcm avg v(tp) from=26n to=30n
echo "v_cm = $&vcm"
linearize v(tp) v(tn)
let ncyc = floor(3.6e-9*fcv)
let t0 = 30e-9 - ncyc/fcv
let win = time ge t0
let vd = v(tp) - v(tn)
let ph = 2*pi*fcv*time
let a1 = mean(win*vd*cos(ph))/mean(win)*2
let b1 = mean(win*vd*sin(ph))/mean(win)*2
let a3 = mean(win*vd*cos(3*ph))/mean(win)*2
let b3 = mean(win*vd*sin(3*ph))/mean(win)*2
let amp = sqrt(a1*a1 + b1*b1)*1e3
let hd3 = 20*log10(sqrt(a3*a3 + b3*b3)/sqrt(a1*a1 + b1*b1))
echo "amp_mv = $&amp"
echo "hd3_dbc = $&hd3"
.endc
.end
