import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def biquad(freq, pole, q, gain=1.0):
    s = 1j * freq / pole
    return gain / (s * s + s / q + 1)


def sweep(start=1e6, stop=1e9, points=2001):
    return np.logspace(math.log10(start), math.log10(stop), points)


# READING

def test_wrdata_reads_real_and_complex_columns():
    data = measure.read_wrdata(CASES / "wrdata_ac.txt")
    assert list(data) == ["frequency", "v(out)", "v(in)"]
    assert data["v(out)"][1] == pytest.approx(0.999605372 - 0.0198613356j)
    assert data["v(in)"].dtype.kind == "c"


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_empty.txt", "wrdata_short_row.txt", "no_such_file.txt"])
def test_wrdata_refuses_bad_files(name):
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / name)


def test_missing_vector_fails():
    data = measure.read_wrdata(CASES / "wrdata_ac.txt")
    with pytest.raises(MeasureError):
        measure.column(data, "v(tap8)")


# FREQUENCY RESPONSE

def test_best_frequency_of_a_biquad():
    freq = sweep(points=301)
    pole, q = 55e6, 1.4
    expected = pole * math.sqrt(1 - 1 / (2 * q * q))
    assert measure.best_frequency(freq, biquad(freq, pole, q)) == pytest.approx(expected, rel=2e-3)


def test_best_frequency_on_the_sweep_edge_fails():
    freq = sweep(60e6, 1e9)
    with pytest.raises(MeasureError):
        measure.best_frequency(freq, biquad(freq, 55e6, 1.4))


def test_best_frequency_of_garbled_data_fails():
    freq = sweep()
    response = np.abs(biquad(freq, 55e6, 1.4))
    response[10] = np.nan
    with pytest.raises(MeasureError):
        measure.best_frequency(freq, response)
    with pytest.raises(MeasureError):
        measure.best_frequency(freq[::-1], response[::-1])


def test_band_3db_of_a_biquad():
    freq = sweep(points=4001)
    pole, q = 50e6, 3.0
    low, high = measure.band_3db(freq, biquad(freq, pole, q))
    # a high-Q biquad's band is close to pole/Q wide around the pole
    assert high - low == pytest.approx(pole / q, rel=0.05)
    assert low < pole < high


def test_band_3db_without_a_lower_edge_fails():
    freq = sweep()
    with pytest.raises(MeasureError):
        measure.band_3db(freq, biquad(freq, 55e6, 0.6))


def grid(scale=1.0):
    return np.array([100e6 / 1.346 ** k for k in range(8)]) * scale


def test_ratio_and_grid_on_the_grid_are_zero():
    assert measure.ratio_deviation(grid()) == pytest.approx(0, abs=1e-9)
    assert measure.grid_deviation(grid()) == pytest.approx(0, abs=1e-9)


def test_ratio_deviation_finds_the_worst_pair_in_either_order():
    wide = grid()
    wide[3:] /= 1.10          # tap 3 to 4 ratio 10% high
    narrow = grid()
    narrow[5:] *= 1.05        # tap 5 to 6 ratio 5% low
    both = grid()
    both[3:] /= 1.10
    both[5:] *= 1.05
    assert measure.ratio_deviation(wide) == pytest.approx(10, rel=1e-6)
    assert measure.ratio_deviation(narrow) == pytest.approx(100 * (1 - 1 / 1.05), rel=1e-6)
    assert measure.ratio_deviation(both) == pytest.approx(10, rel=1e-6)
    flipped = grid()
    flipped[3:] *= 1.05
    flipped[5:] /= 1.10
    assert measure.ratio_deviation(flipped) == pytest.approx(10, rel=1e-6)


def test_grid_deviation_is_relative_to_each_channel():
    assert measure.grid_deviation(grid(1.2)) == pytest.approx(20, rel=1e-6)
    low = grid()
    low[7] = 12.5e6 * 0.8
    assert measure.grid_deviation(low) == pytest.approx(100 * (1 - 0.8 * 12.5e6 / (100e6 / 1.346 ** 7)), rel=1e-6)


def test_taps_in_wrong_number_fail():
    with pytest.raises(MeasureError):
        measure.ratio_deviation(grid()[:7])
    bad = grid()
    bad[2] = -1
    with pytest.raises(MeasureError):
        measure.grid_deviation(bad)


def test_section_shape_reads_pole_q_and_gain():
    freq = sweep(1e5, 1e9, 4001)
    pole, q, gain = 41.7e6, 1.4, 10 ** (-0.3 / 20)
    found = measure.section_shape(freq, biquad(freq, pole, q, gain))
    assert measure.section_shape(freq, -biquad(freq, pole, q, gain)) == pytest.approx(found)
    assert found[0] == pytest.approx(pole, rel=2e-3)
    assert found[1] == pytest.approx(q, rel=5e-3)
    assert found[2] == pytest.approx(-0.3, abs=1e-3)


def test_section_shape_without_the_pole_fails():
    freq = sweep(1e6, 10e6)
    with pytest.raises(MeasureError):
        measure.section_shape(freq, biquad(freq, 41.7e6, 1.4))


# STABILITY

def two_pole_loop(freq, dc_gain, first, second):
    return dc_gain / ((1 + 1j * freq / first) * (1 + 1j * freq / second))


def test_phase_margin_of_a_two_pole_loop():
    freq = sweep(1e3, 1e10, 6001)
    loop = two_pole_loop(freq, 1000, 1e5, 1e8)
    # split the loop into two halves; the shunt-injection ratios carry the inversion
    forward, backward = -np.sqrt(1000) / (1 + 1j * freq / 1e5), np.sqrt(1000) / (1 + 1j * freq / 1e8)
    margin, unity = measure.phase_margin(freq, forward, backward)
    wc = np.interp(1.0, np.abs(loop)[::-1], freq[::-1])
    expected = 180 - math.degrees(math.atan(wc / 1e5) + math.atan(wc / 1e8))
    assert margin == pytest.approx(expected, abs=0.3)
    assert unity == pytest.approx(wc, rel=0.01)
    assert 45 < margin < 60


def test_phase_margin_of_a_positive_loop_fails():
    freq = sweep(1e3, 1e10)
    forward = np.sqrt(1000) / (1 + 1j * freq / 1e5)
    backward = np.sqrt(1000) / (1 + 1j * freq / 1e8)
    with pytest.raises(MeasureError):
        measure.phase_margin(freq, forward, backward)


def test_phase_margin_of_a_low_or_high_loop_fails():
    freq = sweep(1e3, 1e10)
    with pytest.raises(MeasureError):
        measure.phase_margin(freq, -0.5 / (1 + 1j * freq / 1e5), np.ones_like(freq))
    with pytest.raises(MeasureError):
        measure.phase_margin(freq, -1e6 * np.ones_like(freq), np.ones_like(freq))


def test_phase_margin_three_poles_is_lower():
    freq = sweep(1e3, 1e10, 6001)
    forward = -100 / (1 + 1j * freq / 1e5)
    backward = 10 / ((1 + 1j * freq / 2e7) * (1 + 1j * freq / 5e7))
    margin, _ = measure.phase_margin(freq, forward, backward)
    loop = 1000 / ((1 + 1j * freq / 1e5) * (1 + 1j * freq / 2e7) * (1 + 1j * freq / 5e7))
    k = np.nonzero(np.abs(loop) < 1)[0][0]
    assert margin == pytest.approx(180 + math.degrees(np.unwrap(np.angle(loop))[k]), abs=1.0)


def shaped_loop(freq, magnitude, phase):
    """A loop given as log10 |T| and phase in degrees, each piecewise linear in log10 f through (log f, value) points."""
    logf = np.log10(freq)
    gain = np.interp(logf, *zip(*magnitude))
    return 10 ** gain * np.exp(1j * np.radians(np.interp(logf, *zip(*phase))))


# |T| falls through 1 at 10 MHz, comes back above it at 10^9.133 Hz and falls again at 10^9.5 Hz
RETURNING = [(3, 2), (9, -1), (9.4, 0.2), (9.6, -0.2), (10, -1)]


def test_phase_margin_takes_a_late_crossing_that_is_worse():
    freq = np.logspace(3, 10, 7001)
    loop = shaped_loop(freq, RETURNING, [(3, -89.9), (7, -90.1), (9, -235), (10, -235)])
    margin, unity = measure.phase_margin(freq, -loop, np.ones_like(freq))
    assert margin == pytest.approx(-55, abs=1e-6)
    assert 10 ** 9.13 < unity < 10 ** 9.51


def test_phase_margin_keeps_a_first_crossing_that_is_worse():
    freq = np.logspace(3, 10, 7001)
    loop = shaped_loop(freq, RETURNING, [(3, -90), (7, -140), (9, -120), (10, -120)])
    margin, unity = measure.phase_margin(freq, -loop, np.ones_like(freq))
    assert margin == pytest.approx(40, abs=1e-6)
    assert unity == pytest.approx(1e7, rel=1e-6)


