#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# offset.py  --  offset bench: core and post-amplifier decks of one sample
# ------------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import decks  # noqa: E402
from measure import offset  # noqa: E402

CORE_DECK = ROOT / "benches" / "offset.sp"
POST_DECK = ROOT / "benches" / "offset_post.sp"
CORE_STEP_MS = 1.333125
# reads in each of the core deck's two means (benches/offset.sp)
CORE_PERIODS = 4

# Gain of the biquad and the post-amplifier from the biquad input to the
# output, which refers the post deck's output offset to the biquad input.
# The post deck once read it itself, from a 10 mV step after the offset
# reads and as many reads as long after it, which doubled the deck's length.
# Mismatch moves it by about 1% (Offset bench notes, section 12), and
# post_uv moves by the same fraction, so each corner takes the mean of the
# step reads of its runs:
#   typ_1p20V_27C   seven samples, 7.742 to 7.812
#   slow_1p08V_0C   two samples, 7.508 and 7.597
#   slow_1p08V_70C  two samples, 7.644 and 7.699
#   fast_1p32V_70C  two samples, 7.700 and 7.742
# (ngspice on copies of the post deck with the step, seeds 5001 to 5007 at
# typical with clkgen instanced after the blocks under test, seeds 5001 and
# 5002 at the other corners, 2026-12-27, from 04:36 UTC). A change of the
# biquad or the post-amplifier needs this table to follow it.
POST_GAIN = {
    "typ_1p20V_27C": 7.7785,
    "slow_1p08V_0C": 7.5526,
    "slow_1p08V_70C": 7.6712,
    "fast_1p32V_70C": 7.7210,
}

# The post deck draws its mismatch from a seed of its own. With the sample's
# seed, ngspice would hand its devices the same sequence of draws as the core
# deck's, so the two parts would not be independent. signoff numbers a run's
# samples from 1 within a block of 10000 seeds, so the sample's seed plus 5000
# meets no other sample's seed.
POST_SEED_OFFSET = 5000

SOLVER = ROOT / "benches" / "solver.inc"

BenchError = decks.BenchError
compose = decks.compose
deck_lines = decks.deck_lines
simulate = decks.simulate


# ------------------------------------------------------------------ decks

def solver_settings():
    """The .options lines that every transient bench takes."""
    lines = [line for line in deck_lines(SOLVER) if line.lower().startswith(".options")]
    if not lines:
        raise BenchError(f"{SOLVER} holds no .options line")
    return lines


def post_header(text, seed):
    if not seed:
        return text
    lines, count = re.subn(r"(?im)^(\.option\s+seed=)(\d+)", lambda match: f"{match[1]}{int(seed) + POST_SEED_OFFSET}", text)
    if count != 1:
        raise BenchError("the header holds no single .option seed line")
    return lines


def main():
    try:
        folder, header, netlist = decks.environment()
        seed = os.environ.get("SIGNOFF_SEED", "")
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as error:
        sys.stderr.write(f"offset: {error.args[0]} is not set\n")
        return 1

    if corner not in POST_GAIN:
        sys.stderr.write(f"offset: no post gain for corner {corner}\n")
        return 1

    try:
        (folder / "header_post.spice").write_text(post_header(header.read_text(), seed))
        # the extracted core's parallel fingers as one device each
        netlist = decks.reduced(folder, netlist)
        core = compose(CORE_DECK, header, netlist)
        post = compose(POST_DECK, folder / "header_post.spice", netlist)
        settings = solver_settings()
        for name, text in (("core", core), ("post", post)):
            if not set(settings) <= set(text.splitlines()):
                raise BenchError(f"the {name} deck does not take the settings of {SOLVER}")
        core_s = simulate(folder, "core", core)
        post_s = simulate(folder, "post", post)
    except BenchError as error:
        sys.stderr.write(f"offset: {error}\n")
        return 1

    # tools/cputime.py reads the last CPU line of run.log
    total = core_s + post_s
    (folder / "run.log").write_text(f"core deck {core_s:.1f} s, post deck {post_s:.1f} s\n"
                                    f"ngspice CPU time (seconds) = {total:.2f}\n")
    print(f"CPU time: core deck {core_s:.1f} s, post deck {post_s:.1f} s")
    return offset.main(["offset.dat", "offset_post.dat", "--step-ms", str(CORE_STEP_MS), "--periods", str(CORE_PERIODS),
                        "--post-gain", str(POST_GAIN[corner])])


if __name__ == "__main__":
    sys.exit(main())
