import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE = ROOT / "tests/cases/dac_cell_small.spice"

spec = importlib.util.spec_from_file_location("dac_array_layout", ROOT / "layout/dac_array.py")
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)


def read(folder, text):
    path = folder / "cell.spice"
    path.write_text(text)
    return layout.read_subcircuits(path.read_text())


def test_stack_and_logic_at_weight_four():
    stack, logic = layout.cell_devices(layout.read_subcircuits(CASE.read_text()), 4)
    assert stack["XM2"]["w"] == pytest.approx(12.0)
    assert stack["XM2"]["nf"] == 4
    kinds = [d["type"] for d in logic]
    assert kinds.count("p") == 2 * 4
    assert kinds.count("n") == 2 * 13
    assert {d["d"] for d in logic} == {"SP", "SN"}
    assert {d["g"] for d in logic} == {"D", "LO"}


def test_size_off_the_table_fails(tmp_path):
    text = CASE.read_text().replace("XM2 COM VCAS NS VSS sky130_fd_pr__nfet_01v8 L=0.5", "XM2 COM VCAS NS VSS sky130_fd_pr__nfet_01v8 L=1")
    with pytest.raises(SystemExit):
        layout.cell_devices(read(tmp_path, text), 16)


def test_missing_stack_device_fails(tmp_path):
    text = "\n".join(line for line in CASE.read_text().splitlines() if not line.startswith("XM4N"))
    with pytest.raises(SystemExit):
        layout.cell_devices(read(tmp_path, text), 16)


def test_logic_on_the_wrong_body_fails(tmp_path):
    text = CASE.read_text().replace("XMN OUT IN VSSL VSSL", "XMN OUT IN VSSL VSS")
    with pytest.raises(SystemExit):
        layout.cell_devices(read(tmp_path, text), 16)
