"""Generates the model's records in build/sweeps/ from a model bench run's model.json.

    python3 -m model.sweeps RUN/model.json OUTPUT_FOLDER
"""

import csv
import json
import math
from pathlib import Path

import numpy as np

from model import cascade, channel, run_command

LOAD_OHM = 10e3
STEP_DB = 0.5
IM3_LOW_DBM = -60.0


def log_interpolate(x, xs, ys, name):
    """y at x on a curve of positive amplitudes, interpolated in log-log; no extrapolation."""
    xs = np.asarray([cascade.positive(value, name) for value in xs])
    ys = np.asarray([cascade.positive(value, name) for value in ys])
    order = np.argsort(xs)
    xs, ys = xs[order], ys[order]
    if len(xs) < 2 or np.any(np.diff(xs) <= 0):
        raise cascade.ModelError(f"the {name} curve needs two or more distinct levels")
    if x < xs[0] * (1 - 1e-9) or x > xs[-1] * (1 + 1e-9):
        raise cascade.ModelError(f"{x:g} V lies outside the {name} curve ({xs[0]:g} to {xs[-1]:g} V)")
    return float(np.exp(np.interp(math.log(x), np.log(xs), np.log(ys))))


def cascade_curve(lna_in, lna_out, mixer_in, mixer_out, inputs):
    """IF amplitude for each input amplitude through the LNA's curve and then the mixer's."""
    outputs = []
    for amplitude in inputs:
        tank = log_interpolate(amplitude, lna_in, lna_out, "LNA")
        outputs.append(log_interpolate(tank, mixer_in, mixer_out, "mixer"))
    return list(inputs), outputs


def covered_powers(lna_in, lna_out, mixer_in):
    """Input powers on a STEP_DB grid whose tank level lies on both curves."""
    low_dbm = math.ceil(cascade.amplitude_to_dbm(min(lna_in)) / STEP_DB) * STEP_DB
    high_dbm = math.floor(cascade.amplitude_to_dbm(max(lna_in)) / STEP_DB) * STEP_DB
    powers = []
    for power in np.arange(low_dbm, high_dbm + STEP_DB / 2, STEP_DB):
        tank = log_interpolate(cascade.dbm_to_amplitude(power), lna_in, lna_out, "LNA")
        if min(mixer_in) <= tank <= max(mixer_in):
            powers.append(float(power))
    if len(powers) < 7:
        raise cascade.ModelError("the block curves overlap over less than 3 dB of input")
    return powers


def output_dbm(amplitude):
    return cascade.amplitude_to_dbm(amplitude, LOAD_OHM)


def compression_rows(record, state):
    lna = record["curves"][f"lna_{state}"]
    mixer = record["curves"]["mixer"]
    powers = covered_powers(lna["input_v"], lna["tank_v"], mixer["tank_v"])
    inputs = [cascade.dbm_to_amplitude(power) for power in powers]
    _, outputs = cascade_curve(lna["input_v"], lna["tank_v"], mixer["tank_v"], mixer["if_v"], inputs)
    gains = [cascade.db20(out / amplitude) for amplitude, out in zip(inputs, outputs)]
    point_amplitude = cascade.compression_point(inputs, gains)
    point_dbm = cascade.amplitude_to_dbm(point_amplitude)

    rows = []
    small_db = gains[0]
    for power, amplitude, gain in zip(powers, outputs, gains):
        rows.append([state, f"{power:.2f}", f"{amplitude * 1e3:.4f}", f"{output_dbm(amplitude):.3f}", f"{gain:.3f}",
                     f"{output_dbm(cascade.dbm_to_amplitude(power) * cascade.from_db20(small_db)):.3f}", ""])
    gain_at_point = small_db - 1.0
    amplitude = point_amplitude * cascade.from_db20(gain_at_point)
    rows.append([state, f"{point_dbm:.2f}", f"{amplitude * 1e3:.4f}", f"{output_dbm(amplitude):.3f}", f"{gain_at_point:.3f}",
                 f"{output_dbm(point_amplitude * cascade.from_db20(small_db)):.3f}", "1 dB"])
    rows.sort(key=lambda row: float(row[1]))
    return rows, point_dbm, small_db


