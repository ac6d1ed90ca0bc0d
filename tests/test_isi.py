# ----------------------------------------------------------------------------
# test_isi.py  charge per transition on synthetic integrator waves
# ----------------------------------------------------------------------------
import numpy as np
import pytest
from scipy.signal import lfilter

from hutchloop import isi
from hutchloop.waves import MeasureError

T = isi.PERIOD
VDD = 1.8
SLOPE = 0.9 / (2 * T)           # V/s of x1 while a bit holds
STEPS = 3125                    # time points a period: 0.125 ns
DT = T / STEPS


def pattern(name, count):
    base = {"a": [1, 0], "ai": [0, 1], "b": [1, 1, 0, 0], "bi": [0, 0, 1, 1]}[name]
    return [base[k % len(base)] for k in range(count)]


def wave(bits, rise, fall, leak, time):
    """x1 of an integrator whose bit k holds from its rising edge (plus the
    transition's delay) until the next, released mid-period before bit 0."""
    release = isi.RELEASE_PERIODS * T
    level = np.zeros_like(time)
    for k, bit in enumerate(bits):
        edge = (k + 6) * T
        previous = bits[k - 1] if k else 1 - bit
        delay = (rise if bit else fall) if bit != previous else 0.0
        level[time >= edge + delay] = 1.0 if bit else -1.0
    level[(time < 6 * T) & (time >= release)] = 1.0 if bits[0] else -1.0
    level[time < release] = 0.0
    dt = time[1] - time[0]
    x = lfilter([dt * SLOPE], [1.0, -(1.0 - leak * dt)], level)
    return x, np.where(level > 0, VDD, 0.0)


def table(rise, fall, leak=1e3):
    time = np.arange(38 * STEPS + 1) * (T / STEPS)
    out = {"time": time, "clk": np.where((time % T) < T / 2, VDD, 0.0)}
    for name in isi.COPIES:
        out[f"x1_{name}"], out[f"q_{name}"] = wave(pattern(name, 32), rise, fall, leak, time)
    return out


@pytest.mark.parametrize("rise, fall", [(12 * DT, 11 * DT), (11 * DT, 12 * DT), (11 * DT, 11 * DT)])
def test_skew_of_late_rising_or_falling_transitions(rise, fall):
    assert isi.skew_from_table(table(rise, fall), VDD) == pytest.approx(rise - fall, abs=0.1 * DT)


def test_a_pure_delay_or_a_leak_reads_no_skew():
    assert abs(isi.skew_from_table(table(24 * DT, 24 * DT, leak=1e5), VDD)) < 0.1 * DT


def test_missing_column_or_short_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        isi.skew_ps(tmp_path / "none.txt", VDD)
    short = table(1e-9, 1e-9)
    keep = short["time"] < 8 * T
    with pytest.raises(MeasureError):
        isi.skew_from_table({k: v[keep] for k, v in short.items()}, VDD)
    (tmp_path / "cut.txt").write_text("time clk x1_a\n0 0 0\n1e-9 0 0\n2e-9 0 0\n")
    with pytest.raises(MeasureError):
        isi.skew_ps(tmp_path / "cut.txt", VDD)
