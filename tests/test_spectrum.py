# ----------------------------------------------------------------------------
# test_spectrum.py  short-record spectrum statistics on known answers
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from hutchloop import model, spectrum
from hutchloop.waves import MeasureError

N = spectrum.RECORD_BITS
T = model.PERIOD


def sine(amplitude, tone_bin, count=N, phase=0.3):
    k = np.arange(count)
    return amplitude * np.sin(2 * math.pi * tone_bin * k / count + phase)


# -- one record ---------------------------------------------------------------------
def test_full_scale_sine_reads_zero_dbfs():
    power = spectrum.power_spectrum(sine(1.0, 40))
    assert power[38:43].sum() == pytest.approx(1.0, rel=1e-3)


def test_sndr_of_a_tone_and_a_known_in_band_tone():
    record = sine(0.5, 3) + sine(0.5e-3, 11, phase=1.1)
    figures = spectrum.stats(record, 3)
    assert figures["sndr_db"] == pytest.approx(60.0, abs=0.05)
    assert figures["signal_dbfs"] == pytest.approx(-6.02, abs=0.02)


def test_harmonics_read_at_their_own_order():
    record = sine(0.5, 5) + sine(0.5e-3, 10, phase=0.7) + sine(0.5e-2, 15, phase=0.2)
    figures = spectrum.stats(record, 5)
    assert figures["h2_dbc"] == pytest.approx(-60.0, abs=0.05)
    assert figures["h3_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert figures["h2_bin_dbc"] < figures["h2_dbc"]


def test_octave_bands_of_a_known_spectrum():
    # one tone in each octave, amplitudes 1e-2, 1e-3, 1e-4, 1e-5
    record = np.zeros(N)
    levels = {}
    for (low, high), amplitude in zip(spectrum.OCTAVES, (1e-2, 1e-3, 1e-4, 1e-5)):
        centre = int(round(1.5 * low * N * T))
        record += sine(amplitude, centre, phase=0.4)
        levels[f"band_{low / 1e3:g}k_dbfs"] = 20 * math.log10(amplitude)
    record += sine(0.5, 3)
    figures = spectrum.stats(record, 3)
    for name, level in levels.items():
        assert figures[name] == pytest.approx(level, abs=0.05), name


def test_bit_stream_with_a_planted_second_harmonic():
    # the ideal loop converts a tone with a second harmonic 60 dB under it
    count = 64 + N
    omega = 2 * math.pi * 5 / (N * T)

    class Input:
        def __init__(self):
            self.count = count

        def __call__(self, t):
            t = t - 64 * T
            return model.FS * (0.5 * math.sin(omega * t) + 0.5e-3 * math.sin(2 * omega * t + 0.5))

    stream = model.simulate(model.Params(), Input())[64:]
    figures = spectrum.stats(spectrum.as_record(stream), 5)
    assert figures["h2_dbc"] == pytest.approx(-60.0, abs=1.0)
    assert figures["h3_dbc"] < -75.0
    clean = model.simulate(model.Params(), spectrum.Tone(0.5, 5 / (N * T), 0.0, count, -64 * T))[64:]
    assert spectrum.stats(spectrum.as_record(clean), 5)["h2_dbc"] < -75.0


def test_tone_bin_must_fall_on_a_bin_in_the_band():
    assert spectrum.tone_bin(1875, N) == 3
    assert spectrum.tone_bin(3125, N) == 5
    with pytest.raises(MeasureError):
        spectrum.tone_bin(1900, N)
    with pytest.raises(MeasureError):
        spectrum.tone_bin(9375, N)


def test_a_record_of_zeros_or_nan_fails():
    with pytest.raises(MeasureError):
        spectrum.stats(np.zeros(N), 3)
    bad = sine(0.5, 3)
    bad[7] = np.nan
    with pytest.raises(MeasureError):
        spectrum.stats(bad, 3)
    with pytest.raises(MeasureError):
        spectrum.as_record(np.full(N, 2))


# -- several records -----------------------------------------------------------------
def test_averaged_sndr_takes_the_mean_noise_in_either_order():
    for noises in ([1e-8, 3e-8], [3e-8, 1e-8]):
        average, worst = spectrum.averaged_sndr([0.25, 0.25], noises)
        assert average == pytest.approx(10 * math.log10(0.25 / 2e-8))
        assert worst == pytest.approx(10 * math.log10(0.25 / 3e-8))
    with pytest.raises(MeasureError):
        spectrum.averaged_sndr([0.25], [1e-8, 2e-8])
    with pytest.raises(MeasureError):
        spectrum.averaged_sndr([], [])


def test_spread_in_either_order():
    assert spectrum.spread([80.0, 78.0, 82.0]) == (78.0, 82.0, 80.0)
    assert spectrum.spread([82.0, 80.0, 78.0]) == (78.0, 82.0, 80.0)
    with pytest.raises(MeasureError):
        spectrum.spread([])


# -- the circuit's wave ------------------------------------------------------------------
def write_wave(path, stream, vdd=1.8, garble=False):
    rows = ["time clk q done"]
    t = 0.0
    for k in range(len(stream) + 2):
        bit = stream[k - 2] if k >= 2 else 0
        done = vdd if k >= 2 else 0.0
        for fraction, clk in ((0.0, 0.0), (0.01, vdd), (0.49, vdd), (0.51, 0.0)):
            rows.append(f"{t + fraction * T:.15e} {clk} {bit * vdd} {done}")
        t += T
    if garble:
        rows[9] = rows[9].replace("e", "x", 1)
    path.write_text("\n".join(rows) + "\n")


def test_circuit_bits_are_the_last_ones_after_done(tmp_path):
    rng = np.random.default_rng(3)
    stream = rng.integers(0, 2, N + 40)
    write_wave(tmp_path / "wave.txt", stream)
    read = spectrum.circuit_bits(tmp_path / "wave.txt", 1.8)
    assert read.size == N
    assert np.array_equal(read, stream[-N:])


def test_missing_short_or_garbled_wave_fails(tmp_path):
    with pytest.raises(MeasureError):
        spectrum.circuit_bits(tmp_path / "none.txt", 1.8)
    write_wave(tmp_path / "short.txt", np.ones(100, dtype=int))
    with pytest.raises(MeasureError):
        spectrum.circuit_bits(tmp_path / "short.txt", 1.8)
    write_wave(tmp_path / "garbled.txt", np.ones(N + 8, dtype=int), garble=True)
    with pytest.raises(MeasureError):
        spectrum.circuit_bits(tmp_path / "garbled.txt", 1.8)


# -- the document's placing of a circuit figure against the model's spread ------------
def test_place_against_the_spread_in_either_direction():
    from hutchloop import spectrum_doc
    assert spectrum_doc.place((80.0, 78.0, 82.0), "under", "over") == "inside"
    assert spectrum_doc.place((76.5, 78.0, 82.0), "under", "over") == "under by 1.5 dB"
    assert spectrum_doc.place((84.0, 78.0, 82.0), "under", "over") == "over by 2.0 dB"


def test_reports_missing_or_garbled_fail(tmp_path):
    from hutchloop import spectrum_doc
    with pytest.raises(MeasureError):
        spectrum_doc.reports(tmp_path)
    (tmp_path / "spectrum.json").write_text("{not json")
    with pytest.raises(MeasureError):
        spectrum_doc.reports(tmp_path)
