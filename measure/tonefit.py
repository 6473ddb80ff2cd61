#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tonefit.py  --  filter gain error against H(s) from a multi-tone run
# ------------------------------------------------------------------------------
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.wrdata import DataError, read_vectors  # noqa: E402

W0_SQUARED = 98596.0
DAMPING = 444.0
MAX_PHASE_ERROR_DEG = 60.0


def reference(frequency):
    s = 2j * math.pi * frequency
    return W0_SQUARED / (s * s + DAMPING * s + W0_SQUARED)


def sample(time, values, period, offset, start):
    """Values at t = k * period + offset for every k with t >= start."""
    first = math.ceil((start - offset) / period)
    instants = np.arange(first, math.floor((time[-1] - offset) / period) + 1) * period + offset
    instants = instants[instants >= time[0]]
    return instants, np.interp(instants, time, values)


def fit_tones(instants, values, tones):
    columns = [np.ones_like(instants)]
    for frequency in tones:
        columns.append(np.sin(2 * math.pi * frequency * instants))
        columns.append(np.cos(2 * math.pi * frequency * instants))

    # The biquad's response from rest still holds its own decay 10 ms in
    # (2.2 time constants), which would otherwise bias the 250 Hz tone by
    # 0.46 dB at typical, so that decay at the poles of H(s) is fitted too.
    sigma = DAMPING / 2
    omega = math.sqrt(W0_SQUARED - sigma * sigma)
    envelope = np.exp(-sigma * (instants - instants[0]))
    columns.append(envelope * np.sin(omega * instants))
    columns.append(envelope * np.cos(omega * instants))
    basis = np.column_stack(columns)
    if basis.shape[0] < 3 * basis.shape[1]:
        raise DataError(f"{basis.shape[0]} samples are too few to fit {len(tones)} tones")
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return [complex(coefficients[1 + 2 * i], coefficients[2 + 2 * i]) for i in range(len(tones))]


def gain_errors(time, vin, vout, tones, period, offset, start):
    instants, sampled_in = sample(time, vin, period, offset, start)
    _, sampled_out = sample(time, vout, period, offset, start)
    amplitudes_in = fit_tones(instants, sampled_in, tones)
    amplitudes_out = fit_tones(instants, sampled_out, tones)
    errors = []
    for frequency, a_in, a_out in zip(tones, amplitudes_in, amplitudes_out):
        if abs(a_in) == 0 or abs(a_out) == 0:
            raise DataError(f"no tone at {frequency} Hz")
        ratio = a_out / a_in
        relative = ratio / reference(frequency)
        phase = math.degrees(math.atan2(relative.imag, relative.real))
        # a sampled filter may lag H(s) by up to one clk period, but not by half a turn
        if abs(phase) > MAX_PHASE_ERROR_DEG:
            raise DataError(f"phase {phase:+.0f} deg off H(s) at {frequency} Hz: output inverted?")
        errors.append(20 * math.log10(abs(relative)))
    return errors


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the tones of the filter bench and compare the gain with H(s)")
    parser.add_argument("data", help="wrdata file with v(in) and v(out), relative to $SIGNOFF_DIR")
    parser.add_argument("--tones", default="25,50,125,250")
    parser.add_argument("--period", type=float, default=156.25e-6)
    parser.add_argument("--offset", type=float, default=155.25e-6,
                        help="read instant within the period, from the rising clk edge at t = 0")
    parser.add_argument("--start", type=float, default=0.0, help="first time used")
    args = parser.parse_args(argv)
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / args.data
    try:
        time, (vin, vout) = read_vectors(path, 2)
        tones = [float(word) for word in args.tones.split(",")]
        errors = gain_errors(np.array(time), np.array(vin), np.array(vout), tones,
                             args.period, args.offset, args.start)
    except (DataError, ValueError) as error:
        sys.stderr.write(f"tonefit: {error}\n")
        return 1
    for frequency, error in zip(tones, errors):
        print(f"tone {frequency:g} Hz: gain error {error:+.3f} dB")
    print(f"err_db = {max(abs(error) for error in errors):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
