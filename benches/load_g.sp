load_g: load conductance in both ranges, tank common mode and core headroom, clocked reference
* Load and gm pair biased by the real reference, clocked through sclk from the 50 ohm source,
* once per range (1.25 GHz, then range_lo = 1 at 1.0625 GHz). A 10 uA pk differential test
* current at the carrier reads G of the load and gm drains by demodulation over 10 cycles after
* the reference has settled. A replica of the eight slices and the bleed, on their own sclk
* between two fixed levels, gives the corner's R_eq. The diodes' own conductance (gm + gds of
* the load, halved for the pair) times R_eq is compared with its tt value (1.3571 and 1.0510,
* simulated at tt); the range ratio of the tank's G with the needs' ratio 0.666, from the trim
* search at tt in the CI run of f21fa10 (both ranges' codes inside the trim).
* Headroom: least Vds - Vdsat of the core's non-diode devices (M2, its cascode, M3, M4, M3's
* cascode, the cascode bias's sink) and the nb_gm copy with its cascode; the diode-connected
* ones are saturated by their connection.
.include benches/lib/pindrv.spice
.include benches/lib/refclk.spice
.param range_lo=0
.param code=10
.param fc={1.25e9 - range_lo*0.1875e9}
.csparam fcv={fc}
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
* reference clock; the polyphase filter's pin load stands as 1 pF a pin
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
* R_eq replica: the same slices and bleed between vdd - 20 mV and vdd - 220 mV
Xk2 vdd 0 clk_p clk_n en enb q1 q2 q3 q4 q5 q6 q7 q8 sclk
Vra ra 0 {vdd-0.02}
Vrb rb 0 {vdd-0.22}
XR1 ra rb q1 q5 rt3 rt2 rt1 rt0 vdd 0 bias_slice
XR2 ra rb q2 q6 rt3 rt2 rt1 rt0 vdd 0 bias_slice
XR3 ra rb q3 q7 rt3 rt2 rt1 rt0 vdd 0 bias_slice
XR4 ra rb q4 q8 rt3 rt2 rt1 rt0 vdd 0 bias_slice
XR5 ra rb q5 q1 rt3 rt2 rt1 rt0 vdd 0 bias_slice
XR6 ra rb q6 q2 rt3 rt2 rt1 rt0 vdd 0 bias_slice
XR7 ra rb q7 q3 rt3 rt2 rt1 rt0 vdd 0 bias_slice
XR8 ra rb q8 q4 rt3 rt2 rt1 rt0 vdd 0 bias_slice
XRB ra rb 0 sky130_fd_pr__res_high_po w=1 l=70
.control
set noaskquit
set hr = 10
set vcmin = 10
set gdev = 0
set rng = 0
while $rng < 2
  if $rng = 1
    alterparam range_lo = 1
    reset
  end
  save v(tp) v(tn) i(vl) i(vrb) @m.xb.xm2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xb.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xb.xmc2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xb.xmc2.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xb.xm3.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xb.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xb.xm4.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xb.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xb.xn3c.msky130_fd_pr__nfet_03v3_nvt[vds] @m.xb.xn3c.msky130_fd_pr__nfet_03v3_nvt[vdsat] @m.xb.xnk.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xb.xnk.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xb.xmpg.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xb.xmpg.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xb.xmcg.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xb.xmcg.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xl.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xl.xmp1.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xl.xmp2.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xl.xmp2.msky130_fd_pr__pfet_01v8_lvt[gds]
  tran 10p 72n 0 10p
  let fq = 1.25e9 - $rng*0.1875e9
  let tb = 72e-9
  let ta = tb - 10/fq
  meas tran vcm avg v(tp) from=$&ta to=$&tb
  meas tran il avg i(vl) from=$&ta to=$&tb
  meas tran ir avg i(vrb) from=$&ta to=$&tb
  let ilm = -il*1e3
  let iu = ilm/18*1e3
  let req = 0.2/ir/1e3
  let hr = $hr
  let mg0 = abs(@m.xb.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xb.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  meas tran hm0 avg mg0 from=$&ta to=$&tb
  let hr = (hm0 lt hr)*hm0 + (hm0 ge hr)*hr
  let mg1 = abs(@m.xb.xmc2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xb.xmc2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  meas tran hm1 avg mg1 from=$&ta to=$&tb
  let hr = (hm1 lt hr)*hm1 + (hm1 ge hr)*hr
  let mg2 = abs(@m.xb.xm3.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xb.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  meas tran hm2 avg mg2 from=$&ta to=$&tb
  let hr = (hm2 lt hr)*hm2 + (hm2 ge hr)*hr
  let mg3 = abs(@m.xb.xm4.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xb.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  meas tran hm3 avg mg3 from=$&ta to=$&tb
  let hr = (hm3 lt hr)*hm3 + (hm3 ge hr)*hr
  let mg4 = abs(@m.xb.xn3c.msky130_fd_pr__nfet_03v3_nvt[vds]) - abs(@m.xb.xn3c.msky130_fd_pr__nfet_03v3_nvt[vdsat])
  meas tran hm4 avg mg4 from=$&ta to=$&tb
  let hr = (hm4 lt hr)*hm4 + (hm4 ge hr)*hr
  let mg5 = abs(@m.xb.xnk.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xb.xnk.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  meas tran hm5 avg mg5 from=$&ta to=$&tb
  let hr = (hm5 lt hr)*hm5 + (hm5 ge hr)*hr
  let mg6 = abs(@m.xb.xmpg.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xb.xmpg.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  meas tran hm6 avg mg6 from=$&ta to=$&tb
  let hr = (hm6 lt hr)*hm6 + (hm6 ge hr)*hr
  let mg7 = abs(@m.xb.xmcg.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xb.xmcg.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  meas tran hm7 avg mg7 from=$&ta to=$&tb
  let hr = (hm7 lt hr)*hm7 + (hm7 ge hr)*hr
  set hr = "$&hr"
  let gdi = (@m.xl.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xl.xmp1.msky130_fd_pr__pfet_01v8_lvt[gds] + @m.xl.xmp2.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xl.xmp2.msky130_fd_pr__pfet_01v8_lvt[gds])/2
  meas tran gdm avg gdi from=$&ta to=$&tb
  let gdms = gdm*1e3
  set gd$rng = "$&gdms"
  let grt = 1.3571 + (1.0510 - 1.3571)*$rng
  let dev = 100*(gdms*req/grt - 1)
  let gd = $gdev
  let gd = (abs(dev) gt abs(gd))*dev + (abs(dev) le abs(gd))*gd
  set gdev = "$&gd"
  let vm = $vcmin
  let vm = (vcm lt vm)*vcm + (vcm ge vm)*vm
  set vcmin = "$&vm"
  set vcm$rng = "$&vcm"
  set il$rng = "$&ilm"
  set iu$rng = "$&iu"
  set req$rng = "$&req"
  set reqnow = "$&req"
  set fv = "$&fq"
  set tav = "$&ta"
  set tbv = "$&tb"
  linearize v(tp) v(tn)
  let vd = v(tp) - v(tn)
  let wt = 2*pi*$fv*time
  let win = (time ge $tav) * (time lt $tbv)
  let a = 2*mean(vd*sin(wt)*win)/mean(win)
  let b = 2*mean(vd*cos(wt)*win)/mean(win)
  let gl = 10e-6*a/(a*a + b*b)*1e3
  set g$rng = "$&gl"
  let rng = $rng + 1
  set rng = "$&rng"
end
echo "v_cm_hi = $vcm0"
echo "v_cm_lo = $vcm1"
echo "v_cm = $vcmin"
echo "i_load_ma = $il0"
echo "i_load_lo_ma = $il1"
echo "i_unit_ua = $iu0"
echo "i_unit_lo_ua = $iu1"
echo "r_eq_kohm = $req0"
echo "r_eq_lo_kohm = $req1"
echo "g_load_ms = $g0"
echo "g_load_lo_ms = $g1"
echo "g_diode_ms = $gd0"
echo "g_diode_lo_ms = $gd1"
let gra = $g1/$g0
let gre = 100*(gra/0.666 - 1)
echo "g_ratio = $&gra"
echo "g_ratio_err_pct = $&gre"
echo "g_r_dev_pct = $gdev"
let hrm = $hr*1e3
echo "headroom_mv = $&hrm"
.endc
.end
