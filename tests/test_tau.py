# ----------------------------------------------------------------------------
# test_tau.py  time constants from ramps and integrals
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from hutchloop import tau
from hutchloop.waves import MeasureError, worst

PERIOD = 390.625e-9


def ramp_table(tau1, swap=False, offset=0.0):
    time = np.linspace(0, 3 * PERIOD, 3001)
    start, stop = PERIOD, 2 * PERIOD
    drive = 0.9
    x1 = np.clip(time - start, 0, stop - start) * drive / tau1
    dacp, dacn = (0.3, 1.2) if swap else (1.2, 0.3)
    return {
        "time": time,
        "x1p": 0.75 + x1 / 2 + offset,
        "x1n": 0.75 - x1 / 2 + offset,
        "vga": np.full_like(time, 0.75),
        "vgb": np.full_like(time, 0.75),
        "dacp": np.full_like(time, dacp),
        "dacn": np.full_like(time, dacn),
    }, start, stop


def test_ramp_gives_known_tau():
    table, start, stop = ramp_table(781.25e-9)
    assert tau.integrator1(table, start, stop) == pytest.approx(781.25e-9, rel=1e-6)


def test_ramp_error_in_percent():
    table, start, stop = ramp_table(1.03 * 781.25e-9)
    measured = tau.integrator1(table, start, stop)
    assert tau.error_pct(measured, tau.TAU1_NOMINAL) == pytest.approx(3.0, abs=1e-4)


def test_common_mode_does_not_enter():
    table, start, stop = ramp_table(781.25e-9, offset=0.05)
    assert tau.integrator1(table, start, stop) == pytest.approx(781.25e-9, rel=1e-6)


def test_swapped_dac_is_a_sign_error():
    table, start, stop = ramp_table(781.25e-9, swap=True)
    with pytest.raises(MeasureError):
        tau.integrator1(table, start, stop)


def test_integral_gives_known_tau2():
    time = np.linspace(0, 2e-6, 4001)
    x1 = -0.2 * np.minimum(time / 1e-6, 1.0)
    tau2 = 1171.875e-9
    area = np.concatenate([[0.0], np.cumsum(0.5 * (x1[1:] + x1[:-1]) * np.diff(time))])
    table = {
        "time": time, "x1p": x1 / 2, "x1n": -x1 / 2, "x2p": -area / tau2 / 2, "x2n": area / tau2 / 2,
        "vg2a": np.zeros_like(time), "vg2b": np.zeros_like(time),
    }
    assert tau.integrator2(table, 0.1e-6, 1.9e-6) == pytest.approx(tau2, rel=1e-4)


def test_integral_counts_the_steps_at_the_window_ends():
    # 40 ns points, the window's ends 17 ns and 29 ns off them: leaving out the
    # partial steps would read tau2 about 2.6% low
    time = np.arange(0, 2e-6 + 1e-12, 40e-9)
    x1 = np.full_like(time, -0.2)
    tau2 = 1171.875e-9
    x2 = -(-0.2) * time / tau2
    table = {
        "time": time, "x1p": x1 / 2, "x1n": -x1 / 2, "x2p": x2 / 2, "x2n": -x2 / 2,
        "vg2a": np.zeros_like(time), "vg2b": np.zeros_like(time),
    }
    assert tau.integrator2(table, 0.217e-6, 1.771e-6) == pytest.approx(tau2, rel=1e-6)


def test_short_or_empty_window_fails():
    table, start, stop = ramp_table(781.25e-9)
    with pytest.raises(MeasureError):
        tau.integrator1(table, stop, start)
    with pytest.raises(MeasureError):
        tau.integrator1(table, start, start + 1e-12)


def test_pulses_pair_rises_with_falls():
    time = np.linspace(0, 10, 10001)
    wave = np.where(((time > 1) & (time < 2)) | ((time > 5) & (time < 8)), 1.8, 0.0)
    pairs = tau.pulses(time, wave, 1.8)
    assert len(pairs) == 2
    assert pairs[0] == pytest.approx((1.0, 2.0), abs=2e-3)
    assert pairs[1] == pytest.approx((5.0, 8.0), abs=2e-3)


def test_worst_keeps_sign_in_either_order():
    assert worst([1.0, -3.0, 2.0]) == -3.0
    assert worst([2.0, -3.0, 1.0]) == -3.0
    assert worst([-1.0, 3.0]) == 3.0
    assert worst([3.0, -1.0]) == 3.0
    with pytest.raises(MeasureError):
        worst([])
