* buf: limiting output buffer (cells/buf.md)

.subckt buf vdd vss tank_p tank_n nb_buf en enb out_p out_n
* input coupling, 200 fF, top plate at the tank; 27 kOhm to vcmb keeps the reflected loss
* near 0.5 % of G (R7)
XC1P tank_p g1p sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1N tank_n g1n sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XRB1P g1p vcmb vss sky130_fd_pr__res_high_po w=0.35 l=28.01
XRB1N g1n vcmb vss sky130_fd_pr__res_high_po w=0.35 l=28.01
* stage 1, linear: gm/ID = 10 at 200 uA a side, load 1.5 kOhm (gain about 3)
XM1P d1n g1p s1 vss sky130_fd_pr__nfet_01v8 w=7.28 l=0.15 nf=1 ad=2.1112 as=2.1112 pd=15.14 ps=15.14
XM1N d1p g1n s1 vss sky130_fd_pr__nfet_01v8 w=7.28 l=0.15 nf=1 ad=2.1112 as=2.1112 pd=15.14 ps=15.14
* tail 8 x 50 uA from nb_buf
XT1 s1 nb_buf vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRL1P vdd d1p vss sky130_fd_pr__res_high_po w=1 l=3.44
XRL1N vdd d1n vss sky130_fd_pr__res_high_po w=1 l=3.44
* vcmb: stage 1's output common mode, bias of the input and of the stage couplings
XRA1 d1p vcmb vss sky130_fd_pr__res_high_po w=0.35 l=20.49
XRA2 d1n vcmb vss sky130_fd_pr__res_high_po w=0.35 l=20.49
* second coupling: 100 fF, 20 kOhm to vcmb; removes stage 1's offset
XC2P d1p g2p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XC2N d1n g2n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XRB2P g2p vcmb vss sky130_fd_pr__res_high_po w=0.35 l=20.49
XRB2N g2n vcmb vss sky130_fd_pr__res_high_po w=0.35 l=20.49
* stages 2 to 7, CML limiting: gm/ID = 12 at 75 uA a side, tail 3 x 50 uA, load 3 kOhm. Stages
* 3, 4 and 5 are AC-coupled like stage 2, so that of the stages' offsets only those from stage 5
* on shift the limited edges
XM2P d2n g2p s2 vss sky130_fd_pr__nfet_01v8 w=4.29 l=0.15 nf=1 ad=1.2441 as=1.2441 pd=9.16 ps=9.16
XM2N d2p g2n s2 vss sky130_fd_pr__nfet_01v8 w=4.29 l=0.15 nf=1 ad=1.2441 as=1.2441 pd=9.16 ps=9.16
XT2 s2 nb_buf vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRL2P vdd d2p vss sky130_fd_pr__res_high_po w=1 l=8.05
XRL2N vdd d2n vss sky130_fd_pr__res_high_po w=1 l=8.05
XC23P d2p g3p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XC23N d2n g3n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XRB23P g3p vcmb vss sky130_fd_pr__res_high_po w=0.35 l=20.49
XRB23N g3n vcmb vss sky130_fd_pr__res_high_po w=0.35 l=20.49
XM3P d3n g3p s3 vss sky130_fd_pr__nfet_01v8 w=4.29 l=0.15 nf=1 ad=1.2441 as=1.2441 pd=9.16 ps=9.16
XM3N d3p g3n s3 vss sky130_fd_pr__nfet_01v8 w=4.29 l=0.15 nf=1 ad=1.2441 as=1.2441 pd=9.16 ps=9.16
XT3 s3 nb_buf vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRL3P vdd d3p vss sky130_fd_pr__res_high_po w=1 l=8.05
XRL3N vdd d3n vss sky130_fd_pr__res_high_po w=1 l=8.05
XC34P d3p g4p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XC34N d3n g4n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XRB34P g4p vcmb vss sky130_fd_pr__res_high_po w=0.35 l=20.49
XRB34N g4n vcmb vss sky130_fd_pr__res_high_po w=0.35 l=20.49
XM4P d4n g4p s4 vss sky130_fd_pr__nfet_01v8 w=4.29 l=0.15 nf=1 ad=1.2441 as=1.2441 pd=9.16 ps=9.16
XM4N d4p g4n s4 vss sky130_fd_pr__nfet_01v8 w=4.29 l=0.15 nf=1 ad=1.2441 as=1.2441 pd=9.16 ps=9.16
XT4 s4 nb_buf vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRL4P vdd d4p vss sky130_fd_pr__res_high_po w=1 l=8.05
XRL4N vdd d4n vss sky130_fd_pr__res_high_po w=1 l=8.05
XC45P d4p g5p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XC45N d4n g5n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XRB45P g5p vcmb vss sky130_fd_pr__res_high_po w=0.35 l=20.49
XRB45N g5n vcmb vss sky130_fd_pr__res_high_po w=0.35 l=20.49
XM5P d5n g5p s5 vss sky130_fd_pr__nfet_01v8 w=4.29 l=0.15 nf=1 ad=1.2441 as=1.2441 pd=9.16 ps=9.16
XM5N d5p g5n s5 vss sky130_fd_pr__nfet_01v8 w=4.29 l=0.15 nf=1 ad=1.2441 as=1.2441 pd=9.16 ps=9.16
XT5 s5 nb_buf vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRL5P vdd d5p vss sky130_fd_pr__res_high_po w=1 l=8.05
XRL5N vdd d5n vss sky130_fd_pr__res_high_po w=1 l=8.05
XM6P d6n d5p s6 vss sky130_fd_pr__nfet_01v8 w=4.29 l=0.15 nf=1 ad=1.2441 as=1.2441 pd=9.16 ps=9.16
XM6N d6p d5n s6 vss sky130_fd_pr__nfet_01v8 w=4.29 l=0.15 nf=1 ad=1.2441 as=1.2441 pd=9.16 ps=9.16
XT6 s6 nb_buf vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRL6P vdd d6p vss sky130_fd_pr__res_high_po w=1 l=8.05
XRL6N vdd d6n vss sky130_fd_pr__res_high_po w=1 l=8.05
XM7P d7n d6p s7 vss sky130_fd_pr__nfet_01v8 w=4.29 l=0.15 nf=1 ad=1.2441 as=1.2441 pd=9.16 ps=9.16
XM7N d7p d6n s7 vss sky130_fd_pr__nfet_01v8 w=4.29 l=0.15 nf=1 ad=1.2441 as=1.2441 pd=9.16 ps=9.16
XT7 s7 nb_buf vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRL7P vdd d7p vss sky130_fd_pr__res_high_po w=1 l=8.05
XRL7N vdd d7n vss sky130_fd_pr__res_high_po w=1 l=8.05
* coupling into the self-biased CMOS inverters, 100 fF (about 8 x the first inverter's gate); side p takes d7n (three inversions follow)
XC3P d7n i1p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XC3N d7p i1n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
* side p: first inverter self-biased at its own switching point by 20 kOhm from its output (no
* replica, no slow bias line: the bias loop settles in RC/(1 + A)). Low-Vt devices: at ss_cold
* Vtn + |Vtp| of the regular devices (0.71 + 0.93 V) exceeds vdd = 1.62 V, so a regular inverter
* at its switching point is subthreshold and has no gain at the carrier (lvt: 0.64 + 0.59 V).
* pfet_01v8_lvt needs L >= 0.35: w 3 for about the NMOS's current. PMOS header XH1P (gate enb)
* and output pull-down XQP open the loop in power-down, XZP parks the input at vss: no current
XI1NP o1p i1p vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1PP o1p i1p h1p vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XH1P h1p enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRFP o1p i1p vss sky130_fd_pr__res_high_po w=0.35 l=20.49
XZP i1p enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQP o1p enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* side p: taper, fan-out 3, into the sampler; the second inverter in low-Vt devices as well, as
* its input (the first inverter's output) is not rail to rail at ss_cold. It is AC-coupled
* (100 fF) and self-biased by 20 kOhm from its own output: DC-coupled, its switching point
* against the first inverter's was the largest share of the edge offset. Footer XF2P (gate en)
* and pull-ups XU2P, XV2P (gate en) leave the loop with no current in power-down, o2p high
XC12P o1p i2p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XRF2P o2p i2p vss sky130_fd_pr__res_high_po w=0.35 l=20.49
XI2NP o2p i2p f2p vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XI2PP o2p i2p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.35 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XF2P f2p en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU2P i2p en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XV2P o2p en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI3NP out_p o2p vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XI3PP out_p o2p vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* side n: the same
XI1NN o1n i1n vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1PN o1n i1n h1n vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XH1N h1n enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRFN o1n i1n vss sky130_fd_pr__res_high_po w=0.35 l=20.49
XZN i1n enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQN o1n enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC12N o1n i2n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XRF2N o2n i2n vss sky130_fd_pr__res_high_po w=0.35 l=20.49
XI2NN o2n i2n f2n vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XI2PN o2n i2n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.35 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XF2N f2n en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU2N i2n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XV2N o2n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI3NN out_n o2n vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XI3PN out_n o2n vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* estimated wire load: tank taps, bias and enable lines, outputs to the sampler
CWTP tank_p vss 10f
CWTN tank_n vss 10f
CWB nb_buf vss 5f
CWE en vss 5f
CWEB enb vss 5f
CWOP out_p vss 10f
CWON out_n vss 10f
.ends buf
