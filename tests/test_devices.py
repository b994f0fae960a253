"""Unit device table"""

import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from photank import devices

KEYS = devices.QUANTITIES
CASES = Path(__file__).resolve().parent / "cases" / "devices"
CAPACITANCE_DECK = "small_signal_capacitance.cir"
CAPACITANCE_STEPS = 48
CAPACITANCE_COLUMNS = (
    ("sg13_lv_nmos", "cg_ff_per_um"),
    ("sg13_lv_pmos", "cg_ff_per_um"),
    ("sg13_lv_nmos", "cd_ff_per_um"),
    ("sg13_lv_pmos", "cd_ff_per_um"),
)


def committed_lines():
    return devices.DEFAULT_TABLE.read_text().splitlines()


def write_lines(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_committed_table_covers_the_grid():
    rows = devices.load_table()
    print(f"devices: committed table has {len(rows)} rows")
    assert len(rows) == 27 * 2
    points = {(row["device"], row["process"], row["vdd_v"], row["temp_c"]) for row in rows}
    expected = {
        (device, process, vdd, temp)
        for device in devices.DEVICES
        for process, vdd, temp in devices.grid()
    }
    assert points == expected
    for row in rows:
        assert all(row[key] > 0 for key in KEYS), row


def test_committed_table_senses():
    for device in devices.DEVICES:
        for vdd in devices.SUPPLIES:
            for temp in devices.TEMPERATURES:
                slow = devices.lookup(device, "ss", vdd, temp)
                fast = devices.lookup(device, "ff", vdd, temp)
                assert slow["ron_ohm_um"] > fast["ron_ohm_um"], (device, vdd, temp)
                assert slow["ioff_na_per_um"] < fast["ioff_na_per_um"], (device, vdd, temp)
            for process in devices.PROCESSES:
                cold = devices.lookup(device, process, vdd, 27)
                hot = devices.lookup(device, process, vdd, 125)
                assert hot["ioff_na_per_um"] > cold["ioff_na_per_um"], (device, process, vdd)
                assert hot["ron_ohm_um"] > cold["ron_ohm_um"], (device, process, vdd)
                assert hot["ioff_stack_na_per_um"] < hot["ioff_na_per_um"], (device, process, vdd)


@pytest.mark.parametrize(
    "device, process, vdd, temp, key, anchor, tolerance",
    [
        ("sg13_lv_nmos", "tt", 1.2, 27, "ron_ohm_um", 680, 0.1),
        ("sg13_lv_nmos", "ss", 1.2, 125, "ron_ohm_um", 870, 0.1),
        ("sg13_lv_nmos", "ff", 1.2, 125, "ron_ohm_um", 810, 0.1),
        ("sg13_lv_pmos", "tt", 1.2, 27, "ron_ohm_um", 2050, 0.1),
        ("sg13_lv_pmos", "ss", 1.2, 125, "ron_ohm_um", 2610, 0.1),
        ("sg13_lv_pmos", "ff", 1.2, 125, "ron_ohm_um", 1770, 0.1),
        ("sg13_lv_nmos", "ff", 1.32, 125, "ioff_na_per_um", 8.6, 0.3),
        ("sg13_lv_pmos", "ff", 1.32, 125, "ioff_na_per_um", 13.0, 0.3),
    ],
)
def test_committed_table_near_anchors(device, process, vdd, temp, key, anchor, tolerance):
    value = devices.lookup(device, process, vdd, temp)[key]
    print(f"devices: {device} {process} {vdd} V {temp} C {key} {value:g} against {anchor:g}")
    assert value == pytest.approx(anchor, rel=tolerance)


def test_sleep_length_leakage_senses():
    # In this kit a 0.2 um NMOS leaks more than a 0.13 um one and a 0.2 um PMOS less
    nmos = devices.lookup("sg13_lv_nmos", "ff", 1.32, 125)
    pmos = devices.lookup("sg13_lv_pmos", "ff", 1.32, 125)
    print(f"devices: at 0.2 um NMOS {nmos['ioff_long_na_per_um']:g} and PMOS {pmos['ioff_long_na_per_um']:g} nA/um")
    assert nmos["ioff_long_na_per_um"] > 2 * nmos["ioff_na_per_um"]
    assert pmos["ioff_long_na_per_um"] < 0.5 * pmos["ioff_na_per_um"]


def test_stack_leaks_less():
    row = devices.lookup("sg13_lv_nmos", "ff", 1.32, 125)
    ratio = row["ioff_na_per_um"] / row["ioff_stack_na_per_um"]
    print(f"devices: NMOS stack leaks {ratio:.2f} times less")
    assert 3.5 < ratio < 6.0


def test_lookup_absent_point_names_it():
    with pytest.raises(KeyError, match="nokit"):
        devices.lookup("sg13_lv_nmos", "nokit", 1.2, 27)
    with pytest.raises(KeyError, match="1.25"):
        devices.lookup("sg13_lv_nmos", "tt", 1.25, 27)
    with pytest.raises(KeyError, match="sg13_lv_nfet"):
        devices.lookup("sg13_lv_nfet", "tt", 1.2, 27)


def test_missing_generated_by_line_fails(tmp_path):
    path = write_lines(tmp_path / "table.csv", committed_lines()[1:])
    with pytest.raises(ValueError, match="table.csv:1"):
        devices.load_table(path)


def test_missing_column_header_fails(tmp_path):
    lines = committed_lines()
    path = write_lines(tmp_path / "table.csv", [lines[0]] + lines[2:])
    with pytest.raises(ValueError, match="table.csv:2"):
        devices.load_table(path)


@pytest.mark.parametrize(
    "garble",
    [
        lambda fields: fields[:-1],
        lambda fields: fields[:4] + ["abc"] + fields[5:],
        lambda fields: fields[:5] + ["-1.4"] + fields[6:],
        lambda fields: fields[:7] + ["0"] + fields[8:],
        lambda fields: fields[:7] + ["nan"] + fields[8:],
        lambda fields: ["sg13_lv_nfet"] + fields[1:],
        lambda fields: fields + ["1.0"],
    ],
)
def test_garbled_row_fails(tmp_path, garble):
    lines = committed_lines()
    lines[6] = ",".join(garble(lines[6].split(",")))
    path = write_lines(tmp_path / "table.csv", lines)
    with pytest.raises(ValueError, match="table.csv:7"):
        devices.load_table(path)


def test_duplicate_row_fails(tmp_path):
    lines = committed_lines()
    path = write_lines(tmp_path / "table.csv", lines + [lines[4]])
    with pytest.raises(ValueError, match=f"table.csv:{len(lines) + 1}"):
        devices.load_table(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        devices.load_table(tmp_path / "absent.csv")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RuntimeError, match="spiceinit"):
        devices.characterise("tt", 1.2, 27.0)


def test_missing_measurement_fails():
    values = {name: 1e-3 for name in ("vrn", "vrp", "vln", "vlp", "vsn", "vsp", "vwn", "vwp", "vgn", "vgp", "vdn")}
    with pytest.raises(RuntimeError, match="vdp"):
        devices.rows_from_values(values, "tt", 1.2, 27.0)
    values["vdp"] = 0.0
    with pytest.raises(RuntimeError, match="cd_ff_per_um"):
        devices.rows_from_values(values, "tt", 1.2, 27.0)


def test_fresh_point_matches_committed_row(tmp_path):
    assert shutil.which("ngspice") is not None, "ngspice is not on PATH"
    output = tmp_path / "point.csv"
    devices.generate(output, workers=1, points=[("tt", 1.2, 27.0)])
    fresh = devices.load_table(output)
    assert len(fresh) == 2
    for row in fresh:
        committed = devices.lookup(row["device"], "tt", 1.2, 27)
        for key in KEYS:
            print(f"devices: {row['device']} {key} fresh {row[key]:g} committed {committed[key]:g}")
            assert row[key] == pytest.approx(committed[key], rel=0.01)


def test_main_regenerates_the_committed_table(tmp_path):
    output = tmp_path / "table.csv"
    assert devices.main(["--output", str(output), "--workers", "3"]) == 0
    fresh = devices.load_table(output)
    assert len(fresh) == 27 * 2
    for row in fresh:
        committed = devices.lookup(row["device"], row["process"], row["vdd_v"], row["temp_c"])
        for key in KEYS:
            assert row[key] == pytest.approx(committed[key], rel=0.01), (row, key)


def test_main_rejects_no_workers(tmp_path, capsys):
    assert devices.main(["--output", str(tmp_path / "table.csv"), "--workers", "0"]) == 1
    assert "workers" in capsys.readouterr().err
    assert not (tmp_path / "table.csv").exists()


def run_capacitance_deck(folder, process, vdd, temp):
    assert shutil.which("ngspice") is not None, "ngspice is not on PATH"
    shutil.copy(devices.kit_spiceinit(), folder / ".spiceinit")
    shutil.copy(CASES / CAPACITANCE_DECK, folder / CAPACITANCE_DECK)
    point = [
        f".lib cornerMOSlv.lib mos_{process}",
        f".temp {temp:g}",
        f".param vdd={vdd:g} steps={CAPACITANCE_STEPS}",
        f".param width={devices.WIDTH_UM:g}u length={devices.LENGTH_UM:g}u fingers={devices.FINGERS}",
    ]
    write_lines(folder / "point.inc", point)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    print(f"devices: ngspice {CAPACITANCE_DECK} at {process} {vdd:g} V {temp:g} C, {CAPACITANCE_STEPS + 1} bias points")
    try:
        result = subprocess.run(
            ["ngspice", "-b", CAPACITANCE_DECK],
            cwd=folder,
            env=environment,
            capture_output=True,
            text=True,
            timeout=devices.RUN_TIMEOUT_S,
        )
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice did not finish {CAPACITANCE_DECK} within {devices.RUN_TIMEOUT_S} s")
    output = result.stdout + result.stderr
    assert result.returncode == 0, output[-2000:]
    return output


def capacitance_points(text, vdd, steps):
    points = []
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] != ["photank", "point"]:
            continue
        if len(fields) != 2 + 1 + len(CAPACITANCE_COLUMNS):
            raise ValueError(f"unreadable bias point: {line.strip()}")
        try:
            points.append([float(field) for field in fields[2:]])
        except ValueError:
            raise ValueError(f"unreadable bias point: {line.strip()}") from None
    if len(points) != steps + 1:
        raise ValueError(f"expected {steps + 1} bias points, found {len(points)}")
    for index, point in enumerate(points):
        expected = vdd * index / steps
        if not math.isclose(point[0], expected, rel_tol=1e-5, abs_tol=1e-9):
            raise ValueError(f"bias point {index} is at {point[0]:g} V, not {expected:g} V")
        if not all(math.isfinite(value) and value > 0 for value in point[1:]):
            raise ValueError(f"capacitance at {point[0]:g} V is not positive: {point[1:]}")
    return points


