# ----------------------------------------------------------------------------
# test_model.py  the loop model and its bench's measurements, on known answers
# ----------------------------------------------------------------------------
import json
import math
from dataclasses import replace

import numpy as np
import pytest

from hutchloop import model, modelbench
from hutchloop.waves import MeasureError

T = model.PERIOD


# -- the loop ----------------------------------------------------------------------
def test_ideal_loop_sqnr_at_minus_6_dbfs():
    # 7.27 kHz puts every harmonic out of band; at row sndr's 3.20 kHz the
    # single-bit quantiser's own harmonics fall in it
    sndr, _ = model.sndr_at(model.Params(), tone_bin=93)
    assert 85.0 <= sndr <= 87.0
    sndr, _ = model.sndr_at(model.Params())
    assert 82.0 <= sndr <= 85.0


def test_ideal_loop_averages_exact_at_half_scale():
    averages = model.dc_averages(model.Params(), [0.5, -0.5])
    assert averages == [0.5, -0.5]


def test_ideal_loop_follows_an_input_off_the_limit_cycle():
    (average,) = model.dc_averages(model.Params(), [0.3])
    assert abs(average - 0.3) < 1e-3


def compressing(params):
    """An OTA pair that compresses: the input that holds x grows as x^3."""
    x = np.linspace(-1.2, 1.2, 121)
    return replace(params, w1=2 * math.pi * 30e6, w2=2 * math.pi * 20e6,
                   p1=2 * math.pi * 60e6, p2=2 * math.pi * 60e6,
                   slope1=1 / 3000, slope2=1 / 1000,
                   h1_x=list(x), h1_v=list(x / 3000 + 0.005 * x ** 3),
                   h2_x=list(x), h2_v=list(x / 1000 + 0.005 * x ** 3))


def test_halving_tau1_moves_sndr():
    # With linear integrators a 1-bit loop is blind to the scale of its filter:
    # halving tau1 doubles x1 and x2 alike. With OTAs that compress, as real
    # ones do, the doubled swing shows as distortion.
    real = compressing(model.Params())
    nominal, _ = model.sndr_at(real)
    moved, _ = model.sndr_at(replace(real, tau_in=T, tau_dac=T))
    assert nominal > 80.0
    assert nominal - moved > 6.0


def test_dac_skew_sign_moves_the_average():
    # Each transition of a DAC whose rising decisions come s later than its
    # falling ones loses s/T of one bit's charge; the loop makes it up, so the
    # average rises by s/T for each transition a bit, and a reversed skew
    # lowers it as much.
    skew = 2e-9
    base = dict(delay_ov=[1e-3, 1e-1], delay_rise=[10e-9, 10e-9], delay_fall=[10e-9, 10e-9])
    early = model.Params(**{**base, "delay_rise": [10e-9 + skew / 2] * 2,
                            "delay_fall": [10e-9 - skew / 2] * 2})
    late = model.Params(**{**base, "delay_rise": [10e-9 - skew / 2] * 2,
                           "delay_fall": [10e-9 + skew / 2] * 2})
    inputs = np.full(1024, 0.3 * model.FS)
    positive = model.simulate(early, inputs)
    negative = model.simulate(late, inputs)
    rate = np.mean(np.diff(positive[256:]) != 0)
    shift = np.mean(2.0 * positive[256:] - 1) - np.mean(2.0 * negative[256:] - 1)
    assert shift == pytest.approx(2 * rate * skew / T, rel=0.25)
    assert shift > 0


def test_loop_delay_reads_rising_and_falling_apart():
    p = model.Params(delay_ov=[1e-3, 1e-2, 1e-1], delay_rise=[3e-9, 2e-9, 1e-9],
                     delay_fall=[6e-9, 5e-9, 4e-9])
    assert model.loop_delay(p, 1e-2, True) == pytest.approx(2e-9)
    assert model.loop_delay(p, -1e-2, False) == pytest.approx(5e-9)
    # between points, in log overdrive; below the table, along the first slope
    assert model.loop_delay(p, math.sqrt(1e-3 * 1e-2), True) == pytest.approx(2.5e-9)
    assert model.loop_delay(p, 1e-4, True) == pytest.approx(4e-9)


def test_noise_sequence_has_the_tables_density():
    density = 100e-9
    p = model.Params(noise_f=[10.0, 1e6], noise_v=[density, density])
    sequence = model.noise_sequence(p, 2 ** 16, seed=3)
    # white: variance = density^2 over the Nyquist band fs/2
    assert np.std(sequence) == pytest.approx(density * math.sqrt(0.5 / T), rel=0.05)


