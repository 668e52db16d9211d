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


def test_loaded_bits_reads_the_slave_node_as_not_d():
    time = np.linspace(0.0, 10e-9, 11)
    low, high = np.zeros(11), np.full(11, 1.8)
    assert post.loaded_bits(time, [low, high], [5e-9]) == [[True, False]]


def test_loaded_bits_follow_a_change():
    time = np.linspace(0.0, 10e-9, 11)
    node = np.where(time < 4e-9, 1.8, 0.0)
    assert post.loaded_bits(time, [node, np.full(11, 1.8)], [2e-9, 8e-9]) == [[False, False], [True, False]]


def test_loaded_bits_refuse_a_time_outside_the_run():
    time = np.linspace(0.0, 10e-9, 11)
    with pytest.raises(WaveformError):
        post.loaded_bits(time, [np.zeros(11)], [12e-9])


def test_inl_load_counts_a_wrong_cell(tmp_path, monkeypatch):
    time = np.linspace(0.0, 120e-9, 1201)
    columns = {"i_out_p": np.zeros_like(time), "i_out_n": np.zeros_like(time)}
    for index, cell in enumerate(stimulus.CELLS):
        node = np.full_like(time, 1.8)
        for slot, code in enumerate(stimulus.LOAD_CODES):
            start = stimulus.load_burst_start(slot)
            if stimulus.cell_bits(code)[index]:
                node[time >= start] = 0.0
            else:
                node[time >= start] = 1.8
        columns[f"a_{cell}"] = node
    # cell t3 holds the wrong bit through the last slot
    last = stimulus.load_burst_start(len(stimulus.LOAD_CODES) - 1)
    columns["a_t3"][time >= last] = 1.8 - columns["a_t3"][time >= last]
    names = list(columns)
    rows = np.column_stack([time] + [columns[name] for name in names])
    path = tmp_path / "inl_load.txt"
    np.savetxt(path, rows, header=" ".join(["time"] + names), comments="")
    figures = post.inl_load(tmp_path)
    assert figures["load_codes"] == 4
    assert figures["load_errors"] == 1


def test_inl_load_fails_without_its_file(tmp_path):
    with pytest.raises(WaveformError):
        post.inl_load(tmp_path)
