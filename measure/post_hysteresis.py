"""Attack and release thresholds from a rising then falling input ramp."""

import sys

from measure import datafile, signal


def measure(folder):
    settings = datafile.read_settings(folder / "hysteresis.txt", ("t_start", "t_settle", "threshold"))
    t_start, t_settle, threshold = settings["t_start"], settings["t_settle"], settings["threshold"]
    vectors = datafile.read_wrdata(folder / "hysteresis.dat", ("v(xdut.cmp)", "v(p_dbm)", "v(gain_state)"))
    t, level, power = vectors.scale, vectors["v(xdut.cmp)"], vectors["v(p_dbm)"]

    # Forced high gain until the one rise of gain_state, forced low gain after it
    edge = signal.only_edge(t, vectors["v(gain_state)"], threshold, rising=True, t_after=t_start)
    yield "lg_edge_ns", edge * 1e9

    attack = signal.ramp_threshold(t, level, power, rising=True, threshold=threshold, t_after=t_start, t_before=edge)
    yield "attack_dbm", attack
    release = signal.ramp_threshold(t, level, power, rising=False, threshold=threshold, t_after=edge + t_settle)
    yield "release_dbm", release
    yield "release_below_attack_db", attack - release


if __name__ == "__main__":
    datafile.report(measure, sys.argv)
