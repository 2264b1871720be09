"""Cascade equations of the receive channel: LNA, then mixer and buffer, in each gain state."""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
T0_KELVIN = 290.0
SOURCE_OHM = 100.0
KT0_DBM_PER_HZ = -174.0

# band code covering each frequency; a boundary belongs to the higher band
BAND_CODES = ((3, 5.150e9, 5.325e9), (2, 5.325e9, 5.500e9), (1, 5.500e9, 5.675e9), (0, 5.675e9, 5.850e9))
BAND_LOW_HZ = BAND_CODES[0][1]
BAND_HIGH_HZ = BAND_CODES[-1][2]

# A frequency this close to a boundary counts as on it, so that a grid point of a sweep is not lost to rounding.
FREQUENCY_SLACK_HZ = 1.0


class ModelError(ValueError):
    pass


def number(value, name):
    """A finite float, or ModelError."""
    if isinstance(value, bool):
        raise ModelError(f"{name} is {value!r}, not a number")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is {value!r}, not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{name} is {value}")
    return value


def positive(value, name):
    value = number(value, name)
    if value <= 0:
        raise ModelError(f"{name} is {value:g}, where a positive value is needed")
    return value


# Decibels, power and amplitude

def db20(ratio):
    return 20.0 * math.log10(positive(ratio, "voltage ratio"))


def from_db20(gain_db):
    return 10.0 ** (number(gain_db, "gain") / 20.0)


def dbm_to_amplitude(p_dbm, r_ohm=SOURCE_OHM):
    """Peak differential amplitude that the available power gives across r_ohm."""
    return math.sqrt(2.0 * r_ohm * 1e-3 * 10.0 ** (number(p_dbm, "power") / 10.0))


def amplitude_to_dbm(amplitude, r_ohm=SOURCE_OHM):
    amplitude = positive(amplitude, "amplitude")
    return 10.0 * math.log10(amplitude ** 2 / (2.0 * r_ohm) / 1e-3)


# Gain

def channel_gain_db(lna_db, mixer_db):
    return number(lna_db, "LNA gain") + number(mixer_db, "mixer gain")


# Noise

def source_noise_density(r_ohm=SOURCE_OHM, t_kelvin=T0_KELVIN):
    """Open-circuit noise density of the source, V^2/Hz."""
    return 4.0 * BOLTZMANN * t_kelvin * r_ohm


def friis_factor(lna_factor, mixer_density, lna_emf_gain):
    """Noise factor of LNA then mixer, in voltage form.

    mixer_density is the mixer's input-referred noise at the tank (V^2/Hz), and lna_emf_gain is the
    voltage gain from the source's EMF to the tank, which brings the source's own noise there.
    """
    lna_factor = number(lna_factor, "LNA noise factor")
    if lna_factor < 1:
        raise ModelError(f"LNA noise factor {lna_factor:g} is under 1")
    mixer_density = number(mixer_density, "mixer noise density")
    if mixer_density < 0:
        raise ModelError(f"mixer noise density {mixer_density:g} V^2/Hz is negative")
    source_at_tank = source_noise_density() * positive(lna_emf_gain, "LNA gain from the EMF") ** 2
    return lna_factor + mixer_density / source_at_tank


def friis_stages(factors, available_gains):
    """Power form of Friis over any number of stages, for checking the voltage form."""
    if len(factors) != len(available_gains) + 1:
        raise ModelError("Friis needs a gain for every stage but the last")
    total = number(factors[0], "noise factor")
    gain = 1.0
    for factor, stage_gain in zip(factors[1:], available_gains):
        gain *= positive(stage_gain, "stage gain")
        total += (number(factor, "noise factor") - 1.0) / gain
    return total


def factor_to_db(factor):
    return 10.0 * math.log10(positive(factor, "noise factor"))


def db_to_factor(nf_db):
    return 10.0 ** (number(nf_db, "noise figure") / 10.0)


def noise_floor_dbm(nf_db, bandwidth_hz):
    return KT0_DBM_PER_HZ + 10.0 * math.log10(positive(bandwidth_hz, "bandwidth")) + number(nf_db, "noise figure")


# Compression and intercept

def cascade_input_point(lna_point, lna_gain, mixer_point):
    """Input amplitude of a compression or intercept point of LNA then mixer.

    1/A^2 = 1/A_lna^2 + G_lna^2/A_mix^2, with each block's own input point as an amplitude and
    G_lna the LNA's voltage gain from its input to the mixer's input.
    """
    lna_point = positive(lna_point, "LNA input point")
    lna_gain = positive(lna_gain, "LNA gain")
    mixer_point = positive(mixer_point, "mixer input point")
    return 1.0 / math.sqrt(1.0 / lna_point ** 2 + lna_gain ** 2 / mixer_point ** 2)


