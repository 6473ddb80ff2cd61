#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# supply_order.py  --  figures of the supply-order bench
# ------------------------------------------------------------------------------
"""Power-down current, output common mode and ready count of each supply order.

Each case prints its figures as 'name = value' lines. A case with en high
reads the release of the integrators (rst_int falling, the clk edge that the
count of RELEASE_CYCLE reaches) and the highest level of ready. ready rises
READY_CYCLE - RELEASE_CYCLE edges after the release (rtl/sequencer.sv), so
while ready stays low over the run, the edge that raises it is projected from
the release. A ready that rises within the run counts as rising at the last
edge of the run.
"""
import math
import re

PERIOD = 156.25e-6
EDGE_MID = 5e-9
RELEASE_CYCLE = 16
READY_CYCLE = 176

ENABLED = ("out_diff_mv", "out_cm_err_mv", "ready_max_mv", "release_s")
DISABLED = ("out_diff_mv", "out_cm_err_mv", "ready_max_mv", "iq_na", "iq_vddd_na")

LINE = re.compile(r"(?m)^\s*([a-z_]+)\s*=\s*(\S+)\s*$")


class FigureError(Exception):
    """A case printed no usable figure."""


def read_figures(text, names):
    """The named figures among a deck's 'name = value' lines."""
    found = {}
    for name, value in LINE.findall(text):
        if name in names:
            try:
                found[name] = float(value)
            except ValueError:
                raise FigureError(f"{name} = {value} is not a number") from None
            if not math.isfinite(found[name]):
                raise FigureError(f"{name} = {value} is not finite")
    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError(f"no figure {', '.join(missing)}")
    return found


def rising_edges(start, end):
    """Rising clk edges after start, up to and including end."""
    return math.floor((end - EDGE_MID) / PERIOD) - math.floor((start - EDGE_MID) / PERIOD)


def ready_edge(later, end, supply, enabled, disabled):
    """clk edges from the later of en and the supplies to the rise of ready."""
    level = 1e3 * supply / 2
    if enabled["ready_max_mv"] >= level or disabled["ready_max_mv"] >= level:
        return rising_edges(later, end)
    return rising_edges(later, enabled["release_s"]) + READY_CYCLE - RELEASE_CYCLE


def order_figures(order, later, end, supply, enabled, disabled):
    """Figures of one order from its en-high and en-low cases."""
    return {
        f"iq_{order}_na": disabled["iq_na"],
        f"vddd_current_{order}_na": disabled["iq_vddd_na"],
        f"out_cm_err_{order}_mv": disabled["out_cm_err_mv"],
        f"out_diff_{order}_mv": disabled["out_diff_mv"],
        f"out_cm_err_on_{order}_mv": enabled["out_cm_err_mv"],
        f"release_{order}_ms": 1e3 * enabled["release_s"],
        f"ready_edges_{order}": ready_edge(later, end, supply, enabled, disabled),
    }


def worst(figures, orders):
    """The higher current and the earlier ready of all orders."""
    return {
        "iq_na": max(figures[f"iq_{order}_na"] for order in orders),
        "ready_edges": min(figures[f"ready_edges_{order}"] for order in orders),
    }
