# ----------------------------------------------------------------------------
# spectrum.py  statistics of short bit-stream spectra, circuit and model
# ----------------------------------------------------------------------------
# A 4096-bit record holds 16 bins in the band, so its in-band figure moves by
# about 3 dB with the input phase. It is set against the model's spread over
# input phases, and beside it stand figures that converge in 4096 bits: the
# harmonic levels and the noise in octave bands above the band.
import argparse
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import bits, model, modelbench
from .waves import MeasureError, crossings, read_table

PERIOD = model.PERIOD
BAND = model.BAND
RECORD_BITS = 4096
DC_BINS = 2                 # bin 0 and the Hann window's leak of DC into bin 1
SIGNAL_HALF_WIDTH = 2       # the tone's bin and two on each side
HARMONIC_HALF_WIDTH = 1
OCTAVES = ((20e3, 40e3), (40e3, 80e3), (80e3, 160e3), (160e3, 320e3))
HARMONICS = (2, 3)


# -- one record ------------------------------------------------------------------
def power_dbfs_scale(count):
    """The Hann window's scale: a sine of amplitude 1 sums to 1 over its bins."""
    window = np.hanning(count + 1)[:-1]
    return window, (window.sum() / 2) ** 2 * 1.5


def power_spectrum(record):
    """One-sided power a bin, in units of a full-scale sine's power."""
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or record.size < 64:
        raise MeasureError("a record of 64 samples or more is needed")
    if not np.all(np.isfinite(record)):
        raise MeasureError("the record holds nan or inf")
    window, scale = power_dbfs_scale(record.size)
    return np.abs(np.fft.rfft(record * window)) ** 2 / scale


def tone_bin(tone_hz, count):
    """The FFT bin of a tone; it must fall on a bin within the band."""
    exact = tone_hz * count * PERIOD
    nearest = int(round(exact))
    if abs(exact - nearest) > 1e-6:
        raise MeasureError(f"{tone_hz:g} Hz does not fall on a bin of {count} samples")
    if not 1 + SIGNAL_HALF_WIDTH <= nearest <= band_top(count) - SIGNAL_HALF_WIDTH:
        raise MeasureError(f"{tone_hz:g} Hz (bin {nearest}) is not inside the band")
    return nearest


def band_top(count, band=BAND):
    return int(band * count * PERIOD)


def db(value):
    if not value > 0:
        raise MeasureError("a power of zero has no level in dB")
    return 10 * math.log10(value)


def signal_and_noise(power, tone):
    """Signal power (the tone's bins) and in-band noise power (the rest of the
    band, DC's bins left out)."""
    top = band_top(len(power) * 2 - 2)
    signal_bins = range(tone - SIGNAL_HALF_WIDTH, tone + SIGNAL_HALF_WIDTH + 1)
    signal = float(power[signal_bins.start:signal_bins.stop].sum())
    band = [k for k in range(min(DC_BINS, signal_bins.start), top + 1) if k not in signal_bins]
    noise = float(power[band].sum())
    if noise <= 0 or signal <= 0:
        raise MeasureError("no signal or no noise in the band: not a modulator's record")
    return signal, noise


def stats(record, tone):
    """In-band SNDR, harmonic levels and octave-band noise of one record; q = 1 is +1."""
    power = power_spectrum(record)
    count = np.asarray(record).size
    signal, noise = signal_and_noise(power, tone)
    figures = {"sndr_db": db(signal / noise), "signal_dbfs": db(signal),
               "noise_dbfs": db(noise)}
    for order in HARMONICS:
        centre = order * tone
        if centre + HARMONIC_HALF_WIDTH >= power.size:
            raise MeasureError(f"harmonic {order} of bin {tone} lies past the record's top")
        level = power[centre - HARMONIC_HALF_WIDTH:centre + HARMONIC_HALF_WIDTH + 1].sum()
        figures[f"h{order}_dbc"] = db(level / signal)
        figures[f"h{order}_bin_dbc"] = db(power[centre] / signal)
    freq = np.arange(power.size) / (count * PERIOD)
    for low, high in OCTAVES:
        inside = (freq >= low) & (freq < high)
        if not inside.any():
            raise MeasureError(f"the record has no bin from {low:g} to {high:g} Hz")
        figures[f"band_{low / 1e3:g}k_dbfs"] = db(power[inside].sum())
    return figures


# -- records of several -----------------------------------------------------------
averaged_sndr = model.averaged_sndr


def spread(values):
    """Lowest, highest and mean of a figure over records."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to spread")
    return float(values.min()), float(values.max()), float(values.mean())


def as_record(stream):
    stream = np.asarray(stream)
    if not np.all((stream == 0) | (stream == 1)):
        raise MeasureError("bits must be 0 or 1")
    return 2.0 * stream - 1.0


# -- the circuit ---------------------------------------------------------------------
def circuit_bits(path, vdd, count=RECORD_BITS):
    """The last count bits of a spectrum run, read at clk's falling edges after done."""
    table = read_table(path, ["time", "clk", "q", "done"])
    done = crossings(table["time"], table["done"], vdd / 2, +1)
    if done.size == 0:
        raise MeasureError(f"{path}: done never rises, the calibration did not finish")
    falls = crossings(table["time"], table["clk"], vdd / 2, -1)
    available = int((falls > done[0]).sum())
    if available < count:
        raise MeasureError(f"{path}: {available} bits after done, {count} needed")
    stream = bits.bits_after(table["time"], table["clk"], table["q"], table["done"], vdd, available)
    return stream[-count:]


