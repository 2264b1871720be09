"""Known-answer tests of the figures read after the controller's ORFS flow."""

import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ctrl_flow"
sys.path.insert(0, str(ROOT))

from measure import post_ctrl_flow  # noqa: E402
from measure.datafile import DataError  # noqa: E402
from postrun import assert_failed, run_post  # noqa: E402

FIGURES = ("route_violations", "setup_slack_ns", "hold_slack_ns", "power_uw")


@pytest.fixture
def run_folder(tmp_path):
    """A work folder laid out as run_flow.sh leaves it, holding the case excerpts."""
    flow = tmp_path / "orfs"
    for part, name in (("logs", "5_2_route.json"), ("reports", "6_finish.rpt")):
        folder = flow / part / post_ctrl_flow.FLOW_PATH
        folder.mkdir(parents=True)
        shutil.copy(CASES / name, folder / name)
    shutil.copy(CASES / "slack.txt", tmp_path / "slack.txt")
    return tmp_path


def route_json(folder):
    return folder / "orfs" / "logs" / post_ctrl_flow.FLOW_PATH / "5_2_route.json"


def finish_report(folder):
    return folder / "orfs" / "reports" / post_ctrl_flow.FLOW_PATH / "6_finish.rpt"


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# Known answers

def test_figures(run_folder):
    code, figures, stderr = run_post("ctrl_flow", run_folder)
    assert code == 0, stderr
    assert list(figures) == list(FIGURES)
    assert figures["route_violations"] == 5
    assert figures["setup_slack_ns"] == pytest.approx(2.7117)
    assert figures["hold_slack_ns"] == pytest.approx(-0.0993)
    assert figures["power_uw"] == pytest.approx(214)


def test_route_violations_add_drc_and_antenna(run_folder):
    path = route_json(run_folder)
    assert post_ctrl_flow.route_violations(path) == 5
    metrics = json.loads(path.read_text())
    metrics.update({post_ctrl_flow.DRC_ERRORS: 0, post_ctrl_flow.ANTENNA_NETS: 0})
    path.write_text(json.dumps(metrics))
    assert post_ctrl_flow.route_violations(path) == 0


def test_worst_slack_in_either_order(tmp_path):
    path = tmp_path / "slack.txt"
    lines = ["slow setup 1.5 a/D", "slow hold 0.30 b/D", "fast setup 2.5 a/D", "fast hold 0.05 b/D"]
    path.write_text("\n".join(lines) + "\n")
    assert post_ctrl_flow.worst_slacks(path) == pytest.approx((1.5, 0.05))
    path.write_text("\n".join(reversed(lines)) + "\n")
    assert post_ctrl_flow.worst_slacks(path) == pytest.approx((1.5, 0.05))
    swapped = ["slow setup 2.5 a/D", "slow hold 0.05 b/D", "fast setup 1.5 a/D", "fast hold 0.30 b/D"]
    path.write_text("\n".join(swapped) + "\n")
    assert post_ctrl_flow.worst_slacks(path) == pytest.approx((1.5, 0.05))


def test_power_at_each_corner(run_folder):
    path = finish_report(run_folder)
    assert post_ctrl_flow.corner_power(path) == pytest.approx({"slow": 1.40e-4, "fast": 2.14e-4})
    text = path.read_text()
    slow_total = "Total                  1.13e-04   2.72e-05   8.88e-08   1.40e-04 100.0%"
    fast_total = "Total                  1.73e-04   4.07e-05   5.53e-08   2.14e-04 100.0%"
    path.write_text(text.replace(slow_total, "SLOW").replace(fast_total, slow_total).replace("SLOW", fast_total))
    assert post_ctrl_flow.corner_power(path) == pytest.approx({"slow": 2.14e-4, "fast": 1.40e-4})
    code, figures, stderr = run_post("ctrl_flow", run_folder)
    assert code == 0, stderr
    assert figures["power_uw"] == pytest.approx(214)


# Missing and garbled inputs

@pytest.mark.parametrize("name", ["5_2_route.json", "6_finish.rpt", "slack.txt"])
def test_missing_file_fails(run_folder, name):
    path = {"5_2_route.json": route_json(run_folder), "6_finish.rpt": finish_report(run_folder),
            "slack.txt": run_folder / "slack.txt"}[name]
    path.unlink()
    assert_failed(*run_post("ctrl_flow", run_folder), "power_uw")


def test_missing_run_folder_fails(tmp_path):
    assert_failed(*run_post("ctrl_flow", tmp_path / "nowhere"), *FIGURES)


@pytest.mark.parametrize("key", [post_ctrl_flow.DRC_ERRORS, post_ctrl_flow.ANTENNA_NETS])
def test_route_count_missing_or_garbled(run_folder, key):
    path = route_json(run_folder)
    metrics = json.loads(path.read_text())
    for value in (None, "3", -1, 2.5, True):
        metrics[key] = value
        path.write_text(json.dumps(metrics))
        with pytest.raises(DataError):
            post_ctrl_flow.route_violations(path)
    del metrics[key]
    path.write_text(json.dumps(metrics))
    with pytest.raises(DataError):
        post_ctrl_flow.route_violations(path)
    path.write_text('{"detailedroute__route__drc_errors": 0,')
    with pytest.raises(DataError):
        post_ctrl_flow.route_violations(path)


def slack_file(folder):
    return folder / "slack.txt"


# file, reader, figures that must then be missing, and the edit that garbles the file
GARBLED = [
    (slack_file, post_ctrl_flow.worst_slacks, ("setup_slack_ns", "hold_slack_ns"), old, new)
    for old, new in (("fast hold -0.0993", "fast hold nan"), ("fast hold -0.0993", "fast hold"),
                     ("fast hold -0.0993", "typ hold -0.0993"), ("slow setup 2.7117", "slow hold 2.7117"))
] + [
    (finish_report, post_ctrl_flow.corner_power, ("power_uw",), old, new)
    for old, new in (("Corner: slow\n", ""),
                     ("Total                  1.73e-04   4.07e-05   5.53e-08   2.14e-04 100.0%",
                      "Total   1.73e-04   4.07e-05"),
                     ("2.14e-04 100.0%", "-nan 100.0%"), ("finish report_power\n", "finish report_energy\n"))
]


@pytest.mark.parametrize("locate, reader, missing, old, new", GARBLED)
def test_slack_or_power_garbled(run_folder, locate, reader, missing, old, new):
    edit(locate(run_folder), old, new)
    with pytest.raises(DataError):
        reader(locate(run_folder))
    assert_failed(*run_post("ctrl_flow", run_folder), *missing)


def test_empty_slack_file_fails(run_folder):
    (run_folder / "slack.txt").write_text("")
    with pytest.raises(DataError):
        post_ctrl_flow.worst_slacks(run_folder / "slack.txt")


def test_power_ignores_corners_of_timing_paths(run_folder):
    path = finish_report(run_folder)
    text = path.read_text()
    assert text.index("Corner: fast") < text.index("finish report_power")
    edit(path, "Corner: fast\nGroup", "Group")
    with pytest.raises(DataError):
        post_ctrl_flow.corner_power(path)
