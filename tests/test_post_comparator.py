import numpy as np
import pytest

from postrun import assert_failed, run_post, write_wrdata

TIME = np.arange(0, 850e-9 + 1e-12, 1e-9)

# The ramp climbs from -8 mV at 50 ns by 0.02 mV a nanosecond, so it crosses 0 mV at 450 ns
RAMP = np.where(TIME < 50e-9, -8.0, -8.0 + 2e7 * (TIME - 50e-9))


def make_comparator(folder, t_rise, threshold=0.6, columns=("v(out)", "v(vin_mv)")):
    (folder / "comparator.txt").write_text(f"t_start = 50e-9\nthreshold = {threshold}\n")
    out = np.where(TIME < t_rise, 0.0, 1.2)
    out[(TIME > 10e-9) & (TIME < 12e-9)] = 1.2
    write_wrdata(folder / "comparator.dat", {"time": TIME, columns[0]: out, columns[1]: RAMP})


@pytest.mark.parametrize("t_rise, offset", [(525.5e-9, 1.5), (375.5e-9, -1.5)])
def test_post_comparator(tmp_path, t_rise, offset):
    # A start-up glitch at 10 ns comes before t_start and is skipped
    make_comparator(tmp_path, t_rise)
    code, figures, stderr = run_post("comparator", tmp_path)
    assert code == 0, stderr
    assert figures["offset_mv"] == pytest.approx(offset, abs=0.03)


def test_post_comparator_failures(tmp_path):
    assert_failed(*run_post("comparator", tmp_path), "offset_mv")
    make_comparator(tmp_path, 2e-6)
    assert_failed(*run_post("comparator", tmp_path), "offset_mv")
    make_comparator(tmp_path, 525.5e-9, columns=("v(out)", "v(ramp)"))
    assert_failed(*run_post("comparator", tmp_path), "offset_mv")
    make_comparator(tmp_path, 525.5e-9)
    (tmp_path / "comparator.txt").write_text("t_start = 50e-9\nthreshold = half\n")
    assert_failed(*run_post("comparator", tmp_path), "offset_mv")
