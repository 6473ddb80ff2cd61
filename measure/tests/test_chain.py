# ------------------------------------------------------------------------------
# test_chain.py  --  tests of the chain measurement
# ------------------------------------------------------------------------------
import math

import pytest

from measure import chain
from measure.wrdata import DataError

PERIOD = 156.25e-6
STEP = 0.031


def record(gain=1000.0, offset_uv=3.0, ripple=0.002, ready_cycle=180, release_cycle=20,
           sign=1.0, end=0.056, tau=2.5e-3):
    """Read instants, outputs and ready of a chain with a first-order settling."""
    instants, outputs, ready = [], [], []
    k = 1
    while k * PERIOD - 1e-6 < end:
        t = k * PERIOD - 1e-6
        if k < release_cycle:
            value = 0.0
        elif t < STEP:
            value = gain * (500e-6 + offset_uv * 1e-6) * (1 - math.exp(-(t - release_cycle * PERIOD) / tau))
        else:
            start = gain * (500e-6 + offset_uv * 1e-6)
            final = gain * (100e-6 + offset_uv * 1e-6)
            value = final + (start - final) * math.exp(-(t - STEP) / tau)
        value += ripple * (1 if k % 2 else -1)
        instants.append(t)
        outputs.append(sign * value)
        ready.append(1.2 if k >= ready_cycle else 0.0)
        k += 1
    return instants, outputs, ready


def run(instants, outputs, ready):
    return chain.measure(instants, outputs, ready, STEP, 0.0, 500.0, 100.0, PERIOD, ready_threshold=0.6)


def test_known_gain():
    figures = run(*record())
    assert figures["gain_db"] == pytest.approx(60.0, abs=0.01)
    assert "offset_uv" not in figures


def test_offset_leaves_gain():
    # an offset shifts both levels alike, so the gain does not see it
    figures = run(*record(offset_uv=-20.0))
    assert figures["gain_db"] == pytest.approx(60.0, abs=0.01)


def test_double_gain_reads_six_db_more():
    figures = run(*record(gain=2000.0))
    assert figures["gain_db"] == pytest.approx(66.02, abs=0.02)


def test_settling_and_ready_times():
    figures = run(*record(ripple=0.0))
    # first read instant after a first-order step from release at cycle 20 is within 1%
    crossing = 20 * PERIOD + 2.5e-3 * math.log(100.0)
    expected = (math.floor((crossing + 1e-6) / PERIOD) + 1) * PERIOD - 1e-6
    assert figures["settle_ms"] == pytest.approx(expected * 1e3, abs=1e-6)
    assert figures["ready_ms"] == pytest.approx(179 * PERIOD * 1e3, abs=1e-6)
    assert figures["ready_margin_ms"] == pytest.approx(figures["ready_ms"] - figures["settle_ms"])


def test_early_ready_gives_negative_margin():
    figures = run(*record(ready_cycle=60))
    assert figures["ready_margin_ms"] < 0


def test_swapped_sign_fails():
    with pytest.raises(DataError):
        run(*record(sign=-1.0))


def test_unsettled_output_fails():
    with pytest.raises(DataError):
        run(*record(tau=20e-3))


def test_ready_that_never_rises_fails():
    with pytest.raises(DataError):
        run(*record(ready_cycle=10_000))


def test_ready_rising_twice_fails():
    instants, outputs, ready = record()
    for k in range(40, 60):
        ready[k] = 1.2
    with pytest.raises(DataError):
        run(instants, outputs, ready)


def test_wakeup_read_from_the_return_of_en():
    instants, outputs, ready = record(release_cycle=40, ready_cycle=180, end=STEP)
    restart = 20 * PERIOD
    figures = chain.measure_wakeup(instants, outputs, ready, restart, PERIOD, ready_threshold=0.6)
    assert figures["ready_ms"] == pytest.approx((179 * PERIOD - restart) * 1e3)
    assert figures["ready_margin_ms"] > 0


def test_odd_mean_is_refused():
    with pytest.raises(DataError):
        chain.whole_period_mean([1.0, 2.0, 3.0], 3)


def test_missing_and_garbled_input_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert chain.main(["chain.dat", "--step-ms", "31"]) == 1
    (tmp_path / "chain.dat").write_text("0 1 0 2 0 3\n0 1 0 two 0 3\n")
    assert chain.main(["chain.dat", "--step-ms", "31"]) == 1


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    instants, outputs, ready = record()
    with open(tmp_path / "chain.dat", "w") as handle:
        for t, v, r in zip(instants, outputs, ready):
            handle.write(f"0 {t:.9e} 0 {v:.9e} 0 {r:.4e}\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert chain.main(["chain.dat", "--step-ms", "31", "--ready-threshold", "0.6"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(lines["gain_db"]) == pytest.approx(60.0, abs=0.01)


def test_wakeup_alone_gives_the_same_figures():
    instants, outputs, ready = record()
    before = [(t, v, r) for t, v, r in zip(instants, outputs, ready) if t < STEP]
    figures = chain.measure_wakeup(*map(list, zip(*before)), 0.0, PERIOD, ready_threshold=0.6)
    full = run(instants, outputs, ready)
    for name in ("settle_ms", "ready_ms", "ready_margin_ms", "final_high_mv"):
        assert figures[name] == pytest.approx(full[name])
    assert "gain_db" not in figures


def test_wakeup_alone_unsettled_at_the_end_fails():
    instants, outputs, ready = record(tau=20e-3, end=STEP)
    with pytest.raises(DataError):
        chain.measure_wakeup(instants, outputs, ready, 0.0, PERIOD, ready_threshold=0.6)


def test_main_without_step_prints_wakeup_figures(tmp_path, monkeypatch, capsys):
    instants, outputs, ready = record(end=STEP)
    with open(tmp_path / "chain.dat", "w") as handle:
        for t, v, r in zip(instants, outputs, ready):
            handle.write(f"0 {t:.9e} 0 {v:.9e} 0 {r:.4e}\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert chain.main(["chain.dat", "--no-step", "--ready-threshold", "0.6"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert set(lines) == {"settle_ms", "ready_ms", "ready_margin_ms", "final_high_mv"}
    assert float(lines["final_high_mv"]) == pytest.approx(503.0, rel=0.01)
