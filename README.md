# novtank phase rotator

A clock phase-rotator IP on SKY130 for the receive side of an optical-link chip. A differential
1.0625 or 1.25 GHz reference clock comes in, and the same clock goes out rail to rail at any of
256 phases over 360 degrees. A two-stage RC polyphase filter and a transmission-gate mux pick
the quadrant, and a low-Q resonant tank, stepped by a 6-bit bank of switched MIM capacitors,
sets the phase inside the quadrant. This is the technique of the low-Q resonant tank phase
modulator (thesis chapter 3, "Phase Modulation", sections 3.2 and 3.3), where the tank phase is
atan(Q0 (C/C0 - 1)). The link powers the rotator down between bursts, so it wakes and settles
within tens of nanoseconds.

**Who:** the novtank design team. **Why:** a sampler clock whose phase a clock-and-data recovery
loop steps in 1.4 degree steps, with little power and no PLL of its own. **How:** hand-written
SPICE blocks sized from gm/ID tables that ngspice generates, a capacitor bank drawn by a gdstk
script and extracted, plain ngspice benches, and Python for the phase measurement, the trim
search and the whole-circuit benches. **What:** the transistor-level circuit with its drawn
bank, its benches and its sign-off configuration.

## Status

**Transistors with the extracted bank, not signed off: SIGNOFF OPEN, with coverage met at
tt, ss_cold and ff_hot in both ranges (87.18 to 88.56 degrees against 87 to 89) and the trim at
its ends there.** The reference's resistor is switched-capacitor, clocked by the
reference itself, and the bank is drawn, DRC and LVS clean (SIGNOFF PASS on signoff/bank.toml).
In the CI run of 0a2dc61, coverage, settling, swing, power, power-down, phase ripple, the
quadrant boundaries and the wake are met at every corner where the rows apply. The wake is met
after a long power-down, after a 10 ns power-down and after supply ramps of 10 ns and 1 us with
en following vdd (at most 34.8 ns against 40; 0.8 to 17.9 ns after the 1 us ramp). Start-up at
ss_cold (54.6 ns against 40) and the tank amplitude at ss_cold (27.8 mV against 35) miss, and
the trim spans about 1.38 : 1 where the corners need about 1.5 : 1. At the crossing of slow transistors with
low passives (1.62 V, -40 C), coverage misses in both ranges, and the trim cannot bring it to 87
degrees.
Everything not met, with its figure, and every part not built yet (the Verilog-A model, the
steps over all 256 codes, the pre-distortion table, the datasheet) stands in
[signoff/pending](signoff/pending), which CI prints. Only SIGNOFF PASS is signed off.

## Block diagram

    clk_p/n --50 ohm--> [ppf] -i,q-> [qmux] -mx-> [gm] ==== tank_p/n ====> [buf] --> out_p/n
                       prefilter,    TG 4:1 x2     cascoded,    ||  ||       AC-coupled,   sampler
                       AC coupling,  + swap,       degenerated  ||  ||       limiting       load
                       2-stage RC-CR replica mux   NMOS pair    ||  ++-[bank]    6-bit switched MIM (drawn)
                       polyphase                                ||  ++-[tankfix] ctrim, range capacitor
        q1 q0 b5..b0 ct3..ct0 range_lo en -> [ctl] (selects, drivers, wake hold)  ++-[load] diode PMOS pair
        clk_p/n -> [sclk] limiter, Johnson counter -> 8 slice phases -> [bias]
        rt3..rt0 range_lo en -> [bias] constant-gm reference on a switched-capacitor resistor
                                                               off-core coil 16 nH, Q 10

## Key parameters

