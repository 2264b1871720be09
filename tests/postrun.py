"""Helpers shared by the tests of the post commands."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]


def write_wrdata(path, columns):
    """Write {name: values} as wrdata does with wr_singlescale and wr_vecnames."""
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in table]
    Path(path).write_text("\n".join(lines) + "\n")


def run_post(bench, folder=None, **environment):
    """Run a post command and return its exit code, figures and stderr."""
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    env.update(environment, OPENBLAS_NUM_THREADS="1")
    command = [sys.executable, "-m", f"measure.post_{bench}"] + ([str(folder)] if folder else [])
    done = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


def assert_failed(code, figures, stderr, *absent):
    assert code != 0
    assert stderr.startswith("error:")
    for name in absent:
        assert name not in figures
