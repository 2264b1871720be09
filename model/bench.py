"""The model bench: block simulations at one corner, the cascade model, and the whole channel's gain to check it."""

import json
import math
import os
import re
import resource
import subprocess
import sys
import time
import warnings
from pathlib import Path

import numpy as np

from measure import datafile
from model import blocks, cascade, channel

ROOT = Path(__file__).resolve().parents[1]
TEMPLATES = ROOT / "benches" / "model"
WRAPPER = ROOT / "spice" / "agc_ctrl_cosim.spice"
VVP = ROOT / "build" / "agc_ctrl.vvp"

DECKS = ("lna_ac", "mixer_tran", "mixer_noise", "lna_noise", "lna_compression", "channel_gain")
TOKENS = ("$SIGNOFF_HEADER", "$SIGNOFF_NETLIST", "$MODEL_PARAMS", "$COSIM_WRAPPER", "$ROOT")

# Lines of an ngspice log that void a run. A failed control statement shows as a checkvalid warning.
FAILURES = re.compile(r"^\s*error|timestep too small|simulation\(s\) aborted|checkvalid|mismatched xspice|cannot open|not found",
                      re.IGNORECASE | re.MULTILINE)

NOTES = (
    "every figure of this bench but transistor_cg_hg_db is the Python cascade model's or a block simulation's",
    "transistor_cg_hg_db is the whole channel's transient, controller in the loop, mode 01",
    "nf_db and mixer_noise_nv are estimates: ngspice has no periodic noise analysis, so the mixer's noise is "
    "read at 40 MHz with the LO held static at each phase and referred to the tank by the conversion gain",
    "the mixer's gain is taken at 5.54 GHz and held flat over the band for least_cg_hg_db",
)


class BenchError(Exception):
    pass


def environment_path(name):
    text = os.environ.get(name)
    if not text:
        raise BenchError(f"{name} is not set")
    path = Path(text)
    if not path.exists():
        raise BenchError(f"{name} names {path}, which does not exist")
    return path


def render(template, tokens):
    text = template.read_text()
    for token in TOKENS:
        if token in text:
            if token not in tokens:
                raise BenchError(f"{template.name} uses {token}, which this bench does not supply")
            text = text.replace(token, str(tokens[token]))
    return text


def cosim_wrapper(folder):
    """The controller wrapper with its vvp linked into the run folder.

    ngspice lowers the case of a sim_args path, so the vvp is named relative to the folder.
    """
    if not VVP.is_file():
        raise BenchError(f"{VVP} is missing; compile rtl/agc_ctrl.sv with iverilog first (make build)")
    link = folder / VVP.name
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(VVP)
    text = WRAPPER.read_text()
    target = f"$ROOT/build/{VVP.name}"
    if target not in text:
        raise BenchError(f"{WRAPPER.name} no longer names {target}")
    wrapper = folder / WRAPPER.name
    wrapper.write_text(text.replace(target, f"./{VVP.name}"))
    return wrapper


def run_deck(name, folder, tokens):
    """Run one deck in the folder and return its CPU time in seconds."""
    deck = folder / f"{name}.sp"
    deck.write_text(render(TEMPLATES / f"{name}.sp", tokens))
    log = folder / f"{name}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with log.open("w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode} on {deck.name} (see {log})")
    failure = FAILURES.search(text)
    if failure:
        line = text[text.rfind("\n", 0, failure.start()) + 1:text.find("\n", failure.end())].strip()
        raise BenchError(f"{deck.name}: {line!r} (see {log})")
    return cpu


def write_params(folder, **params):
    path = folder / "model_params.spice"
    path.write_text("".join(f".param {name}={value:.9g}\n" for name, value in params.items()))
    return path


