import json

import pytest

from bollard_null import flow
from bollard_null.waveform import MeasurementError

SETUP = """max_delay/setup group clk

                                     Required  Actual
Endpoint                               Delay   Delay   Slack
------------------------------------------------------------
{first} (sg13g2_dfrbpq_1)   62.540   13.520   {first_slack} ({first_state})
rst (output)                           50.000    0.820   {second_slack} (MET)
"""
HOLD = """min_delay/hold group asynchronous

                                     Required  Actual
Endpoint                               Delay   Delay   Slack
------------------------------------------------------------
running$_DFF_PN0_/RESET_B (sg13g2_dfrbpq_1)    0.080    0.740    0.660 (MET)
cf1$_DFF_PN0_/RESET_B (sg13g2_dfrbpq_1)    0.080    0.730    {hold_slack} (MET)
"""

DRC = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
  <category><name>M1.b</name><description>Min. Metal1 space or notch = 0.18</description></category>
  <category><name>M1.j/k</name><description>Global Metal1 density [%] = 35.0 .. 60.0</description></category>
  <category><name>M1Fil.h/k</name><description>Metal1 and Metal1:filler coverage ratio for any 800 x 800 chip area</description></category>
 </categories>
 <items>
{items}
 </items>
</report-database>
"""


def item(rule):
    return f"  <item><category>'{rule}'</category><cell>sequencer</cell></item>"


def report(setup_slacks, hold_slack="0.650"):
    first, second = setup_slacks
    return SETUP.format(first="leg[1]$_DFF_PN0_/D", first_slack=first,
                        first_state="VIOLATED" if first.startswith("-") else "MET",
                        second_slack=second) + "\n" + HOLD.format(hold_slack=hold_slack)


def test_worst_slack_in_either_order():
    assert flow.worst_slacks(report(("49.020", "48.180"))) == {"setup": 48.18, "hold": 0.65}
    assert flow.worst_slacks(report(("48.180", "49.020"))) == {"setup": 48.18, "hold": 0.65}
    assert flow.worst_slacks(report(("-0.250", "49.020")))["setup"] == -0.25


def test_hold_side_is_not_mixed_with_setup():
    worst = flow.worst_slacks(report(("49.020", "48.180"), hold_slack="0.210"))
    assert worst["hold"] == 0.21
    assert worst["setup"] == 48.18


def test_garbled_or_partial_timing_reports_fail():
    text = report(("49.020", "48.180"))
    with pytest.raises(MeasurementError):
        flow.worst_slacks(text.replace("48.180 (MET)", "48.1B0 (MET)"))
    with pytest.raises(MeasurementError):
        flow.worst_slacks(text.replace("48.180 (MET)", "-48.180 (MET)"))
    with pytest.raises(MeasurementError):
        flow.worst_slacks(text.split("min_delay")[0])
    with pytest.raises(MeasurementError):
        flow.worst_slacks("")


def test_route_markers():
    assert flow.route_markers("") == 0
    listed = "violation type: Short\n\tsrcs: net1 net2\nviolation type: Metal2 spacing\n"
    assert flow.route_markers(listed) == 2
    with pytest.raises(MeasurementError):
        flow.route_markers("something else\n")


def test_route_metrics():
    metrics = {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 1}
    assert flow.route_metrics(json.dumps(metrics)) == (3, 1)
    with pytest.raises(MeasurementError):
        flow.route_metrics(json.dumps({"detailedroute__route__drc_errors": 0}))
    with pytest.raises(MeasurementError):
        flow.route_metrics("{not json")


def test_layout_errors_leave_out_chip_density_only():
    text = DRC.format(items="\n".join([item("M1.b"), item("M1.j/k"), item("M1Fil.h/k"), item("M1.b")]))
    assert flow.layout_errors(text) == (2, 2)
    with pytest.raises(MeasurementError):
        flow.layout_errors(DRC.format(items=item("M9.z")))
    with pytest.raises(MeasurementError):
        flow.layout_errors("<report-database><items>")


def write_run(folder, slow_hold="0.477", markers="", checks=""):
    reports = folder / "reports/ihp-sg13g2/sequencer/base"
    logs = folder / "logs/ihp-sg13g2/sequencer/base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "5_route_drc.rpt").write_text(markers)
    count = flow.route_markers(markers)
    (logs / "5_2_route.json").write_text(json.dumps({
        "detailedroute__route__drc_errors": count, "detailedroute__antenna__violating__nets": 0}))
    (reports / "6_drc.lyrdb").write_text(DRC.format(items=item("M1.j/k")))
    (folder / "timing_slow.rpt").write_text(report(("49.020", "48.548"), hold_slack=slow_hold))
    (folder / "timing_fast.rpt").write_text(report(("49.385", "49.900"), hold_slack="0.194"))
    for corner in flow.CORNERS:
        (folder / f"timing_{corner}.rpt.checks").write_text(checks)


def test_figures_of_a_run(tmp_path, capsys):
    write_run(tmp_path)
    assert flow.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["route_violations"] == "0"
    assert len(printed) == 5
    assert float(printed["setup_slack_slow_ns"]) == 48.548
    assert float(printed["hold_slack_slow_ns"]) == 0.477
    assert float(printed["setup_slack_fast_ns"]) == 49.385
    assert float(printed["hold_slack_fast_ns"]) == 0.194


def test_run_with_router_violations(tmp_path, capsys):
    write_run(tmp_path, markers="violation type: Short\n")
    assert flow.main([str(tmp_path)]) == 0
    assert "route_violations = 1" in capsys.readouterr().out.splitlines()


def test_router_report_against_its_metrics(tmp_path, capsys):
    write_run(tmp_path)
    (tmp_path / "reports/ihp-sg13g2/sequencer/base/5_route_drc.rpt").write_text("violation type: Short\n")
    assert flow.main([str(tmp_path)]) == 1
    assert "metrics" in capsys.readouterr().err


def test_missing_report_or_constraint_problem_fails(tmp_path, capsys):
    write_run(tmp_path / "missing")
    (tmp_path / "missing/timing_fast.rpt").unlink()
    assert flow.main([str(tmp_path / "missing")]) == 1
    write_run(tmp_path / "unconstrained", checks="Warning: There is 1 unconstrained endpoint.\n")
    assert flow.main([str(tmp_path / "unconstrained")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "unconstrained" in captured.err.splitlines()[-1]
