# ------------------------------------------------------------------------------
# test_flow_run.py  --  tests of the flow script's figures
# ------------------------------------------------------------------------------
import os
import subprocess
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "run.sh"

BASE = "ihp-sg13g2/sequencer/base"

ORFS_MAKEFILE = """\
SLOW_LIB_FILES = slow.lib
FAST_LIB_FILES = fast.lib
RCX_RULES      = rules

route:
\tcp -r $(CASE)/orfs/. $(WORK_HOME)/
\texit $(ROUTE_STATUS)

print-%:
\t@echo "$*: $($*)"
"""

# copies the case's reports for its corner and prints its log
OPENROAD = """\
#!/usr/bin/env bash
cp "$CASE/sta/$STA_CORNER/"*.rpt .
cat "$CASE/sta/$STA_CORNER/log"
"""


def report(*slacks):
    lines = []
    for slack in slacks:
        state = "VIOLATED" if slack.startswith("-") else "MET"
        lines += ["Startpoint: a (rising edge-triggered flip-flop clocked by clk)",
                  "-----------------------------------------------------------",
                  f"         {slack}   slack ({state})", "", ""]
    return "\n".join(lines)


def drc_report(count):
    return "".join(f"violation type: Short\n    srcs: net{index} net{index + 1}\n"
                   for index in range(count))


def write_case(root, setup, hold, drc_log, drc_count, antenna_line):
    files = {
        f"orfs/results/{BASE}/5_route.odb": "odb",
        f"orfs/reports/{BASE}/5_route_drc.rpt": drc_report(drc_count),
        f"orfs/logs/{BASE}/5_2_route.log":
            "[INFO DRT-0199]   Number of violations = 26.\n"
            f"[INFO DRT-0199]   Number of violations = {drc_log}.\n",
    }
    for corner in ("slow", "fast"):
        files[f"sta/{corner}/check_{corner}.rpt"] = ""
        files[f"sta/{corner}/electrical_{corner}.rpt"] = ""
        files[f"sta/{corner}/setup_{corner}.rpt"] = report(*setup[corner])
        files[f"sta/{corner}/hold_{corner}.rpt"] = report(*hold[corner])
        files[f"sta/{corner}/log"] = antenna_line if corner == "slow" else ""
    for name, text in files.items():
        path = root / "case" / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


@pytest.fixture
def bench(tmp_path):
    orfs = tmp_path / "orfs"
    orfs.mkdir()
    (orfs / "Makefile").write_text(ORFS_MAKEFILE)
    tools = tmp_path / "bin"
    tools.mkdir()
    for name, text in (("openroad", OPENROAD), ("yosys", "#!/bin/sh\n")):
        (tools / name).write_text(text)
        (tools / name).chmod(0o755)
    write_case(tmp_path,
               setup={"slow": ["12.500", "156249.000"], "fast": ["-3.250", "999.000"]},
               hold={"slow": ["0.400"], "fast": ["-0.060"]},
               drc_log=2, drc_count=2,
               antenna_line="[INFO ANT-0002] Found 1 net violations.\n"
                            "[INFO ANT-0001] Found 1 pin violations.\n")
    return tmp_path


def run(root, status=0):
    environment = dict(os.environ,
                       FLOW_HOME=str(root / "orfs"),
                       SIGNOFF_DIR=str(root / "run"),
                       CASE=str(root / "case"),
                       ROUTE_STATUS=str(status),
                       PATH=f"{root / 'bin'}:{os.environ['PATH']}")
    return subprocess.run(["bash", str(SCRIPT)], env=environment,
                          capture_output=True, text=True, timeout=60)


def test_known_figures(bench):
    result = run(bench)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "setup_slack_ns = -3.250",
        "hold_slack_ns = -0.060",
        "violations = 3",
    ]


def test_failed_route(bench):
    result = run(bench, status=2)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_missing_hold_report(bench):
    (bench / "case/sta/fast/hold_fast.rpt").unlink()
    result = run(bench)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_garbled_slack(bench):
    (bench / "case/sta/slow/setup_slow.rpt").write_text(
        "Startpoint: a\n         n/a   slack (MET)\n")
    result = run(bench)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_one_garbled_slack_among_good_ones(bench):
    text = report("5.000", "7.000").replace("7.000   slack (MET)", "7.000   slack (unknown)")
    (bench / "case/sta/fast/setup_fast.rpt").write_text(text)
    result = run(bench)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_router_and_report_disagree(bench):
    (bench / f"case/orfs/reports/{BASE}/5_route_drc.rpt").write_text(drc_report(1))
    result = run(bench)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_missing_antenna_count(bench):
    (bench / "case/sta/slow/log").write_text("")
    result = run(bench)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_unclean_constraints(bench):
    (bench / "case/sta/fast/check_fast.rpt").write_text(
        "Warning: There are 2 input ports missing set_input_delay.\n")
    result = run(bench)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_broken_fanout_limit(bench):
    (bench / "case/sta/slow/electrical_slow.rpt").write_text(
        "max fanout\n\nsync[1]/Q    8    9    -1 (VIOLATED)\n")
    result = run(bench)
    assert result.returncode != 0
    assert "=" not in result.stdout
