* ctl: static control logic of the novtank phase rotator (SKY130, sky130A).
* Quadrant decoder (one-hot selects and complements) and gate drivers for the tank bank,
* the ctrim units, the range switch and the power-down complement. Static CMOS only, no
* static current; every output follows the static pins, so it is valid (fixed) while en = 0.
*
* Ports (in order): vdd vss q1 q0 b5 b4 b3 b2 b1 b0 range_lo ct3 ct2 ct1 ct0 en
*                   s0 s1 s2 s3 s0b s1b s2b s3b g5 g4 g3 g2 g1 g0 gc3 gc2 gc1 gc0 gr enb
*   sK = 1 for quadrant K = 2 q1 + q0 (one-hot), sKb = not sK
*   gK = bK, gcK = ctK, gr = range_lo (buffered, same polarity), enb = not en
*
* Budget (architecture section 5): bank gate edge <= 100 ps (20-80 %) into its load at every
* corner, no static current (leakage within 1 uA at ff_hot). Loads assumed: gK 2^K x 6 fF of
* unit switch gates + 20 fF bus (g5 ~ 212 fF); gcK 2^K x 18 fF + 15 fF; gr 100 fF; enb 100 fF;
* sK four 9.5 um NMOS switch gates (~60 fF); sKb four 1 um PMOS gates.
* Drivers: two inverters (pin side 1/4 of the final), enb three; final stages sized at ss_cold
* for 80 ps. All PMOS L = 0.18 um (70x less off current at ff_hot than L = 0.15), Wp/Wn = 5
* for equal rise and fall at ss_cold.
* Junctions: ad = as = 0.29 W um^2, pd = ps = 2 (W + 0.29) um (one finger).
* Sizes: sizing/size_ctl.py (ss_cold gm/ID tables).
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
* g5: bank bit 5, 32 unit switches, 212 fF; 80 ps 20-80 % at ss_cold
XNG5A g5_a b5 vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.15 nf=1 ad=0.899 as=0.899 pd=6.78 ps=6.78
XPG5A g5_a b5 vdd vdd sky130_fd_pr__pfet_01v8 w=15.65 l=0.18 nf=1 ad=4.5385 as=4.5385 pd=31.88 ps=31.88
XNG5B g5 g5_a vss vss sky130_fd_pr__nfet_01v8 w=12.4 l=0.15 nf=1 ad=3.596 as=3.596 pd=25.38 ps=25.38
XPG5B g5 g5_a vdd vdd sky130_fd_pr__pfet_01v8 w=62.6 l=0.18 nf=1 ad=18.154 as=18.154 pd=125.78 ps=125.78
* g4: bank bit 4, 16 unit switches, 116 fF; 80 ps 20-80 % at ss_cold
XNG4A g4_a b4 vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XPG4A g4_a b4 vdd vdd sky130_fd_pr__pfet_01v8 w=8.6 l=0.18 nf=1 ad=2.494 as=2.494 pd=17.78 ps=17.78
XNG4B g4 g4_a vss vss sky130_fd_pr__nfet_01v8 w=6.8 l=0.15 nf=1 ad=1.972 as=1.972 pd=14.18 ps=14.18
XPG4B g4 g4_a vdd vdd sky130_fd_pr__pfet_01v8 w=34.25 l=0.18 nf=1 ad=9.9325 as=9.9325 pd=69.08 ps=69.08
* g3: bank bit 3, 8 unit switches, 68 fF; 80 ps 20-80 % at ss_cold
XNG3A g3_a b3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPG3A g3_a b3 vdd vdd sky130_fd_pr__pfet_01v8 w=5.05 l=0.18 nf=1 ad=1.4645 as=1.4645 pd=10.68 ps=10.68
XNG3B g3 g3_a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPG3B g3 g3_a vdd vdd sky130_fd_pr__pfet_01v8 w=20.1 l=0.18 nf=1 ad=5.829 as=5.829 pd=40.78 ps=40.78
* g2: bank bit 2, 4 unit switches, 44 fF; 80 ps 20-80 % at ss_cold
XNG2A g2_a b2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPG2A g2_a b2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.18 nf=1 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
XNG2B g2 g2_a vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
XPG2B g2 g2_a vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=0.18 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
* g1: bank bit 1, 2 unit switches, 32 fF; 80 ps 20-80 % at ss_cold
XNG1A g1_a b1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPG1A g1_a b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.18 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XNG1B g1 g1_a vss vss sky130_fd_pr__nfet_01v8 w=1.9 l=0.15 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38
XPG1B g1 g1_a vdd vdd sky130_fd_pr__pfet_01v8 w=9.45 l=0.18 nf=1 ad=2.7405 as=2.7405 pd=19.48 ps=19.48
* g0: bank bit 0, 1 unit switches, 26 fF; 80 ps 20-80 % at ss_cold
XNG0A g0_a b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPG0A g0_a b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.95 l=0.18 nf=1 ad=0.5655 as=0.5655 pd=4.48 ps=4.48
XNG0B g0 g0_a vss vss sky130_fd_pr__nfet_01v8 w=1.55 l=0.15 nf=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
XPG0B g0 g0_a vdd vdd sky130_fd_pr__pfet_01v8 w=7.7 l=0.18 nf=1 ad=2.233 as=2.233 pd=15.98 ps=15.98
* gc3: ctrim bit 3, 8 units, 159 fF; 80 ps 20-80 % at ss_cold
XNGC3A gc3_a ct3 vss vss sky130_fd_pr__nfet_01v8 w=2.35 l=0.15 nf=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
XPGC3A gc3_a ct3 vdd vdd sky130_fd_pr__pfet_01v8 w=11.75 l=0.18 nf=1 ad=3.4075 as=3.4075 pd=24.08 ps=24.08
XNGC3B gc3 gc3_a vss vss sky130_fd_pr__nfet_01v8 w=9.3 l=0.15 nf=1 ad=2.697 as=2.697 pd=19.18 ps=19.18
XPGC3B gc3 gc3_a vdd vdd sky130_fd_pr__pfet_01v8 w=46.95 l=0.18 nf=1 ad=13.6155 as=13.6155 pd=94.48 ps=94.48
* gc2: ctrim bit 2, 4 units, 87 fF; 80 ps 20-80 % at ss_cold
XNGC2A gc2_a ct2 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XPGC2A gc2_a ct2 vdd vdd sky130_fd_pr__pfet_01v8 w=6.45 l=0.18 nf=1 ad=1.8705 as=1.8705 pd=13.48 ps=13.48
XNGC2B gc2 gc2_a vss vss sky130_fd_pr__nfet_01v8 w=5.1 l=0.15 nf=1 ad=1.479 as=1.479 pd=10.78 ps=10.78
XPGC2B gc2 gc2_a vdd vdd sky130_fd_pr__pfet_01v8 w=25.7 l=0.18 nf=1 ad=7.453 as=7.453 pd=51.98 ps=51.98
* gc1: ctrim bit 1, 2 units, 51 fF; 80 ps 20-80 % at ss_cold
XNGC1A gc1_a ct1 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPGC1A gc1_a ct1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.8 l=0.18 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XNGC1B gc1 gc1_a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPGC1B gc1 gc1_a vdd vdd sky130_fd_pr__pfet_01v8 w=15.05 l=0.18 nf=1 ad=4.3645 as=4.3645 pd=30.68 ps=30.68
* gc0: ctrim bit 0, 1 units, 33 fF; 80 ps 20-80 % at ss_cold
XNGC0A gc0_a ct0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPGC0A gc0_a ct0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.45 l=0.18 nf=1 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
XNGC0B gc0 gc0_a vss vss sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 nf=1 ad=0.5655 as=0.5655 pd=4.48 ps=4.48
XPGC0B gc0 gc0_a vdd vdd sky130_fd_pr__pfet_01v8 w=9.75 l=0.18 nf=1 ad=2.8275 as=2.8275 pd=20.08 ps=20.08
* gr: range switch, 100 fF; 80 ps 20-80 % at ss_cold
XNGRA gr_a range_lo vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPGRA gr_a range_lo vdd vdd sky130_fd_pr__pfet_01v8 w=7.4 l=0.18 nf=1 ad=2.146 as=2.146 pd=15.38 ps=15.38
XNGRB gr gr_a vss vss sky130_fd_pr__nfet_01v8 w=5.85 l=0.15 nf=1 ad=1.6965 as=1.6965 pd=12.28 ps=12.28
XPGRB gr gr_a vdd vdd sky130_fd_pr__pfet_01v8 w=29.55 l=0.18 nf=1 ad=8.5695 as=8.5695 pd=59.68 ps=59.68
* enb = not en: three inverters, 100 fF (power-down switches of gm, load, buf)
XNENBA en_a en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPENBA en_a en vdd vdd sky130_fd_pr__pfet_01v8 w=1.85 l=0.18 nf=1 ad=0.5365 as=0.5365 pd=4.28 ps=4.28
XNENBB en_b en_a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPENBB en_b en_a vdd vdd sky130_fd_pr__pfet_01v8 w=7.4 l=0.18 nf=1 ad=2.146 as=2.146 pd=15.38 ps=15.38
XNENBC enb en_b vss vss sky130_fd_pr__nfet_01v8 w=5.85 l=0.15 nf=1 ad=1.6965 as=1.6965 pd=12.28 ps=12.28
XPENBC enb en_b vdd vdd sky130_fd_pr__pfet_01v8 w=29.55 l=0.18 nf=1 ad=8.5695 as=8.5695 pd=59.68 ps=59.68
* estimated wire load: pins 5 fF; bank gate bus 20 fF; ctrim, range, enb 15 fF; selects 5 fF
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
