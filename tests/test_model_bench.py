import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "layout"))
import capsym  # noqa: E402
import model_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"

# one 20 um unit at typical: 1.5 fF/um^2 of area and 0.04 fF/um of perimeter
UNIT = 600e-15 + 3.2e-15

HEADER = """\
* tt
.lib /pdk/models/cornerMOSlv.lib mos_tt
.lib /pdk/models/cornerMOShv.lib mos_tt
.lib /pdk/models/cornerRES.lib res_typ
.lib /pdk/models/cornerCAP.lib cap_typ
.lib /pdk/models/cornerHBT.lib hbt_typ
.lib /pdk/models/cornerDIO.lib dio_tt
.option seed=1 rshunt=1e12
.temp 27
"""


def test_biquad2_nodes_from_the_known_netlist(tmp_path):
    path = tmp_path / "biquad2.spice"
    path.write_text((CASES / "capsym_known.spice").read_text().replace(".subckt biquad1", ".subckt biquad2"))
    nodes, couplings, inputs = model_bench.block_nodes(path, "biquad2", "typ")
    unit = 1.24416e-12 + 4.608e-15
    assert set(nodes) == {"x3p", "x3n", "x4p", "x4n"}
    assert nodes["x3p"]["mim"] == pytest.approx(2 * unit, rel=1e-9)
    assert nodes["x3p"]["wire"] == pytest.approx(13e-15, rel=1e-9)
    assert nodes["x4p"]["wire"] == pytest.approx(1.2e-15, rel=1e-9)
    assert nodes["x3p"]["source"] == "extracted biquad2"
    assert couplings == pytest.approx({("x3p", "x3n"): 5e-15, ("x3p", "x4p"): -0.5e-15, ("x3n", "x4n"): -0.5e-15})
    # the input's wiring to ground loads the node that drives it
    assert inputs == pytest.approx({"x2p": 0.0, "x2n": 0.05e-15})


def test_biquad2_netlist_is_not_biquad1():
    with pytest.raises((BenchError, capsym.NetlistError)):
        model_bench.block_nodes(CASES / "capsym_known.spice", "biquad2", "typ")


def test_biquad1_nodes_from_the_known_netlist():
    nodes, couplings, inputs = model_bench.block_nodes(CASES / "capsym_known.spice", "biquad1", "typ")
    assert inputs == pytest.approx({"inp": 0.0, "inn": 0.05e-15})
    unit = 1.24416e-12 + 4.608e-15
    assert nodes["x1p"]["mim"] == pytest.approx(2 * unit, rel=1e-9)
    assert nodes["x2n"]["units"] == 2
    assert nodes["x1p"]["wire"] == pytest.approx(13e-15, rel=1e-9)
    assert nodes["x1n"]["wire"] == pytest.approx(11e-15, rel=1e-9)
    assert nodes["x2p"]["wire"] == pytest.approx(1.2e-15, rel=1e-9)
    assert couplings == pytest.approx({("x1p", "x1n"): 5e-15, ("x1p", "x2p"): -0.5e-15, ("x1n", "x2n"): -0.5e-15})


@pytest.mark.parametrize("order", ["Cw2 x1p x1n 5e-15", "Cw2 x1n x1p 5e-15"])
def test_biquad1_coupling_in_both_orders(tmp_path, order):
    path = tmp_path / "biquad1.spice"
    path.write_text((CASES / "capsym_known.spice").read_text().replace("Cw2 x1p x1n 5e-15", order))
    _, couplings, _ = model_bench.block_nodes(path, "biquad1", "wcs")
    assert couplings[("x1p", "x1n")] == pytest.approx(5e-15)


@pytest.mark.parametrize("edit", [("X1 x1p vss cap_cmim l=28.8u w=28.8u", "X1 x1p x1n cap_cmim l=28.8u w=28.8u"),
                                  ("X0 x1p vss cap_cmim l=28.8u w=28.8u\nX1 x1p vss cap_cmim l=28.8u w=28.8u\n", ""),
                                  ("inp", "inq"), ("Cw0 x1p vss 10f", "Cw0 x1p vss 10"),
                                  ("Cw0 x1p vss 10f", "Cw0 x1p vss 10 f")])
def test_biquad1_nodes_garbled_fails(tmp_path, edit):
    text = (CASES / "capsym_known.spice").read_text()
    assert edit[0] in text
    path = tmp_path / "biquad1.spice"
    path.write_text(text.replace(*edit))
    with pytest.raises((BenchError, capsym.NetlistError)):
        model_bench.block_nodes(path, "biquad1", "typ")


def test_mismatch_header():
    text = model_bench.mismatch_header(HEADER, 17)
    assert ".lib /pdk/models/cornerMOSlv.lib mos_tt_mismatch" in text
    assert ".lib /pdk/models/cornerRES.lib res_typ_mismatch" in text
    assert ".lib /pdk/models/cornerHBT.lib hbt_typ_mismatch" in text
    assert ".lib /pdk/models/cornerDIO.lib dio_tt\n" in text
    assert ".option seed=17 rshunt=1e12" in text
    assert model_bench.mismatch_header(text, 17) == text


