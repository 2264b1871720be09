"""Waveform and S-parameter measurements shared by the post commands."""

import math

import numpy as np

POINTS_PER_PERIOD = 64

# A window this close to a whole number of periods counts as whole, so that
# rounding in t_end - t_start never drops a period.
PERIOD_SLACK = 1e-6


class NoCrossing(ValueError):
    pass


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError(f"time and waveform differ in shape ({t.shape} and {v.shape})")
    if len(t) < 2:
        raise ValueError("a waveform needs at least two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds NaN or infinity")
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise ValueError("time does not increase")
    return t, v


def _window(t, t_start, t_end):
    if t_end is None:
        t_end = t[-1]
    if t_start < t[0] or t_end > t[-1]:
        raise ValueError(f"window {t_start:g} s to {t_end:g} s lies outside the data ({t[0]:g} s to {t[-1]:g} s)")
    if t_end <= t_start:
        raise ValueError(f"window ends at {t_end:g} s, before it starts at {t_start:g} s")
    return t_start, t_end


# Power and amplitude

def dbm_to_amplitude(p_dbm, r_ohm=100.0):
    return np.sqrt(2.0 * r_ohm * 1e-3 * 10.0 ** (np.asarray(p_dbm, dtype=float) / 10.0))


def amplitude_to_dbm(amplitude, r_ohm=100.0):
    amplitude = np.asarray(amplitude, dtype=float)
    return 10.0 * np.log10(amplitude ** 2 / (2.0 * r_ohm) / 1e-3)


def conversion_gain_db(amplitude_if, p_dbm):
    if not (math.isfinite(amplitude_if) and amplitude_if > 0):
        raise ValueError(f"IF amplitude {amplitude_if} V gives no gain")
    return 20.0 * math.log10(amplitude_if / float(dbm_to_amplitude(p_dbm)))


def iip3_dbm(p_in_dbm, fund_amplitude, im3_amplitude):
    if not (fund_amplitude > 0 and im3_amplitude > 0):
        raise ValueError(f"tone amplitudes {fund_amplitude} V and {im3_amplitude} V must be positive")
    return p_in_dbm + 20.0 * math.log10(fund_amplitude / im3_amplitude) / 2.0


# Tones

def whole_period_start(t_start, t_end, f_hz):
    periods = math.floor((t_end - t_start) * f_hz + PERIOD_SLACK)
    if periods < 1:
        raise ValueError(f"{t_start:g} s to {t_end:g} s holds less than one period of {f_hz:g} Hz")
    return t_end - periods / f_hz


def _uniform(t, v, start, end, f_hz):
    inside = np.count_nonzero((t >= start) & (t <= end))
    points = max(math.ceil(POINTS_PER_PERIOD * f_hz * (end - start)), 2 * inside) + 1
    grid = np.linspace(start, end, points)
    return grid, np.interp(grid, t, v)


def _trapezoid(samples, step):
    return step * (np.sum(samples) - 0.5 * (samples[0] + samples[-1]))


def tone_amplitude(t, v, f_hz, t_start, t_end=None, window_hz=None):
    """Peak amplitude of the f_hz component over whole periods of window_hz (default f_hz) ending at t_end."""
    t, v = _waveform(t, v)
    t_start, t_end = _window(t, t_start, t_end)
    window_hz = f_hz if window_hz is None else window_hz
    harmonic = f_hz / window_hz
    if harmonic < 1 - PERIOD_SLACK or abs(harmonic - round(harmonic)) > PERIOD_SLACK:
        raise ValueError(f"{f_hz:g} Hz is not a harmonic of the window frequency {window_hz:g} Hz")

    start = whole_period_start(t_start, t_end, window_hz)
    grid, samples = _uniform(t, v, start, t_end, f_hz)
    phase = 2.0 * math.pi * f_hz * (grid - start)
    step = grid[1] - grid[0]
    in_phase = _trapezoid(samples * np.cos(phase), step)
    quadrature = _trapezoid(samples * np.sin(phase), step)
    return 2.0 / (t_end - start) * math.hypot(in_phase, quadrature)


def dominant_frequency(t, v, f_low, f_high, t_start, t_end=None, resolution_hz=0.25e6):
    """Frequency of the largest spectral line between f_low and f_high."""
    t, v = _waveform(t, v)
    t_start, t_end = _window(t, t_start, t_end)
    span = t_end - t_start

    # Average over boxes through the running integral, to keep the RF from aliasing onto the coarse grid
    bins = max(math.ceil(POINTS_PER_PERIOD * f_high * span), 16)
    step = span / bins
    running = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2.0)))
    edges = t_start + step * np.arange(bins + 1)
    averages = np.diff(np.interp(edges, t, running)) / step
    averages -= averages.mean()

    # Zero-padded spectrum
    size = bins * max(1, math.ceil(1.0 / (span * resolution_hz)))
    spectrum = np.abs(np.fft.rfft(averages, size))
    frequencies = np.fft.rfftfreq(size, step)
    band = (frequencies >= f_low) & (frequencies <= f_high)
    if not band.any():
        raise ValueError(f"no spectral line between {f_low:g} Hz and {f_high:g} Hz")
    peak = float(frequencies[band][np.argmax(spectrum[band])])

    # A window of a few periods puts the peak off the tone, because the tone's image at negative
    # frequency overlaps it, so the peak is refined by a least-squares fit of a sine with offset and slope.
    centres = edges[:-1] + step / 2.0 - t_start
    reach = max(2.0 * frequencies[1], 0.2 / span)
    return _fitted_frequency(centres, averages, max(f_low, peak - reach), min(f_high, peak + reach))


