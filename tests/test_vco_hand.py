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
COMMON_MODE_COLUMNS = ("time", "v(outp)", "v(outn)")

# outp loaded by the PA's input alone: the second harmonic must stay well under the fundamental, and the
# fundamental above the PA's 0.3 V drive
PA_INPUT_F = 55e-15
SECOND_HARMONIC_MAX = 0.2
PA_DRIVE_V = 0.3

# Envelope range of the growth fit, as fractions of the steady envelope
GROWTH_LOW = 0.01
GROWTH_HIGH = 0.3

# Off-macro tank inductor of models/tank_inductor.spice: Q of 10 at 2.4 GHz, series resistance fixed
INDUCTOR_Q = 10.0
INDUCTOR_Q_FREQUENCY = 2.4e9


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


@pytest.fixture(scope="module")
def tank_ac(sized):
    """Capacitance and conductance per side against frequency, from an AC run at the balanced operating point."""
    printed = bench(sized, ROOT / "tests" / "cases" / "vco_tank_ac.sp")
    frequencies = np.array(printed["frequency_hz"])
    assert len(frequencies) >= 2 and np.all(np.diff(frequencies) > 0), f"AC run printed {printed}"
    return frequencies, np.array(printed["c_side_f"]), np.array(printed["g_side_s"])


def unfitted_capacitance(tank):
    """The sizing's tank capacitance per side from its modelled parts, without the fitted offset."""
    return tank["cload_f"] + tank["c_drain_f"] + tank["c_coupled_gate_f"] + tank["c_varactor_f"] + 2 * tank["cf_f"]


def resonance(inductance, capacitance):
    return 1 / (2 * math.pi * math.sqrt(inductance * capacitance))


def ac_resonance(inductance, tank_ac):
    """Frequency where L resonates with the AC run's capacitance, which is read at that frequency."""
    frequencies, capacitances, _ = tank_ac
    frequency = float(np.mean(frequencies))
    for _ in range(5):
        frequency = resonance(inductance, float(np.interp(frequency, frequencies, capacitances)))
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise AssertionError(f"resonance at {frequency / 1e9:.4f} GHz lies outside the AC run's"
                             f" {frequencies[0] / 1e9:g} to {frequencies[-1] / 1e9:g} GHz")
    return frequency


def inductor_parallel_resistance(inductance, frequency):
    series = 2 * math.pi * INDUCTOR_Q_FREQUENCY * inductance / INDUCTOR_Q
    quality = 2 * math.pi * frequency * inductance / series
    return series * (1 + quality**2)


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


@pytest.fixture(scope="module")
def growth_record(sized):
    folder, _ = sized
    bench(sized, ROOT / "tests" / "cases" / "vco_growth.sp")
    return folder / "vco_growth" / "growth_wave.txt"


@pytest.fixture(scope="module")
def osc_frequency(sized):
    printed = bench(sized, ROOT / "benches" / "vco_osc.sp", post=["-m", "photank.vco.measure", "osc"])
    return one_value(printed, "frequency_ghz") * 1e9


# Take C from the sizing's modelled parts and leave out its tank capacitance offset, which was fitted to
# an osc run of this same sizing
@pytest.mark.xfail(strict=True, reason="the sizing's tank capacitance without its fitted offset, 1.209 pF a side,"
                                       " resonates at 2.289 GHz against 2.4326 GHz from the osc bench at"
                                       " tt_1v20_27c, 6.3 % above the hand value where 5 % is allowed")
def test_frequency_against_the_tank(sized, osc_frequency):
    _, data = sized
    tank = data["tank"]
    capacitance = unfitted_capacitance(tank)
    hand = resonance(tank["inductance_h"], capacitance)
    print(f"frequency: 1 / (2 pi sqrt(L C)) {hand / 1e9:.4f} GHz with the sizing's unfitted"
          f" {capacitance * 1e15:.1f} fF a side, osc bench {osc_frequency / 1e9:.4f} GHz")
    assert osc_frequency == pytest.approx(hand, rel=0.05)


