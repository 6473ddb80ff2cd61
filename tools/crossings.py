#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# crossings.py  --  benches at the crossings of the supply and temperature ranges
# ------------------------------------------------------------------------------
import argparse
import concurrent.futures
import datetime
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/honpile.toml"
LIMITS = ROOT / "signoff" / "honpile.limits.toml"
RECORDS = ROOT / "build" / "crossings" / "runs"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")

FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"error|timestep too small|aborted", re.I)
CPU = re.compile(r"^ngspice CPU time \(seconds\) = ([0-9.eE+-]+)", re.M)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.M | re.I)


class DeckError(Exception):
    pass


# ------------------------------------------------------------------ cases

@dataclass(frozen=True)
class Case:
    name: str
    corner: str
    mos: str
    res: str
    cap: str
    temp: float
    vdd: float
    vddd: float
    source: str = ""
    about: str = ""


CASES = [
    Case("C1", "slow_1p08V_0C", "ss", "wcs", "wcs", 0, 1.32, 1.32,
         about="slow and cold at high supply"),
    Case("C2", "fast_1p32V_70C", "ff", "bcs", "bcs", 70, 1.08, 1.08,
         about="fast and hot at low supply"),
    Case("C3", "slow_1p08V_0C", "ss", "bcs", "bcs", 0, 1.08, 1.08, source="C1",
         about="slow MOS against fast passives"),
    Case("C4", "fast_1p32V_70C", "ff", "wcs", "wcs", 70, 1.32, 1.32, source="C2",
         about="fast MOS against slow passives"),
    Case("C5", "fast_1p32V_70C", "ff", "bcs", "bcs", 70, 1.32, 1.08,
         about="vdda above vddd, fast and hot"),
    Case("C6", "slow_1p08V_0C", "ss", "wcs", "wcs", 0, 1.08, 1.32,
         about="vddd above vdda, slow and cold"),
    Case("C7", "fast_1p32V_70C", "ff", "bcs", "bcs", 70, 1.08, 1.32,
         about="vddd above vdda, fast and hot"),
    Case("C8", "slow_1p08V_0C", "ss", "wcs", "wcs", 0, 1.32, 1.08,
         about="vdda above vddd, slow and cold"),
]

# ------------------------------------------------------------------ benches
# Benches that never use vddd run only at C1 to C4, since C5 to C8 differ from
# those and from the corners in vddd alone.

@dataclass(frozen=True)
class Bench:
    name: str
    block: str
    figures: tuple
    cases: tuple
    vddd: bool = True
    samples: bool = False
    sources: tuple = ()
    long: bool = False


SPLIT = ("C1", "C2", "C3", "C4", "C5", "C6", "C7", "C8")
EQUAL = ("C1", "C2", "C3", "C4")

BENCHES = [
    Bench("startup", "bias", ("iref_na", "time_us"), EQUAL, vddd=False),
    Bench("noise", "core", ("preamp_nv",), EQUAL, vddd=False),
    Bench("stability", "OTAs", ("preamp_pm_deg", "preamp_cmfb_pm_deg", "filter_pm_deg",
                                "filter_cmfb_pm_deg", "postamp_pm_deg", "postamp_cmfb_pm_deg"),
          EQUAL, vddd=False),
    Bench("supply", "clkgen", ("no_vddd_active_mv", "no_vddd_held_v", "no_vddd_vdda_na",
                               "no_vdda_bias_ok_mv", "no_vdda_vddd_na"), SPLIT),
    Bench("clock", "clkgen", ("nonoverlap_ns", "early_ns", "late_ns", "break_ns",
                              "chop_after_phi2e_ns", "chop_before_phi1_ns", "phi2_at_run_mv",
                              "release_ms", "supply_ua"), SPLIT),
    Bench("powerdown", "powerdown", ("iq_na", "out_diff_mv", "out_cm_err_mv"), SPLIT),
    Bench("offset", "core", ("residual_uv",), SPLIT, samples=True),
    Bench("filter", "biquad", ("err_db",), ("C2", "C6", "C8", "C3"), sources=(("C3", "C6"),),
          long=True),
    Bench("chain", "chain", ("gain_db", "settle_ms", "ready_ms", "ready_margin_ms"),
          ("C5", "C6"), long=True),
]


def source_of(case, bench):
    return dict(bench.sources).get(case.name, case.source)


def case_named(name):
    return next(case for case in CASES if case.name == name)


def bench_named(name):
    return next(bench for bench in BENCHES if bench.name == name)


