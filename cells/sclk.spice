* sclk: reference limiter and 8-phase slice clock of the bias block

* static master-slave flip-flop, rising edge, asynchronous reset to q = 0. The slave is a
* latch written from both sides by equal pull-down stacks, so q and qb are mirror images: either
* output falls through its stack and rises one latch inverter later, and the eight taps of the
* counter all switch alike.
.subckt sclk_dff d q qb ck ckb rst vdd vss
* master, transparent while ck is low
XT1N m ckb d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT1P m ck d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM1N mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM1P mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* mf drives the slave's qb side: twice as wide, so it settles with mb at ss_cold
XM2N mf mb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM2P mf mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XT2N m ck mf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT2P m ckb mf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* slave latch, written while ck is high
XS1N q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS1P q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS2N qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS2P qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* write stacks at twice the latch's width: two in series must overpower its PMOS
XW1 q mb w vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XW2 qb mf w vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XWC w ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* reset, and an idle copy on qb for equal loads
XR1 q rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR2 qb vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends sclk_dff

* idle loads for the taps: a logic input, and a master's input transmission gate held off
.subckt sclk_gate_load a vdd vss
XN vss a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP vdd a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends sclk_gate_load

.subckt sclk_data_load a vdd vss
XN x vss a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP x vdd a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends sclk_data_load

* slice phase: low while both inputs are high, buffered for three switch gates. The opening
* input b is a rising tap (the slave latch's slow side) and passes two more inverters, so a
* window opens 136 ps (tt) to 235 ps (ss_cold) after another one closes and the closing slice
* takes none of the opening slice's packet.
.subckt sclk_phase a b phb vdd vss
XD1N bx b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD1P bx b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD2N bd bx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD2P bd bx vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNA x a y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNB y bd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPA x a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPB x bd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI1N z x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI1P z x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* output inverter: about 50 fF of switch gates and wire, edge near 100 ps
XI2N phb z vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI2P phb z vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=4.02 ps=4.02
.ends sclk_phase

.subckt sclk vdd vss clk_p clk_n en enb phb1 phb2 phb3 phb4 phb5 phb6 phb7 phb8
* limiter input: 29 fF MIM into a self-biased inverter on clk_n; clk_p sees the same MIM into an
* unpowered copy, so both pins carry the same few fF beside the polyphase filter
XCP ap clk_p sky130_fd_pr__cap_mim_m3_1 w=3.65 l=3.65
XCN an clk_n sky130_fd_pr__cap_mim_m3_1 w=3.65 l=3.65
XRFP ap op vss sky130_fd_pr__res_high_po w=0.35 l=60
XRFN an on vss sky130_fd_pr__res_high_po w=0.35 l=60
XL1PP op ap vss vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL1NP op ap vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* header off in power-down, output parked low, so no crowbar current
XHL hl enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* low-Vt: at ss_cold the regular devices self-bias near threshold and give less than unity gain
XL1PN on an hl vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL1NN on an vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPDN on enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* second stage
XL2PN bn on hl vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL2NN bn on vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* counter clock and its complement, gated low in power-down
XG1N ckx bn g1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XG1E g1 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XG1P ckx bn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XG1Q ckx en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* ck drives the write stacks and the masters' gates, ckb only the masters': both as small as
* the phase spread allows, for sclk_power (0.393 mW at tt against 0.4)
XCKN ck ckx vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84
XCKP ck ckx vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.14 ps=3.14
XCBN ckb ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCBP ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* Johnson counter, 4 flip-flops, 8 states; reset to 0000 in power-down
XF0 d0 q0 qb0 ck ckb enb vdd vss sclk_dff
XF1 q0 q1 qb1 ck ckb enb vdd vss sclk_dff
XF2 q1 q2 qb2 ck ckb enb vdd vss sclk_dff
XF3 q2 q3 qb3 ck ckb enb vdd vss sclk_dff
* correction: d0 = ~q3 & (q0 q1 | ~q1 ~q2) keeps the 8 legal states and leads every other
* state into them within 3 clock edges
XA1N xb q0 xa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XA2N xa q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XA3N xb qb1 xc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XA4N xc qb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XA1P xd q0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XA2P xd q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XA3P xb qb1 xd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XA4P xb qb2 xd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XO1N d0 q3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XO2N d0 xb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XO1P xe q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XO2P d0 xb xe vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* idle loads, so that every tap carries one data input and one logic input
XDG2 q2 vdd vss sclk_gate_load
XDT3 q3 vdd vss sclk_data_load
XDT4 qb0 vdd vss sclk_data_load
XDG4 qb0 vdd vss sclk_gate_load
XDT5 qb1 vdd vss sclk_data_load
XDT6 qb2 vdd vss sclk_data_load
XDT7 qb3 vdd vss sclk_data_load
XDG7 qb3 vdd vss sclk_gate_load
* taps q0 q1 q2 q3 qb0 qb1 qb2 qb3 lag each other by one cycle; phase k is low for the three
* cycles in which taps k and k+1 are both high, so phases k and k+4 are one cycle apart. Every
* phase opens on a rising tap and closes on a falling one, through the same cell and load.
XP1 q0 q1 phb1 vdd vss sclk_phase
XP2 q1 q2 phb2 vdd vss sclk_phase
XP3 q2 q3 phb3 vdd vss sclk_phase
XP4 q3 qb0 phb4 vdd vss sclk_phase
XP5 qb0 qb1 phb5 vdd vss sclk_phase
XP6 qb1 qb2 phb6 vdd vss sclk_phase
XP7 qb2 qb3 phb7 vdd vss sclk_phase
XP8 qb3 q0 phb8 vdd vss sclk_phase
* estimated wire loads
CW1 ck vss 5f
CW2 ckb vss 5f
.ends sclk
