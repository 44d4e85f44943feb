"""Prints the figures of one TIACS bench from the data its deck wrote in the run folder.

Usage: python3 benches/post.py BENCH [FOLDER]. FOLDER defaults to $SIGNOFF_DIR. Figures go to stdout as
"name = value"; a figure that can't be taken ends the script with an error, so the run fails.
"""

import os
import sys
from pathlib import Path

import numpy as np

import measure
from measure import MeasureError, TAPS

CM_NODES = ("a", "b")
CM_WINDOW = 0.5e-6         # last part of the wake-up run held to the common-mode limit
# Final envelopes are window means of 0.52 us, 13 periods of the ripple at twice the 12.5 MHz tone.
# Windows of 0.5 us hold half a ripple period, which moved the means by 0.15% from window to window.
FINAL_WINDOW = 0.52e-6
PD_WINDOW = 100e-9         # five clock periods, so the clock's charge falls evenly in each window
PD_TOLERANCE = 0.2e-6      # current still to come after the run, 2% of the power-down limit
OFFSET_MINIMUM = 3e-3      # tap offset that shows the detector's offset case took effect


def say(name, value):
    print(f"{name} = {value:.6g}")


def tuning(folder):
    data = measure.read_wrdata(folder / "tuning.txt")
    freq = measure.column(data, "frequency")
    best = [measure.best_frequency(freq, measure.column(data, f"tap{k}")) for k in range(1, TAPS + 1)]
    for k, value in enumerate(best, 1):
        say(f"bf{k}_mhz", value / 1e6)
    say("ratio_dev_pct", measure.ratio_deviation(best))
    say("grid_dev_pct", measure.grid_deviation(best))


def stability(folder):
    sections = measure.read_wrdata(folder / "sections.txt")
    freq = measure.column(sections, "frequency")
    quality = []
    for k in range(1, TAPS + 1):
        before = measure.column(sections, f"tap{k - 1}" if k > 1 else "buf")
        pole, q, gain = measure.section_shape(freq, measure.column(sections, f"tap{k}") / before)
        say(f"pole{k}_mhz", pole / 1e6)
        say(f"q{k}", q)
        say(f"dc{k}_db", gain)
        quality.append(q)
    say("q_min", min(quality))
    say("q_max", max(quality))

    margins = []
    for k in range(1, TAPS + 1):
        for node in CM_NODES:
            margin = _loop(folder, f"cmfb{k}{node}")
            say(f"cmfb{k}{node}_pm_deg", margin)
            margins.append(margin)
    say("cmfb_pm_deg", min(margins))
    line = [_loop(folder, f"line{end}") for end in ("top", "bottom")]
    say("line_top_pm_deg", line[0])
    say("line_bottom_pm_deg", line[1])
    say("bias_pm_deg", min(line))


def offset_loops(folder):
    margins = [_loop(folder, f"offset{k}") for k in range(1, TAPS + 1)]
    for k, margin in enumerate(margins, 1):
        say(f"offset{k}_pm_deg", margin)
    say("offset_pm_deg", min(margins))


def _loop(folder, name):
    """Phase margin of one loop from its two shunt injections, x.txt and y.txt."""
    first = measure.read_wrdata(folder / f"{name}_x.txt")
    second = measure.read_wrdata(folder / f"{name}_y.txt")
    freq = measure.column(first, "frequency")
    if not np.array_equal(freq, measure.column(second, "frequency")):
        raise MeasureError(f"{name}: the two injections were swept over other frequencies")
    forward = measure.column(first, "y") / measure.column(first, "x")
    backward = measure.column(second, "x") / measure.column(second, "y")
    return measure.phase_margin(freq, forward, backward)[0]


