import pathlib

import numpy as np
import pytest

from nahanni import stimulus, timing

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_two_tone_codes_span_a_half_of_full_scale():
    codes = stimulus.two_tone_codes()
    assert len(codes) == 32
    assert codes[0] == 191
    assert codes[16] == 64
    assert np.mean(codes) == pytest.approx(127.5, abs=0.1)


@pytest.mark.parametrize("phase, expected", [(0.0, -48.8), (0.12, -81.9)])
def test_quantized_stimulus_im3(phase, expected):
    assert stimulus.ideal_im3_dbc(stimulus.two_tone_codes(phase)) == pytest.approx(expected, abs=0.1)


def test_ideal_im3_sees_a_cubic():
    # a cubic on the envelope puts a known product beside the tones
    n = np.arange(32)
    envelope = np.cos(2 * np.pi * n / 32)
    distorted = envelope + 0.01 * envelope**3
    codes_like = (distorted * 127.5 + 255) / 2
    expected = 20 * np.log10((0.01 / 4) / (1 + 0.0075)) + 20 * np.log10(np.sinc(3 / 32) / np.sinc(1 / 32))
    assert stimulus.ideal_im3_dbc(codes_like) == pytest.approx(expected, abs=0.01)


def test_dsource_lines_put_msb_first_and_hold_reset():
    lines = stimulus.dsource_lines([128, 128, 19], 2e-9)
    assert lines[1].split()[1:] == ["0s", "1s", "0s", "0s", "0s", "0s", "0s", "0s", "0s"]
    assert lines[3].split()[1:] == ["1s", "0s", "0s", "0s", "1s", "0s", "0s", "1s", "1s"]
    assert float(lines[3].split()[0]) == pytest.approx(2e-9 + 1.5 * timing.T_CLK)


def test_dsource_refuses_a_code_out_of_range():
    with pytest.raises(ValueError):
        stimulus.dsource_lines([256], 0.0)


def test_committed_cases_match_the_generator(tmp_path):
    plan = tmp_path / "clock_plan.spice"
    for path in stimulus.write_cases(tmp_path, plan):
        committed = ROOT / ("benches" if path.suffix in (".spice", ".sp") else "tests/cases") / path.name
        assert committed.read_text() == path.read_text(), f"{committed} is out of date"


def test_every_bench_ends_after_its_last_word():
    for bench in stimulus.BENCHES:
        words = len(stimulus.schedule(bench))
        assert stimulus.stop_time(bench) > timing.d_change(words - 1)


def test_cell_bits_of_code_128_and_255():
    assert stimulus.cell_bits(128) == [True] * 8 + [False] * 7 + [False] * 4
    assert stimulus.cell_bits(255) == [True] * 19
    assert stimulus.cell_bits(19) == [True] + [False] * 14 + [True, True, False, False]


def test_start_nodes_exist_in_the_array_netlist():
    netlist = (ROOT / "build/netlist/dac_array.spice").read_text().lower()
    cells = {line.split()[0] for line in netlist.splitlines() if line.startswith("x")}
    for cell in stimulus.CELLS:
        assert f"x{cell}" in cells
    for flop in stimulus.FLOPS:
        assert f"\n{flop} " in netlist
    flop = netlist[netlist.index(".subckt retime_flop"):]
    flop = flop[: flop.index(".ends")]
    for node in (" m ", " s "):
        assert node in flop


def test_start_names_the_flat_nets_of_the_drawn_array():
    lines = stimulus.start_lines(128)
    assert len(lines) == 1 + 3 * len(stimulus.CELLS)
    assert lines[0] == ".ic v(xdut.xlo.xfw.m)=0 v(xdut.xlo.xfw.s)={vddl}"
    assert lines[1] == ".ic v(xdut.xarr.xt1_xfc_m)={vddl} v(xdut.xarr.xt1_xfc_s)=0"
    assert lines[-1] == ".ic v(xdut.xarr.xb3_xfb_m)=0 v(xdut.xarr.xb3_xfb_s)={vddl}"

def test_load_bursts_stand_clear_of_the_clk_edges():
    """Each burst edge lies a picosecond or more from any CLK edge, and no more than 5 ps behind
    the CLK edge it shares, so the LO timing that loads the words is unchanged."""
    clk_edges = [timing.CLK_DELAY + k * timing.T_CLK / 2 for k in range(60)]
    for slot in range(len(stimulus.LOAD_CODES)):
        start = stimulus.load_burst_start(slot)
        nearest = min(clk_edges, key=lambda edge: abs(edge - start))
        assert 1e-12 <= start - nearest <= 5e-12
        for period in range(stimulus.LOAD_BURST_PERIODS):
            for edge in (start + period * timing.T_LO, start + (period + 0.5) * timing.T_LO):
                assert min(abs(edge - clk) for clk in clk_edges) >= 1e-12