# -- the figure --------------------------------------------------------------------------
def test_record_sndr_of_a_tone_in_white_noise():
    # Hann window: the tone's bins hold 3 A^2 N^2 / 32; white noise of variance
    # s^2 holds 3 N s^2 / 8 a bin, over the band's bins 3 to 128 less the tone's 5.
    count, amplitude, tone = model.N_FFT, 1.0, 93
    bins = 128 - 3 + 1 - 5
    sigma = math.sqrt(amplitude ** 2 * count / (4 * bins) / 10 ** 6)   # 60 dB
    rng = np.random.default_rng(7)
    k = np.arange(count)
    record = amplitude * np.sin(2 * np.pi * tone * k / count) + sigma * rng.standard_normal(count)
    assert model.record_sndr_db(record, tone) == pytest.approx(60.0, abs=1.0)


def test_sndr_refuses_a_record_that_is_not_bits():
    with pytest.raises(MeasureError):
        model.sndr_db(np.full(model.N_FFT, 0.5), 93)
    with pytest.raises(MeasureError):
        model.sndr_db(np.zeros(1000, dtype=int), 93)


# -- the block table -------------------------------------------------------------------
def test_block_table_round_trip(tmp_path):
    p = compressing(model.Params(tau_in=1.01 * 2 * T))
    model.write_table(p, tmp_path / "blocks.json")
    assert model.read_table(tmp_path / "blocks.json") == p


def test_block_table_missing_entry_fails(tmp_path):
    data = json.loads(json.dumps(model.Params().__dict__))
    del data["tau2"]
    (tmp_path / "blocks.json").write_text(json.dumps(data))
    with pytest.raises(MeasureError):
        model.read_table(tmp_path / "blocks.json")


def test_block_table_garbled_fails(tmp_path):
    (tmp_path / "blocks.json").write_text('{"tau_in": 7.8e-07, "tau_dac": ')
    with pytest.raises(MeasureError):
        model.read_table(tmp_path / "blocks.json")
    with pytest.raises(MeasureError):
        model.read_table(tmp_path / "absent.json")


def test_block_table_bad_value_fails(tmp_path):
    data = json.loads(json.dumps(model.Params().__dict__))
    data["tau_in"] = -1.0
    (tmp_path / "blocks.json").write_text(json.dumps(data))
    with pytest.raises(MeasureError):
        model.read_table(tmp_path / "blocks.json")


# -- the bench's measurements -------------------------------------------------------------
def test_integrator_fit_recovers_known_parameters():
    truth = (1.03 * 2 * T, 2 * math.pi * 25e6, 2 * math.pi * 9e6, 0.3, 1 / 3000)
    freq = np.geomspace(100, 1e8, 121)
    h = modelbench.integrator_response(freq, *truth, 1 / (2 * T))
    fitted = modelbench.fit_integrator(freq, h, 1 / 5000, 2 * T, 1 / (2 * T))
    assert fitted[0] == pytest.approx(truth[0], rel=1e-3)
    assert fitted[1] == pytest.approx(truth[1], rel=5e-2)
    assert fitted[2] == pytest.approx(truth[2], rel=5e-2)
    assert fitted[4] == pytest.approx(truth[4], rel=2e-2)


def test_integrator_fit_refuses_a_transfer_it_cannot_follow():
    freq = np.geomspace(100, 1e8, 121)
    h = modelbench.integrator_response(freq, 2 * T, 2 * math.pi * 25e6, 2 * math.pi * 9e6, 0.3, 1 / 3000)
    with pytest.raises(MeasureError):
        modelbench.fit_integrator(freq, h * np.exp(-2j * np.pi * freq * 50e-9), 1 / 3000, 2 * T)


def test_dc_table_takes_the_small_signal_slope():
    x = np.linspace(-0.8, 0.8, 81)
    h = 1e-4 + x / 2000 + 2e-3 * x ** 3
    xs, hs = modelbench.dc_table(x[::-1], h[::-1], 1 / 4000)
    assert xs == sorted(xs)
    assert np.interp(0.4, xs, hs) - np.interp(0.0, xs, hs) == pytest.approx(
        (0.4 / 2000 + 2e-3 * 0.4 ** 3) / 2, rel=2e-2)
    with pytest.raises(MeasureError):
        modelbench.dc_table(x[x > 0], h[x > 0], 1 / 4000)


