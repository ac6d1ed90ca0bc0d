# ----------------------------------------------------------------------------
# test_flow.py  figures of the FSM's OpenROAD flow from its reports
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from flow import figures, netlist
from flow.figures import FiguresError

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def test_drc_report_counts_markers():
    assert figures.drc_violations(case("drc_clean.rpt")) == 0
    assert figures.drc_violations(case("drc_two.rpt")) == 2


@pytest.mark.parametrize("name", ["drc_cut.rpt", "drc_garbled.rpt"])
def test_drc_report_not_understood_fails(name):
    with pytest.raises(FiguresError):
        figures.drc_violations(case(name))


def test_missing_report_fails():
    with pytest.raises(FiguresError):
        figures.read_text(CASES / "none.rpt", "DRC report")


def test_corner_figures_strict():
    names = {"setup_ns": float, "hold_ns": float, "antenna_nets": int}
    found = figures.read_figures(case("corner_slow.txt"), names, strict=True)
    assert found == {"setup_ns": 172.6354, "hold_ns": 0.7332, "antenna_nets": 0}
    assert isinstance(found["antenna_nets"], int)


@pytest.mark.parametrize("name", ["corner_nan.txt", "corner_cut.txt", "corner_extra.txt"])
def test_corner_figures_bad_fail(name):
    with pytest.raises(FiguresError):
        figures.read_figures(case(name), {"setup_ns": float, "hold_ns": float}, strict=True)


def test_gate_closing_lines():
    found = figures.gate_figures(case("gate_closing.log"))
    assert found == {"gate_failures": 1, "gate_unknown": 0,
                     "gate_unresolved_q_failures": 3, "gate_unresolved_q_unknown": 0}


def test_gate_without_closing_lines_fails():
    with pytest.raises(FiguresError):
        figures.gate_figures(case("gate_cut.log"))


def test_gate_closing_line_twice_fails():
    text = case("gate_closing.log") + "failures = 0\n"
    with pytest.raises(FiguresError):
        figures.gate_figures(text)


def test_gate_more_unresolved_than_all_fails():
    text = case("gate_closing.log").replace("unresolved_q_failures = 3", "unresolved_q_failures = 5")
    with pytest.raises(FiguresError):
        figures.gate_figures(text)


def test_worst_slack_either_order():
    assert figures.worst(172.6354, 0.7332) == 0.7332
    assert figures.worst(-0.25, 3.1) == -0.25
    assert figures.worst(3.1, -0.25) == -0.25
    with pytest.raises(FiguresError):
        figures.worst()


def test_unreadable_flow_prints_nothing(tmp_path, capsys):
    gate = CASES / "gate_closing.log"
    argv = ["--results", str(tmp_path), "--reports", str(tmp_path), "--sdc", "flow/constraint.sdc",
            "--slow-lib", "slow.lib", "--fast-lib", "fast.lib", "--gate-log", str(gate),
            "--out", str(tmp_path / "figures")]
    assert figures.main(argv) == 1
    assert capsys.readouterr().out == ""


def test_netlist_keyword_port_escaped():
    escaped = netlist.escape_keywords(case("netlist_force.v"))
    assert escaped == case("netlist_force_escaped.v")
    # escaping twice changes nothing
    assert netlist.escape_keywords(escaped) == escaped
