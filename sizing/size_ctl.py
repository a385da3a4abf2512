#!/usr/bin/env python3
"""Sizes of cells/ctl.spice: static CMOS decoder, gate drivers and wake hold (no static current).

Gate drivers (g5..g0, gc3..gc0, gr): pin inverter A (bK -> not bK), NAND2 N with the hold's
complement holdb (out = bK or hold), inverter B, final inverter C; so the output is bK, forced high
while hold is high. The final stage is sized from the ss_cold gm/ID tables (the slowest corner,
vdd 1.62 V) for a 20-80 % edge of EDGE_TARGET into its load:
  t_20-80 = ln(4) * R_eff * (C_load + C_self),  R_eff = K_EFF * vdd / I_dsat(W)
with I_dsat per um at VGS = vdd from the table (VDS 0.9 V), K_EFF = 0.6 (calibrated on the
ctl_edges bench at ss_cold with the pins driven by kit inverters: the g5 driver, Wn 9.95 /
Wp 50.1 um into 175 fF, gave 81 ps rise and 67 ps fall, K = 0.59 and 0.50), EDGE_TARGET =
80 ps (margin to the 100 ps budget), C_self = 0.7 fF per um of drain width (junction + overlap,
estimate). The NMOS is sized for the same fall time as the PMOS rise time. Stage B is C / FANOUT
(4), the NAND is B / FANOUT with its series NMOS at twice the width, at least the kit's minimum.
All PMOS use L = 0.18 um: at ff_hot their off current is 70x lower than at L = 0.15
(5.4e-11 against 3.9e-9 A/um from the ff_hot table) for 19 % less drive, which keeps the
block's leakage inside its 1 uA share of the power-down budget.

Loads, measured by benches/bank_c.sp at tt (one bank unit's gate, on: 15.4 fF for a 10 um switch,
1.54 fF per um of switch width) and the blocks' wire estimates: bank bit k 2^k x 15.4 fF + 10 fF
bank bus + 20 fF here (g5 about 0.52 pF); ctrim bit k 2^k units of a 15 um switch (23 fF) +
5 + 15 fF; gr the range switch, 80 um (123 fF) + 5 + 15 fF; enb 100 fF; s0..s3 four NMOS switch
gates of 10 um (~60 fF) + 10 fF.

Wake hold: hold = not(en and en_d), en_d = en delayed by an RC (res_high_po R_HOLD into a MIM
C_HOLD, then an inverter: delay K_HOLD x ln 2 x R C, K_HOLD from the bank_wake bench). While hold
is high (en low, and about T_HOLD after en rises) every bank, ctrim and range unit is on, so the
floating plates sit at vss while the tank common mode falls from near vdd to its running value
(about 0.5 V at tt, whole bench: settled within 20 mV 13 ns after en at tt); then the off units
are released at rest. The MIM hangs from vdd, so the RC node starts high at power-up, and a PMOS
refills it while en is low, within T_REARM to 5 % (ln 20 time constants, R_eff as for the
drivers at ss_cold), so that any power-down longer than T_REARM rearms the whole hold.

Supply-rise re-arm: the RC hold covers power-up only when the supply rises fast against its
19 ns. A detector re-arms a short hold (T_REHOLD, its own RC: R_REHOLD into C_REHOLD) each time
the supply has risen by about 0.1 V (ctl_ramp and ctl alone through ramps of 30 ns to 100 us)
since the last hold ended, so that the plates are clamped again while the tank common mode
follows the supply, whatever the ramp's time. A diode-connected PMOS (XPRM) powered only while
hold is high sets rm one PMOS drop below vdd on C_RM; XPRS, N_RS times wider, has the same gate
drive, so after a rise dV its current grows by exp(dV / n Ut) until it passes I_TRIP =
V_T / R_RD and trips inverter T. The fill PMOS of hp follows the XPHR rule. After a fast ramp
the trigger lasts about N_RS C_RM n Ut / I_TRIP (t_c, printed), which must end within the RC
hold (9 ns after a 10 ns ramp's end at ff_hot). Nothing conducts at rest but XPRS's current
after the last hold, which the row ctl_static holds under 1 uA.
Prints: INSTANCE key=value ... exactly as in the netlist.
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gmid_lookup import Table  # noqa: E402

VDD = 1.62
EDGE_TARGET = 80e-12
EDGE_SEL = 150e-12
K_EFF = 0.6
C_D = 0.7e-15
FANOUT = 4.0
LN, LP = 0.15, 0.18
WMIN = 0.42
C_GATE_PER_UM = 1.54e-15     # switch gate, on (bank_c: 15.4 fF at W = 10 um)
T_HOLD = 18e-9               # hold after en rises, tt
K_HOLD = 1.37                # measured / ln2 RC: bank_wake at tt gave 21.9 ns for 16 ns designed
R_SHEET = 325.0              # res_high_po ohm/sq
W_R = 0.35
C_HOLD_W = 15.66             # MIM side, 2 fF/um^2 x (w + 0.15)^2 = 500 fF
T_REARM = 2e-9               # hold refilled to within 5 % of vdd this long after en falls
T_REHOLD = 3.6e-9            # re-hold after a supply-rise trigger, tt (K_HOLD ln2 R C)
C_REHOLD_W = 6.92            # its MIM: 2 fF/um^2 x (w + 0.15)^2 = 100 fF
C_RM_W = 4.85                # detector MIM: 50 fF
L_RM = 0.5                   # XPRM, XPRS: matched pair
N_RS = 8                     # XPRS / XPRM
R_RD = 300e3                 # trip resistor
N_UT = 1.4 * 0.0259          # subthreshold slope factor x kT/q, tt

tn = Table("nfet_01v8", LN, "ss_cold").at_vgs(VDD)["id_per_um"]
tp = Table("pfet_01v8", LP, "ss_cold").at_vgs(VDD)["id_per_um"]


def up(x, step=0.05):
    return round(max(WMIN, math.ceil(x / step - 1e-9) * step), 2)


def final_stage(c_load, edge=EDGE_TARGET):
    """(Wn, Wp) of the last inverter for a 20-80 % edge into c_load at ss_cold."""
    wp = 1.0
    for _ in range(60):
        c = c_load + C_D * wp * (1 + tp / tn)
        r = edge / (math.log(4) * c)
        wp_new = K_EFF * VDD / (r * tp)
        if abs(wp_new - wp) < 1e-3:
            break
        wp = wp_new
    wn = wp * tp / tn
    return up(wn), up(wp)


def fet(w, l):
    a = round(0.29 * w, 4)
    p = round(2 * (w + 0.29), 3)
    return f"w={w:g} l={l:g} ad={a:g} as={a:g} pd={p:g} ps={p:g}"


loads = {}
for k in range(6):
    loads[f"g{k}"] = 2 ** k * 10 * C_GATE_PER_UM + 10e-15 + 20e-15
for k in range(4):
    loads[f"gc{k}"] = 2 ** k * 15 * C_GATE_PER_UM + 20e-15
loads["gr"] = 80 * C_GATE_PER_UM + 20e-15
loads["enb"] = 100e-15

out = []
nand_in = 0.0
for name, c in loads.items():
    wn, wp = final_stage(c)
    tag = name.upper()
    if name == "enb":
        # three inverters: A (pin), B, C (final); fanout 4 from C back
        wnb, wpb = up(wn / FANOUT), up(wp / FANOUT)
        wna, wpa = up(wnb / FANOUT), up(wpb / FANOUT)
        stages = [("A", wna, wpa), ("B", wnb, wpb), ("C", wn, wp)]
        for st, a, b in stages:
            out.append((f"XN{tag}{st}", fet(a, LN)))
            out.append((f"XP{tag}{st}", fet(b, LP)))
        continue
    wnb, wpb = up(wn / FANOUT), up(wp / FANOUT)
    wnn, wpn = up(2 * wnb / FANOUT), up(wpb / FANOUT)
    nand_in += wnn + wpn
    # pin inverter: a quarter of the NAND, at least the minimum (Wp/Wn 2.5, as the pins' own)
    out.append((f"XN{tag}A", fet(up(wnn / 2 / FANOUT), LN)))
    out.append((f"XP{tag}A", fet(up(2.5 * wnn / 2 / FANOUT), LP)))
    for st in ("NA", "NB"):
        out.append((f"XN{tag}{st}", fet(wnn, LN)))
        out.append((f"XP{tag}{st}", fet(wpn, LP)))
    out.append((f"XN{tag}B", fet(wnb, LN)))
    out.append((f"XP{tag}B", fet(wpb, LP)))
    out.append((f"XN{tag}C", fet(wn, LN)))
    out.append((f"XP{tag}C", fet(wp, LP)))

# hold: RC, delayed-en inverter D, NAND H, holdb inverter I (drives the eleven NAND inputs)
r_hold = T_HOLD / K_HOLD / math.log(2) / (2e-15 * (C_HOLD_W + 0.15) ** 2)
l_r = round(r_hold / R_SHEET * W_R, 2)
out.append(("XRH", f"w={W_R:g} l={l_r:g}"))
out.append(("XCH", f"w={C_HOLD_W:g} l={C_HOLD_W:g}"))
c_hold = 2e-15 * (C_HOLD_W + 0.15) ** 2
w_rearm = up(K_EFF * VDD / tp / (T_REARM / math.log(20) / c_hold), 0.5)
out.append(("XPHR", fet(w_rearm, LP)))      # refill of the RC node while en is low
out.append(("XNHD", fet(WMIN, LN)))          # delayed-en inverter on the RC node: minimum
out.append(("XPHD", fet(1.0, LP)))
for st in ("A", "B", "C"):                  # hold NAND3: drives the holdb inverter (~13 fF)
    out.append((f"XNH{st}", fet(1.0, LN)))
    out.append((f"XPH{st}", fet(2.5, LP)))

# supply-rise re-arm: re-hold RC, its fill PMOS (the XPHR rule), the detector pair and inverter T
c_rehold = 2e-15 * (C_REHOLD_W + 0.15) ** 2
r_rehold = T_REHOLD / K_HOLD / math.log(2) / c_rehold
out.append(("XRRP", f"w={W_R:g} l={round(r_rehold / R_SHEET * W_R, 2):g}"))
out.append(("XCRP", f"w={C_REHOLD_W:g} l={C_REHOLD_W:g}"))
out.append(("XPRP", fet(up(K_EFF * VDD / tp / (T_REARM / math.log(20) / c_rehold), 0.5), LP)))
out.append(("XNRD", fet(WMIN, LN)))          # re-hold inverter on hp: as the delayed-en one
out.append(("XPRD", fet(1.0, LP)))
c_rm = 2e-15 * (C_RM_W + 0.15) ** 2
out.append(("XCRM", f"w={C_RM_W:g} l={C_RM_W:g}"))
out.append(("XPRW", fet(WMIN, LP)))          # powers XPRM while hold is high: a switch
out.append(("XPRM", fet(WMIN, L_RM)))
out.append(("XPRS", fet(N_RS * WMIN, L_RM)))
out.append(("XRRD", f"w={W_R:g} l={round(R_RD / R_SHEET * W_R, 2):g}"))
i_trip = 0.4 * VDD / R_RD                    # inverter T (0.42/0.15 against 0.42/0.18) trips
t_c = N_RS * c_rm * N_UT / i_trip            # near 0.4 vdd
T_HOLD_LEFT_FF = 9e-9                        # the RC hold after a 10 ns ramp's end, ff_hot
if t_c > T_HOLD_LEFT_FF:
    raise SystemExit(f"detector: t_c {t_c * 1e9:.1f} ns outlasts the RC hold after a fast ramp")
out.append(("XNRT", fet(WMIN, LN)))
out.append(("XPRT", fet(WMIN, LP)))
c_nand = nand_in * 1.0e-15 + 30e-15          # about 1 fF per um of gate + 30 fF of wire
wni, wpi = final_stage(c_nand, 150e-12)
out.append(("XNHI", fet(wni, LN)))
out.append(("XPHI", fet(wpi, LP)))

# quadrant decoder: pin inverters, true-polarity inverters, NAND2s (sNb), output inverters (sN)
c_s = 4 * 10 * 1.5e-15 + 10e-15        # four 10 um NMOS gates in triode + wire
wn_s, wp_s = final_stage(c_s, EDGE_SEL)   # static selects: 150 ps is ample
for q in ("Q1", "Q0"):
    out.append((f"XN{q}B", fet(1.0, LN)))     # pin inverter: q -> qb (drives two NANDs + one inverter)
    out.append((f"XP{q}B", fet(2.5, LP)))
    out.append((f"XN{q}T", fet(1.0, LN)))     # qb -> q true
    out.append((f"XP{q}T", fet(2.5, LP)))
for k in range(4):
    # NAND2: series NMOS at 2x for the same pull-down as an inverter of wn_s / FANOUT
    wn_nand = up(2 * wn_s / FANOUT)
    wp_nand = up(wp_s / FANOUT)
    out.append((f"XN{k}NA", fet(wn_nand, LN)))
    out.append((f"XN{k}NB", fet(wn_nand, LN)))
    out.append((f"XP{k}NA", fet(wp_nand, LP)))
    out.append((f"XP{k}NB", fet(wp_nand, LP)))
    out.append((f"XNS{k}", fet(wn_s, LN)))
    out.append((f"XPS{k}", fet(wp_s, LP)))

print(f"# ss_cold: I_dsat {tn * 1e6:.0f} uA/um (nfet L {LN}), {tp * 1e6:.0f} uA/um (pfet L {LP}); "
      f"edge target {EDGE_TARGET * 1e12:.0f} ps 20-80 %; g5 load {loads['g5'] * 1e15:.0f} fF; "
      f"hold R {r_hold / 1e3:.1f} kOhm, NAND inputs {nand_in:.1f} um; re-hold R "
      f"{r_rehold / 1e3:.1f} kOhm; detector trip {i_trip * 1e6:.2f} uA, t_c {t_c * 1e9:.1f} ns")
for inst, tok in out:
    print(f"{inst} {tok}")
