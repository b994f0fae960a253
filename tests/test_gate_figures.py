"""Switch-gate figure tests"""

import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from photank import measure
from photank.pa import netlist as writer
from photank.pa import model, search, sizing, timing
from photank.sim import Corner, one_value, run_bench
from photank.spec import load_pa_spec

ROOT = Path(__file__).resolve().parents[1]

FREQUENCY = 2.4e9
PERIOD = 1.0 / FREQUENCY
PERIOD_PS = 1e12 * PERIOD
START = 7 * PERIOD
SAMPLES_PER_PERIOD = 400
LOAD = 50.0
VDD = 1.2
GATE_FIGURES = ("gate_n_high_pct", "gate_n_low_pct", "gate_n_duty_pct", "gate_p_high_pct", "gate_p_low_pct",
                "gate_p_duty_pct", "gate_duty_pct", "dead_time_rise_ps", "dead_time_fall_ps")
FIGURE_LINE = re.compile(r"^\s*\w+\s*=", re.MULTILINE)


def sample_times(periods=5):
    return START + np.arange(periods * SAMPLES_PER_PERIOD + 1) * (PERIOD / SAMPLES_PER_PERIOD)


def trapezoid(time, low, high, rise_start, rise_ps, fall_start, fall_ps, periods=None):
    """A gate of one edge each way per period, edge starts in ps from each period's start (may be negative).

    high may be a list of per-period levels, period k of the window taking high[k].
    """
    corners, values = [], []
    for k in range(-2, 16):
        origin = 1e12 * START + k * PERIOD_PS
        level = high if np.isscalar(high) else high[min(max(k, 0), len(high) - 1)]
        corners += [origin + rise_start, origin + rise_start + rise_ps, origin + fall_start,
                    origin + fall_start + fall_ps]
        values += [low, level, level, low]
    corners = np.array(corners)
    assert np.all(np.diff(corners) > 0), "the edges overlap"
    return np.interp(1e12 * time, corners, values)


def write_record(path, time, gate_n, gate_p, vdd=VDD, drop=None, damage=None):
    phase = 2 * math.pi * FREQUENCY * (time - START)
    voltage = 0.8 * np.sin(phase) + 0.08 * np.sin(3 * phase)
    columns = {
        "time": time,
        "v(rfout)": voltage,
        "i(vload)": voltage / LOAD,
        "v(vdd)": np.full_like(time, abs(vdd)),
        "i(vdd)": np.full_like(time, -0.01),
        "v(vdd_drv)": np.full_like(time, vdd),
        "i(vdrv)": np.full_like(time, -0.002 * np.sign(vdd)),
        "v(xdut.gate_n)": gate_n,
        "v(xdut.gate_p)": gate_p,
    }
    if drop:
        del columns[drop]

    # Write in the layout of ngspice wrdata with wr_vecnames and numdgt=12
    lines = [" " + "".join(f"{name:<20}" for name in columns)]
    lines += [" " + "".join(f"{value: .12e} " for value in row) for row in np.column_stack(list(columns.values()))]
    if damage:
        lines[11] = damage(lines[11])
    path.write_text("\n".join(lines) + "\n")
    return path


def measure_figures(capsys, path):
    code = measure.main(["rf", "--file", str(path)])
    captured = capsys.readouterr()
    assert code == 0, captured.err
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", captured.out, re.M)}
    assert tuple(figures)[-len(GATE_FIGURES):] == GATE_FIGURES
    print(", ".join(f"{name} {figures[name]:.6g}" for name in GATE_FIGURES))
    return figures


def assert_refused(capsys, path, *words):
    code = measure.main(["rf", "--file", str(path)])
    captured = capsys.readouterr()
    print(captured.err.strip())
    assert code != 0
    assert not FIGURE_LINE.search(captured.out), captured.out
    assert str(path) in captured.err
    for word in words:
        assert word in captured.err, captured.err


