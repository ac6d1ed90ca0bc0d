# ----------------------------------------------------------------------------
# modelbench.py  the model benches: block simulations, then the model
# ----------------------------------------------------------------------------
# Run by signoff once a corner, in $SIGNOFF_DIR, with the corner's models in
# $SIGNOFF_HEADER and the cells in $SIGNOFF_NETLIST, as one of two parts:
#   python3 -m hutchloop.modelbench sndr    (bench model)
#   python3 -m hutchloop.modelbench match   (bench model_match)
# Every figure comes from the part's own simulations; nothing is read from
# another bench's results. Both parts run the block simulations:
#   model_integ  both integrators at the calibrated code: AC transfers and
#                DC sweeps
#   dac          clock edge to the DAC's crossing at 1, 10 and 100 mV
#   cmp_lag      the preamplifier's tracking lag
#   sumrc        the summing node's RC
#   noise        integrator 1's input-referred noise density
# and each takes the code from whole-circuit runs beside them:
#   sndr   one tau run, calibration and verify only (18.5 us), for the code.
#          It prints the code, tau1_rc_pct and tau2_rc_pct (the fitted
#          integrators against 2T and 3T), sndr_db (the signal and noise
#          powers of eight 2^15-bit records at -6 dBFS averaged, Hann
#          window, 10 kHz) and sndr_worst_db (the worst record).
#   match  three dc runs side by side, calibrating, then converting +FS/2,
#          -FS/2 and 0.3 FS: the code of the first and the circuit's
#          averages. It prints the codes, the model's and the circuit's
#          averages and match_pct (worst of the three inputs, %FS).
# Each part writes model_blocks.json, and exits non-zero when a simulation or
# a measurement fails.
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import bits, model, post
from .waves import MeasureError, crossings, read_table

ROOT = Path(__file__).resolve().parent.parent
DC_LEVELS = {"dc_p": 0.5, "dc_n": -0.5, "dc_m": 0.3}   # run folder: input in FS
DONE_EDGE = 46                 # the rising clock edge on which done rises
OVERDRIVES = [1e-3, 10e-3, 100e-3]
R_IN = 38.2e3             # Rin = Rdac
FIT_TOLERANCE = 0.05        # largest |log ratio| or phase (rad) of fit to AC
FIT_TOLERANCE_2 = 0.25      # integrator 2: its errors reach the input divided by integrator 1's gain
FIT_TOP = 5e6               # Hz: twice the clock; the loop sees little above
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


# -- decks ---------------------------------------------------------------------
def inline(text, seen=()):
    """The project's own includes ($ROOT/...) written out in place, $ROOT
    resolved in every line: ngspice reads $ROOT in an include's path but not
    inside a model's string (the FSM's d_cosim names its compiled RTL so)."""
    lines = []
    for line in text.splitlines():
        match = re.match(r"\s*\.include\s+\$ROOT/(\S+)\s*$", line, re.I)
        if match:
            path = ROOT / match.group(1)
            if path in seen:
                raise MeasureError(f"{path} includes itself")
            if not path.is_file():
                raise MeasureError(f"{path}: no such file")
            lines.append(f"* -- {match.group(1)} --")
            lines.extend(inline(path.read_text(), seen + (path,)))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def compose(deck, folder, name, params=None):
    """A runnable copy of a bench deck: its title, the corner's header and cells,
    then its body with the project's includes written out and the named
    .param values replaced."""
    params = dict(params or {})
    lines = (ROOT / deck).read_text().splitlines()
    body = []
    for line in inline("\n".join(lines[1:])):
        if line.lower().startswith(".param"):
            for key in list(params):
                pattern = re.compile(rf"(\b{re.escape(key)}\s*=\s*)([^\s]+)")
                if pattern.search(line):
                    line = pattern.sub(lambda m: m.group(1) + f"{params[key]:.10g}", line)
                    params.pop(key)
        body.append(line)
    if params:
        raise MeasureError(f"{deck} has no .param {', '.join(params)}")
    body = [cosim_links(line, folder) for line in body]
    header = [lines[0],
              f".include {os.environ['SIGNOFF_HEADER']}",
              f".include {os.environ['SIGNOFF_NETLIST']}"]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(header + body) + "\n")
    return path


