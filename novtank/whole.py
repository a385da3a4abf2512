"""Command bench `whole`: the trim search, then the trimmed circuit's records.

After the search, the main record of the chosen trim (power-down, en rising with code 0, the
step 0 -> 63, code 32) runs beside a separate record that holds code 63 from en, the settled
value that settle is judged against (design review finding R15), then powers down briefly and
wakes with code 0, and beside two power-ups with code 0 and en following vdd, through supply
ramps of 10 ns and of 1 us. The 1 us one runs at a larger step with its own reference record
of code 0 after a long power-down, and both start while the trim search runs. Exits non-zero
when a simulation fails or its data cannot be read."""
import sys

import numpy as np

from . import phase as ph
from .benchkit import (NS, SCHEDULE, SLOW_STEP, T_EN, T_RAMP, T_RAMP_SLOW, T_WAKE, TAIL, Bench,
                       delay, emit, segments, track, window)
from .spice import SimError

TOL_DEG = 2.0
HOLD63_CYCLES = 32
# the 1 us power-up's reference: code 0 held from en after a long power-down, at its step
SLOW_REF = [(0, 4)]


def main():
    b = Bench()
    f = b.f
    ct, rt, cov_search, centre, w, extra = b.trim(
        [lambda c, r: b.hold_rewake("hold63", 63, HOLD63_CYCLES, 0, c, r)[0],
         lambda c, r: b.power_up("powerup0", 0, c, r)],
        early=[lambda c, r: b.power_up("powerup0_slow", 0, c, r, ramp=T_RAMP_SLOW,
                                       tstep=SLOW_STEP),
               lambda c, r: b.record("wake0_slow_step", SLOW_REF, c, r, tstep=SLOW_STEP)[0]])
    _, seg_h, t_rewake = b.hold_rewake("hold63", 63, HOLD63_CYCLES, 0, ct, rt)
    wh = extra["hold63"]
    seg = segments(SCHEDULE, f)

    # trim
    emit("ctrim_code", ct)
    emit("rtrim_code", rt)
    emit("ctrim_centre", centre)
    emit("trim_records", b.records)
    emit("cov_search_deg", cov_search)

    # held codes
    d = {code: delay(w, f, seg[code][1]) for code in (0, 32, 63)}
    d63 = delay(wh, f, seg_h[63][1])
    amps, swings = [], []
    for code in (0, 32, 63):
        t1 = seg[code][1]
        amp = ph.amplitude(w["t"], w["tank_p"] - w["tank_n"], f, t1 - 3 / f, 3) * 1e3
        amps.append(amp)
        emit(f"amp{code}_mv", amp)
        emit(f"d{code}_deg", d[code])
        swings.append(ph.swing_pct(w["t"], w["out_p"], w["out_n"], b.vdd, f, t1 - 3 / f, 3))
    emit("tank_amp_min_mv", min(amps))
    emit("swing_pct", min(swings))
    emit("cov_deg", ph.step_deg(d[0], d63))
    emit("cov_step_deg", ph.step_deg(d[0], d[63]))

    # ripple over 32 cycles at the quadrant ends (finding R16)
    r0 = ph.ripple_pk_pk(track(w, f, *seg[0]))
    r63 = ph.ripple_pk_pk(track(wh, f, *seg_h[63]))
    emit("ripple0_deg", r0)
    emit("ripple63_deg", r63)
    emit("phase_ripple_deg", max(r0, r63))

    # supply
    m = window(w, seg[32][1] - 5 * NS, seg[32][1])
    emit("p_mw", float(np.mean(w["idd"][m])) * b.vdd * 1e3)
    m = window(w, 0.5 * NS, T_EN - 0.1 * NS)
    emit("ipd_ua", float(np.mean(w["idd"][m])) * 1e6)

    # the 1 us power-up's reference, at the same step
    d0_slow = delay(extra["wake0_slow_step"], f, segments(SLOW_REF, f)[0][1])
    emit("d0_slow_step_deg", d0_slow)

    # wake: until the phase stays within 2 deg of code 0's settled phase after a long
    # power-down; from en rising, after a short power-down, and from the end of each supply ramp
    wakes = [wake_ns("wake_long", w, f, T_EN, seg[0][1], d[0]),
             wake_ns("wake_short", wh, f, t_rewake, t_rewake + T_WAKE + TAIL / f, d[0]),
             wake_ns("wake_power_up", extra["powerup0"], f, T_RAMP,
                     T_RAMP + T_WAKE + TAIL / f, d[0]),
             wake_ns("wake_slow_power_up", extra["powerup0_slow"], f, T_RAMP_SLOW,
                     T_RAMP_SLOW + T_WAKE + TAIL / f, d0_slow)]
    emit("wake_ns", max(wakes))

    # settle: the step 0 -> 63 against the separate hold of code 63
    pts = track(w, f, *seg[63])
    emit("settle_cycles", ph.settle_cycles(pts, d63, TOL_DEG, seg[63][0], f))
    return 0


def wake_ns(name, w, f, t_from, t_to, final):
    """Time from t_from until the phase stays within TOL_DEG of final, printed as NAME_ns. A
    record still outside at its end prints its own length, a lower bound, and says so."""
    pts = track(w, f, t_from, t_to)
    try:
        t = ph.settle_time(pts, final, TOL_DEG)
    except ph.PhaseError as e:
        if "not settled" not in str(e):
            raise
        off = abs(ph.wrap180(pts[-1][1] - final)) if pts[-1][1] is not None else float("nan")
        sys.stderr.write(f"whole: {name} not within {TOL_DEG} deg by the end of its record "
                         f"({off:.2f} deg off); its figure is the record's length, a lower "
                         "bound\n")
        t = pts[-1][0]
    value = (t - t_from) / NS
    emit(f"{name}_ns", value)
    return value


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimError, ph.PhaseError) as e:
        sys.stderr.write(f"whole: {e}\n")
        sys.exit(1)
