* ctl: quadrant decoder, gate drivers and wake hold (cells/ctl.md)
.subckt ctl vdd vss q1 q0 b5 b4 b3 b2 b1 b0 range_lo ct3 ct2 ct1 ct0 en
+ s0 s1 s2 s3 s0b s1b s2b s3b g5 g4 g3 g2 g1 g0 gc3 gc2 gc1 gc0 gr enb
* quadrant decoder: pin inverters (q -> qb) and true-polarity inverters (qb -> q), 1/2.5 um
XNQ1B q1b_i q1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPQ1B q1b_i q1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.18 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XNQ1T q1_i q1b_i vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPQ1T q1_i q1b_i vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.18 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XNQ0B q0b_i q0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPQ0B q0b_i q0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.18 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XNQ0T q0_i q0b_i vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPQ0T q0_i q0b_i vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.18 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* NAND2 sKb = not(sK): series NMOS at 2x, each quarter of the output inverter's drive
* output inverters sK: 150 ps into four 9.5 um switch gates at ss_cold (static selects)
XN0NA s0b q1b_i n0s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN0NB n0s q0b_i vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP0NA s0b q1b_i vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.18 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP0NB s0b q0b_i vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.18 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XNS0 s0 s0b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS0 s0 s0b vdd vdd sky130_fd_pr__pfet_01v8 w=9.9 l=0.18 nf=1 ad=2.871 as=2.871 pd=20.38 ps=20.38
XN1NA s1b q1b_i n1s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1NB n1s q0_i vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1NA s1b q1b_i vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.18 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP1NB s1b q0_i vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.18 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XNS1 s1 s1b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS1 s1 s1b vdd vdd sky130_fd_pr__pfet_01v8 w=9.9 l=0.18 nf=1 ad=2.871 as=2.871 pd=20.38 ps=20.38
XN2NA s2b q1_i n2s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2NB n2s q0b_i vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2NA s2b q1_i vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.18 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP2NB s2b q0b_i vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.18 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XNS2 s2 s2b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS2 s2 s2b vdd vdd sky130_fd_pr__pfet_01v8 w=9.9 l=0.18 nf=1 ad=2.871 as=2.871 pd=20.38 ps=20.38
XN3NA s3b q1_i n3s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN3NB n3s q0_i vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3NA s3b q1_i vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.18 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP3NB s3b q0_i vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.18 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XNS3 s3 s3b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS3 s3 s3b vdd vdd sky130_fd_pr__pfet_01v8 w=9.9 l=0.18 nf=1 ad=2.871 as=2.871 pd=20.38 ps=20.38
* --- wake hold: hold = not(en and en_d and hpd); en_d is en delayed by XRH into XCH (tau 19 ns)
* and the inverter D; hpd is low during a short re-hold after the supply rises (cells/ctl.md).
* While hold is high every bank, ctrim and range unit is on (plates at vss) so the tank common
* mode can move without leaving charge on the floating plates. No DC path: the RC ends on a MIM.
* XCH hangs from vdd, so hrc rises with the supply and the timer starts held at power-up.
* XPHR refills hrc within about 2 ns of en falling, so a short power-down rearms the full hold.
XRH en_a hrc vss sky130_fd_pr__res_high_po w=0.35 l=40.83
XCH hrc vdd sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XPHR hrc en_b vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.18 nf=1 ad=3.045 as=3.045 pd=21.58 ps=21.58
* supply-rise detector: while hold is high XPRW powers the diode XPRM, so rm settles one
* PMOS drop below vdd on XCRM; when hold falls rm is held there. XPRS has rm's gate drive too:
* once the supply has risen by about 0.1 V since, XPRS carries about e^(0.1/nUt) times the
* current it had, more than XRRD's I = V_T / R, and rd trips T, whose rtb fills hp: a re-hold,
* during which rm follows the supply again. Off the hold no device conducts but XPRS's rest
* current. Leakage into rm (p+ in the well at vdd) only raises it, away from a trigger.
* Sizes (sizing/size_ctl.py): XPRS at 8 times XPRM and XRRD (300 kOhm, the trip current) set
* the step; XCRM 50 fF keeps a fast ramp's trigger within the RC hold; L = 0.5 um to match them.
XCRM rm vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XPRW rw holdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a switch: minimum
XPRM rm rm rw vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPRS rd rm vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.5 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XRRD rd vss vss sky130_fd_pr__res_high_po w=0.35 l=323.08
XNRT rtb rd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ T: minimum, trips near 0.4 vdd
XPRT rtb rd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* re-hold timer: XPRP fills hp, which decays through XRRP into XCRP (about 3.6 ns at tt)
XPRP hp rtb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.18 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XRRP en_a hp vss sky130_fd_pr__res_high_po w=0.35 l=40.84 $ 3.6 ns with XCRP (100 fF), K_HOLD ln2 RC
XCRP hp vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XNRD hpd hp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XNHD
XPRD hpd hp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNHD en_d hrc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPHD en_d hrc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* hold NAND3 (en_b = en buffered, from the enb chain)
XNHA hold en_b nh1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNHB nh1 en_d nh2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNHC nh2 hpd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPHA hold en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.18 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XPHB hold en_d vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.18 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XPHC hold hpd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.18 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* holdb drives the eleven driver NANDs (45 um of gate)
XNHI holdb hold vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
XPHI holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=0.18 nf=1 ad=3.074 as=3.074 pd=21.78 ps=21.78
* --- gate drivers: pin inverter A, NAND N (with holdb: out = pin or hold), inverter B, final C;
* final stages sized at ss_cold for 80 ps 20-80 % into the load named (sizing/size_ctl.py)
* g5: bank bit 5, 32 unit switches, about 523 fF
XNG5A g5_a b5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPG5A g5_a b5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.18 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XNG5NA g5_n g5_a g5_x vss sky130_fd_pr__nfet_01v8 w=3.85 l=0.15 nf=1 ad=1.1165 as=1.1165 pd=8.28 ps=8.28
XNG5NB g5_x holdb vss vss sky130_fd_pr__nfet_01v8 w=3.85 l=0.15 nf=1 ad=1.1165 as=1.1165 pd=8.28 ps=8.28
XPG5NA g5_n g5_a vdd vdd sky130_fd_pr__pfet_01v8 w=9.65 l=0.18 nf=1 ad=2.7985 as=2.7985 pd=19.88 ps=19.88
XPG5NB g5_n holdb vdd vdd sky130_fd_pr__pfet_01v8 w=9.65 l=0.18 nf=1 ad=2.7985 as=2.7985 pd=19.88 ps=19.88
XNG5B g5_b g5_n vss vss sky130_fd_pr__nfet_01v8 w=7.65 l=0.15 nf=1 ad=2.2185 as=2.2185 pd=15.88 ps=15.88
XPG5B g5_b g5_n vdd vdd sky130_fd_pr__pfet_01v8 w=38.6 l=0.18 nf=1 ad=11.194 as=11.194 pd=77.78 ps=77.78
XNG5C g5 g5_b vss vss sky130_fd_pr__nfet_01v8 w=30.55 l=0.15 nf=1 ad=8.8595 as=8.8595 pd=61.68 ps=61.68
XPG5C g5 g5_b vdd vdd sky130_fd_pr__pfet_01v8 w=154.3 l=0.18 nf=1 ad=44.747 as=44.747 pd=309.18 ps=309.18
* g4: bank bit 4, 16 unit switches, about 276 fF
XNG4A g4_a b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPG4A g4_a b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.18 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNG4NA g4_n g4_a g4_x vss sky130_fd_pr__nfet_01v8 w=2.05 l=0.15 nf=1 ad=0.5945 as=0.5945 pd=4.68 ps=4.68
XNG4NB g4_x holdb vss vss sky130_fd_pr__nfet_01v8 w=2.05 l=0.15 nf=1 ad=0.5945 as=0.5945 pd=4.68 ps=4.68
XPG4NA g4_n g4_a vdd vdd sky130_fd_pr__pfet_01v8 w=5.1 l=0.18 nf=1 ad=1.479 as=1.479 pd=10.78 ps=10.78
XPG4NB g4_n holdb vdd vdd sky130_fd_pr__pfet_01v8 w=5.1 l=0.18 nf=1 ad=1.479 as=1.479 pd=10.78 ps=10.78
XNG4B g4_b g4_n vss vss sky130_fd_pr__nfet_01v8 w=4.05 l=0.15 nf=1 ad=1.1745 as=1.1745 pd=8.68 ps=8.68
XPG4B g4_b g4_n vdd vdd sky130_fd_pr__pfet_01v8 w=20.4 l=0.18 nf=1 ad=5.916 as=5.916 pd=41.38 ps=41.38
XNG4C g4 g4_b vss vss sky130_fd_pr__nfet_01v8 w=16.15 l=0.15 nf=1 ad=4.6835 as=4.6835 pd=32.88 ps=32.88
XPG4C g4 g4_b vdd vdd sky130_fd_pr__pfet_01v8 w=81.6 l=0.18 nf=1 ad=23.664 as=23.664 pd=163.78 ps=163.78
* g3: bank bit 3, 8 unit switches, about 153 fF
XNG3A g3_a b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPG3A g3_a b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNG3NA g3_n g3_a g3_x vss sky130_fd_pr__nfet_01v8 w=1.15 l=0.15 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
XNG3NB g3_x holdb vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=0.15 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
XPG3NA g3_n g3_a vdd vdd sky130_fd_pr__pfet_01v8 w=2.85 l=0.18 nf=1 ad=0.8265 as=0.8265 pd=6.28 ps=6.28
XPG3NB g3_n holdb vdd vdd sky130_fd_pr__pfet_01v8 w=2.85 l=0.18 nf=1 ad=0.8265 as=0.8265 pd=6.28 ps=6.28
XNG3B g3_b g3_n vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
XPG3B g3_b g3_n vdd vdd sky130_fd_pr__pfet_01v8 w=11.35 l=0.18 nf=1 ad=3.2915 as=3.2915 pd=23.28 ps=23.28
XNG3C g3 g3_b vss vss sky130_fd_pr__nfet_01v8 w=8.95 l=0.15 nf=1 ad=2.5955 as=2.5955 pd=18.48 ps=18.48
XPG3C g3 g3_b vdd vdd sky130_fd_pr__pfet_01v8 w=45.25 l=0.18 nf=1 ad=13.1225 as=13.1225 pd=91.08 ps=91.08
* g2: bank bit 2, 4 unit switches, about 92 fF
XNG2A g2_a b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPG2A g2_a b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNG2NA g2_n g2_a g2_x vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XNG2NB g2_x holdb vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XPG2NA g2_n g2_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.18 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XPG2NB g2_n holdb vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.18 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XNG2B g2_b g2_n vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XPG2B g2_b g2_n vdd vdd sky130_fd_pr__pfet_01v8 w=6.8 l=0.18 nf=1 ad=1.972 as=1.972 pd=14.18 ps=14.18
XNG2C g2 g2_b vss vss sky130_fd_pr__nfet_01v8 w=5.35 l=0.15 nf=1 ad=1.5515 as=1.5515 pd=11.28 ps=11.28
XPG2C g2 g2_b vdd vdd sky130_fd_pr__pfet_01v8 w=27.05 l=0.18 nf=1 ad=7.8445 as=7.8445 pd=54.68 ps=54.68
* g1: bank bit 1, 2 unit switches, about 61 fF
XNG1A g1_a b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPG1A g1_a b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNG1NA g1_n g1_a g1_x vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XNG1NB g1_x holdb vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XPG1NA g1_n g1_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.15 l=0.18 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
XPG1NB g1_n holdb vdd vdd sky130_fd_pr__pfet_01v8 w=1.15 l=0.18 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
XNG1B g1_b g1_n vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
XPG1B g1_b g1_n vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XNG1C g1 g1_b vss vss sky130_fd_pr__nfet_01v8 w=3.55 l=0.15 nf=1 ad=1.0295 as=1.0295 pd=7.68 ps=7.68
XPG1C g1 g1_b vdd vdd sky130_fd_pr__pfet_01v8 w=17.95 l=0.18 nf=1 ad=5.2055 as=5.2055 pd=36.48 ps=36.48
* g0: bank bit 0, 1 unit switch, about 45 fF
XNG0A g0_a b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPG0A g0_a b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNG0NA g0_n g0_a g0_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNG0NB g0_x holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPG0NA g0_n g0_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.85 l=0.18 nf=1 ad=0.2465 as=0.2465 pd=2.28 ps=2.28
XPG0NB g0_n holdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.85 l=0.18 nf=1 ad=0.2465 as=0.2465 pd=2.28 ps=2.28
XNG0B g0_b g0_n vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XPG0B g0_b g0_n vdd vdd sky130_fd_pr__pfet_01v8 w=3.35 l=0.18 nf=1 ad=0.9715 as=0.9715 pd=7.28 ps=7.28
XNG0C g0 g0_b vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98
XPG0C g0 g0_b vdd vdd sky130_fd_pr__pfet_01v8 w=13.4 l=0.18 nf=1 ad=3.886 as=3.886 pd=27.38 ps=27.38
* gc3: ctrim bit 3, 8 units, about 205 fF
XNGC3A gc3_a ct3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPGC3A gc3_a ct3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.18 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNGC3NA gc3_n gc3_a gc3_x vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNGC3NB gc3_x holdb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPGC3NA gc3_n gc3_a vdd vdd sky130_fd_pr__pfet_01v8 w=3.8 l=0.18 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XPGC3NB gc3_n holdb vdd vdd sky130_fd_pr__pfet_01v8 w=3.8 l=0.18 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XNGC3B gc3_b gc3_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPGC3B gc3_b gc3_n vdd vdd sky130_fd_pr__pfet_01v8 w=15.15 l=0.18 nf=1 ad=4.3935 as=4.3935 pd=30.88 ps=30.88
XNGC3C gc3 gc3_b vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XPGC3C gc3 gc3_b vdd vdd sky130_fd_pr__pfet_01v8 w=60.45 l=0.18 nf=1 ad=17.5305 as=17.5305 pd=121.48 ps=121.48
* gc2: ctrim bit 2, 4 units, about 112 fF
XNGC2A gc2_a ct2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPGC2A gc2_a ct2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNGC2NA gc2_n gc2_a gc2_x vss sky130_fd_pr__nfet_01v8 w=0.85 l=0.15 nf=1 ad=0.2465 as=0.2465 pd=2.28 ps=2.28
XNGC2NB gc2_x holdb vss vss sky130_fd_pr__nfet_01v8 w=0.85 l=0.15 nf=1 ad=0.2465 as=0.2465 pd=2.28 ps=2.28
XPGC2NA gc2_n gc2_a vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.18 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
XPGC2NB gc2_n holdb vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.18 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
XNGC2B gc2_b gc2_n vss vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 nf=1 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
XPGC2B gc2_b gc2_n vdd vdd sky130_fd_pr__pfet_01v8 w=8.3 l=0.18 nf=1 ad=2.407 as=2.407 pd=17.18 ps=17.18
XNGC2C gc2 gc2_b vss vss sky130_fd_pr__nfet_01v8 w=6.6 l=0.15 nf=1 ad=1.914 as=1.914 pd=13.78 ps=13.78
XPGC2C gc2 gc2_b vdd vdd sky130_fd_pr__pfet_01v8 w=33.2 l=0.18 nf=1 ad=9.628 as=9.628 pd=66.98 ps=66.98
* gc1: ctrim bit 1, 2 units, about 66 fF
XNGC1A gc1_a ct1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPGC1A gc1_a ct1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNGC1NA gc1_n gc1_a gc1_x vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNGC1NB gc1_x holdb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPGC1NA gc1_n gc1_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.18 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XPGC1NB gc1_n holdb vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.18 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XNGC1B gc1_b gc1_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGC1B gc1_b gc1_n vdd vdd sky130_fd_pr__pfet_01v8 w=4.9 l=0.18 nf=1 ad=1.421 as=1.421 pd=10.38 ps=10.38
XNGC1C gc1 gc1_b vss vss sky130_fd_pr__nfet_01v8 w=3.9 l=0.15 nf=1 ad=1.131 as=1.131 pd=8.38 ps=8.38
XPGC1C gc1 gc1_b vdd vdd sky130_fd_pr__pfet_01v8 w=19.55 l=0.18 nf=1 ad=5.6695 as=5.6695 pd=39.68 ps=39.68
* gc0: ctrim bit 0, 1 unit, about 43 fF
XNGC0A gc0_a ct0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPGC0A gc0_a ct0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNGC0NA gc0_n gc0_a gc0_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNGC0NB gc0_x holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPGC0NA gc0_n gc0_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.18 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XPGC0NB gc0_n holdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.18 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XNGC0B gc0_b gc0_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPGC0B gc0_b gc0_n vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.18 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XNGC0C gc0 gc0_b vss vss sky130_fd_pr__nfet_01v8 w=2.55 l=0.15 nf=1 ad=0.7395 as=0.7395 pd=5.68 ps=5.68
XPGC0C gc0 gc0_b vdd vdd sky130_fd_pr__pfet_01v8 w=12.75 l=0.18 nf=1 ad=3.6975 as=3.6975 pd=26.08 ps=26.08
* gr: range switch, about 143 fF
XNGRA gr_a range_lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPGRA gr_a range_lo vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNGRNA gr_n gr_a gr_x vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XNGRNB gr_x holdb vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XPGRNA gr_n gr_a vdd vdd sky130_fd_pr__pfet_01v8 w=2.65 l=0.18 nf=1 ad=0.7685 as=0.7685 pd=5.88 ps=5.88
XPGRNB gr_n holdb vdd vdd sky130_fd_pr__pfet_01v8 w=2.65 l=0.18 nf=1 ad=0.7685 as=0.7685 pd=5.88 ps=5.88
XNGRB gr_b gr_n vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
XPGRB gr_b gr_n vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=0.18 nf=1 ad=3.074 as=3.074 pd=21.78 ps=21.78
XNGRC gr gr_b vss vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 nf=1 ad=2.436 as=2.436 pd=17.38 ps=17.38
XPGRC gr gr_b vdd vdd sky130_fd_pr__pfet_01v8 w=42.3 l=0.18 nf=1 ad=12.267 as=12.267 pd=85.18 ps=85.18
* enb = not en: three inverters, 100 fF (power-down switches of gm, load, buf)
XNENBA en_a en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPENBA en_a en vdd vdd sky130_fd_pr__pfet_01v8 w=1.85 l=0.18 nf=1 ad=0.5365 as=0.5365 pd=4.28 ps=4.28
XNENBB en_b en_a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPENBB en_b en_a vdd vdd sky130_fd_pr__pfet_01v8 w=7.4 l=0.18 nf=1 ad=2.146 as=2.146 pd=15.38 ps=15.38
XNENBC enb en_b vss vss sky130_fd_pr__nfet_01v8 w=5.85 l=0.15 nf=1 ad=1.6965 as=1.6965 pd=12.28 ps=12.28
XPENBC enb en_b vdd vdd sky130_fd_pr__pfet_01v8 w=29.55 l=0.18 nf=1 ad=8.5695 as=8.5695 pd=59.68 ps=59.68
* estimated wire load: pins 5 fF; bank gate bus 20 fF; ctrim, range, enb 15 fF; selects 5 fF
CWhrc hrc vss 5f
CWhp hp vss 5f
CWq1 q1 vss 5f
CWq0 q0 vss 5f
CWb5 b5 vss 5f
CWb4 b4 vss 5f
CWb3 b3 vss 5f
CWb2 b2 vss 5f
CWb1 b1 vss 5f
CWb0 b0 vss 5f
CWrange_lo range_lo vss 5f
CWct3 ct3 vss 5f
CWct2 ct2 vss 5f
CWct1 ct1 vss 5f
CWct0 ct0 vss 5f
CWen en vss 5f
CWg0 g0 vss 20f
CWg1 g1 vss 20f
CWg2 g2 vss 20f
CWg3 g3 vss 20f
CWg4 g4 vss 20f
CWg5 g5 vss 20f
CWgc0 gc0 vss 15f
CWgc1 gc1 vss 15f
CWgc2 gc2 vss 15f
CWgc3 gc3 vss 15f
CWgr gr vss 15f
CWenb enb vss 15f
CWs0 s0 vss 5f
CWs0b s0b vss 5f
CWs1 s1 vss 5f
CWs1b s1b vss 5f
CWs2 s2 vss 5f
CWs2b s2b vss 5f
CWs3 s3 vss 5f
CWs3b s3b vss 5f
.ends ctl
