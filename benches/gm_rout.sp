gm_rout: differential output conductance of the gm pair on the tank, and its saturation margins
* figures and set-up: doc/benches.md
.include benches/lib/pindrv.spice
.include benches/lib/refclk.spice
.include benches/lib/refbias.spice
.param range_lo=0
.param code=14
.param fc={1.25e9 - range_lo*0.1875e9}
.csparam fcv={fc}
.param c3={floor(code/8)} c2={floor(code/4)-2*floor(code/8)}
.param c1={floor(code/2)-2*floor(code/4)} c0={code-2*floor(code/2)}
Vdd vdd 0 {vdd}
Ven len 0 {vdd}
Venb lenb 0 0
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
* the real reference has no DC operating point with its clock (only the bleed runs there), so
* its nb_gm and vcmi come from a transient of it and hold the gm's bias for the .op and .ac
Xb vdd 0 en enb rt3 rt2 rt1 rt0 rl nbgr nblr nbb vcmir refbias f={fc}
Cnbg nbgr 0 0.5p
Vnbg nbg 0 dc 0
Vcmi vcmi 0 dc 0
XMB vdd nbb 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
Rmp mxp 0 300
Rmn mxn 0 300
Xg vdd 0 mxp mxn vcmi nbg en enb gtp gtn gm
Vap tp gtp 0
Van tn gtn 0
Xl vdd 0 tp tn nbl rl en enb load
Iac tn tp dc 0 ac 1
.control
set noaskquit
tran 10p 60n 0 10p
meas tran vnbg avg v(nbgr) from=50n to=60n
meas tran vcmv avg v(vcmir) from=50n to=60n
set vnb = $&vnbg
set vcm = $&vcmv
alter vnbg dc = $vnb
alter vcmi dc = $vcm
op
let vcm = v(tp)
echo "v_cm = $&vcm"
let mt = @m.xg.xt1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xg.xt1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let mp = @m.xg.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xg.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let mc = @m.xg.xmc1.msky130_fd_pr__nfet_01v8[vds] - @m.xg.xmc1.msky130_fd_pr__nfet_01v8[vdsat] - 0.05
let mtm = mt*1e3
let mpm = mp*1e3
let mcm = mc*1e3
echo "sat_tail_mv = $&mtm"
echo "sat_pair_mv = $&mpm"
echo "sat_cas_mv = $&mcm"
ac lin 1 $&fcv $&fcv
let y = (i(vap) - i(van))/2/(v(tp) - v(tn))
let gout = real(y)*1e6
let cout = imag(y)/(2*pi*fcv)*1e15
echo "g_out_us = $&gout"
echo "c_out_ff = $&cout"
.endc
.end
