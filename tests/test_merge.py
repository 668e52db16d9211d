import pathlib

import pytest

from nahanni import merge as merging
from nahanni.merge import MergeError, failing_sizes, merge, merge_checked, schematic_forms

CASES = pathlib.Path(__file__).parent / "cases"
SCHEMATIC = (CASES / "merge_schematic.spice").read_text()
NFET = "sky130_fd_pr__nfet_01v8"


def devices(text):
    found = {}
    for line in text.splitlines():
        if line[:1] in "xX":
            words = line.split()
            found[words[0]] = {"nets": words[1:5], "model": words[5],
                               **dict(word.split("=") for word in words[6:])}
    return found


@pytest.fixture(scope="module")
def merged():
    return merge((CASES / "merge_extracted.spice").read_text(), SCHEMATIC)


def test_forms_come_from_the_schematic():
    forms = schematic_forms(SCHEMATIC)
    assert forms[(NFET, "xt1_sp", "VSS", frozenset(("xt1_dp", "xt1_com")), 0.15)] == {"nf"}
    assert forms[(NFET, "VDD", "VSS", frozenset(("OUTP", "xt1_dp")), 0.15)] == {"nf"}
    assert forms[("sky130_fd_pr__pfet_01v8", "xt1_xd_x", "VDDL", frozenset(("xt1_sp", "VDDL")), 0.15)] == {"m"}
    assert forms[(NFET, "xt1_xd_x", "VSSL", frozenset(("xt1_sp", "VSSL")), 1.0)] == {"m"}


def test_nf_form_sums_width_fingers_and_junctions(merged):
    device = devices(merged[0])["X0"]

    # drain and source go in name order, so the junctions of X0, X2 and X3 swap sides
    assert device["nets"] == ["xt1_com", "xt1_sp", "xt1_dp", "VSS"]
    assert float(device["w"]) == pytest.approx(7.2)
    assert device["nf"] == "4"
    assert float(device["ad"]) == pytest.approx(2.4)
    assert float(device["as"]) == pytest.approx(1.2)
    assert float(device["pd"]) == pytest.approx(16.8)
    assert float(device["ps"]) == pytest.approx(8.4)
    assert "m" not in device


def test_m_form_keeps_the_drawn_width_and_the_total_junction(merged):
    device = devices(merged[0])["X6"]
    assert device["nets"] == ["VDDL", "xt1_xd_x", "xt1_sp", "VDDL"]
    assert float(device["w"]) == pytest.approx(0.42)
    assert device["m"] == "3"
    assert device["mult"] == "3"
    assert "nf" not in device

    # X8 carries a shared diffusion of 3.1 um2, which the mean spreads over the group
    assert float(device["ad"]) * 3 == pytest.approx(3.3)
    assert float(device["as"]) * 3 == pytest.approx(0.3)
    assert float(device["pd"]) * 3 == pytest.approx(34.2)


def test_groups_apart_by_finger_width_net_and_length(merged):
    found = devices(merged[0])
    assert float(found["X4"]["w"]) == pytest.approx(1.8) and found["X4"]["nf"] == "2"
    assert found["X9"]["m"] == "2" and found["X9"]["nets"][0] == "VDDL"
    assert found["X11"]["w"] == "0.42" and "m" not in found["X11"]
    assert found["X12"]["l"] == "1"
    assert set(found) == {"X0", "X4", "X6", "X9", "X11", "X12", "X13", "X14"}


def test_single_fingers_and_capacitors_untouched(merged):
    text = merged[0]
    assert "X13 xt1_com LO VSS VSS sky130_fd_pr__nfet_01v8 ad=1.02 pd=6.68 as=1.02 ps=6.68 w=3 l=2" in text
    assert "Cw0 xt1_sp VSS 1.5e-15\n" in text
    assert "Cw1 LO OUTP 2.1f\n" in text
    assert text.splitlines()[1] == ".subckt dac_array VDD VSS VDDL VSSL T1 LO OUTP OUTN"
    assert text.rstrip().endswith(".ends dac_array")


