"""Bench waveform measurements"""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from photank import powerdown, waveform
from photank.waveform import MIN_SAMPLES_PER_PERIOD, TIME, MeasureError

WAVE_FILE = "rf_wave.txt"
LOW_SUPPLY_FILE = "spread_low.txt"
HIGH_SUPPLY_FILE = "spread_high.txt"

LOAD_VOLTAGE = "v(rfout)"
LOAD_CURRENT = "i(vload)"
STAGE_VOLTAGE = "v(vdd)"
STAGE_CURRENT = "i(vdd)"
DRIVER_VOLTAGE = "v(vdd_drv)"
DRIVER_CURRENT = "i(vdrv)"
COLUMNS = (TIME, LOAD_VOLTAGE, LOAD_CURRENT, STAGE_VOLTAGE, STAGE_CURRENT,
           DRIVER_VOLTAGE, DRIVER_CURRENT)

# The rf bench adds the switch gates, which the spread bench does not write
GATE_N = "v(xdut.gate_n)"
GATE_P = "v(xdut.gate_p)"
GATES = (("gate_n", GATE_N), ("gate_p", GATE_P))
RF_COLUMNS = COLUMNS + (GATE_N, GATE_P)

# Crossings of one direction must follow one period apart within this fraction of a period.
EDGE_SPACING_TOLERANCE = 0.125

# Paired edges of the two gates further apart than this fraction of a period do not belong together.
PAIRING_LIMIT = 0.25

# The window may miss whole periods by this fraction of the median sample interval.
WINDOW_TOLERANCE = 0.25

# Largest first-to-last period difference of the load voltage, as a fraction of its peak.
PERIODICITY_LIMIT = 0.02

# The rf bench keeps the last five periods of its run
DEFAULT_PERIODS = 5
MIN_POINTS_PER_PERIOD = 64


@dataclass
class Window:
    periods: int
    points_per_period: int
    frequency: float
    start: float


def read_waveforms(path, names=COLUMNS):
    return waveform.read_waveforms(path, names)


def check_window(record, frequency, periods):
    """Take the last whole periods of the record, which must reach back far enough to hold them."""
    if periods < 2:
        raise MeasureError(f"{record.path}: {periods} periods asked for; periodicity needs at least two")
    time = record.columns[TIME]
    period = 1.0 / frequency
    start = float(time[-1]) - periods * period
    inside = time >= start
    intervals = np.diff(time[max(int(np.argmax(inside)) - 1, 0):])
    median = float(np.median(intervals))
    if float(time[0]) - start > WINDOW_TOLERANCE * median:
        span = float(time[-1] - time[0])
        raise MeasureError(
            f"{record.path}: record of {span:.6g} s holds {span / period:.6f} periods of"
            f" {frequency:.6g} Hz, short of the {periods} whole periods asked for by more than"
            f" a quarter of the {median:.3g} s sample interval")

    largest = float(intervals.max())
    if largest > period / MIN_SAMPLES_PER_PERIOD:
        raise MeasureError(
            f"{record.path}: sample interval up to {largest:.3g} s, coarser than"
            f" {MIN_SAMPLES_PER_PERIOD} samples per period")

    # Resample at least as finely as the record, in a power of two per period
    points = MIN_POINTS_PER_PERIOD
    while points < period / median:
        points *= 2
    return Window(periods, points, frequency, max(start, float(time[0])))


def resample(record, window):
    time = record.columns[TIME]
    count = window.periods * window.points_per_period
    grid = window.start + np.arange(count) / (window.points_per_period * window.frequency)
    return {name: np.interp(grid, time, values)
            for name, values in record.columns.items() if name != TIME}


def check_periodic(path, voltage, window):
    points = window.points_per_period
    peak = float(np.max(np.abs(voltage)))
    if peak == 0.0:
        raise MeasureError(f"{path}: load voltage is zero throughout the window")

    difference = float(np.max(np.abs(voltage[-points:] - voltage[:points])))
    mismatch = difference / peak
    if mismatch > PERIODICITY_LIMIT:
        raise MeasureError(
            f"{path}: load voltage of the last period differs from the first by"
            f" {100 * mismatch:.3g} % of its peak (limit {100 * PERIODICITY_LIMIT:g} %);"
            " not periodic, still settling")
    return mismatch


