import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "crossings"))
import crossings  # noqa: E402

PRINTED = """restart fast dvdd=1.08 vdd=1.08: good_at=1.3035e-05, bias_good_us=13.035
row bias_restart, met on the schematic: 13.0351 us (at most 250) at fast dvdd=1.08 vdd=1.08
row other_row, missed on the schematic: 300 us (at most 250) at fast dvdd=1.08 vdd=1.08
Not a sign-off. Schematic of bias; runs in build/signoff/natsym.sim.restart/spec
"""


def test_figures_and_rows():
    figures, rows = crossings.parse("restart", PRINTED)
    assert figures == {"good_at": "1.3035e-05", "bias_good_us": "13.035"}
    assert [(row["row"], row["status"], row["value"], row["unit"]) for row in rows] == [
        ("bias_restart", "met", "13.0351", "us"), ("other_row", "missed", "300", "us")]
    assert rows[1]["limit"] == "at most 250"


def test_row_without_unit():
    _, rows = crossings.parse("logic", "logic tt: failures=0\nrow logic_bench, met on the schematic: 0 (at most 0) at tt\n")
    assert rows[0]["unit"] == "" and rows[0]["value"] == "0"


def test_other_bench_is_no_figure():
    with pytest.raises(crossings.CrossingError):
        crossings.parse("noise", PRINTED)


def test_garbled_row_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.parse("restart", "restart tt: bias_good_us=13\nrow bias_restart met 13 us\n")


def test_garbled_figure_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.parse("restart", "restart tt: bias_good_us 13\n")


def test_rows_held_at_their_own_corners_are_no_miss(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "other_row"\ncorners = ["tt"]\nreason = "typical only"\n'
                      '[[spec]]\nname = "bias_restart"\n')
    limited = crossings.own_corners([limits])
    assert limited == {"other_row": (["tt"], "typical only")}
    results = {bench: {name: crossings.CrossingError("not run") for name, *_ in crossings.CROSSINGS}
               for bench in crossings.BENCHES}
    results["restart"]["fast_hot_low_supply"] = crossings.parse("restart", PRINTED)
    record = tmp_path / "crossings.rst"
    misses = crossings.write_record(results, record, "abc1234", limited)
    assert not any("other_row" in line for line in misses)
    assert "held at tt only (typical only)" in record.read_text()
    misses = crossings.write_record(results, record, "abc1234")
    assert any("other_row missed" in line for line in misses)


def test_missing_log_is_a_failure(tmp_path):
    _, results = crossings.run_bench("restart", tmp_path, from_logs=True)
    assert all(isinstance(outcome, crossings.CrossingError) for outcome in results.values())


def test_first_figure_line_is_the_crossing_itself():
    text = ("noise slow: noise_uvrms=52.082\n"
            "noise slow temp=70: noise_uvrms=59.184\n"
            "row noise, met on the schematic: 52.0823 uVrms (at most 60) at slow\n")
    figures, rows = crossings.parse("noise", text)
    assert figures == {"noise_uvrms": "52.082"}
    assert rows[0]["value"] == "52.0823"
