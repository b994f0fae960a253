"""Oscillator waveform measurements"""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from photank.measure import MeasureError, read_waveforms, wave_path

OSC_FILE = "osc_wave.txt"
STARTUP_FILE = "startup_wave.txt"
TUNE_LOW_FILE = "tune_low.txt"
TUNE_HIGH_FILE = "tune_high.txt"

TIME = "time"
OUTP = "v(outp)"
OUTN = "v(outn)"
SUPPLY_CURRENT = "i(vdd)"
ENABLE = "v(en)"
OSC_COLUMNS = (TIME, OUTP, OUTN, SUPPLY_CURRENT)
STARTUP_COLUMNS = (TIME, OUTP, OUTN, ENABLE)

# Whole periods of outp - outn in each of the last two windows
DEFAULT_PERIODS = 8

# Largest change from the window before to the last one, as a fraction of the last window's value
AMPLITUDE_TOLERANCE = 0.005
FREQUENCY_TOLERANCE = 0.0005
CURRENT_TOLERANCE = 0.005

# Largest time step inside the windows, as a fraction of the period
MAX_STEP_FRACTION = 1.0 / 64

# Smallest single-ended peak that counts as oscillation
MIN_AMPLITUDE = 0.02

STARTUP_FRACTION = 0.9


@dataclass
class Window:
    start: float
    end: float
    periods: int

    @property
    def frequency(self):
        return self.periods / (self.end - self.start)