def im3_rows(record, state):
    """Fundamental and third-order products at the output, from the cascaded intercept and the small-signal gain."""
    gain_db = record["model"][f"cg_{state}_db"]
    iip3_dbm = record["model"][f"iip3_{state}_dbm"]
    rows = []
    for power in np.arange(IM3_LOW_DBM, iip3_dbm + STEP_DB / 2, STEP_DB * 4):
        fundamental = cascade.dbm_to_amplitude(power) * cascade.from_db20(gain_db)
        im3 = fundamental * cascade.dbm_to_amplitude(power) ** 2 / cascade.dbm_to_amplitude(iip3_dbm) ** 2
        rows.append([state, f"{power:.2f}", f"{output_dbm(fundamental):.3f}", f"{output_dbm(im3):.3f}",
                     f"{cascade.db20(fundamental / im3):.3f}"])
    return rows


def write_csv(path, header, rows):
    with path.open("w", newline="") as output:
        writer = csv.writer(output)
        writer.writerow(header)
        writer.writerows(rows)


def main(arguments):
    if len(arguments) != 3:
        raise cascade.ModelError("usage: python3 -m model.sweeps RUN/model.json OUTPUT_FOLDER")
    source, folder = Path(arguments[1]), Path(arguments[2])
    if not source.is_file():
        raise cascade.ModelError(f"{source}: no such file")
    record = json.loads(source.read_text())
    results = channel.evaluate(record["blocks"], record["band"])
    folder.mkdir(parents=True, exist_ok=True)
    corner = record.get("corner", "")
    print(f"make sweeps: model records from {source} (corner {corner}), computed by the model, not simulated")

    # Output against input power
    rows = []
    summary = {}
    for state in ("hg", "lg"):
        state_rows, point_dbm, small_db = compression_rows(record, state)
        rows += state_rows
        summary[state] = (point_dbm, small_db)
    write_csv(folder / "model_pout_pin.csv",
              ["state", "p_in_dbm", "if_amplitude_mv", "p_out_10k_dbm", "gain_db", "linear_p_out_10k_dbm", "point"], rows)

    # IM3 against input power
    rows = im3_rows(record, "hg") + im3_rows(record, "lg")
    write_csv(folder / "model_im3.csv", ["state", "p_in_dbm", "fundamental_10k_dbm", "im3_10k_dbm", "fundamental_over_im3_db"], rows)

    # Noise floor
    floor = results["noise_floor_20mhz_dbm"]
    write_csv(folder / "model_noise_floor.csv",
              ["state", "nf_db", "bandwidth_hz", "input_floor_dbm", "ip1db_lg_dbm", "dr_20mhz_db"],
              [["hg", f"{results['nf_db']:.3f}", f"{channel.BANDWIDTH_HZ:.0f}", f"{floor:.3f}",
                f"{results['ip1db_lg_dbm']:.3f}", f"{results['dr_20mhz_db']:.3f}"]])

    for state, name in (("hg", "high gain"), ("lg", "low gain")):
        point_dbm, small_db = summary[state]
        print(f"model, {name}: gain {small_db:.2f} dB, 1 dB point {point_dbm:.2f} dBm on the cascaded curves "
              f"({results[f'ip1db_{state}_dbm']:.2f} dBm cascaded as amplitudes), IIP3 {results[f'iip3_{state}_dbm']:.2f} dBm")
    print(f"model: noise figure {results['nf_db']:.2f} dB (estimate), floor in 20 MHz {floor:.2f} dBm, "
          f"dynamic range {results['dr_20mhz_db']:.2f} dB")
    print(f"make sweeps: wrote {folder}/model_pout_pin.csv, model_im3.csv and model_noise_floor.csv")


if __name__ == "__main__":
    run_command(main, "model.sweeps", (cascade.ModelError, KeyError, ValueError, OSError))