def symmetric_gate(time, rise_cross_ps, high_ps, edge_ps=40.0, low=0.0, high=VDD):
    """Rail-to-rail trapezoid crossing VDD/2 halfway up each edge, rising at rise_cross_ps, high for high_ps."""
    return trapezoid(time, low, high, rise_cross_ps - edge_ps / 2, edge_ps, rise_cross_ps + high_ps - edge_ps / 2,
                     edge_ps)


# Hand calculation

def test_trapezoids_match_hand_calculation(tmp_path, capsys):
    time = sample_times()

    # VDD = 1.2 V, so the gates are judged at 0.6 V, and one period is 416.667 ps.
    # gate_n: 0 to 1.164 V (97.0 %), rising from 60 ps for 58.2 ps (0.02 V/ps), through 0.6 V at
    # 60 + 0.6 / 0.02 = 90 ps; falling from 250 ps for 38.8 ps (0.03 V/ps), through 0.6 V at
    # 250 + 0.564 / 0.03 = 268.8 ps; high above 0.6 V for 178.8 ps, 42.912 % of the period.
    gate_n = trapezoid(time, 0.0, 1.164, 60.0, 58.2, 250.0, 38.8)

    # gate_p: 0.024 V (2.0 %) to 1.188 V (99.0 %), rising from 50 ps at 0.024 V/ps (48.5 ps) through
    # 0.6 V at 50 + 0.576 / 0.024 = 74 ps; falling from 260 ps at 0.036 V/ps (32.333 ps) through 0.6 V
    # at 260 + 0.588 / 0.036 = 276.333 ps; high for 202.333 ps, 48.560 % of the period.
    gate_p = trapezoid(time, 0.024, 1.188, 50.0, 1.164 / 0.024, 260.0, 1.164 / 0.036)

    # Common duty (42.912 + 48.560) / 2 = 45.736 %; MP off at 74 ps to MN on at 90 ps is +16 ps, and MN
    # off at 268.8 ps to MP on at 276.333 ps is +7.533 ps.
    figures = measure_figures(capsys, write_record(tmp_path / "rf_wave.txt", time, gate_n, gate_p))
    assert figures["gate_n_high_pct"] == pytest.approx(97.0, abs=1e-3)
    assert figures["gate_n_low_pct"] == pytest.approx(0.0, abs=1e-3)
    assert figures["gate_p_high_pct"] == pytest.approx(99.0, abs=1e-3)
    assert figures["gate_p_low_pct"] == pytest.approx(2.0, abs=1e-3)
    assert figures["gate_n_duty_pct"] == pytest.approx(42.912, abs=1e-3)
    assert figures["gate_p_duty_pct"] == pytest.approx(48.560, abs=1e-3)
    assert figures["gate_duty_pct"] == pytest.approx(45.736, abs=1e-3)
    assert figures["dead_time_rise_ps"] == pytest.approx(16.0, abs=0.01)
    assert figures["dead_time_fall_ps"] == pytest.approx(7.533, abs=0.01)

    # The two dead times add up to the gap between the duty cycles
    gap_ps = (figures["gate_p_duty_pct"] - figures["gate_n_duty_pct"]) / 100 * PERIOD_PS
    assert figures["dead_time_rise_ps"] + figures["dead_time_fall_ps"] == pytest.approx(gap_ps, abs=0.01)


