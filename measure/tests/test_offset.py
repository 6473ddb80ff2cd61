# ------------------------------------------------------------------------------
# test_offset.py  --  tests of the residual offset measurement
# ------------------------------------------------------------------------------
import pytest

from measure import offset
from measure.wrdata import DataError

PERIOD = 156.25e-6
STEP = 12.5 * PERIOD + 5e-6


def record(gain=113.0, offset_uv=2.5, ripple=0.15, sign=1.0, count=21):
    """Biquad input samples with a preamplifier offset alternating at each read."""
    instants, samples = [], []
    for k in range(count):
        t = (k + 0.5) * PERIOD
        emf = 200e-6 if t > STEP else 0.0
        value = gain * (emf + offset_uv * 1e-6) + ripple * (1 if k % 2 else -1)
        instants.append(t)
        samples.append(sign * value)
    return instants, samples


def write(path, instants, samples):
    with open(path, "w") as handle:
        for t, value in zip(instants, samples):
            handle.write(f" {t:.9e} {t:.9e} {t:.9e} {value:.9e}\n")


def test_known_offset():
    figures = offset.measure(*record(), STEP, 200.0)
    assert figures["offset_uv"] == pytest.approx(2.5, abs=1e-6)
    assert figures["gain"] == pytest.approx(113.0, rel=1e-6)


def test_negative_offset_reads_as_magnitude():
    figures = offset.measure(*record(offset_uv=-4.0), STEP, 200.0)
    assert figures["offset_uv"] == pytest.approx(-4.0, abs=1e-6)
    assert figures["residual_uv"] == pytest.approx(4.0, abs=1e-6)


def test_double_offset_reads_double():
    single = offset.measure(*record(offset_uv=3.0), STEP, 200.0)["residual_uv"]
    double = offset.measure(*record(offset_uv=6.0), STEP, 200.0)["residual_uv"]
    assert double == pytest.approx(2 * single, rel=1e-6)


def test_double_gain_leaves_offset():
    figures = offset.measure(*record(gain=226.0), STEP, 200.0)
    assert figures["gain"] == pytest.approx(226.0, rel=1e-6)
    assert figures["residual_uv"] == pytest.approx(2.5, abs=1e-6)


def test_step_taken_as_half_halves_offset():
    # a 200 uV step taken as 100 uV doubles the gain
    figures = offset.measure(*record(), STEP, 100.0)
    assert figures["residual_uv"] == pytest.approx(1.25, abs=1e-6)


def test_swapped_sign_fails():
    with pytest.raises(DataError):
        offset.measure(*record(sign=-1.0), STEP, 200.0)


def test_odd_mean_is_refused():
    with pytest.raises(DataError):
        offset.measure(*record(), STEP, 200.0, mean_periods=7)


def test_too_few_samples_fail():
    with pytest.raises(DataError):
        offset.measure(*record(count=16), STEP, 200.0)


def test_main_prints_figure(tmp_path, monkeypatch, capsys):
    write(tmp_path / "offset.dat", *record(offset_uv=-1.5))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert offset.main(["offset.dat", "--step-ms", f"{STEP * 1e3:.6f}"]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert len(lines) == 1
    name, value = lines[0].split(" = ")
    assert name == "residual_uv"
    assert float(value) == pytest.approx(1.5, abs=1e-3)


def test_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / "offset.dat").write_text(" 7.8e-05 7.8e-05 7.8e-05 1e-3\n 2.3e-04 2.3e-04 2.3e-04 x\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert offset.main(["offset.dat", "--step-ms", "2.6"]) == 1


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert offset.main(["offset.dat", "--step-ms", "2.6"]) == 1
