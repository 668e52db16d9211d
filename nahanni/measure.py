"""Figures of the Nahanni-TX benches: power, carrier, two-tone and INL."""

import math

import numpy as np

from . import timing
from .waveform import WaveformError, bin_values, tone, window

LOAD_OHMS = 50.0
POINTS_PER_LO_CYCLE = 128


def db20(ratio):
    if not ratio > 0:
        raise WaveformError(f"cannot take the level of {ratio!r}")
    return 20.0 * math.log10(ratio)


def dbm(peak_volts, ohms=LOAD_OHMS):
    """Power of a sine of the given peak voltage in a resistor, in dBm."""
    return 10.0 * math.log10(peak_volts**2 / (2.0 * ohms) / 1e-3)


def carrier(time, load, start, cycles):
    """Peak carrier amplitude at the load over whole LO cycles."""
    amplitude, _ = tone(time, load, start, cycles, timing.F_LO, POINTS_PER_LO_CYCLE)
    return amplitude


def two_tone(time, load, start):
    """Tone and third-order product amplitudes over one coherent two-tone period.

    The record holds exactly 32 words, so the carrier is bin 64, the tones
    bins 63 and 65 and the third-order products bins 61 and 67. The complex
    values are kept by their offset from the carrier, in bins.
    """
    cycles = round(timing.TWO_TONE_PERIOD * timing.F_LO)
    samples = window(time, load, start, timing.TWO_TONE_PERIOD, cycles * POINTS_PER_LO_CYCLE)
    offsets = [-1, 1, -3, 3]
    values = dict(zip(offsets, bin_values(samples, [cycles + k for k in offsets])))
    return {
        "tones": (abs(values[-1]), abs(values[1])),
        "products": (abs(values[-3]), abs(values[3])),
        "bins": values,
    }


def im3_dbc(tones, products):
    """The larger third-order product against the smaller tone."""
    return db20(max(products) / min(tones))


def circuit_products(bins, ideal):
    """Third-order products left once the ideal quantized sequence is taken off.

    bins and ideal map offsets -3, -1, 1 and 3 to complex sidebands. The ideal
    sequence is scaled to the measured tones with a gain that may slope across
    the band, as a delay and the balun's tilt make it: the gain at each product
    is the nearer tone's gain times the upper-to-lower tone gain ratio (or its
    inverse). With one flat gain for each side, the board and a 1 ns delay would leave
    the stimulus's own product at about -65 dBc.
    """
    missing = [k for k in (-3, -1, 1, 3) if k not in bins or k not in ideal]
    if missing:
        raise WaveformError(f"no sideband at offsets {missing}")
    if not all(abs(ideal[k]) > 0 and math.isfinite(abs(bins[k])) for k in (-3, -1, 1, 3)):
        raise WaveformError("a sideband is zero or not finite")
    lower = bins[-1] / ideal[-1]
    upper = bins[1] / ideal[1]
    tilt = upper / lower
    return (abs(bins[-3] - lower / tilt * ideal[-3]), abs(bins[3] - upper * tilt * ideal[3]))


def tone_dbfs(tones, fullscale):
    """Mean tone level against the full-scale carrier of the same run."""
    return db20(float(np.mean(tones)) / fullscale)


def carrier_dbc(residual, fullscale):
    return db20(residual / fullscale)


def mean_power(time, volts, amps):
    """Time average of volts * amps over the samples given (piecewise linear)."""
    if len(time) < 2 or time[-1] <= time[0]:
        raise WaveformError("no time span for a power average")
    return float(np.trapezoid(np.asarray(volts) * np.asarray(amps), time) / (time[-1] - time[0]))


def superposed_currents(states):
    """Differential output current at all 256 codes, built from 21 measured states.

    states maps a code to its measured current and must hold code 0, the
    binary weights 1, 2, 4 and 8, and every multiple of 16 up to 240. A code
    is the current at its thermometer part plus the step that each set binary
    bit adds above code 0.
    """
    needed = [0, 1, 2, 4, 8] + [16 * k for k in range(1, 16)]
    missing = [code for code in needed if code not in states]
    if missing:
        raise WaveformError(f"superposition needs codes {missing}")
    currents = np.empty(256)
    for code in range(256):
        value = states[16 * (code >> 4)]
        for bit in range(4):
            if code & (1 << bit):
                value += states[1 << bit] - states[0]
        currents[code] = value
    return currents


def inl_lsb(currents):
    """End-point INL of a 256-code transfer, in LSB, and its worst code."""
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (256,) or not np.all(np.isfinite(currents)):
        raise WaveformError("INL needs 256 finite currents")
    span = currents[255] - currents[0]
    if span == 0:
        raise WaveformError("the transfer has no span")
    lsb = span / 255.0
    line = currents[0] + lsb * np.arange(256)
    error = (currents - line) / lsb
    worst = int(np.argmax(np.abs(error)))
    return float(abs(error[worst])), worst
