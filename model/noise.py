# ------------------------------------------------------------------------------
# noise.py  --  input-referred noise of the sampled chain
# ------------------------------------------------------------------------------
import cmath
import math

BOLTZMANN = 1.380649e-23


class NoiseError(Exception):
    """A noise spectrum cannot be used."""


# ------------------------------------------------------------------ fold-over

def folded_density(frequencies, densities, sample_hz, gain=1.0):
    """Baseband density (V2/Hz, one-sided) of a demodulated and sampled noise.

    The demodulator multiplies by the chopper, which alternates at every
    sample, so the baseband of the samples holds the one-sided output density
    at every odd multiple of sample_hz / 2, counted twice (both sidebands).
    `densities` is that output density (V2/Hz) at `frequencies`, which must be
    exactly those multiples from sample_hz / 2 on. Beyond the last point the
    density is taken to fall as 1/f2 (one pole). `gain` refers the result to
    the input.
    """
    if len(frequencies) != len(densities) or len(frequencies) < 2:
        raise NoiseError("spectrum of fewer than two points, or of unequal vectors")
    for index, frequency in enumerate(frequencies):
        expected = (index + 0.5) * sample_hz
        if abs(frequency - expected) > 1e-6 * expected:
            raise NoiseError(f"point {index} at {frequency:g} Hz, expected {expected:g} Hz")
    if any(not math.isfinite(value) or value < 0 for value in densities):
        raise NoiseError("density negative or not finite")
    if gain == 0:
        raise NoiseError("gain is zero")
    total = sum(densities) + densities[-1] * frequencies[-1] / sample_hz
    return 2.0 * total / gain ** 2


def band_rms(density, low_hz, high_hz):
    """rms of a flat one-sided density over a band."""
    return math.sqrt(density * (high_hz - low_hz))


def with_source(macro_rms, source_rms):
    """Macro noise with the source's own noise added, both rms over one band."""
    for value in (macro_rms, source_rms):
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"noise of {value:g} Vrms")
    return math.hypot(macro_rms, source_rms)


def double_sampled_variance(frequencies, densities, delay_s):
    """Variance of v(t) - v(t - delay) for a noise of one-sided density
    `densities` (V/rtHz) at `frequencies` (Hz, increasing).

    The difference weights the spectrum by 4 sin2(pi f delay), which removes
    the flicker noise far below 1 / delay. Above 1 / (4 delay) the weight is
    taken at its mean of 2, because a sparse grid cannot follow its ripple.
    """
    if len(frequencies) != len(densities) or len(frequencies) < 2:
        raise NoiseError("spectrum of fewer than two points, or of unequal vectors")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise NoiseError("frequencies do not increase")
    if any(not math.isfinite(value) or value < 0 for value in densities):
        raise NoiseError("density negative or not finite")

    def weighted(frequency, density):
        if frequency < 1 / (4 * delay_s):
            return 4 * math.sin(math.pi * frequency * delay_s) ** 2 * density ** 2
        return 2 * density ** 2

    points = [weighted(f, d) for f, d in zip(frequencies, densities)]
    return sum(0.5 * (points[i] + points[i + 1]) * (frequencies[i + 1] - frequencies[i])
               for i in range(len(points) - 1))


# ------------------------------------------------------------------ biquad and post-amplifier

def transfers(frequency, sample_hz, caps):
    """Output over the biquad input, and over each summing node's charge.

    The difference equations are those of the model: in period n,
      CINT1 (y1[n] - y1[n-1]) = CIN1 a[n] - CDL1 (b[n] - b[n-1]) - CFB1 y2[n] + q1
      (CINT2 + CDM2) y2[n] = CINT2 y2[n-1] + CIN2 y1[n-1] + q2
      y3[n] = (CIN3 y2[n] + q3) / CFB3
    where b is taken half a period after a. Returns (signal, q1, q2, q3).
    """
    z = cmath.exp(2j * math.pi * frequency / sample_hz)
    zi = 1 / z
    c = caps
    d2 = c["CINT2_F"] + c["CDM2_F"] - c["CINT2_F"] * zi
    d1 = c["CINT1_F"] * (1 - zi) + c["CFB1_F"] * c["CIN2_F"] * zi / d2
    branch = c["CIN1_F"] - c["CDL1_F"] * (1 - zi) * cmath.sqrt(z)
    post = c["CIN3_F"] / c["CFB3_F"]

    def output(u, q2):
        y1 = (u - c["CFB1_F"] * q2 / d2) / d1
        y2 = (c["CIN2_F"] * zi * y1 + q2) / d2
        return post * y2

    return output(branch, 0), output(1, 0), output(0, 1), 1 / c["CFB3_F"]


def sampled_noise(caps, sample_hz, preamp_gain, low_hz, high_hz, temperature_k,
                  ota_sampled_v2, points=400):
    """Input-referred rms over the band of the kT/C and OTA charges.

    Each switched capacitor C puts 2 kT C of charge variance (sampling and
    transfer) on its summing node per period, on each side of the
    differential circuit. Each OTA adds its offset-phase sample and its
    working-phase noise, twice its sampled variance (ota_sampled_v2[node],
    differential V2) on its summing node, times the capacitance that
    transfers there. Both are white in the sampled domain. Returns
    (ktc_rms, ota_rms).
    """
    kt = BOLTZMANN * temperature_k
    nodes = {
        1: ("CIN1_F", "CDL1_F", "CFB1_F"),
        2: ("CIN2_F", "CDM2_F"),
        3: ("CIN3_F", "CFB3_F"),
    }
    ktc_variance = {n: 2 * 2 * kt * sum(caps[name] for name in names) for n, names in nodes.items()}
    if sorted(ota_sampled_v2) != sorted(nodes):
        raise NoiseError("an OTA noise per summing node (1, 2, 3) is needed")
    ota_variance = {n: ota_sampled_v2[n] * sum(caps[name] for name in names) ** 2
                    for n, names in nodes.items()}
    # per-period variance to a one-sided density over 0 to sample_hz / 2
    to_density = 2.0 / sample_hz

    step = (high_hz - low_hz) / points
    ktc, ota = 0.0, 0.0
    for index in range(points + 1):
        frequency = low_hz + index * step
        weight = 0.5 if index in (0, points) else 1.0
        signal, *charges = transfers(frequency, sample_hz, caps)
        referred = [abs(charge / signal) ** 2 / preamp_gain ** 2 for charge in charges]
        ktc += weight * step * to_density * sum(r * ktc_variance[n] for n, r in zip((1, 2, 3), referred))
        ota += weight * step * to_density * sum(r * ota_variance[n] for n, r in zip((1, 2, 3), referred))
    return math.sqrt(ktc), math.sqrt(ota)
