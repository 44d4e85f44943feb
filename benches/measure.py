"""Figures of the TIACS benches, computed from the data that the decks write with wrdata."""

import math

import numpy as np

RATIO = 1.346
TOP_BF = 100e6
TAPS = 8


class MeasureError(Exception):
    """A figure that can't be taken from the data at hand."""


# READING

def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector takes two columns under one name; it comes back as one complex array.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if len(header) < 2 or not rows:
        raise MeasureError(f"{path} holds no data")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} has a line that is not numbers") from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise MeasureError(f"{path} has rows of another width than its header")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")

    columns, index = {header[0]: table[:, 0]}, 1
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = table[:, index] + 1j * table[:, index + 1]
            index += 2
        else:
            columns[name] = table[:, index]
            index += 1
    return columns


def column(columns, name):
    if name not in columns:
        raise MeasureError(f"no vector {name} in the data (have {', '.join(columns)})")
    return columns[name]


def checked_sweep(x, y, what):
    """x and y as arrays, where x rises and both are finite and of one length."""
    x, y = np.asarray(x), np.asarray(y)
    if x.ndim != 1 or x.shape != y.shape or x.size < 5:
        raise MeasureError(f"{what}: too few points or unequal lengths")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError(f"{what}: data not finite")
    if np.any(np.diff(x) < 0) or x[-1] <= x[0]:
        raise MeasureError(f"{what}: the sweep does not rise")
    return x, y


# FREQUENCY RESPONSE

def best_frequency(freq, response):
    """Frequency of the peak of |response|, refined by a parabola in log f and dB.

    A peak on the first or last point is no best frequency: the sweep missed it.
    """
    freq, response = checked_sweep(freq, np.abs(response), "best frequency")
    if np.any(freq <= 0) or np.any(response <= 0):
        raise MeasureError("best frequency: frequencies and gains must be positive")
    db = 20 * np.log10(response)
    peak = int(np.argmax(db))
    if peak == 0 or peak == freq.size - 1:
        raise MeasureError("best frequency: the peak lies on the edge of the sweep")
    x = np.log10(freq[peak - 1:peak + 2])
    y = db[peak - 1:peak + 2]
    denominator = (x[0] - x[1]) * (x[0] - x[2]) * (x[1] - x[2])
    a = (x[2] * (y[1] - y[0]) + x[1] * (y[0] - y[2]) + x[0] * (y[2] - y[1])) / denominator
    b = (x[2] ** 2 * (y[0] - y[1]) + x[1] ** 2 * (y[2] - y[0]) + x[0] ** 2 * (y[1] - y[2])) / denominator
    if a >= 0:
        return float(freq[peak])
    return float(10 ** (-b / (2 * a)))


def band_3db(freq, response):
    """Lower and upper -3 dB frequencies around the peak, interpolated in log f."""
    freq, magnitude = checked_sweep(freq, np.abs(response), "-3 dB band")
    db = 20 * np.log10(np.maximum(magnitude, 1e-300))
    peak = int(np.argmax(db))
    level = db[peak] - 3.0
    below = np.nonzero(db[:peak] < level)[0]
    above = np.nonzero(db[peak:] < level)[0]
    if below.size == 0 or above.size == 0:
        raise MeasureError("-3 dB band: the response does not fall 3 dB on both sides within the sweep")
    low, high = below[-1], peak + above[0]
    edges = []
    for first in (low, high - 1):
        x0, x1 = math.log10(freq[first]), math.log10(freq[first + 1])
        y0, y1 = db[first], db[first + 1]
        edges.append(10 ** (x0 + (level - y0) * (x1 - x0) / (y1 - y0)))
    return edges[0], edges[1]


def ratio_deviation(best):
    """Worst deviation, in percent, of an adjacent best-frequency ratio from 1.346."""
    best = _taps(best)
    ratios = best[:-1] / best[1:]
    return float(np.max(np.abs(ratios / RATIO - 1)) * 100)


