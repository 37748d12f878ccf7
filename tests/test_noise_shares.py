import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import noise_shares  # noqa: E402

CASES = ROOT / "tests" / "cases"
CELL = "onoise_total_n.xdut.xbq1.xgin.xcore"


def write(tmp_path, text):
    path = tmp_path / "noise_terms.txt"
    path.write_text(text)
    return path


def known():
    return noise_shares.shares(*noise_shares.read_terms(CASES / "noise_terms_known.txt"))


def test_known_shares():
    # sources of 5 uV in all: pair idid 2.4 and igig 1.8 (3 uV, 36%), tail
    # flicker 2 (16%), load MOS 1.6 (10.24%), load rppd 1.2 (5.76%),
    # degeneration 2 (16%) and a renumbered device 2 (16%); the whole-device
    # lines are deliberately wrong and must be ignored
    result = known()
    assert result["pair_share_pct"] == pytest.approx(36.0, abs=0.01)
    assert result["flicker_share_pct"] == pytest.approx(16.0, abs=0.01)
    assert result["load_mos_share_pct"] == pytest.approx(10.24, abs=0.01)
    assert result["load_res_share_pct"] == pytest.approx(5.76, abs=0.01)
    assert result["deg_share_pct"] == pytest.approx(16.0, abs=0.01)
    assert result["unassigned_share_pct"] == pytest.approx(16.0, abs=0.01)
    assert result["tail_mos_share_pct"] == pytest.approx(0.0, abs=0.01)
    assert result["flicker_uvrms"] == pytest.approx(4.0, abs=0.001)


def test_igig_is_channel_noise_of_its_device():
    # without igig the pair would hold 5.76 of 25 pV^2, 23.04%
    assert known()["pair_share_pct"] == pytest.approx(36.0, abs=0.01)


def test_shares_add_up():
    result = known()
    del result["flicker_uvrms"]
    assert sum(result.values()) == pytest.approx(100.0, abs=0.01)


def test_roles_follow_instance_names_in_both_orders(tmp_path):
    text = ("inoise_total = 4.0e-06\n"
            "onoise_total = 2.0e-06\n"
            f"{CELL}.xmload_p.nsg13_lv_nmos_idid = 2.0e-06\n"
            f"{CELL}.xmtail_p.nsg13_lv_pmos_idid = 0.0e-06\n")
    first = noise_shares.shares(*noise_shares.read_terms(write(tmp_path, text)))
    swapped = text.replace("xmload_p", "xmtemp").replace("xmtail_p", "xmload_p").replace("xmtemp", "xmtail_p")
    second = noise_shares.shares(*noise_shares.read_terms(write(tmp_path, swapped)))
    assert first["load_mos_share_pct"] == pytest.approx(100.0) and first["tail_mos_share_pct"] == pytest.approx(0.0)
    assert second["tail_mos_share_pct"] == pytest.approx(100.0) and second["load_mos_share_pct"] == pytest.approx(0.0)


def test_renumbered_devices_are_not_given_a_role(tmp_path):
    # a flattened, renumbered block keeps no cell hierarchy, even where a name
    # happens to look like one of the cell's devices
    text = ("inoise_total = 4.0e-06\n"
            "onoise_total = 2.0e-06\n"
            "onoise_total_n.xdut.xbq1.xmpair_p.nsg13_lv_pmos_idid = 1.2e-06\n"
            "onoise_total_n.xdut.xbq1.xr5.nr1_body thermal noise = 1.6e-06\n")
    result = noise_shares.shares(*noise_shares.read_terms(write(tmp_path, text)))
    assert result["unassigned_share_pct"] == pytest.approx(100.0)
    assert result["pair_share_pct"] == pytest.approx(0.0)


def test_missing_total_fails(tmp_path):
    path = write(tmp_path, f"inoise_total = 1e-6\n{CELL}.xmtail_p.nsg13_lv_pmos_idid = 1e-6\n")
    with pytest.raises(ValueError):
        noise_shares.read_terms(path)


def test_missing_input_total_fails(tmp_path):
    path = write(tmp_path, f"onoise_total = 1e-6\n{CELL}.xmtail_p.nsg13_lv_pmos_idid = 1e-6\n")
    with pytest.raises(ValueError):
        noise_shares.read_terms(path)


def test_terms_that_miss_the_total_fail(tmp_path):
    path = write(tmp_path, f"inoise_total = 4e-6\nonoise_total = 2e-6\n{CELL}.xmtail_p.nsg13_lv_pmos_idid = 1e-6\n")
    with pytest.raises(ValueError):
        noise_shares.shares(*noise_shares.read_terms(path))


def test_garbled_line_fails(tmp_path):
    path = write(tmp_path, f"inoise_total = 1e-6\nonoise_total = 1e-6\n{CELL}.xmtail_p.nsg13_lv_pmos_idid = nan-ish\n")
    with pytest.raises(ValueError):
        noise_shares.read_terms(path)


def test_missing_file_fails_the_command(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "noise_shares.py"), str(tmp_path / "absent.txt")],
                         capture_output=True, text=True)
    assert run.returncode != 0