# Take C from an AC run of the cell with its outputs held at vdd, which counts the small-signal capacitances
# at the operating point and none of the swing's
def test_frequency_against_the_small_signal_tank(sized, tank_ac, osc_frequency):
    _, data = sized
    inductance = data["tank"]["inductance_h"]
    hand = ac_resonance(inductance, tank_ac)
    capacitance = float(np.interp(hand, tank_ac[0], tank_ac[1]))
    print(f"frequency: 1 / (2 pi sqrt(L C)) {hand / 1e9:.4f} GHz with the AC run's {capacitance * 1e15:.1f} fF"
          f" a side, osc bench {osc_frequency / 1e9:.4f} GHz")
    assert osc_frequency == pytest.approx(hand, rel=0.05)


# Kick the tank from its balanced operating point, because the osc bench's imbalance forces a large
# current through the inductors and the startup bench's growth follows the bias as it comes up.
# C comes from the AC run, as the growth is small-signal. The inductor's loss is taken at the resonance
# of that C, because the sizing's r_total_ohm holds it at the frequency of its fitted capacitance.
def test_growth_time_constant_against_the_small_signal_pair(sized, tank_ac, growth_record):
    _, data = sized
    tank = data["tank"]
    gm = pair_operating_point(sized)
    frequency = ac_resonance(tank["inductance_h"], tank_ac)
    capacitance = float(np.interp(frequency, tank_ac[0], tank_ac[1]))

    # Take the losses other than the tank's inductor and MIM from the sizing, and the inductor's at the
    # resonance; the fixed MIM's loss, a few uS against about 2 mS, is left out
    other = 1 / tank["r_total_ohm"] - 1 / tank["rp_tank_ohm"]
    rp_inductor = inductor_parallel_resistance(tank["inductance_h"], frequency)
    net = gm * tank["coupling_divider"] - other - 1 / rp_inductor
    hand = 2 * capacitance / net
    record = read_waveforms(growth_record, GROWTH_COLUMNS)
    peaks = envelope_peaks(record.columns["time"], record.columns["v(outp)"] - record.columns["v(outn)"])
    simulated = growth_time_constant(peaks)
    print(f"envelope growth: 2 C / (gm k - 1 / Rp) = {hand * 1e9:.3f} ns with C {capacitance * 1e15:.1f} fF,"
          f" gm {gm * 1e3:.3f} mS, k {tank['coupling_divider']:.3f}, inductor Rp {rp_inductor:.1f} ohm at"
          f" {frequency / 1e9:.4f} GHz and {other * 1e3:.3f} mS of other loss; kicked tank {simulated * 1e9:.3f} ns")
    assert simulated == pytest.approx(hand, rel=0.25)


# Take C and the net conductance of a side, pair included, from the AC run, and add the inductor's loss,
# which the AC run leaves out with the inductors
def test_growth_time_constant_against_the_ac_admittance(sized, tank_ac, growth_record):
    _, data = sized
    inductance = data["tank"]["inductance_h"]
    frequency = ac_resonance(inductance, tank_ac)
    capacitance = float(np.interp(frequency, tank_ac[0], tank_ac[1]))
    conductance = float(np.interp(frequency, tank_ac[0], tank_ac[2]))
    rp_inductor = inductor_parallel_resistance(inductance, frequency)
    net = -conductance - 1 / rp_inductor
    hand = 2 * capacitance / net
    record = read_waveforms(growth_record, GROWTH_COLUMNS)
    peaks = envelope_peaks(record.columns["time"], record.columns["v(outp)"] - record.columns["v(outn)"])
    simulated = growth_time_constant(peaks)
    print(f"envelope growth: 2 C / (-G - 1 / Rp) = {hand * 1e9:.3f} ns with C {capacitance * 1e15:.1f} fF,"
          f" G {conductance * 1e3:.3f} mS, inductor Rp {rp_inductor:.1f} ohm at {frequency / 1e9:.4f} GHz;"
          f" kicked tank {simulated * 1e9:.3f} ns")
    assert simulated == pytest.approx(hand, rel=0.1)


def fundamental(time, values, frequency):
    """Amplitude of the fundamental over the last whole periods of a record."""
    inside = time >= time[-1] - DIVIDER_PERIODS / frequency
    time, values = time[inside], values[inside]
    span = time[-1] - time[0]
    values = values - np.trapezoid(values, time) / span
    cosine = np.trapezoid(values * np.cos(2 * math.pi * frequency * time), time)
    sine = np.trapezoid(values * np.sin(2 * math.pi * frequency * time), time)
    return 2 * math.hypot(cosine, sine) / span