def mean_capacitance_ff_per_um(points, column, vdd):
    # Integrate C over bias by the trapezoid rule, which gives the charge from 0 to vdd
    charge = sum(0.5 * (low[column] + high[column]) * (high[0] - low[0]) for low, high in zip(points, points[1:]))
    return charge / vdd / devices.WIDTH_UM * 1e15


def test_small_signal_capacitance_matches_the_table(tmp_path):
    process, vdd, temp = "tt", 1.2, 27.0
    output = run_capacitance_deck(tmp_path, process, vdd, temp)
    points = capacitance_points(output, vdd, CAPACITANCE_STEPS)
    for column, (device, key) in enumerate(CAPACITANCE_COLUMNS, start=1):
        other = next(name for name in devices.DEVICES if name != device)
        figure = mean_capacitance_ff_per_um(points, column, vdd)
        committed = devices.lookup(device, process, vdd, temp)[key]
        swapped = devices.lookup(other, process, vdd, temp)[key]
        print(
            f"devices: {device} {key} small-signal {figure:.5g}, table {committed:.5g} "
            f"({figure / committed - 1:+.2%}); {other} table {swapped:.5g}"
        )
        assert figure == pytest.approx(committed, rel=0.05)
        assert figure != pytest.approx(swapped, rel=0.05)
        assert figure != pytest.approx(2 * committed, rel=0.05)
        assert figure != pytest.approx(0.5 * committed, rel=0.05)