def cosim_links(line, folder):
    """A d_cosim model's files as links in the run folder, named in lower case.

    ngspice lower-cases a model's strings, so a project path with a capital
    letter (as mktemp gives) names no file; signoff links the compiled RTL
    into each run folder for the same reason."""
    if "sim_args" not in line.lower():
        return line

    def link(match):
        target = Path(match.group(1))
        if not target.is_file():
            raise MeasureError(f"{target}: no such file for d_cosim")
        name = f"cosim_{target.name.lower()}"
        (folder / name).unlink(missing_ok=True)
        (folder / name).symlink_to(target)
        return f'"./{name}"'

    return re.sub(r'"(/[^"]+)"', link, line)


def start(deck, folder, name, params=None):
    path = compose(deck, folder, name, params)
    log = open(folder / f"{name}.log", "w")
    return subprocess.Popen(["ngspice", "-b", str(path)], cwd=folder, stdout=log,
                            stderr=subprocess.STDOUT), folder / f"{name}.log"


def finish(job, limit_s=3600):
    process, log = job
    try:
        status = process.wait(timeout=limit_s)
    except subprocess.TimeoutExpired:
        process.kill()
        raise MeasureError(f"{log.name}: no end after {limit_s} s") from None
    text = log.read_text()
    if status != 0 or re.search(r"^\s*(Error|ERROR)\b|simulation\(s\) aborted|doAnalyses: TRAN", text, re.M):
        raise MeasureError(f"{log.name}: ngspice failed (exit {status})")
    return text


def run(deck, folder, name, params=None):
    return finish(start(deck, folder, name, params))


def printed(text, name):
    """The value of 'name = number' in an ngspice log; one and only one."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
    if len(found) != 1:
        raise MeasureError(f"{name} printed {len(found)} times, once needed")
    value = float(found[0])
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


# -- whole circuit ----------------------------------------------------------------
def circuit_dc(folder, vdd, level):
    """Code after calibration and the circuit's average of bits 33 to 160 at a
    DC input of level FS, from one run of the dc deck."""
    table = read_table(folder / "dc_wave.txt",
                       ["time", "clk", "q", "done", "vin", "code0", "code1", "code2", "code3", "code4"])
    per = bits.SETTLE_BITS + bits.AVERAGE_BITS
    done = crossings(table["time"], table["done"], vdd / 2, +1)
    if done.size == 0 or abs(done[0] / model.PERIOD - DONE_EDGE) > 0.5:
        raise MeasureError(f"{folder.name}: done does not rise on clock edge {DONE_EDGE}")
    if np.max(np.abs(table["vin"] - level)) > 1e-6:
        raise MeasureError(f"{folder.name}: the input is not {level} FS")
    stream = bits.bits_after(table["time"], table["clk"], table["q"], table["done"], vdd, per)
    average = bits.sinc2_average(stream[bits.SETTLE_BITS:])
    return post.code_at(table, table["time"][-1], vdd), average


def calibrated_code(folder, vdd):
    """Code after calibration from one run of the tau deck: code0 to code4 at
    the end of the verify window, which follows the search's five trials."""
    table = read_table(folder / "tau_wave.txt", ["time", "dsw", "rst2"] + post.CODE_PINS)
    _, (_, verify_end), _ = post.search_windows(table, vdd)
    return post.code_at(table, verify_end, vdd)


# -- fits ----------------------------------------------------------------------------
def integrator_response(freq, tau, w, pole, k, slope, other=None):
    """x/u of integrator 1's equations alone (states x, y, g), other being 1/tau
    of the second resistor into its virtual ground."""
    p = model.Params(tau_in=tau, tau_dac=1 / other if other else 1e9, w1=w, p1=pole, k1=k,
                     slope1=slope)
    a, b = model.system(p)
    a, b = a[:3, :3], b[:3, 0]
    return np.array([np.linalg.solve(2j * np.pi * f * np.eye(3) - a, b)[0] for f in freq])


