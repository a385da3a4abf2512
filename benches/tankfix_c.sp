tankfix: ctrim step and span, range capacitor, losses (.ac at 1.0625 and 1.25 GHz)
* figures and set-up: doc/benches.md
.param vcm=0.9
VH h 0 {vdd}
VZ z 0 0
VAP ap 0 dc {vcm} ac 0.5
VAN an 0 dc {vcm} ac 0.5 180
XA ap an 0 z z z z z tankfix
VBP bp 0 dc {vcm} ac 0.5
VBN bn 0 dc {vcm} ac 0.5 180
XB bp bn 0 z z z h z tankfix
VCP cp 0 dc {vcm} ac 0.5
VCN cn 0 dc {vcm} ac 0.5 180
XC cp cn 0 h h h h z tankfix
VDP dp 0 dc {vcm} ac 0.5
VDN dn 0 dc {vcm} ac 0.5 180
XD dp dn 0 z z z z h tankfix
.control
set num_threads=1
* range figures at 1.0625 GHz
ac lin 1 1.0625e9 1.0625e9
let w = 2*pi*frequency
let ya = (i(van) - i(vap))/2
let yd = (i(vdn) - i(vdp))/2
let cr_ff = (imag(yd)-imag(ya))/w*1e15
let g_r_us = (real(yd)-real(ya))*1e6
let g_r_pct = (real(yd)-real(ya))/2.34e-3*100
echo "cr_ff = $&cr_ff"
echo "g_r_us = $&g_r_us"
echo "g_r_pct = $&g_r_pct"
* ctrim figures at 1.25 GHz
ac lin 1 1.25e9 1.25e9
let w = 2*pi*frequency
let ya = (i(van) - i(vap))/2
let yb = (i(vbn) - i(vbp))/2
let yc = (i(vcn) - i(vcp))/2
let c0_ff = imag(ya)/w*1e15
let ct_lsb_ff = (imag(yb)-imag(ya))/w*1e15
let ct_step_ff = (imag(yc)-imag(ya))/w/15*1e15
let ct_span_ff = (imag(yc)-imag(ya))/w*1e15
let g_off_us = real(ya)*1e6
let g_off_pct = real(ya)/2.75e-3*100
let g_ct_us = (real(yc)-real(ya))*1e6
let g_ct_pct = (real(yc)-real(ya))/2.75e-3*100
echo "c0_ff = $&c0_ff"
echo "ct_lsb_ff = $&ct_lsb_ff"
echo "ct_step_ff = $&ct_step_ff"
echo "ct_span_ff = $&ct_span_ff"
echo "g_off_us = $&g_off_us"
echo "g_off_pct = $&g_off_pct"
echo "g_ct_us = $&g_ct_us"
echo "g_ct_pct = $&g_ct_pct"
.endc
.end
