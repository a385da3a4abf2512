bank + tankfix: off plates across the wake, held by the control block (transient, code 0)
* figures and set-up: doc/benches.md
.include benches/lib/coil.spice
.include benches/lib/pindrv.spice
.param fc=1.25e9
.param vcmr={vdd-0.55}
.csparam fc={fc}
.csparam vddc={vdd}
Vdd vdd 0 {vdd}
Vdp vddp 0 {vdd}
Vlo lo 0 0
Vhi hi 0 {vdd}
Ven len 0 pwl(0 0 2n 0 2.05n {vdd})
Xdlo lo plo vddp 0 pindrv
Xden len pen vddp 0 pindrv
Xdhi hi phi vddp 0 pindrv
* copy A
XCA vdd 0 plo plo plo plo plo plo plo plo plo plo plo plo plo pen
+ as0 as1 as2 as3 as0b as1b as2b as3b ga5 ga4 ga3 ga2 ga1 ga0 gac3 gac2 gac1 gac0 gar aenb ctl
XBA tpa tna 0 ga5 ga4 ga3 ga2 ga1 ga0 bank
XFA tpa tna 0 gac3 gac2 gac1 gac0 gar tankfix
XLA tpa tna 0 coil fc={fc}
CRA tpa tna 200f
VCA cma 0 pwl(0 {vdd} 5n {vdd} 8n {vcmr})
RLPA tpa cma 256
RLNA tna cma 256
IDA tna tpa sin(0 0.275m {fc})
* copy R
XCR vdd 0 plo plo plo plo plo plo plo plo plo plo plo plo plo phi
+ rs0 rs1 rs2 rs3 rs0b rs1b rs2b rs3b gr5 gr4 gr3 gr2 gr1 gr0 grc3 grc2 grc1 grc0 grr renb ctl
XBR tpr tnr 0 gr5 gr4 gr3 gr2 gr1 gr0 bank
XFR tpr tnr 0 grc3 grc2 grc1 grc0 grr tankfix
XLR tpr tnr 0 coil fc={fc}
CRR tpr tnr 200f
VCR cmr 0 {vcmr}
RLPR tpr cmr 256
RLNR tnr cmr 256
IDR tnr tpr sin(0 0.275m {fc})
.control
set num_threads=1
save tpa tna tpr tnr ga5 xba.xu5_00.pa
tran 8p 48n
let per = 1/fc
let dva = v(tpa)-v(tna)
let dvr = v(tpr)-v(tnr)
let vh = vddc/2
meas tran trel when v(ga5)=$&vh fall=1
let hold_ns = (trel - 2.025e-9)*1e9
let t5 = trel + 5n
let t10 = trel + 10n
let t10a = t10 - 4*per
let t15 = trel + 15n
* the off plate carries the tank's swing through its MIM: its level is the mean of whole cycles
meas tran pl avg v(xba.xu5_00.pa) from=$&t10a to=$&t10
meas tran ca5 when dva=0 rise=1 from=$&t5
meas tran cr5 when dvr=0 rise=1 from=$&t5
meas tran ca10 when dva=0 rise=1 from=$&t10
meas tran cr10 when dvr=0 rise=1 from=$&t10
meas tran ca15 when dva=0 rise=1 from=$&t15
meas tran cr15 when dvr=0 rise=1 from=$&t15
let drift_5_deg = (ca5-cr5)/per*360
let drift_10_deg = (ca10-cr10)/per*360
let drift_15_deg = (ca15-cr15)/per*360
let plate_mv = pl*1000
echo "hold_ns = $&hold_ns"
echo "plate_mv = $&plate_mv"
echo "drift_5_deg = $&drift_5_deg"
echo "drift_10_deg = $&drift_10_deg"
echo "drift_15_deg = $&drift_15_deg"
.endc
.end
