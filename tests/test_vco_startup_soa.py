"""Start-up runs in the oscillator's device-voltage check"""

import json
import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "vco.toml"
LIMITS = ROOT / "signoff" / "vco.limits.toml"
BENCH_FOLDERS = ("build/signoff/vco/spec/osc", "build/signoff/vco/spec/startup", "build/signoff/vco/spec/tune")

FREQUENCY = 2.44e9
POINTS_PER_PERIOD = 128
PERIODS = 100
VDD = 1.2

# Drain and gate of the one device of the stand-in cell at their worst instant, as when the pair's drain
# swings high while its gate swings low; the source sits at 0.6 V throughout
DRAIN_PEAK = 1.9
GATE_AT_PEAK = 0.35
SOURCE = 0.6

RUN_DECK = """* stand-in for signoff's run deck of the startup bench
.include cells.spice
Xdut outp outn vtune en vdd 0 vco_lc
"""
CELLS = """.subckt vco_lc outp outn vtune en vdd vss
XM2 outn gn tail vss sg13_lv_nmos w=80u l=0.13u ng=20
.ends vco_lc
"""


def startup_bench():
    config = tomllib.loads(CONFIG.read_text())
    return next(bench for bench in config["bench"] if bench["name"] == "startup")


def write_wave(path):
    """outp - outn growing from en at 0.25 ns to a steady 1 V, in the layout of ngspice wrdata."""
    time = np.arange(PERIODS * POINTS_PER_PERIOD + 1) / (FREQUENCY * POINTS_PER_PERIOD)
    envelope = np.maximum(1 - np.exp(-(time - 0.25e-9) / 5e-9), 1e-3)
    difference = envelope * np.sin(2 * math.pi * FREQUENCY * time)
    enable = VDD * np.clip((time - 0.25e-9) / 0.1e-9 + 0.5, 0.0, 1.0)
    columns = np.column_stack((time, VDD + difference / 2, VDD - difference / 2, enable))
    lines = [" " + "".join(f"{name:<20}" for name in ("time", "v(outp)", "v(outn)", "v(en)"))]
    lines += [" " + "".join(f"{value: .12e} " for value in row) for row in columns]
    path.write_text("\n".join(lines) + "\n")


def write_nodes(path):
    """A binary raw file whose gate-drain voltage of XM2 peaks at 20 ns."""
    time = np.linspace(0, 40e-9, 201)
    gate = np.full_like(time, 0.9)
    drain = np.full_like(time, VDD)
    drain[100], gate[100] = DRAIN_PEAK, GATE_AT_PEAK
    columns = {"time": time, "v(outn)": drain, "v(xdut.gn)": gate, "v(xdut.tail)": np.full_like(time, SOURCE)}
    names = list(columns)
    header = ["Title: stand-in start-up record", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    matrix = np.column_stack([columns[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + matrix.tobytes())


def run_post(folder):
    post = startup_bench()["post"]
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment["SIGNOFF_DIR"] = str(folder)
    environment["PATH"] = f"{ROOT / '.venv' / 'bin'}:{environment.get('PATH', '')}"
    print(f"running the startup bench's post in {folder}: {post}")
    return subprocess.run(["bash", "-e", "-o", "pipefail", "-c", post], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


@pytest.fixture
def run_folder(tmp_path):
    (tmp_path / "run.sp").write_text(RUN_DECK)
    (tmp_path / "cells.spice").write_text(CELLS)
    write_wave(tmp_path / "startup_wave.txt")
    write_nodes(tmp_path / "startup_nodes.raw")
    return tmp_path


def test_own_row_runs_the_startup_bench_at_every_corner():
    config = tomllib.loads(CONFIG.read_text())
    limits = tomllib.loads(LIMITS.read_text())
    every_corner = [row for row in config["spec"] if row["figure"].startswith("startup.") and "corners" not in row]
    print(f"own rows on the startup bench at every corner: {[row['name'] for row in every_corner]}")
    assert every_corner, "no row of signoff/vco.toml runs the startup bench at every corner"
    for row in every_corner:
        assert row.get("stretch") is True, f"{row['name']} must be a stretch row, which gates nothing"
        assert row.get("at") == {"cload": "150f"}, f"{row['name']} is not at cload = 150f"
    assert len(limits["corner"]) == 31


def test_startup_post_prints_the_start_up_time_and_the_device_peak(run_folder):
    result = run_post(run_folder)
    print(result.stdout.strip(), result.stderr.strip(), sep="\n")
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)

    # Hand values: 90 % of 1 - exp(-t / 5 ns) at 5 ln 10 ns, and 1.9 V on the drain against 0.35 V on the
    # gate, 1.55 V, above the drain-source 1.3 V
    assert printed["startup_ns"] == pytest.approx(5 * math.log(10), abs=0.1)
    assert printed["soa_peak_v"] == pytest.approx(1.55, abs=1e-6)
    worst = json.loads((run_folder / "soa.json").read_text())["worst"]
    assert (worst["device"], worst["pair"]) == ("xdut.xm2", "gate-drain")
    assert worst["time"] == pytest.approx(20e-9)
    assert not (run_folder / "startup_nodes.raw").exists(), "the node record is kept after the check"


def test_startup_post_fails_without_the_node_record(run_folder):
    (run_folder / "startup_nodes.raw").unlink()
    result = run_post(run_folder)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "soa_peak_v" not in figures(result.stdout)
    assert "startup_nodes.raw" in result.stderr


def test_soa_vco_reads_every_bench_that_writes_nodes():
    result = subprocess.run(["make", "-n", "--no-print-directory", "soa-vco"], cwd=ROOT, capture_output=True,
                            text=True)
    print(result.stdout.strip())
    assert result.returncode == 0, result.stderr
    words = result.stdout.split()
    assert "report" in words and "photank:soa:vco_lc" in words
    for folder in BENCH_FOLDERS:
        assert folder in words, f"make soa-vco does not read {folder}"
