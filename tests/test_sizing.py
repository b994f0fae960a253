"""First sizing of pa_vmcd"""

import copy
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


def chain(parts, name):
    return [part for part in parts if part.kind == "rppd" and part.name[:len(name)] == name
            and part.name[len(name):].isdigit()]


def stretched(sized, totals):
    """A copy of the sizing's devices with each named chain's segments set to sum to its total in ohm."""
    parts = copy.deepcopy(sized.devices)
    heads = 2 * sizing.RPPD_CONTACT_OHM_UM / sizing.RPPD_WIDTH_UM
    for name, total in totals.items():
        segments = chain(parts, name)
        for part in segments:
            part.l_um = (total / len(segments) - heads) * part.w_um / sizing.RPPD_SHEET_OHM
    return parts


def test_committed_bias_chains_pass(sized):
    # 38 um of 0.5 um rppd at 260 ohm a square and two 35 ohm um heads make 19.9 kohm a segment
    found = sizing.check_bias_chains(sized.devices)
    segment = 260.0 * 38.0 / 0.5 + 2 * 35.0 / 0.5
    print(f"chains {found}; hand {segment:.0f} ohm a segment")
    assert [part.l_um for part in chain(sized.devices, "RGP")] == [38.0, 38.0]
    assert found == pytest.approx({"RBN": segment, "RBP": segment, "RGN": 2 * segment, "RGP": 2 * segment})


@pytest.mark.parametrize("pair, allowed", [(("RBN", "RBP"), 130.0), (("RGN", "RGP"), 260.0)],
                         ids=["references", "gates"])
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("past", [False, True], ids=["inside", "past"])
def test_chain_just_off_its_value(sized, pair, allowed, sign, past):
    # Rounding each 0.5 um step of length moves a segment by at most 130 ohm
    design = sizing.BIAS_CHAINS[pair[0]][2]
    total = design + sign * (allowed + (1.0 if past else -1.0))
    parts = stretched(sized, {pair[0]: total, pair[1]: total})
    print(f"{pair} at {total:.0f} ohm against {design:.0f} ohm")
    if not past:
        assert sizing.check_bias_chains(parts)[pair[0]] == pytest.approx(total)
        return
    with pytest.raises(ValueError) as error:
        sizing.check_bias_chains(parts)
    print(error.value)
    assert f"the bias chain {pair[0]} is {total / 1e3:.3f} kohm against its design value of {design / 1e3:.3f} kohm" \
        in str(error.value)


@pytest.mark.parametrize("pair", [("RBN", "RBP"), ("RGN", "RGP")], ids=["references", "gates"])
@pytest.mark.parametrize("larger", ["N", "P"])
@pytest.mark.parametrize("apart, refused", [(129.0, False), (131.0, True)])
def test_sides_unequal(sized, pair, larger, apart, refused):
    design = sizing.BIAS_CHAINS[pair[0]][2]
    high, low = design + apart / 2, design - apart / 2
    totals = {pair[0]: high, pair[1]: low} if larger == "N" else {pair[0]: low, pair[1]: high}
    parts = stretched(sized, totals)
    print(f"{totals}")
    if not refused:
        sizing.check_bias_chains(parts)
        return
    with pytest.raises(ValueError) as error:
        sizing.check_bias_chains(parts)
    print(error.value)
    assert (f"{pair[0]} is {totals[pair[0]] / 1e3:.3f} kohm and {pair[1]} is {totals[pair[1]] / 1e3:.3f} kohm"
            in str(error.value))


def test_doubled_segment_fails(sized):
    parts = copy.deepcopy(sized.devices)
    chain(parts, "RGP")[1].l_um *= 2
    # 38 um doubled to 76 um makes RGP1 39.66 kohm, beside RGP0's 19.9 kohm
    with pytest.raises(ValueError, match=r"the bias chain RGP is 59\.560 kohm against its design value of 40\.000"):
        sizing.check_bias_chains(parts)


@pytest.mark.parametrize("case, message", [
    ("chain", "the bias chain RGP is missing"),
    ("segment", "the bias chain RGP ends on rgp_1, not on gpb"),
    ("parallel", "the bias chain RGP does not run in series from gp to gpb: 2 of its segments meet at gp"),
    ("shorted", "the bias chain RGP has its segment RGP1 shorted on rgp_1"),
])
def test_broken_chain_fails(sized, case, message):
    parts = copy.deepcopy(sized.devices)
    if case == "chain":
        parts = [part for part in parts if part not in chain(parts, "RGP")]
    elif case == "segment":
        parts.remove(chain(parts, "RGP")[1])
    elif case == "parallel":
        chain(parts, "RGP")[1].pins.update(plus="gp", minus="gpb")
    else:
        chain(parts, "RGP")[1].pins.update(minus="rgp_1")
    with pytest.raises(ValueError) as error:
        sizing.check_bias_chains(parts)
    print(error.value)
    assert message in str(error.value)


def test_sizing_refuses_unequal_design_values(monkeypatch):
    chains = dict(sizing.BIAS_CHAINS, RGP=("gp", "gpb", 60e3))
    monkeypatch.setattr(sizing, "BIAS_CHAINS", chains)
    with pytest.raises(ValueError, match="RGN and RGP have design values of 40.000 and 60.000 kohm"):
        sizing.size_pa(load_pa_spec(SPEC))


def test_sizing_refuses_a_stretched_segment(monkeypatch):
    # Stretch the last gate-bias segment of gp as the sizing lays it out, the way a patched sizing would
    original = sizing.rppd

    def stretch(name, *arguments):
        part = original(name, *arguments)
        if name == "RGP1":
            part.l_um *= 2
        return part

    monkeypatch.setattr(sizing, "rppd", stretch)
    with pytest.raises(ValueError, match="the bias chain RGP is 59.560 kohm"):
        sizing.size_pa(load_pa_spec(SPEC))
