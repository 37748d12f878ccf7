import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import inner_nets  # noqa: E402

FLOOR_MV = 4 * 8.617e-5 * 343.15 * 1000


def write_raw(path, vectors, binary=True, points=None):
    names = list(vectors)
    points = points or len(next(iter(vectors.values())))
    head = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
            f"No. Points: {points}", "Variables:"]
    head += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    if binary:
        body = b"".join(struct.pack("<d", vectors[name][p]) for p in range(points) for name in names)
        path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + body)
    else:
        lines = ["Values:"]
        for p in range(points):
            lines.append(f" {p}\t{vectors[names[0]][p]:.12e}")
            lines += [f"\t{vectors[name][p]:.12e}" for name in names[1:]]
        path.write_text("\n".join(head + lines) + "\n")
    return path


def filter_nets(extracted_biquad1=False, pair_vsd=0.25, load_vds=0.20, tail_vsd=0.15, worst=("xbq2", "xgfb", "n")):
    """Every cell at rest: drains at 0.38 V, sources pair_vsd above, tail top tail_vsd above
    that, load sources load_vds below the drain; one cell half is 20 mV worse in each role."""
    vectors = {"time": np.array([0.0, 1.0])}

    def put(path, value):
        parts = path.split(".")
        if extracted_biquad1 and parts[:2] == ["xdut", "xbq1"] and len(parts) > 3:
            path = "xdut.xbq1." + "_".join(parts[2:])
        vectors[f"v({path})"] = np.array([value, value])

    for name in ("outp", "outn"):
        vectors[f"v({name})"] = np.array([0.38, 0.38])
    for name in ("xdut.xbq1.x1p", "xdut.xbq1.x1n", "xdut.mid_p", "xdut.mid_n", "xdut.xbq2.x1p", "xdut.xbq2.x1n"):
        vectors[f"v({name})"] = np.array([0.38, 0.38])
    for biquad, cells in inner_nets.CELLS.items():
        for cell, _, _ in cells:
            for side in "pn":
                less = 0.02 if (biquad, cell, side) == worst else 0.0
                inner = f"xdut.{biquad}.{cell}.xcore"
                source = 0.38 + pair_vsd - less
                put(f"{inner}.s{side}", source)
                put(f"{inner}.ts_{side}", source + tail_vsd - less)
                put(f"{inner}.lf_{side}", 0.38 - load_vds + less)
                put(f"{inner}.lc_{side}", 0.38 - load_vds)
    return vectors


@pytest.mark.parametrize("extracted", [False, True])
@pytest.mark.parametrize("binary", [False, True])
def test_headroom_known_answer(tmp_path, extracted, binary):
    raw = write_raw(tmp_path / "headroom.raw", filter_nets(extracted), binary)
    figures = inner_nets.headroom(inner_nets.read_raw(raw))
    assert figures["pair_vsd_min_mv"] == pytest.approx(230.0, abs=1e-6)
    assert figures["pair_saturation_margin_mv"] == pytest.approx(230.0 - FLOOR_MV, abs=1e-6)
    assert figures["load_saturation_margin_mv"] == pytest.approx(180.0 - FLOOR_MV, abs=1e-6)
    assert figures["tail_saturation_margin_mv"] == pytest.approx(130.0 - FLOOR_MV, abs=1e-6)


@pytest.mark.parametrize("worst", [("xbq1", "xgin", "p"), ("xbq2", "xdamp", "n")])
def test_headroom_finds_the_worst_cell_in_either_biquad(tmp_path, worst):
    raw = write_raw(tmp_path / "headroom.raw", filter_nets(True, worst=worst))
    figures = inner_nets.headroom(inner_nets.read_raw(raw))
    assert figures["pair_vsd_min_mv"] == pytest.approx(230.0, abs=1e-6)


