"""Phase of a clock against its reference, by demodulation over whole carrier cycles.

The method is the quadrature demodulation of the resonant-tank phase modulator thesis
(appendix A, "Data Demodulation", section A.2): multiply the waveform by cos and sin of the
carrier, average over a whole number of cycles, and take the angle. The output's phase is given
as its delay behind the reference, in degrees of the carrier, so it grows with the code.

Every function refuses bad input with PhaseError: arrays of different lengths, fewer than two
samples, times that do not increase, non-finite values, a window that the data do not cover,
or a window shorter than one whole cycle.
"""
import math

import numpy as np


class PhaseError(ValueError):
    """The data cannot give a phase (truncated, missing or garbled input)."""


def _check(t, *ys):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise PhaseError("time needs at least two samples")
    if not np.all(np.isfinite(t)):
        raise PhaseError("time has non-finite values")
    if np.any(np.diff(t) <= 0):
        raise PhaseError("time does not increase")
    out = []
    for y in ys:
        y = np.asarray(y, dtype=float)
        if y.shape != t.shape:
            raise PhaseError(f"waveform has {y.size} samples against {t.size} times")
        if not np.all(np.isfinite(y)):
            raise PhaseError("waveform has non-finite values")
        out.append(y)
    return t, out


def _window(t, f, t_start, n_cycles, points_per_cycle=200):
    if f <= 0 or not math.isfinite(f):
        raise PhaseError(f"carrier frequency {f} is not positive")
    if int(n_cycles) != n_cycles or n_cycles < 1:
        raise PhaseError(f"need a whole number of cycles >= 1, got {n_cycles}")
    t_stop = t_start + n_cycles / f
    tol = 1e-3 / f
    if t_start < t[0] - tol or t_stop > t[-1] + tol:
        raise PhaseError(f"window {t_start:.4g}..{t_stop:.4g} s is not inside the data "
                         f"{t[0]:.4g}..{t[-1]:.4g} s (truncated?)")
    n = int(n_cycles) * points_per_cycle
    # midpoint samples: an exact rectangle rule over whole cycles
    return t_start + (np.arange(n) + 0.5) / (points_per_cycle * f)


def carrier_angle(t, y, f, t_start, n_cycles):
    """Angle (rad) of the carrier component of y: y ~ A cos(2 pi f t + angle)."""
    t, (y,) = _check(t, y)
    tw = _window(t, f, t_start, n_cycles)
    yw = np.interp(tw, t, y)
    yw = yw - yw.mean()
    w = 2 * math.pi * f * tw
    i = np.mean(yw * np.cos(w))
    q = np.mean(yw * np.sin(w))
    if math.hypot(i, q) < 1e-12 * max(1.0, float(np.max(np.abs(yw)))) or math.hypot(i, q) == 0:
        raise PhaseError("no carrier component in the window")
    return math.atan2(-q, i)


def amplitude(t, y, f, t_start, n_cycles):
    """Peak amplitude of the carrier component of y over the window."""
    t, (y,) = _check(t, y)
    tw = _window(t, f, t_start, n_cycles)
    yw = np.interp(tw, t, y)
    w = 2 * math.pi * f * tw
    return 2 * math.hypot(np.mean(yw * np.cos(w)), np.mean(yw * np.sin(w)))


def delay_deg(t, ref, out, f, t_start, n_cycles):
    """Delay of out behind ref, in degrees of the carrier, in [0, 360)."""
    a_ref = carrier_angle(t, ref, f, t_start, n_cycles)
    a_out = carrier_angle(t, out, f, t_start, n_cycles)
    return math.degrees(a_ref - a_out) % 360.0


def wrap180(d):
    """An angle difference in degrees, wrapped to (-180, 180]."""
    w = math.fmod(d, 360.0)
    if w <= -180.0:
        w += 360.0
    elif w > 180.0:
        w -= 360.0
    return w


def step_deg(before, after):
    """The step from one delay to the next (degrees), wrapped to (-180, 180]."""
    return wrap180(after - before)


def track(t, ref, out, f, t_from, t_to):
    """Delay per whole cycle from t_from to t_to: list of (cycle end time, delay in degrees).

    A cycle whose output has no carrier (a clock not running yet) gives None. Delays are
    unwrapped against the previous one, so a track that passes 360 keeps growing."""
    n = int(math.floor((t_to - t_from) * f + 1e-9))
    if n < 1:
        raise PhaseError("tracking window shorter than one cycle")
    res = []
    prev = None
    for k in range(n):
        ts = t_from + k / f
        try:
            d = delay_deg(t, ref, out, f, ts, 1)
        except PhaseError as e:
            if "no carrier" not in str(e):
                raise
            res.append((ts + 1 / f, None))
            continue
        if prev is not None:
            d = prev + wrap180(d - prev)
        res.append((ts + 1 / f, d))
        prev = d
    return res


