"""Oscillator measurement tests"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from photank.vco import measure

ROOT = Path(__file__).resolve().parents[1]

FREQUENCY = 2.44e9
PERIOD = 1.0 / FREQUENCY
AMPLITUDE = 0.5
CURRENT = 1.6e-3
VDD = 1.2
POINTS_PER_PERIOD = 128
PERIODS = measure.DEFAULT_PERIODS
OSC_FIGURES = ("frequency_ghz", "amplitude_v", "supply_current_ma")
TUNE_FIGURES = ("fmin_ghz", "fmax_ghz", "f_vtune_low_ghz", "f_vtune_high_ghz")
FIGURE_LINE = re.compile(r"^\s*\w+\s*=", re.MULTILINE)


def write_columns(path, columns, drop=None):
    """Write in the layout of ngspice wrdata with wr_singlescale, wr_vecnames and numdgt=12."""
    columns = {name: values for name, values in columns.items() if name != drop}
    lines = [" " + "".join(f"{name:<20}" for name in columns)]
    lines += [" " + "".join(f"{value: .12e} " for value in row)
              for row in np.column_stack(list(columns.values()))]
    path.write_text("\n".join(lines) + "\n")
    return path


def uniform_times(periods, frequency=FREQUENCY):
    count = round(periods * POINTS_PER_PERIOD)
    return np.arange(count + 1) * (1.0 / (frequency * POINTS_PER_PERIOD))


def jittered_times(periods, seed=11):
    """Uneven steps between a half and one and a half of the nominal step, like ngspice's own."""
    step = PERIOD / POINTS_PER_PERIOD
    steps = step * np.random.default_rng(seed).uniform(0.5, 1.5, round(periods * POINTS_PER_PERIOD))
    return np.concatenate(([0.0], np.cumsum(steps)))


def osc_columns(time, phase, outp_amplitude=AMPLITUDE, outn_amplitude=AMPLITUDE, current=CURRENT,
                mean=VDD):
    """Tank nodes in antiphase about their mean, and a supply current with a second-harmonic ripple."""
    return {
        "time": time,
        "v(outp)": mean + outp_amplitude * np.sin(phase),
        "v(outn)": mean - outn_amplitude * np.sin(phase),
        "i(vdd)": -(current + 0.3e-3 * np.sin(2 * phase)),
    }


def osc_wave(path, periods=20.5, drop=None, **options):
    time = uniform_times(periods)
    return write_columns(path, osc_columns(time, 2 * math.pi * FREQUENCY * time - 0.5, **options), drop)


def window_boundary(periods):
    """Rising crossing that ends the window before, for a phase of 2 pi f t over whole periods."""
    return (periods - PERIODS) * PERIOD


def stepped_wave(path, quantity, ratio, periods=20):
    """A record whose window before the last has its quantity times ratio; the last window holds the nominal."""
    time = uniform_times(periods + 0.5)
    boundary = window_boundary(periods)
    early = time < boundary
    phase = 2 * math.pi * FREQUENCY * time
    if quantity == "frequency":
        phase = np.where(early, 2 * math.pi * FREQUENCY * ratio * (time - boundary),
                         2 * math.pi * FREQUENCY * (time - boundary))
    scale = np.where(early, ratio, 1.0)
    options = {"outp": {"outp_amplitude": AMPLITUDE * scale},
               "outn": {"outn_amplitude": AMPLITUDE * scale},
               "current": {"current": CURRENT * scale},
               "frequency": {}}[quantity]
    return write_columns(path, osc_columns(time, phase, **options))


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return figures


def run_main(capsys, *arguments):
    # Drop the progress printed by an earlier call
    capsys.readouterr()
    code = measure.main(list(arguments))
    captured = capsys.readouterr()
    print(captured.err.strip())
    return code, captured.out, captured.err


def measured(capsys, *arguments, names=OSC_FIGURES):
    code, out, err = run_main(capsys, *arguments)
    assert code == 0, err
    figures = parse_figures(out)
    assert tuple(figures) == names
    print(", ".join(f"{name} {value:.8g}" for name, value in figures.items()))
    return figures


