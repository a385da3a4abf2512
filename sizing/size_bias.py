#!/usr/bin/env python3
"""Sizing of cells/bias.spice: constant-gm reference on a switched-capacitor resistor.

Prints one line per sized device, `INSTANCE key=value ...`, each token as written in the netlist.
- Every ratioed PMOS is fingers of W_ref (pfet_01v8_lvt L 0.35), the load's finger, at the load's
  density (gm/ID 7.5, 10 uA a finger at tt).
- The resistor is eight slices of bank units (Cu = 2 fF/um^2 x (3.65 + 0.15)^2 um^2 ~ 28.9 fF),
  one packet a reference cycle, R_eq = 1/(f C_slice). A trim unit steps C by Cu - Coff; it may be
  at most 3.5 % of the slice at code 0, which sets the base count.
- K = 4. With the load at M1's density, G = N_load gm_finger / 2 and gm1 = 2(1 - 1/sqrt(K)) / R_eq,
  so G goes as 1 / n1 at a given R_eq: n1 = N_CAL G_CAL / 1.95 mS from a tt run of
  benches/load_g.sp at code 10 with N_CAL fingers and a 45-finger load; the load's count was
  set afterwards on the whole bench (sizing/size_load.py).
- Mirrors held to equal drain voltages (doc/failures.md, core tracking by its mirrors): M3 and M4
  (nfet_01v8_lvt L 1, n1 fingers of 2 um) under native cascodes gated by nr; the cascode gate pcas
  from a replica of M1 at half its current (XMR1, XNK: half of M4) and MK, whose width was set on
  a DC deck of the core over the three corners (a wider MK lowers G at ff_hot through M2's DIBL).
- nb_gm: a copy of 8 fingers on cascodes at M1's density, 2 of them switched off by range_lo
  (3/4, with the load's 30 of 40 fingers), into an lvt unit diode whose width makes the gm's 18
  tail units of 4 um carry the load's 40 fingers at M1's density.
- nb_buf and vcmi are as before: (vdd - Vgs)/R into the contract device, and a plain 16-finger
  copy into a short diode at Vgs(pair) + 0.3 V.
- Bleed: 26 R_eq in res_high_po, a defined current with the clock stopped.
"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gmid_lookup import Table  # noqa: E402

I_F = 10e-6
I_BUF = 50e-6
VDD_TT, V_HDR = 1.8, 0.015
GMID_LOAD = 8.67 * (1.95 / 0.9) / (2.21 / 0.88)
DENS_DIODE = 0.862
K = 4
F_CLK = 1.25e9
CU = 2.0e-15 * (3.65 + 0.15) ** 2     # bank unit MIM, tt
CU_EFF = 29.6e-15                     # packet of an on unit with its junctions, tt run of load_g
COFF_N = 6.5e-15                      # off unit seen from the switched node (estimate)
STEP_MAX = 0.035
CODE_TYP = 10
N_CAL, G_CAL = 16, 1.651e-3            # M1 fingers and G at code 10 in that tt run
RSH, RHEAD = 325.0, 345.8312


def vgs_at_density(t, idpu):
    v, i = t.data["vgs"], t.data["id_per_um"]
    o = np.argsort(i)
    return float(np.interp(math.log(idpu), np.log(i[o]), v[o]))


def res_len(r_ohm, w):
    weff = w - 0.001 - 0.0672 * max(0.69 - w, 0.0)
    head = RHEAD / (weff + 0.1558)
    return (r_ohm - head) * weff / RSH - 0.247


def fmt(x, nd=2):
    return f"{x:.{nd}f}".rstrip("0").rstrip(".")


def main():
    p35 = Table("pfet_01v8_lvt", 0.35, "tt")
    n015 = Table("nfet_01v8", 0.15, "tt")
    n1t = Table("nfet_01v8", 1.0, "tt")

    w_ref = round(I_F / (DENS_DIODE * p35.at_gmid(GMID_LOAD)["id_per_um"]), 2)

    # slice: base units so that one trim step is at most 3.5 % at code 0
    step = CU_EFF - COFF_N
    base = round((step / STEP_MAX - 15 * COFF_N) / CU_EFF)
    c_typ = (base + CODE_TYP) * CU_EFF + (15 - CODE_TYP) * COFF_N
    r_eq = 1.0 / (F_CLK * c_typ)
    print(f"XCPB m={base} mf={base}")
    print(f"XCNB m={base} mf={base}")
    print("XSB w=10 l=0.15")
    print("XSR w=10 l=0.15")

    n1 = round(N_CAL * G_CAL / 1.95e-3)
    print(f"XM1 w={fmt(n1 * w_ref)} l=0.35 nf={n1}")
    print(f"XM2 w={fmt(K * n1 * w_ref)} l=0.35 nf={K * n1}")
    print(f"XMC2 w={fmt(n1 * w_ref)} l=0.35 nf={n1}")
    print(f"XM3 w={2 * n1} l=1 nf={n1}")
    print(f"XM4 w={2 * n1} l=1 nf={n1}")
    print(f"XN3C w={2 * n1} l=0.6 nf=4")
    print(f"XN4C w={2 * n1} l=0.6 nf=4")
    print(f"XMR1 w={fmt(n1 // 2 * w_ref)} l=0.35 nf={n1 // 2}")
    print(f"XNK w={n1} l=1 nf={n1 // 2}")
    # DC deck of the core at K = 4: MK of 32, 40 and 48 fingers put G R_eq at ff_hot, 1.25 GHz,
    # at -3.4, -5.6 and -7.4 % of tt (ss_cold +0.2, +1.0, +1.6 %); load_g read -0.9 % with 32
    nk = 32
    print(f"XMK w={fmt(nk * w_ref)} l=0.35 nf={nk}")
    copy, copy_hi, n_load, tail_units = 8, 2, 40, 18
    print(f"XMPG w={fmt((copy - copy_hi) * w_ref)} l=0.35 nf={copy - copy_hi}")
    print(f"XMCG w={fmt((copy - copy_hi) * w_ref)} l=0.35 nf={copy - copy_hi}")
    print(f"XMPR w={fmt(copy_hi * w_ref)} l=0.35 nf={copy_hi}")
    print(f"XMCR w={fmt(copy_hi * w_ref)} l=0.35 nf={copy_hi}")
    # vcmi: 16 fingers, about 160 uA, which slews the gm's 200 fF coupling MIMs after en
    print(f"XMPV w={fmt(16 * w_ref)} l=0.35 nf=16")
    print("XHV w=20 l=0.15")
    print(f"XNG w={fmt(tail_units * 4.0 * copy / (2 * n_load))} l=0.5 nf=2")

    # bleed at 26 R_eq, not the plan's 10: it is 4 % of the conductance, so its poly corner
    # (+-45 %) moves the load's G by +-1.6 %; without a clock it still gives 0.15 % of the current
    r_bleed = 25.8 * r_eq
    print(f"XRBL w=1 l={fmt(round(res_len(r_bleed, 1.0)))}")

    vgs_nb = vgs_at_density(n1t, I_BUF / 2.0)
    r_nb = (VDD_TT - V_HDR - vgs_nb) / I_BUF
    print(f"XRNB w=1 l={fmt(res_len(r_nb, 1.0))}")
    vgs_pair = n015.at_gmid(10.0)["vgs"]
    idpu = n015.at_vgs(vgs_pair + 0.30)["id_per_um"]
    w_v = math.ceil(8 * I_F / idpu * 100) / 100
    # two fingers of the single-diode width, so its narrow-width Vt and vcmi stay as they were
    print(f"XNV w={fmt(2 * max(w_v, 0.42))} l=0.15 nf=2")
    print(f"# W_ref {w_ref} um, slice {c_typ * 1e15:.0f} fF at code {CODE_TYP}, "
          f"R_eq {r_eq:.0f} ohm, I_ref {n1 * I_F * 1e6:.0f} uA, bleed {r_bleed / 1e3:.1f} kohm")


if __name__ == "__main__":
    main()
