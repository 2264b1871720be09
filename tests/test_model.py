"""Known-answer tests of the cascade model and of its reading of the bench's data."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import datafile  # noqa: E402
from model import bench, blocks, cascade, channel, sweeps  # noqa: E402
from postrun import write_wrdata  # noqa: E402


def cubic_gains_db(amplitudes, intercept):
    """Gain in dB of the fundamental of x - (4/3) x^3 / intercept^2, whose IIP3 amplitude is intercept."""
    amplitudes = np.asarray(amplitudes)
    return list(20 * np.log10(1 - amplitudes ** 2 / intercept ** 2))


def block_set(**changes):
    figures = {
        "lna_gain_hg_db": 20.0, "lna_gain_lg_db": 10.0, "lna_gain_noise_db": 20.0, "lna_nf_db": 3.0,
        "lna_ip1db_hg_dbm": -10.0, "lna_ip1db_lg_dbm": 0.0, "lna_iip3_hg_dbm": 0.0, "lna_iip3_lg_dbm": 10.0,
        "mixer_cg_db": -5.0, "mixer_noise_nv": 0.0, "mixer_ip1db_mv": 500.0, "mixer_iip3_mv": 1500.0,
    }
    figures.update(changes)
    return figures


def band_set(low_code=2, low_db=15.0):
    frequencies = np.round(np.arange(5.15, 5.8501, 0.005), 3)
    gains = {str(code): [20.0] * len(frequencies) for code in range(4)}
    gains[str(low_code)] = [low_db] * len(frequencies)
    return {"frequencies_ghz": list(frequencies), "lna_hg_db": gains}


# Power and amplitude

def test_reference_amplitudes():
    assert cascade.dbm_to_amplitude(-50) == pytest.approx(1.4142e-3, rel=1e-4)
    assert cascade.dbm_to_amplitude(-24) == pytest.approx(28.2e-3, rel=2e-3)
    assert cascade.amplitude_to_dbm(cascade.dbm_to_amplitude(-14)) == pytest.approx(-14)
    with pytest.raises(cascade.ModelError):
        cascade.amplitude_to_dbm(0.0)


def test_channel_gain_adds():
    assert cascade.channel_gain_db(23.0, -4.8) == pytest.approx(18.2)
    assert cascade.channel_gain_db(-4.8, 23.0) == pytest.approx(18.2)


# Noise

def test_friis_power_form():
    # 10 dB and 3 dB (F = 2), then F = 10: F = 2 + 9/10
    factor = cascade.friis_stages([2.0, 10.0], [10.0])
    assert factor == pytest.approx(2.9)
    assert cascade.factor_to_db(factor) == pytest.approx(4.624, abs=1e-3)
    with pytest.raises(cascade.ModelError):
        cascade.friis_stages([2.0, 10.0], [])


def test_friis_voltage_form():
    # the mixer's noise at the tank equals 0.9 of the source's brought there by a gain of 5
    source = cascade.source_noise_density()
    assert source == pytest.approx(1.6015e-18, rel=1e-4)
    factor = cascade.friis_factor(2.0, 0.9 * source * 25.0, 5.0)
    assert factor == pytest.approx(2.9)

    # twice the gain takes a quarter of the mixer's share
    assert cascade.friis_factor(2.0, 0.9 * source * 25.0, 10.0) == pytest.approx(2.225)
    with pytest.raises(cascade.ModelError):
        cascade.friis_factor(2.0, -1e-18, 5.0)
    with pytest.raises(cascade.ModelError):
        cascade.friis_factor(0.5, 1e-18, 5.0)


def test_noise_floor_and_dynamic_range():
    assert cascade.noise_floor_dbm(5.0, 20e6) == pytest.approx(-95.99, abs=0.01)
    assert cascade.dynamic_range_db(-12.0, 5.0, 20e6) == pytest.approx(83.99, abs=0.01)
    assert cascade.dynamic_range_db(-12.0, 8.0, 20e6) == pytest.approx(80.99, abs=0.01)


# Compression and intercept

def test_cascaded_point():
    # 1 V at the LNA, a gain of 10 and 10 V at the mixer: 1/A^2 = 1 + 1
    assert cascade.cascade_input_point(1.0, 10.0, 10.0) == pytest.approx(1 / math.sqrt(2))
    assert cascade.cascade_input_point(1.0, 10.0, 1.0) == pytest.approx(1 / math.sqrt(101))
    assert cascade.cascade_input_point(1.0, 1e-6, 1.0) == pytest.approx(1.0)
    with pytest.raises(cascade.ModelError):
        cascade.cascade_input_point(1.0, 10.0, float("nan"))


def test_compression_point_of_a_cubic():
    # the 1 dB point of a cubic lies 9.64 dB under its intercept
    amplitudes = np.linspace(0.01, 0.5, 200)
    point = cascade.compression_point(amplitudes, cubic_gains_db(amplitudes, 1.0))
    assert 20 * math.log10(point) == pytest.approx(-9.64, abs=0.02)

    # levels in either order
    reverse = cascade.compression_point(amplitudes[::-1], cubic_gains_db(amplitudes, 1.0)[::-1])
    assert reverse == pytest.approx(point)
    with pytest.raises(cascade.ModelError):
        cascade.compression_point([0.01, 0.02, 0.03], cubic_gains_db([0.01, 0.02, 0.03], 1.0))


def test_intercept_from_compression():
    amplitudes = [0.05, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7]
    assert cascade.intercept_from_compression(amplitudes, cubic_gains_db(amplitudes, 2.0)) == pytest.approx(2.0, rel=0.01)

    # expansion reads as the magnitude
    expanding = list(20 * np.log10(1 + np.asarray(amplitudes) ** 2 / 4.0))
    assert cascade.intercept_from_compression(amplitudes, expanding) == pytest.approx(2.0, rel=0.01)
    with pytest.raises(cascade.ModelError):
        cascade.intercept_from_compression([0.05, 0.2, 0.3], cubic_gains_db([0.05, 0.2, 0.3], 2.0))


# Band codes

def test_band_code_boundaries():
    assert cascade.band_code(5.150e9) == 3
    assert cascade.band_code(5.3249e9) == 3
    assert cascade.band_code(5.325e9) == 2
    assert cascade.band_code(5.500e9) == 1
    assert cascade.band_code(5.675e9) == 0
    assert cascade.band_code(5.850e9) == 0
    for outside in (5.1e9, 5.9e9):
        with pytest.raises(cascade.ModelError):
            cascade.band_code(outside)


@pytest.mark.parametrize("low_code, first, last", [(2, 5.325, 5.495), (0, 5.675, 5.85)])
def test_least_gain_picks_the_lowest_code(low_code, first, last):
    band = band_set(low_code)
    frequencies, gains = channel.band_gains(band)
    least_db, least_hz = cascade.least_gain(frequencies, gains, -5.0)
    assert least_db == pytest.approx(10.0)
    assert least_hz / 1e9 == pytest.approx(first)
    assert cascade.band_code(least_hz) == low_code


def test_least_gain_in_either_grid_order():
    frequencies = [5.15e9, 5.4e9, 5.6e9, 5.85e9]
    gains = {3: [16.0] * 4, 2: [19.0, 15.0, 19.0, 19.0], 1: [19.0, 19.0, 17.0, 19.0], 0: [19.0] * 4}
    assert cascade.least_gain(frequencies, gains, -1.0) == (14.0, 5.4e9)
    reverse = {code: values[::-1] for code, values in gains.items()}
    assert cascade.least_gain(frequencies[::-1], reverse, -1.0) == (14.0, 5.4e9)
    gains[1] = [19.0, 19.0, 13.0, 19.0]
    assert cascade.least_gain(frequencies, gains, -1.0) == (12.0, 5.6e9)


def test_least_gain_uses_the_covering_code():
    # code 1 is low at 5.5 GHz only, which code 1 covers; code 2's dip at 5.5 GHz is ignored
    frequencies = [5.15e9, 5.5e9, 5.85e9]
    gains = {code: [20.0, 20.0, 20.0] for code in range(4)}
    gains[2] = [20.0, 5.0, 20.0]
    assert cascade.least_gain(frequencies, gains, 0.0) == (20.0, 5.15e9)
    gains[1] = [20.0, 12.0, 20.0]
    assert cascade.least_gain(frequencies, gains, 0.0) == (12.0, 5.5e9)
    with pytest.raises(cascade.ModelError):
        cascade.least_gain([5.3e9, 5.5e9], gains, 0.0)


# The channel from its blocks

def test_evaluate_known_answers():
    results = channel.evaluate(block_set(), band_set())
    assert results["cg_hg_db"] == pytest.approx(15.0)
    assert results["cg_lg_db"] == pytest.approx(5.0)
    assert results["nf_db"] == pytest.approx(3.0)
    assert results["least_cg_hg_db"] == pytest.approx(10.0)
    assert results["least_cg_freq_ghz"] == pytest.approx(5.325)

    # high gain: 1/A^2 = 1/A_lna^2 + 100/0.5^2
    lna = cascade.dbm_to_amplitude(-10.0)
    expected = 1 / math.sqrt(1 / lna ** 2 + 100 / 0.25)
    assert results["ip1db_hg_dbm"] == pytest.approx(cascade.amplitude_to_dbm(expected))
    assert results["dr_20mhz_db"] == pytest.approx(results["ip1db_lg_dbm"] - cascade.noise_floor_dbm(3.0, 20e6))


def test_evaluate_noise_of_the_mixer():
    # mixer noise equal to the source's at the tank adds 1 to the factor
    emf_gain = 10.0 / 2
    density = cascade.source_noise_density() * emf_gain ** 2
    results = channel.evaluate(block_set(lna_nf_db=cascade.factor_to_db(2.0), mixer_noise_nv=math.sqrt(density) * 1e9), band_set())
    assert results["nf_db"] == pytest.approx(cascade.factor_to_db(3.0))


@pytest.mark.parametrize("garble", [
    lambda figures: figures.pop("mixer_cg_db"),
    lambda figures: figures.update(lna_nf_db="3 dB"),
    lambda figures: figures.update(lna_gain_hg_db=float("nan")),
    lambda figures: figures.update(mixer_ip1db_mv=None),
    lambda figures: figures.update(lna_iip3_lg_dbm=True),
])
def test_evaluate_refuses_garbled_blocks(garble):
    figures = block_set()
    garble(figures)
    with pytest.raises(cascade.ModelError):
        channel.evaluate(figures, band_set())


def test_evaluate_refuses_a_garbled_band():
    band = band_set()
    band["lna_hg_db"]["1"][3] = "x"
    with pytest.raises(cascade.ModelError):
        channel.evaluate(block_set(), band)
    band = band_set()
    del band["lna_hg_db"]["3"]
    with pytest.raises(cascade.ModelError):
        channel.evaluate(block_set(), band)


def test_agreement_is_a_magnitude():
    assert channel.agreement_db(18.3, 17.8) == pytest.approx(0.5)
    assert channel.agreement_db(17.8, 18.3) == pytest.approx(0.5)


# Reading the bench's data

def write_staircase_settings(path, **extra):
    settings = dict(levels=3, t_first=30e-9, t_first_settle=5e-9, t_level=27.5e-9, t_settle=2.5e-9, **extra)
    Path(path).write_text("".join(f"{name} = {value!r}\n" for name, value in settings.items()))


def test_staircase_windows():
    settings = dict(levels=3, t_first=30e-9, t_first_settle=5e-9, t_level=27.5e-9, t_settle=2.5e-9)
    windows = blocks.staircase_windows(settings)
    assert windows[0] == pytest.approx((5e-9, 30e-9))
    assert windows[2] == pytest.approx((57.5e-9 + 2.5e-9, 85e-9))
    with pytest.raises(datafile.DataError):
        blocks.staircase_windows(dict(settings, levels=2.5))


def test_mixer_compression_reads_each_level(tmp_path):
    # tank levels 0.1, 0.3 and 0.5 V with IF at half of each, and 0.35 V of LO at a gate
    t = np.linspace(0, 85e-9, 42501)
    level = np.select([t < 30e-9, t < 57.5e-9], [0.1, 0.3], 0.5)
    tank = level * np.sin(2 * np.pi * 5.54e9 * t)
    v_if = 0.5 * level * np.sin(2 * np.pi * 40e6 * t)
    write_wrdata(tmp_path / "mixer_tran.dat", {
        "time": t, "v(in_p)": 0.6 + tank / 2, "v(in_n)": 0.6 - tank / 2,
        "v(if_p)": 0.5 + v_if / 2, "v(if_n)": 0.5 - v_if / 2, "v(lo_p)": 0.9 + 0.35 * np.sin(2 * np.pi * 5.5e9 * t)})
    write_staircase_settings(tmp_path / "mixer_tran.txt", f_rf_hz=5.54e9, f_lo_hz=5.5e9, f_if_hz=40e6)
    (tank_levels, if_levels), lo_gate = blocks.mixer_compression(tmp_path)
    assert tank_levels == pytest.approx([0.1, 0.3, 0.5], rel=1e-3)
    assert blocks.gains_db(tank_levels, if_levels) == pytest.approx([-6.0206] * 3, abs=0.01)
    assert lo_gate == pytest.approx(0.35, rel=1e-3)


def test_mixer_compression_refuses_missing_data(tmp_path):
    write_staircase_settings(tmp_path / "mixer_tran.txt", f_rf_hz=5.54e9, f_lo_hz=5.5e9)
    write_wrdata(tmp_path / "mixer_tran.dat", {"time": [0.0, 1e-9], "v(in_p)": [0.0, 0.0]})
    with pytest.raises(datafile.DataError):
        blocks.mixer_compression(tmp_path)


def test_channel_gain_needs_the_high_gain_state(tmp_path):
    t = np.linspace(0, 100e-9, 25001)
    v_if = 10 * 1.4142e-3 * np.sin(2 * np.pi * 40e6 * t)
    state = np.zeros_like(t)
    (tmp_path / "channel_gain.txt").write_text(
        "p_in_dbm = -50\nf_if_hz = 40e6\nt_start = 25e-9\nt_end = 100e-9\nthreshold = 0.6\n")
    write_wrdata(tmp_path / "channel_gain.dat", {"time": t, "v(if_p)": v_if / 2, "v(if_n)": -v_if / 2, "v(gain_state)": state})
    assert blocks.channel_gain(tmp_path) == pytest.approx(20.0, abs=0.01)

    state[t > 60e-9] = 1.2
    write_wrdata(tmp_path / "channel_gain.dat", {"time": t, "v(if_p)": v_if / 2, "v(if_n)": -v_if / 2, "v(gain_state)": state})
    with pytest.raises(datafile.DataError):
        blocks.channel_gain(tmp_path)


def test_lna_noise_factor(tmp_path):
    source = cascade.source_noise_density()
    write_wrdata(tmp_path / "lna_noise.dat", {"frequency": [5.45e9, 5.5e9, 5.55e9], "density": [1.0, 2.0 * source, 1.0]})
    assert blocks.lna_noise_factor(tmp_path) == pytest.approx(3.0)
    write_wrdata(tmp_path / "lna_noise.dat", {"frequency": [5.45e9, 5.55e9], "density": [1.0, 1.0]})
    with pytest.raises(datafile.DataError):
        blocks.lna_noise_factor(tmp_path)


# The bench's own checks

def test_render_refuses_an_unknown_token(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text('title\n.include "$SIGNOFF_HEADER"\n.include "$MODEL_PARAMS"\n.end\n')
    assert "/h.spice" in bench.render(template, {"$SIGNOFF_HEADER": "/h.spice", "$MODEL_PARAMS": "/p.spice"})
    with pytest.raises(bench.BenchError):
        bench.render(template, {"$SIGNOFF_HEADER": "/h.spice"})


@pytest.mark.parametrize("line, fails", [
    ("Error on line 78 or its substitute:", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 1.2e-08", True),
    ("Warning from checkvalid: vector hg is not available or has zero length.", True),
    ("No. of Data Rows : 141", False),
    ("Note: Simulation executed from .control section", False),
])
def test_log_failures(line, fails):
    assert bool(bench.FAILURES.search(f"Circuit: deck\n{line}\n")) == fails


# Records

def test_cascade_curve_of_two_linear_blocks():
    # gains of 10 and 0.5 with no compression give 5 at every level
    inputs, outputs = sweeps.cascade_curve([0.01, 0.1, 1.0], [0.1, 1.0, 10.0], [0.05, 50.0], [0.025, 25.0], [0.01, 0.1])
    assert outputs == pytest.approx([0.05, 0.5])
    with pytest.raises(cascade.ModelError):
        sweeps.cascade_curve([0.01, 0.1, 1.0], [0.1, 1.0, 10.0], [0.05, 5.0], [0.025, 2.5], [0.01, 1.0])
