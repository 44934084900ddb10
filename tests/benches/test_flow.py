import importlib.util
import json
import shutil
from pathlib import Path

import pytest

from benches.records import RecordError

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def work_folder(tmp_path, route_errors=0, antenna_nets=0, slow=None, fast=None):
    logs = tmp_path / "logs" / flow.STAGE
    logs.mkdir(parents=True)
    shutil.copy(slow or CASES / "sta_slow.rpt", tmp_path / "sta_slow.rpt")
    shutil.copy(fast or CASES / "sta_fast.rpt", tmp_path / "sta_fast.rpt")
    shutil.copy(CASES / "sta_typical.rpt", tmp_path / "sta_typical.rpt")
    route = (CASES / "5_2_route.json").read_text()
    route = route.replace('"detailedroute__route__drc_errors": 0', f'"detailedroute__route__drc_errors": {route_errors}')
    route = route.replace('"detailedroute__antenna__violating__nets": 0', f'"detailedroute__antenna__violating__nets": {antenna_nets}')
    (logs / "5_2_route.json").write_text(route)
    shutil.copy(CASES / "6_report.json", logs / "6_report.json")
    return tmp_path


def test_corner_report():
    values = flow.corner_figures(CASES / "sta_slow.rpt")
    assert values["setup_slack_ns"] == pytest.approx(0.0213)
    assert values["hold_slack_ns"] == pytest.approx(0.3108)
    assert values["max_slew_violations"] == 0


def test_summary_takes_each_slack_from_its_worst_corner(tmp_path):
    figures = flow.summary(work_folder(tmp_path))
    assert figures["setup_slack_ns"] == pytest.approx(0.0213)
    assert figures["hold_slack_ns"] == pytest.approx(0.1182)
    assert figures["violations"] == 0
    assert figures["cells"] == 1146
    assert figures["cell_area_um2"] == pytest.approx(10009.6)
    assert figures["power_typical_mw"] == pytest.approx(2.5141)


def test_summary_with_corners_swapped(tmp_path):
    figures = flow.summary(work_folder(tmp_path, slow=CASES / "sta_fast.rpt", fast=CASES / "sta_slow.rpt"))
    assert figures["setup_slack_ns"] == pytest.approx(0.0213)
    assert figures["hold_slack_ns"] == pytest.approx(0.1182)
    assert figures["setup_slack_fast_ns"] == pytest.approx(0.0213)


def test_route_metrics_take_the_last_of_repeated_keys():
    # the flow writes the antenna count before and after its repair under one name
    assert flow.count(CASES / "5_2_route.json", "detailedroute__antenna__violating__nets") == 0
    assert flow.count(CASES / "5_2_route.json", "detailedroute__route__drc_errors") == 0


def test_worst_in_both_orders():
    assert flow.worst([-0.12, 0.3]) == -0.12
    assert flow.worst([0.3, -0.12]) == -0.12
    with pytest.raises(RecordError):
        flow.worst([])


def test_violations_add_over_rules_and_corners(tmp_path):
    slow = tmp_path / "slow.rpt"
    text = (CASES / "sta_slow.rpt").read_text()
    slow.write_text(text.replace("setup_violations = 0", "setup_violations = 3")
                    .replace("max_cap_violations = 0", "max_cap_violations = 2"))
    figures = flow.summary(work_folder(tmp_path / "work", route_errors=5, antenna_nets=1, slow=slow))
    assert figures["violations"] == 11
    assert figures["route_errors"] == 5


def test_missing_report_fails(tmp_path):
    work = work_folder(tmp_path)
    (work / "sta_fast.rpt").unlink()
    with pytest.raises(RecordError):
        flow.summary(work)


def test_missing_metric_fails(tmp_path):
    work = work_folder(tmp_path)
    route = work / "logs" / flow.STAGE / "5_2_route.json"
    data = json.loads(route.read_text())
    del data["detailedroute__route__drc_errors"]
    assert "detailedroute__route__drc_errors__iter:4" in data
    route.write_text(json.dumps(data))
    with pytest.raises(RecordError):
        flow.summary(work)


@pytest.mark.parametrize("text", ["setup_slack_ns = 0.1O2", "setup_slack_ns = 1e+30", "setup_slack_ns ="])
def test_garbled_slack_fails(tmp_path, text):
    report = tmp_path / "sta.rpt"
    report.write_text((CASES / "sta_slow.rpt").read_text().replace("setup_slack_ns = 0.0213", text))
    with pytest.raises(RecordError):
        flow.corner_figures(report)


@pytest.mark.parametrize("value", ["ERR", None, float("nan"), True, 2.5, -1])
def test_garbled_metric_fails(tmp_path, value):
    path = tmp_path / "metrics.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors": value}))
    with pytest.raises(RecordError):
        flow.count(path, "detailedroute__route__drc_errors")


def test_truncated_metrics_fail(tmp_path):
    path = tmp_path / "metrics.json"
    path.write_text('{"detailedroute__route__drc_errors": 0,')
    with pytest.raises(RecordError):
        flow.metric(path, "detailedroute__route__drc_errors")
