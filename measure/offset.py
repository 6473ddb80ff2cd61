#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# offset.py  --  residual input offset of the offset bench
# ------------------------------------------------------------------------------
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.wrdata import DataError, read_vectors, whole_period_mean  # noqa: E402

# The post deck reads its output once a clk period, 12 to 37 periods after the
# integrators' release (benches/offset_post.sp). The output is still ringing
# there at the biquad's poles, so its settled value is fitted as a constant
# plus a decay at the poles of H(s) = 98596/(s^2 + 444 s + 98596). On post
# decks run to 180 periods this fit came within 0.17 mV of the output over
# periods 166 to 173, where the mean of eight reads 62 to 69 periods after the
# release, which the bench took before, was up to 0.20 mV off (Offset bench
# notes, section 14).
POST_READS = 26
SIGMA = 222.0
OMEGA = math.sqrt(98596.0 - SIGMA * SIGMA)
# reads of the biquad input pins in their mean; they settle within a period
PIN_READS = 8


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


def last_mean(values, count):
    if len(values) < count:
        raise DataError(f"{len(values)} samples, {count} needed for the mean")
    return sum(values[-count:]) / count


def settled(instants, values, sigma=SIGMA, omega=OMEGA):
    """The constant of a least-squares fit of values to a constant plus a decay
    exp(-sigma t) (a cos(omega t) + b sin(omega t)), and the fit's rms residual."""
    t = np.asarray(instants) - instants[0]
    envelope = np.exp(-sigma * t)
    basis = np.column_stack([np.ones_like(t), envelope * np.cos(omega * t), envelope * np.sin(omega * t)])
    coefficients, *_ = np.linalg.lstsq(basis, np.asarray(values), rcond=None)
    residual = np.asarray(values) - basis @ coefficients
    return float(coefficients[0]), float(np.sqrt(np.mean(residual ** 2)))


def measure_post(instants, outputs, inputs, gain, count=POST_READS):
    """The offset at the biquad input from the post deck's reads at zero input,
    referred through the gain of the biquad and the post-amplifier."""
    if not (len(instants) == len(outputs) == len(inputs)):
        raise DataError("vectors of unequal length")
    if any(later <= earlier for earlier, later in zip(instants, instants[1:])):
        raise DataError("read instants do not increase")
    if len(instants) != count:
        raise DataError(f"{len(instants)} reads of the post deck, {count} expected")
    if gain <= 0:
        raise DataError(f"post gain of {gain:g}")
    zero_out, rms = settled(instants, outputs)
    zero_in = last_mean(inputs, PIN_READS)

    # The input pins' own offset (the biquad's kickback into the load
    # resistors) is taken out, since the core deck carries that kickback.
    return {
        "gain": gain,
        "offset_v": zero_out / gain - zero_in,
        "zero_out_mv": zero_out * 1e3,
        "last_out_mv": outputs[-1] * 1e3,
        "fit_rms_uv": rms * 1e6,
        "zero_in_uv": zero_in * 1e6,
    }


def combine(core, post):
    post_uv = post["offset_v"] / core["gain"] * 1e6
    total_uv = core["offset_uv"] + post_uv
    return {
        "residual_uv": abs(total_uv),
        "offset_uv": total_uv,
        "core_uv": core["offset_uv"],
        "post_uv": post_uv,
        "gain": core["gain"] * post["gain"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the residual input offset from the core and post-amplifier decks")
    parser.add_argument("core", help="wrdata file of the core deck, relative to $SIGNOFF_DIR")
    parser.add_argument("post", help="wrdata file of the post deck, relative to $SIGNOFF_DIR")
    parser.add_argument("--step-ms", type=float, required=True, help="emf step of the core deck")
    parser.add_argument("--post-gain", type=float, required=True,
                        help="gain of the biquad and the post-amplifier at the corner")
    parser.add_argument("--step-uv", type=float, default=200.0)
    parser.add_argument("--periods", type=int, default=6, help="clk periods in each mean of the core deck")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        _, (instants, samples) = read_vectors(folder / args.core, 2)
        core = measure(instants, samples, args.step_ms * 1e-3, args.step_uv, args.periods)
        _, (instants, outputs, inputs) = read_vectors(folder / args.post, 3)
        post = measure_post(instants, outputs, inputs, args.post_gain)
    except DataError as error:
        sys.stderr.write(f"offset: {error}\n")
        return 1
    figures = combine(core, post)
    print(f"biquad input at 0 uV: {core['zero_mv']:.5f} mV, "
          f"at {args.step_uv:g} uV: {core['stepped_mv']:.5f} mV, core gain {core['gain']:.2f}")
    print(f"post deck: output {post['zero_out_mv']:.5f} mV fitted (last read {post['last_out_mv']:.5f} mV, "
          f"fit residual {post['fit_rms_uv']:.2f} uV rms), biquad input {post['zero_in_uv']:.3f} uV, "
          f"gain {post['gain']:.4f} (the corner's)")
    print(f"signed offset {figures['offset_uv']:.4f} uV")
    for name in ("core_uv", "post_uv", "gain", "residual_uv"):
        print(f"{name} = {figures[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
