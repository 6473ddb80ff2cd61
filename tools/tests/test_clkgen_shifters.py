# ------------------------------------------------------------------------------
# test_clkgen_shifters.py  --  the shifter row of clkgen.sch is up to date
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "cells" / "clkgen_shifters.py"
SHEET = ROOT / "cells" / "clkgen.sch"


def shifter_lines():
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, check=True)
    return result.stdout.splitlines()


def test_sheet_holds_the_script_output_in_one_piece():
    typed = shifter_lines()
    sheet = SHEET.read_text().splitlines()
    start = sheet.index(typed[0])
    assert sheet[start:start + len(typed)] == typed


def test_row_holds_five_shifters_with_one_series_device_and_four_inverters():
    devices = [line for line in shifter_lines() if line.startswith("C {sg13g2_pr/")]
    assert len(devices) == 5 * 7 + 1 + 4 * 2
    names = {line.split("name=")[1].split()[0] for line in devices}
    assert {"MI3S", "MK9", "MK11", "MC9", "MR9"} <= names
    assert not {"MK3S", "ME3S", "MC3S", "MR3S", "ME9", "MI9", "MR11"} & names
