"""The whole bench's wake figure: a known settling time, and a record that has not settled,
which must print a figure over any wake limit and say that it is a lower bound."""
import math

import numpy as np
import pytest

from novtank import whole

F = 1.25e9


def record(phi_of_t, t_end=30e-9):
    t = np.linspace(0, t_end, int(t_end * F) * 400 + 1)
    phi = phi_of_t(t)
    return {"t": t, "ref_p": np.sin(2 * math.pi * F * t), "ref_n": -np.sin(2 * math.pi * F * t),
            "out_p": np.sin(2 * math.pi * F * t - np.radians(phi)),
            "out_n": -np.sin(2 * math.pi * F * t - np.radians(phi))}


def test_wake_of_a_first_order_step(capsys):
    # 30 deg off at en, decaying with 2 ns: within 2 deg after 2 ns ln 15 = 5.42 ns
    w = record(lambda t: 100.0 + 30.0 * np.exp(-t / 2e-9))
    value = whole.wake_ns("wake_test", w, F, 0.0, 30e-9, 100.0)
    assert 5.42 - 0.2 < value < 5.42 + 2e9 / F  # a cycle is judged at its end
    assert f"wake_test_ns = {value:.6g}" in capsys.readouterr().out


def test_wake_the_other_way_and_wrapped():
    # from below, across 360 degrees: final 358, start 318
    w = record(lambda t: 358.0 - 40.0 * np.exp(-t / 2e-9))
    value = whole.wake_ns("wake_test", w, F, 0.0, 30e-9, -2.0)
    assert 2 * math.log(20) - 0.2 < value < 2 * math.log(20) + 2e9 / F


def test_wake_not_settled_prints_the_record_length(capsys):
    # 5 deg off to the end: the figure is the record's length, over a 20 ns limit
    w = record(lambda t: 105.0 + 0.0 * t)
    value = whole.wake_ns("wake_test", w, F, 0.0, 24e-9, 100.0)
    assert value == pytest.approx(24.0, abs=0.9)
    err = capsys.readouterr().err
    assert "lower bound" in err and "5.00 deg off" in err
