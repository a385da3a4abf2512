"""Running ngspice for the command benches: decks around the sign-off header and netlist,
one run folder a bench, one thread a run, and strict reading of what ngspice wrote."""
import os
import re
import subprocess

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

STATIC_PINS = ["q1", "q0", "b5", "b4", "b3", "b2", "b1", "b0", "range_lo",
               "ct3", "ct2", "ct1", "ct0", "rt3", "rt2", "rt1", "rt0", "en"]


class SimError(RuntimeError):
    """A simulation failed or wrote something that cannot be read."""


def env_paths():
    """The sign-off header and netlist this run must include, and its folder."""
    out = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        v = os.environ.get(key)
        if not v:
            raise SimError(f"{key} is not set: run this bench through signoff")
        if not os.path.exists(v):
            raise SimError(f"{key}={v} does not exist")
        out[key] = v
    return out


def env_float(key, default=None):
    v = os.environ.get(key)
    if v is None or v == "":
        if default is None:
            raise SimError(f"{key} is not set")
        return default
    try:
        return float(v)
    except ValueError:
        raise SimError(f"{key}={v!r} is not a number") from None


def includes(paths):
    """The include lines every deck of the IP starts with: header, cells, top, bench models."""
    lines = [f".include {paths['SIGNOFF_HEADER']}", f".include {paths['SIGNOFF_NETLIST']}"]
    for rel in ("cells/novtank.spice", "benches/lib/refclk.spice", "benches/lib/coil.spice",
                "benches/lib/sampler.spice", "benches/lib/pindrv.spice"):
        lines.append(f".include {os.path.join(ROOT, rel)}")
    return "\n".join(lines)


def dut_lines(fclk, tr2080="50p", pin_src=None, supply="{vdd}"):
    """The IP with its bench: reference source, coil, sampler load, pin drivers.

    pin_src maps each static pin to the source text of its level node (DC or PWL); supply is
    the source text of vdd and of the pin drivers' supply."""
    pins = " ".join(STATIC_PINS)
    out = [
        f"Vdd vdd 0 {supply}",
        f"Vdrv vdrv 0 {supply}",
        f"Xref clk_p clk_n ref_p ref_n 0 refclk f={fclk} tr2080={tr2080}",
        f"Xdut vdd 0 clk_p clk_n {pins} tank_p tank_n out_p out_n novtank",
        f"Xcoil tank_p tank_n 0 coil fc={fclk}",
        "Xload out_p out_n 0 sampler",
    ]
    for p in STATIC_PINS:
        out.append(f"Vl_{p} l_{p} 0 {pin_src[p]}")
        out.append(f"Xd_{p} l_{p} {p} vdrv 0 pindrv")
    return "\n".join(out)


def write_spiceinit(folder):
    """The folder's .spiceinit (one thread, the kit's HSPICE compatibility), written once and
    by an atomic rename: an ngspice already starting in the folder reads it while another run
    is started, and a file truncated under it would give that run the wrong settings."""
    path = os.path.join(folder, ".spiceinit")
    if os.path.exists(path):
        with open(path) as f:
            if f.read() == SPICEINIT:
                return
    tmp = f"{path}.{os.getpid()}.tmp"
    with open(tmp, "w") as f:
        f.write(SPICEINIT)
    os.replace(tmp, path)


def start(deck_text, folder, name):
    """Write deck NAME.sp in folder and start ngspice on it in batch mode; returns the job."""
    os.makedirs(folder, exist_ok=True)
    write_spiceinit(folder)
    sp = os.path.join(folder, name + ".sp")
    with open(sp, "w") as f:
        f.write(deck_text)
    log = open(os.path.join(folder, name + ".log"), "w")
    proc = subprocess.Popen(["ngspice", "-b", name + ".sp"], cwd=folder, stdout=log,
                            stderr=subprocess.STDOUT, text=True)
    return proc, log, sp


def finish(job):
    """Wait for a job from start(); return its log text, or raise SimError if it failed."""
    proc, logf, sp = job
    rc = proc.wait()
    logf.close()
    with open(logf.name) as f:
        log = f.read()
    bad = [ln for ln in log.splitlines()
           if re.search(r"(^|\s)(error|fatal)\b|simulation interrupted|timestep too small"
                        r"|no such vector|singular matrix", ln, re.I)
           and not ln.startswith("Warning")]
    if rc != 0 or bad:
        tail = "\n".join(bad[:10] or log.splitlines()[-20:])
        raise SimError(f"ngspice failed on {sp} (exit {rc}):\n{tail}")
    return log


def stop(job):
    """End a job from start() that is no longer wanted, and close its log."""
    proc, logf, _ = job
    if proc.poll() is None:
        proc.kill()
    proc.wait()
    logf.close()


def run(deck_text, folder, name):
    """Run one deck to the end; return its log text."""
    return finish(start(deck_text, folder, name))


def run_all(decks, folder):
    """Run several decks at once, one ngspice process (one thread) each; return their logs
    in order. Every job is waited for; the first failure is raised after all have ended."""
    jobs = [start(text, folder, name) for name, text in decks]
    logs, err = [], None
    for job in jobs:
        try:
            logs.append(finish(job))
        except SimError as e:
            err = err or e
            logs.append(None)
    if err:
        raise err
    return logs


def read_wrdata(path, names):
    """Read a wrdata file of len(names) vectors against one scale; return dict with 't'."""
    if not os.path.exists(path):
        raise SimError(f"{path} is missing: the simulation wrote no data")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as e:
        raise SimError(f"{path} is garbled: {e}") from None
    if data.shape[1] != 2 * len(names):
        raise SimError(f"{path} has {data.shape[1]} columns, expected {2 * len(names)}")
    if data.shape[0] < 2:
        raise SimError(f"{path} holds fewer than two points")
    if not np.all(np.isfinite(data)):
        raise SimError(f"{path} has non-finite values")
    out = {"t": data[:, 0]}
    for i, n in enumerate(names):
        out[n] = data[:, 2 * i + 1]
    return out


def read_echo(log, names):
    """Values printed as 'name = number' in a log; every name must be there, once or more
    (the last one counts)."""
    found = {}
    for ln in log.splitlines():
        m = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", ln)
        if m and m.group(1) in names:
            try:
                found[m.group(1)] = float(m.group(2))
            except ValueError:
                raise SimError(f"unreadable value in line {ln!r}") from None
    missing = [n for n in names if n not in found]
    if missing:
        raise SimError(f"the log lacks {', '.join(missing)}")
    return found


def bits(value, n):
    """value as n bits, most significant first."""
    if not 0 <= value < 2 ** n:
        raise ValueError(f"{value} does not fit {n} bits")
    return [(value >> (n - 1 - k)) & 1 for k in range(n)]


def code_pins(code=0, ct=0, rt=0, range_lo=0, en=1):
    """Levels (0/1) of every static pin for an 8-bit code and the trims."""
    lv = {}
    for name, b in zip(["q1", "q0", "b5", "b4", "b3", "b2", "b1", "b0"], bits(code, 8)):
        lv[name] = b
    for name, b in zip(["ct3", "ct2", "ct1", "ct0"], bits(ct, 4)):
        lv[name] = b
    for name, b in zip(["rt3", "rt2", "rt1", "rt0"], bits(rt, 4)):
        lv[name] = b
    lv["range_lo"] = int(range_lo)
    lv["en"] = int(en)
    return lv