def test_summing_weights_read_each_half():
    freq = np.geomspace(100, 1e7, 41)
    x1 = 1 / (1j * freq)
    x2 = 1 / (1j * freq) ** 2
    ac = {"x1": x1, "x2": x2, "s1": -0.25 * x1, "s2": 0.75 * x2}
    assert modelbench.summing_weights(freq, ac) == pytest.approx((0.25, 0.75))


def test_worst_mismatch_either_order():
    assert modelbench.worst_mismatch_pct([0.5, -0.5, 0.3], [0.501, -0.5, 0.2995]) == pytest.approx(0.1)
    assert modelbench.worst_mismatch_pct([0.5, -0.5, 0.3], [0.5005, -0.502, 0.3]) == pytest.approx(0.2)
    with pytest.raises(MeasureError):
        modelbench.worst_mismatch_pct([0.5], [0.5, 0.5])


def test_printed_reads_one_value():
    text = "delay_ns = 1.234e+00\nskew_ps = -8.0e-02\n"
    assert modelbench.printed(text, "skew_ps") == pytest.approx(-0.08)
    with pytest.raises(MeasureError):
        modelbench.printed(text, "ron_ohm")
    with pytest.raises(MeasureError):
        modelbench.printed(text + "skew_ps = 1\n", "skew_ps")


