"""Command bench `rotation`: the trimmed circuit through the four quadrants.

Each code is held for HOLD, one transient a quadrant (side by side): the quadrant ends and the
mid codes. Prints the delay at each code (d<code>_deg), the four boundary steps 63 -> 64,
127 -> 128, 191 -> 192 and 255 -> 0, and boundary_min_deg and boundary_max_deg; writes
rotation.csv (code, delay) in the run folder. Also printed, for design-review findings: the
crossing error of each quadrant against quadrant 0 at codes 0 and 63 (R5: xerr_q<k>_c<code>_deg
= delay(64k + code) - delay(code) - 90k) and the part of it that alternates between I and Q
quadrants (xalt_c<code>_deg = (x0 - x1 + x2 - x3)/4, x0 = 0); and the boundary steps of the
rising and of the falling output edges taken apart (an offset in the buffer moves them in
opposite directions, which whole-cycle demodulation averages away): edge_step_min_deg and
edge_step_max_deg over both edges and all four boundaries.
"""
import os
import sys

from . import phase as ph
from .benchkit import Bench, delay, emit
from .spice import SimError

NS = 1e-9
CODES = [0, 32, 63, 64, 96, 127, 128, 160, 191, 192, 224, 255]
HOLD = 10 * NS
BOUNDARIES = [(63, 64), (127, 128), (191, 192), (255, 0)]


def main():
    b = Bench()
    ct, rt, cov_ac, _ = b.trim()
    # one transient a quadrant, side by side, each code held HOLD from the operating point
    ends = {}
    for k in range(4):
        for i, c in enumerate(CODES[3 * k: 3 * k + 3]):
            ends[c] = (f"q{k}", (i + 1) * HOLD)

    ct, rt, _, _, passes = b.confirmed(ct, rt, HOLD)
    decks = []
    for k in range(4):
        codes = CODES[3 * k: 3 * k + 3]
        sched = [(i * HOLD, c) for i, c in enumerate(codes)]
        decks.append(b.tran_deck(f"q{k}", sched, len(codes) * HOLD, ct, rt))
    ws = b.transients(decks)
    emit("ctrim_code", ct)
    emit("rtrim_code", rt)
    emit("trim_passes", passes)
    d = {}
    edges = {}
    for code in CODES:
        name, t_end = ends[code]
        w = ws[name]
        d[code] = delay(w, b.f, t_end)
        emit(f"d{code}_deg", d[code])
        edges[code] = ph.edge_delays_deg(w["t"], w["ref_p"] - w["ref_n"],
                                         w["out_p"] - w["out_n"], b.f, t_end - 3 / b.f, 3)
    for c in (0, 63):
        x = [0.0] + [ph.wrap180(d[64 * k + c] - d[c] - 90 * k) for k in range(1, 4)]
        for k in range(1, 4):
            emit(f"xerr_q{k}_c{c}_deg", x[k])
        # the part that alternates between I and Q quadrants (R5)
        emit(f"xalt_c{c}_deg", (x[0] - x[1] + x[2] - x[3]) / 4)
    esteps = [ph.step_deg(edges[a][e], edges[c][e]) for a, c in BOUNDARIES for e in (0, 1)]
    emit("edge_step_min_deg", ph.worst_min(esteps)[0])
    emit("edge_step_max_deg", ph.worst_max(esteps)[0])
    steps = []
    for a, c in BOUNDARIES:
        s = ph.step_deg(d[a], d[c])
        emit(f"step_{a}_{c}_deg", s)
        steps.append(s)
    emit("boundary_min_deg", ph.worst_min(steps)[0])
    emit("boundary_max_deg", ph.worst_max(steps)[0])
    with open(os.path.join(b.folder, "rotation.csv"), "w") as f:
        f.write("code,delay_deg\n")
        for code in CODES:
            f.write(f"{code},{d[code]:.4f}\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimError, ph.PhaseError) as e:
        sys.stderr.write(f"rotation: {e}\n")
        sys.exit(1)
