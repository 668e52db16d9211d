import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE = ROOT / "tests/cases/dac_cell_tile.spice"

spec = importlib.util.spec_from_file_location("dac_array_layout", ROOT / "layout/dac_array.py")
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)


def subcircuits(text=None):
    return layout.read_subcircuits(text if text is not None else CASE.read_text())


def test_slice_drains_split_at_the_weight():
    roles = layout.slice_roles(16)
    assert roles[0] == "source" and roles[15] == "gate" and roles[17] == "dummy"
    assert roles.count("gate") == 8
    roles = layout.slice_roles(1)
    assert roles[0] == "gate" and roles[2] == "dummy" and roles[17] == "source"
    for weight in (1, 2, 4, 8, 16):
        roles = layout.slice_roles(weight)
        assert roles.count("source") == 9


def test_every_device_of_a_tile_is_drawn():
    cells = subcircuits()
    width = layout.tile_width(cells)
    tile = layout.draw_tile(cells, 4, width, {})
    assert tile.devices.taken == set(tile.devices.all)
    assert tile.height > 30 and 15 < width < 25


def test_missing_device_fails():
    text = "\n".join(line for line in CASE.read_text().splitlines() if not line.startswith("XMAN1"))
    with pytest.raises(SystemExit, match="MAN1"):
        layout.draw_tile(subcircuits(text), 16, 18.8, {})


def test_device_not_drawn_fails():
    text = CASE.read_text().replace(
        "XMBN1 nb B VSSL VSSL",
        "XMBN9 nb B VSSL VSSL sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1\nXMBN1 nb B VSSL VSSL")
    with pytest.raises(SystemExit, match="not drawn"):
        layout.draw_tile(subcircuits(text), 16, 18.8, {})


def test_larger_device_grows_its_row():
    cells = subcircuits()
    small = layout.Group(layout.Devices(cells, 16), *layout.GROUPS[0], False, 18.8)
    text = CASE.read_text().replace("XMAN2 Y S na VSSL sky130_fd_pr__nfet_01v8 L=0.15 W=1.26",
                                    "XMAN2 Y S na VSSL sky130_fd_pr__nfet_01v8 L=2 W=2.52")
    large = layout.Group(layout.Devices(subcircuits(text), 16), *layout.GROUPS[0], False, 18.8)
    assert large.w_bottom == pytest.approx(2.52)
    assert large.span > small.span + 1.0


def test_logic_on_the_wrong_body_fails():
    text = CASE.read_text().replace("XMAN1 na A VSSL VSSL", "XMAN1 na A VSSL VSS")
    with pytest.raises(SystemExit, match="body"):
        layout.draw_tile(subcircuits(text), 16, 18.8, {})


def test_mixed_widths_step_inside_one_diffusion():
    text = CASE.read_text().replace("XMBN1 nb B VSSL VSSL sky130_fd_pr__nfet_01v8 L=0.15 W=1.26",
                                    "XMBN1 nb B VSSL VSSL sky130_fd_pr__nfet_01v8 L=0.15 W=2.52")
    group = layout.Group(layout.Devices(subcircuits(text), 16), *layout.GROUPS[0], False, 18.8)
    assert len(group.bottom) == 1
    chain = group.layout_b[0]
    assert chain["heights"][:3] == pytest.approx([2.52, 2.52, 1.26])
    assert chain["width"] == pytest.approx(2.52)


def test_capture_q_stands_over_the_shared_d_of_the_retiming_flops():
    cells = subcircuits()
    retime, capture = layout.dense_groups(layout.Devices(cells, 16), 18.8)
    d_x = [part["x0"] + part["sign"] * part["flop"][0]["contacts"][0]["x"] for part in retime.parts]
    flop = capture.parts[0]
    q_x = flop["x0"] + flop["sign"] * flop["flop"][1]["contacts"][0]["x"]
    assert d_x == pytest.approx([9.4, 9.4]) and q_x == pytest.approx(9.4)
    assert flop["flop"][1]["contacts"][0]["net"] == "QC"


def test_pair_of_unequal_lengths_cannot_share_a_gate_column():
    text = CASE.read_text().replace("XMIP mb m VDDL VDDL sky130_fd_pr__pfet_01v8 L=0.15",
                                    "XMIP mb m VDDL VDDL sky130_fd_pr__pfet_01v8 L=0.3")
    with pytest.raises(SystemExit, match="gate column"):
        layout.draw_tile(subcircuits(text), 16, 18.8, {})


def test_stacked_pair_of_unequal_widths_fails():
    text = CASE.read_text().replace("XMGP m CKB fp VDDL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42",
                                    "XMGP m CKB fp VDDL sky130_fd_pr__pfet_01v8 L=0.15 W=0.84")
    with pytest.raises(SystemExit, match="stacked pair"):
        layout.draw_tile(subcircuits(text), 16, 18.8, {})


def test_keeper_clock_stands_on_its_inverter_without_a_contact():
    retime, _ = layout.dense_groups(layout.Devices(subcircuits(), 16), 18.8)
    chain = retime.parts[1]["flop"][0]
    roles = [contact["role"] for contact in chain["contacts"]]
    assert roles == ["strap", "strap", "series", "supply", "strap", "strap", "series", "supply", "strap"]
    gates = chain["gates"]
    # both gates' pads sit on lane L, a poly pad and its spacing apart
    assert gates[2]["x"] - gates[1]["x"] == pytest.approx(0.49)
