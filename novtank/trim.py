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