@pytest.mark.parametrize("vdd", [1.08, 1.32])
def test_levels_are_in_percent_of_the_record_supply(tmp_path, capsys, vdd):
    # gate_n from 0.01 VDD to 0.98 VDD, gate_p from 0.03 VDD to 0.96 VDD, crossing at VDD/2 of the record
    time = sample_times()
    gate_n = trapezoid(time, 0.01 * vdd, 0.98 * vdd, 80.0, 40.0, 280.0, 40.0)
    gate_p = trapezoid(time, 0.03 * vdd, 0.96 * vdd, 70.0, 40.0, 290.0, 40.0)
    figures = measure_figures(capsys, write_record(tmp_path / "rf_wave.txt", time, gate_n, gate_p, vdd=vdd))
    assert figures["gate_n_high_pct"] == pytest.approx(98.0, abs=1e-3)
    assert figures["gate_n_low_pct"] == pytest.approx(1.0, abs=1e-3)
    assert figures["gate_p_high_pct"] == pytest.approx(96.0, abs=1e-3)
    assert figures["gate_p_low_pct"] == pytest.approx(3.0, abs=1e-3)

    # gate_n crosses 0.5 VDD (0.49 / 0.97 of its 40 ps edges) at 80 + 20.206 ps and 280 + 19.794 ps;
    # gate_p (0.47 / 0.93) at 70 + 20.215 ps and 290 + 19.785 ps
    assert figures["dead_time_rise_ps"] == pytest.approx(10 + 40 * (0.49 / 0.97 - 0.47 / 0.93), abs=0.01)
    assert figures["dead_time_fall_ps"] == pytest.approx(10 - 40 * (0.48 / 0.97 - 0.46 / 0.93), abs=0.01)


# Means and pairing

@pytest.mark.parametrize("highs, expected", [
    ([1.17, 1.15, 1.17, 1.15, 1.17], 96.8333),
    ([1.15, 1.17, 1.15, 1.17, 1.15], 96.5),
], ids=["high_first", "low_first"])
def test_high_level_is_the_mean_of_the_period_maxima(tmp_path, capsys, highs, expected):
    # The mean of the five maxima over 1.2 V; the greatest would give 97.5 % and the least 95.833 %
    time = sample_times()
    gate_n = trapezoid(time, 0.0, highs, 60.0, 40.0, 260.0, 40.0)
    gate_p = trapezoid(time, 0.0, VDD, 60.0, 40.0, 260.0, 40.0)
    figures = measure_figures(capsys, write_record(tmp_path / "rf_wave.txt", time, gate_n, gate_p))
    assert figures["gate_n_high_pct"] == pytest.approx(100 * np.mean(highs) / VDD, abs=1e-3)
    assert figures["gate_n_high_pct"] == pytest.approx(expected, abs=1e-3)
    assert figures["gate_p_high_pct"] == pytest.approx(100.0, abs=1e-3)


@pytest.mark.parametrize("shift_ps", [20.0, -20.0], ids=["gate_n_lagging", "gate_n_leading"])
def test_dead_time_sign_follows_the_order_of_the_edges(tmp_path, capsys, shift_ps):
    # gate_p rises through VDD/2 at 100 ps and falls at 300 ps; gate_n is the same shifted by shift_ps,
    # so MN turns on shift_ps after MP turns off, and MP turns on shift_ps before MN turns off
    time = sample_times()
    gate_p = symmetric_gate(time, 100.0, 200.0)
    gate_n = symmetric_gate(time, 100.0 + shift_ps, 200.0)
    figures = measure_figures(capsys, write_record(tmp_path / "rf_wave.txt", time, gate_n, gate_p))
    assert figures["dead_time_rise_ps"] == pytest.approx(shift_ps, abs=0.01)
    assert figures["dead_time_fall_ps"] == pytest.approx(-shift_ps, abs=0.01)
    assert figures["gate_n_duty_pct"] == pytest.approx(figures["gate_p_duty_pct"], abs=1e-3)


@pytest.mark.parametrize("order", ["gate_p_first", "gate_n_first"])
def test_edges_either_side_of_the_window_start_are_paired(tmp_path, capsys, order):
    # One rising edge 5 ps before the window's start (phase 411.667 ps) and the other 5 ps after it, so
    # the partner of the first rise in the window lies outside it; the dead time is +10 or -10 ps
    time = sample_times()
    early, late = PERIOD_PS - 5.0, 5.0
    first, second = (early, late) if order == "gate_p_first" else (late, early)
    gate_p = symmetric_gate(time, first, 200.0, edge_ps=30.0)
    gate_n = symmetric_gate(time, second, 200.0, edge_ps=30.0)
    expected = 10.0 if order == "gate_p_first" else -10.0
    figures = measure_figures(capsys, write_record(tmp_path / "rf_wave.txt", time, gate_n, gate_p))
    assert figures["dead_time_rise_ps"] == pytest.approx(expected, abs=0.01)
    assert figures["dead_time_fall_ps"] == pytest.approx(-expected, abs=0.01)
    assert figures["gate_duty_pct"] == pytest.approx(100 * 200.0 / PERIOD_PS, abs=1e-3)


