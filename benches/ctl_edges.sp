ctl: worst bank gate edge (g5) into its load, and static supply current
* All 15 static pins of the real ctl come from kit inverters (benches/lib/pindrv.spice) on a
* supply of their own, so Vdd carries the ctl alone. en = 0 (power-down, where the outputs must
* stay valid and the leakage counts); quadrant 0; b5 rises at 0.5 ns and falls at 3 ns.
* Loads, kit-device models of the next stages: bank bit k = one nfet_01v8 gate W 2^k x 5 um,
* L 0.15 (1.2 fF/um: about 6 fF a unit switch; g5 about 190 fF, printed as c_g5_ff), source/drain at vss;
* ctrim bit k = nfet W 2^k x 15 um; gr nfet W 70 um (~85 fF); enb nfet W 70 um; selects: four
* 9.5 um NMOS gates (sK) and four 1 um PMOS gates (sKb) of the quadrant mux.
* Figures:
*   g5_rise_ps, g5_fall_ps  20-80 % edges of g5;  g5_edge_ps the worse of the two
*   c_g5_ff                 charge into the g5 load over the rising edge / vdd (load check)
*   idd_hi_na, idd_lo_na    mean Vdd current over 1 ns quiet windows with b5 high / low
*   idd_static_na           the larger of the two
.include benches/lib/pindrv.spice
Vdd vdd 0 {vdd}
Vdp vddp 0 {vdd}
Vlo lo 0 0
Vb5 lb5 0 pwl(0 0 0.5n 0 0.51n {vdd} 3n {vdd} 3.01n 0)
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
Xden lo pen vddp 0 pindrv
Xctl vdd 0 pq1 pq0 pb5 pb4 pb3 pb2 pb1 pb0 prl pc3 pc2 pc1 pc0 pen
+ s0 s1 s2 s3 s0b s1b s2b s3b g5 g4 g3 g2 g1 g0 gc3 gc2 gc1 gc0 gr enb ctl
* bank unit switch gates
Vg5m g5 g5l 0
XL5 0 g5l 0 0 sky130_fd_pr__nfet_01v8 w=160 l=0.15 ad=46.4 as=46.4 pd=320.58 ps=320.58
XL4 0 g4 0 0 sky130_fd_pr__nfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58
XL3 0 g3 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XL2 0 g2 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XL1 0 g1 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XL0 0 g0 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* ctrim unit switch gates
XLC3 0 gc3 0 0 sky130_fd_pr__nfet_01v8 w=120 l=0.15 ad=34.8 as=34.8 pd=240.58 ps=240.58
XLC2 0 gc2 0 0 sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
XLC1 0 gc1 0 0 sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
XLC0 0 gc0 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
* range switch, power-down switches
XLR 0 gr 0 0 sky130_fd_pr__nfet_01v8 w=70 l=0.15 ad=20.3 as=20.3 pd=140.58 ps=140.58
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
.tran 1p 5n
.csparam vddc={vdd}
.control
run
let v20 = 0.2*vddc
let v80 = 0.8*vddc
meas tran g5_rise trig v(g5) val=$&v20 rise=1 targ v(g5) val=$&v80 rise=1
meas tran g5_fall trig v(g5) val=$&v80 fall=1 targ v(g5) val=$&v20 fall=1
meas tran q5 integ i(Vg5m) from=0.4n to=1.5n
meas tran idd_hi avg i(Vdd) from=2.0n to=3.0n
meas tran idd_lo avg i(Vdd) from=4.0n to=5.0n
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
