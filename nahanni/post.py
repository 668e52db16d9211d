"""Post-processing of the circuit benches: reads what a run wrote, prints figures.

Run as `python3 -m nahanni.post BENCH` after the deck, in the project root,
with SIGNOFF_DIR naming the run folder. Every figure is printed as
"name = value". Anything missing or unreadable ends the run with an error.
"""

import os
import pathlib
import sys

import numpy as np

from . import measure, operating, retime, stimulus, timing
from .waveform import WaveformError, level_crossings, read_wrdata

CHOKE_TOLERANCE = 50e-6


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveformError("SIGNOFF_DIR is not set")
    return pathlib.Path(folder)


def check_chokes(folder):
    """Both choke currents at t = 0, each against half the sum of the two.

    The cells' current all flows through one choke or the other, so the sum is
    this die's full-scale current.
    """
    time, (positive, negative) = read_wrdata(folder / "chokes.txt", ["i_choke_p", "i_choke_n"])
    full_scale = positive[0] + negative[0]
    figures = {"choke_p_ma": positive[0] * 1e3, "choke_n_ma": negative[0] * 1e3}
    error = max(abs(positive[0] - full_scale / 2), abs(negative[0] - full_scale / 2))
    if error > CHOKE_TOLERANCE:
        raise WaveformError(
            f"choke currents at t = 0 are {positive[0]*1e3:.4f} and {negative[0]*1e3:.4f} mA, "
            f"{error*1e6:.1f} uA from half of full scale: the run did not start at code 128"
        )
    return figures


def edge_times(time, values, low, high, rising):
    """10-90% transition times of every full edge of one direction.

    Each edge is found at its 50% crossing, then timed from the last 10% (or
    90%) crossing before it to the first 90% (or 10%) crossing after it, so
    supply ringing that wanders across a threshold between edges is ignored.
    """
    span = high - low
    start_level = low + (0.1 if rising else 0.9) * span
    stop_level = low + (0.9 if rising else 0.1) * span
    starts = level_crossings(time, values, start_level, rising)
    stops = level_crossings(time, values, stop_level, rising)
    durations = []
    for middle in level_crossings(time, values, low + 0.5 * span, rising):
        before = starts[starts <= middle]
        after = stops[stops >= middle]
        if len(before) and len(after):
            durations.append(after[0] - before[-1])
    if not durations:
        raise WaveformError("no complete edge in the window")
    return np.array(durations)


def rail_levels(values):
    """Settled low and high levels of a two-level waveform (medians of each half)."""
    middle = (np.max(values) + np.min(values)) / 2
    lower, upper = values[values < middle], values[values >= middle]
    if not len(lower) or not len(upper):
        raise WaveformError("the waveform does not swing")
    return float(np.median(lower)), float(np.median(upper))


def lo_figures(time, lo, lob, start, stop):
    """Worst LO/LOB edge and worst crossing skew between LO and LOB."""
    keep = (time >= start) & (time <= stop)
    time, lo, lob = time[keep], lo[keep], lob[keep]
    if max(np.ptp(lo), np.ptp(lob)) < 0.5:
        raise WaveformError("LO does not swing in the window")
    low, high = rail_levels(np.concatenate([lo, lob]))
    worst_edge = max(
        edge_times(time, wave, low, high, rising).max()
        for wave in (lo, lob)
        for rising in (True, False)
    )
    middle = (low + high) / 2
    skews = []
    for rising in (True, False):
        lo_edges = level_crossings(time, lo, middle, rising)
        lob_edges = level_crossings(time, lob, middle, not rising)
        for edge in lo_edges:
            skews.append(np.min(np.abs(lob_edges - edge)))
    return {"lo_edge_ps": worst_edge * 1e12, "lo_skew_ps": max(skews) * 1e12}


def fullscale(folder):
    figures = check_chokes(folder)
    time, (load, lo, lob) = read_wrdata(folder / "fullscale.txt", ["rf", "lo", "lob"])
    start = stimulus.fullscale_start()
    cycles = stimulus.MEASURE_CYCLES
    stop = start + cycles * timing.T_LO
    amplitude = measure.carrier(time, load, start, cycles)
    figures["carrier_mv"] = amplitude * 1e3
    figures["pout_dbm"] = measure.dbm(amplitude)
    figures.update(lo_figures(time, lo, lob, start, stop))
    return figures


