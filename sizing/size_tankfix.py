#!/usr/bin/env python3
"""Sizing of the fixed tank capacitors (cells/tankfix.spice): ctrim unit, range unit, centring MIM.

Same unit family as the bank (sizing/size_bank.py for the switch model): two MIMs, one from each
tank node, bottom plates joined by an NMOS switch, two minimum pull-downs on the switch's gate.
- ctrim (tf_trim, bit k = 2^k units): dC = 30 fF differential a unit at tt (span 15 x 30 =
  450 fF); all 15 units on add at most 3 % of G = 2.75 mS at 1.25 GHz at ss_cold.
- range (tf_range, on in the 1.0625 GHz range): dC = 390 fF differential at tt. Its fixed loss
  while on does not track the load, so it is held to 1.9 % of G = 2.34 mS at 1.0625 GHz at
  ss_cold, half of the first circuit's 90 uS (3.85 %, 80 um switch). The price is a differential
  off capacitance near 60 fF, about one ctrim step more than the first circuit's 30 fF. The
  switch is nfet_01v8_lvt (about 9 % less Ron than nfet_01v8 at ss_cold in the tankfix_c bench;
  the table lookup below does not show it, so it is margin). Drawn as two halves of nf = 8 in
  opposite orientation so both plates see the same junctions; C_JOV_MF is the per-um plate load
  of that form (gate overlap + shared junctions, ngspice .ac of off devices).
- estimated plate wiring: 1 fF (ctrim) and 5 fF (range) a plate, as drawn areas scale.
- centring MIM: none; the whole bench's trim search centres at ctrim 4..7 at tt without it (the
  parasitics of the load diodes, about 100 fF differential, overrun their 20 fF budget).
Prints one line per sized device: INSTANCE key=value ...
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gmid_lookup import Table  # noqa: E402
from size_bank import (CA_SS, CA_TT, C_JOV, C_PLATE, DW_SS, DW_TT, K_TRIODE, L_SW,  # noqa: E402
                       VDD_SS, W_PD, W_RES, gd_rc, print_gate_delays)

W_PD_RANGE = 2.0      # range pull-downs: drain the 192 um switch's channel charge (~300 fC) from
                      # 0.9 pF plates in 0.35 ns at ss_cold
WIRE_GD = (2e-15, 2e-15, 2e-15, 3e-15)

C_JOV_MF = 0.74e-15
G_HI, F_HI = 2.75e-3, 1.25e9
G_LO, F_LO = 2.34e-3, 1.0625e9


def size_unit(dc_target, loss, g, f, n, c_jov, grid, wc0, wsw0, c_plate=C_PLATE,
              device="nfet_01v8"):
    """Cu and switch width for a unit: Cu/2 - Coff = dc_target, n units on lose loss*g."""
    op = Table(device, L_SW, "ss_cold").at_vgs(VDD_SS)
    ron_um = K_TRIODE / (op["gm_id"] * op["id_per_um"])
    w = 2 * math.pi * f
    wc, wsw = wc0, wsw0
    for _ in range(30):
        cu = CA_TT * (wc + DW_TT) ** 2
        cx = c_jov * wsw + C_JOV * W_PD + c_plate
        coff = cu * cx / (cu + cx) / 2
        wc = round(math.sqrt(2 * (dc_target + coff) / CA_TT) - DW_TT, 2)
        cu_ss = CA_SS * (wc + DW_SS) ** 2
        r_eff = loss * g / n / (w * cu_ss / 2) ** 2
        r_sw = 1 / (1 / r_eff - W_PD / (2 * ron_um))
        wsw = round(ron_um / r_sw / grid) * grid
    return wc, round(wsw, 2), coff, ron_um / wsw


def main():
    wc_t, wsw_t, coff_t, r_t = size_unit(30e-15, 0.029, G_HI, F_HI, 15, C_JOV, 0.5, 6.0, 25.0, 1e-15)
    wc_r, wsw_r, coff_r, r_r = size_unit(390e-15, 0.019, G_LO, F_LO, 1, C_JOV_MF, 16.0, 20.0, 80.0,
                                         5e-15, "nfet_01v8_lvt")
    print(f"# ctrim unit: Coff {coff_t*1e15:.2f} fF, switch {r_t:.1f} ohm at ss_cold")
    print(f"# range unit: Coff {coff_r*1e15:.2f} fF, switch {r_r:.2f} ohm at ss_cold")
    for name in ("XCP", "XCN"):
        print(f"{name} w={wc_t:g} l={wc_t:g}")
    print(f"XMS w={wsw_t:g} l={L_SW:g}")
    for name in ("XRCP", "XRCN"):
        print(f"{name} w={wc_r:g} l={wc_r:g}")
    for name in ("XRS1", "XRS2"):
        print(f"{name} w={wsw_r/2:g} l={L_SW:g} nf=8")
    for name in ("XMPA", "XMPB"):
        print(f"{name} w={W_PD:g} l={L_SW:g}")
    for name in ("XRPA", "XRPB"):
        print(f"{name} w={W_PD_RANGE:g} l={L_SW:g}")
    # pull-down gate delays (sizing/size_bank.py): ctrim about 1 ns, range about 3 ns
    print_gate_delays(WIRE_GD)
    lr, side, tau = gd_rc(2, W_PD_RANGE, 3e-15, c_min=60e-15)
    print(f"# gdr: tau {tau*1e9:.2f} ns")
    print(f"XRGR w={W_RES:g} l={lr:g}")
    print(f"XCGR w={side:g} l={side:g}")


if __name__ == "__main__":
    main()
