"""Power-down current measurement tests"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from photank import measure, powerdown
from records import write_wrdata

ROOT = Path(__file__).resolve().parent.parent

FREQUENCY = 2.4e9
PERIOD = 1.0 / FREQUENCY
STEP = 2e-12
STAGE_UA = 0.3
DRIVER_UA = 0.5
SETTLED_NODES = ("v(xdut.gn)", "v(xdut.gp)", "v(xdut.vddv)", "v(xdut.vssv)", "v(xdut.gate_n)", "v(xdut.gate_p)")


def record_time(length=16e-9, step=STEP):
    return np.arange(0.0, length + step / 2, step)


def write_wave(path, time, nodes=None, stage=None, driver=None, drop=None):
    nodes = nodes or {}
    columns = {"time": time}
    for name in SETTLED_NODES:
        columns[name] = nodes.get(name, np.full_like(time, 0.6))
    columns["v(vdd)"] = np.full_like(time, 1.32)
    columns["i(vdd)"] = -STAGE_UA * 1e-6 * np.ones_like(time) if stage is None else stage
    columns["v(vdd_drv)"] = np.full_like(time, 1.32)
    columns["i(vdrv)"] = -DRIVER_UA * 1e-6 * np.ones_like(time) if driver is None else driver
    if drop:
        del columns[drop]
    return write_wrdata(path, columns)


OP_STAGE_UA = 0.2
OP_DRIVER_UA = 0.4
OP_COLUMNS = ("v(xdut.drain)", "i(vdd)", "i(vdrv)", "v(xdut.gate_n)", "v(xdut.gate_p)", "v(xdut.gn)",
              "v(xdut.gp)", "v(xdut.vddv)", "v(xdut.vssv)")


def write_operating_point(folder, values=None, drop=None, rows=1):
    values = {"v(xdut.drain)": 1.32, "i(vdd)": -OP_STAGE_UA * 1e-6, "i(vdrv)": -OP_DRIVER_UA * 1e-6,
              "v(xdut.gate_n)": 1e-5, "v(xdut.gate_p)": 1.32, "v(xdut.gn)": 0.61, "v(xdut.gp)": 0.63,
              "v(xdut.vddv)": 0.65, "v(xdut.vssv)": 0.6, **(values or {})}
    names = ["v(vdd)"] + [name for name in OP_COLUMNS if name != drop]

    # Write as ngspice's wrdata does after an operating point, with the first vector as its scale
    lines = [" " + "".join(f"{name:<20}" for name in names)]
    row = [1.32] + [values[name] for name in names[1:]]
    lines += [" " + "".join(f"{value: .12e} " if isinstance(value, float) else f"{value} " for value in row)] * rows
    path = folder / "pd_op.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_folder(path):
    folder = path.parent
    if not (folder / "pd_op.txt").exists():
        write_operating_point(folder)
    return folder


def printed_pairs(text):
    return [(line.split(" = ")[0], float(line.split(" = ")[1])) for line in text.splitlines()]


def measured(capsys, path):
    code = measure.main(["pd", "--folder", str(run_folder(path))])
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    assert code == 0, captured.err
    pairs = printed_pairs(captured.out)
    assert [name for name, _ in pairs][:6] == ["supply_current_ua", "stage_current_ua", "driver_current_ua",
                                               "gate_n_v", "gate_p_v", "drain_v"]
    return dict(pairs[6:])


def refused(capsys, path, *words):
    code = measure.main(["pd", "--folder", str(run_folder(path))])
    captured = capsys.readouterr()
    print(captured.err)
    assert code != 0
    assert " = " not in captured.out
    for word in words:
        assert word in captured.err
    return captured.err


# Hand calculation

def test_steady_currents_add_up(tmp_path, capsys):
    figures = measured(capsys, write_wave(tmp_path / "pd_wave.txt", record_time()))
    assert figures["stage_running_ua"] == pytest.approx(STAGE_UA, rel=1e-9)
    assert figures["driver_running_ua"] == pytest.approx(DRIVER_UA, rel=1e-9)
    assert figures["supply_current_ua"] == pytest.approx(STAGE_UA + DRIVER_UA, rel=1e-9)
    assert figures["settling_mv"] == pytest.approx(0.0, abs=1e-9)


def test_current_ripple_averages_over_whole_periods(tmp_path, capsys):
    # A ripple of 100 times the mean leaves the mean only over whole periods
    time = record_time()
    ripple = 1e-4 * np.sin(2 * math.pi * FREQUENCY * time + 0.3) + 3e-4 * np.sin(4 * math.pi * FREQUENCY * time)
    stage = -(STAGE_UA * 1e-6 + ripple)
    figures = measured(capsys, write_wave(tmp_path / "pd_wave.txt", time, stage=stage))
    assert figures["stage_running_ua"] == pytest.approx(STAGE_UA, abs=0.01)


def test_uneven_steps_give_the_trapezoid_mean(tmp_path, capsys):
    # A ramp's trapezoid mean is exact on any grid: the value at the window's middle
    rng = np.random.default_rng(7)
    steps = rng.uniform(0.5e-12, STEP, 20000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= 16e-9]
    slope = 1e-7 / 16e-9
    figures = measured(capsys, write_wave(tmp_path / "pd_wave.txt", time, stage=-slope * time))
    middle = time[-1] - 2.5 * PERIOD
    assert figures["stage_running_ua"] == pytest.approx(1e6 * slope * middle, rel=1e-6)


def test_gate_means_are_reported(tmp_path, capsys):
    time = record_time()
    nodes = {"v(xdut.gate_n)": np.full_like(time, 0.02), "v(xdut.gate_p)": np.full_like(time, 1.3)}
    figures = measured(capsys, write_wave(tmp_path / "pd_wave.txt", time, nodes=nodes))
    assert figures["gate_n_running_v"] == pytest.approx(0.02)
    assert figures["gate_p_running_v"] == pytest.approx(1.3)


# Settling on node voltages

def drifting(time, total_v):
    # A linear drift moves the mean by total_v / 3 between two windows of 5 periods in 15 periods
    return 0.6 + total_v * time / (15 * PERIOD)


@pytest.mark.parametrize("move_mv, passes", [(0.9, True), (1.1, False)])
def test_settling_limit_is_one_millivolt(tmp_path, capsys, move_mv, passes):
    time = record_time(length=15 * PERIOD)
    nodes = {"v(xdut.gn)": drifting(time, 3 * move_mv * 1e-3)}
    path = write_wave(tmp_path / "pd_wave.txt", time, nodes=nodes)
    if passes:
        assert measured(capsys, path)["settling_mv"] == pytest.approx(move_mv, rel=1e-3)
    else:
        refused(capsys, path, "v(xdut.gn)", "still settling")


@pytest.mark.parametrize("move_mv, passes", [(0.99, True), (1.01, False)])
@pytest.mark.parametrize("node", SETTLED_NODES)
def test_each_node_alone_judges_settling(tmp_path, capsys, node, move_mv, passes):
    print(f"{node} alone moves {move_mv} mV", file=sys.stderr)
    time = record_time(length=15 * PERIOD)
    path = write_wave(tmp_path / "pd_wave.txt", time, nodes={node: drifting(time, 3 * move_mv * 1e-3)})
    if passes:
        assert measured(capsys, path)["settling_mv"] == pytest.approx(move_mv, rel=1e-3)
    else:
        refused(capsys, path, f"mean of {node} moved by 1.01 mV", "still settling")


def test_power_down_reads_no_measure_module():
    # Import the reader alone, in a fresh interpreter
    print("importing photank.powerdown")
    result = subprocess.run([sys.executable, "-c", "import sys, photank.powerdown; print(sorted(sys.modules))"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "'photank.measure'" not in result.stdout


@pytest.mark.parametrize("first, second", [("v(xdut.gate_n)", "v(xdut.gate_p)"),
                                           ("v(xdut.gate_p)", "v(xdut.gate_n)")])
def test_worst_node_sets_the_settling_figure(tmp_path, capsys, first, second):
    time = record_time(length=15 * PERIOD)
    nodes = {first: drifting(time, 3 * 0.2e-3), second: drifting(time, -3 * 0.8e-3)}
    figures = measured(capsys, write_wave(tmp_path / "pd_wave.txt", time, nodes=nodes))
    assert figures["settling_mv"] == pytest.approx(0.8, rel=1e-3)


def test_settling_current_alone_does_not_refuse(tmp_path, capsys):
    # Only node voltages judge settling, so a drifting current is averaged as it is
    time = record_time()
    stage = -(STAGE_UA * 1e-6) * (1 + time / time[-1])
    figures = measured(capsys, write_wave(tmp_path / "pd_wave.txt", time, stage=stage))
    assert figures["stage_running_ua"] > 1.8 * STAGE_UA


# Time step

@pytest.mark.parametrize("step, passes", [(2.0e-12, True), (2.1e-12, False)])
def test_step_limit_is_two_picoseconds(tmp_path, capsys, step, passes):
    time = record_time()
    end = time[-1]
    coarse = np.arange(end - 10 * PERIOD, end + step / 2, step)
    time = np.concatenate((time[time < coarse[0] - 1e-13], coarse))
    path = write_wave(tmp_path / "pd_wave.txt", time)
    if passes:
        measured(capsys, path)
    else:
        refused(capsys, path, "time step")


def test_coarse_step_before_the_windows_is_allowed(tmp_path, capsys):
    time = np.concatenate((np.arange(0.0, 4.99e-9, 20e-12), np.arange(5e-9, 16e-9 + 1e-13, STEP)))
    measured(capsys, write_wave(tmp_path / "pd_wave.txt", time))


# Broken input

def test_record_shorter_than_two_windows_is_refused(tmp_path, capsys):
    path = write_wave(tmp_path / "pd_wave.txt", record_time(length=9.9 * PERIOD))
    refused(capsys, path, "shorter than the 10 whole periods")


def test_missing_file_is_refused(tmp_path, capsys):
    refused(capsys, tmp_path / "pd_wave.txt", "pd_wave.txt: file not found")


# Operating point

def test_operating_point_figures_come_first(tmp_path, capsys):
    write_operating_point(tmp_path, {"v(xdut.drain)": 1.25})
    write_wave(tmp_path / "pd_wave.txt", record_time())
    assert measure.main(["pd", "--folder", str(tmp_path)]) == 0
    pairs = printed_pairs(capsys.readouterr().out)
    print(pairs)
    assert pairs[0] == ("supply_current_ua", pytest.approx(OP_STAGE_UA + OP_DRIVER_UA, rel=1e-9))
    assert pairs[1] == ("stage_current_ua", pytest.approx(OP_STAGE_UA, rel=1e-9))
    assert pairs[2] == ("driver_current_ua", pytest.approx(OP_DRIVER_UA, rel=1e-9))
    assert pairs[5] == ("drain_v", pytest.approx(1.25))
    assert pairs[6:10] == [("gn_v", 0.61), ("gp_v", 0.63), ("vddv_v", 0.65), ("vssv_v", 0.6)]
    assert pairs[10] == ("supply_current_ua", pytest.approx(STAGE_UA + DRIVER_UA, rel=1e-9))


def test_missing_operating_point_is_refused(tmp_path, capsys):
    write_wave(tmp_path / "pd_wave.txt", record_time())
    code = measure.main(["pd", "--folder", str(tmp_path)])
    captured = capsys.readouterr()
    assert code != 0 and " = " not in captured.out
    assert "pd_op.txt: file not found" in captured.err


@pytest.mark.parametrize("damage, words", [
    (dict(drop="i(vdrv)"), "header lacks i(vdrv)"),
    (dict(rows=2), "3 lines"),
    (dict(values={"i(vdd)": "-2.0e-7x"}), "'-2.0e-7x' is not a number"),
    (dict(values={"v(xdut.drain)": "nan"}), "v(xdut.drain) is not finite"),
], ids=["missing_column", "two_rows", "garbled", "not_finite"])
def test_broken_operating_point_is_refused(tmp_path, capsys, damage, words):
    write_operating_point(tmp_path, **damage)
    refused(capsys, write_wave(tmp_path / "pd_wave.txt", record_time()), words)


@pytest.mark.parametrize("column", ["i(vdrv)", "v(xdut.gn)"])
def test_missing_column_is_refused(tmp_path, capsys, column):
    refused(capsys, write_wave(tmp_path / "pd_wave.txt", record_time(), drop=column), f"header lacks {column}")


def test_garbled_line_is_refused(tmp_path, capsys):
    path = write_wave(tmp_path / "pd_wave.txt", record_time())
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    refused(capsys, path, "line 101")


def test_module_run_reports_a_refused_record_in_one_line(tmp_path):
    result = subprocess.run([sys.executable, "-m", "photank.measure", "pd", "--folder", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 1
    assert "Traceback" not in result.stderr
    assert result.stderr.startswith("measure pd: ") and "file not found" in result.stderr
