# ----------------------------------------------------------------------------
# tau.py  integrator time constants from the calibration window
# ----------------------------------------------------------------------------
import numpy as np

from .waves import MeasureError, crossings, sample

TAU1_NOMINAL = 781.25e-9
TAU2_NOMINAL = 1171.875e-9
EDGE_GUARD = 0.2


def tau_from_ramp(time, x, drive, start, stop):
    """tau of an integrator dx/dt = drive / tau, fitted over the middle of [start, stop].

    x is the output less its virtual-ground difference and drive the voltage across
    the resistors, both differential. The outer 20% at each end is left out, so the
    switch edges do not enter the slope."""
    if not stop > start:
        raise MeasureError("the window ends before it starts")
    span = stop - start
    inside = window(time, start + EDGE_GUARD * span, stop - EDGE_GUARD * span)
    slope = np.polyfit(time[inside], x[inside], 1)[0]
    return positive_ratio(float(np.mean(drive[inside])), slope)


def tau_from_integral(time, x, drive, start, stop):
    """tau of dx/dt = drive / tau from the integral of drive over [start, stop].

    The window's ends fall between time points: the drive is interpolated there, so
    that the partial steps at both ends count (8 ns steps would otherwise leave up
    to 16 ns of a 956 ns verify window out)."""
    inside = window(time, start, stop)
    t = np.concatenate([[start], time[inside], [stop]])
    d = np.concatenate([sample(time, drive, start), drive[inside], sample(time, drive, stop)])
    area = float(np.sum(0.5 * (d[1:] + d[:-1]) * np.diff(t)))
    rise = float(sample(time, x, stop)[0] - sample(time, x, start)[0])
    return positive_ratio(area, rise)


def window(time, start, stop):
    """Mask of the samples in [start, stop]; fewer than five fail."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 5:
        raise MeasureError("fewer than five points inside the window")
    return inside


def positive_ratio(drive, change):
    """drive over change as a time constant; zero or a wrong sign fails."""
    if drive == 0 or change == 0:
        raise MeasureError("no change in the window")
    tau = drive / change
    if tau <= 0:
        raise MeasureError("the output runs against its drive: a sign is wrong")
    return tau


def error_pct(tau, nominal):
    return 100.0 * (tau / nominal - 1.0)


def pulses(time, wave, vdd):
    """(rise, fall) times of every whole high pulse of a logic wave."""
    rises = crossings(time, wave, vdd / 2, +1)
    falls = crossings(time, wave, vdd / 2, -1)
    pairs = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            pairs.append((float(rise), float(later[0])))
    return pairs


def integrator1(table, start, stop):
    """tau1 from integrator 1's ramp: d(x1 - vgd)/dt = (dacp - dacn + vgd) / tau1."""
    vgd = table["vga"] - table["vgb"]
    x = table["x1p"] - table["x1n"] - vgd
    drive = table["dacp"] - table["dacn"] + vgd
    return tau_from_ramp(table["time"], x, drive, start, stop)


def integrator2(table, start, stop):
    """tau2 from integrator 2: d(x2 - vgd2)/dt = (vgd2 - x1) / tau2."""
    vgd = table["vg2a"] - table["vg2b"]
    x = table["x2p"] - table["x2n"] - vgd
    drive = vgd - (table["x1p"] - table["x1n"])
    return tau_from_integral(table["time"], x, drive, start, stop)
