#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# deck.py  --  one deck on the extracted core with merged fingers, then its
#              measurement script
# ------------------------------------------------------------------------------
# The benches that hold the whole macro run as signoff commands through this
# script, so that their deck takes the run's netlist with the parallel fingers
# of the extracted core merged (tools/fingers.py); signoff would hand a deck
# bench the netlist as extracted. The deck runs in $SIGNOFF_DIR as run.sp, the
# figures that it prints itself ('name = number') are printed again here, and
# the measurement script, if one is given, runs after it from the project's
# root, as signoff's post script did.
#
#   python3 benches/deck.py DECK [SCRIPT ARGUMENTS...]
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import decks  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def figures(log):
    """The 'name = number' lines of a deck's log, as the deck printed them."""
    return [line.strip() for line in log.splitlines() if FIGURE.match(line)]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        sys.stderr.write("usage: deck.py DECK [SCRIPT ARGUMENTS...]\n")
        return 2
    deck, script = ROOT / argv[0], argv[1:]
    try:
        folder, header, netlist = decks.environment()
    except KeyError as error:
        sys.stderr.write(f"deck: {error.args[0]} is not set\n")
        return 1
    try:
        merged = decks.reduced(folder, netlist)
        seconds = decks.simulate(folder, "run", decks.compose(deck, header, merged))
    except decks.BenchError as error:
        sys.stderr.write(f"deck: {error}\n")
        return 1
    return report(folder, seconds, script)


def report(folder, seconds, script):
    """Print the merge of the fingers, the deck's CPU time and its figures, then
    run the measurement script from the project's root; its exit code."""
    print((Path(folder) / "fingers.log").read_text().strip())
    print(f"CPU time: {seconds:.1f} s")
    for line in figures((Path(folder) / "run.log").read_text(errors="replace")):
        print(line)
    sys.stdout.flush()
    if script:
        return subprocess.run(script, cwd=ROOT).returncode
    return 0


if __name__ == "__main__":
    sys.exit(main())