def grid_deviation(best):
    """Worst deviation, in percent, of a tap's best frequency from its channel, 100 MHz / 1.346^(k-1)."""
    best = _taps(best)
    grid = TOP_BF / RATIO ** np.arange(TAPS)
    return float(np.max(np.abs(best / grid - 1)) * 100)


def _taps(best):
    best = np.asarray(best, dtype=float)
    if best.shape != (TAPS,) or not np.all(np.isfinite(best)) or np.any(best <= 0):
        raise MeasureError(f"need {TAPS} positive best frequencies, tap 1 first")
    return best


# STABILITY

def phase_margin(freq, forward, backward):
    """Phase margin in degrees of a negative feedback loop measured by two shunt injections.

    forward is v(y)/v(x) with the current injected at x, backward v(x)/v(y) with it injected at y.
    For blocks that are unilateral their product is the loop's return, L = -T. The phase of T is
    unwrapped from its low-frequency value and read at every frequency where |T| passes 1, in either
    direction, and the worst of those margins is returned with its frequency. A loop still above
    unity at the last frequency has a crossing outside the sweep, and fails.
    """
    freq, forward = checked_sweep(freq, np.asarray(forward, dtype=complex), "phase margin")
    backward = np.asarray(backward, dtype=complex)
    if backward.shape != forward.shape or not np.all(np.isfinite(backward)):
        raise MeasureError("phase margin: the two injections differ in length or hold bad values")
    loop = -forward * backward
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise MeasureError("phase margin: the loop gain is under 1 at the first frequency")
    if abs(np.angle(loop[0], deg=True)) > 90:
        raise MeasureError("phase margin: the loop is positive feedback at low frequency")
    if magnitude[-1] >= 1:
        raise MeasureError("phase margin: the loop gain is still 1 or more at the last frequency")
    if np.any(magnitude == 0):
        raise MeasureError("phase margin: the loop gain is zero at some frequency")

    phase = np.unwrap(np.angle(loop))
    above = magnitude >= 1
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    margins = []
    for k in crossings:
        x0, x1 = math.log10(freq[k]), math.log10(freq[k + 1])
        y0, y1 = math.log10(magnitude[k]), math.log10(magnitude[k + 1])
        share = (0 - y0) / (y1 - y0)
        at_unity = phase[k] + share * (phase[k + 1] - phase[k])
        margins.append((180 + math.degrees(at_unity), 10 ** (x0 + share * (x1 - x0))))
    margin, unity = min(margins)
    return float(margin), float(unity)


def section_shape(freq, response):
    """Pole frequency, Q and DC gain (dB) of one biquad section from its .ac response.

    The pole is where the phase passes -90 degrees, and Q = |H(f_pole)| / |H(0)|.
    """
    freq, response = checked_sweep(freq, np.asarray(response, dtype=complex), "section shape")
    dc = abs(response[0])
    if dc <= 0:
        raise MeasureError("section shape: no DC gain")
    # absolute phase, so the first point must lie well below the pole; an inverting hookup is turned round
    phase = np.unwrap(np.angle(response * np.sign(response[0].real)))
    past = np.nonzero(phase <= -math.pi / 2)[0]
    if past.size == 0 or past[0] == 0:
        raise MeasureError("section shape: the phase never reaches -90 degrees")
    k = int(past[0])
    share = (-math.pi / 2 - phase[k - 1]) / (phase[k] - phase[k - 1])
    log_pole = math.log10(freq[k - 1]) + share * (math.log10(freq[k]) - math.log10(freq[k - 1]))
    at_pole = abs(response[k - 1]) + share * (abs(response[k]) - abs(response[k - 1]))
    return float(10 ** log_pole), float(at_pole / dc), float(20 * math.log10(dc))


# LINEARITY AND NOISE

def whole_cycles(time, freq):
    """How many whole cycles of freq the samples span, which may be a little less than their window."""
    if len(time) < 2 or not freq > 0:
        raise MeasureError("whole cycles: need two samples and a positive frequency")
    return int((time[-1] - time[0]) * freq)