@pytest.mark.parametrize("fraction, passes", [(0.24, True), (0.26, False)])
def test_gates_a_quarter_period_apart_are_refused(tmp_path, capsys, fraction, passes):
    time = sample_times()
    gate_p = symmetric_gate(time, 100.0, 200.0)
    gate_n = symmetric_gate(time, 100.0 + fraction * PERIOD_PS, 200.0)
    path = write_record(tmp_path / "rf_wave.txt", time, gate_n, gate_p)
    if passes:
        figures = measure_figures(capsys, path)
        assert figures["dead_time_rise_ps"] == pytest.approx(fraction * PERIOD_PS, abs=0.01)
    else:
        assert_refused(capsys, path, "gate_p's rise to gate_n's rise up to 108.3 ps", "do not switch together")


# Limits of the rows

@pytest.mark.parametrize("percent", [96.9, 97.0])
@pytest.mark.parametrize("gate", ["gate_n", "gate_p"])
def test_high_level_either_side_of_97_percent(tmp_path, capsys, percent, gate):
    time = sample_times()
    short = symmetric_gate(time, 100.0, 200.0, high=percent / 100 * VDD)
    full = symmetric_gate(time, 100.0, 200.0)
    gates = (short, full) if gate == "gate_n" else (full, short)
    figures = measure_figures(capsys, write_record(tmp_path / "rf_wave.txt", time, *gates))
    assert figures[f"{gate}_high_pct"] == pytest.approx(percent, abs=1e-3)
    assert (figures[f"{gate}_high_pct"] >= 97.0) == (percent >= 97.0)


@pytest.mark.parametrize("duty", [46.9, 47.0, 53.0, 53.1])
def test_common_duty_either_side_of_its_limits(tmp_path, capsys, duty):
    # gate_n high for duty + 1 points and gate_p for duty - 1 points, so that their mean is duty
    time = sample_times()
    gate_n = symmetric_gate(time, 100.0, (duty + 1) / 100 * PERIOD_PS)
    gate_p = symmetric_gate(time, 100.0, (duty - 1) / 100 * PERIOD_PS)
    figures = measure_figures(capsys, write_record(tmp_path / "rf_wave.txt", time, gate_n, gate_p))
    assert figures["gate_n_duty_pct"] == pytest.approx(duty + 1, abs=1e-3)
    assert figures["gate_p_duty_pct"] == pytest.approx(duty - 1, abs=1e-3)
    assert figures["gate_duty_pct"] == pytest.approx(duty, abs=1e-3)
    assert (47.0 <= figures["gate_duty_pct"] <= 53.0) == (47.0 <= duty <= 53.0)


@pytest.mark.parametrize("dead_ps", [timing.DEAD_TIME_MIN_PS - 0.1, timing.DEAD_TIME_MIN_PS,
                                     timing.DEAD_TIME_MAX_PS, timing.DEAD_TIME_MAX_PS + 0.1])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_dead_time_either_side_of_its_limits(tmp_path, capsys, dead_ps, edge):
    # Move one edge of gate_n alone, so the other dead time stays at 0
    time = sample_times()
    gate_p = symmetric_gate(time, 100.0, 200.0)
    if edge == "rise":
        gate_n = symmetric_gate(time, 100.0 + dead_ps, 200.0 - dead_ps)
    else:
        gate_n = symmetric_gate(time, 100.0, 200.0 - dead_ps)
    figures = measure_figures(capsys, write_record(tmp_path / "rf_wave.txt", time, gate_n, gate_p))
    other = "fall" if edge == "rise" else "rise"
    assert figures[f"dead_time_{edge}_ps"] == pytest.approx(dead_ps, abs=1e-3)
    assert figures[f"dead_time_{other}_ps"] == pytest.approx(0.0, abs=1e-3)
    within = timing.DEAD_TIME_MIN_PS <= figures[f"dead_time_{edge}_ps"] <= timing.DEAD_TIME_MAX_PS
    assert within == (timing.DEAD_TIME_MIN_PS <= dead_ps <= timing.DEAD_TIME_MAX_PS)


