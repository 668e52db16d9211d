"""Datasheet plots from the run folders of the twotone, inl and model benches."""

import argparse
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import measure, model, model_bench, operating, stimulus, timing  # noqa: E402
from .post import two_tone_window  # noqa: E402
from .waveform import read_wrdata, window  # noqa: E402

SIZE = (6.4, 3.6)
DPI = 100


def two_tone_spectrum(folder):
    time, (load,) = read_wrdata(pathlib.Path(folder) / "twotone.txt", ["rf"])
    reference, start = two_tone_window(time, load)
    cycles = round(timing.TWO_TONE_PERIOD * timing.F_LO)
    samples = window(time, load, start, timing.TWO_TONE_PERIOD, cycles * measure.POINTS_PER_LO_CYCLE)
    spectrum = 2 * np.abs(np.fft.rfft(samples)) / len(samples)
    frequency = np.arange(len(spectrum)) / timing.TWO_TONE_PERIOD
    level = 20 * np.log10(np.maximum(spectrum, 1e-12) / reference)
    return frequency, level


def plot_two_tone(folder, axes):
    frequency, level = two_tone_spectrum(folder)
    keep = (frequency > 300e6) & (frequency < 500e6)
    axes.vlines(frequency[keep] / 1e6, -120, level[keep], linewidth=1.2)
    axes.set_xlim(300, 500)
    axes.set_ylim(-110, 0)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("level (dBFS)")


def inl_curve(folder):
    """INL at every code, built by superposition from the inl bench's operating points."""
    points = operating.bench_currents(pathlib.Path(folder), "inl")
    currents = measure.superposed_currents(dict(points[: len(stimulus.INL_STATES)]))
    lsb = (currents[255] - currents[0]) / 255
    return (currents - currents[0] - lsb * np.arange(256)) / lsb


def plot_inl(folder, axes):
    axes.plot(np.arange(256), inl_curve(folder), linewidth=1.0)
    axes.set_xlim(0, 255)
    axes.set_xlabel("code")
    axes.set_ylabel("INL (LSB)")


def plot_model(folder, axes):
    """Carrier amplitude (less its straight part) and phase at the model points, with the fit."""
    points = model_bench.carrier_points(pathlib.Path(folder))
    fit = model.fit(points)
    codes = np.array(sorted(points))
    k = codes - model.HALF_SCALE
    turned = np.array([points[code] for code in codes]) * np.where(k < 0, -1, 1)
    lsb = fit["alpha1"] + fit["alpha3"] * model.HALF_SCALE**2
    curve = np.linspace(-model.HALF_SCALE, model.HALF_SCALE, 256)

    def bow(k, amplitude):
        return (amplitude - lsb * k) / lsb

    lines = axes.plot(curve, bow(curve, fit["alpha1"] * curve + fit["alpha3"] * curve**3), label="amplitude fit")
    lines += axes.plot(k, bow(k, np.sign(k) * np.abs(turned)), "o", label="amplitude, transistors")
    axes.set_xlabel("code offset k from mid-scale")
    axes.set_ylabel("amplitude less the fit's end-point line (LSB)")
    phase = axes.twinx()
    lines += phase.plot(curve, np.degrees(fit["beta0"] + fit["beta2"] * curve**2), "--", color="tab:red", label="phase fit")
    lines += phase.plot(
        k, np.degrees(np.angle(turned * np.exp(-1j * fit["baseline"]))), "s", color="tab:red", label="phase, transistors"
    )
    phase.set_ylabel("phase less baseline (deg)", color="tab:red")
    axes.legend(lines, [line.get_label() for line in lines], fontsize=7, loc="lower right")


PLOTS = {
    "twotone": (plot_two_tone, "Two-tone output at the 50 ohm load"),
    "inl": (plot_inl, "Static INL, LO held"),
    "model": (plot_model, "Carrier amplitude and phase against code"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=sorted(PLOTS))
    parser.add_argument("folder", type=pathlib.Path, help="run folder of the bench")
    parser.add_argument("output", type=pathlib.Path)
    parser.add_argument("--title")
    args = parser.parse_args(argv)

    draw, title = PLOTS[args.kind]
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    draw(args.folder, axes)
    axes.set_title(args.title or title, fontsize=10)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output)
    print(args.output)


if __name__ == "__main__":
    main()