def tone_amplitude(time, signal, freq, cycles):
    """Amplitude of the tone at freq over the last whole cycles of a transient, by a one-bin DFT."""
    time, signal = checked_sweep(time, signal, "tone amplitude")
    start = time[-1] - cycles / freq
    if start < time[0]:
        raise MeasureError("tone amplitude: the run is shorter than the cycles asked for")
    grid = np.linspace(start, time[-1], int(cycles * 64), endpoint=False)
    sampled = np.interp(grid, time, signal)
    phase = 2 * math.pi * freq * grid
    return float(2 * abs(np.mean(sampled * np.exp(-1j * phase))))


def tone_frequency(time, signal):
    """Frequency of a single tone from its rising crossings of the level midway between its extremes.

    Every period between crossings must agree within 1%, so a signal that is not one steady tone fails.
    """
    time, signal = checked_sweep(time, signal, "tone frequency")
    level = (np.max(signal) + np.min(signal)) / 2
    above = signal > level
    edges = np.nonzero(~above[:-1] & above[1:])[0]
    if edges.size < 3 or np.max(signal) == np.min(signal):
        raise MeasureError("tone frequency: fewer than three rising crossings in the run")
    share = (level - signal[edges]) / (signal[edges + 1] - signal[edges])
    crossings = time[edges] + share * (time[edges + 1] - time[edges])
    periods = np.diff(crossings)
    if np.max(periods) - np.min(periods) > 0.01 * np.mean(periods):
        raise MeasureError("tone frequency: the periods of the signal differ by more than 1%")
    return float((crossings.size - 1) / (crossings[-1] - crossings[0]))


def compression_1db(amplitudes, outputs):
    """Input amplitude at which the gain has fallen 1 dB below its small-signal value.

    The small-signal gain is that of the smallest amplitude; the point is interpolated in dB.
    """
    amplitudes, outputs = checked_sweep(amplitudes, outputs, "1 dB compression")
    if np.any(amplitudes <= 0) or np.any(outputs <= 0):
        raise MeasureError("1 dB compression: amplitudes must be positive")
    gain_db = 20 * np.log10(outputs / amplitudes)
    drop = gain_db[0] - gain_db
    past = np.nonzero(drop >= 1.0)[0]
    if past.size == 0:
        raise MeasureError("1 dB compression: the gain never falls 1 dB within the sweep")
    k = int(past[0])
    x0, x1 = math.log10(amplitudes[k - 1]), math.log10(amplitudes[k])
    share = (1.0 - drop[k - 1]) / (drop[k] - drop[k - 1])
    return float(10 ** (x0 + share * (x1 - x0)))


def band_noise(freq, density, low, high):
    """RMS of a noise density (per root hertz) integrated from low to high by the trapezoid rule."""
    freq, density = checked_sweep(freq, np.abs(density), "band noise")
    if not freq[0] <= low < high <= freq[-1]:
        raise MeasureError("band noise: the band lies outside the sweep")
    inside = (freq > low) & (freq < high)
    grid = np.concatenate(([low], freq[inside], [high]))
    power = np.interp(grid, freq, density ** 2)
    return float(math.sqrt(np.trapezoid(power, grid)))


def dynamic_range(compression_amplitude, noise_rms):
    """Input 1 dB compression point, as an rms sine, over the input-referred noise, in dB."""
    if not (compression_amplitude > 0 and noise_rms > 0):
        raise MeasureError("dynamic range: compression point and noise must be positive")
    return float(20 * math.log10(compression_amplitude / math.sqrt(2) / noise_rms))


# WINDOWS AND SETTLING

def _window(time, signal, start, stop, what):
    """Time points and values of the piecewise-linear signal from start to stop, both ends included."""
    time, signal = checked_sweep(time, signal, what)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"{what}: {start:g} to {stop:g} lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return grid, np.interp(grid, time, signal)


