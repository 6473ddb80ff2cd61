# ------------------------------------------------------------------------------
# test_bench.py  --  tests of the model bench's reads
# ------------------------------------------------------------------------------
import math

import pytest

from model import bench

PERIOD = 156.25e-6


def write_columns(path, rows):
    path.write_text("".join(" ".join(f"{value:.12e}" for value in row) + "\n" for row in rows))


def reads(gain, step_s=18e-3, stop_s=30e-3, ripple=1e-3):
    instants, outputs = [], []
    k = 1
    while k * PERIOD - 1e-6 < stop_s:
        t = k * PERIOD - 1e-6
        value = gain * (500e-6 if t < step_s else 100e-6)
        instants.append(t)
        outputs.append(value + ripple * (1 if k % 2 else -1))
        k += 1
    return instants, outputs


def test_step_gain_from_whole_chopper_periods():
    instants, outputs = reads(1000.0)
    assert bench.step_gain_db(instants, outputs, 18e-3) == pytest.approx(60.0, abs=1e-9)
    instants, outputs = reads(500.0)
    assert bench.step_gain_db(instants, outputs, 18e-3) == pytest.approx(20 * math.log10(500), abs=1e-9)


def test_step_gain_rejects_a_swapped_sign():
    instants, outputs = reads(-1000.0)
    with pytest.raises(bench.BenchError):
        bench.step_gain_db(instants, outputs, 18e-3)


def test_step_gain_needs_samples_on_both_sides():
    instants, outputs = reads(1000.0, stop_s=18e-3)
    with pytest.raises(bench.BenchError):
        bench.step_gain_db(instants, outputs, 18e-3)


def post_rows(tau, finals):
    rows = []
    start = (bench.POST_PERIODS - 1) * PERIOD + 78.2e-6
    for index in range(int(bench.POST_PERIODS * PERIOD / 0.1e-6) + 13):
        t = index * 0.1e-6
        values = [final * (1 - math.exp(-(t - start) / tau)) if t >= start else 0.0 for final in finals]
        rows.append(sum(([t, value] for value in values), []))
    return rows


def test_post_curve_from_known_outputs(tmp_path):
    tau = 13e-6
    inputs = [0.011, 0.055, 0.066]
    finals = [0.11, 0.55, 0.60]
    write_columns(tmp_path / "post.dat", post_rows(tau, finals))
    found_tau, points = bench.post_curve(tmp_path, inputs)
    assert found_tau == pytest.approx(tau, abs=0.15e-6)
    settled = 1 - math.exp(-(PERIOD - 79.2e-6) / tau)
    for (input_v, output_v), expected_in, final in zip(points, inputs, finals):
        assert input_v == expected_in
        assert output_v == pytest.approx(final * settled, rel=1e-3)


def test_post_curve_rejects_a_swapped_or_falling_output(tmp_path):
    write_columns(tmp_path / "post.dat", post_rows(13e-6, [-0.11, -0.55, -0.60]))
    with pytest.raises(bench.BenchError):
        bench.post_curve(tmp_path, [0.011, 0.055, 0.066])
    write_columns(tmp_path / "post.dat", post_rows(13e-6, [0.11, 0.60, 0.55]))
    with pytest.raises(bench.BenchError):
        bench.post_curve(tmp_path, [0.011, 0.055, 0.066])
    write_columns(tmp_path / "post.dat", post_rows(13e-6, [0.11, 0.55]))
    with pytest.raises(bench.BenchError):
        bench.post_curve(tmp_path, [0.011, 0.055, 0.066])


def test_bias_delay_from_the_crossing(tmp_path):
    rows = [(index * 0.1e-6, 1.0 if index * 0.1e-6 > 35e-6 else 0.0) for index in range(1000)]
    write_columns(tmp_path / "bias.dat", rows)
    assert bench.bias_delay_us(tmp_path) == pytest.approx(25.05, abs=0.06)
    write_columns(tmp_path / "bias.dat", [(index * 0.1e-6, 0.0) for index in range(1000)])
    with pytest.raises(bench.BenchError):
        bench.bias_delay_us(tmp_path)


