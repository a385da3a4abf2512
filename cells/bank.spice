* bank: 6-bit binary switched-MIM bank across the tank (cells/bank.md)

.subckt bank_unit tank_p tank_n vss g gd
* unit MIMs, top plate at the tank node: Cu = 2 fF/um^2 x (w+0.15)^2 = 28.88 fF at tt, chosen so
* that Cu/2 - Coff = 10.7 fF with the switch's own junction and overlap load on the plates
XCP tank_p pa sky130_fd_pr__cap_mim_m3_1 w=3.65 l=3.65
XCN tank_n pb sky130_fd_pr__cap_mim_m3_1 w=3.65 l=3.65
* series switch between the bottom plates: width for Ron at ss_cold within the all-on loss budget
XMS pa g pb vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* plate pull-downs on the delayed gate gd (R1): minimum width, they fix the plates' DC while on
* and drain the switch's channel charge at turn-off (1.8 kOhm x 34 fF = 60 ps at ss_cold)
XMPA pa gd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB pb gd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bank_unit

.subckt bank tank_p tank_n vss g5 g4 g3 g2 g1 g0
* bit 5: 32 units
XU5_00 tank_p tank_n vss g5 gd5 bank_unit
XU5_01 tank_p tank_n vss g5 gd5 bank_unit
XU5_02 tank_p tank_n vss g5 gd5 bank_unit
XU5_03 tank_p tank_n vss g5 gd5 bank_unit
XU5_04 tank_p tank_n vss g5 gd5 bank_unit
XU5_05 tank_p tank_n vss g5 gd5 bank_unit
XU5_06 tank_p tank_n vss g5 gd5 bank_unit
XU5_07 tank_p tank_n vss g5 gd5 bank_unit
XU5_08 tank_p tank_n vss g5 gd5 bank_unit
XU5_09 tank_p tank_n vss g5 gd5 bank_unit
XU5_10 tank_p tank_n vss g5 gd5 bank_unit
XU5_11 tank_p tank_n vss g5 gd5 bank_unit
XU5_12 tank_p tank_n vss g5 gd5 bank_unit
XU5_13 tank_p tank_n vss g5 gd5 bank_unit
XU5_14 tank_p tank_n vss g5 gd5 bank_unit
XU5_15 tank_p tank_n vss g5 gd5 bank_unit
XU5_16 tank_p tank_n vss g5 gd5 bank_unit
XU5_17 tank_p tank_n vss g5 gd5 bank_unit
XU5_18 tank_p tank_n vss g5 gd5 bank_unit
XU5_19 tank_p tank_n vss g5 gd5 bank_unit
XU5_20 tank_p tank_n vss g5 gd5 bank_unit
XU5_21 tank_p tank_n vss g5 gd5 bank_unit
XU5_22 tank_p tank_n vss g5 gd5 bank_unit
XU5_23 tank_p tank_n vss g5 gd5 bank_unit
XU5_24 tank_p tank_n vss g5 gd5 bank_unit
XU5_25 tank_p tank_n vss g5 gd5 bank_unit
XU5_26 tank_p tank_n vss g5 gd5 bank_unit
XU5_27 tank_p tank_n vss g5 gd5 bank_unit
XU5_28 tank_p tank_n vss g5 gd5 bank_unit
XU5_29 tank_p tank_n vss g5 gd5 bank_unit
XU5_30 tank_p tank_n vss g5 gd5 bank_unit
XU5_31 tank_p tank_n vss g5 gd5 bank_unit
* bit 4: 16 units
XU4_00 tank_p tank_n vss g4 gd4 bank_unit
XU4_01 tank_p tank_n vss g4 gd4 bank_unit
XU4_02 tank_p tank_n vss g4 gd4 bank_unit
XU4_03 tank_p tank_n vss g4 gd4 bank_unit
XU4_04 tank_p tank_n vss g4 gd4 bank_unit
XU4_05 tank_p tank_n vss g4 gd4 bank_unit
XU4_06 tank_p tank_n vss g4 gd4 bank_unit
XU4_07 tank_p tank_n vss g4 gd4 bank_unit
XU4_08 tank_p tank_n vss g4 gd4 bank_unit
XU4_09 tank_p tank_n vss g4 gd4 bank_unit
XU4_10 tank_p tank_n vss g4 gd4 bank_unit
XU4_11 tank_p tank_n vss g4 gd4 bank_unit
XU4_12 tank_p tank_n vss g4 gd4 bank_unit
XU4_13 tank_p tank_n vss g4 gd4 bank_unit
XU4_14 tank_p tank_n vss g4 gd4 bank_unit
XU4_15 tank_p tank_n vss g4 gd4 bank_unit
* bit 3: 8 units
XU3_00 tank_p tank_n vss g3 gd3 bank_unit
XU3_01 tank_p tank_n vss g3 gd3 bank_unit
XU3_02 tank_p tank_n vss g3 gd3 bank_unit
XU3_03 tank_p tank_n vss g3 gd3 bank_unit
XU3_04 tank_p tank_n vss g3 gd3 bank_unit
XU3_05 tank_p tank_n vss g3 gd3 bank_unit
XU3_06 tank_p tank_n vss g3 gd3 bank_unit
XU3_07 tank_p tank_n vss g3 gd3 bank_unit
* bit 2: 4 units
XU2_00 tank_p tank_n vss g2 gd2 bank_unit
XU2_01 tank_p tank_n vss g2 gd2 bank_unit
XU2_02 tank_p tank_n vss g2 gd2 bank_unit
XU2_03 tank_p tank_n vss g2 gd2 bank_unit
* bit 1: 2 units
XU1_00 tank_p tank_n vss g1 gd1 bank_unit
XU1_01 tank_p tank_n vss g1 gd1 bank_unit
* bit 0: 1 units
XU0_00 tank_p tank_n vss g0 gd0 bank_unit
* pull-down gate delay per bit (body to vss): each resistor is sized for tau = 1.15 ns at tt on
* its drawn gd line, extracted wiring plus 2^(k+1) x 0.36 fF of pull-down gates. The wiring gives
* the capacitance, so no bit needs a padding MIM.
* gd5: 6.1 kOhm into 188 fF
XRG5 g5 gd5 vss sky130_fd_pr__res_high_po w=0.35 l=5.2
* gd4: 8.0 kOhm into 144 fF
XRG4 g4 gd4 vss sky130_fd_pr__res_high_po w=0.35 l=7.1
* gd3: 11.0 kOhm into 104 fF
XRG3 g3 gd3 vss sky130_fd_pr__res_high_po w=0.35 l=10.1
* gd2: 18.5 kOhm into 62 fF
XRG2 g2 gd2 vss sky130_fd_pr__res_high_po w=0.35 l=17.6
* gd1: 24.1 kOhm into 48 fF
XRG1 g1 gd1 vss sky130_fd_pr__res_high_po w=0.35 l=23.2
* gd0: 33.9 kOhm into 34 fF
XRG0 g0 gd0 vss sky130_fd_pr__res_high_po w=0.35 l=33
.ends bank
