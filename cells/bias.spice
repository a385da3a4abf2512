* bias: constant-gm reference on a switched-capacitor resistor of bank-unit replicas (cells/bias.md)

* One slice of the resistor between a and b: its node n is sampled onto b while s is low and
* reset to a while r is low, so each packet is C(n) (v(a) - v(b)) with no memory of the last one.
* The units are the bank unit's devices (cells/bank.spice) with tank_p on a; grouped units are
* one kit device with m and the kit's own mismatch scaling (mult, mf).
.subckt bias_slice a b s r g3 g2 g1 g0 hi vss
* sample and reset switches: 0.9 pF settles to 0.1 % within the three-cycle window at ss_cold
XSB n s b a sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSR n r a a sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* base: 19 units always on, so that one trim unit is at most 3.5 % of the slice
XCPB a paB sky130_fd_pr__cap_mim_m3_1 w=3.65 l=3.65 m=19 mf=19
XCNB n pbB sky130_fd_pr__cap_mim_m3_1 w=3.65 l=3.65 m=19 mf=19
XMSB paB hi pbB vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=19 mult=19 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMAB paB hi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=19 mult=19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBB pbB hi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=19 mult=19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CPAB paB vss 9.5f
CPBB pbB vss 9.5f
* trim: bit k switches 2^k units between on and off, a step of Cu - Coff
XCP3 a pa3 sky130_fd_pr__cap_mim_m3_1 w=3.65 l=3.65 m=8 mf=8
XCN3 n pb3 sky130_fd_pr__cap_mim_m3_1 w=3.65 l=3.65 m=8 mf=8
XMS3 pa3 g3 pb3 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=8 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMA3 pa3 g3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB3 pb3 g3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CPA3 pa3 vss 4f
CPB3 pb3 vss 4f
XCP2 a pa2 sky130_fd_pr__cap_mim_m3_1 w=3.65 l=3.65 m=4 mf=4
XCN2 n pb2 sky130_fd_pr__cap_mim_m3_1 w=3.65 l=3.65 m=4 mf=4
XMS2 pa2 g2 pb2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMA2 pa2 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB2 pb2 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CPA2 pa2 vss 2f
CPB2 pb2 vss 2f
XCP1 a pa1 sky130_fd_pr__cap_mim_m3_1 w=3.65 l=3.65 m=2 mf=2
XCN1 n pb1 sky130_fd_pr__cap_mim_m3_1 w=3.65 l=3.65 m=2 mf=2
XMS1 pa1 g1 pb1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMA1 pa1 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB1 pb1 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CPA1 pa1 vss 1f
CPB1 pb1 vss 1f
XCP0 a pa0 sky130_fd_pr__cap_mim_m3_1 w=3.65 l=3.65
XCN0 n pb0 sky130_fd_pr__cap_mim_m3_1 w=3.65 l=3.65
XMS0 pa0 g0 pb0 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMA0 pa0 g0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB0 pb0 g0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CPA0 pa0 vss 0.5f
CPB0 pb0 vss 0.5f
.ends bias_slice

