import pathlib

import pytest

from nahanni.annotate import AnnotateError, annotate, capacitors, flatten_array, mirror, symmetric

CASE = (pathlib.Path(__file__).parent / "cases" / "annotate_array.spice").read_text()
EXTRACTED = "* x\nC0 xt1_sp xt1_xmp_f 2e-15\nC1 LO xb0_sn 1e-15\nX0 a b c d nfet\n"


def test_flat_names_and_weights():
    ports, lines = flatten_array(CASE)
    assert ports == ["VDDL", "VSSL", "T1", "B0", "LO", "OUTP", "OUTN"]
    by_name = {line.split()[0]: line for line in lines}
    assert by_name["xt1_xmp_XM2N"].split()[1:5] == ["xt1_sp", "T1", "xt1_xmp_f", "VSSL"]
    assert "mult='17-16'" in by_name["xt1_xmp_XM2N"]
    assert "mult=1 m=1" in by_name["xb0_xmn_XM2P"]
    assert "W='1.8*1'" in by_name["xb0_XM3P"]


def test_capacitors_keep_their_nets_and_values():
    text, count = annotate(CASE, EXTRACTED)
    assert count == 2
    assert "C0 xt1_sp xt1_xmp_f 2.000000e-15" in text
    assert text.startswith(".subckt dac_array VDDL")


def test_keep_and_drop():
    assert annotate(CASE, EXTRACTED, keep="LO")[1] == 1
    assert annotate(CASE, EXTRACTED, drop="LO")[1] == 1


def test_unknown_net_fails():
    with pytest.raises(AnnotateError):
        annotate(CASE, "C0 xt1_nowhere 0 1e-15\n")


@pytest.mark.parametrize("text", ["", "X0 a b c d nfet\n", "C1 A B\n", "C1 A B lots\n"])
def test_garbled_extraction_fails(text):
    with pytest.raises(AnnotateError):
        capacitors(text)


@pytest.mark.parametrize("net, other", [("xt1_sp", "xt1_sn"), ("xb0_qbn", "xb0_qb"), ("xt3_xdn_f", "xt3_xdp_f"),
                                        ("OUTN", "OUTP"), ("xt1_com", "xt1_com"), ("LO", "LO")])
def test_mirror_both_ways(net, other):
    assert mirror(net) == other
    assert mirror(other) == net


def test_balance_splits_unequal_paths_evenly():
    totals = {}
    for _, first, second, value in symmetric([("C0", "xt1_sp", "VSSL", 3e-15), ("C1", "xt1_sn", "VSSL", 1e-15)]):
        totals[first] = totals.get(first, 0.0) + value
    assert totals["xt1_sp"] == pytest.approx(2e-15)
    assert totals["xt1_sn"] == pytest.approx(2e-15)
