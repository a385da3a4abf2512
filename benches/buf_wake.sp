buf: wake of the buffer with the real bias: output phase against its recovered value after en
* figures and set-up: doc/benches.md
.include benches/lib/pindrv.spice
.include benches/lib/sampler.spice
.include benches/lib/refclk.spice
.param fc=1.25e9 amp=0.035 cmd=0.55 vcm={vdd-cmd}
.csparam fc={fc} vsup={vdd}
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VDRV vdrv 0 {vdd}
VLE le 0 pwl(0 0 3n 0 3.05n {vdd})
VLB lb 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)
XDE le en vdrv 0 pindrv
XDB lb enb vdrv 0 pindrv
VR3 rt3 0 {vdd}
VR2 rt2 0 {vdd}
VR1 rt1 0 {vdd}
VR0 rt0 0 0
VRL rl 0 0
* nb_buf from the bias block; it is set by its own resistor, apart from the switched reference,
* so the slices stay idle (no sclk)
XB vdd 0 en enb rt3 rt2 rt1 rt0 rl vdd vdd vdd vdd vdd vdd vdd vdd nb_gm nb_load nb_buf vcmi bias
* tank: common mode from vdd to vcm, signal from 6 ns
VCM cm 0 pwl(0 {vdd} 6n {vdd} 9n {vcm+0.15} 15n {vcm})
VSP sp cm sin(0 {amp/2} {fc} 6n)
VSN sn cm sin(0 {-amp/2} {fc} 6n)
VRFP rp 0 sin(0 1 {fc} 6n)
RTP sp tp 50
RTN sn tn 50
X1 vddb 0 tp tn nb_buf en enb op on buf
XL op on 0 sampler
.control
set num_threads=1
save op on i(vddb) rp
tran 2p 40n
let per = 1/fc
let d = v(op)-v(on)
meas tran tf when d=0 rise=1 from=38n
meas tran tr when v(rp)=0 rise=1 from=38n
let dly_deg = ((tf-tr)/per - floor((tf-tr)/per))*360
echo "dly_deg = $&dly_deg"
* every rising crossing from 7 ns: error against the final one, in deg
* a gap of more than 1.5 periods is a cycle with no crossing: it counts as a bad cycle
let tx = 7n
let last_bad = 3n
let tprev = 0
while tx < 37.5n
  meas tran tk when d=0 rise=1 from=$&tx
  if tk < tx
    let last_bad = 40n
    break
  end
  let x = (tk - tf)/per
  let e = abs(x - floor(x + 0.5))*360
  if e > 1
    let last_bad = tk
  end
  if tprev > 0
    if tk - tprev > 1.5*per
      let last_bad = tk
    end
  end
  let tprev = tk
  let tx = tk + 0.1n
end
let wake_ns = (last_bad - 3n)*1e9
echo "wake_ns = $&wake_ns"
foreach tm 8n 10n 12n 15n 20n 25n 30n
  meas tran tk when d=0 rise=1 from=$tm
  let x = (tk - tf)/per
  let e = (x - floor(x + 0.5))*360
  echo "err_$tm = $&e"
end
meas tran hi max v(op) from=30n
meas tran lo min v(op) from=30n
let swing_pct = (hi-lo)/vsup*100
echo "swing_pct = $&swing_pct"
meas tran iav avg i(vddb) from=30n to=40n
let p_mw = -iav*vsup*1000
echo "p_mw = $&p_mw"
.endc
.end
