"""Time to enter the low-gain state after an input step, and how long it is held."""

import sys

from measure import datafile, signal


def measure(folder):
    settings = datafile.read_settings(folder / "adapt.txt", ("t_step", "threshold"))
    vectors = datafile.read_wrdata(folder / "adapt.dat", ("v(gain_state)",))
    t, state = vectors.scale, vectors["v(gain_state)"]

    enter = signal.first_crossing_time(t, state, settings["threshold"], rising=True, t_after=settings["t_step"])
    yield "enter_ns", (enter - settings["t_step"]) * 1e9
    yield "held_ns", signal.held_time(t, state, settings["threshold"], enter) * 1e9


if __name__ == "__main__":
    datafile.report(measure, sys.argv)