def window_mean(time, signal, start, stop):
    """Mean of the piecewise-linear signal from start to stop, which must lie inside the run."""
    grid, values = _window(time, signal, start, stop, "window mean")
    return float(np.trapezoid(values, grid) / (stop - start))


def window_peak(time, signal, start, stop):
    """Largest magnitude of the piecewise-linear signal from start to stop, which must lie inside the run."""
    _, values = _window(time, signal, start, stop, "window peak")
    return float(np.max(np.abs(values)))


def final_value(time, signal, window=0.5e-6, drift=0.01, floor=0.0):
    """Mean of the last window of a run, where the signal has come within a tolerance of where it is going.

    The tolerance is drift times that mean, or floor where that is larger. The means of the last three
    windows give two steps, and a last step under a tenth of the tolerance counts as flat. A larger last
    step may be half the tolerance at most, and the steps must shrink as an exponential tail does, with
    the rest of that tail, d2 r / (1 - r) for r = d2 / d1, within the tolerance. Note that a tail so slow
    that it moves less than a tenth of the tolerance a window can't be told from a level.
    """
    time, signal = checked_sweep(time, signal, "final value")
    end = time[-1]
    if end - time[0] < 3 * window:
        raise MeasureError("final value: the run is shorter than three windows")
    means = [window_mean(time, signal, end - k * window, end - (k - 1) * window) for k in (3, 2, 1)]
    last = means[-1]
    first_step, second_step = means[1] - means[0], means[2] - means[1]
    tolerance = max(drift * abs(last), floor)
    if abs(second_step) <= tolerance / 10:
        return last
    if abs(second_step) > tolerance / 2:
        raise MeasureError(f"final value: the signal still moves by {second_step:.3g} a window, more than {tolerance / 2:.3g}")
    ratio = second_step / first_step if first_step != 0 else math.inf
    if ratio >= 1:
        raise MeasureError(f"final value: the signal moves by {second_step:.3g} a window and is not slowing down")
    rest = second_step * ratio / (1 - ratio) if ratio > 0 else 0.0
    if abs(rest) > tolerance:
        raise MeasureError(f"final value: an exponential tail through the last windows has {abs(rest):.3g} still to go, more than {tolerance:.3g}")
    return last


def settle_time(time, signal, final, band=0.1):
    """Time after which the signal stays within band of final. A signal outside at the end never settles."""
    time, signal = checked_sweep(time, signal, "settle time")
    if final == 0:
        raise MeasureError("settle time: a final value of 0 has no relative window")
    outside = np.nonzero(np.abs(signal - final) > band * abs(final))[0]
    if outside.size == 0:
        return float(time[0])
    k = int(outside[-1])
    if k == time.size - 1:
        raise MeasureError("settle time: the signal is outside its window at the end of the run")
    edge = final + math.copysign(band * abs(final), signal[k] - final)
    share = (edge - signal[k]) / (signal[k + 1] - signal[k])
    return float(time[k] + share * (time[k + 1] - time[k]))


def worst_deviation(time, signal, reference, window):
    """Largest |signal - reference| over the last window of a run, both sampled on one time axis."""
    time, signal = checked_sweep(time, signal, "worst deviation")
    reference = np.asarray(reference)
    if reference.shape != signal.shape or not np.all(np.isfinite(reference)):
        raise MeasureError("worst deviation: the reference differs in length or holds bad values")
    start = time[-1] - window
    if not time[0] <= start < time[-1]:
        raise MeasureError("worst deviation: the window lies outside the run")
    error = signal - reference
    inside = time > start
    return float(max(np.max(np.abs(error[inside])), abs(np.interp(start, time, error))))


# EDGES

