import math

import numpy as np
import pytest

from nahanni import model, stimulus
from nahanni.waveform import WaveformError

CODES = [0, 64, 191, 255]
QUARTER = model.HALF_SCALE / 2


def parameters(alpha1=2e-3, alpha3=0.0, beta0=0.0, beta2=0.0):
    return {"alpha1": alpha1, "alpha3": alpha3, "beta0": beta0, "beta2": beta2}


def bessel(order, x):
    """J_n(x) from its integral, exact to rounding with this many points."""
    tau = np.linspace(0, math.pi, 4001)
    return float(np.trapezoid(np.cos(order * tau - x * np.sin(tau)), tau) / math.pi)


def carrier_points(params, baseline=0.7, codes=CODES):
    return {code: complex(model.transfer(model.offset(code), params) * np.exp(1j * baseline)) for code in codes}


def exact_two_tone(samples=32):
    return model.HALF_SCALE + QUARTER * np.cos(2 * math.pi * np.arange(samples) / samples)


# fit


@pytest.mark.parametrize("alpha3", [-4e-10, 3e-10])
@pytest.mark.parametrize("beta2", [-2e-6, 5e-6])
def test_fit_recovers_both_signs(alpha3, beta2):
    truth = parameters(alpha1=2.1e-3, alpha3=alpha3, beta2=beta2)
    fitted = model.fit(carrier_points(truth))
    assert fitted["alpha1"] == pytest.approx(2.1e-3, rel=1e-9)
    assert fitted["alpha3"] == pytest.approx(alpha3, rel=1e-6)
    assert fitted["beta2"] == pytest.approx(beta2, rel=1e-6)
    assert fitted["beta0"] == pytest.approx(-beta2 * model.HALF_SCALE**2 / 2, rel=1e-6)


def test_fit_takes_pi_off_negative_codes_only():
    truth = parameters(alpha3=-3e-10, beta2=2e-6)
    points = carrier_points(truth)
    fitted = model.fit(points)
    assert fitted["alpha1"] > 0
    unturned = {code: abs(value) * np.exp(1j * np.angle(points[255])) for code, value in points.items()}
    with pytest.raises(WaveformError):
        model.fit(unturned)


def test_fit_of_a_linear_dac_is_linear():
    fitted = model.fit(carrier_points(parameters(alpha1=1.5e-3)))
    assert fitted["alpha3"] == pytest.approx(0, abs=1e-18)
    assert model.inl_rf_lsb(fitted) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize(
    "points",
    [
        {0: -1.0, 64: -0.5, 191: 0.5},
        {191: 0.5, 255: 1.0, 200: 0.6, 230: 0.8},
        {0: -1.0, 64: -0.5, 191: 0.5, 255: float("nan")},
        {0: -1.0, 64: 0.0, 191: 0.5, 255: 1.0},
    ],
)
def test_fit_of_missing_or_garbled_points_fails(points):
    with pytest.raises(WaveformError):
        model.fit(points)


# pure cubic against its closed forms


@pytest.mark.parametrize("alpha3", [-2e-10, 2e-10])
def test_pure_cubic_two_tone(alpha3):
    alpha1 = 2e-3
    a = QUARTER
    expected = 20 * math.log10(abs(alpha3) * a**3 / 4 / abs(alpha1 * a + 0.75 * alpha3 * a**3))
    got = model.two_tone_im3_dbc(exact_two_tone(), parameters(alpha1, alpha3), hold=False)
    assert got == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("alpha3", [-5e-10, 5e-10])
def test_pure_cubic_four_tone(alpha3):
    alpha1 = 2e-3
    b = QUARTER
    main = (alpha1 * b + 3 * alpha3 * b**3) ** 2 + (alpha1 * b + 2.5 * alpha3 * b**3) ** 2
    adjacent = (1.5**2 + 0.75**2 + 0.25**2) * (alpha3 * b**3) ** 2
    expected = 10 * math.log10(adjacent / (2 * main))
    assert model.acpr_db(parameters(alpha1, alpha3)) == pytest.approx(expected, abs=1e-6)


def test_pure_cubic_acpr_sits_10_6_db_above_its_im3():
    weak = parameters(alpha1=2e-3, alpha3=1e-13)
    im3 = model.two_tone_im3_dbc(exact_two_tone(), weak, hold=False)
    assert model.acpr_db(weak) - im3 == pytest.approx(10 * math.log10(11.5), abs=0.005)
    assert 10 * math.log10(11.5) == pytest.approx(10.6, abs=0.01)


def test_cubic_twice_as_strong_moves_both_by_6_db():
    single = parameters(alpha3=1e-12)
    double = parameters(alpha3=2e-12)
    assert model.acpr_db(double) - model.acpr_db(single) == pytest.approx(20 * math.log10(2), abs=0.01)
    im3 = [model.two_tone_im3_dbc(exact_two_tone(), p, hold=False) for p in (single, double)]
    assert im3[1] - im3[0] == pytest.approx(20 * math.log10(2), abs=0.01)


