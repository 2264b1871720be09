"""Least Edwards-Sinsky mu over every stability sweep of the run."""

import sys

import numpy as np

from measure import datafile, signal

PARAMETERS = ("s11", "s12", "s21", "s22")


def measure(folder):
    paths = sorted(folder.glob("stability*.dat"))
    if not paths:
        raise datafile.DataError(f"{folder}: no stability*.dat file")

    mu, frequency = [], []
    for path in paths:
        names = [f"{parameter}_{part}" for parameter in PARAMETERS for part in ("re", "im")]
        vectors = datafile.read_wrdata(path, names)
        s = [vectors[f"{parameter}_re"] + 1j * vectors[f"{parameter}_im"] for parameter in PARAMETERS]
        mu.append(np.atleast_1d(signal.edwards_sinsky_mu(*s)))
        frequency.append(vectors.scale)

    mu = np.concatenate(mu)
    frequency = np.concatenate(frequency)
    least = signal.worst_index(mu, "min")
    yield "mu_min", mu[least]
    yield "mu_min_freq_ghz", frequency[least] / 1e9


if __name__ == "__main__":
    datafile.report(measure, sys.argv)
