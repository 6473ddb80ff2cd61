# ------------------------------------------------------------------------------
# test_deck_bench.py  --  tests of benches/deck.py, which runs the macro decks
# ------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SPEC = importlib.util.spec_from_file_location("deck_bench", ROOT / "benches" / "deck.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
running             =  -1.104059e-08 from=  5.500000e-03 to=  7.400479e-03
outd                =  2.215218e-07
iq_na = 11.0406
pd_vbp_na = 2.49905E-06
Total iterations = 46123
ngspice CPU time (seconds) = 478.53
"""


def test_figures_are_the_decks_own_lines():
    assert bench.figures(LOG) == ["outd                =  2.215218e-07", "iq_na = 11.0406",
                                  "pd_vbp_na = 2.49905E-06"]


def test_missing_settings_fail(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main(["benches/chain.sp"]) == 1


def test_no_deck_is_a_usage_error():
    assert bench.main([]) == 2


def test_stopped_deck_fails(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text(".temp 27\n")
    (tmp_path / "cells.spice").write_text(".subckt core a b\nr1 a b 1k\n.ends\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))

    def simulate(folder, name, text):
        raise bench.decks.BenchError("run deck: timestep too small")

    monkeypatch.setattr(bench.decks, "simulate", simulate)
    assert bench.main(["benches/powerdown.sp"]) == 1
    assert (tmp_path / "cells_merged.spice").is_file()
