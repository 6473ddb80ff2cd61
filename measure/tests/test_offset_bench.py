# ------------------------------------------------------------------------------
# test_offset_bench.py  --  tests of the offset bench's deck composition
# ------------------------------------------------------------------------------
import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SPEC = importlib.util.spec_from_file_location("offset_bench", ROOT / "benches" / "offset.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

HEADER = """.lib /kit/cornerMOSlv.lib mos_tt_mismatch
.option seed=3 method=gear reltol=1e-4
.temp 27
.param vdd=1.2
"""


def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt core vdda vss inp inn outp outn\nr1 inp outp 1k\n.ends\n"
                    ".subckt bias vdda vss\nr1 vdda vss 1meg\n.ends\n")
    return path


def test_core_deck_takes_cells_from_netlist(tmp_path):
    text = bench.compose(bench.CORE_DECK, tmp_path / "header.spice", netlist(tmp_path))
    lines = text.splitlines()
    assert lines[0].startswith("honpile")
    assert lines[1] == f".include {tmp_path / 'header.spice'}"
    assert lines[2] == f".include {tmp_path / 'cells.spice'}"
    assert not any(line.lower().startswith(".subckt core ") for line in lines)
    assert any(line.lower().startswith(".subckt filter ") for line in lines)
    assert any(line.lower().startswith(".subckt step_window") for line in lines)
    assert "$ROOT" not in text
    assert not any(line.lower().startswith(".include") and "spice/core.spice" in line for line in lines)


def test_post_deck_keeps_its_measures(tmp_path):
    text = bench.compose(bench.POST_DECK, tmp_path / "header.spice", netlist(tmp_path))
    assert "wrdata offset_post.dat reads outs ins" in text
    assert f"sh {bench.ROOT}/tools/ngspice_cpu.sh" in text


def test_post_seed_is_moved():
    text = bench.post_header(HEADER, "3")
    assert ".option seed=5003 method=gear" in text
    assert text.count("seed=") == 1


def test_no_seed_leaves_header():
    assert bench.post_header(HEADER, "") == HEADER


def test_header_without_seed_fails():
    with pytest.raises(bench.BenchError):
        bench.post_header(".temp 27\n", "3")


def test_missing_settings_fail(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1


def signoff_environment(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text(HEADER)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist(tmp_path)))
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    monkeypatch.setenv("SIGNOFF_CORNER", "typ_1p20V_27C")


def test_decks_run_once_each(tmp_path, monkeypatch):
    decks = []

    def simulate(folder, name, text):
        decks.append((name, text))
        return 10.0

    monkeypatch.setattr(bench, "simulate", simulate)
    monkeypatch.setattr(bench.offset, "main", lambda argv: 0)
    signoff_environment(tmp_path, monkeypatch)
    assert bench.main() == 0
    assert [name for name, _ in decks] == ["core", "post"]
    assert "ngspice CPU time (seconds) = 20.00" in (tmp_path / "run.log").read_text()


def test_both_decks_take_the_common_settings(tmp_path):
    settings = bench.solver_settings()
    assert settings and all(line.startswith(".options") for line in settings)
    for deck in (bench.CORE_DECK, bench.POST_DECK):
        lines = bench.compose(deck, tmp_path / "header.spice", netlist(tmp_path)).splitlines()
        assert set(settings) <= set(lines)
        assert [line for line in lines if line.lower().startswith(".options")] == settings


def test_stopped_core_deck_fails(tmp_path, monkeypatch):
    names = []

    def simulate(folder, name, text):
        names.append(name)
        raise bench.BenchError("core deck: timestep too small")

    monkeypatch.setattr(bench, "simulate", simulate)
    signoff_environment(tmp_path, monkeypatch)
    assert bench.main() == 1
    assert names == ["core"]


def test_stopped_post_deck_fails(tmp_path, monkeypatch):
    names = []

    def simulate(folder, name, text):
        names.append(name)
        if name == "post":
            raise bench.BenchError("post deck: timestep too small")
        return 10.0

    monkeypatch.setattr(bench, "simulate", simulate)
    signoff_environment(tmp_path, monkeypatch)
    assert bench.main() == 1
    assert names == ["core", "post"]


def test_missing_solver_settings_fail(tmp_path, monkeypatch):
    settings = tmp_path / "solver.inc"
    settings.write_text("* no settings\n")
    monkeypatch.setattr(bench, "SOLVER", settings)
    monkeypatch.setattr(bench, "simulate", lambda folder, name, text: 10.0)
    signoff_environment(tmp_path, monkeypatch)
    assert bench.main() == 1


def test_every_corner_of_the_limits_has_a_post_gain():
    limits = (ROOT / "signoff" / "honpile.limits.toml").read_text()
    corners = re.findall(r'(?m)^name\s*=\s*"(\w+)"\s*$', limits.split("[[spec]]")[0])
    assert corners and set(corners) == set(bench.POST_GAIN)
    assert all(5.0 < gain < 12.0 for gain in bench.POST_GAIN.values())


def test_unknown_corner_fails(tmp_path, monkeypatch):
    signoff_environment(tmp_path, monkeypatch)
    monkeypatch.setenv("SIGNOFF_CORNER", "hot_1p50V_125C")
    monkeypatch.setattr(bench, "simulate", lambda folder, name, text: 10.0)
    assert bench.main() == 1
    assert not (tmp_path / "core.sp").exists()


def test_post_deck_reads_zero_input_only():
    text = bench.POST_DECK.read_text()
    assert "let count = 26" in text and "let edge = 16 + k" in text
    assert re.search(r"(?m)^vstp src_p vocm 0$", text) and re.search(r"(?m)^vstn src_n vocm 0$", text)
