sclk: slice clock from an illegal counter state, the slice phases' timing, power and power-down current
* figures and set-up: doc/benches.md
.include benches/lib/pindrv.spice
.include benches/lib/refclk.spice
.param range_lo=0
.param fc={1.25e9 - range_lo*0.1875e9}
.csparam fcv={fc}
.csparam vddv={vdd}
Vdd vdd 0 {vdd}
Vk vddk vdd 0
Ven len 0 pwl(0 {vdd} 50n {vdd} 50.05n 0)
Venb lenb 0 pwl(0 0 50n 0 50.05n {vdd})
Xd1 len en vdd 0 pindrv
Xd2 lenb enb vdd 0 pindrv
Xref clk_p clk_n ref_p ref_n 0 refclk f={fc}
Cpp clk_p 0 1p
Cpn clk_n 0 1p
Xk vddk 0 clk_p clk_n en enb p1 p2 p3 p4 p5 p6 p7 p8 sclk
Xb vdd 0 en enb 0 0 0 0 0 p1 p2 p3 p4 p5 p6 p7 p8 nbg nbl nbb vcmi bias
.ic v(xk.q0)={vdd} v(xk.q1)=0 v(xk.q2)={vdd} v(xk.q3)=0
+ v(xk.qb0)=0 v(xk.qb1)={vdd} v(xk.qb2)=0 v(xk.qb3)={vdd}
+ v(xk.xf0.mb)=0 v(xk.xf1.mb)={vdd} v(xk.xf2.mb)=0 v(xk.xf3.mb)={vdd}
+ v(xk.xf0.mf)={vdd} v(xk.xf1.mf)=0 v(xk.xf2.mf)={vdd} v(xk.xf3.mf)=0
.control
set noaskquit
save v(xk.ck) v(xk.q0) v(xk.q1) v(xk.q2) v(xk.q3) i(vk) v(nbg)
save v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8)
tran 5p 75n 0 5p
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

* phase edges against the reference edge before each (ref_p rises at k/f), folded into the
* cycle around phase 1. The reference, not the counter clock, is what the packets follow, and
* the counter clock's own edges move by a few ps with the counter state.
let tcyc = 1/fcv
let dfall = vector(8)
let drise = vector(8)
let k = 0
while k < 8
  let kk = k + 1
  meas tran tf when v(p$&kk)=$&hv fall=1 td=15n
  meas tran tr when v(p$&kk)=$&hv rise=1 td=$&tf
  let dfall[k] = tf - floor(tf*fcv)*tcyc
  let drise[k] = tr - floor(tr*fcv)*tcyc
  let k = k + 1
end
let fref = dfall[0]
let rref = drise[0]
let dfall = dfall - floor((dfall - fref)/tcyc + 0.5)*tcyc
let drise = drise - floor((drise - rref)/tcyc + 0.5)*tcyc
let fall_spread = (vecmax(dfall) - vecmin(dfall))*1e12
let rise_spread = (vecmax(drise) - vecmin(drise))*1e12
let fall_mean = mean(dfall)*1e12
let rise_mean = mean(drise)*1e12
echo "fall_delay_ps = $&fall_mean"
echo "rise_delay_ps = $&rise_mean"
echo "fall_spread_ps = $&fall_spread"
echo "rise_spread_ps = $&rise_spread"
let skew = fall_spread
if rise_spread > skew
  let skew = rise_spread
end
echo "phase_skew_ps = $&skew"
let gap = vecmin(dfall) - vecmax(drise)
let gap = (gap - floor(gap/tcyc + 0.5)*tcyc)*1e12
echo "nonoverlap_ps = $&gap"

* the f/8 pattern on the tail gate: per-cycle mean of nb_gm over nine cycles from 40 ns, the
* remaining drift taken out
let qcyc = vector(9)
let k = 0
while k < 9
  let ta = (floor(40e-9*fcv) + k)*tcyc
  let tb = ta + tcyc
  meas tran vcyc avg v(nbg) from=$&ta to=$&tb
  let qcyc[k] = vcyc
  let k = k + 1
end
let drift = (qcyc[8] - qcyc[0])/8
let pattern = vector(8)
let k = 0
while k < 8
  let pattern[k] = qcyc[k] - k*drift
  let k = k + 1
end
let tail_pp = (vecmax(pattern) - vecmin(pattern))*1e6
echo "tail_gate_pp_uv = $&tail_pp"

let tp1 = 48e-9 - 16/fcv
meas tran irun avg i(vk) from=$&tp1 to=48e-9
let pmw = -irun*vddv*1e3
echo "p_mw = $&pmw"
meas tran ipd avg i(vk) from=60n to=75n
let ipdu = abs(ipd)*1e6
echo "ipd_ua = $&ipdu"
.endc
.end