def dynrange(folder):
    response = measure.read_wrdata(folder / "dynrange_ac.txt")
    freq = measure.column(response, "frequency")
    tap = measure.column(response, "tap3")
    best = measure.best_frequency(freq, tap)
    low, high = measure.band_3db(freq, tap)
    noise = measure.read_wrdata(folder / "dynrange_noise.txt")
    noise_rms = measure.band_noise(measure.column(noise, "frequency"), measure.column(noise, "inoise_spectrum"), low, high)

    steps = sorted(folder.glob("dynrange_tran*"), key=lambda path: int(path.name[len("dynrange_tran"):]))
    if len(steps) < 5:
        raise MeasureError(f"dynrange: {len(steps)} compression steps written, at least 5 needed")
    amplitudes, outputs, tones = [], [], []
    for path in steps:
        run = measure.read_wrdata(path)
        time, source = measure.column(run, "time"), measure.column(run, "source")
        tone = measure.tone_frequency(time, source)
        tones.append(tone)
        amplitudes.append(measure.tone_amplitude(time, source, tone, 10))
        outputs.append(measure.tone_amplitude(time, measure.column(run, "tap3"), tone, 10))
    if max(tones) - min(tones) > 1e-3 * min(tones):
        raise MeasureError("dynrange: the compression steps were run at different frequencies")
    compression = measure.compression_1db(np.array(amplitudes), np.array(outputs))
    say("bf3_mhz", best / 1e6)
    say("tone_mhz", tones[0] / 1e6)
    say("band_low_mhz", low / 1e6)
    say("band_high_mhz", high / 1e6)
    say("noise_uv", noise_rms * 1e6)
    say("p1db_mv", compression * 1e3)
    say("dr_db", measure.dynamic_range(compression, noise_rms))


# Windows in s, set by the amplitude steps and the resets of benches/detector.sp
# A tone's window opens 0.65 us after its step or release, 3.5 envelope time constants at slow
# (184 ns), and the idle window 0.5 us after the second release. At slow the tones then read up to
# 3% under their final levels, alike for both full-scale cases, and the settling check still holds.
DETECTOR_WINDOWS = {"through_reset": (0.85e-6, 0.95e-6), "idle": (2.25e-6, 2.35e-6),
                    "weak": (3.05e-6, 3.15e-6), "full": (3.8e-6, 3.9e-6)}
FULL_SCALE = 17.5e-3       # tap amplitude that the detector bench must apply
# WAKE-UP OF THE IDLE AND HOLD BENCHES
# benches/detectors.inc drives BIAS_EN and DET_RST as rtl/sequencer.sv does after PD falls at
# 100 ns, with the clock rising at 105 ns: two synchroniser clocks, then the BIAS and CMFB counts
# before release and the SETTLE count before READY.
CLOCK = 20e-9
FIRST_EDGE = 105e-9
SYNCHRONISER_CLOCKS = 2
BIAS_CLOCKS = 25
CMFB_CLOCKS = 29
SETTLE_CLOCKS = 39
BIAS_ON = FIRST_EDGE + SYNCHRONISER_CLOCKS * CLOCK
RELEASE = BIAS_ON + (BIAS_CLOCKS + CMFB_CLOCKS) * CLOCK
READY = RELEASE + SETTLE_CLOCKS * CLOCK

# Windows in s of benches/idle.sp (idle after release, with the tap offset) and benches/hold.sp.
# From READY to the idle window every envelope must already read idle.
IDLE_WINDOWS = {"idle": (5.0e-6, 5.5e-6), "offset": (8.0e-6, 8.5e-6)}
READY_WINDOW = (READY, IDLE_WINDOWS["idle"][0])
HOLD_WINDOW = (RELEASE + 100e-6, RELEASE + 100.5e-6)
IDLE_FLOOR = 50e-6         # settling allowed in a window, a tenth of the idle limit
CONVERSION_WINDOW = (1.5e-6, 2.0e-6)


def detector(folder):
    data = measure.read_wrdata(folder / "detector_tones.txt")
    time, env, tap = (measure.column(data, name) for name in ("time", "env", "tap1"))
    # The idle level still creeps by tens of uV after the second release, a tenth of the idle limit at most.
    levels = {name: measure.settled_level(time, env, *window, floor=IDLE_FLOOR if name == "idle" else 20e-6)
              for name, window in DETECTOR_WINDOWS.items()}

    # the full tone must reach the tap at full scale, or the figures below mean nothing
    start, stop = DETECTOR_WINDOWS["full"]
    inside = (time >= start) & (time <= stop)
    freq = measure.tone_frequency(time[inside], tap[inside])
    amplitude = measure.tone_amplitude(time[inside], tap[inside], freq, measure.whole_cycles(time[inside], freq))
    if abs(amplitude / FULL_SCALE - 1) > 0.1:
        raise MeasureError(f"detector: the full tone reached the tap at {amplitude * 1e3:.3g} mV, not {FULL_SCALE * 1e3:g} mV")

    say("tap_full_mv", amplitude * 1e3)
    say("env_full_mv", levels["full"] * 1e3)
    say("env_weak_mv", (levels["weak"] - levels["idle"]) * 1e3)
    say("env_after_mv", levels["idle"] * 1e3)
    say("reset_tone_db", abs(measure.level_ratio_db(levels["through_reset"], levels["full"])))