# pure cubic against the four-tone closed form of "Relation Between INL and
# ACPR of RF DACs" (Section III, Eqs. 8 and 21)

PAPER_INL_LSB = [0.1, 0.3, 0.6, 1.0, 2.0]

# The paper's cubic acts on the RF waveform, so only 3/4 of its third-order
# term lands around the carrier. Ours acts on the code, which is the
# envelope itself, so the whole term does.
ENVELOPE_CUBIC_DB = 20 * math.log10(4 / 3)


def paper_inl_normalized(params):
    """Eq. 8: end-point INL against alpha1 N/2, with N = 255 units."""
    return abs(params["alpha3"] / params["alpha1"]) * (2 * model.HALF_SCALE) ** 2 / (6 * math.sqrt(3))


def paper_four_tone_acpr_db(inl):
    """Eq. 21, for a compressive cubic."""
    ratio = 23 * 3**5 / 2**14 * inl**2
    compression = (1 - 45 * math.sqrt(3) / 64 * inl) ** 2 + (1 - 27 * math.sqrt(3) / 32 * inl) ** 2
    return 10 * math.log10(ratio / compression)


def paper_table():
    rows = []
    for inl in PAPER_INL_LSB:
        params = model.cubic_for_inl(inl)
        ours, theirs = model.acpr_db(params), paper_four_tone_acpr_db(paper_inl_normalized(params))
        rows.append((inl, paper_inl_normalized(params), ours, theirs, ours - theirs))
    return rows


def test_cubic_for_inl_gives_that_inl():
    for inl in PAPER_INL_LSB:
        for compressive in (True, False):
            params = model.cubic_for_inl(inl, alpha1=3e-5, compressive=compressive)
            assert model.inl_rf_lsb(params) == pytest.approx(inl, rel=1e-9)
            assert (params["alpha3"] < 0) == compressive


@pytest.mark.parametrize("inl", [0.0, -0.3, float("nan")])
def test_cubic_for_a_bad_inl_fails(inl):
    with pytest.raises(WaveformError):
        model.cubic_for_inl(inl)


def test_paper_closed_form_at_its_own_example():
    # Section III: 10% of INL gives -26.6 dB by the simpler Eq. 23
    assert paper_four_tone_acpr_db(0.1) == pytest.approx(-26.6, abs=0.3)


def test_four_tone_acpr_sits_2_5_db_above_the_paper():
    for inl, normalized, ours, theirs, difference in paper_table():
        params = model.cubic_for_inl(inl)
        end_point_slope = 1 + params["alpha3"] * model.HALF_SCALE**2 / params["alpha1"]
        assert normalized == pytest.approx(inl * end_point_slope / model.HALF_SCALE, rel=1e-9)
        assert difference == pytest.approx(ENVELOPE_CUBIC_DB, abs=0.1)


# pure AM/PM against its closed forms


@pytest.mark.parametrize("beta2", [-4e-5, 4e-5])
def test_pure_am_pm_two_tone(beta2):
    c = beta2 * QUARTER**2 / 2
    j0, j1, j2 = (bessel(n, abs(c)) for n in range(3))
    expected = 20 * math.log10(math.hypot(j1, j2) / math.hypot(j0, j1))
    got = model.two_tone_im3_dbc(exact_two_tone(), parameters(beta2=beta2), hold=False)
    assert got == pytest.approx(expected, abs=1e-4)


def test_pure_am_pm_four_tone_small_signal():
    beta2 = 1e-7
    expected = 10 * math.log10(0.71875 * (beta2 * QUARTER**2) ** 2)
    assert model.acpr_db(parameters(beta2=beta2, beta0=0.3)) == pytest.approx(expected, abs=0.01)


def test_am_pm_and_cubic_add_in_quadrature():
    alpha1 = 2e-3
    cubic = parameters(alpha1, alpha3=1e-12)
    phase = parameters(alpha1, beta2=1e-12 / alpha1)
    both = parameters(alpha1, alpha3=1e-12, beta2=1e-12 / alpha1)
    single = 10 ** (model.acpr_db(cubic) / 10) + 10 ** (model.acpr_db(phase) / 10)
    assert model.acpr_db(both) == pytest.approx(10 * math.log10(single), abs=0.01)


# two-tone on the bench's codes


def test_linear_model_on_bench_codes_gives_the_stimulus_own_product():
    codes = stimulus.two_tone_codes()
    assert model.two_tone_im3_dbc(codes, parameters()) == pytest.approx(stimulus.ideal_im3_dbc(codes), abs=1e-9)


