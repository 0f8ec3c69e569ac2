# ---------------------------------------------------------------------------
# test_flow.py   parsing of the flow reports and metrics
# ---------------------------------------------------------------------------
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import flow  # noqa: E402
from flow import FlowError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def work_tree(root, **replaced):
    """A flow work folder laid from the case files, some of them replaced."""
    logs = root / "logs" / flow.PLATFORM / flow.DESIGN / "base"
    reports = root / "reports" / flow.PLATFORM / flow.DESIGN / "base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    files = {
        logs / "5_2_route.json":      "flow_route.json",
        logs / "6_report.json":       "flow_report.json",
        reports / "6_bench.rpt":      "flow_bench.rpt",
        reports / "6_finish.rpt":     "flow_finish.rpt",
        reports / "5_route_drc.rpt":  "flow_route_drc.rpt",
    }
    for path, name in files.items():
        if path.name in replaced:
            if replaced[path.name] is not None:
                path.write_text(replaced[path.name])
        else:
            shutil.copy(CASES / name, path)
    return root


# ---------------------------------------------------------------------------
# Bench report
# ---------------------------------------------------------------------------
def test_bench_report_values():
    slacks, crossings, unrouted = flow.parse_bench_report(case("flow_bench.rpt"))
    assert slacks == {("slow", "setup"): 1.9457, ("slow", "hold"): 0.3033,
                      ("fast", "setup"): 4.6640, ("fast", "hold"): 0.1398}
    assert crossings == {("slow", "gray"): 3.6554, ("slow", "count"): 13.0760,
                         ("fast", "gray"): 4.6566, ("fast", "count"): 18.1895}
    assert unrouted == 1


def test_worst_slack_either_corner():
    slacks = {("slow", "setup"): 1.5, ("fast", "setup"): 4.0,
              ("slow", "hold"): 0.3, ("fast", "hold"): 0.1}
    assert flow.worst(slacks, "setup") == 1.5
    assert flow.worst(slacks, "hold") == 0.1
    swapped = {("slow" if corner == "fast" else "fast", check): value
               for (corner, check), value in slacks.items()}
    assert flow.worst(swapped, "setup") == 1.5
    assert flow.worst(swapped, "hold") == 0.1


def test_worst_slack_negative():
    slacks = {("slow", "setup"): -0.25, ("fast", "setup"): 0.25}
    assert flow.worst(slacks, "setup") == -0.25


def test_bench_report_corner_missing():
    text = case("flow_bench.rpt").replace("slack fast hold 0.1398\n", "")
    with pytest.raises(FlowError):
        flow.parse_bench_report(text)


def test_bench_report_crossing_missing():
    text = case("flow_bench.rpt").replace("crossing fast gray 4.6566\n", "")
    with pytest.raises(FlowError):
        flow.parse_bench_report(text)


def test_bench_report_no_crossings():
    text = "".join(line for line in case("flow_bench.rpt").splitlines(keepends=True)
                   if not line.startswith("crossing"))
    with pytest.raises(FlowError):
        flow.parse_bench_report(text)


def test_bench_report_unknown_crossing():
    text = case("flow_bench.rpt").replace("crossing slow count", "crossing slow window")
    with pytest.raises(FlowError):
        flow.parse_bench_report(text)


def test_bench_report_garbled_crossing():
    text = case("flow_bench.rpt").replace("3.6554", "3.6554ns")
    with pytest.raises(FlowError):
        flow.parse_bench_report(text)


def test_bench_report_repeated_crossing():
    with pytest.raises(FlowError):
        flow.parse_bench_report(case("flow_bench.rpt") + "crossing fast count 1.0000\n")


def test_bench_report_unrouted_missing():
    text = case("flow_bench.rpt").replace("unrouted 1\n", "")
    with pytest.raises(FlowError):
        flow.parse_bench_report(text)


def test_bench_report_garbled_slack():
    text = case("flow_bench.rpt").replace("1.9457", "1.94.57")
    with pytest.raises(FlowError):
        flow.parse_bench_report(text)


def test_bench_report_garbled_count():
    text = case("flow_bench.rpt").replace("unrouted 1", "unrouted -1")
    with pytest.raises(FlowError):
        flow.parse_bench_report(text)


def test_bench_report_unknown_line():
    with pytest.raises(FlowError):
        flow.parse_bench_report(case("flow_bench.rpt") + "slack slow setup\n")


