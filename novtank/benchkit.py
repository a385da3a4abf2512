"""Shared parts of the whole-circuit command benches: the trim search on transistors (.ac of
the trimmed tank, architecture section 4) and the transient with its measurements."""
import math
import os
import sys

from . import phase as ph
from . import spice
from .trim import BAND, TARGET, find_centre, joint_search

CARRIER = {0: 1.25e9, 1: 1.0625e9}
RT_TYPICAL = 14  # rtrim code of the typical design point (architecture section 4)


class Bench:
    """One run of a command bench: corner, range and folder from signoff's environment."""

    def __init__(self):
        self.paths = spice.env_paths()
        self.folder = self.paths["SIGNOFF_DIR"]
        self.vdd = spice.env_float("SIGNOFF_VDD")
        rl = spice.env_float("SIGNOFF_RANGE_LO", 0.0)
        if rl not in (0.0, 1.0):
            raise spice.SimError(f"SIGNOFF_RANGE_LO={rl} is neither 0 nor 1")
        self.range_lo = int(rl)
        self.f = CARRIER[self.range_lo]
        self.runs = 0

    def level(self, b):
        return f"{self.vdd if b else 0}"

    # ---- trim search on the transistors' small-signal tank phase ----
    def ac_points(self, points, name):
        """Tank phase (deg of delay against the reference) at each (ct, rt, code) point, by
        .ac at the carrier around each point's operating point; one ngspice run."""
        src = {p: "dc 0" for p in spice.STATIC_PINS}
        lines = [f"novtank trim search, {len(points)} .ac points", spice.includes(self.paths),
                 spice.dut_lines(self.f, pin_src=src), ".control"]
        for i, (ct, rt, code) in enumerate(points):
            lv = spice.code_pins(code, ct, rt, self.range_lo, en=1)
            for p in spice.STATIC_PINS:
                lines.append(f"alter vl_{p} = {self.level(lv[p])}")
            lines.append(f"ac lin 1 {self.f} {self.f}")
            lines.append(f"let r{i} = ph((v(tank_p)-v(tank_n))/(v(ref_p)-v(ref_n)))")
            lines.append(f'echo "pt{i} = $&r{i}"')
        lines += [".endc", ".end", ""]
        self.runs += 1
        log = spice.run("\n".join(lines), self.folder, f"{name}")
        vals = spice.read_echo(log, [f"pt{i}" for i in range(len(points))])
        # delay grows as the phase of v(tank)/v(ref) falls
        return [-math.degrees(vals[f"pt{i}"]) for i in range(len(points))]

    def trim(self):
        """Centre by ctrim at the typical rtrim, then the joint search (R9)."""
        pts = [(ct, RT_TYPICAL, code) for ct in range(16) for code in (0, 32, 63)]
        d = self.ac_points(pts, "trim_centre")
        asym = {}
        cov = {}
        for ct in range(16):
            p0, p32, p63 = d[3 * ct: 3 * ct + 3]
            upper = ph.wrap180(p63 - p32)
            lower = ph.wrap180(p32 - p0)
            asym[ct] = upper - lower
            cov[(ct, RT_TYPICAL)] = ph.wrap180(p63 - p0)
        centre = find_centre(lambda c: asym[c])
        rows = {}

        def cov_at(ct, rt):
            if (ct, rt) not in cov:
                if ct not in rows:
                    pts = [(ct, r, code) for r in range(16) for code in (0, 63)]
                    v = self.ac_points(pts, f"trim_ct{ct}")
                    for r in range(16):
                        cov[(ct, r)] = ph.wrap180(v[2 * r + 1] - v[2 * r])
                    rows[ct] = True
            return cov[(ct, rt)]

        ct, rt, c, n = joint_search(cov_at, centre)
        self.cov_ac = cov_at
        self.centre = centre
        sys.stderr.write(f"trim: centre ctrim {centre}, chose ctrim {ct} rtrim {rt}, "
                         f".ac coverage {c:.2f} deg after {n} points in {self.runs} runs\n")
        return ct, rt, c, centre

    def coverage(self, w, hold):
        """Transient coverage: code 63's delay minus code 0's, each over its last cycles."""
        return ph.step_deg(delay(w["c0"], self.f, hold), delay(w["c63"], self.f, hold))

    def confirmed(self, ct, rt, hold):
        """Confirm the .ac choice on transients: codes 0 and 63 each held for hold from the
        operating point (the .ac search sees no large-signal effect, such as the buffer's
        AM-to-PM at a small tank amplitude). Where the transient's coverage lies outside the
        band, the joint search runs again on the .ac surface with the target and band moved by
        the measured offset (transient minus .ac), and the transients run again. Returns (ct,
        rt, waveforms of c0 and c63, coverage, passes); at most two passes."""
        for attempt in (1, 2):
            w = self.transients([self.tran_deck(f"c{code}", [(0.0, code)], hold, ct, rt)
                                 for code in (0, 63)])
            cov_t = self.coverage(w, hold)
            if BAND[0] <= cov_t <= BAND[1] or attempt == 2:
                return ct, rt, w, cov_t, attempt
            off = cov_t - self.cov_ac(ct, rt)
            nct, nrt, _, _ = joint_search(self.cov_ac, self.centre, target=TARGET - off,
                                          band=(BAND[0] - off, BAND[1] - off))
            sys.stderr.write(f"trim: transient coverage {cov_t:.2f} deg at ctrim {ct} rtrim "
                             f"{rt}, {off:+.2f} deg from the .ac; moving to ctrim {nct} "
                             f"rtrim {nrt}\n")
            if (nct, nrt) == (ct, rt):
                return ct, rt, w, cov_t, attempt
            ct, rt = nct, nrt

    # ---- transients ----
    def tran_deck(self, name, schedule, t_stop, ct, rt, en_rise=None, tstep="5p"):
        """Deck of one transient of the trimmed IP. schedule: list of (time_s, code) in
        order, the first at 0; en is 0 until en_rise (None: high from the start). A 5 ps
        step moved the measured delay by 0.08 deg against 2 ps (tt, code 0)."""
        pwl = {p: [] for p in spice.STATIC_PINS}
        edge = 50e-12
        prev = None
        for t, code in schedule:
            lv = spice.code_pins(code, ct, rt, self.range_lo, en=1)
            for p in spice.STATIC_PINS:
                if p == "en":
                    continue
                v = self.vdd if lv[p] else 0.0
                if prev is None:
                    pwl[p].append((0.0, v))
                else:
                    pv = self.vdd if prev[p] else 0.0
                    if pv != v:
                        pwl[p] += [(t, pv), (t + edge, v)]
            prev = lv
        if en_rise is None:
            pwl["en"] = [(0.0, self.vdd)]
        else:
            pwl["en"] = [(0.0, 0.0), (en_rise, 0.0), (en_rise + edge, self.vdd)]
        src = {p: "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in pts) + ")"
               for p, pts in pwl.items()}
        text = "\n".join([
            f"novtank whole-circuit transient ({name})", spice.includes(self.paths),
            spice.dut_lines(self.f, pin_src=src),
            ".control", f"tran {tstep} {t_stop:.6g} 0 {tstep}", "let idd = -i(vdd)",
            f"wrdata {name}.dat " + " ".join(f"v({v})" for v in VECS[:-1]) + " idd",
            ".endc", ".end", ""])
        return name, text

    def transients(self, decks):
        """Run the decks side by side; return their waveforms by name."""
        spice.run_all(decks, self.folder)
        self.runs += len(decks)
        return {name: spice.read_wrdata(os.path.join(self.folder, f"{name}.dat"), VECS)
                for name, _ in decks}


VECS = ["ref_p", "ref_n", "out_p", "out_n", "tank_p", "tank_n", "idd"]


def delay(w, f, t_end, n_cycles=3):
    """Delay of the output behind the reference over the last n whole cycles before t_end."""
    ref = w["ref_p"] - w["ref_n"]
    out = w["out_p"] - w["out_n"]
    return ph.delay_deg(w["t"], ref, out, f, t_end - n_cycles / f, n_cycles)


def track(w, f, t_from, t_to):
    return ph.track(w["t"], w["ref_p"] - w["ref_n"], w["out_p"] - w["out_n"], f, t_from, t_to)


def window(w, t0, t1):
    import numpy as np
    m = (w["t"] >= t0) & (w["t"] <= t1)
    if m.sum() < 10:
        raise ph.PhaseError(f"fewer than 10 samples between {t0} and {t1}")
    return m


def emit(name, value):
    """A figure for signoff: 'name = number'."""
    print(f"{name} = {value:.6g}", flush=True)
