"""Input-referred offset of the clocked comparator on a rising differential ramp."""

import sys

from measure import datafile
from measure.post_detector import rising_ramp_threshold


def measure(folder):
    yield "offset_mv", rising_ramp_threshold(folder, "comparator", "v(out)", "v(vin_mv)")


if __name__ == "__main__":
    datafile.report(measure, sys.argv)
