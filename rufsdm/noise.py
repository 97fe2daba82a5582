"""Integration and folding of .noise spectra into in-band input-referred noise."""

import math
import os
import sys

import numpy as np

BOLTZMANN = 1.380649e-23
OSR = 128
BAND_LOW_HZ = 1.0
BAND_HIGH_HZ = 1.0e3
CHOP_HZ = 128.0e3
# share of a white density that the harmonics beyond the data may leave out of the fold
FOLD_LEFT_OUT = 1.0e-3


class NoiseDataError(ValueError):
    pass


def read_spectrum(path):
    """Read an ngspice wrdata file of one real vector: frequency and density in V/sqrt(Hz)."""
    freq, density = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise NoiseDataError(f"{path}:{number}: expected two columns, got {len(fields)}")
            try:
                f, v = float(fields[0]), float(fields[1])
            except ValueError as error:
                raise NoiseDataError(f"{path}:{number}: {error}") from None
            if not (math.isfinite(f) and math.isfinite(v)) or f <= 0 or v < 0:
                raise NoiseDataError(f"{path}:{number}: bad point {f} {v}")
            if freq and f <= freq[-1]:
                raise NoiseDataError(f"{path}:{number}: frequency does not rise")
            freq.append(f)
            density.append(v * v)
    if len(freq) < 10:
        raise NoiseDataError(f"{path}: {len(freq)} points, too few for a spectrum")
    return freq, density


def integrate(freq, psd, low=None, high=None):
    """Trapezoidal integral of a power density over frequency, optionally between low and high."""
    total = 0.0
    for f0, f1, s0, s1 in zip(freq, freq[1:], psd, psd[1:]):
        a, b = f0, f1
        if low is not None:
            a = max(a, low)
        if high is not None:
            b = min(b, high)
        if b <= a:
            continue
        slope = (s1 - s0) / (f1 - f0)
        sa = s0 + slope * (a - f0)
        sb = s0 + slope * (b - f0)
        total += 0.5 * (sa + sb) * (b - a)
    return total


def white_floor(freq, psd, low=1.0e4, high=1.0e7):
    """The flattest point of the spectrum between low and high: its frequency and density."""
    best = None
    for i in range(1, len(freq) - 1):
        if not low <= freq[i] <= high:
            continue
        if psd[i - 1] <= 0 or psd[i + 1] <= 0:
            continue
        slope = abs(math.log(psd[i + 1] / psd[i - 1]) / math.log(freq[i + 1] / freq[i - 1]))
        if best is None or slope < best[0]:
            best = (slope, freq[i], psd[i])
    if best is None:
        raise NoiseDataError(f"no points between {low:g} and {high:g} Hz for the thermal floor")
    return best[1], best[2]


def flicker_excess(freq, psd):
    """The density less its white floor, zero where it lies below the floor."""
    _, floor = white_floor(freq, psd)
    return [max(s - floor, 0.0) for s in psd]


def split(freq, psd):
    """Thermal variance (whole band, flicker excess removed) and in-band flicker variance."""
    corner, floor = white_floor(freq, psd)
    white = [min(s, floor) if f < corner else s for f, s in zip(freq, psd)]
    excess = flicker_excess(freq, psd)
    return integrate(freq, white), integrate(freq, excess, BAND_LOW_HZ, BAND_HIGH_HZ)


