import subprocess
import sys

from measure import summary

LOG = "gain tt: state_hg=0, cg_hg_db=20.246, if_freq_mhz=40, cg_lg_db=11.369\nrow conv_gain_typ, met\n"


def run(*args):
    return subprocess.run([sys.executable, "-m", "measure.summary", *args], capture_output=True, text=True)


def test_figures_known_line():
    found = summary.figures(LOG)
    assert found["cg_hg_db"] == 20.246
    assert found["cg_lg_db"] == 11.369
    assert found["if_freq_mhz"] == 40


def test_summary_prints_figures(tmp_path):
    log = tmp_path / "typical.log"
    log.write_text(LOG)
    result = run(str(log), "cg_hg_db", "if_freq_mhz")
    assert result.returncode == 0
    assert "conversion gain, high-gain state: 20.246 dB" in result.stdout
    assert "IF frequency: 40 MHz" in result.stdout


def test_summary_missing_figure_or_log_fails(tmp_path):
    log = tmp_path / "typical.log"
    log.write_text("gain tt: ngspice: Error: no such vector\n")
    assert run(str(log), "cg_hg_db").returncode == 1
    assert run(str(tmp_path / "absent.log"), "cg_hg_db").returncode == 1
