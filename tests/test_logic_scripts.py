import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(path):
    spec = importlib.util.spec_from_file_location(Path(path).stem, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


flow = load("flow/run.py")
logic_reset = load("benches/logic_reset.py")
logic_bench = load("benches/logic_bench.py")

DRC_MARKER = """violation type: Short
\tsrcs: net:_101_ net:_102_
\tbbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1
"""

TIMING = """check_setup begin
check_setup end
worst_setup_ns {setup}
worst_hold_ns {hold}
"""


def write_route(folder, markers, logged):
    (folder / "5_route_drc.rpt").write_text(DRC_MARKER * markers)
    (folder / "5_2_route.log").write_text(
        "[INFO DRT-0199]   Number of violations = 13.\n"
        f"[INFO DRT-0199]   Number of violations = {logged}.\n"
        "[INFO ANT-0002] Found 4 net violations.\n"
        "[INFO ANT-0002] Found 1 net violations.\n")


def write_drc(folder, values, count):
    (folder / "6_drc.lyrdb").write_text(
        "<report-database>\n" + " <value>polygon</value>\n" * values + "</report-database>\n")
    (folder / "6_drc_count.rpt").write_text(f"{count}\n")


# ROUTING AND ANTENNA
def test_routing_violations_from_the_last_iteration(tmp_path):
    write_route(tmp_path, 3, 3)
    assert flow.routing_violations(tmp_path, tmp_path) == 3


def test_routing_report_against_log_mismatch_fails(tmp_path):
    write_route(tmp_path, 2, 3)
    with pytest.raises(flow.FlowError):
        flow.routing_violations(tmp_path, tmp_path)


def test_missing_routing_report_fails(tmp_path):
    write_route(tmp_path, 0, 0)
    (tmp_path / "5_route_drc.rpt").unlink()
    with pytest.raises(flow.FlowError):
        flow.routing_violations(tmp_path, tmp_path)


def test_antenna_violations_take_the_last_check(tmp_path):
    write_route(tmp_path, 0, 0)
    assert flow.antenna_violations(tmp_path) == 1
    (tmp_path / "5_2_route.log").write_text(
        "[INFO ANT-0002] Found 1 net violations.\n[INFO ANT-0002] Found 4 net violations.\n")
    assert flow.antenna_violations(tmp_path) == 4


def test_route_log_without_antenna_check_fails(tmp_path):
    (tmp_path / "5_2_route.log").write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(tmp_path)


# DRC
def test_drc_count(tmp_path):
    write_drc(tmp_path, 2, 2)
    assert flow.drc_violations(tmp_path) == 2


@pytest.mark.parametrize("count", ["3", "x", ""])
def test_drc_count_against_database_mismatch_fails(tmp_path, count):
    write_drc(tmp_path, 2, count)
    with pytest.raises(flow.FlowError):
        flow.drc_violations(tmp_path)


def test_drc_database_that_is_no_report_fails(tmp_path):
    (tmp_path / "6_drc.lyrdb").write_text("DRC not supported on this platform\n")
    (tmp_path / "6_drc_count.rpt").write_text("0\n")
    with pytest.raises(flow.FlowError):
        flow.drc_violations(tmp_path)


# TIMING
def test_slack_keeps_its_sign():
    slacks = flow.parse_timing(TIMING.format(setup="-0.25", hold="0.5"), "sta.log")
    assert slacks == {"setup": -0.25, "hold": 0.5}
    slacks = flow.parse_timing(TIMING.format(setup="0.5", hold="-0.25"), "sta.log")
    assert slacks == {"setup": 0.5, "hold": -0.25}


@pytest.mark.parametrize("text", [
    TIMING.format(setup="1.0", hold="nan"),
    TIMING.format(setup="1e+30", hold="0.1"),
    TIMING.format(setup="1.0", hold="0.1").replace("worst_hold_ns 0.1\n", ""),
    TIMING.format(setup="1.0", hold="0.1") + "worst_hold_ns 0.2\n",
    TIMING.format(setup="1.0", hold="0.1").replace("check_setup end\n", ""),
    TIMING.format(setup="1.0", hold="0.1").replace(
        "check_setup end",
        "Warning: There is 1 input port missing set_input_delay.\ncheck_setup end"),
    "Error: sta_slow.tcl, 5 cannot open 'missing.spef'.\n" + TIMING.format(setup="1.0", hold="0.1"),
])
def test_unparsed_or_untimed_slack_fails(text):
    with pytest.raises(flow.FlowError):
        flow.parse_timing(text, "sta.log")


# BENCH FIGURES
@pytest.mark.parametrize("module", [logic_reset, logic_bench])
def test_bench_figure(module):
    assert module.figure("samples = 3\nfailures = 12\n", "failures", "run.log") == 12


@pytest.mark.parametrize("log", ["", "failures = 1\nfailures = 2\n", "failures = x\n"])
@pytest.mark.parametrize("module", [logic_reset, logic_bench])
def test_missing_or_repeated_bench_figure_fails(module, log):
    with pytest.raises(SystemExit):
        module.figure(log, "failures", "run.log")
