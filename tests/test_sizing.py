"""Each block's sizing script and its netlist agree: every token the script prints for an
instance stands on that instance's line in cells/BLOCK.spice."""
import glob
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPTS = sorted(glob.glob(os.path.join(ROOT, "sizing", "size_*.py")))


def instance_lines(path):
    """Instance name (lower case) -> list of its lines (continuations joined), one for each
    subcircuit that has an instance of that name."""
    lines = {}
    last = None
    with open(path) as f:
        for raw in f:
            ln = raw.split(";")[0].rstrip("\n")
            if ln.startswith("+") and last:
                lines[last][-1] += " " + ln[1:]
                continue
            s = ln.strip()
            if not s or s.startswith("*") or s.startswith("."):
                last = None
                continue
            last = s.split()[0].lower()
            lines.setdefault(last, []).append(s.split("$")[0])
    return lines


def test_there_are_sizing_scripts():
    assert SCRIPTS, "no sizing/size_*.py"


@pytest.mark.parametrize("script", SCRIPTS, ids=[os.path.basename(s) for s in SCRIPTS])
def test_printed_sizes_match_netlist(script):
    block = re.match(r"size_(\w+)\.py", os.path.basename(script)).group(1)
    cell = os.path.join(ROOT, "cells", f"{block}.spice")
    assert os.path.exists(cell), f"{cell} is missing"
    res = subprocess.run([sys.executable, script], cwd=ROOT, capture_output=True, text=True)
    assert res.returncode == 0, res.stderr
    inst = instance_lines(cell)
    printed = [ln.split() for ln in res.stdout.splitlines()
               if ln.strip() and not ln.startswith("#")]
    assert printed, f"{script} printed no sizes"
    for words in printed:
        name = words[0].lower()
        assert name in inst, f"{script}: {words[0]} is not an instance of {cell}"
        assert len(inst[name]) == 1, f"{script}: {words[0]} names {len(inst[name])} instances"
        tokens = set(inst[name][0].lower().split())
        for kv in words[1:]:
            assert kv.lower() in tokens, f"{words[0]}: {kv} is not on its line in {cell}"
