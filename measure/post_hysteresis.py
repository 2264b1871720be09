"""Attack and release thresholds, each read on a ramp through it both ways."""

import sys

from measure import datafile, signal


def measure(folder):
    names = ("t_start", "t_top", "t_bottom", "t_settle", "threshold")
    settings = datafile.read_settings(folder / "hysteresis.txt", names)
    t_start, t_top, t_bottom, t_settle, threshold = (settings[name] for name in names)
    vectors = datafile.read_wrdata(folder / "hysteresis.dat", ("v(xdut.cmp)", "v(p_dbm)", "v(gain_state)"))
    t, level, power = vectors.scale, vectors["v(xdut.cmp)"], vectors["v(p_dbm)"]

    # Forced high gain until the one rise of gain_state, forced low gain after it
    edge = signal.only_edge(t, vectors["v(gain_state)"], threshold, rising=True, t_after=t_start)
    yield "lg_edge_ns", edge * 1e9
    if not t_top + t_settle < edge < t_bottom - t_settle:
        raise ValueError(f"the gain_state edge at {edge:g} s lies outside the falling ramp")

    # Each reading starts a settling time into its ramp, where the lag has built up
    def read(rising, t_from, t_to):
        return signal.window_threshold(t, level, power, threshold, rising, t_from + t_settle, t_to)

    attack_rising = read(True, t_start, t_top)
    attack_falling = read(False, t_top, edge)
    release_falling = read(False, edge, t_bottom)
    release_rising = read(True, t_bottom, t[-1])
    yield "attack_rising_dbm", attack_rising
    yield "attack_falling_dbm", attack_falling
    yield "release_falling_dbm", release_falling
    yield "release_rising_dbm", release_rising

    attack, attack_lag = signal.both_ways_threshold(attack_rising, attack_falling)
    release, release_lag = signal.both_ways_threshold(release_rising, release_falling)
    yield "attack_dbm", attack
    yield "release_dbm", release
    yield "attack_lag_db", attack_lag
    yield "release_lag_db", release_lag
    yield "release_below_attack_db", attack - release


if __name__ == "__main__":
    datafile.report(measure, sys.argv)
