# ------------------------------------------------------------------------------
# test_crossings.py  --  tests of the crossings runner
# ------------------------------------------------------------------------------
import os

import pytest

from tools import crossings

MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"

DECK = f"""* run at ss, 1.32 V, 0 C, res wcs, cap wcs, hbt wcs
.lib {MODELS}/cornerMOSlv.lib mos_ss
.lib {MODELS}/cornerMOShv.lib mos_ss
.lib {MODELS}/cornerRES.lib res_wcs
.lib {MODELS}/cornerCAP.lib cap_wcs
.lib {MODELS}/cornerHBT.lib hbt_wcs
.lib {MODELS}/cornerDIO.lib dio_ss
.option seed=1 method=gear reltol=1e-4
.temp 0
.param vdd=1.32
.param vddd=1.32
.include cells.spice
vdda vdda 0 {{vdd}}
.control
echo "iref_na = 1"
.endc
.param vdd=1.32
.param vddd=1.32
.end
"""

EXPECTED = f"""* run at ss, 1.08 V, 0 C, res bcs, cap bcs, vddd 1.08 V
.lib {MODELS}/cornerMOSlv.lib mos_ss
.lib {MODELS}/cornerMOShv.lib mos_ss
.lib {MODELS}/cornerRES.lib res_bcs
.lib {MODELS}/cornerCAP.lib cap_bcs
.lib {MODELS}/cornerHBT.lib hbt_wcs
.lib {MODELS}/cornerDIO.lib dio_ss
.option seed=1 method=gear reltol=1e-4
.temp 0
.param vdd=1.08
.param vddd=1.08
.include cells.spice
vdda vdda 0 {{vdd}}
.control
echo "iref_na = 1"
.endc
.param vdd=1.08
.param vddd=1.08
.end
"""


def source(folder, deck=DECK):
    folder.mkdir()
    (folder / "run.sp").write_text(deck)
    (folder / "cells.spice").write_text("* cells\n")
    return folder


def fake_ngspice(folder, monkeypatch, script):
    binary = folder / "bin"
    binary.mkdir()
    (binary / "ngspice").write_text("#!/bin/sh\n" + script)
    (binary / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{binary}{os.pathsep}{os.environ['PATH']}")


# ------------------------------------------------------------------ header

def test_header_known_answer():
    assert crossings.retarget(DECK, "ss", "bcs", "bcs", 0, 1.08, 1.08) == EXPECTED


def test_header_temperature_and_process():
    deck = crossings.retarget(DECK, "ff", "wcs", "wcs", 70, 1.32, 1.08)
    assert ".lib {}/cornerMOSlv.lib mos_ff\n".format(MODELS) in deck
    assert ".lib {}/cornerMOShv.lib mos_ff\n".format(MODELS) in deck
    assert ".temp 70\n" in deck
    assert deck.count(".param vdd=1.32\n") == 2
    assert deck.count(".param vddd=1.08\n") == 2
    assert "vdda vdda 0 {vdd}\n" in deck


@pytest.mark.parametrize("line", [".temp 0\n", f".lib {MODELS}/cornerCAP.lib cap_wcs\n",
                                  ".param vddd=1.32\n"])
def test_header_line_missing_fails(line):
    with pytest.raises(crossings.DeckError):
        crossings.retarget(DECK.replace(line, ""), "ss", "bcs", "bcs", 0, 1.08, 1.08)


def test_header_line_twice_fails():
    with pytest.raises(crossings.DeckError):
        crossings.retarget(DECK.replace(".temp 0\n", ".temp 0\n.temp 27\n"),
                           "ss", "bcs", "bcs", 0, 1.08, 1.08)


# ------------------------------------------------------------------ logs

def test_log_figures_read(tmp_path):
    (tmp_path / "run.log").write_text("No. of Data Rows : 3\niref_na = 74.79\n"
                                      "time_us = 102\nngspice CPU time (seconds) = 0.81\n")
    figures, problems = crossings.judge_logs(tmp_path, ["iref_na", "time_us"])
    assert figures == {"iref_na": 74.79, "time_us": 102.0, "cpu_s": 0.81}
    assert problems == []


def test_log_missing_figure_fails(tmp_path):
    (tmp_path / "run.log").write_text("iref_na = 74.79\n")
    _, problems = crossings.judge_logs(tmp_path, ["iref_na", "time_us"])
    assert problems == ["time_us missing"]


def test_log_garbled_figure_fails(tmp_path):
    (tmp_path / "run.log").write_text("iref_na = nan\ntime_us = 1.2.3\n")
    _, problems = crossings.judge_logs(tmp_path, ["iref_na", "time_us"])
    assert problems == ["iref_na = nan", "time_us missing"]


def test_log_with_stop_fails(tmp_path):
    (tmp_path / "run.log").write_text("doAnalyses: TRAN:  Timestep too small\niref_na = 1\n")
    _, problems = crossings.judge_logs(tmp_path, ["iref_na"])
    assert len(problems) == 1 and "Timestep too small" in problems[0]


def test_no_log_fails(tmp_path):
    assert crossings.judge_logs(tmp_path, ["iref_na"]) == ({}, ["no run.log"])


# ------------------------------------------------------------------ runner

ARGS = ["--mos", "ss", "--res", "bcs", "--cap", "bcs", "--temp", "0", "--vdd", "1.08",
        "--vddd", "1.08"]


def test_runner_passes_with_figures(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 'echo "iref_na = 80"\n')
    folder = source(tmp_path / "source")
    assert crossings.main(["derive", str(folder), str(tmp_path / "out")] + ARGS) == 0
    assert (tmp_path / "out" / "run.sp").read_text() == EXPECTED
    assert (tmp_path / "out" / "cells.spice").is_file()
    assert "psp103.osdi" in (tmp_path / "out" / ".spiceinit").read_text()


def test_runner_fails_when_ngspice_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 'echo "iref_na = 80"\nexit 1\n')
    folder = source(tmp_path / "source")
    assert crossings.main(["derive", str(folder), str(tmp_path / "out")] + ARGS) == 1


def test_runner_fails_without_figure(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'No. of Data Rows : 3'\n")
    folder = source(tmp_path / "source")
    assert crossings.main(["derive", str(folder), str(tmp_path / "out")] + ARGS) == 1


def test_runner_fails_without_deck(tmp_path):
    (tmp_path / "source").mkdir()
    assert crossings.main(["derive", str(tmp_path / "source"), str(tmp_path / "out")] + ARGS) == 2


def test_runner_fails_on_garbled_deck(tmp_path):
    folder = source(tmp_path / "source", DECK.replace(".temp 0\n", ""))
    assert crossings.main(["derive", str(folder), str(tmp_path / "out")] + ARGS) == 2


def test_runner_fails_without_included_file(tmp_path):
    folder = source(tmp_path / "source")
    (folder / "cells.spice").unlink()
    assert crossings.main(["derive", str(folder), str(tmp_path / "out")] + ARGS) == 2
