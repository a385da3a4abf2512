"""Joint trim search over the fixed-capacitor trim (ctrim) and the bias-resistor trim (rtrim).

Architecture section 4 and design-review finding R9: coverage moves about 3 degrees a ctrim code
off centre and about 1 degree an rtrim code, so a sequential search can jump over the window.
The search is joint: for each ctrim code, in order of its distance from the centring code, rtrim
is searched again; the least off-centre pair whose coverage lies in the band wins, and among
pairs equally off centre the one nearest the target. Where no pair lies in the band, the pair
nearest the target wins. Coverage falls as rtrim rises (more load conductance), so each rtrim
search is a bisection.

cov(ct, rt) is any callable (transistor .ac runs, the model, or a table in a test); it is called
at most max_evals times (a count, not a time), and each point once.
"""
import numpy as np

TARGET = 88.0
BAND = (87.3, 88.7)  # coverage after trim, architecture section 6 (quadrant boundary budget)


class TrimError(RuntimeError):
    pass


class Cached:
    """Counts and caches calls of cov(ct, rt)."""

    def __init__(self, cov, max_evals):
        self.cov, self.max_evals, self.memo = cov, max_evals, {}

    def __call__(self, ct, rt):
        key = (ct, rt)
        if key not in self.memo:
            if len(self.memo) >= self.max_evals:
                raise TrimError(f"trim search needed more than {self.max_evals} evaluations")
            self.memo[key] = float(self.cov(ct, rt))
        return self.memo[key]


def best_rt(cov, ct, n_rt=16, target=TARGET):
    """rtrim code whose coverage is nearest the target at this ctrim code (coverage falls as
    rtrim rises): bisection for the crossing, then the nearer neighbour."""
    lo, hi = 0, n_rt - 1
    if cov(ct, lo) <= target:
        return lo
    if cov(ct, hi) >= target:
        return hi
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if cov(ct, mid) >= target:
            lo = mid
        else:
            hi = mid
    return lo if abs(cov(ct, lo) - target) <= abs(cov(ct, hi) - target) else hi


def find_centre(asym, n_ct=16):
    """ctrim code whose asymmetry (upper half-range minus lower half-range of the quadrant, in
    degrees; it falls as ctrim adds capacitance) is nearest zero, by bisection."""
    lo, hi = 0, n_ct - 1
    a_lo, a_hi = asym(lo), asym(hi)
    if a_lo <= 0:
        return lo
    if a_hi >= 0:
        return hi
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if asym(mid) >= 0:
            lo = mid
        else:
            hi = mid
    return lo if abs(asym(lo)) <= abs(asym(hi)) else hi


def ct_order(centre, n_ct=16, lower_first=True):
    """ctrim codes by distance from the centre, nearer first; on a tie the lower side first
    (or the upper side, with lower_first False: the choice must not depend on it)."""
    sign = 1 if lower_first else -1
    return sorted(range(n_ct), key=lambda c: (abs(c - centre), sign * c))


def joint_search(cov, centre, n_ct=16, n_rt=16, target=TARGET, band=BAND, max_evals=120,
                 lower_first=True):
    """Return (ct, rt, coverage, evaluations) by the joint search described above."""
    c = Cached(cov, max_evals)
    found = []  # (off-centre distance, |cov - target|, ct, rt)
    for ct in ct_order(centre, n_ct, lower_first):
        d = abs(ct - centre)
        if found and d > found[0][0]:
            break
        rt = best_rt(c, ct, n_rt, target)
        v = c(ct, rt)
        if band[0] <= v <= band[1]:
            found.append((d, abs(v - target), ct, rt))
            found.sort()
    if found:
        _, _, ct, rt = found[0]
    else:
        ct, rt = min(c.memo, key=lambda k: (abs(c.memo[k] - target), abs(k[0] - centre)))
    return ct, rt, c.memo[(ct, rt)], len(c.memo)


def exhaustive(table, centre, target=TARGET, band=BAND):
    """The same choice rule over a whole table[ct][rt] of coverages (the model's search)."""
    cands = [(abs(ct - centre), abs(v - target), ct, rt)
             for ct, row in enumerate(table) for rt, v in enumerate(row)
             if band[0] <= v <= band[1]]
    if cands:
        _, _, ct, rt = min(cands)
    else:
        ct, rt = min(((ct, rt) for ct, row in enumerate(table) for rt in range(len(row))),
                     key=lambda k: (abs(table[k[0]][k[1]] - target), abs(k[0] - centre)))
    return ct, rt, table[ct][rt]