# Crossings

@pytest.mark.parametrize("gate", ["gate_n", "gate_p"])
def test_gate_that_never_crosses_is_refused(tmp_path, capsys, gate):
    time = sample_times()
    stuck = np.full_like(time, 0.3)
    running = symmetric_gate(time, 100.0, 200.0)
    gates = (stuck, running) if gate == "gate_n" else (running, stuck)
    path = write_record(tmp_path / "rf_wave.txt", time, *gates)
    assert_refused(capsys, path, f"v(xdut.{gate}) through VDD/2 = 0.6 V", "0 rising and 0 falling crossings",
                   "once each way per period")


def test_gate_that_stops_is_refused(tmp_path, capsys):
    # gate_n switches for three periods and then stays low
    time = sample_times()
    gate_n = np.where(time < START + 3 * PERIOD, symmetric_gate(time, 100.0, 200.0), 0.0)
    gate_p = symmetric_gate(time, 100.0, 200.0)
    assert_refused(capsys, write_record(tmp_path / "rf_wave.txt", time, gate_n, gate_p),
                   "v(xdut.gate_n)", "rising crossings only from", "once each way per period")


def test_gate_at_half_the_frequency_is_refused(tmp_path, capsys):
    # gate_n high for one period in two
    time = sample_times()
    phase = (time - START) / PERIOD
    gate_n = np.where(np.floor(phase) % 2 == 0, symmetric_gate(time, 100.0, 200.0), 0.0)
    gate_p = symmetric_gate(time, 100.0, 200.0)
    assert_refused(capsys, write_record(tmp_path / "rf_wave.txt", time, gate_n, gate_p),
                   "v(xdut.gate_n)", "2 periods apart")


def test_glitch_within_a_period_is_refused(tmp_path, capsys):
    # gate_p dips to 0.1 V for 20 ps in the middle of its high pulse in the third period
    time = sample_times()
    gate_n = symmetric_gate(time, 100.0, 200.0)
    gate_p = symmetric_gate(time, 100.0, 200.0)
    dip = np.abs(time - (START + 2 * PERIOD + 200e-12)) < 10e-12
    gate_p[dip] = 0.1
    assert_refused(capsys, write_record(tmp_path / "rf_wave.txt", time, gate_n, gate_p),
                   "v(xdut.gate_p)", "periods apart", "once each way per period")


@pytest.mark.parametrize("fraction, passes", [(0.12, True), (0.13, False)])
def test_crossing_spacing_is_a_period_within_an_eighth(tmp_path, capsys, fraction, passes):
    # Move gate_n's third rising edge earlier by the fraction of a period, which leaves it 1 - fraction
    # periods after the second
    time = sample_times()
    gate_n = symmetric_gate(time, 150.0, 150.0)
    moved = symmetric_gate(time, 150.0 - fraction * PERIOD_PS, 150.0 + fraction * PERIOD_PS)
    third = (time > START + 2 * PERIOD) & (time < START + 3 * PERIOD)
    gate_n[third] = moved[third]
    gate_p = symmetric_gate(time, 150.0, 150.0)
    path = write_record(tmp_path / "rf_wave.txt", time, gate_n, gate_p)
    if passes:
        measure_figures(capsys, path)
    else:
        assert_refused(capsys, path, "v(xdut.gate_n)", f"are {1 - fraction:.3g} periods apart")


# Broken input

@pytest.mark.parametrize("column", ["v(xdut.gate_n)", "v(xdut.gate_p)"])
def test_missing_gate_column_is_refused(tmp_path, capsys, column):
    time = sample_times()
    gate = symmetric_gate(time, 100.0, 200.0)
    path = write_record(tmp_path / "rf_wave.txt", time, gate, gate, drop=column)
    assert_refused(capsys, path, "line 1", f"header lacks {column}")


