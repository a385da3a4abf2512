qmux on resistance times load at the carrier, at the low common mode (R6)
* figures and set-up: doc/benches.md
.param range_lo=0
.param fclk={1.25e9 - range_lo*0.1875e9}
.csparam fclk={fclk}
.include benches/lib/pindrv.spice
Vdd vdd 0 {vdd}
Vlo lo 0 0
Vip i_p 0 dc 0 ac 1
Vqp q_p 0 0
Vin i_n 0 0
Vqn q_n 0 0
Iprobe mx_p 0 dc 100u
Xmux vdd 0 i_p q_p i_n q_n s0 s1 s2 s3 s0b s1b s2b s3b mx_p mx_n qmux
Xdq1 lo pq1 vdd 0 pindrv
Xdq0 lo pq0 vdd 0 pindrv
Xdlo lo plo vdd 0 pindrv
Xdhi vdd pen vdd 0 pindrv
Xctl vdd 0 pq1 pq0 plo plo plo plo plo plo plo plo plo plo plo pen
+ s0 s1 s2 s3 s0b s1b s2b s3b g5 g4 g3 g2 g1 g0 gc3 gc2 gc1 gc0 gr enb ctl
XCG1 mx_p 0 sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33
XCG2 mx_n 0 sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33
.control
save v(i_p) v(mx_p)
dc Vip -0.15 0.15 0.01
let ron = (v(i_p) - v(mx_p))/100u
let ron_max_ohm = vecmax(ron)
let ron_ohm = ron[15]
alter Iprobe dc=0
ac lin 1 $&fclk $&fclk
let h = v(mx_p)/v(i_p)
let wrc = -imag(h)/real(h)
let ron_ohm = dc1.ron_ohm
let ron_max_ohm = dc1.ron_max_ohm
let wrc_max = wrc*ron_max_ohm/ron_ohm
let cload_ff = 1e15*wrc/(2*pi*fclk*ron_ohm)
echo "ron_ohm = $&ron_ohm"
echo "ron_max_ohm = $&ron_max_ohm"
echo "cload_ff = $&cload_ff"
echo "wrc = $&wrc"
echo "wrc_max = $&wrc_max"
.endc
.end
