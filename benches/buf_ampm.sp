buf: AM-to-PM from 35 to 150 mV pk, output swing, edge asymmetry with a 5 mV stage-1 offset
* figures and set-up: doc/benches.md
.include benches/lib/sampler.spice
.include benches/lib/refclk.spice
.param fc=1.25e9 vcm=0.9
.csparam fc={fc} vsup={vdd}
* enables
* nb_buf from the bias block itself (rtrim code 14, range_lo = 0), on its own supply; nb_buf is
* set by its own resistor, apart from the switched reference, so the slices stay idle (no sclk)
VDDR vddr 0 {vdd}
VR3 rt3 0 {vdd}
VR2 rt2 0 {vdd}
VR1 rt1 0 {vdd}
VR0 rt0 0 0
VRL rl 0 0
XB vddr 0 en enb rt3 rt2 rt1 rt0 rl vddr vddr vddr vddr vddr vddr vddr vddr nb_gm nb_load nbb vcmi
+ bias
VDD vdd 0 {vdd}
VEN en 0 {vdd}
VENB enb 0 0
* sources: open-circuit amplitude a/2 pk a side
V1P s1p 0 sin({vcm} 17.5m {fc})
V1N s1n 0 sin({vcm} -17.5m {fc})
V2P s2p 0 sin({vcm} 25m {fc})
V2N s2n 0 sin({vcm} -25m {fc})
V3P s3p 0 sin({vcm} 50m {fc})
V3N s3n 0 sin({vcm} -50m {fc})
V4P s4p 0 sin({vcm} 75m {fc})
V4N s4n 0 sin({vcm} -75m {fc})
V5P s5p 0 sin({vcm} 17.5m {fc})
V5N s5n 0 sin({vcm} -17.5m {fc})
R1P s1p t1p 50
R1N s1n t1n 50
R2P s2p t2p 50
R2N s2n t2n 50
R3P s3p t3p 50
R3N s3n t3n 50
R4P s4p t4p 50
R4N s4n t4n 50
R5P s5p t5p 50
R5N s5n t5n 50
X1 vdd 0 t1p t1n nbb en enb o1p o1n buf
X2 vdd 0 t2p t2n nbb en enb o2p o2n buf
X3 vdd 0 t3p t3n nbb en enb o3p o3n buf
X4 vdd 0 t4p t4n nbb en enb o4p o4n buf
X5 vdd 0 t5p t5n nbb en enb o5p o5n buf
XL1 o1p o1n 0 sampler
XL2 o2p o2n 0 sampler
XL3 o3p o3n 0 sampler
XL4 o4p o4n 0 sampler
XL5 o5p o5n 0 sampler
.control
set num_threads=1
save o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n i(vdd)
* 5 mV offset on copy 5's stage-1 device XM1P, added to whatever its model already holds
let dvt = @m.x5.xm1p.msky130_fd_pr__nfet_01v8[delvto] + 0.005
alter @m.x5.xm1p.msky130_fd_pr__nfet_01v8[delvto] = $&dvt
tran 1p 12n
let per = 1/fc
let d1 = v(o1p)-v(o1n)
let d2 = v(o2p)-v(o2n)
let d3 = v(o3p)-v(o3n)
let d4 = v(o4p)-v(o4n)
let d5 = v(o5p)-v(o5n)
meas tran r1 when d1=0 rise=1 from=7n
meas tran r2 when d2=0 rise=1 from=7n
meas tran r3 when d3=0 rise=1 from=7n
meas tran r4 when d4=0 rise=1 from=7n
meas tran r1b when d1=0 rise=4 from=7n
meas tran r2b when d2=0 rise=4 from=7n
meas tran r3b when d3=0 rise=4 from=7n
meas tran r4b when d4=0 rise=4 from=7n
meas tran r5 when d5=0 rise=1 from=7n
meas tran f5 when d5=0 fall=1 from=7n
meas tran r5b when d5=0 rise=4 from=7n
meas tran f5b when d5=0 fall=4 from=7n
meas tran f1 when d1=0 fall=1 from=7n
meas tran f1b when d1=0 fall=4 from=7n
* mean crossing times over 4 cycles (rise 1 and rise 4 bracket them; edges are periodic)
let t1 = (r1+r1b)/2
let t2 = (r2+r2b)/2
let t3 = (r3+r3b)/2
let t4 = (r4+r4b)/2
let ta = (t1+t2+abs(t1-t2))/2
let tb = (t3+t4+abs(t3-t4))/2
let tmax = (ta+tb+abs(ta-tb))/2
let ta = (t1+t2-abs(t1-t2))/2
let tb = (t3+t4-abs(t3-t4))/2
let tmin = (ta+tb-abs(ta-tb))/2
let ampm_deg = (tmax - tmin)/per*360
* phase of each copy behind the source (rising output crossing against the source's rise)
let ph1_deg = (t1/per - floor(t1/per))*360
let ph4_deg = (t4/per - floor(t4/per))*360
* edge asymmetry: falling crossing minus rising crossing minus half a period, half of it
let ff5 = (f5+f5b)/2
let rr5 = (r5+r5b)/2
let ff1 = (f1+f1b)/2
let offs_deg = abs((ff5 - rr5)/per - floor((ff5 - rr5)/per) - 0.5)*180
let offs0_deg = abs((ff1 - t1)/per - floor((ff1 - t1)/per) - 0.5)*180
meas tran hi1p max v(o1p) from=7n
meas tran lo1p min v(o1p) from=7n
meas tran hi1n max v(o1n) from=7n
meas tran lo1n min v(o1n) from=7n
meas tran hi4p max v(o4p) from=7n
meas tran lo4p min v(o4p) from=7n
let ha = (hi1p+hi1n-abs(hi1p-hi1n))/2
let hi = (ha+hi4p-abs(ha-hi4p))/2
let la = (lo1p+lo1n+abs(lo1p-lo1n))/2
let lo = (la+lo4p+abs(la-lo4p))/2
let swing_pct = (hi - lo)/vsup*100
meas tran iav avg i(vdd) from=7n to=11n
let p_mw = -iav*vsup/5*1000
echo "p_mw = $&p_mw"
echo "ampm_deg = $&ampm_deg"
echo "ph25_deg = $&ph1_deg"
echo "ph150_deg = $&ph4_deg"
echo "offs_deg = $&offs_deg"
echo "offs0_deg = $&offs0_deg"
echo "swing_pct = $&swing_pct"
.endc
.end
