"""Mode pins of the gain controller, in Icarus."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "agc_ctrl.sv"
BENCH = ROOT / "tests" / "cases" / "ctrl_modes_tb.sv"

AUTO, HIGH, LOW, HOLD = "00", "01", "10", "11"


def mode_latency():
    match = re.search(r"localparam\s+int\s+MODE_LATENCY\s*=\s*(\d+)\s*;", RTL.read_text())
    assert match, f"{RTL.name} states no MODE_LATENCY"
    return int(match[1])


@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    compiled = tmp_path_factory.mktemp("ctrl_modes") / "ctrl_modes.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(BENCH), str(RTL)],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    done = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0 and "done" in done.stdout.split(), done.stdout[-3000:] + done.stderr

    rows = []
    for line in done.stdout.splitlines():
        kind, *pairs = line.split()
        if kind in ("change", "glitch", "reset"):
            row = dict(pair.split("=") for pair in pairs)
            row.update(kind=kind, changes=int(row["changes"]), first_change=int(row["first_change"]),
                       first_bit=int(row["first_bit"]))
            rows.append(row)
    return rows


def changes_of(rows):
    found = [row for row in rows if row["kind"] == "change"]
    # 12 ordered pairs, each bit first, each comparator level
    assert len(found) == 48
    return found


def expected_end(row):
    return {AUTO: row["cmp"], HIGH: "0", LOW: "1", HOLD: row["start"]}[row["to"]]


def first_edge(row):
    """Edge index of the first edge after the last pin that moved: a one-bit change that goes first is
    complete before the straddled edge (-1), every other change before edge 0."""
    moved = [bit for bit in (0, 1) if row["from"][1 - bit] != row["to"][1 - bit]]
    return -1 if moved == [row["first_bit"]] else 0


def test_skewed_auto_to_hold_keeps_state(rows):
    for row in changes_of(rows):
        if (row["from"], row["to"]) == (AUTO, HOLD):
            assert (row["end"], row["changes"]) == (row["start"], 0), row


def test_every_change_ends_in_the_right_state(rows):
    for row in changes_of(rows):
        assert row["end"] == expected_end(row), row
        if row["to"] != AUTO:
            assert row["changes"] == (row["end"] != row["start"]), row


def test_one_edge_glitch_is_ignored(rows):
    glitches = [row for row in rows if row["kind"] == "glitch"]
    assert len(glitches) == 24
    for row in glitches:
        assert (row["end"], row["changes"]) == (row["start"], 0), row


def test_reset_with_pins_set(rows):
    # Until the first code is taken the reset state (high gain) is held, also against a high comparator
    resets = [row for row in rows if row["kind"] == "reset"]
    assert len(resets) == 8
    for row in resets:
        assert row["start"] == "0", row
        assert row["end"] == expected_end(row), row
        assert row["changes"] == (row["end"] != row["start"]), row
        if row["changes"]:
            assert row["first_change"] >= mode_latency(), row


def test_mode_latency(rows):
    latency = mode_latency()
    forced = 0
    for row in changes_of(rows):
        if row["changes"] == 0:
            continue
        edge = first_edge(row) + latency
        if row["to"] == AUTO:
            assert row["first_change"] >= edge, row
        else:
            assert row["first_change"] == edge, row
            forced += 1
    assert forced == 16
