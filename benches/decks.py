# ------------------------------------------------------------------------------
# decks.py  --  deck composition and runs of the command benches
# ------------------------------------------------------------------------------
import importlib.util
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

SPEC = importlib.util.spec_from_file_location("offset_bench", ROOT / "benches" / "offset.py")
offset_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(offset_bench)

BenchError = offset_bench.BenchError
simulate = offset_bench.simulate
without_subckts = offset_bench.without_subckts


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