def fit_integrator(freq, measured, slope, tau_guess, other=None, tolerance=None):
    """tau, the OTA's unity-gain frequency and second pole, the virtual
    ground's capacitance ratio and the OTA's small-signal 1/gain, from an AC
    transfer x/u over 1 kHz to 10 MHz. slope starts the search."""
    keep = (freq >= 1e3) & (freq <= FIT_TOP)
    f, h = freq[keep], measured[keep]
    if f.size < 20:
        raise MeasureError(f"the AC sweep does not span 1 kHz to {FIT_TOP:g} Hz")

    def error(x):
        r = integrator_response(f, *np.exp(x[:3]), x[3], math.exp(x[4]), other) / h
        return np.concatenate([np.log(np.abs(r)), np.angle(r)])

    start_x = [math.log(tau_guess), math.log(2 * math.pi * 30e6), math.log(2 * math.pi * 60e6),
               0.05, math.log(slope)]
    fit = least_squares(error, start_x, bounds=([-30, 10, 10, 0.0, -20], [0, 25, 25, 5.0, 0]))
    worst = float(np.max(np.abs(fit.fun)))
    if not fit.success or worst > (tolerance or FIT_TOLERANCE):
        raise MeasureError(f"the integrator fit misses its AC transfer by {worst:.3g}")
    tau, w, pole = np.exp(fit.x[:3])
    return float(tau), float(w), float(pole), float(fit.x[3]), math.exp(fit.x[4])


def dc_table(x, h, slope):
    """h(x) of a DC sweep, scaled so that its slope at 0 is the small-signal one:
    the sweep's feedback resistor loads the OTA more than the loop does, and
    its shape, not its gain, is what the sweep adds."""
    x, h = np.asarray(x, dtype=float), np.asarray(h, dtype=float)
    order = np.argsort(x)
    x, h = x[order], h[order]
    if x.size < 10 or not x[0] < 0 < x[-1] or np.any(np.diff(x) <= 0):
        raise MeasureError("the DC sweep does not cross zero output in rising steps")
    near = np.abs(x) <= 0.1 * max(-x[0], x[-1])
    if near.sum() < 3:
        raise MeasureError("the DC sweep has too few points near zero output")
    sweep_slope = np.polyfit(x[near], h[near], 1)[0]
    if sweep_slope <= 0:
        raise MeasureError("the DC sweep's OTA gain is not positive")
    return [float(v) for v in x], [float(v) for v in h * slope / sweep_slope]


def summing_weights(freq, ac):
    """a1 and a2 of s = a2 x2 - a1 x1: each half of the summing network over its
    integrator's output, 1 kHz to 100 kHz, where its RC is not seen."""
    band = (freq >= 1e3) & (freq <= 100e3)
    if band.sum() < 5:
        raise MeasureError("the AC sweep does not span 1 kHz to 100 kHz")
    a1 = -np.median((ac["s1"][band] / ac["x1"][band]).real)
    a2 = np.median((ac["s2"][band] / ac["x2"][band]).real)
    return float(a1), float(a2)


def complex_columns(path, names):
    table = read_table(path, ["frequency"] + [f"{n}_{part}" for n in names for part in ("re", "im")])
    return table["frequency"], {n: table[f"{n}_re"] + 1j * table[f"{n}_im"] for n in names}


def worst_mismatch_pct(model_averages, circuit_averages):
    """The largest |model - circuit| of paired averages, in %FS."""
    if len(model_averages) != len(circuit_averages) or not model_averages:
        raise MeasureError("model and circuit averages do not pair up")
    return 100 * max(abs(a - b) for a, b in zip(model_averages, circuit_averages))


