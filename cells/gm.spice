* gm: cascoded, degenerated NMOS pair driving the novtank tank (cells/gm.md)
.subckt gm vdd vss mx_p mx_n vcmi nb_gm en enb tank_p tank_n
* coupling: 200 fF MIM, top plate on the gate side (150 fF left the gate 0.75 of the mux swing)
XC1 gp mx_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2 gn mx_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* gate bias: 4 kohm to vcmi
XRB1 gp vcmi vss sky130_fd_pr__res_high_po w=0.35 l=3.05
XRB2 gn vcmi vss sky130_fd_pr__res_high_po w=0.35 l=3.05

* pair: gm/ID 14 at 0.45 mA (6.3 mS a side); wider loses more gate drive than it gains in gm
XM1 dn gp sp vss sky130_fd_pr__nfet_01v8 w=42 l=0.15 nf=8 ad=6.09 as=7.6125 pd=44.32 ps=55.4
XM2 dp gn sn vss sky130_fd_pr__nfet_01v8 w=42 l=0.15 nf=8 ad=6.09 as=7.6125 pd=44.32 ps=55.4
* degeneration: 80 ohm, HD3 of the tank -46 dBc at ss_cold
XRD sp sn vss sky130_fd_pr__res_high_po w=8 l=0.68

* cascodes: l=0.25 for gm/gds about 55 (l=0.15 left 45 uS at ff_hot); pole near 10 GHz
XMC1 tank_n vcas dn vss sky130_fd_pr__nfet_01v8 w=42 l=0.25 nf=8 ad=6.09 as=7.6125 pd=44.32 ps=55.4
XMC2 tank_p vcas dp vss sky130_fd_pr__nfet_01v8 w=42 l=0.25 nf=8 ad=6.09 as=7.6125 pd=44.32 ps=55.4

* tail sinks: 9 nb_gm units each, lvt like the unit diode so the bias block's nb_gm cascode
* keeps its headroom at ss_cold
XT1 sp nb_gm vss vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.5 nf=9 ad=10.44 as=10.44 pd=77.22 ps=77.22
XT2 sn nb_gm vss vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.5 nf=9 ad=10.44 as=10.44 pd=77.22 ps=77.22

* cascode bias: vcas = v(sp replica) + 5.6 kohm x 50 uA + Vgs(cascode replica)
* follower XNR copies the pair's source (same density and gate), XNT sinks its 50 uA and the
* stack's 50 uA
XNR vdd vcmi vr vss sky130_fd_pr__nfet_01v8 w=4.67 l=0.15 ad=1.354 as=1.354 pd=9.92 ps=9.92
XNT vr nb_gm vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
* pair headroom: 0.28 V at tt, 0.2 V at ss_cold
XRV va vr vss sky130_fd_pr__res_high_po w=1 l=16
* cascode replica at the cascode's density
XNA vcas vcas va vss sky130_fd_pr__nfet_01v8 w=4.67 l=0.25 ad=1.354 as=1.354 pd=9.92 ps=9.92
* 50 uA into the stack: one nb_gm unit, lvt mirror so it stays saturated near vdd at ss_cold
XNC pc nb_gm vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPC pc pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XPM vcas pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
* small, so 50 uA charges vcas within the wake
XCC vcas vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* estimated wire loads
CW1 mx_p vss 5f
CW2 mx_n vss 5f
CW3 vcmi vss 5f
CW4 nb_gm vss 10f
CW5 tank_p vss 5f
CW6 tank_n vss 5f
.ends gm