def harmonic_powers(voltage, periods, load_ohm):
    # Harmonic k of the frequency falls in bin k * periods
    spectrum = np.fft.rfft(voltage) / len(voltage)
    bins = np.abs(spectrum[::periods])
    amplitudes = 2.0 * bins
    powers = amplitudes**2 / (2.0 * load_ohm)

    # Count DC and the Nyquist bin once, as they have no mirror image
    single = [0]
    if len(voltage) % 2 == 0 and (len(voltage) // 2) % periods == 0:
        single.append(-1)
    amplitudes[single] = bins[single]
    powers[single] = bins[single] ** 2 / load_ohm
    return amplitudes, powers


def native_window(record, window):
    """Cut the record to the window on its own time points, adding the two edge points by interpolation."""
    time = record.columns[TIME]
    start = window.start
    end = start + window.periods / window.frequency

    # A record short by up to the window tolerance ends before the window; np.interp then
    # holds the last row for the end point, as it does for the resample
    inside = (time > start) & (time < end)
    cut = {TIME: np.concatenate(([start], time[inside], [end]))}
    for name, values in record.columns.items():
        if name != TIME:
            edges = np.interp([start, end], time, values)
            cut[name] = np.concatenate((edges[:1], values[inside], edges[1:]))
    return cut


def quadrature_phasor(time, values, frequency):
    """Amplitude and phase of the fundamental by trapezoid integration against cos and sin."""
    phase = 2.0 * math.pi * frequency * (time - time[0])
    duration = float(time[-1] - time[0])
    cosine = float(np.trapezoid(values * np.cos(phase), time))
    sine = float(np.trapezoid(values * np.sin(phase), time))
    return 2.0 * complex(cosine, -sine) / duration


def supply_power(voltage, current):
    # Power the source delivers
    return 0.0 - float(np.mean(voltage * current))


def rf_figures(samples, native, window, load_ohm, path):
    amplitudes, powers = harmonic_powers(samples[LOAD_VOLTAGE], window.periods, load_ohm)
    fundamental = powers[1]
    if amplitudes[1] == 0.0:
        raise MeasureError(f"{path}: load voltage has no fundamental")

    # Second method on the native time points
    time = native[TIME]
    voltage_phasor = quadrature_phasor(time, native[LOAD_VOLTAGE], window.frequency)
    current_phasor = quadrature_phasor(time, native[LOAD_CURRENT], window.frequency)
    quadrature_power = 0.5 * (voltage_phasor * current_phasor.conjugate()).real
    vi_power = float(np.trapezoid(native[LOAD_VOLTAGE] * native[LOAD_CURRENT], time)
                     / (time[-1] - time[0]))
    for name, power in (("fundamental power of", quadrature_power), ("mean of", vi_power)):
        if power <= 0.0:
            raise MeasureError(
                f"{path}: {name} {LOAD_VOLTAGE}*{LOAD_CURRENT} is {power:.6g} W, not positive;"
                " the load current must flow from rfout into the load")

    stage = supply_power(samples[STAGE_VOLTAGE], samples[STAGE_CURRENT])
    driver = supply_power(samples[DRIVER_VOLTAGE], samples[DRIVER_CURRENT])
    for name, power in (("output-stage", stage), ("predriver", driver)):
        if power <= 0.0:
            raise MeasureError(f"{path}: {name} supply power is {power:.6g} W, not positive")

    if amplitudes[3] == 0.0:
        raise MeasureError(f"{path}: load voltage has no third harmonic to measure")

    figures = {
        "pout_dbm": 10.0 * math.log10(fundamental / 1e-3),
        "drain_efficiency_pct": 100.0 * fundamental / stage,
        "overall_efficiency_pct": 100.0 * fundamental / (stage + driver),
        "hd3_dbc": 20.0 * math.log10(amplitudes[3] / amplitudes[1]),
        "pout_method_delta_db": abs(10.0 * math.log10(fundamental / quadrature_power)),
        "pout_total_delta_db": abs(10.0 * math.log10(float(np.sum(powers)) / vi_power)),
        "output_stage_power_mw": 1e3 * stage,
        "predriver_power_mw": 1e3 * driver,
    }
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise MeasureError(f"{path}: figures not finite: {', '.join(bad)}")
    return figures


def period_extremes(time, values, window):
    """Largest and least value in each kept period, with the values at the period boundaries interpolated."""
    period = 1.0 / window.frequency
    boundaries = window.start + np.arange(window.periods + 1) * period
    edges = np.interp(boundaries, time, values)
    highs, lows = [], []
    for k in range(window.periods):
        inside = values[(time > boundaries[k]) & (time < boundaries[k + 1])]
        part = np.concatenate((edges[k:k + 2], inside))
        highs.append(float(part.max()))
        lows.append(float(part.min()))
    return np.array(highs), np.array(lows)


def check_edges(path, column, rises, falls, window, level):
    """Refuse a gate that does not cross the level once each way per period."""
    period = 1.0 / window.frequency
    start = window.start
    end = start + window.periods * period
    where = f"{path}: {column} through VDD/2 = {level:.4g} V"
    if rises.size == 0 or falls.size == 0:
        raise MeasureError(
            f"{where}: {rises.size} rising and {falls.size} falling crossings in the {window.periods} kept"
            " periods; the gate must cross once each way per period")

    # Check the spacing, the ends of the window counting as crossings a period away at most
    least = (1.0 - EDGE_SPACING_TOLERANCE) * period
    most = (1.0 + EDGE_SPACING_TOLERANCE) * period
    for edges, word in ((rises, "rising"), (falls, "falling")):
        if edges[0] - start > most or end - edges[-1] > most:
            first, last = (edges[0], edges[-1])
            raise MeasureError(
                f"{where}: {word} crossings only from {1e9 * first:.6g} to {1e9 * last:.6g} ns in the kept"
                f" periods from {1e9 * start:.6g} to {1e9 * end:.6g} ns; the gate must cross once each way"
                " per period")
        gaps = np.diff(edges)
        bad = np.nonzero((gaps < least) | (gaps > most))[0]
        if bad.size:
            k = int(bad[0])
            raise MeasureError(
                f"{where}: {word} crossings at {1e9 * edges[k]:.6g} and {1e9 * edges[k + 1]:.6g} ns are"
                f" {gaps[k] / period:.3g} periods apart; the gate must cross once each way per period")


def paired_delay(path, source, target, period, what):
    """Mean time from each source edge to the target edge in the same half period, wrapped into it."""
    delays = []
    for edge in source:
        nearest = target[np.argmin(np.abs(target - edge))]
        delays.append((nearest - edge + period / 2) % period - period / 2)
    delays = np.array(delays)

    # Refuse gates that do not switch together, where the pairing would be a guess
    worst = float(np.max(np.abs(delays)))
    if worst > PAIRING_LIMIT * period:
        raise MeasureError(
            f"{path}: {what} up to {1e12 * worst:.4g} ps, more than a quarter period"
            f" ({1e12 * PAIRING_LIMIT * period:.4g} ps); the gates do not switch together")
    return float(np.mean(delays))


def gate_figures(native, window, path):
    """High and low levels, duty cycles and dead times of the switch gates on the record's own points."""
    time = native[TIME]
    period = 1.0 / window.frequency
    duration = float(time[-1] - time[0])
    vdd = float(np.trapezoid(native[DRIVER_VOLTAGE], time)) / duration
    if vdd <= 0.0:
        raise MeasureError(f"{path}: {DRIVER_VOLTAGE} averages {vdd:.6g} V, not positive")
    level = vdd / 2

    figures, edges = {}, {}
    for name, column in GATES:
        values = native[column]
        rises, falls = waveform.crossings(time, values, level)
        check_edges(path, column, rises, falls, window, level)
        edges[name] = rises, falls
        highs, lows = period_extremes(time, values, window)
        figures[f"{name}_high_pct"] = 100.0 * float(np.mean(highs)) / vdd
        figures[f"{name}_low_pct"] = 100.0 * float(np.mean(lows)) / vdd
        figures[f"{name}_duty_pct"] = 100.0 * waveform.time_above(time, values, level) / duration
    figures["gate_duty_pct"] = 0.5 * (figures["gate_n_duty_pct"] + figures["gate_p_duty_pct"])

    # Time from MP turning off to MN turning on, and from MN off to MP on
    figures["dead_time_rise_ps"] = 1e12 * paired_delay(
        path, edges["gate_p"][0], edges["gate_n"][0], period, "gate_p's rise to gate_n's rise")
    figures["dead_time_fall_ps"] = 1e12 * paired_delay(
        path, edges["gate_n"][1], edges["gate_p"][1], period, "gate_n's fall to gate_p's fall")
    return figures


def measure_rf(path, frequency, load_ohm, periods=DEFAULT_PERIODS, gates=True):
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasureError(f"frequency {frequency} Hz is not positive")
    if not (math.isfinite(load_ohm) and load_ohm > 0):
        raise MeasureError(f"load {load_ohm} ohm is not positive")

    record = read_waveforms(path, RF_COLUMNS if gates else COLUMNS)
    window = check_window(record, frequency, periods)
    samples = resample(record, window)
    mismatch = check_periodic(record.path, samples[LOAD_VOLTAGE], window)
    native = native_window(record, window)
    figures = rf_figures(samples, native, window, load_ohm, record.path)
    if gates:
        figures.update(gate_figures(native, window, record.path))

    print(f"measure rf: {record.path}: {window.periods} periods,"
          f" {window.points_per_period} points per period,"
          f" periods differ by {100 * mismatch:.3g} % of peak", file=sys.stderr)
    return figures


def measure_spread(low_path, high_path, frequency, load_ohm, periods=DEFAULT_PERIODS):
    """Output power at the low and the high supply, each record held to the rf bench's checks."""
    low = measure_rf(low_path, frequency, load_ohm, periods, gates=False)["pout_dbm"]
    high = measure_rf(high_path, frequency, load_ohm, periods, gates=False)["pout_dbm"]
    return {
        "pout_low_dbm": low,
        "pout_high_dbm": high,
        "pout_spread_db": high - low,
    }


def wave_path(given, name=WAVE_FILE):
    if given is not None:
        return Path(given)
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        return Path(folder) / name
    return Path(name)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m photank.measure",
        description="Print figures measured from a bench's waveform file.")
    commands = parser.add_subparsers(dest="command", required=True)
    rf = commands.add_parser(
        "rf", help="output power, efficiencies, hd3 and the switch gates' levels, duty cycles and dead times"
                   " from the rf bench's rf_wave.txt")
    rf.add_argument("--file", help=f"waveform file (default $SIGNOFF_DIR/{WAVE_FILE})")
    rf.add_argument("--frequency", type=float, default=2.4e9, help="carrier in Hz")
    rf.add_argument("--load-ohm", type=float, default=50.0, help="load resistance in ohm")
    rf.add_argument("--periods", type=int, default=DEFAULT_PERIODS,
                    help="whole periods at the end of the record to measure")
    spread = commands.add_parser(
        "spread", help=f"output power at the low and high supply and its spread from the spread bench's"
                       f" {LOW_SUPPLY_FILE} and {HIGH_SUPPLY_FILE}")
    spread.add_argument("--low", help=f"low-supply waveform file (default $SIGNOFF_DIR/{LOW_SUPPLY_FILE})")
    spread.add_argument("--high", help=f"high-supply waveform file (default $SIGNOFF_DIR/{HIGH_SUPPLY_FILE})")
    spread.add_argument("--frequency", type=float, default=2.4e9, help="carrier in Hz")
    spread.add_argument("--load-ohm", type=float, default=50.0, help="load resistance in ohm")
    spread.add_argument("--periods", type=int, default=DEFAULT_PERIODS,
                        help="whole periods at the end of each record to measure")
    pd = commands.add_parser(
        "pd", help=f"power-down current at the operating point and with the drive on, from the pd bench's"
                   f" {powerdown.OPERATING_POINT_FILE} and {powerdown.WAVE_FILE}")
    pd.add_argument("--folder", help="folder of the pd bench's files (default $SIGNOFF_DIR, else the current one)")
    pd.add_argument("--frequency", type=float, default=2.4e9, help="drive frequency in Hz")
    pd.add_argument("--periods", type=int, default=powerdown.DEFAULT_PERIODS,
                    help="whole periods averaged, after as many more that judge settling")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "rf":
            figures = list(measure_rf(wave_path(arguments.file), arguments.frequency, arguments.load_ohm,
                                      arguments.periods).items())
        elif arguments.command == "spread":
            figures = list(measure_spread(wave_path(arguments.low, LOW_SUPPLY_FILE),
                                          wave_path(arguments.high, HIGH_SUPPLY_FILE), arguments.frequency,
                                          arguments.load_ohm, arguments.periods).items())
        else:
            folder = arguments.folder or os.environ.get("SIGNOFF_DIR") or "."
            figures = powerdown.measure_pd(folder, arguments.frequency, arguments.periods)
    except MeasureError as error:
        print(f"measure {arguments.command}: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