@pytest.mark.xfail(strict=True, reason="design review D9: the transient's gate-to-drain ratio is 0.699 at"
                                       " tt_1v20_27c against the sizing's divider of 0.636, 10 % apart")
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


def test_ac_resonance_of_a_known_capacitance():
    # 4 nH with 1 pF resonates at 1 / (2 pi sqrt(4e-21)) = 2.5165 GHz
    frequencies = np.array([2.2e9, 2.4e9, 2.6e9])
    tank = (frequencies, np.full(3, 1e-12), np.zeros(3))
    assert ac_resonance(4e-9, tank) == pytest.approx(2.5165e9, rel=1e-4)


def test_ac_resonance_outside_the_run_fails():
    frequencies = np.array([2.2e9, 2.4e9, 2.6e9])
    tank = (frequencies, np.full(3, 0.5e-12), np.zeros(3))
    with pytest.raises(AssertionError, match="outside the AC run"):
        ac_resonance(4e-9, tank)


def test_inductor_loss_of_the_model():
    # Rs = 2 pi 2.4 GHz 4 nH / 10 = 6.032 ohm; at 2.4 GHz Q is 10, so Rp = 101 Rs = 609.2 ohm,
    # and at 2.64 GHz Q is 11, so Rp = 122 Rs = 735.9 ohm
    assert inductor_parallel_resistance(4e-9, 2.4e9) == pytest.approx(609.2, rel=1e-3)
    assert inductor_parallel_resistance(4e-9, 2.64e9) == pytest.approx(735.9, rel=1e-3)


def test_growth_fit_without_a_rising_envelope_fails():
    time = np.linspace(0, 20e-9, 20001)
    peaks = envelope_peaks(time, 0.5 * np.sin(2 * math.pi * 2.44e9 * time))
    with pytest.raises(AssertionError, match="envelope peaks"):
        growth_time_constant(peaks)


def harmonic(time, values, frequency, order):
    """Amplitude of one harmonic over the last whole periods of a record."""
    inside = time >= time[-1] - DIVIDER_PERIODS / frequency
    time, values = time[inside], values[inside]
    span = time[-1] - time[0]
    values = values - np.trapezoid(values, time) / span
    cosine = np.trapezoid(values * np.cos(2 * math.pi * order * frequency * time), time)
    sine = np.trapezoid(values * np.sin(2 * math.pi * order * frequency * time), time)
    return 2 * math.hypot(cosine, sine) / span


def carrier(time, difference):
    """Frequency from the rising zero crossings of the differential output over the record."""
    below = difference < 0
    rising = np.nonzero(below[:-1] & ~below[1:])[0]
    crossings = time[rising] - difference[rising] * (time[rising + 1] - time[rising]) / (
        difference[rising + 1] - difference[rising])
    assert crossings.size > DIVIDER_PERIODS, f"{crossings.size} rising crossings of outp - outn"
    return (crossings.size - 1) / float(crossings[-1] - crossings[0])


def test_second_harmonic_at_an_output_loaded_by_the_pa_alone(sized):
    # The PA's input is about 55 fF on outp, with the specification's 150 fF on outn; with the whole fixed MIM
    # between the outputs the second harmonic of outp reached 0.75 of its fundamental at this corner
    folder, _ = sized
    corner = Corner("ss", 1.08, 125, res="wcs", cap="wcs")
    deck = ROOT / "tests" / "cases" / "vco_common_mode.sp"
    print(f"running {deck.relative_to(ROOT)} at {corner.name} with the passives at wcs")
    run_bench(deck, folder / "vco_lc.spice", folder / "offchip.spice", corner, folder / deck.stem,
              params={"cload": CLOAD_F, "cload_outp": PA_INPUT_F}, models=[TANK_MODEL])
    record = read_waveforms(folder / deck.stem / "common_mode_wave.txt", COMMON_MODE_COLUMNS)
    time = record.columns["time"]
    frequency = carrier(time, record.columns["v(outp)"] - record.columns["v(outn)"])
    first, second = (harmonic(time, record.columns["v(outp)"], frequency, order) for order in (1, 2))
    print(f"common mode: outp fundamental {first:.4f} V, second harmonic {second / first:.4f} of it at"
          f" {frequency / 1e9:.4f} GHz")
    assert second / first < SECOND_HARMONIC_MAX
    assert first > PA_DRIVE_V
