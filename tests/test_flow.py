import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


flow_run = load("flow_run", ROOT / "flow" / "run.py")
logic_run = load("logic_run_gates", ROOT / "benches" / "logic" / "run.py")
FlowError = flow_run.FlowError


def case(name):
    return (CASES / name).read_text()


# CORNER TIMING
def test_slacks_of_one_corner():
    assert flow_run.read_worst_slacks(case("flow_sta_slow.log")) == (2.8475, 0.2305)
    assert flow_run.read_worst_slacks(case("flow_sta_fast.log")) == (3.4640, 0.0967)


def test_negative_slacks_stay_negative():
    assert flow_run.read_worst_slacks(case("flow_sta_negative.log")) == (-1.1563, -0.2695)


@pytest.mark.parametrize("name", ["flow_sta_no_hold.log", "flow_sta_garbled.log"])
def test_incomplete_corner_report_raises(name):
    with pytest.raises(FlowError):
        flow_run.read_worst_slacks(case(name))


def test_empty_corner_report_raises():
    with pytest.raises(FlowError):
        flow_run.read_worst_slacks("")


def test_two_sessions_in_one_log_raise():
    with pytest.raises(FlowError):
        flow_run.read_worst_slacks(case("flow_sta_slow.log") + case("flow_sta_fast.log"))


def test_worst_of_corners_in_both_orders():
    slow = flow_run.read_worst_slacks(case("flow_sta_slow.log"))
    fast = flow_run.read_worst_slacks(case("flow_sta_fast.log"))
    assert flow_run.worst_of({"slow": slow, "fast": fast}) == (2.8475, 0.0967)
    assert flow_run.worst_of({"fast": fast, "slow": slow}) == (2.8475, 0.0967)


def test_worst_of_corners_takes_each_check_apart():
    assert flow_run.worst_of({"slow": (-1.1563, 0.2305), "fast": (3.4640, -0.2695)}) == (-1.1563, -0.2695)
    assert flow_run.worst_of({"fast": (3.4640, -0.2695), "slow": (-1.1563, 0.2305)}) == (-1.1563, -0.2695)


def test_one_corner_alone_raises():
    with pytest.raises(FlowError):
        flow_run.worst_of({"slow": (2.8475, 0.2305)})


# ROUTING AND AREA
def test_route_violations_of_the_last_iteration():
    assert flow_run.read_route_violations(case("flow_route.log")) == 0
    assert flow_run.read_route_violations(case("flow_route_left.log")) == 7


def test_unfinished_route_raises():
    with pytest.raises(FlowError):
        flow_run.read_route_violations(case("flow_route_cut.log"))


def test_route_log_without_count_raises():
    with pytest.raises(FlowError):
        flow_run.read_route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_core_area():
    assert flow_run.read_core_area(case("flow_report.json")) == pytest.approx(50420.4)


@pytest.mark.parametrize("name", ["flow_report_no_area.json", "flow_report_garbled.json"])
def test_bad_metrics_raise(name):
    with pytest.raises(FlowError):
        flow_run.read_core_area(case(name))


def test_missing_report_raises(tmp_path):
    with pytest.raises(FlowError):
        flow_run.read_file(tmp_path / "6_report.json")


# GATE-LEVEL SOURCES
def test_gate_sources_replace_the_rtl(tmp_path):
    netlist = tmp_path / "6_final.v"
    netlist.write_text("module pll_ctrl (ref_clk);\n  input ref_clk;\nendmodule\n")
    files = logic_run.sources(str(netlist))
    assert netlist in files
    assert not any(path.parent.name == "rtl" for path in files)
    assert [path.name for path in files[-2:]] == ["sg13g2_stdcell.v", "sg13g2_udp.v"]


@pytest.mark.parametrize("text", [None, "module other (a);\n  input a;\nendmodule\n"], ids=["missing", "other module"])
def test_bad_gate_netlist_fails(tmp_path, text):
    netlist = tmp_path / "6_final.v"
    if text is not None:
        netlist.write_text(text)
    with pytest.raises(SystemExit):
        logic_run.sources(str(netlist))
