"""Look-ups in the gm/ID tables that sizing/gmid.py writes (build/gmid/DEVICE.CORNER.csv).

    t = Table("nfet_01v8", 0.15)            # device, length in um, corner tt
    t.at_gmid(12.0)  -> dict(vgs, id_per_um, gm_id, gm_gds, cgg_per_um, ft_hz)
    width_for(t, gm_id=12.0, i_d=0.45e-3) -> W in um, rounded up to 0.01 um
"""
import csv
import math
import os

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIELDS = ("vgs", "id_per_um", "gm_id", "gm_gds", "cgg_per_um", "ft_hz")


class Table:
    def __init__(self, device, l_um, corner="tt", folder=None):
        folder = folder or os.path.join(ROOT, "build", "gmid")
        path = os.path.join(folder, f"{device}.{corner}.csv")
        if not os.path.exists(path):
            raise SystemExit(f"gm/ID table {path} is missing: run `make gmid` first")
        rows = []
        with open(path) as f:
            for r in csv.DictReader(f):
                if abs(float(r["l_um"]) - l_um) < 1e-6:
                    rows.append([float(r[k]) for k in FIELDS])
        if not rows:
            raise SystemExit(f"gm/ID table {path} has no length {l_um} um")
        self.device, self.l_um, self.corner = device, l_um, corner
        self.data = {k: np.array([r[i] for r in rows]) for i, k in enumerate(FIELDS)}

    def at_gmid(self, gm_id):
        """Operating point at a given gm/ID (1/V), on the strong-inversion side of the peak."""
        g = self.data["gm_id"]
        order = np.argsort(g)
        if not g.min() <= gm_id <= g.max():
            raise ValueError(f"gm/ID {gm_id} outside {g.min():.2f}..{g.max():.2f} "
                             f"for {self.device} L={self.l_um}")
        return {k: float(np.interp(gm_id, g[order], self.data[k][order])) for k in FIELDS}

    def at_vgs(self, vgs):
        v = self.data["vgs"]
        order = np.argsort(v)
        return {k: float(np.interp(vgs, v[order], self.data[k][order])) for k in FIELDS}


def width_for(table, gm_id, i_d):
    """Width (um) that carries i_d (A) at the given gm/ID."""
    op = table.at_gmid(gm_id)
    return math.ceil(i_d / op["id_per_um"] * 100) / 100