def test_preamp_gain_and_pole(tmp_path):
    frequencies = [10 ** (k / 50) for k in range(351)]
    gains = [100 / math.sqrt(1 + (f / 20e3) ** 2) for f in frequencies]
    write_columns(tmp_path / "core_ac.dat",
                  [(f, g, f, -math.atan(f / 20e3)) for f, g in zip(frequencies, gains)])
    noise_grid = [(m + 0.5) * 6400 for m in range(5)]
    write_columns(tmp_path / "core_noise.dat", [(f, 1e-6, f, 5e-8) for f in noise_grid])
    write_columns(tmp_path / "core_noise_source.dat", [(f, 2e-6) for f in noise_grid])
    gain, pole, grid, output, input_density, source = bench.preamp_figures(tmp_path)
    assert gain == pytest.approx(100, rel=1e-6)
    assert pole == pytest.approx(20e3, rel=0.01)
    assert input_density == 5e-8 and output[0] == 1e-6 and source[0] == 2e-6


def test_preamp_inverted_or_garbled_fails(tmp_path):
    frequencies = [10 ** (k / 50) for k in range(351)]
    write_columns(tmp_path / "core_ac.dat", [(f, 100 / math.sqrt(1 + (f / 20e3) ** 2), f, math.pi)
                                             for f in frequencies])
    write_columns(tmp_path / "core_noise.dat", [(3200, 1e-6, 3200, 5e-8), (9600, 1e-6, 9600, 5e-8)])
    write_columns(tmp_path / "core_noise_source.dat", [(3200, 2e-6), (9600, 2e-6)])
    with pytest.raises(bench.BenchError):
        bench.preamp_figures(tmp_path)
    (tmp_path / "core_ac.dat").write_text("1 2 3\n")
    with pytest.raises(bench.BenchError):
        bench.preamp_figures(tmp_path)


def test_bench_without_its_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(bench.BenchError):
        bench.environment()


def test_compared_gains_on_the_shared_reads(tmp_path):
    instants, outputs = reads(1000.0, step_s=31e-3, stop_s=56e-3)
    chain = [(t, t, t, v / 2, t, 0.0) for t, v in zip(instants, outputs)][:-1]
    write_columns(tmp_path / "chain.dat", chain)
    model_db, chain_db = bench.compared_gains((instants, outputs), tmp_path / "chain.dat", 31e-3)
    assert model_db == pytest.approx(60.0, abs=1e-9)
    assert chain_db == pytest.approx(20 * math.log10(500), abs=1e-9)
    # both orders: the chain's gain above the model's
    write_columns(tmp_path / "chain.dat", [(t, t, t, 2 * v, t, 0.0) for t, v in zip(instants, outputs)])
    model_db, chain_db = bench.compared_gains((instants, outputs), tmp_path / "chain.dat", 31e-3)
    assert chain_db - model_db == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_compared_gains_need_the_same_instants(tmp_path):
    instants, outputs = reads(1000.0, step_s=31e-3, stop_s=56e-3)
    shifted = [(t, t + 1e-6, t, v, t, 0.0) for t, v in zip(instants, outputs)]
    write_columns(tmp_path / "chain.dat", shifted)
    with pytest.raises(bench.BenchError):
        bench.compared_gains((instants, outputs), tmp_path / "chain.dat", 31e-3)
    write_columns(tmp_path / "chain.dat", [(t, t, t, v, t, 0.0) for t, v in zip(instants, outputs)][:-2])
    with pytest.raises(bench.BenchError):
        bench.compared_gains((instants, outputs), tmp_path / "chain.dat", 31e-3)
    write_columns(tmp_path / "chain.dat", [(t, v) for t, v in zip(instants, outputs)])
    with pytest.raises(bench.BenchError):
        bench.compared_gains((instants, outputs), tmp_path / "chain.dat", 31e-3)


def composed(folder, header_text, netlist_text, body):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header_text)
    (folder / "cells.spice").write_text(netlist_text)
    return "\n".join(["title", f".include {folder / 'header.spice'}", f".include {folder / 'cells.spice'}", *body]) + "\n"


def test_same_deck_compares_the_included_files(tmp_path):
    ours = composed(tmp_path / "model", "* model\n.temp 27\n", "* bench model\nr1 a 0 1k\n", ["v1 a 0 1", ".end"])
    theirs = composed(tmp_path / "chain", "* chain\n.temp 27\n", "* bench chain\nr1 a 0 1k\n", ["v1 a 0 1", ".end"])
    (tmp_path / "run.sp").write_text(theirs)
    assert bench.same_deck(tmp_path / "run.sp", ours)
    (tmp_path / "chain" / "header.spice").write_text(".temp 70\n")
    assert not bench.same_deck(tmp_path / "run.sp", ours)
    (tmp_path / "chain" / "header.spice").write_text(".temp 27\n")
    (tmp_path / "chain" / "cells.spice").write_text("r1 a 0 2k\n")
    assert not bench.same_deck(tmp_path / "run.sp", ours)
    (tmp_path / "chain" / "cells.spice").write_text("r1 a 0 1k\n")
    (tmp_path / "run.sp").write_text(theirs.replace("v1 a 0 1", "v1 a 0 2"))
    assert not bench.same_deck(tmp_path / "run.sp", ours)
    assert not bench.same_deck(tmp_path / "none.sp", ours)


