"""The results table: a good figures file gives a table with each row's verdict; a garbled or
empty one fails."""
import os

from novtank import results

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_table_marks_met_and_missed(tmp_path):
    out = tmp_path / "r.md"
    assert results.main(["x", os.path.join(CASES, "values_good.csv"), str(out), "a test"]) == 0
    text = out.read_text()
    assert "| rotation_min | locked | tt range_lo=0 | 0.074 deg | >= 0.01 | schematic, extracted " \
        "bank | yes |" in text
    assert "| swing | locked | ss_cold range_lo=0 | 12 % of vdd | >= 90 | schematic, " \
        "extracted bank | no |" in text


def test_netlist_kinds(tmp_path):
    # signoff's 'configured' is the extracted layout; a deck without the bank stays schematic
    csv = tmp_path / "v.csv"
    csv.write_text("row,where,value,unit,netlist\nbank_step,tt,10,fF,configured\n"
                   "gm_tail,tt,0.9,mA,schematic\n")
    out = tmp_path / "r.md"
    assert results.main(["x", str(csv), str(out), "t"]) == 0
    text = out.read_text()
    assert "| bank_step | project | tt | 10 fF | >= 8 and <= 14 | extracted | yes |" in text
    assert "| gm_tail | project | tt | 0.9 mA | >= 0.5 | schematic | yes |" in text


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
