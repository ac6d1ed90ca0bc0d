# ----------------------------------------------------------------------------
# post.py  figures from the benches' tables
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

from . import bits, isi, noise, tau
from .waves import MeasureError, read_table, sample, worst

CODE_PINS = ["code0", "code1", "code2", "code3", "code4"]


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise MeasureError("SIGNOFF_VDD is not set")
    return float(value)


def code_at(table, at, vdd):
    levels = [float(sample(table["time"], table[pin], at)[0]) for pin in CODE_PINS]
    return sum(int(level > vdd / 2) << index for index, level in enumerate(levels))


# -- dc ----------------------------------------------------------------------
def dc(folder, vdd, wave="dc_wave.txt"):
    table = read_table(folder / wave, ["time", "clk", "q", "done", "vin"] + CODE_PINS)
    count = bits.SETTLE_BITS + bits.AVERAGE_BITS
    stream = bits.bits_after(table["time"], table["clk"], table["q"], table["done"], vdd, count)
    vin_fs = float(table["vin"][-1])
    error = bits.dc_error_pct(stream, vin_fs)
    return {
        "err_pct": error,
        "average_fs": vin_fs + error / 100.0,
        "ones": int(stream[bits.SETTLE_BITS:].sum()),
        "code": code_at(table, table["time"][-1], vdd),
    }


# -- tau -----------------------------------------------------------------------
TAU_COLUMNS = ["time", "dsw", "x1p", "x1n", "vga", "vgb", "dacp", "dacn", "vcm"]
TAU2_COLUMNS = ["rst2", "x2p", "x2n", "vg2a", "vg2b", "clk"]


def search_windows(table, vdd):
    """The five trials' dsw windows, the verify window (integrator 2
    released) and the dsw windows inside it; no verify or not five trials
    fails."""
    time = table["time"]
    released = tau.pulses(time, vdd - table["rst2"], vdd)
    if not released:
        raise MeasureError("integrator 2 is never released: no verify window")
    verify_start, verify_end = released[0]
    windows = tau.pulses(time, table["dsw"], vdd)
    calibration = [window for window in windows if window[1] < verify_start]
    verify = [window for window in windows if verify_start - 5e-9 <= window[0] < verify_end]
    if len(calibration) != 5:
        raise MeasureError(f"{len(calibration)} calibration windows before verify, 5 expected")
    if not verify:
        raise MeasureError("no dsw window in verify")
    return calibration, (verify_start, verify_end), verify


def tau_full(folder, vdd):
    table = read_table(folder / "tau_wave.txt", TAU_COLUMNS + TAU2_COLUMNS + CODE_PINS)
    time = table["time"]
    calibration, (verify_start, verify_end), verify = search_windows(table, vdd)
    start, stop = verify[0]
    tau1 = tau.integrator1(table, start, stop)
    tau2 = tau.integrator2(table, verify_start + 10e-9, verify_end - 10e-9)

    # x1 at each decision: one period after dsw opens
    period = stop - start
    decisions = np.array([fall + period - 2e-9 for _, fall in calibration])
    common = 0.5 * (sample(time, table["x1p"], decisions) + sample(time, table["x1n"], decisions))
    common_error = common - sample(time, table["vcm"], decisions)
    rise = sample(time, table["x1p"], stop)[0] - sample(time, table["x1p"], start)[0]
    return {
        "err1_pct": tau.error_pct(tau1, tau.TAU1_NOMINAL),
        "err2_pct": tau.error_pct(tau2, tau.TAU2_NOMINAL),
        "code": code_at(table, verify_start, vdd),
        "x1cm_mv": 1e3 * worst(common_error),
        "x1p_rise_mv": 1e3 * float(rise),
    }


def tau_nominal(folder, vdd):
    table = read_table(folder / "tau_nom_wave.txt", TAU_COLUMNS)
    windows = tau.pulses(table["time"], table["dsw"], vdd)
    if len(windows) != 1:
        raise MeasureError(f"{len(windows)} dsw windows, one expected")
    start, stop = windows[0]
    return {"err1_pct": tau.error_pct(tau.integrator1(table, start, stop), tau.TAU1_NOMINAL)}


# -- noise ---------------------------------------------------------------------
def noise_figure(folder, vdd):
    table = read_table(folder / "noise_spectrum.txt", ["frequency", "inoise_spectrum"])
    figures = {"vn_uv": 1e6 * noise.integrated_rms(table["frequency"], table["inoise_spectrum"])}
    shares, _ = noise.breakdown(folder / "noise_parts.txt")
    figures.update({f"vn_{group}_uv": 1e6 * value for group, value in shares.items()})
    return figures


# -- dac_isi ---------------------------------------------------------------------
def dac_isi(folder, vdd):
    return {"skew_ps": isi.skew_ps(folder / "dac_isi_wave.txt", vdd)}


def startup(folder, vdd):
    """dc's figures after a supply ramp (startup.sp)."""
    return dc(folder, vdd, "startup_wave.txt")


BENCHES = {"dc": dc, "startup": startup, "tau": tau_full, "tau_nom": tau_nominal, "noise": noise_figure, "dac_isi": dac_isi}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m hutchloop.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[0]](run_folder(), supply())
    except MeasureError as error:
        print(f"post {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
