"""Tests of the phase measurement: known answers, both orders, sign and factor-of-2 slips,
and bad input that must fail."""
import math

import numpy as np
import pytest

from novtank import phase as ph

F = 1.25e9


def grid(n_cycles=12, pts=400):
    return np.linspace(0, n_cycles / F, n_cycles * pts + 1)


def sine(t, delay_deg, f=F, amp=1.0, off=0.0):
    return off + amp * np.sin(2 * math.pi * f * t - math.radians(delay_deg))


@pytest.mark.parametrize("a,b", [(10.0, 47.0), (47.0, 10.0), (200.0, 355.5), (355.5, 200.0)])
def test_unequal_known_phases_both_orders(a, b):
    t = grid()
    ref = sine(t, a)
    out = sine(t, b)
    d = ph.delay_deg(t, ref, out, F, 2 / F, 8)
    assert d == pytest.approx((b - a) % 360, abs=1e-3)
    # the other order gives the other sign
    d2 = ph.delay_deg(t, out, ref, F, 2 / F, 8)
    assert d2 == pytest.approx((a - b) % 360, abs=1e-3)


def test_delay_grows_with_a_later_edge_sign():
    # an output 30 degrees later must read +30, never -30 (330)
    t = grid()
    d = ph.delay_deg(t, sine(t, 0), sine(t, 30), F, 2 / F, 8)
    assert d == pytest.approx(30.0, abs=1e-3)
    assert abs(d - 330.0) > 1


def test_factor_of_two_caught():
    # a time delay of 1/8 of a period is 45 degrees: not 22.5 nor 90
    t = grid()
    dt = 0.125 / F
    out = np.sin(2 * math.pi * F * (t - dt))
    d = ph.delay_deg(t, np.sin(2 * math.pi * F * t), out, F, 2 / F, 8)
    assert d == pytest.approx(45.0, abs=1e-3)


def test_limited_clock_and_nonuniform_time():
    # a rail-to-rail clock (strongly limited sine) on a non-uniform grid, with an offset
    rng = np.random.default_rng(1)
    t = np.sort(np.concatenate([grid(), rng.uniform(0, 12 / F, 3000)]))
    t = np.unique(t)
    ref = sine(t, 0, amp=0.2, off=0.9)
    out = 0.9 + 0.9 * np.tanh(30 * sine(t, 123.0))
    assert ph.delay_deg(t, ref, out, F, 2 / F, 8) == pytest.approx(123.0, abs=0.05)


def test_amplitude():
    t = grid()
    assert ph.amplitude(t, sine(t, 20, amp=0.1, off=0.7), F, 2 / F, 8) == pytest.approx(0.1,
                                                                                      rel=1e-3)


def test_window_not_covered_fails():
    t = grid(6)
    with pytest.raises(ph.PhaseError, match="not inside"):
        ph.delay_deg(t, sine(t, 0), sine(t, 10), F, 2 / F, 8)


def test_truncated_waveform_fails():
    t = grid()
    out = sine(t, 10)[:-50]
    with pytest.raises(ph.PhaseError, match="samples"):
        ph.delay_deg(t, sine(t, 0), out, F, 2 / F, 8)


@pytest.mark.parametrize("bad", ["nan", "backwards", "empty", "flat"])
def test_garbled_or_missing_fails(bad):
    t = grid()
    ref, out = sine(t, 0), sine(t, 10)
    if bad == "nan":
        out = out.copy()
        out[100] = np.nan
    elif bad == "backwards":
        t = t.copy()
        t[200], t[201] = t[201], t[200]
    elif bad == "empty":
        t, ref, out = np.array([]), np.array([]), np.array([])
    elif bad == "flat":
        out = np.zeros_like(t)
    with pytest.raises(ph.PhaseError):
        ph.delay_deg(t, ref, out, F, 2 / F, 8)


def test_partial_cycle_window_fails():
    t = grid()
    with pytest.raises(ph.PhaseError, match="whole number"):
        ph.delay_deg(t, sine(t, 0), sine(t, 10), F, 2 / F, 2.5)


