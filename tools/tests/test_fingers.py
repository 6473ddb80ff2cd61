# ------------------------------------------------------------------------------
# test_fingers.py  --  tests of the finger merge of extracted cells
# ------------------------------------------------------------------------------
import pytest

from tools import fingers

CELL = """* test netlist
.subckt core a b g vss
X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=3p pd=8u as=4p ps=10u w=2u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u pre_layout=0
X3 a b g vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u pre_layout=0
C0 a vss 1.5f
X4 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=1u l=0.13u pre_layout=0
.ends core
.subckt other a b g vss
X0 a g b vss sg13_lv_nmos w=2u l=0.13u
X1 a g b vss sg13_lv_nmos w=2u l=0.13u
.ends other
"""


def devices(text, cell):
    inside, out = False, []
    for line in text.splitlines():
        if line.startswith(".subckt " + cell):
            inside = True
        elif line.startswith(".ends"):
            inside = False
        elif inside and line.startswith("X"):
            out.append(line.split())
    return out


def test_parallel_fingers_become_one_device():
    text, report = fingers.reduce_netlist(CELL, {"core"})
    assert report == ["core: 5 transistors written as 3"]
    first = devices(text, "core")[0]
    assert first[:6] == ["X0", "a", "g", "b", "vss", "sg13_lv_nmos"]
    words = dict(word.split("=") for word in first[6:])
    assert words["m"] == "3"
    assert words["w"] == "2u" and words["l"] == "0.13u" and words["pre_layout"] == "0"
    # drain areas on net a: 1p, 4p (X1 is flipped) and 1p; source areas on b:
    # 2p, 3p and 2p
    assert float(words["ad"]) == pytest.approx(2e-12)
    assert float(words["as"]) == pytest.approx(7e-12 / 3)
    assert float(words["pd"]) == pytest.approx(6e-6)
    assert float(words["ps"]) == pytest.approx(20e-6 / 3)


def test_other_nets_widths_and_lines_stay():
    text, _ = fingers.reduce_netlist(CELL, {"core"})
    names = [words[0] for words in devices(text, "core")]
    assert names == ["X0", "X3", "X4"]
    assert "C0 a vss 1.5f" in text.splitlines()
    assert len(devices(text, "other")) == 2


def test_continuation_lines_are_read():
    text, report = fingers.reduce_netlist(CELL.replace(" w=2u l=0.13u pre_layout=0\nX1", "\n+ w=2u l=0.13u pre_layout=0\nX1"),
                                          {"core"})
    assert report == ["core: 5 transistors written as 3"]


def test_missing_cell_or_junction_fails():
    with pytest.raises(fingers.NetlistError):
        fingers.reduce_netlist(CELL, {"nokit_cell"})
    with pytest.raises(fingers.NetlistError):
        fingers.reduce_netlist(CELL.replace(" as=4p", ""), {"core"})


def test_scaled_numbers():
    assert fingers.value("0.15017n") == pytest.approx(0.15017e-9)
    assert fingers.value("95f") == pytest.approx(95e-15)
    assert fingers.value("1meg") == pytest.approx(1e6)
    with pytest.raises(fingers.NetlistError):
        fingers.value("2x")


def test_zero_source_area_is_kept_as_extracted():
    # the kit's subcircuit would put its schematic estimate in place of as = 0
    text, _ = fingers.reduce_netlist(CELL.replace("X3 a b g vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u",
                                                  "X3 a b a vss sg13_lv_nmos ad=1p pd=4u as=0 ps=0"), {"core"})
    third = [words for words in devices(text, "core") if words[0] == "X3"][0]
    words = dict(word.split("=") for word in third[6:])
    assert 0 < float(words["as"]) <= 1e-24
    assert float(words["ad"]) == pytest.approx(1e-12)
    assert float(words["ps"]) == 0 and words["m"] == "1"
