"""Runner of the controller's Icarus benches."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

import run_icarus

ROOT = Path(__file__).resolve().parents[1]
RUNNER = ROOT / "tests" / "run_icarus.py"


def bench(folder, body):
    source = folder / "figures_tb.sv"
    source.write_text("`timescale 1ns/1ps\nmodule figures_tb;\n    initial begin\n" + body + "\n    end\nendmodule\n")
    return source


def display(*lines):
    return "\n".join(f'        $display("{line}");' for line in lines)


def run(source, *names, folder=None, env=None):
    command = [sys.executable, str(RUNNER), str(source), *names]
    if folder is not None:
        command += ["--folder", str(folder)]
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment.update(env or {})
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)


def test_figures_known_lines():
    text = "failure in cycle 12, attack: lna_low 0\nfailures = 3\ncompared_cycles = 1200\n"
    assert run_icarus.figures(text, ["failures", "compared_cycles"]) == {"failures": 3, "compared_cycles": 1200}
    assert run_icarus.figures(text, ["compared_cycles", "failures"]) == {"compared_cycles": 1200, "failures": 3}


@pytest.mark.parametrize("text", [
    "compared_cycles = 1200\n",
    "failures = 3\nfailures = 0\n",
    "failures = many\n",
    "failures = 1.5\n",
    "failures = -1\n",
    "failures =\n",
])
def test_figures_missing_or_garbled_fail(text):
    with pytest.raises(run_icarus.BenchError):
        run_icarus.figures(text, ["failures"])


def test_runner_prints_figures_and_keeps_log(tmp_path):
    source = bench(tmp_path, display("failures = 2", "compared_cycles = 1500"))
    done = run(source, "failures", "compared_cycles", env={"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    assert run_icarus.figures(done.stdout, ["failures", "compared_cycles"]) == {"failures": 2, "compared_cycles": 1500}
    assert "compared_cycles = 1500" in (tmp_path / "figures_tb.log").read_text()


def test_runner_missing_figure_fails(tmp_path):
    source = bench(tmp_path, display("failures = 0"))
    done = run(source, "failures", "compared_cycles", folder=tmp_path)
    assert done.returncode != 0
    assert done.stderr.startswith("error:")


def test_runner_compile_error_fails(tmp_path):
    source = bench(tmp_path, display("failures = 0") + "\n        undeclared = 1;")
    done = run(source, "failures", folder=tmp_path)
    assert done.returncode != 0
    assert "iverilog failed" in done.stderr


def test_runner_missing_bench_folder_or_tool_fails(tmp_path):
    assert run(tmp_path / "absent_tb.sv", "failures", folder=tmp_path).returncode != 0
    source = bench(tmp_path, display("failures = 0"))
    assert run(source, "failures").returncode != 0
    assert run(source, "failures", folder=tmp_path, env={"PATH": str(tmp_path)}).returncode != 0
