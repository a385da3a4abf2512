buf: input loading of the tank at the carrier (.ac): conductance and capacitance
* The buffer on, nb_buf from the bench stand-in (50 uA into a diode-connected nfet_01v8 w=2 l=1),
* its inputs driven differentially by an AC probe at the tank common mode vcm, outputs on the
* sampler. Y = (i_p - i_n)/2 per volt differential: g_in_pct is Re(Y) against G = 2.75 mS.
.include benches/lib/sampler.spice
.param fc=1.25e9 vcm=0.9
.csparam fc={fc}
VDD vdd 0 {vdd}
IB vdd nbb 50u
XMB nbb nbb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VEN en 0 {vdd}
VENB enb 0 0
VP tp 0 dc {vcm} ac 0.5
VN tn 0 dc {vcm} ac 0.5 180
X1 vdd 0 tp tn nbb en enb op on buf
XL op on 0 sampler
.control
set num_threads=1
ac lin 1 $&fc $&fc
let y = (i(vn) - i(vp))/2
let g_in_us = real(y)*1e6
let g_in_pct = real(y)/2.75e-3*100
let c_in_ff = imag(y)/(2*pi*frequency)*1e15
echo "g_in_us = $&g_in_us"
echo "g_in_pct = $&g_in_pct"
echo "c_in_ff = $&c_in_ff"
.endc
.end
