# ----------------------------------------------------------------------------
# isi.py  even-order charge per transition from the dac_isi bench
# ----------------------------------------------------------------------------
# Copies a and ai read the patterns 1010... and 0101..., b and bi 1100... and
# 0011.... Each pair's x1 are mirror images through an ideal path, so the sums
# x1(a) + x1(ai) and x1(b) + x1(bi) keep only even-order errors; a holds twice
# the transitions of b. A transition late by d moves x1 by -d (s_new - s_old),
# so the charge that every transition carries whatever its direction is that
# of a rise-fall skew (rising delay less falling delay) of
#
#   skew = -E / (dN |s|),  E = (sum_a - sum_b) / 2,  dN = (N_a - N_b) / 2,
#
# with |s| the slope of x1 while the bit holds.
import numpy as np

from .waves import MeasureError, crossings, read_table, sample

PERIOD = 390.625e-9
RELEASE_PERIODS = 5.5         # integrator 1's reset ends on this falling edge
COPIES = ("a", "ai", "b", "bi")


def transitions(time, wave, level, start, stop):
    count = 0
    for direction in (+1, -1):
        edges = crossings(time, wave, level, direction)
        count += int(((edges > start) & (edges < stop)).sum())
    return count


def skew_from_table(table, vdd):
    """Equivalent rise-fall skew (s) of the even-order charge per transition."""
    time = table["time"]
    half = vdd / 2
    falls = crossings(time, table["clk"], half, -1)
    falls = falls[falls > (RELEASE_PERIODS + 0.5) * PERIOD]
    if falls.size < 9:
        raise MeasureError("fewer than 9 falling clock edges after the release")
    start, stop = falls[0], falls[-1]
    x = {c: sample(time, table[f"x1_{c}"], np.array([start, stop])) for c in COPIES}
    count = {c: transitions(time, table[f"q_{c}"], half, start, stop) for c in COPIES}
    change = {c: x[c][1] - x[c][0] for c in COPIES}
    even = ((change["a"] + change["ai"]) - (change["b"] + change["bi"])) / 2
    extra = ((count["a"] + count["ai"]) - (count["b"] + count["bi"])) / 2
    if extra <= 0:
        raise MeasureError("pattern a holds no more transitions than pattern b")
    steps = np.abs(np.diff(sample(time, table["x1_b"], falls)))
    slope = float(np.median(steps[steps > 0.5 * steps.max()])) / PERIOD
    if not slope > 0:
        raise MeasureError("x1 does not ramp in pattern b")
    return -even / (extra * slope)


def skew_ps(path, vdd):
    names = ["time", "clk"] + [f"x1_{c}" for c in COPIES] + [f"q_{c}" for c in COPIES]
    return 1e12 * skew_from_table(read_table(path, names), vdd)
