# ----------------------------------------------------------------------------
# plots.py  the datasheet's curves, from a sign-off run and the model's output
# ----------------------------------------------------------------------------
"""Draw the datasheet's curves into doc/:

    python3 -m hutchloop.plots [--run build/signoff/hutchloop/spec] [--sweeps doc/sweeps.csv]

  spectrum.png    model output spectrum at -6 dBFS at the corner of lowest SNDR
                  (the model bench's bits, model_bits.txt, of that run)
  sndr_amp.png    SNDR against input amplitude (doc/sweeps.csv, make sweeps)
  tau_corner.png  time-constant error at each corner before and after calibration
                  (rows tau1_uncal, tau1 and tau2 of spec/values.csv)
  ota1_loop.png   OTA1's differential loop gain on the extracted leaves at the
                  corner of least phase margin (the ota1 bench's AC data)

A missing input fails: the command exits non-zero and draws nothing more.
"""

import argparse
import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import loopgain, model  # noqa: E402
from .results import read_values  # noqa: E402
from .waves import MeasureError  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
SIZE = (5.6, 3.4)


def at_corner(entries, corner):
    """The values of a row at one corner."""
    return [value for where, value, _ in entries if where == corner]


def worst_corner(rows, row, lowest=True):
    entries = rows.get(row)
    if not entries:
        raise MeasureError(f"row {row} has no values in the run")
    pick = min if lowest else max
    corner, _, _ = pick(entries, key=lambda e: e[1])
    return corner


def spectrum(run, rows, out):
    corner = worst_corner(rows, "sndr")
    bits_file = run / "model" / corner / "model_bits.txt"
    if not bits_file.is_file():
        raise MeasureError(f"{bits_file}: no such file")
    bits = np.loadtxt(bits_file)
    if bits.size != model.N_FFT:
        raise MeasureError(f"{bits_file}: {bits.size} bits, {model.N_FFT} needed")
    window = np.hanning(model.N_FFT + 1)[:-1]
    amplitude = np.abs(np.fft.rfft((2 * bits - 1) * window)) / (window.sum() / 2)
    freq = np.fft.rfftfreq(model.N_FFT, model.PERIOD)
    sndr = model.sndr_db(bits.astype(int), model.TONE_BIN)
    fig, ax = plt.subplots(figsize=SIZE)
    ax.semilogx(freq[1:], 20 * np.log10(amplitude[1:] + 1e-12), lw=0.6)
    ax.axvline(model.BAND, color="k", ls=":", lw=0.8)
    ax.set(xlabel="Frequency (Hz)", ylabel="dBFS", ylim=(-160, 5),
           title=f"Model output, -6 dBFS at {model.TONE_BIN / (model.N_FFT * model.PERIOD) / 1e3:.2f} kHz, "
                 f"{corner}: SNDR {sndr:.1f} dB")
    ax.grid(True, which="both", lw=0.3)
    fig.tight_layout()
    fig.savefig(out / "spectrum.png", dpi=110)
    plt.close(fig)


def sndr_amplitude(sweeps, out):
    if not sweeps.is_file():
        raise MeasureError(f"{sweeps}: no such file (make sweeps)")
    lines = [line for line in sweeps.read_text().splitlines() if not line.startswith("#")]
    curves = {}
    for record in csv.DictReader(lines):
        if record["sndr_db"]:
            key = (record["corner"], float(record["tone_hz"]))
            curves.setdefault(key, []).append((float(record["amplitude_dbfs"]), float(record["sndr_db"])))
    if not curves:
        raise MeasureError(f"{sweeps}: no points")
    fig, ax = plt.subplots(figsize=SIZE)
    for (corner, tone), points in sorted(curves.items()):
        level, sndr = zip(*points)
        ax.plot(level, sndr, marker=".", lw=0.8, label=f"{corner}, {tone / 1e3:.2f} kHz")
    ax.axhline(76, color="k", ls=":", lw=0.8)
    ax.set(xlabel="Input amplitude (dBFS)", ylabel="SNDR in 10 kHz (dB)",
           title="SNDR against input amplitude (model)")
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    fig.savefig(out / "sndr_amp.png", dpi=110)
    plt.close(fig)


def tau_corners(rows, out):
    series = (("tau1_uncal", "tau1 at code 11, before"), ("tau1", "tau1 after"), ("tau2", "tau2 after"))
    fig, ax = plt.subplots(figsize=SIZE)
    x = np.arange(len(CORNERS))
    for index, (row, label) in enumerate(series):
        entries = rows.get(row)
        if not entries:
            raise MeasureError(f"row {row} has no values in the run")
        for k, corner in enumerate(CORNERS):
            values = at_corner(entries, corner)
            if not values:
                raise MeasureError(f"row {row} has no value at {corner}")
            ax.plot([k + (index - 1) * 0.2] * len(values), values, "o", ms=4,
                    color=f"C{index}", label=label if k == 0 else None)
    ax.axhspan(-4, 4, color="0.9", zorder=0)
    ax.set_xticks(x, CORNERS)
    ax.set(ylabel="RC product error (%)", title="Integrators' RC products before and after calibration")
    ax.grid(True, axis="y", lw=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "tau_corner.png", dpi=110)
    plt.close(fig)


def ota1_loop(run, rows, out):
    corner = worst_corner(rows, "ota1_pm")
    folder = run / "ota1" / corner
    try:
        freq, loop = loopgain.mode_loop(folder, "dm")
    except (OSError, loopgain.LoopDataError) as error:
        raise MeasureError(f"{folder}: {error}") from None
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], 4.2), sharex=True)
    top.semilogx(freq, 20 * np.log10(np.abs(loop)), lw=0.9)
    top.axhline(0, color="k", lw=0.5)
    top.set(ylabel="|T| (dB)", title=f"OTA1 differential loop gain, extracted leaves, {corner}")
    bottom.semilogx(freq, np.degrees(np.unwrap(np.angle(loop))), lw=0.9)
    bottom.set(xlabel="Frequency (Hz)", ylabel="Phase (deg)")
    for axis in (top, bottom):
        axis.grid(True, which="both", lw=0.3)
    fig.tight_layout()
    fig.savefig(out / "ota1_loop.png", dpi=110)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", default="build/signoff/hutchloop/spec")
    parser.add_argument("--sweeps", default="doc/sweeps.csv")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    run, out = ROOT / args.run, ROOT / args.out
    try:
        rows = read_values(run / "values.csv")
        spectrum(run, rows, out)
        sndr_amplitude(ROOT / args.sweeps, out)
        tau_corners(rows, out)
        ota1_loop(run, rows, out)
    except MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
