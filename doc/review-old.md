# Design review table

The design review of the plan (held on the architecture before any circuit was drawn) found ten
faults, R1 to R10; a second review of the plan added two cases, S1 and S2 (doc/design_review.rst).
Each row names the bench or test that shows the fix, today's figure and the run that made it,
or why it is still open. Runs: **A** = `signoff run signoff/novtank.toml` on commit 2f704e2
(2026-12-21), all three corners, schematic; **B** = `signoff sim signoff/novtank.toml BENCH
--corner C` on commit 65ed3d1, for the benches that run A could not judge. "Row" names the
row of signoff/novtank.toml (project rows) or of the locked limits.

| # | finding | bench or test (row) | today's figure (run) | state |
|---|---|---|---|---|
| R1 | bank off state inverted | bank_c (bank_step, bank_off_loss, bank_coff) | step 8.86 to 12.8 fF a unit; off-bank loss 0.05 to 0.08 % of G; Coff 3.36 to 4.08 fF (A) | fixed; Coff over its 2 to 3 fF budget, pending |
| R2 | switch loss 14x its budget | bank_c (bank_on_loss, bank_ron) | all-on loss 1.69 to 2.86 % of G; Ron 71 to 80 ohm (A) | fixed in the circuit; the model's G_on waits for the model |
| R3 | tail too small for the tank swing | gm_lin (gm_tail, gm_swing); whole prints amp0/32/63_mv; buf_ampm (buf_ampm) | tail 0.51 to 1.41 mA; tank 56 to 64 mV pk at mid code against 70; buffer AM-to-PM 6.1 to 8.4 deg against 1 (A) | tail fixed; swing and AM-to-PM open, pending |
| R4 | polyphase quadrature over RC corners | ppf_quad with 4 mismatch samples, both carriers (ppf_quadrature, ppf_balance); qmux_gmin (qmux_replica_c); qmux_quad (qmux_steps) | quadrature -0.17 to +0.08 deg; balance -0.41 to +0.18 dB; replica within 1.7 fF; mux steps within 0.07 deg of 90 (B) | fixed |
| R5 | 3rd harmonic alternates between quadrants | rotation (harmonic_crossing_c0, _c63); ppf_harm (informative) | alternating part 0.19 to 0.88 deg at tt against 0.4 (A) | open, pending; the rotation rows are met |
| R6 | mux dead at 0.9 V common mode | qmux_ron at ss_cold (qmux_wrc); whole at ss_cold | w Ron C 0.089 (A, with a 60 fF load model, above the real 31 fF); whole ss_cold swing 106.7 % (A) | fixed (ppf at a ground common mode) |
| R7 | buffer input at the tank CM | buf_ampm at each corner's tank CM, buf_zin (buf_coupling_loss), buf_wake (buf_wake); wake row | coupling loss 0.60 to 0.64 % of G; buffer wake 6.5 to 9.1 ns; wake 19.2 to 33.9 ns (A) | fixed |
| R8 | model lacks the phase between ppf and tank | model_agreement | no model yet | pending (model) |
| R9 | trim search too coarse off centre | tests/test_trim.py (surfaces with an off-centre case, both search orders), tests/test_confirm.py; coverage row at ss_cold | ss_cold coverage 88.31 and 88.61 deg at ctrim 11 and 9, off the centres 2 and 0 (A) | fixed |
| R10 | ctrim without margin at ff_hot, low range | tankfix_c (ctrim_step, ctrim_span); whole prints ctrim_code | span 383 to 524 fF; chosen ctrim 5 to 12, never 0 or 15 (A) | fixed for ctrim; ff_hot coverage misses on rtrim (pending) |
| S1 | off units keep a charge after wake | bank_wake (bank_wake_drift, bank_wake_plate, bank_wake_hold); whole prints wake_drift_deg | 0.07 to 0.10 deg after release; plates 10 to 19 mV; hold 14 to 27 ns; whole drift 0.11 to 0.34 deg (A) | fixed |
| S2 | buffer offset moves rising and falling edges apart | buf_ampm with 4 mismatch samples at ss_cold (buf_edge_offset); rotation (edge_boundary_min, _max) | edges apart up to 2.0 deg at ss_cold with mismatch against 0.5; edge boundary steps 0.44 to 2.76 deg at tt (A) | stage 1's offset removed; the limiting stages' mismatch open, pending |
