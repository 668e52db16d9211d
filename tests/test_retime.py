import numpy as np
import pytest

from nahanni import retime, timing
from nahanni.waveform import WaveformError

VDDL = 1.8
PERIOD = timing.T_LO
STEP = 2e-12


def lo_wave(time, delay=0.3e-9, edge=60e-12):
    """LO at the array: rises at delay + k T_LO, falls half a period later."""
    phase = np.mod(time - delay, PERIOD)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - PERIOD / 2) / edge, 0, 1)
    return VDDL * (rise - fall)


def flop_wave(time, changes, start_level, edge=100e-12):
    """A flop output that starts at a level and ramps to each (time, level) in turn."""
    wave = np.full_like(time, VDDL if start_level else 0.0)
    for when, level in changes:
        target = VDDL if level else 0.0
        ramp = np.clip((time - when) / edge, 0, 1)
        wave = wave + (target - wave) * ramp * (time >= when)
    return wave


def setup(words=3):
    """Time axis, LO, the named LO_IN falling edges (0.3 ns ahead of the LO at the array)."""
    time = np.arange(0, (2 * words + 4) * PERIOD, STEP)
    lo = lo_wave(time)
    named = [(2 * word + 0.5) * PERIOD for word in range(1, words + 1)]
    return time, lo, named


def on_time(named, bits, delay=0.3e-9, clock_to_q=0.25e-9, flop="a"):
    """Output of a flop that takes each word on its named edge (A) or half a period later (B)."""
    offset = 0.0 if flop == "a" else PERIOD / 2
    changes = []
    for word, edge in enumerate(named, start=1):
        if bits[word] != bits[word - 1]:
            changes.append((edge + delay + offset + clock_to_q, bits[word]))
    return changes


def qc_changes(named, bits, delay=0.3e-9):
    return [(edge + delay - 0.6e-9, bits[word]) for word, edge in enumerate(named, start=1) if bits[word] != bits[word - 1]]


def cell(time, named, bits, a_changes=None, b_changes=None):
    qc = flop_wave(time, qc_changes(named, bits), bits[0])
    qa = flop_wave(time, on_time(named, bits) if a_changes is None else a_changes, bits[0])
    qb = flop_wave(time, on_time(named, bits, flop="b") if b_changes is None else b_changes, bits[0])
    return qc, qa, qb


BITS = [True, False, False, True]


def test_flops_on_time_pass():
    time, lo, named = setup()
    figures = retime.word_timing(time, lo, {"t1": cell(time, named, BITS)}, {"t1": BITS}, named, VDDL)
    assert figures["flop_a_misses"] == 0
    assert figures["flop_b_misses"] == 0
    # the LO at the array crosses mid-rail 30 ps into its edge, the flop 50 ps into its own
    assert figures["flop_a_delay_ps"] == pytest.approx(270, abs=2)
    # inside a tenth of VDDL 90 ps into its edge, against a half period to the next LO rising edge
    assert figures["flop_a_margin_ps"] == pytest.approx(PERIOD / 2 * 1e12 - 310, abs=2)
    assert figures["qc_setup_ps"] == pytest.approx(580, abs=2)


def test_flop_a_one_period_late_misses():
    time, lo, named = setup()
    late = [(when + PERIOD, level) for when, level in on_time(named, BITS)]
    figures = retime.word_timing(time, lo, {"t1": cell(time, named, BITS, a_changes=late)}, {"t1": BITS}, named, VDDL)
    assert figures["flop_a_misses"] == 2
    assert figures["flop_a_delay_ps"] == pytest.approx(PERIOD * 1e12 + 270, abs=2)
    assert figures["flop_a_margin_ps"] < -PERIOD / 2 * 1e12
    assert figures["flop_b_misses"] == 0


def test_flop_a_settling_inside_its_selected_half_misses():
    time, lo, named = setup()
    slow = [(when + 1.0e-9, level) for when, level in on_time(named, BITS)]
    figures = retime.word_timing(time, lo, {"t1": cell(time, named, BITS, a_changes=slow)}, {"t1": BITS}, named, VDDL)
    assert figures["flop_a_misses"] == 2
    assert figures["flop_a_margin_ps"] == pytest.approx(PERIOD / 2 * 1e12 - 1310, abs=2)


