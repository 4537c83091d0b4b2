import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("flow_run", Path(__file__).resolve().parent.parent / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def path(kind, corner, slack, verdict="MET"):
    return f"""Startpoint: start (input port clocked by qclk)
Endpoint: code[0] (rising edge-triggered flip-flop clocked by qclk)
Path Group: qclk
Path Type: {kind}
Corner: {corner}

  Delay    Time   Description
---------------------------------------------------------
 200.00  200.00   clock qclk (rise edge)
         200.01   data required time
---------------------------------------------------------
         {slack:.2f}   slack ({verdict})

"""


def test_corner_slacks_known():
    report = path("max", "slow", 158.62) + path("min", "slow", 0.37)
    assert flow.corner_slacks(report, "slow") == (158.62, 0.37)


@pytest.mark.parametrize("order", [(1.5, -0.25), (-0.25, 1.5)])
def test_corner_slacks_worst_of_both_orders(order):
    report = "".join(path("max", "fast", slack, "VIOLATED" if slack < 0 else "MET") for slack in order)
    report += "".join(path("min", "fast", slack + 0.5) for slack in order)
    assert flow.corner_slacks(report, "fast") == (-0.25, 0.25)


def test_corner_slacks_wrong_corner_fails():
    report = path("max", "fast", 1.0) + path("min", "fast", 1.0)
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(report, "slow")


@pytest.mark.parametrize("report", [
    "",
    "No paths found.\n",
    path("max", "slow", 3.0),
    path("max", "slow", 3.0).replace("slack (MET)", "slack") + path("min", "slow", 1.0),
    path("max", "slow", 3.0).replace("Path Type: max", "") + path("min", "slow", 1.0),
])
def test_corner_slacks_garbled_fails(report):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(report, "slow")


def test_route_violations_takes_last_iteration():
    log = ("[INFO DRT-0199]   Number of violations = 74.\n"
           "[INFO DRT-0199]   Number of violations = 3.\n")
    assert flow.route_violations(log) == 3
    with pytest.raises(flow.FlowError):
        flow.route_violations("[INFO DRT-0195] Start detail routing.\n")


def test_drc_report():
    entry = "violation type: Short\n\tsrcs: net:_12_ net:_13_\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n"
    assert flow.drc_report_violations("") == 0
    assert flow.drc_report_violations(entry * 2) == 2
    with pytest.raises(flow.FlowError):
        flow.drc_report_violations("garbage\n")


@pytest.mark.parametrize("counts", [(2, 5), (5, 2)])
def test_antenna_worst_of_nets_and_pins(counts):
    log = ("[INFO ANT-0002] Found 9 net violations.\n[INFO ANT-0001] Found 9 pin violations.\n"
           f"[INFO ANT-0002] Found {counts[0]} net violations.\n[INFO ANT-0001] Found {counts[1]} pin violations.\n")
    assert flow.antenna_violations(log) == 5


def test_antenna_missing_fails():
    with pytest.raises(flow.FlowError):
        flow.antenna_violations("[INFO GRT-0012] Found 0 antenna violations.\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.figures(tmp_path)


def test_figures_from_a_work_folder(tmp_path):
    logs = tmp_path / "logs" / "ihp-sg13g2" / "srx_cal" / "base"
    reports = tmp_path / "reports" / "ihp-sg13g2" / "srx_cal" / "base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "5_2_route.log").write_text("[INFO DRT-0199]   Number of violations = 0.\n"
                                        "[INFO ANT-0002] Found 0 net violations.\n"
                                        "[INFO ANT-0001] Found 1 pin violations.\n")
    (reports / "5_route_drc.rpt").write_text("")
    (reports / "6_slack_slow.rpt").write_text(path("max", "slow", 157.06) + path("min", "slow", 0.75))
    (reports / "6_slack_fast.rpt").write_text(path("max", "fast", 158.74) + path("min", "fast", 0.24))
    assert flow.figures(tmp_path) == {
        "drc_violations": 0, "antenna_violations": 1,
        "setup_slack_slow_ns": 157.06, "hold_slack_slow_ns": 0.75,
        "setup_slack_fast_ns": 158.74, "hold_slack_fast_ns": 0.24,
    }
    (reports / "6_slack_fast.rpt").unlink()
    with pytest.raises(flow.FlowError):
        flow.figures(tmp_path)
