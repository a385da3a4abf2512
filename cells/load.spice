* load: diode-connected pfet_01v8_lvt pair across the tank of the novtank core; it carries the
* gm pair's tail and sets the tank common mode (vdd - Vsg). Sized by sizing/size_load.py.
* Ports: vdd vss tank_p tank_n nb_load range_lo en enb
* Budget: adds 1.95 mS differential (range_lo = 0) / 1.40 mS (range_lo = 1) at the tank CM;
* gm/ID 7.5 (diode gm + gds gives the 1.95 mS) so G compresses <= 3 % at 100 mV pk; tank CM
* >= 0.7 V at ss_cold; no current in power-down (the gm tail is the only path to vss).
* Each diode runs at the density of the bias block's defining device (pfet_01v8_lvt l=0.35,
* 3.64 uA/um at tt): 45 fingers of W_ref = 2.75 um a side, 45 x I_ref = 0.45 mA.
* range_lo = 1 turns off the 13-finger devices (sources on the shared node sx, whose switch
* opens), while the bias block cuts the tail to 32/45: same density, G x32/45.
* en, enb and nb_load are not used: with the tail off no current flows here.
* Junction estimate: nf fingers of width Wf = W/nf; nf even: drain nf/2 strips, source nf/2 + 1;
*   nf odd: (nf+1)/2 strips each; each strip 0.29*Wf um^2 and 2*(Wf + 0.29) um (one finger:
*   ad = as = 0.29*W, pd = ps = 2*(W + 0.29)). The drain strips sit on the tank.
.subckt load vdd vss tank_p tank_n nb_load range_lo en enb
* main diodes, 32 fingers a side (always on)
XMP1 tank_p tank_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=88 l=0.35 nf=32 ad=12.76 as=13.5575 pd=97.28 ps=103.36
XMN1 tank_n tank_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=88 l=0.35 nf=32 ad=12.76 as=13.5575 pd=97.28 ps=103.36
* range diodes, 13 fingers a side, sources on sx (a differential virtual ground)
XMP2 tank_p tank_p sx vdd sky130_fd_pr__pfet_01v8_lvt w=35.75 l=0.35 nf=13 ad=5.5825 as=5.5825 pd=42.56 ps=42.56
XMN2 tank_n tank_n sx vdd sky130_fd_pr__pfet_01v8_lvt w=35.75 l=0.35 nf=13 ad=5.5825 as=5.5825 pd=42.56 ps=42.56
* range switch: on for range_lo = 0; carries 2 x 0.13 mA common mode, drop < 10 mV
XSW sx range_lo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
* estimated wire load (tank bus to the coil pins)
CW1 tank_p vss 10f
CW2 tank_n vss 10f
.ends load
