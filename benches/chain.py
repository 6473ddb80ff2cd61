#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# chain.py  --  the chain and chain_small benches: whole-macro wake-ups on the
#               merged core, and chain_small's samples started beside the chain
# ------------------------------------------------------------------------------
# signoff starts the specification's rows before the project's own, so the
# four chain_small runs (33.75 ms each) would start last and hold four cores
# alone at the end of CI. The chain bench therefore runs, at each corner of
# chain_small's rows, chain_small's deck of each of their samples beside its
# own deck, on the header that signoff gives that sample (the corner's
# mismatch sections and the sample's seed), each in a folder of its own. The
# chain_small bench takes such a run when its deck, header and netlist are its
# own but for their comment lines, waits for its reads, and fails if it
# stopped; otherwise (signoff sim, or a header that differs) it runs the deck
# itself. Both print the figures of their deck, then run the measurement
# script from the project's root, as benches/deck.py does.
#
#   python3 benches/chain.py chain|chain_small [SCRIPT ARGUMENTS...]
import os
import re
import shutil
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import decks  # noqa: E402
from deck import report  # noqa: E402

DECKS = {"chain": ROOT / "benches" / "chain.sp", "chain_small": ROOT / "benches" / "chain_small.sp"}
CONFIGURATION = ROOT / "signoff" / "honpile.toml"

# the kit's sections that take a '_mismatch' twin in a sample's header; the
# diode section has none
MISMATCH_LIBS = re.compile(r"(?im)^(\.lib\s+\S*/corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\w+)\s*$")
SEED = re.compile(r"(?im)^(\.option\s+seed=)(\d+)")

# a side run is looked for every PEER_POLL_S seconds; one that shows no
# ngspice process and no reads for this many polls in a row has ended
PEER_POLL_S = 20
PEER_GRACE_POLLS = 3


BenchError = decks.BenchError


# ------------------------------------------------------------------ samples

def small_points(configuration=CONFIGURATION):
    """{corner: samples} of the rows that read a chain_small figure."""
    try:
        rows = tomllib.loads(Path(configuration).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{configuration}: {error}") from error
    points = {}
    for row in rows:
        if str(row.get("figure", "")).startswith("chain_small."):
            for corner in row.get("corners", []):
                points[corner] = max(points.get(corner, 0), int(row.get("samples", 0)))
    return points


def sample_header(text, seed):
    """A corner's header as a mismatch sample's: each MOS, resistor, capacitor
    and HBT section's mismatch twin and the sample's seed."""
    text, sections = MISMATCH_LIBS.subn(lambda match: f"{match[1]}{match[2]}_mismatch", text)
    text, seeds = SEED.subn(lambda match: f"{match[1]}{seed}", text)
    if sections != 5 or seeds != 1:
        raise BenchError(f"the header holds {sections} of the 5 kit sections and {seeds} seed lines")
    return text


def side_folder(folder, sample):
    return Path(folder) / f"small_sample_{sample}"


def under_sim(folder):
    """Whether the run folder is one of `signoff sim` (build/signoff/NAME.sim.BENCH/spec/BENCH/POINT),
    where no chain_small run of the same sign-off can take a side run."""
    parents = Path(folder).resolve().parents
    return len(parents) > 2 and ".sim." in parents[2].name


# ------------------------------------------------------------------ side runs

def wait_for(peer, poll_s=PEER_POLL_S, grace=PEER_GRACE_POLLS):
    """The side run's CPU seconds, once it is done; BenchError if it stopped
    or ended without its reads."""
    idle = 0
    while True:
        seconds = decks.peer_done(peer, "chain.dat")
        if seconds is not None:
            return seconds
        idle = 0 if decks.ngspice_in(peer) else idle + 1
        if idle > grace:
            raise BenchError(f"the side run in {peer} ended without its reads")
        time.sleep(poll_s)


# ------------------------------------------------------------------ benches

def run_chain(folder, header, netlist, corner):
    """The chain deck, and beside it chain_small's deck of each sample that
    chain_small's rows take at this corner."""
    sides = {}
    if under_sim(folder):
        print("signoff sim: no chain_small bench to take side runs, so none run")
        return decks.simulate(folder, "run", decks.compose(DECKS["chain"], header, netlist))
    try:
        for sample in range(1, small_points().get(corner, 0) + 1):
            side = side_folder(folder, sample)
            side.mkdir(exist_ok=True)
            (side / "header.spice").write_text(f"* {corner} sample {sample}, for the chain_small bench\n"
                                               + sample_header(header.read_text(), sample))
            sides[side] = decks.compose(DECKS["chain_small"], side / "header.spice", netlist)
    except (decks.BenchError, OSError) as error:
        # chain_small then runs its decks itself
        print(f"no side runs of chain_small's deck: {error}")
        sides = {}
    text = decks.compose(DECKS["chain"], header, netlist)
    with ThreadPoolExecutor(max_workers=1 + len(sides)) as pool:
        own = pool.submit(decks.simulate, folder, "run", text)
        others = {side: pool.submit(decks.simulate, side, "run", deck) for side, deck in sides.items()}
        seconds = own.result()
        for side, job in others.items():
            try:
                print(f"chain_small's deck in {side.name}: {job.result():.1f} CPU s")
            except decks.BenchError as error:
                # the chain_small bench reports it as its own failure
                print(f"chain_small's deck in {side.name}: {error}")
    return seconds


def run_small(folder, header, netlist, corner, seed):
    """chain_small's deck: the chain bench's side run of this sample if it
    holds the same deck, header and netlist, else a run here."""
    text = decks.compose(DECKS["chain_small"], header, netlist)
    peer = side_folder(Path(folder).parent.parent / "chain" / corner, seed) if seed else None
    if peer is None or not decks.same_deck(peer / "run.sp", text):
        print("chain_small: no side run of the chain bench on the same deck, header and netlist;"
              " benches/chain_small.sp runs here")
        return decks.simulate(folder, "run", text)
    print(f"chain_small: the chain bench's side run in {peer}, on the same deck, header and netlist")
    seconds = wait_for(peer)
    shutil.copyfile(peer / "chain.dat", Path(folder) / "chain.dat")
    log = (peer / "run.log").read_text(errors="replace")
    (Path(folder) / "run.log").write_text(f"* the chain bench's side run in {peer}\n" + log)
    return seconds


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in DECKS:
        sys.stderr.write("usage: chain.py chain|chain_small [SCRIPT ARGUMENTS...]\n")
        return 2
    bench, script = argv[0], argv[1:]
    try:
        folder, header, netlist = decks.environment()
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as error:
        sys.stderr.write(f"{bench}: {error.args[0]} is not set\n")
        return 1
    seed = os.environ.get("SIGNOFF_SEED", "")
    try:
        merged = decks.reduced(folder, netlist)
        if bench == "chain":
            seconds = run_chain(folder, header, merged, corner)
        else:
            seconds = run_small(folder, header, merged, corner, int(seed) if seed else 0)
    except decks.BenchError as error:
        sys.stderr.write(f"{bench}: {error}\n")
        return 1
    return report(folder, seconds, script)


if __name__ == "__main__":
    sys.exit(main())