def test_phase_margin_of_a_loop_above_unity_at_the_end_fails():
    freq = np.logspace(3, 10, 7001)
    loop = shaped_loop(freq, [(3, 2), (9, -1), (10, 0.2)], [(3, -90), (10, -120)])
    with pytest.raises(MeasureError):
        measure.phase_margin(freq, -loop, np.ones_like(freq))


# LINEARITY AND NOISE

def test_tone_amplitude_of_a_sine_with_offset_and_harmonic():
    time = np.linspace(0, 400e-9, 40001)
    signal = 0.7 + 0.013 * np.sin(2 * math.pi * 55e6 * time + 0.4) + 0.004 * np.sin(2 * math.pi * 110e6 * time)
    assert measure.tone_amplitude(time, signal, 55e6, 10) == pytest.approx(0.013, rel=2e-3)


def test_whole_cycles_counts_the_span_of_the_samples():
    assert measure.whole_cycles(np.array([0.0, 99.9e-9]), 100.05e6) == 9
    assert measure.whole_cycles(np.array([0.0, 100e-9]), 100e6) == 10
    assert measure.whole_cycles(np.array([0.0, 50e-9]), 100e6) == 5


@pytest.mark.parametrize("time, freq", [(np.array([1e-9]), 100e6), (np.array([0.0, 1e-7]), 0.0), (np.array([0.0, 1e-7]), float("nan"))])
def test_whole_cycles_fails_on_a_garbled_input(time, freq):
    with pytest.raises(MeasureError):
        measure.whole_cycles(time, freq)


def test_tone_amplitude_needs_the_cycles():
    time = np.linspace(0, 50e-9, 501)
    with pytest.raises(MeasureError):
        measure.tone_amplitude(time, np.sin(2 * math.pi * 55e6 * time), 55e6, 10)


def test_tone_frequency_of_a_sine_on_an_uneven_grid():
    rng = np.random.default_rng(7)
    time = np.sort(np.concatenate(([0, 300e-9], rng.uniform(0, 300e-9, 20000))))
    signal = 0.3 + 0.01 * np.sin(2 * math.pi * 55.2e6 * time + 1.0)
    assert measure.tone_frequency(time, signal) == pytest.approx(55.2e6, rel=1e-5)


def test_tone_frequency_of_no_tone_or_two_tones_fails():
    time = np.linspace(0, 300e-9, 20001)
    with pytest.raises(MeasureError):
        measure.tone_frequency(time, np.full_like(time, 0.3))
    with pytest.raises(MeasureError):
        measure.tone_frequency(time, np.sin(2 * math.pi * 55.2e6 * time) + 0.8 * np.sin(2 * math.pi * 41e6 * time))
    with pytest.raises(MeasureError):
        measure.tone_frequency(time[:100], np.sin(2 * math.pi * 55.2e6 * time[:100]))


def test_compression_of_a_tanh_stage():
    # a tanh stage of limit L compresses by 1 dB near an amplitude of 0.7 L (first-harmonic gain)
    amplitudes = np.logspace(-4, 0, 81)
    limit = 0.05
    theta = np.linspace(0, 2 * math.pi, 4096, endpoint=False)
    outputs = np.array([2 * abs(np.mean(limit * np.tanh(a * np.sin(theta) / limit) * np.sin(theta))) for a in amplitudes])
    point = measure.compression_1db(amplitudes, outputs)
    gain = [2 * abs(np.mean(limit * np.tanh(point * np.sin(theta) / limit) * np.sin(theta))) / point]
    assert 20 * math.log10(gain[0]) == pytest.approx(-1.0, abs=0.05)
    assert 0.6 * limit < point < 0.8 * limit


def test_compression_never_reached_fails():
    amplitudes = np.logspace(-4, -2, 20)
    with pytest.raises(MeasureError):
        measure.compression_1db(amplitudes, 3 * amplitudes)


def test_band_noise_of_a_flat_density():
    freq = sweep(1e6, 1e9, 500)
    density = np.full_like(freq, 10e-9)
    assert measure.band_noise(freq, density, 36e6, 74e6) == pytest.approx(10e-9 * math.sqrt(38e6), rel=1e-3)


def test_band_noise_outside_the_sweep_fails():
    freq = sweep(1e6, 50e6)
    with pytest.raises(MeasureError):
        measure.band_noise(freq, np.ones_like(freq), 36e6, 74e6)


def test_dynamic_range_in_db():
    assert measure.dynamic_range(10e-3 * math.sqrt(2), 100e-6) == pytest.approx(40.0)
    with pytest.raises(MeasureError):
        measure.dynamic_range(0.01, 0.0)


# WAKE-UP

def envelope(time, start, tau, level):
    return np.where(time < start, 0.0, level * (1 - np.exp(-(time - start) / np.where(time < start, 1, tau))))


def test_window_mean_of_a_ramp_and_a_triangle():
    time = np.array([0, 1e-6, 2e-6, 3e-6, 4e-6])
    assert measure.window_mean(time, 2 * time / 1e-6, 0.5e-6, 2.5e-6) == pytest.approx(3.0)
    assert measure.window_mean(time, np.array([0, 1, 0, 0, 0.0]), 0, 2e-6) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        measure.window_mean(time, time, 3e-6, 5e-6)
    with pytest.raises(MeasureError):
        measure.window_mean(time, time, 2e-6, 1e-6)


def test_worst_deviation_over_the_last_window():
    time = np.linspace(0, 3e-6, 3001)
    signal = np.where(time > 2.7e-6, 0.02, 0.0) + np.where(time < 2.4e-6, 0.5, 0.0)
    assert measure.worst_deviation(time, signal, np.zeros_like(time), 0.5e-6) == pytest.approx(0.02)
    assert measure.worst_deviation(time, -signal, np.zeros_like(time), 0.5e-6) == pytest.approx(0.02)
    with pytest.raises(MeasureError):
        measure.worst_deviation(time, signal, np.zeros(10), 0.5e-6)
    with pytest.raises(MeasureError):
        measure.worst_deviation(time, signal, np.zeros_like(time), 4e-6)


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 4e-6, 40001)
    signal = envelope(time, 0.5e-6, 150e-9, 0.02)
    final = measure.final_value(time, signal)
    assert final == pytest.approx(0.02, rel=1e-6)
    assert measure.settle_time(time, signal, final) == pytest.approx(0.5e-6 + 150e-9 * math.log(10), rel=1e-3)


def test_settle_time_of_a_falling_signal():
    time = np.linspace(0, 4e-6, 40001)
    signal = 0.01 + 0.05 * np.exp(-time / 200e-9)
    final = measure.final_value(time, signal)
    assert measure.settle_time(time, signal, final) == pytest.approx(200e-9 * math.log(50), rel=1e-3)


def test_final_value_that_drifts_fails():
    time = np.linspace(0, 3e-6, 3001)
    with pytest.raises(MeasureError):
        measure.final_value(time, 0.01 + 0.002 * time / 1e-6)


def test_signal_leaving_its_window_at_the_end_fails():
    time = np.linspace(0, 3e-6, 3001)
    signal = np.full_like(time, 0.02)
    signal[-1] = 0.03
    with pytest.raises(MeasureError):
        measure.settle_time(time, signal, 0.02)


def step(time, at):
    return np.where(time < at, 0.0, 1.0)


def test_wakeup_takes_the_slowest_tap_in_either_order():
    time = np.linspace(0, 4e-6, 40001)
    taus = [100e-9] * 8
    taus[2] = 250e-9
    envelopes = [envelope(time, 0.4e-6, tau, 0.01 * (k + 1)) for k, tau in enumerate(taus)]
    wake, margin, finals = measure.wakeup(time, envelopes, 0.2e-6, step(time, 1.5e-6))
    assert wake == pytest.approx(0.2e-6 + 250e-9 * math.log(10), rel=1e-3)
    assert margin == pytest.approx(1.5e-6 - (0.4e-6 + 250e-9 * math.log(10)), rel=1e-3)
    wake_reversed, _, _ = measure.wakeup(time, envelopes[::-1], 0.2e-6, step(time, 1.5e-6))
    assert wake_reversed == pytest.approx(wake)
    early, margin_early, _ = measure.wakeup(time, envelopes, 0.2e-6, step(time, 0.6e-6))
    assert margin_early < 0


def test_wakeup_with_a_tap_that_never_settles_fails():
    time = np.linspace(0, 3e-6, 3001)
    envelopes = [envelope(time, 0.4e-6, 100e-9, 0.01) for _ in range(8)]
    envelopes[5] = 0.01 * np.sin(2 * math.pi * 1e6 * time) + 0.02
    with pytest.raises(MeasureError):
        measure.wakeup(time, envelopes, 0.2e-6, step(time, 1.5e-6))


def slow_tail(time, start, level, share, tau):
    """An envelope that settles with 150 ns except for a share that creeps in with tau."""
    late = np.maximum(time - start, 0)
    return np.where(time < start, 0.0, level * (1 - (1 - share) * np.exp(-late / 150e-9) - share * np.exp(-late / tau)))


