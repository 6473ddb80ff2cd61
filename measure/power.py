#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# power.py  --  active power of the macro and of its sequencer on transistors
# ------------------------------------------------------------------------------
"""Add the sequencer's own power to the macro's.

The macro deck takes the sequencer as XSPICE digital models, which draw no
supply current, so its figure macro_uw holds every block but the sequencer.
The sequencer deck runs the sequencer's standard cells on transistors and
prints their vddd power as sequencer_uw.
"""
import math
import re

LINE = re.compile(r"(?m)^\s*([a-z_]+)\s*=\s*(\S+)\s*$")


class FigureError(Exception):
    """A deck printed no usable figure."""


def figure(text, name):
    values = [value for key, value in LINE.findall(text) if key == name]
    if len(values) != 1:
        raise FigureError(f"{len(values)} lines '{name} = ...' where one was expected")
    try:
        value = float(values[0])
    except ValueError:
        raise FigureError(f"{name} = {values[0]} is not a number") from None
    if not math.isfinite(value):
        raise FigureError(f"{name} = {values[0]} is not finite")
    return value


def active(macro_text, sequencer_text):
    """Active power in uW, with its two parts."""
    macro = figure(macro_text, "macro_uw")
    sequencer = figure(sequencer_text, "sequencer_uw")
    # both decks print power drawn from the supplies, so a negative figure is
    # a sign slip, not a gain
    for name, value in (("macro_uw", macro), ("sequencer_uw", sequencer)):
        if value <= 0:
            raise FigureError(f"{name} = {value:g} is not power drawn from the supplies")
    return {"active_uw": macro + sequencer, "macro_uw": macro, "sequencer_uw": sequencer}
