"""Current density check tests"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from photank.pa import current_density

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "pa_vmcd.py"
SPEC = ROOT / "specs" / "pa_2g4.toml"
CS_VIAS = "via3 drain->cs"
STRAP = "topmetal1 drain->cs strap"
CP_VIAS = "via3 cp->vss"
CP_ITEMS = ("via2 cp->vss", CP_VIAS, "via4 cp->vss", "metal5 cp->vss strap", "metal2+metal3 cp->vss bus")
CARRIES = re.compile(r"Cp carries (?P<total>\S+) mA peak at 1.32 V, (?P<fundamental>\S+) mA of it at the fundamental")
LINE = re.compile(r"^(?P<name>[^:]+): (?P<text>.*): (?P<verdict>ok|short)$")

# Edits a copy of the GDS inside KLayout: keeps `keep` of the Via3 under the Cs TopVia1 array (the largest),
# narrows the Cs TopMetal1 strap to a neck of `neck` um between the plate and that array, cuts a
# notch `depth` um deep into the top edge of the Metal2 box under the vdd pin, drops every TopVia1,
# keeps `keep` of the Via3 under Cp's Metal5 stack, cuts a notch `depth` um deep into the top edge of
# the vss bus's Metal3 a quarter along it, or cuts one into the bus of `net` on GDS layer `layer`
# between the pin of `net` and the strip nearest it.
EDIT = """
import klayout.db as db
layout = db.Layout(True)
layout.read(source)
top = layout.top_cells()[0]
via3 = top.shapes(layout.layer(49, 0))
topvia1 = top.shapes(layout.layer(125, 0))
topmetal1 = top.shapes(layout.layer(126, 0))
# The Cs strap's TopVia1 array is the largest cluster; the decoupling capacitors have small ones
clusters = db.Region([shape.bbox().enlarged(1000, 1000) for shape in topvia1.each()]).merged()
largest = max(clusters.each(), key=lambda polygon: sum(1 for shape in topvia1.each() if polygon.inside(shape.bbox().center())))
array = db.Box()
for shape in topvia1.each():
    if largest.inside(shape.bbox().center()):
        array += shape.bbox()
if mode == "via3":
    stack = array.enlarged(1000, 1000)
    found = [shape for shape in via3.each() if stack.contains(shape.bbox().center())]
    print(f"edit: {len(found)} Via3 under the TopVia1 array, keeping {keep}")
    for shape in found[int(keep):]:
        via3.erase(shape)
