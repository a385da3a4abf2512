* bank: 6-bit binary switched-MIM bank across the tank (drawn core of novtank).
* Ports (in order): tank_p tank_n vss g5 g4 g3 g2 g1 g0
*   g5..g0 high = unit on = more differential capacitance = more delay.
* Budget (architecture sections 3 and 5, findings R1, R2): differential step per unit
*   dC = Cu/2 - Coff ~ 10.7 fF (span 63 dC ~ 0.675 pF), switch Ron sized so that all 63 units
*   on add <= 3 % of G = 2.75 mS at 1.25 GHz at ss_cold, off bank loss <= 1 % of G.
* Unit (bank_unit): one MIM from each tank node (top plate at the tank node), bottom plates
*   joined by one NMOS switch; two small NMOS pull the bottom plates to vss with the switch's
*   gate, so they conduct only while the unit is on. Off, the plates float (R1).
* Bit k is 2^k separate bank_unit instances (63 in all, each with its own mismatch draw).
* Sizes come from sizing/size_bank.py. MOSFET junctions, one finger: ad = as = 0.29*W um^2,
*   pd = ps = 2*(W + 0.29) um.
* Off plates hold no DC path (R1). benches/bank_wake.sp: a 0.5 V fall of the tank common mode
*   at wake leaves the off plates near -0.38 V for more than 40 ns (junction leakage only) and
*   moves the code-0 phase by 4 to 6 deg. A 500 kOhm res_high_po bleed per plate recovers them
*   (drift 1.2 / 0.2 deg at 10 / 40 ns, tt) but costs 0.8 % of G and raises Coff from 3.7 to
*   5.8 fF (its own capacitance), so dC falls to 8.6 fF: it does not fit and is not kept.

.subckt bank_unit tank_p tank_n vss g
* unit MIMs, top plate at the tank node: Cu = 2 fF/um^2 x (w+0.15)^2 = 28.88 fF at tt, chosen so
* that Cu/2 - Coff = 10.7 fF with the switch's own junction and overlap load on the plates
XCP tank_p pa sky130_fd_pr__cap_mim_m3_1 w=3.65 l=3.65
XCN tank_n pb sky130_fd_pr__cap_mim_m3_1 w=3.65 l=3.65
* series switch between the bottom plates: width for Ron at ss_cold within the all-on loss budget
XMS pa g pb vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* plate pull-downs, gate shared with the switch (R1): minimum width, they only fix the plates' DC
* while on (their 2 x Ron in parallel with the switch helps a little)
XMPA pa g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB pb g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* estimated bottom-plate (met3) and local wire load of each plate
CPA pa vss 0.5f
CPB pb vss 0.5f
.ends bank_unit

.subckt bank tank_p tank_n vss g5 g4 g3 g2 g1 g0
* bit 5: 32 units
XU5_00 tank_p tank_n vss g5 bank_unit
XU5_01 tank_p tank_n vss g5 bank_unit
XU5_02 tank_p tank_n vss g5 bank_unit
XU5_03 tank_p tank_n vss g5 bank_unit
XU5_04 tank_p tank_n vss g5 bank_unit
XU5_05 tank_p tank_n vss g5 bank_unit
XU5_06 tank_p tank_n vss g5 bank_unit
XU5_07 tank_p tank_n vss g5 bank_unit
XU5_08 tank_p tank_n vss g5 bank_unit
XU5_09 tank_p tank_n vss g5 bank_unit
XU5_10 tank_p tank_n vss g5 bank_unit
XU5_11 tank_p tank_n vss g5 bank_unit
XU5_12 tank_p tank_n vss g5 bank_unit
XU5_13 tank_p tank_n vss g5 bank_unit
XU5_14 tank_p tank_n vss g5 bank_unit
XU5_15 tank_p tank_n vss g5 bank_unit
XU5_16 tank_p tank_n vss g5 bank_unit
XU5_17 tank_p tank_n vss g5 bank_unit
XU5_18 tank_p tank_n vss g5 bank_unit
XU5_19 tank_p tank_n vss g5 bank_unit
XU5_20 tank_p tank_n vss g5 bank_unit
XU5_21 tank_p tank_n vss g5 bank_unit
XU5_22 tank_p tank_n vss g5 bank_unit
XU5_23 tank_p tank_n vss g5 bank_unit
XU5_24 tank_p tank_n vss g5 bank_unit
XU5_25 tank_p tank_n vss g5 bank_unit
XU5_26 tank_p tank_n vss g5 bank_unit
XU5_27 tank_p tank_n vss g5 bank_unit
XU5_28 tank_p tank_n vss g5 bank_unit
XU5_29 tank_p tank_n vss g5 bank_unit
XU5_30 tank_p tank_n vss g5 bank_unit
XU5_31 tank_p tank_n vss g5 bank_unit
* bit 4: 16 units
XU4_00 tank_p tank_n vss g4 bank_unit
XU4_01 tank_p tank_n vss g4 bank_unit
XU4_02 tank_p tank_n vss g4 bank_unit
XU4_03 tank_p tank_n vss g4 bank_unit
XU4_04 tank_p tank_n vss g4 bank_unit
XU4_05 tank_p tank_n vss g4 bank_unit
XU4_06 tank_p tank_n vss g4 bank_unit
XU4_07 tank_p tank_n vss g4 bank_unit
XU4_08 tank_p tank_n vss g4 bank_unit
XU4_09 tank_p tank_n vss g4 bank_unit
XU4_10 tank_p tank_n vss g4 bank_unit
XU4_11 tank_p tank_n vss g4 bank_unit
XU4_12 tank_p tank_n vss g4 bank_unit
XU4_13 tank_p tank_n vss g4 bank_unit
XU4_14 tank_p tank_n vss g4 bank_unit
XU4_15 tank_p tank_n vss g4 bank_unit
* bit 3: 8 units
XU3_00 tank_p tank_n vss g3 bank_unit
XU3_01 tank_p tank_n vss g3 bank_unit
XU3_02 tank_p tank_n vss g3 bank_unit
XU3_03 tank_p tank_n vss g3 bank_unit
XU3_04 tank_p tank_n vss g3 bank_unit
XU3_05 tank_p tank_n vss g3 bank_unit
XU3_06 tank_p tank_n vss g3 bank_unit
XU3_07 tank_p tank_n vss g3 bank_unit
* bit 2: 4 units
XU2_00 tank_p tank_n vss g2 bank_unit
XU2_01 tank_p tank_n vss g2 bank_unit
XU2_02 tank_p tank_n vss g2 bank_unit
XU2_03 tank_p tank_n vss g2 bank_unit
* bit 1: 2 units
XU1_00 tank_p tank_n vss g1 bank_unit
XU1_01 tank_p tank_n vss g1 bank_unit
* bit 0: 1 units
XU0_00 tank_p tank_n vss g0 bank_unit
* estimated wire load: tank buses across the array (top metal), gate lines per bit
CWP tank_p vss 20f
CWN tank_n vss 20f
CW5 g5 vss 10f
CW4 g4 vss 8f
CW3 g3 vss 6f
CW2 g2 vss 5f
CW1 g1 vss 4f
CW0 g0 vss 4f
.ends bank