# ---- search on transients ----
# With a switched-capacitor reference the .ac sees only the bleed's bias point, so the search
# measures transients: each evaluation gives the coverage and the asymmetry of one (ct, rt).
FINE = (87.5, 88.5)          # coverage window the search aims at (design review finding R22)
ASYM_PER_CT = -4.5           # deg of asymmetry a ctrim code, until two points measure it
COV_PER_RT = -2.0            # deg of coverage an rtrim code (3.5 % of G, 57 deg per unit ln G)
COV_PER_CT2 = 0.3            # deg of coverage lost off centre, per code squared
PRIOR_WEIGHT = 0.5           # weight of the default slopes against one measured point


def _choose(points, centre, target=TARGET):
    """The selection rule of the joint search over measured points {(ct, rt): coverage}:
    in FINE, else in BAND, the least off-centre, then nearest the target; else the nearest."""
    def off(ct):
        return int(abs(ct - centre) + 0.5)
    for lo, hi in (FINE, BAND):
        inside = [(off(k[0]), abs(v - target), k) for k, v in points.items() if lo <= v <= hi]
        if inside:
            return min(inside)[2]
    return min(points, key=lambda k: (abs(points[k] - target), off(k[0])))


class Surface:
    """Local model of coverage and asymmetry, fitted on the measured points: the asymmetry is
    linear in ctrim, the coverage linear in rtrim and quadratic off centre."""

    def __init__(self, seen):
        cts = np.array([k[0] for k in seen], float)
        rts = np.array([k[1] for k in seen], float)
        cov = np.array([v[0] for v in seen.values()])
        asym = np.array([v[1] for v in seen.values()])
        self.a = ASYM_PER_CT
        if np.ptp(cts) > 0:
            a = np.polyfit(cts, asym, 1)[0]
            if a < 0:
                self.a = a
        # the arctangent bends the asymmetry far off centre: take the least asymmetric point
        k = int(np.argmin(np.abs(asym)))
        self.centre = float(cts[k] - asym[k] / self.a)
        # coverage = b + c rt - k (ct - centre)^2 by least squares, held near the default
        # slopes (one pseudo-point each) where the points do not fix them
        x = np.column_stack([np.ones_like(rts), rts, -(cts - self.centre) ** 2])
        prior = np.array([[0.0, 1.0, 0.0], [0.0, 0.0, 1.0]]) * PRIOR_WEIGHT
        y = np.concatenate([cov, np.array([COV_PER_RT, COV_PER_CT2]) * PRIOR_WEIGHT])
        self.b, self.c, self.k = np.linalg.lstsq(np.vstack([x, prior]), y, rcond=None)[0]
        if not self.c < 0:
            self.c = COV_PER_RT
        self.k = max(self.k, 0.0)
        # anchored on the last point, the nearest to the answer
        self.ct, self.rt, self.cov = cts[-1], rts[-1], cov[-1]

    def coverage(self, ct, rt):
        return (self.cov + self.c * (rt - self.rt)
                - self.k * ((ct - self.centre) ** 2 - (self.ct - self.centre) ** 2))


def transient_search(measure, ct0, rt0, n_ct=16, n_rt=16, target=TARGET, max_evals=6):
    """Joint trim search on measured points. measure(ct, rt) -> (coverage, asymmetry), the
    asymmetry being the upper half-range minus the lower one (it falls as ctrim adds
    capacitance). It centres ctrim at the starting rtrim, then moves rtrim alone at that ctrim,
    so that both slopes are measured apart; after that each step fits the local surface on all
    that was measured and measures the pair that the selection rule prefers on it. It stops
    when that pair was measured already, or after max_evals measurements (a count). Returns
    (ct, rt, coverage, centre, measured points)."""
    seen = {}

    def take(ct, rt):
        if (ct, rt) in seen or len(seen) >= max_evals:
            return False
        seen[(ct, rt)] = tuple(float(x) for x in measure(ct, rt))
        return True

    def clip(x, n):
        return int(min(max(round(x), 0), n - 1))

    # centre, then rtrim alone
    take(ct0, rt0)
    ct1 = clip(Surface(seen).centre, n_ct)
    take(ct1, rt0)
    s = Surface(seen)
    here = s.coverage(ct1, rt0) if (ct1, rt0) not in seen else seen[(ct1, rt0)][0]
    take(ct1, clip(rt0 + (target - here) / s.c, n_rt))

    # then the fitted surface
    while len(seen) < max_evals:
        s = Surface(seen)
        pred = {(c, r): s.coverage(c, r) for c in range(n_ct) for r in range(n_rt)}
        pred.update({k: v[0] for k, v in seen.items()})
        nxt = _choose(pred, s.centre, target)
        if not take(*nxt):
            break
    s = Surface(seen)
    cov = {k: v[0] for k, v in seen.items()}
    ct, rt = _choose(cov, s.centre, target)
    return ct, rt, cov[(ct, rt)], s.centre, seen
