# ----------------------------------------------------------------------------
# test_noise.py  integrated noise over the signal band
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from hutchloop.noise import breakdown, integrated_rms
from hutchloop.waves import MeasureError

FREQUENCY = np.geomspace(10, 20e3, 67)


def test_white_noise():
    density = np.full_like(FREQUENCY, 1e-6)
    assert integrated_rms(FREQUENCY, density) == pytest.approx(1e-6 * np.sqrt(10e3 - 20), rel=1e-3)


def test_flicker_noise():
    corner = 25e-9 ** 2 * 1e3
    density = np.sqrt(corner / FREQUENCY)
    expected = np.sqrt(corner * np.log(10e3 / 20))
    assert integrated_rms(FREQUENCY, density) == pytest.approx(expected, rel=5e-3)


def test_band_edges_count():
    density = np.where(FREQUENCY < 1e3, 0.0, 1e-6)
    assert integrated_rms(FREQUENCY, density) < 1e-6 * np.sqrt(10e3 - 900)


def test_bad_sweeps_fail():
    with pytest.raises(MeasureError):
        integrated_rms(np.geomspace(100, 20e3, 10), np.ones(10))
    with pytest.raises(MeasureError):
        integrated_rms(np.geomspace(10, 5e3, 10), np.ones(10))
    with pytest.raises(MeasureError):
        integrated_rms(FREQUENCY, -np.ones_like(FREQUENCY))
    with pytest.raises(MeasureError):
        integrated_rms(FREQUENCY, np.ones(3))
    with pytest.raises(MeasureError):
        integrated_rms(FREQUENCY[::-1], np.ones_like(FREQUENCY))


# -- shares of the band's noise --------------------------------------------------
def parts_file(tmp_path, total=5e-6):
    lines = [f"inoise_total = {total:e}",
             "inoise_total.m.xint1.xota.x5.msky130_fd_pr__pfet_01v8 = 2e-06",
             "inoise_total.m.xint1.xota.x5.msky130_fd_pr__pfet_01v8.1overf = 1.2e-06",
             "inoise_total.m.xint1.xota.x5.msky130_fd_pr__pfet_01v8.id = 1.6e-06",
             "inoise_total_r.xint1.xrc.x4.rbody = 4e-06",
             "inoise_total_r.xint1.xrc.x4.rbody_thermal = 4e-06",
             "inoise_total_r.xint1.xrc.x4.rbody_1overf = 0",
             "inoise_total_rsinp = 1e-06",
             "inoise_total_rsinp_thermal = 1e-06",
             "onoise_total = 3e-04"]
    path = tmp_path / "noise_parts.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_breakdown_groups_and_splits_flicker(tmp_path):
    total = (4e-6 ** 2 + 2e-6 ** 2 + 1e-6 ** 2) ** 0.5
    shares, printed_total = breakdown(parts_file(tmp_path, total))
    assert printed_total == pytest.approx(total)
    assert shares["rc1_resistors"] == pytest.approx(4e-6)
    assert shares["ota1_flicker"] == pytest.approx(1.2e-6)
    assert shares["ota1_mos"] == pytest.approx(1.6e-6)
    assert shares["other"] == pytest.approx(1e-6)
    assert shares["rc1_switches"] == 0.0


def test_breakdown_that_does_not_add_up_fails(tmp_path):
    with pytest.raises(MeasureError, match="add up"):
        breakdown(parts_file(tmp_path, total=10e-6))


def test_breakdown_without_its_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        breakdown(tmp_path / "none.txt")
    (tmp_path / "garbled.txt").write_text("inoise_total = abc\n")
    with pytest.raises(MeasureError, match="unreadable"):
        breakdown(tmp_path / "garbled.txt")