SLOW_TAIL_MISS = pytest.mark.xfail(strict=True, reason="a 20 us tail moves 0.42% a window, under the step bound, "
                                    "and the 150 ns settling in the first window hides it from the tail fit")


@pytest.mark.parametrize("tau", [7e-6, 10e-6, pytest.param(20e-6, marks=SLOW_TAIL_MISS)])
def test_wakeup_with_a_slow_tail_on_one_tap_fails(tau):
    # 15% of tap 6 comes in with tau, so the run ends 11 to 14% short of final
    time = np.linspace(0, 3.1e-6, 31001)
    envelopes = [envelope(time, 1.0e-6, 150e-9, 0.01 * (k + 1)) for k in range(8)]
    envelopes[5] = slow_tail(time, 1.0e-6, 0.06, 0.15, tau)
    with pytest.raises(MeasureError):
        measure.wakeup(time, envelopes, 0.1e-6, step(time, 1.8e-6))
    with pytest.raises(MeasureError):
        measure.wakeup(time, envelopes[::-1], 0.1e-6, step(time, 1.8e-6))


def test_final_value_of_a_slow_creep_fails():
    # detector settings; creeping with 5 us toward 0.7 mV, the last window reads 0.46 mV
    time = np.linspace(0, 1.3e-6, 13001)
    signal = slow_tail(time, 0.1e-6, 0.7e-3, 0.45, 5e-6)
    with pytest.raises(MeasureError):
        measure.final_value(time, signal, window=0.3e-6, drift=0.05)


def test_final_value_gate_passes_a_settled_tail_with_ripple():
    # 150 ns settling, 25 MHz ripple of 2% and a 0.5% creep that is nearly done
    time = np.linspace(0, 3.1e-6, 31001)
    signal = slow_tail(time, 1.0e-6, 0.05, 0.005, 300e-9) * (1 + 0.02 * np.sin(2 * math.pi * 25e6 * time))
    assert measure.final_value(time, signal) == pytest.approx(0.05, rel=2e-3)


def test_final_value_fits_a_tail_that_is_still_moving_but_nearly_done():
    # 4% with 400 ns: the last step is 0.11%, over the flat limit, and the tail fit leaves 0.04%
    time = np.linspace(0, 3.1e-6, 31001)
    signal = slow_tail(time, 1.0e-6, 0.05, 0.04, 400e-9)
    assert measure.final_value(time, signal) == pytest.approx(0.05, rel=1e-3)
    with pytest.raises(MeasureError):
        measure.final_value(time, signal, drift=0.002)


def test_final_value_of_a_damped_ring_uses_its_last_step():
    time = np.linspace(0, 3e-6, 30001)
    ring = 0.02 * (1 + 0.05 * np.exp(-time / 0.4e-6) * np.cos(2 * math.pi * 1e6 * time))
    assert measure.final_value(time, ring) == pytest.approx(0.02, rel=1e-3)
    with pytest.raises(MeasureError):
        measure.final_value(time, 0.02 * (1 + 0.2 * np.cos(2 * math.pi * 0.7e6 * time)))


def test_ready_that_falls_again_fails():
    time = np.linspace(0, 3.1e-6, 31001)
    envelopes = [envelope(time, 1.0e-6, 150e-9, 0.01 * (k + 1)) for k in range(8)]
    dropping = step(time, 1.8e-6) - step(time, 2.5e-6)
    with pytest.raises(MeasureError):
        measure.wakeup(time, envelopes, 0.1e-6, dropping)
    with pytest.raises(MeasureError):
        measure.wakeup(time, envelopes, 0.1e-6, dropping + step(time, 2.8e-6))
    with pytest.raises(MeasureError):
        measure.wakeup(time, envelopes, 0.1e-6, np.zeros_like(time))


def test_held_rise_of_a_step():
    time = np.linspace(0, 1e-6, 1001)
    assert measure.held_rise(time, step(time, 0.3e-6), 0.5) == pytest.approx(0.3e-6, abs=2e-9)
    with pytest.raises(MeasureError):
        measure.held_rise(time, step(time, 0.3e-6) - step(time, 1e-6), 0.5)


def test_crossing_times_and_edges():
    time = np.linspace(0, 1e-6, 1001)
    pulse = np.where((time > 0.3e-6) & (time < 0.7e-6), 1.2, 0.0)
    assert measure.crossing_time(time, pulse, 0.6, rising=True) == pytest.approx(0.3e-6, abs=2e-9)
    assert measure.crossing_time(time, pulse, 0.6, rising=False) == pytest.approx(0.7e-6, abs=2e-9)
    with pytest.raises(MeasureError):
        measure.crossing_time(time, np.zeros_like(time), 0.6)


def test_contrast_sign():
    finals = [0.001] + [0.002] * 6 + [0.004]
    assert measure.contrast_db(finals) == pytest.approx(20 * math.log10(4))
    assert measure.contrast_db(finals[::-1]) == pytest.approx(-20 * math.log10(4))
    with pytest.raises(MeasureError):
        measure.contrast_db(finals[:7])


# WHOLE CHAIN ON IDEAL DECKS

def run_case(deck, folder):
    import subprocess
    done = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr


