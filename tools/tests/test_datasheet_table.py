# ------------------------------------------------------------------------------
# test_datasheet_table.py  --  tests of the datasheet row table
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from tools import datasheet_table as dt

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases"


def write_sheet(tmp_path):
    sheet = tmp_path / "sheet.md"
    sheet.write_text(f"# Sheet\n\n{dt.BEGIN}\nold\n{dt.END}\n\nTail.\n")
    return sheet


def test_known_table(tmp_path):
    sheet = write_sheet(tmp_path)
    assert dt.main([str(CASES / "datasheet_values.csv"), str(sheet),
                    "--config", str(CASES / "datasheet_rows.toml")]) == 0
    text = sheet.read_text()
    assert "old" not in text and text.endswith("Tail.\n")
    gain = next(line for line in text.splitlines() if line.startswith("| gain "))
    offset = next(line for line in text.splitlines() if line.startswith("| offset "))
    # 64 dB at fast misses the 63 dB limit
    assert gain.split(" | ")[2:7] == ["60.5", "", "", "64", "missed"]
    assert "at least 57, at most 63 dB" in gain
    # samples give a range, lowest first whatever their order
    assert offset.split(" | ")[2] == "1.5 to 2.5"
    assert " met " in offset


def test_limits_in_both_orders():
    row = {"min": 1.0, "max": 2.0}
    assert dt.status(row, {"a": [1.5, 2.5]}) == "missed"
    assert dt.status(row, {"a": [2.5, 1.5]}) == "missed"
    assert dt.status(row, {"a": [0.5]}) == "missed"
    assert dt.status(row, {}) == "not measured"


def test_garbled_values_fail(tmp_path):
    bad = tmp_path / "values.csv"
    bad.write_text("row,where,value\ngain,typ_1p20V_27C,sixty\n")
    sheet = write_sheet(tmp_path)
    assert dt.main([str(bad), str(sheet), "--config", str(CASES / "datasheet_rows.toml")]) == 1
    assert "old" in sheet.read_text()


def test_missing_columns_and_markers_fail(tmp_path):
    bad = tmp_path / "values.csv"
    bad.write_text("name,value\ngain,60\n")
    sheet = write_sheet(tmp_path)
    assert dt.main([str(bad), str(sheet), "--config", str(CASES / "datasheet_rows.toml")]) == 1
    plain = tmp_path / "plain.md"
    plain.write_text("# no markers\n")
    assert dt.main([str(CASES / "datasheet_values.csv"), str(plain),
                    "--config", str(CASES / "datasheet_rows.toml")]) == 1
    with pytest.raises(dt.TableError):
        dt.replace_between("x", "y")
