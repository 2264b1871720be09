"""Known-answer tests of the measure package and its post commands."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "measure"
sys.path.insert(0, str(ROOT))

from measure import datafile, signal  # noqa: E402
from postrun import assert_failed, run_post, write_wrdata  # noqa: E402


# Helpers

def write_settings(path, **settings):
    Path(path).write_text("".join(f"{name} = {value!r}\n" for name, value in settings.items()))


def jittered_time(end, step, seed=1):
    steps = step * np.random.default_rng(seed).uniform(0.6, 1.4, int(end / step * 1.2))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < end], end)


# Power and amplitude

def test_dbm_to_amplitude():
    assert signal.dbm_to_amplitude(-50) == pytest.approx(1.4142e-3, rel=1e-3)
    assert signal.dbm_to_amplitude(-24) == pytest.approx(28.2e-3, rel=2e-3)
    assert signal.dbm_to_amplitude(-15) == pytest.approx(79.5e-3, rel=2e-3)
    assert signal.dbm_to_amplitude(-50, r_ohm=50) == pytest.approx(1e-3, rel=1e-6)
    for power in (-50, -24, -15, 3):
        assert signal.amplitude_to_dbm(signal.dbm_to_amplitude(power)) == pytest.approx(power)


def test_conversion_gain():
    assert signal.conversion_gain_db(10 * signal.dbm_to_amplitude(-50), -50) == pytest.approx(20)
    assert signal.conversion_gain_db(0.5 * signal.dbm_to_amplitude(-20), -20) == pytest.approx(-6.0206)
    with pytest.raises(ValueError):
        signal.conversion_gain_db(0.0, -50)


def test_iip3():
    assert signal.iip3_dbm(-20, 1.0, 0.1) == pytest.approx(-10)
    assert signal.iip3_dbm(-20, 0.1, 0.001) == pytest.approx(0)
    with pytest.raises(ValueError):
        signal.iip3_dbm(-20, 1.0, 0.0)


# Tones

@pytest.fixture(scope="module")
def mixer_output():
    # 0.1 V at 40 MHz on 0.5 V, with 50 mV of 5.5 GHz and 30 mV at 45 MHz, on ngspice-like uneven steps
    t = jittered_time(1e-6, 5e-12)
    v = (0.5 + 0.1 * np.sin(2 * np.pi * 40e6 * t) + 0.05 * np.sin(2 * np.pi * 5.5e9 * t + 0.3)
         + 0.03 * np.cos(2 * np.pi * 45e6 * t + 1.0))
    return t, v


def test_tone_amplitude_known_answer(mixer_output):
    t, v = mixer_output
    assert signal.tone_amplitude(t, v, 40e6, 0.2e-6) == pytest.approx(0.1, rel=5e-3)
    assert signal.tone_amplitude(t, v, 45e6, 0.2e-6, window_hz=5e6) == pytest.approx(0.03, rel=5e-3)
    assert signal.tone_amplitude(t, v, 5.5e9, 0.2e-6, window_hz=5e6) == pytest.approx(0.05, rel=5e-3)
    assert signal.tone_amplitude(t, v, 100e6, 0.2e-6, window_hz=5e6) < 1e-3


def test_tone_window():
    # Latest start that leaves whole periods and is not before t_start
    assert signal.whole_period_start(0.21e-6, 1e-6, 40e6) == pytest.approx(0.225e-6)
    assert signal.whole_period_start(0.2e-6, 1e-6, 40e6) == pytest.approx(0.2e-6)
    t = np.linspace(0, 1e-6, 4001)
    v = np.sin(2 * np.pi * 40e6 * t)
    with pytest.raises(ValueError, match="less than one period"):
        signal.tone_amplitude(t, v, 40e6, 0.99e-6)
    with pytest.raises(ValueError, match="harmonic"):
        signal.tone_amplitude(t, v, 42e6, 0.1e-6, window_hz=5e6)
    with pytest.raises(ValueError, match="outside"):
        signal.tone_amplitude(t, v, 40e6, 0.1e-6, t_end=2e-6)


def test_dominant_frequency(mixer_output):
    t, v = mixer_output
    assert signal.dominant_frequency(t, v, 1e6, 200e6, 0.2e-6) == pytest.approx(40e6, abs=0.5e6)
    assert signal.dominant_frequency(t, v, 42e6, 200e6, 0.2e-6) == pytest.approx(45e6, abs=0.5e6)


def test_dominant_frequency_short_window():
    # three IF periods, as the gain bench's window holds, with RF leakage, an offset and a settling tail
    t = jittered_time(100e-9, 8e-12)
    v = (10e-3 * np.sin(2 * np.pi * 40e6 * t + 0.7) + 2e-3 * np.sin(2 * np.pi * 5.54e9 * t)
         + 5e-3 + 3e-3 * np.exp(-t / 40e-9))
    assert signal.dominant_frequency(t, v, 1e6, 200e6, 25e-9, 100e-9) == pytest.approx(40e6, abs=0.05e6)
    other = 10e-3 * np.sin(2 * np.pi * 60e6 * t) + 5e-3
    assert signal.dominant_frequency(t, other, 1e6, 200e6, 25e-9, 100e-9) == pytest.approx(60e6, abs=0.05e6)
    assert signal.dominant_frequency(t, other, 1e6, 200e6, 25e-9, 100e-9) != pytest.approx(30e6, abs=1e6)


# Supply

def test_mean_power_is_time_weighted():
    # 3 mA for 2.5 us, then 1 mA to 2 ms: the time-weighted mean is 1.0025 mA, the sample mean 2.2 mA
    t = np.array([0, 1e-6, 2e-6, 3e-6, 2e-3])
    current = -1e-3 * np.array([3, 3, 3, 1, 1])
    assert signal.mean_power_w(t, current, 1.2, 0.0) == pytest.approx(1.2 * 1.0025e-3)
    assert signal.mean_power_w(t, current, 1.2, 0.5e-3) == pytest.approx(1.2e-3)


def test_mean_power_sign():
    t = np.linspace(0, 1e-6, 101)
    assert signal.mean_power_w(t, np.full_like(t, -10e-3), 1.2, 0.0) == pytest.approx(12e-3)
    # A circuit that feeds the supply comes out negative
    assert signal.mean_power_w(t, np.full_like(t, 10e-3), 1.2, 0.0) == pytest.approx(-12e-3)


# Compression

def compression_curve(knee_dbm, small_gain_db, powers):
    # Flat gain to the knee, then 0.5 dB lost per dB: the 1 dB point is 2 dB above the knee
    return small_gain_db - 0.5 * np.clip(np.asarray(powers, dtype=float) - knee_dbm, 0, None)


def test_p1db_known_point():
    powers = np.array([-40, -35, -30, -27, -24, -21])
    gains = compression_curve(-30, 20, powers)
    assert signal.p1db(powers, gains) == pytest.approx(-28)
    order = np.random.default_rng(3).permutation(len(powers))
    assert signal.p1db(powers[order], gains[order]) == pytest.approx(-28)


def test_p1db_uses_lowest_power_and_first_fall():
    # Gain expansion before the fall is measured from the lowest-power gain, and a later recovery is ignored
    powers = [-40, -30, -20, -10, 0]
    gains = [20.0, 20.5, 18.5, 21.0, 15.0]
    assert signal.p1db(powers, gains) == pytest.approx(-30 + 10 * 1.5 / 2.0)


def test_p1db_failures():
    with pytest.raises(ValueError, match="never falls"):
        signal.p1db([-40, -30, -20], [20, 19.8, 19.5])
    with pytest.raises(ValueError, match="too few"):
        signal.p1db([-40, -30], [20, 10])
    with pytest.raises(ValueError, match="NaN"):
        signal.p1db([-40, -30, -20], [20, math.nan, 10])


# Crossings

@pytest.fixture
def pulse():
    # Level rises through 0.6 V at 2 ns and falls through it at 6 ns, on a ramp of 10 dB per ns from -50 dBm
    t = np.linspace(0, 10e-9, 101)
    level = np.interp(t, [0, 1.5e-9, 2.5e-9, 5.5e-9, 6.5e-9, 10e-9], [0, 0, 1.2, 1.2, 0, 0])
    power = -50 + 10 * t / 1e-9
    return t, level, power


def test_first_crossing_time(pulse):
    t, level, _ = pulse
    assert signal.first_crossing_time(t, level, 0.6) == pytest.approx(2e-9)
    assert signal.first_crossing_time(t, level, 0.6, rising=False) == pytest.approx(6e-9)
    with pytest.raises(signal.NoCrossing):
        signal.first_crossing_time(t, level, 0.6, t_after=2.1e-9)
    with pytest.raises(signal.NoCrossing):
        signal.first_crossing_time(t, level, 0.6, rising=False, t_before=5e-9)


def test_held_time(pulse):
    t, level, _ = pulse
    assert signal.held_time(t, level, 0.6, 2e-9) == pytest.approx(4e-9)
    # Never left: held to the last sample
    assert signal.held_time(t[:60], level[:60], 0.6, 2e-9) == pytest.approx(t[59] - 2e-9)
    assert signal.held_time(t, 1.2 - level, 0.6, 2e-9, rising=False) == pytest.approx(4e-9)


def test_crossings(pulse):
    t, level, _ = pulse
    times, rising = signal.crossings(t, level, 0.6)
    assert times == pytest.approx([2e-9, 6e-9])
    assert list(rising) == [True, False]
    times, rising = signal.crossings(t, level, 0.6, t_after=3e-9)
    assert times == pytest.approx([6e-9]) and list(rising) == [False]
    # A touch of the threshold is an edge each way
    times, rising = signal.crossings([0, 1, 2], [0, 0.6, 0], 0.6)
    assert times == pytest.approx([1, 1]) and list(rising) == [True, False]


def test_only_edge(pulse):
    t, level, _ = pulse
    assert signal.only_edge(t, level, 0.6, t_before=4e-9) == pytest.approx(2e-9)
    assert signal.only_edge(t, level, 0.6, rising=False, t_after=4e-9) == pytest.approx(6e-9)
    assert signal.only_edge(t, 1.2 - level, 0.6, rising=False, t_before=4e-9) == pytest.approx(2e-9)
    with pytest.raises(ValueError, match="falls at 6e-09 s, where a rising"):
        signal.only_edge(t, level, 0.6, t_after=4e-9)
    with pytest.raises(ValueError, match="rises at 2e-09 s, where a falling"):
        signal.only_edge(t, level, 0.6, rising=False, t_before=4e-9)
    with pytest.raises(ValueError, match="2 edges"):
        signal.only_edge(t, level, 0.6)
    with pytest.raises(signal.NoCrossing):
        signal.only_edge(t, np.zeros_like(t), 0.6)


def test_ramp_threshold_direction(pulse):
    t, level, power = pulse
    assert signal.ramp_threshold(t, level, power, rising=True, threshold=0.6) == pytest.approx(-30)
    assert signal.ramp_threshold(t, level, power, rising=False, threshold=0.6) == pytest.approx(10)
    assert signal.ramp_threshold(t, 1.2 - level, power, rising=True, threshold=0.6) == pytest.approx(10)
    with pytest.raises(signal.NoCrossing):
        signal.ramp_threshold(t, np.zeros_like(t), power, threshold=0.6)
    with pytest.raises(ValueError, match="threshold"):
        signal.ramp_threshold(t, level, power)



def test_window_threshold(pulse):
    t, level, power = pulse
    assert signal.window_threshold(t, level, power, 0.6, True, 1e-9, 4e-9) == pytest.approx(-30)
    assert signal.window_threshold(t, level, power, 0.6, False, 4e-9, 9e-9) == pytest.approx(10)
    # A threshold below the window has the level high at its start, one above never crosses in it
    with pytest.raises(ValueError, match="already above"):
        signal.window_threshold(t, level, power, 0.6, True, 3e-9, 9e-9)
    with pytest.raises(ValueError, match="already below"):
        signal.window_threshold(t, level, power, 0.6, False, 7e-9, 9e-9)
    with pytest.raises(signal.NoCrossing):
        signal.window_threshold(t, level, power, 0.6, True, 0.5e-9, 1.9e-9)
    with pytest.raises(ValueError, match="outside the data"):
        signal.window_threshold(t, level, power, 0.6, True, 1e-9, 11e-9)


def test_both_ways_threshold():
    # Readings lagging 0.8 dB each way about -32 dBm, in both orders
    assert signal.both_ways_threshold(-31.2, -32.8) == pytest.approx((-32, 0.8))
    assert signal.both_ways_threshold(-32.8, -31.2) == pytest.approx((-32, -0.8))


# S-parameters

def test_mu_unilateral_matched_is_infinite():
    assert signal.edwards_sinsky_mu(0, 0, 3, 0) == math.inf


def test_mu_hand_calculations():
    # S11 = S22 = 0.5, S12 = 0.1, S21 = 2:
    #   D = 0.25 - 0.2 = 0.05
    #   |S22 - conj(S11) D| = |0.5 - 0.025| = 0.475, |S12 S21| = 0.2
    #   mu = (1 - 0.25) / (0.475 + 0.2) = 0.75 / 0.675 = 1.1111
    assert signal.edwards_sinsky_mu(0.5, 0.1, 2, 0.5) == pytest.approx(10 / 9)
    # S11 = 0.6j, S22 = 0.3, S12 = 0.1, S21 = 2 (catches a missing conjugate):
    #   D = 0.18j - 0.2
    #   conj(S11) D = -0.6j (-0.2 + 0.18j) = 0.108 + 0.12j
    #   |S22 - conj(S11) D| = |0.192 - 0.12j| = 0.226416, |S12 S21| = 0.2
    #   mu = (1 - 0.36) / 0.426416 = 1.50088
    assert signal.edwards_sinsky_mu(0.6j, 0.1, 2, 0.3) == pytest.approx(1.50088, rel=1e-5)
    mu = signal.edwards_sinsky_mu([0.5, 0.5], [0.1, 0.1], [2, 3], [0.5, 0.5])
    assert mu == pytest.approx([10 / 9, 0.75 / 0.825])


def test_s_db_and_zin():
    assert signal.s_db(0.1) == pytest.approx(-20)
    assert signal.s_db(-0.1j) == pytest.approx(-20)
    assert signal.zin_from_s11(0, 100) == pytest.approx(100)
    assert signal.zin_from_s11(1 / 3, 100) == pytest.approx(200)
    assert signal.zin_from_s11(-1 / 3, 100) == pytest.approx(50)
    assert signal.zin_from_s11(1j, 100) == pytest.approx(100j)


def test_worst_in_both_orders():
    for values in ([-12.0, -7.5, -9.0], [-9.0, -7.5, -12.0]):
        assert signal.worst(values, "max") == -7.5
        assert signal.worst(values, "min") == -12.0
    assert signal.worst_index([3, 1, 2], "min") == 1
    assert signal.worst_index([1, 2, 3], "min") == 0
    with pytest.raises(ValueError):
        signal.worst([1.0, math.nan], "max")
    with pytest.raises(ValueError):
        signal.worst([], "max")
    with pytest.raises(ValueError):
        signal.worst([1.0], "mean")


# Data files

def test_read_ngspice_transient():
    vectors = datafile.read_wrdata(CASES / "wrdata_tran.dat", ("V(IN)", "i(vsupply)"))
    assert vectors.scale_name == "time"
    assert vectors.scale[0] == 0 and vectors.scale[-1] == pytest.approx(12e-9)
    assert vectors["v(in)"][0] == pytest.approx(0.5)
    assert np.all(vectors["I(VSUPPLY)"] == pytest.approx(-1.2e-3))
    assert "V(OUT)" in vectors


def test_read_ngspice_complex_column():
    vectors = datafile.read_wrdata(CASES / "wrdata_ac.dat", ("v(out)",))
    assert vectors.scale[0] == pytest.approx(5.15e9)
    assert vectors["v(out)"][0] == pytest.approx(9.54138083e-04 - 3.08743859e-02j)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" time v(a)\n", "no data rows"),
    (" 0 1\n 1 2\n", "vector names"),
    (" time v(a)\n 0 1\n 1e-9\n", "line 3"),
    (" time v(a)\n 0 1\n 1e-9 1 2\n", "line 3"),
    (" time v(a)\n 0 1\n 1e-9 0.5x\n", "non-number"),
    (" time v(a)\n 0 1\n 1e-9 nan\n", "non-number"),
    (" time v(a)\n 1e-9 1\n 0 1\n", "does not increase"),
    (" time v(a)\n 0 1\n 1e-9 1\n", "no vector v\\(b\\)"),
])
def test_read_wrdata_failures(tmp_path, text, message):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(datafile.DataError, match=message):
        datafile.read_wrdata(path, ("v(a)", "v(b)"))


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(datafile.DataError, match="no such file"):
        datafile.read_wrdata(tmp_path / "absent.dat")


def test_read_settings(tmp_path):
    path = tmp_path / "bench.txt"
    path.write_text("p_in_dbm = -50\n\nF_IF_HZ=40e6\n")
    assert datafile.read_settings(path, ("p_in_dbm", "f_if_hz")) == {"p_in_dbm": -50.0, "f_if_hz": 40e6}
    with pytest.raises(datafile.DataError, match="t_settle"):
        datafile.read_settings(path, ("t_settle",))
    for garbled in ("t_settle = 25n\n", "t_settle 25e-9\n", "t_settle = 1\nt_settle = 2\n"):
        path.write_text(garbled)
        with pytest.raises(datafile.DataError):
            datafile.read_settings(path)


# Post commands: gain

def make_gain(folder, gain_hg=20.0, gain_lg=10.0, current=-10e-3, edge=132e-9, end=None, state=None):
    """Forced high gain, then low gain from the gain_state edge, after a 20 ns burst at 30 dB that the settling
    time must skip. state gives the corners of gain_state in place of one rise at edge."""
    write_settings(folder / "gain.txt", p_in_dbm=-50, f_if_hz=40e6, t_hg_start=25e-9, t_hg_end=100e-9,
                   t_settle=25e-9, t_lg_span=75e-9, threshold=0.6)
    t = jittered_time(edge + 103e-9 if end is None else end, 0.2e-9)
    gain = np.where(t < edge, gain_hg, np.where(t < edge + 20e-9, 30.0, gain_lg))
    half = signal.dbm_to_amplitude(-50) * 10 ** (gain / 20) / 2 * np.cos(2 * np.pi * 40e6 * t + 0.7)
    columns = {"time": t, "v(if_p)": 0.6 + half, "v(if_n)": 0.6 - half}
    columns["i(vsupply)"] = current * (1 + 0.1 * np.sin(2 * np.pi * 40e6 * t))
    if state is None:
        state = [(0, 0), (edge - 50e-12, 0), (edge + 50e-12, 1.2)]
    corners, levels = zip(*state)
    columns["v(gain_state)"] = np.interp(t, corners, levels)
    write_wrdata(folder / "gain.dat", columns)


def test_post_gain(tmp_path):
    make_gain(tmp_path)
    code, figures, stderr = run_post("gain", tmp_path, SIGNOFF_VDD="1.2")
    assert code == 0, stderr
    assert figures["cg_hg_db"] == pytest.approx(20, abs=0.05)
    assert figures["cg_lg_db"] == pytest.approx(10, abs=0.05)
    assert figures["gain_step_db"] == pytest.approx(10, abs=0.05)
    assert figures["lg_edge_ns"] == pytest.approx(132, abs=0.1)
    assert figures["power_hg_mw"] == pytest.approx(12, rel=1e-3)
    assert figures["if_amplitude_hg_mv"] == pytest.approx(14.142, rel=5e-3)
    assert figures["if_freq_mhz"] == pytest.approx(40, abs=1)
    assert figures["p_in_amplitude_mv"] == pytest.approx(1.4142, rel=1e-3)


@pytest.mark.parametrize("edge", [105e-9, 142e-9])
def test_post_gain_window_follows_edge(tmp_path, edge):
    # A window fixed at 125 ns would hold high gain or the burst in one of these
    make_gain(tmp_path, gain_hg=18, gain_lg=9, edge=edge)
    code, figures, stderr = run_post("gain", tmp_path, SIGNOFF_VDD="1.2")
    assert code == 0, stderr
    assert figures["lg_edge_ns"] == pytest.approx(edge * 1e9, abs=0.1)
    assert figures["cg_lg_db"] == pytest.approx(9, abs=0.05)
    assert figures["gain_step_db"] == pytest.approx(9, abs=0.05)


def test_post_gain_reads_signoff_dir(tmp_path):
    make_gain(tmp_path, gain_hg=16, gain_lg=15)
    code, figures, stderr = run_post("gain", SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.08")
    assert code == 0, stderr
    assert figures["gain_step_db"] == pytest.approx(1, abs=0.05)
    assert figures["power_hg_mw"] == pytest.approx(10.8, rel=1e-3)


def test_post_gain_missing_and_garbled(tmp_path):
    make_gain(tmp_path)
    (tmp_path / "gain.dat").unlink()
    assert_failed(*run_post("gain", tmp_path, SIGNOFF_VDD="1.2"), "cg_hg_db", "cg_lg_db", "gain_step_db")

    make_gain(tmp_path)
    with open(tmp_path / "gain.dat", "a") as data:
        data.write(" 2.36e-07 0.6\n")
    assert_failed(*run_post("gain", tmp_path, SIGNOFF_VDD="1.2"), "cg_hg_db", "cg_lg_db")

    make_gain(tmp_path)
    assert_failed(*run_post("gain", tmp_path), "power_hg_mw")
    write_settings(tmp_path / "gain.txt", p_in_dbm=-50, f_if_hz=40e6)
    code, figures, stderr = run_post("gain", tmp_path, SIGNOFF_VDD="1.2")
    assert_failed(code, figures, stderr)
    assert not figures and "t_hg_start" in stderr


@pytest.mark.parametrize("state, message", [
    ([(0, 0), (1e-6, 0)], "no edge"),
    ([(0, 0), (131.9e-9, 0), (132e-9, 1.2), (150e-9, 1.2), (150.1e-9, 0), (160e-9, 0), (160.1e-9, 1.2)], "3 edges"),
    ([(0, 1.2), (131.9e-9, 1.2), (132e-9, 0)], "falls"),
    ([(0, 0), (59.9e-9, 0), (60e-9, 1.2)], "inside the high-gain window"),
])
def test_post_gain_bad_state(tmp_path, state, message):
    make_gain(tmp_path, state=state)
    code, figures, stderr = run_post("gain", tmp_path, SIGNOFF_VDD="1.2")
    assert_failed(code, figures, stderr, "cg_lg_db", "gain_step_db")
    assert figures["cg_hg_db"] == pytest.approx(20, abs=0.05)
    assert message in stderr


def test_post_gain_short_or_without_state(tmp_path):
    # The window ends 100 ns after the edge
    make_gain(tmp_path, end=231e-9)
    code, figures, stderr = run_post("gain", tmp_path, SIGNOFF_VDD="1.2")
    assert_failed(code, figures, stderr, "cg_lg_db")
    assert "ends after the data" in stderr

    make_gain(tmp_path)
    vectors = datafile.read_wrdata(tmp_path / "gain.dat")
    write_wrdata(tmp_path / "gain.dat", {name: values for name, values in vectors.items() if name != "v(gain_state)"})
    code, figures, stderr = run_post("gain", tmp_path, SIGNOFF_VDD="1.2")
    assert_failed(code, figures, stderr, "cg_hg_db", "cg_lg_db")
    assert "v(gain_state)" in stderr


# Post commands: compression

def make_p1db(folder, knees):
    write_settings(folder / "p1db_settings.txt", f_if_hz=40e6, t_settle=25e-9)
    t = np.linspace(0, 125e-9, 1001)
    lines = ["state index p_in_dbm"]
    for state, (knee, small_gain, lowest) in knees.items():
        powers = lowest + np.array([0, 5, 10, 13, 16, 19])
        for index, power in reversed(list(enumerate(powers))):
            gain = compression_curve(knee, small_gain, power)
            half = signal.dbm_to_amplitude(power) * 10 ** (gain / 20) / 2 * np.sin(2 * np.pi * 40e6 * t)
            write_wrdata(folder / f"p1db_{state}_{index}.dat", {"time": t, "v(if_p)": 0.6 + half, "v(if_n)": 0.6 - half})
            lines.append(f"{state} {index} {power:g}")
    (folder / "p1db.txt").write_text("\n".join(lines) + "\n")


def test_post_p1db(tmp_path):
    make_p1db(tmp_path, {"hg": (-30, 20, -40), "lg": (-20, 10, -30)})
    code, figures, stderr = run_post("p1db", tmp_path)
    assert code == 0, stderr
    assert figures["ip1db_hg_dbm"] == pytest.approx(-28, abs=0.05)
    assert figures["ip1db_lg_dbm"] == pytest.approx(-18, abs=0.05)
    assert figures["cg_small_hg_db"] == pytest.approx(20, abs=0.05)
    assert figures["cg_small_lg_db"] == pytest.approx(10, abs=0.05)


def test_post_p1db_failures(tmp_path):
    # No compression in the low-gain sweep
    make_p1db(tmp_path, {"hg": (-30, 20, -40), "lg": (0, 10, -30)})
    code, figures, stderr = run_post("p1db", tmp_path)
    assert_failed(code, figures, stderr, "ip1db_lg_dbm")
    assert figures["ip1db_hg_dbm"] == pytest.approx(-28, abs=0.05)

    make_p1db(tmp_path, {"hg": (-30, 20, -40), "lg": (-20, 10, -30)})
    (tmp_path / "p1db_lg_3.dat").unlink()
    assert_failed(*run_post("p1db", tmp_path), "ip1db_lg_dbm")

    with open(tmp_path / "p1db.txt", "a") as runs:
        runs.write("mg 0 -30\n")
    assert_failed(*run_post("p1db", tmp_path), "ip1db_hg_dbm", "ip1db_lg_dbm")


# Post commands: input match

S11_SWEEP_HZ = np.arange(5.1e9, 5.9e9 + 1, 25e6)


def make_s11(folder, bad=(), skip=None):
    """Every file sweeps the whole band: |S11| 0.1 in its own code's range, 0.9 outside, and the bad points."""
    from measure.post_s11 import in_band
    for code in range(4):
        for state in ("hg", "lg"):
            s11 = np.where(in_band(S11_SWEEP_HZ, code), 0.1, 0.9).astype(complex)
            if code == 1:
                s11[np.isclose(S11_SWEEP_HZ, 5.5e9)] = 1 / 3 if state == "hg" else -1 / 3
            for bad_code, bad_state, frequency, value in bad:
                if (bad_code, bad_state) == (code, state):
                    s11[np.isclose(S11_SWEEP_HZ, frequency)] = value
            keep = np.ones(len(S11_SWEEP_HZ), bool) if (code, state) != skip else ~in_band(S11_SWEEP_HZ, code)
            write_wrdata(folder / f"s11_code{code}_{state}.dat",
                         {"frequency": S11_SWEEP_HZ[keep], "s11_re": s11.real[keep], "s11_im": s11.imag[keep]})


