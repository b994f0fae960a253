"""Power-down current with the drive on"""

import math
import sys
from pathlib import Path

import numpy as np

from photank.waveform import TIME, MeasureError, read_waveforms

WAVE_FILE = "pd_wave.txt"
OPERATING_POINT_FILE = "pd_op.txt"

STAGE_CURRENT = "i(vdd)"
DRIVER_CURRENT = "i(vdrv)"
# The coupled gates of the front end settle slowest; the virtual rails float behind their sleep devices
NODES = ("v(xdut.gn)", "v(xdut.gp)", "v(xdut.vddv)", "v(xdut.vssv)", "v(xdut.gate_n)", "v(xdut.gate_p)")
COLUMNS = (TIME, *NODES, "v(vdd)", STAGE_CURRENT, "v(vdd_drv)", DRIVER_CURRENT)
OPERATING_POINT = (STAGE_CURRENT, DRIVER_CURRENT, "v(xdut.gate_n)", "v(xdut.gate_p)", "v(xdut.drain)",
                   "v(xdut.gn)", "v(xdut.gp)", "v(xdut.vddv)", "v(xdut.vssv)")

# Whole periods averaged, and as many before them to judge settling
DEFAULT_PERIODS = 5

# Largest change of a node's mean between the two windows
SETTLING_LIMIT_V = 1e-3

# Largest time step the bench may take
MAX_STEP_S = 2e-12
STEP_TOLERANCE = 1e-6


def window_mean(time, values, start, stop):
    """Trapezoid mean over [start, stop] on the record's own time points."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside],
                              [np.interp(stop, time, values)]))
    return float(np.trapezoid(samples, points) / (stop - start))


def read_operating_point(path):
    """Read the one row that ngspice's wrdata writes after an operating point."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise MeasureError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read: {error}") from None
    if len(lines) != 2:
        raise MeasureError(f"{path}: {len(lines)} lines, a header and one row needed")

    header, row = [name.lower() for name in lines[0]], lines[1]
    if len(row) != len(header):
        raise MeasureError(f"{path}: line 2: {len(row)} values where the header names {len(header)}")
    missing = [name for name in OPERATING_POINT if name not in header]
    if missing:
        raise MeasureError(f"{path}: line 1: header lacks {', '.join(missing)}")
    values = {}
    for name in OPERATING_POINT:
        text = row[header.index(name)]
        try:
            values[name] = float(text)
        except ValueError:
            raise MeasureError(f"{path}: line 2: '{text}' is not a number") from None
        if not math.isfinite(values[name]):
            raise MeasureError(f"{path}: line 2: {name} is not finite")
    return values


def operating_point_figures(path):
    values = read_operating_point(path)

    # Currents the sources deliver
    stage = -values[STAGE_CURRENT]
    driver = -values[DRIVER_CURRENT]
    return [
        ("supply_current_ua", 1e6 * (stage + driver)),
        ("stage_current_ua", 1e6 * stage),
        ("driver_current_ua", 1e6 * driver),
        ("gate_n_v", values["v(xdut.gate_n)"]),
        ("gate_p_v", values["v(xdut.gate_p)"]),
        ("drain_v", values["v(xdut.drain)"]),
        ("gn_v", values["v(xdut.gn)"]),
        ("gp_v", values["v(xdut.gp)"]),
        ("vddv_v", values["v(xdut.vddv)"]),
        ("vssv_v", values["v(xdut.vssv)"]),
    ]


def measure_pd(folder, frequency, periods=DEFAULT_PERIODS):
    """Figures of the operating point with pd high, then of the settled drive-on window."""
    folder = Path(folder)
    return operating_point_figures(folder / OPERATING_POINT_FILE) + running_figures(
        folder / WAVE_FILE, frequency, periods)


def running_figures(path, frequency, periods=DEFAULT_PERIODS):
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasureError(f"frequency {frequency} Hz is not positive")
    if periods < 1:
        raise MeasureError(f"{periods} periods asked for; at least one is needed")

    record = read_waveforms(path, COLUMNS)
    time = record.columns[TIME]
    period = 1.0 / frequency
    stop = float(time[-1])
    middle = stop - periods * period
    start = stop - 2 * periods * period
    if start < float(time[0]):
        raise MeasureError(
            f"{record.path}: record of {stop - float(time[0]):.6g} s is shorter than the"
            f" {2 * periods} whole periods needed to judge settling")

    # Check the step over both windows
    steps = np.diff(time[time >= start - MAX_STEP_S])
    largest = float(steps.max())
    if largest > MAX_STEP_S * (1 + STEP_TOLERANCE):
        raise MeasureError(
            f"{record.path}: time step up to {largest:.3g} s, above the {MAX_STEP_S:.3g} s allowed")

    # Judge settling on the node voltages
    drifts = {}
    for node in NODES:
        values = record.columns[node]
        drifts[node] = abs(window_mean(time, values, middle, stop) - window_mean(time, values, start, middle))
    worst = max(drifts, key=drifts.get)
    if drifts[worst] > SETTLING_LIMIT_V:
        raise MeasureError(
            f"{record.path}: mean of {worst} moved by {1e3 * drifts[worst]:.3g} mV between the last two"
            f" windows of {periods} periods (limit {1e3 * SETTLING_LIMIT_V:g} mV); still settling")

    stage = -window_mean(time, record.columns[STAGE_CURRENT], middle, stop)
    driver = -window_mean(time, record.columns[DRIVER_CURRENT], middle, stop)
    figures = [
        ("supply_current_ua", 1e6 * (stage + driver)),
        ("stage_running_ua", 1e6 * stage),
        ("driver_running_ua", 1e6 * driver),
        ("gate_n_running_v", window_mean(time, record.columns["v(xdut.gate_n)"], middle, stop)),
        ("gate_p_running_v", window_mean(time, record.columns["v(xdut.gate_p)"], middle, stop)),
        ("settling_mv", 1e3 * drifts[worst]),
    ]
    bad = [name for name, value in figures if not math.isfinite(value)]
    if bad:
        raise MeasureError(f"{record.path}: figures not finite: {', '.join(bad)}")
    print(f"measure pd: {record.path}: {periods} periods after {periods} more, largest step"
          f" {largest:.3g} s, {worst} moved {1e3 * drifts[worst]:.3g} mV", file=sys.stderr)
    return figures
