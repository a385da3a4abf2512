"""Shared parts of the whole-circuit command benches: the trim search and the records."""
import os
import sys

from . import phase as ph
from . import spice
from .trim import transient_search

CARRIER = {0: 1.25e9, 1: 1.0625e9}
# where the search starts: the codes that the CI run of e04de20 chose; a corner not listed
# starts at START_OTHER
START = {("tt", 0): (2, 14), ("tt", 1): (4, 13), ("ss_cold", 0): (5, 15),
         ("ss_cold", 1): (4, 13), ("ff_hot", 0): (6, 5), ("ff_hot", 1): (8, 0)}
START_OTHER = (2, 10)
NS = 1e-9
T_EN = 2 * NS               # en rises; power-down before it
T_WAKE = 45 * NS            # first code held this long after en before its own cycles count
# the short power-down and the two supply ramps, each followed by T_WAKE and TAIL cycles
T_OFF = 10 * NS
T_RAMP = 10 * NS
T_RAMP_SLOW = 1000 * NS
# the 1 us power-up and its own reference record (code 0 after a long power-down) at a larger
# step, in about half the time (doc/benches.md, simulator settings)
SLOW_STEP = "40p"
TAIL = 8
# the main record: code 0 through the wake and 32 cycles of ripple, the step 0 -> 63 with
# 26 cycles after it (settle needs 25), then code 32 for 16 cycles
SCHEDULE = [(0, 32), (63, 26), (32, 16)]
# the search's shorter records, at a coarser time step (a count of records bounds its cost)
SEARCH = [(0, 4), (63, 12), (32, 12)]
SEARCH_STEP = "10p"
# the judged records' largest step: at tt, ctrim 2, rtrim 10, range 0, 10 ps against 5 ps moved
# the coverage step 0.04 deg, the tank amplitudes 0.1 mV and neither ripple, wake, settle nor
# swing, in 0.6 of the time (doc/benches.md, simulator settings)
RECORD_STEP = "10p"
MAX_RECORDS = 4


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
        self.start = START.get((os.environ.get("SIGNOFF_CORNER", ""), self.range_lo),
                               START_OTHER)

    # ---- trim search on transients ----
    def record(self, name, schedule, ct, rt, tstep=RECORD_STEP):
        """Deck of a record: power-down until T_EN, en rises, then each (code, cycles) of the
        schedule in turn, the first held through the wake too. Returns (deck, segments)."""
        seg = segments(schedule, self.f)
        times = [(0.0 if k == 0 else seg[code][0], code) for k, (code, _) in enumerate(schedule)]
        t_stop = seg[schedule[-1][0]][1]
        return self.tran_deck(name, times, t_stop, ct, rt, en_edges=[T_EN], tstep=tstep), seg

    def hold_rewake(self, name, held, cycles, code, ct, rt):
        """Deck of a long-power-down wake with `held` for T_WAKE and `cycles`, then T_OFF of
        power-down (the code turns to `code` halfway) and a wake with `code` for T_WAKE and TAIL
        cycles. Returns (deck, segments of the first wake, time of the second en rising)."""
        seg = segments([(held, cycles)], self.f)
        t_off = seg[held][1]
        t_on = t_off + T_OFF
        t_stop = t_on + T_WAKE + TAIL / self.f
        deck = self.tran_deck(name, [(0.0, held), (t_off + T_OFF / 2, code)], t_stop, ct, rt,
                              en_edges=[T_EN, t_off, t_on])
        return deck, seg, t_on

    def power_up(self, name, code, ct, rt, ramp=T_RAMP, tstep=RECORD_STEP):
        """Deck of a power-up: vdd, the pin drivers' supply and every high pin (en too) ramp
        linearly from 0 in `ramp` with the clock running, then T_WAKE and TAIL cycles."""
        t_stop = ramp + T_WAKE + TAIL / self.f
        return self.tran_deck(name, [(0.0, code)], t_stop, ct, rt, ramp=ramp, tstep=tstep)

    def evaluate(self, ct, rt):
        """A short record at (ct, rt) for the search (see SEARCH): coverage and asymmetry
        (upper half-range minus lower)."""
        deck, seg = self.record(f"s_ct{ct}_rt{rt}", SEARCH, ct, rt, tstep=SEARCH_STEP)
        w = self.transients([deck])[deck[0]]
        d = {code: delay(w, self.f, seg[code][1]) for code in (0, 32, 63)}
        upper, lower = ph.step_deg(d[32], d[63]), ph.step_deg(d[0], d[32])
        sys.stderr.write(f"trim: ctrim {ct} rtrim {rt}: coverage {upper + lower:.2f} deg, "
                         f"asymmetry {upper - lower:+.2f} deg\n")
        return upper + lower, upper - lower

    def trim(self, extra=(), early=()):
        """Joint search (design review findings R9, R22) on transients of the whole circuit:
        the switched-capacitor reference has no .ac bias point. The main record of the chosen
        pair then runs side by side with the extra decks made by each of extra(ct, rt). Each
        deck of early(ct, rt), a long one, starts at the search's first pair while the search
        runs; it is kept if the search chooses that pair, and run again at the chosen pair
        with the main record if not. Returns (ct, rt, search coverage, centre, the main
        record's waveform, {name: waveform} of the extra and early decks)."""
        jobs = []
        for f in early:
            name, text = f(*self.start)
            jobs.append((f, name, spice.start(text, self.folder, name)))
        try:
            ct, rt, cov, centre, seen = transient_search(self.evaluate, *self.start,
                                                         max_evals=MAX_RECORDS)
        except BaseException:
            for _, _, job in jobs:
                spice.stop(job)
            raise
        sys.stderr.write(f"trim: chose ctrim {ct} rtrim {rt} ({cov:.2f} deg, centre "
                         f"{centre:.2f}) after {len(seen)} records\n")
        self.records = len(seen)
        decks = [self.record("main", SCHEDULE, ct, rt)[0]]
        decks += [f(ct, rt) for f in extra]
        if (ct, rt) != tuple(self.start):
            for f, _, job in jobs:
                spice.stop(job)
                decks.append(f(ct, rt))
            jobs = []
        try:
            ws = self.transients(decks)
        except BaseException:
            for _, _, job in jobs:
                spice.stop(job)
            raise
        for _, name, job in jobs:
            spice.finish(job)
            ws[name] = spice.read_wrdata(os.path.join(self.folder, f"{name}.dat"), VECS)
        return ct, rt, cov, centre, ws.pop("main"), ws

    def tran_deck(self, name, schedule, t_stop, ct, rt, en_edges=None, ramp=None,
                  tstep=RECORD_STEP):
        """Deck of one transient of the trimmed IP. schedule: list of (time_s, code) in
        order, the first at 0. en is 0 until the first of en_edges and toggles at each
        (None: high from the start). ramp: the supply rises from 0 in this time, and every pin
        that starts high rises with it."""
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
                    pwl[p] += [(0.0, 0.0), (ramp, v)] if ramp else [(0.0, v)]
                else:
                    pv = self.vdd if prev[p] else 0.0
                    if pv != v:
                        pwl[p] += [(t, pv), (t + edge, v)]
            prev = lv
        if en_edges is None:
            pwl["en"] = [(0.0, 0.0), (ramp, self.vdd)] if ramp else [(0.0, self.vdd)]
        else:
            level = 0.0
            pwl["en"] = [(0.0, level)]
            for t in en_edges:
                pwl["en"] += [(t, level), (t + edge, self.vdd - level)]
                level = self.vdd - level
        src = {p: "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in pts) + ")"
               for p, pts in pwl.items()}
        supply = f"pwl(0 0 {ramp:.6g} {{vdd}})" if ramp else "{vdd}"
        text = "\n".join([
            f"novtank whole-circuit transient ({name})", spice.includes(self.paths),
            spice.dut_lines(self.f, pin_src=src, supply=supply),
            ".control", "save " + " ".join(VECS[:-1]) + " vdd#branch",
            f"tran {tstep} {t_stop:.6g} 0 {tstep}", "let idd = -i(vdd)",
            f"wrdata {name}.dat " + " ".join(f"v({v})" for v in VECS[:-1]) + " idd",
            ".endc", ".end", ""])
        return name, text

    def transients(self, decks):
        """Run the decks side by side; return their waveforms by name."""
        spice.run_all(decks, self.folder)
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


def segments(schedule, f):
    """{code: (start, end)} of each held code of a record; the first starts after the wake."""
    out, t = {}, T_EN + T_WAKE
    for k, (code, cycles) in enumerate(schedule):
        out[code] = (t, t + cycles / f)
        t += cycles / f
    return out


def window(w, t0, t1):
    m = (w["t"] >= t0) & (w["t"] <= t1)
    if m.sum() < 10:
        raise ph.PhaseError(f"fewer than 10 samples between {t0} and {t1}")
    return m


def emit(name, value):
    """A figure for signoff: 'name = number'."""
    print(f"{name} = {value:.6g}", flush=True)