.subckt bias vdd vss en enb rt3 rt2 rt1 rt0 range_lo phb1 phb2 phb3 phb4 phb5 phb6 phb7 phb8
+ nb_gm nb_load nb_buf vcmi
* core headers, equal, so M1's source and the resistor's top sit at the same drop
XH1 h1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XH2 h2 enb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* core: fingers of 2.75 um at the load diode's density, K = 4; wells on the sources (no body effect)
XM1 pg pg h1 h1 sky130_fd_pr__pfet_01v8_lvt w=38.5 l=0.35 nf=14 ad=11.16 as=11.16 pd=85.12 ps=85.12
* K = 48/14 gave 11 % less G but left the loop's positive feedback near one: the current took
* 53 ns to settle after en at ss_cold, 1.0625 GHz, against 35 ns with K = 4
XM2 d2 pg s2 s2 sky130_fd_pr__pfet_01v8_lvt w=154 l=0.35 nf=56 ad=44.66 as=44.66 pd=340.5 ps=340.5
XMC2 nr pcas d2 d2 sky130_fd_pr__pfet_01v8_lvt w=38.5 l=0.35 nf=14 ad=11.16 as=11.16 pd=85.12 ps=85.12
* NMOS mirror on native cascodes with their gates on nr: M3's and M4's drains sit at the same
* voltage at every corner (M3's drain at pcas put I1/I2 at 0.94 at ss_cold)
* native at M4's width: Vgs 0.2 to 0.3 V, so M3 and M4 keep 0.45 to 0.55 V of drain; M3's branch ends at pg
XN3C pg nr d3 vss sky130_fd_pr__nfet_03v3_nvt w=28 l=0.6 nf=4 ad=4.06 as=4.06 pd=34.32 ps=34.32
* lvt, one 2 um finger per M1 finger: nr stays near 0.7 V, which leaves MC2 its headroom at ss_cold
XM3 d3 nr vss vss sky130_fd_pr__nfet_01v8_lvt w=28 l=1 nf=14 ad=8.12 as=8.12 pd=64.1 ps=64.1
XN4C nr nr d4 vss sky130_fd_pr__nfet_03v3_nvt w=28 l=0.6 nf=4 ad=4.06 as=4.06 pd=34.32 ps=34.32
XM4 d4 nr vss vss sky130_fd_pr__nfet_01v8_lvt w=28 l=1 nf=14 ad=8.12 as=8.12 pd=64.1 ps=64.1

* cascode bias: a replica of pg, then MK at about a fifth of MC2's density, so M2's drain sits
* 0.07 to 0.15 V above pg; at ff_hot a wider MK starves M2 and a denser one lifts G by DIBL
XHK hk enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* half of M1 at half its current (XNK is half of M4), so pgr sits at pg
XMR1 pgr pgr hk hk sky130_fd_pr__pfet_01v8_lvt w=19.25 l=0.35 nf=7 ad=5.58 as=5.58 pd=42.56 ps=42.56
* 32 fingers from the DC deck of the core: 40 and 48 put G R_eq at ff_hot 2 and 4 % lower
XMK pcas pcas pgr pgr sky130_fd_pr__pfet_01v8_lvt w=88 l=0.35 nf=32 ad=25.52 as=25.52 pd=194.6 ps=194.6
XNK pcas nr vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1 nf=7 ad=4.06 as=4.06 pd=32.05 ps=32.05

* switched-capacitor resistor h2-s2: eight slices, one packet a reference cycle
XS1 h2 s2 phb1 phb5 g3 g2 g1 g0 vdd vss bias_slice
XS2 h2 s2 phb2 phb6 g3 g2 g1 g0 vdd vss bias_slice
XS3 h2 s2 phb3 phb7 g3 g2 g1 g0 vdd vss bias_slice
XS4 h2 s2 phb4 phb8 g3 g2 g1 g0 vdd vss bias_slice
XS5 h2 s2 phb5 phb1 g3 g2 g1 g0 vdd vss bias_slice
XS6 h2 s2 phb6 phb2 g3 g2 g1 g0 vdd vss bias_slice
XS7 h2 s2 phb7 phb3 g3 g2 g1 g0 vdd vss bias_slice
XS8 h2 s2 phb8 phb4 g3 g2 g1 g0 vdd vss bias_slice
* bleed, about 26 R_eq: a DC path with the clock stopped, 4 % of the conductance
XRBL h2 s2 vss sky130_fd_pr__res_high_po w=1 l=70
* M2's gate-source capacitance padded: with the resistor shorted by its sampling capacitance the
* loop gain would exceed one
XCX pg s2 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* trim gates, buffered from the pins (bit 3 drives 64 unit switches, about 1 pF)
XTI0 t0 rt0 vdd vss bias_inv
XTB0 g0 t0 vdd vss bias_drv
XTI1 t1 rt1 vdd vss bias_inv
XTB1 g1 t1 vdd vss bias_drv
XTI2 t2 rt2 vdd vss bias_inv
XTB2 g2 t2 vdd vss bias_drv
XTI3 t3 rt3 vdd vss bias_inv
XTB3 g3 t3 vdd vss bias_drv


* nb_gm: cascoded copy of 8 fingers into the tail mirror's unit diode (7.2 um, so the 18 tail
* units carry the load's 40 fingers at M1's density); range_lo opens the two range fingers' own
* header (3/4, with the load's 30 of 40 fingers)
* gate pole of about 3 ns (3 kohm, 1 pF): it takes the slices' ripple at f/8 off the gm tail;
* pgf is held at vdd in power-down with pg
XRF pg pgf vss sky130_fd_pr__res_high_po w=1 l=9
XCFG pgf vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XPU3 pgf en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHG hg enb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPG xg pgf hg hg sky130_fd_pr__pfet_01v8_lvt w=16.5 l=0.35 nf=6 ad=4.785 as=4.785 pd=36.48 ps=36.48
* range header: a few mV, so the range fingers keep their share within 0.5 %
XHR hr range_lo vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPR xr pgf hr hr sky130_fd_pr__pfet_01v8_lvt w=5.5 l=0.35 nf=2 ad=1.595 as=1.595 pd=12.16 ps=12.16
* cascodes at M1's density on pcas, one for the range fingers so the others keep their density:
* xg sits 0.07 to 0.15 V above pg, and the cascode keeps its headroom over the lvt unit diode
XMCG nb_gm pcas xg xg sky130_fd_pr__pfet_01v8_lvt w=16.5 l=0.35 nf=6 ad=4.785 as=4.785 pd=36.48 ps=36.48
XMCR nb_gm pcas xr xr sky130_fd_pr__pfet_01v8_lvt w=5.5 l=0.35 nf=2 ad=1.595 as=1.595 pd=12.16 ps=12.16
XNG nb_gm nb_gm vss vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=0.5 nf=2 ad=1.044 as=2.088 pd=7.78 ps=15.56

* nb_buf: (vdd - Vgs)/R into the contract device, independent of the trim (unchanged)
XHB hb enb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRNB hb nb_buf vss sky130_fd_pr__res_high_po w=1 l=44.23
XNB nb_buf nb_buf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vcmi: plain copy of 16 fingers, about 170 uA into a short diode at Vgs(pair) + 0.3 V; the
* current slews the gm's 200 fF coupling MIMs after en rises (80 uA left the gates 20 ns from
* settled at ss_cold)
XHV hv enb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPV vcmi pg hv hv sky130_fd_pr__pfet_01v8_lvt w=44 l=0.35 nf=16 ad=12.76 as=12.76 pd=97.28 ps=97.28
* two fingers of the former 0.56 um diode, so its narrow-width Vt and vcmi stay as they were
XNV vcmi vcmi vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.15 nf=2 ad=0.1624 as=0.3248 pd=1.7 ps=3.4

* nb_load: held at vss (unused by the load)
XNL nb_load vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* power-down: PMOS gates to vdd, NMOS gates and outputs to vss
XPU1 pg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPU2 pcas en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD1 nr enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD2 nb_gm enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD3 nb_buf enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD4 vcmi enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up: sx precharged high in power-down; XMS and XMSG pull pcas and pg down until nr turns
* XMD on.
* XPW keeps it armed: a 10 us ramp does not couple sx up through XCS (seen dead at ss_cold),
* and the core re-kicks whenever its current falls to about 1 %
XMPRE sx en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPW sx vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCS sx vdd sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XMS pcas sx se vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pg is no longer reached through MK, so the kick pulls it directly, at XMS's size
XMSG pg sx se vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XME se en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD sx nr vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads on the nets that leave the block
CW1 nb_gm vss 20f
CW2 nb_buf vss 20f
CW3 vcmi vss 10f
CW4 nb_load vss 5f
.ends bias

.subckt bias_inv y a vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends bias_inv

.subckt bias_drv y a vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bias_drv
