bank: off plates after a tank common-mode fall at wake (transient), code 0
* The bank at code 0 (every plate floating) in a bench tank: the coil model, a bench capacitor for
* the rest of Cmin, the load's conductance as two resistors to a common-mode source, and a
* differential sine current of 0.275 mA pk at fc (about 100 mV pk at the tank). The common mode
* falls from 1.3 V to 0.8 V in 2 ns at t = 5 ns, as after a long power-down. Printed: a plate's
* voltage before and 10, 20 and 40 ns after the fall, and the tank's phase against the drive at
* those times minus its phase before the fall, plates at rest (drift_*_deg: the off
* capacitance moved by the plates' excursion; it lasts as long as the plates take to recover).
.include benches/lib/coil.spice
.param fc=1.25e9
.csparam fc={fc}
VZ z 0 0
XB tp tn 0 z z z z z z bank
XC tp tn 0 coil fc={fc}
CREST tp tn 430f
VCM cm 0 pwl(0 1.3 5n 1.3 7n 0.8)
RLP tp cm 256
RLN tn cm 256
ID tn tp sin(0 0.275m {fc})
.control
set num_threads=1
save tp tn xb.xu5_00.pa
tran 2p 48n
let per = 1/fc
let dv = v(tp)-v(tn)
meas tran v10 find v(xb.xu5_00.pa) at=17n
meas tran v20 find v(xb.xu5_00.pa) at=27n
meas tran v40 find v(xb.xu5_00.pa) at=47n
meas tran v0 find v(xb.xu5_00.pa) at=4n
meas tran c10 when dv=0 rise=1 from=17n
meas tran c20 when dv=0 rise=1 from=27n
meas tran c40 when dv=0 rise=1 from=47n
meas tran cpre when dv=0 rise=1 from=3n
let p10 = (c10/per - floor(c10/per))*360
let p20 = (c20/per - floor(c20/per))*360
let p40 = (c40/per - floor(c40/per))*360
let ppre = (cpre/per - floor(cpre/per))*360
let drift_10_deg = p10 - ppre
let drift_20_deg = p20 - ppre
let drift_40_deg = p40 - ppre
let plate_pre_mv = v0*1000
let plate_10_mv = v10*1000
let plate_20_mv = v20*1000
let plate_40_mv = v40*1000
echo "plate_pre_mv = $&plate_pre_mv"
echo "plate_10_mv = $&plate_10_mv"
echo "plate_20_mv = $&plate_20_mv"
echo "plate_40_mv = $&plate_40_mv"
echo "drift_10_deg = $&drift_10_deg"
echo "drift_20_deg = $&drift_20_deg"
echo "drift_40_deg = $&drift_40_deg"
.endc
.end
