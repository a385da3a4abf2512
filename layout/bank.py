#!/usr/bin/env python3
"""Drawn bank (cells/bank.spice): 63 switched-MIM units in a common-centroid grid, gdstk."""
import math
import os

import gdstk

OUT = "build/layout"
GRID = 0.005

# sky130 GDS layers
DIFF, TAP, NSDM, PSDM = (65, 20), (65, 44), (93, 44), (94, 20)
POLY, LICON, NPC, POLYRES, RPM = (66, 20), (66, 44), (95, 20), (66, 13), (86, 20)
LI, MCON, MET1, VIA1, MET2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
VIA2, MET3, VIA3, MET4, VIA4, MET5, CAPM = (69, 44), (70, 20), (70, 44), (71, 20), (71, 44), (72, 20), (89, 44)
TEXT = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5), MET5: (72, 5)}

# device sizes (cells/bank.spice)
SW_W, PD_W, L = 10.0, 0.42, 0.15
CU = 3.65
RES_W = 0.35
RES_L = {5: 5.2, 4: 7.1, 3: 10.1, 2: 17.6, 1: 23.2, 0: 33}

# grid: unit pitch, core 8 x 8 with a ring of dummies
UX, UY = 11.66, 10.65
CORE = 8
X0 = 0.64                  # switch diffusion start in the unit (centred, so units mirror)
MIM_X = (1.09, 6.92)       # capm of the tank_p and tank_n MIMs (equal gaps both ways)
MIM_Y = 1.0
PLATE_BOTTOM = -0.8        # bottom-plate reach for the via2 down to the switch
STRIP = (0.415, 0.655)     # plate met1 strips, held off the gate to cut pa-pb coupling
PA_VIA_X = 2.3             # first via1 from the pa strip; the met3 tab is 0.8 to 2.2 um to its right
TOP_INSET = 1.05           # unit top-plate met4 held in from the capm's sides
TOP_NEAR = 0.3             # but only 0.3 um on the side its tank stripe comes from
VIA4_Y = 0.99              # via4 on the unit top plate, above the capm's lower edge
TRACK_TOP, TRACK_W, TRACK_PITCH = -2.7, 0.17, 0.46
# gate track order: the tracks in every row (bits 5, 4, 3) between ones that most rows lack
TRACKS = ["g5", "g0", "g4", "g1", "g3", "g2", "gd2", "gd3", "gd5", "gd1", "gd4", "gd0"]
RAIL = (-2.44, -2.1)       # bottom vss rail; the top one is its mirror
SPINE_W, SPINE_PITCH = 0.3, 0.6


