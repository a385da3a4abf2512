#!/usr/bin/env python3
"""Sizing of cells/bias.spice: constant-gm reference with a geometric 16-tap resistor trim.

Prints one line per sized device, `INSTANCE key=value ...`, each token as written in the netlist.
Derivation (architecture sections 3 to 5, gm/ID tables from sizing/gmid.py, typical corner):
- The defining device M1 (pfet_01v8_lvt, L 0.35) runs at the load diode's current density:
  load diode gm 3.9 mS at 0.45 mA -> gm/ID 8.67. I_ref = 10 uA sets W_ref.
- M2 is K = 8 times M1 and sits at 1/8 of its density; R(typical code 14) = gm1*R / gm1.
- The trim: R_eff(code) = R_eff(14) * Q**(14 - code), Q = 1.037 (geometric: every step is 3.7 %
  in R, about 3.3 % in the load's gm, which moves as R**-0.9; span about gm x0.63 at code 0 to
  x1.03 at code 15).
  R_eff = string resistance above the selected tap + the on-resistance of the 4 series tree
  switches (one per level, equal size, so it is the same at every code).
- Output copies (pfet_01v8_lvt L 0.35, fingers of W_ref; nb_gm and nb_buf cascoded at the
  density of MK) carry nb_gm 5 I_ref (50 uA into nfet_01v8 w=4 l=0.5; the gm tail is 9 units a
  side = 45 I_ref, the load's 45 fingers), vcmi about 16 I_ref (into two nfet_01v8 L 0.15
  diode fingers at Vgs_pair + 0.30 V).
- nb_buf is not a copy of I_ref: a res_high_po from the header to the contract diode (nfet_01v8
  w=2 l=1) sets (vdd - Vgs)/R, 50 uA at tt, so the buffer's CML swing is constant in R and code.
- range_lo adds a w=1.62 diode beside the w=4 nb_gm diode: tail x32/45, as the load's fingers.
"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gmid_lookup import Table, width_for  # noqa: E402

I_REF = 10e-6
I_BUF = 50e-6                         # nb_buf unit current at tt (contract device w=2 l=1)
VDD_TT, V_HDR = 1.8, 0.015            # supply at tt; drop of the w=10 header at 50 uA
# load diode: 3.9 mS at 0.45 mA is gm/ID 8.67, but the diode's conductance is gm + gds and the
# tt run of benches/bias_trim.sp read 2.21 mS (code 14) at 0.88 mA with gm/ID 8.7: the design
# gm/ID is 8.67 * (1.95/0.9) / (2.21/0.88) = 7.5, so the conductance lands on 1.95 mS at 0.9 mA
GMID_LOAD = 8.67 * (1.95 / 0.9) / (2.21 / 0.88)
K = 8
Q = 1.041                             # trim ratio per code in R (load G moves as R**-0.82)
CODE_TYP = 14
RON_SW = 1100.0                       # ohm, one tree switch (pfet_01v8_lvt w=4 l=0.35), tt estimate
# Calibration from the tt operating point of benches/bias_trim.sp (first cut, build/dev):
# the diode-connected M1 (Vds = Vsg = 0.47 V, not the table's 0.9 V) carries 0.862 x the table's
# density at gm/ID 8.67; R(14) is set so that G(code 14) = 1.95 mS (gm1*R = 1.10 with M2's bulk on vdd; the table's Vsg difference gives
# 1.58 at Vds 0.9 V). Both enter W_ref and R(14).
DENS_DIODE = 0.862
GMR = 1.10
N_LEVELS = 4
RSH, RHEAD = 325.0, 345.8312          # res_high_po body ohm/sq, head ohm*um (kit model)


def vgs_at_density(t, idpu):
    v, i = t.data["vgs"], t.data["id_per_um"]
    o = np.argsort(i)
    return float(np.interp(math.log(idpu), np.log(i[o]), v[o]))


def res_len(r_ohm, w):
    """Length (um) of a res_high_po of width w giving r_ohm, head included (kit model form)."""
    weff = w - 0.001 - 0.0672 * max(0.69 - w, 0.0)
    head = RHEAD / (weff + 0.1558)
    return (r_ohm - head) * weff / RSH - 0.247


def fmt(x, nd=2):
    s = f"{x:.{nd}f}".rstrip("0").rstrip(".")
    return s


def main():
    p35 = Table("pfet_01v8_lvt", 0.35, "tt")
    n015 = Table("nfet_01v8", 0.15, "tt")
    n05 = Table("nfet_01v8", 0.5, "tt")
    n1 = Table("nfet_01v8", 1.0, "tt")

    op1 = p35.at_gmid(GMID_LOAD)
    w_ref = round(I_REF / (DENS_DIODE * op1["id_per_um"]), 2)
    dens = I_REF / w_ref
    vsg1 = vgs_at_density(p35, op1["id_per_um"])
    vsg2 = vgs_at_density(p35, op1["id_per_um"] / K)
    r_table = (vsg1 - vsg2) / I_REF
    r_typ = GMR / (GMID_LOAD * I_REF)
    # every matched PMOS is built of fingers of w_ref (same model bin as M1 and the load)
    print(f"XM1 w={fmt(w_ref)} l=0.35")
    print(f"XM2 w={fmt(K * w_ref)} l=0.35 nf={K}")

    # cascode bias device MK and the cascodes: at M1's density (small gate load on pcas, so the
    # core settles fast after start-up; pcas stays >= 0.25 V at ss_cold for M3)
    w_k = w_ref
    print(f"XMK w={fmt(w_k)} l=0.35")
    print(f"XMC2 w={fmt(w_k)} l=0.35")
    # core NMOS mirror: contract device form, 10 uA in w=2 l=1 (gm/ID about 10)
    print("XM3 w=2 l=1")
    print("XM4 w=2 l=1")
    # nb_gm copy: 5 fingers (50 uA), cascoded so Vsd = Vsg1 as in M1
    print(f"XMPG w={fmt(5 * w_ref)} l=0.35 nf=5")
    print(f"XMCG w={fmt(5 * w_k)} l=0.35 nf=5")
    # nb_buf: (vdd - V_header - Vgs)/R into the contract diode nfet_01v8 w=2 l=1 at 50 uA (tt);
    # res_high_po w=1 as the buffer's CML loads, so I x R_load does not depend on the sheet
    # resistance, its temperature coefficient or the rtrim code
    vgs_nb = vgs_at_density(n1, I_BUF / 2.0)
    r_nb = (VDD_TT - V_HDR - vgs_nb) / I_BUF
    print(f"XRNB w=1 l={fmt(res_len(r_nb, 1.0))}")
    # vcmi copy: plain, 14 fingers; Vsd exceeds Vsg1 by about 0.6 V at tt, so about 160 uA,
    # which slews the gm's 200 fF coupling MIMs after en
    print(f"XMPV w={fmt(14 * w_ref)} l=0.35 nf=14")
    print("XHV w=20 l=0.15")
    # nb_gm diode: unit device of the tail mirror
    print("XNG w=4 l=0.5")                 # 50 uA, 12.5 uA/um
    # load: 45 fingers a side, 32 kept in range_lo = 1 -> extra diode 4*(45/32 - 1)
    print(f"XNGX w={fmt(4 * (45 / 32 - 1))} l=0.5")
    # vcmi diode: Vgs = Vgs of the gm pair (gm/ID 10, L 0.15) + 0.30 V of tail headroom
    vgs_pair = n015.at_gmid(10.0)["vgs"]
    idpu = n015.at_vgs(vgs_pair + 0.30)["id_per_um"]
    w_v = math.ceil(8 * I_REF / idpu * 100) / 100
    print(f"XNV w={fmt(2 * max(w_v, 0.42))} l=0.15 nf=2")

    # trim string: R_eff(c) = r_typ * Q**(14-c); taps hold R_eff - N_LEVELS*RON_SW
    r_eff = [r_typ * Q ** (CODE_TYP - c) for c in range(16)]
    r_tap = [r - N_LEVELS * RON_SW for r in r_eff]
    w_base, w_seg = 1.41, 1.41
    assert r_tap[15] > 0
    print(f"XRB w={fmt(w_base)} l={fmt(res_len(r_tap[15], w_base))}")
    for c in range(15):                  # segment between tap c+1 (upper) and tap c
        print(f"XRS{c} w={fmt(w_seg)} l={fmt(res_len(r_tap[c] - r_tap[c + 1], w_seg))}")
    # gate-coupling and power-down details are fixed, not derived
    print(f"# I_ref {I_REF*1e6:.0f} uA, W_ref {w_ref} um, density {dens*1e6:.2f} uA/um, "
          f"R(14) {r_typ:.0f} ohm (table estimate {r_table:.0f}), Vgs pair {vgs_pair:.3f} V")


if __name__ == "__main__":
    main()