def refused(capsys, *arguments, words=()):
    code, out, err = run_main(capsys, *arguments)
    assert code == 1
    assert not FIGURE_LINE.search(out), out
    for word in words:
        assert word in err, err
    return err


def osc(capsys, path, **options):
    return measured(capsys, "osc", "--file", str(path), **options)


def osc_refused(capsys, path, *words):
    err = refused(capsys, "osc", "--file", str(path), words=words)
    assert str(path) in err
    return err


# Hand calculation

def test_sine_matches_hand_calculation(tmp_path, capsys):
    figures = osc(capsys, osc_wave(tmp_path / "osc_wave.txt"))
    assert figures["frequency_ghz"] == pytest.approx(2.44, rel=1e-4)
    assert figures["amplitude_v"] == pytest.approx(0.5, rel=1e-4)
    assert figures["supply_current_ma"] == pytest.approx(1.6, rel=1e-4)


def test_uneven_time_steps_match_hand_calculation(tmp_path, capsys):
    time = jittered_times(20.5)
    path = write_columns(tmp_path / "osc_wave.txt", osc_columns(time, 2 * math.pi * FREQUENCY * time + 1.0))
    figures = osc(capsys, path)
    assert figures["frequency_ghz"] == pytest.approx(2.44, rel=1e-4)
    assert figures["amplitude_v"] == pytest.approx(0.5, rel=1e-4)
    assert figures["supply_current_ma"] == pytest.approx(1.6, rel=1e-4)


def test_amplitude_is_half_the_swing_of_a_distorted_wave(tmp_path, capsys):
    # A second harmonic of 0.1 V puts the peaks 0.6 V above the mean and the troughs 0.4 V below it
    time = uniform_times(20.5)
    phase = 2 * math.pi * FREQUENCY * time
    columns = osc_columns(time, phase, mean=1.15)
    columns["v(outp)"] = 1.15 + 0.5 * np.cos(phase) + 0.1 * np.cos(2 * phase)
    columns["v(outn)"] = 1.15 - 0.5 * np.cos(phase) + 0.1 * np.cos(2 * phase)
    figures = osc(capsys, write_columns(tmp_path / "osc_wave.txt", columns))
    assert figures["amplitude_v"] == pytest.approx(0.5, rel=1e-4)


@pytest.mark.parametrize("outp, outn", [(0.5, 0.52), (0.52, 0.5)], ids=["outp_smaller", "outn_smaller"])
def test_amplitude_is_the_smaller_output(tmp_path, capsys, outp, outn):
    figures = osc(capsys, osc_wave(tmp_path / "osc_wave.txt", outp_amplitude=outp, outn_amplitude=outn))
    assert figures["amplitude_v"] == pytest.approx(0.5, rel=1e-4)


def test_lead_in_before_the_windows_is_left_out(tmp_path, capsys):
    # Ten periods of a start-up ramp at another frequency come before the steady part
    time = uniform_times(30.5)
    steady_start = 10 * PERIOD
    phase = np.where(time < steady_start, 2 * math.pi * 1.9e9 * (time - steady_start),
                     2 * math.pi * FREQUENCY * (time - steady_start))
    amplitude = np.where(time < steady_start, AMPLITUDE * time / steady_start, AMPLITUDE)
    path = write_columns(tmp_path / "osc_wave.txt", osc_columns(time, phase, outp_amplitude=amplitude,
                                                                outn_amplitude=amplitude))
    figures = osc(capsys, path)
    assert figures["frequency_ghz"] == pytest.approx(2.44, rel=1e-4)
    assert figures["amplitude_v"] == pytest.approx(0.5, rel=1e-4)


# Steadiness

