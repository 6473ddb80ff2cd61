# ------------------------------------------------------------------------------
# test_power.py  --  tests of the active power sum
# ------------------------------------------------------------------------------
import pytest

from measure import power

MACRO = "Circuit: honpile active power\nmacro_uw = 4.95\nngspice CPU time (seconds) = 238.2\n"
SEQUENCER = "sequencer_na = 11.9\nsequencer_uw = 0.0143\n"


def test_known_sum():
    figures = power.active(MACRO, SEQUENCER)
    assert figures["active_uw"] == pytest.approx(4.9643, abs=1e-9)
    assert figures["sequencer_uw"] == pytest.approx(0.0143, abs=1e-9)


def test_parts_not_swapped():
    figures = power.active(MACRO, "sequencer_uw = 0.5\n")
    assert figures["macro_uw"] == pytest.approx(4.95)
    assert figures["sequencer_uw"] == pytest.approx(0.5)


def test_negative_sequencer_power_fails():
    with pytest.raises(power.FigureError):
        power.active(MACRO, "sequencer_uw = -0.0143\n")


def test_missing_figure_fails():
    with pytest.raises(power.FigureError):
        power.active(MACRO, "sequencer_na = 11.9\n")
    with pytest.raises(power.FigureError):
        power.active("run simulation(s) aborted\n", SEQUENCER)


def test_garbled_or_repeated_figure_fails():
    with pytest.raises(power.FigureError):
        power.active(MACRO.replace("4.95", "4.9.5"), SEQUENCER)
    with pytest.raises(power.FigureError):
        power.active(MACRO + "macro_uw = 5.1\n", SEQUENCER)