def test_peer_run_states(tmp_path):
    assert bench.peer_done(tmp_path) is None
    (tmp_path / "run.log").write_text("Circuit: chain\n")
    assert bench.peer_done(tmp_path) is None
    (tmp_path / "run.log").write_text("ngspice CPU time (seconds) = 12.5\n")
    assert bench.peer_done(tmp_path) is None
    (tmp_path / "chain.dat").write_text("1 2\n")
    assert bench.peer_done(tmp_path) == pytest.approx(12.5)
    (tmp_path / "run.log").write_text("doAnalyses: TRAN:  Timestep too small\nngspice CPU time (seconds) = 3\n")
    with pytest.raises(bench.BenchError):
        bench.peer_done(tmp_path)


def test_post_curve_takes_tau_from_its_column(tmp_path):
    inputs = [0.0013, 0.013, 0.039, 0.066, 0.079]
    finals = [0.013, 0.13, 0.39, 0.60, 0.64]
    rows = post_rows(13e-6, finals)
    start = (bench.POST_PERIODS - 1) * PERIOD + 78.2e-6
    for row in rows:
        t = row[0]
        if t >= start:
            row[1] = finals[0] * (1 - math.exp(-(t - start) / 4e-6))
    write_columns(tmp_path / "post.dat", rows)
    assert bench.post_curve(tmp_path, inputs)[0] == pytest.approx(4e-6, abs=0.15e-6)
    assert bench.post_curve(tmp_path, inputs, 1)[0] == pytest.approx(13e-6, abs=0.15e-6)


# ------------------------------------------------------------------ common mode

def common_rows(last, supply=1.2, early=0.2):
    """Common mode at early before the last reads, then the values of last,
    one a period."""
    rows = []
    first = bench.POST_PERIODS - len(last)
    for index in range(int(bench.POST_PERIODS * PERIOD / 0.1e-6) + 13):
        t = index * 0.1e-6
        period = int(t / PERIOD)
        offset = early if period < first else last[min(period - first, len(last) - 1)]
        rows.append((t, supply / 2 + offset, t, supply))
    return rows


def test_output_common_mode_from_the_reads(tmp_path):
    write_columns(tmp_path / "post_cm.dat", common_rows([0.010, 0.025, 0.020]))
    assert bench.output_common_mode_mv(tmp_path) == pytest.approx(25.0, abs=1e-6)
    write_columns(tmp_path / "post_cm.dat", common_rows([-0.010, -0.025, 0.020], supply=1.32))
    assert bench.output_common_mode_mv(tmp_path) == pytest.approx(25.0, abs=1e-6)


def test_output_common_mode_skips_the_settling_reads(tmp_path):
    write_columns(tmp_path / "post_cm.dat", common_rows([0.001, 0.002, 0.003], early=0.150))
    assert bench.output_common_mode_mv(tmp_path) == pytest.approx(3.0, abs=1e-6)


def test_output_common_mode_garbled_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.output_common_mode_mv(tmp_path)
    write_columns(tmp_path / "post_cm.dat", [row[:2] for row in common_rows([0.01])])
    with pytest.raises(bench.BenchError):
        bench.output_common_mode_mv(tmp_path)
    write_columns(tmp_path / "post_cm.dat", common_rows([0.01])[:1000])
    with pytest.raises(bench.BenchError):
        bench.output_common_mode_mv(tmp_path)
    write_columns(tmp_path / "post_cm.dat", common_rows([0.01], supply=0.0))
    with pytest.raises(bench.BenchError):
        bench.output_common_mode_mv(tmp_path)


# ------------------------------------------------------------------ linearity

LEVELS = [10.0, 100.0, 300.0, 500.0, 600.0]


def test_linearity_of_a_straight_and_a_compressed_line():
    straight = [level * 1e-3 for level in LEVELS]
    assert bench.linearity_db(LEVELS, straight) == pytest.approx(0.0, abs=1e-12)
    assert bench.inl_uv(LEVELS, straight) == pytest.approx(0.0, abs=1e-9)
    # 600 uV reads 50 uV low: 450 over 500 against 400 over 400
    compressed = straight[:-1] + [550e-3]
    assert bench.linearity_db(LEVELS, compressed) == pytest.approx(-20 * math.log10(0.9), rel=1e-9)


