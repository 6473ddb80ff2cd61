#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cputime.py  --  CPU time of each bench, read from ngspice's own statistics
# ------------------------------------------------------------------------------
"""Print the CPU time of every ngspice run of a signoff run folder.

usage: cputime.py FOLDER

Every bench deck ends its control section with tools/ngspice_cpu.sh, which
prints 'ngspice CPU time (seconds) = X', the user and system time of the
ngspice process. (ngspice's own 'Total analysis time' comes from the wall
clock in this build, so it is not used.) The script reads
FOLDER/spec/BENCH/RUN/run.log and prints one row a bench: its runs, the sum and
the largest of their CPU times. A log with no such line is listed by name as
having no figure, and the exit status is then 1.
"""
import re
import sys
from pathlib import Path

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
        sys.stderr.write(__doc__.split("\n\n")[1] + "\n")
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
