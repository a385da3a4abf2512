jitter: added rms jitter from 10 kHz to 100 MHz, an ESTIMATE from .noise (not a periodic noise analysis)
* figures and set-up: doc/benches.md
.param range_lo=0
.param fc={1.25e9 - range_lo*0.1875e9}
.csparam fcs={fc}
.include cells/novtank.spice
.include benches/lib/coil.spice
.include benches/lib/sampler.spice
.include benches/lib/pindrv.spice
.include benches/lib/refclk.spice
.include benches/lib/refbias.spice
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vrp ref_p 0 dc 0.9 ac 0.2
Vrn ref_n 0 dc 0.9 ac 0.2 180
Rsp ref_p clk_p 50
Rsn ref_n clk_n 50
Xdut vdd 0 clk_p clk_n q1 q0 b5 b4 b3 b2 b1 b0 range_lo ct3 ct2 ct1 ct0 rt3 rt2 rt1 rt0 en
+ tank_p tank_n out_p out_n novtank
Xcoil tank_p tank_n 0 coil fc={fc}
Xload out_p out_n 0 sampler
* code 32 (q1 q0 = 0, b5 = 1), range_lo from the row, ctrim 2 (0010), rtrim 10 (1010), the codes the trim search chose at tt, en = 1
Vhi hi 0 {vdd}
Vrl rl 0 {range_lo*vdd}
Xd1 0 q1 vdrv 0 pindrv
Xd2 0 q0 vdrv 0 pindrv
Xd3 hi b5 vdrv 0 pindrv
Xd4 0 b4 vdrv 0 pindrv
Xd5 0 b3 vdrv 0 pindrv
Xd6 0 b2 vdrv 0 pindrv
Xd7 0 b1 vdrv 0 pindrv
Xd8 0 b0 vdrv 0 pindrv
Xd9 rl range_lo vdrv 0 pindrv
Xd10 0 ct3 vdrv 0 pindrv
Xd11 0 ct2 vdrv 0 pindrv
Xd12 hi ct1 vdrv 0 pindrv
Xd13 0 ct0 vdrv 0 pindrv
Xd14 hi rt3 vdrv 0 pindrv
Xd15 0 rt2 vdrv 0 pindrv
Xd16 hi rt1 vdrv 0 pindrv
Xd17 0 rt0 vdrv 0 pindrv
Xd18 hi en vdrv 0 pindrv
* the reference has no DC operating point with its clock, so a copy of it runs a transient and
* its nb_gm, vcmi and nb_buf then hold the IP's own for the .ac and .noise
Xd19 0 enbr vdrv 0 pindrv
Xrb vdd 0 hi enbr rt3 rt2 rt1 rt0 range_lo nbgr nblr nbbr vcmir refbias f={fc}
Cr1 nbgr 0 0.5p
Cr2 nbbr 0 0.5p
Vfg xdut.nb_gm 0 dc 0
Vfb xdut.nb_buf 0 dc 0
Vfc xdut.vcmi 0 dc 0
.control
save v(nbgr) v(nbbr) v(vcmir)
tran 10p 60n 0 10p
meas tran vg avg v(nbgr) from=50n to=60n
meas tran vb avg v(nbbr) from=50n to=60n
meas tran vc avg v(vcmir) from=50n to=60n
set vgs = $&vg
set vbs = $&vb
set vcs = $&vc
alter vfg dc = $vgs
alter vfb dc = $vbs
alter vfc dc = $vcs
save all
setplot const
let f = fcs
let f1 = f - 100e6
let f2 = f + 100e6
ac lin 1 $&f $&f
let a1 = mag(v(xdut.xbuf.d1p) - v(xdut.xbuf.d1n)) / mag(v(ref_p) - v(ref_n)) * 0.50
* ngspice has no .noise on the KLU solver that the configuration selects
option sparse
noise v(xdut.xbuf.d1p, xdut.xbuf.d1n) vrp lin 101 $&f1 $&f2
setplot noise2
let vn = onoise_total
let sig = vn / (2 * 3.14159265 * f * ac1.a1)
let rms_fs = sig * 1e15
let a1_mv = ac1.a1 * 1e3
let vn_uv = vn * 1e6
echo "a1_mv = $&a1_mv"
echo "vn_uv = $&vn_uv"
echo "rms_fs = $&rms_fs"
.endc
.end
