"""`make rotate`: the rotation bench at tt, then its plot in build/.

It succeeds whenever the bench ran to its figures, even where a row misses (signoff sim exits 1
then too), and fails on a crash or missing data: the printed row lines and the rotation.csv of
both ranges decide, not the exit status alone."""
import glob
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = os.path.join(ROOT, "build", "signoff", "novtank.sim.rotation", "spec")
ROWS = ("rotation_min", "rotation_max")


def main():
    start = time.monotonic()
    proc = subprocess.run(["signoff", "sim", "signoff/novtank.toml", "rotation", "--corner", "tt"],
                          cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(proc.stdout)
    sys.stderr.write(proc.stderr)
    printed = {m.group(1): m.group(2) for m in
               re.finditer(r"^row (\w+), (met|missed) on the", proc.stdout, re.M)}
    absent = [r for r in ROWS if r not in printed]
    csvs = glob.glob(os.path.join(SPEC, "**", "rotation.csv"), recursive=True)
    minutes = (time.monotonic() - start) / 60
    if absent or len(csvs) < 2:
        sys.stderr.write(f"rotate: the bench did not run to its figures (exit {proc.returncode}; "
                         f"rows without a figure: {', '.join(absent) or 'none'}; "
                         f"{len(csvs)} of 2 rotation.csv)\n")
        return 1
    out = os.path.join(ROOT, "build", "rotation.png")
    rc = subprocess.run([sys.executable, "-m", "novtank.plot_rotation", SPEC, out,
                         "signoff sim rotation --corner tt"], cwd=ROOT).returncode
    print(f"rotate: rows {', '.join(f'{r} {v}' for r, v in printed.items())}; "
          f"run time {minutes:.1f} min")
    return rc


if __name__ == "__main__":
    sys.exit(main())
