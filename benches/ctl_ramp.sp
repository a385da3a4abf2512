ctl: the hold through a supply ramp (1 us) with en following vdd: its last end, the supply's rise after it
* figures and set-up: doc/benches.md
.include benches/lib/pindrv.spice
.param tramp=1u
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vlo lo 0 0
* every pin through two kit inverters whose supply ramps with vdd; en's input is tied to vdd
Xdq1 lo pq1 vdd 0 pindrv
Xdq0 lo pq0 vdd 0 pindrv
Xdb5 lo pb5 vdd 0 pindrv
Xdb4 lo pb4 vdd 0 pindrv
Xdb3 lo pb3 vdd 0 pindrv
Xdb2 lo pb2 vdd 0 pindrv
Xdb1 lo pb1 vdd 0 pindrv
Xdb0 lo pb0 vdd 0 pindrv
Xdrl lo prl vdd 0 pindrv
Xdc3 lo pc3 vdd 0 pindrv
Xdc2 lo pc2 vdd 0 pindrv
Xdc1 lo pc1 vdd 0 pindrv
Xdc0 lo pc0 vdd 0 pindrv
Xden vdd pen vdd 0 pindrv
Xctl vdd 0 pq1 pq0 pb5 pb4 pb3 pb2 pb1 pb0 prl pc3 pc2 pc1 pc0 pen
+ s0 s1 s2 s3 s0b s1b s2b s3b g5 g4 g3 g2 g1 g0 gc3 gc2 gc1 gc0 gr enb ctl
* 50 fF on each output
Cs0 s0 0 50f
Cs1 s1 0 50f
Cs2 s2 0 50f
Cs3 s3 0 50f
Cs0b s0b 0 50f
Cs1b s1b 0 50f
Cs2b s2b 0 50f
Cs3b s3b 0 50f
Cg5 g5 0 50f
Cg4 g4 0 50f
Cg3 g3 0 50f
Cg2 g2 0 50f
Cg1 g1 0 50f
Cg0 g0 0 50f
Cgc3 gc3 0 50f
Cgc2 gc2 0 50f
Cgc1 gc1 0 50f
Cgc0 gc0 0 50f
Cgr gr 0 50f
Cenb enb 0 50f
.save v(g5) v(vdd)
.csparam vddc={vdd}
.csparam trampc={tramp}
.control
* other ramp times: signoff sim ... ctl_ramp --at tramp=...
let tstop = trampc + 200e-9
tran 20p $&tstop 0 1n
let vh = vddc/2
* the hold's last release (g5 falling through half the supply) and the supply then
meas tran trel when v(g5)=$&vh fall=LAST
meas tran vrel find v(vdd) at=$&trel
let release_ns = (trel - trampc)*1e9
let rest_mv = (vddc - vrel)*1e3
echo "release_ns = $&release_ns"
echo "rest_mv = $&rest_mv"
.endc
.end
