* bias: constant-gm reference of the novtank core, with a 4-bit geometric resistor trim and a
* start-up that turns itself off. Sized by sizing/size_bias.py (gm/ID tables, typical corner).
* Ports: vdd vss en enb rt3 rt2 rt1 rt0 range_lo nb_gm nb_load nb_buf vcmi
* Budget: start-up <= 15 ns from en or a supply ramp; off current <= 0.5 uA at ff_hot; about
* 0.36 mW at tt (I_ref 10 uA in each core branch, 50 + 50 + about 80 uA in the outputs).
* Outputs (all 0 V when en = 0):
*   nb_gm   gate of an NMOS mirror whose unit is nfet_01v8 w=4 l=0.5 carrying 5 I_ref = 50 uA
*           at tt, code 14, range_lo = 0; range_lo = 1 scales the unit current by 32/45
*           (the gm tail, 9 units a side = 0.45 mA, carried by the load diodes).
*   nb_buf  gate of the contract mirror nfet_01v8 w=2 l=1 at 50 uA at tt; its current is
*           (vdd - Vgs)/R in res_high_po (every rtrim code), not the constant-gm copy.
*   vcmi    gm-pair gate bias: Vgs of the pair + about 0.3 V of tail headroom.
*   nb_load held at vss: the load diodes carry the gm tail and need no bias of their own.
* The defining device M1 (pfet_01v8_lvt l=0.35) runs at the load diode's current density, diode
* connected like the load, so the load's gm tracks 1/R. M2 = 8 x M1 sits behind the trimmed
* resistor. MK and the cascodes XMC2, XMCG, XMCB hold M2 and the copies at Vsd = Vsg, as in M1.
* Trim: a res_high_po string of 16 taps in a geometric series, R(code) = R(14)*1.037^(14-code)
* (steps 3.7 % in R, about 3.3 % in the load's gm; gm x0.63 at code 0, x1.03 at code 15);
* a 4-level tree of equal PMOS switches joins the selected tap to M2's source, so the switch
* resistance (4 in series) is the same at every code.
* Start-up: sx is precharged high while en = 0 (XMPRE) and pulled high by XCS on a supply ramp;
* then XMS pulls the cascode node down until the reference's NMOS gate nr turns XMD on, which
* discharges sx: no start-up current once the reference runs.
* Junction estimate for every MOSFET: ad = as = 0.29*W um^2, pd = ps = 2*W + 0.58*nf um.
.subckt bias vdd vss en enb rt3 rt2 rt1 rt0 range_lo nb_gm nb_load nb_buf vcmi
* --- core: M1 diode at the load's density (gm/ID 7.5, 3.64 uA/um), I_ref 10 uA
XH1 h1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1 pg pg h1 vdd sky130_fd_pr__pfet_01v8_lvt w=2.75 l=0.35 ad=0.797 as=0.797 pd=6.08 ps=6.08
* M2 = 8 x M1 (K = 8); bulk on vdd: a well tied to s2 loads the resistor node and makes the
* loop ring after start-up (seen: 40 ns recovery at tt)
XM2 d2 pg s2 vdd sky130_fd_pr__pfet_01v8_lvt w=22 l=0.35 nf=8 ad=6.38 as=6.38 pd=48.64 ps=48.64
* MK: diode below M1 at M1's density, sets pcas = pg - Vsg(MK) for the cascodes
XMK pcas pcas pg vdd sky130_fd_pr__pfet_01v8_lvt w=2.75 l=0.35 ad=0.797 as=0.797 pd=6.08 ps=6.08
* cascode of M2 at MK's density: M2's drain sits at pg, so Vsd2 = Vsg2 + (tap voltage)
XMC2 nr pcas d2 vdd sky130_fd_pr__pfet_01v8_lvt w=2.75 l=0.35 ad=0.797 as=0.797 pd=6.08 ps=6.08
* NMOS mirror of the core, contract device form (10 uA in w=2 l=1, gm/ID about 10)
XM3 pcas nr vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 nr nr vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* --- trim string: vdd - XH2 - XRB - t15 - XRS14 - t14 - ... - XRS0 - t0 (w 1.41 for small head share)
* header of the core (gate enb): the same drop per current as the output headers (w 2 for 10 uA
* against w 10 for 50 uA), and no leakage through M2 in power-down
XH2 h2 enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRB h2 t15 vss sky130_fd_pr__res_high_po w=1.41 l=40.96
XRS14 t15 t14 vss sky130_fd_pr__res_high_po w=1.41 l=1.31
XRS13 t14 t13 vss sky130_fd_pr__res_high_po w=1.41 l=1.41
XRS12 t13 t12 vss sky130_fd_pr__res_high_po w=1.41 l=1.52
XRS11 t12 t11 vss sky130_fd_pr__res_high_po w=1.41 l=1.63
XRS10 t11 t10 vss sky130_fd_pr__res_high_po w=1.41 l=1.74
XRS9 t10 t9 vss sky130_fd_pr__res_high_po w=1.41 l=1.86
XRS8 t9 t8 vss sky130_fd_pr__res_high_po w=1.41 l=1.99
XRS7 t8 t7 vss sky130_fd_pr__res_high_po w=1.41 l=2.12
XRS6 t7 t6 vss sky130_fd_pr__res_high_po w=1.41 l=2.26
XRS5 t6 t5 vss sky130_fd_pr__res_high_po w=1.41 l=2.4
XRS4 t5 t4 vss sky130_fd_pr__res_high_po w=1.41 l=2.55
XRS3 t4 t3 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XRS2 t3 t2 vss sky130_fd_pr__res_high_po w=1.41 l=2.86
XRS1 t2 t1 vss sky130_fd_pr__res_high_po w=1.41 l=3.03
XRS0 t1 t0 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
* --- tap tree: level k passes the tap with bit k = 0 (gate rtk) or 1 (gate rkb); all switches
* equal (pfet_01v8_lvt w=4 l=0.35, about 1.1 kohm at tt with the gate at vss; small, as the
* capacitance on the resistor nodes slows the reference loop after start-up)
XS0A0 a0 rt0 t0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS0B0 a0 r0b t1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS0A1 a1 rt0 t2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS0B1 a1 r0b t3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS0A2 a2 rt0 t4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS0B2 a2 r0b t5 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS0A3 a3 rt0 t6 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS0B3 a3 r0b t7 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS0A4 a4 rt0 t8 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS0B4 a4 r0b t9 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS0A5 a5 rt0 t10 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS0B5 a5 r0b t11 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS0A6 a6 rt0 t12 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS0B6 a6 r0b t13 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS0A7 a7 rt0 t14 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS0B7 a7 r0b t15 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1A0 b0 rt1 a0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1B0 b0 r1b a1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1A1 b1 rt1 a2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1B1 b1 r1b a3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1A2 b2 rt1 a4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1B2 b2 r1b a5 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1A3 b3 rt1 a6 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1B3 b3 r1b a7 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2A0 c0 rt2 b0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2B0 c0 r2b b1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2A1 c1 rt2 b2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2B1 c1 r2b b3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS3A0 s2 rt3 c0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS3B0 s2 r3b c1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* trim bit inverters (static CMOS, no current with the pins at the rails)
XIP0 r0b rt0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIN0 r0b rt0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIP1 r1b rt1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIN1 r1b rt1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIP2 r2b rt2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIN2 r2b rt2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIP3 r3b rt3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIN3 r3b rt3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* --- nb_gm: cascoded copy of 5 I_ref (50 uA) into the tail mirror's unit diode
XMPG xg pg hg vdd sky130_fd_pr__pfet_01v8_lvt w=13.75 l=0.35 nf=5 ad=3.987 as=3.987 pd=30.4 ps=30.4
XHG hg enb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCG nb_gm pcas xg vdd sky130_fd_pr__pfet_01v8_lvt w=13.75 l=0.35 nf=5 ad=3.987 as=3.987 pd=30.4 ps=30.4
XNG nb_gm nb_gm vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* range_lo = 1: a w=1.62 diode joins (4 -> 5.62), the tail falls to 32/45 like the load's fingers
XNGX nb_gm nb_gm ngx vss sky130_fd_pr__nfet_01v8 w=1.62 l=0.5 ad=0.47 as=0.47 pd=3.82 ps=3.82
XNGS ngx range_lo vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* --- nb_buf: (vdd - Vgs)/R into the contract's reference device, R in res_high_po like the
* buffer's CML loads, so the CML swing I x R_load follows vdd - Vgs (the CML headroom) and is
* independent of the rtrim code and of the constant-gm current; 50 uA at tt. The w=2 l=1
* diode runs at 25 uA/um, near its zero-temperature-coefficient Vgs (about 1.05 V at all corners)
XHB hb enb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRNB hb nb_buf vss sky130_fd_pr__res_high_po w=1 l=44.23
XNB nb_buf nb_buf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* --- vcmi: plain copy, 160 uA into a short diode at Vgs(pair) + 0.3 V; the current slews the
* gm's 200 fF coupling MIMs after en rises (80 uA left the gates 20 ns from settled at ss_cold)
XMPV vcmi pg hv vdd sky130_fd_pr__pfet_01v8_lvt w=38.5 l=0.35 nf=14 ad=11.165 as=11.165 pd=85.12 ps=85.12
* header: the lvt copies leak several uA at ff_hot with pg at vdd; regular-Vt PMOS headers
* (gate enb, XHG, XHB, XHV; about 15 mV drop at 50 uA) open the output branches in power-down
XHV hv enb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* two fingers of the former 0.56 um diode, so its narrow-width Vt and vcmi stay as they were
XNV vcmi vcmi vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.15 nf=2 ad=0.1624 as=0.3248 pd=1.7 ps=3.4
* --- nb_load: held at vss (unused by the load)
XNL nb_load vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* --- power-down: PMOS gates to vdd, NMOS gates and outputs to vss
XPU1 pg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPU2 pcas en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD1 nr enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD2 nb_gm enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD3 nb_buf enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD4 vcmi enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- start-up
XMPRE sx en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCS sx vdd sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XMS pcas sx se vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XME se en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD sx nr vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* --- estimated wire loads on the nets that leave the block
CW1 nb_gm vss 20f
CW2 nb_buf vss 20f
CW3 vcmi vss 10f
CW4 nb_load vss 5f
.ends bias
