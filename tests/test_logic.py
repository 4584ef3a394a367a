"""Trim decoder testbench and flow report readers"""

import subprocess
from pathlib import Path

import pytest

from measure.logic import LogicError, combine_summaries, read_flow_report, read_summary

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent

SLACKS = {
    ("slow", "setup"): 4.5375,
    ("slow", "hold"): 4.3452,
    ("fast", "setup"): 5.4233,
    ("fast", "hold"): 4.1412,
}


def flow_report(slacks=SLACKS, drc=0, antenna=0, unrouted=0, untimed=0, order=1):
    lines = [f"flow slack {corner} {check} = {value}" for (corner, check), value in slacks.items()]
    lines += [f"flow drc = {drc}", f"flow antenna = {antenna}", f"flow unrouted = {unrouted}",
              f"flow untimed = {untimed}"]
    return "\n".join(lines[::order]) + "\n"


# Testbench summaries

def test_passing_summary():
    counts = read_summary((CASES / "logic_netlist_pass.log").read_text(), "netlist")
    assert counts == {"vectors": 1024, "reset_checks": 4611, "failures": 0}


def test_failing_summary():
    counts = read_summary((CASES / "logic_rtl_fail.log").read_text(), "rtl")
    assert counts["failures"] == 35
    assert counts["vectors"] == 1024


def test_run_cut_short_fails():
    with pytest.raises(LogicError, match="0 summary lines"):
        read_summary((CASES / "logic_rtl_cut.log").read_text(), "rtl")


def test_summary_of_another_view_fails():
    with pytest.raises(LogicError, match="view 'netlist'"):
        read_summary((CASES / "logic_netlist_pass.log").read_text(), "rtl")


@pytest.mark.parametrize("line", [
    "logic summary view=rtl vectors=1024 reset_checks=4611",
    "logic summary view=rtl vectors=1024 reset_checks=4611 failures=-3",
    "logic summary view=rtl vectors=x reset_checks=4611 failures=0",
    "logic summary view=rtl vectors=1024 vectors=1024 reset_checks=4611 failures=0",
    "logic summary view=rtl vectors=1024 reset_checks=4611 failures=0 extra",
])
def test_garbled_summary_fails(line):
    with pytest.raises(LogicError):
        read_summary(line + "\n", "rtl")


def test_two_summaries_fail():
    text = (CASES / "logic_netlist_pass.log").read_text()
    with pytest.raises(LogicError, match="2 summary lines"):
        read_summary(text + text, "netlist")


@pytest.mark.parametrize("order", [1, -1])
def test_failures_add_and_vectors_take_the_fewer(order):
    runs = [{"vectors": 1024, "reset_checks": 4611, "failures": 3},
            {"vectors": 1000, "reset_checks": 4611, "failures": 5}][::order]
    assert combine_summaries(runs) == (8, 1000)


def test_no_runs_fail():
    with pytest.raises(LogicError):
        combine_summaries([])


# Flow reports

def test_known_report():
    slack, worst, violations = read_flow_report((CASES / "flow_report.log").read_text())
    assert slack == pytest.approx(4.1412)
    assert worst == ("fast", "hold")
    assert violations == 3


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("worst", list(SLACKS))
def test_worst_slack_in_either_order(worst, order):
    slacks = dict(SLACKS)
    slacks[worst] = -0.25
    slack, found, _ = read_flow_report(flow_report(slacks, order=order))
    assert slack == pytest.approx(-0.25)
    assert found == worst


@pytest.mark.parametrize("name", ["drc", "antenna", "unrouted"])
def test_each_violation_counts(name):
    _, _, violations = read_flow_report(flow_report(**{name: 4}))
    assert violations == 4


def test_report_cut_short_fails():
    with pytest.raises(LogicError, match="lacks drc, antenna, unrouted"):
        read_flow_report((CASES / "flow_report_cut.log").read_text())


def test_empty_report_fails():
    with pytest.raises(LogicError, match="lacks"):
        read_flow_report("")


def test_untimed_port_fails():
    with pytest.raises(LogicError, match="no timed path"):
        read_flow_report(flow_report(untimed=8))


@pytest.mark.parametrize("value", ["INF", "nan", "1e+30", "-1e30", "4.1.2"])
def test_untimed_or_garbled_slack_fails(value):
    slacks = dict(SLACKS)
    slacks[("slow", "setup")] = value
    with pytest.raises(LogicError):
        read_flow_report(flow_report(slacks))


@pytest.mark.parametrize("line", ["flow drc = missing", "flow slack typical setup = 1.0",
                                  "flow drc = 1 2", "flow slack slow setup = 4.5375"])
def test_garbled_or_repeated_line_fails(line):
    with pytest.raises(LogicError):
        read_flow_report(flow_report() + line + "\n")


# The testbench itself, on a decoder whose taps ignore en

def test_bench_finds_ungated_taps(tmp_path):
    image = tmp_path / "ungated.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "trim_decoder_tb", "-o", str(image),
                    str(ROOT / "benches/trim_decoder_tb.sv"), str(CASES / "trim_decoder_ungated.sv")],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(image), "+view=ungated"], capture_output=True, text=True,
                            check=True)
    counts = read_summary(result.stdout, "ungated")
    assert counts["vectors"] == 1024
    # 512 disabled vectors plus every reset check
    assert counts["failures"] == 512 + counts["reset_checks"]
