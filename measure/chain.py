#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# chain.py  --  gain, settling and ready timing of the chain bench
# ------------------------------------------------------------------------------
import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.wrdata import DataError, read_vectors, whole_period_mean  # noqa: E402


def wakeup(instants, outputs, ready, before, en_s, period_s, mean_periods=16,
           ready_threshold=0.5, band=0.01):
    """Final value, settling and ready of the wake-up, from the reads in before."""
    final = whole_period_mean([outputs[i] for i in before], mean_periods)
    limit = band * abs(final)
    outside = [i for i in before if abs(outputs[i] - final) > limit]
    if not outside:
        raise DataError("the output never left the 1% band, so enable did not start it from rest")
    last = outside[-1]
    if last == before[-1]:
        raise DataError("the output had not settled before the input step or the end of the run")
    settle_s = instants[last + 1] - en_s

    rising = [i for i in range(1, len(ready)) if ready[i] > ready_threshold >= ready[i - 1]]
    if not rising:
        raise DataError("ready never rose")
    if len(rising) > 1 or ready[0] > ready_threshold:
        raise DataError("ready rose more than once")
    # ready is clocked, so it rose at the clk edge just before this read instant
    ready_s = instants[rising[0]] - period_s + 1e-6 - en_s
    return final, {
        "settle_ms": settle_s * 1e3,
        "ready_ms": ready_s * 1e3,
        "ready_margin_ms": (ready_s - settle_s) * 1e3,
        "final_high_mv": final * 1e3,
    }


def check_reads(instants, outputs, ready):
    if not (len(instants) == len(outputs) == len(ready)):
        raise DataError("vectors of unequal length")
    if any(later <= earlier for earlier, later in zip(instants, instants[1:])):
        raise DataError("read instants do not increase")


def measure_wakeup(instants, outputs, ready, en_s, period_s, mean_periods=16,
                   ready_threshold=0.5, band=0.01):
    """A run with no input step: the wake-up figures alone."""
    check_reads(instants, outputs, ready)
    before = [i for i, t in enumerate(instants) if t > en_s]
    if not before:
        raise DataError("no samples after enable")
    return wakeup(instants, outputs, ready, before, en_s, period_s, mean_periods,
                  ready_threshold, band)[1]


def measure(instants, outputs, ready, step_s, en_s, high_uv, low_uv, period_s,
            mean_periods=16, ready_threshold=0.5, band=0.01):
    check_reads(instants, outputs, ready)
    before = [i for i, t in enumerate(instants) if en_s < t < step_s]
    after = [i for i, t in enumerate(instants) if t > step_s]
    if not before or not after:
        raise DataError("no samples on one side of the input step")

    final_high, figures = wakeup(instants, outputs, ready, before, en_s, period_s,
                                 mean_periods, ready_threshold, band)
    final_low = whole_period_mean([outputs[i] for i in after], mean_periods)
    swing = final_high - final_low
    delta = (high_uv - low_uv) * 1e-6
    if swing * delta <= 0:
        raise DataError(f"output moved by {swing:.4g} V for an input step of {delta:.4g} V")
    gain = swing / delta
    figures["gain_db"] = 20 * math.log10(gain)
    figures["final_low_mv"] = final_low * 1e3
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the chain bench from the output read once per clk period")
    parser.add_argument("data", help="wrdata file, relative to $SIGNOFF_DIR")
    step = parser.add_mutually_exclusive_group(required=True)
    step.add_argument("--step-ms", type=float, help="instant of the input step")
    step.add_argument("--no-step", action="store_true",
                      help="the run ends before any step: wake-up figures alone")
    parser.add_argument("--en-ms", type=float, default=0.0)
    parser.add_argument("--high-uv", type=float, default=500.0)
    parser.add_argument("--low-uv", type=float, default=100.0)
    parser.add_argument("--period-us", type=float, default=156.25)
    parser.add_argument("--ready-threshold", type=float, default=0.5)
    args = parser.parse_args(argv)
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / args.data
    try:
        _, (instants, outputs, ready) = read_vectors(path, 3)
        if args.no_step:
            figures = measure_wakeup(instants, outputs, ready, args.en_ms * 1e-3,
                                     args.period_us * 1e-6, ready_threshold=args.ready_threshold)
        else:
            figures = measure(instants, outputs, ready, args.step_ms * 1e-3, args.en_ms * 1e-3,
                              args.high_uv, args.low_uv, args.period_us * 1e-6,
                              ready_threshold=args.ready_threshold)
    except DataError as error:
        sys.stderr.write(f"chain: {error}\n")
        return 1
    if args.no_step:
        names = ("settle_ms", "ready_ms", "ready_margin_ms", "final_high_mv")
    else:
        print(f"output at {args.high_uv:g} uV: {figures['final_high_mv']:.4f} mV, "
              f"at {args.low_uv:g} uV: {figures['final_low_mv']:.4f} mV")
        names = ("gain_db", "settle_ms", "ready_ms", "ready_margin_ms")
    for name in names:
        print(f"{name} = {figures[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
