# ------------------------------------------------------------------------------
# test_offset.py  --  tests of the residual offset measurement
# ------------------------------------------------------------------------------
import math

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


def post_record(gain=10.0, offset_uv=80.0, pins_uv=3.0, sign=1.0, ringing_uv=0.0):
    """Output and biquad input reads of the post deck at zero input, the output
    ringing towards its settled value at the poles that the fit takes."""
    instants, outputs, inputs = [], [], []
    for edge in range(16, 42):
        t = edge * PERIOD - 1e-6
        decay = math.exp(-offset.SIGMA * t) * (math.cos(offset.OMEGA * t) + 0.4 * math.sin(offset.OMEGA * t))
        instants.append(t)
        inputs.append(pins_uv * 1e-6)
        outputs.append(sign * gain * (pins_uv + offset_uv) * 1e-6 + ringing_uv * 1e-6 * decay)
    return instants, outputs, inputs


def test_post_known_offset():
    figures = offset.measure_post(*post_record(), 10.0)
    assert figures["gain"] == 10.0
    assert figures["offset_v"] == pytest.approx(80e-6, rel=1e-9)


def test_post_settled_value_through_the_ringing():
    figures = offset.measure_post(*post_record(ringing_uv=2000.0), 10.0)
    assert figures["offset_v"] == pytest.approx(80e-6, rel=1e-6)
    assert figures["fit_rms_uv"] == pytest.approx(0.0, abs=1e-6)


def test_post_tone_that_the_fit_lacks_leaves_a_residual():
    instants, outputs, inputs = post_record()
    outputs = [value + 1e-4 * math.sin(2 * math.pi * 400.0 * t) for t, value in zip(instants, outputs)]
    figures = offset.measure_post(instants, outputs, inputs, 10.0)
    assert figures["fit_rms_uv"] > 10.0


def test_post_pins_offset_is_taken_out():
    figures = offset.measure_post(*post_record(pins_uv=-50.0), 10.0)
    assert figures["offset_v"] == pytest.approx(80e-6, rel=1e-9)


def test_post_gain_scales_the_output_part_only():
    # the output's part is divided by the gain, the pins' part is not
    figures = offset.measure_post(*post_record(gain=10.0, offset_uv=80.0, pins_uv=3.0), 5.0)
    assert figures["offset_v"] == pytest.approx((10.0 * 83e-6) / 5.0 - 3e-6, rel=1e-9)


def test_post_without_gain_fails():
    with pytest.raises(DataError):
        offset.measure_post(*post_record(), 0.0)


def test_post_too_few_reads_fail():
    instants, outputs, inputs = post_record()
    with pytest.raises(DataError):
        offset.measure_post(instants[4:], outputs[4:], inputs[4:], 10.0)


def test_post_too_many_reads_fail():
    instants, outputs, inputs = post_record()
    later = [t + 26 * PERIOD for t in instants]
    with pytest.raises(DataError):
        offset.measure_post(instants + later, outputs * 2, inputs * 2, 10.0)


def test_combine_refers_post_by_core_gain():
    core = offset.measure(*record(gain=100.0, offset_uv=2.0), STEP, 200.0)
    post = offset.measure_post(*post_record(gain=10.0, offset_uv=-300.0), 10.0)
    figures = offset.combine(core, post)
    assert figures["core_uv"] == pytest.approx(2.0, abs=1e-6)
    assert figures["post_uv"] == pytest.approx(-3.0, abs=1e-6)
    assert figures["offset_uv"] == pytest.approx(-1.0, abs=1e-6)
    assert figures["residual_uv"] == pytest.approx(1.0, abs=1e-6)
    assert figures["gain"] == pytest.approx(1000.0, rel=1e-6)


def write_post(path, instants, outputs, inputs):
    with open(path, "w") as handle:
        for t, out, pins in zip(instants, outputs, inputs):
            handle.write(f" {t:.9e} {t:.9e} {t:.9e} {out:.9e} {t:.9e} {pins:.9e}\n")


def run_main(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return offset.main(["offset.dat", "offset_post.dat", "--step-ms", f"{STEP * 1e3:.6f}",
                        "--post-gain", "10.0"])


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path / "offset.dat", *record(offset_uv=-1.5))
    write_post(tmp_path / "offset_post.dat", *post_record(gain=10.0, offset_uv=113.0 * 0.5))
    assert run_main(tmp_path, monkeypatch) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    figures = {name: float(value) for name, value in (line.split(" = ") for line in lines)}
    assert sorted(figures) == ["core_uv", "gain", "post_uv", "residual_uv"]
    assert figures["core_uv"] == pytest.approx(-1.5, abs=1e-3)
    assert figures["post_uv"] == pytest.approx(0.5, abs=1e-3)
    assert figures["residual_uv"] == pytest.approx(1.0, abs=1e-3)
    assert figures["gain"] == pytest.approx(1130.0, rel=1e-4)


def test_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / "offset.dat").write_text(" 7.8e-05 7.8e-05 7.8e-05 1e-3\n 2.3e-04 2.3e-04 2.3e-04 x\n")
    write_post(tmp_path / "offset_post.dat", *post_record())
    assert run_main(tmp_path, monkeypatch) == 1


def test_missing_post_file_fails(tmp_path, monkeypatch):
    write(tmp_path / "offset.dat", *record())
    assert run_main(tmp_path, monkeypatch) == 1


def test_missing_file_fails(tmp_path, monkeypatch):
    assert run_main(tmp_path, monkeypatch) == 1
