ctl: worst bank gate edge (g5) into its load, and static supply current
* figures and set-up: doc/benches.md
.include benches/lib/pindrv.spice
Vdd vdd 0 {vdd}
Vdp vddp 0 {vdd}
Vlo lo 0 0
Vhi hi 0 {vdd}
Vtk tk 0 1.27
Vb5 lb5 0 pwl(0 0 0.5n 0 0.51n {vdd} 25n {vdd} 25.01n 0)
Xdq1 lo pq1 vddp 0 pindrv
Xdq0 lo pq0 vddp 0 pindrv
Xdb5 lb5 pb5 vddp 0 pindrv
Xdb4 lo pb4 vddp 0 pindrv
Xdb3 lo pb3 vddp 0 pindrv
Xdb2 lo pb2 vddp 0 pindrv
Xdb1 lo pb1 vddp 0 pindrv
Xdb0 lo pb0 vddp 0 pindrv
Xdrl lo prl vddp 0 pindrv
Xdc3 lo pc3 vddp 0 pindrv
Xdc2 lo pc2 vddp 0 pindrv
Xdc1 lo pc1 vddp 0 pindrv
Xdc0 lo pc0 vddp 0 pindrv
Xden hi pen vddp 0 pindrv
Xctl vdd 0 pq1 pq0 pb5 pb4 pb3 pb2 pb1 pb0 prl pc3 pc2 pc1 pc0 pen
+ s0 s1 s2 s3 s0b s1b s2b s3b g5 g4 g3 g2 g1 g0 gc3 gc2 gc1 gc0 gr enb ctl
* the real next stages: bank (g5 through the current probe) and tankfix
Vg5m g5 g5l 0
XBK tk tk 0 g5l g4 g3 g2 g1 g0 bank
XTF tk tk 0 gc3 gc2 gc1 gc0 gr tankfix
* power-down switches
XLE 0 enb 0 0 sky130_fd_pr__nfet_01v8 w=70 l=0.15 ad=20.3 as=20.3 pd=140.58 ps=140.58
* quadrant mux switch gates
XLS0 0 s0 0 0 sky130_fd_pr__nfet_01v8 w=38 l=0.15 ad=11.02 as=11.02 pd=76.58 ps=76.58
XLS1 0 s1 0 0 sky130_fd_pr__nfet_01v8 w=38 l=0.15 ad=11.02 as=11.02 pd=76.58 ps=76.58
XLS2 0 s2 0 0 sky130_fd_pr__nfet_01v8 w=38 l=0.15 ad=11.02 as=11.02 pd=76.58 ps=76.58
XLS3 0 s3 0 0 sky130_fd_pr__nfet_01v8 w=38 l=0.15 ad=11.02 as=11.02 pd=76.58 ps=76.58
XLB0 vdd s0b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLB1 vdd s1b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLB2 vdd s2b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLB3 vdd s3b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.save v(g5) i(Vdd) i(Vg5m)
.tran 2p 45n 0 2p
.csparam vddc={vdd}
.control
run
let v20 = 0.2*vddc
let v80 = 0.8*vddc
meas tran g5_rise trig v(g5) val=$&v20 rise=1 targ v(g5) val=$&v80 rise=1
meas tran g5_fall trig v(g5) val=$&v80 fall=1 targ v(g5) val=$&v20 fall=1
meas tran q5 integ i(Vg5m) from=0.4n to=1.5n
meas tran idd_hi avg i(Vdd) from=23.0n to=24.0n
meas tran idd_lo avg i(Vdd) from=44.0n to=45.0n
let g5_rise_ps = g5_rise*1e12
let g5_fall_ps = g5_fall*1e12
let g5_edge_ps = g5_rise_ps
if g5_fall_ps > g5_rise_ps
  let g5_edge_ps = g5_fall_ps
end
let c_g5_ff = 1e15*q5/vddc
let idd_hi_na = -1e9*idd_hi
let idd_lo_na = -1e9*idd_lo
let idd_static_na = idd_hi_na
if idd_lo_na > idd_hi_na
  let idd_static_na = idd_lo_na
end
echo "g5_rise_ps = $&g5_rise_ps"
echo "g5_fall_ps = $&g5_fall_ps"
echo "g5_edge_ps = $&g5_edge_ps"
echo "c_g5_ff = $&c_g5_ff"
echo "idd_hi_na = $&idd_hi_na"
echo "idd_lo_na = $&idd_lo_na"
echo "idd_static_na = $&idd_static_na"
.endc
.end