| parameter | value |
|---|---|
| supply, temperature | 1.62 to 1.98 V, -40 to 85 C |
| carrier | 1.25 GHz (range_lo = 0), 1.0625 GHz (range_lo = 1) |
| code | 8 bits: q1 q0 quadrant, b5..b0 tank; 256 phases over 360 degrees |
| trims | ct3..ct0 fixed capacitance (about 30 fF steps), rt3..rt0 the reference's switched capacitance (steps of at most 3.5 %) |
| coil | off-core, 16 nH, Q 10 (bench model benches/lib/coil.spice) |
| output load | sampler: four nfet_01v8 gates W 2 um L 0.15 um and 20 fF a side |
| drawn bank | 63 units and 36 dummies, common centroid (doc/bank-layout.md) |

## Signals

| pin | direction | meaning |
|---|---|---|
| vdd, vss | supply | one domain, 1.62 to 1.98 V |
| clk_p, clk_n | in | reference clock through 50 ohm, AC-coupled inside |
| q1, q0 | in | quadrant, code[7:6]: phase = 90 q + tank phase |
| b5..b0 | in | tank code, code[5:0]: 0 = least capacitance = least delay |
| range_lo | in | 0 for the 1.25 GHz range, 1 for the 1.0625 GHz range |
| ct3..ct0 | in | fixed-capacitor trim |
| rt3..rt0 | in | the reference's trim (load conductance) |
| en | in | 1 on, 0 power-down with the outputs low |
| tank_p, tank_n | analog | the off-core coil |
| out_p, out_n | out | rail-to-rail differential clock |

Static pins are CMOS levels.

## Results

The table below is written by `python3 -m novtank.results` from the figures of the run that
it names, with the worst figure of each locked row over the corners and ranges that the row
names. Every figure of that run, with its corner, range and netlist, is in
[doc/results.md](doc/results.md). The netlist column says which blocks were extracted from
layout; every other block, the reference's replica slices among them, is the schematic.

<!-- results: begin -->
Generated by `python3 -m novtank.results` from CI run of 0a2dc61 (.ci/run on a clean clone, 2026-12-24); do not edit by hand.

| row | limit | worst figure | where | netlist | meets |
|---|---|---|---|---|---|
| coverage | >= 87 and <= 89 deg | 87.18 | ff_hot range_lo=1 | schematic, extracted bank | yes |
| step_min | >= 0.01 | no figure in this run | | | pending |
| step_max | <= 3.5 | no figure in this run | | | pending |
| settle | <= 10 carrier cycles | 9 | ss_cold range_lo=1 | schematic, extracted bank | yes |
| wake | <= 40 ns | 34.82 | ss_cold range_lo=1 | schematic, extracted bank | yes |
| power | <= 14 mW | 7.157 | tt range_lo=0 | schematic, extracted bank | yes |
| powerdown | <= 10 uA | 3.683 | ff_hot range_lo=0 | schematic, extracted bank | yes |
| swing | >= 90 % of vdd | 100 | ff_hot range_lo=0 | schematic, extracted bank | yes |
| rotation_min | >= 0.01 deg | 0.2746 | tt range_lo=0 | schematic, extracted bank | yes |
| rotation_max | <= 3.5 deg | 2.739 | tt range_lo=0 | schematic, extracted bank | yes |
| startup | <= 40 ns | 54.59 | ss_cold range_lo=1 | schematic | no (pending) |
| model_agreement | <= 2 | no figure in this run | | | pending |
| jitter | <= 300 fs | 318.4 | ff_hot range_lo=1 | schematic | stretch, gates nothing |
<!-- results: end -->

The design review's findings, with the row or run that covers each, are in
[doc/design_review.rst](doc/design_review.rst). What each bench asks and how its figures are
defined is in [doc/benches.md](doc/benches.md); design failures, with their causes and fixes,
are in [doc/failures.md](doc/failures.md). That CI run took 63.5 minutes on 8 cores and 498.2
CPU-minutes (user and system time of `time bash .ci/run`), over its 30-minute and 200
CPU-minute aims. The whole bench dominates it: each of its six runs lasts as long as its 1 us
power-up record, 35 to 40 minutes beside the rest of CI.

