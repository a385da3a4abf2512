* tankfix: the tank's fixed and trimmed capacitance (novtank): 4-bit ctrim, range capacitor,
* centring MIM.
* Ports (in order): tank_p tank_n vss gc3 gc2 gc1 gc0 gr
*   gc3..gc0 high = ctrim unit on (more capacitance); gr high = range capacitor on (1.0625 GHz).
* Budget (architecture sections 3 to 5, R1, R2, R10): ctrim about 30 fF differential a step,
*   450 fF span, all 15 units on add <= 3 % of G = 2.75 mS at 1.25 GHz at ss_cold; range
*   capacitor 0.39 pF differential, off capacitance about 30 fF, fixed loss while on about 4 % of
*   G = 2.34 mS at 1.0625 GHz; centring MIM 130 fF differential (first estimate, retuned with the
*   whole tank's parasitics: devices XCC1/XCC2 only).
* Units are of the bank's family (cells/bank.spice): one MIM from each tank node (top plate at
*   the tank node), bottom plates joined by one NMOS switch, two minimum NMOS pull the plates to
*   vss with the switch's gate (on only with the unit); off, the plates float (R1).
* Sizes come from sizing/size_tankfix.py. MOSFET junctions: one finger ad = as = 0.29*W um^2,
*   pd = ps = 2*(W + 0.29) um; nf (even) fingers of width Wf = W/nf: drain nf/2 strips,
*   source nf/2 + 1 strips, each 0.29*Wf um^2 and 2*(Wf + 0.29) um.

.subckt tf_trim tank_p tank_n vss g
* ctrim unit: Cu = 2 fF/um^2 x (5.87+0.15)^2 = 72.5 fF at tt, so Cu/2 - Coff = 30 fF
XCP tank_p pa sky130_fd_pr__cap_mim_m3_1 w=5.87 l=5.87
XCN tank_n pb sky130_fd_pr__cap_mim_m3_1 w=5.87 l=5.87
* switch: 50 ohm at ss_cold, all 15 units on within 2.9 % of G
XMS pa g pb vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* pull-downs on the switch's gate: minimum, they only fix the plates' DC while on
XMPA pa g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB pb g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* estimated bottom-plate (met3) and local wire load of each plate
CPA pa vss 1f
CPB pb vss 1f
.ends tf_trim

.subckt tf_range tank_p tank_n vss g
* range unit: Cu = 2 fF/um^2 x (20.34+0.15)^2 = 840 fF at tt, so Cu/2 - Coff = 390 fF
XRCP tank_p pa sky130_fd_pr__cap_mim_m3_1 w=20.34 l=20.34
XRCN tank_n pb sky130_fd_pr__cap_mim_m3_1 w=20.34 l=20.34
* switch, 80 um in two halves of opposite orientation (both plates see the same junctions):
* 9.3 ohm at ss_cold (fixed loss about 4 % of G while on) for an off capacitance near 30 fF
XRS1 pa g pb vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XRS2 pb g pa vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* pull-downs on the switch's gate: minimum (plate RC about 1.6 ns)
XRPA pa g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRPB pb g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* estimated bottom-plate (met3) and local wire load of each plate
CPA pa vss 5f
CPB pb vss 5f
.ends tf_range

.subckt tankfix tank_p tank_n vss gc3 gc2 gc1 gc0 gr
* ctrim bit 3: 8 units
XT3_0 tank_p tank_n vss gc3 tf_trim
XT3_1 tank_p tank_n vss gc3 tf_trim
XT3_2 tank_p tank_n vss gc3 tf_trim
XT3_3 tank_p tank_n vss gc3 tf_trim
XT3_4 tank_p tank_n vss gc3 tf_trim
XT3_5 tank_p tank_n vss gc3 tf_trim
XT3_6 tank_p tank_n vss gc3 tf_trim
XT3_7 tank_p tank_n vss gc3 tf_trim
* ctrim bit 2: 4 units
XT2_0 tank_p tank_n vss gc2 tf_trim
XT2_1 tank_p tank_n vss gc2 tf_trim
XT2_2 tank_p tank_n vss gc2 tf_trim
XT2_3 tank_p tank_n vss gc2 tf_trim
* ctrim bit 1: 2 units
XT1_0 tank_p tank_n vss gc1 tf_trim
XT1_1 tank_p tank_n vss gc1 tf_trim
* ctrim bit 0: 1 units
XT0_0 tank_p tank_n vss gc0 tf_trim
* range capacitor
XR tank_p tank_n vss gr tf_range
* centring MIM (retuned by the integrator): 130 fF differential as two 65 fF MIMs across the
* tank in opposite orientation, so each node carries one top and one bottom plate
XCC1 tank_p tank_n sky130_fd_pr__cap_mim_m3_1 w=5.55 l=5.55
XCC2 tank_n tank_p sky130_fd_pr__cap_mim_m3_1 w=5.55 l=5.55
* estimated wire load: tank buses to the ctrim and range arrays, control lines
CWP tank_p vss 10f
CWN tank_n vss 10f
CW3 gc3 vss 5f
CW2 gc2 vss 4f
CW1 gc1 vss 3f
CW0 gc0 vss 3f
CWR gr vss 5f
.ends tankfix
