# ------------------------------------------------------------------------------
# test_cputime.py  --  tests of the CPU time table
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

from tools import cputime

SCRIPT = Path(cputime.__file__)


def log(folder, bench, run, text):
    path = folder / "spec" / bench / run / "run.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_sums_each_bench(tmp_path):
    log(tmp_path, "chain", "typ", "No. of Data Rows : 3\nngspice CPU time (seconds) = 600.5\n")
    log(tmp_path, "chain", "slow", "ngspice CPU time (seconds) = 1.2E+02 \n")
    log(tmp_path, "noise", "typ", "ngspice CPU time (seconds) = 0.25\n")
    text, missing = cputime.table(cputime.read(tmp_path))
    assert "| chain | 2 | 720.5 | 600.5 |" in text
    assert "| noise | 1 | 0.2 | 0.2 |" in text or "| noise | 1 | 0.3 | 0.3 |" in text
    assert "| all | 3 | 720.8 | |" in text
    assert missing == []


def test_log_without_figure_is_named_and_fails(tmp_path):
    log(tmp_path, "chain", "typ", "ngspice CPU time (seconds) = 10\n")
    log(tmp_path, "offset", "fast_s3", "doAnalyses: TRAN:  Timestep too small\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "no CPU figure in offset/fast_s3/run.log" in result.stdout
    assert "| offset | 1 | 0.0 | none |" in result.stdout


def test_empty_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "no run.log" in result.stderr


def test_wall_clock_figure_is_not_read(tmp_path):
    log(tmp_path, "chain", "typ", "Total analysis time (seconds) = 600.5\n")
    _, missing = cputime.table(cputime.read(tmp_path))
    assert missing == ["chain/typ"]


def test_garbled_figure_is_not_read(tmp_path):
    log(tmp_path, "clock", "typ", "ngspice CPU time (seconds) = fast\n")
    _, missing = cputime.table(cputime.read(tmp_path))
    assert missing == ["clock/typ"]


def test_script_finds_its_ngspice(tmp_path):
    deck = tmp_path / "cpu.sp"
    deck.write_text("cpu\nr1 a 0 1k\nv1 a 0 sin(0 1 1k)\n.control\ntran 1u 50m\n"
                    f"shell sh {SCRIPT.parent / 'ngspice_cpu.sh'}\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=tmp_path)
    log(tmp_path, "cpu", "typ", result.stdout)
    text, missing = cputime.table(cputime.read(tmp_path))
    assert missing == [], result.stdout[-1000:] + result.stderr[-1000:]
    assert "| cpu | 1 |" in text


def test_script_outside_ngspice_fails():
    result = subprocess.run(["sh", str(SCRIPT.parent / "ngspice_cpu.sh")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "no ngspice process" in result.stderr
