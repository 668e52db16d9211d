"""Reading ngspice wrdata files and resampling them onto uniform grids."""

import math

import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path, names, scale="time", least=2):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    Returns the scale vector (time, or frequency for an AC run) and one array
    for each requested name. Any missing column, short file or non-numeric
    entry raises WaveformError.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error

    if not header or header[0].lower() != scale:
        raise WaveformError(f"{path}: no '{scale}' header line")
    if len(rows) < least:
        raise WaveformError(f"{path}: fewer than {least} samples")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise WaveformError(f"{path}:{number}: {len(row)} columns, header has {len(header)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveformError(f"{path}: {error}") from error
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite sample")

    lower = [name.lower() for name in header]
    columns = []
    for name in names:
        if name.lower() not in lower:
            raise WaveformError(f"{path}: no column {name} (has {', '.join(header)})")
        columns.append(data[:, lower.index(name.lower())])

    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: {scale} runs backwards")
    return time, columns


def level_crossings(time, values, level, rising):
    """Interpolated times at which a waveform crosses a level in one direction."""
    above = values >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def window(time, values, start, length, points):
    """Uniform samples of a piecewise-linear waveform over [start, start + length).

    The straight line through the samples at both ends of the record is taken
    off, so a slow drift of the baseline (the board's DC feed still settling)
    does not leak across the spectrum of the record. A periodic waveform has
    equal ends and is left as it is. The window must lie inside the simulated
    time, so a measurement never reads past the end of a run.
    """
    if length <= 0 or points < 2:
        raise WaveformError("empty window")
    stop = start + length
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise WaveformError(
            f"window {start:.4e} to {stop:.4e} s lies outside the run ({time[0]:.4e} to {time[-1]:.4e} s)"
        )
    grid = start + np.arange(points + 1) * (length / points)
    samples = np.interp(grid, time, values)
    drift = (samples[-1] - samples[0]) * np.arange(points) / points
    return samples[:-1] - drift


def bin_values(samples, bins):
    """Complex peak values of the given DFT bins of one coherent record."""
    count = len(samples)
    spectrum = np.fft.rfft(samples) / count
    values = []
    for index in bins:
        if index <= 0 or index >= count // 2:
            raise WaveformError(f"bin {index} is outside the record of {count} samples")
        values.append(2.0 * spectrum[index])
    return values


def bin_amplitudes(samples, bins):
    """Peak amplitudes of the given DFT bins of one coherent record."""
    return [abs(value) for value in bin_values(samples, bins)]


def tone(time, values, start, cycles, frequency, points_per_cycle=128):
    """Peak amplitude and phase (rad) of one frequency over a whole number of its cycles."""
    if cycles < 1 or int(cycles) != cycles:
        raise WaveformError("a tone is measured over a whole number of cycles")
    cycles = int(cycles)
    samples = window(time, values, start, cycles / frequency, cycles * points_per_cycle)
    spectrum = np.fft.rfft(samples) / len(samples)
    value = 2.0 * spectrum[cycles]
    return abs(value), math.atan2(value.imag, value.real)