![rotation at tt](doc/rotation.png)

The rotation bench of the same run: delay after code 0 at the quadrant ends and mid codes, both
ranges, against the ideal 1.406 degrees a code.

## Tools it needs

- `signoff`, the sign-off command installed on the machine (`signoff help`). It runs every bench
  at the three locked corners and holds each figure to the specification's locked limits
  (signoff/novtank.limits.toml), and checks the drawn bank with Magic and KLayout DRC, netgen
  LVS and extraction (signoff/bank.toml). Its last line is the verdict. **Only SIGNOFF PASS is
  signed off**; SIGNOFF OPEN means that all that failed is on the pending list.
- ngspice with the SKY130 kit under $PDK_ROOT, Magic, netgen and KLayout, Python 3 with numpy,
  gdstk, pytest and matplotlib (.ci/run installs the Python packages), make.

## Use

    make rotate     # the main job: the trimmed circuit at tt through the quadrants, phases
                    # printed, build/rotation.png drawn, the run time printed
    make test       # the tests: pytest, then `signoff run` on each configuration in signoff/

`make gmid` writes the gm/ID tables (build/gmid/), `make size` prints every block's sizes as its
sizing script derives them, and `make layout` draws the bank into build/layout/. `signoff sim
signoff/novtank.toml BENCH --corner tt --samples 0` runs one bench at one corner while
designing. Longer runs stay outside CI: `make crossings` runs each block's shortest bench and
the whole bench at the crossings of the corners (doc/crossings.md), and `make startup-slow` runs
the reference through a 10 us supply ramp with its clock (doc/startup-slow.md). `make results
RUN="..."` writes doc/results.md and this README's table from the last `signoff run`.

## Layout of the repository

| path | what |
|---|---|
| cells/ | the blocks, one SPICE subcircuit a file, with a short CELL.md beside some; the top is novtank.spice |
| sizing/ | gmid.py (gm/ID tables from ngspice), gmid_lookup.py, one size_BLOCK.py a block |
| layout/ | bank.py (the drawn bank, gdstk), plot.py (doc/bank_layout.png) |
| benches/ | plain ngspice decks, one question a deck; lib/ holds the bench models |
| novtank/ | Python: phase measurement, trim search, ngspice runner, the whole-circuit benches, results table, crossings |
| signoff/ | the locked limits, the configurations, the pending list |
| slow/ | the slow start-up run outside CI |
| tests/ | pytest; cases/ holds the inputs that the tests use; faults/ the planted faults |
| doc/ | design review, benches, design failures, results, the drawn bank |

## How the phase is measured

The output's phase is its delay behind the reference at the source, in degrees of the carrier,
by quadrature demodulation over whole carrier cycles (thesis appendix A, "Data Demodulation",
section A.2). The waveform is multiplied by cos and sin of the carrier and averaged over whole
cycles. Rising and falling edges are also measured apart (novtank.phase.edge_delays_deg),
because an offset in the buffer moves them in opposite directions and whole-cycle demodulation
sees only their mean.

## The trim search

The reference's resistor is switched by the reference clock, so its DC operating point holds
only the bleed and a .ac search cannot see the load that the clocked reference sets. The search
therefore measures transients of the whole circuit (novtank/trim.py, transient_search). It
centres ctrim at its starting rtrim, moves rtrim alone, then fits a local surface to what it
measured and measures the pair that the selection rule prefers on it (design review findings
R9 and R22). Among pairs within 88.0 +- 0.5 degrees, else 87.3 to 88.7, the least off-centre one
wins, then the one nearest 88.0. The whole and rotation benches each run the search and print
the codes they hold.

A trim pair holds at the supply and temperature where it was chosen. Held while they move,
coverage leaves 87 to 89 degrees and a quadrant boundary step can turn negative, so the codes
are chosen again when the supply or temperature moves.
