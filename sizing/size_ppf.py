#!/usr/bin/env python3
"""Sizes of cells/ppf.spice: pin prefilter, input coupling, bias and the two-stage RC polyphase.

The ppf has no transistor, so no gm/ID table is read; the script still checks that the tt
table is present (the sizing flow runs from one set of tables) and exits non-zero if not.
Every value below is derived from the architecture's budgets (section 5, findings R4, R5, R6):

- pin prefilter: one pole of the 50 ohm source with CP_PIN at each pin (about 2.5 pF, R5);
- coupling: CC_IN at each side, |Z| well below the polyphase input impedance (about 250 ohm);
- bias: RB from the coupled node to vcmp, so the I island of the filter has a DC level;
  tau = CC_IN * RB about 9 ns, and RB >> 250 ohm so it costs < 0.1 dB;
- polyphase: R = 250 ohm in both stages (a trade of loss into the 60 fF load, load-mismatch
  sensitivity and resistor matching), stage poles at 1.0 and 1.33 GHz so that both carriers
  (1.0625 and 1.25 GHz) pass with <= 0.5 dB amplitude imbalance over the RC corners;
- matching: each 250 ohm is three parallel 750 ohm segments of the kit's widest standard
  width, 5.73 um, so that its mismatch (body 2.06 %/sqrt(w l), head 6.3 %/sqrt(w)) is about
  0.18 %, which keeps the quadrature error sigma near 0.06 deg (nodal calculation).

Kit formulas (sky130A continuous models, typical):
  res_high_po: R = 345.83 / (w - 0.001 + 0.1558) + 325 * (l + 0.247) / (w - 0.001)
  cap_mim_m3_1: C = 2.0 fF/um^2 * (w + 0.15) * (l + 0.15)
Prints: INSTANCE w=.. l=.. (numbers exactly as in the netlist).
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gmid_lookup import Table  # noqa: E402

Table("nfet_01v8", 0.15, "tt")  # exits non-zero if the tables are missing

RS_HPO = 325.0          # ohm/sq, res_high_po body
RHEAD = 345.8312        # ohm*um, res_high_po head
CA_MIM = 2.0e-15        # F/um^2
DW_MIM = 0.15           # um, MIM edge growth


def res_l(r_ohm, w_um):
    """Length (um, 0.01) of a res_high_po of width w that gives r_ohm at typical."""
    weff = w_um - 0.001
    head = RHEAD / (weff + 0.1558)
    return round((r_ohm - head) * weff / RS_HPO - 0.247, 2)


def res_val(w_um, l_um):
    weff = w_um - 0.001
    return RHEAD / (weff + 0.1558) + RS_HPO * (l_um + 0.247) / weff


def mim_side(c_f):
    """Square MIM side (um, 0.01) for capacitance c_f."""
    return round(math.sqrt(c_f / CA_MIM) - DW_MIM, 2)


def mim_val(w_um, l_um):
    return CA_MIM * (w_um + DW_MIM) * (l_um + DW_MIM)


R_SOURCE = 50.0
F_LO, F_HI = 1.0625e9, 1.25e9
F_P1, F_P2 = 1.0e9, 1.33e9       # polyphase stage poles
R_PPF = 250.0                    # each polyphase resistor
N_SEG = 3                        # parallel segments per resistor
W_SEG = 5.73
CP_PIN = 2.5e-12                 # prefilter shunt per pin (R5), two equal MIMs
CC_IN = 3.0e-12                  # coupling per side, two equal MIMs
R_BIAS = 3.0e3                   # bias of the coupled node to vcmp
W_BIAS = 1.0

lines = []
# prefilter: two MIMs per pin
s_p = mim_side(CP_PIN / 2)
for inst in ("XCP1", "XCP2", "XCP3", "XCP4"):
    lines.append(f"{inst} w={s_p} l={s_p}")
# coupling: two MIMs per side
s_c = mim_side(CC_IN / 2)
for inst in ("XCC1", "XCC2", "XCC3", "XCC4"):
    lines.append(f"{inst} w={s_c} l={s_c}")
# bias resistors
l_b = res_l(R_BIAS, W_BIAS)
for inst in ("XRB1", "XRB2"):
    lines.append(f"{inst} w={W_BIAS:g} l={l_b}")
# polyphase resistors: stage 1 XR1x, stage 2 XR2x, x = I+ Q+ I- Q- (a, b, c, d), segments 1..3
l_seg = res_l(R_PPF * N_SEG, W_SEG)
for st in (1, 2):
    for ph in "abcd":
        for k in range(1, N_SEG + 1):
            lines.append(f"XR{st}{ph}{k} w={W_SEG} l={l_seg}")
# polyphase capacitors, RC = 1 / (2 pi f_pole)
s_1 = mim_side(1 / (2 * math.pi * F_P1 * R_PPF))
s_2 = mim_side(1 / (2 * math.pi * F_P2 * R_PPF))
for ph in "abcd":
    lines.append(f"XC1{ph} w={s_1} l={s_1}")
for ph in "abcd":
    lines.append(f"XC2{ph} w={s_2} l={s_2}")

print(f"# source {R_SOURCE:g} ohm, prefilter pole "
      f"{1 / (2 * math.pi * R_SOURCE * 2 * mim_val(s_p, s_p)) / 1e9:.2f} GHz "
      f"(50 ohm with {2 * mim_val(s_p, s_p) * 1e12:.2f} pF per pin, before the filter's load)")
r_eff = res_val(W_SEG, l_seg) / N_SEG
c1, c2 = mim_val(s_1, s_1), mim_val(s_2, s_2)
print(f"# polyphase R = {r_eff:.1f} ohm, C1 = {c1 * 1e15:.1f} fF (pole {1 / (2 * math.pi * r_eff * c1) / 1e9:.3f} GHz), "
      f"C2 = {c2 * 1e15:.1f} fF (pole {1 / (2 * math.pi * r_eff * c2) / 1e9:.3f} GHz)")
print(f"# coupling {2 * mim_val(s_c, s_c) * 1e12:.2f} pF, bias {res_val(W_BIAS, l_b):.0f} ohm, "
      f"tau {2 * mim_val(s_c, s_c) * res_val(W_BIAS, l_b) * 1e9:.1f} ns")
for ln in lines:
    print(ln)
