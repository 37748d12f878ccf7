import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import flow_figures  # noqa: E402
from script_run import figures, run_script  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "flow" / "flow_figures.py"
REPORT = CASES / "flow_route_drc.rpt"
ROUTE_LOG = CASES / "flow_route.log"

TIMING = """\
Startpoint: bias_meta$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)
           0.52   data arrival time
setup_slack_ns = {setup}
hold_slack_ns = {hold}
cell_count = {count}
cell_area_um2 = 743.90
"""


def timing_log(tmp_path, corner, setup, hold, count=43):
    path = tmp_path / f"sta_{corner}.log"
    path.write_text(TIMING.format(setup=setup, hold=hold, count=count))
    return path


def clean_route(tmp_path):
    report = tmp_path / "clean_drc.rpt"
    report.write_text("")
    log = tmp_path / "clean_route.log"
    log.write_text(ROUTE_LOG.read_text().replace("violations = 4.", "violations = 0."))
    return report, log


def run(*arguments):
    return run_script(SCRIPT, *arguments)


def test_known_report_and_log():
    assert flow_figures.count_report(REPORT) == 4
    assert flow_figures.count_log(ROUTE_LOG) == 4
    assert flow_figures.route_violations(REPORT, ROUTE_LOG) == 4


def test_empty_report_is_a_clean_route(tmp_path):
    report, log = clean_route(tmp_path)
    assert flow_figures.route_violations(report, log) == 0


def test_known_corners(tmp_path):
    report, log = clean_route(tmp_path)
    timing = {"slow": timing_log(tmp_path, "slow", 18309.7241, 0.2995),
              "fast": timing_log(tmp_path, "fast", 18310.2007, 0.1261)}
    result = flow_figures.figures(timing, report, log)
    assert result["setup_slack_ns"] == pytest.approx(18309.7241, abs=1e-9)
    assert result["hold_slack_ns"] == pytest.approx(0.1261, abs=1e-9)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.2995, abs=1e-9)
    assert result["setup_slack_fast_ns"] == pytest.approx(18310.2007, abs=1e-9)
    assert result["route_violations"] == 0
    assert result["cell_count"] == 43
    assert result["cell_area_um2"] == pytest.approx(743.9)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_either_corner(tmp_path, order):
    report, log = clean_route(tmp_path)
    first, second = order
    timing = {first: timing_log(tmp_path, first, 12.5, -0.04),
              second: timing_log(tmp_path, second, -3.25, 0.2)}
    result = flow_figures.figures(timing, report, log)
    assert result["setup_slack_ns"] == pytest.approx(-3.25, abs=1e-9)
    assert result["hold_slack_ns"] == pytest.approx(-0.04, abs=1e-9)
    assert result[f"setup_slack_{first}_ns"] == pytest.approx(12.5, abs=1e-9)
    assert result[f"hold_slack_{second}_ns"] == pytest.approx(0.2, abs=1e-9)


def test_command_line_prints_every_figure(tmp_path):
    report, log = clean_route(tmp_path)
    completed = run("--timing", f"slow={timing_log(tmp_path, 'slow', 18309.7241, 0.2995)}",
                    "--timing", f"fast={timing_log(tmp_path, 'fast', 18310.2007, 0.1261)}",
                    "--route-report", report, "--route-log", log)
    assert completed.returncode == 0, completed.stderr
    printed = figures(completed.stdout)
    assert printed["setup_slack_ns"] == pytest.approx(18309.7241, abs=1e-4)
    assert printed["hold_slack_ns"] == pytest.approx(0.1261, abs=1e-4)
    assert printed["route_violations"] == 0
    assert printed["hold_slack_fast_ns"] == pytest.approx(0.1261, abs=1e-4)
    assert printed["cell_count"] == 43


def test_command_line_counts_violations(tmp_path):
    completed = run("--timing", f"slow={timing_log(tmp_path, 'slow', 1.0, 0.1)}",
                    "--route-report", REPORT, "--route-log", ROUTE_LOG)
    assert completed.returncode == 0, completed.stderr
    assert figures(completed.stdout)["route_violations"] == 4


def failure(tmp_path, report=None, log=None, timing=None):
    clean_report, clean_log = clean_route(tmp_path)
    timing = timing or {"slow": timing_log(tmp_path, "slow", 1.0, 0.1)}
    arguments = []
    for corner, path in timing.items():
        arguments += ["--timing", f"{corner}={path}"]
    completed = run(*arguments, "--route-report", report or clean_report,
                    "--route-log", log or clean_log)
    assert completed.returncode != 0
    assert "route_violations" not in completed.stdout
    return completed.stderr


def test_missing_report_fails(tmp_path):
    assert "no detailed-route report" in failure(tmp_path, report=tmp_path / "absent.rpt")


def test_missing_route_log_fails(tmp_path):
    assert "no detailed-route log" in failure(tmp_path, log=tmp_path / "absent.log")


def test_missing_timing_log_fails(tmp_path):
    assert "no timing log" in failure(tmp_path, timing={"slow": tmp_path / "absent.log"})


def test_report_without_box_fails(tmp_path):
    garbled = tmp_path / "garbled.rpt"
    lines = REPORT.read_text().splitlines()
    garbled.write_text("\n".join(lines[:5] + lines[6:]) + "\n")
    assert "entries of three" in failure(tmp_path, report=garbled)


def test_report_with_cut_box_fails(tmp_path):
    garbled = tmp_path / "garbled.rpt"
    garbled.write_text(REPORT.read_text().replace("(48.5800, 47.5600) on Layer Metal2",
                                                  "(48.5800, 47.56"))
    assert "unreadable entry" in failure(tmp_path, report=garbled)


def test_report_and_log_that_disagree_fail(tmp_path):
    assert "ends with 0" in failure(tmp_path, report=REPORT)


def test_unfinished_route_fails(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text(ROUTE_LOG.read_text().replace("[INFO DRT-0198] Complete detail routing.\n", ""))
    assert "did not complete" in failure(tmp_path, report=REPORT, log=log)


def test_log_without_count_fails(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0198] Complete detail routing.\n")
    assert "no violation count" in failure(tmp_path, log=log)


def test_missing_hold_figure_fails(tmp_path):
    path = tmp_path / "sta_slow.log"
    path.write_text(TIMING.format(setup=1.0, hold=0.1, count=43).replace("hold_slack_ns", "hold"))
    assert "no hold_slack_ns" in failure(tmp_path, timing={"slow": path})


@pytest.mark.parametrize("value", ["1000000043293988911.0e+20", "nan", "inf", "0.1x"])
def test_untimed_or_garbled_slack_fails(tmp_path, value):
    path = tmp_path / "sta_slow.log"
    path.write_text(TIMING.format(setup=value, hold=0.1, count=43))
    failure(tmp_path, timing={"slow": path})


def test_twice_printed_slack_fails(tmp_path):
    path = timing_log(tmp_path, "slow", 1.0, 0.1)
    path.write_text(path.read_text() + "hold_slack_ns = 0.3\n")
    assert "printed twice" in failure(tmp_path, timing={"slow": path})


def test_corners_with_different_netlists_fail(tmp_path):
    timing = {"slow": timing_log(tmp_path, "slow", 1.0, 0.1, count=43),
              "fast": timing_log(tmp_path, "fast", 1.0, 0.1, count=44)}
    assert "different netlists" in failure(tmp_path, timing=timing)
