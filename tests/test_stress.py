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


SUPPLY_NAMES = ["time", "v(vdd_src)", "v(vss_src)", "v(vdd)", "v(vss)", "v(vddl_src)", "v(vssl_src)", "v(vddl)", "v(vssl)"]


def test_supply_ripple_has_a_known_answer(tmp_path):
    # VDD sags 20 mV while VSS rises 10 mV; VDDL and VSSL both rise 40 mV together
    rows = [
        [0, 1.98, 0.0, 1.98, 0.0, 1.98, 0.0, 1.98, 0.0],
        [1e-9, 1.98, 0.0, 1.96, 0.01, 1.98, 0.0, 2.02, 0.04],
        [2e-9, 1.98, 0.0, 1.98, 0.0, 1.98, 0.0, 1.98, 0.0],
    ]
    write_raw(tmp_path / "run.raw", SUPPLY_NAMES, rows)
    ripple = stress.supply_ripple(*stress.read_raw(tmp_path / "run.raw"))
    assert ripple["vdd_ripple_mv"] == pytest.approx(30.0)
    assert ripple["vdd_bounce_mv"] == pytest.approx(20.0)
    assert ripple["vddl_ripple_mv"] == pytest.approx(0.0, abs=1e-9)
    assert ripple["vddl_bounce_mv"] == pytest.approx(40.0)


def test_supply_ripple_needs_every_rail(tmp_path):
    rows = [[0] + [1.0] * 8, [1e-9] + [1.0] * 8]
    write_raw(tmp_path / "run.raw", SUPPLY_NAMES[:-1] + ["v(vssl_bond)"], rows)
    with pytest.raises(WaveformError):
        stress.supply_ripple(*stress.read_raw(tmp_path / "run.raw"))


def test_devices_are_counted_against_the_supply_plus_its_ripple():
    rows = [("xdut.a", 2.01, 0.5, 1.0), ("xdut.b", 2.05, 0.5, 1.0), ("xdut.c", 1.0, 0.5, 1.9)]
    ripple = {"vdd_ripple_mv": 20.0, "vdd_bounce_mv": 40.0, "vddl_ripple_mv": 10.0, "vddl_bounce_mv": 5.0}
    result = stress.figures(rows, {"xdut.c"}, ripple)
    assert result["ripple_allowance_v"] == pytest.approx(2.0)
    assert result["bounce_allowance_v"] == pytest.approx(2.02)
    assert result["over_supply"] == 2
    assert result["over_ripple_allowance"] == 2
    assert result["over_bounce_allowance"] == 1
    assert result["vdd_bounce_mv"] == pytest.approx(40.0)
