import pathlib

import pytest

from bolster_ring import bench_flow

CASE = pathlib.Path(__file__).parent / "cases" / "flow"
REPORT = CASE / "reports" / "sky130hd" / "pll_ctrl" / "base" / "6_corner_slack.rpt"


def write(tmp_path, text, name="6_corner_slack.rpt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# corner report

def test_corner_slacks_read_from_the_report():
    slacks = bench_flow.corner_slacks(REPORT)
    assert slacks == {"slow": (1.25, 0.41), "fast": (9.8, 0.07)}


def test_worst_takes_setup_and_hold_from_different_corners():
    setup, hold = bench_flow.worst_slacks(bench_flow.corner_slacks(REPORT))
    assert setup == pytest.approx(1.25)
    assert hold == pytest.approx(0.07)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_is_independent_of_the_corner_order(tmp_path, order):
    lines = {"slow": "slow setup_slack_ns 0.5000 hold_slack_ns 0.2000",
             "fast": "fast setup_slack_ns 3.0000 hold_slack_ns -0.0300"}
    path = write(tmp_path, "\n".join(lines[corner] for corner in order) + "\n")
    assert bench_flow.worst_slacks(bench_flow.corner_slacks(path)) == (pytest.approx(0.5), pytest.approx(-0.03))


def test_negative_setup_slack_stays_negative(tmp_path):
    path = write(tmp_path, "slow setup_slack_ns -2.4000 hold_slack_ns 0.1000\n"
                           "fast setup_slack_ns 4.0000 hold_slack_ns 0.2000\n")
    setup, hold = bench_flow.worst_slacks(bench_flow.corner_slacks(path))
    assert setup == pytest.approx(-2.4)
    assert hold == pytest.approx(0.1)


def test_missing_report_fails(tmp_path):
    with pytest.raises(bench_flow.FlowError, match="missing"):
        bench_flow.corner_slacks(tmp_path / "6_corner_slack.rpt")


def test_missing_corner_fails(tmp_path):
    path = write(tmp_path, "slow setup_slack_ns 1.0000 hold_slack_ns 0.1000\n")
    with pytest.raises(bench_flow.FlowError, match="fast"):
        bench_flow.corner_slacks(path)


@pytest.mark.parametrize("line", ["slow setup_slack_ns 1.0000 hold_slack_ns",
                                  "slow setup_slack_ns abc hold_slack_ns 0.1000",
                                  "slow setup_slack_ns nan hold_slack_ns 0.1000",
                                  "slow hold_slack_ns 0.1000 setup_slack_ns 1.0000"])
def test_garbled_line_fails(tmp_path, line):
    path = write(tmp_path, line + "\nfast setup_slack_ns 4.0000 hold_slack_ns 0.2000\n")
    with pytest.raises(bench_flow.FlowError, match="line 1"):
        bench_flow.corner_slacks(path)


def test_unconstrained_corner_fails(tmp_path):
    path = write(tmp_path, "slow setup_slack_ns 1.0000 hold_slack_ns 0.1000\n"
                           "fast setup_slack_ns 1e+30 hold_slack_ns 1e+30\n")
    with pytest.raises(bench_flow.FlowError, match="no constrained path"):
        bench_flow.corner_slacks(path)


def test_corner_given_twice_fails(tmp_path):
    path = write(tmp_path, "slow setup_slack_ns 1.0000 hold_slack_ns 0.1000\n"
                           "slow setup_slack_ns 2.0000 hold_slack_ns 0.1000\n"
                           "fast setup_slack_ns 4.0000 hold_slack_ns 0.2000\n")
    with pytest.raises(bench_flow.FlowError, match="twice"):
        bench_flow.corner_slacks(path)


# routing and size

def test_route_violations_counted():
    assert bench_flow.route_violations(CASE / "logs" / "sky130hd" / "pll_ctrl" / "base" / "5_2_route.json") == 3


def test_route_metrics_without_the_count_fail(tmp_path):
    path = write(tmp_path, '{"detailedroute__route__wirelength": 100}', "5_2_route.json")
    with pytest.raises(bench_flow.FlowError, match="drc_errors"):
        bench_flow.route_violations(path)


def test_garbled_metrics_fail(tmp_path):
    path = write(tmp_path, '{"detailedroute__route__drc_errors": ', "5_2_route.json")
    with pytest.raises(bench_flow.FlowError, match="garbled"):
        bench_flow.route_violations(path)


def test_missing_route_metrics_fail(tmp_path):
    with pytest.raises(bench_flow.FlowError, match="missing"):
        bench_flow.route_violations(tmp_path / "5_2_route.json")


def test_design_size_in_percent():
    cells, area, utilisation = bench_flow.design_size(CASE / "logs" / "sky130hd" / "pll_ctrl" / "base" /
                                                      "6_report.json")
    assert cells == 2750
    assert area == pytest.approx(21500.25)
    assert utilisation == pytest.approx(41.25)


def test_figures_of_a_finished_flow():
    result = bench_flow.figures(CASE)
    assert result["setup_slack_ns"] == "1.2500"
    assert result["hold_slack_ns"] == "0.0700"
    assert result["route_violations"] == "3"
    assert result["cells"] == "2750"