def idle(folder):
    data = measure.read_wrdata(folder / "idle.txt")
    time = measure.column(data, "time")
    figures = {name: _worst_idle(data, window) for name, window in IDLE_WINDOWS.items()}
    offset = measure.offset_between(time, measure.column(data, "offset"), *IDLE_WINDOWS["offset"], OFFSET_MINIMUM)
    at_ready = [measure.window_peak(time, measure.column(data, f"env{k}"), *READY_WINDOW) for k in range(1, TAPS + 1)]
    say("env_idle_mv", figures["idle"] * 1e3)
    say("env_ready_mv", measure.worst_magnitude(at_ready) * 1e3)
    say("tap_offset_mv", offset * 1e3)
    say("env_offset_mv", figures["offset"] * 1e3)


def hold(folder):
    say("hold_mv", _worst_idle(measure.read_wrdata(folder / "hold.txt"), HOLD_WINDOW) * 1e3)


def _worst_idle(data, window):
    """Largest settled envelope magnitude of the eight detectors in one window."""
    time = measure.column(data, "time")
    levels = [measure.settled_level(time, measure.column(data, f"env{k}"), *window, floor=IDLE_FLOOR)
              for k in range(1, TAPS + 1)]
    return measure.worst_magnitude(levels)


def conversion(folder):
    data = measure.read_wrdata(folder / "conversion.txt")
    time = measure.column(data, "time")
    levels = [measure.settled_level(time, measure.column(data, f"env{k}"), *CONVERSION_WINDOW) for k in range(1, TAPS + 1)]
    for k, level in enumerate(levels, 1):
        say(f"env{k}_mv", level * 1e3)
    say("env_min_mv", measure.lowest_level(levels) * 1e3)
    _conversion_spread(levels)


# SPREAD WITH A DEAD TAP
# A mismatch sample can leave a tap reading zero or less. Its spread has no value in dB, so it is
# not printed and its row fails for want of the figure, while env_min_mv still shows that tap.
# Failing the script instead would void the sample's every figure, the lowest envelope too.
def _conversion_spread(levels):
    dead = [(k, level) for k, level in enumerate(levels, 1) if level <= 0]
    if dead:
        tap, level = dead[0]
        print(f"post.py conversion: tap {tap} reads {level * 1e3:.4g} mV, so spread_db has no value", file=sys.stderr)
        return
    say("spread_db", measure.spread_db(levels))


def wakeup(folder):
    data = measure.read_wrdata(folder / "wakeup.txt")
    time = measure.column(data, "time")
    release = measure.crossing_time(time, measure.column(data, "pd"), 0.5, rising=False)
    envelopes = [measure.column(data, f"env{k}") for k in range(1, TAPS + 1)]
    wake, margin, finals = measure.wakeup(time, envelopes, release, measure.column(data, "ready"), FINAL_WINDOW)
    for k, level in enumerate(finals, 1):
        say(f"env{k}_mv", level * 1e3)
    say("wake_us", wake * 1e6)
    say("ready_margin_ns", margin * 1e9)
    say("contrast_db", measure.contrast_db(finals))
    say("peak_tap", measure.peak_tap(finals))

    levels = measure.read_wrdata(folder / "wakeup_end.txt")
    time, reference = measure.column(levels, "time"), measure.column(levels, "vcm")
    errors = [measure.worst_deviation(time, measure.column(levels, f"cm{k}{node}"), reference, CM_WINDOW)
              for k in range(1, TAPS + 1) for node in CM_NODES]
    say("cm_err_mv", max(errors) * 1e3)
    supply = measure.read_wrdata(folder / "wakeup_supply.txt")
    time = measure.column(supply, "time")
    say("active_ma", measure.window_mean(time, measure.column(supply, "current"), time[-1] - 0.5e-6, time[-1]) * 1e3)


def powerdown(folder):
    supply = measure.read_wrdata(folder / "powerdown.txt")
    current = measure.final_value(measure.column(supply, "time"), measure.column(supply, "current"),
                                  window=PD_WINDOW, drift=0, floor=PD_TOLERANCE)
    say("pd_ua", current * 1e6)