@pytest.mark.parametrize("quantity", ["outp", "outn", "current"])
@pytest.mark.parametrize("change, passes", [(0.0049, True), (0.0051, False), (-0.0049, True), (-0.0051, False)])
def test_amplitude_and_current_tolerance_is_half_a_percent(tmp_path, capsys, quantity, change, passes):
    path = stepped_wave(tmp_path / "osc_wave.txt", quantity, 1 + change)
    if passes:
        osc(capsys, path)
    else:
        osc_refused(capsys, path, "not steady", "0.5 %")


@pytest.mark.parametrize("change, passes", [(0.00049, True), (0.00051, False), (-0.00049, True), (-0.00051, False)])
def test_frequency_tolerance_is_five_hundredths_of_a_percent(tmp_path, capsys, change, passes):
    path = stepped_wave(tmp_path / "osc_wave.txt", "frequency", 1 + change)
    if passes:
        figures = osc(capsys, path)
        assert figures["frequency_ghz"] == pytest.approx(2.44, rel=1e-6)
    else:
        osc_refused(capsys, path, "frequency", "not steady", "0.05 %")


def test_decaying_amplitude_is_refused(tmp_path, capsys):
    time = uniform_times(20.5)
    amplitude = AMPLITUDE * np.exp(-time / 40e-9)
    path = write_columns(tmp_path / "osc_wave.txt",
                         osc_columns(time, 2 * math.pi * FREQUENCY * time - 0.5, outp_amplitude=amplitude,
                                     outn_amplitude=amplitude))
    osc_refused(capsys, path, "amplitude of v(outp)", "not steady")


# Periods, crossings and steps

@pytest.mark.parametrize("extra, passes", [(0.26, True), (0.24, False)])
def test_two_windows_of_whole_periods_are_needed(tmp_path, capsys, extra, passes):
    # The phase starts a quarter period before the first rising crossing
    time = uniform_times(2 * PERIODS + extra)
    path = write_columns(tmp_path / "osc_wave.txt",
                         osc_columns(time, 2 * math.pi * FREQUENCY * time - math.pi / 2))
    if passes:
        osc(capsys, path)
    else:
        osc_refused(capsys, path, f"{2 * PERIODS - 1} whole periods", f"{2 * PERIODS} needed")


def test_periods_option_sets_the_window(tmp_path, capsys):
    time = uniform_times(8.5)
    path = write_columns(tmp_path / "osc_wave.txt", osc_columns(time, 2 * math.pi * FREQUENCY * time - 0.5))
    osc_refused(capsys, path, "16 needed")
    figures = measured(capsys, "osc", "--file", str(path), "--periods", "4")
    assert figures["frequency_ghz"] == pytest.approx(2.44, rel=1e-4)


def test_no_crossings_are_refused(tmp_path, capsys):
    time = uniform_times(20.5)
    columns = osc_columns(time, 2 * math.pi * FREQUENCY * time)
    columns["v(outp)"] = np.full_like(time, VDD)
    columns["v(outn)"] = np.full_like(time, VDD - 0.02)
    osc_refused(capsys, write_columns(tmp_path / "osc_wave.txt", columns), "never crosses zero")


@pytest.mark.parametrize("amplitude, passes", [(0.0201, True), (0.0199, False)])
def test_amplitude_floor_is_twenty_millivolts(tmp_path, capsys, amplitude, passes):
    path = osc_wave(tmp_path / "osc_wave.txt", outp_amplitude=amplitude, outn_amplitude=0.5)
    if passes:
        assert osc(capsys, path)["amplitude_v"] == pytest.approx(amplitude, rel=1e-4)
    else:
        osc_refused(capsys, path, "below the 0.02 V")


def gapped_times(gap_start, gap):
    """Nominal steps, with one step of the given length starting at gap_start."""
    step = PERIOD / POINTS_PER_PERIOD
    before = np.arange(0.0, gap_start, step)
    after = before[-1] + gap + np.arange(0.0, 20.5 * PERIOD - before[-1] - gap, step)
    return np.concatenate((before, after))


