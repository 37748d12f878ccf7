import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import noise_shares  # noqa: E402

CASES = ROOT / "tests" / "cases"
DECK = CASES / "noise_deck_known.sp"
CELL = "onoise_total_n.xdut.xbq2.xgin.xcore"


def write(folder, text, name="noise_terms.txt"):
    path = folder / name
    path.write_text(text)
    return path


def netlist(folder, extra=""):
    text = DECK.read_text().replace(".ends biquad1", extra + "\n.ends biquad1")
    return noise_shares.read_netlist(write(folder, text, "deck.sp"))


def shares_of(path, deck=None):
    return noise_shares.shares(*noise_shares.read_terms(path), deck or noise_shares.read_netlist(DECK))[0]


def known():
    return shares_of(CASES / "noise_terms_known.txt")


# known case

def test_known_shares():
    # sources of 5 uV in all: pair idid 2.4 and igig 1.8 (3 uV, 36%), tail
    # flicker 2 (16%), load MOS 1.6 (10.24%), load rppd 1.2 (5.76%),
    # degeneration 2 (16%) and an extracted degeneration segment 2 (16%);
    # the whole-device lines are deliberately wrong and must be ignored
    result = known()
    assert result["pair_share_pct"] == pytest.approx(36.0, abs=0.01)
    assert result["flicker_share_pct"] == pytest.approx(16.0, abs=0.01)
    assert result["load_mos_share_pct"] == pytest.approx(10.24, abs=0.01)
    assert result["load_res_share_pct"] == pytest.approx(5.76, abs=0.01)
    assert result["deg_share_pct"] == pytest.approx(32.0, abs=0.01)
    assert result["tail_mos_share_pct"] == pytest.approx(0.0, abs=0.01)
    assert result["flicker_uvrms"] == pytest.approx(4.0, abs=0.001)
    assert "unassigned_share_pct" not in result


def test_igig_is_channel_noise_of_its_device():
    # without igig the pair would hold 5.76 of 25 pV^2, 23.04%
    assert known()["pair_share_pct"] == pytest.approx(36.0, abs=0.01)


def test_shares_add_up():
    result = known()
    roles = [value for name, value in result.items() if name.endswith("_share_pct")]
    assert sum(roles) == pytest.approx(100.0, abs=0.01)
    assert result["schematic_view_pct"] + result["extracted_view_pct"] == pytest.approx(100.0, abs=0.01)
    assert result["extracted_view_pct"] == pytest.approx(16.0, abs=0.01)


def test_command_prints_the_view_of_each_block():
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "noise_shares.py"),
                          str(CASES / "noise_terms_known.txt"), str(DECK)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "noise shares of xdut.xbq1 from its extracted netlist, by model and nets" in run.stdout
    assert "noise shares of xdut.xbq2 from its schematic, by instance name" in run.stdout
    assert "unassigned" not in run.stdout


# schematic view, by instance name

def test_roles_follow_instance_names_in_both_orders(tmp_path):
    text = ("inoise_total = 4.0e-06\n"
            "onoise_total = 2.0e-06\n"
            f"{CELL}.xmload_p.nsg13_lv_nmos_idid = 2.0e-06\n"
            f"{CELL}.xmtail_p.nsg13_lv_pmos_idid = 0.0e-06\n")
    first = shares_of(write(tmp_path, text))
    swapped_terms = text.replace("xmload_p", "xmtemp").replace("xmtail_p", "xmload_p").replace("xmtemp", "xmtail_p")
    second = shares_of(write(tmp_path, swapped_terms))
    assert first["load_mos_share_pct"] == pytest.approx(100.0) and first["tail_mos_share_pct"] == pytest.approx(0.0)
    assert second["tail_mos_share_pct"] == pytest.approx(100.0) and second["load_mos_share_pct"] == pytest.approx(0.0)


def test_unknown_transconductor_device_fails(tmp_path):
    deck = netlist(tmp_path)
    deck["gm_cell"].instances["xmspare"] = (["outp", "vbn", "vss", "vss"], "sg13_lv_nmos", [])
    with pytest.raises(noise_shares.Unassigned):
        noise_shares.role_of(deck, "n.xdut.xbq2.xgin.xcore.xmspare.nsg13_lv_nmos_idid")


