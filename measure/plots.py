"""Generates the datasheet's plots in doc/ from the benches' own run folders.

python3 -m measure.plots --s11 RUN --p1db RUN --adapt RUN --model RUN [--out doc] [--run TEXT]

Each RUN is a run folder of that bench (the one that holds its run.log). The
PNG files it writes are generated, and each says in its title which run made it.
"""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure import datafile, post_p1db, post_s11, signal  # noqa: E402

CODES = (3, 2, 1, 0)
STATE_NAMES = {"hg": "high gain", "lg": "low gain"}
SIZE = (6.4, 3.6)
DPI = 90


def _save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


COLOURS = {3: "tab:blue", 2: "tab:green", 1: "tab:orange", 0: "tab:red"}

# Set by main from --run: which run made the data, and whether schematic or extracted
SOURCE = {"text": ""}


def _source(folder):
    return SOURCE["text"] or f"run folder {Path(folder).name}"


# S11 in each band code

def s11_plot(folder, path):
    folder = Path(folder)
    figure, axes = plt.subplots(figsize=SIZE)
    for code in CODES:
        for state, style in (("hg", "-"), ("lg", "--")):
            frequency, s11 = post_s11.read_s11(folder / f"s11_code{code}_{state}.dat")
            axes.plot(frequency / 1e9, signal.s_db(s11), style, color=COLOURS[code], linewidth=0.6,
                      label=f"code {code}, {STATE_NAMES[state]}")
            band = post_s11.in_band(frequency, code)
            axes.plot(frequency[band] / 1e9, signal.s_db(s11[band]), style, color=COLOURS[code], linewidth=2.2)
    axes.axhline(-8, color="black", linewidth=0.8)
    axes.set_xlim(5.0, 6.0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("S11 (dB, 100 ohm)")
    axes.set_title(f"S11 in each band code, thick where the code covers the band\n{_source(folder)}", fontsize=8)
    axes.legend(fontsize=6, ncol=2)
    return _save(figure, path)


# Output against input power

def compression_curves(folder):
    folder = Path(folder)
    settings = datafile.read_settings(folder / "p1db_settings.txt", ("f_if_hz", "t_settle"))
    runs = post_p1db.read_runs(folder / "p1db.txt")
    curves = {}
    for state, listed in runs.items():
        powers, gains = [], []
        for index, power in listed:
            vectors = datafile.read_wrdata(folder / f"p1db_{state}_{index}.dat", ("v(if_p)", "v(if_n)"))
            v_if = vectors["v(if_p)"] - vectors["v(if_n)"]
            amplitude = signal.tone_amplitude(vectors.scale, v_if, settings["f_if_hz"], settings["t_settle"])
            powers.append(power)
            gains.append(signal.conversion_gain_db(amplitude, power))
        order = np.argsort(powers)
        curves[state] = (np.asarray(powers)[order], np.asarray(gains)[order])
    return curves


def p1db_plot(folder, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for state, (powers, gains) in compression_curves(folder).items():
        line, = axes.plot(powers, powers + gains, "o-", markersize=3, label=STATE_NAMES[state])
        axes.plot(powers, powers + gains[0], ":", color=line.get_color(), linewidth=0.8)
        point = signal.p1db(powers, gains)
        axes.plot([point], [point + gains[0] - 1], "x", color="black")
        axes.annotate(f"{point:.1f} dBm", (point, point + gains[0] - 1), fontsize=7,
                      textcoords="offset points", xytext=(4, -10))
    axes.set_xlabel("available input power (dBm)")
    axes.set_ylabel("IF output (dBm, 100 ohm reference)")
    axes.set_title(f"Output against input power, 1 dB points marked, tt\n{_source(folder)}", fontsize=8)
    axes.legend(fontsize=7)
    return _save(figure, path)


# Adaptation step

def adapt_plot(folder, path):
    folder = Path(folder)
    settings = datafile.read_settings(folder / "adapt.txt", ("t_step", "threshold"))
    vectors = datafile.read_wrdata(folder / "adapt.dat", ("v(gain_state)", "v(xdut.cmp)"))
    t = vectors.scale * 1e9
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(t, vectors["v(xdut.cmp)"], linewidth=0.6, label="comparator output")
    axes.plot(t, vectors["v(gain_state)"], linewidth=1.6, label="gain_state")
    axes.axvline(settings["t_step"] * 1e9, color="black", linewidth=0.8)
    axes.annotate("-50 to -15 dBm", (settings["t_step"] * 1e9, 0.5), fontsize=7,
                  textcoords="offset points", xytext=(4, 0))
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("V")
    axes.set_title(f"Adaptation in automatic mode, tt\n{_source(folder)}", fontsize=8)
    axes.legend(fontsize=7)
    return _save(figure, path)


# Conversion gain over the band, from the model's block figures

def read_model(folder):
    path = Path(folder) / "model.json"
    text = "\n".join(datafile.read_lines(path))
    try:
        return json.loads(text)
    except json.JSONDecodeError as error:
        raise datafile.DataError(f"{path}: not JSON ({error})") from None


def gain_band_plot(folder, path):
    model = read_model(folder)
    try:
        band = model["band"]
        frequency = np.asarray(band["frequencies_ghz"], dtype=float)
        mixer_db = float(model["blocks"]["mixer_cg_db"])
        lna = {state: band[f"lna_{state}_db"] for state in ("hg", "lg")}
    except (KeyError, TypeError, ValueError) as error:
        raise datafile.DataError(f"{folder}/model.json: no band sweep or mixer gain ({error!r})") from None
    hz = frequency * 1e9

    figure, axes = plt.subplots(figsize=SIZE)
    for code in CODES:
        covered = post_s11.in_band(hz, code)
        for state, style in (("hg", "-"), ("lg", "--")):
            gain = np.asarray(lna[state].get(str(code), []), dtype=float) + mixer_db
            if gain.shape != frequency.shape:
                raise datafile.DataError(f"code {code}, {state}: {gain.size} gains for {frequency.size} frequencies")
            axes.plot(frequency, gain, style, color=COLOURS[code], linewidth=0.6,
                      label=f"code {code}, {STATE_NAMES[state]}")
            axes.plot(frequency[covered], gain[covered], style, color=COLOURS[code], linewidth=2.2)
    axes.axhline(14, color="black", linewidth=0.8)
    axes.set_xlabel("RF frequency (GHz), IF 40 MHz")
    axes.set_ylabel("conversion gain (dB)")
    axes.set_title(f"Conversion gain in each band code, model from block simulations\n{_source(folder)}",
                   fontsize=8)
    axes.legend(fontsize=6, ncol=2)
    return _save(figure, path)


PLOTS = {
    "s11": (s11_plot, "s11.png"),
    "p1db": (p1db_plot, "compression.png"),
    "adapt": (adapt_plot, "adaptation.png"),
    "model": (gain_band_plot, "gain_band.png"),
}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="datasheet plots from the benches' run folders")
    for name in PLOTS:
        parser.add_argument(f"--{name}", type=Path, help=f"run folder of the {name} bench")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("--run", default="", help="the run that made the data, for the titles")
    options = parser.parse_args(arguments)
    SOURCE["text"] = options.run
    chosen = [name for name in PLOTS if getattr(options, name)]
    if not chosen:
        parser.error("name at least one run folder")
    try:
        for name in chosen:
            function, filename = PLOTS[name]
            print(function(getattr(options, name), options.out / filename))
    except (datafile.DataError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
