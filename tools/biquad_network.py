#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# biquad_network.py  --  ideal z-domain biquad against H(s)
# ------------------------------------------------------------------------------
import cmath
import math
import re
import sys

USAGE = "usage: biquad_network.py BIQUAD.spice"

CLOCK_HZ = 6400.0
TONES_HZ = (25.0, 50.0, 125.0, 250.0)

# H(s) = w0^2 / (s^2 + 444 s + w0^2)
W0_SQUARED = 98596.0
DAMPING = 444.0

# cap_cmim: area and perimeter terms of the kit's model, F/um^2 and F/um
AREA_F = 1.5e-15
PERIMETER_F = 40e-18

NAMES = ("CIN1P", "CDL1P", "CFB1P", "CINT1P", "CIN2P", "CDM2P", "CINT2P")
DEVICE = re.compile(r"^X?(C\w+)\s+\S+\s+\S+\s+cap_cmim\s+w=([0-9.]+)u\s+l=([0-9.]+)u", re.I | re.M)


class NetworkError(Exception):
    pass


def capacitance(width_um, length_um):
    return AREA_F * width_um * length_um + PERIMETER_F * 2 * (width_um + length_um)


def read_capacitors(text):
    found = {}
    for name, width, length in DEVICE.findall(text):
        found[name.upper()] = capacitance(float(width), float(length))
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise NetworkError("no cap_cmim " + ", ".join(missing) + " in the netlist")
    return found


# a Y1 (1 - 1/z) = (1 + 1/z) / 2 U - f Y2      first integrator, phi2
# (c + d) Y2 z    = c Y2 + b Y1                  second integrator, phi1, damped
# a = CINT1, f = CFB1, b = CIN2, c = CINT2, d = CDM2, in units of CIN1
def ideal(frequency_hz, a, f, b, c, d):
    z = cmath.exp(2j * math.pi * frequency_hz / CLOCK_HZ)
    inverse = 1 / z
    return (b * inverse * (1 + inverse) / 2) / (a * (1 - inverse) * (c + d - c * inverse) + b * f * inverse)


def target(frequency_hz):
    s = 2j * math.pi * frequency_hz
    return W0_SQUARED / (s * s + DAMPING * s + W0_SQUARED)


def errors_db(capacitors):
    unit = capacitors["CIN1P"]
    if abs(capacitors["CDL1P"] / unit - 0.5) > 0.01:
        raise NetworkError("CDL1P is not half of CIN1P, so the input branch is not (1 + z^-1) / 2")
    ratios = {key: capacitors[name] / unit for key, name in
              (("a", "CINT1P"), ("f", "CFB1P"), ("b", "CIN2P"), ("c", "CINT2P"), ("d", "CDM2P"))}
    return {tone: 20 * math.log10(abs(ideal(tone, **ratios)) / abs(target(tone))) for tone in TONES_HZ}, ratios


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        sys.stderr.write(USAGE + "\n")
        return 2
    try:
        with open(argv[0]) as handle:
            errors, ratios = errors_db(read_capacitors(handle.read()))
    except (OSError, NetworkError) as error:
        sys.stderr.write(f"biquad_network: {error}\n")
        return 1
    print("ratios to CIN1: " + ", ".join(f"{key} = {value:.3f}" for key, value in ratios.items()))
    for tone, error in errors.items():
        print(f"{tone:6.0f} Hz  {error:+.3f} dB")
    print(f"err_db = {max(abs(error) for error in errors.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
