startup: clocked constant-gm reference after supply ramps, en and a late clock
* figures and set-up: doc/benches.md
.include benches/lib/pindrv.spice
.include benches/lib/refclk.spice
.param range_lo=0
.param code=10
.param fc={1.25e9 - range_lo*0.1875e9}
.csparam fcv={fc}
.param tr=10n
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
* the measured copy: one tail unit (lvt, like the gm tails)
Vsg dg vdd 0
XUG dg nbg 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.control
set noaskquit
save i(vsg) i(vbs) i(vks)
* each run selects the Sparse solver after its reset (which reads the options anew): on KLU the
* 10 us ramp at ff_hot ran past the bench's 30-minute time-out (doc/failures.md)
set worst = 0
set run = 1
while $run < 4
  if $run = 1
    option sparse
    tran 20p 230n 0 20p
    set tev = 10e-9
    set tfin = 90e-9
    set tev2 = 150e-9
    set tfin2 = 230e-9
  end
  if $run = 2
    alterparam tr = 10u
    alterparam tclk = 9.8u
    reset
    option sparse
    tran 1n 10.08u 0 1n
    set tev = 10e-6
    set tfin = 10.08e-6
    set tev2 = 0
    set tfin2 = 0
  end
  if $run = 3
    alterparam tr = 1n
    alterparam tclk = 120n
    alterparam ten = 20n
    alterparam toff = 1
    alterparam ton = 2
    reset
    option sparse
    tran 20p 200n 0 20p
    set tev = 120e-9
    set tfin = 200e-9
    set tev2 = 0
    set tfin2 = 0
  end
  let tcy = 1/fcv
  set ev = 1
  while $ev < 3
    if $ev = 1
      let ta = $tev
      let tb = $tfin
    else
      let ta = $tev2
      let tb = $tfin2
    end
    if ta > 0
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
      if $run = 1
        if $ev = 1
          echo "settle_ramp10n_ns = $&stn"
          let iu = -ifin*1e6
          echo "i_nbgm_unit_ua = $&iu"
        else
          echo "settle_en_ns = $&stn"
        end
      end
      if $run = 2
        echo "settle_ramp10u_ns = $&stn"
      end
      if $run = 3
        echo "settle_noclk_ns = $&stn"
        let tb0 = ta - 10e-9
        let tb1 = ta - 1e-9
        meas tran ibl avg i(vsg) from=$&tb0 to=$&tb1
        let blp = 100*ibl/ifin
        echo "bleed_pct = $&blp"
      end
      if stn > $worst
        set worst = "$&stn"
      end
    end
    let evn = $ev + 1
    set ev = "$&evn"
  end
  if $run = 1
    meas tran ioff avg i(vbs) from=120n to=149n
    let ioffu = abs(ioff)*1e6
    echo "ioff_ua = $&ioffu"
    meas tran ikoff avg i(vks) from=120n to=149n
    let ikoffu = abs(ikoff)*1e6
    echo "ioff_sclk_ua = $&ikoffu"
  end
  let rn = $run + 1
  set run = "$&rn"
end
echo "settle_ns = $worst"
.endc
.end
