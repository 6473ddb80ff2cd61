#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# offset.py  --  residual input offset of the offset bench
# ------------------------------------------------------------------------------
"""Measure the residual input offset from the biquad's input samples.

The deck writes two vectors with wrdata: the read instants (1 us before each
falling clk edge, where the biquad samples) and the demodulated preamplifier
output, differential, at those instants. The thermopile emf is 0 until the
step and step_uv after it. The core's gain comes from the same run, and
every mean is taken over whole chopper periods (an even number of reads).
"""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.wrdata import DataError, read_vectors, whole_period_mean  # noqa: E402


def measure(instants, samples, step_s, step_uv, mean_periods=6):
    if len(instants) != len(samples):
        raise DataError("vectors of unequal length")
    if any(later <= earlier for earlier, later in zip(instants, instants[1:])):
        raise DataError("read instants do not increase")
    if step_uv <= 0:
        raise DataError(f"input step of {step_uv:g} uV")

    before = [value for t, value in zip(instants, samples) if t < step_s]
    after = [value for t, value in zip(instants, samples) if t > step_s]
    zero = whole_period_mean(before, mean_periods)
    stepped = whole_period_mean(after, mean_periods)

    # a wrong sign would make the offset look like it has the other polarity
    gain = (stepped - zero) / (step_uv * 1e-6)
    if gain <= 0:
        raise DataError(f"output moved by {stepped - zero:.4g} V for an input step of {step_uv:g} uV")
    offset_uv = zero / gain * 1e6
    return {
        "residual_uv": abs(offset_uv),
        "offset_uv": offset_uv,
        "gain": gain,
        "zero_mv": zero * 1e3,
        "stepped_mv": stepped * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("data", help="wrdata file, relative to $SIGNOFF_DIR")
    parser.add_argument("--step-ms", type=float, required=True)
    parser.add_argument("--step-uv", type=float, default=200.0)
    parser.add_argument("--periods", type=int, default=6, help="clk periods in each mean")
    args = parser.parse_args(argv)
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / args.data
    try:
        _, (instants, samples) = read_vectors(path, 2)
        figures = measure(instants, samples, args.step_ms * 1e-3, args.step_uv, args.periods)
    except DataError as error:
        sys.stderr.write(f"offset: {error}\n")
        return 1
    print(f"biquad input at 0 uV: {figures['zero_mv']:.5f} mV, "
          f"at {args.step_uv:g} uV: {figures['stepped_mv']:.5f} mV")
    print(f"core gain {figures['gain']:.2f}, signed offset {figures['offset_uv']:.4f} uV")
    print(f"residual_uv = {figures['residual_uv']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
