"""Operating points of the INL benches: reading them back and checking each one."""

import math
import pathlib

from . import stimulus
from .waveform import WaveformError

# a storage node within 10% of VDDL of its commanded rail holds its state
LEVEL_TOLERANCE = 0.1

# A hold that agrees with its flop carries only leakage and the 1 nS shunt
# (about 2 nA); one that fights the flop's keeper carries microamperes.
HOLD_CURRENT = 100e-9

REPEAT_TOLERANCE_LSB = 1e-3

# ngspice's last resort when gmin and source stepping fail; what it returns is
# the end of a short transient, not a DC solution
TRANSIENT_FALLBACK = "Transient op started"


def read_points(path):
    """Values printed by the deck, one dictionary per operating point.

    Each point opens with its inl_code line and holds "name = value" lines
    (ngspice's print), keyed by the lower-case vector name.
    """
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error

    points = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        name = name.strip().lower()
        try:
            value = float(value)
        except ValueError:
            value = math.nan
        if not equals or not name or not math.isfinite(value):
            raise WaveformError(f"{path}:{number}: not a 'name = number' line: {line.strip()!r}")
        if name == "inl_code":
            points.append({})
        elif not points:
            raise WaveformError(f"{path}:{number}: {name} comes before the first inl_code")
        if name in points[-1]:
            raise WaveformError(f"{path}:{number}: {name} appears twice in one operating point")
        points[-1][name] = value
    if not points:
        raise WaveformError(f"{path}: no operating points")
    return points


def point_current(point, code):
    """Differential output current of one operating point, once its state is checked.

    The point must be the commanded code, with LO high, every flop's storage
    nodes at the levels of the code's bit, and every hold carrying no more
    than leakage, so the flops hold the state by themselves.
    """

    def value(name):
        if name not in point:
            raise WaveformError(f"code {code}: the operating point has no {name}")
        return point[name]

    if value("inl_code") != code:
        raise WaveformError(f"operating point of code {value('inl_code'):g} where code {code} was due")
    vddl = value("v(vddl_src)")
    if not vddl > 0:
        raise WaveformError(f"code {code}: VDDL reads {vddl} V")
    tolerance = LEVEL_TOLERANCE * vddl
    if value("v(xdut.lo)") < vddl - tolerance or value("v(xdut.lob)") > tolerance:
        raise WaveformError(f"code {code}: LO is not held high")

    for cell, bit in zip(stimulus.CELLS, stimulus.cell_bits(code)):
        master, slave = (vddl, 0.0) if bit else (0.0, vddl)
        for flop, hold in (("xfa", "a"), ("xfb", "b")):
            node = f"xdut.xarr.x{cell}_{flop}"
            for name, level in ((f"v({node}_m)", master), (f"v({node}_s)", slave)):
                if abs(value(name) - level) > tolerance:
                    raise WaveformError(
                        f"code {code}: {name} reads {value(name):.3f} V, commanded {level:.3f} V"
                    )
            current = value(f"i(vhold_{cell}_{hold})")
            if abs(current) > HOLD_CURRENT:
                raise WaveformError(
                    f"code {code}: the hold of {node} carries {current * 1e9:.1f} nA, "
                    "so the flop does not hold the commanded state by itself"
                )
    return value("i(vmeter_p)") - value("i(vmeter_n)")


def check_log(path):
    """Fails on a missing run log or on an operating point that a transient gave."""
    try:
        text = pathlib.Path(path).read_text(errors="replace")
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    if TRANSIENT_FALLBACK in text:
        raise WaveformError(f"{path}: an operating point came from ngspice's transient fallback")


def bench_currents(folder, bench):
    """(code, differential current) of every operating point of an INL bench, in order."""
    folder = pathlib.Path(folder)
    check_log(folder / "run.log")
    points = read_points(folder / f"{bench}_ops.txt")
    codes = stimulus.inl_codes(bench)
    if len(points) != len(codes):
        raise WaveformError(f"{len(points)} operating points, where the {bench} bench takes {len(codes)}")
    return [(code, point_current(point, code)) for code, point in zip(codes, points)]


def repeat_error_lsb(first, last, lsb):
    """Change of the repeated code 0 between the start and the end of the run, in LSB."""
    error = (last - first) / lsb
    if not abs(error) <= REPEAT_TOLERANCE_LSB:
        raise WaveformError(
            f"code {stimulus.INL_REPEAT} moved by {error:.4g} LSB between the start and the end of the run"
        )
    return error
