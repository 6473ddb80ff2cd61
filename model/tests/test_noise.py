# ------------------------------------------------------------------------------
# test_noise.py  --  tests of the fold-over and sampled-noise estimates
# ------------------------------------------------------------------------------
import math

import pytest

from model import noise

FS = 6400.0
CAPS = {
    "CIN1_F": 250e-15, "CDL1_F": 125e-15, "CFB1_F": 250e-15, "CINT1_F": 6.9e-12,
    "CIN2_F": 500e-15, "CDM2_F": 522.5e-15, "CINT2_F": 7.25e-12,
    "CIN3_F": 2.5e-12, "CFB3_F": 250e-15,
}


def grid(points):
    return [(m + 0.5) * FS for m in range(points)]


def test_brickwall_white_folds_by_its_bandwidth():
    # 1e-16 V2/Hz up to 32 kHz: variance 3.2e-12 V2 spread over 0 to 3.2 kHz
    frequencies = grid(20)
    densities = [1e-16 if f < 32e3 else 0.0 for f in frequencies]
    assert noise.folded_density(frequencies, densities, FS) == pytest.approx(1e-15, rel=1e-9)
    assert noise.folded_density(frequencies, densities, FS, gain=10) == pytest.approx(1e-17, rel=1e-9)


def test_one_pole_against_closed_form():
    # sum over m >= 0 of 1 / (1 + ((m + 1/2) / a)^2) = pi a tanh(pi a) / 2
    pole = 20e3
    a = pole / FS
    frequencies = grid(313)
    densities = [1e-15 / (1 + (f / pole) ** 2) for f in frequencies]
    expected = 1e-15 * math.pi * a * math.tanh(math.pi * a)
    assert noise.folded_density(frequencies, densities, FS) == pytest.approx(expected, rel=2e-3)


def test_fold_needs_the_odd_multiples():
    with pytest.raises(noise.NoiseError):
        noise.folded_density([3200.0, 9000.0], [1.0, 1.0], FS)
    with pytest.raises(noise.NoiseError):
        noise.folded_density(grid(3), [1.0, -1.0, 1.0], FS)
    with pytest.raises(noise.NoiseError):
        noise.folded_density(grid(3), [1.0, float("nan"), 1.0], FS)


def test_double_sampling_doubles_white_and_removes_flicker():
    frequencies = [10 ** (k / 50) for k in range(0, 351)]  # 1 Hz to 10 MHz
    delay = 78.125e-6
    white = noise.double_sampled_variance(frequencies, [1e-7] * len(frequencies), delay)
    assert white == pytest.approx(2 * 1e-14 * (1e7 - 1), rel=0.01)
    flicker = [1e-7 * math.sqrt(1.0 / f) if f < 1e3 else 0.0 for f in frequencies]
    plain = sum(0.5 * (flicker[i] ** 2 + flicker[i + 1] ** 2) * (frequencies[i + 1] - frequencies[i])
                for i in range(len(frequencies) - 1))
    assert noise.double_sampled_variance(frequencies, flicker, delay) < 0.25 * plain


def test_transfers_at_dc_and_at_f0():
    signal, q1, q2, q3 = noise.transfers(1e-3, FS, CAPS)
    assert signal.real == pytest.approx(10.0, rel=1e-4)
    assert abs(q1 / signal) == pytest.approx(1 / CAPS["CIN1_F"], rel=1e-3)
    assert abs(q2 / signal) < 1e-3 / CAPS["CIN1_F"]
    assert abs(q3) == pytest.approx(1 / CAPS["CFB3_F"])
    at_f0, *_ = noise.transfers(50.0, FS, CAPS)
    assert 20 * math.log10(abs(at_f0) / 10) == pytest.approx(-3.0, abs=0.2)


def test_ktc_by_hand_in_a_narrow_low_band():
    # at 0.5 to 1 Hz only the first summing node and the post-amplifier count
    kt = noise.BOLTZMANN * 300.0
    gain = 100.0
    node1 = 4 * kt * (CAPS["CIN1_F"] + CAPS["CDL1_F"] + CAPS["CFB1_F"]) / CAPS["CIN1_F"] ** 2
    node3 = 4 * kt * (CAPS["CIN3_F"] + CAPS["CFB3_F"]) / CAPS["CIN3_F"] ** 2
    expected = math.sqrt((node1 + node3) * 2 / FS * 0.5) / gain
    ktc, ota = noise.sampled_noise(CAPS, FS, gain, 0.5, 1.0, 300.0, {1: 0.0, 2: 0.0, 3: 0.0})
    assert ktc == pytest.approx(expected, rel=0.01)
    assert ota == 0.0
    doubled, _ = noise.sampled_noise(CAPS, FS, 2 * gain, 0.5, 1.0, 300.0, {1: 0.0, 2: 0.0, 3: 0.0})
    assert doubled == pytest.approx(ktc / 2, rel=1e-9)


def test_ota_noise_needs_every_node():
    with pytest.raises(noise.NoiseError):
        noise.sampled_noise(CAPS, FS, 100.0, 0.5, 50.0, 300.0, {1: 1e-8})


def test_noise_with_its_source():
    assert noise.with_source(3e-6, 4e-6) == pytest.approx(5e-6, rel=1e-12)
    assert noise.with_source(1.5e-6, 0.0) == 1.5e-6


@pytest.mark.parametrize("values", [(-1e-6, 1e-6), (1e-6, -1e-6), (float("nan"), 1e-6), (1e-6, float("inf"))])
def test_noise_with_a_negative_or_garbled_part_fails(values):
    with pytest.raises(noise.NoiseError):
        noise.with_source(*values)
