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


def test_readme_table_takes_the_worst_in_either_order(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"intro\n{results.BEGIN}\nold\n{results.END}\ntail\n")
    for order in ([0.074, 0.5], [0.5, 0.074]):
        csv = tmp_path / "v.csv"
        csv.write_text("row,where,value,unit,netlist\n" + "".join(
            f"rotation_min,tt range_lo={k},{v},deg,schematic\n" for k, v in enumerate(order)))
        assert results.main(["x", str(csv), str(tmp_path / "r.md"), "a test", str(readme)]) == 0
        text = readme.read_text()
        assert "| rotation_min | >= 0.01 deg | 0.074 |" in text
        assert text.startswith("intro\n") and text.endswith("tail\n") and "old" not in text


def test_readme_without_markers_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("no markers\n")
    assert results.main(["x", os.path.join(CASES, "values_good.csv"), str(tmp_path / "r.md"),
                         "t", str(readme)]) == 1
