sclk: slice clock from an illegal counter state, its power and its power-down current
* sclk on the 50 ohm reference with its real load, the eight slices of the bias block between
* two fixed levels. The counter starts in 1010 (three slices hot), the worst of the illegal
* states. Printed: clock edges until the counter is legal and every later cycle has exactly
* one slice sampling (legal_cycles), power over 16 cycles at the end of the running part, and
* the supply current with en low and the clock still at the pins.
.include benches/lib/pindrv.spice
.include benches/lib/refclk.spice
.param range_lo=0
.param fc={1.25e9 - range_lo*0.1875e9}
.csparam fcv={fc}
Vdd vdd 0 {vdd}
Vk vddk vdd 0
Ven len 0 pwl(0 {vdd} 30n {vdd} 30.05n 0)
Venb lenb 0 pwl(0 0 30n 0 30.05n {vdd})
Xd1 len en vdd 0 pindrv
Xd2 lenb enb vdd 0 pindrv
Xref clk_p clk_n ref_p ref_n 0 refclk f={fc}
Cpp clk_p 0 1p
Cpn clk_n 0 1p
Xk vddk 0 clk_p clk_n en enb p1 p2 p3 p4 p5 p6 p7 p8 sclk
Vra ra 0 {vdd-0.02}
Vrb rb 0 {vdd-0.22}
XR1 ra rb p1 p5 0 vdd 0 vdd vdd 0 bias_slice
XR2 ra rb p2 p6 0 vdd 0 vdd vdd 0 bias_slice
XR3 ra rb p3 p7 0 vdd 0 vdd vdd 0 bias_slice
XR4 ra rb p4 p8 0 vdd 0 vdd vdd 0 bias_slice
XR5 ra rb p5 p1 0 vdd 0 vdd vdd 0 bias_slice
XR6 ra rb p6 p2 0 vdd 0 vdd vdd 0 bias_slice
XR7 ra rb p7 p3 0 vdd 0 vdd vdd 0 bias_slice
XR8 ra rb p8 p4 0 vdd 0 vdd vdd 0 bias_slice
.ic v(xk.q0)={vdd} v(xk.q1)=0 v(xk.q2)={vdd} v(xk.q3)=0
+ v(xk.qb0)=0 v(xk.qb1)={vdd} v(xk.qb2)=0 v(xk.qb3)={vdd}
.control
set noaskquit
save v(xk.ck) v(xk.q0) v(xk.q1) v(xk.q2) v(xk.q3) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) i(vk)
tran 5p 60n 0 5p
* state and hot slices sampled a quarter cycle after each rising clock edge
let tq = 0.25/fcv
let nedge = 0
let last_bad = 0
let hv = vdd/2
let k = 0
meas tran t1 when v(xk.ck)=$&hv rise=1
while k < 24
  let kk = k + 1
  meas tran te when v(xk.ck)=$&hv rise=$&kk
  let ts = te + 3*tq
  meas tran a0 find v(xk.q0) at=$&ts
  meas tran a1 find v(xk.q1) at=$&ts
  meas tran a2 find v(xk.q2) at=$&ts
  meas tran a3 find v(xk.q3) at=$&ts
  let b0 = a0 gt hv
  let b1 = a1 gt hv
  let b2 = a2 gt hv
  let b3 = a3 gt hv
  let trans = (b0 ne b1) + (b1 ne b2) + (b2 ne b3) + (b3 eq b0)
  let hot = 0
  foreach ph p1 p2 p3 p4 p5 p6 p7 p8
    meas tran vp find v($ph) at=$&ts
    let hot = hot + (vp lt hv)
  end
  if (trans ne 1) or (hot ne 1)
    let last_bad = kk
  end
  let k = k + 1
end
echo "legal_cycles = $&last_bad"
let tp1 = 28e-9 - 16/fcv
meas tran irun avg i(vk) from=$&tp1 to=28e-9
let pmw = -irun*vdd*1e3
echo "p_mw = $&pmw"
meas tran ipd avg i(vk) from=45n to=60n
let ipdu = -ipd*1e6
echo "ipd_ua = $&ipdu"
.endc
.end
