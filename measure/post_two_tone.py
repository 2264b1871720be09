"""Two-tone IIP3 from the larger third-order product."""

import sys

from measure import datafile, signal


def measure(folder):
    settings = datafile.read_settings(folder / "two_tone.txt", ("p_in_dbm", "f1_if_hz", "f2_if_hz", "t_settle", "t_shift"))
    f1, f2 = settings["f1_if_hz"], settings["f2_if_hz"]
    spacing = abs(f2 - f1)
    if spacing == 0 or min(2 * f1 - f2, 2 * f2 - f1) <= 0:
        raise datafile.DataError(f"tones at {f1:g} Hz and {f2:g} Hz leave no room for both third-order products")
    vectors = datafile.read_wrdata(folder / "two_tone.dat", ("v(if_p)", "v(if_n)"))
    t, v_if = vectors.scale, vectors["v(if_p)"] - vectors["v(if_n)"]

    # Every line sits on a harmonic of the tone spacing, so one window of whole spacing periods keeps them apart
    def intercept(t_end):
        def amplitude(frequency):
            return signal.tone_amplitude(t, v_if, frequency, settings["t_settle"] - (t[-1] - t_end), t_end, spacing)

        fundamental = signal.worst([amplitude(f1), amplitude(f2)], "min")
        product = signal.worst([amplitude(2 * f1 - f2), amplitude(2 * f2 - f1)], "max")
        return signal.iip3_dbm(settings["p_in_dbm"], fundamental, product), signal.s_db(product / fundamental)

    iip3, im3 = intercept(t[-1])
    yield "iip3_lg_dbm", iip3
    yield "im3_dbc", im3

    # The same window one IF period earlier: a settled channel reads the same
    iip3_early, _ = intercept(t[-1] - settings["t_shift"])
    yield "iip3_lg_early_dbm", iip3_early


if __name__ == "__main__":
    datafile.report(measure, sys.argv)