# -- the bench -------------------------------------------------------------------
def beside_whole_circuit(folder, runs):
    """The feedback blocks, run in turn while the whole-circuit runs (folder:
    deck and .params) go side by side, each in a folder of its own; returns
    the blocks' figures once every run has ended."""
    (folder / ".spiceinit").write_text(SPICEINIT)
    jobs = []
    try:
        for name, (deck, params) in runs.items():
            (folder / name).mkdir(exist_ok=True)
            (folder / name / ".spiceinit").write_text(SPICEINIT)
            jobs.append(start(deck, folder / name, Path(deck).stem, params))
        timing = feedback_blocks(folder)
        for job in jobs:
            finish(job)
    except BaseException:
        for job in jobs:
            job[0].kill()
        raise
    return timing


def feedback_blocks(folder):
    """The DAC's delays, the preamplifier's lag, the summing node's RC and the
    input-referred noise: every block of the loop but the integrators."""
    (folder / ".spiceinit").write_text(SPICEINIT)
    delays = {}
    ron = 0.0
    for ov in OVERDRIVES:
        text = run("benches/dac.sp", folder, f"dac_{ov * 1e3:g}mv", {"overdrive": ov})
        delay = printed(text, "delay_ns") * 1e-9
        skew = printed(text, "skew_ps") * 1e-12
        rise, fall = (delay, delay - skew) if skew >= 0 else (delay + skew, delay)
        delays[ov] = (rise, fall)
        ron = max(ron, printed(text, "ron_ohm"))
    lag = printed(run("benches/cmp_lag.sp", folder, "cmp_lag"), "lag_ns") * 1e-9
    rc = printed(run("benches/sumrc.sp", folder, "sumrc"), "rc_ns") * 1e-9
    run("benches/noise.sp", folder, "noise")
    spectrum = read_table(folder / "noise_spectrum.txt", ["frequency", "inoise_spectrum"])
    return {"delays": delays, "ron": ron, "lag": lag, "rc": rc, "noise": spectrum}


def integrator_blocks(folder, code, timing):
    """Both integrators at the calibrated code, fitted, with the other blocks'
    figures: the model's parameters."""
    bits_of = {f"c{i}": float((code >> i) & 1) for i in range(5)}
    run("benches/model_integ.sp", folder, "model_integ", bits_of)
    sweep = read_table(folder / "dc_sweep.txt", ["v-sweep", "x1", "g1", "x2", "g2"])
    freq, ac_in = complex_columns(folder / "ac_in.txt", ["x1", "x2", "s1", "s2"])
    _, ac_dac = complex_columns(folder / "ac_dac.txt", ["x1"])
    slope1 = abs(np.polyfit(sweep["x1"], sweep["g1"], 1)[0])
    slope2 = abs(np.polyfit(sweep["x2"], sweep["g2"], 1)[0])
    # The deck's DAC drive is dacp - dacn; integrator 1's vga takes dacn, so
    # the model's d is its negative. tau_in is read with the DAC resistor at
    # its nominal value, tau_dac with the fitted input resistor, then tau_in
    # again with the fitted DAC resistor.
    tau_in = fit_integrator(freq, ac_in["x1"], slope1, 2 * model.PERIOD, 1 / (2 * model.PERIOD))[0]
    tau_dac = fit_integrator(freq, -ac_dac["x1"], slope1, 2 * model.PERIOD, 1 / tau_in)[0]
    tau_in, w1, p1, k1, slope1 = fit_integrator(freq, ac_in["x1"], slope1, tau_in, 1 / tau_dac)
    tau2, w2, p2, k2, slope2 = fit_integrator(freq, ac_in["x2"] / ac_in["x1"], slope2, 3 * model.PERIOD,
                                              tolerance=FIT_TOLERANCE_2)
    h1_x, h1_v = dc_table(sweep["x1"], sweep["g1"], slope1)
    h2_x, h2_v = dc_table(sweep["x2"], sweep["g2"], slope2)
    a1, a2 = summing_weights(freq, ac_in)

    # the DAC's output devices add to Rdac
    tau_dac *= (R_IN + timing["ron"]) / R_IN
    delays = timing["delays"]
    spectrum = timing["noise"]
    return model.Params(
        tau_in=tau_in, tau_dac=tau_dac, tau2=tau2, w1=w1, w2=w2, p1=p1, p2=p2, k1=k1, k2=k2,
        slope1=slope1, slope2=slope2, h1_x=h1_x, h1_v=h1_v, h2_x=h2_x, h2_v=h2_v, a1=a1, a2=a2,
        tau_s=timing["rc"], tau_p=timing["lag"] / math.log(2),
        delay_ov=OVERDRIVES,
        delay_rise=[delays[ov][0] for ov in OVERDRIVES],
        delay_fall=[delays[ov][1] for ov in OVERDRIVES],
        noise_f=[float(f) for f in spectrum["frequency"]],
        noise_v=[float(v) for v in spectrum["inoise_spectrum"]])


