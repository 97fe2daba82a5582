"""In-band SNDR, SFDR and dynamic range of a modulator bitstream."""

import argparse
import math
import operator
import sys
from typing import NamedTuple

import numpy as np

CLOCK_HZ = 256e3
BAND_HZ = 1e3
DC_BINS = 3
TONE_LOBE = 2
SPUR_LOBE = 1
SMALL_INPUT_DBFS = -40.0


class SpectrumError(ValueError):
    pass


class Measurement(NamedTuple):
    sndr_db: float
    snr_db: float
    sfdr_db: float
    level_dbfs: float
    spur_bin: int


def read_bitstream(path, length=None):
    """Decisions of a model run, one '1' or '0' a line, as +1.0 and -1.0."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise SpectrumError(f"{path}: cannot read the bitstream: {error.strerror}") from None
    if not data:
        raise SpectrumError(f"{path}: empty bitstream")
    try:
        text = data.decode("ascii")
    except UnicodeDecodeError:
        raise SpectrumError(f"{path}: not an ASCII bitstream") from None

    lines = text.split("\n")
    if lines[-1] == "":
        lines.pop()
    level = {"1": 1.0, "0": -1.0}
    samples = np.empty(len(lines))
    for number, line in enumerate(lines):
        if line not in level:
            raise SpectrumError(f"{path}:{number + 1}: expected 0 or 1, got {line[:20]!r}")
        samples[number] = level[line]

    if length is not None and len(samples) != length:
        raise SpectrumError(f"{path}: {len(samples)} decisions, expected {length}")
    return samples


def power_spectrum(samples):
    """One-sided power per bin of the Hann-windowed record; a sine of amplitude A sums to A^2/2."""
    count = len(samples)
    n = np.arange(count)
    # periodic hann, so a coherent tone fills exactly three bins and dc two
    window = 0.5 - 0.5 * np.cos(2 * np.pi * n / count)
    spectrum = np.fft.rfft(samples * window)
    return 2 * np.abs(spectrum) ** 2 / (count * np.sum(window ** 2))


def band_edge(count, sample_rate, band_hz):
    if not 0 < band_hz <= sample_rate / 2:
        raise SpectrumError(f"band of {band_hz:g} Hz does not fit below half of {sample_rate:g} Hz")
    return int(math.floor(band_hz * count / sample_rate + 1e-9))


def analyse(samples, tone_bin, sample_rate=CLOCK_HZ, band_hz=BAND_HZ, full_scale=1.0):
    """SNDR, SNR and SFDR in the band, and the tone level against a sine of amplitude full_scale."""
    samples = np.asarray(samples, dtype=float)
    try:
        tone_bin = operator.index(tone_bin)
    except TypeError:
        raise SpectrumError(f"tone bin {tone_bin!r} is not an integer") from None

    # record
    if samples.ndim != 1:
        raise SpectrumError(f"record of shape {samples.shape}, expected one dimension")
    count = len(samples)
    if count < 2 or count & (count - 1):
        raise SpectrumError(f"record of {count} samples, expected a power of two")
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("record holds non-finite samples")

    # bins
    edge = band_edge(count, sample_rate, band_hz)
    if tone_bin - TONE_LOBE < DC_BINS:
        raise SpectrumError(f"tone bin {tone_bin} reaches into the dc bins 0 to {DC_BINS - 1}")
    if tone_bin + TONE_LOBE > edge:
        raise SpectrumError(f"tone bin {tone_bin} and its lobe lie outside the band, bins {DC_BINS} to {edge}")
    power = power_spectrum(samples)
    in_band = np.zeros(len(power), dtype=bool)
    in_band[DC_BINS:edge + 1] = True
    tone = np.zeros(len(power), dtype=bool)
    tone[tone_bin - TONE_LOBE:tone_bin + TONE_LOBE + 1] = True
    residue = in_band & ~tone

    # tone and residue
    signal = power[tone].sum()
    if signal <= 0:
        raise SpectrumError(f"no power on tone bin {tone_bin}")
    distortion = power[residue].sum()
    if distortion <= 0:
        raise SpectrumError("no noise in the band, the record cannot be a modulator output")

    # largest spur; one above the tone, as in a loop that oscillates, gives an sfdr below zero
    spurs = np.where(residue, power, 0.0)
    spur_bin = int(np.argmax(spurs))
    spur = spurs[spur_bin - SPUR_LOBE:spur_bin + SPUR_LOBE + 1].sum()

    # noise without the in-band harmonics
    noise = residue.copy()
    for harmonic in range(2, edge // tone_bin + 1):
        centre = harmonic * tone_bin
        noise[centre - SPUR_LOBE:centre + SPUR_LOBE + 1] = False
    noise &= residue

    return Measurement(
        sndr_db=10 * math.log10(signal / distortion),
        snr_db=10 * math.log10(signal / power[noise].sum()),
        sfdr_db=10 * math.log10(signal / spur),
        level_dbfs=10 * math.log10(signal / (full_scale ** 2 / 2)),
        spur_bin=spur_bin,
    )


# dynamic range is the power of a full-scale sine over the in-band noise and distortion of a
# small input, that is the small input's sndr plus the magnitude of its applied level in dbfs;
# the applied level, not the measured one, so that a loop that loses the tone reads low
def dynamic_range(samples, tone_bin, input_dbfs, sample_rate=CLOCK_HZ, band_hz=BAND_HZ, full_scale=1.0):
    if not input_dbfs <= SMALL_INPUT_DBFS:
        raise SpectrumError(
            f"input at {input_dbfs:g} dBFS, dynamic range needs one at or below {SMALL_INPUT_DBFS:g} dBFS")
    result = analyse(samples, tone_bin, sample_rate, band_hz, full_scale)
    return result.sndr_db - input_dbfs


def is_prime(number):
    if number < 2:
        return False
    return all(number % divisor for divisor in range(2, math.isqrt(number) + 1))


def coherent_bin(frequency_hz, length, sample_rate=CLOCK_HZ):
    """The odd prime bin nearest frequency_hz in a record of length samples."""
    target = frequency_hz * length / sample_rate
    start = round(target)
    low, high = DC_BINS + TONE_LOBE, length // 2 - TONE_LOBE
    if not low <= start <= high:
        raise SpectrumError(f"{frequency_hz:g} Hz falls on bin {start}, outside bins {low} to {high}")
    for distance in range(high):
        candidates = sorted({start - distance, start + distance}, key=lambda b: abs(b - target))
        for candidate in candidates:
            if low <= candidate <= high and candidate % 2 and is_prime(candidate):
                return candidate
    raise SpectrumError(f"no odd prime bin between {low} and {high}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bitstream", help="model output, one 0 or 1 a line")
    parser.add_argument("--tone-bin", type=int, required=True)
    parser.add_argument("--length", type=int, help="expected number of decisions")
    parser.add_argument("--small", metavar="FILE", help="bitstream of a small input, for the dynamic range")
    parser.add_argument("--small-tone-bin", type=int, help="tone bin of the small input, --tone-bin if not given")
    parser.add_argument("--small-dbfs", type=float, default=-60.0, help="applied level of the small input")
    args = parser.parse_args(argv)

    try:
        result = analyse(read_bitstream(args.bitstream, args.length), args.tone_bin)
        if args.small:
            small_bin = args.tone_bin if args.small_tone_bin is None else args.small_tone_bin
            dr = dynamic_range(read_bitstream(args.small, args.length), small_bin, args.small_dbfs)
    except SpectrumError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {result.sndr_db:.3f}")
    print(f"snr_db = {result.snr_db:.3f}")
    print(f"sfdr_db = {result.sfdr_db:.3f}")
    print(f"level_dbfs = {result.level_dbfs:.3f}")
    if args.small:
        print(f"dr_db = {dr:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