BENCHES = {name: globals()[name] for name in ("tuning", "stability", "offset_loops", "dynrange", "detector", "idle", "hold", "conversion",
                                                  "wakeup", "powerdown")}


# CHANNEL PLACEMENT
# The placement command (benches/placement.py) writes the cascade's .ac as tuning.txt and one
# detector run a tone offset, detectors_+1.txt for a tone one channel down from each detector. In
# every run the tone sources step through PLACEMENT_LEVELS_DB re full scale, each level held to
# its end time, and the run of offset 0 holds the own level alone. Only the tap below a tone's
# own, which sees the tone above its channel, can sit over the own level, so only its run (offset
# -1) adds PLACEMENT_HIGH_DB. A level over a table fails the screen.
PLACEMENT_LEVELS_DB = (-22, -16, -13, -10)
PLACEMENT_HIGH_DB = -4
PLACEMENT_OWN_DB = -10     # every tone sits 10 dB below full scale at its own tap
PLACEMENT_OFFSETS = (-2, -1, 0, 1, 2)
PLACEMENT_FIRST = 0.9e-6   # end of the first level, 0.6 us after release
PLACEMENT_STEP = 0.45e-6
PLACEMENT_EDGE = 2e-9
# Three windows of whole tone periods at the end of a level give its tail level. The envelope
# filter's 200 to 250 ns would need about 1 us a level for a plain settled mean, and the tail
# still to go at the end of a level is up to 13% of it at slow.
PLACEMENT_WINDOW = 0.1e-6
PLACEMENT_TAIL = 0.15
PLACEMENT_FREQ_TOLERANCE = 1e-3
# Tones stepped through the whole core by benches/tones.inc, four a run: (start, end) in s
TONE_SPANS = ((0.0, 1.125e-6), (1.125e-6, 1.9e-6), (1.9e-6, 2.675e-6), (2.675e-6, 3.6e-6))
TONE_READ = 0.1e-6         # settled mean over the end of each tone
TONE_CHECK = 0.6e-6        # tap tone over the end of each tone, at least seven periods at 12.5 MHz
TONE_LEVEL = FULL_SCALE * 10 ** (PLACEMENT_OWN_DB / 20)
TONE_BF_TOLERANCE = 5e-3   # ngspice's BF against the parabola of measure.best_frequency
ODD_CHANNELS = (1, 3, 5, 7)
EVEN_CHANNELS = (2, 4, 6, 8)


def placement_schedule(offset):
    """(level in dB re full scale, end time in s) of every level of the detector run at this tone offset."""
    levels = {0: (PLACEMENT_OWN_DB,), -1: PLACEMENT_LEVELS_DB + (PLACEMENT_HIGH_DB,)}.get(offset, PLACEMENT_LEVELS_DB)
    return [(level, PLACEMENT_FIRST + k * PLACEMENT_STEP) for k, level in enumerate(levels)]


def placement_amplitude(level_db):
    """Peak amplitude of each side of a tone source at level_db re full scale."""
    return FULL_SCALE / 2 * 10 ** (level_db / 20)


def placement_detectors(offset):
    """Detectors that carry a tone in the run at this offset, each with its tone's channel."""
    return {detector: detector + offset for detector in range(1, TAPS + 1) if 1 <= detector + offset <= TAPS}


def cascade_response(folder):
    data = measure.read_wrdata(folder / "tuning.txt")
    freq = measure.column(data, "frequency")
    taps = [measure.column(data, f"tap{k}") for k in range(1, TAPS + 1)]
    return freq, taps, [measure.best_frequency(freq, tap) for tap in taps]