def rising_crossings(time, values):
    """Times where values cross zero upwards, by linear interpolation."""
    below = values[:-1] < 0
    index = np.nonzero(below & (values[1:] >= 0))[0]
    fraction = values[index] / (values[index] - values[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def all_crossings(time, values):
    upward = rising_crossings(time, values)
    downward = rising_crossings(time, -values)
    return np.sort(np.concatenate((upward, downward)))


def last_windows(path, time, difference, periods):
    """The last and the one before, each of whole periods between rising crossings of outp - outn."""
    if periods < 1:
        raise MeasureError(f"{periods} periods asked for in each window; at least one is needed")
    crossings = rising_crossings(time, difference)
    if len(crossings) == 0:
        raise MeasureError(f"{path}: outp - outn never crosses zero upwards; no oscillation")
    if len(crossings) < 2 * periods + 1:
        raise MeasureError(
            f"{path}: {max(len(crossings) - 1, 0)} whole periods of outp - outn in the record,"
            f" {2 * periods} needed for two windows of {periods}")
    last = Window(float(crossings[-periods - 1]), float(crossings[-1]), periods)
    before = Window(float(crossings[-2 * periods - 1]), float(crossings[-periods - 1]), periods)
    return before, last


def check_steps(path, time, before, last):
    inside = np.nonzero((time >= before.start) & (time <= last.end))[0]
    first = max(int(inside[0]) - 1, 0)
    final = min(int(inside[-1]) + 1, len(time) - 1)
    steps = np.diff(time[first:final + 1])
    largest = float(steps.max())
    limit = MAX_STEP_FRACTION / last.frequency
    if largest > limit:
        where = float(time[first + int(np.argmax(steps))])
        raise MeasureError(
            f"{path}: time step of {largest:.4g} s at {where:.6g} s inside the measured periods,"
            f" above the limit of {limit:.4g} s (1/{round(1 / MAX_STEP_FRACTION)} of a period)")


def cut(time, values, window):
    """Samples inside the window, with both edges added by interpolation."""
    inside = (time > window.start) & (time < window.end)
    edges = np.interp([window.start, window.end], time, values)
    cut_time = np.concatenate(([window.start], time[inside], [window.end]))
    cut_values = np.concatenate((edges[:1], values[inside], edges[1:]))
    return cut_time, cut_values


def window_mean(time, values, window):
    cut_time, cut_values = cut(time, values, window)
    return float(np.trapezoid(cut_values, cut_time)) / (window.end - window.start)


def refined_extreme(time, values, index):
    """Vertex of the parabola through a sample and its two neighbours."""
    if index == 0 or index == len(values) - 1:
        return float(values[index])
    x = time[index - 1:index + 2] - time[index]
    y = values[index - 1:index + 2]
    curvature, slope, level = np.polyfit(x, y, 2)
    if curvature == 0.0:
        return float(values[index])
    vertex = -slope / (2 * curvature)
    if not x[0] <= vertex <= x[2]:
        return float(values[index])
    return float(level - slope**2 / (4 * curvature))


def half_swing(time, values, window):
    """Half the peak-to-peak swing of the samples over the window."""
    inside = np.nonzero((time >= window.start) & (time <= window.end))[0]
    first = max(int(inside[0]) - 1, 0)
    final = min(int(inside[-1]) + 2, len(time))
    local_time = time[first:final]
    local = values[first:final]
    highest = refined_extreme(local_time, local, int(np.argmax(local)))
    lowest = -refined_extreme(local_time, -local, int(np.argmin(local)))
    return 0.5 * (highest - lowest)


def check_change(path, name, previous, latest, tolerance, unit):
    change = abs(latest - previous) / abs(latest)
    if change > tolerance:
        raise MeasureError(
            f"{path}: {name} of the last window ({latest:.6g} {unit}) differs from the window before"
            f" ({previous:.6g} {unit}) by {100 * change:.3g} %, above the tolerance of"
            f" {100 * tolerance:g} %; not steady, run longer")
    return change


def oscillation(record, periods=DEFAULT_PERIODS):
    """Frequency, smaller single-ended amplitude and mean supply current over the last whole periods."""
    path = record.path
    time = record.columns[TIME]
    outp = record.columns[OUTP]
    outn = record.columns[OUTN]
    before, last = last_windows(path, time, outp - outn, periods)
    check_steps(path, time, before, last)

    # Amplitudes of both windows
    amplitudes = {}
    for label, window in (("before", before), ("last", last)):
        amplitudes[label] = {name: half_swing(time, values, window)
                             for name, values in ((OUTP, outp), (OUTN, outn))}
    for name in (OUTP, OUTN):
        latest = amplitudes["last"][name]
        if latest < MIN_AMPLITUDE:
            raise MeasureError(
                f"{path}: half the swing of {name} is {latest:.4g} V, below the {MIN_AMPLITUDE:g} V"
                " that counts as oscillation")
        check_change(path, f"amplitude of {name}", amplitudes["before"][name], latest,
                     AMPLITUDE_TOLERANCE, "V")
    frequency_change = check_change(path, "frequency", before.frequency, last.frequency,
                                    FREQUENCY_TOLERANCE, "Hz")

    # Mean supply current
    current = record.columns[SUPPLY_CURRENT]
    supplied = [-window_mean(time, current, window) for window in (before, last)]
    if supplied[1] <= 0.0:
        raise MeasureError(
            f"{path}: mean supply current is {supplied[1]:.6g} A, not positive;"
            f" the bench must write {SUPPLY_CURRENT} of the source that feeds the oscillator")
    check_change(path, "mean supply current", supplied[0], supplied[1], CURRENT_TOLERANCE, "A")

    print(f"measure: {path}: {periods} periods from {last.start:.6g} s to {last.end:.6g} s,"
          f" frequency moved {100 * frequency_change:.3g} % from the window before", file=sys.stderr)
    return {
        "frequency_ghz": last.frequency / 1e9,
        "amplitude_v": min(amplitudes["last"].values()),
        "supply_current_ma": 1e3 * supplied[1],
    }


def measure_osc(path, periods=DEFAULT_PERIODS):
    return oscillation(read_waveforms(path, OSC_COLUMNS), periods)


def measure_tune(low_path, high_path, periods=DEFAULT_PERIODS):
    low = measure_osc(low_path, periods)["frequency_ghz"]
    high = measure_osc(high_path, periods)["frequency_ghz"]
    return {
        "fmin_ghz": min(low, high),
        "fmax_ghz": max(low, high),
        "f_vtune_low_ghz": low,
        "f_vtune_high_ghz": high,
    }


def enable_time(path, time, enable):
    """First time en rises through half of its final level, which the bench sets to vdd."""
    level = 0.5 * float(enable[-1])
    if level <= 0.0:
        raise MeasureError(f"{path}: en ends at {enable[-1]:.6g} V; it never rises")
    if enable[0] >= level:
        raise MeasureError(f"{path}: en starts at {enable[0]:.6g} V, already above half of its final level")
    crossings = rising_crossings(time, enable - level)
    return float(crossings[0])


def envelope(time, difference):
    """Peak of |outp - outn| in each half period between zero crossings, at the time of the peak."""
    crossings = all_crossings(time, difference)
    magnitude = np.abs(difference)
    peak_times = []
    peaks = []
    for start, end in zip(crossings[:-1], crossings[1:]):
        inside = np.nonzero((time > start) & (time < end))[0]
        if len(inside) == 0:
            continue
        index = int(inside[np.argmax(magnitude[inside])])
        peak_times.append(float(time[index]))
        peaks.append(refined_extreme(time, magnitude, index))
    return np.array(peak_times), np.array(peaks)


def measure_startup(path, periods=DEFAULT_PERIODS):
    """Time from en at half of vdd to the envelope of outp - outn at 90 % of its steady value."""
    record = read_waveforms(path, STARTUP_COLUMNS)
    path = record.path
    time = record.columns[TIME]
    difference = record.columns[OUTP] - record.columns[OUTN]
    enabled = enable_time(path, time, record.columns[ENABLE])

    # Steady envelope over the last whole periods
    before, last = last_windows(path, time, difference, periods)
    check_steps(path, time, before, last)
    peak_times, peaks = envelope(time, difference)
    steady = {}
    for label, window in (("before", before), ("last", last)):
        inside = (peak_times > window.start) & (peak_times < window.end)
        steady[label] = float(np.mean(peaks[inside]))
    if steady["last"] < 2 * MIN_AMPLITUDE:
        raise MeasureError(
            f"{path}: envelope of outp - outn ends at {steady['last']:.4g} V, below the"
            f" {2 * MIN_AMPLITUDE:g} V that counts as oscillation; the oscillator never starts")
    check_change(path, "envelope of outp - outn", steady["before"], steady["last"],
                 AMPLITUDE_TOLERANCE, "V")
    if enabled >= before.start:
        raise MeasureError(
            f"{path}: en rises at {enabled:.6g} s, inside the periods that set the steady amplitude")

    # First envelope point at 90 %, interpolated from the point before
    # The last window's points average to the steady value, so at least one of them reaches it.
    target = STARTUP_FRACTION * steady["last"]
    after = np.nonzero(peak_times > enabled)[0]
    index = int(after[peaks[after] >= target][0])
    if index == int(after[0]):
        raise MeasureError(
            f"{path}: envelope of outp - outn is already {peaks[index]:.4g} V, at least"
            f" {100 * STARTUP_FRACTION:g} % of its steady value, when en rises at {enabled:.6g} s")
    fraction = (target - peaks[index - 1]) / (peaks[index] - peaks[index - 1])
    reached_time = peak_times[index - 1] + fraction * (peak_times[index] - peak_times[index - 1])

    print(f"measure: {path}: en at {enabled:.6g} s, steady envelope {steady['last']:.6g} V over"
          f" {periods} periods from {last.start:.6g} s, {100 * STARTUP_FRACTION:g} % at {reached_time:.6g} s",
          file=sys.stderr)
    return {"startup_ns": 1e9 * (reached_time - enabled)}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m photank.vco.measure",
        description="Print figures measured from an oscillator bench's waveform file.")
    commands = parser.add_subparsers(dest="command", required=True)
    osc = commands.add_parser(
        "osc", help=f"frequency, amplitude and supply current from the osc bench's {OSC_FILE}")
    osc.add_argument("--file", help=f"waveform file (default $SIGNOFF_DIR/{OSC_FILE})")
    startup = commands.add_parser(
        "startup", help=f"time from en to 90 % of the steady amplitude from the startup bench's {STARTUP_FILE}")
    startup.add_argument("--file", help=f"waveform file (default $SIGNOFF_DIR/{STARTUP_FILE})")
    tune = commands.add_parser(
        "tune", help=f"lowest and highest frequency from the tune bench's {TUNE_LOW_FILE} and {TUNE_HIGH_FILE}")
    tune.add_argument("--low", help=f"record at vtune = 0 (default $SIGNOFF_DIR/{TUNE_LOW_FILE})")
    tune.add_argument("--high", help=f"record at vtune = vdd (default $SIGNOFF_DIR/{TUNE_HIGH_FILE})")
    for command in (osc, startup, tune):
        command.add_argument("--periods", type=int, default=DEFAULT_PERIODS,
                             help="whole periods in each of the last two windows")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "osc":
            figures = measure_osc(wave_path(arguments.file, OSC_FILE), arguments.periods)
        elif arguments.command == "startup":
            figures = measure_startup(wave_path(arguments.file, STARTUP_FILE), arguments.periods)
        else:
            figures = measure_tune(wave_path(arguments.low, TUNE_LOW_FILE),
                                   wave_path(arguments.high, TUNE_HIGH_FILE), arguments.periods)
        bad = [name for name, value in figures.items() if not math.isfinite(value)]
        if bad:
            raise MeasureError(f"figures not finite: {', '.join(bad)}")
    except MeasureError as error:
        print(f"measure {arguments.command}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
