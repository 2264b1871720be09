"""Attack threshold of the power detector on a rising input ramp."""

import sys

from measure import datafile, signal


def rising_ramp_threshold(folder, stem, output, ramp):
    """The ramp's value where the output first rises after t_start, from STEM.txt and STEM.dat."""
    settings = datafile.read_settings(folder / f"{stem}.txt", ("t_start", "threshold"))
    vectors = datafile.read_wrdata(folder / f"{stem}.dat", (output, ramp))
    return signal.ramp_threshold(vectors.scale, vectors[output], vectors[ramp], rising=True,
                                 threshold=settings["threshold"], t_after=settings["t_start"])


def measure(folder):
    yield "attack_dbm", rising_ramp_threshold(folder, "detector", "v(xdut.cmp)", "v(p_dbm)")


if __name__ == "__main__":
    datafile.report(measure, sys.argv)
