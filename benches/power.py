#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# power.py  --  active power bench: macro deck and sequencer deck
# ------------------------------------------------------------------------------
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import decks  # noqa: E402
from measure import power  # noqa: E402

MACRO_DECK = ROOT / "benches" / "power.sp"
SEQUENCER_DECK = ROOT / "benches" / "sequencer_power.sp"


def main():
    try:
        folder, header, netlist = decks.environment()
    except KeyError as error:
        sys.stderr.write(f"power: {error.args[0]} is not set\n")
        return 1

    try:
        # the extracted core's parallel fingers as one device each
        netlist = decks.reduced(folder, netlist)
        # The two decks run side by side: when signoff's faults check runs
        # this bench alone at the end of CI, the sequencer deck then adds no
        # wall time.
        with ThreadPoolExecutor(max_workers=2) as pool:
            macro = pool.submit(decks.simulate, folder, "macro", decks.compose(MACRO_DECK, header, netlist))
            sequencer = pool.submit(decks.simulate, folder, "sequencer",
                                    decks.compose(SEQUENCER_DECK, header, netlist))
            macro_s = macro.result()
            sequencer_s = sequencer.result()
        figures = power.active((folder / "macro.log").read_text(errors="replace"),
                               (folder / "sequencer.log").read_text(errors="replace"))
    except (decks.BenchError, power.FigureError) as error:
        sys.stderr.write(f"power: {error}\n")
        return 1

    # tools/cputime.py reads the last CPU line of run.log
    (folder / "run.log").write_text(f"macro deck {macro_s:.1f} s, sequencer deck {sequencer_s:.1f} s\n"
                                    f"ngspice CPU time (seconds) = {macro_s + sequencer_s:.2f}\n")
    print("the sequencer's standard cells on transistors, in a deck of their own")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