def _sine_residual(t, v, f_hz):
    phase = 2.0 * math.pi * f_hz * t
    basis = np.column_stack((np.cos(phase), np.sin(phase), np.ones_like(t), t / t[-1]))
    fit, *_ = np.linalg.lstsq(basis, v, rcond=None)
    return float(np.sum((v - basis @ fit) ** 2))


def _fitted_frequency(t, v, f_low, f_high, steps=80):
    """Golden-section search for the frequency of the best sine fit between f_low and f_high."""
    ratio = (math.sqrt(5.0) - 1.0) / 2.0
    low, high = f_low, f_high
    inner_low, inner_high = high - ratio * (high - low), low + ratio * (high - low)
    residual_low, residual_high = _sine_residual(t, v, inner_low), _sine_residual(t, v, inner_high)
    for _ in range(steps):
        if residual_low < residual_high:
            high, inner_high, residual_high = inner_high, inner_low, residual_low
            inner_low = high - ratio * (high - low)
            residual_low = _sine_residual(t, v, inner_low)
        else:
            low, inner_low, residual_low = inner_low, inner_high, residual_high
            inner_high = low + ratio * (high - low)
            residual_high = _sine_residual(t, v, inner_high)
    return (low + high) / 2.0


# Supply

def mean_power_w(t, i_supply, vdd, t_start, t_end=None):
    """Power drawn from a supply source. ngspice gives a source that feeds the circuit a negative current."""
    t, i_supply = _waveform(t, i_supply)
    t_start, t_end = _window(t, t_start, t_end)
    inside = (t > t_start) & (t < t_end)
    times = np.concatenate(([t_start], t[inside], [t_end]))
    currents = np.interp(times, t, i_supply)
    charge = np.sum(np.diff(times) * (currents[1:] + currents[:-1]) / 2.0)
    return -vdd * charge / (t_end - t_start)


# Compression

def p1db(p_in_dbm, gain_db):
    powers = np.asarray(p_in_dbm, dtype=float)
    gains = np.asarray(gain_db, dtype=float)
    if powers.ndim != 1 or powers.shape != gains.shape:
        raise ValueError("input powers and gains differ in shape")
    if len(powers) < 3:
        raise ValueError(f"{len(powers)} input powers are too few for a compression point")
    if not (np.all(np.isfinite(powers)) and np.all(np.isfinite(gains))):
        raise ValueError("input powers or gains hold NaN or infinity")

    order = np.argsort(powers, kind="stable")
    powers, gains = powers[order], gains[order]
    if np.any(np.diff(powers) == 0):
        raise ValueError("an input power appears twice")

    target = gains[0] - 1.0
    below = np.flatnonzero(gains[1:] <= target)
    if not len(below):
        raise ValueError(f"gain never falls 1 dB below {gains[0]:.2f} dB up to {powers[-1]:g} dBm")
    k = below[0] + 1
    fraction = (target - gains[k - 1]) / (gains[k] - gains[k - 1])
    return float(powers[k - 1] + fraction * (powers[k] - powers[k - 1]))


# Crossings

def first_crossing_time(t, v, threshold, rising=True, t_after=0.0, t_before=None):
    t, v = _waveform(t, v)
    before, after = v[:-1], v[1:]
    if rising:
        hits = np.flatnonzero((before < threshold) & (after >= threshold))
    else:
        hits = np.flatnonzero((before > threshold) & (after <= threshold))
    times = t[hits] + (threshold - v[hits]) * (t[hits + 1] - t[hits]) / (v[hits + 1] - v[hits])

    keep = times >= t_after
    if t_before is not None:
        keep &= times <= t_before
    if not keep.any():
        edge = "rises" if rising else "falls"
        end = "" if t_before is None else f" and before {t_before:g} s"
        raise NoCrossing(f"the waveform never {edge} through {threshold:g} V after {t_after:g} s{end}")
    return float(times[keep][0])


