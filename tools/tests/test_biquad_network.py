# ------------------------------------------------------------------------------
# test_biquad_network.py  --  tests of the ideal biquad network
# ------------------------------------------------------------------------------
import math

import pytest

from tools import biquad_network as network

UNIT = 12.857


def netlist(a_units=27.6, d_units=2.09, delay_units=0.5):
    def side(units):
        # square cap_cmim of the given number of 250 fF units
        capacitance = units * 250.0
        width = (-0.16 + math.sqrt(0.0256 + 6 * capacitance)) / 3
        return f"w={width:.3f}u l={width:.3f}u"
    rows = [("XCIN1P", 1), ("XCDL1P", delay_units), ("XCFB1P", 1), ("XCINT1P", a_units),
            ("XCIN2P", 2), ("XCDM2P", d_units), ("XCINT2P", 29)]
    return "\n".join(f"{name} top bottom cap_cmim {side(units)} m=1" for name, units in rows)


def test_unit_capacitor_is_250_fF():
    assert network.capacitance(UNIT, UNIT) == pytest.approx(250e-15, rel=1e-3)


def test_dc_gain_is_one():
    assert abs(network.ideal(1e-3, a=29, f=1, b=2, c=29, d=2)) == pytest.approx(1, abs=1e-6)


def test_first_design_misses_by_the_known_amount():
    errors, _ = network.errors_db(network.read_capacitors(netlist(29, 2)))
    assert errors[125.0] == pytest.approx(-0.348, abs=0.005)
    assert errors[250.0] == pytest.approx(-0.405, abs=0.005)


def test_prewarped_design_lies_within_a_tenth_of_a_dB():
    errors, _ = network.errors_db(network.read_capacitors(netlist()))
    assert max(abs(value) for value in errors.values()) < 0.1


def test_quarter_first_integrator_doubles_f0():
    # a quarter of the first integrator doubles f0, which lifts 250 Hz by over 3 dB
    errors, _ = network.errors_db(network.read_capacitors(netlist(a_units=7.0)))
    assert errors[250.0] > 3


def test_wrong_delay_capacitor_fails():
    with pytest.raises(network.NetworkError):
        network.errors_db(network.read_capacitors(netlist(delay_units=1.0)))


def test_missing_capacitor_fails():
    text = "\n".join(line for line in netlist().splitlines() if not line.startswith("XCDM2P"))
    with pytest.raises(network.NetworkError):
        network.read_capacitors(text)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "biquad.spice"
    path.write_bytes(b"\x00\x17garbage")
    assert network.main([str(path)]) == 1
    assert network.main([str(tmp_path / "missing.spice")]) == 1
