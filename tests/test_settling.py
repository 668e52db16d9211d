import math

import numpy as np
import pytest

from nahanni import settling, stimulus, timing
from nahanni.waveform import WaveformError

OMEGA = 2 * math.pi * timing.F_LO


def held_carrier(envelope_of_word, repeat, points=400000, phase=0.0, step=None):
    """A carrier whose amplitude is held for each word, stepping on the cells' LO edges."""
    time = np.linspace(0, settling.stop_time(repeat), points)
    if step is None:
        # half a sample ahead of the cycle grid, so no grid point straddles a step
        step = settling.first_cycle(0.0) - timing.T_LO / 256
    word = np.floor((time - step) / timing.T_CLK).astype(int)
    envelope = np.array([envelope_of_word(n) for n in word])
    return time, envelope * np.cos(OMEGA * (time - timing.LO_DELAY) + phase)


# schedules


def test_words_follow_the_twotone_bench():
    words = stimulus.schedule("twotone")
    assert settling.schedule(1) == words[: len(settling.schedule(1))]
    assert settling.record_codes(1) == words[stimulus.two_tone_first_word() :][: timing.TWO_TONE_WORDS]


def test_pairs_hold_every_code_for_two_words():
    codes = settling.record_codes(2)
    assert len(codes) == 2 * timing.TWO_TONE_WORDS
    assert codes[0::2] == codes[1::2]
    assert sorted(set(codes)) == sorted(set(settling.record_codes(1)))


def test_both_records_carry_the_stimulus_product():
    for repeat in (1, 2):
        assert stimulus.ideal_im3_dbc(settling.record_codes(repeat)) == pytest.approx(-48.8, abs=0.05)


def test_pairs_run_lasts_twice_the_record():
    words = settling.stop_time(1) - settling.record_start()
    pairs = settling.stop_time(2) - settling.record_start()
    assert pairs - words == pytest.approx(timing.TWO_TONE_PERIOD)


# word carriers


@pytest.mark.parametrize("repeat", [1, 2])
def test_word_carriers_read_each_held_amplitude(repeat):
    codes = settling.record_codes(repeat)
    time, current = held_carrier(lambda n: 2 * codes[n] - 255 if 0 <= n < len(codes) else 0.0, repeat, phase=0.5)
    carriers = settling.word_carriers(time, current, repeat, delay=0.0)
    assert np.abs(carriers) == pytest.approx(np.abs(2 * np.array(codes) - 255.0), abs=0.02)
    signs = np.sign(np.array(codes) - 127.5)
    assert np.angle(carriers * signs) == pytest.approx(np.full(len(codes), 0.5), abs=1e-3)


def test_a_short_run_fails():
    time = np.linspace(0, settling.record_start(), 1000)
    with pytest.raises(WaveformError):
        settling.word_carriers(time, np.zeros_like(time), 1)


# IM3 of the record


def test_quantized_sequence_alone_leaves_no_circuit_product():
    codes = settling.record_codes(1)
    time, current = held_carrier(lambda n: 2 * codes[n % 32] - 255, 1, step=settling.record_start() - timing.T_LO / 256)
    figures = settling.im3_figures(time, current, 1)
    # the RF image of the held envelope lifts the product a little above -48.8
    assert figures["im3_dbc"] == pytest.approx(-48.8, abs=0.4)
    assert figures["im3_circuit_dbc"] < -90


@pytest.mark.parametrize("repeat", [1, 2])
def test_added_third_order_product_is_read_at_its_level(repeat):
    codes = settling.record_codes(repeat)
    period = timing.TWO_TONE_WORDS * repeat
    # a product 60 dB under each tone on the upper side only
    tone = abs(stimulus.ideal_sidebands(codes, [1])[1])
    time, current = held_carrier(lambda n: 2 * codes[n % period] - 255, repeat, step=settling.record_start() - timing.T_LO / 256)
    offset = 3 / (period * timing.T_CLK)
    current = current + 1e-3 * tone * np.cos((OMEGA + 2 * math.pi * offset) * (time - settling.record_start()))
    figures = settling.im3_figures(time, current, repeat)
    assert figures["im3_circuit_dbc"] == pytest.approx(-60.0, abs=0.3)


