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
* the real next stages, as in ctl_edges: bank and tankfix (tank pins at their running level,
* following the supply), the power-down switches on enb and the quadrant mux switch gates
Vtk tk 0 pwl(0 0 {tramp} {vdd-0.55})
XBK tk tk 0 g5 g4 g3 g2 g1 g0 bank
XTF tk tk 0 gc3 gc2 gc1 gc0 gr tankfix
XLE 0 enb 0 0 sky130_fd_pr__nfet_01v8 w=70 l=0.15 ad=20.3 as=20.3 pd=140.58 ps=140.58
XLS0 0 s0 0 0 sky130_fd_pr__nfet_01v8 w=38 l=0.15 ad=11.02 as=11.02 pd=76.58 ps=76.58
XLS1 0 s1 0 0 sky130_fd_pr__nfet_01v8 w=38 l=0.15 ad=11.02 as=11.02 pd=76.58 ps=76.58
XLS2 0 s2 0 0 sky130_fd_pr__nfet_01v8 w=38 l=0.15 ad=11.02 as=11.02 pd=76.58 ps=76.58
XLS3 0 s3 0 0 sky130_fd_pr__nfet_01v8 w=38 l=0.15 ad=11.02 as=11.02 pd=76.58 ps=76.58
XLB0 vdd s0b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLB1 vdd s1b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLB2 vdd s2b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLB3 vdd s3b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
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
