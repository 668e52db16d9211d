import numpy as np
import pytest

from nahanni import stress
from nahanni.waveform import WaveformError

NETLIST = """
.subckt pair A B OUT
XMN OUT A mid 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ nf=1
XM4P OUT B mid 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends
.subckt top IN OUT
XP1 IN VDD OUT pair
.ends
"""


def write_raw(path, names, rows, flags="real"):
    header = [
        "Title: test",
        "Plotname: Transient Analysis",
        f"Flags: {flags}",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(rows)}",
        "Variables:",
    ] + [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)] + ["Binary:"]
    blob = ("\n".join(header) + "\n").encode() + np.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes(blob)


def devices():
    subckts = stress.parse_subckts([NETLIST])
    return stress.flatten(subckts, "top", "xdut", {"in": "in", "out": "out"})


def test_flatten_follows_ports_and_skips_quoted_parameters():
    found = devices()
    assert [row[0] for row in found] == ["xdut.xp1.xmn", "xdut.xp1.xm4p"]
    assert found[0][2:] == ("out", "in", "xdut.xp1.mid")
    assert found[1][3] == "xdut.vdd"


def test_cascodes_are_found_by_their_nets():
    devices = [("x1", "m", "outp", "vdd", "a"), ("x2", "m", "outn", "vdd", "b"), ("x3", "m", "outp", "b", "a")]
    assert stress.output_cascodes(devices) == {"x1", "x2"}


def test_stress_has_a_known_answer(tmp_path):
    names = ["time", "v(in)", "v(out)", "v(xdut.xp1.mid)", "v(xdut.vdd)"]
    rows = [[0, 0.0, 1.0, 0.5, 1.8], [1e-9, 1.8, 2.3, 0.5, 1.8]]
    write_raw(tmp_path / "run.raw", names, rows)
    found = stress.stress(devices(), *stress.read_raw(tmp_path / "run.raw"))
    assert found[0][1:] == pytest.approx((1.3, 1.0, 1.8))
    assert found[1][1:] == pytest.approx((1.3, 0.8, 1.8))


@pytest.mark.parametrize("order", [1, -1])
def test_figures_pick_the_worst_device_in_either_order(order):
    rows = [("xdut.a.xmn", 1.0, 0.5, 2.1), ("xdut.b.xm4p", 1.2, 0.7, 1.5)][::order]
    result = stress.figures(rows, {"xdut.b.xm4p"})
    assert result["max_vds_v"] == pytest.approx(2.1)
    assert result["max_vds_device"] == "xdut.a.xmn"
    assert result["max_vgs_device"] == "xdut.b.xm4p"
    assert result["cascode_max_vds_v"] == pytest.approx(1.5)
    assert result["over_supply"] == 1
    assert result["cascodes_over_limit"] == 0


def test_a_net_missing_from_the_run_fails(tmp_path):
    write_raw(tmp_path / "run.raw", ["time", "v(in)"], [[0, 0.0], [1e-9, 1.0]])
    with pytest.raises(WaveformError):
        stress.stress(devices(), *stress.read_raw(tmp_path / "run.raw"))


def test_a_short_raw_file_fails(tmp_path):
    write_raw(tmp_path / "run.raw", ["time", "v(in)"], [[0, 0.0], [1e-9, 1.0]])
    blob = (tmp_path / "run.raw").read_bytes()
    (tmp_path / "run.raw").write_bytes(blob[:-8])
    with pytest.raises(WaveformError):
        stress.read_raw(tmp_path / "run.raw")


def test_a_complex_raw_file_is_refused(tmp_path):
    write_raw(tmp_path / "run.raw", ["time", "v(in)"], [[0, 0.0], [1e-9, 1.0]], flags="complex")
    with pytest.raises(WaveformError):
        stress.read_raw(tmp_path / "run.raw")