def block_simulations(folder, header, netlist):
    """Run every deck, and return the block figures, the curves for the records and each deck's CPU time."""
    tokens = {"$SIGNOFF_HEADER": header, "$SIGNOFF_NETLIST": netlist, "$ROOT": ROOT}
    cpu = {}

    # LNA over frequency, and the tank's DC level for the mixer's drive
    cpu["lna_ac"] = run_deck("lna_ac", folder, tokens)
    frequencies, lna_gains, tank_dc = blocks.lna_ac(folder)
    at_gain = blocks.grid_index(frequencies, blocks.F_GAIN_HZ)
    at_noise = blocks.grid_index(frequencies, blocks.F_NOISE_HZ)

    # Mixer and buffer
    tokens["$MODEL_PARAMS"] = write_params(folder, tank_dc=tank_dc)
    cpu["mixer_tran"] = run_deck("mixer_tran", folder, tokens)
    (tank_levels, if_levels), lo_gate = blocks.mixer_compression(folder)
    mixer_gains = blocks.gains_db(tank_levels, if_levels)
    mixer_cg_db = mixer_gains[0]

    tokens["$MODEL_PARAMS"] = write_params(folder, tank_dc=tank_dc, lo_gate_amp=lo_gate)
    cpu["mixer_noise"] = run_deck("mixer_noise", folder, tokens)
    output_noise = blocks.mixer_output_noise(folder)
    mixer_density = float(np.mean(output_noise)) / cascade.from_db20(mixer_cg_db) ** 2

    # LNA noise and compression
    cpu["lna_noise"] = run_deck("lna_noise", folder, tokens)
    lna_factor = blocks.lna_noise_factor(folder)
    cpu["lna_compression"] = run_deck("lna_compression", folder, tokens)
    lna_curves = blocks.lna_compression(folder)

    figures = {
        "tank_dc_v": tank_dc,
        "lo_gate_mv": lo_gate * 1e3,
        "lna_gain_hg_db": float(lna_gains["hg"][blocks.GAIN_CODE][at_gain]),
        "lna_gain_lg_db": float(lna_gains["lg"][blocks.GAIN_CODE][at_gain]),
        "lna_gain_noise_db": float(lna_gains["hg"][blocks.GAIN_CODE][at_noise]),
        "lna_nf_db": cascade.factor_to_db(lna_factor),
        "mixer_cg_db": mixer_cg_db,
        "mixer_out_noise_nv": math.sqrt(float(np.mean(output_noise))) * 1e9,
        "mixer_noise_nv": math.sqrt(mixer_density) * 1e9,
        "mixer_ip1db_mv": cascade.compression_point(tank_levels, mixer_gains) * 1e3,
        "mixer_iip3_mv": cascade.intercept_from_compression(tank_levels, mixer_gains) * 1e3,
    }
    figures["lna_step_db"] = figures["lna_gain_hg_db"] - figures["lna_gain_lg_db"]
    curves = {"mixer": {"tank_v": list(tank_levels), "if_v": list(if_levels)}}
    for state, (inputs, tank) in lna_curves.items():
        gains = blocks.gains_db(inputs, tank)
        figures[f"lna_ip1db_{state}_dbm"] = cascade.amplitude_to_dbm(cascade.compression_point(inputs, gains))
        figures[f"lna_iip3_{state}_dbm"] = cascade.amplitude_to_dbm(cascade.intercept_from_compression(inputs, gains))
        curves[f"lna_{state}"] = {"input_v": list(inputs), "tank_v": list(tank)}

    band = {
        "frequencies_ghz": [float(f) / 1e9 for f in frequencies],
        "lna_hg_db": {str(code): [float(g) for g in lna_gains["hg"][code]] for code in blocks.CODES},
        "lna_lg_db": {str(code): [float(g) for g in lna_gains["lg"][code]] for code in blocks.CODES},
    }
    return figures, band, curves, cpu, tokens


def main():
    started = time.time()
    folder = environment_path("SIGNOFF_DIR")
    header = environment_path("SIGNOFF_HEADER")
    netlist = environment_path("SIGNOFF_NETLIST")
    for note in NOTES:
        print(f"note: {note}", flush=True)

    figures, band, curves, cpu, tokens = block_simulations(folder, header, netlist)
    results = channel.evaluate(figures, band)

    # the whole channel, to check the model
    tokens["$COSIM_WRAPPER"] = cosim_wrapper(folder)
    cpu["channel_gain"] = run_deck("channel_gain", folder, tokens)
    transistor_db = blocks.channel_gain(folder)
    error_db = channel.agreement_db(results["cg_hg_db"], transistor_db)

    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "blocks": figures,
        "model": results,
        "transistor": {"cg_hg_db": transistor_db},
        "cg_error_db": error_db,
        "band": band,
        "curves": curves,
        "cpu_s": cpu,
    }
    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")

    printed = dict(figures)
    printed.update(results)
    printed["transistor_cg_hg_db"] = transistor_db
    printed["cg_error_db"] = error_db
    for name, value in printed.items():
        print(f"{name} = {cascade.number(value, name):.6g}", flush=True)
    for name, seconds in cpu.items():
        print(f"note: deck {name} took {seconds:.1f} s of CPU", flush=True)
    print(f"note: the bench took {time.time() - started:.0f} s of wall time", flush=True)


if __name__ == "__main__":
    try:
        with warnings.catch_warnings(), np.errstate(divide="raise", over="raise", invalid="raise"):
            warnings.simplefilter("error")
            main()
    except Exception as error:
        message = " ".join(f"{type(error).__name__}: {error}".split())
        print(f"error: model.bench: {message}", file=sys.stderr, flush=True)
        sys.exit(1)