def test_flop_a_on_the_rising_edge_misses():
    time, lo, named = setup()
    swapped = [(when - PERIOD / 2, level) for when, level in on_time(named, BITS)]
    figures = retime.word_timing(time, lo, {"t1": cell(time, named, BITS, a_changes=swapped)}, {"t1": BITS}, named, VDDL)
    # both changing words, and the held word before the second, which it leaves early
    assert figures["flop_a_misses"] == 3


def test_flop_b_one_edge_early_misses():
    time, lo, named = setup()
    early = [(when - PERIOD, level) for when, level in on_time(named, BITS, flop="b")]
    figures = retime.word_timing(time, lo, {"t1": cell(time, named, BITS, b_changes=early)}, {"t1": BITS}, named, VDDL)
    assert figures["flop_b_misses"] >= 2
    assert figures["flop_a_misses"] == 0


def test_glitch_on_a_held_word_misses():
    time, lo, named = setup()
    changes = on_time(named, BITS)
    # word 2 holds 0; a pulse to mid-rail inside its LO-high half
    glitch_at = named[1] + 0.3e-9 + PERIOD / 2 + 0.3e-9
    qc, qa, qb = cell(time, named, BITS, a_changes=changes)
    qa = qa + 0.8 * np.exp(-(((time - glitch_at) / 50e-12) ** 2))
    figures = retime.word_timing(time, lo, {"t1": (qc, qa, qb)}, {"t1": BITS}, named, VDDL)
    assert figures["flop_a_misses"] == 1


@pytest.mark.parametrize("order", [("t1", "t2"), ("t2", "t1")])
def test_worst_cell_is_taken_in_either_order(order):
    time, lo, named = setup()
    slow = on_time(named, BITS, clock_to_q=0.55e-9)
    cells = {"t1": cell(time, named, BITS), "t2": cell(time, named, BITS, a_changes=slow)}
    flops = {name: cells[name] for name in order}
    bits = {name: BITS for name in order}
    figures = retime.word_timing(time, lo, flops, bits, named, VDDL)
    assert figures["flop_a_delay_ps"] == pytest.approx(570, abs=2)
    assert figures["flop_a_margin_ps"] == pytest.approx(PERIOD / 2 * 1e12 - 610, abs=2)
    assert figures["flop_a_misses"] == 0


def test_run_that_ends_early_fails():
    time, lo, named = setup()
    keep = time < named[-1] + PERIOD
    flops = {"t1": tuple(wave[keep] for wave in cell(time, named, BITS))}
    with pytest.raises(WaveformError):
        retime.word_timing(time[keep], lo[keep], flops, {"t1": BITS}, named, VDDL)


def test_lo_that_does_not_swing_fails():
    time, lo, named = setup()
    with pytest.raises(WaveformError):
        retime.word_timing(time, np.full_like(lo, 0.9), {"t1": cell(time, named, BITS)}, {"t1": BITS}, named, VDDL)


def test_no_changing_bit_fails():
    time, lo, named = setup()
    held = [True] * 4
    with pytest.raises(WaveformError):
        retime.word_timing(time, lo, {"t1": cell(time, named, held)}, {"t1": held}, named, VDDL)


def test_implausible_supply_fails():
    time, lo, named = setup()
    with pytest.raises(WaveformError):
        retime.word_timing(time, lo, {"t1": cell(time, named, BITS)}, {"t1": BITS}, named, 18.0)


def test_capture_flop_that_never_moves_is_counted():
    time, lo, named = setup()
    qc, qa, qb = cell(time, named, BITS)
    stuck = np.full_like(qc, VDDL)
    late = [(when + PERIOD, level) for when, level in on_time(named, BITS)]
    qa = flop_wave(time, late, BITS[0])
    figures = retime.word_timing(time, lo, {"t1": (stuck, qa, qb)}, {"t1": BITS}, named, VDDL)
    assert figures["qc_lost"] == 2
    assert "qc_setup_ps" not in figures
    assert figures["flop_a_misses"] == 2
