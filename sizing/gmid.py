#!/usr/bin/env python3
"""Generate gm/ID tables for the four SKY130 devices the blocks use, with ngspice.

Generated files (build/gmid/DEVICE.csv) are not committed; `make gmid` remakes them.
Each table sweeps VGS at |VDS| = 0.9 V, source and bulk at the rail, W = 4 um, for a few
lengths, at the corner given (default tt, 1.8 V, 27 C), and stores per-micron figures:

    l_um, vgs, id_per_um (A/um), gm_id (1/V), gm_gds, cgg_per_um (F/um), ft_hz

Usage: gmid.py [--corner tt|ss_cold|ff_hot] [--out build/gmid]
"""
import argparse
import csv
import os
import subprocess
import sys
import tempfile

import numpy as np

PDK = os.environ.get("PDK_ROOT", "/opt/pdk") + "/sky130A/libs.tech/combined"
# device: polarity and the lengths tabulated (pfet_01v8_lvt has no model below 0.35 um)
DEVICES = {
    "nfet_01v8": ("n", [0.15, 0.18, 0.25, 0.35, 0.5, 1.0]),
    "nfet_01v8_lvt": ("n", [0.15, 0.18, 0.25, 0.35, 0.5, 1.0]),
    "pfet_01v8": ("p", [0.15, 0.18, 0.25, 0.35, 0.5, 1.0]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1.0]),
}
W_UM = 4.0
# corner: process, res/cap, temperature (the locked corners of the specification)
CORNERS = {
    "tt": ("tt", "nom", "typical", 27),
    "ss_cold": ("ss", "high", "high", -40),
    "ff_hot": ("ff", "low", "low", 85),
}


def header(corner):
    proc, rc, rcname, temp = CORNERS[corner]
    rescap = {"nom": "res_typical__cap_typical", "high": "res_high__cap_high",
              "low": "res_low__cap_low"}[rc]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for f in (f"parameters_fet_{proc}", f"parameters_res_{rc}", f"parameters_cap_{rc}",
              "models_global", "models_fet"):
        lines.append(f".include {PDK}/continuous/{f}.spice")
    lines += [f".include {PDK}/corners/{proc}.spice", f".include {PDK}/rescap/{rescap}.spice",
              f".temp {temp}"]
    return "\n".join(lines)


def deck(dev, pol, lengths, corner, rawfile):
    name = f"sky130_fd_pr__{dev}"
    inner = f"m{name}"
    out = [f"gm/ID table of {dev}", header(corner)]
    for i, l in enumerate(lengths):
        a = 0.29 * W_UM
        p = 2 * W_UM + 0.58
        if pol == "n":
            out.append(f"Vd{i} d{i} 0 0.9")
            out.append(f"X{i} d{i} g 0 0 {name} w={W_UM} l={l} ad={a} as={a} pd={p} ps={p}")
        else:
            out.append(f"Vd{i} d{i} 0 0.9")
            out.append(f"X{i} d{i} g vs vs {name} w={W_UM} l={l} ad={a} as={a} pd={p} ps={p}")
    if pol == "p":
        out.append("Vs vs 0 1.8")
        out.append("Vg g 0 1.8")
    else:
        out.append("Vg g 0 0")
    saves = []
    for i in range(len(lengths)):
        for q in ("id", "gm", "gds", "cgg"):
            saves.append(f"@m.x{i}.{inner}[{q}]")
    sweep = "dc Vg 1.8 0 -0.01" if pol == "p" else "dc Vg 0 1.8 0.01"
    out += [".control", "set num_threads=1", "save v(g) " + " ".join(saves), f"{sweep}",
            f"wrdata {rawfile} v(g) " + " ".join(saves), ".endc", ".end"]
    return "\n".join(out) + "\n"


def run(dev, pol, lengths, corner, outdir):
    with tempfile.TemporaryDirectory() as tmp:
        raw = os.path.join(tmp, "out.txt")
        sp = os.path.join(tmp, "gmid.sp")
        with open(sp, "w") as f:
            f.write(deck(dev, pol, lengths, corner, raw))
        res = subprocess.run(["ngspice", "-b", sp], capture_output=True, text=True, cwd=tmp)
        if res.returncode != 0 or not os.path.exists(raw):
            sys.stderr.write(res.stdout[-2000:] + res.stderr[-2000:])
            raise SystemExit(f"gmid: ngspice failed for {dev} at {corner}")
        data = np.loadtxt(raw)
    # wrdata writes (x, y) pairs for every vector
    vg = data[:, 1]
    n = len(lengths)
    rows = []
    for i, l in enumerate(lengths):
        cols = data[:, 8 * i + 3: 8 * i + 11: 2]  # (x, y) pairs; y of v(g) is column 1
        idv, gm, gds, cgg = (np.abs(cols[:, k]) for k in range(4))
        vgs = vg if pol == "n" else 1.8 - vg
        for k in range(len(vg)):
            if idv[k] <= 0 or gm[k] <= 0:
                continue
            ft = gm[k] / (2 * np.pi * cgg[k]) if cgg[k] > 0 else 0.0
            rows.append((l, round(vgs[k], 4), idv[k] / W_UM, gm[k] / idv[k],
                         gm[k] / gds[k] if gds[k] > 0 else 0.0, cgg[k] / W_UM, ft))
    assert n == len(lengths)
    path = os.path.join(outdir, f"{dev}.{corner}.csv")
    with open(path, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["l_um", "vgs", "id_per_um", "gm_id", "gm_gds", "cgg_per_um", "ft_hz"])
        w.writerows(rows)
    return path


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    ap.add_argument("--out", default="build/gmid")
    a = ap.parse_args()
    os.makedirs(a.out, exist_ok=True)
    for dev, (pol, lengths) in DEVICES.items():
        print(run(dev, pol, lengths, a.corner, a.out))


if __name__ == "__main__":
    main()