def test_step_and_wrap():
    assert ph.step_deg(359.0, 1.5) == pytest.approx(2.5)
    assert ph.step_deg(1.5, 359.0) == pytest.approx(-2.5)
    assert ph.wrap180(540.0) == pytest.approx(180.0)


@pytest.mark.parametrize("vals", [[3.0, 1.0, 2.0], [2.0, 1.0, 3.0], [1.0, 3.0, 2.0]])
def test_worst_picks_in_any_order(vals):
    assert ph.worst_max(vals)[0] == 3.0
    assert ph.worst_min(vals)[0] == 1.0
    assert vals[ph.worst_max(vals)[1]] == 3.0


def test_worst_of_nothing_fails():
    with pytest.raises(ph.PhaseError):
        ph.worst_max([])


def test_track_and_settle():
    # the phase moves from 0 to 60 degrees with a 1 ns time constant
    f = F
    t = np.linspace(0, 20e-9, 40001)
    tau = 1e-9
    t0 = 5e-9
    phi = np.where(t < t0, 0.0, 60.0 * (1 - np.exp(-(t - t0) / tau)))
    ref = np.sin(2 * math.pi * f * t)
    out = np.sin(2 * math.pi * f * t - np.radians(phi))
    pts = ph.track(t, ref, out, f, t0, 20e-9)
    ts = ph.settle_time(pts, 60.0, 2.0)
    # exact crossing: 60 exp(-x/tau) = 2 -> x = tau ln 30 = 3.40 ns, within a cycle
    assert 3.4e-9 - 0.2e-9 < ts - t0 < 3.4e-9 + 1.2 / f


def test_not_settled_fails():
    t = np.linspace(0, 10e-9, 20001)
    ref = np.sin(2 * math.pi * F * t)
    out = np.sin(2 * math.pi * F * t - np.radians(50 * t / 10e-9))
    pts = ph.track(t, ref, out, F, 0, 10e-9)
    with pytest.raises(ph.PhaseError, match="not settled"):
        ph.settle_time(pts, 0.0, 2.0)


def test_edge_delays_separate_rising_and_falling():
    # an offset at a limiter's input moves rising and falling edges the opposite ways
    t = grid(12, 2000)
    ref = sine(t, 0)
    s = sine(t, 40.0)
    off = math.sin(math.radians(10.0))  # the offset shifts each edge by 10 degrees
    out = np.tanh(50 * (s + off))
    rise, fall = ph.edge_delays_deg(t, ref, out, F, 2 / F, 8)
    assert rise == pytest.approx(30.0, abs=0.2)
    assert fall == pytest.approx(50.0, abs=0.2)
    # the other way round
    out = np.tanh(50 * (s - off))
    rise, fall = ph.edge_delays_deg(t, ref, out, F, 2 / F, 8)
    assert rise == pytest.approx(50.0, abs=0.2)
    assert fall == pytest.approx(30.0, abs=0.2)
    # whole-cycle demodulation sees only the mean: 40
    assert ph.delay_deg(t, ref, out, F, 2 / F, 8) == pytest.approx(40.0, abs=0.3)


def test_edge_delays_no_edges_fails():
    t = grid()
    with pytest.raises(ph.PhaseError, match="edges missing"):
        ph.edge_delays_deg(t, sine(t, 0), np.ones_like(t), F, 2 / F, 8)


def test_track_cycles_without_clock_are_not_settled():
    # the output is flat for the first 3 ns (a clock not running yet), then at 20 degrees
    t = np.linspace(0, 10e-9, 20001)
    ref = np.sin(2 * math.pi * F * t)
    out = np.where(t < 3e-9, 0.0, np.sin(2 * math.pi * F * t - math.radians(20)))
    pts = ph.track(t, ref, out, F, 0, 10e-9)
    assert pts[0][1] is None
    ts = ph.settle_time(pts, 20.0, 2.0)
    assert 3e-9 <= ts <= 3e-9 + 2 / F


