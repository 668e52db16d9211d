"""Word timing of the cells' retiming flops, read on the flop outputs of a whole-circuit run.

Flop A of a cell must take word n on the LO falling edge half an LO period
before the switches take it (timing.d_change), and hold it, within a tenth of
VDDL of its rail, from the next LO rising edge until the LO falling edge that
takes word n + 1, because the switches follow it while LO is high. Flop B
takes word n on that LO rising edge and must hold it from the next LO falling
edge until the LO rising edge that takes word n + 1. A flop that changes late,
early or not at all, or settles inside the half period in which it is
selected, misses.
"""

import numpy as np

from . import timing
from .waveform import WaveformError, level_crossings

SETTLE_FRACTION = 0.1


def lo_edge_after(time, lo, level, after, rising):
    """First LO crossing of one direction at or after a time, within one LO period."""
    edges = level_crossings(time, lo, level, rising)
    edges = edges[(edges >= after) & (edges < after + timing.T_LO)]
    if not len(edges):
        direction = "rising" if rising else "falling"
        raise WaveformError(f"no {direction} LO edge within an LO period after {after:.4e} s")
    return float(edges[0])


def value_at(time, values, when):
    return float(np.interp(when, time, values))


def settle_time(time, values, target, band, start, stop):
    """Last time in [start, stop] at which the waveform lies outside target +- band, or start."""
    keep = (time >= start) & (time <= stop)
    outside = np.abs(values[keep] - target) > band
    if not np.any(outside):
        return start
    last = np.nonzero(outside)[0][-1]
    times = time[keep]
    if last + 1 >= len(times):
        return float(times[last])
    # interpolate the entry into the band between the last sample outside and the next
    v0, v1 = values[keep][last], values[keep][last + 1]
    edge = target + band * np.sign(v0 - target)
    if v1 == v0:
        return float(times[last])
    fraction = np.clip((edge - v0) / (v1 - v0), 0.0, 1.0)
    return float(times[last] + fraction * (times[last + 1] - times[last]))


def check_flop(time, output, old, new, edge, select, stop, vddl):
    """One flop across one word.

    edge is the LO edge that names the word, select the LO edge from which the
    flop is selected and stop the edge that names the next word. Returns
    (miss, delay, margin): the delay from edge to the output's mid-rail
    crossing and the margin from its settling to select, both None where the
    bit does not change.
    """
    middle, band = vddl / 2, SETTLE_FRACTION * vddl
    target = vddl if new else 0.0
    before = value_at(time, output, edge)
    early = (before > middle) != bool(old)
    keep = (time >= select) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise WaveformError(f"no samples between {select:.4e} and {stop:.4e} s")
    held = bool(np.all(np.abs(output[keep] - target) <= band))
    miss = early or not held
    if old == new:
        return miss, None, None
    window = (time >= edge) & (time <= stop)
    moves = level_crossings(time[window], output[window], middle, bool(new))
    delay = float(moves[0] - edge) if len(moves) else float(stop - edge)
    margin = select - settle_time(time, output, target, band, edge, stop)
    return miss, delay, margin


def word_timing(time, lo, flops, bits, named_edges, vddl):
    """Misses, worst delay and worst margin of flops A and B of every cell.

    flops maps each cell to its (QC, QA, QB) waveforms, bits maps it to its data
    bit in every word from the first one (the state before the checked words),
    and named_edges gives, for each checked word, the LO_IN falling edge at
    which flop A takes it; the LO at the array's port is found after it.
    """
    if not 0.5 < vddl < 2.5:
        raise WaveformError(f"VDDL of {vddl!r} V is not a supply of this die")
    middle = vddl / 2
    if np.ptp(lo) < middle:
        raise WaveformError("LO does not swing")
    result = {"a": {"misses": 0, "delay": [], "margin": []}, "b": {"misses": 0, "delay": [], "margin": []}}
    setups = []
    changes = changes_lost = 0
    checks = 0
    for word, named in enumerate(named_edges, start=1):
        a_edge = lo_edge_after(time, lo, middle, named, rising=False)
        b_edge = lo_edge_after(time, lo, middle, a_edge, rising=True)
        a_stop = lo_edge_after(time, lo, middle, a_edge + 1.75 * timing.T_LO, rising=False)
        b_select = lo_edge_after(time, lo, middle, b_edge, rising=False)
        b_stop = lo_edge_after(time, lo, middle, b_edge + 1.75 * timing.T_LO, rising=True)
        if b_stop > time[-1]:
            raise WaveformError(f"the run ends before word {word} is held")
        for cell, (qc, qa, qb) in flops.items():
            old, new = bits[cell][word - 1], bits[cell][word]
            checks += 1
            if old != new:
                changes += 1
                # QC's last move toward the new bit before flop A's edge, or its first after it
                window = (time >= a_edge - 1.5 * timing.T_LO) & (time <= a_edge + timing.T_LO / 2)
                moves = level_crossings(time[window], qc[window], middle, bool(new))
                if len(moves):
                    ahead = moves[moves <= a_edge]
                    setups.append(a_edge - (ahead[-1] if len(ahead) else moves[0]))
                else:
                    changes_lost += 1
            for name, output, edge, select, stop in (("a", qa, a_edge, b_edge, a_stop),
                                                     ("b", qb, b_edge, b_select, b_stop)):
                miss, delay, margin = check_flop(time, output, old, new, edge, select, stop, vddl)
                result[name]["misses"] += int(miss)
                if delay is not None:
                    result[name]["delay"].append(delay)
                    result[name]["margin"].append(margin)
    if not changes:
        raise WaveformError("no cell's data changed in the words checked")
    figures = {"words_checked": len(named_edges), "flop_checks": checks, "qc_lost": changes_lost}
    if setups:
        figures["qc_setup_ps"] = min(setups) * 1e12
    for name, values in result.items():
        figures[f"flop_{name}_misses"] = values["misses"]
        figures[f"flop_{name}_delay_ps"] = max(values["delay"]) * 1e12
        figures[f"flop_{name}_margin_ps"] = min(values["margin"]) * 1e12
    return figures
