bias_trim: load conductance and reference current against the rtrim code (span and step)
* The bias block feeds the real gm pair (gates at the mux's DC level, 0 V) and the real load;
* a differential AC current at the carrier across the tank reads the conductance the load adds
* (with the gm pair's drains, whose own conductance is small). All 16 codes run (alterparam):
* printed are code 0, 14, 15, the largest and smallest step between adjacent codes (% of the
* lower code's G), and the tail current (the load's current) at codes 0, 14 and 15.
.include benches/lib/pindrv.spice
.param range_lo=0
.param code=14
.param fc=1.25e9
.param c3={floor(code/8)} c2={floor(code/4)-2*floor(code/8)}
.param c1={floor(code/2)-2*floor(code/4)} c0={code-2*floor(code/2)}
Vdd vdd 0 {vdd}
Vl vddl vdd 0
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
Xb vdd 0 en enb rt3 rt2 rt1 rt0 rl nbg nbl nbb vcmi bias
* nb_buf's load: the buffer's tail mirrors, stand-in 4 x the contract device (w=8 l=1)
XMB vdd nbb 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
* mux outputs: DC 0 V through the mux's on-resistance (estimate 300 ohm)
Rmp mxp 0 300
Rmn mxn 0 300
Xg vdd 0 mxp mxn vcmi nbg en enb tp tn gm
Xl vddl 0 tp tn nbl rl en enb load
Iac tn tp dc 0 ac 1
.control
set noaskquit
let k = 0
set gprev = 0
set smax = -100
set smin = 100
while k < 16
  alterparam code = $&k
  reset
  op
  let itl = -i(vl)*1e3
  set inow = "$&itl"
  ac lin 1 1.25e9 1.25e9
  let gla = real(1/(v(tp)-v(tn)))*1e3
  set gnow = "$&gla"
  if k > 0
    let st = 100*($gnow/$gprev - 1)
    if st > $smax
      set smax = "$&st"
    end
    if st < $smin
      set smin = "$&st"
    end
  end
  if k = 0
    set g0 = "$gnow"
    set i0 = "$inow"
  end
  if k = 14
    set g14 = "$gnow"
    set i14 = "$inow"
  end
  if k = 15
    set g15 = "$gnow"
    set i15 = "$inow"
  end
  set gprev = "$gnow"
  let k = k + 1
end
echo "g_code0_ms = $g0"
echo "g_code14_ms = $g14"
echo "g_code15_ms = $g15"
let r0 = $g0/$g14
let r15 = $g15/$g14
echo "ratio_code0 = $&r0"
echo "ratio_code15 = $&r15"
echo "step_max_pct = $smax"
echo "step_min_pct = $smin"
echo "i_tail_code0_ma = $i0"
echo "i_tail_code14_ma = $i14"
echo "i_tail_code15_ma = $i15"
.endc
.end
