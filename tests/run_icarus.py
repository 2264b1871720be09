"""Compile an Icarus testbench with the controller, run it and check that it printed its figures."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

RTL = Path("rtl/agc_ctrl.sv")


class BenchError(Exception):
    pass


def figures(text, names):
    """The value of each named figure, which must stand on exactly one line 'name = N'."""
    found = {}
    for name in names:
        values = re.findall(rf"^{re.escape(name)} = (\d+)$", text, re.MULTILINE)
        if len(values) != 1:
            raise BenchError(f"{len(values)} lines '{name} = N' where exactly one is expected")
        found[name] = int(values[0])
    return found


def run(bench, folder, sources=(RTL,)):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    for source in (bench, *sources):
        if not Path(source).is_file():
            raise BenchError(f"{source} does not exist")

    folder = Path(folder)
    compiled = folder / (Path(bench).stem + ".vvp")
    done = subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(bench), *map(str, sources)],
                          capture_output=True, text=True, timeout=120)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed on {bench}:\n{done.stderr}")

    done = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, timeout=300)
    (folder / (Path(bench).stem + ".log")).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"vvp exited with {done.returncode}:\n{done.stdout[-2000:]}{done.stderr}")
    return done.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", help="testbench source")
    parser.add_argument("figures", nargs="+", help="figures that the bench must print")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"),
                        help="where the compiled bench and its log go (default $SIGNOFF_DIR)")
    options = parser.parse_args(argv)
    if not options.folder:
        print("error: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        output = run(options.bench, options.folder)
        sys.stdout.write(output)
        figures(output, options.figures)
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
