"""Layout script tests"""

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "pa_vmcd.py"
SPEC = ROOT / "specs" / "pa_2g4.toml"
PORTS = ("in", "pd", "lx", "rfout", "vdd", "vdd_drv", "vss")
INNER_NETS = ("drain", "gate_n", "gate_p", "vddv", "vssv", "ns", "ps")
METAL_LAYERS = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5", 126: "TopMetal1",
                134: "TopMetal2"}
PIN_PURPOSE = 2
TEXT_PURPOSE = 25

# Reads the GDS inside KLayout, so that the test needs no klayout module in its own Python.
DUMP = """
import json
import klayout.db as db
layout = db.Layout()
layout.read(gds)
tops = [cell.name for cell in layout.top_cells()]
top = layout.top_cells()[0]
labels = []
for index in layout.layer_indexes():
    info = layout.get_info(index)
    drawn = db.Region(top.begin_shapes_rec(layout.layer(info.layer, 0)))
    for shape in top.shapes(index).each():
        if shape.is_text():
            point = shape.text.trans.disp
            probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            labels.append({"text": shape.text.string, "layer": info.layer, "datatype": info.datatype,
                           "on_metal": not (probe & drawn).is_empty()})
with open(report, "w") as handle:
    json.dump({"tops": tops, "labels": labels}, handle)
"""


def kit_environment():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "klayout"
    return dict(os.environ, KLAYOUT_PATH=str(kit), PDK_ROOT=pdk_root, PDK="ihp-sg13g2")


def size_pa(folder):
    print(f"running photank size pa on {SPEC.name} in {folder}")
    command = [sys.executable, "-m", "photank.cli", "size", "pa", "--spec", str(SPEC), "--out", str(folder)]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    return folder / "sizing.json"


def run_layout(sizing, gds):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    print(f"running {SCRIPT.name} on {sizing}")
    return subprocess.run([klayout, "-zz", "-r", str(SCRIPT), "-rd", f"sizing={sizing}", "-rd", f"output={gds}"],
                          env=kit_environment(), capture_output=True, text=True, timeout=600)


@pytest.fixture(scope="module")
def sizing(tmp_path_factory):
    return size_pa(tmp_path_factory.mktemp("sizing"))


@pytest.fixture(scope="module")
def drawn(tmp_path_factory, sizing):
    folder = tmp_path_factory.mktemp("layout")
    gds = folder / "pa_vmcd.gds"
    result = run_layout(sizing, gds)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert gds.is_file()
    dump = folder / "dump.py"
    dump.write_text(DUMP)
    report = folder / "labels.json"
    reading = subprocess.run([shutil.which("klayout"), "-zz", "-r", str(dump), "-rd", f"gds={gds}",
                              "-rd", f"report={report}"], capture_output=True, text=True, timeout=120)
    assert reading.returncode == 0, reading.stderr
    return {"gds": gds, "stdout": result.stdout, **json.loads(report.read_text())}


def test_writes_one_top_cell(drawn):
    assert drawn["gds"].stat().st_size > 0
    assert drawn["tops"] == ["pa_vmcd"]


def test_reports_positive_area(drawn):
    areas = [line for line in drawn["stdout"].splitlines() if "area_um2 =" in line]
    assert len(areas) == 1
    area = float(areas[0].split("=")[1])
    print(f"area_um2 = {area}")
    assert area > 0


@pytest.mark.parametrize("net", PORTS)
def test_port_has_pin_label_on_metal(drawn, net):
    pins = [label for label in drawn["labels"] if label["text"] == net and label["layer"] in METAL_LAYERS
            and label["datatype"] == PIN_PURPOSE]
    assert pins, f"no pin label for port {net}"
    assert all(label["on_metal"] for label in pins), f"a pin label of {net} is off its metal"


@pytest.mark.parametrize("net", INNER_NETS)
def test_inner_net_has_label_on_metal(drawn, net):
    labels = [label for label in drawn["labels"] if label["text"] == net and label["layer"] in METAL_LAYERS
              and label["datatype"] in (PIN_PURPOSE, TEXT_PURPOSE)]
    assert labels, f"no label for {net}"
    assert all(label["on_metal"] for label in labels), f"a label of {net} is off its metal"


def test_missing_sizing_fails(tmp_path):
    gds = tmp_path / "pa_vmcd.gds"
    result = run_layout(tmp_path / "absent.json", gds)
    assert result.returncode != 0
    assert "cannot read sizing file" in result.stderr
    assert not gds.exists()


