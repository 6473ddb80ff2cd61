# ------------------------------------------------------------------------------
# decks.py  --  deck composition and runs of the command benches
# ------------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import fingers  # noqa: E402

# the cells that signoff hands over extracted from their layout
EXTRACTED = {"core"}

ERROR = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted")
CPU = re.compile(r"(?m)^ngspice CPU time \(seconds\) = ([0-9.eE+-]+)\s*$")


class BenchError(Exception):
    """A deck failed or gave no usable result."""


def environment():
    """The run folder, header and netlist that signoff names; KeyError if one is unset."""
    return tuple(Path(os.environ[name]) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))


def reduced(folder, netlist):
    """The run's netlist with the parallel fingers of the extracted cells merged
    (tools/fingers.py), written to the run folder; its path."""
    try:
        text = Path(netlist).read_text()
        present = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}
        text, report = fingers.reduce_netlist(text, EXTRACTED & present)
    except (fingers.NetlistError, OSError) as error:
        raise BenchError(f"the netlist's fingers: {error}") from error
    path = Path(folder) / "cells_merged.spice"
    path.write_text(f"* {Path(netlist).name}, parallel fingers merged by tools/fingers.py\n" + text)
    (Path(folder) / "fingers.log").write_text("\n".join(report) + "\n")
    return path


def deck_lines(path):
    """The deck's lines with $ROOT filled in and the project's includes inlined.

    An include is read relative to the file that holds it, as ngspice reads it,
    because the top includes its levels by their bare names."""
    path = Path(path)
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), path.read_text())
    for line in text.splitlines():
        match = re.match(r"(?i)\s*\.include\s+['\"]?([^'\"\s]+)", line)
        target = path.parent / match[1] if match else None
        if target and target.is_file() and target.resolve().is_relative_to(ROOT):
            yield from deck_lines(target)
        else:
            yield line


def compose(deck, header, netlist):
    """The deck on the run's header, with the cells that the netlist brings."""
    cells = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", Path(netlist).read_text())}
    title, *body = deck_lines(deck)
    body = without_subckts(body, cells)
    return "\n".join([title, f".include {header}", f".include {netlist}", *body]) + "\n"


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


def simulate(folder, name, text):
    """Run one deck in folder; its CPU seconds, or BenchError on any error."""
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


# ------------------------------------------------------------------ runs of other benches
# A bench may take a run that another bench of the same sign-off made, when
# that run holds its own deck, header and netlist (the model bench takes the
# chain bench's run of its corner, the chain_small bench the chain bench's side
# runs of its samples); it waits for that run's reads and fails if it stopped.

def spice_lines(path):
    """A SPICE file's lines without its comment lines."""
    return [line for line in Path(path).read_text().splitlines() if not line.lstrip().startswith("*")]


def same_deck(run_deck, text):
    """Whether a composed deck (title, header include, netlist include, body)
    at run_deck is text: the same title and body, and included files of the
    same content but for their comment lines (signoff names the bench in a
    comment of the netlist)."""
    try:
        theirs = Path(run_deck).read_text().splitlines()
    except OSError:
        return False
    ours = text.splitlines()
    if len(theirs) != len(ours) or len(ours) < 3 or theirs[0] != ours[0] or theirs[3:] != ours[3:]:
        return False
    for their_line, our_line in zip(theirs[1:3], ours[1:3]):
        their_words, our_words = their_line.split(), our_line.split()
        if len(their_words) != 2 or len(our_words) != 2 or their_words[0] != ".include":
            return False
        try:
            if spice_lines(their_words[1]) != spice_lines(our_words[1]):
                return False
        except OSError:
            return False
    return True


def ngspice_in(folder):
    """Whether an ngspice process runs in folder."""
    target = str(Path(folder).resolve())
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            if (entry / "comm").read_text().strip() == "ngspice" and os.readlink(entry / "cwd") == target:
                return True
        except OSError:
            continue
    return False


def peer_done(peer, reads):
    """The CPU seconds of the run in folder peer once it has written its reads
    file, None while it has not; BenchError if it stopped."""
    peer = Path(peer)
    try:
        log = (peer / "run.log").read_text(errors="replace")
    except OSError:
        return None
    errors = [match.group(0).strip() for match in ERROR.finditer(log)]
    if errors:
        raise BenchError(f"the run of this deck in {peer} stopped: {errors[0]} (see {peer / 'run.log'})")
    seconds = CPU.findall(log)
    if seconds and (peer / reads).is_file():
        return float(seconds[-1])
    return None
