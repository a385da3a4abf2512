startup: constant-gm reference start-up after supply ramps of 10 ns and 10 us and after en rises
* The bias block with its real loads: the gm pair and the diode load on nb_gm and vcmi, a
* buffer mirror stand-in (4 x the contract device) on nb_buf, plus one nb_gm unit device and one
* nb_buf unit device whose drain currents are the reference's copies measured here.
* Run 1: vdd ramps 0 -> vdd in 10 ns with en high (en follows vdd through its pin driver),
* en falls 200 ns after the ramp and rises again 100 ns later. Run 2: the same with a 10 us ramp.
* settle_ns = worst time, over the three events and both copies, from the event (end of the
* ramp, or en rising) to the copy current staying within 2 % of its final value (average of the
* last 5 ns before en falls, or before the end). ioff_ua: the bias block's supply current with
* en = 0 (average over the last 50 ns of power-down, run 1).
.include benches/lib/pindrv.spice
.param range_lo=0
.param code=14
.param tr=10n
.param toff={tr+200n} ton={toff+100n} tend={ton+100n}
.param c3={floor(code/8)} c2={floor(code/4)-2*floor(code/8)}
.param c1={floor(code/2)-2*floor(code/4)} c0={code-2*floor(code/2)}
Vdd vdd 0 pwl(0 0 {tr} {vdd})
Vbs vddb vdd 0
Ven len 0 pwl(0 0 {tr} {vdd} {toff} {vdd} {toff+50p} 0 {ton} 0 {ton+50p} {vdd})
Venb lenb 0 pwl(0 0 {toff} 0 {toff+50p} {vdd} {ton} {vdd} {ton+50p} 0)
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
Xb vddb 0 en enb rt3 rt2 rt1 rt0 rl nbg nbl nbb vcmi bias
XMB vdd nbb 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
Rmp mxp 0 300
Rmn mxn 0 300
Xg vdd 0 mxp mxn vcmi nbg en enb tp tn gm
Xl vdd 0 tp tn nbl rl en enb load
* the measured copies
Vsg dg vdd 0
XUG dg nbg 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vsb db vdd 0
XUB db nbb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.tran 10p 410n
.control
set noaskquit
set worst = 0
let run = 1
while run < 3
  if run = 2
    alterparam tr = 10u
    reset
    tran 100p 10.41u 0 0.5n
  else
    tran 10p 410n 0 20p
  end
  let trr = (run = 1)*10e-9 + (run = 2)*10e-6
  let tof = trr + 200e-9
  let tn = tof + 100e-9
  let tx = tn + 100e-9
  let ta = tof - 5.1e-9
  let tb = tof - 0.1e-9
  let tc = tx - 5.1e-9
  let td = tx - 0.1e-9
  let te = tof + 50e-9
  let tf = tn - 0.1e-9
  let ig = -i(vsg)
  let ib = -i(vsb)
  meas tran fg1 avg ig from=$&ta to=$&tb
  meas tran fb1 avg ib from=$&ta to=$&tb
  meas tran fg2 avg ig from=$&tc to=$&td
  meas tran fb2 avg ib from=$&tc to=$&td
  let w1 = (time ge trr) * (time le tof)
  let w2 = (time ge tn) * (time le tx)
  let s1 = vecmax(w1 * (abs(ig - fg1) gt 0.02*fg1) * time) - trr
  let s2 = vecmax(w1 * (abs(ib - fb1) gt 0.02*fb1) * time) - trr
  let s3 = vecmax(w2 * (abs(ig - fg2) gt 0.02*fg2) * time) - tn
  let s4 = vecmax(w2 * (abs(ib - fb2) gt 0.02*fb2) * time) - tn
  let sr = 1e9 * ((s1 gt s2)*s1 + (s1 le s2)*s2)
  let sr = (sr gt 0)*sr
  let se = 1e9 * ((s3 gt s4)*s3 + (s3 le s4)*s4)
  let se = (se gt 0)*se
  if run = 1
    meas tran ioff avg i(vbs) from=$&te to=$&tf
    let ioffu = -ioff*1e6
    echo "ioff_ua = $&ioffu"
    echo "settle_ramp10n_ns = $&sr"
    echo "settle_en_ns = $&se"
    let ig_ua = fg2*1e6
    let ib_ua = fb2*1e6
    echo "i_nbgm_unit_ua = $&ig_ua"
    echo "i_nbbuf_unit_ua = $&ib_ua"
  else
    echo "settle_ramp10u_ns = $&sr"
    echo "settle_en2_ns = $&se"
  end
  if sr > $worst
    set worst = "$&sr"
  end
  if se > $worst
    set worst = "$&se"
  end
  let run = run + 1
end
echo "settle_ns = $worst"
.endc
.end
