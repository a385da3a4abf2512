#!/usr/bin/env python3
"""Sizing of cells/load.spice: diode-connected pfet_01v8_lvt pair across the tank.

Prints one line per sized device, `INSTANCE key=value ...`, each token as written in the netlist.
Derivation (architecture section 3, gm/ID tables, typical corner):
- Added differential conductance 1.95 mS (range_lo = 0): each diode gm = 3.9 mS at half the
  gm tail, 0.45 mA, so gm/ID = 8.67 (Vov about 0.2 V).
- The diode runs at the current density of the bias block's defining device M1 (same device,
  L 0.35, I_ref 10 uA in W_ref): 45 fingers of W_ref a side, as 0.45 mA = 45 I_ref.
- range_lo = 1: 1.40 mS; the tail falls to 32/45 (bias block), so 13 of 45 fingers leave:
  main device 32 fingers, switched device 13 fingers (1.95 * 32/45 = 1.39 mS).
- The switched device's sources share one node: differentially it is a virtual ground, so the
  range switch only carries the common mode; its width keeps its drop below 10 mV.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gmid_lookup import Table  # noqa: E402

I_REF = 10e-6
GMID = 8.67 * (1.95 / 0.9) / (2.21 / 0.88)   # as in sizing/size_bias.py (gm + gds = 1.95 mS)
DENS_DIODE = 0.862      # diode density / table density at gm/ID 8.67 (as in sizing/size_bias.py)


def fmt(x):
    return f"{x:.2f}".rstrip("0").rstrip(".")


def main():
    t = Table("pfet_01v8_lvt", 0.35, "tt")
    op = t.at_gmid(GMID)
    w_ref = round(I_REF / (DENS_DIODE * op["id_per_um"]), 2)   # as in sizing/size_bias.py
    w_side = 45 * w_ref                                 # 45 fingers of W_ref (M1's model bin)
    n_lo = round(45 * 1.40 / 1.95)                      # fingers kept in range_lo = 1: 32
    for inst in ("XMP1", "XMN1"):
        print(f"{inst} w={fmt(n_lo * w_ref)} l=0.35 nf={n_lo}")
    for inst in ("XMP2", "XMN2"):
        print(f"{inst} w={fmt((45 - n_lo) * w_ref)} l=0.35 nf={45 - n_lo}")
    print("XSW w=20 l=0.35")
    cgg = op["cgg_per_um"] * w_side
    print(f"# W_ref {w_ref} um, {w_side:.1f} um a side, Cgg {cgg*1e15:.0f} fF a side "
          f"({cgg*1e15/2:.0f} fF differential, gate only), Vsg {op['vgs']:.3f} V at tt")


if __name__ == "__main__":
    main()
