import pytest

from nahanni import tile_wiring
from nahanni.floorplan import WEIGHTS


def netlist(inner=None, switch=None, lines=None, drop=()):
    """One inner net (qa, on a 1/0.15 nfet gate) and both switch gates per cell, and the LO lines."""
    inner = inner or {}
    switch = switch or {}
    lines = lines or {"LO": 300.0, "LOB": 310.0, "WCK": 150.0}
    rows = [".subckt dac_array VDD VSS VDDL VSSL LO LOB WCK"]
    for k, name in enumerate(WEIGHTS):
        prefix = f"x{name.lower()}_"
        rows.append(f"X{k} VSSL {prefix}qa VSSL VSSL sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=1 l=0.15")
        rows.append(f"C{k}a {prefix}qa VSSL {inner.get(name, 0.5)}f")
        for gate in ("sp", "sn"):
            if f"{prefix}{gate}" not in drop:
                rows.append(f"C{k}{gate} {prefix}{gate} VSS {switch.get(name, 0.05 * WEIGHTS[name])}f")
    for net, value in lines.items():
        if net not in drop:
            rows.append(f"C{net} {net} VSSL {value}f")
    rows.append(".ends")
    return "\n".join(rows) + "\n"


def test_gate_and_junction_at_known_sizes():
    # 1.8/0.15 nfet: 1.8 um x 0.1302 um at 8.32 fF/um2, and 0.49 fF/um of overlap
    assert tile_wiring.gate("sky130_fd_pr__nfet_01v8", 1.8, 0.15) == pytest.approx(2.833, rel=0.01)
    # 1 um2 of n junction: 1.35 fF/um2 at 0.9 V of reverse bias
    assert tile_wiring.junction("sky130_fd_pr__nfet_01v8", 1.0, 0.0, 0.0) == pytest.approx(0.945, rel=0.01)


def test_budget_of_a_known_netlist():
    figures, rows = tile_wiring.budget(netlist(inner={"T3": 2.0}))
    load = tile_wiring.gate("sky130_fd_pr__nfet_01v8", 1.0, 0.15)
    assert figures["inner_max_ff"] == pytest.approx(2.0)
    assert figures["inner_ratio_max"] == pytest.approx(2.0 / load)
    assert figures["switch_ratio_max"] == pytest.approx(0.05 / 1.64)
    assert figures["lob_ff"] == pytest.approx(310.0)
    assert figures["inner_count"] == len(WEIGHTS)


@pytest.mark.parametrize("first, second", [("T1", "B0"), ("B0", "T1")])
def test_worst_is_picked_in_both_orders(first, second):
    figures, _ = tile_wiring.budget(netlist(inner={first: 3.0, second: 1.0}, switch={first: 0.9, second: 0.1}))
    assert figures["inner_max_ff"] == pytest.approx(3.0)
    ratios = {first: 0.9 / (1.64 * WEIGHTS[first]), second: 0.1 / (1.64 * WEIGHTS[second])}
    assert figures["switch_ratio_max"] == pytest.approx(max(ratios.values()))


def test_missing_line_fails():
    with pytest.raises(ValueError, match="LOB"):
        tile_wiring.budget(netlist(drop=("LOB",)))


def test_missing_switch_gate_fails():
    with pytest.raises(ValueError, match="xb2_sn"):
        tile_wiring.budget(netlist(drop=("xb2_sn",)))


def test_garbled_lines_fail(tmp_path):
    broken = netlist().replace("C5a xt6_qa VSSL 0.5f", "C5a xt6_qa VSSL")
    with pytest.raises(ValueError):
        tile_wiring.budget(broken)
    sizeless = netlist().replace("w=1 l=0.15", "l=0.15", 1)
    with pytest.raises(ValueError, match="no 'w'"):
        tile_wiring.budget(sizeless)
    path = tmp_path / "broken.spice"
    path.write_text(broken)
    with pytest.raises(SystemExit):
        tile_wiring.main([str(path)])