@pytest.mark.parametrize("edit", [(".lib /pdk/models/cornerRES.lib res_typ\n", ""), ("seed=1 ", "")])
def test_mismatch_header_garbled_fails(edit):
    with pytest.raises(BenchError):
        model_bench.mismatch_header(HEADER.replace(*edit), 3)


def test_harness_of_each_filter():
    transistor = model_bench.harness(model=False)
    model = model_bench.harness(model=True)
    assert "biquad1.spice" not in transistor
    assert "biquad2.spice" not in transistor
    assert f".include {ROOT / 'spice' / 'natsym.spice'}" in transistor
    assert ".include" not in model.replace(f".include {ROOT / 'benches' / 'static_logic.inc'}", "")
    assert "cloadp outp 0 0.5p" in model


def test_echoed_values():
    log = ("noise\niod_1u26 = -2.5e-10\ngm_1u26 = 1.4e-06\niod_2u33 = 1e-9\ngm_2u33 = 2e-6\n"
           "iod_0u96 = 0\ngm_0u96 = 1e-6\n")
    assert model_bench.echoed(log, "iod_1u26") == -2.5e-10
    assert model_bench.sample_offsets(log) == pytest.approx({"1u26": -2.5e-10 / 1.4e-6, "2u33": 5e-4, "0u96": 0.0})


@pytest.mark.parametrize("log", ["gm_1u26 = 1e-6\n", "iod_1u26 = 1\niod_1u26 = 2\n", "iod_1u26 = nan?\n"])
def test_echoed_garbled_fails(log):
    with pytest.raises(BenchError):
        model_bench.echoed(log, "iod_1u26")


def test_table_reads_columns(tmp_path):
    path = tmp_path / "gain.txt"
    path.write_text(" frequency gain_db\n 1.0e1 -0.2\n 1.0e2 -0.3\n")
    assert np.array_equal(model_bench.table(path, 2), [[10, -0.2], [100, -0.3]])


@pytest.mark.parametrize("text", ["", " frequency gain_db\n", " f g\n 1 2 3\n", " f g\n 1 x\n", " f g\n 1 nan\n"])
def test_table_garbled_fails(tmp_path, text):
    path = tmp_path / "gain.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        model_bench.table(path, 2)


def test_spot_takes_the_nearest_point():
    data = np.array([[10.0, 1], [3162.3, 2], [5011.9, 3], [10000.0, 4]])
    assert model_bench.spot(data, 5000.0)[1] == 3
    assert model_bench.spot(data, 12.0)[1] == 1


def test_command_without_its_environment_fails():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    completed = subprocess.run([sys.executable, str(ROOT / "model" / "model_bench.py")], env=environment,
                               capture_output=True, text=True, check=False)
    assert completed.returncode != 0
    assert "f3db_error_pct" not in completed.stdout
    assert "SIGNOFF_DIR" in completed.stderr


def test_parameters_spice_from_json(tmp_path):
    cell = {name: {"value": value, "unit": ""} for name, value in
            dict(gm=1.4e-6, gout=8e-9, gcm=3e-7, tau=7e-7, gin=2e-9, cin=1.8e-12, tau_in=5e-7, cout=1.2e-13,
                 vlin=0.16, cubic=0.23, quintic=0.05, white=4e-14, flicker=2e-12).items()}
    data = {"cells": {f"gm_{variant}": cell for variant in model_bench.VARIANTS},
            "nodes": {node: {"mim": {"value": 40e-12}, "wire": {"value": 1e-12}}
                      for node in ("x1p", "x1n", "x2p", "x2n", "x3p", "x3n", "x4p", "x4n")},
            "couplings": {"biquad1:x1p-x1n": {"value": 2e-13}, "biquad2:x3p-x4n": {"value": 1e-15}},
            "front": {name: {"value": value, "unit": ""} for name, value in
                      dict(gain=8.06, rout=7.5e5, cout=3e-13, gcm=3.3e-6, rbypass=182.0, roff=8.2e5,
                           white=3.1e-15).items()},
            "inputs": {"inp": {"value": 1.04e-13}, "inn": {"value": 1.05e-13}}}
    path = tmp_path / "model_parameters.spice"
    model_bench.parameters_spice_from_json(data, path)
    text = path.read_text()
    assert ".model gm_0u96_model gm_model gm=1.400000e-06 gout=8.000000e-09" in text
    assert ".param c_x4n=4.100000e-11" in text
    assert ".param cc1_x1p_x1n=2.000000e-13" in text
    assert ".param cc1_x2p_x2n=0.000000e+00" in text
    assert ".param cc2_x3p_x4n=1.000000e-15" in text
    assert ".param cc2_x2p_x2n=0.000000e+00" in text
    assert ".model front_model front_stage gain=8.060000e+00 rout=7.500000e+05 cout=3.000000e-13" in text
    assert ".param c_inn=1.050000e-13" in text
    no_roff = {**data, "front": {name: entry for name, entry in data["front"].items() if name != "roff"}}
    with pytest.raises(KeyError):
        model_bench.parameters_spice_from_json(no_roff, path)
    del data["cells"]["gm_2u33"]["vlin"]
    with pytest.raises(KeyError):
        model_bench.parameters_spice_from_json(data, path)