def held_time(t, v, threshold, t_enter, rising=True):
    """Time from an entry crossing (rising by default) to the next opposite crossing, or to the last sample."""
    t, v = _waveform(t, v)
    if t_enter > t[-1]:
        raise ValueError(f"entry at {t_enter:g} s lies after the last sample")
    try:
        leave = first_crossing_time(t, v, threshold, rising=not rising, t_after=t_enter)
    except NoCrossing:
        leave = t[-1]
    return float(leave - t_enter)


def crossings(t, v, threshold, t_after=None, t_before=None):
    """Times of every crossing of v through threshold, and whether each rises. A sample at the threshold counts as above."""
    t, v = _waveform(t, v)
    above = v >= threshold
    hits = np.flatnonzero(above[1:] != above[:-1])
    times = t[hits] + (threshold - v[hits]) * (t[hits + 1] - t[hits]) / (v[hits + 1] - v[hits])
    rising = above[hits + 1]

    keep = np.ones(len(times), dtype=bool)
    if t_after is not None:
        keep &= times >= t_after
    if t_before is not None:
        keep &= times <= t_before
    return times[keep], rising[keep]


def only_edge(t, v, threshold, rising=True, t_after=None, t_before=None):
    """Time of the one crossing of a logic waveform through threshold, which must go the given way."""
    times, rises = crossings(t, v, threshold, t_after, t_before)
    limits = [] if t_after is None else [f"after {t_after:g} s"]
    limits += [] if t_before is None else [f"before {t_before:g} s"]
    span = " " + " and ".join(limits) if limits else ""
    if not len(times):
        raise NoCrossing(f"no edge through {threshold:g} V{span}")
    if len(times) > 1:
        listed = ", ".join(f"{time:g}" for time in times)
        raise ValueError(f"{len(times)} edges through {threshold:g} V{span} (at {listed} s), where one is expected")
    if bool(rises[0]) != rising:
        found, wanted = ("falls", "rising") if rising else ("rises", "falling")
        raise ValueError(f"the one edge{span} {found} at {times[0]:g} s, where a {wanted} edge is expected")
    return float(times[0])


def ramp_threshold(t, level, p_dbm, rising=True, threshold=None, t_after=0.0, t_before=None):
    """Ramp power in dBm at the first crossing of level through threshold."""
    if threshold is None:
        raise ValueError("a logic threshold is needed")
    t, p_dbm = _waveform(t, p_dbm)
    crossing = first_crossing_time(t, level, threshold, rising, t_after, t_before)
    return float(np.interp(crossing, t, p_dbm))


def window_threshold(t, level, p_dbm, threshold, rising, t_from, t_to):
    """Ramp power in dBm where level first crosses threshold the given way between t_from and t_to.

    The level must start on the far side of the threshold, so that a threshold beyond either end
    of the ramp's span fails instead of reading at the end.
    """
    t, level = _waveform(t, level)
    t_from, t_to = _window(t, t_from, t_to)
    start = float(np.interp(t_from, t, level))
    if (start >= threshold) == rising:
        side = "above" if rising else "below"
        raise ValueError(f"the level is already {side} {threshold:g} V at {t_from:g} s, so the threshold lies outside the window")
    return ramp_threshold(t, level, p_dbm, rising, threshold, t_from, t_to)


def both_ways_threshold(rising_dbm, falling_dbm):
    """Static threshold and ramp lag from readings on a rising and a falling ramp at the same rate."""
    return (rising_dbm + falling_dbm) / 2.0, (rising_dbm - falling_dbm) / 2.0


# S-parameters

def edwards_sinsky_mu(s11, s12, s21, s22):
    s11, s12, s21, s22 = (np.asarray(s, dtype=complex) for s in (s11, s12, s21, s22))
    delta = s11 * s22 - s12 * s21
    numerator = 1.0 - np.abs(s11) ** 2
    denominator = np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21)

    # A unilateral matched stage has a zero denominator, which gives inf
    with np.errstate(divide="ignore", invalid="ignore"):
        mu = numerator / denominator
    return float(mu) if mu.ndim == 0 else mu


def s_db(s):
    with np.errstate(divide="ignore"):
        result = 20.0 * np.log10(np.abs(np.asarray(s, dtype=complex)))
    return float(result) if result.ndim == 0 else result


def zin_from_s11(s11, z0):
    s11 = np.asarray(s11, dtype=complex)
    with np.errstate(divide="ignore", invalid="ignore"):
        result = z0 * (1.0 + s11) / (1.0 - s11)
    return complex(result) if result.ndim == 0 else result


# Worst case

def worst_index(values, kind):
    values = np.ravel(np.asarray(values, dtype=float))
    if values.size == 0:
        raise ValueError("no values to pick the worst from")
    if np.any(np.isnan(values)):
        raise ValueError("values hold NaN")
    if kind == "max":
        return int(np.argmax(values))
    if kind == "min":
        return int(np.argmin(values))
    raise ValueError(f"worst is max or min, not {kind!r}")


def worst(values, kind):
    values = np.ravel(np.asarray(values, dtype=float))
    return float(values[worst_index(values, kind)])