def test_inl_from_the_end_point_line():
    # 1 mV/uV with 300 uV read 2 mV high: 2 uV off the line
    outputs = [level * 1e-3 + 0.01 for level in LEVELS]
    outputs[2] += 2e-3
    assert bench.inl_uv(LEVELS, outputs) == pytest.approx(2.0, rel=1e-9)
    # a bent top end: the line through 10 and 600 uV has slope 0.9 mV/uV
    bent = [level * 1e-3 for level in LEVELS[:-1]] + [541e-3]
    slope = (541e-3 - 10e-3) / 590
    expected = max(abs(o - 10e-3 - slope * (l - 10)) / slope for l, o in zip(LEVELS, bent))
    assert bench.inl_uv(LEVELS, bent) == pytest.approx(expected, rel=1e-12)
    assert expected > 40


def test_linearity_in_any_order():
    outputs = [level * 1e-3 for level in LEVELS[:-1]] + [550e-3]
    order = [4, 2, 0, 3, 1]
    levels = [LEVELS[k] for k in order]
    swapped = [outputs[k] for k in order]
    assert bench.linearity_db(levels, swapped) == bench.linearity_db(LEVELS, outputs)
    assert bench.inl_uv(levels, swapped) == bench.inl_uv(LEVELS, outputs)


@pytest.mark.parametrize("outputs", [
    [-level * 1e-3 for level in LEVELS],
    [0.01, 0.1, 0.3, 0.6, 0.5],
    [0.01, 0.1, 0.3, 0.5],
    [0.01, 0.1, float("nan"), 0.5, 0.6],
])
def test_linearity_of_a_falling_or_garbled_curve_fails(outputs):
    with pytest.raises(bench.BenchError):
        bench.linearity_db(LEVELS, outputs)
    with pytest.raises(bench.BenchError):
        bench.inl_uv(LEVELS, outputs)


def test_linearity_needs_its_three_levels():
    with pytest.raises(bench.BenchError):
        bench.linearity_db([10.0, 100.0, 300.0, 600.0], [0.01, 0.1, 0.3, 0.6])


def test_linearity_table_round_trip(tmp_path):
    path = tmp_path / "linearity.csv"
    inputs = [level * 1.3e-4 for level in LEVELS]
    outputs = [level * 1.1e-3 for level in LEVELS]
    bench.write_linearity_table(path, LEVELS, inputs, outputs)
    levels, read = bench.read_linearity_table(path)
    assert levels == LEVELS
    assert read == pytest.approx([output * 1e3 for output in outputs], rel=1e-6)


@pytest.mark.parametrize("text", [
    "",
    "10,1,13\n100,13,130\n",
    "input_uv,post_input_mv,output_mv\n10,1,13\n100,13\n",
    "input_uv,post_input_mv,output_mv\n10,1,13\n100,13,x\n",
    "input_uv,post_input_mv,output_mv\n10,1,130\n100,13,13\n",
])
def test_garbled_linearity_table_fails(tmp_path, text):
    path = tmp_path / "linearity.csv"
    with pytest.raises(bench.BenchError):
        bench.read_linearity_table(path)
    path.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.read_linearity_table(path)


# ------------------------------------------------------------------ decks

def test_post_deck_holds_one_stage_a_level():
    deck = bench.post_deck("header.spice", "cells.spice", bench.SUPPLIES, [0.001, 0.01, 0.03, 0.05, 0.06])
    assert deck.count(" poststage\n") == 5
    assert "wrdata post.dat diff1 diff2 diff3 diff4 diff5\n" in deck
    assert "let common = (v(out5p) + v(out5n)) / 2" in deck
    assert "{vdd/2 + 0.03}" in deck and "{vdd/2 - 0.03}" in deck


def test_ota_instance_ports():
    lines = bench.ota_instance("g", "ginp", "ginn", "goutp", "goutn", "ib1").splitlines()
    assert lines[0] == "xotag vdda 0 ginp ginn goutp goutn vocm ib1 share share_n refresh refresh_n ota"
    assert lines[1].startswith("bcmg cmsetg 0 v = (v(goutp) + v(goutn)) / 2 - v(vocm)")
    assert lines[2] == "lcmg cmsetg xotag.cmp 1g"