# -- the model -----------------------------------------------------------------------
class Tone:
    """amplitude_fs x FS x sin(2 pi f t + phase) from the run's start, as a
    function of time, for model.simulate."""

    def __init__(self, amplitude_fs, tone_hz, phase_deg, count, start_s=0.0):
        self.count = count
        self.amp = amplitude_fs * model.FS
        self.omega = 2 * math.pi * tone_hz
        self.phase = math.radians(phase_deg)
        self.start = start_s

    def __call__(self, t):
        return self.amp * math.sin(self.omega * (t + self.start) + self.phase)


def model_records(params, amplitude_fs, tone_hz, phases_deg, count=RECORD_BITS, warmup=64):
    """Noiseless model records, one an input phase, each the last count bits of
    warmup + count."""
    records = []
    for phase in phases_deg:
        stream = model.simulate(params, Tone(amplitude_fs, tone_hz, phase, warmup + count))
        records.append(stream[warmup:])
    return records


# -- the bench -----------------------------------------------------------------------
# Run by signoff once a corner, in $SIGNOFF_DIR: one whole-circuit run a tone
# (side by side, one core each), the model's block simulations at the code
# that the first run calibrated to, then the model over MODEL_PHASES input
# phases of each tone. It prints each figure as "name = number" and writes
# spectrum.json for the datasheet (hutchloop/spectrum_doc.py).
MODEL_PHASES = 16
AMPLITUDE_FS = 0.5


def code_of(path, vdd):
    table = read_table(path, ["time"] + [f"code{i}" for i in range(5)])
    return sum(int(table[f"code{i}"][-1] > vdd / 2) << i for i in range(5))


def figures_of(tag, circuit, models):
    """Printed figures of one tone: the circuit's, and the model's spread."""
    out = {f"{tag}_{name}": value for name, value in circuit.items()}
    for name in ("sndr_db", "h2_dbc", "h3_dbc", "h2_bin_dbc"):
        low, high, mean = spread([m[name] for m in models])
        out[f"{tag}_model_{name}_min"] = low
        out[f"{tag}_model_{name}_max"] = high
        out[f"{tag}_model_{name}_mean"] = mean
    for low, _ in OCTAVES:
        name = f"band_{low / 1e3:g}k_dbfs"
        out[f"{tag}_model_{name}_mean"] = spread([m[name] for m in models])[2]
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hutchloop.spectrum")
    parser.add_argument("--tone", type=float, action="append", required=True, help="Hz, on a bin")
    parser.add_argument("--phase", type=float, default=0.0, help="the circuit's input phase, degrees")
    parser.add_argument("--stop-us", type=float, default=1640.0)
    parser.add_argument("--bits", type=int, default=RECORD_BITS)
    parser.add_argument("--reuse", action="store_true",
                        help="analyse the waves already in the run folder, run no transient")
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not Path(os.environ[name]).is_file():
                raise MeasureError(f"{name} names no file")
        bins = [tone_bin(tone, args.bits) for tone in args.tone]
    except (KeyError, ValueError, MeasureError) as error:
        print(f"spectrum: cannot start: {error}", file=sys.stderr)
        return 2
    try:
        (folder / ".spiceinit").write_text(modelbench.SPICEINIT)
        jobs = {}
        for tone in [] if args.reuse else args.tone:
            run = folder / f"tone_{tone:g}"
            run.mkdir(exist_ok=True)
            (run / ".spiceinit").write_text(modelbench.SPICEINIT)
            jobs[tone] = modelbench.start("benches/spectrum.sp", run, "spectrum",
                                          {"tone_hz": tone, "phase_deg": args.phase, "stop_us": args.stop_us})
        try:
            timing = modelbench.feedback_blocks(folder)
            for job in jobs.values():
                modelbench.finish(job, limit_s=3 * 3600)
        except BaseException:
            for job in jobs.values():
                job[0].kill()
            raise
        waves = {tone: folder / f"tone_{tone:g}" / "spectrum_wave.txt" for tone in args.tone}
        code = code_of(waves[args.tone[0]], vdd)
        params = modelbench.integrator_blocks(folder, code, timing)
        model.write_table(params, folder / "model_blocks.json")
        phases = [k * 360.0 / MODEL_PHASES for k in range(MODEL_PHASES)]
        report = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "code": code, "phase_deg": args.phase,
                  "bits": args.bits, "tones": {}}
        printed = {"code": code}
        for tone, bin_ in zip(args.tone, bins):
            circuit = stats(as_record(circuit_bits(waves[tone], vdd, args.bits)), bin_)
            models = [stats(as_record(r), bin_)
                      for r in model_records(params, AMPLITUDE_FS, tone, phases, args.bits)]
            tag = f"t{tone:g}"
            printed.update(figures_of(tag, circuit, models))
            report["tones"][f"{tone:g}"] = {"bin": bin_, "circuit": circuit, "model": models,
                                           "model_phases_deg": phases}
    except MeasureError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    (folder / "spectrum.json").write_text(json.dumps(report, indent=1))
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