def snap(v):
    return round(round(v / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    # snap the corner and the size, so cuts keep their exact size
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    x, y = snap(x0), snap(y0)
    corner = (snap(x + snap(x1 - x0)), snap(y + snap(y1 - y0)))
    cell.add(gdstk.rectangle((x, y), corner, layer=layer[0], datatype=layer[1]))


def row_of(cell, layer, x0, x1, y0, size, pitch):
    """Cuts of one size along x within x0..x1, centred."""
    n = int((x1 - x0 - size + 1e-6) // pitch) + 1
    start = x0 + (x1 - x0 - (n - 1) * pitch - size) / 2
    for i in range(n):
        rect(cell, layer, start + i * pitch, y0, start + i * pitch + size, y0 + size)


def array_of(cell, layer, x0, y0, x1, y1, size, pitch):
    n = int((y1 - y0 - size + 1e-6) // pitch) + 1
    start = y0 + (y1 - y0 - (n - 1) * pitch - size) / 2
    for j in range(n):
        row_of(cell, layer, x0, x1, start + j * pitch, size, pitch)


def via1(cell, x, y):
    rect(cell, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(cell, MET1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    rect(cell, MET2, x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via2(cell, x, y):
    rect(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def poly_head(cell, x, y):
    """Poly contact head centred at x, y, up to a met1 pad with a via1 below it."""
    rect(cell, POLY, x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    rect(cell, LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(cell, NPC, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    rect(cell, LI, x - 0.165, y - 0.085, x + 0.165, y + 0.085)
    rect(cell, MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(cell, MET1, x - 0.155, y - 0.5, x + 0.155, y + 0.145)
    via1(cell, x, y - 0.345)


def top_span(x):
    """Left and right inset of a unit's top plate, 1.55 um wide."""
    far = CU - TOP_NEAR - (CU - 2 * TOP_INSET)
    return (TOP_NEAR, far) if x == MIM_X[0] else (far, TOP_NEAR)


def mim(cell, x, y, side, reach=None, unit=False):
    """capm at x, y; bottom plate ring of 0.14 (or reaching down to reach); top plate on met4.
    A unit's met4 is held in from the capm edge (its fringe onto the bottom plate adds to Cu),
    least on its tank stripe's side, where it keeps the met5 stub off the bottom plate, and keeps
    its lower part for the via4, clear of the via3 row (Magic stacks no via4 on via3)."""
    reach = y - 0.14 if reach is None else reach
    rect(cell, CAPM, x, y, x + side, y + side)
    rect(cell, MET3, x - 0.14, min(reach, y - 0.14), x + side + 0.14, y + side + 0.14)
    (il, ir), iy = (top_span(x), 0.7) if unit else ((0.3, 0.3), 0.3)
    bottom = y + VIA4_Y + 1.2 if unit else y + iy + 0.1
    array_of(cell, VIA3, x + il + 0.1, bottom, x + side - ir - 0.1, y + side - iy - 0.1, 0.2, 0.4)
    rect(cell, MET4, x + il, y + (0.8 if unit else iy), x + side - ir, y + side - iy)


def switch_and_pulldowns(cell):
    """Series switch (gate g along x at y = 0) with plate strips pa above and pb below, and the two
    pull-downs at its right end, gates gd joined by a poly spine."""
    x0, x1 = X0, X0 + SW_W
    rect(cell, DIFF, x0, -0.365, x1, 0.365)
    rect(cell, POLY, x0 - 0.44, -L / 2, x1 + 0.13, L / 2)
    poly_head(cell, x0 - 0.275, 0)
    for sign in (1, -1):
        # one li finger per contact out to the met1 strip: a solid li strip couples pa to pb
        for i in range(int((SW_W - 0.49) // 0.5) + 1):
            xc = x1 - 0.33 - i * 0.5
            rect(cell, LICON, xc, sign * 0.135, xc + 0.17, sign * 0.305)
            rect(cell, LI, xc - 0.08, sign * 0.135, xc + 0.25, sign * (STRIP[1] - 0.005))
            rect(cell, MCON, xc, sign * (STRIP[0] + 0.035), xc + 0.17, sign * (STRIP[0] + 0.205))
        rect(cell, MET1, x0 + 0.1, sign * STRIP[0], x1 - 0.1, sign * STRIP[1])

    # pull-downs: drain on the plate strip, gate gd, source up (or down) to the tap rail
    px0, px1 = x1 - PD_W, x1
    cx0, cx1 = px0 + 0.125, px1 - 0.125
    for sign in (1, -1):
        d0, d1 = sorted((sign * 0.635, sign * 1.365))
        rect(cell, DIFF, px0, d0, px1, d1)
        g0, g1 = sorted((sign * 0.925, sign * 1.075))
        rect(cell, POLY, px0 - 0.13, g0, x1 + 0.49, g1)
        for c0 in (0.695, 1.135):
            lo, hi = sorted((sign * c0, sign * (c0 + 0.17)))
            rect(cell, LICON, cx0, lo, cx1, hi)
        lo, hi = sorted((sign * 0.135, sign * 0.865))
        rect(cell, LI, x1 - 0.59, lo, cx1 + 0.08, hi)
        lo, hi = sorted((sign * 1.135, sign * 2.355))
        rect(cell, LI, cx0 - 0.08, lo, cx1 + 0.08, hi)
    rect(cell, POLY, x1 + 0.34, -1.075, x1 + 0.49, 1.075)
    poly_head(cell, x1 + 0.655, 0)
    rect(cell, NSDM, x0 - 0.125, -1.49, x1 + 0.125, 1.49)

    # substrate taps under both vss rails
    for sign in (1, -1):
        lo, hi = sorted((sign * 2.065, sign * 2.475))
        rect(cell, TAP, x0, lo, x1, hi)
        rect(cell, PSDM, x0 - 0.125, lo - 0.125, x1 + 0.125, hi + 0.125)
        lo, hi = sorted((sign * 2.185, sign * 2.355))
        row_of(cell, LICON, x0 + 0.1, x1 - 0.1, lo, 0.17, 0.34)
        rect(cell, LI, x0 + 0.02, lo, x1 - 0.02, hi)
        row_of(cell, MCON, x0 + 0.15, x1 - 0.15, lo, 0.17, 0.36)

    # plates: met1 strip, three via1, met2, three via2 up to a met3 tab of the MIM bottom plate;
    # pb goes up to met3 over its own strip and crosses the pa strip on met3, because a met2
    # crossing coupled pa to pb by 0.1 fF more
    mid = sum(STRIP) / 2
    for xv, y in ((PA_VIA_X, mid), (PA_VIA_X + 6.1, -mid)):
        for i in range(3):
            via1(cell, xv + i * 0.32, y)
            via2(cell, xv + 1.1 + i * 0.4, y)
        rect(cell, MET2, xv - 0.16, y - 0.16, xv + 2.085, y + 0.16)
        rect(cell, MET3, xv + 0.8, y - 0.165, xv + 2.2, MIM_Y - 0.1)


def unit_cell(lib):
    cell = lib.new_cell("unit_cell")
    switch_and_pulldowns(cell)
    for x in MIM_X:
        mim(cell, x, MIM_Y, CU, unit=True)
    return cell


def dummy_cell(lib):
    """MIM pair with both plates on vss (shorted, dropped by LVS)."""
    cell = lib.new_cell("dummy_cell")
    for x in MIM_X:
        mim(cell, x, MIM_Y, CU, reach=PLATE_BOTTOM, unit=True)
        # top plate to bottom plate through a via3 off the capm
        rect(cell, MET4, x + 0.195, -0.2, x + top_span(x)[0] + 0.4, MIM_Y + 1.2)
        rect(cell, VIA3, x + 0.4, -0.1, x + 0.6, 0.1)
        # bottom plate down to the vss rail
        xv = x + 2.2
        via2(cell, xv, -0.2)
        rect(cell, MET2, xv - 0.15, RAIL[0], xv + 0.15, 0.0)
        via1(cell, xv, sum(RAIL) / 2)
    return cell


def placement():
    """Bit of every core position: pairs point-symmetric about the centre, ordered by radius, get
    bits in ruler order so every bit spreads from centre to edge; the centre pair holds bit 0 and
    the spare dummy."""
    pairs = []
    for r in range(CORE):
        for c in range(CORE):
            mate = (CORE - 1 - r, CORE - 1 - c)
            if (r, c) < mate:
                dy, dx = r - (CORE - 1) / 2, c - (CORE - 1) / 2
                pairs.append((round(math.hypot(dx, dy), 3), math.atan2(dy, dx), (r, c), mate))
    pairs.sort()
    bits = {}
    for j, (_, _, a, b) in enumerate(pairs):
        i = len(pairs) - j
        zeros = (i & -i).bit_length() - 1
        if zeros == 5:
            bits[a], bits[b] = 0, None
        else:
            bits[a] = bits[b] = 5 - zeros
    return bits


def place(c, x):
    """Odd columns are mirrored, so neighbouring columns face tank_p to tank_p and tank_n to
    tank_n: x of the unit's own point x, and the tank_p and tank_n capm of column c."""
    left = c * UX
    if c % 2:
        return left + UX - x, (left + UX - MIM_X[0] - CU, left + UX - MIM_X[1] - CU)
    return left + x, (left + MIM_X[0], left + MIM_X[1])


def track_y(name, row_y):
    i = TRACKS.index(name)
    top = row_y + TRACK_TOP - i * TRACK_PITCH
    return top - TRACK_W, top


def build(lib):
    top = lib.new_cell("bank")
    unit, dummy = unit_cell(lib), dummy_cell(lib)
    bits = placement()
    cols = range(-1, CORE + 1)
    left, right = -UX, (CORE + 1) * UX

    # spines left (vss, g5..g0) and right (gd5..gd0)
    spine = {"vss": left - 1.0 - 6 * SPINE_PITCH}
    for k in range(6):
        spine[f"g{k}"] = left - 1.0 - k * SPINE_PITCH
        spine[f"gd{k}"] = right + 0.5 + k * SPINE_PITCH
    y_top = CORE * UY + 2.6
    res_y = [-21.0 - k * 1.0 for k in range(6)]
    y_bottom = res_y[-1] - 1.0

    for r in range(-1, CORE + 1):
        row_y = r * UY
        core_row = 0 <= r < CORE
        stubs = {}
        for c in cols:
            bit = bits.get((r, c)) if core_row and 0 <= c < CORE else None
            cell = unit if bit is not None else dummy
            if c % 2:
                top.add(gdstk.Reference(cell, ((c + 1) * UX, row_y), rotation=math.pi, x_reflection=True))
            else:
                top.add(gdstk.Reference(cell, (c * UX, row_y)))
            if bit is not None:
                for name, x in ((f"g{bit}", X0 - 0.275), (f"gd{bit}", X0 + SW_W + 0.655)):
                    xs = place(c, x)[0]
                    t0, t1 = track_y(name, row_y)
                    rect(top, MET2, xs - 0.15, t0, xs + 0.15, row_y - 0.19)
                    via1(top, xs, (t0 + t1) / 2)
                    stubs.setdefault(name, []).append(xs)
        # vss rails through the row, to the vss spine
        for sign in (1, -1):
            lo, hi = sorted((sign * RAIL[0], sign * RAIL[1]))
            rect(top, MET1, spine["vss"] - 0.15, row_y + lo, right, row_y + hi)
            via1(top, spine["vss"], row_y + (lo + hi) / 2)
        # gate tracks only where the row has units of that bit, from the spine to the last one:
        # every um of track loads the gate lines and slows the pull-down gate delay
        for name, xs in stubs.items():
            t0, t1 = track_y(name, row_y)
            rect(top, MET1, min(spine[name], *xs) - 0.2, t0, max(spine[name], *xs) + 0.2, t1)
            via1(top, spine[name], (t0 + t1) / 2)

    # gate delay resistors, g_k at the left head and gd_k at the right: their right heads line
    # up next to the gd spines, so the long met1 runs are on the driven g side
    res_right = right - 1.0
    res_left = res_right - max(RES_L.values()) - 2 * 2.08
    for k, y in enumerate(res_y):
        r1 = res_right - 2.08
        r0 = r1 - RES_L[k]
        rect(top, POLY, r0 - 2.08, y - RES_W / 2, res_right, y + RES_W / 2)
        rect(top, POLYRES, r0, y - RES_W / 2, r1, y + RES_W / 2)
        for end, out in ((r0, -1), (r1, 1)):
            a, b = sorted((end, end + out * 2.0))
            rect(top, LICON, a, y - 0.095, b, y + 0.095)
            a, b = sorted((end - out * 0.08, end + out * 2.08))
            rect(top, LI, a, y - 0.175, b, y + 0.175)
            a, b = sorted((end + out * 0.01, end + out * 1.99))
            row_of(top, MCON, a, b, y - 0.085, 0.17, 0.36)
        net_l, net_r = f"g{k}", f"gd{k}"
        rect(top, MET1, spine[net_l] - 0.15, y - 0.14, r0 + 0.055, y + 0.14)
        rect(top, MET1, r1 - 0.055, y - 0.14, spine[net_r] + 0.15, y + 0.14)
        via1(top, spine[net_l], y)
        via1(top, spine[net_r], y)
    ylo, yhi = res_y[-1] - RES_W / 2, res_y[0] + RES_W / 2
    rect(top, RPM, res_left - 0.2, ylo - 0.46, res_right + 0.2, yhi + 0.46)
    rect(top, PSDM, res_left - 0.11, ylo - 0.11, res_right + 0.11, yhi + 0.11)
    rect(top, NPC, res_left - 0.095, ylo - 0.095, res_right + 0.095, yhi + 0.095)

    # spines
    for name, x in spine.items():
        w = 0.6 if name == "vss" else SPINE_W
        rect(top, MET2, x - w / 2, y_bottom, x + w / 2, y_top)

    # tank buses: one met5 stripe in each gap between two columns' facing MIMs (tank_p gaps at
    # even column edges, tank_n at odd ones), combed from the top (tank_p) and the bottom (tank_n),
    # with a stub onto the via4 of every unit's top plate. The stripes sit in the gaps, 1.6 um wide
    # and a column apart, because their fringe onto the plates adds to Cu (on-state loss) and
    # their side coupling adds straight to the code-0 capacitance.
    row_lo, row_hi = MIM_Y + VIA4_Y - 0.5, (CORE - 1) * UY + MIM_Y + VIA4_Y + 1.3
    bus_p, bus_n = CORE * UY + MIM_Y + CU + 2.0, -UY - 6.0
    for name, bus_y in (("tank_p", bus_p), ("tank_n", bus_n)):
        rect(top, MET5, left, bus_y, right, bus_y + 3.0)
        label(top, MET5, name, left + 2.0, bus_y + 1.5)
    for c in range(CORE + 1):
        x = c * UX
        if c % 2 == 0:
            rect(top, MET5, x - 0.8, row_lo, x + 0.8, bus_p + 1.0)
        else:
            rect(top, MET5, x - 0.8, bus_n + 1.0, x + 0.8, row_hi)
    via_x = (MIM_X[0] + TOP_NEAR + 0.19, MIM_X[1] + CU - TOP_NEAR - 0.99)
    stub_x = ((-0.8, via_x[0] + 1.11), (via_x[1] - 0.31, UX + 0.8))
    for r in range(CORE):
        for c in range(CORE):
            if bits.get((r, c)) is None:
                continue
            y = r * UY + MIM_Y + VIA4_Y
            for vx, (s0, s1) in zip(via_x, stub_x):
                a, b = sorted((place(c, vx)[0], place(c, vx + 0.8)[0]))
                rect(top, VIA4, a, y, b, y + 0.8)
                a, b = sorted((place(c, s0)[0], place(c, s1)[0]))
                rect(top, MET5, a, y - 0.4, b, y + 1.2)

    # a bit-5 plate named as in the schematic, for benches that probe it (benches/bank_wake.sp)
    r, c = min(p for p, b in bits.items() if b == 5)
    label(top, MET3, "xu5_00/pa", place(c, PA_VIA_X + 1.5)[0], r * UY + 0.7)

    # port labels on the spines
    for name in ["vss"] + [f"g{k}" for k in range(6)]:
        label(top, MET2, name, spine[name], y_top - 1.0)
    return top


def label(cell, layer, name, x, y):
    cell.add(gdstk.Label(name, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def build_unit(lib):
    """One unit alone (bank_unit, for the off-capacitance bench): both vss rails, joined on met2."""
    top = lib.new_cell("bank_unit")
    top.add(gdstk.Reference(unit_cell(lib)))
    for sign in (1, -1):
        lo, hi = sorted((sign * RAIL[0], sign * RAIL[1]))
        rect(top, MET1, -0.5, lo, UX - 0.6, hi)
        via1(top, -0.3, (lo + hi) / 2)
    rect(top, MET2, -0.45, -2.43, -0.15, 2.43)
    label(top, MET4, "tank_p", MIM_X[0] + CU / 2, MIM_Y + CU / 2)
    label(top, MET4, "tank_n", MIM_X[1] + CU / 2, MIM_Y + CU / 2)
    label(top, MET1, "vss", 5.0, sum(RAIL) / 2)
    label(top, MET1, "g", X0 - 0.275, -0.345)
    label(top, MET1, "gd", X0 + SW_W + 0.655, -0.345)
    return top


def main():
    os.makedirs(OUT, exist_ok=True)
    for name, builder in (("bank", build), ("bank_unit", build_unit)):
        lib = gdstk.Library(name, unit=1e-6, precision=1e-9)
        builder(lib)
        lib.write_gds(f"{OUT}/{name}.gds")
        print(f"wrote {OUT}/{name}.gds")


if __name__ == "__main__":
    main()
