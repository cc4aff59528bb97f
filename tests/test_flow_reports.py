"""benches/flow.py's readers of the OpenROAD flow's reports, on hand-written excerpts in
tests/cases/flow/ with known answers; a missing report or a garbled line fails."""

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
from benches import flow
from benches.flow import FlowReportError


def text(name):
    return (CASES / name).read_text()


def test_worst_setup_from_slow_and_hold_from_fast():
    slacks = flow.parse_corner_slacks(text("corners_slow_worse.rpt"))
    assert slacks["slow"] == {"setup": 0.125, "hold": 0.31}
    assert slacks["fast"] == {"setup": 1.9, "hold": 0.042}
    assert flow.worst_slacks(slacks) == (0.125, 0.042)


def test_worst_setup_from_fast_and_hold_from_slow():
    slacks = flow.parse_corner_slacks(text("corners_fast_worse.rpt"))
    assert flow.worst_slacks(slacks) == (-0.03, 0.25)     # a negative slack keeps its sign


def test_garbled_slack_fails():
    with pytest.raises(FlowReportError, match="not a number"):
        flow.parse_corner_slacks(text("corners_garbled.rpt"))


def test_missing_corner_fails():
    with pytest.raises(FlowReportError, match="corner fast"):
        flow.parse_corner_slacks(text("corners_no_fast.rpt"))


def test_unknown_line_in_corner_report_fails():
    with pytest.raises(FlowReportError, match="garbled"):
        flow.parse_corner_slacks(text("corners_slow_worse.rpt") + "slack looks fine\n")


def test_drv_counts():
    assert flow.parse_drv_counts(text("finish_excerpt.rpt")) == {"slew": 2, "cap": 0, "fanout": 1}


def test_drv_count_garbled_or_missing_fails():
    with pytest.raises(FlowReportError, match="not a count"):
        flow.parse_drv_counts(text("finish_garbled_count.rpt"))
    with pytest.raises(FlowReportError, match="max cap"):
        flow.parse_drv_counts(text("finish_no_cap.rpt"))


def test_power_at_each_corner_not_a_path_corner():
    # the path's "Corner: slow" line above report_power is not a power section
    assert flow.parse_power_w(text("finish_excerpt.rpt"), "slow") == pytest.approx(3.66e-2)
    assert flow.parse_power_w(text("finish_excerpt.rpt"), "fast") == pytest.approx(5.92e-2)
    with pytest.raises(FlowReportError, match="typ"):
        flow.parse_power_w(text("finish_excerpt.rpt"), "typ")


def test_drc_report_counts():
    assert flow.parse_drc_report(text("drc_two.rpt")) == 2
    assert flow.parse_drc_report(text("drc_empty.rpt")) == 0
    with pytest.raises(FlowReportError, match="garbled"):
        flow.parse_drc_report(text("drc_garbled.rpt"))


def test_derate():
    assert flow.parse_derate_pct(text("sdc_derate_5.sdc")) == pytest.approx(5.0)
    assert flow.parse_derate_pct(text("sdc_derate_early_3.sdc")) == pytest.approx(3.0)
    assert flow.parse_derate_pct(text("sdc_derate_cells_only.sdc")) == 0      # nets not derated
    assert flow.parse_derate_pct("create_clock -period 3 [get_ports clk]\n") == 0
    with pytest.raises(FlowReportError, match="not a number"):
        flow.parse_derate_pct(text("sdc_derate_garbled.sdc"))


def fake_build(work, drc_metric=0):
    """A WORK_HOME with every report read_build reads, from the excerpts."""
    reports = work / "reports" / flow.STAGE
    logs = work / "logs" / flow.STAGE
    results = work / "results" / flow.STAGE
    for folder in (reports, logs, results):
        folder.mkdir(parents=True)
    shutil.copy(CASES / "corners_fast_worse.rpt", reports / "6_finish_corners.rpt")
    shutil.copy(CASES / "finish_excerpt.rpt", reports / "6_finish.rpt")
    shutil.copy(CASES / "drc_two.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "sdc_derate_5.sdc", results / "6_final.sdc")
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": drc_metric}))
    (logs / "6_report.json").write_text(json.dumps({
        "finish__timing__setup__ws": -0.03, "finish__timing__hold__ws": 0.25,
        "finish__design__core__area": 1000.0, "finish__design__instance__area__stdcell": 400.0,
        "finish__design__instance__count__stdcell": 100,
        "finish__design__instance__count__class:fill_cell": 20}))
    return work


def test_read_build(tmp_path):
    figures = flow.read_build(fake_build(tmp_path, drc_metric=2))
    assert figures["setup_slack_ns"] == -0.03
    assert figures["hold_slack_ns"] == 0.25
    assert figures["violations"] == 2 + 2 + 1 + 0        # DRC + slew + fanout + cap
    assert figures["derate_pct"] == pytest.approx(5.0)
    assert figures["cells"] == 100                       # the flow's count, fill aside
    assert figures["power_mw"] == pytest.approx(36.6)


def test_drc_report_disagreeing_with_metric_fails(tmp_path):
    with pytest.raises(FlowReportError, match="metric"):
        flow.read_build(fake_build(tmp_path, drc_metric=0))


def test_missing_report_fails_and_bench_prints_no_figure(tmp_path):
    work = fake_build(tmp_path, drc_metric=2)
    (work / "reports" / flow.STAGE / "6_finish_corners.rpt").unlink()
    with pytest.raises(FlowReportError, match="missing report"):
        flow.read_build(work)
    done = subprocess.run([sys.executable, "-m", "benches.flow", "--reuse", str(work)],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0
    assert "missing report" in done.stderr
    assert " = " not in done.stdout