def test_garbled_sizing_fails(tmp_path, sizing):
    garbled = tmp_path / "sizing.json"
    garbled.write_text(sizing.read_text()[:-200])
    result = run_layout(garbled, tmp_path / "pa_vmcd.gds")
    assert result.returncode != 0
    assert "not valid JSON" in result.stderr


def test_sizing_without_widths_fails(tmp_path, sizing):
    data = json.loads(sizing.read_text())
    del data["devices"][0]["w_um"]
    changed = tmp_path / "sizing.json"
    changed.write_text(json.dumps(data))
    result = run_layout(changed, tmp_path / "pa_vmcd.gds")
    assert result.returncode != 0
    assert "garbled sizing" in result.stderr


def edited(tmp_path, sizing, name, change):
    data = json.loads(sizing.read_text())
    device = [device for device in data["devices"] if device["name"] == name][0]
    change(device)
    changed = tmp_path / "sizing.json"
    changed.write_text(json.dumps(data))
    return changed


@pytest.mark.parametrize("name, role, net, wrong", [
    ("MP", "PMOS switch", "gate_p", "gate_n"),
    ("MN", "NMOS switch", "gate_n", "gate_p"),
    ("MF", "footer", "pdb", "pd"),
    ("MU", "power-down pull-up", "pdb", "pd"),
])
def test_output_gate_on_another_net_fails(tmp_path, sizing, name, role, net, wrong):
    data = json.loads(sizing.read_text())
    assert [device for device in data["devices"] if device["name"] == name][0]["pins"]["g"] == net
    changed = edited(tmp_path, sizing, name, lambda device: device["pins"].update(g=wrong))
    gds = tmp_path / "pa_vmcd.gds"
    result = run_layout(changed, gds)
    print(result.stderr)
    assert result.returncode != 0
    assert f"device {name}, the {role}, has its gate pin g on {wrong}; it must be on {net}" in result.stderr
    assert "Error" not in result.stderr and "Traceback" not in result.stderr
    assert not gds.exists()


def test_output_device_without_a_role_fails(tmp_path, sizing):
    changed = edited(tmp_path, sizing, "MU", lambda device: device.update(name="MX"))
    gds = tmp_path / "pa_vmcd.gds"
    result = run_layout(changed, gds)
    print(result.stderr)
    assert result.returncode != 0
    assert "device MX of the output group has no role in the design" in result.stderr
    assert "Traceback" not in result.stderr
    assert not gds.exists()


def test_bias_chain_off_its_value_fails(tmp_path, sizing):
    # 38 um doubled to 76 um makes RGP1 39.66 kohm, so RGP is 19.9 + 39.66 kohm
    changed = edited(tmp_path, sizing, "RGP1", lambda device: device.update(l_um=2 * device["l_um"]))
    gds = tmp_path / "pa_vmcd.gds"
    result = run_layout(changed, gds)
    print(result.stderr)
    assert result.returncode != 0
    assert "the bias chain RGP is 59.560 kohm against its design value of 40.000 kohm" in result.stderr
    assert "Traceback" not in result.stderr
    assert not gds.exists()


def test_header_off_the_true_rail_fails(tmp_path, sizing):
    data = json.loads(sizing.read_text())
    header = [device for device in data["devices"] if device["name"] == "MVH"][0]
    assert header["pins"]["s"] == "vdd_drv"
    header["pins"]["s"] = "vdd"
    changed = tmp_path / "sizing.json"
    changed.write_text(json.dumps(data))
    gds = tmp_path / "pa_vmcd.gds"
    result = run_layout(changed, gds)
    print(result.stderr)
    assert result.returncode != 0
    assert "MVH of the rails group must join vdd_drv to one virtual rail" in result.stderr
    assert "Traceback" not in result.stderr
    assert not gds.exists()


def test_reports_equal_gate_wires(drawn):
    figures = dict(line.split(" = ", 1) for line in drawn["stdout"].splitlines() if " = " in line)
    gate_p = float(figures["pa_vmcd layout: gate_p_wire_um"])
    gate_n = float(figures["pa_vmcd layout: gate_n_wire_um"])
    print(f"gate_p wire {gate_p} um, gate_n wire {gate_n} um")
    assert abs(gate_p - gate_n) <= 0.2 * max(gate_p, gate_n)
