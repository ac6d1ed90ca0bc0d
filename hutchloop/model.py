# ----------------------------------------------------------------------------
# model.py  the Hutch-Loop loop, written as its equations
# ----------------------------------------------------------------------------
# Differential voltages; R and C are one side's. With u the input, v = +-1 the
# bit (q = 1 is +1) and d = -v*vref the DAC's drive into integrator 1:
#
#   OTA1      y1' = -w1 (g1 + h1(x1)),  x1' = p1 (y1 - x1)
#   node vg1  (1 + k1) g1' = x1' + (u - g1)/tau_in + (d - g1)/tau_dac
#   OTA2      y2' = -w2 (g2 + h2(x2)),  x2' = p2 (y2 - x2)
#   node vg2  (1 + k2) g2' = x2' + (x1 - g2)/tau2
#   sumnet    s'  = (a2 x2 - a1 x1 - s)/tau_s
#   preamp    q'  = (s - q)/tau_p
#
# Each OTA has two poles: w is its unity-gain frequency and p its second
# pole (rad/s); h(x) is the input that holds output x at DC, so 1/h'(0) is
# its DC gain. k is the virtual ground's own capacitance over C. h(x) =
# h(0) + slope x + r(x): the constant and linear terms are part of the linear
# system, which is integrated exactly (matrix exponential) between events;
# the residual r(x), from a DC sweep, is held over sub-steps of a quarter of
# each piece. The comparator reads q at each rising clock edge; the DAC
# follows after the loop delay for that overdrive, rising and falling
# decisions apart, so their difference carries the DAC's charge error.
# Ideal integrators are w, p -> infinity, h = 0: x1 = -integral (u - v vref)/tau1.
import json
import math
from dataclasses import dataclass, field, asdict

import numpy as np
from scipy.linalg import expm

from .bits import SETTLE_BITS, AVERAGE_BITS, sinc2_average
from .waves import MeasureError

PERIOD = 390.625e-9
FS = 0.9                  # full scale, V differential peak (vrefp - vrefn)
BAND = 10e3               # signal band, Hz
N_FFT = 2 ** 15
WARMUP = 1024             # bits run before the FFT record
TONE_BIN = 41             # 3.20 kHz: an odd bin whose second and third harmonics fall in the band
RECORDS = 8                # records averaged for the SNDR figure
SUBSTEPS = 4              # nonlinear sub-steps in each piece of a period
IDEAL_W = 1e13            # rad/s: an OTA that no period can see
IDEAL_TAU = 1e-13         # s: a node that no period can see


