* Reference clock source, bench model: 0.8 V pp differential (0.4 V pp a side open-circuit),
* common mode 0.9 V, trapezoid edges of tr2080 from 20 to 80 % (0 to 100 % in tr2080/0.6),
* 50 ohm per side; a .ac sees 0.4 V differential at the carrier. The open-circuit nodes
* ref_p/ref_n are the phase reference: ref_p rises through 0.9 V at t = t0 + k/f.
.subckt refclk clk_p clk_n ref_p ref_n vss params: f=1.25e9 tr2080=50p t0=0
V1 ref_p vss dc 0.9 ac 0.2 pulse(0.7 1.1 {t0-tr2080/1.2} {tr2080/0.6} {tr2080/0.6} {0.5/f-tr2080/0.6} {1/f})
V2 ref_n vss dc 0.9 ac 0.2 180 pulse(1.1 0.7 {t0-tr2080/1.2} {tr2080/0.6} {tr2080/0.6} {0.5/f-tr2080/0.6} {1/f})
R1 ref_p clk_p 50
R2 ref_n clk_n 50
.ends refclk