@pytest.mark.parametrize("column", [7, 8], ids=["gate_n", "gate_p"])
def test_garbled_gate_value_is_refused(tmp_path, capsys, column):
    def damage(line):
        fields = line.split()
        fields[column] = fields[column].replace("e", "x", 1)
        return " ".join(fields)

    time = sample_times()
    gate = symmetric_gate(time, 100.0, 200.0)
    path = write_record(tmp_path / "rf_wave.txt", time, gate, gate, damage=damage)
    assert_refused(capsys, path, "line 12", "is not a number")


def test_negative_driver_supply_is_refused(tmp_path, capsys):
    # The predriver still draws power (current and voltage both reversed), but VDD/2 would be negative
    time = sample_times()
    gate = symmetric_gate(time, 100.0, 200.0)
    path = write_record(tmp_path / "rf_wave.txt", time, gate, gate, vdd=-VDD)
    assert_refused(capsys, path, "v(vdd_drv) averages -1.2 V, not positive")


def test_spread_records_need_no_gates(tmp_path, capsys):
    time = sample_times()
    gate = symmetric_gate(time, 100.0, 200.0)
    low = write_record(tmp_path / "low.txt", time, gate, gate)
    high = write_record(tmp_path / "high.txt", time, gate, gate)
    for path in (low, high):
        lines = path.read_text().splitlines()
        path.write_text("\n".join(" ".join(line.split()[:7]) for line in lines) + "\n")
    code = measure.main(["spread", "--low", str(low), "--high", str(high)])
    captured = capsys.readouterr()
    print(captured.out.strip())
    assert code == 0, captured.err
    assert "gate" not in captured.out


# Rows in signoff

def spec_rows():
    rows = tomllib.loads((ROOT / "signoff" / "pa.toml").read_text())["spec"]
    return {row["name"]: row for row in rows}


def test_dead_time_rows_hold_the_sizing_limits():
    rows = spec_rows()
    for name in ("gate_dead_time_rise", "gate_dead_time_fall"):
        print(f"{name}: {rows[name]['min']} to {rows[name]['max']} ps")
        assert rows[name]["min"] == timing.DEAD_TIME_MIN_PS
        assert rows[name]["max"] == timing.DEAD_TIME_MAX_PS
    assert timing.DEAD_TIME_MIN_PS < timing.DEAD_TIME_MAX_PS <= 0


def test_gate_rows_read_printed_figures_at_every_corner():
    expected = {
        "gate_n_high": ("rf.gate_n_high_pct", 97, None),
        "gate_p_high": ("rf.gate_p_high_pct", 97, None),
        "gate_duty": ("rf.gate_duty_pct", 47, 53),
        "gate_dead_time_rise": ("rf.dead_time_rise_ps", timing.DEAD_TIME_MIN_PS, timing.DEAD_TIME_MAX_PS),
        "gate_dead_time_fall": ("rf.dead_time_fall_ps", timing.DEAD_TIME_MIN_PS, timing.DEAD_TIME_MAX_PS),
    }
    rows = spec_rows()
    for name, (figure, least, most) in expected.items():
        row = rows[name]
        print(f"{name}: {row['figure']} from {row.get('min')} to {row.get('max')} {row['unit']}")
        assert (row["figure"], row.get("min"), row.get("max")) == (figure, least, most)
        assert figure.split(".")[1] in GATE_FIGURES
        assert row["unit"] and row["about"]
        assert "corners" not in row and "stretch" not in row


# ngspice

MEASURED_PERIODS = 5


def bench_stop(text):
    """Stop time of the rf bench's transient, in seconds."""
    match = re.search(r"^tran \S+ (\S+)n ", text, re.M)
    assert match, "no tran line with a stop time in ns in the rf bench"
    return float(match.group(1)) * 1e-9