def test_compose_replaces_params_and_refuses_unknown(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/n.spice")
    path = modelbench.compose("benches/dac.sp", tmp_path, "dac", {"overdrive": 2e-3})
    text = path.read_text().splitlines()
    assert text[1:3] == [".include /h.spice", ".include /n.spice"]
    assert any(line.startswith(".param overdrive = 0.002") for line in text)
    with pytest.raises(MeasureError):
        modelbench.compose("benches/dac.sp", tmp_path, "dac", {"nothing": 1})


def test_compose_links_the_cosim_file_in_lower_case(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/n.spice")
    rtl = tmp_path / "Build" / "Cal_FSM.vvp"
    rtl.parent.mkdir()
    rtl.write_text("")
    monkeypatch.setattr(modelbench, "ROOT", tmp_path)
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "deck.sp").write_text(
        "title\n.model fsm d_cosim simulation=\"ivlng\" sim_args=[\"$ROOT/Build/Cal_FSM.vvp\"]\n.end\n")
    run = tmp_path / "run"
    run.mkdir()
    text = modelbench.compose("benches/deck.sp", run, "deck").read_text()
    assert 'sim_args=["./cosim_cal_fsm.vvp"]' in text
    assert (run / "cosim_cal_fsm.vvp").resolve() == rtl.resolve()
    (tmp_path / "benches" / "gone.sp").write_text(
        "title\n.model fsm d_cosim simulation=\"ivlng\" sim_args=[\"$ROOT/Build/none.vvp\"]\n.end\n")
    with pytest.raises(MeasureError):
        modelbench.compose("benches/gone.sp", run, "gone")


# -- the whole circuit's dc runs ---------------------------------------------------
def dc_wave(folder, pattern, level=0.5, code=10, vdd=1.8, done_edge=46):
    """A dc_wave.txt whose clock rises at whole periods, done on done_edge,
    and q holding each bit of pattern (repeated) from its rising edge."""
    step = T / 20
    time = np.arange(0, (done_edge + 170) * T, step)
    phase = (time / T) % 1.0
    clk = np.where(phase < 0.5, vdd, 0.0)
    bit_index = np.floor(time / T + 1e-9).astype(int) - done_edge
    stream = np.resize(np.asarray(pattern), 200)
    q = np.where(bit_index >= 0, vdd * stream[np.clip(bit_index, 0, 199)], 0.0)
    done = np.where(time >= done_edge * T - step / 2, vdd, 0.0)
    codes = [np.full(time.size, vdd * ((code >> i) & 1)) for i in range(5)]
    columns = [time, clk, q, done, np.full(time.size, level)] + codes
    header = "time clk q done vin code0 code1 code2 code3 code4"
    np.savetxt(folder / "dc_wave.txt", np.column_stack(columns), header=header, comments="")


def test_circuit_dc_reads_code_and_average(tmp_path):
    dc_wave(tmp_path, [1, 1, 1, 0], code=10)
    assert modelbench.circuit_dc(tmp_path, 1.8, 0.5) == (10, pytest.approx(0.5))
    dc_wave(tmp_path, [0, 0, 0, 1], level=-0.5, code=21)
    assert modelbench.circuit_dc(tmp_path, 1.8, -0.5) == (21, pytest.approx(-0.5))


def test_circuit_dc_fails_on_the_wrong_input_or_done_edge(tmp_path):
    dc_wave(tmp_path, [1, 1, 1, 0])
    with pytest.raises(MeasureError, match="input"):
        modelbench.circuit_dc(tmp_path, 1.8, 0.3)
    dc_wave(tmp_path, [1, 1, 1, 0], done_edge=47)
    with pytest.raises(MeasureError, match="edge"):
        modelbench.circuit_dc(tmp_path, 1.8, 0.5)


def test_circuit_dc_fails_without_its_wave(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        modelbench.circuit_dc(tmp_path, 1.8, 0.5)


# -- the calibration-only tau run -----------------------------------------------------
def tau_wave(folder, code=3, trials=5, verify=True, vdd=1.8):
    """A tau_wave.txt of the search: trials dsw windows of one period, every
    fourth, with integrator 2 held (rst2 high); then, if verify, rst2 low for
    four periods around one more dsw window. The code pins hold 16 during the
    search and code from the verify window on, as the FSM sets them."""
    step = T / 20
    time = np.arange(0, (4 * trials + 12) * T, step)
    period = np.floor(time / T + 1e-9).astype(int)
    dsw = np.where((period % 4 == 1) & (period < 4 * trials), vdd, 0.0)
    first, last = 4 * trials + 1, 4 * trials + 5
    rst2 = np.full(time.size, vdd)
    if verify:
        rst2[(period >= first) & (period < last)] = 0.0
        dsw[period == first + 1] = vdd
    final = time >= first * T
    codes = [np.where(final, vdd * ((code >> i) & 1), vdd * ((16 >> i) & 1)) for i in range(5)]
    header = "time dsw rst2 code0 code1 code2 code3 code4"
    np.savetxt(folder / "tau_wave.txt", np.column_stack([time, dsw, rst2] + codes), header=header,
               comments="")


def test_calibrated_code_at_the_end_of_verify(tmp_path):
    # 3 and 22 read backwards would be 24 and 13
    tau_wave(tmp_path, code=3)
    assert modelbench.calibrated_code(tmp_path, 1.8) == 3
    tau_wave(tmp_path, code=22)
    assert modelbench.calibrated_code(tmp_path, 1.8) == 22


def test_calibrated_code_fails_without_verify_or_a_trial(tmp_path):
    tau_wave(tmp_path, verify=False)
    with pytest.raises(MeasureError, match="verify"):
        modelbench.calibrated_code(tmp_path, 1.8)
    tau_wave(tmp_path, trials=4)
    with pytest.raises(MeasureError, match="4 calibration windows"):
        modelbench.calibrated_code(tmp_path, 1.8)


def test_calibrated_code_fails_on_a_missing_or_garbled_wave(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        modelbench.calibrated_code(tmp_path, 1.8)
    tau_wave(tmp_path)
    path = tmp_path / "tau_wave.txt"
    path.write_text(path.read_text().replace("code4", "code5", 1))
    with pytest.raises(MeasureError, match="no column code4"):
        modelbench.calibrated_code(tmp_path, 1.8)


# -- the averaged SNDR ---------------------------------------------------------------
def test_averaged_sndr_of_the_ideal_loop_and_its_worst_record():
    average, worst, first = model.sndr_averaged(model.Params(), records=4)
    assert 82.0 <= average <= 85.0
    assert worst <= average
    assert first.size == model.N_FFT


def test_averaged_sndr_sees_a_dac_skew():
    # 300 ps of rise-fall skew folds the transition density into a second
    # harmonic in the band of row sndr's tone; at 7.27 kHz it falls out of band
    skewed = model.Params(delay_ov=[1e-3, 1e-1], delay_rise=[1.7e-9, 1.7e-9], delay_fall=[1.4e-9, 1.4e-9])
    clean, _, _ = model.sndr_averaged(model.Params(), records=2)
    moved, _, _ = model.sndr_averaged(skewed, records=2)
    assert clean - moved > 3.0
    high_clean, _, _ = model.sndr_averaged(model.Params(), tone_bin=93, records=2)
    high_moved, _, _ = model.sndr_averaged(skewed, tone_bin=93, records=2)
    assert high_clean - high_moved < clean - moved
