import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import figures  # noqa: E402
from figures import FlowError  # noqa: E402


def route_log(passes, antenna_before=(0, 0), antenna_after=(0, 0), complete=True):
    """A route log with one violation count for each routing pass."""
    text = [
        "[INFO GRT-0012] Found 0 antenna violations.",
        f"[INFO ANT-0002] Found {antenna_before[0]} net violations.",
        f"[INFO ANT-0001] Found {antenna_before[1]} pin violations.",
    ]
    for count in passes:
        text += [
            "[INFO DRT-0195] Start 1st optimization iteration.",
            f"    Completing 100% with {count} violations.",
            f"[INFO DRT-0199]   Number of violations = {count}.",
        ]
    if complete:
        text.append("[INFO DRT-0198] Complete detail routing.")
    text += [
        "[INFO DRT-0180] Post processing.",
        f"[INFO ANT-0002] Found {antenna_after[0]} net violations.",
        f"[INFO ANT-0001] Found {antenna_after[1]} pin violations.",
        "write_db 5_2_route.odb",
    ]
    return "\n".join(text) + "\n"


def drc_report(count):
    marker = (
        "violation type: Short\n"
        "\tsrcs: net:_145_ net:net58\n"
        "\tbbox = (30.0600, 31.6750) - (30.2000, 31.9050) on Layer met1\n"
    )
    return marker * count


def timing_log(corner, setup, hold):
    return (
        "Startpoint: en (input port clocked by clk)\n"
        "           499.1544   slack (MET)\n"
        f"corner = {corner}\n"
        f"setup_slack_ns = {setup}\n"
        f"hold_slack_ns = {hold}\n"
    )


def write_work(folder, log, report, slow, fast):
    stage = figures.STAGE
    (folder / "logs" / stage).mkdir(parents=True)
    (folder / "reports" / stage).mkdir(parents=True)
    (folder / "logs" / stage / "5_2_route.log").write_text(log)
    (folder / "reports" / stage / "5_route_drc.rpt").write_text(report)
    (folder / "sta_slow.log").write_text(slow)
    (folder / "sta_fast.log").write_text(fast)


# route log and DRC report

@pytest.mark.parametrize("passes, expected", [((112, 0), 0), ((0, 7), 7), ((91, 63, 3), 3)])
def test_violations_from_the_last_pass(passes, expected):
    assert figures.violations(route_log(passes), drc_report(expected)) == expected


def test_antenna_after_routing_counts_and_before_does_not():
    assert figures.violations(route_log((2,), antenna_before=(5, 9), antenna_after=(0, 0)), drc_report(2)) == 2
    assert figures.violations(route_log((2,), antenna_before=(0, 0), antenna_after=(2, 3)), drc_report(2)) == 5


def test_report_and_log_disagree():
    with pytest.raises(FlowError, match="DRC report"):
        figures.violations(route_log((0,)), drc_report(4))
    with pytest.raises(FlowError, match="DRC report"):
        figures.violations(route_log((4,)), drc_report(0))


def test_unfinished_route_fails():
    with pytest.raises(FlowError, match="complete detail routing"):
        figures.violations(route_log((0,), complete=False), "")


def test_route_log_without_counts_fails():
    with pytest.raises(FlowError, match="violation count"):
        figures.violations("[INFO DRT-0198] Complete detail routing.\n", "")
    log = route_log((0,)).replace("ANT-0001", "ANT-9999")
    with pytest.raises(FlowError, match="antenna pin"):
        figures.violations(log, "")


def test_garbled_drc_report_fails():
    with pytest.raises(FlowError, match="unexpected line"):
        figures.drc_report_count("\tsrcs: net:a net:b\n")
    with pytest.raises(FlowError, match="unexpected line"):
        figures.drc_report_count(drc_report(1) + "Segmentation fault\n")


# timing logs

def test_timing_known_answer():
    assert figures.timing_figures(timing_log("slow", "499.1544", "-0.0210"), "slow") == {
        "setup_slack_ns": 499.1544,
        "hold_slack_ns": -0.021,
    }


@pytest.mark.parametrize("slow, fast", [((3.5, 0.33), (7.25, 0.12)), ((7.25, 0.12), (3.5, 0.33))])
def test_worst_slack_in_both_orders(slow, fast):
    worst = figures.worst_slack({
        "slow": {"setup_slack_ns": slow[0], "hold_slack_ns": slow[1]},
        "fast": {"setup_slack_ns": fast[0], "hold_slack_ns": fast[1]},
    })
    assert worst == {"setup_slack_ns": 3.5, "hold_slack_ns": 0.12}


def test_negative_slack_is_the_worst():
    worst = figures.worst_slack({
        "slow": {"setup_slack_ns": -0.4, "hold_slack_ns": 0.2},
        "fast": {"setup_slack_ns": 0.4, "hold_slack_ns": -0.2},
    })
    assert worst == {"setup_slack_ns": -0.4, "hold_slack_ns": -0.2}


@pytest.mark.parametrize("text, message", [
    (timing_log("slow", "1e+30", "0.1"), "nothing was timed"),
    (timing_log("slow", "nan", "0.1"), "nothing was timed"),
    (timing_log("slow", "0.5", "--"), "is '--'"),
    (timing_log("fast", "0.5", "0.1"), "corner slow"),
    (timing_log("slow", "0.5", "0.1").replace("hold_slack_ns = 0.1\n", ""), "no single hold"),
    (timing_log("slow", "0.5", "0.1") + "setup_slack_ns = 0.6\n", "no single setup"),
    ("[ERROR ORD-0001] no such file\n" + timing_log("slow", "0.5", "0.1"), "ORD-0001"),
    ("Warning: There are 3 unconstrained endpoints.\n" + timing_log("slow", "0.5", "0.1"), "unconstrained"),
    ("", "corner slow"),
])
def test_bad_timing_log_fails(text, message):
    with pytest.raises(FlowError, match=message):
        figures.timing_figures(text, "slow")


# whole folder

def test_flow_figures(tmp_path):
    write_work(tmp_path, route_log((112, 1)), drc_report(1),
               timing_log("slow", "499.1544", "0.3305"), timing_log("fast", "499.7418", "0.1221"))
    lines = figures.flow_figures(tmp_path)
    assert lines["violations"] == 1
    assert lines["setup_slack_ns"] == pytest.approx(499.1544)
    assert lines["hold_slack_ns"] == pytest.approx(0.1221)
    assert lines["hold_slack_slow_ns"] == pytest.approx(0.3305)


def test_missing_report_fails(tmp_path, capsys):
    write_work(tmp_path, route_log((0,)), "", timing_log("slow", "1", "1"), timing_log("fast", "1", "1"))
    (tmp_path / "sta_fast.log").unlink()
    assert figures.main(["figures.py", str(tmp_path)]) == 1
    assert "sta_fast.log" in capsys.readouterr().err
    with pytest.raises(FlowError, match="cannot read"):
        figures.flow_figures(tmp_path / "absent")