def test_tuning_of_the_ideal_channel_plan(tmp_path, capsys):
    import post
    run_case("tuning_ideal.sp", tmp_path)
    post.tuning(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    plan = [100.0, 75.6, 54.8, 41.7, 31.7, 23.9, 17.9, 13.3]
    for k, value in enumerate(plan, 1):
        assert float(figures[f"bf{k}_mhz"]) == pytest.approx(value, abs=0.1)
    assert float(figures["grid_dev_pct"]) == pytest.approx(100 * (13.34 * 1.346 ** 7 / 100 - 1), abs=0.1)
    assert float(figures["ratio_dev_pct"]) == pytest.approx(100 * (75.62 / 54.85 / 1.346 - 1), abs=0.1)


def test_phase_margin_of_the_ideal_loop(tmp_path):
    import post
    run_case("loop_ideal.sp", tmp_path)
    assert post._loop(tmp_path, "loop") == pytest.approx(51.9, abs=0.2)


def test_post_without_its_data_fails(tmp_path):
    import post
    for bench in post.BENCHES:
        with pytest.raises(SystemExit) as stop:
            post.main(["post.py", bench, str(tmp_path)])
        assert stop.value.code not in (0, None)


def write_columns(path, names, columns):
    rows = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in rows:
            handle.write(" " + " ".join(f"{value:.8e}" for value in row) + "\n")


def test_wakeup_figures_from_known_waveforms(tmp_path, capsys):
    import post
    time = np.linspace(0, 3.1e-6, 31001)
    pd = np.where(time < 0.1e-6, 1.0, 0.0)
    ready = np.where(time < 1.8e-6, 0.0, 1.0)
    levels = [0.01 * (k + 1) for k in range(8)]
    envelopes = [envelope(time, 1.0e-6, 150e-9, level) for level in levels]
    write_columns(tmp_path / "wakeup.txt", ["time", "pd", "ready"] + [f"env{k}" for k in range(1, 9)], [time, pd, ready] + envelopes)
    cm = [np.full_like(time, 0.66 + (0.007 if k == 11 else 0.001)) for k in range(16)]
    names = [f"cm{k}{node}" for node in ("a", "b") for k in range(1, 9)]
    write_columns(tmp_path / "wakeup_end.txt", ["time", "vcm"] + names, [time, np.full_like(time, 0.66)] + cm)
    write_columns(tmp_path / "wakeup_supply.txt", ["time", "current"], [time, np.where(time < 2.6e-6, 1e-3, 2.4e-3)])
    post.wakeup(tmp_path)
    figures = {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    settled = 1.0e-6 + 150e-9 * math.log(10)
    assert figures["wake_us"] == pytest.approx((settled - 0.1e-6) * 1e6, rel=1e-3)
    assert figures["ready_margin_ns"] == pytest.approx((1.8e-6 - settled) * 1e9, rel=1e-3)
    assert figures["contrast_db"] == pytest.approx(20 * math.log10(8), rel=1e-4)
    assert figures["env8_mv"] == pytest.approx(80, rel=1e-4)
    assert figures["cm_err_mv"] == pytest.approx(7, rel=1e-3)
    assert figures["active_ma"] == pytest.approx(2.4, rel=1e-3)


def write_wrdata(path, columns):
    """A wrdata file from named columns; a complex column takes two, under one name."""
    names, values = [], []
    for name, value in columns.items():
        value = np.asarray(value)
        parts = (value.real, value.imag) if value.dtype.kind == "c" else (value,)
        names += [name] * len(parts)
        values += list(parts)
    write_columns(path, names, values)


def figures_of(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def wakeup_case(folder, cm):
    time = np.linspace(0, 3.1e-6, 31001)
    levels = [0.01 * (k + 1) for k in range(8)]
    write_columns(folder / "wakeup.txt", ["time", "pd", "ready"] + [f"env{k}" for k in range(1, 9)],
                  [time, 1 - step(time, 0.1e-6), step(time, 1.8e-6)] + [envelope(time, 1.0e-6, 150e-9, level) for level in levels])
    names = [f"cm{k}{node}" for node in ("a", "b") for k in range(1, 9)]
    write_columns(folder / "wakeup_end.txt", ["time", "vcm"] + names, [time, np.full_like(time, 0.66)] + [0.66 + error(time) for error in cm])
    write_columns(folder / "wakeup_supply.txt", ["time", "current"], [time, np.where(time < 2.6e-6, 1e-3, 2.4e-3)])


@pytest.mark.parametrize("worst", [0, 15])
def test_common_mode_error_is_the_worst_over_the_last_window(tmp_path, capsys, worst):
    import post
    # 80 mV of common-mode ringing at 10 MHz that passes through zero at the last sample
    cm = [lambda time: np.full_like(time, 0.001)] * 16
    cm[worst] = lambda time: 0.08 * np.sin(2 * math.pi * 10e6 * time)
    cm[15 - worst] = lambda time: np.full_like(time, -0.004)
    wakeup_case(tmp_path, cm)
    post.wakeup(tmp_path)
    assert figures_of(capsys)["cm_err_mv"] == pytest.approx(80, rel=1e-3)


def test_wakeup_with_ready_falling_again_fails(tmp_path):
    import post
    wakeup_case(tmp_path, [lambda time: np.full_like(time, 0.001)] * 16)
    data = measure.read_wrdata(tmp_path / "wakeup.txt")
    time = data["time"]
    names = list(data)
    data["ready"] = step(time, 1.8e-6) - step(time, 2.2e-6)
    write_columns(tmp_path / "wakeup.txt", names, [data[name] for name in names])
    with pytest.raises(MeasureError):
        post.wakeup(tmp_path)


def clock_spikes(time, level, height, width=0.2e-9, period=20e-9):
    """level plus a triangle of height and half-width at every clock edge; it adds height * width / period."""
    phase = np.mod(time - 5e-9, period)
    distance = np.minimum(phase, period - phase)
    return level + height * np.maximum(0, 1 - distance / width)


def test_powerdown_current_of_a_settled_leak(tmp_path, capsys):
    import post
    time = np.arange(0, 400e-9 + 1e-12, 0.05e-9)
    write_columns(tmp_path / "powerdown.txt", ["time", "current"], [time, clock_spikes(time, 4.5e-6, 50e-6)])
    post.powerdown(tmp_path)
    assert figures_of(capsys)["pd_ua"] == pytest.approx(4.5 + 50 * 0.2 / 20, rel=1e-3)


def test_powerdown_current_still_climbing_fails(tmp_path):
    import post
    time = np.arange(0, 400e-9 + 1e-12, 0.05e-9)
    for current in (1.3e-6 + 5e-6 * time / 1e-6, 1.3e-6 + 2e-6 * (1 - np.exp(-time / 300e-9))):
        write_columns(tmp_path / "powerdown.txt", ["time", "current"], [time, clock_spikes(time, current, 50e-6)])
        with pytest.raises(MeasureError):
            post.powerdown(tmp_path)


def loop_files(folder, name, margin):
    """Shunt-injection files of a loop that crosses unity at 10 MHz with the given phase margin."""
    freq = np.logspace(3, 10, 701)
    loop = shaped_loop(freq, [(3, 2), (10, -1.5)], [(3, 0), (5, margin - 180), (10, margin - 180)])
    write_wrdata(folder / f"{name}_x.txt", {"frequency": freq, "x": np.ones_like(loop), "y": -loop})
    write_wrdata(folder / f"{name}_y.txt", {"frequency": freq, "x": np.ones_like(loop), "y": np.ones_like(loop)})


@pytest.mark.parametrize("order", [1, -1])
def test_stability_picks_the_worst_in_either_order(tmp_path, capsys, order):
    import post
    freq = sweep(1e5, 1e9, 4001)
    qualities = [1.2, 1.3, 1.4, 1.45, 1.5, 1.55, 1.6, 1.7][::order]
    columns, tap = {"frequency": freq, "buf": np.full(freq.shape, 0.9 + 0j)}, np.full(freq.shape, 0.9 + 0j)
    for k, q in enumerate(qualities, 1):
        tap = tap * biquad(freq, 100e6 / 1.346 ** k, q)
        columns[f"tap{k}"] = tap
    write_wrdata(tmp_path / "sections.txt", columns)
    margins = [70 - k for k in range(16)][::order]
    for k in range(1, 9):
        for j, node in enumerate(("a", "b")):
            loop_files(tmp_path, f"cmfb{k}{node}", margins[2 * (k - 1) + j])
    loop_files(tmp_path, "linetop", 60 if order == 1 else 48)
    loop_files(tmp_path, "linebottom", 52)
    post.stability(tmp_path)
    figures = figures_of(capsys)
    assert figures["q_min"] == pytest.approx(1.2, rel=5e-3)
    assert figures["q_max"] == pytest.approx(1.7, rel=5e-3)
    assert figures["q1"] == pytest.approx(qualities[0], rel=5e-3)
    assert figures["cmfb_pm_deg"] == pytest.approx(55, abs=1e-6)
    assert figures["cmfb1a_pm_deg"] == pytest.approx(margins[0], abs=1e-6)
    assert figures["bias_pm_deg"] == pytest.approx(52 if order == 1 else 48, abs=1e-6)


def offset_case(folder, margins):
    for k, margin in enumerate(margins, 1):
        loop_files(folder, f"offset{k}", margin)


@pytest.mark.parametrize("order", [1, -1])
def test_offset_loops_pick_the_worst_in_either_order(tmp_path, capsys, order):
    import post
    margins = [80, 75, 62, 70, 85, 90, 66, 48][::order]
    offset_case(tmp_path, margins)
    post.offset_loops(tmp_path)
    figures = figures_of(capsys)
    assert figures["offset_pm_deg"] == pytest.approx(48, abs=1e-6)
    for k, margin in enumerate(margins, 1):
        assert figures[f"offset{k}_pm_deg"] == pytest.approx(margin, abs=1e-6)


def test_offset_loop_of_the_ideal_differential_loop(tmp_path):
    import post
    run_case("loop_differential.sp", tmp_path)
    assert post._loop(tmp_path, "loop") == pytest.approx(51.9, abs=0.2)


def test_offset_loops_fail_on_a_positive_loop(tmp_path):
    import post
    offset_case(tmp_path, [60] * 8)
    data = measure.read_wrdata(tmp_path / "offset5_y.txt")
    write_wrdata(tmp_path / "offset5_y.txt", {"frequency": data["frequency"], "x": -data["x"], "y": data["y"]})
    with pytest.raises(MeasureError):
        post.offset_loops(tmp_path)


@pytest.mark.parametrize("damage", ["missing", "short row"])
def test_offset_loops_fail_on_a_bad_file(tmp_path, damage):
    import post
    offset_case(tmp_path, [60] * 8)
    path = tmp_path / "offset8_y.txt"
    if damage == "missing":
        path.unlink()
    else:
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:-1] + [lines[-1][:40]]) + "\n")
    with pytest.raises(MeasureError):
        post.offset_loops(tmp_path)


def test_dynrange_reads_the_tone_at_the_frequency_applied(tmp_path, capsys):
    import post
    freq = sweep(2e6, 500e6, 2001)
    write_wrdata(tmp_path / "dynrange_ac.txt", {"frequency": freq, "tap3": 2 * biquad(freq, 57e6, 3.0)})
    write_wrdata(tmp_path / "dynrange_noise.txt", {"frequency": freq, "inoise_spectrum": np.full_like(freq, 20e-9)})
    # the tone sits 10% under the response's peak, and the stage limits at 40 mV
    tone, limit, gain = 50e6, 0.04, 2.0
    amplitudes = np.array([0.5, 1, 2, 4, 6, 8, 11, 15, 20, 28]) * 1e-3
    theta = np.linspace(0, 2 * math.pi, 4096, endpoint=False)
    for k, amplitude in enumerate(amplitudes):
        time = np.arange(0, 15 / tone, 1 / tone / 64)
        source = amplitude * np.sin(2 * math.pi * tone * time)
        write_wrdata(tmp_path / f"dynrange_tran{k}", {"time": time, "source": source, "tap3": limit * np.tanh(gain * source / limit)})
    post.dynrange(tmp_path)
    figures = figures_of(capsys)
    first_harmonic = [2 * abs(np.mean(limit * np.tanh(gain * a * np.sin(theta) / limit) * np.sin(theta))) for a in amplitudes]
    expected = measure.compression_1db(amplitudes, np.array(first_harmonic))
    assert figures["p1db_mv"] == pytest.approx(expected * 1e3, rel=2e-3)
    assert figures["tone_mhz"] == pytest.approx(50, rel=1e-5)
    assert figures["bf3_mhz"] == pytest.approx(57e6 * math.sqrt(1 - 1 / 18) / 1e6, rel=2e-3)


# DETECTOR, IDLE AND CONVERSION BENCHES

