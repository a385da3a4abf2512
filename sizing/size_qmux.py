#!/usr/bin/env python3
"""Sizes of cells/qmux.spice: transmission-gate quadrant mux at the low common mode.

Budget (architecture section 5, R6): w * Ron * Cload <= 0.1 at ss_cold at 1.25 GHz, so that
a 5 % Ron mismatch moves a quadrant <= 0.3 deg. The mux sits at vcmp = 0 V; the signal swings
about +-0.15 V, so the NMOS half sees VGS >= 1.62 - 0.15 = 1.47 V at ss_cold.

Ron of the NMOS half (triode, VDS -> 0) from the ss_cold gm/ID table at L = 0.15:
  VT from the linear extrapolation at the gm peak, g0 = 2 ID / (VGS - VT) per um
  (the square-law ratio of triode conductance to saturation current, which holds within a few
  per cent against a direct ngspice Ron sweep of this device at ss_cold).
Load per output: the gm input (60 fF assumed) + 10 fF of wire + the four transmission gates
on the node (drain junction and overlap, 1.2 fF per um of NMOS width with its PMOS, from the
qmux_ron bench at ss_cold).
W is the smallest 0.5 um step that gives w Ron Cload <= WRC_TARGET (0.09, 10 % margin to 0.1;
the table estimate of Ron is itself 7 % above the simulated one). A wider switch loads the ppf
more (4 switches on each of its outputs) and raises its loss.
The PMOS half is off at this common mode (VSG ~ 0); it is the minimum useful width.
The dummy outputs dp/dn carry a replica of the gm input, so that every ppf output sees one switch
into one equal load whatever the code: the coupling MIM and the gate resistor are read from
cells/gm.spice (XC1, XRB1) and copied; the gate is a nfet_01v8 of the pair's length and finger
count, off at 0 V, whose width is the pair's times K_GATE = 1.44, the ratio of the pair's
effective gate capacitance (saturated, source degenerated, cascoded) to that of an off device,
fitted on benches/qmux_gmin.sp, which then shows the two loads within 1.2 fF at tt, ss_cold and
ff_hot.
Prints: INSTANCE key=value ... exactly as in the netlist.
"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gmid_lookup import Table  # noqa: E402

F_CARRIER = 1.25e9
VDD_MIN = 1.62
V_SIG_MAX = 0.15          # CM 0 V plus the largest positive excursion
C_GM = 60e-15             # gm input as first assumed; the simulated one is 29.9 to 32.2 fF
                          # (benches/qmux_gmin.sp), so the switch keeps wRC margin
C_WIRE = 10e-15
C_TG_PER_UM = 1.2e-15     # per um of NMOS width, NMOS + PMOS junctions and overlaps (qmux_ron, ss_cold: 126 fF in all at W 10)
N_TG = 4                  # transmission gates on each mx node
WRC_TARGET = 0.09
L_SW = 0.15
W_P = 1.0
CA_MIM, DW_MIM = 2.0e-15, 0.15

t = Table("nfet_01v8", L_SW, "ss_cold")
d = t.data
gm = d["gm_id"] * d["id_per_um"]
k = int(np.argmax(gm))
vt = d["vgs"][k] - d["id_per_um"][k] / gm[k]
vgs = VDD_MIN - V_SIG_MAX
op = t.at_vgs(vgs)
ron_w = (vgs - vt) / (2 * op["id_per_um"])     # ohm * um
w = 2 * math.pi * F_CARRIER

wn = 0.5
while True:
    cload = C_GM + C_WIRE + N_TG * C_TG_PER_UM * wn
    wrc = w * ron_w / wn * cload
    if wrc <= WRC_TARGET or wn > 40:
        break
    wn += 0.5
if wrc > WRC_TARGET:
    raise SystemExit("qmux: no width meets the w Ron C target")


def fet(wu):
    a = round(0.29 * wu, 3)
    p = round(2 * (wu + 0.29), 3)
    return f"w={wu:g} l={L_SW:g} ad={a:g} as={a:g} pd={p:g} ps={p:g}"


# replica of the gm input: sizes read from cells/gm.spice
K_GATE = 1.44
GM_CELL = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "cells", "gm.spice")
gm_lines = {}
with open(GM_CELL) as f:
    for ln in f:
        if ln.strip() and not ln.startswith("*"):
            w_ = ln.split()
            gm_lines[w_[0]] = dict(kv.split("=") for kv in w_[1:] if "=" in kv)
cc, rb, mp = gm_lines["XC1"], gm_lines["XRB1"], gm_lines["XM1"]
w_rep = round(float(mp["w"]) * K_GATE, 1)
nf_rep = int(mp["nf"])
a_rep = round(0.29 * w_rep, 3)
p_rep = round(2 * w_rep + 0.58 * nf_rep, 2)
print(f"# ss_cold: VT {vt:.3f} V, VGS {vgs:.2f} V, Ron*W {ron_w:.0f} ohm um; W {wn:g} um: "
      f"Ron {ron_w / wn:.0f} ohm, Cload {cload * 1e15:.0f} fF, wRC {wrc:.3f}")
for i in range(1, 17):
    print(f"XN{i} {fet(wn)}")
for i in range(1, 17):
    print(f"XP{i} {fet(W_P)}")
for i in (1, 2):
    print(f"XCD{i} w={cc['w']} l={cc['l']}")
    print(f"XRD{i} w={rb['w']} l={rb['l']}")
    print(f"XMD{i} w={w_rep:g} l={mp['l']} nf={nf_rep} ad={a_rep:g} as={a_rep:g} pd={p_rep:g} ps={p_rep:g}")