def leakage(folder):
    figures = check_chokes(folder)
    time, (load,) = read_wrdata(folder / "leakage.txt", ["rf"])
    cycles = stimulus.MEASURE_CYCLES
    residual = measure.carrier(time, load, timing.LO_DELAY + stimulus.SETTLE, cycles)
    step = timing.d_change(stimulus.RESET_WORDS + stimulus.leakage_mid_words())
    full = measure.carrier(time, load, step + stimulus.STEP_SETTLE, stimulus.REFERENCE_CYCLES)
    figures["residual_uv"] = residual * 1e6
    figures["fullscale_mv"] = full * 1e3
    figures["carrier_dbc"] = measure.carrier_dbc(residual, full)
    return figures


def two_tone_window(time, load):
    """Full-scale reference carrier and start of the coherent two-tone record."""
    start = stimulus.two_tone_reference_start() + stimulus.STEP_SETTLE
    reference = measure.carrier(time, load, start, stimulus.REFERENCE_CYCLES)
    return reference, stimulus.two_tone_start()


def two_tone_figures(time, load):
    """Full-scale reference, tones and products of the twotone schedule."""
    reference, start = two_tone_window(time, load)
    result = measure.two_tone(time, load, start)
    figures = {
        "fullscale_mv": reference * 1e3,
        "im3_dbc": measure.im3_dbc(result["tones"], result["products"]),
        "tone_dbfs": measure.tone_dbfs(result["tones"], reference),
    }
    return figures, start


def circuit_im3(time, load, start):
    """IM3 of the circuit alone: the record less the ideal quantized sequence."""
    first = stimulus.two_tone_first_word()
    codes = stimulus.schedule("twotone")[first : first + timing.TWO_TONE_WORDS]
    if len(codes) != timing.TWO_TONE_WORDS:
        raise WaveformError("the twotone schedule ends inside the record")
    result = measure.two_tone(time, load, start)
    ideal = stimulus.ideal_sidebands(codes, [-3, -1, 1, 3])
    products = measure.circuit_products(result["bins"], ideal)
    return measure.im3_dbc(result["tones"], products)


def floor(folder):
    time, (load,) = read_wrdata(folder / "floor.txt", ["rf"])
    figures, _ = two_tone_figures(time, load)
    figures["floor_dbc"] = figures.pop("im3_dbc")
    return figures


# Each supply domain: its name, the source's two pins, the die's two rails
# (after the bond wires) and the current delivered by the source.
SUPPLY_DOMAINS = (
    ("vdd", "vdd_src", "vss_src", "vdd_die", "vss_die", "i_vdd"),
    ("vddl", "vddl_src", "vssl_src", "vddl_die", "vssl_die", "i_vddl"),
)
SUPPLY_COLUMNS = [name for domain in SUPPLY_DOMAINS for name in domain[1:]]


def supply_deviation(src_hi, src_lo, die_hi, die_lo):
    """Worst ripple and worst bounce (V) of one supply domain over the samples given.

    The ripple is the worst deviation of the die's supply across its two rails
    from the source's across its two pins, which is what the die's devices see
    between their rails. The bounce is the worst deviation of one rail from its
    own pin, which a device sees against a signal that comes from off the die
    (CLK, LO_IN, the data lines) or from the other domain.
    """
    src_hi, src_lo, die_hi, die_lo = (np.asarray(wave, dtype=float) for wave in (src_hi, src_lo, die_hi, die_lo))
    if not (len(src_hi) == len(src_lo) == len(die_hi) == len(die_lo)) or len(src_hi) < 2:
        raise WaveformError("the supply waveforms differ in length or hold fewer than two samples")
    ripple = np.max(np.abs((die_hi - die_lo) - (src_hi - src_lo)))
    bounce = max(np.max(np.abs(die_hi - src_hi)), np.max(np.abs(die_lo - src_lo)))
    return float(ripple), float(bounce)