@pytest.mark.parametrize("scale, passes", [(0.98, True), (1.02, False)])
def test_step_limit_is_a_64th_of_a_period(tmp_path, capsys, scale, passes):
    # Put the long step over a zero crossing, where linear interpolation is exact enough
    time = gapped_times(15 * PERIOD - 0.5 * PERIOD / 64, scale * PERIOD / 64)
    path = write_columns(tmp_path / "osc_wave.txt", osc_columns(time, 2 * math.pi * FREQUENCY * time))
    if passes:
        osc(capsys, path)
    else:
        osc_refused(capsys, path, "time step", "1/64 of a period")


def test_long_step_before_the_windows_passes(tmp_path, capsys):
    time = gapped_times(2 * PERIOD, PERIOD / 8)
    path = write_columns(tmp_path / "osc_wave.txt", osc_columns(time, 2 * math.pi * FREQUENCY * time))
    osc(capsys, path)


@pytest.mark.parametrize("current", [0.0, -1e-3])
def test_supply_current_that_is_not_drawn_is_refused(tmp_path, capsys, current):
    time = uniform_times(20.5)
    columns = osc_columns(time, 2 * math.pi * FREQUENCY * time - 0.5, current=current)
    osc_refused(capsys, write_columns(tmp_path / "osc_wave.txt", columns), "not positive")


# Missing and garbled input

def test_missing_file_is_refused(tmp_path, capsys):
    osc_refused(capsys, tmp_path / "osc_wave.txt", "file not found")


@pytest.mark.parametrize("column", ["v(outp)", "v(outn)", "i(vdd)"])
def test_missing_column_is_refused(tmp_path, capsys, column):
    osc_refused(capsys, osc_wave(tmp_path / "osc_wave.txt", drop=column), "header lacks", column)


@pytest.mark.parametrize("damage, words", [
    (lambda line: line.replace("e-", "e--", 1), ["line 101", "not a number"]),
    (lambda line: line.rsplit(" ", 2)[0], ["line 101", "3 values"]),
    (lambda line: re.sub(r"\S+\s*$", "nan", line), ["line 101", "not finite"]),
], ids=["bad_number", "short_line", "nan"])
def test_garbled_line_is_refused(tmp_path, capsys, damage, words):
    path = osc_wave(tmp_path / "osc_wave.txt")
    lines = path.read_text().splitlines()
    lines[100] = damage(lines[100])
    path.write_text("\n".join(lines) + "\n")
    osc_refused(capsys, path, *words)


def test_empty_file_is_refused(tmp_path, capsys):
    path = tmp_path / "osc_wave.txt"
    path.write_text("")
    osc_refused(capsys, path, "empty")


# Tuning range

def tune_wave(path, frequency, periods=20.5, amplitude=AMPLITUDE):
    time = uniform_times(periods, frequency)
    phase = 2 * math.pi * frequency * time - 0.5
    return write_columns(path, osc_columns(time, phase, outp_amplitude=amplitude, outn_amplitude=amplitude))


def tune(capsys, low, high):
    return measured(capsys, "tune", "--low", str(low), "--high", str(high), names=TUNE_FIGURES)


@pytest.mark.parametrize("low_frequency, high_frequency", [(2.2e9, 2.6e9), (2.6e9, 2.2e9)],
                         ids=["rising", "falling"])
def test_tuning_range_takes_the_lesser_and_greater(tmp_path, capsys, low_frequency, high_frequency):
    figures = tune(capsys, tune_wave(tmp_path / "tune_low.txt", low_frequency),
                   tune_wave(tmp_path / "tune_high.txt", high_frequency))
    assert figures["fmin_ghz"] == pytest.approx(2.2, rel=1e-4)
    assert figures["fmax_ghz"] == pytest.approx(2.6, rel=1e-4)
    assert figures["f_vtune_low_ghz"] == pytest.approx(low_frequency / 1e9, rel=1e-4)
    assert figures["f_vtune_high_ghz"] == pytest.approx(high_frequency / 1e9, rel=1e-4)


