"""Table of the model's figures at every corner of a model bench run: python3 -m model.table RUN_FOLDER CORNER..."""

import json
from pathlib import Path

from model import cascade, run_command

COLUMNS = (
    ("cg_hg_db", "model CG hg (dB)"), ("cg_lg_db", "model CG lg (dB)"), ("nf_db", "model NF (dB)"),
    ("ip1db_hg_dbm", "model IP1dB hg (dBm)"), ("ip1db_lg_dbm", "model IP1dB lg (dBm)"),
    ("iip3_hg_dbm", "model IIP3 hg (dBm)"), ("iip3_lg_dbm", "model IIP3 lg (dBm)"),
    ("least_cg_hg_db", "model least CG hg (dB)"), ("least_cg_freq_ghz", "at (GHz)"),
    ("dr_20mhz_db", "model DR 20 MHz (dB)"),
)


def corner_row(folder, corner):
    path = Path(folder) / "spec" / "model" / corner / "model.json"
    if not path.is_file():
        raise cascade.ModelError(f"{path}: no such file, so the model bench did not finish at {corner}")
    record = json.loads(path.read_text())
    cells = [corner]
    for name, _ in COLUMNS:
        value = cascade.number(record["model"][name], name)
        cells.append(f"{value:.3f}" if name.endswith("_ghz") else f"{value:.2f}")
    transistor = cascade.number(record["transistor"]["cg_hg_db"], "transistor gain")
    error = cascade.number(record["cg_error_db"], "cg_error_db")
    return cells + [f"{transistor:.2f}", f"{error:.2f}"]


def main(arguments):
    if len(arguments) < 3:
        raise cascade.ModelError("usage: python3 -m model.table RUN_FOLDER CORNER...")
    header = ["corner"] + [title for _, title in COLUMNS] + ["transistor CG hg (dB)", "cg_error_db"]
    rows = [corner_row(arguments[1], corner) for corner in arguments[2:]]
    print("| " + " | ".join(header) + " |")
    print("|" + "---|" * len(header))
    for row in rows:
        print("| " + " | ".join(row) + " |")
    print("The NF is an estimate from .noise with the LO held static at each phase; "
          "every column but the transistor gain is the model's.")


if __name__ == "__main__":
    run_command(main, "model.table", (cascade.ModelError, KeyError, ValueError, OSError))
