import pytest

from nahanni.wiring import net_capacitance


def test_coupling_counts_on_both_nets():
    totals = net_capacitance("* x\nCw0 A B 2.5e-15\nCw1 A 0 1f\nX0 A B C D nfet\n")
    assert totals["A"] == pytest.approx(3.5)
    assert totals["B"] == pytest.approx(2.5)


def test_prefixes():
    totals = net_capacitance("C1 N 0 0.2p\nC2 M 0 3e-13\n")
    assert totals["N"] == pytest.approx(200.0)
    assert totals["M"] == pytest.approx(300.0)


@pytest.mark.parametrize("text", ["", "X0 A B C D nfet\n", "C1 A 0\n", "C1 A 0 lots\n"])
def test_garbled_netlist_fails(text):
    with pytest.raises(ValueError):
        net_capacitance(text)
