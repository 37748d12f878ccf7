import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import couplings  # noqa: E402

PORTS = {"inp", "inn", "outp", "outn", "vcm", "vdd", "vss"}


@pytest.mark.parametrize("net, image", [
    ("inp", "inn"), ("x1n", "x1p"), ("outp", "outn"), ("vcm", "vcm"), ("0", "0"),
    ("xgin_xcore_sp", "xgin_xcore_sn"), ("xgfb_xcore_ds2_n", "xgfb_xcore_ds2_p"),
    ("xdamp_xcore_tdb", "xdamp_xcore_tda"), ("xgint_xcore_cmc", "xgint_xcore_cms"),
    ("xgin_xcore_dc_s", "xgin_xcore_dc_c"), ("xgin_xcore_dmid", "xgin_xcore_dmid"),
])
def test_named_mirror(net, image):
    assert couplings.named_mirror(net, PORTS) == image
    assert couplings.named_mirror(image, PORTS) == net


@pytest.mark.parametrize("net", ["xgin_xcore_other", "xnew_xcore_sp", "stray"])
def test_unknown_net_fails(net):
    with pytest.raises(couplings.CouplingError):
        couplings.named_mirror(net, PORTS)


def test_unnamed_mirror_by_position():
    nets = ["net_n10_5_n20_1", "net_10_02_n20_1", "net_11_n20_1", "net_n0_24_n20_1",
            "net_n10_5_n30", "net_7_n40"]
    mirror = couplings.unnamed_mirrors(nets)
    assert mirror["net_n10_5_n20_1"] == "net_10_02_n20_1"
    assert mirror["net_10_02_n20_1"] == "net_n10_5_n20_1"
    assert mirror["net_n0_24_n20_1"] == "net_n0_24_n20_1"
    assert "net_11_n20_1" not in mirror
    assert "net_n10_5_n30" not in mirror and "net_7_n40" not in mirror


def test_missing_run_folder_fails(tmp_path):
    assert couplings.main([str(tmp_path)]) == 1
