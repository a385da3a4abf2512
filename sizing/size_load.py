#!/usr/bin/env python3
"""Sizing of cells/load.spice: diode-connected pfet_01v8_lvt pair across the tank.

Prints one line per sized device, `INSTANCE key=value ...`, each token as written in the netlist.
- The diode runs at gm/ID 7.5, the density of the bias block's defining device M1, so its gm + gds
  follows the core's gm1 (1.57 mS across the tank at tt, code 10, 40 fingers: load_g).
- Fingers of W_ref (M1's finger, one model bin). 40 fingers a side: with the faithful core (K = 4)
  44 fingers left tt near rtrim 9 and ff_hot, 1.0625 GHz, at 84.5 deg with rtrim 0 in the first
  search records, and fewer fingers move every corner up the trim (doc/failures.md). The tail's
  18 units carry the 8-finger nb_gm copy of the bias block.
- range_lo = 1: the trim search at tt put the ranges' need at x0.666. The switched-capacitor
  reference with its bleed gives x0.872 (R_eq 0.865 / 0.992 kohm, tt run of benches/load_g.sp),
  so the fingers go x0.764; with an 8-finger copy in the bias block the nearest is 6/8: 30 of 40
  fingers stay.
- The switched fingers' sources share one node, a differential virtual ground, so the range
  switch carries only their common mode.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gmid_lookup import Table  # noqa: E402

I_F = 10e-6                                  # finger current at tt
GMID = 8.67 * (1.95 / 0.9) / (2.21 / 0.88)   # as in sizing/size_bias.py (gm + gds = 1.95 mS)
DENS_DIODE = 0.862      # diode density / table density (as in sizing/size_bias.py)
F_RATIO = 0.865 / 0.992                      # reference current ratio of the two ranges, tt


def fmt(x):
    return f"{x:.2f}".rstrip("0").rstrip(".")


def main():
    t = Table("pfet_01v8_lvt", 0.35, "tt")
    op = t.at_gmid(GMID)
    w_ref = round(I_F / (DENS_DIODE * op["id_per_um"]), 2)
    copy = 8
    n_side = 40
    want = 0.666 / F_RATIO
    copy_lo = min(range(1, copy + 1), key=lambda k: abs(k / copy - want))
    n_lo = n_side * copy_lo // copy
    for inst in ("XMP1", "XMN1"):
        print(f"{inst} w={fmt(n_lo * w_ref)} l=0.35 nf={n_lo}")
    for inst in ("XMP2", "XMN2"):
        print(f"{inst} w={fmt((n_side - n_lo) * w_ref)} l=0.35 nf={n_side - n_lo}")
    print("XSW w=60 l=0.35 nf=6")
    print(f"# W_ref {w_ref} um, {n_side} fingers a side, range_lo keeps {n_lo} "
          f"(x{n_lo / n_side:.3f} against x{want:.3f} wanted)")


if __name__ == "__main__":
    main()
