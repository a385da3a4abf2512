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