# extracted view, by model and nets

@pytest.mark.parametrize("device, role", [
    ("x0", "tail_mos"), ("x1", "pair"), ("x2", "tail_res"), ("x3", "tail_res"), ("x4", "load_mos"),
    ("x5", "load_res"), ("x6", "load_res"), ("x7", "deg"), ("x8", "deg"), ("x9", "deg"), ("x10", "cmfb"),
    ("x11", "cmfb"), ("x12", "other"), ("x13", "other"), ("x14", "other"), ("x15", "tail_mos"),
    ("x16", "cmfb"), ("x17", "load_res"), ("x18", "load_res"),
])
def test_extracted_device_roles(tmp_path, device, role):
    found = noise_shares.role_of(netlist(tmp_path), f"n.xdut.xbq1.{device}.source")
    assert found == (role, "extracted", "xdut.xbq1")


def test_floating_net_tie_is_other(tmp_path):
    assert noise_shares.role_of(netlist(tmp_path), "r.xdut.xbq1.rfloat0")[0] == "other"


def test_renumbered_device_takes_its_role_from_nets_not_name(tmp_path):
    # a flat device named like a schematic pair but wired as a load
    deck = netlist(tmp_path, "xmpair_p x1n vbn_unit xgint_xcore_lf_n vss sg13_lv_nmos w=3u l=80u")
    assert noise_shares.role_of(deck, "n.xdut.xbq1.xmpair_p.nsg13_lv_nmos_idid")[0] == "load_mos"


@pytest.mark.parametrize("line", [
    "X40 x1p vbn_unit x1n vss sg13_lv_nmos w=3u l=80u",
    "X40 vdd x1p vss rppd l=0.11m w=0.5u",
    "X40 xgin_xcore_sp vbp_unit xgfb_xcore_ts_p vdd sg13_lv_pmos w=14u l=14u",
    "X40 xgin_xcore_ts_p vbp_unit xgin_xcore_sp vdd sg13_lv_nmos w=14u l=14u",
    "X40 xgin_xcore_lf_p x1p vss rppd l=0.11m w=0.5u",
    "X40 x1p vss npn13g2 we=0.07u le=0.9u",
])
def test_extracted_device_that_no_rule_claims_fails(tmp_path, line):
    deck = write(tmp_path, DECK.read_text().replace(".ends biquad1", line + "\n.ends biquad1"), "deck.sp")
    terms = write(tmp_path, "inoise_total = 4.0e-06\n"
                            "onoise_total = 2.0e-06\n"
                            "onoise_total_n.xdut.xbq1.x40.nsg13_lv_nmos_idid = 2.0e-06\n")
    with pytest.raises(noise_shares.Unassigned, match="x40"):
        noise_shares.shares(*noise_shares.read_terms(terms), noise_shares.read_netlist(deck))
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "noise_shares.py"), str(terms), str(deck)],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "x40" in run.stderr and "_share_pct" not in run.stdout


def test_term_of_a_device_missing_from_the_netlist_fails(tmp_path):
    path = write(tmp_path, "inoise_total = 4.0e-06\n"
                           "onoise_total = 2.0e-06\n"
                           "onoise_total_n.xdut.xbq1.x99.nsg13_lv_nmos_idid = 2.0e-06\n")
    with pytest.raises(noise_shares.Unassigned):
        shares_of(path)


def flatten(deck, top):
    """A schematic biquad flattened as Magic extracts it: inner nets named after
    their instance path, devices renumbered. Returns the flat block and the role
    of each device by its schematic instance name."""
    flat = noise_shares.Subcircuit(top, deck[top].ports)
    expected = {}

    def walk(cell, mapping, path, names):
        for name, (nodes, model, words) in cell.instances.items():
            nets = [mapping.get(net) or "_".join(path + [net]) for net in nodes]
            if model in deck:
                child = deck[model]
                walk(child, dict(zip(child.ports, nets)), path + [name], names + [model])
                continue
            if model in noise_shares.CAPACITOR_MODELS and model != "cap_cmim":
                continue
            number = f"x{len(flat.instances)}"
            flat.instances[number] = (nets, model, words)
            if cell.name == noise_shares.TRANSCONDUCTOR:
                expected[number] = next(role for role, pattern in noise_shares.CELL_ROLES if pattern.match(name))
            else:
                expected[number] = "other"

    walk(deck[top], {port: port for port in deck[top].ports}, [], [top])
    return flat, expected


