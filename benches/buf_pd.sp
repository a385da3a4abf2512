buf: supply current and output levels with en = 0 (transient)
* figures and set-up: doc/benches.md
.include benches/lib/pindrv.spice
.include benches/lib/sampler.spice
.param vcm=1.2
VDD vdd 0 {vdd}
VDRV vdrv 0 {vdd}
IB vdd nbb 0
XMB nbb nbb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VLE le 0 0
VLB lb 0 {vdd}
XDE le en vdrv 0 pindrv
XDB lb enb vdrv 0 pindrv
VTP sp 0 {vcm}
VTN sn 0 {vcm}
RTP sp tp 50
RTN sn tn 50
X1 vdd 0 tp tn nbb en enb op on buf
XL op on 0 sampler
.control
set num_threads=1
save i(vdd) op on
tran 2p 20n
meas tran iavg avg i(vdd) from=15n to=20n
meas tran outmax max v(op) from=15n to=20n
meas tran outmaxn max v(on) from=15n to=20n
let ipd_ua = -iavg*1e6
let out_hi_mv = 1000*(outmax+outmaxn+abs(outmax-outmaxn))/2
echo "ipd_ua = $&ipd_ua"
echo "out_hi_mv = $&out_hi_mv"
.endc
.end
