import pathlib

import pytest

from nahanni import logic

# Logs of gate-level runs of the routed netlist. The failing one read the
# outputs without waiting for the flop delay and is cut to its first and last lines.
CASES = pathlib.Path(__file__).parent / "cases"


def test_passing_run():
    counts = logic.figures((CASES / "logic_tb_pass.log").read_text())
    assert counts == {"checks": 2306, "failures": 0, "reset_unknowns": 0}


def test_failing_run_keeps_each_count_apart():
    counts = logic.figures((CASES / "logic_tb_fail.log").read_text())
    assert counts["failures"] == 2298
    assert counts["reset_unknowns"] == 1


def test_main_prints_prefixed_figures(capsys):
    assert logic.main([str(CASES / "logic_tb_fail.log"), "--prefix", "gate_"]) == 0
    assert capsys.readouterr().out.splitlines() == ["gate_failures = 2298", "gate_reset_unknowns = 1"]


@pytest.mark.parametrize("name", ["checks", "failures", "reset_unknowns"])
def test_missing_count_fails(name):
    text = (CASES / "logic_tb_pass.log").read_text()
    lines = [line for line in text.splitlines() if not line.startswith(f"{name} = ")]
    with pytest.raises(logic.LogicLogError):
        logic.figures("\n".join(lines))


@pytest.mark.parametrize("extra", ["failures = x", "failures = -1", "failures = 0"])
def test_garbled_or_repeated_count_fails(extra):
    text = (CASES / "logic_tb_pass.log").read_text() + extra + "\n"
    with pytest.raises(logic.LogicLogError):
        logic.figures(text)


def test_run_without_checks_fails():
    text = (CASES / "logic_tb_pass.log").read_text().replace("checks = 2306", "checks = 0")
    with pytest.raises(logic.LogicLogError):
        logic.figures(text)


def test_missing_or_empty_log_fails(tmp_path):
    assert logic.main([str(tmp_path / "absent.log")]) == 1
    (tmp_path / "empty.log").write_text("")
    assert logic.main([str(tmp_path / "empty.log")]) == 1
