* gm: source-degenerated NMOS differential pair driving the tank of the novtank core. Gates
* AC-coupled (MIM) from the quadrant mux outputs and biased to vcmi through res_high_po.
* Sized by sizing/size_gm.py.
* Ports: vdd vss mx_p mx_n vcmi nb_gm en enb tank_p tank_n
* Budget: tail 0.9 mA at tt (two 0.45 mA sinks, 9 units of the nb_gm mirror each), >= 0.5 mA at
* ss_cold; about 82 mV pk differential on the tank at mid code for 75 mV pk a side in
* (100 mV for 90 mV a side);
* linear (degeneration 1 + gm*R/2 = 1.8) so the tank filters the 3rd harmonic before limiting;
* gate common mode settles to 1 % within 10 ns of en rising.
* Polarity: XM1 (gate from mx_p) drains tank_n, so v(tank_p) - v(tank_n) follows
* v(mx_p) - v(mx_n) at resonance. en and enb are not used: nb_gm = 0 turns the tail off.
* Junction estimate: pair XM1/XM2 (drains on the tank) by strips, nf even: drain nf/2 strips,
*   source nf/2 + 1, each 0.29*Wf um^2 and 2*(Wf + 0.29) um (Wf = W/nf); the other devices
*   ad = as = 0.29*W um^2, pd = ps = 2*W + 0.58*nf um.
.subckt gm vdd vss mx_p mx_n vcmi nb_gm en enb tank_p tank_n
* coupling: 150 fF MIM (top plate on the gate side), about 8x the gate's own capacitance
XC1 gp mx_p sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
XC2 gn mx_n sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
* gate bias: 4 kohm to vcmi (corner 1/(2 pi R C) about 0.25 GHz, lead about 12 deg at 1.25 GHz)
XRB1 gp vcmi vss sky130_fd_pr__res_high_po w=0.35 l=3.05
XRB2 gn vcmi vss sky130_fd_pr__res_high_po w=0.35 l=3.05
* pair: gm/ID 12 at 0.45 mA (gm 5.4 mS a side)
XM1 tank_n gp sp vss sky130_fd_pr__nfet_01v8 w=25.74 l=0.15 nf=6 ad=3.7323 as=4.9764 pd=27.48 ps=36.64
XM2 tank_p gn sn vss sky130_fd_pr__nfet_01v8 w=25.74 l=0.15 nf=6 ad=3.7323 as=4.9764 pd=27.48 ps=36.64
* degeneration between the sources: 296 ohm, half-circuit Gm 3.0 mS (no DC drop across it)
XRD sp sn vss sky130_fd_pr__res_high_po w=2 l=0.59
* tail sinks: 9 x the nb_gm unit (nfet_01v8 w=4 l=0.5, 50 uA) each, 0.45 mA at tt, range 0
XT1 sp nb_gm vss vss sky130_fd_pr__nfet_01v8 w=36 l=0.5 nf=9 ad=10.44 as=10.44 pd=77.22 ps=77.22
XT2 sn nb_gm vss vss sky130_fd_pr__nfet_01v8 w=36 l=0.5 nf=9 ad=10.44 as=10.44 pd=77.22 ps=77.22
* estimated wire loads
CW1 mx_p vss 5f
CW2 mx_n vss 5f
CW3 vcmi vss 5f
CW4 nb_gm vss 10f
CW5 tank_p vss 5f
CW6 tank_n vss 5f
.ends gm
