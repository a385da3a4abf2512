#!/usr/bin/env python3
"""Sizing of the bank unit (cells/bank.spice, subcircuit bank_unit).

Budgets (architecture sections 3 and 5, R1, R2): differential step dC = Cu/2 - Coff = 10.7 fF at
tt; all 63 units on add at most 3 % of G = 2.75 mS at 1.25 GHz at ss_cold (designed to 2.9 %).

Switch on-resistance: the gm/ID tables are taken at |VDS| = 0.9 V, so the triode resistance at
VDS = 0 is taken as K_TRIODE / (gm per um at VGS = vdd), the square-law identity g_ds,triode =
g_m,sat corrected for velocity saturation. K_TRIODE = 0.397 is the ratio of the two for
nfet_01v8 L = 0.15 um at ss_cold, from an ngspice operating point (W = 10 um, VDS = 10 mV:
74.6 ohm, against 1/gm = 188 ohm from the table); benches/bank_c.sp prints the unit's
effective Ron (ron_ohm) that checks it.
Off capacitance: each floating plate carries the switch's junction and gate overlap
(C_JOV fF per um of width, same off-device ngspice run: 9.8 fF at W = 10 um, drain at 0 V, less
the share the unit's own series MIM hides), a pull-down's and an estimated 0.5 fF of plate wiring;
the differential off capacitance is Cu*Cx/(Cu + Cx)/2.
Prints one line per sized device: INSTANCE key=value ...
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gmid_lookup import Table  # noqa: E402

F = 1.25e9            # carrier of the 1.25 GHz range (the larger loss)
G = 2.75e-3           # total tank conductance, 1.25 GHz range
ON_BUDGET = 0.029     # all 63 on, fraction of G at ss_cold (limit 0.03)
DC_TARGET = 10.7e-15  # differential step per unit at tt
N_UNITS = 63
VDD_SS = 1.62
K_TRIODE = 0.397
C_JOV = 0.92e-15      # F per um of switch width on each plate (junction + gate overlap, off)
C_PLATE = 0.5e-15     # estimated bottom-plate and wire load per plate
W_PD = 0.42           # pull-down width: minimum, it only fixes the plate's DC
L_SW = 0.15
# cap_mim_m3_1: C = CA * (w + DW) * (l + DW); tt and the cap-high corner (ss_cold)
CA_TT, DW_TT = 2.0e-15, 0.15
CA_SS, DW_SS = 2.23e-15, 0.245


def main():
    t_ss = Table("nfet_01v8", L_SW, "ss_cold")
    op = t_ss.at_vgs(VDD_SS)
    ron_um = K_TRIODE / (op["gm_id"] * op["id_per_um"])  # ohm * um, triode at ss_cold
    w = 2 * math.pi * F
    wsw, wc = 10.0, 3.5
    for _ in range(20):
        cu = CA_TT * (wc + DW_TT) ** 2
        cx = C_JOV * (wsw + W_PD) + C_PLATE
        coff = cu * cx / (cu + cx) / 2
        cu_new = 2 * (DC_TARGET + coff)
        wc = round(math.sqrt(cu_new / CA_TT) - DW_TT, 2)
        cu_ss = CA_SS * (wc + DW_SS) ** 2
        g_unit = ON_BUDGET * G / N_UNITS
        r_eff = g_unit / (w * cu_ss / 2) ** 2          # series R that meets the budget
        r_pd2 = 2 * ron_um / W_PD                       # the two pull-downs in series
        r_sw = 1 / (1 / r_eff - 1 / r_pd2)
        wsw = round(ron_um / r_sw * 2) / 2              # 0.5 um grid
    print(f"# Ron*W at ss_cold {ron_um:.0f} ohm*um; Cu {cu*1e15:.2f} fF tt, {cu_ss*1e15:.2f} fF ss_cold;"
          f" Coff {coff*1e15:.2f} fF; switch {ron_um/wsw:.1f} ohm")
    for name in ("XCP", "XCN"):
        print(f"{name} w={wc:g} l={wc:g}")
    print(f"XMS w={wsw:g} l={L_SW:g}")
    for name in ("XMPA", "XMPB"):
        print(f"{name} w={W_PD:g} l={L_SW:g}")


if __name__ == "__main__":
    main()
