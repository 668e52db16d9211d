import pathlib

import numpy as np
import pytest

from nahanni import operating, post, stimulus
from nahanni.waveform import WaveformError

ROOT = pathlib.Path(__file__).resolve().parents[1]
VDDL = 1.8
UNIT = 18e-6


def point_lines(code, current=None, flip=None, hold=1e-12):
    """What the deck prints for one operating point of an ideal array.

    flip names a cell whose flop A comes out in the other state.
    """
    if current is None:
        current = (2 * code - 255) * UNIT
    lines = [
        f"inl_code = {code:.12e}",
        f"v(vddl_src) = {VDDL:.12e}",
        f"i(vmeter_p) = {2.3e-3 + current / 2:.12e}",
        f"i(vmeter_n) = {2.3e-3 - current / 2:.12e}",
        f"v(xdut.lo) = {VDDL - 1e-6:.12e}",
        f"v(xdut.lob) = {1e-6:.12e}",
    ]
    for cell, bit in zip(stimulus.CELLS, stimulus.cell_bits(code)):
        for flop, name in (("xfa", "a"), ("xfb", "b")):
            state = bit != (cell == flip and flop == "xfa")
            master, slave = (VDDL, 0.0) if state else (0.0, VDDL)
            node = f"xdut.xarr.x{cell}_{flop}"
            lines += [f"v({node}_m) = {master:.12e}", f"v({node}_s) = {slave:.12e}", f"i(vhold_{cell}_{name}) = {hold:.12e}"]
    return lines


def write_run(folder, bench, currents=None, log="Note: Starting dynamic gmin stepping\n"):
    lines = []
    for index, code in enumerate(stimulus.inl_codes(bench)):
        lines += point_lines(code, None if currents is None else currents(index, code))
    (folder / f"{bench}_ops.txt").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text(log)


def test_one_point_reads_back(tmp_path):
    path = tmp_path / "inl_ops.txt"
    path.write_text("\n".join(point_lines(128)) + "\n")
    (point,) = operating.read_points(path)
    assert operating.point_current(point, 128) == pytest.approx(UNIT)


