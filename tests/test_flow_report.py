import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import flow_report  # noqa: E402

DRC_TWO = """violation type: Short
\tsrcs: net:_163_ net:_275_
\tbbox = (20.8600, 47.3150) - (21.0000, 47.5000) on Layer met1
violation type: Metal Spacing
\tsrcs: net:_026_ net:_124_
\tbbox = (18.0100, 44.9350) - (18.0850, 45.1650) on Layer met2
"""

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 63.
[INFO DRT-0199]   Number of violations = 2.
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def session(tmp_path, name, setup, hold):
    text = f"read 6_final.odb with 6_final.spef at {name}\n    3.606   slack (MET)\nsetup_slack_ns = {setup}\nhold_slack_ns = {hold}\n"
    return write(tmp_path, name, text)


def typical(tmp_path, antennas=0, power="1.7421", count_power="449.32"):
    text = "read 6_final.odb with 6_final.spef at typical (sky130_fd_sc_hd__tt_025C_1v80.lib)\n"
    text += f"[INFO ANT-0002] Found {antennas} net violations.\nantenna_violations = {antennas}\n"
    text += f"Total   0.00e+00   0.00e+00   1.74e-09   1.74e-09 100.0%\npower_idle_nw = {power}\n"
    if count_power is not None:
        text += f"power_count_uw = {count_power}\n"
    return write(tmp_path, "typical.log", text)


def arguments(tmp_path, slow, fast, typical_log, drc=DRC_TWO, route=ROUTE_LOG):
    return ["--drc", str(write(tmp_path, "drc.rpt", drc)), "--route-log", str(write(tmp_path, "route.log", route)),
            "--slow", str(slow), "--fast", str(fast), "--typical", str(typical_log)]


def figures(output):
    found = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


# ROUTING DRC

def test_drc_report_counts_each_violation(tmp_path):
    assert flow_report.count_drc_report(write(tmp_path, "drc.rpt", DRC_TWO)) == 2


def test_empty_drc_report_is_zero(tmp_path):
    assert flow_report.count_drc_report(write(tmp_path, "drc.rpt", "")) == 0


def test_garbled_drc_report_fails(tmp_path):
    with pytest.raises(flow_report.BadInput):
        flow_report.count_drc_report(write(tmp_path, "drc.rpt", DRC_TWO + "segmentation fault\n"))


def test_drc_report_without_violation_header_fails(tmp_path):
    with pytest.raises(flow_report.BadInput):
        flow_report.count_drc_report(write(tmp_path, "drc.rpt", "\tsrcs: net:_163_\n"))


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(flow_report.BadInput):
        flow_report.count_drc_report(tmp_path / "absent.rpt")


def test_route_log_takes_last_pass(tmp_path):
    assert flow_report.last_route_count(write(tmp_path, "route.log", ROUTE_LOG)) == 2


def test_route_log_without_count_fails(tmp_path):
    with pytest.raises(flow_report.BadInput):
        flow_report.last_route_count(write(tmp_path, "route.log", "[INFO DRT-0180] Post processing.\n"))


# SESSION FIGURES

def test_figures_read_with_sign(tmp_path):
    path = session(tmp_path, "slow.log", "-0.2500", "0.6366")
    assert flow_report.read_figures(path) == {"setup_slack_ns": -0.25, "hold_slack_ns": 0.6366}


def test_figure_that_is_no_number_fails(tmp_path):
    with pytest.raises(flow_report.BadInput):
        flow_report.read_figures(session(tmp_path, "slow.log", "nan", "0.6"))
    with pytest.raises(flow_report.BadInput):
        flow_report.read_figures(session(tmp_path, "fast.log", "3.6", "INF"))


def test_figure_printed_twice_fails(tmp_path):
    path = write(tmp_path, "slow.log", "setup_slack_ns = 3.6\nsetup_slack_ns = 2.0\n")
    with pytest.raises(flow_report.BadInput):
        flow_report.read_figures(path)


