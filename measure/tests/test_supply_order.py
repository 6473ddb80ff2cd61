# ------------------------------------------------------------------------------
# test_supply_order.py  --  tests of the supply-order figures
# ------------------------------------------------------------------------------
import pytest

from measure import supply_order as so

LATER = 220e-6
END = 3e-3
ENABLED = {"out_diff_mv": 0.01, "out_cm_err_mv": 0.2, "ready_max_mv": 0.001,
           "release_s": 0.3125e-3 + 15 * so.PERIOD + 20e-9}
DISABLED = {"out_diff_mv": 0.001, "out_cm_err_mv": 0.002, "ready_max_mv": 0.001,
            "iq_na": 8.0, "iq_vddd_na": 1.5}


def log(figures):
    return "Circuit: honpile\n" + "".join(f"{name} = {value}\n" for name, value in figures.items())


def test_figures_read_from_log():
    assert so.read_figures(log(DISABLED), so.DISABLED) == DISABLED


def test_missing_figure_fails():
    text = log({name: value for name, value in ENABLED.items() if name != "release_s"})
    with pytest.raises(so.FigureError):
        so.read_figures(text, so.ENABLED)


def test_garbled_figure_fails():
    with pytest.raises(so.FigureError):
        so.read_figures(log(DISABLED).replace("iq_na = 8.0", "iq_na = 8.0.1"), so.DISABLED)
    with pytest.raises(so.FigureError):
        so.read_figures(log(DISABLED).replace("iq_na = 8.0", "iq_na = nan"), so.DISABLED)


def test_edges_counted_after_start():
    # edges at 0.3125 ms and 0.46875 ms lie after 0.22 ms and up to 0.47 ms
    assert so.rising_edges(LATER, 0.47e-3) == 2
    assert so.rising_edges(0.47e-3, LATER) == -2


def test_ready_projected_from_release():
    # release at the 16th edge after the supplies, ready 160 edges later
    assert so.ready_edge(LATER, END, 1.2, ENABLED, DISABLED) == 176


def test_early_release_gives_early_ready():
    # a count started before the later supply releases four edges early
    early = dict(ENABLED, release_s=ENABLED["release_s"] - 4 * so.PERIOD)
    assert so.ready_edge(LATER, END, 1.2, early, DISABLED) == 172


def test_ready_high_in_run_fails_the_count():
    high = dict(ENABLED, ready_max_mv=1200.0)
    assert so.ready_edge(LATER, END, 1.2, high, DISABLED) == 18
    assert so.ready_edge(LATER, END, 1.2, ENABLED, dict(DISABLED, ready_max_mv=700.0)) == 18


def test_worst_takes_higher_current_and_earlier_ready():
    first = so.order_figures("vdda_first", LATER, END, 1.2, ENABLED, DISABLED)
    second = so.order_figures("vddd_first", LATER, END, 1.2,
                              dict(ENABLED, release_s=ENABLED["release_s"] - so.PERIOD),
                              dict(DISABLED, iq_na=20.0))
    figures = {**first, **second}
    assert so.worst(figures, ["vdda_first", "vddd_first"]) == {"iq_na": 20.0, "ready_edges": 175}
    figures = {**so.order_figures("vdda_first", LATER, END, 1.2, ENABLED, dict(DISABLED, iq_na=30.0)),
               **so.order_figures("vddd_first", LATER, END, 1.2, ENABLED, DISABLED)}
    assert so.worst(figures, ["vdda_first", "vddd_first"])["iq_na"] == 30.0
