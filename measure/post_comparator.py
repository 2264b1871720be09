"""Input-referred offset of the clocked comparator on a rising differential ramp."""

import sys

from measure import datafile, signal


def measure(folder):
    settings = datafile.read_settings(folder / "comparator.txt", ("t_start", "threshold"))
    vectors = datafile.read_wrdata(folder / "comparator.dat", ("v(out)", "v(vin_mv)"))
    yield "offset_mv", signal.ramp_threshold(
        vectors.scale, vectors["v(out)"], vectors["v(vin_mv)"], rising=True,
        threshold=settings["threshold"], t_after=settings["t_start"])


if __name__ == "__main__":
    datafile.report(measure, sys.argv)
