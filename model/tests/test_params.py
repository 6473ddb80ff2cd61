# ------------------------------------------------------------------------------
# test_params.py  --  tests of the capacitor and parameter readers
# ------------------------------------------------------------------------------
import pytest

from model import params

NETLIST = """\
.subckt biquad a b
XCIN1P ia1p s1p cap_cmim w=12.857u l=12.857u m=1
XCIN1N ia1n s1n cap_cmim w=12.857u l=12.857u m=1
XCDL1P id1p s1p cap_cmim w=9.076u l=9.076u m=1
XCDL1N id1n s1n cap_cmim w=9.076u l=9.076u m=1
XCFB1P if1p s1p cap_cmim w=12.857u l=12.857u m=1
XCFB1N if1n s1n cap_cmim w=12.857u l=12.857u m=1
XCINT1P a b cap_cmim w=67.77u l=67.77u m=1
XCINT1N a b cap_cmim w=67.77u l=67.77u m=1
XCOS1P a b cap_cmim w=31.568u l=31.568u m=1
XCOS1N a b cap_cmim w=31.568u l=31.568u m=1
XCIN2P a b cap_cmim w=18.204u l=18.204u m=1
XCIN2N a b cap_cmim w=18.204u l=18.204u m=1
XCDM2P a b cap_cmim w=18.61u l=18.61u m=1
XCDM2N a b cap_cmim w=18.61u l=18.61u m=1
XCINT2P a b cap_cmim w=69.469u l=69.469u m=1
XCINT2N a b cap_cmim w=69.469u l=69.469u m=1
XCOS2P a b cap_cmim w=18.204u l=18.204u m=1
XCOS2N a b cap_cmim w=18.204u l=18.204u m=1
XM1 a b c d sg13_lv_nmos w=1u l=0.13u
.ends
.subckt postamp a b
XCIN3P a b cap_cmim w=40.772u l=40.772u m=1
XCIN3N a b cap_cmim w=40.772u l=40.772u m=1
XCFB3P a b cap_cmim w=12.857u l=12.857u m=1
XCFB3N a b cap_cmim w=12.857u l=12.857u m=1
XCOS3P a b cap_cmim w=25.767u l=25.767u m=1
XCOS3N a b cap_cmim w=25.767u l=25.767u m=1
.ends
"""

CORNER_FILE = """\
.LIB cap_typ
.param cap_carea = 1.5E-15
.ENDL cap_typ
.LIB cap_wcs
.param cap_carea = 1.1*1.5E-15
.ENDL cap_wcs
"""


def test_unit_capacitor_and_ratios():
    caps = params.capacitors(NETLIST, 1.5e-15)
    # 12.857 um square: 247.96 fF of area and 2.06 fF of perimeter
    assert caps["CIN1_F"] == pytest.approx(250.01e-15, rel=1e-4)
    assert caps["CIN3_F"] / caps["CFB3_F"] == pytest.approx(10.0, rel=2e-3)
    assert caps["CDL1_F"] / caps["CIN1_F"] == pytest.approx(0.5, rel=2e-3)


def test_damping_fault_moves_its_capacitor():
    faulty = NETLIST.replace("XCDM2P a b cap_cmim w=18.61u l=18.61u", "XCDM2P a b cap_cmim w=12.857u l=12.857u")
    faulty = faulty.replace("XCDM2N a b cap_cmim w=18.61u l=18.61u", "XCDM2N a b cap_cmim w=12.857u l=12.857u")
    caps = params.capacitors(faulty, 1.5e-15)
    assert caps["CDM2_F"] == pytest.approx(250.01e-15, rel=1e-4)


def test_sides_must_match_and_exist():
    with pytest.raises(params.ParameterError):
        params.capacitors(NETLIST.replace("XCFB1N if1n s1n cap_cmim w=12.857u", "XCFB1N if1n s1n cap_cmim w=13u"),
                          1.5e-15)
    with pytest.raises(params.ParameterError):
        params.capacitors(NETLIST.replace("XCIN2N", "* XCIN2N"), 1.5e-15)
    with pytest.raises(params.ParameterError):
        params.capacitors(NETLIST.replace("w=40.772u l=40.772u m=1\nXCIN3N", "w=40.772u l=40.772u m=2\nXCIN3N"),
                          1.5e-15)
    with pytest.raises(params.ParameterError):
        params.capacitors(NETLIST.replace("w=9.076u l=9.076u m=1\nXCDL1N", "w=9.0x6u l=9.076u m=1\nXCDL1N"),
                          1.5e-15)
    with pytest.raises(params.ParameterError):
        params.capacitors(".subckt biquad a b\n.ends\n", 1.5e-15)


def test_area_of_the_header_corner(tmp_path):
    (tmp_path / "cornerCAP.lib").write_text(CORNER_FILE)
    header = ".lib /x/cornerCAP.lib cap_wcs\n"
    assert params.cmim_area(header, tmp_path) == pytest.approx(1.65e-15)
    assert params.cmim_area(".lib /x/cornerCAP.lib cap_typ\n", tmp_path) == pytest.approx(1.5e-15)
    with pytest.raises(params.ParameterError):
        params.cmim_area(".lib /x/cornerMOSlv.lib mos_tt\n", tmp_path)
    with pytest.raises(params.ParameterError):
        params.cmim_area(".lib /x/cornerCAP.lib cap_bcs\n", tmp_path)


def values():
    return {name: float(index + 1) for index, name in enumerate(params.NAMES)}


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "model.params"
    params.write_parameters(path, values())
    assert params.read_parameters(path) == values()


@pytest.mark.parametrize("text", [
    "PREAMP_GAIN abc\n",
    "PREAMP_GAIN 1 2\n",
    "NOKIT_GAIN 1\n",
    "PREAMP_GAIN nan\n",
    "",
])
def test_garbled_parameter_file_fails(tmp_path, text):
    path = tmp_path / "model.params"
    good = "".join(f"{name} 1\n" for name in params.NAMES if name != "PREAMP_GAIN")
    path.write_text(good + text)
    with pytest.raises(params.ParameterError):
        params.read_parameters(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(params.ParameterError):
        params.read_parameters(tmp_path / "none.params")
    with pytest.raises(params.ParameterError):
        params.write_parameters(tmp_path / "x.params", {"PREAMP_GAIN": 1.0})