def test_s11_band_edges():
    from measure.post_s11 import in_band
    edges = np.array([5.15e9, 5.325e9, 5.5e9, 5.675e9, 5.85e9])
    assert list(in_band(edges, 3)) == [True, False, False, False, False]
    assert list(in_band(edges, 2)) == [False, True, False, False, False]
    assert list(in_band(edges, 1)) == [False, False, True, False, False]
    assert list(in_band(edges, 0)) == [False, False, False, True, True]
    assert in_band(np.array([5.32499999e9]), 2)[0]


@pytest.mark.parametrize("bad, worst_hg, worst_lg", [
    ([(3, "hg", 5.2e9, 0.5), (0, "lg", 5.85e9, 0.4j)], 0.5, 0.4),
    ([(0, "hg", 5.85e9, -0.4), (3, "lg", 5.15e9, 0.5)], 0.4, 0.5),
    ([(2, "hg", 5.325e9, 0.5), (1, "lg", 5.65e9, 0.4)], 0.5, 0.4),
])
def test_post_s11_worst(tmp_path, bad, worst_hg, worst_lg):
    make_s11(tmp_path, bad)
    code, figures, stderr = run_post("s11", tmp_path)
    assert code == 0, stderr
    assert figures["s11_max_hg_db"] == pytest.approx(20 * math.log10(worst_hg), abs=1e-3)
    assert figures["s11_max_lg_db"] == pytest.approx(20 * math.log10(worst_lg), abs=1e-3)
    assert figures["s11_max_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-3)
    assert figures["zin_hg_ohm"] == pytest.approx(200, rel=1e-4)
    assert figures["zin_lg_ohm"] == pytest.approx(50, rel=1e-4)


def test_post_s11_failures(tmp_path):
    make_s11(tmp_path, skip=(2, "lg"))
    assert_failed(*run_post("s11", tmp_path), "s11_max_lg_db", "s11_max_db")
    make_s11(tmp_path)
    (tmp_path / "s11_code0_hg.dat").unlink()
    assert_failed(*run_post("s11", tmp_path), "s11_max_hg_db", "s11_max_db")


# Post commands: stability

def make_stability(folder, name, s21_dips):
    frequency = np.linspace(0.1e9, 20e9, 200)
    s21 = np.full(len(frequency), 2.0)
    for dip_frequency, value in s21_dips:
        s21[np.argmin(abs(frequency - dip_frequency))] = value
    columns = {"frequency": frequency}
    for parameter, values in (("s11", 0.5), ("s12", 0.1), ("s21", s21), ("s22", 0.5)):
        columns[f"{parameter}_re"] = np.broadcast_to(values, frequency.shape)
        columns[f"{parameter}_im"] = np.zeros(len(frequency))
    write_wrdata(folder / name, columns)
    return frequency


@pytest.mark.parametrize("first, second", [(3.0, 2.5), (2.5, 3.0)])
def test_post_stability_least_over_files(tmp_path, first, second):
    # S21 of 3 gives mu 0.75 / 0.825, S21 of 2.5 gives mu 1.0 (see test_mu_hand_calculations)
    frequency = make_stability(tmp_path, "stability_code0_hg.dat", [(7e9, first)])
    make_stability(tmp_path, "stability_code3_lg.dat", [(12e9, second)])
    code, figures, stderr = run_post("stability", tmp_path)
    assert code == 0, stderr
    assert figures["mu_min"] == pytest.approx(0.75 / 0.825, rel=1e-5)
    dip = 7e9 if first == 3.0 else 12e9
    assert figures["mu_min_freq_ghz"] == pytest.approx(frequency[np.argmin(abs(frequency - dip))] / 1e9, rel=1e-5)


def test_post_stability_failures(tmp_path):
    assert_failed(*run_post("stability", tmp_path), "mu_min")
    make_stability(tmp_path, "stability.dat", [])
    (tmp_path / "stability_code1_hg.dat").write_text(" frequency s11_re\n 1e9 0.5\n")
    assert_failed(*run_post("stability", tmp_path), "mu_min")


# Post commands: detector, hysteresis and adaptation

RAMP_T = np.arange(0, 2e-6 + 1e-12, 0.5e-9)


def make_detector(folder, corners_s, levels, t_start=100e-9):
    # The ramp climbs 40 dB per us from -50 dBm, so the input is -30 dBm at 500 ns
    write_settings(folder / "detector.txt", t_start=t_start, threshold=0.6)
    power = -50 + 40 * RAMP_T / 1e-6
    write_wrdata(folder / "detector.dat",
                 {"time": RAMP_T, "v(xdut.cmp)": np.interp(RAMP_T, corners_s, levels), "v(p_dbm)": power})


def test_post_detector(tmp_path):
    # A start-up glitch at 50 ns comes before t_start and is skipped
    make_detector(tmp_path, [0, 49e-9, 50e-9, 60e-9, 61e-9, 499e-9, 501e-9], [0, 0, 1.2, 1.2, 0, 0, 1.2])
    code, figures, stderr = run_post("detector", tmp_path)
    assert code == 0, stderr
    assert figures["attack_dbm"] == pytest.approx(-30, abs=1e-6)


def test_post_detector_failures(tmp_path):
    make_detector(tmp_path, [0, 2e-6], [0, 0])
    assert_failed(*run_post("detector", tmp_path), "attack_dbm")
    make_detector(tmp_path, [0, 499e-9, 501e-9], [1.2, 1.2, 0])
    assert_failed(*run_post("detector", tmp_path), "attack_dbm")
    (tmp_path / "detector.txt").write_text("t_start = 100e-9\n")
    assert_failed(*run_post("detector", tmp_path), "attack_dbm")


HYSTERESIS_T = np.arange(0, 1420e-9 + 1e-12, 0.5e-9)

# cmp of the default case, in ns: the attack reads -33 dBm rising and -35 dBm falling, the release
# -38 dBm falling and -37 dBm rising, with a dip after the gain_state edge while the detector settles
HYSTERESIS_LEVEL = ([0, 369, 371, 769, 771, 811, 813, 919, 921, 1369, 1371, 1420],
                    [0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2])


def make_hysteresis(folder, level=HYSTERESIS_LEVEL, edge=800e-9, state=None):
    """Up 20 dB per us from -40 dBm at 20 ns to -30 dBm at 520 ns, down to -42 dBm at 1120 ns, up again."""
    write_settings(folder / "hysteresis.txt", t_start=20e-9, t_top=520e-9, t_bottom=1120e-9, t_settle=25e-9,
                   threshold=0.6)
    power = np.interp(HYSTERESIS_T, [0, 20e-9, 520e-9, 1120e-9, 1420e-9], [-40, -40, -30, -42, -36])
    if state is None:
        state = [(0, 0), (edge - 50e-12, 0), (edge + 50e-12, 1.2)]
    times, levels = level
    columns = {"time": HYSTERESIS_T, "v(xdut.cmp)": np.interp(HYSTERESIS_T, np.array(times) * 1e-9, levels),
               "v(p_dbm)": power, "v(gain_state)": np.interp(HYSTERESIS_T, *zip(*state))}
    write_wrdata(folder / "hysteresis.dat", columns)


def test_post_hysteresis(tmp_path):
    make_hysteresis(tmp_path)
    code, figures, stderr = run_post("hysteresis", tmp_path)
    assert code == 0, stderr
    expected = {"lg_edge_ns": 800, "attack_rising_dbm": -33, "attack_falling_dbm": -35, "release_falling_dbm": -38,
                "release_rising_dbm": -37, "attack_dbm": -34, "release_dbm": -37.5, "attack_lag_db": 1,
                "release_lag_db": 0.5, "release_below_attack_db": 3.5}
    assert figures == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("level, absent, message", [
    # attack over the window: cmp stays low through the rising ramp
    (([0, 919, 921, 1369, 1371, 1420], [0, 0, 0, 0, 1.2, 1.2]), "attack_dbm", "never rises"),
    # attack under the window: cmp already high when the rising ramp is read
    (([0, 1420], [1.2, 1.2]), "attack_dbm", "already above"),
    # release under the window: cmp stays high after the edge
    (([0, 369, 371, 769, 771, 811, 813, 1420], [0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2]), "release_dbm", "never falls"),
    # release over the window: cmp low when the falling ramp in low gain is read
    (([0, 369, 371, 769, 771, 1369, 1371, 1420], [0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2]), "release_dbm", "already below"),
    # an active-low cmp
    (([0, 369, 371, 769, 771, 1420], [1.2, 1.2, 0, 0, 1.2, 1.2]), "attack_dbm", "already above"),
])
def test_post_hysteresis_outside_window(tmp_path, level, absent, message):
    make_hysteresis(tmp_path, level=level)
    code, figures, stderr = run_post("hysteresis", tmp_path)
    assert_failed(code, figures, stderr, absent, "release_below_attack_db")
    assert message in stderr


@pytest.mark.parametrize("state, message", [
    ([(0, 0), (2e-6, 0)], "no edge"),
    ([(0, 0), (0.8e-6, 0), (0.801e-6, 1.2), (1.3e-6, 1.2), (1.301e-6, 0)], "2 edges"),
    ([(0, 1.2), (0.8e-6, 1.2), (0.801e-6, 0)], "falls"),
    ([(0, 0), (0.53e-6, 0), (0.531e-6, 1.2)], "outside the falling ramp"),
])
def test_post_hysteresis_bad_state(tmp_path, state, message):
    make_hysteresis(tmp_path, state=state)
    code, figures, stderr = run_post("hysteresis", tmp_path)
    assert_failed(code, figures, stderr, "attack_dbm", "release_dbm")
    assert message in stderr


def test_post_hysteresis_missing_or_garbled(tmp_path):
    make_hysteresis(tmp_path)
    vectors = datafile.read_wrdata(tmp_path / "hysteresis.dat")
    write_wrdata(tmp_path / "hysteresis.dat", {name: values for name, values in vectors.items() if name != "v(gain_state)"})
    code, figures, stderr = run_post("hysteresis", tmp_path)
    assert_failed(code, figures, stderr, "attack_dbm")
    assert "v(gain_state)" in stderr

    make_hysteresis(tmp_path)
    (tmp_path / "hysteresis.txt").write_text("t_start = 20e-9\nt_top = 520e-9\nt_settle = 25e-9\nthreshold = 0.6\n")
    code, figures, stderr = run_post("hysteresis", tmp_path)
    assert_failed(code, figures, stderr, "attack_dbm")
    assert "t_bottom" in stderr

    make_hysteresis(tmp_path)
    text = (tmp_path / "hysteresis.dat").read_text().splitlines()
    text[500] = text[500].replace("e-", "x-", 1)
    (tmp_path / "hysteresis.dat").write_text("\n".join(text) + "\n")
    assert_failed(*run_post("hysteresis", tmp_path), "attack_dbm")


def make_adapt(folder, corners_s, levels, with_envelope=False):
    write_settings(folder / "adapt.txt", t_step=200e-9, threshold=0.6)
    t = np.linspace(0, 1e-6, 2001)
    columns = {"time": t, "v(gain_state)": np.interp(t, corners_s, levels)}
    if with_envelope:
        columns["v(rf_env)"] = np.zeros(len(t))
    write_wrdata(folder / "adapt.dat", columns)


def test_post_adapt(tmp_path):
    # A glitch before the step is skipped. The state enters at 240 ns and leaves at 490 ns
    make_adapt(tmp_path, [0, 99e-9, 100e-9, 110e-9, 111e-9, 239e-9, 241e-9, 489e-9, 491e-9],
               [0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2, 0])
    code, figures, stderr = run_post("adapt", tmp_path)
    assert code == 0, stderr
    assert figures["enter_ns"] == pytest.approx(40, abs=1e-6)
    assert figures["held_ns"] == pytest.approx(250, abs=1e-6)


def test_post_adapt_held_to_end(tmp_path):
    make_adapt(tmp_path, [0, 239e-9, 241e-9], [0, 0, 1.2], with_envelope=True)
    code, figures, stderr = run_post("adapt", tmp_path)
    assert code == 0, stderr
    assert figures["held_ns"] == pytest.approx(760, abs=1e-6)


def test_post_adapt_failures(tmp_path):
    make_adapt(tmp_path, [0, 1e-6], [0, 0])
    assert_failed(*run_post("adapt", tmp_path), "enter_ns", "held_ns")
    (tmp_path / "adapt.dat").write_text(" time v(rf_env)\n 0 0\n 1e-6 0\n")
    assert_failed(*run_post("adapt", tmp_path), "enter_ns")


# Post commands: two tones

def make_two_tone(folder, im3_low, im3_high, end=470e-9):
    write_settings(folder / "two_tone.txt", p_in_dbm=-20, f1_if_hz=40e6, f2_if_hz=45e6, t_settle=50e-9, t_shift=25e-9)
    t = jittered_time(end, 0.25e-9)
    tone = lambda frequency, phase: np.cos(2 * np.pi * frequency * t + phase)  # noqa: E731
    v_if = 0.1 * tone(40e6, 0.1) + 0.1 * tone(45e6, 0.5) + im3_low * tone(35e6, 1.0) + im3_high * tone(50e6, 2.0)
    write_wrdata(folder / "two_tone.dat", {"time": t, "v(if_p)": 0.6 + v_if / 2, "v(if_n)": 0.6 - v_if / 2})


@pytest.mark.parametrize("im3_low, im3_high", [(0.01, 0.005), (0.005, 0.01)])
def test_post_two_tone(tmp_path, im3_low, im3_high):
    make_two_tone(tmp_path, im3_low, im3_high)
    code, figures, stderr = run_post("two_tone", tmp_path)
    assert code == 0, stderr
    assert figures["iip3_lg_dbm"] == pytest.approx(-10, abs=0.05)
    assert figures["im3_dbc"] == pytest.approx(-20, abs=0.1)
    assert figures["iip3_lg_early_dbm"] == pytest.approx(-10, abs=0.05)


def test_post_two_tone_settling(tmp_path):
    # a lower product that dies out before the window reads only in the window one IF period earlier
    make_two_tone(tmp_path, 0.01, 0.005, end=320e-9)
    write_settings(tmp_path / "two_tone.txt", p_in_dbm=-20, f1_if_hz=40e6, f2_if_hz=45e6, t_settle=120e-9, t_shift=25e-9)
    rows = [line.split() for line in (tmp_path / "two_tone.dat").read_text().splitlines()[1:]]
    t = np.array([float(row[0]) for row in rows])
    extra = np.where(t < 115e-9, 0.02, 0.0) * np.cos(2 * np.pi * 35e6 * t + 1.0)
    v_p = np.array([float(row[1]) for row in rows]) + extra / 2
    v_n = np.array([float(row[2]) for row in rows]) - extra / 2
    write_wrdata(tmp_path / "two_tone.dat", {"time": t, "v(if_p)": v_p, "v(if_n)": v_n})
    code, figures, stderr = run_post("two_tone", tmp_path)
    assert code == 0, stderr
    assert figures["iip3_lg_dbm"] == pytest.approx(-10, abs=0.05)
    assert figures["iip3_lg_early_dbm"] < -10.3


def test_post_two_tone_without_shift(tmp_path):
    make_two_tone(tmp_path, 0.01, 0.005)
    write_settings(tmp_path / "two_tone.txt", p_in_dbm=-20, f1_if_hz=40e6, f2_if_hz=45e6, t_settle=50e-9)
    assert_failed(*run_post("two_tone", tmp_path), "iip3_lg_dbm")


def test_post_two_tone_short_run(tmp_path):
    make_two_tone(tmp_path, 0.01, 0.005, end=200e-9)
    assert_failed(*run_post("two_tone", tmp_path), "iip3_lg_dbm")