def detector_case(folder, levels, tap_amplitude=17.5e-3, freq=100e6, shift=0.0):
    """The detector bench's data with envelope levels through reset, full, weak and idle; shift moves every inner time point."""
    time = np.linspace(0, 3.9e-6, 15601)
    time[1:-1] += shift
    env = np.zeros_like(time)
    through, full, weak, idle = levels
    for (start, stop), level in zip(((0.2e-6, 0.95e-6), (0.95e-6, 2.35e-6), (2.35e-6, 3.15e-6), (3.15e-6, 4e-6)), (through, idle, weak, full)):
        inside = (time >= start) & (time < stop)
        before = env[np.nonzero(inside)[0][0] - 1]
        env[inside] = level + (before - level) * np.exp(-(time[inside] - start) / 50e-9)
    tap = np.where(time >= 3.15e-6, tap_amplitude, 0.0) * np.sin(2 * math.pi * freq * time)
    write_columns(folder / "detector_tones.txt", ["time", "env", "tap1"], [time, env, tap])


def test_detector_figures_from_known_levels(tmp_path, capsys):
    import post
    detector_case(tmp_path, (0.152, 0.150, 0.0031, 0.0001))
    post.detector(tmp_path)
    figures = figures_of(capsys)
    assert figures["env_full_mv"] == pytest.approx(150, rel=1e-3)
    assert figures["env_weak_mv"] == pytest.approx(3.0, rel=1e-3)
    assert figures["reset_tone_db"] == pytest.approx(20 * math.log10(152 / 150), rel=1e-2)
    assert figures["tap_full_mv"] == pytest.approx(17.5, rel=1e-2)


def test_detector_full_tone_on_samples_that_miss_the_window_edges(tmp_path, capsys):
    # 100.05 MHz puts just over ten cycles in the 100 ns window, and with the inner points shifted by
    # 0.1 ns the samples inside it span 99.9 ns, so ten whole cycles do not fit in them.
    import post
    detector_case(tmp_path, (0.152, 0.150, 0.0031, 0.0001), freq=100.05e6, shift=0.1e-9)
    post.detector(tmp_path)
    assert figures_of(capsys)["tap_full_mv"] == pytest.approx(17.5, rel=1e-2)


@pytest.mark.parametrize("through, after", [(0.150, 0.165), (0.165, 0.150)])
def test_detector_reset_tone_either_way(tmp_path, capsys, through, after):
    import post
    detector_case(tmp_path, (through, after, 0.003, 0.0))
    post.detector(tmp_path)
    assert figures_of(capsys)["reset_tone_db"] == pytest.approx(20 * math.log10(0.165 / 0.150), rel=1e-2)


def test_detector_weak_tone_is_taken_above_the_idle_level(tmp_path, capsys):
    import post
    detector_case(tmp_path, (0.15, 0.15, 0.0012, 0.0009))
    post.detector(tmp_path)
    assert figures_of(capsys)["env_weak_mv"] == pytest.approx(0.3, rel=1e-2)


@pytest.mark.parametrize("amplitude", [8.75e-3, 35e-3, 0.0])
def test_detector_fails_without_a_full_scale_tap(tmp_path, amplitude):
    import post
    detector_case(tmp_path, (0.15, 0.15, 0.003, 0.0), tap_amplitude=amplitude)
    with pytest.raises(MeasureError):
        post.detector(tmp_path)


@pytest.mark.parametrize("creep, settles", [(100e-6, True), (200e-6, False)])
def test_detector_idle_window_allows_a_creep_under_a_tenth_of_the_idle_limit(tmp_path, capsys, creep, settles):
    import post
    detector_case(tmp_path, (0.15, 0.15, 0.003, 0.0002))
    data = np.loadtxt(tmp_path / "detector_tones.txt", skiprows=1)
    start, stop = post.DETECTOR_WINDOWS["idle"]
    inside = (data[:, 0] >= start - 0.1e-6) & (data[:, 0] <= stop)
    data[inside, 1] += creep * (stop - data[inside, 0]) / 0.2e-6
    write_columns(tmp_path / "detector_tones.txt", ["time", "env", "tap1"], [data[:, 0], data[:, 1], data[:, 2]])
    if settles:
        post.detector(tmp_path)
        assert figures_of(capsys)["env_weak_mv"] == pytest.approx(2.8, abs=0.05)
    else:
        with pytest.raises(MeasureError):
            post.detector(tmp_path)


def test_detector_fails_on_a_missing_file(tmp_path):
    import post
    detector_case(tmp_path, (0.15, 0.15, 0.003, 0.0))
    (tmp_path / "detector_tones.txt").unlink()
    with pytest.raises(MeasureError):
        post.detector(tmp_path)


def idle_case(folder, idle, offset, hold, tap_offset=6e-3):
    """The idle and hold benches' data: envelope levels of every tap in their windows, and the tap offset."""
    time = np.concatenate((np.arange(0, 9e-6, 1e-9), np.arange(9e-6, 102e-6, 20e-9)))
    columns = [np.where(time < 5.55e-6, idle[k], np.where(time < 50e-6, offset[k], hold[k])) for k in range(8)]
    short = time <= 8.6e-6
    tap = np.where(time < 5.5e-6, 0.0, tap_offset)
    names = [f"env{k}" for k in range(1, 9)]
    write_columns(folder / "idle.txt", ["time"] + names + ["offset"], [time[short]] + [c[short] for c in columns] + [tap[short]])
    write_columns(folder / "hold.txt", ["time"] + names, [time] + columns)


def test_idle_figures_take_the_worst_tap(tmp_path, capsys):
    import post
    idle = [0.0001] * 8
    idle[4] = -0.0004
    offset = [0.0002] * 8
    offset[7] = 0.0003
    hold = [0.0001] * 8
    hold[0] = -0.00035
    idle_case(tmp_path, idle, offset, hold)
    post.idle(tmp_path)
    post.hold(tmp_path)
    figures = figures_of(capsys)
    assert figures["env_idle_mv"] == pytest.approx(0.4, rel=1e-3)
    assert figures["env_offset_mv"] == pytest.approx(0.3, rel=1e-3)
    assert figures["hold_mv"] == pytest.approx(0.35, rel=1e-3)
    assert figures["tap_offset_mv"] == pytest.approx(6, rel=1e-3)


def test_hold_takes_the_worst_tap_in_either_order(tmp_path, capsys):
    import post
    hold = [0.0001] * 8
    hold[7] = 0.00045
    hold[2] = -0.0002
    idle_case(tmp_path, [0.0] * 8, [0.0] * 8, hold)
    post.hold(tmp_path)
    assert figures_of(capsys)["hold_mv"] == pytest.approx(0.45, rel=1e-3)
    idle_case(tmp_path, [0.0] * 8, [0.0] * 8, hold[::-1])
    post.hold(tmp_path)
    assert figures_of(capsys)["hold_mv"] == pytest.approx(0.45, rel=1e-3)


def test_hold_fails_on_a_missing_file_or_a_short_run(tmp_path):
    import post
    idle_case(tmp_path, [0.0] * 8, [0.0] * 8, [0.0] * 8)
    (tmp_path / "hold.txt").replace(tmp_path / "long.txt")
    with pytest.raises(MeasureError):
        post.hold(tmp_path)
    (tmp_path / "idle.txt").replace(tmp_path / "hold.txt")
    with pytest.raises(MeasureError):
        post.hold(tmp_path)


@pytest.mark.parametrize("tap_offset", [0.0, 2e-3, -2.5e-3])
def test_idle_fails_when_the_offset_case_put_no_offset(tmp_path, tap_offset):
    import post
    idle_case(tmp_path, [0.0] * 8, [0.0] * 8, [0.0] * 8, tap_offset=tap_offset)
    with pytest.raises(MeasureError):
        post.idle(tmp_path)


def test_idle_fails_on_an_envelope_still_moving(tmp_path):
    import post
    idle_case(tmp_path, [0.0] * 8, [0.0] * 8, [0.0] * 8)
    data = measure.read_wrdata(tmp_path / "idle.txt")
    time = data["time"]
    data["env3"] = data["env3"] + 0.004 * np.exp(-time / 3e-6)
    write_columns(tmp_path / "idle.txt", list(data), list(data.values()))
    with pytest.raises(MeasureError):
        post.idle(tmp_path)


def idle_with_tails(folder, tails):
    """Idle data whose taps decay from release: tails maps a tap to its level at release and time constant."""
    idle_case(folder, [0.0] * 8, [0.0] * 8, [0.0] * 8)
    data = measure.read_wrdata(folder / "idle.txt")
    time = data["time"]
    for tap, (level, tau) in tails.items():
        data[f"env{tap}"] = np.where(time < 1.225e-6, 0.0, level * np.exp(-(time - 1.225e-6) / tau))
    write_columns(folder / "idle.txt", list(data), list(data.values()))


