* tankfix: ctrim, range capacitor and centring MIM of the novtank tank

* Units of the bank's family: the pull-downs' gate is delayed by an RC so the switch's channel
* charge leaves the plates, and off plates float (R1). Junctions: one finger ad = as = 0.29*W,
* pd = ps = 2*(W + 0.29); nf (even) fingers of Wf = W/nf give nf/2 drain strips and nf/2 + 1
* source strips of 0.29*Wf um^2 and 2*(Wf + 0.29) um each.
.subckt tf_trim tank_p tank_n vss g gd
* ctrim unit: Cu = 2 fF/um^2 x (5.87+0.15)^2 = 72.5 fF at tt, so Cu/2 - Coff = 30 fF
XCP tank_p pa sky130_fd_pr__cap_mim_m3_1 w=5.87 l=5.87
XCN tank_n pb sky130_fd_pr__cap_mim_m3_1 w=5.87 l=5.87
* switch: 50 ohm at ss_cold, all 15 units on within 2.9 % of G
XMS pa g pb vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* pull-downs on the delayed gate gd: minimum, they fix the plates' DC while on and drain the
* switch's channel charge at turn-off (1.8 kOhm x 80 fF = 0.15 ns at ss_cold)
XMPA pa gd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB pb gd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* estimated bottom-plate (met3) and local wire load of each plate
CPA pa vss 1f
CPB pb vss 1f
.ends tf_trim

.subckt tf_range tank_p tank_n vss g gd
* range unit: Cu = 2 fF/um^2 x (21.14+0.15)^2 = 907 fF at tt, so Cu/2 - Coff = 390 fF
XRCP tank_p pa sky130_fd_pr__cap_mim_m3_1 w=21.14 l=21.14
XRCN tank_n pb sky130_fd_pr__cap_mim_m3_1 w=21.14 l=21.14
* switch, 192 um lvt in two halves of opposite orientation (both plates see the same junctions):
* loss 38 uS at ss_cold, under half the first circuit's 90 uS, for an off capacitance near 60 fF
XRS1 pa g pb vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
XRS2 pb g pa vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
* pull-downs on the delayed gate gd: 2 um (0.4 kOhm x 0.9 pF = 0.35 ns at ss_cold), to drain the
* switch's channel charge (about 300 fC) while gd decays (tau about 3 ns)
XRPA pa gd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRPB pb gd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* estimated bottom-plate (met3) and local wire load of each plate
CPA pa vss 5f
CPB pb vss 5f
.ends tf_range

.subckt tankfix tank_p tank_n vss gc3 gc2 gc1 gc0 gr
* ctrim bit 3: 8 units
XT3_0 tank_p tank_n vss gc3 gd3 tf_trim
XT3_1 tank_p tank_n vss gc3 gd3 tf_trim
XT3_2 tank_p tank_n vss gc3 gd3 tf_trim
XT3_3 tank_p tank_n vss gc3 gd3 tf_trim
XT3_4 tank_p tank_n vss gc3 gd3 tf_trim
XT3_5 tank_p tank_n vss gc3 gd3 tf_trim
XT3_6 tank_p tank_n vss gc3 gd3 tf_trim
XT3_7 tank_p tank_n vss gc3 gd3 tf_trim
* ctrim bit 2: 4 units
XT2_0 tank_p tank_n vss gc2 gd2 tf_trim
XT2_1 tank_p tank_n vss gc2 gd2 tf_trim
XT2_2 tank_p tank_n vss gc2 gd2 tf_trim
XT2_3 tank_p tank_n vss gc2 gd2 tf_trim
* ctrim bit 1: 2 units
XT1_0 tank_p tank_n vss gc1 gd1 tf_trim
XT1_1 tank_p tank_n vss gc1 gd1 tf_trim
* ctrim bit 0: 1 units
XT0_0 tank_p tank_n vss gc0 gd0 tf_trim
* range capacitor
XR tank_p tank_n vss gr gdr tf_range
* pull-down gate delay per ctrim bit and for the range unit: 50 kOhm res_high_po (body to vss)
* into the pull-downs' gates and a MIM padding to about 20 fF (ctrim, tau about 1 ns) and 60 fF
* (range, tau about 3 ns)
XRG3 gc3 gd3 vss sky130_fd_pr__res_high_po w=0.35 l=53.85
XRG2 gc2 gd2 vss sky130_fd_pr__res_high_po w=0.35 l=53.85
XRG1 gc1 gd1 vss sky130_fd_pr__res_high_po w=0.35 l=53.85
XRG0 gc0 gd0 vss sky130_fd_pr__res_high_po w=0.35 l=53.85
XRGR gr gdr vss sky130_fd_pr__res_high_po w=0.35 l=53.85
XCG3 gd3 vss sky130_fd_pr__cap_mim_m3_1 w=2.22 l=2.22
XCG2 gd2 vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCG1 gd1 vss sky130_fd_pr__cap_mim_m3_1 w=2.73 l=2.73
XCG0 gd0 vss sky130_fd_pr__cap_mim_m3_1 w=2.79 l=2.79
XCGR gdr vss sky130_fd_pr__cap_mim_m3_1 w=5.02 l=5.02
CWD3 gd3 vss 3f
CWD2 gd2 vss 2f
CWD1 gd1 vss 2f
CWD0 gd0 vss 2f
CWDR gdr vss 3f
* centring MIM: none. The whole tank's parasitics (load diodes about 100 fF differential, bank
* and ctrim off capacitance) already exceed the 545 fF of the Cmin budget; with the former 130 fF
* here the trim centred at ctrim 0 at tt (whole bench), now it centres mid-code.
* estimated wire load: tank buses to the ctrim and range arrays, control lines
CWP tank_p vss 10f
CWN tank_n vss 10f
CW3 gc3 vss 5f
CW2 gc2 vss 4f
CW1 gc1 vss 3f
CW0 gc0 vss 3f
CWR gr vss 5f
.ends tankfix
