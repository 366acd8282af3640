"""Short tests of the flow bench's readers on hand-written report snippets."""
import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "scripts" / "flow_bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def slack_table(*rows):
    lines = ["Group                                   Slack",
             "---------------------------------------------"]
    lines += [f"{group:<32}{slack:>12.3f}" for group, slack in rows]
    return "\n".join(lines) + "\n"


def make_run(work, slacks):
    """A run folder as the flow leaves it, with the given (check, corner) -> slack."""
    reports = work / "reports" / bench.PLATFORM / bench.DESIGN / bench.VARIANT
    results = work / "results" / bench.PLATFORM / bench.DESIGN / bench.VARIANT
    logs = work / "logs" / bench.PLATFORM / bench.DESIGN / bench.VARIANT
    for folder in (reports, results, logs):
        folder.mkdir(parents=True)
    for (check, corner), slack in slacks.items():
        text = slack_table(("asynchronous", 29.0), ("clk", slack))
        (reports / f"final_{check}_{corner}.rpt").write_text(text)
    shutil.copy(CASES / "flow_route.log", logs / "5_2_route.log")
    shutil.copy(CASES / "flow_final.sdc", results / "6_final.sdc")
    return work


# Slack

def test_slack_known_answer():
    assert bench.worst_group_slack((CASES / "flow_slack.rpt").read_text()) == 4.245


def test_slack_negative():
    assert bench.worst_group_slack((CASES / "flow_slack_negative.rpt").read_text()) == -0.213


@pytest.mark.parametrize("case", ["flow_slack_garbled.rpt", "flow_slack_no_paths.rpt"])
def test_slack_unreadable_raises(case):
    with pytest.raises(bench.FlowError):
        bench.worst_group_slack((CASES / case).read_text())


@pytest.mark.parametrize("slow, fast", [(0.12, 0.45), (0.45, 0.12)])
def test_worst_corner_either_order(tmp_path, slow, fast):
    work = make_run(tmp_path, {("setup", "slow"): slow + 3, ("setup", "fast"): fast + 3,
                               ("hold", "slow"): slow, ("hold", "fast"): fast})
    found = bench.figures(work)
    assert found["hold_slack_slow_ns"] == slow
    assert found["hold_slack_fast_ns"] == fast
    assert found["hold_slack_ns"] == 0.12
    assert found["setup_slack_ns"] == 3.12


def test_missing_corner_report_raises(tmp_path):
    work = make_run(tmp_path, {("setup", "slow"): 4.0, ("setup", "fast"): 5.0,
                               ("hold", "slow"): 0.3})
    with pytest.raises(bench.FlowError, match="final_hold_fast.rpt"):
        bench.figures(work)


# Route

def test_route_violations_last_iteration():
    assert bench.route_violations((CASES / "flow_route.log").read_text()) == 3


def test_route_unfinished_raises():
    with pytest.raises(bench.FlowError):
        bench.route_violations((CASES / "flow_route_unfinished.log").read_text())


# Derate

def test_derate_known_answer():
    assert bench.derate_pct((CASES / "flow_final.sdc").read_text()) == 5


def test_derate_takes_the_smaller_side():
    # cells 5 % and nets 3 % early, cells 5 % and nets 4 % late
    assert bench.derate_pct((CASES / "flow_final_split.sdc").read_text()) == 3


def test_derate_without_early_raises():
    with pytest.raises(bench.FlowError):
        bench.derate_pct((CASES / "flow_final_no_derate.sdc").read_text())