def test_hold_weighs_products_by_their_sinc():
    weak = parameters(alpha3=1e-12)
    held = model.two_tone_im3_dbc(exact_two_tone(), weak, hold=True)
    bare = model.two_tone_im3_dbc(exact_two_tone(), weak, hold=False)
    assert held - bare == pytest.approx(20 * math.log10(np.sinc(3 / 32) / np.sinc(1 / 32)), abs=1e-6)


# channel picking


@pytest.mark.parametrize("lower, upper", [(1e-6, 4e-6), (4e-6, 1e-6)])
def test_worse_adjacent_channel_is_taken(lower, upper):
    assert model.adjacent_ratio_db(1.0, lower, upper) == pytest.approx(10 * math.log10(4e-6))


def test_channel_edges():
    frequency = np.array([-6.5e6, -4.5e6, -1.5e6, 0.5e6, 2.5e6, 5.5e6, 6.5e6])
    power = np.array([100.0, 1.0, 10.0, 20.0, 2.0, 3.0, 100.0])
    assert model.channel_powers(frequency, power) == (30.0, 1.0, 5.0)


@pytest.mark.parametrize("main, lower, upper", [(0.0, 1.0, 1.0), (1.0, 0.0, 0.0), (1.0, -1.0, 0.5)])
def test_bad_channel_powers_fail(main, lower, upper):
    with pytest.raises(WaveformError):
        model.adjacent_ratio_db(main, lower, upper)


# INL of the fit


def test_inl_of_the_fit_matches_a_direct_end_point_search():
    params = parameters(alpha1=2e-3, alpha3=-3e-10)
    k = np.arange(256) - model.HALF_SCALE
    values = params["alpha1"] * k + params["alpha3"] * k**3
    line = values[0] + (values[-1] - values[0]) * np.arange(256) / 255
    direct = np.max(np.abs(values - line)) / ((values[-1] - values[0]) / 255)
    assert model.inl_rf_lsb(params) == pytest.approx(direct, rel=2e-3)


# noise


def test_noise_density_against_carrier():
    frequency = np.geomspace(1e5, 1e8, 31)
    density = np.full(31, 1e-8)
    # 1e-16 V^2/Hz against a carrier of 0.5 V^2
    level = 10 * math.log10(2e-16)
    assert model.noise_dbc_hz(frequency, density, 1.0, 4e6) == pytest.approx(level, abs=1e-6)
    assert model.noise_dbc_hz(frequency, density, -1.0, 4e6) == pytest.approx(level, abs=1e-6)
    channel = model.noise_channel_dbc(frequency, density, 1.0, 2e6, 6e6)
    assert channel == pytest.approx(level + 10 * math.log10(4e6), abs=1e-3)


def test_noise_outside_the_run_fails():
    frequency = np.geomspace(1e5, 1e6, 11)
    with pytest.raises(WaveformError):
        model.noise_dbc_hz(frequency, np.full(11, 1e-8), 1.0, 4e6)
    with pytest.raises(WaveformError):
        model.noise_channel_dbc(frequency, np.full(11, 1e-8), 1.0, 2e6, 6e6)
    with pytest.raises(WaveformError):
        model.noise_dbc_hz(frequency, np.full(11, 1e-8), 0.0, 5e5)


def test_read_print(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("v_out = -2.655000e-01\n")
    assert model.read_print(path, "v_out") == pytest.approx(-0.2655)
    path.write_text("v_out = abc\n")
    with pytest.raises(WaveformError):
        model.read_print(path, "v_out")
    path.write_text("other = 1\n")
    with pytest.raises(WaveformError):
        model.read_print(path, "v_out")
    with pytest.raises(WaveformError):
        model.read_print(tmp_path / "missing.txt", "v_out")


# the bench's figures


def test_figures_print_every_parameter_and_result():
    truth = parameters(alpha1=2e-3, alpha3=-3e-10, beta2=1e-6)
    points = carrier_points(truth)
    result = model.figures(points, model.fit(points))
    for name in ["alpha1_ua", "alpha3_pa", "beta0_mrad", "beta2_urad", "im3_dbc", "acpr_db", "inl_rf_lsb"]:
        assert math.isfinite(result[name])
    assert result["alpha1_ua"] == pytest.approx(2000.0)
    assert result["alpha3_pa"] == pytest.approx(-300.0)
    assert result["carrier_255_ma"] == pytest.approx(abs(points[255]) * 1e3)


def test_figures_reject_a_short_two_tone_period():
    points = carrier_points(parameters())
    with pytest.raises(WaveformError):
        model.figures(points, model.fit(points), two_tone_codes=[128, 191, 128, 64])


if __name__ == "__main__":
    print("| INL (LSB) | INL, Eq. 8 | model ACPR (dB) | Eq. 21 (dB) | difference (dB) |")
    print("|---|---|---|---|---|")
    for inl, normalized, ours, theirs, difference in paper_table():
        print(f"| {inl:.1f} | {normalized:.5f} | {ours:.2f} | {theirs:.2f} | {difference:.2f} |")