def test_idle_at_ready_is_the_peak_after_ready_of_the_worst_tap(tmp_path, capsys):
    import post
    # READY at 2.005 us, 0.78 us after release: tails of 0.3 us from -60 mV and 30 mV leave -4.46 and 2.23 mV
    idle_with_tails(tmp_path, {8: (-0.06, 0.3e-6), 3: (0.03, 0.3e-6)})
    post.idle(tmp_path)
    assert figures_of(capsys)["env_ready_mv"] == pytest.approx(60 * math.exp(-0.78 / 0.3), rel=1e-2)
    idle_with_tails(tmp_path, {3: (-0.06, 0.3e-6), 8: (0.03, 0.3e-6)})
    post.idle(tmp_path)
    assert figures_of(capsys)["env_ready_mv"] == pytest.approx(60 * math.exp(-0.78 / 0.3), rel=1e-2)


def test_idle_at_ready_ignores_what_settles_before_ready(tmp_path, capsys):
    import post
    # a 200 mV tail of 50 ns has fallen to about 0.03 uV at READY
    idle_with_tails(tmp_path, {5: (0.2, 50e-9)})
    post.idle(tmp_path)
    assert figures_of(capsys)["env_ready_mv"] < 1e-3


def test_idle_benches_wake_as_the_sequencer_counts():
    import post
    sequencer = (ROOT / "rtl" / "sequencer.sv").read_text()
    counts = [int(re.search(rf"localparam int {name}\s*=\s*(\d+)", sequencer).group(1)) for name in ("BIAS", "CMFB", "SETTLE")]
    assert [post.BIAS_CLOCKS, post.CMFB_CLOCKS, post.SETTLE_CLOCKS] == counts
    bench = (ROOT / "benches" / "detectors.inc").read_text()
    rise = re.search(r"^vbias_en bias_src 0 pwl\(0 0 (\d+)n 0 (\d+)n \{vdd\}\)$", bench, re.M)
    fall = re.search(r"^vdet_rst rst_src 0 pwl\(0 \{vdd\} (\d+)n \{vdd\} (\d+)n 0\)$", bench, re.M)
    assert int(rise[1]) * 1e-9 == pytest.approx(post.BIAS_ON)
    assert int(fall[1]) * 1e-9 == pytest.approx(post.RELEASE)
    assert int(rise[2]) - int(rise[1]) == int(fall[2]) - int(fall[1]) == 1
    assert re.search(r"^rbias_en bias_src bias_en 50$", bench, re.M)
    assert re.search(r"^rdet_rst rst_src det_rst 50$", bench, re.M)
    assert post.READY_WINDOW[0] == pytest.approx(post.RELEASE + counts[2] * 20e-9)


def test_window_peak_reads_the_largest_magnitude_inside_the_window():
    time = np.linspace(0, 1e-6, 1001)
    signal = np.where(time < 0.5e-6, -2e-3, 1e-3)
    assert measure.window_peak(time, signal, 0.1e-6, 0.4e-6) == pytest.approx(2e-3)
    assert measure.window_peak(time, signal, 0.6e-6, 0.9e-6) == pytest.approx(1e-3)
    with pytest.raises(MeasureError):
        measure.window_peak(time, signal, 0.6e-6, 1.2e-6)
    with pytest.raises(MeasureError):
        measure.window_peak(time, np.where(time < 0.5e-6, np.nan, 1e-3), 0.1e-6, 0.9e-6)


# SEQUENCER EDGES OF THE IDLE BENCHES

def sequencer_edges(folder):
    """First edge of each sequencer_logic output in s, from Icarus, with the wake-up bench's clock and PD."""
    import os
    import subprocess
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")
    sources = [ROOT / "rtl/sequencer.sv", CASES / "sequencer_edges.sv", ROOT / "build/rtl/sg13g2_lgcp_1.v", cells / "sg13g2_udp.v"]
    subprocess.run(["iverilog", "-g2012", "-s", "sequencer_edges", "-o", str(folder / "edges.vvp"), *map(str, sources)],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(folder / "edges.vvp")], check=True, capture_output=True, text=True, timeout=60)
    edges = dict(re.findall(r"^(\w+) ([\d.]+)$", done.stdout, re.M))
    return {name: float(value) * 1e-9 for name, value in edges.items()}


def test_idle_benches_take_their_edges_from_the_sequencer(tmp_path):
    import post
    edges = sequencer_edges(tmp_path)
    assert sorted(edges) == ["bias_enable", "cmfb_enable", "detector_reset", "envelopes_valid"]
    assert edges["bias_enable"] == pytest.approx(post.BIAS_ON, abs=1e-12)
    assert edges["cmfb_enable"] == pytest.approx(post.BIAS_ON + post.BIAS_CLOCKS * post.CLOCK, abs=1e-12)
    assert edges["detector_reset"] == pytest.approx(post.RELEASE, abs=1e-12)
    assert edges["envelopes_valid"] == pytest.approx(post.READY, abs=1e-12)


def test_sequencer_edges_use_the_clock_and_pd_of_the_wakeup_bench():
    import post
    wakeup = (ROOT / "benches" / "wakeup.sp").read_text()
    edges = (CASES / "sequencer_edges.sv").read_text()
    clock = re.search(r"^vclk clk_src 0 pulse\(0 \{vdd\} (\d+)n [\d.]+n [\d.]+n [\d.]+n (\d+)n\)$", wakeup, re.M)
    release = re.search(r"^vpd pd_src 0 pwl\(0 \{vdd\} (\d+)n \{vdd\} \d+n 0\)$", wakeup, re.M)
    delay, period, fall = int(clock[1]), int(clock[2]), int(release[1])
    assert period * 1e-9 == pytest.approx(post.CLOCK)
    assert (delay + period * math.ceil((fall - delay) / period)) * 1e-9 == pytest.approx(post.FIRST_EDGE)
    assert re.search(rf"^\s*#{delay};$", edges, re.M) and re.search(rf"^\s*#{fall} power_down = 1'b0;$", edges, re.M)
    assert re.search(rf"^\s*#{period // 2};$", edges, re.M)


def conversion_case(folder, levels):
    time = np.linspace(0, 2.0e-6, 8001)
    columns = [level * (1 - np.exp(-np.maximum(time - 0.3e-6, 0) / 150e-9)) for level in levels]
    write_columns(folder / "conversion.txt", ["time"] + [f"env{k}" for k in range(1, 9)], [time] + columns)


@pytest.mark.parametrize("low, high", [(0, 7), (7, 0)])
def test_conversion_spread_either_order(tmp_path, capsys, low, high):
    import post
    levels = [0.1] * 8
    levels[low], levels[high] = 0.08, 0.12
    conversion_case(tmp_path, levels)
    post.conversion(tmp_path)
    figures = figures_of(capsys)
    assert figures["spread_db"] == pytest.approx(20 * math.log10(1.5), rel=2e-3)
    assert figures[f"env{low + 1}_mv"] == pytest.approx(80, rel=2e-3)


# CONVERSION UNDER MISMATCH

@pytest.mark.parametrize("order", [1, -1])
def test_lowest_level_either_order(order):
    levels = [0.16, 0.21, 0.18, 0.19, 0.2, 0.17, 0.22, 0.12][::order]
    assert measure.lowest_level(levels) == pytest.approx(0.12)
    levels = [0.16, 0.21, 0.18, -0.03, 0.2, 0.17, 0.22, 0.12][::order]
    assert measure.lowest_level(levels) == pytest.approx(-0.03)


def test_lowest_level_fails_on_bad_levels():
    with pytest.raises(MeasureError):
        measure.lowest_level([0.15] * 7)
    with pytest.raises(MeasureError):
        measure.lowest_level([0.15] * 7 + [float("nan")])


@pytest.mark.parametrize("order", [1, -1])
def test_conversion_lowest_envelope_either_order(tmp_path, capsys, order):
    import post
    levels = [0.16, 0.21, 0.18, 0.19, 0.2, 0.17, 0.22, 0.12][::order]
    conversion_case(tmp_path, levels)
    post.conversion(tmp_path)
    figures = figures_of(capsys)
    assert figures["env_min_mv"] == pytest.approx(120, rel=2e-3)
    assert figures["spread_db"] == pytest.approx(20 * math.log10(0.22 / 0.12), rel=2e-3)


@pytest.mark.parametrize("dead", [0.0, -0.03])
def test_conversion_dead_tap_reads_as_lowest_and_gives_no_spread(tmp_path, capsys, dead):
    import post
    levels = [0.15] * 8
    levels[3] = dead
    conversion_case(tmp_path, levels)
    post.conversion(tmp_path)
    printed = capsys.readouterr()
    figures = {name: float(value) for name, value in (line.split(" = ") for line in printed.out.splitlines())}
    assert figures["env_min_mv"] == pytest.approx(dead * 1e3, rel=2e-3, abs=1e-6)
    assert figures["env4_mv"] == pytest.approx(dead * 1e3, rel=2e-3, abs=1e-6)
    assert "spread_db" not in figures
    assert "tap 4" in printed.err


@pytest.mark.parametrize("damage", ["missing", "garbled", "no tap 8"])
def test_conversion_fails_on_a_bad_file(tmp_path, damage):
    import post
    conversion_case(tmp_path, [0.15] * 8)
    path = tmp_path / "conversion.txt"
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        lines = path.read_text().splitlines()
        lines[500] = lines[500].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    else:
        data = measure.read_wrdata(path)
        del data["env8"]
        write_columns(path, list(data), list(data.values()))
    with pytest.raises(MeasureError):
        post.conversion(tmp_path)


