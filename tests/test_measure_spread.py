"""Supply-spread measurement tests"""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from photank import measure
from photank.pa import netlist as writer
from photank.pa import sizing
from photank.sim import Corner, one_value, run_bench
from photank.spec import load_pa_spec

ROOT = Path(__file__).resolve().parents[1]

FREQUENCY = 2.4e9
PERIOD = 1.0 / FREQUENCY
LOAD = 50.0
SAMPLES_PER_PERIOD = 400
A1 = 0.8
FIGURES = ("pout_low_dbm", "pout_high_dbm", "pout_spread_db")
FIGURE_LINE = re.compile(r"^\s*\w+\s*=", re.MULTILINE)


def write_wave(path, amplitude, ramp=0.0, periods=5):
    """Five periods of a sine with a tenth third harmonic into 50 ohm, in the layout of ngspice wrdata."""
    time = 7 * PERIOD + np.arange(round(periods * SAMPLES_PER_PERIOD) + 1) * (PERIOD / SAMPLES_PER_PERIOD)
    phase = 2 * math.pi * FREQUENCY * (time - time[0])
    envelope = amplitude * (1 + ramp * (time - time[0]) / (periods * PERIOD))
    voltage = envelope * (np.sin(phase) + 0.1 * np.sin(3 * phase))
    columns = {
        "time": time,
        "v(rfout)": voltage,
        "i(vload)": voltage / LOAD,
        "v(vdd)": np.full_like(time, 1.2),
        "i(vdd)": np.full_like(time, -0.01),
        "v(vdd_drv)": np.full_like(time, 1.2),
        "i(vdrv)": np.full_like(time, -0.002),
    }
    lines = [" " + "".join(f"{name:<20}" for name in columns)]
    lines += [" " + "".join(f"{value: .12e} " for value in row) for row in np.column_stack(list(columns.values()))]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_spread(capsys, low, high):
    code = measure.main(["spread", "--low", str(low), "--high", str(high)])
    captured = capsys.readouterr()
    print(captured.err.strip())
    return code, captured.out, captured.err


def pout_dbm(amplitude):
    # Only the fundamental counts, A1^2 / 2R
    return 10 * math.log10(amplitude**2 / (2 * LOAD) / 1e-3)


# Hand calculation

@pytest.mark.parametrize("spread", [2.99, 3.01])
@pytest.mark.parametrize("order", ["high_larger", "low_larger"])
def test_spread_matches_hand_calculation(tmp_path, capsys, spread, order):
    larger = A1 * 10 ** (spread / 20)
    low, high = (A1, larger) if order == "high_larger" else (larger, A1)
    code, out, err = run_spread(capsys, write_wave(tmp_path / "low.txt", low),
                                write_wave(tmp_path / "high.txt", high))
    assert code == 0, err
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", out, re.M)}
    print(figures)
    assert tuple(figures) == FIGURES
    assert figures["pout_low_dbm"] == pytest.approx(pout_dbm(low), abs=1e-3)
    assert figures["pout_high_dbm"] == pytest.approx(pout_dbm(high), abs=1e-3)

    # Check the sign and the side of 3 dB
    expected = spread if order == "high_larger" else -spread
    assert figures["pout_spread_db"] == pytest.approx(expected, abs=1e-3)
    assert (abs(figures["pout_spread_db"]) > 3.0) == (spread > 3.0)


# Broken input

def damage_record(path, damage):
    if damage == "missing":
        return path
    if damage == "short":
        return write_wave(path, A1, periods=4.5)
    if damage == "not_periodic":
        return write_wave(path, A1, ramp=0.1)
    write_wave(path, A1)
    lines = path.read_text().splitlines()
    lines[11] = lines[11].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("damage, words", [
    ("missing", "file not found"),
    ("short", "4.500000 periods"),
    ("garbled", "is not a number"),
    ("not_periodic", "not periodic"),
])
@pytest.mark.parametrize("which", ["low", "high"])
def test_broken_record_is_refused(tmp_path, capsys, which, damage, words):
    paths = {name: write_wave(tmp_path / f"{name}.txt", A1) for name in ("low", "high")}
    paths[which].unlink()
    damage_record(paths[which], damage)
    code, out, err = run_spread(capsys, paths["low"], paths["high"])
    assert code != 0
    assert not FIGURE_LINE.search(out), out
    assert str(paths[which]) in err and words in err, err


# ngspice

def test_deck_low_supply_is_nine_tenths_of_the_corner(tmp_path):
    sized = sizing.size_pa(load_pa_spec(ROOT / "specs" / "pa_2g4.toml"))
    netlist = tmp_path / "pa_vmcd.spice"
    offchip = tmp_path / "offchip.spice"
    netlist.write_text(writer.subcircuit(sized))
    offchip.write_text(writer.offchip(sized))
    params = {"vin_amp": 0.3}

    # Run the spread deck at 1.2 V and the rf deck at 1.08 V
    corner = Corner("tt", 1.2, 27.0)
    print(f"running the spread bench at {corner.name}")
    spread = run_bench(ROOT / "benches" / "pa_spread.sp", netlist, offchip, corner, tmp_path / "spread",
                       params=params, post=["-m", "photank.measure", "spread"])
    low_corner = Corner("tt", 1.08, 27.0)
    print(f"running the rf bench at {low_corner.name}")
    rf = run_bench(ROOT / "benches" / "pa_rf.sp", netlist, offchip, low_corner, tmp_path / "rf",
                   params=params, post=["-m", "photank.measure", "rf"])
    figures = {name: one_value(spread, name) for name in FIGURES}
    print(f"spread {figures}, rf pout_dbm {one_value(rf, 'pout_dbm'):.6g}")
    assert figures["pout_low_dbm"] == pytest.approx(one_value(rf, "pout_dbm"), abs=0.05)
    assert figures["pout_spread_db"] == pytest.approx(figures["pout_high_dbm"] - figures["pout_low_dbm"], abs=1e-4)

    # Check that both supplies step together
    for name, supply in (("low", 1.08), ("high", 1.32)):
        record = measure.read_waveforms(tmp_path / "spread" / f"spread_{name}.txt")
        for column in (measure.STAGE_VOLTAGE, measure.DRIVER_VOLTAGE):
            assert np.allclose(record.columns[column], supply, atol=1e-9), (name, column)