def test_an_ideal_array_has_no_inl(tmp_path):
    write_run(tmp_path, "inl")
    figures = post.inl(tmp_path)
    assert figures["inl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["lsb_ua"] == pytest.approx(2 * UNIT * 1e6)
    assert figures["superposition_error_lsb"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_a_bowed_transfer_gives_its_inl_either_way(tmp_path, sign):
    # a quadratic bow of 0.5 LSB at mid scale, end points on the line
    def bowed(index, code):
        return (2 * code - 255) * UNIT + sign * 0.5 * 2 * UNIT * 4 * code * (255 - code) / 255**2

    write_run(tmp_path, "inl", bowed)
    figures = post.inl(tmp_path)
    assert figures["inl_lsb"] == pytest.approx(0.5, abs=0.01)
    assert figures["inl_worst_code"] in (127, 128)
    # the bow is not a sum of cell steps, so superposition misses part of it
    assert figures["superposition_error_lsb"] > 0.01


@pytest.mark.parametrize("sign", [1, -1])
def test_superposition_error_has_its_sign(tmp_path, sign):
    # code 128 measured directly (index 23) sits 0.2 LSB off its superposed value
    def shifted(index, code):
        return (2 * code - 255) * UNIT + (sign * 0.2 * 2 * UNIT if index == 23 else 0.0)

    write_run(tmp_path, "inl", shifted)
    figures = post.inl(tmp_path)
    assert figures["superposition_error_128_lsb"] == pytest.approx(sign * 0.2)
    assert figures["superposition_error_lsb"] == pytest.approx(0.2)
    assert figures["inl_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_sweep_of_an_ideal_array(tmp_path):
    write_run(tmp_path, "inl_sweep")
    figures = post.inl_sweep(tmp_path)
    assert figures["inl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["dnl_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_sweep_finds_a_binary_weight_error(tmp_path):
    # the weight-8 cell is 1% heavy: a DNL step at every carry into the unary cells
    def heavy(index, code):
        return (2 * code - 255) * UNIT + (2 * 0.08 * UNIT if code & 8 else 0.0)

    write_run(tmp_path, "inl_sweep", heavy)
    figures = post.inl_sweep(tmp_path)
    assert figures["dnl_lsb"] == pytest.approx(0.08, rel=0.02)
    assert figures["superposition_error_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_a_flop_in_the_wrong_state_fails(tmp_path):
    write_run(tmp_path, "inl")
    lines = (tmp_path / "inl_ops.txt").read_text().splitlines()
    start = lines.index(f"inl_code = {128:.12e}")
    block = point_lines(128, flip="t8")
    lines[start : start + len(block)] = block
    (tmp_path / "inl_ops.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match="xt8.xfa"):
        post.inl(tmp_path)


@pytest.mark.parametrize("current", [2e-6, -2e-6])
def test_a_hold_that_fights_its_flop_fails(current):
    point = parsed(point_lines(64, hold=current))
    with pytest.raises(WaveformError, match="does not hold"):
        operating.point_current(point, 64)


def parsed(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_lo_not_held_fails():
    point = parsed(point_lines(64))
    point["v(xdut.lo)"] = 0.9
    with pytest.raises(WaveformError, match="LO"):
        operating.point_current(point, 64)


def test_a_missing_point_fails(tmp_path):
    write_run(tmp_path, "inl")
    lines = (tmp_path / "inl_ops.txt").read_text().splitlines()
    per_point = len(point_lines(0))
    (tmp_path / "inl_ops.txt").write_text("\n".join(lines[:-per_point]) + "\n")
    with pytest.raises(WaveformError, match="operating points"):
        post.inl(tmp_path)


def test_a_point_missing_its_current_fails(tmp_path):
    # a failed op leaves the print without its vectors
    write_run(tmp_path, "inl")
    lines = (tmp_path / "inl_ops.txt").read_text().splitlines()
    start = lines.index(f"inl_code = {128:.12e}")
    del lines[start + 2]
    (tmp_path / "inl_ops.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match="no i\\(vmeter_p\\)"):
        post.inl(tmp_path)


def test_points_out_of_order_fail(tmp_path):
    write_run(tmp_path, "inl")
    text = (tmp_path / "inl_ops.txt").read_text()
    (tmp_path / "inl_ops.txt").write_text(text.replace(f"inl_code = {1:.12e}", f"inl_code = {3:.12e}"))
    with pytest.raises(WaveformError, match="code 3"):
        post.inl(tmp_path)


def test_garbled_line_fails(tmp_path):
    write_run(tmp_path, "inl")
    with open(tmp_path / "inl_ops.txt", "a") as handle:
        handle.write("i(vmeter_p) = nan\n")
    with pytest.raises(WaveformError, match="not a 'name = number'"):
        post.inl(tmp_path)


def test_transient_fallback_in_the_log_fails(tmp_path):
    write_run(tmp_path, "inl", log="Note: Starting source stepping\nNote: Transient op started\n")
    with pytest.raises(WaveformError, match="transient"):
        post.inl(tmp_path)


def test_missing_log_fails(tmp_path):
    write_run(tmp_path, "inl")
    (tmp_path / "run.log").unlink()
    with pytest.raises(WaveformError, match="run.log"):
        post.inl(tmp_path)


@pytest.mark.parametrize("drift", [0.01, -0.01])
def test_code_zero_that_moves_during_the_run_fails(tmp_path, drift):
    last = len(stimulus.inl_codes("inl")) - 1

    def moved(index, code):
        return (2 * code - 255) * UNIT + (drift * 2 * UNIT if index == last else 0.0)

    write_run(tmp_path, "inl", moved)
    with pytest.raises(WaveformError, match="moved"):
        post.inl(tmp_path)


@pytest.mark.parametrize("bench", ["inl", "inl_sweep"])
def test_decks_take_the_codes_and_cells_of_the_post(bench):
    deck = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    loops = [line.split()[1:] for line in deck if line.strip().startswith("foreach")]
    assert loops[0][0] == "code"
    assert [int(code) for code in loops[0][1:]] == stimulus.inl_codes(bench)
    assert loops[1] == ["cell"] + stimulus.CELLS
    assert f"{bench}_ops.txt" in "\n".join(deck)


def test_bit_expressions_match_cell_bits():
    # evaluate the generated behavioural expressions the way ngspice would
    def evaluate(expression, code):
        text = expression.replace("V(code)", str(float(code))).replace("floor", "np.floor")
        condition, _, rest = text.partition(" ? ")
        if rest:
            return 1 if eval(condition.lstrip("(")) else 0
        return int(eval(text))

    for code in range(256):
        bits = [evaluate(stimulus.bit_expression(cell), code) for cell in stimulus.CELLS]
        assert bits == [int(bit) for bit in stimulus.cell_bits(code)], code
