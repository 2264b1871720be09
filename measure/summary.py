"""Picks named figures out of a signoff sim log and prints them one a line."""

import re
import sys

LABELS = {
    "cg_hg_db": ("conversion gain, high-gain state", "dB"),
    "cg_lg_db": ("conversion gain, low-gain state", "dB"),
    "if_freq_mhz": ("IF frequency", "MHz"),
    "power_hg_mw": ("supply power, high-gain state", "mW"),
}
FIGURE = re.compile(r"([A-Za-z_]\w*)=([-+0-9.eE]+)")


def figures(text):
    found = {}
    for line in text.splitlines():
        if ":" not in line:
            continue
        for name, value in FIGURE.findall(line.split(":", 1)[1]):
            found.setdefault(name, float(value))
    return found


def main(argv):
    if len(argv) < 3:
        print("usage: python3 -m measure.summary LOG FIGURE [FIGURE ...]", file=sys.stderr)
        return 2
    try:
        found = figures(open(argv[1]).read())
    except OSError as error:
        print(f"error: summary: {error}", file=sys.stderr)
        return 1
    missing = [name for name in argv[2:] if name not in found]
    for name in argv[2:]:
        if name in found:
            label, unit = LABELS.get(name, (name, ""))
            print(f"{label}: {found[name]:g} {unit}".rstrip())
    if missing:
        print(f"error: summary: {', '.join(missing)} not in {argv[1]}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