def first_order_record(tau_cycles, step_deg=88.0, n_after=40, f=F):
    t = np.linspace(0, (10 + n_after) / f, (10 + n_after) * 400 + 1)
    t_step = 10 / f
    phi = np.where(t < t_step, 0.0,
                   step_deg * (1 - np.exp(-(t - t_step) * f / tau_cycles)))
    ref = np.sin(2 * math.pi * f * t)
    out = np.sin(2 * math.pi * f * t - np.radians(phi))
    return t, ref, out, t_step


def test_settle_of_a_first_order_step_against_a_separate_hold():
    # tau = 4 cycles: 88 exp(-n/4) = 2 at n = 4 ln 44 = 15.1 cycles; the first review's
    # definition (final from the record's own last cycles, 11 ns after the step) read 10
    t, ref, out, t_step = first_order_record(4.0)
    pts = ph.track(t, ref, out, F, t_step, t[-1])
    n = ph.settle_cycles(pts, 88.0, 2.0, t_step, F)
    assert 15.0 <= n <= 17.0
    # a faster step reads fewer cycles, not the same
    t, ref, out, t_step = first_order_record(2.0)
    pts = ph.track(t, ref, out, F, t_step, t[-1])
    assert 7.5 <= ph.settle_cycles(pts, 88.0, 2.0, t_step, F) <= 9.0


def test_settle_refuses_a_short_record():
    t, ref, out, t_step = first_order_record(4.0, n_after=20)
    pts = ph.track(t, ref, out, F, t_step, t[-1])
    with pytest.raises(ph.PhaseError, match="cycles recorded after the step"):
        ph.settle_cycles(pts, 88.0, 2.0, t_step, F)


def test_ripple_pk_pk():
    t = grid(40, 400)
    wobble = 0.3 * np.sin(2 * math.pi * (F / 8) * t)  # +-0.3 deg, period 8 cycles
    ref = np.sin(2 * math.pi * F * t)
    out = np.sin(2 * math.pi * F * t - np.radians(30 + wobble))
    pts = ph.track(t, ref, out, F, 4 / F, 36 / F)
    r = ph.ripple_pk_pk(pts)
    assert 0.4 < r < 0.61
    with pytest.raises(ph.PhaseError):
        ph.ripple_pk_pk(pts[:1])
    with pytest.raises(ph.PhaseError, match="no carrier"):
        ph.ripple_pk_pk(pts[:3] + [(0.0, None)])


def rail_clock(t, vdd, high, low, delay_deg=0.0):
    s = np.sin(2 * math.pi * F * t - math.radians(delay_deg))
    return np.where(s >= 0, high, low) + 0.0 * s


@pytest.mark.parametrize("order", ["p_short", "n_short"])
def test_swing_takes_the_worse_output_and_clips(order):
    vdd = 1.8
    t = grid(12, 400)
    full = rail_clock(t, vdd, vdd + 0.15, -0.1)       # overshoots both rails
    short = rail_clock(t, vdd, 0.86 * vdd, 0.0, 180)  # stops 14 % below vdd
    p, n = (short, full) if order == "p_short" else (full, short)
    s = ph.swing_pct(t, p, n, vdd, F, 2 / F, 8)
    assert s == pytest.approx(86.0, abs=0.01)
    assert s < 90.0  # the row's limit must catch it
    # overshoot adds nothing: the clipped full swing is exactly 100 %
    assert ph.swing_pct(t, full, full, vdd, F, 2 / F, 8) == pytest.approx(100.0)


def test_swing_lowest_high_of_any_cycle():
    # one cycle of eight reaches only 70 % of vdd: the swing is set by that cycle
    vdd = 1.8
    t = grid(12, 400)
    y = rail_clock(t, vdd, vdd, 0.0)
    m = (t > 5 / F) & (t < 6 / F)
    y = np.where(m & (y > 0.5 * vdd), 0.7 * vdd, y)
    assert ph.swing_pct(t, y, y, vdd, F, 2 / F, 8) == pytest.approx(70.0, abs=0.01)


def test_swing_truncated_fails():
    t = grid(6, 400)
    y = rail_clock(t, 1.8, 1.8, 0.0)
    with pytest.raises(ph.PhaseError, match="not inside"):
        ph.swing_pct(t, y, y, 1.8, F, 2 / F, 8)
