"""The channel's figures in each gain state, from the block figures."""

import math

from model import cascade

BANDWIDTH_HZ = 20e6

BLOCK_FIGURES = (
    "lna_gain_hg_db", "lna_gain_lg_db", "lna_gain_noise_db", "lna_nf_db",
    "lna_ip1db_hg_dbm", "lna_ip1db_lg_dbm", "lna_iip3_hg_dbm", "lna_iip3_lg_dbm",
    "mixer_cg_db", "mixer_noise_nv", "mixer_ip1db_mv", "mixer_iip3_mv",
)


def block_figures(blocks):
    """Every block figure as a float; a missing, non-numeric or non-finite one raises ModelError."""
    if not isinstance(blocks, dict):
        raise cascade.ModelError("block figures must be a table of names and numbers")
    missing = [name for name in BLOCK_FIGURES if name not in blocks]
    if missing:
        raise cascade.ModelError(f"block figures {', '.join(missing)} are missing")
    return {name: cascade.number(blocks[name], name) for name in BLOCK_FIGURES}


def band_gains(band):
    """Frequencies (Hz) and the high-gain LNA gain by code, checked."""
    if not isinstance(band, dict) or "frequencies_ghz" not in band or "lna_hg_db" not in band:
        raise cascade.ModelError("the band sweep needs frequencies_ghz and lna_hg_db")
    frequencies = [cascade.number(value, "frequency") * 1e9 for value in band["frequencies_ghz"]]
    gains = {}
    for code, values in band["lna_hg_db"].items():
        gains[int(code)] = [cascade.number(value, f"LNA gain in code {code}") for value in values]
    return frequencies, gains


def state_figures(figures, state):
    """Conversion gain, input P1dB and IIP3 of one state."""
    lna_db = figures[f"lna_gain_{state}_db"]
    lna_gain = cascade.from_db20(lna_db)
    ip1db = cascade.cascade_input_point(
        cascade.dbm_to_amplitude(figures[f"lna_ip1db_{state}_dbm"]), lna_gain, figures["mixer_ip1db_mv"] * 1e-3)
    iip3 = cascade.cascade_input_point(
        cascade.dbm_to_amplitude(figures[f"lna_iip3_{state}_dbm"]), lna_gain, figures["mixer_iip3_mv"] * 1e-3)
    return {
        f"cg_{state}_db": cascade.channel_gain_db(lna_db, figures["mixer_cg_db"]),
        f"ip1db_{state}_dbm": cascade.amplitude_to_dbm(ip1db),
        f"iip3_{state}_dbm": cascade.amplitude_to_dbm(iip3),
    }


def noise_figure_db(figures):
    """High-gain noise figure at 5.5 GHz: the LNA's, and the mixer's input-referred noise against the source's at the tank."""
    emf_gain = cascade.from_db20(figures["lna_gain_noise_db"]) / 2.0
    mixer_density = (figures["mixer_noise_nv"] * 1e-9) ** 2
    factor = cascade.friis_factor(cascade.db_to_factor(figures["lna_nf_db"]), mixer_density, emf_gain)
    return cascade.factor_to_db(factor)


def evaluate(blocks, band):
    figures = block_figures(blocks)
    results = {}
    for state in ("hg", "lg"):
        results.update(state_figures(figures, state))
    results["nf_db"] = noise_figure_db(figures)
    results["noise_floor_20mhz_dbm"] = cascade.noise_floor_dbm(results["nf_db"], BANDWIDTH_HZ)
    results["dr_20mhz_db"] = cascade.dynamic_range_db(results["ip1db_lg_dbm"], results["nf_db"], BANDWIDTH_HZ)

    frequencies, gains = band_gains(band)
    least_db, least_hz = cascade.least_gain(frequencies, gains, figures["mixer_cg_db"])
    results["least_cg_hg_db"] = least_db
    results["least_cg_freq_ghz"] = least_hz / 1e9
    results["least_cg_code"] = cascade.band_code(least_hz)

    for name, value in results.items():
        if not math.isfinite(value):
            raise cascade.ModelError(f"{name} came out as {value}")
    return results


def agreement_db(model_db, transistor_db):
    return abs(cascade.number(model_db, "model gain") - cascade.number(transistor_db, "transistor gain"))
