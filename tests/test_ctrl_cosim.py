import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "ctrl_cosim_smoke.sp"
WRAPPER = ROOT / "spice" / "agc_ctrl_cosim.spice"
VVP = ROOT / "build" / "agc_ctrl.vvp"

# 2 synchroniser stages and 2 consecutive highs, one more if cmp meets an edge
ENTER_CYCLES = range(4, 6)

# the edge that sees the mode pins change, then the controller's stated latency
FORCE_CYCLES = 1 + int(re.search(r"MODE_LATENCY\s*=\s*(\d+)", (ROOT / "rtl" / "agc_ctrl.sv").read_text())[1])


def figure(log, name):
    match = re.search(rf"^{name} = (\d+)\s*$", log, re.M)
    assert match, f"no {name} in the ngspice output:\n{log[-3000:]}"
    return int(match[1])


def test_ctrl_cosim_smoke(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert VVP.is_file(), f"{VVP} is missing, compile rtl/agc_ctrl.sv with iverilog first"

    # local copies
    # ngspice lowers the case of a sim_args path, so the vvp is linked into the
    # run folder and named relative to it.
    (tmp_path / VVP.name).symlink_to(VVP)
    wrapper = WRAPPER.read_text().replace("$ROOT", str(ROOT)).replace(str(VVP), f"./{VVP.name}")
    (tmp_path / WRAPPER.name).write_text(wrapper)
    deck = DECK.read_text().replace("$ROOT", str(ROOT)).replace(str(WRAPPER), WRAPPER.name)
    (tmp_path / DECK.name).write_text(deck)

    # run
    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=tmp_path,
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (tmp_path / "ngspice.log").write_text(log)

    # A vvp that fails to load leaves d_cosim with no ports, which ngspice
    # reports as a warning only.
    assert "mismatched XSPICE/co-simulator" not in log, log[-3000:]
    assert figure(log, "enter_cycles") in ENTER_CYCLES
    assert figure(log, "force_cycles") == FORCE_CYCLES