def test_missing_run_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        settling.read_run(tmp_path, "settling_words")


# step term


def static_parameters():
    return {"alpha1": 45e-6, "alpha3": -5e-12, "beta0": 1e-3, "beta2": -1e-7}


@pytest.mark.parametrize("gamma", [3e-9 * np.exp(2.1j), -2e-9 + 1e-9j])
def test_step_fit_recovers_gamma(gamma):
    params = static_parameters()
    codes = settling.record_codes(1)
    k = np.array(codes) - 127.5
    gain, blend = 0.9 * np.exp(0.8j), 0.1 * np.exp(-0.4j)
    static = settling.model.transfer(k, params)
    term = gamma * k * settling.model.flipped_weight(np.array(codes))
    carriers = gain * (static + term) + blend * np.roll(static, 1)
    fit = settling.step_fit(carriers, codes, params)
    assert fit["gamma"] == pytest.approx(gamma, rel=1e-6)


def test_static_carriers_leave_no_product():
    params = static_parameters()
    codes = settling.record_codes(2)
    carriers = 0.5j * settling.model.transfer(np.array(codes) - 127.5, params)
    fit = settling.step_fit(carriers, codes, params)
    assert abs(fit["gamma"]) < 1e-14
    assert np.max(np.abs(fit["static_left"])) < 1e-12


@pytest.mark.parametrize("carriers", [np.ones(31), np.r_[np.ones(31), np.nan]])
def test_step_fit_of_short_or_garbled_carriers_fails(carriers):
    with pytest.raises(WaveformError):
        settling.step_fit(carriers, settling.record_codes(1), static_parameters())


def test_flipped_weight_counts_every_cell_that_changes():
    codes = np.array([191, 192, 186, 202, 202, 0, 255])
    assert list(settling.model.flipped_weight(codes)) == [64, 31, 16 + 10, 16, 0, 16 * 12 + 10, 255]


@pytest.mark.parametrize("codes", [np.array([1.5, 3.0]), np.array([12, 256])])
def test_flipped_weight_of_bad_codes_fails(codes):
    with pytest.raises(WaveformError):
        settling.model.flipped_weight(codes)


def test_linear_model_leaves_no_stimulus_free_product():
    params = {"alpha1": 45e-6, "alpha3": 0.0, "beta0": 0.0, "beta2": 0.0}
    assert settling.model.stimulus_free_im3_dbc(settling.record_codes(1), params) < -120


def test_step_term_halves_when_every_word_is_given_twice():
    params = {"alpha1": 45e-6, "alpha3": 0.0, "beta0": 0.0, "beta2": 0.0, "gamma": 2e-9j}
    words = settling.model.stimulus_free_im3_dbc(settling.record_codes(1), params)
    pairs = settling.model.stimulus_free_im3_dbc(settling.record_codes(2), params)
    assert words - pairs == pytest.approx(20 * math.log10(2), abs=0.1)


# toggle run


def toggle_current(errors, points=300000):
    """Carrier held for each word of the toggle schedule, with an added error on the toggled words."""
    words = settling.toggle_schedule()
    first = round((timing.d_change(stimulus.RESET_WORDS) - timing.LO_DELAY) / timing.T_LO)
    start = timing.LO_DELAY + first * timing.T_LO + settling.CELL_DELAY - timing.T_LO / 256
    time = np.linspace(0, settling.toggle_stop_time(), points)
    index = np.clip(np.floor((time - start) / timing.T_CLK).astype(int) + stimulus.RESET_WORDS, 0, len(words) - 1)
    toggled = np.zeros(len(words), dtype=bool)
    position = stimulus.RESET_WORDS
    for number, pair in enumerate(settling.TOGGLE_PAIRS):
        hold = settling.TOGGLE_FIRST_HOLD_WORDS if number == 0 else settling.TOGGLE_HOLD_WORDS
        toggled[position + hold : position + hold + settling.TOGGLE_WORDS] = True
        position += hold + settling.TOGGLE_WORDS + settling.TOGGLE_HOLD_WORDS
    envelope = np.array([2.0 * code - 255 + (errors[code] if toggled[n] else 0) for n, code in enumerate(words)], dtype=complex)
    value = envelope[index] * np.exp(1j * OMEGA * (time - timing.LO_DELAY))
    return time, value.real


