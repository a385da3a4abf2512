# novtank phase rotator

A clock phase-rotator IP on SKY130 for the receive side of an optical-link chip: a differential
1.0625 or 1.25 GHz reference clock in, the same clock out rail to rail at any of 256 phases over
360 degrees. A two-stage RC polyphase filter and a transmission-gate mux pick the quadrant; a
low-Q resonant tank, stepped by a 6-bit bank of switched MIM capacitors, sets the phase inside
the quadrant (the technique of the low-Q resonant tank phase modulator, thesis chapter 3,
"Phase Modulation", sections 3.2 to 3.3: phase = atan(Q0 (C/C0 - 1))). The link powers it down
between bursts, so it wakes and settles within tens of nanoseconds.

**Who:** the novtank design team. **Why:** a sampler clock whose phase a clock-and-data
recovery loop steps in 1.4 degree steps, with little power and no PLL of its own. **How:**
nine hand-written SPICE blocks sized from gm/ID tables that ngspice generates, plain ngspice
benches, and Python for the phase measurement, the trim search and the whole-circuit benches.
**What:** the transistor-level circuit (schematic) and its benches; the Verilog-A model, the
drawn capacitor bank and the pre-distortion table are not built yet (see Status).

## Status

**First-cut transistors, schematic only; not signed off.** The whole circuit rotates through
all four quadrants at the typical corner in both ranges, and meets the locked rows for settling,
wake, power, power-down, swing, start-up and the quadrant boundaries at every corner where they
apply; coverage misses at ff_hot. The Verilog-A model, the drawn bank, the pre-distortion table
and the datasheet are not built yet. What is not met yet, and every part of
the specification not built yet, stands in [signoff/pending](signoff/pending), which CI prints.
The sign-off command's verdict today is SIGNOFF OPEN; only SIGNOFF PASS is signed off.

## Block diagram

    clk_p/n --50 ohm--> [ppf] -i,q-> [qmux] -mx-> [gm] ==== tank_p/n ====> [buf] --> out_p/n
                       prefilter,    TG 4:1 x2     degenerated  ||  ||       AC-coupled,   sampler
                       AC coupling,  + swap,       NMOS pair,   ||  ||       linear stage,  load
                       2-stage RC-CR dummy mux     AC-coupled   ||  ++-[bank]    6-bit switched MIM
                       polyphase                   gates        ||  ++-[tankfix] ctrim, range capacitor
        q1 q0 b5..b0 ct3..ct0 range_lo en -> [ctl] (selects, drivers)  ++-[load] diode PMOS pair
        rt3..rt0 range_lo en -> [bias] constant-gm reference + start-up -> gm, load, buf
                                                               off-core coil 16 nH, Q 10

## Key parameters

| parameter | value | limit or target |
|---|---|---|
| supply, temperature | 1.62 to 1.98 V, -40 to 85 C | specification |
| carrier | 1.25 GHz (range_lo = 0), 1.0625 GHz (range_lo = 1) | |
| code | 8 bits: q1 q0 quadrant, b5..b0 tank | 256 phases over 360 degrees |
| trims | ct3..ct0 fixed capacitance (about 30 fF steps), rt3..rt0 bias resistor (steps <= 3.5 %) | chosen per corner and range by the trim search |
| coil | off-core, 16 nH, Q 10 (bench model in benches/lib/coil.spice) | |
| output load | sampler: four nfet_01v8 gates W 2 um L 0.15 um + 20 fF a side | |

## Signals

| pin | direction | meaning |
|---|---|---|
| vdd, vss | supply | one domain, 1.62 to 1.98 V |
| clk_p, clk_n | in | reference clock through 50 ohm, AC-coupled inside |
| q1, q0 | in | quadrant, code[7:6]: phase = 90 q + tank phase |
| b5..b0 | in | tank code, code[5:0]: 0 = least capacitance = least delay |
| range_lo | in | 0: 1.25 GHz range; 1: 1.0625 GHz range (adds the range capacitor, scales the load) |
| ct3..ct0 | in | fixed-capacitor trim |
| rt3..rt0 | in | bias-resistor trim (load conductance) |
| en | in | 1 on; 0 power-down, outputs low |
| tank_p, tank_n | analog | the off-core coil |
| out_p, out_n | out | rail-to-rail differential clock |

Static pins are CMOS levels.

## Results

Locked rows of the specification, worst figure over the corners and ranges that each row
names, all on the schematic (no layout yet). Run: `make test` (CI, `signoff run
signoff/novtank.toml` whole) on commit 65ed3d1, 2026-12-21; every figure of that run, with its
corner and range, is in [docs/results.md](docs/results.md), generated from it by
`python3 -m novtank.results`.