@pytest.mark.parametrize("peak", [1, 5, 8])
def test_peak_tap_finds_the_largest(peak):
    finals = [0.01 * k for k in range(1, 9)]
    finals[peak - 1] = 1.0
    assert measure.peak_tap(finals) == peak


def test_peak_tap_needs_eight_taps():
    with pytest.raises(MeasureError):
        measure.peak_tap([0.1] * 7)


def test_settled_level_of_a_known_step():
    time = np.linspace(0, 2e-6, 20001)
    signal = 0.05 * (1 - np.exp(-time / 100e-9))
    assert measure.settled_level(time, signal, 1.5e-6, 2e-6) == pytest.approx(0.05, rel=1e-5)
    with pytest.raises(MeasureError):
        measure.settled_level(time, signal, 0.2e-6, 0.4e-6)


def test_spread_and_worst_magnitude_fail_on_bad_levels():
    with pytest.raises(MeasureError):
        measure.spread_db([0.1, -0.1])
    with pytest.raises(MeasureError):
        measure.worst_magnitude([0.1, float("nan")])
    assert measure.worst_magnitude([0.1, -0.3, 0.2]) == pytest.approx(0.3)
    assert measure.spread_db([0.2, 0.1]) == pytest.approx(20 * math.log10(2))


# CHANNEL PLACEMENT

def settling(time, start, before, after, tau=220e-9):
    return np.where(time < start, before, after + (before - after) * np.exp(-np.maximum(time - start, 0) / tau))


def test_tail_level_finds_where_a_rising_or_falling_tail_goes():
    time = np.linspace(0, 1e-6, 4001)
    for before, after in ((0.05, 0.08), (0.16, 0.11)):
        signal = settling(time, 0.55e-6, before, after) + 0.5e-3 * np.sin(2 * math.pi * 40e6 * time)
        window = measure.whole_periods(20e6, 0.1e-6)
        assert abs(measure.window_mean(time, signal, 1e-6 - window, 1e-6) / after - 1) > 0.03
        assert measure.tail_level(time, signal, 1e-6, window, most=0.15) == pytest.approx(after, rel=1e-4)


def test_tail_level_of_a_settled_signal_is_its_mean():
    time = np.linspace(0, 1e-6, 4001)
    assert measure.tail_level(time, np.full_like(time, 0.12), 1e-6, 0.1e-6) == pytest.approx(0.12)


@pytest.mark.parametrize("case", ["growing", "turning", "far", "outside"])
def test_tail_level_refuses_what_is_no_settling_tail(case):
    time = np.linspace(0, 1e-6, 4001)
    signal = {"growing": 0.1 * np.exp(time / 150e-9), "turning": 0.1 - 0.02 * ((time - 0.85e-6) / 0.15e-6) ** 2,
              "far": settling(time, 0.65e-6, 0.0, 0.1), "outside": settling(time, 0.3e-6, 0.0, 0.1)}[case]
    with pytest.raises(MeasureError):
        measure.tail_level(time, signal, 1.2e-6 if case == "outside" else 1e-6, 0.1e-6, most=0.15)


def test_whole_periods_nearest_the_length():
    assert measure.whole_periods(41e6, 0.1e-6) == pytest.approx(4 / 41e6)
    assert measure.whole_periods(10.8e6, 0.1e-6) == pytest.approx(1 / 10.8e6)
    assert measure.whole_periods(19.9e6, 0.1e-6) == pytest.approx(2 / 19.9e6)
    with pytest.raises(MeasureError):
        measure.whole_periods(0, 0.1e-6)


def test_level_envelope_interpolates_in_db_and_bounds_low_levels():
    table = [(-22, 0.02), (-16, 0.04), (-10, 0.16)]
    assert measure.level_envelope(table, -13) == pytest.approx(0.08)
    assert measure.level_envelope(table, -19) == pytest.approx(math.sqrt(0.02 * 0.04))
    assert measure.level_envelope(table, -10) == pytest.approx(0.16)
    assert measure.level_envelope(table, -30) == pytest.approx(0.02)
    assert measure.level_envelope([(-10, 0.16)], -10) == pytest.approx(0.16)


@pytest.mark.parametrize("table, level", [([(-22, 0.02), (-10, 0.16)], -9), ([(-10, 0.16), (-22, 0.02)], -13),
                                          ([(-22, 0.0), (-10, 0.16)], -13), ([(-10, 0.16)], -13), ([], -10)])
def test_level_envelope_refuses_levels_over_the_table_and_bad_tables(table, level):
    with pytest.raises(MeasureError):
        measure.level_envelope(table, level)


def test_own_margin_in_either_order():
    assert measure.own_margin({3: 0.2, 4: 0.1, 2: 0.15}, 3) == (pytest.approx(20 * math.log10(0.2 / 0.15)), 2)
    assert measure.own_margin({3: 0.2, 4: 0.15, 2: 0.1}, 3) == (pytest.approx(20 * math.log10(0.2 / 0.15)), 4)
    assert measure.own_margin({3: 0.1, 4: 0.2, 2: 0.05}, 3) == (pytest.approx(-20 * math.log10(2)), 4)
    with pytest.raises(MeasureError):
        measure.own_margin({4: 0.2, 2: 0.1}, 3)
    with pytest.raises(MeasureError):
        measure.own_margin({3: -0.01, 4: 0.02}, 3)


def test_response_at_a_frequency_between_points():
    freq = sweep(2e6, 500e6, 241)
    response = biquad(freq, 55e6, 1.4, gain=3)
    at = 41.3e6
    assert measure.response_db_at(freq, response, at) == pytest.approx(20 * math.log10(abs(biquad(at, 55e6, 1.4, gain=3))), abs=0.01)
    with pytest.raises(MeasureError):
        measure.response_db_at(freq, response, 600e6)


def cascade_case(folder):
    """tuning.txt of a cascade of eight biquads on the channel plan; returns the frequency, the taps and their BFs."""
    freq = sweep(2e6, 500e6, 241)
    taps, tap = [], np.ones(freq.shape, dtype=complex)
    for k in range(1, 9):
        tap = tap * biquad(freq, 100e6 / 1.346 ** (k - 1) / 0.86, 1.4, gain=0.8)
        taps.append(tap)
    write_wrdata(folder / "tuning.txt", {"frequency": freq, **{f"tap{k}": tap for k, tap in enumerate(taps, 1)}})
    return freq, taps, [measure.best_frequency(freq, tap) for tap in taps]


def law(scale, level_db):
    """A detector law that is a power of the level, so interpolation in dB is exact."""
    return scale * 0.16 * 10 ** (0.5 * (level_db + 10) / 20)


def detectors_case(folder, best, scale, tone_freq=None, drop=None):
    """The detector runs at every offset, each envelope settling to law(scale(detector, channel), level)."""
    import post
    for offset in post.PLACEMENT_OFFSETS:
        schedule = post.placement_schedule(offset)
        time = np.arange(0, schedule[-1][1] + 1e-12, 0.25e-9)
        amplitude = np.zeros_like(time)
        starts = [0.0] + [end + post.PLACEMENT_EDGE for _, end in schedule[:-1]]
        for (level, end), start in zip(schedule, starts):
            amplitude[time >= start] = post.placement_amplitude(level)
        columns = {"time": time, "amplitude": amplitude}
        for detector, channel in post.placement_detectors(offset).items():
            env = np.zeros_like(time)
            for (level, _), start in zip(schedule, starts):
                start = max(start, 0.3e-6)
                env = np.where(time >= start, settling(time, start, np.interp(start, time, env), law(scale(detector, channel), level)), env)
            columns[f"env{detector}"] = env
            columns[f"tone{detector}"] = 2 * amplitude * np.sin(2 * math.pi * (tone_freq or best[channel - 1]) * time)
        if offset != drop:
            write_wrdata(folder / f"detectors_{offset:+d}.txt", columns)


def expected_placement(freq, taps, best, scale):
    margins = []
    for channel in range(1, 9):
        gains = {tap: measure.response_db_at(freq, taps[tap - 1], best[channel - 1]) for tap in range(1, 9) if abs(tap - channel) <= 2}
        env = {tap: law(scale(tap, channel), max(-10 + gain - gains[channel], -22)) for tap, gain in gains.items()}
        rival = max((tap for tap in env if tap != channel), key=env.get)
        margins.append((20 * math.log10(env[channel] / env[rival]), rival))
    return margins


