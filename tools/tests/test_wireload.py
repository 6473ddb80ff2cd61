# ------------------------------------------------------------------------------
# test_wireload.py  --  tests of the wire load pass
# ------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

from tools import wireload
from tools.wireload import NetlistError, add_wire_loads

CELL = """\
** sch_path: /tmp/cell.sch
.subckt cell vdda vddd vss in out
+ bias
*.PININFO vdda:B vddd:B vss:B in:I out:O
*+ bias:I
XM1 out in tail vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XM2 out bias vdda vdda sg13_lv_pmos w=2u l=1u
+ ng=1 m=1
XM3 tail tail vss tail sg13_lv_nmos w=1u l=1u ng=1 m=1
XM4 logic in vddd vddd sg13_lv_pmos w=1u l=1u ng=1 m=1
XR1 out mid sub rhigh w=0.5u l=20u m=1 b=0
XR2 sub vss vss rppd w=0.5u l=5u m=1 b=0
XC1 mid in cap_cmim w=5u l=5u m=1
.ends
"""

# terminals: out 3, in 3, tail 4, bias 1, logic 1, mid 2, sub 2
LOADS = {"out": 2.5, "in": 2.5, "tail": 3.0, "bias": 1.5, "logic": 1.5, "mid": 2.0, "sub": 2.0}


def wire_loads(netlist):
    loads = {}
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].startswith("Cwire"):
            assert words[2] == "vss"
            assert words[3].endswith("f")
            loads[words[1]] = float(words[3][:-1])
    return loads


def garble(old, new):
    assert old in CELL
    return CELL.replace(old, new)


# ------------------------------------------------------------------ loads

def test_known_loads():
    assert wire_loads(add_wire_loads(CELL)) == pytest.approx(LOADS)


def test_supply_nets_excluded():
    loads = wire_loads(add_wire_loads(CELL))
    assert not {"vdda", "vddd", "vss"} & set(loads)


def test_loads_just_before_ends():
    netlist = add_wire_loads(CELL).splitlines()
    ends = netlist.index(".ends")
    label = ends - len(LOADS) - 1
    assert netlist[label] == "* estimated wire loads"
    assert all(line.startswith("Cwire") for line in netlist[label + 1:ends])
    assert netlist[:label] + netlist[ends:] == CELL.splitlines()


def test_capacitor_names_unique():
    names = [line.split()[0] for line in add_wire_loads(CELL).splitlines() if line.startswith("C")]
    assert len(names) == len(set(names)) == len(LOADS)


def test_rule_matches_sequencer_converter():
    path = Path(__file__).resolve().parents[2] / "rtl" / "netlist2spice.py"
    spec = importlib.util.spec_from_file_location("netlist2spice", path)
    converter = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(converter)
    assert (wireload.WIRE_BASE, wireload.WIRE_PER_PIN) == (converter.WIRE_BASE, converter.WIRE_PER_PIN)


# ------------------------------------------------------------------ failures

@pytest.mark.parametrize("netlist", [
    garble("XM3 tail tail vss tail", "XM3 tail tail vss"),
    garble("XC1 mid in cap_cmim", "XC1 mid in vss cap_cmim"),
    garble("XR1 out mid sub rhigh", "XR1 out mid rhigh"),
    garble("XR2 sub vss vss rppd", "XR2 sub vss vss res_poly"),
    garble("XM2 out bias", "XR9 out bias"),
    garble("XM1 out in", "M1 out in"),
    garble("XC1 mid in cap_cmim w=5u", "XC1 mid in cap_cmim w=5u {x + 1}"),
    garble("*.PININFO", "PININFO"),
    garble(".ends\n", ".ends\nXM9 a b c d sg13_lv_nmos w=1u l=1u\n"),
    garble(".ends\n", ""),
    garble(".subckt cell vdda vddd vss in out", ".subckt cell vdda vddd vsub in out"),
    "+ bias\n" + CELL,
    CELL + CELL,
    "XM1 a b c d sg13_lv_nmos w=1u l=1u\n.ends\n",
    "",
])
def test_garbled_netlist_fails(netlist):
    with pytest.raises(NetlistError):
        add_wire_loads(netlist)


def test_garbled_file_exits_nonzero(tmp_path, capsys):
    raw = tmp_path / "cell.spice"
    raw.write_text(garble("XM1 out in tail vss", "XM1 out in tail"))
    out = tmp_path / "out.spice"
    assert wireload.main(["wireload.py", str(raw), str(out)]) == 1
    assert not out.exists()
    assert "line 6" in capsys.readouterr().err


def test_missing_file_exits_nonzero(tmp_path, capsys):
    out = tmp_path / "out.spice"
    assert wireload.main(["wireload.py", str(tmp_path / "none.spice"), str(out)]) == 1
    assert not out.exists()
    assert "none.spice" in capsys.readouterr().err


def test_file_written(tmp_path):
    raw = tmp_path / "cell.spice"
    raw.write_text(CELL)
    out = tmp_path / "out.spice"
    assert wireload.main(["wireload.py", str(raw), str(out)]) == 0
    assert wire_loads(out.read_text()) == pytest.approx(LOADS)