def compression_point(amplitudes, gains_db, drop_db=1.0):
    """Input amplitude where the gain has fallen drop_db under that of the smallest level, interpolated in dB."""
    amplitudes = np.asarray([positive(value, "level") for value in amplitudes])
    gains = np.asarray([number(value, "gain") for value in gains_db])
    if amplitudes.shape != gains.shape or len(amplitudes) < 3:
        raise ModelError("a compression point needs at least three levels, each with a gain")
    order = np.argsort(amplitudes)
    amplitudes, gains = amplitudes[order], gains[order]
    if np.any(np.diff(amplitudes) <= 0):
        raise ModelError("a level appears twice")

    target = gains[0] - drop_db
    below = np.flatnonzero(gains[1:] <= target)
    if not len(below):
        raise ModelError(f"gain never falls {drop_db:g} dB under {gains[0]:.3f} dB up to {amplitudes[-1]:g} V")
    k = below[0] + 1
    levels_db = 20.0 * np.log10(amplitudes)
    fraction = (target - gains[k - 1]) / (gains[k] - gains[k - 1])
    return float(10.0 ** ((levels_db[k - 1] + fraction * (levels_db[k] - levels_db[k - 1])) / 20.0))


def intercept_from_compression(amplitudes, gains_db, largest_drop_db=1.5):
    """Third-order intercept amplitude from the gain's compression at small levels.

    The fundamental of a1 x + a3 x^3 is a1 A + (3/4) a3 A^3, so the gain ratio to the smallest level is
    fitted as c + k A^2 + m A^4 over the levels that have compressed by at most largest_drop_db, and
    the intercept amplitude is sqrt(4/3 |a1/a3|) = sqrt(|c/k|). The A^4 term takes up the fifth order.
    """
    amplitudes = np.asarray([positive(value, "level") for value in amplitudes])
    gains = np.asarray([number(value, "gain") for value in gains_db])
    if amplitudes.shape != gains.shape:
        raise ModelError("levels and gains differ in number")
    order = np.argsort(amplitudes)
    amplitudes, gains = amplitudes[order], gains[order]

    ratios = 10.0 ** ((gains - gains[0]) / 20.0)
    keep = gains[0] - gains <= largest_drop_db
    squares = amplitudes[keep] ** 2
    if len(squares) < 4:
        raise ModelError(f"{len(squares)} levels within {largest_drop_db:g} dB of small signal, and the fit needs 4")
    design = np.column_stack((np.ones_like(squares), squares, squares ** 2))
    (linear, k, _), *_ = np.linalg.lstsq(design, ratios[keep], rcond=None)
    if k == 0 or linear <= 0:
        raise ModelError("the gain shows no third-order term")
    return float(math.sqrt(abs(linear / k)))


# Dynamic range

def dynamic_range_db(ip1db_low_gain_dbm, nf_high_gain_db, bandwidth_hz):
    """Low-gain input P1dB over the high-gain noise floor in the bandwidth."""
    return number(ip1db_low_gain_dbm, "low-gain IP1dB") - noise_floor_dbm(nf_high_gain_db, bandwidth_hz)


# Band codes

def band_code(f_hz):
    f_hz = number(f_hz, "frequency")
    if f_hz < BAND_LOW_HZ - FREQUENCY_SLACK_HZ or f_hz > BAND_HIGH_HZ + FREQUENCY_SLACK_HZ:
        raise ModelError(f"{f_hz / 1e9:.4f} GHz lies outside 5.15 to 5.85 GHz")
    for code, low, high in reversed(BAND_CODES):
        if f_hz >= low - FREQUENCY_SLACK_HZ:
            return code
    raise ModelError(f"no band code covers {f_hz / 1e9:.4f} GHz")


def least_gain(frequencies_hz, gains_by_code, mixer_db):
    """Least channel gain over the band, each frequency in the code covering it, and its frequency.

    gains_by_code maps each code to the LNA's gain in dB on the frequencies_hz grid; the mixer's gain
    is added at every frequency.
    """
    frequencies = np.asarray([number(value, "frequency") for value in frequencies_hz])
    mixer_db = number(mixer_db, "mixer gain")
    inside = (frequencies >= BAND_LOW_HZ - FREQUENCY_SLACK_HZ) & (frequencies <= BAND_HIGH_HZ + FREQUENCY_SLACK_HZ)
    if not inside.any() or frequencies.min() > BAND_LOW_HZ + FREQUENCY_SLACK_HZ or frequencies.max() < BAND_HIGH_HZ - FREQUENCY_SLACK_HZ:
        raise ModelError("the frequency grid does not span 5.15 to 5.85 GHz")

    worst_db, worst_hz = math.inf, None
    for index in np.flatnonzero(inside):
        code = band_code(frequencies[index])
        if code not in gains_by_code:
            raise ModelError(f"no LNA gain in code {code}")
        gains = gains_by_code[code]
        if len(gains) != len(frequencies):
            raise ModelError(f"code {code} has {len(gains)} gains for {len(frequencies)} frequencies")
        gain = number(gains[index], f"LNA gain in code {code}") + mixer_db
        if gain < worst_db:
            worst_db, worst_hz = gain, float(frequencies[index])
    return worst_db, worst_hz