| row | limit | figure (worst) | where | netlist | met |
|---|---|---|---|---|---|
| coverage | >= 87 and <= 89 deg | 80.98 | ff_hot range_lo=1 | schematic | no (pending) |
| step_min | >= 0.01 deg | not built: needs the Verilog-A model | | model | no (pending) |
| step_max | <= 3.5 deg | not built: needs the Verilog-A model | | model | no (pending) |
| settle | <= 10 carrier cycles | 9 | ss_cold range_lo=0 | schematic | yes |
| wake | <= 40 ns | 33.88 | ss_cold range_lo=1 | schematic | yes |
| power | <= 14 mW | 5.382 | tt range_lo=0 | schematic | yes |
| powerdown | <= 10 uA | 2.186 | ff_hot range_lo=0 | schematic | yes |
| swing | >= 90 % of vdd | 101.9 | ff_hot range_lo=0 | schematic | yes |
| rotation_min | >= 0.01 deg | 0.4503 | tt range_lo=1 | schematic | yes |
| rotation_max | <= 3.5 deg | 2.769 | tt range_lo=0 | schematic | yes |
| startup | <= 40 ns | 28.61 | ss_cold range_lo=1 | schematic | yes |
| model_agreement | <= 2 deg | not built: needs the Verilog-A model | | model and schematic | no (pending) |
| jitter | <= 300 fs | 368.1 | ss_cold range_lo=1 | schematic | no (stretch) |

Reading the table: coverage is 88.0 to 88.6 deg at tt and ss_cold and misses only at ff_hot
(86.05 deg at 1.25 GHz, 80.98 deg at 1.0625 GHz), where rtrim runs out at code 0
(signoff/pending);
steps and model agreement wait for the Verilog-A model. The jitter row is a stretch row and an
estimate from .noise (ngspice has no periodic noise analysis), printed and gating nothing. The
design review's findings and their benches are in [docs/review.md](docs/review.md). That CI
run took 37 minutes on 8 cores, over its 30-minute aim.

![rotation at tt](docs/rotation.png)

The rotation bench of the same run: delay after code 0 at the quadrant ends and mid codes, both
ranges, against the ideal 1.406 deg a code.

## Tools it needs

- `signoff`, the sign-off command installed on the machine (`signoff help`): it runs every bench
  at the three locked corners and holds each figure to the specification's locked limits
  (signoff/novtank.limits.toml). Its last line is the verdict; **only SIGNOFF PASS is signed
  off**. SIGNOFF OPEN means that all that failed is on the pending list.
- ngspice (with the SKY130 kit under $PDK_ROOT), Python 3 with numpy (pytest and matplotlib for
  the tests and plots; .ci/run installs them), make.

## Use

    make rotate     # the main job: the trimmed circuit at tt through the quadrants, phases
                    # printed, docs/rotation.png written
    make test       # the tests: pytest, then `signoff run` on each configuration in signoff/

`make gmid` writes the gm/ID tables (build/gmid/), `make size` prints every block's sizes as its
sizing script derives them, `make results RUN="..."` writes docs/results.md from the last
`signoff run`. `signoff sim signoff/novtank.toml BENCH --corner tt` runs one bench
at one corner while designing.

## Layout of the repository

| path | what |
|---|---|
| cells/ | the blocks, one SPICE subcircuit a file (ppf, qmux, ctl, gm, load, bias, bank, tankfix, buf) and the top, novtank.spice |
| sizing/ | gmid.py (gm/ID tables from ngspice), gmid_lookup.py, one size_BLOCK.py a block |
| layout/ | bank.py (the drawn bank, gdstk; `make layout` writes build/layout/), plot.py (doc/bank_layout.png) |
| benches/ | plain ngspice decks, one question a deck; lib/ holds the bench models (reference source, coil, sampler, pin driver) |
| novtank/ | Python: phase (demodulation over whole carrier cycles), trim (joint trim search), spice (running ngspice), whole and rotation (the whole-circuit command benches) |
| signoff/ | the locked limits, the configuration, the pending list |
| tests/ | pytest; cases/ holds the inputs the tests use (tabulated coverage surfaces and their generator, data files) |
| docs/ | failures.md (design failures: what, cause, fix), review.md (the design review's findings and the benches that show them), results.md (every figure of the last CI run, generated), rotation.png |
| doc/ | design_review.rst: the cases of the second review of the plan, as checked here; bank-layout.md and bank_layout.png (the drawn bank); failures-layout.md (its design failures) |

## How the phase is measured

The output's phase is its delay behind the reference at the source, in degrees of the carrier,
measured by quadrature demodulation over whole carrier cycles (thesis appendix A, "Data
Demodulation", section A.2): the waveform is multiplied by cos and sin of the carrier and
averaged over whole cycles. The rising and the falling edges are also measured apart
(novtank.phase.edge_delays_deg), since an offset in the buffer moves them in opposite
directions and whole-cycle demodulation sees only their mean.

## The trim search

Architecture section 4 and finding R9: per corner and range, the search first finds the ctrim
code that centres the tank (equal phase ranges above and below code 32, from .ac runs of the
transistors), then searches rtrim again for each ctrim code in order of its distance from the
centre; the least off-centre pair whose coverage lies in 87.3 to 88.7 degrees wins, nearest
88.0 degrees on a tie. Until the Verilog-A model exists the search runs on the transistors'
small-signal tank phase. Transients of codes 0 and 63 then confirm the choice: where their
coverage lies outside the band, the joint search runs once more with the target moved by the
measured difference between the transient and the .ac (a large-signal effect the .ac does not
see, chiefly the buffer's AM-to-PM at a small tank amplitude), and the transients run again;
the benches print trim_passes.