def fold(freq, psd, chop_hz=CHOP_HZ, high=BAND_HIGH_HZ, left_out=FOLD_LEFT_OUT):
    """One-sided density at the grid points up to high after chopping by a square wave at chop_hz.

    Odd harmonic k carries 8/(k pi)^2 of the density, half from each sideband k chop_hz -+ f. The
    harmonics stop where the upper sideband passes the last point of the data.
    """
    freq = np.asarray(freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if freq[0] <= 0:
        raise NoiseDataError("the spectrum starts at zero frequency")
    band = freq[freq <= high]
    if band.size == 0 or chop_hz - band[-1] < freq[0]:
        raise NoiseDataError(f"the data do not reach below {chop_hz - high:g} Hz for the first harmonic")
    count = int((freq[-1] - band[-1]) // chop_hz)
    harmonics = np.arange(1, count + 1, 2, dtype=float)
    weights = 8.0 / (np.pi * harmonics) ** 2
    missing = 1.0 - weights.sum()
    if missing > left_out:
        raise NoiseDataError(f"the data end at {freq[-1]:g} Hz, which leaves {missing:.2g} of the chopped "
                             f"density out, more than {left_out:g}")

    # interpolated on the logarithm of frequency, as the grid is logarithmic
    log_freq = np.log(freq)
    folded = np.zeros(band.size)
    block = 4096
    for start in range(0, harmonics.size, block):
        centre = harmonics[start:start + block, None] * chop_hz
        lower = np.interp(np.log(centre - band), log_freq, psd)
        upper = np.interp(np.log(centre + band), log_freq, psd)
        folded += (weights[start:start + block, None] * (lower + upper) / 2).sum(axis=0)
    return band.tolist(), folded.tolist()


def chopped_flicker(freq, psd, chop_hz=CHOP_HZ):
    """In-band rms of the amplifier's flicker excess after chopping, input-referred as the unchopped one."""
    band, folded = fold(freq, flicker_excess(freq, psd), chop_hz)
    return math.sqrt(integrate(band, folded, BAND_LOW_HZ, BAND_HIGH_HZ))


def in_band(variance_per_sample, osr=OSR):
    """Rms in the signal band of a white sampled noise of the given variance."""
    return math.sqrt(variance_per_sample / osr)


def density_at(freq, psd, f):
    """Power density at frequency f, interpolated on a logarithmic grid."""
    for f0, f1, s0, s1 in zip(freq, freq[1:], psd, psd[1:]):
        if f0 <= f <= f1:
            if s0 <= 0 or s1 <= 0:
                raise NoiseDataError(f"no positive density near {f:g} Hz")
            share = math.log(f / f0) / math.log(f1 / f0)
            return math.exp(math.log(s0) + share * math.log(s1 / s0))
    raise NoiseDataError(f"{f:g} Hz lies outside the spectrum")


def input_referred(phase1, charge2, input2, amplifier, osr=OSR, reference_hz=BAND_HIGH_HZ):
    """In-band thermal and flicker rms at the input.

    phase1 is the spectrum of the differential voltage across the sampling capacitors in
    phase 1. charge2 is that of the differential charge voltage on the integrating capacitors
    (output less virtual ground) in phase 2, and input2 the same noise referred to the
    input; their ratio at the top of the band, Cs/Ci, refers the whole-band phase-2 variance.
    Flicker is not folded: it is the in-band excess of the amplifier's input-referred noise.
    """
    thermal1, _ = split(*phase1)
    thermal2, _ = split(*charge2)
    _, flicker = split(*amplifier)
    gain_squared = density_at(*charge2, reference_hz) / density_at(*input2, reference_hz)
    thermal = in_band(thermal1 + thermal2 / gain_squared, osr)
    return thermal, math.sqrt(flicker)


def measure_chopped(path):
    """Chopped flicker rms from an amplifier density file that bench/noise.sp writes."""
    return chopped_flicker(*read_spectrum(path))


def measure(folder):
    """Thermal and flicker rms from the spectra that bench/noise.sp writes in folder."""
    phase1 = read_spectrum(os.path.join(folder, "noise_phase1.txt"))
    charge2 = read_spectrum(os.path.join(folder, "noise_phase2.txt"))
    input2 = read_spectrum(os.path.join(folder, "noise_phase2_input.txt"))
    amplifier = read_spectrum(os.path.join(folder, "noise_amplifier.txt"))
    return input_referred(phase1, charge2, input2, amplifier)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        thermal, flicker = measure(folder)
        chopped = measure_chopped(os.path.join(folder, "noise_amplifier.txt"))
    except (OSError, NoiseDataError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print(f"thermal_uv = {thermal * 1e6:.4f}")
    print(f"flicker_uv = {flicker * 1e6:.4f}")
    # an estimate: the frozen .noise density, folded, as if the chopper were an ideal square wave
    print(f"chop_flicker_uv = {chopped * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