def test_untimed_design_fails(tmp_path):
    path = session(tmp_path, "slow.log", "1e30", "0.6")
    with pytest.raises(flow_report.BadInput):
        flow_report.slack(flow_report.read_figures(path), "setup_slack_ns", path)


def test_worst_in_both_orders():
    assert flow_report.worst({"slow": -0.3, "fast": 0.2}) == ("slow", -0.3)
    assert flow_report.worst({"slow": 0.2, "fast": -0.3}) == ("fast", -0.3)


# WHOLE REPORT

def test_report_in_both_orders(tmp_path, capsys):
    slow = session(tmp_path, "slow.log", "3.6063", "0.6366")
    fast = session(tmp_path, "fast.log", "6.4676", "0.1677")
    assert flow_report.main(arguments(tmp_path, slow, fast, typical(tmp_path, antennas=1))) == 0
    found = figures(capsys.readouterr().out)
    assert found["setup_slack_ns"] == pytest.approx(3.6063)
    assert found["hold_slack_ns"] == pytest.approx(0.1677)
    assert found["violations"] == 3
    assert found["power_idle_nw"] == pytest.approx(1.742)
    assert found["power_count_uw"] == pytest.approx(449.3)

    slow = session(tmp_path, "slow.log", "6.4676", "0.1677")
    fast = session(tmp_path, "fast.log", "3.6063", "0.6366")
    assert flow_report.main(arguments(tmp_path, slow, fast, typical(tmp_path))) == 0
    output = capsys.readouterr().out
    found = figures(output)
    assert found["setup_slack_ns"] == pytest.approx(3.6063)
    assert found["hold_slack_ns"] == pytest.approx(0.1677)
    assert found["violations"] == 2
    assert "worst setup at the fast corner, worst hold at the slow corner" in output


def test_report_with_missing_hold_fails(tmp_path, capsys):
    slow = session(tmp_path, "slow.log", "3.6", "0.6")
    fast = write(tmp_path, "fast.log", "setup_slack_ns = 6.4\n")
    assert flow_report.main(arguments(tmp_path, slow, fast, typical(tmp_path))) == 1
    assert "hold_slack_ns = " not in capsys.readouterr().out


def test_session_that_names_no_input_fails(tmp_path):
    with pytest.raises(flow_report.BadInput):
        flow_report.source_line(write(tmp_path, "slow.log", "setup_slack_ns = 3.6\nhold_slack_ns = 0.6\n"))


def test_report_with_missing_session_fails(tmp_path, capsys):
    slow = session(tmp_path, "slow.log", "3.6", "0.6")
    assert flow_report.main(arguments(tmp_path, slow, tmp_path / "absent.log", typical(tmp_path))) == 1
    assert capsys.readouterr().out == ""


def test_report_with_disagreeing_route_counts_fails(tmp_path):
    slow = session(tmp_path, "slow.log", "3.6", "0.6")
    fast = session(tmp_path, "fast.log", "6.4", "0.1")
    assert flow_report.main(arguments(tmp_path, slow, fast, typical(tmp_path), drc="")) == 1


def test_report_without_idle_power_fails(tmp_path):
    slow = session(tmp_path, "slow.log", "3.6", "0.6")
    fast = session(tmp_path, "fast.log", "6.4", "0.1")
    assert flow_report.main(arguments(tmp_path, slow, fast, typical(tmp_path, power="0.0"))) == 1


def test_report_without_count_power_fails(tmp_path):
    slow = session(tmp_path, "slow.log", "3.6", "0.6")
    fast = session(tmp_path, "fast.log", "6.4", "0.1")
    assert flow_report.main(arguments(tmp_path, slow, fast, typical(tmp_path, count_power=None))) == 1
    assert flow_report.main(arguments(tmp_path, slow, fast, typical(tmp_path, count_power="-3.1"))) == 1


def test_report_with_fractional_antenna_count_fails(tmp_path):
    slow = session(tmp_path, "slow.log", "3.6", "0.6")
    fast = session(tmp_path, "fast.log", "6.4", "0.1")
    assert flow_report.main(arguments(tmp_path, slow, fast, typical(tmp_path, antennas=0.5))) == 1