def synthetic_points(vdd=1.2, steps=4):
    lines = ["Circuit: * small-signal gate and drain capacitance over bias"]
    for index in range(steps + 1):
        bias = vdd * index / steps
        lines.append(f"photank point {bias:g} 1e-14 {1e-14 + 1e-14 * bias:g} 6e-15 5e-15")
    return lines


def test_capacitance_trapezoid_numbers():
    points = capacitance_points("\n".join(synthetic_points()), 1.2, 4)
    print(f"devices: synthetic points give {mean_capacitance_ff_per_um(points, 2, 1.2):.6f} fF/um")
    assert mean_capacitance_ff_per_um(points, 1, 1.2) == pytest.approx(1.0)
    assert mean_capacitance_ff_per_um(points, 2, 1.2) == pytest.approx(1.6)
    assert mean_capacitance_ff_per_um(points, 4, 1.2) == pytest.approx(0.5)


@pytest.mark.parametrize(
    "garble, message",
    [
        (lambda lines: lines[:-1], "expected 5 bias points, found 4"),
        (lambda lines: lines[:1], "found 0"),
        (lambda lines: lines + [lines[-1]], "found 6"),
        (lambda lines: lines[:2] + ["photank point 0.3 1e-14 abc 6e-15 5e-15"] + lines[3:], "unreadable"),
        (lambda lines: lines[:2] + ["photank point 0.3 1e-14 1e-14 6e-15"] + lines[3:], "unreadable"),
        (lambda lines: lines[:2] + ["photank point 0.3 1e-14 -1e-14 6e-15 5e-15"] + lines[3:], "not positive"),
        (lambda lines: lines[:2] + ["photank point 0.3 1e-14 1e-14 nan 5e-15"] + lines[3:], "not positive"),
        (lambda lines: lines[:1] + lines[2:3] + lines[1:2] + lines[3:], "bias point 0"),
    ],
)
def test_garbled_capacitance_output_fails(garble, message):
    with pytest.raises(ValueError, match=message):
        capacitance_points("\n".join(garble(synthetic_points())), 1.2, 4)
