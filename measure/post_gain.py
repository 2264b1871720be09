"""Conversion gain, gain step and supply power from the gain bench."""

import sys

from measure import datafile, signal

IF_BAND_HZ = (1e6, 200e6)
SETTINGS = ("p_in_dbm", "f_if_hz", "t_hg_start", "t_hg_end", "t_settle", "t_lg_span", "threshold")


def low_gain_window(t, gain_state, settings):
    """The low-gain window, a settling time after the one rise of gain_state that follows the high-gain window."""
    edge = signal.only_edge(t, gain_state, settings["threshold"], rising=True, t_after=settings["t_hg_start"])
    if edge < settings["t_hg_end"]:
        raise datafile.DataError(f"gain_state rises at {edge:g} s, inside the high-gain window")
    start = edge + settings["t_settle"]
    end = start + settings["t_lg_span"]
    if end > t[-1]:
        raise datafile.DataError(f"the low-gain window from {start:g} s to {end:g} s ends after the data ({t[-1]:g} s)")
    return edge, start, end


def measure(folder):
    settings = datafile.read_settings(folder / "gain.txt", SETTINGS)
    p_in = settings["p_in_dbm"]
    f_if = settings["f_if_hz"]
    yield "p_in_amplitude_mv", signal.dbm_to_amplitude(p_in) * 1e3

    # One run: forced high gain, then forced low gain
    run = datafile.read_wrdata(folder / "gain.dat", ("v(if_p)", "v(if_n)", "i(vsupply)", "v(gain_state)"))
    t = run.scale
    v_if = run["v(if_p)"] - run["v(if_n)"]

    # High-gain state
    amplitude_hg = signal.tone_amplitude(t, v_if, f_if, settings["t_hg_start"], settings["t_hg_end"])
    gain_hg = signal.conversion_gain_db(amplitude_hg, p_in)
    yield "cg_hg_db", gain_hg
    yield "if_amplitude_hg_mv", amplitude_hg * 1e3

    start = signal.whole_period_start(settings["t_hg_start"], settings["t_hg_end"], f_if)
    yield "if_freq_mhz", signal.dominant_frequency(t, v_if, *IF_BAND_HZ, start, settings["t_hg_end"]) / 1e6
    vdd = datafile.environment_number("SIGNOFF_VDD")
    yield "power_hg_mw", signal.mean_power_w(t, run["i(vsupply)"], vdd, start, settings["t_hg_end"]) * 1e3

    # Low-gain state
    edge, lg_start, lg_end = low_gain_window(t, run["v(gain_state)"], settings)
    yield "lg_edge_ns", edge * 1e9
    amplitude_lg = signal.tone_amplitude(t, v_if, f_if, lg_start, lg_end)
    gain_lg = signal.conversion_gain_db(amplitude_lg, p_in)
    yield "cg_lg_db", gain_lg
    yield "gain_step_db", gain_hg - gain_lg


if __name__ == "__main__":
    datafile.report(measure, sys.argv)