def supply_figures(time, columns, start, stop):
    """Each domain's power, ripple and bounce over [start, stop], from the columns of supply.txt.

    Power is the source's voltage across its pins times the current it
    delivers, so the VDD share holds the output current that the chokes take
    from VDD's source as well as the die's own VDD current.
    """
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2 or time[0] > start + 1e-15 or time[-1] < stop - 1e-15:
        raise WaveformError(f"the supply record does not cover {start:.4e} to {stop:.4e} s")
    wave = dict(zip(SUPPLY_COLUMNS, columns))
    figures = {}
    total = 0.0
    for name, src_hi, src_lo, die_hi, die_lo, current in SUPPLY_DOMAINS:
        pins = wave[src_hi][keep] - wave[src_lo][keep]
        power = measure.mean_power(time[keep], pins, wave[current][keep])
        total += power
        ripple, bounce = supply_deviation(*(wave[column][keep] for column in (src_hi, src_lo, die_hi, die_lo)))
        figures[f"{name}_mw"] = power * 1e3
        figures[f"{name}_ripple_mv"] = ripple * 1e3
        figures[f"{name}_bounce_mv"] = bounce * 1e3
    figures["supply_mw"] = total * 1e3
    return figures


def read_supply(folder):
    return read_wrdata(folder / "supply.txt", SUPPLY_COLUMNS)


def twotone(folder):
    figures = check_chokes(folder)
    time, (load,) = read_wrdata(folder / "twotone.txt", ["rf"])
    tones, start = two_tone_figures(time, load)
    figures.update(tones)
    figures["stimulus_im3_dbc"] = stimulus.ideal_im3_dbc(stimulus.two_tone_codes())
    figures["im3_circuit_dbc"] = circuit_im3(time, load, start)

    supply_time, columns = read_supply(folder)
    figures.update(supply_figures(supply_time, columns, start, start + timing.TWO_TONE_PERIOD))
    return figures


def inl(folder):
    points = operating.bench_currents(folder, "inl")
    count = len(stimulus.INL_STATES)
    currents = measure.superposed_currents(dict(points[:count]))
    worst, code = measure.inl_lsb(currents)
    lsb = (currents[255] - currents[0]) / 255
    figures = {"inl_lsb": worst, "inl_worst_code": code, "lsb_ua": lsb * 1e6}
    errors = []
    for direct, current in points[count:-1]:
        error = (current - currents[direct]) / lsb
        figures[f"superposition_error_{direct}_lsb"] = error
        errors.append(abs(error))
    figures["superposition_error_lsb"] = max(errors)
    figures["repeat_error_lsb"] = operating.repeat_error_lsb(points[0][1], points[-1][1], lsb)
    return figures


def inl_sweep(folder):
    points = operating.bench_currents(folder, "inl_sweep")
    currents = np.array([current for _, current in points[:256]])
    worst, code = measure.inl_lsb(currents)
    states = {code: currents[code] for code in stimulus.INL_STATES}
    superposed = measure.superposed_currents(states)
    lsb = (currents[255] - currents[0]) / 255
    return {
        "inl_lsb": worst,
        "inl_worst_code": code,
        "inl_superposed_lsb": measure.inl_lsb(superposed)[0],
        "superposition_error_lsb": float(np.max(np.abs(currents - superposed)) / lsb),
        "dnl_lsb": float(np.max(np.abs(np.diff(currents) / lsb - 1))),
        "repeat_error_lsb": operating.repeat_error_lsb(points[0][1], points[-1][1], lsb),
    }


def load_errors(codes, currents, threshold=0.5):
    """Codes whose output current misses the straight line through codes 0 and 255.

    The differential current of an ideal DAC is (2 * code - 255) unit
    currents, so one LSB of it is two units, and one cell loaded wrong moves
    a code by at least one LSB. Mismatch moves it by about a tenth.
    """
    measured = dict(zip(codes, currents))
    if 0 not in measured or 255 not in measured:
        raise WaveformError("the word-load check needs codes 0 and 255 for its line")
    lsb = (measured[255] - measured[0]) / 255
    if not lsb > 0:
        raise WaveformError(f"full scale does not exceed code 0 ({measured[255]:.4g} A, {measured[0]:.4g} A)")
    misses = [code for code in codes if abs(measured[code] - measured[0] - code * lsb) > threshold * lsb]
    return misses, lsb


