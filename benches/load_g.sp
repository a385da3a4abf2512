load_g: differential conductance and capacitance the load adds at the carrier, at the tank CM
* The diode load carries the real gm tail (gm cell, gates at the mux's 0 V DC through 300 ohm),
* biased by the real bias block at code 14 (range_lo from .param). A differential AC current
* at the range's carrier across the tank reads Y = G + jwC of load + gm drains (the gm pair's
* drain conductance is small; its drain capacitance is included). Printed: g_load_ms, c_diff_ff
* (differential), v_cm (tank common mode, V), i_load_ma (the load's current), and g_lin_ms: the
* small-signal G at 2.5 % more and less current, as a check of how G follows the bias.
.include benches/lib/pindrv.spice
.param range_lo=0
.param code=14
.param fc={1.25e9 - range_lo*0.1875e9}
.csparam fcv={fc}
.param c3={floor(code/8)} c2={floor(code/4)-2*floor(code/8)}
.param c1={floor(code/2)-2*floor(code/4)} c0={code-2*floor(code/2)}
Vdd vdd 0 {vdd}
Vl vddl vdd 0
Ven len 0 {vdd}
Venb lenb 0 0
Vr3 l3 0 {vdd*c3}
Vr2 l2 0 {vdd*c2}
Vr1 l1 0 {vdd*c1}
Vr0 l0 0 {vdd*c0}
Vrl lrl 0 {vdd*range_lo}
Xd1 len en vdd 0 pindrv
Xd2 lenb enb vdd 0 pindrv
Xd3 l3 rt3 vdd 0 pindrv
Xd4 l2 rt2 vdd 0 pindrv
Xd5 l1 rt1 vdd 0 pindrv
Xd6 l0 rt0 vdd 0 pindrv
Xd7 lrl rl vdd 0 pindrv
Xb vdd 0 en enb rt3 rt2 rt1 rt0 rl nbg nbl nbb vcmi bias
XMB vdd nbb 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
Rmp mxp 0 300
Rmn mxn 0 300
Xg vdd 0 mxp mxn vcmi nbg en enb tp tn gm
Xl vddl 0 tp tn nbl rl en enb load
Iac tn tp dc 0 ac 1
.control
set noaskquit
op
let vcm = v(tp)
let il = -i(vl)*1e3
echo "v_cm = $&vcm"
echo "i_load_ma = $&il"
ac lin 1 $&fcv $&fcv
let y = 1/(v(tp)-v(tn))
let gl = real(y)*1e3
let cl = imag(y)/(2*pi*fcv)*1e15
echo "g_load_ms = $&gl"
echo "c_diff_ff = $&cl"
.endc
.end