# ------------------------------------------------------------------ deck header

def _replace(text, pattern, replacement, what, repeated=False):
    text, count = re.subn(pattern, replacement, text, flags=re.M)
    if count != 1 and not (repeated and count > 1):
        raise DeckError(f"{what}: {count} lines found, 1 expected")
    return text


def retarget(deck, mos, res, cap, temp, vdd, vddd, label=""):
    """Return deck with its corner libraries, .temp and supplies replaced."""
    lib = r"^(\.lib\s+\S*/{0}[ \t]+){1}_\w+[ \t]*$"
    deck = _replace(deck, lib.format(r"cornerMOSlv\.lib", "mos"), rf"\g<1>mos_{mos}",
                    "cornerMOSlv.lib")
    deck = _replace(deck, lib.format(r"cornerMOShv\.lib", "mos"), rf"\g<1>mos_{mos}",
                    "cornerMOShv.lib")
    deck = _replace(deck, lib.format(r"cornerRES\.lib", "res"), rf"\g<1>res_{res}",
                    "cornerRES.lib")
    deck = _replace(deck, lib.format(r"cornerCAP\.lib", "cap"), rf"\g<1>cap_{cap}",
                    "cornerCAP.lib")
    deck = _replace(deck, r"^\.temp\s+\S+[ \t]*$", f".temp {temp:g}", ".temp")

    # signoff repeats the supply parameters after the control section
    deck = _replace(deck, r"^\.param\s+vdd\s*=\s*\S+[ \t]*$", f".param vdd={vdd:g}",
                    ".param vdd", repeated=True)
    deck = _replace(deck, r"^\.param\s+vddd\s*=\s*\S+[ \t]*$", f".param vddd={vddd:g}",
                    ".param vddd", repeated=True)

    # the title line names the corner, so the log names the new one
    title = (f"* run at {mos}, {vdd:g} V, {temp:g} C, res {res}, cap {cap}, "
             f"vddd {vddd:g} V{label}")
    first, _, rest = deck.partition("\n")
    if not first.startswith("*"):
        raise DeckError("the deck has no title comment")
    return title + "\n" + rest


# ------------------------------------------------------------------ logs