def _detector_tables(folder, best):
    """{(detector, channel): [(level in dB, envelope)]} from the detector runs."""
    tables = {}
    for offset in PLACEMENT_OFFSETS:
        data = measure.read_wrdata(folder / f"detectors_{offset:+d}.txt")
        time, amplitude = measure.column(data, "time"), measure.column(data, "amplitude")
        schedule = placement_schedule(offset)
        for level, end in schedule:
            applied = np.interp(end, time, amplitude)
            if abs(applied / placement_amplitude(level) - 1) > 1e-3:
                raise MeasureError(f"placement: run {offset:+d} applied {applied * 1e3:.4g} mV at {end:.3g} s for {level} dB")
        for detector, channel in placement_detectors(offset).items():
            end = schedule[-1][1]
            inside = (time >= end - PLACEMENT_STEP + 2 * PLACEMENT_EDGE) & (time <= end)
            freq = measure.tone_frequency(time[inside], measure.column(data, f"tone{detector}")[inside])
            if abs(freq / best[channel - 1] - 1) > PLACEMENT_FREQ_TOLERANCE:
                raise MeasureError(f"placement: detector {detector} got {freq / 1e6:.4g} MHz, not tap {channel}'s {best[channel - 1] / 1e6:.4g} MHz")
            window = measure.whole_periods(best[channel - 1], PLACEMENT_WINDOW)
            env = measure.column(data, f"env{detector}")
            tables[detector, channel] = [(level, measure.tail_level(time, env, end, window, most=PLACEMENT_TAIL)) for level, end in schedule]
    return tables


def placement(folder):
    freq, taps, best = cascade_response(folder)
    tables = _detector_tables(folder, best)
    own = 0
    for channel in range(1, TAPS + 1):
        gains = {tap: measure.response_db_at(freq, taps[tap - 1], best[channel - 1]) for tap in range(1, TAPS + 1)
                 if abs(tap - channel) <= max(PLACEMENT_OFFSETS)}
        envelopes = {tap: measure.level_envelope(tables[tap, channel], PLACEMENT_OWN_DB + gain - gains[channel])
                     for tap, gain in gains.items()}
        margin, rival = measure.own_margin(envelopes, channel)
        say(f"bf{channel}_mhz", best[channel - 1] / 1e6)
        say(f"env{channel}_mv", envelopes[channel] * 1e3)
        say(f"margin{channel}_db", margin)
        say(f"rival{channel}", rival)
        own += margin > 0
    say("own_taps", own)


def placement_odd(folder):
    _tones(folder, ODD_CHANNELS)


def placement_even(folder):
    _tones(folder, EVEN_CHANNELS)


def _tones(folder, channels):
    response = measure.read_wrdata(folder / "tones_ac.txt")
    data = measure.read_wrdata(folder / "tones.txt")
    time = measure.column(data, "time")
    own = 0
    for channel, (_, end) in zip(channels, TONE_SPANS):
        best = measure.best_frequency(measure.column(response, "frequency"), measure.column(response, f"tap{channel}"))
        inside = (time >= end - TONE_CHECK) & (time <= end)
        tap = measure.column(data, f"tap{channel}")[inside]
        freq = measure.tone_frequency(time[inside], tap)
        if abs(freq / best - 1) > TONE_BF_TOLERANCE:
            raise MeasureError(f"tones: tone {channel} ran at {freq / 1e6:.4g} MHz, off its tap's best frequency {best / 1e6:.4g} MHz")
        amplitude = measure.tone_amplitude(time[inside], tap, freq, measure.whole_cycles(time[inside], freq))
        if abs(amplitude / TONE_LEVEL - 1) > 0.1:
            raise MeasureError(f"tones: tone {channel} reached its tap at {amplitude * 1e3:.3g} mV, not {TONE_LEVEL * 1e3:.3g} mV")
        # Every tap must have settled to within 2% of its own level or of the tone's largest envelope.
        largest = max(measure.window_mean(time, measure.column(data, f"env{tap}"), end - TONE_READ, end) for tap in range(1, TAPS + 1))
        envelopes = {tap: measure.settled_level(time, measure.column(data, f"env{tap}"), end - TONE_READ, end, floor=0.02 * abs(largest))
                     for tap in range(1, TAPS + 1)}
        margin, rival = measure.own_margin(envelopes, channel)
        say(f"tap{channel}_mv", amplitude * 1e3)
        say(f"env{channel}_mv", envelopes[channel] * 1e3)
        say(f"margin{channel}_db", margin)
        say(f"rival{channel}", rival)
        own += margin > 0
    say("own_taps", own)


BENCHES |= {name: globals()[name] for name in ("placement", "placement_odd", "placement_even")}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        sys.exit(f"usage: post.py {{{'|'.join(BENCHES)}}} [FOLDER]")
    folder = Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ""))
    if not folder.is_dir():
        sys.exit(f"post.py: no run folder {folder}")
    try:
        BENCHES[argv[1]](folder)
    except MeasureError as error:
        sys.exit(f"post.py {argv[1]}: {error}")


if __name__ == "__main__":
    main(sys.argv)
