"""The results table: a good figures file gives a table with each row's verdict; a garbled or
empty one fails."""
import os

from novtank import results

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_table_marks_met_and_missed(tmp_path):
    out = tmp_path / "r.md"
    assert results.main(["x", os.path.join(CASES, "values_good.csv"), str(out), "a test"]) == 0
    text = out.read_text()
    assert "| rotation_min | locked | tt range_lo=0 | 0.074 deg | >= 0.01 | schematic | yes |" \
        in text
    assert "| swing | locked | ss_cold range_lo=0 | 12 % of vdd | >= 90 | schematic | no |" \
        in text


def test_garbled_or_empty_fails(tmp_path):
    out = tmp_path / "r.md"
    assert results.main(["x", os.path.join(CASES, "values_garbled.csv"), str(out), "t"]) == 1
    assert results.main(["x", os.path.join(CASES, "values_empty.csv"), str(out), "t"]) == 1
    assert results.main(["x", os.path.join(CASES, "no_such.csv"), str(out), "t"]) == 1
