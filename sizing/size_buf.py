#!/usr/bin/env python3
"""Sizing of the limiting output buffer (cells/buf.spice).

Budgets (architecture sections 5 and 6, R3, R7): input AC-coupled (about 200 fF MIM, >= 20 kOhm
res_high_po to vcmb), input coupling loss <= 1 % of G = 2.75 mS; a linear first stage, a second
AC coupling that removes its offset, six CML limiting stages, an AC-coupled CMOS inverter
self-biased by a feedback resistor, and an inverter taper driving benches/lib/sampler.spice (about 50 fF a side + wire).
CML about 2.7 mW at tt (here 1.3 mA = 2.3 mW), CMOS about 2.0 mW. Tails from nb_buf: N copies
of the unit ((vdd - Vgs)/R in res_high_po from cells/bias.spice, 50 uA at tt) as one nfet_01v8 of w = 2N um, l = 1 um (the mirror contract).
Resistors: res_high_po R = 345.83/(w + 0.155) + 325*(l + 0.247)/w ohm (kit model at tt, w in um).
Prints one line per sized device: INSTANCE key=value ...
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gmid_lookup import Table, width_for  # noqa: E402

G = 2.75e-3
F = 1.25e9
I_UNIT = 50e-6
RSH, RHEAD = 325.0, 345.83
CMIM = 2.0e-15  # F/um^2, edge 0.15 um


def res_l(r, w):
    """Length (um) of a res_high_po of width w (um) for resistance r (ohm), 0.01 um grid."""
    weff = w - 0.001
    return round((r - RHEAD / (weff + 0.1558)) * weff / RSH - 0.247, 2)


def mim_side(c):
    """Side (um) of a square cap_mim_m3_1 of capacitance c (F)."""
    return round(math.sqrt(c / CMIM) - 0.15, 2)


def main():
    n15 = Table("nfet_01v8", 0.15, "tt")
    p15 = Table("pfet_01v8", 0.15, "tt")
    out = []
    # input coupling: 200 fF; bias resistor such that the reflected loss is <= 0.6 % of G.
    # A side's R to vcmb, seen through Cc/(Cc + Cin) (Cin ~ 15 fF), gives g = k^2/R a side and
    # g/2 differential.
    cc1, cin = 200e-15, 15e-15
    k = cc1 / (cc1 + cin)
    rb1 = math.ceil(k * k / (2 * 0.006 * G) / 1000) * 1000
    rb1 = max(rb1, 20000)
    s = mim_side(cc1)
    out += [f"XC1P w={s:g} l={s:g}", f"XC1N w={s:g} l={s:g}"]
    lb = res_l(rb1, 0.35)
    out += [f"XRB1P w=0.35 l={lb:g}", f"XRB1N w=0.35 l={lb:g}"]
    # stage 1, linear: gm/ID = 10 (Vov about 0.2 V, linear to about +-0.15 V differential),
    # 200 uA a side (tail 8 x 50 uA), gain gm*R = 3 with R = 1.5 kOhm.
    i1 = 8 * I_UNIT
    w1 = width_for(n15, 10.0, i1 / 2)
    r1 = 3.0 / (10.0 * i1 / 2)
    out += [f"XM1P w={w1:g} l=0.15", f"XM1N w={w1:g} l=0.15", "XT1 w=16 l=1"]
    l1 = res_l(r1, 1.0)
    out += [f"XRL1P w=1 l={l1:g}", f"XRL1N w=1 l={l1:g}"]
    # vcmb: stage 1's output common mode (averaged through 2 x 20 kOhm)
    la = res_l(20000, 0.35)
    out += [f"XRA1 w=0.35 l={la:g}", f"XRA2 w=0.35 l={la:g}"]
    # second coupling: 100 fF, 20 kOhm to vcmb (corner 80 MHz, attenuation about 0.85)
    s2 = mim_side(100e-15)
    out += [f"XC2P w={s2:g} l={s2:g}", f"XC2N w={s2:g} l={s2:g}"]
    out += [f"XRB2P w=0.35 l={la:g}", f"XRB2N w=0.35 l={la:g}"]
    # limiting stages 2 to 7: gm/ID = 12 at 75 uA a side (tail 3 x 50 uA), R = 3 kOhm:
    # 0.45 V single-ended swing when fully switched, gain about 2.2 a stage; six stages so that
    # 25 mV pk at the input is hard-limited two stages before the CMOS inverters (the inverter's
    # delay depends on its input's shape, so the shape must not depend on the amplitude)
    i2 = 3 * I_UNIT
    w2 = width_for(n15, 12.0, i2 / 2)
    l2 = res_l(0.45 / i2, 1.0)
    for st in ("2", "3", "4", "5", "6", "7"):
        out += [f"XM{st}P w={w2:g} l=0.15", f"XM{st}N w={w2:g} l=0.15", f"XT{st} w=6 l=1",
                f"XRL{st}P w=1 l={l2:g}", f"XRL{st}N w=1 l={l2:g}"]
    # coupling to the self-biased inverters: 100 fF, about 8 times the first inverter's input
    # capacitance (coupling ratio about 0.88)
    s3 = mim_side(100e-15)
    out += [f"XC3P w={s3:g} l={s3:g}", f"XC3N w={s3:g} l={s3:g}"]
    # inverter taper: load 50 fF sampler + 10 fF wire, fan-out 3, PMOS twice the NMOS width;
    # input capacitance per um from the tables at VGS = 0.9 V; three inverters a side
    cg = n15.at_vgs(0.9)["cgg_per_um"] + 2 * p15.at_vgs(0.9)["cgg_per_um"]
    cload = 60e-15
    wn = []
    c = cload
    for _ in range(3):
        c = c / 3
        wn.append(max(0.42, round(c / cg * 2) / 2 if c / cg > 1 else round(c / cg, 2)))
    wn3, wn2, _ = wn
    for side in ("P", "N"):
        out += [f"XI3N{side} w={wn3:g} l=0.15", f"XI3P{side} w={2*wn3:g} l=0.15"]
    # second inverter in low-Vt devices: its input (the first inverter's output) is not rail to
    # rail at ss_cold (regular devices there: output low stuck at 0.22 V, swing 89 %);
    # pfet_01v8_lvt at L 0.35 three times the NMOS width, as in the first inverter
    for side in ("P", "N"):
        out += [f"XI2N{side} w={wn2:g} l=0.15", f"XI2P{side} w={3*wn2:g} l=0.35"]
    # first inverter self-biased by a feedback resistor from its output: the input sits at the
    # inverter's own switching point, and the bias loop's time constant is Rf*C/(1 + A) (about
    # 0.2 ns) instead of an AC coupling's R*C; 20 kOhm keeps the fed-back square wave (0.9 V
    # through 20 kOhm into about 115 fF over half a period: +-0.08 V) well below the CML swing.
    # From power-down (input parked at vss) the output at vdd charges the input to the
    # switching point in about 0.6*Rf*C = 1.4 ns. Header XH1 (w 8) and pull-down XQ (gate enb)
    # open the loop in power-down.
    # First inverter in low-Vt devices: at ss_cold the regular devices' Vtn + |Vtp| (0.71 + 0.93
    # V at 1 uA/um, tables) exceeds vdd = 1.62 V, so a regular inverter held at its switching
    # point is subthreshold and has no gain at the carrier; nfet_01v8_lvt + pfet_01v8_lvt sum to
    # 1.23 V. PMOS (L 0.35) about 3 x the NMOS width for equal current at 0.8 V (ss_cold table:
    # 24.4 against 8.3 uA/um). Header w 8 (twice the PMOS's drive).
    nl = Table("nfet_01v8_lvt", 0.15, "ss_cold").at_vgs(0.8)["id_per_um"]
    pl = Table("pfet_01v8_lvt", 0.35, "ss_cold").at_vgs(0.8)["id_per_um"]
    wn1 = 1.0
    wp1 = round(wn1 * nl / pl)
    lf = res_l(20000, 0.35)
    for side in ("P", "N"):
        out += [f"XI1N{side} w={wn1:g} l=0.15", f"XI1P{side} w={wp1:g} l=0.35",
                f"XRF{side} w=0.35 l={lf:g}", f"XZ{side} w=0.42 l=0.15",
                f"XQ{side} w=0.42 l=0.15", f"XH1{side} w=8 l=0.15"]
    for line in out:
        print(line)


if __name__ == "__main__":
    main()