def meas_lines(vdd, stop):
    # Crossing times by ngspice's own meas over the last five periods of the run, each kept rise of
    # gate_p paired with gate_n's rise of the same count, and the same for the falls
    start = stop - MEASURED_PERIODS * PERIOD
    level = vdd / 2
    lines = []
    for k in range(1, MEASURED_PERIODS + 1):
        for name, first, second, word in (("rise", "gate_p", "gate_n", "rise"),
                                          ("fall", "gate_n", "gate_p", "fall")):
            lines.append(f"meas tran meas_{name}_{k} trig v(xdut.{first}) val={level} td={start:.9e} {word}={k}"
                         f" targ v(xdut.{second}) val={level} td={start:.9e} {word}={k}")
        period_start = start + (k - 1) * PERIOD
        lines.append(f"meas tran meas_high_{k} max v(xdut.gate_n) from={period_start:.9e}"
                     f" to={period_start + PERIOD:.9e}")
    return "\n".join(lines) + "\n"


def test_gate_figures_match_ngspice_meas_on_the_schematic(tmp_path):
    sized = sizing.size_pa(load_pa_spec(ROOT / "specs" / "pa_2g4.toml"))
    netlist = tmp_path / "pa_vmcd.spice"
    offchip = tmp_path / "offchip.spice"
    netlist.write_text(writer.subcircuit(sized))
    offchip.write_text(writer.offchip(sized))

    # Add ngspice's measurements to a copy of the rf bench, after the run and before the records
    corner = Corner("tt", 1.2, 27.0)
    text = (ROOT / "benches" / "pa_rf.sp").read_text()
    assert text.count("set wr_singlescale\n") == 1
    bench = tmp_path / "pa_rf_meas.sp"
    bench.write_text(text.replace("set wr_singlescale\n", meas_lines(corner.vdd, bench_stop(text)) + "set wr_singlescale\n"))

    print(f"running the rf bench with meas lines on the schematic at {corner.name}")
    figures = run_bench(bench, netlist, offchip, corner, tmp_path / "rf", params={"vin_amp": 0.3},
                        post=["-m", "photank.measure", "rf"])
    assert (tmp_path / "rf" / "rf_nodes.raw").is_file()
    rises = [1e12 * one_value(figures, f"meas_rise_{k}") for k in range(1, MEASURED_PERIODS + 1)]
    falls = [1e12 * one_value(figures, f"meas_fall_{k}") for k in range(1, MEASURED_PERIODS + 1)]
    highs = [one_value(figures, f"meas_high_{k}") for k in range(1, MEASURED_PERIODS + 1)]
    print(f"ngspice meas: rises {', '.join(f'{value:.3f}' for value in rises)} ps, falls"
          f" {', '.join(f'{value:.3f}' for value in falls)} ps, gate_n maxima {', '.join(f'{v:.4f}' for v in highs)} V")
    print(", ".join(f"{name} {one_value(figures, name):.6g}" for name in GATE_FIGURES))

    # The counted pairing holds only where partners share a half period
    assert max(abs(value) for value in rises + falls) < PERIOD_PS / 4
    assert one_value(figures, "dead_time_rise_ps") == pytest.approx(np.mean(rises), abs=1.0)
    assert one_value(figures, "dead_time_fall_ps") == pytest.approx(np.mean(falls), abs=1.0)
    assert one_value(figures, "gate_n_high_pct") == pytest.approx(100 * np.mean(highs) / corner.vdd, abs=0.1)


def test_sizing_writes_the_dead_time_limits(tmp_path):
    spec = load_pa_spec(ROOT / "specs" / "pa_2g4.toml")
    result = search.search(spec, fit=model.load_fit())
    sized = sizing.size_pa(spec, sizing.read_table(spec), result.best.choice, checked=True)
    path = tmp_path / "sizing.json"
    path.write_text(sized.to_json())
    print(f"sizing timing: {sized.timing}")
    expected = {"dead_time_min_ps": timing.DEAD_TIME_MIN_PS, "dead_time_max_ps": timing.DEAD_TIME_MAX_PS}
    assert sizing.load_sizing(path).timing == expected