def figures_of(text):
    """Return {name: value} of every 'name = number' line."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return figures


def judge_logs(folder, expected):
    """Return (figures, problems) from run.log and post.log in folder."""
    folder = Path(folder)
    problems = []
    log = folder / "run.log"
    if not log.is_file():
        return {}, ["no run.log"]
    text = log.read_text(errors="replace")
    for line in text.splitlines():
        if FAILURE.search(line):
            problems.append(f"run.log: {line.strip()}")
            break
    post = folder / "post.log"
    if post.is_file():
        text += "\n" + post.read_text(errors="replace")
    figures = figures_of(text)
    for name in expected:
        if name not in figures:
            problems.append(f"{name} missing")
        elif not math.isfinite(figures[name]):
            problems.append(f"{name} = {figures[name]}")
    cpu = CPU.findall(text)
    found = {name: figures[name] for name in expected if name in figures}
    if cpu:
        found["cpu_s"] = float(cpu[-1])
    return found, problems


# ------------------------------------------------------------------ derived runs

def derive(source, out, mos, res, cap, temp, vdd, vddd, post="", expect=(), minutes=60,
           label=""):
    """Run the deck of source at another setting in out; return (figures, problems)."""
    source, out = Path(source), Path(out)
    deck_path = source / "run.sp"
    if not deck_path.is_file():
        raise DeckError(f"{deck_path} is missing")
    deck = retarget(deck_path.read_text(), mos, res, cap, temp, vdd, vddd, label)
    if not expect:
        expect = re.findall(r'^echo\s+"(\w+)\s*=', deck, flags=re.M)
    if not expect:
        raise DeckError("the deck prints no figure and none is expected")

    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    for include in INCLUDE.findall(deck):
        if Path(include).is_absolute():
            continue
        if not (source / include).is_file():
            raise DeckError(f"{source / include} is missing")
        shutil.copy(source / include, out / include)
    (out / "run.sp").write_text(deck)

    # ngspice reads the kit's compact models from the run folder's own .spiceinit
    (out / ".spiceinit").write_text(
        "".join(f"osdi {KIT / 'osdi' / (name + '.osdi')}\n" for name in OSDI))

    problems = []
    with open(out / "run.log", "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=minutes * 60)
            if result.returncode != 0:
                problems.append(f"ngspice exit {result.returncode}")
        except subprocess.TimeoutExpired:
            problems.append(f"ngspice stopped after {minutes} minutes")
    if post and not problems:
        environment = dict(os.environ, SIGNOFF_DIR=str(out.resolve()))
        with open(out / "post.log", "w") as log:
            result = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", post], cwd=ROOT,
                                    env=environment, stdout=log, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            problems.append(f"post exit {result.returncode}")

    figures, found = judge_logs(out, expect)
    return figures, problems + found


# ------------------------------------------------------------------ sweep

def git_state():
    commit = subprocess.run(["git", "log", "-1", "--format=%h"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", "cells", "spice", "benches"],
                             cwd=ROOT, capture_output=True, text=True).stdout.split("\n")
    changed = sorted(line[3:] for line in changed if line.strip())
    return commit, changed


def now():
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def run_folder(case, bench):
    return ROOT / "build" / "signoff" / f"crossings_{case.name}_{bench.name}"


def signoff_command(case, bench):
    command = ["signoff", "sim", CONFIG, bench.name, "--corner", case.corner,
               "--at", f"vdd={case.vdd:g}"]
    if bench.vddd:
        command += ["--at", f"vddd={case.vddd:g}"]
    if bench.samples:
        command += ["--samples", "0"]
    return command + ["-j", "1", "--out", str(run_folder(case, bench).relative_to(ROOT))]


def only_run(folder, bench):
    runs = sorted(path for path in (folder / "spec" / bench.name).glob("*") if path.is_dir())
    if len(runs) != 1:
        raise DeckError(f"{folder}: {len(runs)} run folders of {bench.name}, 1 expected")
    return runs[0]


def config_benches():
    with open(ROOT / CONFIG, "rb") as handle:
        return {entry["name"]: entry for entry in tomllib.load(handle)["bench"]}


def run_case(case, bench, minutes):
    commit, changed = git_state()
    record = {"case": case.name, "bench": bench.name, "commit": commit, "changed": changed,
              "start": now()}
    folder = run_folder(case, bench)
    try:
        if case.source:
            source = only_run(run_folder(case_named(source_of(case, bench)), bench), bench)
            post = config_benches()[bench.name].get("post", "")
            out = folder / "spec" / bench.name / case.name
            command = ["python3", "tools/crossings.py", "derive", str(source.relative_to(ROOT)),
                       str(out.relative_to(ROOT)), "--mos", case.mos, "--res", case.res,
                       "--cap", case.cap, "--temp", f"{case.temp:g}", "--vdd", f"{case.vdd:g}",
                       "--vddd", f"{case.vddd:g}"]
            if post:
                command += ["--post", post]
            record["command"] = " ".join(command)
            figures, problems = derive(source, out, case.mos, case.res, case.cap, case.temp,
                                       case.vdd, case.vddd, post, bench.figures, minutes,
                                       f" (crossings {case.name})")
        else:
            command = signoff_command(case, bench)
            record["command"] = " ".join(command)
            result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "signoff_sim.log").write_text(result.stdout + result.stderr)
            figures, problems = judge_logs(only_run(folder, bench), bench.figures)
        out = only_run(folder, bench)
        cells = out / "cells.spice"
        if cells.is_file():
            record["netlist"] = hashlib.sha1(cells.read_bytes()).hexdigest()[:8]
        record["folder"] = str(out.relative_to(ROOT))
    except DeckError as error:
        figures, problems = {}, [str(error)]
    record.update(figures=figures, problems=problems, end=now())
    RECORDS.mkdir(parents=True, exist_ok=True)
    (RECORDS / f"{case.name}_{bench.name}.json").write_text(json.dumps(record, indent=1) + "\n")
    state = "stopped: " + "; ".join(problems) if problems else "done"
    print(f"{case.name} {bench.name}: {state} {figures}", flush=True)
    return record


def sweep(cases, benches, jobs, minutes):
    # A derived run holds its worker while its source runs, so derived runs
    # queue behind every direct run of their group, short benches before long.
    tasks = [(case_named(name), bench) for bench in benches for name in bench.cases
             if name in cases]
    tasks.sort(key=lambda task: (task[1].long, bool(source_of(*task)),
                                 BENCHES.index(task[1])))
    started = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for case, bench in tasks:
            source = started.get((source_of(case, bench), bench.name))
            started[(case.name, bench.name)] = pool.submit(
                lambda c=case, b=bench, s=source: (s.result() if s else None,
                                                   run_case(c, b, minutes))[1])
        results = [future.result() for future in started.values()]
    write_table()
    return results


# ------------------------------------------------------------------ table

def limits():
    with open(LIMITS, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    found = {}
    for row in rows:
        if row.get("stretch") or len(row.get("corners", range(4))) < 4:
            continue
        bench, _, figure = row["figure"].partition(".")
        found[(bench, figure)] = (row.get("min"), row.get("max"), row["name"])
    return found


def limit_text(limit):
    low, high, _ = limit
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"min {low:g}" if low is not None else f"max {high:g}"


def missed(value, limit):
    low, high, _ = limit
    return (low is not None and value < low) or (high is not None and value > high)


def write_table():
    records = {}
    for path in sorted(RECORDS.glob("*.json")):
        record = json.loads(path.read_text())
        records[(record["case"], record["bench"])] = record
    bars = limits()
    lines = ["# Figures at the crossings", ""]
    rows = ["case,bench,figure,value,limit,status,commit,changed,netlist,start,command"]
    for bench in BENCHES:
        cases = [name for name in bench.cases if (name, bench.name) in records]
        if not cases:
            continue
        lines += [f"## {bench.name} ({bench.block})", "",
                  "| Figure | Limit | " + " | ".join(cases) + " |",
                  "|---|---|" + "---|" * len(cases)]
        for figure in bench.figures + ("cpu_s",):
            limit = bars.get((bench.name, figure))
            cells = []
            for name in cases:
                record = records[(name, bench.name)]
                value = record["figures"].get(figure)
                if value is None:
                    status, text = "stopped", "stopped"
                elif limit and missed(value, limit):
                    status, text = "missed", f"**{value:.4g}** missed"
                else:
                    status, text = "done", f"{value:.4g}"
                cells.append(text)
                rows.append(",".join([name, bench.name, figure,
                                      "" if value is None else f"{value:g}",
                                      limit_text(limit) if limit else "", status,
                                      record["commit"], " ".join(record["changed"]),
                                      record.get("netlist", ""), record["start"],
                                      '"' + record["command"] + '"']))
            lines.append(f"| {figure} | {limit_text(limit) if limit else ''} | "
                         + " | ".join(cells) + " |")
        lines.append("")
        for name in cases:
            record = records[(name, bench.name)]
            problems = "; ".join(record["problems"]) or "none"
            lines.append(f"- {name}: `{record['command']}`, {record['commit']}, "
                         f"{record['start']}, problems: {problems}")
        lines.append("")
    (RECORDS.parent / "table.md").write_text("\n".join(lines))
    (RECORDS.parent / "figures.csv").write_text("\n".join(rows) + "\n")


# ------------------------------------------------------------------ command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the shortest bench of each block at the crossings of the ranges")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("sweep")
    run.add_argument("--cases", default=",".join(case.name for case in CASES))
    run.add_argument("--benches", default=",".join(bench.name for bench in BENCHES))
    run.add_argument("--jobs", type=int, default=3)
    run.add_argument("--minutes", type=int, default=60)

    one = commands.add_parser("derive")
    one.add_argument("source")
    one.add_argument("out")
    for name in ("mos", "res", "cap"):
        one.add_argument(f"--{name}", required=True)
    for name in ("temp", "vdd", "vddd"):
        one.add_argument(f"--{name}", type=float, required=True)
    one.add_argument("--post", default="")
    one.add_argument("--expect", default="")
    one.add_argument("--minutes", type=int, default=60)

    commands.add_parser("table")
    args = parser.parse_args(argv)

    if args.command == "table":
        write_table()
        return 0
    if args.command == "derive":
        try:
            figures, problems = derive(args.source, args.out, args.mos, args.res, args.cap,
                                       args.temp, args.vdd, args.vddd, args.post,
                                       [name for name in args.expect.split(",") if name],
                                       args.minutes)
        except DeckError as error:
            print(f"crossings: {error}", file=sys.stderr)
            return 2
        for name, value in figures.items():
            print(f"{name} = {value:g}")
        for problem in problems:
            print(f"crossings: {problem}", file=sys.stderr)
        return 1 if problems else 0

    cases = args.cases.split(",")
    benches = [bench_named(name) for name in args.benches.split(",")]
    results = sweep(cases, benches, args.jobs, args.minutes)
    return 1 if any(record["problems"] for record in results) else 0


if __name__ == "__main__":
    sys.exit(main())
