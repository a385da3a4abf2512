startup_slow: clocked constant-gm reference through a 10 us supply ramp with the clock running
* The startup bench's circuit with the reference clock running through the whole 10 us ramp
* (12,500 cycles; too long for CI). Settling as in the startup bench, from the end of the ramp.
.include benches/lib/pindrv.spice
.include benches/lib/refclk.spice
.param range_lo=0
.param code=10
.param fc={1.25e9 - range_lo*0.1875e9}
.csparam fcv={fc}
.param tr=10u
.param tclk=0.1n
.param ten=0
.param toff={tr+80n} ton={toff+60n}
.param c3={floor(code/8)} c2={floor(code/4)-2*floor(code/8)}
.param c1={floor(code/2)-2*floor(code/4)} c0={code-2*floor(code/2)}
Vdd vdd 0 pwl(0 0 {tr} {vdd})
Vbs vddb vdd 0
Vks vddk vdd 0
Ven len 0 pwl(0 0 {ten} 0 {ten+tr} {vdd} {toff} {vdd} {toff+50p} 0 {ton} 0 {ton+50p} {vdd})
Venb lenb 0 pwl(0 {vdd} {ten} {vdd} {ten+50p} 0 {toff} 0 {toff+50p} {vdd} {ton} {vdd} {ton+50p} 0)
Vr3 l3 0 pwl(0 0 {tr} {vdd*c3})
Vr2 l2 0 pwl(0 0 {tr} {vdd*c2})
Vr1 l1 0 pwl(0 0 {tr} {vdd*c1})
Vr0 l0 0 pwl(0 0 {tr} {vdd*c0})
Vrl lrl 0 pwl(0 0 {tr} {vdd*range_lo})
Xd1 len en vdd 0 pindrv
Xd2 lenb enb vdd 0 pindrv
Xd3 l3 rt3 vdd 0 pindrv
Xd4 l2 rt2 vdd 0 pindrv
Xd5 l1 rt1 vdd 0 pindrv
Xd6 l0 rt0 vdd 0 pindrv
Xd7 lrl rl vdd 0 pindrv
Xref clk_p clk_n ref_p ref_n 0 refclk f={fc} t0={tclk}
Cpp clk_p 0 1p
Cpn clk_n 0 1p
Xk vddk 0 clk_p clk_n en enb p1 p2 p3 p4 p5 p6 p7 p8 sclk
Xb vddb 0 en enb rt3 rt2 rt1 rt0 rl p1 p2 p3 p4 p5 p6 p7 p8 nbg nbl nbb vcmi bias
XMB vdd nbb 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
Rmp mxp 0 300
Rmn mxn 0 300
Xg vdd 0 mxp mxn vcmi nbg en enb tp tn gm
Xl vdd 0 tp tn nbl rl en enb load
* the measured copy
Vsg dg vdd 0
XUG dg nbg 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.control
set noaskquit
save i(vsg)
tran 10p 10.08u 0 10p
let tcy = 1/fcv
let ta = 10e-6
let tb = 10.08e-6
let tf0 = tb - 6*tcy
meas tran ifin avg i(vsg) from=$&tf0 to=$&tb
let st = 0
let tk = ta
while tk < (tb - 7*tcy)
  let tk2 = tk + tcy
  meas tran icy avg i(vsg) from=$&tk to=$&tk2
  if abs(icy - ifin) > 0.02*abs(ifin)
    let st = tk2 - ta
  end
  let tk = tk2
end
let stn = st*1e9
echo "settle_ramp10u_clock_ns = $&stn"
let iu = -ifin*1e6
echo "i_nbgm_unit_ua = $&iu"
.endc
.end
