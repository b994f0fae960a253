"""RF measurement tests"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from photank import measure, waveform
from records import write_wrdata

ROOT = Path(__file__).resolve().parents[1]

FREQUENCY = 2.4e9
PERIOD = 1.0 / FREQUENCY
LOAD = 50.0
SAMPLES_PER_PERIOD = 400
FIGURES = ("pout_dbm", "drain_efficiency_pct", "overall_efficiency_pct", "hd3_dbc",
           "pout_method_delta_db", "pout_total_delta_db", "output_stage_power_mw",
           "predriver_power_mw", "gate_n_high_pct", "gate_n_low_pct", "gate_n_duty_pct",
           "gate_p_high_pct", "gate_p_low_pct", "gate_p_duty_pct", "gate_duty_pct",
           "dead_time_rise_ps", "dead_time_fall_ps")
FIGURE_LINE = re.compile(r"^\s*\w+\s*=", re.MULTILINE)

A1, A3, A5 = 0.8, 0.08, 0.03
VDD = 1.2
STAGE_CURRENT = 0.01
DRIVER_CURRENT = 0.002


def sample_times(periods, start=7 * PERIOD):
    count = round(periods * SAMPLES_PER_PERIOD)
    return start + np.arange(count + 1) * (PERIOD / SAMPLES_PER_PERIOD)


def harmonic_voltage(time, start=7 * PERIOD):
    phase = 2 * math.pi * FREQUENCY * (time - start)
    return A1 * np.sin(phase) + A3 * np.sin(3 * phase) + A5 * np.sin(5 * phase)


def gate_voltage(time, start=7 * PERIOD):
    # Both gates swing rail to rail, rising at a quarter period and falling at three quarters
    phase = 2 * math.pi * FREQUENCY * (time - start)
    return VDD / 2 * (1 - np.cos(phase))


def write_wave(path, time, voltage, current=None, stage_current=-STAGE_CURRENT,
               driver_current=-DRIVER_CURRENT, drop=None, gates=None):
    if current is None:
        current = voltage / LOAD
    if gates is None:
        gates = (gate_voltage(time), gate_voltage(time))
    columns = {
        "time": time,
        "v(rfout)": voltage,
        "i(vload)": current,
        "v(vdd)": np.full_like(time, VDD),
        "i(vdd)": np.full_like(time, stage_current),
        "v(vdd_drv)": np.full_like(time, VDD),
        "i(vdrv)": np.full_like(time, driver_current),
        "v(xdut.gate_n)": gates[0],
        "v(xdut.gate_p)": gates[1],
    }
    if drop:
        del columns[drop]

    return write_wrdata(path, columns)


def standard_wave(path, periods=5, **options):
    time = sample_times(periods)
    return write_wave(path, time, harmonic_voltage(time), **options)


def run_main(capsys, path, *extra):
    code = measure.main(["rf", "--file", str(path), *extra])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return figures


def assert_refused(capsys, path, *words):
    code, out, err = run_main(capsys, path)
    print(err.strip())
    assert code != 0
    assert not FIGURE_LINE.search(out), out
    assert str(path) in err
    for word in words:
        assert word in err, err
    return err


def measured(capsys, path, *extra):
    code, out, err = run_main(capsys, path, *extra)
    assert code == 0, err
    figures = parse_figures(out)
    assert tuple(figures) == FIGURES
    print(", ".join(f"{name} {value:.6g}" for name, value in figures.items()))
    return figures


# Hand calculation

def test_harmonic_waveform_matches_hand_calculation(tmp_path, capsys):
    figures = measured(capsys, standard_wave(tmp_path / "rf_wave.txt"))

    fundamental = A1**2 / (2 * LOAD)
    stage = VDD * STAGE_CURRENT
    driver = VDD * DRIVER_CURRENT
    assert fundamental == pytest.approx(6.4e-3)
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10(6.4), abs=1e-3)
    assert figures["hd3_dbc"] == pytest.approx(-20.0, abs=0.01)
    assert figures["drain_efficiency_pct"] == pytest.approx(100 * 6.4 / 12.0, abs=0.01)
    assert figures["overall_efficiency_pct"] == pytest.approx(100 * 6.4 / 14.4, abs=0.01)
    assert figures["output_stage_power_mw"] == pytest.approx(1e3 * stage, rel=1e-9)
    assert figures["predriver_power_mw"] == pytest.approx(1e3 * driver, rel=1e-9)
    assert 0.0 <= figures["pout_method_delta_db"] < 1e-3


def test_harmonic_powers_sum_to_the_mean_square():
    points, periods = 64, 3
    phase = 2 * math.pi * np.arange(points * periods) / points
    voltage = 0.1 + A1 * np.sin(phase) + A3 * np.cos(3 * phase) + 0.01 * np.cos(32 * phase)
    amplitudes, powers = measure.harmonic_powers(voltage, periods, LOAD)
    assert amplitudes[0] == pytest.approx(0.1)
    assert amplitudes[1] == pytest.approx(A1)
    assert amplitudes[3] == pytest.approx(A3)
    assert amplitudes[32] == pytest.approx(0.01)
    assert float(np.sum(powers)) == pytest.approx(float(np.mean(voltage**2)) / LOAD, rel=1e-12)


# Power by two methods

def test_methods_agree_on_an_unshifted_record(tmp_path, capsys):
    figures = measured(capsys, standard_wave(tmp_path / "rf_wave.txt"))
    assert figures["pout_method_delta_db"] < 1e-3
    assert figures["pout_total_delta_db"] < 1e-3


@pytest.mark.parametrize("scale", [1.1, 0.9])
def test_method_delta_follows_a_scaled_load_current(tmp_path, capsys, scale):
    time = sample_times(5)
    voltage = harmonic_voltage(time)
    path = write_wave(tmp_path / "rf_wave.txt", time, voltage, current=scale * voltage / LOAD)
    figures = measured(capsys, path)
    expected = abs(10 * math.log10(scale))
    print(f"expected {expected:.6g} dB from both methods")
    assert figures["pout_method_delta_db"] == pytest.approx(expected, abs=1e-3)
    assert figures["pout_total_delta_db"] == pytest.approx(expected, abs=1e-3)
    assert figures["pout_method_delta_db"] > 0.4


@pytest.mark.parametrize("shift", [1 / 16, -1 / 16], ids=["lagging", "leading"])
def test_method_delta_follows_a_shifted_load_current(tmp_path, capsys, shift):
    time = sample_times(5)
    current = harmonic_voltage(time - shift * PERIOD) / LOAD
    path = write_wave(tmp_path / "rf_wave.txt", time, harmonic_voltage(time), current=current)
    figures = measured(capsys, path)

    # The fundamental loses cos(22.5 deg); harmonic k of the v*i mean loses cos(k 22.5 deg)
    angle = 2 * math.pi * shift
    expected = -10 * math.log10(math.cos(angle))
    total = sum(amplitude**2 for amplitude in (A1, A3, A5))
    shifted_total = sum(amplitude**2 * math.cos(k * angle)
                        for k, amplitude in ((1, A1), (3, A3), (5, A5)))
    expected_total = 10 * math.log10(total / shifted_total)
    print(f"expected {expected:.6g} dB fundamental, {expected_total:.6g} dB total")
    assert expected == pytest.approx(0.344, abs=1e-3)
    assert figures["pout_method_delta_db"] == pytest.approx(expected, abs=1e-3)
    assert figures["pout_total_delta_db"] == pytest.approx(expected_total, abs=1e-3)
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10(6.4), abs=1e-3)


def test_quadrature_matches_hand_calculation(tmp_path, capsys):
    # v = 0.8 cos(wt) + 0.08 cos(3wt) and i = 0.012 cos(wt - 30 deg), which is not v/50
    time = sample_times(5)
    phase = 2 * math.pi * FREQUENCY * (time - time[0])
    voltage = 0.8 * np.cos(phase) + 0.08 * np.cos(3 * phase)
    current = 0.012 * np.cos(phase - math.radians(30))

    # 0.5 * 0.8 * 0.012 * cos 30 = 4.15692 mW against 0.8^2 / 100 = 6.4 mW from the FFT
    # and (0.8^2 + 0.08^2) / 100 = 6.464 mW for all harmonics
    figures = measured(capsys, write_wave(tmp_path / "rf_wave.txt", time, voltage, current=current))
    assert figures["pout_dbm"] == pytest.approx(8.0618, abs=1e-3)
    assert figures["pout_method_delta_db"] == pytest.approx(1.8741, abs=1e-3)
    assert figures["pout_total_delta_db"] == pytest.approx(1.9173, abs=1e-3)

    voltage_phasor = measure.quadrature_phasor(time, voltage, FREQUENCY)
    current_phasor = measure.quadrature_phasor(time, current, FREQUENCY)
    print(f"V1 {voltage_phasor:.6g} V, I1 {current_phasor:.6g} A")
    assert voltage_phasor == pytest.approx(0.8, abs=1e-9)
    assert abs(current_phasor) == pytest.approx(0.012, abs=1e-9)
    assert math.degrees(np.angle(current_phasor)) == pytest.approx(-30.0, abs=1e-6)


def uneven_times(seed=7):
    # Steps of 0.6 to 1.4 times T/400 from 0.37 step before the window, then one onto its end
    step = PERIOD / SAMPLES_PER_PERIOD
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.6, 1.4, size=3 * SAMPLES_PER_PERIOD * 5)
    time = 7 * PERIOD - 0.37 * step + np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < 12 * PERIOD - 0.5 * step]
    return np.append(time, 12 * PERIOD)


def agreement_bound_db(time):
    """Worst-case method delta for the harmonic voltage from the trapezoid and interpolation error terms."""
    omega = 2 * math.pi * FREQUENCY
    step = float(np.diff(time).max())
    harmonics = ((1, A1), (3, A3), (5, A5))

    # Linear interpolation misses v by at most h^2/8 max|v''|
    interpolation = step**2 / 8 * omega**2 * sum(k**2 * amplitude for k, amplitude in harmonics)

    # The FFT of the resample then misses A1 by twice that
    fft = 2 * interpolation / A1

    # The trapezoid misses the integral of v cos by h^2 T/12 max|(v cos)''| and the two edge
    # points add h/2 times their interpolation error; cos and sin combine by root two
    product = omega**2 * sum((k**2 + 1) * amplitude for k, amplitude in harmonics)
    window = 5 * PERIOD
    component = 2 / window * (step**2 * window / 12 * product + step * interpolation)
    quadrature = math.sqrt(2) * component / A1

    return max(20 * math.log10((1 + fft) / (1 - quadrature)),
               20 * math.log10((1 + quadrature) / (1 - fft)))


def test_methods_agree_on_an_uneven_time_axis(tmp_path, capsys):
    time = uneven_times()
    steps = np.diff(time)
    path = write_wave(tmp_path / "rf_wave.txt", time, harmonic_voltage(time))
    figures = measured(capsys, path)
    bound = agreement_bound_db(time)
    print(f"{len(time)} rows, steps {steps.min() / PERIOD:.4g} to {steps.max() / PERIOD:.4g} periods;"
          f" method delta {figures['pout_method_delta_db']:.3g} dB, bound {bound:.3g} dB")
    assert steps.max() / steps.min() > 2
    assert bound < 0.02
    assert figures["pout_method_delta_db"] <= bound
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10(6.4), abs=bound)


def test_reversed_load_current_is_refused(tmp_path, capsys):
    time = sample_times(5)
    voltage = harmonic_voltage(time)
    path = write_wave(tmp_path / "rf_wave.txt", time, voltage, current=-voltage / LOAD)
    assert_refused(capsys, path, "not positive")


@pytest.mark.parametrize("degrees, passes", [(89.0, True), (91.0, False)])
def test_load_current_a_quarter_period_out_is_the_limit(tmp_path, capsys, degrees, passes):
    time = sample_times(5)
    current = harmonic_voltage(time - degrees / 360 * PERIOD) / LOAD
    path = write_wave(tmp_path / "rf_wave.txt", time, harmonic_voltage(time), current=current)
    if passes:
        figures = measured(capsys, path)
        expected = -10 * math.log10(math.cos(math.radians(degrees)))
        assert figures["pout_method_delta_db"] == pytest.approx(expected, abs=0.01)
    else:
        assert_refused(capsys, path, "fundamental power of v(rfout)*i(vload) is -", "not positive")


@pytest.mark.parametrize("negative", ["fundamental", "mean"])
def test_fundamental_and_mean_power_are_each_refused(tmp_path, capsys, negative):
    # A third harmonic current of 150 times the voltage's over 50 ohm outweighs
    # a fundamental current against the voltage, or the reverse
    time = sample_times(5)
    phase = 2 * math.pi * FREQUENCY * (time - 7 * PERIOD)
    sign = -1 if negative == "fundamental" else 1
    current = sign * (A1 * np.sin(phase) - 150 * A3 * np.sin(3 * phase)) / LOAD
    path = write_wave(tmp_path / "rf_wave.txt", time, harmonic_voltage(time), current=current)
    words = {"fundamental": "fundamental power of", "mean": "mean of"}
    assert_refused(capsys, path, f"{words[negative]} v(rfout)*i(vload) is -", "not positive")


# Window

@pytest.mark.parametrize("periods", [2, 5])
def test_window_of_whole_periods_passes(tmp_path, capsys, periods):
    figures = measured(capsys, standard_wave(tmp_path / "rf_wave.txt", periods=periods), "--periods", str(periods))
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10(6.4), abs=1e-3)


@pytest.mark.parametrize("end", ["first", "last"])
def test_window_one_sample_short_is_refused(tmp_path, capsys, end):
    time = sample_times(5)
    time = time[1:] if end == "first" else time[:-1]
    path = write_wave(tmp_path / "rf_wave.txt", time, harmonic_voltage(time))
    assert_refused(capsys, path, "short of the 5 whole periods")


@pytest.mark.parametrize("lead", [7, 130])
def test_lead_in_before_the_window_is_left_out(tmp_path, capsys, lead):
    # Triple the voltage and current over a lead-in of a few samples or a third of a period
    time = sample_times(5 + lead / SAMPLES_PER_PERIOD) - lead * PERIOD / SAMPLES_PER_PERIOD
    voltage = harmonic_voltage(time) * np.where(time < 7 * PERIOD, 3.0, 1.0)
    path = write_wave(tmp_path / "rf_wave.txt", time, voltage)
    figures = measured(capsys, path)
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10(6.4), abs=1e-3)
    assert figures["pout_method_delta_db"] < 1e-3
    assert figures["pout_total_delta_db"] < 1e-3


def test_window_of_four_and_a_half_periods_is_refused(tmp_path, capsys):
    time = sample_times(4.5)
    path = write_wave(tmp_path / "rf_wave.txt", time, harmonic_voltage(time))
    assert_refused(capsys, path, "4.500000 periods")


@pytest.mark.parametrize("shortfall, passes", [(0.2, True), (0.3, False)])
def test_window_tolerance_is_a_quarter_sample(tmp_path, capsys, shortfall, passes):
    time = sample_times(5)
    time[-1] -= shortfall * PERIOD / SAMPLES_PER_PERIOD
    path = write_wave(tmp_path / "rf_wave.txt", time, harmonic_voltage(time))
    if passes:
        measured(capsys, path)
    else:
        assert_refused(capsys, path, "short of the 5 whole periods")


def test_single_period_is_refused(tmp_path, capsys):
    path = standard_wave(tmp_path / "rf_wave.txt", periods=1)
    code, out, err = run_main(capsys, path, "--periods", "1")
    assert code != 0 and not FIGURE_LINE.search(out)
    assert "at least two" in err


def test_coarse_samples_are_refused(tmp_path, capsys):
    time = 7 * PERIOD + np.arange(5 * 16 + 1) * (PERIOD / 16)
    path = write_wave(tmp_path / "rf_wave.txt", time, harmonic_voltage(time))
    assert_refused(capsys, path, "coarser")


def coarse_stretch_times(divisor, end, count=4):
    """T/400 steps over the window but for a stretch of count steps of T/divisor at one end."""
    stretch = count * PERIOD / divisor
    fine = SAMPLES_PER_PERIOD * 5
    if end == "start":
        coarse = 7 * PERIOD + np.arange(count) * (PERIOD / divisor)
        return np.concatenate((coarse, np.linspace(7 * PERIOD + stretch, 12 * PERIOD, fine)))
    coarse = 12 * PERIOD - np.arange(count + 1)[::-1] * (PERIOD / divisor)
    return np.concatenate((np.linspace(7 * PERIOD, 12 * PERIOD - stretch, fine), coarse[1:]))


@pytest.mark.parametrize("end", ["start", "end"])
@pytest.mark.parametrize("divisor, passes", [(33, True), (31, False)])
def test_a_short_coarse_stretch_sets_the_largest_interval(tmp_path, capsys, end, divisor, passes):
    assert measure.MIN_SAMPLES_PER_PERIOD == 32
    time = coarse_stretch_times(divisor, end)
    steps = np.diff(time)
    assert int(np.sum(steps > PERIOD / 100)) == 4
    assert steps.max() == pytest.approx(PERIOD / divisor, rel=1e-9)
    assert np.median(steps) < PERIOD / 390
    path = write_wave(tmp_path / "rf_wave.txt", time, harmonic_voltage(time))
    if passes:
        measured(capsys, path)
    else:
        assert_refused(capsys, path, "coarser than 32 samples per period")
    print(f"4 steps of T/{PERIOD / steps.max():.4g} at the {end}, median T/{PERIOD / np.median(steps):.4g}")


@pytest.mark.parametrize("rows, enough", [(33, True), (32, False)])
def test_row_count_limit_is_33(tmp_path, capsys, rows, enough):
    # Two periods at T/16 hold 33 rows, enough rows but too coarse
    assert waveform.MIN_ROWS == 33
    time = 7 * PERIOD + np.arange(rows) * (PERIOD / 16)
    path = write_wave(tmp_path / "rf_wave.txt", time, harmonic_voltage(time))
    code, out, err = run_main(capsys, path, "--periods", "2")
    print(err.strip())
    assert code != 0 and not FIGURE_LINE.search(out)
    if enough:
        assert "data rows" not in err and "coarser" in err
    else:
        assert "32 data rows, at least 33 needed" in err


# Periodicity

def ramped_wave(path, ramp, periods=5):
    time = sample_times(periods)
    start = time[0]
    voltage = (1 + ramp * (time - start) / (periods * PERIOD)) * A1 * np.sin(
        2 * math.pi * FREQUENCY * (time - start))
    return write_wave(path, time, voltage)


def ramp_for_mismatch(mismatch, periods=5):
    # Solve mismatch = r (N-1)/N / (1 + r (N-1/4)/N), the last crest setting the peak
    return mismatch / ((periods - 1) / periods - mismatch * (periods - 0.25) / periods)


def test_ramping_amplitude_is_refused_as_not_periodic(tmp_path, capsys):
    assert_refused(capsys, ramped_wave(tmp_path / "rf_wave.txt", 0.10), "not periodic")


@pytest.mark.parametrize("mismatch, passes", [(0.019, True), (0.021, False)])
def test_periodicity_limit_is_two_percent(tmp_path, capsys, mismatch, passes):
    assert measure.PERIODICITY_LIMIT == 0.02
    path = ramped_wave(tmp_path / "rf_wave.txt", ramp_for_mismatch(mismatch))
    if passes:
        measured(capsys, path)
    else:
        assert_refused(capsys, path, "2.1 % of its peak")


# Supplies

@pytest.mark.parametrize("supply", ["stage", "driver"])
def test_negative_supply_power_is_refused(tmp_path, capsys, supply):
    options = {"stage_current": STAGE_CURRENT} if supply == "stage" else {
        "driver_current": DRIVER_CURRENT}
    path = standard_wave(tmp_path / "rf_wave.txt", **options)
    name = "output-stage" if supply == "stage" else "predriver"
    assert_refused(capsys, path, f"{name} supply power is -")


def test_zero_supply_power_is_refused(tmp_path, capsys):
    path = standard_wave(tmp_path / "rf_wave.txt", stage_current=0.0)
    assert_refused(capsys, path, "output-stage supply power is 0")


# Broken input

def test_missing_file_is_refused(tmp_path, capsys):
    assert_refused(capsys, tmp_path / "rf_wave.txt", "file not found")


def test_missing_column_is_refused(tmp_path, capsys):
    path = standard_wave(tmp_path / "rf_wave.txt", drop="i(vdrv)")
    assert_refused(capsys, path, "line 1", "header lacks i(vdrv)")


@pytest.mark.parametrize("damage, words", [
    (lambda fields: fields[:3] + ["abc"] + fields[4:], ["line 12", "'abc' is not a number"]),
    (lambda fields: fields[:5], ["line 12", "5 values where the header names 9"]),
    (lambda fields: fields[:2] + ["nan"] + fields[3:], ["line 12", "not finite"]),
], ids=["non_numeric", "short_line", "not_finite"])
def test_garbled_line_is_refused(tmp_path, capsys, damage, words):
    path = standard_wave(tmp_path / "rf_wave.txt")
    lines = path.read_text().splitlines()
    lines[11] = " ".join(damage(lines[11].split()))
    path.write_text("\n".join(lines) + "\n")
    assert_refused(capsys, path, *words)


def test_repeated_time_is_refused(tmp_path, capsys):
    path = standard_wave(tmp_path / "rf_wave.txt")
    lines = path.read_text().splitlines()
    lines.insert(20, lines[19])
    path.write_text("\n".join(lines) + "\n")
    assert_refused(capsys, path, "line 21", "does not increase")


def test_too_few_rows_are_refused(tmp_path, capsys):
    path = standard_wave(tmp_path / "rf_wave.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:11]) + "\n")
    assert_refused(capsys, path, "10 data rows")


def test_empty_file_is_refused(tmp_path, capsys):
    path = tmp_path / "rf_wave.txt"
    path.write_text("\n")
    assert_refused(capsys, path, "empty")


# Command line

def run_module(arguments, cwd, signoff_dir=None):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    environment.pop("SIGNOFF_DIR", None)
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, "-m", "photank.measure", "rf", *arguments],
                          cwd=cwd, env=environment, capture_output=True, text=True, timeout=120)


def test_module_reads_the_signoff_folder(tmp_path):
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    standard_wave(run_folder / "rf_wave.txt")
    result = run_module([], ROOT, signoff_dir=run_folder)
    assert result.returncode == 0, result.stderr
    assert tuple(parse_figures(result.stdout)) == FIGURES


def test_module_reads_the_current_folder_without_signoff_folder(tmp_path):
    standard_wave(tmp_path / "rf_wave.txt")
    result = run_module([], tmp_path)
    assert result.returncode == 0, result.stderr


def test_file_option_overrides_the_signoff_folder(tmp_path):
    standard_wave(tmp_path / "chosen.txt")
    result = run_module(["--file", str(tmp_path / "chosen.txt")], ROOT, signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr


def test_module_fails_without_figures_when_the_file_is_absent(tmp_path):
    result = run_module([], ROOT, signoff_dir=tmp_path)
    assert result.returncode != 0
    assert not FIGURE_LINE.search(result.stdout)
    assert "rf_wave.txt: file not found" in result.stderr


# ngspice

TSTEP = 1e-12
SOURCE_OHM = 5.0
INDUCTANCE = 3e-9
CAPACITANCE = 1.0 / ((2 * math.pi * FREQUENCY) ** 2 * INDUCTANCE)
RISE = 1e-12
STAGE_OHM = 20.0
DRIVER_OHM = 200.0

# Gate pulses as delay, rise, width and fall in ps. VDD/2 is passed halfway up each edge, so gate_p
# rises at 70 ps and falls at 50 + 40 + 150 + 15 = 255 ps, and gate_n rises at 85 ps and falls at
# 60 + 50 + 120 + 20 = 250 ps, which gives dead times of 85 - 70 = +15 ps and 255 - 250 = +5 ps and duty
# cycles of 185 and 165 ps in 416.667 ps, 44.4 and 39.6 %
GATE_P_PULSE = (50, 40, 150, 30)
GATE_N_PULSE = (60, 50, 120, 40)


def square_wave_deck(tstart, interp=True):
    options = ".options interp" if interp else "* ngspice's own time points"
    return f"""square wave through series RLC into 50 ohm
