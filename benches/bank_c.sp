bank: differential capacitance and loss per code at the carrier (.ac)
* figures and set-up: doc/benches.md
.param fc=1.25e9 vcm=0.9 gref=2.75m
.csparam fc={fc} gref={gref}
* code 0
V0P a0p 0 dc {vcm} ac 0.5
V0N a0n 0 dc {vcm} ac 0.5 180
X0 a0p a0n 0 z z z z z z bank
VZ z 0 0
* code 63
V1P a1p 0 dc {vcm} ac 0.5
V1N a1n 0 dc {vcm} ac 0.5 180
X1 a1p a1n 0 h h h h h h bank
VH h 0 {vdd}
* codes 31 and 32: the MSB against the 31 units below it
V5P a5p 0 dc {vcm} ac 0.5
V5N a5n 0 dc {vcm} ac 0.5 180
X5 a5p a5n 0 z h h h h h bank
V6P a6p 0 dc {vcm} ac 0.5
V6N a6n 0 dc {vcm} ac 0.5 180
X6 a6p a6n 0 h z z z z z bank
* one unit, off
V2P a2p 0 dc {vcm} ac 0.5
V2N a2n 0 dc {vcm} ac 0.5 180
X2 a2p a2n 0 z z bank_unit
* gate load of one unit, on and off (tank nodes at vcm, AC ground)
V3 a3 0 {vcm}
V3G g3 0 dc {vdd} ac 1
X3 a3 a3 0 g3 g3 bank_unit
V4G g4 0 dc 0 ac 1
X4 a3 a3 0 g4 g4 bank_unit
.control
set num_threads=1
ac lin 1 $&fc $&fc
let w = 2*pi*frequency
let y0 = (i(v0n) - i(v0p))/2
let y1 = (i(v1n) - i(v1p))/2
let y2 = (i(v2n) - i(v2p))/2
let y5 = (i(v5n) - i(v5p))/2
let y6 = (i(v6n) - i(v6p))/2
let c0 = imag(y0)/w
let c63 = imag(y1)/w
let g0 = real(y0)
let g63 = real(y1)
let c0_ff = c0*1e15
let c63_ff = c63*1e15
let dc_ff = (c63-c0)/63*1e15
let coff_ff = imag(y2)/w*1e15
let g_on_us = (g63-g0)*1e6
let g_on_pct = (g63-g0)/gref*100
let g_off_us = g0*1e6
let g_off_pct = g0/gref*100
* the 31 -> 32 step in average steps, minus one
let msb_dnl_lsb = (imag(y6) - imag(y5))/w/((c63-c0)/63) - 1
* effective series resistance of one on unit: G_on per unit over (w C_on)^2, C_on = dC + Coff
let con = (c63-c0)/63 + imag(y2)/w
let ron_ohm = (g63-g0)/63/(w*con)^2
let cg_on_ff = -imag(i(v3g))/w*1e15
let cg_off_ff = -imag(i(v4g))/w*1e15
echo "ron_ohm = $&ron_ohm"
echo "cg_on_ff = $&cg_on_ff"
echo "cg_off_ff = $&cg_off_ff"
echo "c0_ff = $&c0_ff"
echo "c63_ff = $&c63_ff"
echo "dc_ff = $&dc_ff"
echo "coff_ff = $&coff_ff"
echo "g_on_us = $&g_on_us"
echo "g_on_pct = $&g_on_pct"
echo "g_off_us = $&g_off_us"
echo "g_off_pct = $&g_off_pct"
echo "msb_dnl_lsb = $&msb_dnl_lsb"
.endc
.end
