import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import extras  # noqa: E402

DECK = ".temp {temp}\n.option seed=1 rshunt=1e12\n"

RANGE_LOG = """low                 =  -1.025326e-02
gain_small_signal = 7.88352
gain_small_signal_phase1 = 7.8841
range_positive_mv = 10.2278
range_negative_mv = -10.2533
range_positive_phase1_mv = 10.2024
range_negative_phase1_mv = -10.1636
input_range_mv = 10.1636
"""

CHOPPED_LOG = """rin_chopped_mohm = 13.916
cin_chopped_pf = 1.2053
vin_peak_mv = 3.9994
input_bias_pa = -89.47
input_offset_current_pa = 0.05
cin_static_pf = 1.2082
rin_static_mohm = 1403.3
rin_estimate_mohm = 12.63
"""

CAP_LOG = """cin_diff_pf = 0.868
rin_diff_mohm = 3159
cin_cm_pf = 0.085
cin_cm_per_pin_pf = 0.042
"""


@pytest.fixture
def rooted(tmp_path, monkeypatch):
    monkeypatch.setattr(extras, "ROOT", tmp_path)
    monkeypatch.setattr(extras, "RECORD", tmp_path / "extras.rst")
    return tmp_path


def fake_run(root, bench, name, log, temp=27):
    folder = root / "build" / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(DECK.format(temp=temp))
    (folder / "run.log").write_text(log)


def test_corner_is_read_from_the_folder_name(rooted):
    fake_run(rooted, "input_cap", "tt_front_mode_1.0", CAP_LOG)
    run, = extras.read_runs("build", "input_cap")
    assert run["corner"] == "tt"
    assert run["cin_diff_pf"] == pytest.approx(0.868)


def test_negative_ends_are_read(rooted):
    fake_run(rooted, "input_range", "slow", RANGE_LOG, temp=0)
    run, = extras.read_runs("build", "input_range")
    assert run["corner"] == "slow" and run["temp"] == 0
    assert run["range_negative_mv"] == pytest.approx(-10.2533)
    assert run["input_range_mv"] == pytest.approx(10.1636)


def test_folder_without_a_corner_fails(rooted):
    fake_run(rooted, "input_range", "nokit", RANGE_LOG)
    with pytest.raises(extras.ExtrasError, match="no corner"):
        extras.read_runs("build", "input_range")


def test_missing_chopped_figure_fails(rooted):
    fake_run(rooted, "chopped_input", "tt", CHOPPED_LOG.replace("input_bias_pa = -89.47\n", ""))
    with pytest.raises(extras.ExtrasError, match="no input_bias_pa"):
        extras.read_runs("build", "chopped_input")


def test_input_range_needs_every_corner_once():
    runs = [{"run": corner, "corner": corner} for corner in ("tt", "slow")]
    with pytest.raises(extras.ExtrasError, match="not once at each"):
        extras.by_corner({"runs": runs}, "input_range")
    runs = [{"run": corner, "corner": corner} for corner in ("tt", "slow", "fast", "fast")]
    with pytest.raises(extras.ExtrasError, match="not once at each"):
        extras.by_corner({"runs": runs}, "input_range")


def test_single_run_bench_with_two_runs_fails():
    with pytest.raises(extras.ExtrasError, match="not once"):
        extras.one_run({"runs": [{}, {}]}, "chopped_input")


def test_view_with_the_front_stage_is_named():
    results = {"a": {"view": "Schematic of bias, front"}, "b": {"view": "Schematic of bias, front"}}
    assert "the bias block and the front stage from their schematics" in extras.view_sentence(results)


def test_different_views_fail():
    results = {"a": {"view": "Schematic of bias, front"}, "b": {"view": "Schematic of bias"}}
    with pytest.raises(extras.ExtrasError, match="different views"):
        extras.view_sentence(results)


def record_results():
    def run(corner="tt", temp=27.0, seed=1, op_failed=False, **figures):
        return {"run": corner, "corner": corner, "temp": temp, "seed": seed, "op_failed": op_failed, **figures}

    def result(runs):
        return {"folder": "build/extras/x", "seconds": 60.0, "view": "Schematic of bias, front", "runs": runs}

    psrr = {"psrr_50hz_db": 95.0, "psrr_1khz_db": 82.0, "supply_gain_50hz_db": -95.0,
            "supply_gain_1khz_db": -82.0}
    ranges = {"gain_small_signal": 7.88, "range_positive_mv": 10.2, "range_negative_mv": -10.3,
              "range_positive_phase1_mv": 10.2, "range_negative_phase1_mv": -10.2}
    cap = {"cin_diff_pf": 0.868, "rin_diff_mohm": 3159, "cin_cm_pf": 0.085, "cin_cm_per_pin_pf": 0.042}
    return {
        "psrr_nominal": result([run(**psrr)]),
        "psrr": result([run(seed=seed, **psrr) for seed in (1, 2, 3)]),
        "corner_drift": result([run(temp=float(temp), f3db_khz=5.18) for temp in extras.TEMPERATURES]),
        "group_delay": result([run(group_delay_dc_us=83.3, group_delay_1khz_us=84.6,
                                   group_delay_2khz_us=89.1, group_delay_max_us=89.1,
                                   group_delay_min_us=83.3, group_delay_variation_us=5.8)]),
        "input_cap": result([run(**cap)]),
        "input_cap_front": result([run(**{**cap, "cin_diff_pf": 1.208})]),
        "input_range": result([run(corner="tt", input_range_mv=10.2, **ranges),
                               run(corner="slow", temp=0.0, input_range_mv=9.1, **ranges),
                               run(corner="fast", temp=70.0, input_range_mv=11.0, **ranges)]),
        "chopped_input": result([run(rin_chopped_mohm=13.9, cin_chopped_pf=1.205, vin_peak_mv=4.0,
                                     input_bias_pa=-89.5, input_offset_current_pa=0.05,
                                     cin_static_pf=1.208, rin_estimate_mohm=12.6)]),
    }


def test_record_holds_the_front_mode_figures(rooted):
    extras.write_record("build/extras", "abc1234", record_results(), 600.0)
    text = (rooted / "extras.rst").read_text()
    assert "The smallest input range is 9.10 mV, at slow." in text
    assert "-10.30 / +10.20" in text
    assert "13.9 MOhm" in text and "1.208 pF" in text
    assert "commit abc1234" in text and "took 10.0 min" in text


def test_failed_operating_point_is_read(rooted):
    fake_run(rooted, "input_range", "tt", "Note: Transient op started\n" + RANGE_LOG)
    run, = extras.read_runs("build", "input_range")
    assert run["op_failed"]


def test_single_run_with_failed_operating_point_fails():
    with pytest.raises(extras.ExtrasError, match="transient one"):
        extras.one_run({"runs": [{"run": "tt", "op_failed": True}]}, "chopped_input")


def test_failed_sample_and_temperature_are_listed_as_misses(rooted):
    results = record_results()
    sample = results["psrr"]["runs"][2]
    sample.update(op_failed=True, psrr_50hz_db=-107.3, psrr_1khz_db=-124.6)
    cold = results["corner_drift"]["runs"][0]
    cold.update(op_failed=True, f3db_khz=0.079)
    extras.write_record("build/extras", "abc1234", results, 600.0)
    text = (rooted / "extras.rst").read_text()
    assert "In 1 of the samples the operating point failed" in text
    assert "over the other 2" in text
    assert "-107.3" in text and "95.0" in text
    assert "the run printed 0.0790" in text
    assert "The drift from 0 to 70 C is not given" in text
    assert "of the 4 runs that settled" in text