Vdd vdd 0 {VDD}
Rdd vdd 0 {STAGE_OHM}
Vdrv vdd_drv 0 {VDD}
Rdrv vdd_drv 0 {DRIVER_OHM}
Vsq sq 0 PULSE(0 {VDD} 0 {RISE} {RISE} {PERIOD / 2 - RISE:.15e} {PERIOD:.15e})
Rs sq n1 {SOURCE_OHM}
Ls n1 n2 {INDUCTANCE}
Cs n2 rfout {CAPACITANCE:.15e}
Vload rfout load 0
Rload load 0 {LOAD}
Xdut gates
.subckt gates
Vn gate_n 0 {gate_pulse(GATE_N_PULSE)}
Vp gate_p 0 {gate_pulse(GATE_P_PULSE)}
.ends
{options}
.tran {TSTEP} {12 * PERIOD:.15e} {tstart:.15e}
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata rf_wave.txt v(rfout) i(vload) v(vdd) i(vdd) v(vdd_drv) i(vdrv) v(xdut.gate_n) v(xdut.gate_p)
.endc
.end
"""


def gate_pulse(pulse):
    delay, rise, width, fall = (1e-12 * value for value in pulse)
    return f"PULSE(0 {VDD} {delay:.6e} {rise:.6e} {fall:.6e} {width:.6e} {PERIOD:.15e})"


def assert_gate_pulses(figures):
    assert figures["gate_n_high_pct"] == pytest.approx(100.0, abs=0.01)
    assert figures["gate_p_high_pct"] == pytest.approx(100.0, abs=0.01)
    assert figures["gate_n_low_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["gate_p_low_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["gate_n_duty_pct"] == pytest.approx(100 * 165e-12 / PERIOD, abs=0.01)
    assert figures["gate_p_duty_pct"] == pytest.approx(100 * 185e-12 / PERIOD, abs=0.01)
    assert figures["gate_duty_pct"] == pytest.approx(100 * 175e-12 / PERIOD, abs=0.01)
    assert figures["dead_time_rise_ps"] == pytest.approx(15.0, abs=0.1)
    assert figures["dead_time_fall_ps"] == pytest.approx(5.0, abs=0.1)


def run_square_wave_deck(folder, tstart, interp=True):
    ngspice = shutil.which("ngspice")
    assert ngspice is not None, "ngspice is not on PATH"
    (folder / "square.sp").write_text(square_wave_deck(tstart, interp))
    result = subprocess.run([ngspice, "-b", "square.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (folder / "rf_wave.txt").is_file(), result.stdout


def load_voltage_amplitude(harmonic):
    # Odd harmonic of a 50 % trapezoid, then the divider of the series RLC and the load
    omega = 2 * math.pi * harmonic * FREQUENCY
    x = math.pi * harmonic * FREQUENCY * RISE
    source = 2 * VDD / (math.pi * harmonic) * math.sin(x) / x
    series = SOURCE_OHM + LOAD + 1j * (omega * INDUCTANCE - 1 / (omega * CAPACITANCE))
    return source * abs(LOAD / series)


def test_ngspice_square_wave_matches_the_linear_circuit(tmp_path):
    # Start one step early because ngspice with interp writes its first row at tstart + tstep
    run_square_wave_deck(tmp_path, 7 * PERIOD - TSTEP)
    result = run_module([], ROOT, signoff_dir=tmp_path)
    print(result.stdout + result.stderr)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert tuple(figures) == FIGURES

    fundamental = load_voltage_amplitude(1) ** 2 / (2 * LOAD)
    stage = VDD**2 / STAGE_OHM
    driver = VDD**2 / DRIVER_OHM
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10(fundamental / 1e-3), abs=0.1)
    assert figures["hd3_dbc"] == pytest.approx(
        20 * math.log10(load_voltage_amplitude(3) / load_voltage_amplitude(1)), abs=0.1)
    assert figures["drain_efficiency_pct"] == pytest.approx(100 * fundamental / stage, rel=0.025)
    assert figures["overall_efficiency_pct"] == pytest.approx(
        100 * fundamental / (stage + driver), rel=0.025)
    assert_gate_pulses(figures)

    # The FFT reads a linear resample of the 1 ps record, which lowers a sine's amplitude by
    # about (omega tstep)^2 / 12, 1.6e-4 dB in power; the quadrature reads the record itself
    resample_loss = -10 * math.log10(1 - (2 * math.pi * FREQUENCY * TSTEP) ** 2 / 6)
    print(f"resample loss {resample_loss:.3g} dB, method delta {figures['pout_method_delta_db']:.3g} dB")
    assert figures["pout_method_delta_db"] < 1e-3
    assert figures["pout_total_delta_db"] < 1e-3


def test_ngspice_own_time_points_give_the_same_power(tmp_path):
    run_square_wave_deck(tmp_path, 7 * PERIOD - TSTEP, interp=False)
    time = np.loadtxt(tmp_path / "rf_wave.txt", skiprows=1)[:, 0]
    steps = np.diff(time)
    result = run_module([], ROOT, signoff_dir=tmp_path)
    print(f"{len(time)} rows, steps {steps.min():.3g} to {steps.max():.3g} s")
    print(result.stdout + result.stderr)
    assert result.returncode == 0, result.stderr
    assert steps.max() / steps.min() > 5
    figures = parse_figures(result.stdout)
    assert figures["pout_method_delta_db"] < 1e-3
    assert figures["pout_total_delta_db"] < 1e-3
    fundamental = load_voltage_amplitude(1) ** 2 / (2 * LOAD)
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10(fundamental / 1e-3), abs=0.1)
    assert_gate_pulses(figures)


def test_ngspice_window_starting_on_a_period_is_one_sample_short(tmp_path):
    run_square_wave_deck(tmp_path, 7 * PERIOD)
    first = float((tmp_path / "rf_wave.txt").read_text().splitlines()[1].split()[0])
    assert first == pytest.approx(7 * PERIOD + TSTEP, abs=1e-15)
    result = run_module([], ROOT, signoff_dir=tmp_path)
    assert result.returncode != 0
    assert not FIGURE_LINE.search(result.stdout)
    assert "short of the 5 whole periods" in result.stderr
