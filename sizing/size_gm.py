#!/usr/bin/env python3
"""Sizing of cells/gm.spice: cascoded, degenerated NMOS pair with AC-coupled gates.

Prints one line per sized device, `INSTANCE key=value ...`, each token as written in the netlist.
The signal current is v_gate / (R_deg + 2/gm), so with 80 ohm of degeneration the pair's own gm
sets most of it. A wider pair gives more gm per current but loads the coupling divider: at
gm/ID 17 (64 um) the tank swing at tt fell from 84 to 79 mV (gm_lin), so the pair stays at gm/ID
14. The cascode's length is for output conductance, the bias stack copies the pair's source.
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gmid_lookup import Table  # noqa: E402

RSH, RHEAD = 325.0, 345.8312
I_SIDE = 0.45e-3        # 9 nb_gm units of 50 uA
I_UNIT = 50e-6
UNITS_TAIL = 9
GMID_PAIR = 14.0
NF = 8
L_PAIR, L_CAS = 0.15, 0.25
R_DEG = 80.0            # HD3 of the tank about -46 dBc at ss_cold (gm_lin)
C_COUPLE = 200e-15      # gate takes about 0.8 of the mux's swing
R_GATE = 4000.0
V_PAIR = 0.28           # pair's drain above its source at tt (0.2 V at ss_cold)


def fmt(x):
    return f"{x:.2f}".rstrip("0").rstrip(".")


def res_len(r_ohm, w):
    weff = w - 0.001 - 0.0672 * max(0.69 - w, 0.0)
    return (r_ohm - RHEAD / (weff + 0.1558)) * weff / RSH - 0.247


def main():
    pair = Table("nfet_01v8", L_PAIR, "tt").at_gmid(GMID_PAIR)
    cas = Table("nfet_01v8", L_CAS, "tt")
    w_pair = math.floor(I_SIDE / pair["id_per_um"])
    gm = I_SIDE / w_pair / pair["id_per_um"] * GMID_PAIR * I_SIDE
    for name in ("XM1", "XM2"):
        print(f"{name} w={w_pair} l={L_PAIR} nf={NF}")
    print(f"XRD w=8 l={fmt(res_len(R_DEG, 8))}")

    # cascode at the pair's width
    dens = I_SIDE / w_pair
    gmid_cas = float(cas.data["gm_id"][abs(cas.data["id_per_um"] - dens).argmin()])
    for name in ("XMC1", "XMC2"):
        print(f"{name} w={w_pair} l={L_CAS} nf={NF}")
    print(f"XT1 w={4 * UNITS_TAIL} l=0.5 nf={UNITS_TAIL}")
    print(f"XT2 w={4 * UNITS_TAIL} l=0.5 nf={UNITS_TAIL}")

    side = math.sqrt(C_COUPLE / 2.0e-15)
    for name in ("XC1", "XC2"):
        print(f"{name} w={fmt(side)} l={fmt(side)}")
    for name in ("XRB1", "XRB2"):
        print(f"{name} w=0.35 l={fmt(res_len(R_GATE, 0.35))}")

    # cascode bias: replicas one ninth of the pair, at the nb_gm unit current
    w_rep = round(w_pair / UNITS_TAIL, 2)
    print(f"XNR w={fmt(w_rep)} l={L_PAIR}")
    print(f"XNA w={fmt(w_rep)} l={L_CAS}")
    print("XNT w=8 l=0.5 nf=2")
    print("XNC w=4 l=0.5")
    l_rv = round(res_len(V_PAIR / I_UNIT, 1) * 2) / 2
    print(f"XRV w=1 l={fmt(l_rv)}")
    print("XPC w=20 l=0.5 nf=4")
    print("XPM w=20 l=0.5 nf=4")
    print("XCC w=5 l=5")

    cg = pair["cgg_per_um"] * w_pair
    print(f"# pair gm {gm*1e3:.2f} mS a side, 2/gm {2/gm:.0f} ohm + R_deg {R_DEG:.0f} ohm, "
          f"Cgg {cg*1e15:.1f} fF; cascode gm/ID {gmid_cas:.1f}")


if __name__ == "__main__":
    main()
