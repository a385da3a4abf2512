qmux load match: the real gm input on mx against the replica on the dummy output, seen from the ppf
* figures and set-up: doc/benches.md
.param range_lo=0
.param fclk={1.25e9 - range_lo*0.1875e9}
.param cfix=20.7
.csparam fclk={fclk}
.include benches/lib/pindrv.spice
.include benches/lib/coil.spice
.include benches/lib/refclk.spice
.include benches/lib/refbias.spice
Vdd vdd 0 {vdd}
Vlo lo 0 0
Vl vddl vdd 0
Vip i_p 0 dc 0 ac 1 0
Vqp q_p 0 dc 0 ac 1 -90
Vin i_n 0 dc 0 ac 1 180
Vqn q_n 0 dc 0 ac 1 90
Xmux vdd 0 i_p q_p i_n q_n s0 s1 s2 s3 s0b s1b s2b s3b mx_p mx_n qmux
Xdq1 lo pq1 vdd 0 pindrv
Xdq0 lo pq0 vdd 0 pindrv
Xdlo lo plo vdd 0 pindrv
Xdhi vdd pen vdd 0 pindrv
Xctl vdd 0 pq1 pq0 plo plo plo plo plo plo plo plo plo plo plo pen
+ s0 s1 s2 s3 s0b s1b s2b s3b g5 g4 g3 g2 g1 g0 gc3 gc2 gc1 gc0 gr enb ctl
* rtrim code 14 (1110), range 0, enabled
Xd3 vdd rt3 vdd 0 pindrv
Xd4 vdd rt2 vdd 0 pindrv
Xd5 vdd rt1 vdd 0 pindrv
Xd6 lo rt0 vdd 0 pindrv
* the real reference has no DC operating point with its clock (only the bleed runs there), so
* its nb_gm and vcmi come from a transient of it and hold the gm's bias for the .ac
Xb vdd 0 pen enb rt3 rt2 rt1 rt0 plo nbgr nblr nbb vcmir refbias f={fclk}
Cnbg nbgr 0 0.5p
Vnbg nbg 0 dc 0
Vcmi vcmi 0 dc 0
XMB vdd nbb 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
Xg vdd 0 mx_p mx_n vcmi nbg pen enb tp tn gm
Xl vddl 0 tp tn nbl plo pen enb load
Xc tp tn 0 coil fc={fclk}
XCT tp tn sky130_fd_pr__cap_mim_m3_1 w={cfix} l={cfix}
.control
tran 10p 60n 0 10p
meas tran vnbg avg v(nbgr) from=50n to=60n
meas tran vcmv avg v(vcmir) from=50n to=60n
set vnb = $&vnbg
set vcm = $&vcmv
alterparam cfix = 15.5
reset
alter vnbg dc = $vnb
alter vcmi dc = $vcm
ac lin 1 $&fclk $&fclk
let ym = -i(vip)
let yd = -i(vqp)*exp(j(pi/2))
let c_main_0_ff = imag(ym)/(2*pi*fclk)*1e15
let c_dum_0_ff = imag(yd)/(2*pi*fclk)*1e15
let dc_0_ff = c_main_0_ff - c_dum_0_ff
let dg_0_us = (real(ym) - real(yd))*1e6
let tank_ph_0_deg = ph((v(tp)-v(tn))/(v(mx_p)-v(mx_n)))*180/pi
echo "c_main_0_ff = $&c_main_0_ff"
echo "c_dum_0_ff = $&c_dum_0_ff"
echo "dc_0_ff = $&dc_0_ff"
echo "dg_0_us = $&dg_0_us"
echo "tank_ph_0_deg = $&tank_ph_0_deg"
alterparam cfix = 20.7
reset
alter vnbg dc = $vnb
alter vcmi dc = $vcm
ac lin 1 $&fclk $&fclk
let ym = -i(vip)
let yd = -i(vqp)*exp(j(pi/2))
let c_main_1_ff = imag(ym)/(2*pi*fclk)*1e15
let c_dum_1_ff = imag(yd)/(2*pi*fclk)*1e15
let dc_1_ff = c_main_1_ff - c_dum_1_ff
let dg_1_us = (real(ym) - real(yd))*1e6
let tank_ph_1_deg = ph((v(tp)-v(tn))/(v(mx_p)-v(mx_n)))*180/pi
echo "c_main_1_ff = $&c_main_1_ff"
echo "c_dum_1_ff = $&c_dum_1_ff"
echo "dc_1_ff = $&dc_1_ff"
echo "dg_1_us = $&dg_1_us"
echo "tank_ph_1_deg = $&tank_ph_1_deg"
alterparam cfix = 24.9
reset
alter vnbg dc = $vnb
alter vcmi dc = $vcm
ac lin 1 $&fclk $&fclk
let ym = -i(vip)
let yd = -i(vqp)*exp(j(pi/2))
let c_main_2_ff = imag(ym)/(2*pi*fclk)*1e15
let c_dum_2_ff = imag(yd)/(2*pi*fclk)*1e15
let dc_2_ff = c_main_2_ff - c_dum_2_ff
let dg_2_us = (real(ym) - real(yd))*1e6
let tank_ph_2_deg = ph((v(tp)-v(tn))/(v(mx_p)-v(mx_n)))*180/pi
echo "c_main_2_ff = $&c_main_2_ff"
echo "c_dum_2_ff = $&c_dum_2_ff"
echo "dc_2_ff = $&dc_2_ff"
echo "dg_2_us = $&dg_2_us"
echo "tank_ph_2_deg = $&tank_ph_2_deg"
.endc
.end
