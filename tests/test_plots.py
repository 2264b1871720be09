"""Datasheet plots: known curves in, PNG out; missing or garbled run folders fail."""

import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import datafile, plots  # noqa: E402
from postrun import write_wrdata  # noqa: E402


def write_p1db_run(folder, small_gain_db, compression_dbm):
    """A power sweep whose IF tone follows a hard 1 dB knee, so the curve is known."""
    (folder / "p1db_settings.txt").write_text("f_if_hz = 40e6\nt_settle = 25e-9\n")
    lines = ["state index p_in_dbm"]
    t = np.linspace(0, 100e-9, 4001)
    for state, gain_db in (("hg", small_gain_db), ("lg", small_gain_db - 10)):
        for index, power in enumerate((-40, -30, -25, -20, -15)):
            gain = gain_db - (2.0 if power >= compression_dbm else 0.0)
            amplitude = float(np.sqrt(2 * 100 * 1e-3 * 10 ** (power / 10))) * 10 ** (gain / 20)
            write_wrdata(folder / f"p1db_{state}_{index}.dat",
                         {"time": t, "v(if_p)": amplitude / 2 * np.sin(2 * np.pi * 40e6 * t),
                          "v(if_n)": -amplitude / 2 * np.sin(2 * np.pi * 40e6 * t)})
            lines.append(f"{state} {index} {power}")
    (folder / "p1db.txt").write_text("\n".join(lines) + "\n")


def test_compression_curves_known_gain(tmp_path):
    write_p1db_run(tmp_path, 18.0, -20)
    curves = plots.compression_curves(tmp_path)
    powers, gains = curves["hg"]
    assert list(powers) == [-40, -30, -25, -20, -15]
    assert gains[0] == pytest.approx(18.0, abs=0.05)
    assert gains[-1] == pytest.approx(16.0, abs=0.05)
    assert curves["lg"][1][0] == pytest.approx(8.0, abs=0.05)


def test_p1db_plot_writes_png(tmp_path):
    write_p1db_run(tmp_path, 18.0, -20)
    path = plots.p1db_plot(tmp_path, tmp_path / "compression.png")
    assert path.read_bytes()[:4] == b"\x89PNG"


def write_model(folder, hg, lg, frequencies=(5.15, 5.5, 5.85)):
    band = {"frequencies_ghz": list(frequencies),
            "lna_hg_db": {str(code): hg for code in (3, 2, 1, 0)},
            "lna_lg_db": {str(code): lg for code in (3, 2, 1, 0)}}
    (folder / "model.json").write_text(json.dumps({"band": band, "blocks": {"mixer_cg_db": -5.0}}))


def test_gain_band_plot(tmp_path):
    write_model(tmp_path, [23, 23.5, 23], [13, 13.5, 13])
    assert plots.gain_band_plot(tmp_path, tmp_path / "gain_band.png").is_file()


def test_gain_band_plot_garbled(tmp_path):
    write_model(tmp_path, [23], [13, 13.5, 13])
    with pytest.raises(datafile.DataError):
        plots.gain_band_plot(tmp_path, tmp_path / "gain_band.png")
    (tmp_path / "model.json").write_text("{not json")
    with pytest.raises(datafile.DataError):
        plots.gain_band_plot(tmp_path, tmp_path / "gain_band.png")


def test_missing_folder_fails(tmp_path, capsys):
    assert plots.main(["--s11", str(tmp_path / "none"), "--out", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err
    assert plots.main(["--adapt", str(tmp_path), "--out", str(tmp_path)]) == 1