def test_bench_report_repeated_slack():
    with pytest.raises(FlowError):
        flow.parse_bench_report(case("flow_bench.rpt") + "slack slow setup 9.0000\n")


# ---------------------------------------------------------------------------
# Final report
# ---------------------------------------------------------------------------
def test_power_by_corner():
    power = flow.parse_power(case("flow_finish.rpt"))
    assert power == pytest.approx({"slow": 3.56, "fast": 5.18})


def test_power_section_missing():
    text = case("flow_finish.rpt").replace("finish report_power", "finish report_nothing")
    with pytest.raises(FlowError):
        flow.parse_power(text)


def test_power_corner_missing():
    text = case("flow_finish.rpt").replace("Corner: fast", "Corner: typical")
    with pytest.raises(FlowError):
        flow.parse_power(text)


def test_power_garbled_total():
    text = case("flow_finish.rpt").replace("3.56e-03 100.0%", "3.5Oe-03 100.0%")
    with pytest.raises(FlowError):
        flow.parse_power(text)


# ---------------------------------------------------------------------------
# Metrics and routing report
# ---------------------------------------------------------------------------
def test_route_metrics():
    metrics = flow.parse_metrics(case("flow_route.json"), "route")
    assert flow.metric(metrics, "detailedroute__route__drc_errors", "route") == 2
    assert flow.metric(metrics, "detailedroute__antenna__violating__nets", "route") == 1


def test_metric_missing():
    metrics = flow.parse_metrics(case("flow_route.json"), "route")
    with pytest.raises(FlowError):
        flow.metric(metrics, "detailedroute__route__wirelength", "route")


def test_metric_not_a_number():
    with pytest.raises(FlowError):
        flow.metric({"finish__design__instance__area": "33418.3"}, "finish__design__instance__area", "final")


def test_metrics_garbled():
    with pytest.raises(FlowError):
        flow.parse_metrics(case("flow_route.json")[:-20], "route")


def test_drc_report_count():
    assert flow.parse_drc(case("flow_route_drc.rpt")) == 2
    assert flow.parse_drc("") == 0


# ---------------------------------------------------------------------------
# Whole result
# ---------------------------------------------------------------------------
def test_results(tmp_path):
    figures = flow.results(work_tree(tmp_path))
    assert figures["violations"] == 4
    assert figures["setup_slack_ns"] == 1.9457
    assert figures["hold_slack_ns"] == 0.1398
    assert figures["setup_slack_fast_ns"] == 4.6640
    assert figures["hold_slack_slow_ns"] == 0.3033
    assert figures["gray_crossing_slack_ns"] == 3.6554
    assert figures["count_crossing_slack_ns"] == 13.0760
    assert figures["gray_crossing_slack_fast_ns"] == 4.6566
    assert figures["count_crossing_slack_slow_ns"] == 13.0760
    assert figures["area_um2"] == 33418.3
    assert figures["cells"] == 4233
    assert figures["power_mw"] == pytest.approx(5.18)
    assert figures["power_slow_mw"] == pytest.approx(3.56)


def test_results_crossing_worst_corner(tmp_path):
    swapped = (case("flow_bench.rpt")
               .replace("crossing slow gray 3.6554", "crossing slow gray 4.6566")
               .replace("crossing fast gray 4.6566", "crossing fast gray -0.5000"))
    figures = flow.results(work_tree(tmp_path, **{"6_bench.rpt": swapped}))
    assert figures["gray_crossing_slack_ns"] == -0.5
    assert figures["gray_crossing_slack_slow_ns"] == 4.6566
    assert figures["gray_crossing_slack_fast_ns"] == -0.5


def test_results_drc_report_disagrees(tmp_path):
    with pytest.raises(FlowError):
        flow.results(work_tree(tmp_path, **{"5_route_drc.rpt": ""}))


def test_results_negative_count(tmp_path):
    route = case("flow_route.json").replace('"detailedroute__antenna__violating__nets": 1',
                                            '"detailedroute__antenna__violating__nets": -1')
    with pytest.raises(FlowError):
        flow.results(work_tree(tmp_path, **{"5_2_route.json": route}))


def test_results_file_missing(tmp_path):
    with pytest.raises(FlowError):
        flow.results(work_tree(tmp_path, **{"6_bench.rpt": None}))


def test_results_no_work_folder(tmp_path):
    with pytest.raises(FlowError):
        flow.results(tmp_path / "flow")
