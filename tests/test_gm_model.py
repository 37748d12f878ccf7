import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import model_fit  # noqa: E402

OSDI = ROOT / "build" / "model" / "gm_model.osdi"

PARAMETERS = dict(gm=1.4e-6, gout=8e-9, gcm=3e-7, tau=7e-7, gin=2e-9, cin=1.8e-12, tau_in=5e-7, cout=1.2e-13,
                  vlin=0.16, cubic=0.23, quintic=0.05, white=4e-14, flicker=2e-12)

DECK = """\
* one gm_model cell, outputs held at vcm
.option reltol=1e-6
.model cell gm_model {parameters}
.param adm=0 aom=0 acm=0
vcm vcm 0 0.38
vdiff diff 0 dc 0 ac {{adm}}
esigp inp vcm diff 0 0.5
esign inn vcm diff 0 -0.5
n1 inp inn outp outn vcm cell voffset={offset}
vop outp 0 dc 0.38 ac {{aom/2+acm}}
von outn 0 dc 0.38 ac {{acm-aom/2}}
hp senp 0 vop 1meg
hn senn 0 von 1meg
.control
pre_osdi {osdi}
set wr_singlescale
alterparam adm=1
reset
ac lin 3 10 10k
let iod = i(vop)-i(von)
let iin = -i(esigp)
wrdata gm.txt real(iod) imag(iod) real(iin) imag(iin)
destroy all
alterparam adm=0
alterparam aom=1
reset
ac lin 3 10 10k
let iod = i(vop)-i(von)
wrdata output.txt real(iod) imag(iod)
destroy all
alterparam aom=0
alterparam acm=1
reset
ac lin 3 10 10k
let ioc = i(vop)+i(von)
wrdata common.txt real(ioc) imag(ioc)
destroy all
alterparam acm=0
reset
dc vdiff -0.3 0.3 0.01
let iod = i(vop)-i(von)
wrdata transfer.txt iod
destroy all
noise v(senp,senn) vdiff dec 10 1 100k
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
"""


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    assert OSDI.is_file(), f"{OSDI} is missing: run make model"
    folder = tmp_path_factory.mktemp("gm_model")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    settings = " ".join(f"{name}={value}" for name, value in PARAMETERS.items())
    (folder / "cell.sp").write_text(DECK.format(parameters=settings, offset=1e-3, osdi=OSDI))
    done = subprocess.run(["ngspice", "-b", "cell.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)}, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return {name: np.loadtxt(folder / f"{name}.txt") for name in ("gm", "output", "common", "transfer", "noise")}


def test_small_signal(cell):
    low, spot = cell["gm"][:2]
    gm_low = complex(low[1], low[2])
    assert gm_low.real == pytest.approx(PARAMETERS["gm"], rel=1e-3)
    omega = 2 * math.pi * spot[0]
    assert -np.angle(complex(spot[1], spot[2])) == pytest.approx(math.atan(omega * PARAMETERS["tau"]), rel=1e-3)

    # the drive puts half the input on each pin
    assert 2 * low[3] == pytest.approx(PARAMETERS["gin"], rel=1e-3)
    admittance = 2 * complex(spot[3], spot[4])
    assert admittance.imag / omega == pytest.approx(PARAMETERS["cin"], rel=1e-3)
    expected_real = PARAMETERS["gin"] + omega ** 2 * PARAMETERS["cin"] * PARAMETERS["tau_in"]
    assert admittance.real == pytest.approx(expected_real, rel=1e-2)


def test_output_admittances(cell):
    low, spot = cell["output"][:2]
    assert -low[1] == pytest.approx(PARAMETERS["gout"], rel=1e-6)
    assert -spot[2] / (2 * math.pi * spot[0]) == pytest.approx(PARAMETERS["cout"], rel=1e-6)
    assert -cell["common"][0][1] / 2 == pytest.approx(PARAMETERS["gcm"], rel=1e-6)


def test_transfer_law_and_offset(cell):
    volts, amperes = cell["transfer"][:, 0], cell["transfer"][:, 1]
    expected = model_fit.transfer_law(volts + 1e-3, PARAMETERS["gm"], PARAMETERS["vlin"], PARAMETERS["cubic"],
                                       PARAMETERS["quintic"])
    assert amperes == pytest.approx(expected, rel=1e-6, abs=1e-15)
    assert np.interp(0.0, amperes, volts) == pytest.approx(-1e-3, abs=1e-6)


def test_noise(cell):
    result = model_fit.fit_noise(cell["noise"][:, 0], cell["noise"][:, 1])
    assert result["white"] == pytest.approx(PARAMETERS["white"], rel=1e-3)
    assert result["flicker"] == pytest.approx(PARAMETERS["flicker"], rel=1e-3)