def crossing_time(time, signal, level, rising=True):
    """First time the signal crosses level in the given direction."""
    time, signal = checked_sweep(time, signal, "crossing")
    above = signal > level
    edges = np.nonzero(~above[:-1] & above[1:])[0] if rising else np.nonzero(above[:-1] & ~above[1:])[0]
    if edges.size == 0:
        raise MeasureError(f"crossing: the signal never {'rises' if rising else 'falls'} through {level:g}")
    k = int(edges[0])
    share = (level - signal[k]) / (signal[k + 1] - signal[k])
    return float(time[k] + share * (time[k + 1] - time[k]))


def held_rise(time, signal, level):
    """First rise through level of a signal that must then stay above level to the end of the run."""
    rise = crossing_time(time, signal, level, rising=True)
    time, signal = np.asarray(time), np.asarray(signal)
    low = np.nonzero((time > rise) & (signal <= level))[0]
    if low.size:
        raise MeasureError(f"held rise: the signal rises through {level:g} at {rise:.4g} s and is back under it at {time[low[0]]:.4g} s")
    return rise


# WAKE-UP

def wakeup(time, envelopes, release, ready, window=0.5e-6):
    """Wake-up time and READY margin from the tap envelopes and the READY waveform of one run.

    ready is READY over the supply, 0 to 1. Returns the time from release until the last tap settles
    within 10% of its final value, READY's rise less that moment (negative where READY came first),
    and the final values, each the mean of the last window. A READY that falls again before the end
    of the run fails.
    """
    if len(envelopes) != TAPS:
        raise MeasureError(f"wake-up: need {TAPS} envelopes")
    finals = [final_value(time, envelope, window=window) for envelope in envelopes]
    settled = max(settle_time(time, envelope, final) for envelope, final in zip(envelopes, finals))
    ready_time = held_rise(time, ready, 0.5)
    return settled - release, ready_time - settled, finals


def contrast_db(finals):
    """Tap 8 envelope over tap 1 envelope, in dB."""
    if len(finals) != TAPS:
        raise MeasureError("contrast: need the final envelopes of every tap")
    return level_ratio_db(finals[-1], finals[0])


# DETECTOR

def offset_between(time, tap, start, stop, minimum):
    """DC level of a tap from start to stop; under minimum in magnitude fails, so a case that injected nothing can't pass."""
    level = window_mean(time, tap, start, stop)
    if abs(level) < minimum:
        raise MeasureError(f"injected offset: the tap sits at {level * 1e3:.3g} mV, under the {minimum * 1e3:.3g} mV the case needs")
    return level


def settled_level(time, signal, start, stop, drift=0.02, floor=20e-6):
    """Mean from start to stop of a signal that has settled by start.

    The mean of the half window before start must agree with it within drift of the level or floor,
    whichever is larger, or the signal is still moving and the level fails.
    """
    level = window_mean(time, signal, start, stop)
    before = window_mean(time, signal, start - (stop - start) / 2, start)
    if abs(before - level) > max(drift * abs(level), floor):
        raise MeasureError(f"settled level: the signal moves from {before:.4g} to {level:.4g} into the window at {start:.4g} s")
    return level


def worst_magnitude(values):
    """Largest magnitude of a list of levels, such as the idle envelopes of every tap."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("worst magnitude: no levels, or a level that is not finite")
    return float(np.max(np.abs(values)))


def spread_db(levels):
    """Ratio of the largest to the smallest of positive levels, in dB."""
    levels = np.asarray(levels, dtype=float)
    if levels.size < 2 or not np.all(np.isfinite(levels)) or np.any(levels <= 0):
        raise MeasureError("spread: need two or more positive levels")
    return level_ratio_db(np.max(levels), np.min(levels))


def level_ratio_db(first, second):
    """first over second in dB, for two positive envelope levels."""
    if not (first > 0 and second > 0):
        raise MeasureError("level ratio: both levels must be positive")
    return float(20 * math.log10(first / second))


def peak_tap(finals):
    """Tap number, 1 to 8, whose final envelope is the largest."""
    finals = np.asarray(finals, dtype=float)
    if finals.shape != (TAPS,) or not np.all(np.isfinite(finals)):
        raise MeasureError(f"peak tap: need {TAPS} final envelopes")
    return int(np.argmax(finals)) + 1


# CONVERSION UNDER MISMATCH

def lowest_level(levels):
    """Smallest envelope of the eight taps, tap 1 first. A tap at or below zero is returned as it reads."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (TAPS,) or not np.all(np.isfinite(levels)):
        raise MeasureError(f"lowest level: need {TAPS} finite envelopes, tap 1 first")
    return float(np.min(levels))


