"""Input 1 dB compression point of both gain states from the power sweep."""

import re
import sys

import numpy as np

from measure import datafile, signal

STATES = ("hg", "lg")


def read_runs(path):
    """Runs listed as 'state index p_in_dbm', by state."""
    runs = {state: [] for state in STATES}
    seen = set()
    for number, line in enumerate(datafile.read_lines(path), 1):
        fields = line.split()
        if not fields or fields[0].startswith(("#", "*")) or fields == ["state", "index", "p_in_dbm"]:
            continue
        power = datafile.parse_number(fields[2]) if len(fields) == 3 else None
        if power is None or fields[0] not in runs or not re.fullmatch(r"\w+", fields[1]):
            raise datafile.DataError(f"{path}, line {number}: {line.strip()!r} is not 'state index p_in_dbm'")
        if (fields[0], fields[1]) in seen:
            raise datafile.DataError(f"{path}, line {number}: run {fields[0]} {fields[1]} is listed twice")
        seen.add((fields[0], fields[1]))
        runs[fields[0]].append((fields[1], power))
    return runs


def measure(folder):
    settings = datafile.read_settings(folder / "p1db_settings.txt", ("f_if_hz", "t_settle"))
    runs = read_runs(folder / "p1db.txt")

    for state in STATES:
        if len(runs[state]) < 3:
            raise datafile.DataError(f"{len(runs[state])} runs in the {state} state, and a compression point needs 3")
        powers, gains = [], []
        for index, power in runs[state]:
            vectors = datafile.read_wrdata(folder / f"p1db_{state}_{index}.dat", ("v(if_p)", "v(if_n)"))
            v_if = vectors["v(if_p)"] - vectors["v(if_n)"]
            amplitude = signal.tone_amplitude(vectors.scale, v_if, settings["f_if_hz"], settings["t_settle"])
            powers.append(power)
            gains.append(signal.conversion_gain_db(amplitude, power))

        yield f"cg_small_{state}_db", gains[int(np.argmin(powers))]
        yield f"ip1db_{state}_dbm", signal.p1db(powers, gains)


if __name__ == "__main__":
    datafile.report(measure, sys.argv)
