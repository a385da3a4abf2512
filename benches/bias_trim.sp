bias_trim: load conductance against the rtrim code with the clocked reference
* figures and set-up: doc/benches.md
.include benches/lib/pindrv.spice
.include benches/lib/refclk.spice
.param range_lo=0
.param fc={1.25e9 - range_lo*0.1875e9}
.csparam fcv={fc}
.param td=60n tseg=35n
.csparam tdv={td}
.csparam tsegv={tseg}
Vdd vdd 0 {vdd}
Vl vddl vdd 0
Ven len 0 {vdd}
Venb lenb 0 0
Vr0 l0 0 pulse(0 {vdd} {td+tseg} 50p 50p {tseg-50p} {2*tseg})
Vr1 l1 0 pulse(0 {vdd} {td+2*tseg} 50p 50p {2*tseg-50p} {4*tseg})
Vr2 l2 0 pulse(0 {vdd} {td+4*tseg} 50p 50p {4*tseg-50p} {8*tseg})
Vr3 l3 0 pulse(0 {vdd} {td+8*tseg} 50p 50p {8*tseg-50p} {16*tseg})
Vrl lrl 0 {vdd*range_lo}
Xd1 len en vdd 0 pindrv
Xd2 lenb enb vdd 0 pindrv
Xd3 l3 rt3 vdd 0 pindrv
Xd4 l2 rt2 vdd 0 pindrv
Xd5 l1 rt1 vdd 0 pindrv
Xd6 l0 rt0 vdd 0 pindrv
Xd7 lrl rl vdd 0 pindrv
Xref clk_p clk_n ref_p ref_n 0 refclk f={fc}
Cpp clk_p 0 1p
Cpn clk_n 0 1p
Xk vdd 0 clk_p clk_n en enb p1 p2 p3 p4 p5 p6 p7 p8 sclk
Xb vdd 0 en enb rt3 rt2 rt1 rt0 rl p1 p2 p3 p4 p5 p6 p7 p8 nbg nbl nbb vcmi bias
XMB vdd nbb 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
Rmp mxp 0 300
Rmn mxn 0 300
Xg vdd 0 mxp mxn vcmi nbg en enb tp tn gm
Xl vddl 0 tp tn nbl rl en enb load
Itest tn tp dc 0 sin(0 10u {fc} 0 0 0)
.control
set noaskquit
save v(tp) v(tn) i(vl)
let tend = tdv + 16*tsegv
set tendv = "$&tend"
tran 10p $tendv 0 10p
let ilc = vector(16)
let k = 0
while k < 16
  let tb = tdv + (k+1)*tsegv
  let ta = tb - 10/fcv
  meas tran ilk avg i(vl) from=$&ta to=$&tb
  let ilc[k] = -ilk*1e3
  let k = k + 1
end
let il0 = ilc[0]
let il10 = ilc[10]
let il15 = ilc[15]
echo "i_load_code0_ma = $&il0"
echo "i_load_code10_ma = $&il10"
echo "i_load_code15_ma = $&il15"
set fv = "$&fcv"
set tdx = "$&tdv"
set tsx = "$&tsegv"
linearize v(tp) v(tn)
let vd = v(tp) - v(tn)
let wt = 2*pi*$fv*time
let g = vector(16)
let k = 0
while k < 16
  let tb = $tdx + (k+1)*$tsx
  let ta = tb - 10/$fv
  let win = (time ge ta) * (time lt tb)
  let a = 2*mean(vd*sin(wt)*win)/mean(win)
  let b = 2*mean(vd*cos(wt)*win)/mean(win)
  let g[k] = 10e-6*a/(a*a + b*b)*1e3
  let k = k + 1
end
let smax = -100
let smin = 100
let k = 1
while k < 16
  let st = 100*(g[k]/g[k-1] - 1)
  let smax = (st gt smax)*st + (st le smax)*smax
  let smin = (st lt smin)*st + (st ge smin)*smin
  let k = k + 1
end
let sabs = (smax gt -smin)*smax + (smax le -smin)*(-smin)
let g0 = g[0]
let g10 = g[10]
let g15 = g[15]
echo "g_code0_ms = $&g0"
echo "g_code10_ms = $&g10"
echo "g_code15_ms = $&g15"
let r0 = g[0]/g[10]
let r2 = g[2]/g[10]
let r13 = g[13]/g[10]
let r15 = g[15]/g[10]
echo "ratio_code0 = $&r0"
echo "ratio_code2 = $&r2"
echo "ratio_code13 = $&r13"
echo "ratio_code15 = $&r15"
echo "step_max_pct = $&smax"
echo "step_min_pct = $&smin"
echo "step_abs_max_pct = $&sabs"
.endc
.end
