buf: input loading of the tank at the carrier (.ac): conductance and capacitance
* figures and set-up: doc/benches.md
.include benches/lib/sampler.spice
.include benches/lib/refclk.spice
.include benches/lib/refbias.spice
.param fc=1.25e9 vcm=0.9
.csparam fc={fc}
VDD vdd 0 {vdd}
* nb_buf from the bias block itself (rtrim code 14, range_lo = 0), on its own supply
VDDR vddr 0 {vdd}
VR3 rt3 0 {vdd}
VR2 rt2 0 {vdd}
VR1 rt1 0 {vdd}
VR0 rt0 0 0
VRL rl 0 0
XB vddr 0 en enb rt3 rt2 rt1 rt0 rl nb_gm nb_load nbb vcmi refbias f={fc}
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
