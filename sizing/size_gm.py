#!/usr/bin/env python3
"""Sizing of cells/gm.spice: source-degenerated NMOS pair, AC-coupled gates, split tail.

Prints one line per sized device, `INSTANCE key=value ...`, each token as written in the netlist.
Derivation (architecture sections 3 and 5, gm/ID tables, typical corner):
- Tail 0.9 mA at tt (R3): two sinks of 0.45 mA, each 9 units of the nb_gm mirror
  (nfet_01v8 w=4 l=0.5 at 50 uA), so w=36 l=0.5 nf=9.
- Pair: nfet_01v8 L 0.15 at gm/ID 12 (gm 5.4 mS a side at 0.45 mA).
- Swing: 100 mV pk differential across 1/G = 1/2.75 mS = 364 ohm needs 0.275 mA pk around the
  tank; with 75 mV pk a side from the mux the half circuit needs Gm = 3.67 mS, more than the
  pair gives with useful degeneration. The degeneration is held at 1 + gm*R_deg/2 = 1.8 for
  linearity (Gm 3.0 mS): 82 mV pk at 75 mV a side, 100 mV at 90 mV a side.
- Gate coupling: 150 fF MIM against about 12 fF of gate; bias resistor 4 kohm to vcmi, so the
  gate common mode recovers with tau = (R_b + 2 R_vcmi) * (C_c + C_g) of about 1.8 ns.
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gmid_lookup import Table, width_for  # noqa: E402

RSH, RHEAD = 325.0, 345.8312
I_SIDE = 0.45e-3
GMID_PAIR = 12.0
DEGEN = 1.8             # 1 + gm*R_deg/2: linearity against swing (see below)
SWING = 0.100
Z_TANK = 1 / 2.75e-3
VIN_SIDE = 0.075


def fmt(x):
    return f"{x:.2f}".rstrip("0").rstrip(".")


def res_len(r_ohm, w):
    weff = w - 0.001 - 0.0672 * max(0.69 - w, 0.0)
    return (r_ohm - RHEAD / (weff + 0.1558)) * weff / RSH - 0.247


def main():
    t = Table("nfet_01v8", 0.15, "tt")
    w = width_for(t, GMID_PAIR, I_SIDE)
    gm = GMID_PAIR * I_SIDE
    print(f"XM1 w={fmt(w)} l=0.15 nf=6")
    print(f"XM2 w={fmt(w)} l=0.15 nf=6")
    # half circuit: i = gm*v_side/(1 + gm*R_deg/2) flows around the tank, v_tank = i * Z_tank
    gm_need = SWING / Z_TANK / VIN_SIDE
    gm_eff = min(gm_need, gm / DEGEN)
    r_deg = 2 * (gm / gm_eff - 1) / gm
    print(f"XRD w=2 l={fmt(res_len(r_deg, 2))}")
    print("XT1 w=36 l=0.5 nf=9")
    print("XT2 w=36 l=0.5 nf=9")
    side = math.sqrt(150e-15 / 2.0e-15)          # um, 2.0 fF/um^2
    print(f"XC1 w={fmt(side)} l={fmt(side)}")
    print(f"XC2 w={fmt(side)} l={fmt(side)}")
    print(f"XRB1 w=0.35 l={fmt(res_len(4000, 0.35))}")
    print(f"XRB2 w=0.35 l={fmt(res_len(4000, 0.35))}")
    cg = t.at_gmid(GMID_PAIR)["cgg_per_um"] * w
    print(f"# gm {gm*1e3:.2f} mS, Gm (half circuit) {gm_eff*1e3:.2f} mS (100 mV needs "
          f"{gm_need*1e3:.2f}), swing {gm_eff*VIN_SIDE*Z_TANK*1e3:.0f} mV at 75 mV a side, "
          f"R_deg {r_deg:.0f} ohm, "
          f"Cgg {cg*1e15:.1f} fF, input about {cg*150e-15/(cg+150e-15)*1e15:.1f} fF a side")


if __name__ == "__main__":
    main()
