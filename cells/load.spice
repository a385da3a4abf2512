* load: diode-connected pfet_01v8_lvt pair across the tank, carrying the gm tail

* Fingers of 2.75 um, the bias core's finger at its density; range_lo = 1 leaves 30 of the 40
* fingers with the tail cut to 3/4 in the bias block (architecture section 4, R14).
.subckt load vdd vss tank_p tank_n nb_load range_lo en enb
* always on: 30 fingers a side
XMP1 tank_p tank_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=82.5 l=0.35 nf=30 ad=11.96 as=12.76 pd=91.2 ps=97.28
XMN1 tank_n tank_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=82.5 l=0.35 nf=30 ad=11.96 as=12.76 pd=91.2 ps=97.28
* range fingers, 10 a side, sources on sx (a differential virtual ground)
XMP2 tank_p tank_p sx vdd sky130_fd_pr__pfet_01v8_lvt w=27.5 l=0.35 nf=10 ad=3.988 as=4.785 pd=30.4 ps=36.48
XMN2 tank_n tank_n sx vdd sky130_fd_pr__pfet_01v8_lvt w=27.5 l=0.35 nf=10 ad=3.988 as=4.785 pd=30.4 ps=36.48
* range switch: about 0.2 mA of common mode at a few mV, so the switched fingers keep the density
XSW sx range_lo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=6 ad=17.4 as=17.4 pd=123.5 ps=123.5
* estimated wire load (tank bus to the coil pins)
CW1 tank_p vss 10f
CW2 tank_n vss 10f
.ends load
