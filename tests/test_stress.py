"""Known-answer tests of the stress post command and its netlist flattening."""

import json
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "stress"
sys.path.insert(0, str(ROOT))

from measure import datafile, post_stress  # noqa: E402
from postrun import assert_failed, run_post, write_wrdata  # noqa: E402

FIGURES = ("vmax_v", "vgs_max_v", "vgd_max_v", "vgb_max_v", "vds_max_v", "forward_bias_v")
WELL = "xdut.xflat.w_n120_340#"

# Device order of the case netlist, with the nets that ngspice names after flattening it.
# xflat is written as Magic extracts a cell: flat, devices numbered, its own well net.
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
CASE_DEVICES = [
    ("xdut.xtop", PMOS, {"d": "xdut.mid", "g": "in", "s": "vdd", "b": "vdd"}),
    ("xdut.xinv.xp", PMOS, {"d": "out", "g": "in", "s": "vdd", "b": "vdd"}),
    ("xdut.xinv.xn", NMOS, {"d": "out", "g": "in", "s": "0", "b": "0"}),
    ("xdut.xinv.xbuf.xlast", NMOS, {"d": "xdut.xinv.z", "g": "out", "s": "0", "b": "0"}),
    ("xdut.xbot", NMOS, {"d": "xdut.mid", "g": "bias", "s": "0", "b": "0"}),
    ("xdut.xflat.x0", PMOS, {"d": "xdut.xflat.x1_n", "g": "in", "s": "vdd", "b": WELL}),
    ("xdut.xflat.x1", NMOS, {"d": "xdut.xflat.x1_n", "g": "in", "s": "0", "b": "0"}),
    ("xdut.xflat.x2", NMOS, {"d": "out", "g": "xdut.xflat.x1_n", "s": "0", "b": "0"}),
]


# Helpers

def run_stress(folder=None, **environment):
    return run_post("stress", folder, **environment)


def assert_no_figure(code, figures, stderr):
    assert_failed(code, figures, stderr)
    assert not figures


def make_stress(folder, mid, well=1.2, t_start=10e-9, drop=(), wrap=False):
    """The case netlist with node waveforms whose extremes are known by hand.

    From t_start on, in = 0.6 + 0.5 sin, out = 0.6 - 0.55 sin, xdut.xflat.x1_n = 0.6 - 0.5 sin,
    vdd = 1.2, bias = 0.5 and xdut.xinv.z = 0.2, while xdut.mid and the flat cell's well are held
    at mid and well. Before 10 ns vdd sits at 2.5 V, which only a window that starts too early can see.
    """
    for name in ("run.sp", "cells.spice"):
        shutil.copy(CASE / name, folder / name)
    (folder / "stress.txt").write_text(f"t_start = {t_start!r}\n")

    # 10 ps steps put samples on every peak of the 500 MHz sine
    t = np.linspace(0, 30e-9, 3001)
    sine = np.sin(2 * np.pi * 500e6 * t)
    nodes = {
        "bias": np.full_like(t, 0.5),
        "in": 0.6 + 0.5 * sine,
        "out": 0.6 - 0.55 * sine,
        "vdd": np.where(t < 10e-9, 2.5, 1.2),
        "xdut.mid": np.full_like(t, mid),
        "xdut.xinv.z": np.full_like(t, 0.2),
        "xdut.xflat.x1_n": 0.6 - 0.5 * sine,
        WELL: np.full_like(t, well),
    }
    columns = {"time": t}
    columns.update({f"v({name})" if wrap else name: values for name, values in nodes.items() if name not in drop})
    write_wrdata(folder / "stress.dat", columns)

    # write_wrdata pads names to 16 characters, so longer flattened names need the blank that ngspice leaves
    path = folder / "stress.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join([" " + " ".join(columns), *lines[1:]]) + "\n")


def report_lines(stderr):
    oxide = next(line for line in stderr.splitlines() if line.startswith("worst oxide"))
    junction = next(line for line in stderr.splitlines() if line.startswith("largest forward"))
    return oxide, junction


# Netlist

def test_flattened_names():
    assert post_stress.lv_devices(CASE / "run.sp") == CASE_DEVICES


def test_flattened_names_follow_global_nodes(tmp_path):
    make_stress(tmp_path, 0.0)
    with open(tmp_path / "cells.spice", "a") as cells:
        cells.write(".global z\n")
    devices = {name: nets for name, _, nets in post_stress.lv_devices(tmp_path / "run.sp")}
    assert devices["xdut.xinv.xbuf.xlast"]["d"] == "z"


# Figures

