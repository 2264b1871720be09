"""Worst input match over the band codes, and the input impedance at 5.5 GHz."""

import sys

import numpy as np

from measure import datafile, signal

# Band code coverage in Hz. A boundary frequency belongs to the higher band
BANDS = {
    3: (5.150e9, 5.325e9),
    2: (5.325e9, 5.500e9),
    1: (5.500e9, 5.675e9),
    0: (5.675e9, 5.850e9),
}
TOP_CODE = 0

# wrdata keeps 9 digits, so a boundary point can read a few hertz off its nominal value
EDGE_SLACK_HZ = 1e3

Z0_OHM = 100.0
ZIN_CODE = 1
ZIN_FREQUENCY_HZ = 5.5e9


def in_band(frequency, code):
    low, high = BANDS[code]
    inside = frequency >= low - EDGE_SLACK_HZ
    if code == TOP_CODE:
        return inside & (frequency <= high + EDGE_SLACK_HZ)
    return inside & (frequency < high - EDGE_SLACK_HZ)


def read_s11(path):
    vectors = datafile.read_wrdata(path, ("s11_re", "s11_im"))
    return vectors.scale, vectors["s11_re"] + 1j * vectors["s11_im"]


def impedance_at(path, frequency, s11, target):
    if not frequency[0] <= target <= frequency[-1]:
        raise datafile.DataError(f"{path}: {target / 1e9:g} GHz lies outside the sweep")
    s11_target = np.interp(target, frequency, s11.real) + 1j * np.interp(target, frequency, s11.imag)
    return abs(signal.zin_from_s11(s11_target, Z0_OHM))


def measure(folder):
    state_worst = []
    for state in ("hg", "lg"):
        code_worst = []
        for code in sorted(BANDS, reverse=True):
            path = folder / f"s11_code{code}_{state}.dat"
            frequency, s11 = read_s11(path)
            band = in_band(frequency, code)
            if not band.any():
                raise datafile.DataError(f"{path}: no point inside the range of code {code}")
            code_worst.append(signal.worst(signal.s_db(s11[band]), "max"))
            if code == ZIN_CODE:
                zin = impedance_at(path, frequency, s11, ZIN_FREQUENCY_HZ)

        state_worst.append(signal.worst(code_worst, "max"))
        yield f"s11_max_{state}_db", state_worst[-1]
        yield f"zin_{state}_ohm", zin

    yield "s11_max_db", signal.worst(state_worst, "max")


if __name__ == "__main__":
    datafile.report(measure, sys.argv)