def test_toggle_errors_are_read_against_the_held_code():
    errors = {186: 0.5j, 202: -0.3, 191: 0.2 + 0.2j, 192: 0.0}
    time, current = toggle_current(errors)
    figures = settling.toggle_figures(time, current)
    assert figures["toggle_186_ua"] == pytest.approx(0.5e6, rel=0.01)
    assert figures["toggle_186_deg"] == pytest.approx(90, abs=1)
    assert figures["toggle_202_ua"] == pytest.approx(0.3e6, rel=0.01)
    assert abs(figures["toggle_202_deg"]) == pytest.approx(180, abs=1)
    assert figures["toggle_191_deg"] == pytest.approx(45, abs=1)
    assert figures["toggle_192_ua"] < 1e3


def test_toggle_run_cut_short_fails():
    time = np.linspace(0, settling.toggle_stop_time() / 2, 1000)
    with pytest.raises(WaveformError):
        settling.toggle_figures(time, np.zeros_like(time))


def test_toggle_gamma_takes_the_part_common_to_both_codes():
    # 3 uA common to both codes of each pair, 70 uA that turns over with the step
    figures = {}
    for low, high in settling.TOGGLE_PAIRS:
        for code, sign in ((low, -1), (high, 1)):
            error = 3e-6j + sign * 70e-6j
            figures[f"toggle_{code}_ua"] = abs(error) * 1e6
            figures[f"toggle_{code}_deg"] = math.degrees(np.angle(error))
    gammas = settling.toggle_gamma(figures)
    assert gammas[(186, 202)] == pytest.approx(3e-6j / (66.5 * 16), rel=1e-9)
    assert gammas[(191, 192)] == pytest.approx(3e-6j / (64.0 * 31), rel=1e-9)


# LO crossings


def test_lo_crossing_slope_reads_a_shift_that_follows_the_changed_weight():
    weight = settling.model.flipped_weight(np.array(settling.record_codes(1)))
    time = np.linspace(settling.first_cycle(0.0) - 1e-9, settling.stop_time(1), 400000)
    edges = []
    for word, changed in enumerate(weight):
        begin = settling.first_cycle(0.0) + word * timing.T_CLK
        shifts = [20e-15 * changed, 0.0, 0.0, -5e-15 * changed]
        edges += [begin + 0.1e-9 + index * timing.T_LO / 2 + shift for index, shift in enumerate(shifts)]
    # difference of LO and LOB: a ramp of 40 ps through each crossing, alternating in sign
    difference = -np.ones_like(time)
    for number, edge in enumerate(edges):
        sign = 1 if number % 2 == 0 else -1
        near = np.abs(time - edge) < 20e-12
        difference[near] = sign * (time[near] - edge) / 20e-12
        difference[time >= edge + 20e-12] = sign
    slopes = settling.lo_crossing_slopes(time, difference, np.zeros_like(time))
    assert slopes == pytest.approx([20e-15, 0.0, 0.0, -5e-15], abs=0.2e-15)


def test_missing_lo_crossings_fail():
    time = np.linspace(0, settling.stop_time(1), 1000)
    with pytest.raises(WaveformError):
        settling.lo_crossing_slopes(time, np.ones_like(time), np.zeros_like(time))