def schematic_deck(tmp_path):
    sources = [ROOT / "spice" / "biquad1.spice", ROOT / "spice" / "biquad2.spice"]
    sources += [ROOT / "build" / "netlist" / f"{leaf}.spice" for leaf in
                ("gm_1u26", "gm_2u33", "gm_0u96", "integrator_cap", "node_short")]
    for source in sources:
        assert source.exists(), f"{source} is missing: run make netlist"
    text = "".join(f".include {os.path.relpath(source, tmp_path)}\n" for source in sources)
    return noise_shares.read_netlist(write(tmp_path, "* schematic biquads\n" + text, "deck.sp"))


@pytest.mark.parametrize("biquad", ["biquad1", "biquad2"])
def test_net_rules_agree_with_instance_names_on_each_schematic_biquad(tmp_path, biquad):
    # every device of the biquad, flattened and renumbered, must take the role
    # that its schematic name gives it; biquad2 stands for its coming layout
    flat, expected = flatten(schematic_deck(tmp_path), biquad)
    assert len(expected) > 300
    found = {device: noise_shares.device_role(flat, device) for device in expected}
    wrong = {device: (found[device], expected[device]) for device in expected if found[device] != expected[device]}
    assert not wrong


# malformed input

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
        shares_of(path)


def test_garbled_line_fails(tmp_path):
    path = write(tmp_path, f"inoise_total = 1e-6\nonoise_total = 1e-6\n{CELL}.xmtail_p.nsg13_lv_pmos_idid = nan-ish\n")
    with pytest.raises(ValueError):
        noise_shares.read_terms(path)


def test_missing_file_fails_the_command(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "noise_shares.py"), str(tmp_path / "absent.txt")],
                         capture_output=True, text=True)
    assert run.returncode != 0


def test_missing_include_fails(tmp_path):
    deck = write(tmp_path, "* deck\n.include absent.spice\n", "deck.sp")
    with pytest.raises(ValueError):
        noise_shares.read_netlist(deck)


# sweeps printed one after the other, as the bench's four sweeps are

def test_sweeps_add_in_power(tmp_path):
    # the known case printed twice stands for two sweeps of equal bands: every
    # total and term doubles in power, so the shares stay and the input-referred
    # figures grow by the square root of two
    text = (CASES / "noise_terms_known.txt").read_text()
    path = write(tmp_path, text + text)
    total, input_total, terms = noise_shares.read_terms(path)
    once = noise_shares.read_terms(CASES / "noise_terms_known.txt")
    assert total == pytest.approx(once[0] * 2 ** 0.5)
    assert input_total == pytest.approx(once[1] * 2 ** 0.5)
    result = shares_of(path)
    assert result["pair_share_pct"] == pytest.approx(36.0, abs=0.01)
    assert result["flicker_uvrms"] == pytest.approx(4.0 * 2 ** 0.5, abs=0.001)


def test_term_missing_from_one_sweep_fails(tmp_path):
    first = f"inoise_total = 4e-6\nonoise_total = 2e-6\n{CELL}.xmtail_p.nsg13_lv_pmos_idid = 2e-6\n"
    second = "inoise_total = 4e-6\nonoise_total = 2e-6\n"
    path = write(tmp_path, first + second)
    with pytest.raises(ValueError):
        noise_shares.read_terms(path)


def test_source_printed_twice_under_one_name_adds(tmp_path):
    # an OSDI device prints two flicker sources under one name; both count
    text = (f"inoise_total = 4e-6\nonoise_total = 5e-6\n"
            f"{CELL}.xmtail_p.nsg13_lv_pmos_flicker = 3e-6\n"
            f"{CELL}.xmtail_p.nsg13_lv_pmos_flicker = 4e-6\n")
    total, _, terms = noise_shares.read_terms(write(tmp_path, text))
    assert dict(terms)[f"{CELL[len('onoise_total_'):]}.xmtail_p.nsg13_lv_pmos_flicker"] == pytest.approx(5e-6)
