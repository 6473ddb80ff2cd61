#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# supply_order.py  --  supply-order bench: both orders, en high and en low
# ------------------------------------------------------------------------------
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import decks  # noqa: E402
from measure import supply_order  # noqa: E402

DECK = ROOT / "benches" / "supply_order.sp"
RAMP = 20e-6
CASE = re.compile(r"(?m)^\.param vdda_at = (\S+) vddd_at = (\S+) en_level = \S+ clk_stop = (\S+) tstop = (\S+)$")

UNITS = {"u": 1e-6, "m": 1e-3}


def seconds(word):
    if word[-1] in UNITS:
        return float(word[:-1]) * UNITS[word[-1]]
    return float(word)


def cases(text):
    """Each order's two cases, the deck's case line for the first order swapped for the second."""
    match = CASE.search(text)
    if not match:
        raise decks.BenchError("the deck holds no case line")
    first, second, clk_stop, tstop = match.groups()
    if seconds(first) >= seconds(second):
        raise decks.BenchError("the deck's case line does not start vdda first")
    later = seconds(second) + RAMP
    for order, vdda_at, vddd_at in (("vdda_first", first, second), ("vddd_first", second, first)):
        starts = f".param vdda_at = {vdda_at} vddd_at = {vddd_at}"
        yield order, later, seconds(tstop), {
            "on": text.replace(match[0], f"{starts} en_level = 1 clk_stop = 1 tstop = {tstop}"),
            "off": text.replace(match[0], f"{starts} en_level = 0 clk_stop = {clk_stop} tstop = {tstop}"),
        }


def main():
    try:
        folder, header, netlist = decks.environment()
    except KeyError as error:
        sys.stderr.write(f"supply_order: {error.args[0]} is not set\n")
        return 1
    supply = float(re.search(r"(?m)^\.param vddd=(\S+)", header.read_text())[1])

    figures, total, orders = {}, 0.0, []
    try:
        # the extracted core's parallel fingers as one device each
        text = decks.compose(DECK, header, decks.reduced(folder, netlist))
        runs = list(cases(text))

        # The four decks run side by side: signoff starts this bench among
        # the last of CI, when most cores have nothing left to run.
        with ThreadPoolExecutor(max_workers=4) as pool:
            jobs = {(order, state): pool.submit(decks.simulate, folder, f"{order}_{state}", texts[state])
                    for order, _, _, texts in runs for state in ("on", "off")}
            for job in jobs.values():
                total += job.result()

        for order, later, end, _ in runs:
            results = {}
            for state, names in (("on", supply_order.ENABLED), ("off", supply_order.DISABLED)):
                log = (folder / f"{order}_{state}.log").read_text(errors="replace")
                results[state] = supply_order.read_figures(log, names)
            figures.update(supply_order.order_figures(order, later, end, supply, results["on"], results["off"]))
            orders.append(order)
    except (decks.BenchError, supply_order.FigureError) as error:
        sys.stderr.write(f"supply_order: {error}\n")
        return 1

    # tools/cputime.py reads the last CPU line of run.log
    (folder / "run.log").write_text(f"ngspice CPU time (seconds) = {total:.2f}\n")
    figures.update(supply_order.worst(figures, orders))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
