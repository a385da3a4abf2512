* Static-pin driver, bench model: a CMOS level from a plain source through two kit inverters,
* so the pin sees a transistor's edge (about 60 ps into a few fF) and a transistor's impedance.
* lvl is the ideal source's node (0 or vdd, PWL for a code change); pin is what the IP sees.
.subckt pindrv lvl pin vdd vss
XP1 mid lvl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1 mid lvl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP2 pin mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 pin mid vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends pindrv
