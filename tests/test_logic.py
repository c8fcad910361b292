"""The readers of the logic's command benches: scripts/logic.py (rows
logic_bench, logic_reset) and flow/run.py (rows flow_routed,
flow_slack_slow, flow_slack_fast). A known report gives its figure; a
missing, doubled or garbled one fails."""

import importlib.util

import pytest

from conftest import ROOT

import logic

CASES = ROOT / "tests" / "cases"

_spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(flow_run)


def case(kind, name):
    return (CASES / kind / name).read_text()


# --- scripts/logic.py

def test_bench_summary_reads_back():
    got = logic.read_bench(case("logic", "bench_pass.txt"))
    assert (got["checks"], got["failures"], got["searches"]) == (1136820, 0, 171)


def test_bench_failures_are_counted_and_listed():
    got = logic.read_bench(case("logic", "bench_fail.txt"))
    assert got["failures"] == 2 and len(got["fail_lines"]) == 2


@pytest.mark.parametrize("name", ["bench_garbled.txt", "bench_missing.txt", "bench_timeout.txt",
                                  "bench_short.txt"])
def test_bench_bad_output_fails(name):
    with pytest.raises(logic.LogicError):
        logic.read_bench(case("logic", name))


def test_bench_count_without_its_lines_fails():
    with pytest.raises(logic.LogicError):
        logic.read_bench("logic_bench: checks = 100, failures = 3, searches = 171\n")


def test_reset_summary_reads_back():
    got = logic.read_reset(case("logic", "reset_pass.txt"))
    assert (got["checks"], got["unknown_outputs"], got["x_at_start"]) == (7103, 0, 31)
    got = logic.read_reset(case("logic", "reset_unknown.txt"))
    assert got["unknown_outputs"] == 1 and len(got["unknown_lines"]) == 1


@pytest.mark.parametrize("name", ["reset_known_start.txt", "reset_twice.txt", "bench_pass.txt"])
def test_reset_bad_output_fails(name):
    with pytest.raises(logic.LogicError):
        logic.read_reset(case("logic", name))


def test_a_bench_that_does_not_build_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="could not build"):
        logic.run_bench("broken", "tests/cases/logic/tb_broken.sv", tmp_path)


def test_a_bench_builds_with_the_logic_and_runs(tmp_path):
    out = logic.run_bench("tiny", "tests/cases/logic/tb_tiny.sv", tmp_path)
    assert logic.read_reset(out)["unknown_outputs"] == 1


# --- flow/run.py

def test_flow_figures_read_back():
    got = flow_run.figures(case("flow", "route_clean_log.txt"), case("flow", "route_drc_clean.rpt"),
                           case("flow", "route_clean_log.txt"), case("flow", "corners.rpt"))
    assert got["drc_violations"] == 0  # the last iteration's count, not the 23 before it
    assert got["antenna_violations"] == 0  # the check after the repair, not the one before it
    assert got["violations"] == 0
    assert got["slack_slow_ns"] == pytest.approx(0.5772)
    assert got["slack_fast_ns"] == pytest.approx(-0.0125)  # the worse of setup and hold, negative kept
    assert got["setup_slack_fast_ns"] == pytest.approx(3124.8)


def test_flow_violations_add_up():
    got = flow_run.figures(case("flow", "route_two_log.txt"), case("flow", "route_drc_two.rpt"),
                           case("flow", "route_two_log.txt"), case("flow", "corners.rpt"))
    assert (got["drc_violations"], got["antenna_violations"], got["violations"]) == (2, 3, 5)


def test_flow_log_and_report_that_disagree_fail():
    with pytest.raises(flow_run.FlowError, match="disagree|lists"):
        flow_run.figures(case("flow", "route_clean_log.txt"), case("flow", "route_drc_two.rpt"),
                         case("flow", "route_clean_log.txt"), case("flow", "corners.rpt"))


def test_flow_cut_log_fails():
    with pytest.raises(flow_run.FlowError, match="DRT-0199"):
        flow_run.read_drc_log(case("flow", "route_cut_log.txt"))
    with pytest.raises(flow_run.FlowError, match="ANT-0002"):
        flow_run.read_antenna_log(case("flow", "route_cut_log.txt"))


def test_flow_garbled_drc_report_fails():
    with pytest.raises(flow_run.FlowError):
        flow_run.read_drc_report(case("flow", "route_drc_garbled.rpt"))


@pytest.mark.parametrize("name", ["corners_no_fast.rpt", "corners_garbled.rpt", "corners_unconstrained.rpt",
                                  "route_drc_clean.rpt"])
def test_flow_bad_corner_report_fails(name):
    with pytest.raises(flow_run.FlowError):
        flow_run.read_corners(case("flow", name))


def test_flow_missing_report_fails(tmp_path):
    with pytest.raises(flow_run.FlowError, match="wrote no"):
        flow_run._text(ROOT / "build" / "flow" / "no_such_run" / "6_corners.rpt")
