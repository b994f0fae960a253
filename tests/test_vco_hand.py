"""Oscillator against hand calculation"""

import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from photank.measure import read_waveforms
from photank.sim import Corner, one_value, run_bench

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "vco_2g4.toml"
TANK_MODEL = ROOT / "models" / "tank_inductor.spice"
TYPICAL = Corner("tt", 1.2, 27)
CLOAD_F = 150e-15
GROWTH_COLUMNS = ("time", "v(outp)", "v(outn)")
DIVIDER_COLUMNS = ("time", "v(outp)", "v(outn)", "v(xdut.gp)", "v(xdut.gn)")
DIVIDER_PERIODS = 8

# Envelope range of the growth fit, as fractions of the steady envelope
GROWTH_LOW = 0.01
GROWTH_HIGH = 0.3


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    folder = tmp_path_factory.mktemp("vco")
    print(f"sizing vco_lc into {folder}")
    result = subprocess.run([sys.executable, "-m", "photank.cli", "size", "vco", "--spec", str(SPEC),
                             "--out", str(folder)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return folder, json.loads((folder / "sizing.json").read_text())


def bench(sized, deck, post=None):
    folder, _ = sized
    print(f"running {deck.relative_to(ROOT)} at {TYPICAL.name}")
    return run_bench(deck, folder / "vco_lc.spice", folder / "offchip.spice", TYPICAL, folder / deck.stem,
                     params={"cload": CLOAD_F}, post=post, models=[TANK_MODEL])


def pair_operating_point(sized):
    """gm of one pair device at the balanced operating point of the typical corner."""
    return one_value(bench(sized, ROOT / "tests" / "cases" / "vco_pair_op.sp"), "gm_s")


def envelope_peaks(time, difference):
    """Peaks of |outp - outn| in each half period, with their times."""
    magnitude = np.abs(difference)
    signs = np.signbit(difference)
    edges = np.nonzero(signs[1:] != signs[:-1])[0] + 1
    peaks = []
    for start, end in zip(edges[:-1], edges[1:]):
        index = start + int(np.argmax(magnitude[start:end]))
        peaks.append((time[index], magnitude[index]))
    return np.array(peaks)


def growth_time_constant(peaks):
    """Time constant of the envelope's exponential growth between two fractions of its steady value."""
    steady = float(np.median(peaks[-20:, 1]))
    first = int(np.argmax(peaks[:, 1] >= GROWTH_HIGH * steady))
    earlier = peaks[:first]
    rising = earlier[earlier[:, 1] >= GROWTH_LOW * steady]
    if len(rising) < 6:
        raise AssertionError(f"only {len(rising)} envelope peaks between {GROWTH_LOW} and {GROWTH_HIGH}"
                             f" of the steady {steady:.4g} V")
    slope, _ = np.polyfit(rising[:, 0], np.log(rising[:, 1]), 1)
    return 1.0 / slope


def test_frequency_against_the_tank(sized):
    _, data = sized
    tank = data["tank"]
    hand = 1 / (2 * math.pi * math.sqrt(tank["inductance_h"] * tank["capacitance_f"]))
    printed = bench(sized, ROOT / "benches" / "vco_osc.sp", post=["-m", "photank.vco.measure", "osc"])
    simulated = one_value(printed, "frequency_ghz") * 1e9
    print(f"frequency: 1 / (2 pi sqrt(L C)) {hand / 1e9:.4f} GHz, osc bench {simulated / 1e9:.4f} GHz")
    assert simulated == pytest.approx(hand, rel=0.05)


# Kick the tank from its balanced operating point, because the osc bench's imbalance forces a large
# current through the inductors and the startup bench's growth follows the bias as it comes up
def test_growth_time_constant_against_the_small_signal_pair(sized):
    folder, data = sized
    tank = data["tank"]
    gm = pair_operating_point(sized)
    net = gm * tank["coupling_divider"] - 1 / tank["r_total_ohm"]
    hand = 2 * tank["capacitance_f"] / net
    bench(sized, ROOT / "tests" / "cases" / "vco_growth.sp")
    record = read_waveforms(folder / "vco_growth" / "growth_wave.txt", GROWTH_COLUMNS)
    peaks = envelope_peaks(record.columns["time"], record.columns["v(outp)"] - record.columns["v(outn)"])
    simulated = growth_time_constant(peaks)
    print(f"envelope growth: 2 C / (gm k - 1 / Rp) = {hand * 1e9:.3f} ns with gm {gm * 1e3:.3f} mS,"
          f" k {tank['coupling_divider']:.3f}, Rp {tank['r_total_ohm']:.1f} ohm; kicked tank {simulated * 1e9:.3f} ns")
    assert simulated == pytest.approx(hand, rel=0.25)


def fundamental(time, values, frequency):
    """Amplitude of the fundamental over the last whole periods of a record."""
    inside = time >= time[-1] - DIVIDER_PERIODS / frequency
    time, values = time[inside], values[inside]
    span = time[-1] - time[0]
    values = values - np.trapezoid(values, time) / span
    cosine = np.trapezoid(values * np.cos(2 * math.pi * frequency * time), time)
    sine = np.trapezoid(values * np.sin(2 * math.pi * frequency * time), time)
    return 2 * math.hypot(cosine, sine) / span


@pytest.mark.xfail(strict=True, reason="design review D9: the transient's gate-to-drain ratio is 0.700 at"
                                       " tt_1v20_27c against the sizing's divider of 0.637, 9 % apart")
def test_coupling_divider_against_the_transient(sized):
    folder, data = sized
    k = data["tank"]["coupling_divider"]
    bench(sized, ROOT / "tests" / "cases" / "vco_divider.sp")
    record = read_waveforms(folder / "vco_divider" / "divider_wave.txt", DIVIDER_COLUMNS)
    time = record.columns["time"]
    peaks = envelope_peaks(time, record.columns["v(outp)"] - record.columns["v(outn)"])
    frequency = 1 / (2 * float(np.median(np.diff(peaks[-2 * DIVIDER_PERIODS:, 0]))))
    ratios = [fundamental(time, record.columns[gate], frequency) / fundamental(time, record.columns[drain], frequency)
              for gate, drain in (("v(xdut.gp)", "v(outn)"), ("v(xdut.gn)", "v(outp)"))]
    print(f"coupling divider: sizing {k:.4f}, transient {ratios[0]:.4f} (gp over outn) and {ratios[1]:.4f}"
          f" (gn over outp) at {frequency / 1e9:.4f} GHz")
    for ratio in ratios:
        assert ratio == pytest.approx(k, rel=0.05)


def test_fundamental_of_a_known_sine():
    time = np.linspace(0, 10e-9, 20001)
    values = 0.9 + 0.3 * np.sin(2 * math.pi * 2.44e9 * time + 0.4) + 0.05 * np.sin(4 * math.pi * 2.44e9 * time)
    assert fundamental(time, values, 2.44e9) == pytest.approx(0.3, rel=1e-3)


def test_growth_fit_recovers_a_known_time_constant():
    time = np.linspace(0, 40e-9, 40001)
    envelope = np.minimum(1e-4 * np.exp(time / 0.7e-9), 0.5)
    peaks = envelope_peaks(time, envelope * np.sin(2 * math.pi * 2.44e9 * time))
    assert growth_time_constant(peaks) == pytest.approx(0.7e-9, rel=0.02)


def test_growth_fit_without_a_rising_envelope_fails():
    time = np.linspace(0, 20e-9, 20001)
    peaks = envelope_peaks(time, 0.5 * np.sin(2 * math.pi * 2.44e9 * time))
    with pytest.raises(AssertionError, match="envelope peaks"):
        growth_time_constant(peaks)