@pytest.mark.parametrize("unsteady", ["low", "high"])
def test_tuning_record_that_is_not_steady_is_refused(tmp_path, capsys, unsteady):
    paths = {"low": tune_wave(tmp_path / "tune_low.txt", 2.2e9),
             "high": tune_wave(tmp_path / "tune_high.txt", 2.6e9)}
    paths[unsteady] = stepped_wave(tmp_path / f"tune_{unsteady}.txt", "frequency", 1.00051)
    err = refused(capsys, "tune", "--low", str(paths["low"]), "--high", str(paths["high"]),
                  words=["not steady"])
    assert str(paths[unsteady]) in err


@pytest.mark.parametrize("missing", ["low", "high"])
def test_tuning_record_that_is_missing_is_refused(tmp_path, capsys, missing):
    paths = {"low": tune_wave(tmp_path / "tune_low.txt", 2.2e9),
             "high": tune_wave(tmp_path / "tune_high.txt", 2.6e9)}
    paths[missing].unlink()
    err = refused(capsys, "tune", "--low", str(paths["low"]), "--high", str(paths["high"]),
                  words=["file not found"])
    assert str(paths[missing]) in err


def test_tuning_record_too_short_is_refused(tmp_path, capsys):
    low = tune_wave(tmp_path / "tune_low.txt", 2.2e9, periods=12)
    high = tune_wave(tmp_path / "tune_high.txt", 2.6e9)
    refused(capsys, "tune", "--low", str(low), "--high", str(high), words=["16 needed"])


# Start-up

START = 0.25e-9
TAU = 5e-9
STEADY = 1.0
STARTUP_PERIODS = 100


def en_wave(time, rise_at=START, edge=0.1e-9):
    """en from 0 to vdd with a linear edge that crosses half of vdd at rise_at."""
    return VDD * np.clip((time - rise_at) / edge + 0.5, 0.0, 1.0)


def startup_wave(path, envelope, rise_at=START, enable=None, drop=None, periods=STARTUP_PERIODS):
    time = uniform_times(periods + 0.5)
    difference = envelope(time) * np.sin(2 * math.pi * FREQUENCY * time)
    columns = {
        "time": time,
        "v(outp)": VDD + difference / 2,
        "v(outn)": VDD - difference / 2,
        "v(en)": en_wave(time, rise_at) if enable is None else enable(time),
    }
    return write_columns(path, columns, drop)


def exponential(steady=STEADY, tau=TAU, start=START):
    """Envelope that grows as 1 - exp(-(t - start) / tau) from a 1 mV seed."""
    return lambda time: np.maximum(steady * (1 - np.exp(-(time - start) / tau)), 1e-3)


def startup(capsys, path):
    return measured(capsys, "startup", "--file", str(path), names=("startup_ns",))["startup_ns"]


def startup_refused(capsys, path, *words):
    err = refused(capsys, "startup", "--file", str(path), words=words)
    assert str(path) in err
    return err


def test_exponential_envelope_matches_hand_calculation(tmp_path, capsys):
    # 90 % of 1 - exp(-t / tau) is reached at tau ln 10 = 11.513 ns
    expected = 5.0 * math.log(10)
    assert expected == pytest.approx(11.513, abs=1e-3)
    assert startup(capsys, startup_wave(tmp_path / "startup_wave.txt", exponential())) == \
        pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("steady", [0.8, 1.1])
def test_startup_is_relative_to_the_steady_envelope(tmp_path, capsys, steady):
    path = startup_wave(tmp_path / "startup_wave.txt", exponential(steady=steady))
    assert startup(capsys, path) == pytest.approx(5.0 * math.log(10), abs=0.1)


def test_startup_counts_from_the_enable_edge(tmp_path, capsys):
    # en 5 ns earlier than the envelope adds 5 ns
    later = 5.25e-9
    path = startup_wave(tmp_path / "startup_wave.txt", exponential(start=later), rise_at=START)
    assert startup(capsys, path) == pytest.approx(5.0 + 5.0 * math.log(10), abs=0.1)


