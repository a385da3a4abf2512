"""Command bench `rotation`: the trimmed circuit through the four quadrants.

Quadrant 0 comes from the main record of the chosen trim; quadrants 1 to 3 each get a record of
their own beside it, codes 64k, 64k + 32 and 64k + 63. Writes rotation.csv (code,
delay) in the run folder. The crossing error of each quadrant against quadrant 0 at codes 0
and 63 (finding R5) and its part that alternates between I and Q quadrants are printed, and the
boundary steps of the rising and falling output edges taken apart (second review, case 2)."""
import os
import sys

from . import phase as ph
from .benchkit import SCHEDULE, Bench, delay, emit, segments
from .spice import SimError

QUADRANT = [(0, 8), (32, 14), (63, 14)]
BOUNDARIES = [(63, 64), (127, 128), (191, 192), (255, 0)]


def main():
    b = Bench()
    f = b.f
    def quadrant(k):
        return lambda c, r: b.record(f"q{k}", [(64 * k + x, n) for x, n in QUADRANT], c, r)[0]

    ct, rt, _, _, w0, ws = b.trim([quadrant(k) for k in (1, 2, 3)])
    records = {0: (w0, segments(SCHEDULE, f))}
    for k in (1, 2, 3):
        records[k] = (ws[f"q{k}"], segments([(64 * k + x, n) for x, n in QUADRANT], f))
    emit("ctrim_code", ct)
    emit("rtrim_code", rt)

    d, edges = {}, {}
    for k, (w, seg) in records.items():
        for c in (0, 32, 63):
            code = 64 * k + c
            t1 = seg[code][1]
            d[code] = delay(w, f, t1)
            emit(f"d{code}_deg", d[code])
            edges[code] = ph.edge_delays_deg(w["t"], w["ref_p"] - w["ref_n"],
                                             w["out_p"] - w["out_n"], f, t1 - 3 / f, 3)
    for c in (0, 63):
        x = [0.0] + [ph.wrap180(d[64 * k + c] - d[c] - 90 * k) for k in (1, 2, 3)]
        for k in (1, 2, 3):
            emit(f"xerr_q{k}_c{c}_deg", x[k])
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
    with open(os.path.join(b.folder, "rotation.csv"), "w") as out:
        out.write("code,delay_deg\n")
        for code in sorted(d):
            out.write(f"{code},{d[code]:.4f}\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimError, ph.PhaseError) as e:
        sys.stderr.write(f"rotation: {e}\n")
        sys.exit(1)