# mid = -0.15: xtop (first) sees |vds| = 1.2 + 0.15 and |vgd| = 1.1 + 0.15, xbot (fifth) 0.65 at most,
# and xbot's drain sits 0.15 V under its bulk.
# mid = 1.28: xbot sees |vds| = 1.28, xtop |vgd| = 1.28 - 0.1 = 1.18 and a drain 0.08 V over its well.
# well = 1.45: the flat PMOS x0 (sixth) sees |vgb| = 1.45 - 0.1, over xlast's 1.15 from out on its gate.
# well = 0.95 with mid = -0.15: x0's source is 1.2 - 0.95 = 0.25 V over its well, more than xbot's 0.15.
# well = 1.1 with mid = -0.3: xbot's drain, 0.3 V under its bulk, beats x0's source at 0.1 V.
# |vgs| is 1.15 throughout, from out on the gate of xlast, and a source tied to its bulk gives 0 V.
@pytest.mark.parametrize("mid, well, expected, worst, other, junction", [
    (-0.15, 1.2, {"vmax_v": 1.35, "vgs_max_v": 1.15, "vgd_max_v": 1.25, "vgb_max_v": 1.15, "vds_max_v": 1.35,
                  "forward_bias_v": 0.15}, "xdut.xtop", "xdut.xbot", "xdut.xbot (d xdut.mid, b 0), drain"),
    (1.28, 1.2, {"vmax_v": 1.28, "vgs_max_v": 1.15, "vgd_max_v": 1.18, "vgb_max_v": 1.15, "vds_max_v": 1.28,
                 "forward_bias_v": 0.08}, "xdut.xbot", "xdut.xtop", "xdut.xtop (d xdut.mid, b vdd), drain"),
    (0.6, 1.45, {"vmax_v": 1.35, "vgs_max_v": 1.15, "vgd_max_v": 1.05, "vgb_max_v": 1.35, "vds_max_v": 1.15,
                 "forward_bias_v": 0.0}, "xdut.xflat.x0", "xdut.xinv.xbuf.xlast", "xdut.xtop (s vdd, b vdd), source"),
    (-0.15, 0.95, {"vmax_v": 1.35, "vgs_max_v": 1.15, "vgd_max_v": 1.25, "vgb_max_v": 1.15, "vds_max_v": 1.35,
                   "forward_bias_v": 0.25}, "xdut.xtop", "xdut.xbot", f"xdut.xflat.x0 (s vdd, b {WELL}), source"),
    (-0.3, 1.1, {"vmax_v": 1.5, "vgs_max_v": 1.15, "vgd_max_v": 1.4, "vgb_max_v": 1.15, "vds_max_v": 1.5,
                 "forward_bias_v": 0.3}, "xdut.xtop", "xdut.xbot", "xdut.xbot (d xdut.mid, b 0), drain"),
])
def test_post_stress(tmp_path, mid, well, expected, worst, other, junction):
    make_stress(tmp_path, mid, well)
    code, figures, stderr = run_stress(tmp_path)
    assert code == 0, stderr
    assert list(figures) == list(FIGURES)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-6), name

    oxide, forward = report_lines(stderr)
    assert f"{worst} (" in oxide and f"{other} (" not in oxide
    assert "of 8 lv devices" in oxide
    assert junction in forward


def test_post_stress_window(tmp_path):
    # From 0 s the 2.5 V start-up supply is inside: xtop's |vds| = 2.5 + 0.15
    make_stress(tmp_path, -0.15, t_start=0.0)
    code, figures, stderr = run_stress(tmp_path)
    assert code == 0, stderr
    assert figures["vmax_v"] == pytest.approx(2.65, abs=1e-6)
    # and x0's source is 2.5 - 1.2 over its well
    assert figures["forward_bias_v"] == pytest.approx(1.3, abs=1e-6)

    make_stress(tmp_path, -0.15, t_start=40e-9)
    assert_no_figure(*run_stress(tmp_path))


def test_post_stress_reads_signoff_dir(tmp_path):
    make_stress(tmp_path, 1.28, wrap=True)
    code, figures, stderr = run_stress(SIGNOFF_DIR=str(tmp_path))
    assert code == 0, stderr
    assert figures["vmax_v"] == pytest.approx(1.28, abs=1e-6)
    assert figures["forward_bias_v"] == pytest.approx(0.08, abs=1e-6)


# Failures

@pytest.mark.parametrize("node, device", [
    ("xdut.xinv.z", "xdut.xinv.xbuf.xlast's d"),
    (WELL, "xdut.xflat.x0's b"),
])
def test_post_stress_missing_net(tmp_path, node, device):
    make_stress(tmp_path, -0.15, drop=(node,))
    code, figures, stderr = run_stress(tmp_path)
    assert_no_figure(code, figures, stderr)
    assert f"{device} {node}" in stderr


@pytest.mark.parametrize("name", ["stress.dat", "stress.txt", "run.sp", "cells.spice"])
def test_post_stress_missing_file(tmp_path, name):
    make_stress(tmp_path, -0.15)
    (tmp_path / name).unlink()
    code, figures, stderr = run_stress(tmp_path)
    assert_no_figure(code, figures, stderr)
    assert name in stderr


# file, text, its garbled form, and a word of the error that must follow
GARBLED = [json.loads(line) for line in (CASE / "garbled.jsonl").read_text().splitlines()]


@pytest.mark.parametrize("name, old, new, message", GARBLED)
def test_post_stress_garbled(tmp_path, name, old, new, message):
    make_stress(tmp_path, -0.15)
    path = tmp_path / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    code, figures, stderr = run_stress(tmp_path)
    assert_no_figure(code, figures, stderr)
    assert message in stderr


def test_lv_devices_self_instance(tmp_path):
    make_stress(tmp_path, -0.15)
    cells = tmp_path / "cells.spice"
    cells.write_text(cells.read_text().replace("xlast y a vss vss sg13_lv_nmos", "xloop y a vdd vss buffer"))
    with pytest.raises(datafile.DataError, match="instantiates itself"):
        post_stress.lv_devices(tmp_path / "run.sp")