def test_shorted_layout_dummies_take_m(merged):
    device = devices(merged[0])["X14"]
    assert device["nets"] == ["VSS"] * 4
    assert device["m"] == "2"


def test_merged_sizes_listed(merged):
    assert merged[1] == {(NFET, 7.2, 0.15, 4): ["X0"], (NFET, 1.8, 0.15, 2): ["X4"],
                         ("sky130_fd_pr__pfet_01v8", 0.42, 0.15, 1): ["X6", "X9"], (NFET, 3.0, 2.0, 1): ["X14"]}


def test_uncovered_group_fails():
    with pytest.raises(MergeError, match="X1: no schematic device"):
        merge((CASES / "merge_uncovered.spice").read_text(), SCHEMATIC)


def test_both_forms_for_one_device_fail():
    schematic = SCHEMATIC.replace("XMK OUT x VSSL VSSL sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1",
                                  "XMK OUT x VSSL VSSL sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=2")
    with pytest.raises(MergeError, match="both forms"):
        merge((CASES / "merge_extracted.spice").read_text(), schematic)


@pytest.mark.parametrize("line", [
    "X1 a b c sky130_fd_pr__nfet_01v8 w=1 l=0.15",
    "X1 a b c d sky130_fd_pr__nfet_01v8 w=wide l=0.15",
    "X1 a b c d sky130_fd_pr__nfet_01v8 l=0.15",
    "X1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2",
    "X1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15 sa",
    "C1 a b",
    "C1 a b lots",
    "+ w=1",
])
def test_garbled_line_fails(line):
    text = (CASES / "merge_extracted.spice").read_text().replace("Cw0 xt1_sp VSS 1.5e-15", line)
    with pytest.raises(MergeError, match="line 9"):
        merge(text, SCHEMATIC)


def test_garbled_case_and_empty_input_fail():
    with pytest.raises(MergeError, match="line 4"):
        merge((CASES / "merge_garbled.spice").read_text(), SCHEMATIC)
    with pytest.raises(MergeError):
        merge("", SCHEMATIC)
    with pytest.raises(MergeError):
        merge((CASES / "merge_extracted.spice").read_text(), "")


def test_model_check_passes_good_sizes_and_names_bad_ones():
    sizes = {(NFET, 28.8, 0.15, 16): ["X17"], (NFET, 0.42, 0.15, 1): ["X48"],
             (NFET, 5.04, 0.15, 12): ["X90"]}
    failed = failing_sizes(sizes)
    assert set(failed) == {(NFET, 5.04, 0.15, 12)}
    assert [corner for corner, _ in failed[(NFET, 5.04, 0.15, 12)]] == ["tt plain", "ss plain", "ff plain"]


def test_signoff_mode_bins_by_finger_width(monkeypatch):
    monkeypatch.setattr(merging, "MODES", {"signoff": merging.MODES["signoff"]})
    assert failing_sizes({(NFET, 5.04, 0.15, 12): ["X90"], (NFET, 4.0, 0.15, 4): ["X0"]}) == {}


def test_cascode_in_a_broken_bin_stops_unless_moved_to_m():
    extracted = (CASES / "merge_cascode.spice").read_text()
    with pytest.raises(MergeError, match=r"X0: sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 fails at ss plain"):
        merge_checked(extracted, SCHEMATIC)
    text, sizes, moved = merge_checked(extracted, SCHEMATIC, fallback=True)
    assert moved == {(NFET, 4.0, 0.15, 4): ["X0"]}
    device = devices(text)["X0"]
    assert (device["w"], device["m"]) == ("1", "4")


def test_model_check_that_cannot_run_fails(monkeypatch):
    monkeypatch.setattr(merging, "KIT", pathlib.Path("/opt/pdk/nokit"))
    with pytest.raises(MergeError):
        failing_sizes({(NFET, 0.42, 0.15, 1): ["X48"]})
    monkeypatch.undo()
    with pytest.raises(MergeError, match="did not run"):
        failing_sizes({(NFET, 0.42, 0.15, 1): ["X48"]}, ngspice="nongspice")
