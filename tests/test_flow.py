import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


# slack from one corner's session

def test_slacks_read_from_session_log():
    assert flow.read_slacks(case("sta_slow.txt")) == (1.6148, 0.3132)
    assert flow.read_slacks(case("sta_fast.txt")) == (2.3132, 0.1319)


def test_negative_slacks_are_read():
    assert flow.read_slacks(case("sta_negative.txt")) == (-0.8852, -0.0213)


@pytest.mark.parametrize("name", ["sta_no_hold.txt", "sta_garbled.txt", "sta_untimed.txt"])
def test_bad_session_log_fails(name):
    with pytest.raises(flow.FlowError):
        flow.read_slacks(case(name))


def test_repeated_figure_fails():
    text = case("sta_slow.txt") + case("sta_fast.txt")
    with pytest.raises(flow.FlowError):
        flow.read_slacks(text)


# worst over corners

def test_worst_slack_in_both_orders():
    slow = flow.read_slacks(case("sta_slow.txt"))
    fast = flow.read_slacks(case("sta_fast.txt"))
    for first, second in ((slow, fast), (fast, slow)):
        assert flow.worst([first[0], second[0]]) == 1.6148
        assert flow.worst([first[1], second[1]]) == 0.1319


def test_worst_of_nothing_fails():
    with pytest.raises(flow.FlowError):
        flow.worst([])


# detailed-route violations

def test_clean_route_reads_zero():
    assert flow.read_route_violations(case("route_clean.json"), case("route_clean.rpt")) == 0


def test_violations_counted():
    assert flow.read_route_violations(case("route_two.json"), case("route_two.rpt")) == 2


@pytest.mark.parametrize("metrics, report", [
    ("route_no_count.json", "route_clean.rpt"),
    ("route_cut.json", "route_clean.rpt"),
    ("route_clean.json", "route_two.rpt"),
    ("route_two.json", "route_clean.rpt"),
])
def test_bad_route_reports_fail(metrics, report):
    with pytest.raises(flow.FlowError):
        flow.read_route_violations(case(metrics), case(report))


# Liberty lists from the flow's print targets

def test_liberty_lists_read():
    text = case("libs.txt")
    assert flow.read_make_list(text, "SLOW_LIB_FILES")[0].endswith("sg13g2_stdcell_slow_1p08V_125C.lib")
    assert len(flow.read_make_list(text, "FAST_LIB_FILES")) == 1


def test_missing_liberty_list_fails():
    with pytest.raises(flow.FlowError):
        flow.read_make_list("SLOW_LIB_FILES: \n", "SLOW_LIB_FILES")
    with pytest.raises(flow.FlowError):
        flow.read_make_list(case("libs.txt"), "TYP_LIB_FILES")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_file(tmp_path / "5_route_drc.rpt")
    (tmp_path / "6_final.spef").write_text("")
    with pytest.raises(flow.FlowError):
        flow.require(tmp_path / "6_final.spef")