elif mode == "neck":
    strap = [shape for shape in topmetal1.each() if shape.bbox().overlaps(array)][0]
    box = strap.bbox()
    plates = []
    for instance in top.each_inst():
        if instance.cell.name.split("$")[0] == "cmim":
            region = db.Region(instance.cell.begin_shapes_rec(layout.layer(126, 0))).transformed(instance.cplx_trans)
            if region.bbox().overlaps(box):
                plates.append(region.bbox())
    plate_top = max(plate.top for plate in plates)
    middle = (plate_top + array.bottom) // 2
    low, high = middle - 250, middle + 250
    width = int(round(float(neck) / layout.dbu))
    centre = box.center().x
    print(f"edit: strap {box}, plate top {plate_top}, array bottom {array.bottom}, neck {width} dbu")
    topmetal1.erase(strap)
    topmetal1.insert(db.Box(box.left, box.bottom, box.right, low))
    topmetal1.insert(db.Box(box.left, high, box.right, box.top))
    topmetal1.insert(db.Box(centre - width // 2, low, centre + width // 2, high))
elif mode == "notch":
    metal2 = top.shapes(layout.layer(10, 0))
    pin = [shape.bbox() for shape in top.shapes(layout.layer(10, 2)).each() if shape.is_box()]
    texts = [shape.text for shape in top.shapes(layout.layer(10, 2)).each() if shape.is_text()]
    pin = [box for box in pin if any(text.string == "vdd" and box.contains(text.trans.disp) for text in texts)][0]
    bus = max((shape for shape in metal2.each() if shape.bbox().contains(pin.center())), key=lambda shape: shape.bbox().width())
    box = bus.bbox()
    notch = db.Box(box.center().x - 100, box.top - int(round(float(depth) / layout.dbu)), box.center().x + 100, box.top)
    print(f"edit: vdd bus {box}, notch {notch}")
    metal2.erase(bus)
    metal2.insert(db.Region(box) - db.Region(notch))
elif mode == "no_topvia1":
    print(f"edit: dropping {topvia1.size()} TopVia1")
    topvia1.clear()
elif mode == "cp_via3":
    # Cp is the MIM whose TopMetal1 plate the rfout pin's strap reaches; its stack is the top cell's
    # Metal5 that touches its Metal5 bottom plate
    pins = [shape.bbox() for shape in top.shapes(layout.layer(126, 2)).each() if shape.is_box()]
    texts = [shape.text for shape in top.shapes(layout.layer(126, 2)).each() if shape.is_text()]
    pin = [box for box in pins if any(text.string == "rfout" and box.contains(text.trans.disp) for text in texts)][0]
    strap = [shape.bbox() for shape in topmetal1.each() if shape.bbox().contains(pin.center())][0]
    bottom = None
    for instance in top.each_inst():
        if instance.cell.name.split("$")[0] == "cmim":
            plate = db.Region(instance.cell.begin_shapes_rec(layout.layer(126, 0))).transformed(instance.cplx_trans)
            if plate.bbox().overlaps(strap):
                bottom = db.Region(instance.cell.begin_shapes_rec(layout.layer(67, 0))).transformed(instance.cplx_trans)
    stack = db.Region(top.shapes(layout.layer(67, 0))).merged().interacting(bottom).bbox()
    found = [shape for shape in via3.each() if stack.contains(shape.bbox().center())]
    print(f"edit: {len(found)} Via3 under Cp's stack {stack}, keeping {keep}")
    for shape in found[int(keep):]:
        via3.erase(shape)
elif mode == "vss_metal3":
    metal3 = top.shapes(layout.layer(30, 0))
    pin = [shape.bbox() for shape in top.shapes(layout.layer(10, 2)).each() if shape.is_box()]
    texts = [shape.text for shape in top.shapes(layout.layer(10, 2)).each() if shape.is_text()]
    pin = [box for box in pin if any(text.string == "vss" and box.contains(text.trans.disp) for text in texts)][0]
    bus = max((shape for shape in metal3.each() if shape.bbox().contains(pin.center())), key=lambda shape: shape.bbox().width())
    box = bus.bbox()
    x = box.left + box.width() // 4
    notch = db.Box(x - 100, box.top - int(round(float(depth) / layout.dbu)), x + 100, box.top)
    print(f"edit: vss bus Metal3 {box}, notch {notch}")
    metal3.erase(bus)
    metal3.insert(db.Region(box) - db.Region(notch))
elif mode == "pin_notch":
    metal = top.shapes(layout.layer(int(layer), 0))
    metal2 = top.shapes(layout.layer(10, 0))
    pin = [shape.bbox() for shape in top.shapes(layout.layer(10, 2)).each() if shape.is_box()]
    texts = [shape.text for shape in top.shapes(layout.layer(10, 2)).each() if shape.is_text()]
    pin = [box for box in pin if any(text.string == net and box.contains(text.trans.disp) for text in texts)][0]
    bus = max((shape for shape in metal.each() if shape.bbox().contains(pin.center())), key=lambda shape: shape.bbox().width())
    box = bus.bbox()
    # The strips are the narrow Metal2 boxes that reach into the bus's Metal2
    wide = max((shape.bbox() for shape in metal2.each() if shape.bbox().contains(pin.center())), key=lambda box: box.width())
    strips = [shape.bbox() for shape in metal2.each() if shape.bbox().width() < 1000 and shape.bbox().touches(wide)
              and not shape.bbox().overlaps(pin)]
    nearest = min(strips, key=lambda strip: abs(strip.center().x - pin.center().x))
    x = (pin.right + nearest.left) // 2 if nearest.left >= pin.right else (nearest.right + pin.left) // 2
    notch = db.Box(x - 100, box.top - int(round(float(depth) / layout.dbu)), x + 100, box.top)
    print(f"edit: {net} bus {box} on layer {layer}, pin {pin}, nearest strip {nearest}, notch {notch}")
    metal.erase(bus)
    metal.insert(db.Region(box) - db.Region(notch))
layout.write(target)
"""


def kit_environment():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "klayout"
    return dict(os.environ, KLAYOUT_PATH=str(kit), PDK_ROOT=pdk_root, PDK="ihp-sg13g2")


def klayout():
    path = shutil.which("klayout")
    assert path, "klayout is not on PATH"
    return path


def check(gds, sizing=None):
    print(f"running the current density check on {gds} with {sizing or 'the sizing beside it'}")
    command = [sys.executable, "-m", "photank.pa.current_density", str(gds)] + ([str(sizing)] if sizing else [])
    result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    print(result.stdout)
    print(result.stderr)
    items = {}
    for line in result.stdout.splitlines():
        match = LINE.match(line)
        if match:
            items[match["name"]] = (match["text"], match["verdict"])
    margins = [line for line in result.stdout.splitlines() if line.startswith("current_density_margin = ")]
    return result, items, margins


def edit(folder, source, name, **settings):
    script = folder / "edit.py"
    script.write_text(EDIT)
    target = folder / name
    command = [klayout(), "-zz", "-r", str(script), "-rd", f"source={source}", "-rd", f"target={target}"]
    for key, value in settings.items():
        command += ["-rd", f"{key}={value}"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    return target


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("current_density")
    print(f"running photank size pa on {SPEC.name} in {folder}")
    command = [sys.executable, "-m", "photank.cli", "size", "pa", "--spec", str(SPEC), "--out", str(folder)]
    sized = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    assert sized.returncode == 0, sized.stderr
    gds = folder / "pa_vmcd.gds"
    print(f"running {SCRIPT.name}")
    laid = subprocess.run([klayout(), "-zz", "-r", str(SCRIPT), "-rd", f"sizing={folder / 'sizing.json'}",
                           "-rd", f"output={gds}"], env=kit_environment(), capture_output=True, text=True, timeout=600)
    print(laid.stdout)
    assert laid.returncode == 0, laid.stderr
    figures = dict(line.split(": ", 1)[1].split(" = ") for line in laid.stdout.splitlines() if " = " in line)
    result, items, margins = check(gds)
    return {"folder": folder, "gds": gds, "sizing": json.loads((folder / "sizing.json").read_text()),
            "figures": figures, "result": result, "items": items, "margins": margins}


def count(text):
    return int(text.split(" ", 1)[0])


def test_real_layout_meets_the_limits(drawn):
    assert drawn["result"].returncode == 0


def test_real_layout_reports_every_item(drawn):
    assert drawn["result"].returncode in (0, 1), drawn["result"].stderr
    names = set(drawn["items"])
    for switch, nets in (("MP", ("vdd", "drain")), ("MN", ("drain", "foot")), ("MF", ("foot", "vss"))):
        for net in nets:
            for level in ("cont", "via1"):
                assert f"{level} {switch} {net} strips" in names
            assert any(name.endswith(f" {switch} {net} strips") and name.startswith("metal") for name in names)
    for net in ("vdd", "drain", "foot", "vss"):
        assert any(name.endswith(f" {net} bus") and name.startswith("metal") for name in names), f"no {net} bus"

    # Where the MP strips run into the vdd bus on Metal2 alone, the bus's Metal3 hangs on the Via2 between
    if "metal2 MP vdd strips" in names:
        assert "via2 vdd bus" in names
    for name in (CS_VIAS, "via4 drain->cs", "topvia1 drain->cs", STRAP):
        assert name in names
    assert len(drawn["margins"]) == 1
    print(f"measured {drawn['margins'][0]}")
    margin, named = re.match(r"current_density_margin = (\S+) \((.+)\)$", drawn["margins"][0]).groups()
    assert float(margin) > 0
    assert named in names
    assert (drawn["items"][named][1] == "short") == (float(margin) < 1)


def test_via_need_matches_hand_calculation(drawn):
    # 20 mA through Via3 at 0.4 mA a via needs 50 vias
    text, _ = drawn["items"][CS_VIAS]
    need = math.ceil(20.0 / 0.4)
    print(f"{CS_VIAS}: {text}; 20 mA / 0.4 mA = {need} vias")
    assert need == 50
    assert f"need {need} at 20.00 mA" in text

    # An inner strip of MP carries two of its fingers' shares of 20 mA
    fingers = [device["ng"] for device in drawn["sizing"]["devices"] if device["name"] == "MP"][0]
    share = 20.0 * 2 / fingers
    text, _ = drawn["items"]["via1 MP vdd strips"]
    print(f"via1 MP vdd strips: {text}; {fingers} fingers, {share:.3f} mA a strip")
    assert f"at {share:.2f} mA" in text
    assert f"need {math.ceil(share / 0.4)} " in text

    # The bus is bus_width_um wide on Metal2 and on Metal3, at 2 mA/um on each
    width = float(drawn["figures"]["bus_width_um"])
    text, _ = drawn["items"]["metal2+metal3 vdd bus"]
    print(f"metal2+metal3 vdd bus: {text}; layout bus_width_um = {width}")
    assert text.startswith(f"{2 * width:.3f} um carries {2 * 2.0 * width:.2f} mA")


@pytest.mark.parametrize("keep", [49, 50, 51])
def test_cs_vias_just_past_the_need(drawn, tmp_path, keep):
    assert count(drawn["items"][CS_VIAS][0]) > 51
    gds = edit(tmp_path, drawn["gds"], "cut.gds", mode="via3", keep=keep)
    result, items, _ = check(gds, drawn["folder"] / "sizing.json")
    text, verdict = items[CS_VIAS]
    assert count(text) == keep
    if keep < 50:
        assert verdict == "short"
        assert result.returncode == 1
        assert CS_VIAS in result.stderr
    else:
        assert verdict == "ok"
        assert result.returncode in (0, 1)
        assert CS_VIAS not in result.stderr


@pytest.mark.parametrize("neck, verdict", [(1.33, "short"), (1.34, "ok")])
def test_cs_strap_just_past_the_need(drawn, tmp_path, neck, verdict):
    # 20 mA in TopMetal1 at 15 mA/um needs 1.333 um
    gds = edit(tmp_path, drawn["gds"], "neck.gds", mode="neck", neck=neck)
    result, items, _ = check(gds, drawn["folder"] / "sizing.json")
    text, found = items[STRAP]
    print(f"{STRAP}: {text}")
    assert text.startswith(f"{neck:.3f} um carries {15.0 * neck:.2f} mA")
    assert found == verdict
    if verdict == "short":
        assert result.returncode == 1
        assert STRAP in result.stderr
    else:
        assert result.returncode in (0, 1)
        assert STRAP not in result.stderr


def test_vdd_bus_just_past_the_need(drawn, tmp_path):
    # The real bus carries 2 x 5 um at 2 mA/um, exactly 20 mA; a 5 nm notch leaves it short
    name = "metal2+metal3 vdd bus"
    text, verdict = drawn["items"][name]
    assert text.startswith("10.000 um carries 20.00 mA") and verdict == "ok"
    gds = edit(tmp_path, drawn["gds"], "notch.gds", mode="notch", depth=0.005)
    result, items, _ = check(gds, drawn["folder"] / "sizing.json")
    text, verdict = items[name]
    print(f"{name}: {text}")
    assert text.startswith("9.995 um carries 19.99 mA")
    assert verdict == "short"
    assert result.returncode == 1
    assert name in result.stderr


def test_cs_without_topvia1_fails(drawn, tmp_path):
    gds = edit(tmp_path, drawn["gds"], "open.gds", mode="no_topvia1")
    result, items, margins = check(gds, drawn["folder"] / "sizing.json")
    assert result.returncode == 2
    assert "cap_cmim plates on drain" in result.stderr
    assert not margins


def test_missing_gds_fails(tmp_path):
    result, _, margins = check(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no such GDS file" in result.stderr
    assert not margins


def test_garbled_gds_fails(drawn, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(drawn["gds"].read_bytes()[:100000])
    result, _, margins = check(garbled, drawn["folder"] / "sizing.json")
    assert result.returncode == 2
    assert "cannot read" in result.stderr
    assert not margins


def test_real_layout_reports_the_cp_path(drawn):
    for name in CP_ITEMS:
        assert name in drawn["items"], f"no item {name}"
        print(f"{name}: {drawn['items'][name][0]}")
        assert drawn["items"][name][1] == "ok"


def test_cp_current_matches_hand_calculation(drawn):
    # The L-section lifts the drain's fundamental, 2 x 1.32 V / pi, by sqrt(R_L / R') at the load and
    # Cp takes omega Cp times that; each harmonic k from 3 to 11 drives k omega Lf alone
    network = drawn["sizing"]["network"]
    omega = 2 * math.pi * network["frequency_hz"]
    swing = 2 * 1.32 / math.pi * math.sqrt(network["load_ohm"] / network["presented_ohm"])
    fundamental = 1e3 * omega * network["cp_f"] * swing
    harmonics = sum(1e3 * 2 * 1.32 / (math.pi * k) / (k * omega * network["lf_h"]) for k in range(3, 13, 2))
    match = CARRIES.search(drawn["result"].stdout)
    assert match, "the check reports no Cp current"
    total, first = float(match["total"]), float(match["fundamental"])
    print(f"check {total} mA, {first} mA at the fundamental; hand {fundamental + harmonics:.2f} mA, "
          f"{fundamental:.2f} mA at the fundamental")
    assert first == pytest.approx(fundamental, rel=0.01)
    assert total == pytest.approx(fundamental + harmonics, rel=0.05)
    text, _ = drawn["items"][CP_VIAS]
    assert f"need {math.ceil(total / 0.4)} at {total:.2f} mA" in text


@pytest.mark.parametrize("case", ["one", "one_short", "at_need"])
def test_cp_vias_just_past_the_need(drawn, tmp_path, case):
    text, _ = drawn["items"][CP_VIAS]
    need = int(re.search(r"need (\d+) at", text).group(1))
    assert count(text) > need
    keep = {"one": 1, "one_short": need - 1, "at_need": need}[case]
    gds = edit(tmp_path, drawn["gds"], "cp.gds", mode="cp_via3", keep=keep)
    result, items, _ = check(gds, drawn["folder"] / "sizing.json")
    text, verdict = items[CP_VIAS]
    assert count(text) == keep
    if keep < need:
        assert verdict == "short"
        assert result.returncode == 1
        assert CP_VIAS in result.stderr
    else:
        assert verdict == "ok"
        assert result.returncode in (0, 1)
        assert CP_VIAS not in result.stderr


def test_vss_bus_via_share_follows_the_layer_widths(drawn, tmp_path):
    # The MF strips run into the vss bus on Metal2, so the Metal3 carries its share across Via2: half
    # of 20 mA with both layers 5 um wide, 4/9 of it with the Metal3 narrowed to 4 um
    text, _ = drawn["items"]["via2 vss bus"]
    assert "at 10.00 mA" in text
    gds = edit(tmp_path, drawn["gds"], "share.gds", mode="vss_metal3", depth=1.0)
    result, items, _ = check(gds, drawn["folder"] / "sizing.json")
    text, verdict = items["metal2+metal3 vss bus"]
    print(f"metal2+metal3 vss bus: {text}")
    assert text.startswith("9.000 um carries 18.00 mA") and verdict == "short"
    text, _ = items["via2 vss bus"]
    print(f"via2 vss bus: {text}; 20 mA x 4 / 9 = {20.0 * 4 / 9:.2f} mA")
    assert f"at {20.0 * 4 / 9:.2f} mA" in text
    assert result.returncode == 1


@pytest.mark.parametrize("layer", [10, 30], ids=["metal2", "metal3"])
@pytest.mark.parametrize("net", ["vdd", "vss"])
def test_bus_notch_between_pin_and_strips_fails(drawn, tmp_path, net, layer):
    # The current passes the pin, so a 5 nm notch between the pin and the nearest strip leaves the bus short
    name = f"metal2+metal3 {net} bus"
    gds = edit(tmp_path, drawn["gds"], "pin_notch.gds", mode="pin_notch", net=net, layer=layer, depth=0.005)
    result, items, _ = check(gds, drawn["folder"] / "sizing.json")
    text, verdict = items[name]
    print(f"{name}: {text}")
    assert text.startswith("9.995 um carries 19.99 mA")
    assert verdict == "short"
    assert result.returncode == 1
    assert name in result.stderr


def test_missing_sizing_fails(drawn, tmp_path):
    result, _, margins = check(drawn["gds"], tmp_path / "absent.json")
    assert result.returncode == 2
    assert "no such sizing file" in result.stderr
    assert not margins


@pytest.mark.parametrize("case", ["truncated", "no_cp"])
def test_garbled_sizing_fails(drawn, tmp_path, case):
    path = tmp_path / "sizing.json"
    if case == "truncated":
        path.write_text(json.dumps(drawn["sizing"])[:-200])
    else:
        data = json.loads(json.dumps(drawn["sizing"]))
        del data["network"]["cp_f"]
        path.write_text(json.dumps(data))
    result, _, margins = check(drawn["gds"], path)
    assert result.returncode == 2
    assert "not a sizing file" in result.stderr
    assert not margins


def test_least_margin_in_both_orders(capsys):
    wide = current_density.via_item("via3 wide", "via3", 100, 20.0)
    narrow = current_density.via_item("via4 narrow", "via4", 60, 20.0)
    print(f"margins {wide.margin:.3f} and {narrow.margin:.3f}")
    for items in ([wide, narrow], [narrow, wide]):
        assert current_density.least(items) is narrow
        short = current_density.report(items)
        assert short == []
        assert capsys.readouterr().out.splitlines()[-1] == "current_density_margin = 1.200 (via4 narrow)"


def test_item_just_past_its_limit():
    below = current_density.via_item("via3 below", "via3", 49, 20.0)
    at = current_density.via_item("via3 at", "via3", 50, 20.0)
    print(below.line())
    print(at.line())
    assert below.short and not at.short
    assert below.line() == "via3 below: 49 vias, need 50 at 20.00 mA: short"
    assert current_density.report([at, below]) == [below]


@pytest.mark.parametrize("layer, width, capacity", [
    ("metal1", 0.16, 0.36), ("metal1", 0.36, 0.36), ("metal1", 0.40, 0.40),
    ("metal2", 0.20, 0.6), ("metal2", 0.30, 0.6), ("metal2", 0.31, 0.62), ("metal5", 5.0, 10.0),
    ("topmetal1", 1.0, 15.0),
])
def test_line_capacity_follows_the_table(layer, width, capacity):
    assert current_density.line_capacity(layer, width) == pytest.approx(capacity)


def test_no_items_fails():
    with pytest.raises(current_density.CheckError):
        current_density.least([])