def test_overshoot_counts_the_first_crossing_of_90_percent(tmp_path, capsys):
    # A linear rise to 1.2 V at 10 ns, then a fall to a steady 1 V: 90 % is reached at 7.5 ns
    def envelope(time):
        rise = 1.2 * (time - START) / 10e-9
        fall = 1.0 + 0.2 * np.exp(-(time - START - 10e-9) / 3e-9)
        return np.clip(np.where(time < START + 10e-9, rise, fall), 1e-3, None)
    path = startup_wave(tmp_path / "startup_wave.txt", envelope)
    assert startup(capsys, path) == pytest.approx(7.5, abs=0.1)


def test_slow_relaxation_over_the_bench_length_counts_from_the_settled_envelope(tmp_path, capsys):
    # The bench runs 160 ns so that its envelope has settled. A linear rise to 1.2 V at
    # 10 ns that relaxes to 1 V with a 20 ns time constant reaches 90 % of the settled 1 V at 7.5 ns;
    # 90 % of the envelope at 50 ns (1.027 V) would give 7.71 ns instead.
    def envelope(time):
        rise = 1.2 * (time - START) / 10e-9
        relax = 1.0 + 0.2 * np.exp(-(time - START - 10e-9) / 20e-9)
        return np.clip(np.where(time < START + 10e-9, rise, relax), 1e-3, None)
    periods = round(160e-9 * FREQUENCY)
    print(f"start-up record of {periods} periods, {periods * PERIOD * 1e9:.1f} ns")
    path = startup_wave(tmp_path / "startup_wave.txt", envelope, periods=periods)
    assert startup(capsys, path) == pytest.approx(7.5, abs=0.05)


@pytest.mark.parametrize("change, passes", [(0.0049, True), (0.0051, False), (-0.0049, True), (-0.0051, False)])
def test_startup_steady_tolerance_is_half_a_percent(tmp_path, capsys, change, passes):
    boundary = (STARTUP_PERIODS - PERIODS) * PERIOD
    grow = exponential(tau=2e-9)
    path = startup_wave(tmp_path / "startup_wave.txt",
                        lambda time: grow(time) * np.where(time < boundary, 1 + change, 1.0))
    if passes:
        startup(capsys, path)
    else:
        startup_refused(capsys, path, "envelope", "not steady")


def test_envelope_still_growing_is_refused(tmp_path, capsys):
    path = startup_wave(tmp_path / "startup_wave.txt", exponential(tau=30e-9))
    startup_refused(capsys, path, "not steady")


@pytest.mark.parametrize("steady, passes", [(0.0402, True), (0.0398, False)])
def test_oscillator_that_never_starts_is_refused(tmp_path, capsys, steady, passes):
    path = startup_wave(tmp_path / "startup_wave.txt", exponential(steady=steady))
    if passes:
        assert startup(capsys, path) == pytest.approx(5.0 * math.log(10), abs=0.1)
    else:
        startup_refused(capsys, path, "never starts")


def test_envelope_already_up_when_en_rises_is_refused(tmp_path, capsys):
    path = startup_wave(tmp_path / "startup_wave.txt", exponential(), rise_at=20e-9)
    startup_refused(capsys, path, "already")


def test_en_rising_inside_the_steady_windows_is_refused(tmp_path, capsys):
    path = startup_wave(tmp_path / "startup_wave.txt", exponential(), rise_at=38e-9)
    startup_refused(capsys, path, "inside the periods")


@pytest.mark.parametrize("enable, words", [
    (lambda time: np.zeros_like(time), ["never rises"]),
    (lambda time: np.full_like(time, VDD), ["already above half"]),
], ids=["low_throughout", "high_throughout"])
def test_en_without_a_rising_edge_is_refused(tmp_path, capsys, enable, words):
    path = startup_wave(tmp_path / "startup_wave.txt", exponential(), enable=enable)
    startup_refused(capsys, path, *words)


@pytest.mark.parametrize("column", ["v(outp)", "v(outn)", "v(en)"])
def test_startup_missing_column_is_refused(tmp_path, capsys, column):
    path = startup_wave(tmp_path / "startup_wave.txt", exponential(), drop=column)
    startup_refused(capsys, path, "header lacks", column)