def model_params(folder, code, timing):
    """The model's parameters at the code, as written to model_blocks.json
    and read back (hutchloop/sweeps.py reads the same table)."""
    model.write_table(integrator_blocks(folder, code, timing), folder / "model_blocks.json")
    return model.read_table(folder / "model_blocks.json")


def sndr_part(folder, vdd, seed):
    """The code from one tau run, the blocks at it, then the model's SNDR."""
    timing = beside_whole_circuit(folder, {"tau": ("benches/tau.sp", None)})
    code = calibrated_code(folder / "tau", vdd)
    params = model_params(folder, code, timing)
    sndr, worst, stream = model.sndr_averaged(params, 0.5, model.TONE_BIN, seed)
    np.savetxt(folder / "model_bits.txt", stream, fmt="%d")
    return [f"code = {code}",
            f"tau1_rc_pct = {100 * (params.tau_in / (2 * model.PERIOD) - 1):.4g}",
            f"tau2_rc_pct = {100 * (params.tau2 / (3 * model.PERIOD) - 1):.4g}",
            f"sndr_db = {sndr:.4g}",
            f"sndr_worst_db = {worst:.4g}"]


def match_part(folder, vdd, seed):
    """Three dc runs, the blocks at the first one's code, then the model's DC
    averages against the circuit's."""
    runs = {name: ("benches/dc.sp", {"vin_fs": level}) for name, level in DC_LEVELS.items()}
    timing = beside_whole_circuit(folder, runs)
    codes, circuit = zip(*(circuit_dc(folder / name, vdd, level) for name, level in DC_LEVELS.items()))
    params = model_params(folder, codes[0], timing)
    averages = model.dc_averages(params, list(DC_LEVELS.values()), seed)
    match = worst_mismatch_pct(averages, list(circuit))
    # the model takes the code of the first run; the others are shown beside it
    runs_codes = ", ".join(f"{v:+g} FS: {c}" for v, c in zip(DC_LEVELS.values(), codes))
    lines = [f"code = {codes[0]}", f"codes of the runs at {runs_codes}"]
    lines += [f"average at {level:+g} FS: model {a:.6f}, circuit {b:.6f}"
              for level, a, b in zip(DC_LEVELS.values(), averages, circuit)]
    return lines + [f"match_pct = {match:.4g}"]


PARTS = {"sndr": sndr_part, "match": match_part}


def main(argv):
    if len(argv) != 1 or argv[0] not in PARTS:
        print(f"usage: python3 -m hutchloop.modelbench {{{'|'.join(PARTS)}}}", file=sys.stderr)
        return 2
    part = argv[0]
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not Path(os.environ[name]).is_file():
                raise MeasureError(f"{name} names no file")
    except (KeyError, ValueError, MeasureError) as error:
        print(f"model {part}: the bench's environment is incomplete: {error}", file=sys.stderr)
        return 2
    try:
        lines = PARTS[part](folder, vdd, seed)
    except MeasureError as error:
        print(f"model {part}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