def settle_time(points, final, tol):
    """Time after which every point stays within tol of final: the first point's time of the
    last run of points inside the band (a point of None, no carrier, is outside). Raises
    PhaseError if the last point is outside."""
    if not points:
        raise PhaseError("no points to settle")
    inside = [d is not None and abs(wrap180(d - final)) <= tol for _, d in points]
    if not inside[-1]:
        raise PhaseError("not settled by the end of the record")
    k = len(points) - 1
    while k > 0 and inside[k - 1]:
        k -= 1
    return points[k][0]


def worst_max(values):
    """Largest of a non-empty sequence, with its index."""
    vals = list(values)
    if not vals:
        raise PhaseError("no values to pick a worst from")
    k = max(range(len(vals)), key=lambda i: vals[i])
    return vals[k], k


def worst_min(values):
    """Smallest of a non-empty sequence, with its index."""
    vals = list(values)
    if not vals:
        raise PhaseError("no values to pick a worst from")
    k = min(range(len(vals)), key=lambda i: vals[i])
    return vals[k], k


def differential(t, p, n):
    """p - n, checked."""
    t, (p, n) = _check(t, p, n)
    return p - n


def crossings(t, y, t0, t1, rising=True):
    """Times where y crosses zero upwards (or downwards) between t0 and t1, by linear
    interpolation between samples."""
    t, (y,) = _check(t, y)
    m = (t >= t0) & (t <= t1)
    idx = np.nonzero(m)[0]
    if idx.size < 2:
        raise PhaseError(f"no samples between {t0:.4g} and {t1:.4g} s")
    tt, yy = t[idx[0]: idx[-1] + 1], y[idx[0]: idx[-1] + 1]
    if rising:
        k = np.nonzero((yy[:-1] < 0) & (yy[1:] >= 0))[0]
    else:
        k = np.nonzero((yy[:-1] > 0) & (yy[1:] <= 0))[0]
    return tt[k] - yy[k] * (tt[k + 1] - tt[k]) / (yy[k + 1] - yy[k])


def edge_delays_deg(t, ref, out, f, t_start, n_cycles):
    """Delay of out's rising edges behind ref's rising edges, and of out's falling edges behind
    ref's falling edges, in degrees in [0, 360), each the circular mean over the window. ref and
    out are differential (crossing zero). An edge missing in the window is an error."""
    t, (ref, out) = _check(t, ref, out)
    _window(t, f, t_start, n_cycles)
    t_stop = t_start + n_cycles / f
    res = []
    for rising in (True, False):
        rc = crossings(t, ref, t_start, t_stop, rising)
        oc = crossings(t, out, t_start, t_stop, rising)
        if rc.size < n_cycles - 1 or oc.size < n_cycles - 1 or rc.size == 0 or oc.size == 0:
            raise PhaseError(f"{'rising' if rising else 'falling'} edges missing in the window")
        # each output edge against the reference edge grid t = rc[0] + k/f
        ang = 2 * math.pi * f * (oc - rc[0])
        mean = math.atan2(np.mean(np.sin(ang)), np.mean(np.cos(ang)))
        res.append(math.degrees(mean) % 360.0)
    return tuple(res)


def settle_cycles(points, final, tol, t_step, f, min_after=25):
    """Carrier cycles from t_step until the per-cycle delay stays within tol of final.

    final must come from a separate hold of the settled code, never from the cycles judged
    here: taking it from the record's own tail lets a slow tail pass. The record after the
    step must hold at least min_after whole cycles, or the result is refused."""
    after = [p for p in points if p[0] > t_step + 0.5 / f]
    if len(after) < min_after:
        raise PhaseError(f"{len(after)} cycles recorded after the step, need {min_after}")
    return (settle_time(after, final, tol) - t_step) * f


def ripple_pk_pk(points):
    """Peak-to-peak of the per-cycle delay (degrees); a cycle with no carrier fails."""
    if len(points) < 2:
        raise PhaseError("need at least two cycles for a ripple")
    vals = [d for _, d in points]
    if any(d is None for d in vals):
        raise PhaseError("a cycle in the ripple window has no carrier")
    return max(vals) - min(vals)


def swing_pct(t, out_p, out_n, vdd, f, t_start, n_cycles):
    """Swing of the worse output as a share of vdd: per output, the lowest high level minus
    the highest low level over whole cycles, each clipped at the rails (overshoot beyond a
    rail adds nothing). A cycle with no high or no low level (a stuck output) gives its own
    extreme, so a stopped output reads small."""
    if vdd <= 0:
        raise PhaseError(f"vdd {vdd} is not positive")
    t, (out_p, out_n) = _check(t, out_p, out_n)
    _window(t, f, t_start, n_cycles)
    res = []
    for y in (out_p, out_n):
        highs, lows = [], []
        for k in range(int(n_cycles)):
            m = (t >= t_start + k / f) & (t <= t_start + (k + 1) / f)
            if m.sum() < 4:
                raise PhaseError(f"cycle {k} of the swing window has {m.sum()} samples")
            highs.append(min(y[m].max(), vdd))
            lows.append(max(y[m].min(), 0.0))
        res.append(100.0 * (min(highs) - max(lows)) / vdd)
    return min(res)
