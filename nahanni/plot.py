"""Spectrum plot of a two-tone run, for the datasheet."""

import argparse
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import measure, timing  # noqa: E402
from .post import two_tone_window  # noqa: E402
from .waveform import read_wrdata, window  # noqa: E402


def two_tone_spectrum(folder):
    time, (load,) = read_wrdata(pathlib.Path(folder) / "twotone.txt", ["rf"])
    reference, start = two_tone_window(time, load)
    cycles = round(timing.TWO_TONE_PERIOD * timing.F_LO)
    samples = window(time, load, start, timing.TWO_TONE_PERIOD, cycles * measure.POINTS_PER_LO_CYCLE)
    spectrum = 2 * np.abs(np.fft.rfft(samples)) / len(samples)
    frequency = np.arange(len(spectrum)) / timing.TWO_TONE_PERIOD
    level = 20 * np.log10(np.maximum(spectrum, 1e-12) / reference)
    return frequency, level


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=pathlib.Path, help="run folder holding twotone.txt")
    parser.add_argument("output", type=pathlib.Path)
    parser.add_argument("--title", default="Two-tone output at the 50 ohm load")
    args = parser.parse_args(argv)

    frequency, level = two_tone_spectrum(args.folder)
    keep = (frequency > 300e6) & (frequency < 500e6)
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.vlines(frequency[keep] / 1e6, -120, level[keep], linewidth=1.2)
    axes.set_xlim(300, 500)
    axes.set_ylim(-110, 0)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("level (dBFS)")
    axes.set_title(args.title, fontsize=10)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output)
    print(args.output)


if __name__ == "__main__":
    main()
