"""Figures of the front end's flow: slack, route violations and cells."""

import pytest

from nitrow import flow

TIMING_LOG = """\
OpenROAD 26Q2
read_liberty /pdk/sky130_fd_sc_hd__ss_n40C_1v60.lib
worst slack max -0.1786
worst slack min 0.5538
"""

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 12 violations.
[INFO DRT-0199]   Number of violations = 12.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0198] Complete detail routing.
"""

DRC_REPORT = """\
violation type: Short
	srcs: net1 net2
	bbox = ( 1.0, 2.0 ) - ( 1.2, 2.1 ) on Layer met1
violation type: Metal Spacing
	srcs: net3 net4
	bbox = ( 3.0, 2.0 ) - ( 3.2, 2.1 ) on Layer met2
violation type: Short
	srcs: net5 net6
	bbox = ( 5.0, 2.0 ) - ( 5.2, 2.1 ) on Layer met1
"""


def test_setup_and_hold_slack_and_the_worse_of_them():
    assert flow.corner_slacks(TIMING_LOG) == (-0.1786, 0.5538, -0.1786)


def test_worse_slack_is_picked_in_either_order():
    hold_worse = "worst slack max 0.2500\nworst slack min -0.0400\n"
    setup_worse = "worst slack min 0.2500\nworst slack max -0.0400\n"
    assert flow.corner_slacks(hold_worse) == (0.25, -0.04, -0.04)
    assert flow.corner_slacks(setup_worse) == (-0.04, 0.25, -0.04)


@pytest.mark.parametrize("text", [
    "worst slack max 0.1000\n",
    "worst slack min 0.1000\n",
    "worst slack max INF\nworst slack min 0.1000\n",
    "worst slack max 0.1\nworst slack max 0.2\nworst slack min 0.1\n",
    "worst slack max nan\nworst slack min 0.1\n",
    "",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(text)


def test_route_violations_are_the_last_count():
    assert flow.route_violations(ROUTE_LOG, DRC_REPORT) == 3
    clean = ROUTE_LOG.replace("= 3.", "= 0.")
    assert flow.route_violations(clean, "") == 0


def test_route_count_must_match_the_report():
    with pytest.raises(flow.FlowError, match="lists 3"):
        flow.route_violations(ROUTE_LOG.replace("= 3.", "= 0."), DRC_REPORT)


def test_route_log_without_count_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


def test_kit_cells_are_counted():
    verilog = """
 sky130_fd_sc_hd__dlxtp_1 \\A_L[0]$_DLATCH_P_  (.D(A[0]),
 sky130_fd_sc_hd__dlxtp_1 \\A_L[1]$_DLATCH_P_  (.D(A[1]),
 sky130_fd_sc_hd__nor2b_4 _0_ (.A(CLK),
"""
    assert flow.kit_cells(verilog) == {"sky130_fd_sc_hd__dlxtp_1": 2, "sky130_fd_sc_hd__nor2b_4": 1}


def test_timing_without_a_routed_design_fails(tmp_path):
    assert flow.main(["flow.py", "time", str(tmp_path)]) == 1


def test_bench_needs_its_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main(["flow.py", "bench"]) == 1


def test_flow_needs_the_flow_scripts(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    assert flow.main(["flow.py", "run", str(tmp_path / "work")]) == 1
