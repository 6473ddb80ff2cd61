#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cputime.py  --  CPU time of each bench, read from ngspice's own statistics
# ------------------------------------------------------------------------------
import re
import sys
from pathlib import Path

USAGE = "usage: cputime.py FOLDER"

LINE = re.compile(r"^ngspice CPU time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)


def read(folder):
    """Return {bench: [(run, seconds or None)]} for every run log in folder."""
    benches = {}
    for log in sorted(Path(folder).glob("spec/*/*/run.log")):
        bench, run = log.parent.parent.name, log.parent.name
        text = log.read_text(errors="replace")
        figures = [float(value) for value in LINE.findall(text)]
        benches.setdefault(bench, []).append((run, figures[-1] if figures else None))
    return benches


def table(benches):
    lines = ["| Bench | Runs | CPU s, sum | CPU s, largest run |",
             "|-------|------|------------|--------------------|"]
    total = 0.0
    missing = []
    for bench, runs in sorted(benches.items()):
        seconds = [value for _, value in runs if value is not None]
        missing += [f"{bench}/{run}" for run, value in runs if value is None]
        total += sum(seconds)
        largest = f"{max(seconds):.1f}" if seconds else "none"
        lines.append(f"| {bench} | {len(runs)} | {sum(seconds):.1f} | {largest} |")
    lines.append(f"| all | {sum(len(runs) for runs in benches.values())} | {total:.1f} | |")
    for name in missing:
        lines.append(f"no CPU figure in {name}/run.log")
    return "\n".join(lines), missing


def main(argv):
    if len(argv) != 2:
        sys.stderr.write(USAGE + "\n")
        return 2
    benches = read(argv[1])
    if not benches:
        sys.stderr.write(f"cputime.py: no run.log under {argv[1]}/spec\n")
        return 1
    text, missing = table(benches)
    print(text)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