def test_load_shift_in_both_orders(tmp_path):
    for larger in ("xgin", "xgfb"):
        vectors = filter_nets(True)
        # unit under lc_p at 0.18 V and four in parallel under lf_p at 0.18 V: 20%;
        # one loop of x1 pulls its unit to 0.27 V: 27/(27 + 72) = 27.27%
        key = f"v(xdut.xbq1.{larger}_xcore_lc_p)"
        vectors[key] = np.array([0.27, 0.27])
        raw = write_raw(tmp_path / f"op_{larger}.raw", vectors)
        figures = inner_nets.load_shift(inner_nets.read_raw(raw))
        assert figures["load_share_spread_pct_x1"] == pytest.approx(100 * 0.27 / 0.99 - 20.0, rel=1e-9)
        assert figures["load_share_spread_pct_x3"] == pytest.approx(0.0, abs=1e-9)
        assert figures["load_shift_pct"] == figures["load_share_spread_pct_x1"]


def test_missing_net_fails(tmp_path):
    vectors = filter_nets()
    del vectors["v(xdut.xbq2.xgfb.xcore.ts_n)"]
    raw = write_raw(tmp_path / "headroom.raw", vectors)
    with pytest.raises(inner_nets.RawError):
        inner_nets.headroom(inner_nets.read_raw(raw))


def test_ambiguous_net_fails(tmp_path):
    vectors = filter_nets()
    vectors["v(xdut.xbq1.xgin_xcore_sp)"] = vectors["v(xdut.xbq1.xgin.xcore.sp)"]
    raw = write_raw(tmp_path / "headroom.raw", vectors)
    with pytest.raises(inner_nets.RawError):
        inner_nets.headroom(inner_nets.read_raw(raw))


def test_short_binary_fails(tmp_path):
    raw = write_raw(tmp_path / "headroom.raw", filter_nets())
    raw.write_bytes(raw.read_bytes()[:-8])
    with pytest.raises(inner_nets.RawError):
        inner_nets.read_raw(raw)


def test_garbled_ascii_fails(tmp_path):
    raw = write_raw(tmp_path / "headroom.raw", filter_nets(), binary=False)
    raw.write_text(raw.read_text().replace("3.800000000000e-01", "0.38volts", 1))
    with pytest.raises(inner_nets.RawError):
        inner_nets.read_raw(raw)


def test_missing_file_fails_the_command(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "inner_nets.py"), "headroom",
                          str(tmp_path / "absent.raw")], capture_output=True, text=True)
    assert run.returncode != 0 and "=" not in run.stdout


def test_real_ngspice_raw(tmp_path):
    deck = tmp_path / "t.sp"
    deck.write_text("* raw\nv1 a 0 dc 0.5\nr1 a xdut.xbq1.x1p 1k\nr2 xdut.xbq1.x1p 0 1k\n.control\nop\n"
                    "set filetype=binary\nwrite op.raw\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, check=True)
    vectors = inner_nets.read_raw(tmp_path / "op.raw")
    assert float(inner_nets.net(vectors, "xdut.xbq1.x1p")[0]) == pytest.approx(0.25)


def test_extracted_names_in_ngspice_raw(tmp_path):
    # the extracted biquad1 flattens xgin.xcore into one name, and ngspice
    # writes it below the bench's own levels as v(xdut.xbq1.xgin_xcore_lf_p)
    deck = tmp_path / "t.sp"
    deck.write_text("* extracted names\n"
                    ".subckt biquad1 a vss\nr1 a xgin_xcore_lf_p 1k\nr2 xgin_xcore_lf_p vss 3k\n"
                    "r3 a xgfb_xcore_lf_p 3k\nr4 xgfb_xcore_lf_p vss 1k\n.ends\n"
                    ".subckt natsym a vss\nxbq1 a vss biquad1\n.ends\n"
                    "v1 in 0 dc 0.4\nxdut in 0 natsym\n.control\nop\nset filetype=binary\nwrite op.raw\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, check=True)
    vectors = inner_nets.read_raw(tmp_path / "op.raw")
    assert "v(xdut.xbq1.xgin_xcore_lf_p)" in vectors
    assert float(inner_nets.net(vectors, "xdut.xbq1.xgin.xcore.lf_p")[0]) == pytest.approx(0.3)
    assert float(inner_nets.net(vectors, "xdut.xbq1.xgfb.xcore.lf_p")[0]) == pytest.approx(0.1)
