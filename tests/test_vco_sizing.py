"""Sizing of vco_lc"""

import dataclasses
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from photank.spec import SpecError
from photank.vco import devices as device_table
from photank.vco import netlist, sizing
from photank.vco.spec import load_vco_spec

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "vco_2g4.toml"
KIT_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd"}


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    out = tmp_path_factory.mktemp("vco")
    print("size vco into", out)
    result = subprocess.run([sys.executable, "-m", "photank.cli", "size", "vco", "--spec", str(SPEC),
                             "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    return out


@pytest.fixture(scope="module")
def sized(written):
    return sizing.load_sizing(written / "sizing.json")


def instance_lines(text: str) -> list[str]:
    return [line for line in text.splitlines() if line.startswith("X")]


def test_ports_and_nets(written, sized):
    text = (written / "vco_lc.spice").read_text()
    lines = text.splitlines()
    print(lines[1])
    assert lines[1] == ".subckt vco_lc outp outn vtune en vdd vss"
    assert ".ends vco_lc" in lines
    assert sized.ports == ("outp", "outn", "vtune", "en", "vdd", "vss")
    nets = {net for device in sized.devices for net in device.pins.values()}
    assert set(sized.ports) <= nets
    assert {"gp", "gn", "tail", "vb", "vcp", "vcn", "vg", "nd"} <= nets
    assert sized.device("XM1").pins == {"d": "outp", "g": "gp", "s": "tail", "b": "vss"}
    assert sized.device("XM2").pins == {"d": "outn", "g": "gn", "s": "tail", "b": "vss"}
    assert sized.device("XCC1").pins == {"plus": "outn", "minus": "gp"}
    # The fixed capacitor lies partly between the outputs and partly from each output to vss
    assert sized.device("XCF").pins == {"plus": "outp", "minus": "outn"}
    assert sized.device("XCF1").pins == {"plus": "outp", "minus": "vss"}
    assert sized.device("XCF2").pins == {"plus": "outn", "minus": "vss"}


def test_every_device_once_with_kit_models_and_no_multiplier(written, sized):
    lines = instance_lines((written / "vco_lc.spice").read_text())
    names = [line.split()[0] for line in lines]
    print(f"netlist: {len(lines)} instances")
    assert len(names) == len(set(names)) == len(sized.devices)
    assert names == [device.name for device in sized.devices]
    for line in lines:
        assert not re.search(r"\bm\s*=", line), line
        assert KIT_MODELS & set(line.split()), line
    assert not any(line[:1] in "RCLEGFHVI" for line in (written / "vco_lc.spice").read_text().splitlines()
                   if not line.startswith(("*", ".")) and line.strip())


def test_offchip_value_equals_sizing(written):
    data = json.loads((written / "sizing.json").read_text())
    assert data["generator"] == "photank size vco"
    match = re.search(r"^\.param ltank_value=(\S+)$", (written / "offchip.spice").read_text(), re.M)
    assert match, "offchip.spice holds no ltank_value"
    print(f"offchip: {match.group(1)} H against {data['tank']['inductance_h']} H")
    assert float(match.group(1)) == pytest.approx(data["tank"]["inductance_h"], rel=1e-5)
    assert len(data["corners"]) == 31
    assert (written / "sizing_report.md").is_file()


def test_tank_model_file_has_the_q_of_the_plan():
    text = (ROOT / "models" / "tank_inductor.spice").read_text()
    assert ".subckt tank_inductor a b l=4n" in text
    assert "{2*3.141592653589793*2.4e9*l/10}" in text
    assert "Q = 10 at 2.4 GHz" in text.splitlines()[0]


def sizes(text: str, name: str) -> dict[str, float]:
    line = next(line for line in instance_lines(text) if line.split()[0] == name)
    return {key: float(value) for key, value in re.findall(r"(\w+)=([\d.eE+-]+)u", line)}


def test_tank_capacitance_and_resistance_by_hand(written, sized):
    text = (written / "vco_lc.spice").read_text()
    spec = load_vco_spec(SPEC)
    tank = sized.tank
    inductance = tank["inductance_h"]
    omega = 2 * math.pi * spec.centre_frequency

    # Inductor: series resistance of the model, Rp = Rs (1 + Q^2)
    series = 2 * math.pi * 2.4e9 * inductance / 10
    quality = omega * inductance / series
    rp = series * (1 + quality**2)
    print(f"hand: Rs = {series:.3f} ohm, Q = {quality:.3f}, Rp = {rp:.1f} ohm against {tank['rp_tank_ohm']:.1f} ohm")
    assert tank["rp_inductor_ohm"] == pytest.approx(rp, rel=0.01)
    assert tank["rp_tank_ohm"] == pytest.approx(rp, rel=0.03)
    assert 9 * omega * inductance < tank["rp_tank_ohm"] < 11 * omega * inductance

    # Fixed MIM from its drawn sides at 1.5 fF/um^2, counted as between the outputs: the part there, and half of
    # each part from an output to vss
    between, to_vss = sizes(text, "XCF"), sizes(text, "XCF1")
    assert sizes(text, "XCF2") == to_vss
    cf_hand = (between["w"] * between["l"] + to_vss["w"] * to_vss["l"] / 2) * 1.5e-15
    share = to_vss["w"] * to_vss["l"] / 2 * 1.5e-15 / cf_hand
    print(f"hand: share of the fixed MIM to vss {share:.3f} against {load_vco_spec(SPEC).sizing['fixed_capacitor_vss_share']:g}")
    assert share == pytest.approx(load_vco_spec(SPEC).sizing["fixed_capacitor_vss_share"], abs=0.03)
    print(f"hand: CF = {cf_hand * 1e15:.1f} fF against {tank['cf_f'] * 1e15:.1f} fF")
    assert tank["cf_f"] == pytest.approx(cf_hand, rel=0.03)

    # Capacitance per side resonates at the centre
    per_side = spec.cload + tank["c_drain_f"] + tank["c_coupled_gate_f"] + tank["c_varactor_f"] + 2 * cf_hand \
        + spec.sizing["tank_capacitance_offset_f"]
    target = 1 / (omega**2 * inductance)
    print(f"hand: {per_side * 1e15:.1f} fF per side against {target * 1e15:.1f} fF")
    assert per_side == pytest.approx(target, rel=0.03)

    # Coupling divider with the gate-drain capacitance counted (1 + 1/k) times
    cc = sizes(text, "XCC1")
    cc_hand = cc["w"] * cc["l"] * 1.5e-15
    k = tank["coupling_divider"]
    c_gate = tank["c_coupled_gate_f"] / k
    print(f"hand: CC = {cc_hand * 1e15:.1f} fF, k = {k:.3f}, gate {c_gate * 1e15:.1f} fF")
    assert cc_hand / (cc_hand + c_gate) == pytest.approx(k, rel=0.03)


def test_loop_gain_at_the_startup_corner(sized):
    print(f"loop gain {sized.pair['loop_gain_startup']:.3f} at {sized.pair['startup_corner']}")
    assert sized.pair["startup_corner"] == "ss_1v08_m40c"
    assert sized.pair["loop_gain_startup"] >= 3.0


def test_lossless_loop_gain_exceeds_the_lossy_one(sized):
    print(f"loop gain {sized.pair['loop_gain_startup']:.3f}, lossless {sized.pair['loop_gain_startup_lossless']:.3f}")
    assert sized.pair["loop_gain_startup_lossless"] > sized.pair["loop_gain_startup"] > 2.5


# Each target with the sizing's own figure, tightened just past and loosened just short of it
def worst(sized, key, pick):
    return pick(row[key] for row in sized.corners)


@pytest.mark.parametrize("field, figure, words", [
    ("target_loop_gain", lambda s: s.pair["loop_gain_startup"], "loop gain at"),
    ("target_amplitude", lambda s: worst(s, "amplitude_v", min), "amplitude at"),
    ("target_device_voltage", lambda s: worst(s, "device_voltage_v", max), "device voltage at"),
    ("target_supply_current_ma", lambda s: worst(s, "supply_ma", max), "supply current at"),
])
def test_target_just_past_its_edge_is_missed(sized, field, figure, words):
    spec = load_vco_spec(SPEC)
    value = figure(sized)
    larger_is_worse = field in ("target_device_voltage", "target_supply_current_ma")
    past = value * (0.999 if larger_is_worse else 1.001)
    short = value * (1.001 if larger_is_worse else 0.999)
    print(f"{field}: figure {value:.4f}, past {past:.4f}, short {short:.4f}")
    assert any(words in miss for miss in sizing.target_misses(sized, dataclasses.replace(spec, **{field: past})))
    assert not any(words in miss for miss in sizing.target_misses(sized, dataclasses.replace(spec, **{field: short})))


@pytest.mark.parametrize("key, edge, words", [
    ("fmin_ghz", "band_low", "lowest frequency at"),
    ("fmax_ghz", "band_high", "highest frequency at"),
])
def test_band_edge_just_past_the_tuning_is_missed(sized, key, edge, words):
    spec = load_vco_spec(SPEC)
    value = worst(sized, key, max if key == "fmin_ghz" else min) * 1e9
    past = value * (0.999 if key == "fmin_ghz" else 1.001)
    short = value * (1.001 if key == "fmin_ghz" else 0.999)
    print(f"{edge}: figure {value:.5g} Hz")
    assert any(words in miss for miss in sizing.target_misses(sized, dataclasses.replace(spec, **{edge: past})))
    assert not any(words in miss for miss in sizing.target_misses(sized, dataclasses.replace(spec, **{edge: short})))


def test_worst_corner_is_found_in_either_order(sized):
    spec = load_vco_spec(SPEC)
    rows = sorted(sized.corners, key=lambda row: row["amplitude_v"])
    weakest = rows[0]
    edge = dataclasses.replace(spec, target_amplitude=weakest["amplitude_v"] * 1.0001)
    for order in (rows, rows[::-1]):
        trial = dataclasses.replace(sized, corners=order)
        misses = [miss for miss in sizing.target_misses(trial, edge) if miss.startswith("amplitude at")]
        print(f"order from {order[0]['corner']}: {misses}")
        assert len(misses) == sum(1 for row in rows if row["amplitude_v"] == weakest["amplitude_v"])
        assert weakest["corner"] in misses[0]


def test_bad_spec_writes_nothing(tmp_path):
    bad = tmp_path / "bad.toml"
    bad.write_text(SPEC.read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    out = tmp_path / "out"
    result = subprocess.run([sys.executable, "-m", "photank.cli", "size", "vco", "--spec", str(bad),
                             "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode != 0
    assert "nokit" in result.stderr and "Traceback" not in result.stderr
    assert not out.exists()


def test_missing_spec_writes_nothing(tmp_path):
    out = tmp_path / "out"
    result = subprocess.run([sys.executable, "-m", "photank.cli", "size", "vco", "--spec", str(tmp_path / "no.toml"),
                             "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode != 0 and "not found" in result.stderr
    assert not out.exists()


def test_garbled_device_table_fails(tmp_path, monkeypatch):
    garbled = tmp_path / "vco_devices.csv"
    garbled.write_text("device,l_um\n")
    monkeypatch.setattr(device_table, "DEFAULT_TABLE", garbled)
    print("sizing with a garbled table")
    with pytest.raises(SpecError, match="device table"):
        sizing.size_vco(load_vco_spec(SPEC))
    monkeypatch.setattr(device_table, "DEFAULT_TABLE", tmp_path / "absent.csv")
    with pytest.raises(SpecError, match="not found"):
        sizing.size_vco(load_vco_spec(SPEC))


def test_garbled_table_row_is_named(tmp_path):
    text = device_table.DEFAULT_TABLE.read_text().splitlines()
    text[2] = text[2].replace("sg13_lv_nmos,0.13,tt", "sg13_lv_nmos,0.13,nokit")
    path = tmp_path / "vco_devices.csv"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(device_table.TableError, match=":3: unknown process 'nokit'"):
        device_table.load_table(path)


def test_committed_table_has_its_generator_line():
    first = device_table.DEFAULT_TABLE.read_text().splitlines()[0]
    print(first)
    assert first == device_table.HEADER_LINE


def test_garbled_sizing_file_fails(tmp_path, sized):
    path = tmp_path / "sizing.json"
    path.write_text(sized.to_json())
    again = sizing.load_sizing(path)
    assert [d.name for d in again.devices] == [d.name for d in sized.devices]
    path.write_text("{not json")
    with pytest.raises(ValueError, match="not a vco sizing file"):
        sizing.load_sizing(path)
    path.write_text(json.dumps({"generator": "photank size pa"}))
    with pytest.raises(ValueError, match="generator"):
        sizing.load_sizing(path)
    with pytest.raises(FileNotFoundError):
        sizing.load_sizing(tmp_path / "absent.json")


def test_netlist_writer_matches_the_sizing(sized):
    text = netlist.subcircuit(sized)
    assert instance_lines(text)[0].split()[:6] == ["XIP", "enb", "en", "vdd", "vdd", "sg13_lv_pmos"]
