"""Attack threshold of the power detector on a rising input ramp."""

import sys

from measure import datafile, signal


def measure(folder):
    settings = datafile.read_settings(folder / "detector.txt", ("t_start", "threshold"))
    vectors = datafile.read_wrdata(folder / "detector.dat", ("v(xdut.cmp)", "v(p_dbm)"))
    yield "attack_dbm", signal.ramp_threshold(
        vectors.scale, vectors["v(xdut.cmp)"], vectors["v(p_dbm)"], rising=True,
        threshold=settings["threshold"], t_after=settings["t_start"])


if __name__ == "__main__":
    datafile.report(measure, sys.argv)
