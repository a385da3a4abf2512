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
Pull-down gate delay (wake and turn-off): the pull-downs' gates of bit k (gd_k) hang on the bit's
gate line through a res_high_po, with tau = R C about 1 ns, so the pull-downs stay on for about
1 ns after the switch turns off and drain its channel charge (W L Cox (vdd - Vt), about 16 fC)
before the plates float. C is the pull-downs' own gate capacitance (cgg per um at VGS = vdd from
the tt table) plus the gd line. Undrawn blocks (gd_rc, used for the tankfix) keep R_GD = 50 kOhm
and pad a small wire estimate with a MIM up to C_GD_MIN. In the drawn bank the gd line's extracted
wiring (all of its coupling) is 33 to 165 fF, so each bit gets its own R for TAU_GD and no MIM.
R becomes a length with the kit's res_high_po at tt: one contact head of 718 ohm, and 325 ohm/sq
over l + 0.247 um by an effective width of 0.326 um (Magic extracts it as res_high_po_0p35, which
the kit maps to the same model).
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


R_GD = 50e3           # pull-down gate series resistor
C_GD_MIN = 20e-15     # pull-down gate node, at least
R_SHEET, W_RES = 325.0, 0.35
MIM_MIN_W = 2.0


def res_len(r):
    """res_high_po length (um) at W_RES for r ohms."""
    return round(r / R_SHEET * W_RES, 2)


def pad_mim(c_have, c_min=C_GD_MIN):
    """Side (um) of a square MIM that brings c_have to at least c_min, or None."""
    need = c_min - c_have
    if need <= 0.5e-15:
        return None
    side = math.sqrt(need / CA_TT) - DW_TT
    return round(max(MIM_MIN_W, side), 2)


def gd_rc(n_pd, w_pd, wire, c_min=C_GD_MIN):
    """(R length, pad MIM side or None, tau) for n_pd pull-down gates of width w_pd."""
    cgg = Table("nfet_01v8", L_SW, "tt").at_vgs(1.8)["cgg_per_um"]
    c = n_pd * w_pd * cgg + wire
    side = pad_mim(c, c_min)
    if side is not None:
        c += CA_TT * (side + DW_TT) ** 2
    return res_len(R_GD), side, R_GD * c


def print_gate_delays(wires, w_pd=W_PD):
    """Print the pull-down gate RC of bits 0.. (bit k drives 2^k units, two pull-downs each):
    its resistor XRGk and, where the gate's own capacitance is short, a padding MIM XCGk."""
    for k, wire in enumerate(wires):
        lr, side, tau = gd_rc(2 ** (k + 1), w_pd, wire)
        print(f"# gd{k}: tau {tau*1e9:.2f} ns")
        print(f"XRG{k} w={W_RES:g} l={lr:g}")
        if side is not None:
            print(f"XCG{k} w={side:g} l={side:g}")


TAU_GD = 1.15e-9       # pull-down gate delay, tt
R_HEAD, W_EFF, DL_RES = 718.0, 0.326, 0.247
WIRE_GD_DRAWN = (33.2e-15, 46.3e-15, 59.2e-15, 98.4e-15, 131.9e-15, 164.5e-15)  # extracted


def res_len_drawn(r):
    """res_high_po length (um) at W_RES for r ohms, with its head."""
    return round((r - R_HEAD) / R_SHEET * W_EFF - DL_RES, 1)


def print_drawn_gate_delays(wires, w_pd=W_PD):
    """Print the pull-down gate resistor XRGk of bits 0.. (bit k drives 2^k units, two
    pull-downs each) for tau = TAU_GD on the drawn line."""
    cgg = Table("nfet_01v8", L_SW, "tt").at_vgs(1.8)["cgg_per_um"]
    for k, wire in enumerate(wires):
        c = 2 ** (k + 1) * w_pd * cgg + wire
        length = res_len_drawn(TAU_GD / c)
        tau = (R_HEAD + R_SHEET * (length + DL_RES) / W_EFF) * c
        print(f"# gd{k}: {c*1e15:.1f} fF, tau {tau*1e9:.2f} ns")
        print(f"XRG{k} w={W_RES:g} l={length:g}")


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
    print_drawn_gate_delays(WIRE_GD_DRAWN)


if __name__ == "__main__":
    main()
