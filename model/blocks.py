"""Block figures read from the model bench's ngspice data."""

import numpy as np

from measure import datafile, signal
from model import cascade

CODES = (0, 1, 2, 3)
STATES = ("hg", "lg")
STAIRCASE = ("levels", "t_first", "t_first_settle", "t_level", "t_settle")

# test points: 5.54 GHz for gain and compression, 5.5 GHz for noise, both in code 1
F_GAIN_HZ = 5.54e9
F_NOISE_HZ = 5.5e9
GAIN_CODE = 1

# A grid point this close to a test frequency is taken as on it.
GRID_SLACK_HZ = 1e3


def grid_index(frequencies, f_hz):
    index = int(np.argmin(np.abs(frequencies - f_hz)))
    if abs(frequencies[index] - f_hz) > GRID_SLACK_HZ:
        raise datafile.DataError(f"{f_hz / 1e9:g} GHz is not on the frequency grid")
    return index


# LNA over frequency

def lna_ac(folder):
    """LNA gain from the reference amplitude (half the EMF of 1 V) to the tank, by state and code, and the tank's DC level."""
    frequencies = None
    gains = {state: {} for state in STATES}
    for state in STATES:
        for code in CODES:
            run = datafile.read_wrdata(folder / f"lna_ac_code{code}_{state}.dat", ("tank",))
            grid = run.scale.real
            if frequencies is None:
                frequencies = grid
            elif len(grid) != len(frequencies) or np.any(grid != frequencies):
                raise datafile.DataError(f"code {code}, {state}: frequency grid differs from the first sweep")
            gains[state][code] = 20.0 * np.log10(np.abs(run["tank"]) / 0.5)
    tank_dc = datafile.read_settings(folder / "lna_ac.txt", ("tank_dc_v",))["tank_dc_v"]
    return frequencies, gains, tank_dc


# Noise

def lna_noise_factor(folder):
    """Noise factor at 5.5 GHz: 1 + the input-referred density, the source noiseless, over the 100 ohm source's at 290 K."""
    run = datafile.read_wrdata(folder / "lna_noise.dat", ("density",))
    density = run["density"].real[grid_index(run.scale.real, F_NOISE_HZ)]
    return 1.0 + cascade.positive(density, "LNA input noise density") / cascade.source_noise_density()


def mixer_output_noise(folder, f_if_hz=40e6):
    """Output noise density at the IF (V^2/Hz) in each static LO phase."""
    densities = []
    for phase in (1, 2):
        run = datafile.read_wrdata(folder / f"mixer_noise_phase{phase}.dat", ("density",))
        density = run["density"].real[grid_index(run.scale.real, f_if_hz)]
        densities.append(cascade.positive(density, f"output noise in LO phase {phase}"))
    return densities


# Staircases

def staircase_windows(settings):
    """Reading window of each level: the first after its own settling, each later one after t_settle."""
    levels = int(settings["levels"])
    if levels != settings["levels"] or levels < 1:
        raise datafile.DataError(f"levels = {settings['levels']:g} is not a count")
    windows = [(settings["t_first_settle"], settings["t_first"])]
    for index in range(1, levels):
        end = settings["t_first"] + index * settings["t_level"]
        windows.append((end - settings["t_level"] + settings["t_settle"], end))
    for start, end in windows:
        if not end > start:
            raise datafile.DataError(f"a staircase window ends at {end:g} s, before it starts at {start:g} s")
    return windows


def staircase(t, v_in, v_out, f_in_hz, f_out_hz, windows, f_window_hz=None):
    """Input and output tone amplitudes of each level. The input is read over whole periods of its own tone."""
    inputs, outputs = [], []
    for start, end in windows:
        # the last window ends where the transient stops, give or take rounding
        if 0 < end - t[-1] < 1e-6 * (end - start):
            end = t[-1]
        inputs.append(signal.tone_amplitude(t, v_in, f_in_hz, start, end))
        outputs.append(signal.tone_amplitude(t, v_out, f_out_hz, start, end, window_hz=f_window_hz))
    return np.array(inputs), np.array(outputs)


def gains_db(inputs, outputs):
    return [cascade.db20(output / cascade.positive(value, "input amplitude")) for value, output in zip(inputs, outputs)]


def lna_compression(folder):
    """Reference amplitude and differential tank amplitude of each level, by state."""
    settings = datafile.read_settings(folder / "lna_compression.txt", STAIRCASE + ("f_hz",))
    windows = staircase_windows(settings)
    curves = {}
    for state in STATES:
        run = datafile.read_wrdata(folder / f"lna_compression_{state}.dat", ("v(src_p)", "v(tank_p)", "v(tank_n)"))
        tank = run["v(tank_p)"] - run["v(tank_n)"]

        # the EMF a side equals the reference amplitude
        curves[state] = staircase(run.scale, run["v(src_p)"], tank, settings["f_hz"], settings["f_hz"], windows)
    return curves


def mixer_compression(folder):
    """Differential tank and IF amplitudes of each level, and the LO amplitude at a quad gate."""
    settings = datafile.read_settings(folder / "mixer_tran.txt", STAIRCASE + ("f_rf_hz", "f_lo_hz", "f_if_hz"))
    windows = staircase_windows(settings)
    run = datafile.read_wrdata(folder / "mixer_tran.dat", ("v(in_p)", "v(in_n)", "v(if_p)", "v(if_n)", "v(lo_p)"))
    tank = run["v(in_p)"] - run["v(in_n)"]
    v_if = run["v(if_p)"] - run["v(if_n)"]
    curve = staircase(run.scale, tank, v_if, settings["f_rf_hz"], settings["f_if_hz"], windows)
    lo_gate = signal.tone_amplitude(run.scale, run["v(lo_p)"], settings["f_lo_hz"], *windows[0])
    return curve, lo_gate


# Whole channel

def channel_gain(folder):
    """Conversion gain of the whole channel over the high-gain window, which must hold the high-gain state throughout."""
    settings = datafile.read_settings(folder / "channel_gain.txt", ("p_in_dbm", "f_if_hz", "t_start", "t_end", "threshold"))
    run = datafile.read_wrdata(folder / "channel_gain.dat", ("v(if_p)", "v(if_n)", "v(gain_state)"))
    t = run.scale
    inside = (t >= settings["t_start"]) & (t <= settings["t_end"])
    if np.any(run["v(gain_state)"][inside] >= settings["threshold"]):
        raise datafile.DataError("gain_state is high inside the high-gain window")
    amplitude = signal.tone_amplitude(t, run["v(if_p)"] - run["v(if_n)"], settings["f_if_hz"], settings["t_start"], settings["t_end"])
    return signal.conversion_gain_db(amplitude, settings["p_in_dbm"])
