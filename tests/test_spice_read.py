"""Tests of the strict readers of what ngspice writes: good, truncated, garbled, missing."""
import os

import pytest

from novtank import spice

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_good_wrdata():
    d = spice.read_wrdata(os.path.join(CASES, "good.dat"), ["a", "b"])
    assert list(d["a"]) == [0.9, 0.91, 0.92]
    assert list(d["b"]) == [0.8, 0.81, 0.82]


def test_truncated_wrdata_fails():
    with pytest.raises(spice.SimError, match="columns"):
        spice.read_wrdata(os.path.join(CASES, "truncated.dat"), ["a", "b"])


def test_garbled_wrdata_fails():
    with pytest.raises(spice.SimError, match="garbled"):
        spice.read_wrdata(os.path.join(CASES, "garbled.dat"), ["a", "b"])


def test_missing_wrdata_fails():
    with pytest.raises(spice.SimError, match="missing"):
        spice.read_wrdata(os.path.join(CASES, "no_such.dat"), ["a"])


def test_echo_reader():
    log = "noise\npt0 = -1.5e-01\npt1 = 2\nCircuit: x\n"
    v = spice.read_echo(log, ["pt0", "pt1"])
    assert v == {"pt0": -0.15, "pt1": 2.0}
    with pytest.raises(spice.SimError, match="lacks pt2"):
        spice.read_echo(log, ["pt0", "pt2"])


def test_code_pins_bits():
    lv = spice.code_pins(code=0b10_000101, ct=9, rt=14, range_lo=1, en=1)
    assert (lv["q1"], lv["q0"]) == (1, 0)
    assert [lv[f"b{k}"] for k in range(5, -1, -1)] == [0, 0, 0, 1, 0, 1]
    assert [lv[f"ct{k}"] for k in range(3, -1, -1)] == [1, 0, 0, 1]
    assert [lv[f"rt{k}"] for k in range(3, -1, -1)] == [1, 1, 1, 0]
    with pytest.raises(ValueError):
        spice.code_pins(code=256)


def test_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SimError, match="SIGNOFF_HEADER"):
        spice.env_paths()


def test_spiceinit_written_once(tmp_path):
    spice.write_spiceinit(str(tmp_path))
    p = tmp_path / ".spiceinit"
    assert p.read_text() == spice.SPICEINIT
    before = p.stat().st_mtime_ns
    spice.write_spiceinit(str(tmp_path))
    assert p.stat().st_mtime_ns == before  # not rewritten under a running ngspice
    assert not list(tmp_path.glob("*.tmp"))
