"""Model bench: simulates the model points and the noise deck, fits the model, prints its figures.

Run as `python3 -m nahanni.model_bench` from the project root by signoff, which
sets SIGNOFF_DIR, SIGNOFF_HEADER (models, corner, options) and SIGNOFF_NETLIST
(the leaf blocks at this corner, schematic or extracted).
"""

import os
import pathlib
import subprocess
import sys

import numpy as np

from . import measure, model, stimulus, timing
from .post import check_chokes, print_figures
from .waveform import WaveformError, read_wrdata, tone

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECKS = ["model_carrier", "model_noise"]

# offset of the noise figure from the carrier, and the adjacent channel
NOISE_OFFSET = 4e6
CHANNEL = (2e6, 6e6)


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise WaveformError(f"{', '.join(missing)} not set")
    folder, header, netlist = (pathlib.Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise WaveformError(f"no file {path}")
    return folder, header, netlist


def compose(name, header, netlist):
    """A runnable deck: the bench's title, the corner's header and netlist, then its body."""
    title, body = (ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)
    return "\n".join([title, f".include {header}", f".include {netlist}", body.replace("$ROOT", str(ROOT))])


def simulate(folder, name, header, netlist):
    deck = folder / f"{name}.sp"
    deck.write_text(compose(name, header, netlist))
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=folder,
            stdout=handle,
            stderr=subprocess.STDOUT,
            env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)),
            check=False,
        )
    text = log.read_text()
    errors = [line for line in text.splitlines() if line.lower().startswith(("error", "fatal"))]
    if result.returncode != 0 or errors:
        raise WaveformError(f"{name}: ngspice exit {result.returncode}, {errors[:3]} (see {log})")


def spice_init(folder):
    (folder / ".spiceinit").write_text(
        "\n".join([
            "set num_threads=1",
            "set ngbehavior=hsa",
            "set norefvalue",
            "set numdgt=10",
            f"setcs sourcepath = ( $sourcepath '{ROOT}' )",
        ]) + "\n"
    )


def carrier_points(folder):
    """Complex carrier of the die's output current for each model code, on one LO phase reference."""
    time, (current,) = read_wrdata(folder / "model_carrier.txt", ["i_out"])
    points = {}
    for index, code in enumerate(stimulus.MODEL_CODES):
        start = stimulus.model_window(index)
        amplitude, phase = tone(time, current, start, stimulus.MODEL_CYCLES, timing.F_LO, measure.POINTS_PER_LO_CYCLE)
        points[code] = amplitude * np.exp(1j * phase)
    return points


def noise_figures(folder):
    frequency, (density,) = read_wrdata(folder / "model_noise.txt", ["onoise_spectrum"], scale="frequency")
    v_out = model.read_print(folder / "model_noise_op.txt", "v_out")
    return {
        "noise_dbc_hz": model.noise_dbc_hz(frequency, density, v_out, NOISE_OFFSET),
        "noise_channel_dbc": model.noise_channel_dbc(frequency, density, v_out, *CHANNEL),
    }


def main():
    try:
        folder, header, netlist = environment()
        folder.mkdir(parents=True, exist_ok=True)
        spice_init(folder)
        for name in DECKS:
            simulate(folder, name, header, netlist)
        figures = check_chokes(folder)
        points = carrier_points(folder)
        fit = model.fit(points)
        figures.update(model.figures(points, fit))
        figures.update(noise_figures(folder))
    except (WaveformError, OSError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