def inl_load(folder):
    time, (positive, negative) = read_wrdata(folder / "inl_load.txt", ["i_out_p", "i_out_n"])
    checks = [stimulus.load_check_time(slot) for slot in range(len(stimulus.LOAD_CODES))]
    if checks[-1] > time[-1]:
        raise WaveformError("the run ends before the last check")
    currents = [float(np.interp(when, time, positive - negative)) for when in checks]
    misses, lsb = load_errors(stimulus.LOAD_CODES, currents)
    figures = {f"current_{code}_ua": current * 1e6 for code, current in zip(stimulus.LOAD_CODES, currents)}
    figures["lsb_ua"] = lsb * 1e6
    figures["load_errors"] = len(misses)
    figures["load_codes"] = len(stimulus.LOAD_CODES)
    return figures


def retime_flops(folder):
    """Flops A and B of every cell against the LO edges that the word timing names."""
    nodes = {(cell, flop): f"xdut.xarr.x{cell}_{flop}" for cell in stimulus.CELLS for flop in ("qc", "qa", "qb")}
    columns = ["xdut.lo", "vddl_src", "vssl_src"] + list(nodes.values())
    time, waves = read_wrdata(folder / "retime.txt", columns)
    wave = dict(zip(columns, waves))
    vddl = float(np.median(wave["vddl_src"] - wave["vssl_src"]))
    schedule = stimulus.schedule("retime")
    words = [dict(zip(stimulus.CELLS, stimulus.cell_bits(code))) for code in schedule[stimulus.RESET_WORDS - 1 :]]
    bits = {cell: [word[cell] for word in words] for cell in stimulus.CELLS}
    flops = {cell: tuple(wave[nodes[cell, flop]] for flop in ("qc", "qa", "qb")) for cell in stimulus.CELLS}
    named = [timing.d_change(word) - timing.T_LO / 2 for word in range(stimulus.RESET_WORDS, len(schedule))]
    return retime.word_timing(time, wave["xdut.lo"], flops, bits, named, vddl)


def output_loads(folder):
    """Magnitude (ohm) and phase (degrees) of the load that each output sees at the carrier."""
    names = ["outp_re", "outp_im", "outn_re", "outn_im"]
    frequency, columns = read_wrdata(folder / "fixture_ac.txt", names, scale="frequency", least=1)
    if len(frequency) != 1 or abs(frequency[0] - timing.F_LO) > 1.0:
        raise WaveformError(f"the AC run is not at the carrier alone ({frequency})")
    figures = {}
    for side, (real, imaginary) in (("outp", columns[0:2]), ("outn", columns[2:4])):
        load = complex(real[0], imaginary[0])
        figures[f"{side}_ohm"] = abs(load)
        figures[f"{side}_deg"] = float(np.degrees(np.angle(load)))
    return figures


def fixture(folder):
    figures = output_loads(folder)
    time, (load,) = read_wrdata(folder / "fixture.txt", ["rf"])
    step = stimulus.FIXTURE_STEP
    cycles = int((time[-1] - step) / timing.T_LO) - 1
    amplitudes, means = [], []
    for cycle in range(cycles):
        start = step + cycle * timing.T_LO
        amplitudes.append(measure.carrier(time, load, start, 1))
        keep = (time >= start) & (time < start + timing.T_LO)
        means.append(np.mean(load[keep]))
    final_amplitude, final_mean = amplitudes[-1], means[-1]
    tolerance = 0.01 * final_amplitude
    unsettled = [
        cycle
        for cycle in range(cycles)
        if abs(amplitudes[cycle] - final_amplitude) > tolerance or abs(means[cycle] - final_mean) > tolerance
    ]
    last = unsettled[-1] + 1 if unsettled else 0
    if last >= cycles - 4:
        raise WaveformError("the fixture has not settled by the end of the run")
    figures["settle_ns"] = last * timing.T_LO * 1e9
    figures["fullscale_mv"] = final_amplitude * 1e3
    return figures


BENCHES = {
    "fullscale": fullscale,
    "leakage": leakage,
    "twotone": twotone,
    "inl": inl,
    "inl_sweep": inl_sweep,
    "inl_load": inl_load,
    "retime": retime_flops,
    "fixture": fixture,
    "floor": floor,
}


def print_figures(figures):
    """Figures in the "name = value" form that signoff reads."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m nahanni.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[0]](run_folder())
    except (WaveformError, OSError) as error:
        print(f"error: {argv[0]}: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
