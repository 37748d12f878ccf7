import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import noise_shares  # noqa: E402

CASES = ROOT / "tests" / "cases"


def write(tmp_path, text):
    path = tmp_path / "noise_terms.txt"
    path.write_text(text)
    return path


def test_known_shares():
    # tail 1.8 and 2.4 uV (3 uV) and load 4 uV make 5 uV: 36% and 64%; the
    # whole-device lines are deliberately wrong and must be ignored
    result = noise_shares.shares(*noise_shares.read_terms(CASES / "noise_terms_known.txt"))
    assert result["tail"] == pytest.approx(36.0, abs=0.01)
    assert result["load"] == pytest.approx(64.0, abs=0.01)
    assert result["pair"] == pytest.approx(0.0, abs=0.01)
    assert result["flicker"] == pytest.approx(12.96, abs=0.01)


def test_shares_add_up():
    result = noise_shares.shares(*noise_shares.read_terms(CASES / "noise_terms_known.txt"))
    del result["flicker"]
    assert sum(result.values()) == pytest.approx(100.0, abs=0.01)


def test_roles_follow_instance_names_in_both_orders(tmp_path):
    text = ("onoise_total = 2.0e-06\n"
            "onoise_total_n.x.xmload_p1.nsg13_lv_nmos_idid = 2.0e-06\n"
            "onoise_total_n.x.xmtail_p.nsg13_lv_pmos_idid = 0.0e-06\n")
    first = noise_shares.shares(*noise_shares.read_terms(write(tmp_path, text)))
    swapped = text.replace("xmload_p1", "xmtemp").replace("xmtail_p", "xmload_p1").replace("xmtemp", "xmtail_p")
    second = noise_shares.shares(*noise_shares.read_terms(write(tmp_path, swapped)))
    assert first["load"] == pytest.approx(100.0) and first["tail"] == pytest.approx(0.0)
    assert second["tail"] == pytest.approx(100.0) and second["load"] == pytest.approx(0.0)


def test_missing_total_fails(tmp_path):
    path = write(tmp_path, "onoise_total_n.x.xmtail.nsg13_lv_pmos_idid = 1e-6\n")
    with pytest.raises(ValueError):
        noise_shares.read_terms(path)


def test_terms_that_miss_the_total_fail(tmp_path):
    path = write(tmp_path, "onoise_total = 2e-6\nonoise_total_n.x.xmtail.nsg13_lv_pmos_idid = 1e-6\n")
    with pytest.raises(ValueError):
        noise_shares.shares(*noise_shares.read_terms(path))


def test_garbled_line_fails(tmp_path):
    path = write(tmp_path, "onoise_total = 1e-6\nonoise_total_n.x.xmtail.nsg13_lv_pmos_idid = nan-ish\n")
    with pytest.raises(ValueError):
        noise_shares.read_terms(path)


def test_missing_file_fails_the_command(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "tools" / "noise_shares.py"), str(tmp_path / "absent.txt")],
                         capture_output=True, text=True)
    assert run.returncode != 0
