#!/usr/bin/env python3
"""Sizes of cells/ctl.spice: static CMOS decoder and gate drivers (no static current).

Each driver is two inverters (the pin sees a small one, the second drives the load), so its
output has the pin's polarity; enb has three. The final stage is sized from the ss_cold gm/ID
tables (the slowest corner, vdd 1.62 V) for a 20-80 % edge of EDGE_TARGET into its load:
  t_20-80 = ln(4) * R_eff * (C_load + C_self),  R_eff = K_EFF * vdd / I_dsat(W)
with I_dsat per um at VGS = vdd from the table (VDS 0.9 V), K_EFF = 0.6 (calibrated on the
ctl_edges bench at ss_cold with the pins driven by kit inverters: the g5 driver, Wn 9.95 /
Wp 50.1 um into 175 fF, gave 81 ps rise and 67 ps fall, K = 0.59 and 0.50), EDGE_TARGET =
80 ps (margin to the 100 ps budget), C_self = 0.7 fF per um of drain width (junction + overlap,
estimate). The NMOS is sized for the same fall time as the PMOS rise time. The first stage is
the final one divided by FANOUT (4), at least the kit's minimum width.
All PMOS use L = 0.18 um: at ff_hot their off current is 70x lower than at L = 0.15
(5.4e-11 against 3.9e-9 A/um from the ff_hot table) for 19 % less drive, which keeps the
block's leakage inside its 1 uA share of the power-down budget.

Loads (architecture section 3, 5): bank bit k drives 2^k unit switches of about 6 fF of gate
(so g5 about 200 fF) + 20 fF of bus; ctrim bit k drives 2^k units of about 18 fF (a ctrim step
is about three bank steps) + 15 fF; gr the range switch, 100 fF; enb 100 fF (gm, load, buf
power-down switches, assumed); s0..s3 four NMOS switch gates of 10 um (~60 fF) + 10 fF.
Prints: INSTANCE key=value ... exactly as in the netlist.
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gmid_lookup import Table  # noqa: E402

VDD = 1.62
EDGE_TARGET = 80e-12
EDGE_SEL = 150e-12
K_EFF = 0.6
C_D = 0.7e-15
FANOUT = 4.0
LN, LP = 0.15, 0.18
WMIN = 0.42

tn = Table("nfet_01v8", LN, "ss_cold").at_vgs(VDD)["id_per_um"]
tp = Table("pfet_01v8", LP, "ss_cold").at_vgs(VDD)["id_per_um"]


def up(x, step=0.05):
    return round(max(WMIN, math.ceil(x / step - 1e-9) * step), 2)


def final_stage(c_load, edge=EDGE_TARGET):
    """(Wn, Wp) of the last inverter for a 20-80 % edge into c_load at ss_cold."""
    wp = 1.0
    for _ in range(60):
        c = c_load + C_D * wp * (1 + tp / tn)
        r = edge / (math.log(4) * c)
        wp_new = K_EFF * VDD / (r * tp)
        if abs(wp_new - wp) < 1e-3:
            break
        wp = wp_new
    wn = wp * tp / tn
    return up(wn), up(wp)


def fet(w, l):
    a = round(0.29 * w, 4)
    p = round(2 * (w + 0.29), 3)
    return f"w={w:g} l={l:g} ad={a:g} as={a:g} pd={p:g} ps={p:g}"


loads = {}
for k in range(6):
    loads[f"g{k}"] = 6e-15 * 2 ** k + 20e-15
for k in range(4):
    loads[f"gc{k}"] = 18e-15 * 2 ** k + 15e-15
loads["gr"] = 100e-15
loads["enb"] = 100e-15

out = []
for name, c in loads.items():
    wn, wp = final_stage(c)
    tag = name.upper()
    if name == "enb":
        # three inverters: A (pin), B, C (final); fanout 4 from C back
        wnb, wpb = up(wn / FANOUT), up(wp / FANOUT)
        wna, wpa = up(wnb / FANOUT), up(wpb / FANOUT)
        stages = [("A", wna, wpa), ("B", wnb, wpb), ("C", wn, wp)]
    else:
        stages = [("A", up(wn / FANOUT), up(wp / FANOUT)), ("B", wn, wp)]
    for st, a, b in stages:
        out.append((f"XN{tag}{st}", fet(a, LN)))
        out.append((f"XP{tag}{st}", fet(b, LP)))

# quadrant decoder: pin inverters, true-polarity inverters, NAND2s (sNb), output inverters (sN)
c_s = 4 * 10 * 1.5e-15 + 10e-15        # four 10 um NMOS gates in triode + wire
wn_s, wp_s = final_stage(c_s, EDGE_SEL)   # static selects: 150 ps is ample
for q in ("Q1", "Q0"):
    out.append((f"XN{q}B", fet(1.0, LN)))     # pin inverter: q -> qb (drives two NANDs + one inverter)
    out.append((f"XP{q}B", fet(2.5, LP)))
    out.append((f"XN{q}T", fet(1.0, LN)))     # qb -> q true
    out.append((f"XP{q}T", fet(2.5, LP)))
for k in range(4):
    # NAND2: series NMOS at 2x for the same pull-down as an inverter of wn_s / FANOUT
    wn_nand = up(2 * wn_s / FANOUT)
    wp_nand = up(wp_s / FANOUT)
    out.append((f"XN{k}NA", fet(wn_nand, LN)))
    out.append((f"XN{k}NB", fet(wn_nand, LN)))
    out.append((f"XP{k}NA", fet(wp_nand, LP)))
    out.append((f"XP{k}NB", fet(wp_nand, LP)))
    out.append((f"XNS{k}", fet(wn_s, LN)))
    out.append((f"XPS{k}", fet(wp_s, LP)))

print(f"# ss_cold: I_dsat {tn * 1e6:.0f} uA/um (nfet L {LN}), {tp * 1e6:.0f} uA/um (pfet L {LP}); "
      f"edge target {EDGE_TARGET * 1e12:.0f} ps 20-80 %")
for inst, tok in out:
    print(f"{inst} {tok}")
