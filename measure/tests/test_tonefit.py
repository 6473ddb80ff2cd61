# ------------------------------------------------------------------------------
# test_tonefit.py  --  tests of the filter tone fit
# ------------------------------------------------------------------------------
import cmath
import math

import numpy as np
import pytest

from measure import tonefit
from measure.wrdata import DataError

TONES = [25.0, 50.0, 125.0, 250.0]
PERIOD = 156.25e-6


def signals(scale=1.0, sign=1.0, length=0.09, step=1e-6, delay=0.0):
    time = np.arange(0, length, step)
    vin = np.full_like(time, 0.002)
    vout = np.full_like(time, 0.002 * sign)
    for index, frequency in enumerate(TONES):
        amplitude = 0.01 * (1 + 0.2 * index)
        phase = 0.3 * index
        vin += amplitude * np.sin(2 * math.pi * frequency * time + phase)
        response = tonefit.reference(frequency) * scale * cmath.exp(-2j * math.pi * frequency * delay)
        vout += sign * amplitude * abs(response) * np.sin(
            2 * math.pi * frequency * time + phase + cmath.phase(response))
    return time, vin, vout


def decay_from_rest(time, amplitude=0.01):
    """The response of H(s) at its own poles, as a start from rest leaves it."""
    sigma = tonefit.DAMPING / 2
    omega = math.sqrt(tonefit.W0_SQUARED - sigma * sigma)
    return amplitude * np.exp(-sigma * time) * np.cos(omega * time + 0.4)


def write(path, time, *vectors):
    with open(path, "w") as handle:
        for row in range(len(time)):
            handle.write(" ".join(f"{time[row]:.9e} {vector[row]:.9e}" for vector in vectors) + "\n")


def test_exact_response_has_no_error():
    time, vin, vout = signals()
    errors = tonefit.gain_errors(time, vin, vout, TONES, PERIOD, 155.25e-6, 0.0)
    assert max(abs(e) for e in errors) < 0.01


def test_decay_from_rest_is_fitted_out():
    time, vin, vout = signals(length=0.05)
    vout = vout + decay_from_rest(time)
    errors = tonefit.gain_errors(time, vin, vout, TONES, PERIOD, 155.25e-6, 0.01)
    assert max(abs(error) for error in errors) < 1e-4


def test_half_gain_reads_minus_six_db():
    time, vin, vout = signals(scale=0.5)
    errors = tonefit.gain_errors(time, vin, vout, TONES, PERIOD, 155.25e-6, 0.0)
    for error in errors:
        assert error == pytest.approx(-6.02, abs=0.02)


def test_one_period_delay_is_accepted():
    time, vin, vout = signals(delay=PERIOD)
    errors = tonefit.gain_errors(time, vin, vout, TONES, PERIOD, 155.25e-6, 0.0)
    assert max(abs(e) for e in errors) < 0.01


def test_swapped_sign_fails():
    time, vin, vout = signals(sign=-1.0)
    with pytest.raises(DataError):
        tonefit.gain_errors(time, vin, vout, TONES, PERIOD, 155.25e-6, 0.0)


def test_largest_error_in_either_order(tmp_path, capsys, monkeypatch):
    # one tone 1 dB high, another 2 dB low: the figure is the larger magnitude
    time, vin, vout = signals()
    low = 0.01 * 1.0 * abs(tonefit.reference(25.0))
    vout = vout + low * (10 ** (1 / 20) - 1) * np.sin(2 * math.pi * 25.0 * time + 0.0
                                                    + cmath.phase(tonefit.reference(25.0)))
    amplitude = 0.01 * 1.6 * abs(tonefit.reference(250.0))
    vout = vout + amplitude * (10 ** (-2 / 20) - 1) * np.sin(
        2 * math.pi * 250.0 * time + 0.9 + cmath.phase(tonefit.reference(250.0)))
    write(tmp_path / "filter.dat", time, vin, vout)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tonefit.main(["filter.dat"]) == 0
    line = [l for l in capsys.readouterr().out.splitlines() if l.startswith("err_db")][0]
    assert float(line.split("=")[1]) == pytest.approx(2.0, abs=0.02)


def test_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / "filter.dat").write_text("0 1 0 2\n1e-6 x 1e-6 2\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tonefit.main(["filter.dat"]) == 1


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tonefit.main(["filter.dat"]) == 1


def test_too_short_a_record_fails():
    time, vin, vout = signals(length=0.002)
    with pytest.raises(DataError):
        tonefit.gain_errors(time, vin, vout, TONES, PERIOD, 155.25e-6, 0.0)