@pytest.mark.parametrize("misplaced", [(5, 4), (5, 6), (1, 2), (8, 7)])
def test_placement_counts_own_taps_and_names_the_rival(tmp_path, capsys, misplaced):
    import post
    freq, taps, best = cascade_case(tmp_path)
    # every detector converts a tone a channel below its own 1 dB better; one converts the named tone 6 dB better
    def scale(detector, channel):
        return (2.0 if (detector, channel) == (misplaced[1], misplaced[0]) else 1.0) * 10 ** (0.05 * (channel - detector) / 1)
    detectors_case(tmp_path, best, scale)
    post.placement(tmp_path)
    figures = figures_of(capsys)
    expected = expected_placement(freq, taps, best, scale)
    assert figures["own_taps"] == sum(margin > 0 for margin, _ in expected)
    assert figures["own_taps"] < 8
    assert figures[f"margin{misplaced[0]}_db"] < 0
    assert figures[f"rival{misplaced[0]}"] == misplaced[1]
    for channel, (margin, rival) in enumerate(expected, 1):
        assert figures[f"margin{channel}_db"] == pytest.approx(margin, abs=1e-3)
        assert figures[f"rival{channel}"] == rival
        assert figures[f"bf{channel}_mhz"] == pytest.approx(best[channel - 1] / 1e6, rel=1e-5)


def test_placement_of_a_well_placed_bank_reads_eight(tmp_path, capsys):
    import post
    _, _, best = cascade_case(tmp_path)
    detectors_case(tmp_path, best, lambda detector, channel: 1.0)
    post.placement(tmp_path)
    figures = figures_of(capsys)
    assert figures["own_taps"] == 8
    assert min(figures[f"margin{k}_db"] for k in range(1, 9)) > 0


@pytest.mark.parametrize("damage", ["missing run", "tone off its BF", "no cascade"])
def test_placement_fails_on_missing_or_wrong_runs(tmp_path, damage):
    import post
    _, _, best = cascade_case(tmp_path)
    detectors_case(tmp_path, best, lambda detector, channel: 1.0, drop=1 if damage == "missing run" else None,
                   tone_freq=40e6 if damage == "tone off its BF" else None)
    if damage == "no cascade":
        (tmp_path / "tuning.txt").unlink()
    with pytest.raises(MeasureError):
        post.placement(tmp_path)


def test_placement_fails_when_the_levels_differ_from_the_schedule(tmp_path):
    import post
    _, _, best = cascade_case(tmp_path)
    detectors_case(tmp_path, best, lambda detector, channel: 1.0)
    data = measure.read_wrdata(tmp_path / "detectors_+1.txt")
    data["amplitude"] = data["amplitude"] * 2
    write_wrdata(tmp_path / "detectors_+1.txt", data)
    with pytest.raises(MeasureError):
        post.placement(tmp_path)


def test_placement_decks_follow_the_schedule_and_the_fixture():
    import post
    import placement
    best = [100e6 / 1.346 ** k for k in range(8)]
    deck = placement.fixture_deck("/header.spice", best, 2)
    for detector in range(1, 9):
        assert f"xdet{detector} " in deck
        silent = re.search(rf"^btone{detector}n tone{detector}n vcm v = 0$", deck, re.M) is not None
        assert silent == (detector > 6)
        assert (f"wrdata detectors_+2.txt" in deck) and ((f" env{detector} " in deck) == (detector <= 6))
    assert f".param freq1={best[2]:.10g}" in deck
    points = [float(word) for word in re.search(r"^vamp amp 0 pwl\((.*)\)$", deck, re.M)[1].split()]
    schedule = post.placement_schedule(2)
    assert points[2::4] == pytest.approx([end for _, end in schedule])
    assert points[3::4] == pytest.approx([post.placement_amplitude(level) for level, _ in schedule], rel=1e-5)
    assert re.search(rf"^tran 0.25n {schedule[-1][1]:.6g}$", deck, re.M)
    assert "wrdata detectors_+2.txt amplitude env1 env2" in deck
    cascade = placement.cascade_deck("/header.spice", "/cells.spice")
    assert "section3.sp" not in cascade and cascade.count(".include") == 9
    assert "ac dec 100 2meg 500meg" in cascade


def tones_case(folder, channels, envelopes, amplitude=5.534e-3, previous=0.0):
    """The whole-core tone runs: envelopes[i] are the eight settled envelopes of tone i, which settle from the
    last tone's with the envelope's time constant; previous adds a slow tail on the last tone's own tap."""
    import post
    freq = sweep(2e6, 500e6, 241)
    best = {k: 100e6 / 1.346 ** (k - 1) for k in channels}
    write_wrdata(folder / "tones_ac.txt", {"frequency": freq, **{f"tap{k}": biquad(freq, best[k] / math.sqrt(1 - 1 / (2 * 1.4 ** 2)), 1.4)
                                                                   for k in channels}})
    time = np.linspace(0, post.TONE_SPANS[-1][1], 7201)
    columns = {"time": time}
    for tap in range(1, 9):
        env = np.zeros_like(time)
        for i, (start, _) in enumerate(post.TONE_SPANS):
            begin = max(start, 0.3e-6)
            env = np.where(time >= begin, settling(time, begin, np.interp(begin, time, env), envelopes[i][tap - 1], 100e-9), env)
            if i and tap == channels[i - 1]:
                env = env + np.where(time >= start, previous * np.exp(-(time - start) / 0.8e-6), 0)
        columns[f"env{tap}"] = env
    for i, k in enumerate(channels):
        start, end = post.TONE_SPANS[i]
        columns[f"tap{k}"] = np.where((time >= start) & (time <= end), amplitude, 0) * np.sin(2 * math.pi * best[k] * time)
    write_wrdata(folder / "tones.txt", columns)


def tone_envelopes(channels, rivals):
    """Envelopes of each tone: own tap 150 mV, neighbours 100 mV, rivals maps a tone to a tap at 180 mV."""
    envelopes = []
    for channel in channels:
        levels = [0.1 if abs(tap - channel) == 1 else 0.02 for tap in range(1, 9)]
        levels[channel - 1] = 0.15
        if channel in rivals:
            levels[rivals[channel] - 1] = 0.18
        envelopes.append(levels)
    return envelopes


@pytest.mark.parametrize("bench, channels, rivals", [("placement_odd", (1, 3, 5, 7), {3: 2}), ("placement_odd", (1, 3, 5, 7), {3: 4}),
                                                     ("placement_even", (2, 4, 6, 8), {8: 7, 2: 1})])
def test_tones_count_own_taps_in_either_order(tmp_path, capsys, bench, channels, rivals):
    import post
    tones_case(tmp_path, channels, tone_envelopes(channels, rivals))
    getattr(post, bench)(tmp_path)
    figures = figures_of(capsys)
    assert figures["own_taps"] == 4 - len(rivals)
    for channel in channels:
        if channel in rivals:
            assert figures[f"margin{channel}_db"] == pytest.approx(20 * math.log10(0.15 / 0.18), abs=2e-2)
            assert figures[f"rival{channel}"] == rivals[channel]
        else:
            assert figures[f"margin{channel}_db"] == pytest.approx(20 * math.log10(1.5), abs=2e-2)
        assert figures[f"env{channel}_mv"] == pytest.approx(150, rel=2e-3)
        assert figures[f"tap{channel}_mv"] == pytest.approx(5.534, rel=2e-2)


def test_tones_read_a_dead_own_tap_as_a_deep_negative_margin(tmp_path, capsys):
    import post
    channels = (1, 3, 5, 7)
    envelopes = tone_envelopes(channels, {})
    envelopes[1][2] = 0.0005
    tones_case(tmp_path, channels, envelopes)
    post.placement_odd(tmp_path)
    figures = figures_of(capsys)
    assert figures["own_taps"] == 3
    assert figures["margin3_db"] == pytest.approx(20 * math.log10(0.0005 / 0.1), abs=0.5)


@pytest.mark.parametrize("damage", ["half level", "previous tone", "missing ac"])
def test_tones_fail_on_a_wrong_level_an_undecayed_tone_or_a_missing_file(tmp_path, damage):
    import post
    channels = (1, 3, 5, 7)
    tones_case(tmp_path, channels, tone_envelopes(channels, {}), amplitude=2.767e-3 if damage == "half level" else 5.534e-3,
               previous=0.15 if damage == "previous tone" else 0.0)
    if damage == "missing ac":
        (tmp_path / "tones_ac.txt").unlink()
    with pytest.raises(MeasureError):
        post.placement_odd(tmp_path)


def test_tone_spans_match_the_tone_sources():
    import post
    source = (ROOT / "benches" / "tones.inc").read_text()
    edges = []
    for slot in range(1, 5):
        gate = re.search(rf"\{{amp{slot}\}} \* pwl\(time, ([^)]*)\)", source)[1]
        words = [word.strip() for word in gate.split(",")]
        times = [float(word.rstrip("u")) * (1e-6 if word.endswith("u") else 1) for word in words[::2]]
        on = [time for time, level in zip(times, words[1::2]) if level == "1"]
        assert words[-1] == words[-3], f"gate {slot} must end flat"
        edges.append((0.0 if slot == 1 else min(on) - 2e-9, max(on)))
    assert edges == [pytest.approx(span) for span in post.TONE_SPANS]
    reset = re.search(r"^vdet_rst rst_src 0 pwl\(0 \{vdd\} (\d+)n", source, re.M)[1]
    assert float(reset) * 1e-9 < post.TONE_SPANS[0][1] - 0.8e-6
