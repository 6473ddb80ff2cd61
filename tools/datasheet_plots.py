#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# datasheet_plots.py  --  curves of the datasheet from a sign-off run
# ------------------------------------------------------------------------------
import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.tonefit import gain_errors, reference  # noqa: E402
from measure.wrdata import DataError, read_vectors  # noqa: E402
from model.bench import LINEARITY_TABLE, BenchError, read_linearity_table  # noqa: E402

CORNERS = {
    "typ_1p20V_27C":  "typical",
    "slow_1p08V_0C":  "slow 0 C",
    "slow_1p08V_70C": "slow 70 C",
    "fast_1p32V_70C": "fast 70 C",
}
LINEARITY_CORNERS = ["typ_1p20V_27C", "slow_1p08V_0C"]
TONES = [25.0, 50.0, 125.0, 250.0]
PERIOD = 156.25e-6
FILTER_READ = 77e-6
SIZE = (6.0, 3.6)
DPI = 90


def filter_response(spec, out):
    frequency = np.logspace(0, 3.2, 300)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(frequency, [20 * math.log10(abs(reference(f))) for f in frequency],
                  color="black", label="H(s)")
    for marker, (corner, label) in zip("osv^", CORNERS.items()):
        time, (vin, vout) = read_vectors(spec / "filter" / corner / "filter.dat", 2)
        errors = gain_errors(np.array(time), np.array(vin), np.array(vout), TONES,
                             PERIOD, FILTER_READ, 0.0)
        gains = [20 * math.log10(abs(reference(f))) + e for f, e in zip(TONES, errors)]
        axes.semilogx(TONES, gains, marker, fillstyle="none", label=f"filter bench, {label}")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain (dB)")
    axes.set_ylim(-35, 3)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "filter_response.png", dpi=DPI)
    plt.close(figure)


def wake_up(spec, out):
    figure, axes = plt.subplots(figsize=SIZE)
    ready_axes = axes.twinx()
    for corner, label in CORNERS.items():
        time, (reads, diffs, readys) = read_vectors(spec / "chain" / corner / "chain.dat", 3)
        reads = np.array(reads) * 1e3
        line, = axes.plot(reads, np.array(diffs) * 1e3, linewidth=0.8, label=label)
        ready_axes.plot(reads, np.array(readys), linewidth=0.8, linestyle="--",
                        color=line.get_color())
    axes.set_xlabel("Time from the supply ramp (ms), en at 0.05 ms")
    axes.set_ylabel("outp - outn (mV)")
    ready_axes.set_ylabel("ready (V), dashed")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="center right")
    figure.tight_layout()
    figure.savefig(out / "wakeup.png", dpi=DPI)
    plt.close(figure)


def noise_spectrum(spec, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for marker, (corner, label) in zip("osv^", CORNERS.items()):
        frequency, (outputs, _) = read_vectors(spec / "model" / corner / "core_noise.dat", 2)
        axes.loglog(np.array(frequency) / 1e3, np.array(outputs) * 1e6, marker,
                    markersize=2.5, label=label)
    axes.set_xlabel("Frequency (kHz), odd multiples of 3.2 kHz")
    axes.set_ylabel("Preamplifier output noise (uV/rtHz)")
    axes.set_title("Densities that fold onto the biquad's samples, estimate from .noise",
                   fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "noise_spectrum.png", dpi=DPI)
    plt.close(figure)


def linearity(spec, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for marker, corner in zip("os", LINEARITY_CORNERS):
        levels, outputs = read_linearity_table(spec / "model" / corner / LINEARITY_TABLE)
        line, = axes.plot(levels, outputs, marker + "-", fillstyle="none", linewidth=0.8,
                          label=f"post-amplifier block run, {CORNERS[corner]}")
        axes.plot([levels[0], levels[-1]], [outputs[0], outputs[-1]], linestyle="--",
                  linewidth=0.6, color=line.get_color())
    axes.set_xlabel("Input (uV)")
    axes.set_ylabel("outp - outn at the read instant (mV)")
    axes.set_title("Model bench, preamplifier and biquad linear; dashed: line through the end points",
                   fontsize=8)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "linearity.png", dpi=DPI)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves from the run folders of `signoff run`")
    parser.add_argument("spec", type=Path, help="build/signoff/honpile/spec of a finished run")
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)
    try:
        filter_response(args.spec, args.out)
        wake_up(args.spec, args.out)
        noise_spectrum(args.spec, args.out)
        linearity(args.spec, args.out)
    except (DataError, BenchError, OSError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
