import shutil
from pathlib import Path

import pytest

from waira import flow

CASES = Path(__file__).parent / "cases"


def work_tree(tmp_path, slack="flow_slack_slow_first.rpt", log="flow_drt_two.log", drc="flow_drc_two.rpt"):
    reports = tmp_path / "reports" / flow.DESIGN
    logs = tmp_path / "logs" / flow.DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for name, folder, target in ((slack, reports, "6_corner_slack.rpt"), (log, logs, "5_2_route.log"),
                                 (drc, reports, "5_route_drc.rpt")):
        if name:
            shutil.copy(CASES / name, folder / target)
    return tmp_path


def test_worst_of_both_corners_either_order(tmp_path):
    first = flow.figures(work_tree(tmp_path / "a"))
    assert first["setup_slack_ns"] == pytest.approx(0.412)
    assert first["hold_slack_ns"] == pytest.approx(0.063)
    assert first["setup_slack_fast_ns"] == pytest.approx(2.3015)
    second = flow.figures(work_tree(tmp_path / "b", slack="flow_slack_fast_first.rpt"))
    assert second["setup_slack_ns"] == pytest.approx(-0.215)
    assert second["hold_slack_ns"] == pytest.approx(-0.041)
    assert second["hold_slack_slow_ns"] == pytest.approx(-0.041)


def test_route_violations_from_last_iteration(tmp_path):
    assert flow.figures(work_tree(tmp_path))["route_violations"] == 2


@pytest.mark.parametrize("name", ["flow_slack_no_fast_hold.rpt", "flow_slack_garbled.rpt"])
def test_bad_slack_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.parse_corner_slack((CASES / name).read_text())


def test_empty_or_missing_reports_fail(tmp_path):
    empty = work_tree(tmp_path / "empty")
    (empty / "reports" / flow.DESIGN / "6_corner_slack.rpt").write_text("\n")
    with pytest.raises(flow.FlowError, match="empty"):
        flow.figures(empty)
    with pytest.raises(flow.FlowError, match="no report"):
        flow.figures(work_tree(tmp_path / "no_slack", slack=None))
    with pytest.raises(flow.FlowError, match="no report"):
        flow.figures(work_tree(tmp_path / "no_drc", drc=None))


def test_violation_count_must_be_there_and_match():
    log = (CASES / "flow_drt_two.log").read_text()
    drc = (CASES / "flow_drc_two.rpt").read_text()
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.parse_route_violations((CASES / "flow_drt_no_count.log").read_text(), drc)
    with pytest.raises(flow.FlowError, match="lists 0"):
        flow.parse_route_violations(log, "")
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.parse_route_violations(log.replace("= 2.", "= 2x."), drc)


def test_bench_without_reports_prints_nothing(tmp_path, capsys):
    assert flow.main(["--out", str(tmp_path), "--reports-only"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no report" in captured.err
