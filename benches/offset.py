#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# offset.py  --  offset bench: core and post-amplifier decks of one sample
# ------------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import offset  # noqa: E402

CORE_DECK = ROOT / "benches" / "offset.sp"
POST_DECK = ROOT / "benches" / "offset_post.sp"
CORE_STEP_MS = 1.958125
POST_STEP_MS = 11.41125

# The post deck draws its mismatch from a seed of its own. With the sample's
# seed, ngspice would hand its devices the same sequence of draws as the core
# deck's, so the two parts would not be independent. signoff numbers a run's
# samples from 1 within a block of 10000 seeds, so the sample's seed plus 5000
# meets no other sample's seed.
POST_SEED_OFFSET = 5000

SOLVER = ROOT / "benches" / "solver.inc"

ERROR = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted")
CPU = re.compile(r"(?m)^ngspice CPU time \(seconds\) = ([0-9.eE+-]+)\s*$")


class BenchError(Exception):
    """A deck failed or gave no usable result."""


# ------------------------------------------------------------------ decks

def deck_lines(path):
    """The deck's lines with $ROOT filled in and the project's includes inlined."""
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), Path(path).read_text())
    for line in text.splitlines():
        match = re.match(r"(?i)\s*\.include\s+['\"]?([^'\"\s]+)", line)
        if match and Path(match[1]).is_file() and Path(match[1]).is_relative_to(ROOT):
            yield from deck_lines(match[1])
        else:
            yield line


def without_subckts(lines, names):
    """Take out the definitions of the cells that the netlist brings."""
    kept, skipping = [], False
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() in names:
            skipping = True
        elif not skipping:
            kept.append(line)
        elif words and words[0].lower() == ".ends":
            skipping = False
    return kept


def compose(deck, header, netlist):
    cells = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", Path(netlist).read_text())}
    title, *body = deck_lines(deck)
    body = without_subckts(body, cells)
    return "\n".join([title, f".include {header}", f".include {netlist}", *body]) + "\n"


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


# ------------------------------------------------------------------ runs

def simulate(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    errors = [match.group(0).strip() for match in ERROR.finditer(output)]
    if done.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit code {done.returncode}"
        raise BenchError(f"{name} deck: {reason} (see {log})")
    seconds = CPU.findall(output)
    if not seconds:
        raise BenchError(f"{name} deck printed no CPU time (see {log})")
    return float(seconds[-1])


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        seed = os.environ.get("SIGNOFF_SEED", "")
    except KeyError as error:
        sys.stderr.write(f"offset: {error.args[0]} is not set\n")
        return 1

    try:
        (folder / "header_post.spice").write_text(post_header(header.read_text(), seed))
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
    return offset.main(["offset.dat", "offset_post.dat", "--step-ms", str(CORE_STEP_MS),
                        "--post-step-ms", str(POST_STEP_MS)])


if __name__ == "__main__":
    sys.exit(main())
