# ------------------------------------------------------------------------------
# test_supply_order_bench.py  --  tests of the supply-order bench's cases
# ------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SPEC = importlib.util.spec_from_file_location("supply_order_bench", ROOT / "benches" / "supply_order.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt core vdda vss inp inn outp outn\nr1 inp outp 1k\n.ends\n")
    return path


def test_deck_takes_levels_of_the_top(tmp_path):
    text = bench.decks.compose(bench.DECK, tmp_path / "header.spice", netlist(tmp_path))
    lines = [line.lower() for line in text.splitlines()]
    assert not any(line.startswith(".subckt core ") for line in lines)
    assert any(line.startswith(".subckt filter ") for line in lines)
    assert any(line.startswith(".subckt honpile ") for line in lines)
    assert not any(line.startswith(".include") and "core.spice" in line for line in lines)
    assert "$ROOT" not in text


def test_cases_swap_orders_and_enable(tmp_path):
    text = bench.decks.compose(bench.DECK, tmp_path / "header.spice", netlist(tmp_path))
    cases = list(bench.cases(text))
    assert [order for order, *_ in cases] == ["vdda_first", "vddd_first"]
    first, second = cases
    assert first[1] == pytest.approx(220e-6) and second[1] == pytest.approx(220e-6)
    assert ".param vdda_at = 0 vddd_at = 200u en_level = 1 clk_stop = 1 tstop = 3m" in first[3]["on"]
    assert ".param vdda_at = 200u vddd_at = 0 en_level = 0 clk_stop = 2m tstop = 3m" in second[3]["off"]


def test_deck_without_case_line_fails():
    with pytest.raises(bench.decks.BenchError):
        list(bench.cases("honpile\n.param vdda_at = 0\n"))


def test_case_line_with_vddd_first_fails():
    with pytest.raises(bench.decks.BenchError):
        list(bench.cases(".param vdda_at = 200u vddd_at = 0 en_level = 0 clk_stop = 2m tstop = 3m\n"))
