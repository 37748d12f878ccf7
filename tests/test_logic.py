import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
import logic  # noqa: E402
from script_run import figures, run_script  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "tb" / "logic.py"
BENCH_LOG = (CASES / "logic_bench_known.log").read_text()
RESET_LOG = (CASES / "logic_reset_known.log").read_text()


def run(tmp_path, *arguments):
    return run_script(SCRIPT, "--out", tmp_path / "logic", *arguments)


def broken_copy(tmp_path, *edits):
    text = (ROOT / "rtl" / "natsym_wake.sv").read_text()
    for old, new in edits:
        assert text.count(old) >= 1, f"the sequencer no longer contains {old!r}"
        text = text.replace(old, new)
    path = tmp_path / "natsym_wake.sv"
    path.write_text(text)
    return path


def test_known_bench_log():
    result = logic.read_bench_log(BENCH_LOG)
    assert result["failures"] == 2
    assert result["checks"] == 41
    assert result["failed"][1].startswith("FAIL good_phase_3_ready_after_fourteen_periods")


def test_known_reset_log():
    result = logic.read_reset_log(RESET_LOG)
    assert result["unknown_outputs"] == 5
    assert result["samples"] == 2694
    assert len(result["unknown"]) == 3


@pytest.mark.parametrize("reader, text", [(logic.read_bench_log, BENCH_LOG),
                                          (logic.read_reset_log, RESET_LOG)])
def test_missing_finishing_marker_fails(reader, text):
    cut = "\n".join(text.splitlines()[:-1]) + "\n"
    with pytest.raises(logic.LogError, match="does not end with"):
        reader(cut)


@pytest.mark.parametrize("garbled", ["failures = 2x", "failures = ", "failures = -2",
                                     "failures = 2.0", "failures 2", "failure = 2"])
def test_garbled_figure_line_fails(garbled):
    with pytest.raises(logic.LogError):
        logic.read_bench_log(BENCH_LOG.replace("failures = 2", garbled))


def test_unknown_line_fails():
    text = BENCH_LOG.replace("checks = 41", "checks = 41\nWARNING: tb.sv:12: timescale inherited")
    with pytest.raises(logic.LogError, match="not understood"):
        logic.read_bench_log(text)


def test_failures_must_match_listed_checks():
    with pytest.raises(logic.LogError, match="failed checks are listed"):
        logic.read_bench_log(BENCH_LOG.replace("failures = 2", "failures = 1"))


def test_no_checks_fails():
    with pytest.raises(logic.LogError, match="no check"):
        logic.read_bench_log("failures = 0\nchecks = 0\nfinished natsym_wake_tb\n")


def test_figure_printed_twice_fails():
    with pytest.raises(logic.LogError, match="twice"):
        logic.read_bench_log(BENCH_LOG.replace("checks = 41", "checks = 41\nchecks = 41"))


def test_unknowns_listed_without_count_fails():
    with pytest.raises(logic.LogError, match="unknowns are listed"):
        logic.read_reset_log(RESET_LOG.replace("unknown_outputs = 5", "unknown_outputs = 0"))


def test_sequencer_passes(tmp_path):
    completed = run(tmp_path)
    assert completed.returncode == 0, completed.stderr
    printed = figures(completed.stdout)
    assert printed["failures"] == 0
    assert printed["checks"] > 700
    assert printed["unknown_outputs"] == 0
    assert printed["reset_samples"] > 2000


# bias_en taken from enable alone passes an unknown enable through during reset;
# a synchronous clear on the release flops with short taken straight from
# open_q leaves short unknown while the clock is stopped in reset
@pytest.mark.parametrize("edits", [
    [("assign bias_en = clear_n;", "assign bias_en = enable;")],
    [("    always_ff @(posedge clk or negedge clear_n) begin\n        if (!clear_n) begin\n"
      "            count   <= '0;",
      "    always_ff @(posedge clk) begin\n        if (!clear_n) begin\n"
      "            count   <= '0;"),
     ("assign short = ~(open_q & bias_sync & clear_n);", "assign short = ~open_q;")],
], ids=["bias_en_without_reset", "release_flops_without_reset"])
def test_reset_test_sees_unknown_in_broken_copy(tmp_path, edits):
    completed = run(tmp_path, "--rtl", broken_copy(tmp_path, *edits))
    assert completed.returncode == 0, completed.stderr
    assert figures(completed.stdout)["unknown_outputs"] > 0
    assert "unknown " in completed.stderr


# chop held until bias_good is synchronised, chop cleared only on a clock edge,
# and chop pulled low while the clock is high (a quarter duty)
@pytest.mark.parametrize("edits, failed", [
    ([("else          chop_q <= ~chop_q;", "else if (bias_sync) chop_q <= ~chop_q;")],
     "chop_starts_on_first_edge"),
    ([("always_ff @(posedge clk or negedge clear_n) begin\n        if (!clear_n) chop_q",
       "always_ff @(posedge clk) begin\n        if (!clear_n) chop_q"),
      ("assign chop  = chop_q & clear_n;", "assign chop  = chop_q;")],
     "chop_low"),
    ([("assign chop  = chop_q & clear_n;", "assign chop  = chop_q & clear_n & ~clk;")],
     "chop_high_one_clock"),
], ids=["chop_waits_for_bias_good", "chop_without_reset", "chop_short_duty"])
def test_bench_catches_broken_chop(tmp_path, edits, failed):
    completed = run(tmp_path, "--rtl", broken_copy(tmp_path, *edits))
    assert completed.returncode == 0, completed.stderr
    assert figures(completed.stdout)["failures"] > 0
    assert failed in completed.stderr


def test_missing_rtl_fails(tmp_path):
    completed = run(tmp_path, "--rtl", tmp_path / "absent.sv")
    assert completed.returncode != 0
    assert "failures" not in completed.stdout


def test_rtl_that_does_not_compile_fails(tmp_path):
    completed = run(tmp_path, "--rtl", broken_copy(tmp_path, ("endmodule", "")))
    assert completed.returncode != 0
    assert "iverilog" in completed.stderr
    assert "failures" not in completed.stdout
