import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import extras  # noqa: E402

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
adm_50hz            =  9.783796e-01
supply_gain_50hz_db = -90.7615
supply_gain_1khz_db = -79.7364
psrr_50hz_db = 90.5717
psrr_1khz_db = 79.5421
"""


def fake_run(tmp_path, log=LOG, deck=".temp 27\n.option seed=3 rshunt=1e12\n", name="tt_sample_3"):
    folder = tmp_path / "build" / "spec" / "psrr" / name
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck)
    (folder / "run.log").write_text(log)
    return tmp_path / "build"


@pytest.fixture
def rooted(tmp_path, monkeypatch):
    monkeypatch.setattr(extras, "ROOT", tmp_path)
    return tmp_path


def test_figures_seed_and_temperature_are_read(rooted):
    fake_run(rooted)
    run, = extras.read_runs("build", "psrr")
    assert run["seed"] == 3 and run["temp"] == 27
    assert run["psrr_50hz_db"] == pytest.approx(90.5717)
    assert run["supply_gain_1khz_db"] == pytest.approx(-79.7364)


def test_missing_figure_fails(rooted):
    fake_run(rooted, log=LOG.replace("psrr_1khz_db = 79.5421\n", ""))
    with pytest.raises(extras.ExtrasError, match="no psrr_1khz_db"):
        extras.read_runs("build", "psrr")


def test_figure_printed_twice_fails(rooted):
    fake_run(rooted, log=LOG + "psrr_50hz_db = 90.5717\n")
    with pytest.raises(extras.ExtrasError, match="twice"):
        extras.read_runs("build", "psrr")


def test_figure_that_is_not_a_number_fails(rooted):
    fake_run(rooted, log=LOG.replace("psrr_50hz_db = 90.5717", "psrr_50hz_db = nan(ind)"))
    with pytest.raises(extras.ExtrasError, match="not a number"):
        extras.read_runs("build", "psrr")


def test_deck_without_seed_fails(rooted):
    fake_run(rooted, deck=".temp 27\n")
    with pytest.raises(extras.ExtrasError, match="seed"):
        extras.read_runs("build", "psrr")


def test_no_run_fails(rooted):
    (rooted / "build" / "spec" / "psrr").mkdir(parents=True)
    with pytest.raises(extras.ExtrasError, match="no run"):
        extras.read_runs("build", "psrr")