@dataclass
class Params:
    """One corner's loop; every time in seconds, voltages differential."""
    tau_in: float = 2 * PERIOD        # Rin C1, source resistance included
    tau_dac: float = 2 * PERIOD       # (Rdac + DAC and reference resistance) C1
    tau2: float = 3 * PERIOD          # R2 C2
    w1: float = IDEAL_W               # OTA1 unity-gain frequency, rad/s
    w2: float = IDEAL_W
    p1: float = IDEAL_W               # OTA1 second pole, rad/s
    p2: float = IDEAL_W
    k1: float = 0.0
    k2: float = 0.0
    slope1: float = 0.0               # 1/(OTA1 DC gain), small-signal
    slope2: float = 0.0
    # h(x) from a DC sweep, its slope scaled to the small-signal one: points x, h
    h1_x: list = field(default_factory=list)
    h1_v: list = field(default_factory=list)
    h2_x: list = field(default_factory=list)
    h2_v: list = field(default_factory=list)
    a1: float = 1.0 / 3.0             # Rs2/(Rs1 + Rs2): x1's weight at the summing node
    a2: float = 2.0 / 3.0             # Rs1/(Rs1 + Rs2)
    tau_s: float = IDEAL_TAU
    tau_p: float = IDEAL_TAU
    vref: float = FS
    # loop delay, clock edge to the DAC's crossing, against |overdrive| (V)
    delay_ov: list = field(default_factory=lambda: [1e-3, 1e-1])
    delay_rise: list = field(default_factory=lambda: [0.0, 0.0])
    delay_fall: list = field(default_factory=lambda: [0.0, 0.0])
    # input-referred noise density (V/rtHz, differential) against frequency
    noise_f: list = field(default_factory=list)
    noise_v: list = field(default_factory=list)

    def check(self):
        for name in ("tau_in", "tau_dac", "tau2", "w1", "w2", "p1", "p2", "tau_s", "tau_p", "vref"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise MeasureError(f"parameter {name} must be a positive number, not {value!r}")
        for name in ("k1", "k2", "slope1", "slope2"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
                raise MeasureError(f"parameter {name} must be a number >= 0, not {value!r}")
        for name in ("a1", "a2"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value)):
                raise MeasureError(f"parameter {name} must be a number, not {value!r}")
        for index in ("1", "2"):
            x = np.asarray(getattr(self, f"h{index}_x"), dtype=float)
            h = np.asarray(getattr(self, f"h{index}_v"), dtype=float)
            if x.shape != h.shape or x.ndim != 1 or x.size == 1:
                raise MeasureError(f"h{index}_x and h{index}_v must pair up, two points or more")
            if x.size and (not np.all(np.diff(x) > 0) or not np.all(np.isfinite(h)) or not x[0] < 0 < x[-1]):
                raise MeasureError(f"h{index}_x must rise through 0 and h{index}_v be finite")
        ov = np.asarray(self.delay_ov, dtype=float)
        for name in ("delay_rise", "delay_fall"):
            delay = np.asarray(getattr(self, name), dtype=float)
            if delay.shape != ov.shape or ov.size < 2:
                raise MeasureError(f"{name} needs one value for each of 2 or more overdrives")
            if not np.all(np.isfinite(delay)) or np.any(delay < 0) or np.any(delay >= PERIOD / 2):
                raise MeasureError(f"{name} must lie within 0 and half a period")
        if not np.all(np.diff(ov) > 0) or ov[0] <= 0:
            raise MeasureError("delay_ov must rise from a positive overdrive")
        if len(self.noise_f) != len(self.noise_v):
            raise MeasureError("noise_f and noise_v differ in length")
        if self.noise_f:
            f = np.asarray(self.noise_f, dtype=float)
            v = np.asarray(self.noise_v, dtype=float)
            if f.size < 2 or not np.all(np.diff(f) > 0) or np.any(v < 0) or not np.all(np.isfinite(v)):
                raise MeasureError("the noise table needs rising frequencies and densities >= 0")


# -- block table ---------------------------------------------------------------
def write_table(params, path):
    params.check()
    with open(path, "w") as out:
        json.dump(asdict(params), out, indent=1)


def read_table(path):
    """One corner's parameters from its block table; anything missing or garbled fails."""
    try:
        with open(path) as src:
            data = json.load(src)
    except (OSError, ValueError) as error:
        raise MeasureError(f"block table {path}: {error}") from error
    if not isinstance(data, dict):
        raise MeasureError(f"block table {path} holds no parameters")
    names = set(Params.__dataclass_fields__)
    missing = names - set(data)
    unknown = set(data) - names
    if missing or unknown:
        raise MeasureError(f"block table {path}: missing {sorted(missing)}, unknown {sorted(unknown)}")
    params = Params(**data)
    params.check()
    return params


# -- the linear system -----------------------------------------------------------
# states x1 y1 g1 x2 y2 g2 s q; inputs u d 1 r1 r2
STATES = 8
X1, Y1, G1, X2, Y2, G2, S, Q = range(STATES)


def h_zero(xs, hs):
    return float(np.interp(0.0, xs, hs)) if len(xs) else 0.0


def system(p):
    a = np.zeros((STATES, STATES))
    b = np.zeros((STATES, 5))
    stages = ((X1, Y1, G1, p.w1, p.p1, p.k1, p.slope1, h_zero(p.h1_x, p.h1_v), 3),
              (X2, Y2, G2, p.w2, p.p2, p.k2, p.slope2, h_zero(p.h2_x, p.h2_v), 4))
    for x, y, g, w, pole, k, slope, h0, r in stages:
        a[y, g], a[y, x] = -w, -w * slope
        b[y, 2], b[y, r] = -w * h0, -w
        a[x, y], a[x, x] = pole, -pole
        a[g] = a[x] / (1 + k)           # the output's slew through C
    # resistors into each virtual ground
    a[G1, G1] -= (1 / p.tau_in + 1 / p.tau_dac) / (1 + p.k1)
    b[G1, 0] += 1 / p.tau_in / (1 + p.k1)
    b[G1, 1] += 1 / p.tau_dac / (1 + p.k1)
    a[G2, X1] += 1 / p.tau2 / (1 + p.k2)
    a[G2, G2] -= 1 / p.tau2 / (1 + p.k2)
    # summing node and preamplifier
    a[S, X1], a[S, X2], a[S, S] = -p.a1 / p.tau_s, p.a2 / p.tau_s, -1 / p.tau_s
    a[Q, S], a[Q, Q] = 1 / p.tau_p, -1 / p.tau_p
    return a, b


def residual(xs, hs, slope):
    """r(x) = h(x) less h(0) and slope x, from the DC sweep's points; held at
    its ends beyond them."""
    if not len(xs):
        return lambda x: 0.0
    xs = np.asarray(xs, dtype=float)
    rest = np.asarray(hs, dtype=float) - h_zero(xs, hs) - slope * xs
    return lambda x: float(np.interp(x, xs, rest))


class Stepper:
    """Exact transitions of the linear system over a piece of given length."""

    def __init__(self, p):
        self.a, self.b = system(p)
        n, m = self.b.shape
        self.big = np.zeros((n + m, n + m))
        self.big[:n, :n] = self.a
        self.big[:n, n:] = self.b
        self.n = n
        self.cache = {}

    def __call__(self, length):
        hit = self.cache.get(length)
        if hit is None:
            full = expm(self.big * length)
            hit = (full[:self.n, :self.n].copy(), full[:self.n, self.n:].copy())
            if len(self.cache) < 64:
                self.cache[length] = hit
        return hit


def loop_delay(p, overdrive, rising):
    """Clock edge to the DAC's crossing, interpolated in log |overdrive|; below the
    table it grows along the first two points' slope (the latch's regeneration),
    held under half a period."""
    ov = np.log(np.asarray(p.delay_ov, dtype=float))
    table = np.asarray(p.delay_rise if rising else p.delay_fall, dtype=float)
    x = math.log(max(abs(overdrive), 1e-12))
    if x < ov[0]:
        slope = (table[1] - table[0]) / (ov[1] - ov[0])
        return min(table[0] + slope * (x - ov[0]), PERIOD / 2)
    return float(np.interp(x, ov, table))


def noise_sequence(p, count, seed):
    """Input-referred noise, one value a period, with the table's density."""
    if not p.noise_f:
        return np.zeros(count)
    rng = np.random.default_rng(seed)
    spectrum = np.fft.rfft(rng.standard_normal(count))
    freq = np.fft.rfftfreq(count, PERIOD)
    power = np.interp(np.log(np.maximum(freq, p.noise_f[0])), np.log(p.noise_f),
                      np.asarray(p.noise_v) ** 2)
    density = np.sqrt(power)
    # a white unit sequence holds a one-sided density of 2 T: scale to the table's
    return np.fft.irfft(spectrum * density / math.sqrt(2 * PERIOD), count)


def simulate(p, inputs, noise=None):
    """Bits (0/1) for an input given as a function of time (V differential) or,
    for a constant over each period, an array of one value a period."""
    p.check()
    step = Stepper(p)
    r1 = residual(p.h1_x, p.h1_v, p.slope1)
    r2 = residual(p.h2_x, p.h2_v, p.slope2)
    count = len(inputs) if not callable(inputs) else inputs.count
    noise = np.zeros(count) if noise is None else noise
    state = np.zeros(STATES)
    v = -1.0
    bits = np.empty(count, dtype=np.int8)
    for k in range(count):
        v_new = 1.0 if state[Q] > 0 else -1.0
        bits[k] = v_new > 0
        if v_new != v:
            first = loop_delay(p, state[Q], v_new > 0)
            pieces = ((first, v), (PERIOD - first, v_new))
        else:
            pieces = ((PERIOD, v),)
        v = v_new
        t = k * PERIOD
        for length, level in pieces:
            if length <= 0:
                continue
            sub = length / SUBSTEPS
            phi, gamma = step(sub)
            for j in range(SUBSTEPS):
                mid = t + (j + 0.5) * sub
                u = inputs(mid) if callable(inputs) else inputs[k]
                drive = np.array([u + noise[k], -level * p.vref, 1.0, r1(state[X1]), r2(state[X2])])
                state = phi @ state + gamma @ drive
            t += length
        if not np.all(np.isfinite(state)):
            raise MeasureError(f"the loop diverged at period {k}")
    return bits


class Sine:
    """A tone of given amplitude (units of FS) on an FFT bin, as a function of time."""

    def __init__(self, amplitude_fs, tone_bin, count, fs_volts=FS, phase_deg=0.0):
        self.count = count
        self.amp = amplitude_fs * fs_volts
        self.omega = 2 * math.pi * tone_bin / (N_FFT * PERIOD)
        self.phase = math.radians(phase_deg)

    def __call__(self, t):
        return self.amp * math.sin(self.omega * t + self.phase)


# -- figures ---------------------------------------------------------------------
def sndr_db(bits, tone_bin, band=BAND):
    """SNDR in the band of a record of N_FFT bits under a Hann window: the tone is
    its bin and two on each side, DC the first three bins."""
    bits = np.asarray(bits)
    if bits.size != N_FFT:
        raise MeasureError(f"{N_FFT} bits needed, {bits.size} given")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("bits must be 0 or 1")
    return record_sndr_db(2.0 * bits - 1.0, tone_bin, band)


def record_sndr_db(record, tone_bin, band=BAND):
    """SNDR in the band of any record sampled once a period."""
    signal, rest = record_powers(record, tone_bin, band)
    return 10 * math.log10(signal / rest)


def record_powers(record, tone_bin, band=BAND):
    """Signal and in-band noise power of a record under a Hann window: the tone
    is its bin and two on each side, DC the first three bins."""
    record = np.asarray(record, dtype=float)
    count = record.size
    window = np.hanning(count + 1)[:-1]
    power = np.abs(np.fft.rfft(record * window)) ** 2
    top = int(band * count * PERIOD)
    if not (3 < tone_bin - 2 and tone_bin + 2 <= top):
        raise MeasureError(f"tone bin {tone_bin} is not inside the band")
    signal = power[tone_bin - 2:tone_bin + 3].sum()
    rest = power[3:top + 1].sum() - signal
    if rest <= 0:
        raise MeasureError("no noise in the band: the record is not a bit stream")
    return float(signal), float(rest)


def sndr_at(p, amplitude_fs=0.5, tone_bin=TONE_BIN, seed=1, phase_deg=0.0):
    """SNDR of N_FFT bits after a warm-up, for a tone of given amplitude."""
    count = WARMUP + N_FFT
    noise = noise_sequence(p, count, seed)
    bits = simulate(p, Sine(amplitude_fs, tone_bin, count, phase_deg=phase_deg), noise)
    return sndr_db(bits[WARMUP:], tone_bin), bits[WARMUP:]


def sndr_averaged(p, amplitude_fs=0.5, tone_bin=TONE_BIN, seed=1, records=RECORDS):
    """SNDR of the signal and noise powers averaged over records whose input
    phase and noise seed differ (phase k 360/records degrees, seed seed + k),
    the worst record's SNDR, and the first record's bits. One record's figure
    moves by 1.5 dB either way with any small change of a parameter."""
    signals, noises, first = [], [], None
    for k in range(records):
        sndr, stream = sndr_at(p, amplitude_fs, tone_bin, seed + k, k * 360.0 / records)
        signal, noise = record_powers(2.0 * stream - 1.0, tone_bin)
        signals.append(signal)
        noises.append(noise)
        first = stream if first is None else first
    average, worst = averaged_sndr(signals, noises)
    return average, worst, first


def averaged_sndr(signals, noises):
    """SNDR of the noise power averaged over records, and the worst record's."""
    signals = np.asarray(signals, dtype=float)
    noises = np.asarray(noises, dtype=float)
    if signals.size == 0 or signals.shape != noises.shape:
        raise MeasureError("signal and noise powers do not pair up")
    if np.any(signals <= 0) or np.any(noises <= 0) or not np.all(np.isfinite(signals * noises)):
        raise MeasureError("a record without signal or noise")
    ratios = signals / noises
    return 10 * math.log10(signals.mean() / noises.mean()), 10 * math.log10(ratios.min())


def dc_averages(p, levels_fs, seed=1):
    """Sinc-squared average of bits 33 to 160 of a DC input held from rest, one
    run a level: as the whole circuit converts each after its own calibration."""
    per = SETTLE_BITS + AVERAGE_BITS
    averages = []
    for level in levels_fs:
        inputs = np.full(per, float(level) * FS)
        bits = simulate(p, inputs, noise_sequence(p, per, seed))
        averages.append(sinc2_average(bits[SETTLE_BITS:]))
    return averages
