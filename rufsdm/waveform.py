"""Waveforms that ngspice writes with wrdata, read and sampled at given times."""


class WaveformError(RuntimeError):
    pass


def read_columns(path, count):
    """Read a wrdata file of count vectors on one time scale: time and each vector."""
    time_s, vectors = [], [[] for _ in range(count)]
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * count:
                raise WaveformError(f"{path}:{number}: expected {2 * count} columns, got {len(fields)}")
            try:
                values = [float(field) for field in fields]
            except ValueError as error:
                raise WaveformError(f"{path}:{number}: {error}") from None
            time_s.append(values[0])
            for vector, value in zip(vectors, values[1::2]):
                vector.append(value)
    if len(time_s) < 2:
        raise WaveformError(f"{path}: no waveform")
    return time_s, vectors


def value_at(time_s, vector, t):
    if not time_s[0] <= t <= time_s[-1]:
        raise WaveformError(f"time {t:.6g} s lies outside the waveform")
    low, high = 0, len(time_s) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time_s[middle] <= t:
            low = middle
        else:
            high = middle
    span = time_s[high] - time_s[low]
    share = 0.0 if span == 0 else (t - time_s[low]) / span
    return vector[low] + share * (vector[high] - vector[low])
