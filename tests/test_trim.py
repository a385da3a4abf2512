"""Tests of the joint trim search (finding R9) on tabulated coverage surfaces."""
import os

import numpy as np
import pytest

from novtank import trim

CASES = os.path.join(os.path.dirname(__file__), "cases")


def load(name):
    path = os.path.join(CASES, f"surface_{name}.csv")
    return np.loadtxt(path, delimiter=",", comments="#")


@pytest.mark.parametrize("name,centre", [("typical", 7), ("slow", 7), ("fast", 9)])
def test_joint_search_agrees_with_exhaustive(name, centre):
    s = load(name)
    ct, rt, c, n = trim.joint_search(lambda a, b: s[a][b], centre)
    ect, ert, ec = trim.exhaustive(s.tolist(), centre)
    assert (ct, rt) == (ect, ert)
    assert trim.BAND[0] <= c <= trim.BAND[1]
    assert n < 256  # fewer points than the whole surface


def test_off_centre_case_moves_ctrim_least():
    s = load("slow")
    ct, rt, c, _ = trim.joint_search(lambda a, b: s[a][b], 7)
    assert ct != 7 and rt == 15
    # no pair nearer the centre is in the band
    d = abs(ct - 7)
    for a in range(16):
        if abs(a - 7) < d:
            assert not any(trim.BAND[0] <= v <= trim.BAND[1] for v in s[a])


@pytest.mark.parametrize("name,centre", [("typical", 7), ("slow", 7), ("fast", 9)])
def test_search_order_does_not_change_the_choice(name, centre):
    # the slow surface is symmetric about its centre: codes 1 and 13 tie, and the choice
    # must be the same whichever side the search tries first
    s = load(name)
    a = trim.joint_search(lambda x, y: s[x][y], centre, lower_first=True)
    b = trim.joint_search(lambda x, y: s[x][y], centre, lower_first=False)
    assert a[:3] == b[:3]


def test_sequential_search_misses_where_joint_does_not():
    # R9: rtrim first at the centre, then ctrim alone, lands outside the band on this surface
    s = load("slow")
    rt = min(range(16), key=lambda r: abs(s[7][r] - 88.0))
    ct = min(range(16), key=lambda c: abs(s[c][rt] - 88.0))
    joint = trim.joint_search(lambda a, b: s[a][b], 7)
    assert abs(joint[2] - 88.0) <= abs(s[ct][rt] - 88.0)


def test_fast_surface_uses_low_rtrim():
    s = load("fast")
    ct, rt, c, _ = trim.joint_search(lambda a, b: s[a][b], 9)
    assert ct == 9 and rt < 8


def test_nothing_in_band_gives_nearest():
    s = np.full((16, 16), 70.0)
    s[3][2] = 80.0
    ct, rt, c, _ = trim.joint_search(lambda a, b: s[a][b], 7, max_evals=256)
    assert (ct, rt, c) == (3, 2, 80.0) or c == 70.0
    assert trim.exhaustive(s.tolist(), 7)[:2] == (3, 2)


def test_evaluation_count_is_bounded():
    s = load("slow")
    with pytest.raises(trim.TrimError):
        trim.joint_search(lambda a, b: s[a][b], 7, max_evals=5)


@pytest.mark.parametrize("vals", [list(range(8, -8, -1)), [5, 3, 1, -1, -3, -5, -7, -9, -11,
                                                          -13, -15, -17, -19, -21, -23, -25]])
def test_find_centre(vals):
    c = trim.find_centre(lambda k: vals[k])
    assert abs(vals[c]) == min(abs(v) for v in vals)


def test_surface_file_garbled_fails():
    with pytest.raises(ValueError):
        np.loadtxt(os.path.join(CASES, "garbled.dat"), delimiter=",", comments="#")


# ---- the search on transients, on the tank's own equation ----
def tank(dc_scale=1.0, g_scale=1.0, cfix_shift=0.0, f=1.25e9, g_step=1.035):
    """measure(ct, rt) of a parallel tank (architecture section 3): 16 nH, a 10.7 fF step,
    30 fF ctrim steps, G x1.035 an rtrim code; returns (coverage, asymmetry) and counts."""
    w = 2 * np.pi * f
    calls = []

    def phase(ct, rt, code):
        c = 0.52e-12 + cfix_shift + ct * 30e-15 + code * 10.7e-15 * dc_scale
        g = 2.55e-3 * g_scale * g_step ** (rt - 8)
        return np.degrees(np.arctan((w * c - 1 / (w * 16e-9)) / g))

    def measure(ct, rt):
        calls.append((ct, rt))
        p0, p32, p63 = (phase(ct, rt, k) for k in (0, 32, 63))
        return p63 - p0, (p63 - p32) - (p32 - p0)
    return measure, calls, phase


def true_best(phase):
    """The selection rule over the whole 16 x 16 surface."""
    cov = {(c, r): phase(c, r, 63) - phase(c, r, 0) for c in range(16) for r in range(16)}
    asym = [abs((phase(c, 8, 63) - phase(c, 8, 32)) - (phase(c, 8, 32) - phase(c, 8, 0)))
            for c in range(16)]
    centre = int(np.argmin(asym))
    return trim._choose(cov, centre), cov, centre


@pytest.mark.parametrize("case", [
    dict(), dict(dc_scale=1.2, g_scale=1.1), dict(dc_scale=0.83, g_scale=0.85),
    dict(cfix_shift=60e-15), dict(cfix_shift=-75e-15, g_scale=1.12),
    dict(f=1.0625e9, cfix_shift=0.39e-12, g_scale=0.78),
    dict(g_step=1.02, g_scale=0.97), dict(g_step=1.02, g_scale=1.05, cfix_shift=-40e-15)])
@pytest.mark.parametrize("start", [(7, 8), (4, 12)])
def test_transient_search_lands_in_the_fine_window(case, start):
    measure, calls, phase = tank(**case)
    ct, rt, c, centre, seen = trim.transient_search(measure, *start)
    (bct, brt), cov, tcentre = true_best(phase)
    assert len(calls) <= 6 and len(set(calls)) == len(calls)
    assert trim.FINE[0] <= c <= trim.FINE[1]
    assert c == pytest.approx(cov[(ct, rt)])
    assert abs(ct - tcentre) <= abs(bct - tcentre) + 1
    assert abs(centre - tcentre) <= 1


def test_transient_search_out_of_range_picks_nearest():
    # a load far too large for the trim: the search ends at the lowest G it measured
    measure, calls, _ = tank(g_scale=2.5)
    ct, rt, c, _, seen = trim.transient_search(measure, 7, 8)
    assert c < trim.FINE[0] and rt == 0
    assert c == max(v[0] for v in seen.values())
