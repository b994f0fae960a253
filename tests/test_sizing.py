"""First sizing of pa_vmcd"""

import json
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from photank.pa import netlist, sizing
from photank.spec import load_pa_spec

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "pa_2g4.toml"


@pytest.fixture(scope="module")
def sized():
    return sizing.size_pa(load_pa_spec(SPEC))


def test_every_device_has_its_pins(sized):
    pins = {"nmos": {"d", "g", "s", "b"}, "pmos": {"d", "g", "s", "b"}, "cmim": {"plus", "minus"},
            "rppd": {"plus", "minus", "bulk"}}
    names = [device.name for device in sized.devices]
    assert len(names) == len(set(names))
    for device in sized.devices:
        assert set(device.pins) == pins[device.kind], device.name
        assert device.w_um > 0 and device.l_um > 0


def test_multi_finger_devices_share_drains(sized):
    for device in sized.devices:
        if device.kind in ("nmos", "pmos") and device.ng > 1:
            assert device.ng % 2 == 0, device.name
            assert round(device.finger_um * 100) == pytest.approx(device.finger_um * 100, abs=1e-6), device.name


def test_ports_and_nets(sized):
    assert sized.ports == ("in", "pd", "lx", "rfout", "vdd", "vdd_drv", "vss")
    nets = {net for device in sized.devices for net in device.pins.values()}
    assert set(sized.ports) <= nets
    assert {"drain", "gate_n", "gate_p"} <= nets
    assert sized.device("MN").pins == {"d": "drain", "g": "gate_n", "s": "foot", "b": "vss"}
    assert sized.device("MP").pins == {"d": "drain", "g": "gate_p", "s": "vdd", "b": "vdd"}
    assert sized.device("MF").pins["g"] == "pdb"


def test_series_capacitor_resonates_with_the_resonant_part_of_lf(sized):
    net = sized.network
    omega = 2 * math.pi * net["frequency_hz"]
    x_resonant = omega * net["lf_h"] - net["x_match_ohm"]
    scale = load_pa_spec(SPEC).series_capacitor_scale
    assert 1 / (omega * net["cs_f"] / scale) == pytest.approx(x_resonant, rel=0.01)


def test_l_section_presents_the_chosen_resistance(sized):
    net = sized.network
    omega = 2 * math.pi * net["frequency_hz"]
    load = 1 / (1 / net["load_ohm"] + 1j * omega * net["cp_f"])
    seen = load + 1j * net["x_match_ohm"]
    assert seen.real == pytest.approx(net["presented_ohm"], rel=0.01)
    assert abs(seen.imag) < 0.02 * net["presented_ohm"]


def test_footer_drop_at_the_mean_nmos_current(sized):
    net = sized.network
    spec = load_pa_spec(SPEC)
    power = 1e-3 * 10 ** (spec.target_pout_dbm / 10)
    mean_n = math.sqrt(2 * power / net["presented_ohm"]) / math.pi
    assert net["r_footer_target_ohm"] * mean_n == pytest.approx(spec.footer_drop_fraction * spec.design_vdd, rel=1e-6)


def test_netlist_lists_every_device_once_without_multiplier(sized):
    text = netlist.subcircuit(sized)
    assert text.splitlines()[1] == ".subckt pa_vmcd in pd lx rfout vdd vdd_drv vss"
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert len(lines) == len(sized.devices)
    assert not any(re.search(r"\bm\s*=", line) for line in lines)
    mn = next(line for line in lines if line.startswith("XMN "))
    assert mn.split()[1:6] == ["drain", "gate_n", "foot", "vss", "sg13_lv_nmos"]


def test_offchip_inductor_equals_sizing(tmp_path):
    print("sizing into", tmp_path)
    result = subprocess.run([sys.executable, "-m", "photank.cli", "size", "pa", "--spec", str(SPEC),
                             "--out", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    data = json.loads((tmp_path / "sizing.json").read_text())
    match = re.search(r"^\.param lf_value=(\S+)$", (tmp_path / "offchip.spice").read_text(), re.M)
    assert match, "offchip.spice holds no lf_value"
    assert float(match.group(1)) == pytest.approx(data["network"]["lf_h"], rel=1e-5)
    assert (tmp_path / "pa_vmcd.spice").is_file() and (tmp_path / "sizing_report.md").is_file()


@pytest.mark.parametrize("old, new, words", [
    ("load_ohm = 50.0", "load_ohm = -1.0", "operation.load_ohm"),
    ("supply_candidates_v = [1.2]", "supply_candidates_v = [1.2, 1.25]", "operation.supply_candidates_v[1] = 1.25 V"),
], ids=["bad_value", "candidate_without_table_rows"])
def test_bad_spec_writes_nothing(tmp_path, old, new, words):
    bad = tmp_path / "bad.toml"
    bad.write_text(SPEC.read_text().replace(old, new))
    out = tmp_path / "out"
    result = subprocess.run([sys.executable, "-m", "photank.cli", "size", "pa", "--spec", str(bad),
                             "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode != 0
    assert words in result.stderr
    assert "Traceback" not in result.stderr
    assert not out.exists()


def test_sizing_round_trips_through_json(sized, tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text(sized.to_json())
    again = sizing.load_sizing(path)
    assert [d.name for d in again.devices] == [d.name for d in sized.devices]
    path.write_text("{not json")
    with pytest.raises(ValueError, match="not a sizing file"):
        sizing.load_sizing(path)
    with pytest.raises(FileNotFoundError):
        sizing.load_sizing(tmp_path / "absent.json")
