#!/usr/bin/env python3
"""Sizing of cells/load.spice: diode-connected pfet_01v8_lvt pair across the tank.

Prints one line per sized device, `INSTANCE key=value ...`, each token as written in the netlist.
- Added differential conductance 1.95 mS at 0.45 mA a side: the diode runs at gm/ID 7.5 (gm + gds
  gives the 1.95 mS), the density of the bias block's defining device M1.
- Fingers of W_ref (M1's finger, one model bin): the tail is 9 nb_gm units of 5 fingers' current
  a side, so 45 fingers a side.
- range_lo = 1 needs 1.40 mS, x0.718. The switched-capacitor reference with its bleed gives
  x0.872 (R_eq 0.865 / 0.992 kohm, tt run of benches/load_g.sp), so the fingers go x0.823; with
  a 5-finger copy in the bias block the nearest is 4/5: 36 of 45 fingers stay.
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
    copy = 5
    n_side = 9 * copy
    want = (1.40 / 1.95) / F_RATIO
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
