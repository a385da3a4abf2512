"""Command bench `whole`: the trim search, then transients of the trimmed circuit.

Transients, side by side where they can be (one ngspice thread each):
  c0, c63: the code held from the operating point with en high, the fully recovered state;
         they confirm the trim choice (coverage in the band) or move it once;
  then wake: disabled, en rises (code 0), then code 0 -> 63 (all six bits at once);
  and c32: code 32 held from the operating point.
Prints, as 'name = number' for signoff: ctrim_code, rtrim_code, ctrim_centre, cov_ac_deg (the
search's .ac coverage at the codes chosen), trim_passes (1, or 2 where the transient's
coverage moved the trim codes once), ipd_ua, wake_ns (until the phase stays within 2 deg of the recovered
code-0 phase), wake_drift_deg (code-0 phase at the end of the wake record minus the recovered
one), cov_deg (recovered code 63 minus recovered code 0), cov_wake_deg (the same inside the wake
record), settle_cycles, swing_pct (worst output of codes 0, 32, 63), p_mw (code 32),
amp0_mv, amp32_mv, amp63_mv (tank amplitude, mV pk differential), d0_deg, d32_deg, d63_deg.
The model agreement (model_err_deg) needs the Verilog-A model and is not printed here.
Exits non-zero when a simulation fails or its data cannot be read.
"""
import sys

import numpy as np

from . import phase as ph
from .benchkit import Bench, delay, emit, track, window
from .spice import SimError

NS = 1e-9
T_EN = 3 * NS       # en rises
T_63 = 45 * NS      # code 0 -> 63
T_WEND = 56 * NS
T_HOLD = 12 * NS    # the held codes
TOL_DEG = 2.0


def swing(w, vdd, t0, t1):
    m = window(w, t0, t1)
    return min((w[n][m].max() - w[n][m].min()) / vdd * 100 for n in ("out_p", "out_n"))


def main():
    b = Bench()
    ct, rt, cov_ac, centre = b.trim()
    f = b.f

    ct, rt, w, _, passes = b.confirmed(ct, rt, T_HOLD)
    w.update(b.transients([
        b.tran_deck("wake", [(0.0, 0), (T_63, 63)], T_WEND, ct, rt, en_rise=T_EN),
        b.tran_deck("c32", [(0.0, 32)], T_HOLD, ct, rt)]))
    emit("ctrim_code", ct)
    emit("rtrim_code", rt)
    emit("ctrim_centre", centre)
    emit("cov_ac_deg", b.cov_ac(ct, rt))
    emit("trim_passes", passes)
    d, sw = {}, []
    for code in (0, 32, 63):
        wc = w[f"c{code}"]
        d[code] = delay(wc, f, T_HOLD)
        t0 = T_HOLD - 3 / f
        sw.append(swing(wc, b.vdd, t0, T_HOLD))
        emit(f"amp{code}_mv", ph.amplitude(wc["t"], wc["tank_p"] - wc["tank_n"], f, t0, 3) * 1e3)
        emit(f"d{code}_deg", d[code])
    emit("swing_pct", min(sw))
    n = int(5 * NS * f)
    m = window(w["c32"], T_HOLD - n / f, T_HOLD)
    emit("p_mw", float(np.mean(w["c32"]["idd"][m])) * b.vdd * 1e3)
    emit("cov_deg", ph.step_deg(d[0], d[63]))
    ww = w["wake"]
    m = window(ww, 0.5 * NS, T_EN - 0.1 * NS)
    emit("ipd_ua", float(np.mean(ww["idd"][m])) * 1e6)
    pts = track(ww, f, T_EN, T_63)
    try:
        emit("wake_ns", (ph.settle_time(pts, d[0], TOL_DEG) - T_EN) / NS)
    except ph.PhaseError:
        sys.stderr.write("wake: not within 2 deg of the recovered phase by the code step; "
                         "printing the record length\n")
        emit("wake_ns", (T_63 - T_EN) / NS)
    dw0 = delay(ww, f, T_63)
    dw63 = delay(ww, f, T_WEND)
    emit("wake_drift_deg", ph.wrap180(dw0 - d[0]))
    emit("cov_wake_deg", ph.step_deg(dw0, dw63))
    pts = track(ww, f, T_63, T_WEND)
    try:
        emit("settle_cycles", (ph.settle_time(pts, dw63, TOL_DEG) - T_63) * f)
    except ph.PhaseError:
        sys.stderr.write("settle: not within 2 deg by the end; printing the record length\n")
        emit("settle_cycles", (T_WEND - T_63) * f)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimError, ph.PhaseError) as e:
        sys.stderr.write(f"whole: {e}\n")
        sys.exit(1)
