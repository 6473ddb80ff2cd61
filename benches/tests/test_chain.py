# ------------------------------------------------------------------------------
# test_chain.py  --  tests of the chain bench's side runs for chain_small
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import chain  # noqa: E402
import decks  # noqa: E402

LIBS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"

# a corner's header as signoff writes it for a run without samples
HEADER = f"""* typ_1p20V_27C
.lib {LIBS}/cornerMOSlv.lib mos_tt
.lib {LIBS}/cornerMOShv.lib mos_tt
.lib {LIBS}/cornerRES.lib res_typ
.lib {LIBS}/cornerCAP.lib cap_typ
.lib {LIBS}/cornerHBT.lib hbt_typ
.lib {LIBS}/cornerDIO.lib dio_tt
.include {LIBS}/sg13g2_bondpad.lib
.option seed=1 method=gear reltol=1e-4
.temp 27
.param vdd=1.2
"""

# the same corner's header of sample 2, as signoff wrote it in the CI run of
# 2026-12-27, 11:24 UTC (chain_small, typ_1p20V_27C_sample_2)
SAMPLE_2 = f"""* typ_1p20V_27C sample 2
.lib {LIBS}/cornerMOSlv.lib mos_tt_mismatch
.lib {LIBS}/cornerMOShv.lib mos_tt_mismatch
.lib {LIBS}/cornerRES.lib res_typ_mismatch
.lib {LIBS}/cornerCAP.lib cap_typ_mismatch
.lib {LIBS}/cornerHBT.lib hbt_typ_mismatch
.lib {LIBS}/cornerDIO.lib dio_tt
.include {LIBS}/sg13g2_bondpad.lib
.option seed=2 method=gear reltol=1e-4
.temp 27
.param vdd=1.2
"""


def uncommented(text):
    return [line for line in text.splitlines() if not line.startswith("*")]


def test_sample_header_is_signoffs_but_for_comments():
    assert uncommented(chain.sample_header(HEADER, 2)) == uncommented(SAMPLE_2)


def test_sample_header_needs_every_section_and_one_seed():
    with pytest.raises(chain.BenchError):
        chain.sample_header(HEADER.replace(".option seed=1 ", ".option "), 1)
    with pytest.raises(chain.BenchError):
        chain.sample_header("\n".join(line for line in HEADER.splitlines() if "HBT" not in line), 1)


def test_small_points_from_the_rows(tmp_path):
    configuration = tmp_path / "bench.toml"
    configuration.write_text("""
[[spec]]
name = "a"
figure = "chain_small.ready_margin_ms"
samples = 2
corners = ["typ_1p20V_27C"]

[[spec]]
name = "b"
figure = "chain_small.ready_margin_ms"
samples = 3
corners = ["typ_1p20V_27C", "slow_1p08V_0C"]

[[spec]]
name = "c"
figure = "chain.gain_db"
corners = ["fast_1p32V_70C"]
""")
    assert chain.small_points(configuration) == {"typ_1p20V_27C": 3, "slow_1p08V_0C": 3}


def test_small_points_of_the_project():
    assert chain.small_points() == {"typ_1p20V_27C": 2, "slow_1p08V_0C": 2}


def composed(folder, header, netlist, body):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(netlist)
    return "\n".join(["title", f".include {folder / 'header.spice'}", f".include {folder / 'cells.spice'}", *body]) + "\n"


def test_run_small_takes_the_side_run(tmp_path, monkeypatch):
    run = tmp_path / "spec" / "chain_small" / "typ_1p20V_27C_sample_2"
    side = chain.side_folder(tmp_path / "spec" / "chain" / "typ_1p20V_27C", 2)
    monkeypatch.setattr(chain.decks, "compose", lambda deck, header, netlist: composed(
        Path(header).parent, Path(header).read_text(), Path(netlist).read_text(), ["v1 a 0 1", ".end"]))
    composed(run, SAMPLE_2, "* bench chain_small\nr1 a 0 1k\n", [])
    theirs = composed(side, chain.sample_header(HEADER, 2), "* bench chain\nr1 a 0 1k\n", ["v1 a 0 1", ".end"])
    (side / "run.sp").write_text(theirs)
    (side / "run.log").write_text("ngspice CPU time (seconds) = 2300.5\n")
    (side / "chain.dat").write_text("1 2 3\n")
    monkeypatch.setattr(chain.decks, "simulate", lambda *args: pytest.fail("the side run was not taken"))
    assert chain.run_small(run, run / "header.spice", run / "cells.spice", "typ_1p20V_27C", 2) == pytest.approx(2300.5)
    assert (run / "chain.dat").read_text() == "1 2 3\n"
    assert "2300.5" in (run / "run.log").read_text()


def test_run_small_runs_its_deck_on_another_header(tmp_path, monkeypatch):
    run = tmp_path / "spec" / "chain_small" / "typ_1p20V_27C_sample_1"
    side = chain.side_folder(tmp_path / "spec" / "chain" / "typ_1p20V_27C", 1)
    monkeypatch.setattr(chain.decks, "compose", lambda deck, header, netlist: composed(
        Path(header).parent, Path(header).read_text(), Path(netlist).read_text(), ["v1 a 0 1", ".end"]))
    composed(run, SAMPLE_2.replace("seed=2", "seed=1"), "r1 a 0 1k\n", [])
    (side / "run.sp").parent.mkdir(parents=True)
    (side / "run.sp").write_text(composed(side, chain.sample_header(HEADER, 2), "r1 a 0 1k\n", ["v1 a 0 1", ".end"]))
    ran = []
    monkeypatch.setattr(chain.decks, "simulate", lambda folder, name, text: ran.append(name) or 12.0)
    assert chain.run_small(run, run / "header.spice", run / "cells.spice", "typ_1p20V_27C", 1) == 12.0
    assert ran == ["run"]


def test_wait_for_a_stopped_or_ended_side_run(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
    with pytest.raises(chain.BenchError):
        chain.wait_for(tmp_path, poll_s=0)
    (tmp_path / "run.log").write_text("Circuit: honpile\n")
    monkeypatch.setattr(chain.decks, "ngspice_in", lambda folder: False)
    with pytest.raises(chain.BenchError):
        chain.wait_for(tmp_path, poll_s=0)


def test_wait_for_a_side_run_that_ends(tmp_path, monkeypatch):
    polls = []

    def running(folder):
        polls.append(folder)
        if len(polls) == 5:
            (tmp_path / "run.log").write_text("ngspice CPU time (seconds) = 7\n")
            (tmp_path / "chain.dat").write_text("1\n")
        return True

    (tmp_path / "run.log").write_text("Circuit: honpile\n")
    monkeypatch.setattr(chain.decks, "ngspice_in", running)
    assert chain.wait_for(tmp_path, poll_s=0) == 7.0
    assert decks.peer_done(tmp_path, "chain.dat") == 7.0


def test_side_runs_only_in_a_whole_sign_off(tmp_path):
    assert chain.under_sim(tmp_path / "build" / "signoff" / "honpile.sim.chain" / "spec" / "chain" / "typ_1p20V_27C")
    assert not chain.under_sim(tmp_path / "build" / "signoff" / "honpile" / "spec" / "chain" / "typ_1p20V_27C")