# CHANNEL PLACEMENT

def tail_level(time, signal, stop, window, floor=20e-6, most=0.05):
    """Level that a signal settling as one exponential is heading for, from the means of the three windows before stop.

    The steps between the window means must shrink by one ratio r, as an exponential tail does, and the rest of
    the tail, d2 r / (1 - r), is added to the last mean. A last step within floor counts as settled. A tail that
    grows, turns round or still has more than most of the level to go fails, since the fit would be a guess.
    """
    means = [window_mean(time, signal, stop - k * window, stop - (k - 1) * window) for k in (3, 2, 1)]
    first_step, second_step = means[1] - means[0], means[2] - means[1]
    if abs(second_step) <= floor:
        return means[2]
    ratio = second_step / first_step if first_step != 0 else math.inf
    if not 0 < ratio < 0.9:
        raise MeasureError(f"tail level: steps of {first_step:.3g} and {second_step:.3g} before {stop:.4g} s are no settling tail")
    rest = second_step * ratio / (1 - ratio)
    level = means[2] + rest
    if abs(rest) > most * abs(level):
        raise MeasureError(f"tail level: {abs(rest):.3g} of {level:.3g} still to go at {stop:.4g} s")
    return float(level)


def whole_periods(freq, length):
    """The whole number of periods of freq nearest to length, one period at least."""
    if not (freq > 0 and length > 0):
        raise MeasureError("whole periods: frequency and length must be positive")
    return max(1, round(length * freq)) / freq


def level_envelope(table, level_db):
    """Envelope at level_db from a detector's table of (level in dB, envelope), interpolated in dB.

    A level under the table reads as its lowest entry, a bound from above, since the envelope rises with the
    level. A level over the table fails. A table of one entry answers for its own level alone.
    """
    levels, envelopes = (np.array(values, dtype=float) for values in zip(*table)) if table else (np.array([]),) * 2
    if levels.size == 0 or np.any(np.diff(levels) <= 0) or not np.all(np.isfinite(envelopes)) or np.any(envelopes <= 0):
        raise MeasureError("level envelope: need rising levels with positive envelopes")
    if levels.size == 1 and level_db != levels[0]:
        raise MeasureError(f"level envelope: a table of {levels[0]:g} dB alone can't give {level_db:.3g} dB")
    if not math.isfinite(level_db) or level_db > levels[-1] + 1e-9:
        raise MeasureError(f"level envelope: {level_db:.3g} dB lies over the table, which ends at {levels[-1]:g} dB")
    return float(10 ** (np.interp(level_db, levels, np.log10(envelopes))))


def own_margin(envelopes, own):
    """Own tap's envelope over the largest of the others in dB, and that other tap. envelopes maps tap to level."""
    others = {tap: level for tap, level in envelopes.items() if tap != own}
    if own not in envelopes or not others:
        raise MeasureError(f"own margin: need tap {own} and at least one other")
    rival = max(others, key=others.get)
    return level_ratio_db(envelopes[own], others[rival]), rival


def response_db_at(freq, response, at):
    """|response| in dB at the frequency at, interpolated in log f and dB between the points of the sweep."""
    freq, magnitude = checked_sweep(freq, np.abs(response), "response at")
    if np.any(freq <= 0) or np.any(magnitude <= 0):
        raise MeasureError("response at: frequencies and gains must be positive")
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"response at: {at:.4g} Hz lies outside the sweep")
    return float(np.interp(math.log10(at), np.log10(freq), 20 * np.log10(magnitude)))