def test_startup_missing_file_is_refused(tmp_path, capsys):
    startup_refused(capsys, tmp_path / "startup_wave.txt", "file not found")


def test_startup_garbled_line_is_refused(tmp_path, capsys):
    path = startup_wave(tmp_path / "startup_wave.txt", exponential())
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    startup_refused(capsys, path, "line 501", "not a number")


# Module

def run_module(folder, command, environment_folder=True):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if environment_folder:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "photank.vco.measure", command], cwd=ROOT,
                          capture_output=True, text=True, env=environment)


def test_module_reads_the_signoff_folder(tmp_path):
    osc_wave(tmp_path / "osc_wave.txt")
    tune_wave(tmp_path / "tune_low.txt", 2.2e9)
    tune_wave(tmp_path / "tune_high.txt", 2.6e9)
    startup_wave(tmp_path / "startup_wave.txt", exponential())
    for command, names in (("osc", OSC_FIGURES), ("tune", TUNE_FIGURES), ("startup", ("startup_ns",))):
        result = run_module(tmp_path, command)
        print(command, result.stdout.strip().replace("\n", ", "))
        assert result.returncode == 0, result.stderr
        assert tuple(parse_figures(result.stdout)) == names


@pytest.mark.parametrize("command, name", [("osc", "osc_wave.txt"), ("startup", "startup_wave.txt"),
                                           ("tune", "tune_low.txt")])
def test_module_fails_without_figures_when_the_file_is_absent(tmp_path, command, name):
    result = run_module(tmp_path, command)
    print(result.stderr.strip())
    assert result.returncode == 1
    assert not FIGURE_LINE.search(result.stdout)
    assert str(tmp_path / name) in result.stderr
    assert "file not found" in result.stderr


# Decks

DECK_LINES = {
    "vco_osc.sp": ["write osc_nodes.raw", "wrdata osc_wave.txt v(outp) v(outn) i(vdd)",
                   "Vtune vtune 0 {vdd/2}", "Ven en 0 {vdd}"],
    "vco_startup.sp": ["write startup_nodes.raw", "wrdata startup_wave.txt v(outp) v(outn) v(en)",
                       "Vtune vtune 0 {vdd/2}", ".ic v(outp)={vdd} v(outn)={vdd-0.001}", "tran 5p 160n 0 5p"],
    "vco_tune.sp": ["write tune_low_nodes.raw", "write tune_high_nodes.raw",
                    "wrdata tune_low.txt v(outp) v(outn) i(vdd)", "wrdata tune_high.txt v(outp) v(outn) i(vdd)",
                    ".csparam vtune_high = {vdd}", "alter vtune dc = vtune_high"],
}
SHARED_LINES = [
    "Xdut outp outn vtune en vdd 0 vco_lc",
    "Xl1 vdd outp tank_inductor l={ltank_value}",
    "Xl2 vdd outn tank_inductor l={ltank_value}",
    "Cl1 outp 0 {cload}",
    "Cl2 outn 0 {cload}",
    "Vdd vdd 0 {vdd}",
    "set num_threads=1",
    ".options method=gear reltol=1e-4",
    "set wr_singlescale",
    "set wr_vecnames",
    "option numdgt=12",
]


@pytest.mark.parametrize("deck", sorted(DECK_LINES))
def test_deck_keeps_the_bench_interface(deck):
    text = (ROOT / "benches" / deck).read_text()
    lines = {line.strip() for line in text.splitlines()}
    for line in SHARED_LINES + DECK_LINES[deck]:
        assert line in lines, f"{deck} lacks {line!r}"
    assert not re.search(r"^\s*\.(include|lib)\b", text, re.MULTILINE | re.IGNORECASE), \
        f"{deck} includes its own models; signoff supplies them"
    print(f"{deck}: {len(SHARED_LINES) + len(DECK_LINES[deck])} interface lines present")
