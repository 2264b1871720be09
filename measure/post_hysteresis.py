"""Attack and release thresholds from a rising then falling input ramp."""

import sys

from measure import datafile, signal


def measure(folder):
    settings = datafile.read_settings(folder / "hysteresis.txt", ("t_start", "t_turn", "threshold"))
    t_start, t_turn, threshold = settings["t_start"], settings["t_turn"], settings["threshold"]
    if t_turn <= t_start:
        raise datafile.DataError(f"the ramp turns at {t_turn:g} s, before it starts at {t_start:g} s")
    vectors = datafile.read_wrdata(folder / "hysteresis.dat", ("v(xdut.cmp)", "v(p_dbm)"))
    t, level, power = vectors.scale, vectors["v(xdut.cmp)"], vectors["v(p_dbm)"]

    attack = signal.ramp_threshold(t, level, power, rising=True, threshold=threshold, t_after=t_start, t_before=t_turn)
    yield "attack_dbm", attack
    release = signal.ramp_threshold(t, level, power, rising=False, threshold=threshold, t_after=t_turn)
    yield "release_dbm", release
    yield "release_below_attack_db", attack - release


if __name__ == "__main__":
    datafile.report(measure, sys.argv)
