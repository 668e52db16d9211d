import math

import numpy as np
import pytest

from nahanni import measure, timing
from nahanni.waveform import WaveformError, window


def uneven_grid(stop, points, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, points)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time * stop / time[-1]


def test_dbm_of_known_sine():
    assert measure.dbm(1.0) == pytest.approx(10.0)
    assert measure.dbm(0.5) == pytest.approx(10.0 - 6.0206, abs=1e-3)


def test_carrier_amplitude_and_factor_of_two():
    time = uneven_grid(40e-9, 60000)
    wave = 0.3 * np.sin(2 * math.pi * timing.F_LO * time + 0.4) + 0.05 * np.cos(
        4 * math.pi * timing.F_LO * time
    )
    assert measure.carrier(time, wave, 5e-9, 8) == pytest.approx(0.3, rel=1e-3)
    assert measure.carrier(time, 2 * wave, 5e-9, 8) == pytest.approx(0.6, rel=1e-3)


def two_tone_wave(time, lower, upper, im3_lower, im3_upper):
    delta = timing.F_S / 32
    carrier = timing.F_LO
    wave = np.zeros_like(time)
    for amplitude, frequency in (
        (lower, carrier - delta),
        (upper, carrier + delta),
        (im3_lower, carrier - 3 * delta),
        (im3_upper, carrier + 3 * delta),
    ):
        wave += amplitude * np.cos(2 * math.pi * frequency * time + 1.0)
    return wave


@pytest.mark.parametrize(
    "tones, products, expected",
    [
        ((0.1, 0.08), (0.001, 0.0005), 20 * math.log10(0.001 / 0.08)),
        ((0.08, 0.1), (0.0005, 0.001), 20 * math.log10(0.001 / 0.08)),
    ],
)
def test_two_tone_picks_larger_product_and_smaller_tone(tones, products, expected):
    time = uneven_grid(200e-9, 200000)
    wave = two_tone_wave(time, *tones, *products)
    result = measure.two_tone(time, wave, 20e-9)
    assert result["tones"] == pytest.approx(tones, rel=1e-3)
    assert result["products"] == pytest.approx(products, rel=1e-2)
    assert measure.im3_dbc(result["tones"], result["products"]) == pytest.approx(expected, abs=0.05)


def test_tone_level_against_full_scale():
    assert measure.tone_dbfs((0.25, 0.25), 1.0) == pytest.approx(-12.0412, abs=1e-3)
    assert measure.tone_dbfs((0.5, 0.5), 1.0) == pytest.approx(-6.0206, abs=1e-3)


def test_carrier_dbc_is_negative_below_full_scale():
    assert measure.carrier_dbc(1.0 / 255, 1.0) == pytest.approx(-48.13, abs=0.01)
    with pytest.raises(WaveformError):
        measure.carrier_dbc(0.0, 1.0)


def test_mean_power():
    time = np.linspace(0, 1e-9, 11)
    assert measure.mean_power(time, np.full(11, 1.8), np.full(11, 2e-3)) == pytest.approx(3.6e-3)


def weighted_states(weights, offset=-1.0):
    """Measured states of a DAC whose cells have the given currents (B0..B3, T1..T15)."""
    binary, unary = weights[:4], weights[4:]

    def current(code):
        on = [binary[bit] for bit in range(4) if code & (1 << bit)]
        on += list(unary[: code >> 4])
        return offset + sum(on)

    codes = [0, 1, 2, 4, 8] + [16 * k for k in range(1, 16)] + [255]
    return {code: current(code) for code in codes}, current


def test_superposition_rebuilds_every_code():
    rng = np.random.default_rng(7)
    weights = np.concatenate([[1, 2, 4, 8], np.full(15, 16)]) * rng.normal(1, 0.02, 19)
    states, current = weighted_states(weights)
    rebuilt = measure.superposed_currents(states)
    assert rebuilt == pytest.approx([current(code) for code in range(256)])


def test_superposition_needs_every_state():
    states, _ = weighted_states(np.concatenate([[1, 2, 4, 8], np.full(15, 16)]))
    del states[64]
    with pytest.raises(WaveformError):
        measure.superposed_currents(states)


def test_inl_of_a_line_is_zero():
    worst, _ = measure.inl_lsb(3.0 + 0.5 * np.arange(256))
    assert worst == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_inl_finds_a_bump_of_either_sign(sign):
    currents = np.arange(256, dtype=float)
    currents[100] += sign * 0.7
    currents[180] -= sign * 0.3
    worst, code = measure.inl_lsb(currents)
    assert worst == pytest.approx(0.7, abs=1e-9)
    assert code == 100


def test_inl_refuses_bad_input():
    with pytest.raises(WaveformError):
        measure.inl_lsb(np.zeros(256))
    with pytest.raises(WaveformError):
        measure.inl_lsb(np.arange(255))


def test_window_outside_the_run_fails():
    time = np.linspace(0, 10e-9, 100)
    with pytest.raises(WaveformError):
        window(time, np.zeros(100), 5e-9, 10e-9, 64)


def test_baseline_drift_does_not_leak_into_the_products():
    time = uneven_grid(200e-9, 200000)
    wave = two_tone_wave(time, 0.1, 0.1, 1e-5, 2e-5) + 5e-3 * time / 200e-9
    result = measure.two_tone(time, wave, 20e-9)
    assert result["products"] == pytest.approx((1e-5, 2e-5), rel=0.05)


def sidebands(values):
    return dict(zip((-3, -1, 1, 3), values))


def test_circuit_products_take_off_a_delayed_ideal_sequence():
    ideal = sidebands([0.004, 0.5 - 0.1j, 0.48 + 0.2j, -0.003 + 0.002j])
    delay = {k: 0.9 * np.exp(-2j * math.pi * k * 0.02 + 0.7j) for k in (-3, -1, 1, 3)}
    bins = {k: delay[k] * ideal[k] for k in ideal}
    assert max(measure.circuit_products(bins, ideal)) < 1e-12


@pytest.mark.parametrize("lower, upper", [(2e-4, 1e-4), (1e-4, 2e-4)])
def test_circuit_products_keep_what_the_sequence_cannot_explain(lower, upper):
    ideal = sidebands([0.004, 0.5, 0.5, 0.004])
    bins = dict(ideal)
    bins[-3] += lower
    bins[3] -= 1j * upper
    assert measure.circuit_products(bins, ideal) == pytest.approx((lower, upper), rel=1e-9)


def test_circuit_products_refuse_a_missing_or_empty_sideband():
    ideal = sidebands([0.004, 0.5, 0.5, 0.004])
    with pytest.raises(WaveformError):
        measure.circuit_products({-1: 0.5, 1: 0.5, 3: 0.004}, ideal)
    with pytest.raises(WaveformError):
        measure.circuit_products(ideal, sidebands([0.004, 0.0, 0.5, 0.004]))
