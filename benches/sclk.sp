sclk: slice clock from an illegal counter state, its power and its power-down current
* sclk on the 50 ohm reference with its real load, the bias block (rtrim code 0). The counter
* starts in 1010, the worst of the illegal states (one slice sampling where three should).
* Printed: clock edges until the counter is legal for good (legal_cycles; the slice phases are a
* static decode of the state, three neighbouring slices sampling in every legal state, and lag
* it by up to a cycle at ss_cold), power over 16 cycles at the end of the running part, and the
* supply current with en low and the clock still at the pins.
.include benches/lib/pindrv.spice
.include benches/lib/refclk.spice
.param range_lo=0
.param fc={1.25e9 - range_lo*0.1875e9}
.csparam fcv={fc}
.csparam vddv={vdd}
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
Xb vdd 0 en enb 0 0 0 0 0 p1 p2 p3 p4 p5 p6 p7 p8 nbg nbl nbb vcmi bias
.ic v(xk.q0)={vdd} v(xk.q1)=0 v(xk.q2)={vdd} v(xk.q3)=0
+ v(xk.qb0)=0 v(xk.qb1)={vdd} v(xk.qb2)=0 v(xk.qb3)={vdd}
+ v(xk.xf0.s)=0 v(xk.xf1.s)={vdd} v(xk.xf2.s)=0 v(xk.xf3.s)={vdd}
+ v(xk.xf0.mb)=0 v(xk.xf1.mb)={vdd} v(xk.xf2.mb)=0 v(xk.xf3.mb)={vdd}
.control
set noaskquit
save v(xk.ck) v(xk.q0) v(xk.q1) v(xk.q2) v(xk.q3) i(vk)
tran 5p 60n 0 5p
* counter state read 40 ps before each rising clock edge
let tq = 0.05/fcv
let last_bad = -1
let hv = vddv/2
let k = 0
meas tran t1 when v(xk.ck)=$&hv rise=1
while k < 25
  let kk = k
  if k > 0
    meas tran te when v(xk.ck)=$&hv rise=$&kk
    let ts = te + 19*tq
  else
    let ts = t1 - tq
  end
  meas tran a0 find v(xk.q0) at=$&ts
  meas tran a1 find v(xk.q1) at=$&ts
  meas tran a2 find v(xk.q2) at=$&ts
  meas tran a3 find v(xk.q3) at=$&ts
  let b0 = a0 gt hv
  let b1 = a1 gt hv
  let b2 = a2 gt hv
  let b3 = a3 gt hv
  let trans = (b0 ne b1) + (b1 ne b2) + (b2 ne b3) + (b3 eq b0)
  if trans ne 1
    let last_bad = kk
  end
  let k = k + 1
end
let lc = last_bad + 1
echo "legal_cycles = $&lc"
let tp1 = 28e-9 - 16/fcv
meas tran irun avg i(vk) from=$&tp1 to=28e-9
let pmw = -irun*vddv*1e3
echo "p_mw = $&pmw"
meas tran ipd avg i(vk) from=45n to=60n
let ipdu = abs(ipd)*1e6
echo "ipd_ua = $&ipdu"
.endc
.end
