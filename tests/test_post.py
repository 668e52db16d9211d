import numpy as np
import pytest

from nahanni import post, stimulus
from nahanni.waveform import WaveformError


def write_chokes(folder, positive, negative):
    (folder / "chokes.txt").write_text(
        f" time i_choke_p i_choke_n\n0 {positive} {negative}\n1e-12 {positive} {negative}\n"
    )


def test_chokes_near_half_of_full_scale_pass(tmp_path):
    write_chokes(tmp_path, 2.300e-3, 2.290e-3)
    figures = post.check_chokes(tmp_path)
    assert figures["choke_p_ma"] == pytest.approx(2.3)


@pytest.mark.parametrize("positive, negative", [(2.4e-3, 2.19e-3), (2.19e-3, 2.4e-3)])
def test_chokes_off_balance_fail_either_way(tmp_path, positive, negative):
    write_chokes(tmp_path, positive, negative)
    with pytest.raises(WaveformError):
        post.check_chokes(tmp_path)


def test_chokes_garbled_fail(tmp_path):
    (tmp_path / "chokes.txt").write_text(" time i_choke_p\n0 1\n1 2\n")
    with pytest.raises(WaveformError):
        post.check_chokes(tmp_path)


def square(time, period, delay, edge, low=0.0, high=1.8):
    phase = np.mod(time - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return low + (high - low) * (rise - fall)


@pytest.mark.parametrize("lob_delay", [3e-12, -3e-12])
def test_lo_edges_and_skew(lob_delay):
    period = 2.4814e-9
    time = np.linspace(0, 10 * period, 200001)
    edge = 62.5e-12
    lo = square(time, period, 0.0, edge)
    lob = square(time, period, period / 2 + lob_delay, edge)
    figures = post.lo_figures(time, lo, lob, period, 9 * period)
    assert figures["lo_edge_ps"] == pytest.approx(50.0, abs=0.5)
    assert figures["lo_skew_ps"] == pytest.approx(3.0, abs=0.2)


def test_lo_that_does_not_swing_fails():
    time = np.linspace(0, 1e-8, 1000)
    with pytest.raises(WaveformError):
        post.lo_figures(time, np.full(1000, 0.9), np.full(1000, 0.9), 0, 1e-8)


def test_post_without_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["fullscale"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_post_with_empty_run_folder_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for bench in post.BENCHES:
        assert post.main([bench]) == 1


def test_ringing_between_edges_is_not_an_edge():
    period = 2.4814e-9
    time = np.linspace(0, 10 * period, 400001)
    ringing = 0.15 * np.sin(2 * np.pi * 8e9 * time)
    lo = square(time, period, 0.0, 62.5e-12) + ringing
    lob = square(time, period, period / 2, 62.5e-12) + ringing
    figures = post.lo_figures(time, lo, lob, period, 9 * period)
    assert figures["lo_edge_ps"] < 80


def test_load_errors_pass_an_ideal_dac():
    codes = [255, 0, 90, 165]
    currents = [(2 * code - 255) * 18e-6 for code in codes]
    misses, lsb = post.load_errors(codes, currents)
    assert misses == []
    assert lsb == pytest.approx(36e-6)


@pytest.mark.parametrize("code, units", [(90, 2), (165, -2), (90, 32)])
def test_load_errors_catch_one_wrong_cell(code, units):
    codes = [255, 0, 90, 165]
    currents = [(2 * value - 255 + (units if value == code else 0)) * 18e-6 for value in codes]
    misses, _ = post.load_errors(codes, currents)
    assert misses == [code]


def test_load_errors_refuse_a_reversed_line():
    with pytest.raises(WaveformError):
        post.load_errors([255, 0], [-1e-3, 1e-3])


def test_load_errors_need_both_ends():
    with pytest.raises(WaveformError):
        post.load_errors([255, 90], [1e-3, 0.0])


def test_inl_load_reads_each_check(tmp_path):
    time = np.linspace(0.0, 120e-9, 2401)
    difference = np.zeros_like(time)
    for slot, code in enumerate(stimulus.LOAD_CODES):
        difference[time >= stimulus.load_burst_start(slot) + 10e-9] = (2 * code - 255) * 18e-6
    rows = np.column_stack([time, difference / 2, -difference / 2])
    np.savetxt(tmp_path / "inl_load.txt", rows, header="time i_out_p i_out_n", comments="")
    figures = post.inl_load(tmp_path)
    assert figures["load_errors"] == 0
    assert figures["current_90_ua"] == pytest.approx((2 * 90 - 255) * 18)


def test_inl_load_fails_without_its_file(tmp_path):
    with pytest.raises(WaveformError):
        post.inl_load(tmp_path)


def quantized_two_tone(added, delay=0.7e-9, points=400000):
    """Load voltage of an ideal mixing DAC playing the twotone schedule, plus added products.

    added maps an offset in bins (-3 or 3) to a product's level against the
    smaller tone in dB and its phase in radians.
    """
    from nahanni import stimulus, timing

    codes = stimulus.schedule("twotone")
    first = stimulus.two_tone_first_word()
    start = timing.d_change(first)
    time = np.linspace(start - 20e-9, start + timing.TWO_TONE_PERIOD + 5e-9, points)
    word = np.floor((time - delay - timing.d_change(0)) / timing.T_CLK).astype(int)
    envelope = (2.0 * np.asarray(codes, dtype=float)[np.clip(word, 0, len(codes) - 1)] - 255) / 255
    load = 0.27 * envelope * np.cos(2 * np.pi * timing.F_LO * time + 0.4)

    tone = 0.27 * 63.75 / 127.5 * 0.5 * np.sinc(1 / 32)
    for offset, (level, phase) in added.items():
        frequency = timing.F_LO + offset * timing.F_S / 32
        load = load + tone * 10 ** (level / 20) * np.cos(2 * np.pi * frequency * (time - start) + phase)
    return time, load, start


def test_circuit_im3_of_an_ideal_dac_is_deep():
    time, load, start = quantized_two_tone({})
    assert post.circuit_im3(time, load, start) < -85.0


@pytest.mark.parametrize(
    "added",
    [
        {3: (-60.0, 0.0), -3: (-66.0, 1.0)},
        {-3: (-60.0, 2.5), 3: (-66.0, -0.5)},
        {3: (-60.0, np.pi)},
    ],
)
def test_circuit_im3_finds_an_added_product(added):
    time, load, start = quantized_two_tone(added)
    assert post.circuit_im3(time, load, start) == pytest.approx(-60.0, abs=0.3)


def test_circuit_im3_of_a_record_cut_short_fails():
    time, load, start = quantized_two_tone({})
    keep = time < start + 100e-9
    with pytest.raises(WaveformError):
        post.circuit_im3(time[keep], load[keep], start)


def write_loads(folder, frequency, outp, outn):
    (folder / "fixture_ac.txt").write_text(
        " frequency outp_re outp_im outn_re outn_im\n"
        f" {frequency:.8e} {outp.real} {outp.imag} {outn.real} {outn.imag}\n"
    )


def test_output_loads_give_magnitude_and_phase_of_each_side(tmp_path):
    from nahanni import timing

    write_loads(tmp_path, timing.F_LO, complex(112.0, -43.0), complex(77.5, 39.5))
    figures = post.output_loads(tmp_path)
    assert figures["outp_ohm"] == pytest.approx(119.97, abs=0.01)
    assert figures["outp_deg"] == pytest.approx(-21.0, abs=0.05)
    assert figures["outn_ohm"] == pytest.approx(86.99, abs=0.01)
    assert figures["outn_deg"] == pytest.approx(27.0, abs=0.05)


def test_output_loads_refuse_another_frequency_or_a_garbled_file(tmp_path):
    write_loads(tmp_path, 201.5e6, complex(100.0, 0.0), complex(100.0, 0.0))
    with pytest.raises(WaveformError):
        post.output_loads(tmp_path)
    (tmp_path / "fixture_ac.txt").write_text(" time outp_re outp_im outn_re outn_im\n0 1 2 3 4\n")
    with pytest.raises(WaveformError):
        post.output_loads(tmp_path)
    (tmp_path / "fixture_ac.txt").unlink()
    with pytest.raises(WaveformError):
        post.output_loads(tmp_path)


def write_supply(folder, time, columns, names=None):
    names = names or post.SUPPLY_COLUMNS
    rows = np.column_stack([time] + [np.broadcast_to(column, time.shape) for column in columns])
    np.savetxt(folder / "supply.txt", rows, header="time " + " ".join(names), comments="")


def supply_case(vdd_ripple=0.0, vddl_ripple=0.0, common=0.0):
    """VDD at 1.8 V drawing 6 mA, VDDL at 1.62 V drawing 3 mA, rails rippling at 806 MHz."""
    time = np.linspace(0.0, 20e-9, 20001)
    wave = np.sin(2 * np.pi * 806e6 * time)
    vdd_die = 1.8 + vdd_ripple / 2 * wave + common * wave
    vss_die = -vdd_ripple / 2 * wave + common * wave
    vddl_die = 1.62 + vddl_ripple * wave
    columns = [1.8, 0.0, vdd_die, vss_die, 6e-3, 1.62, 0.0, vddl_die, np.zeros_like(time), 3e-3]
    return time, columns


def test_supply_figures_known_answer(tmp_path):
    time, columns = supply_case(vdd_ripple=0.030, vddl_ripple=0.012)
    write_supply(tmp_path, time, columns)
    figures = post.supply_figures(*post.read_supply(tmp_path), 2e-9, 18e-9)
    assert figures["vdd_mw"] == pytest.approx(10.8, rel=1e-6)
    assert figures["vddl_mw"] == pytest.approx(4.86, rel=1e-6)
    assert figures["supply_mw"] == pytest.approx(15.66, rel=1e-6)
    # VDD: each rail moves 15 mV against the other, 30 mV across them
    assert figures["vdd_ripple_mv"] == pytest.approx(30.0, rel=0.01)
    assert figures["vdd_bounce_mv"] == pytest.approx(15.0, rel=0.01)
    assert figures["vddl_ripple_mv"] == pytest.approx(12.0, rel=0.01)
    assert figures["vddl_bounce_mv"] == pytest.approx(12.0, rel=0.01)


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_supply_ripple_is_the_peak_deviation_not_half_or_twice(tmp_path, scale):
    time, columns = supply_case(vddl_ripple=0.020 * scale)
    write_supply(tmp_path, time, columns)
    figures = post.supply_figures(*post.read_supply(tmp_path), 2e-9, 18e-9)
    assert figures["vddl_ripple_mv"] == pytest.approx(20.0 * scale, rel=0.01)
    assert figures["vddl_ripple_mv"] != pytest.approx(20.0, rel=0.2)


def test_both_rails_moving_together_is_bounce_not_ripple(tmp_path):
    time, columns = supply_case(common=0.025)
    write_supply(tmp_path, time, columns)
    figures = post.supply_figures(*post.read_supply(tmp_path), 2e-9, 18e-9)
    assert figures["vdd_ripple_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["vdd_bounce_mv"] == pytest.approx(25.0, rel=0.01)


def test_supply_record_missing_a_column_fails(tmp_path):
    time, columns = supply_case()
    names = list(post.SUPPLY_COLUMNS)
    names[3] = "vss"
    write_supply(tmp_path, time, columns, names)
    with pytest.raises(WaveformError):
        post.read_supply(tmp_path)


def test_garbled_supply_record_fails(tmp_path):
    (tmp_path / "supply.txt").write_text(" time " + " ".join(post.SUPPLY_COLUMNS) + "\n0 1.8 0 nan\n")
    with pytest.raises(WaveformError):
        post.read_supply(tmp_path)


def test_supply_record_short_of_the_window_fails(tmp_path):
    time, columns = supply_case()
    write_supply(tmp_path, time, columns)
    with pytest.raises(WaveformError):
        post.supply_figures(*post.read_supply(tmp_path), 2e-9, 30e-9)
