"""Current density of the pa_vmcd high-current path"""

from __future__ import annotations

import json
import math
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass

# Maximum current densities, SG13G2 Process Specification Rev. 1.2, section 2.15 "Maximum Current
# Densities" (11 years at 105 C). A line from the minimum up to the narrow width carries the fixed
# current IMAX, a wider one JMAX per um of width; each contact or via carries its own limit.
LINE_LIMITS = {
    # layer: (minimum width um, narrow width um, IMAX mA, JMAX mA/um)
    "metal1": (0.16, 0.36, 0.36, 1.0),     # IMAXM1, JMAXM1
    "metal2": (0.20, 0.30, 0.6, 2.0),      # IMAXM2, JMAXM2
    "metal3": (0.20, 0.30, 0.6, 2.0),      # IMAXM3, JMAXM3
    "metal4": (0.20, 0.30, 0.6, 2.0),      # IMAXM4, JMAXM4
    "metal5": (0.20, 0.30, 0.6, 2.0),      # IMAXM5, JMAXM5
    "topmetal1": (0.0, 0.0, 0.0, 15.0),    # JMAXM6
}
VIA_LIMITS = {
    "cont": 0.3,                           # JMAXCNT, mA per contact
    "via1": 0.4,                           # JMAXVIA1, mA per via
    "via2": 0.4,                           # JMAXVIA2
    "via3": 0.4,                           # JMAXVIA3
    "via4": 0.4,                           # JMAXVIA4
    "topvia1": 1.4,                        # JMAXTVIA1
}

# The peak current that layout/pa_vmcd.py sizes vdd, the switches, drain, foot and vss for
PEAK_CURRENT = 20.0

# Cp's current is bounded from the drain's swing at the highest supply that sign-off runs (1.2 V
# and 10 %), summed over the odd harmonics through the 99th; the harmonics above it add under 0.1 mA
SUPPLY_MAX = 1.32
HIGHEST_HARMONIC = 99
NETWORK_KEYS = ("frequency_hz", "load_ohm", "lf_h", "cs_f", "cp_f")

STACK = ("metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4", "metal5", "topvia1", "topmetal1")
METALS = STACK[0::2]
VIAS = STACK[1::2]
BUS_METALS = ("metal2", "metal3", "metal4", "metal5")
STRIP_METALS = ("metal1", "metal2", "metal3", "metal4", "metal5")
GDS_LAYERS = {
    "activ": 1, "gatpoly": 5, "cont": 6, "metal1": 8, "via1": 19, "metal2": 10, "via2": 29, "metal3": 30,
    "via3": 49, "metal4": 50, "via4": 66, "metal5": 67, "topvia1": 125, "topmetal1": 126,
}
PIN_PURPOSE = 2
TEXT_PURPOSE = 25
TOLERANCE = 1e-9


class CheckError(Exception):
    """The check cannot run or cannot find a path it must check."""


def line_capacity(layer, width):
    """The current in mA that a line of this width may carry."""
    minimum, narrow, imax, jmax = LINE_LIMITS[layer]
    if minimum <= width <= narrow:
        return imax
    return jmax * width


def vias_needed(via, current):
    return math.ceil(current / VIA_LIMITS[via] - TOLERANCE)


@dataclass
class Item:
    name: str
    kind: str
    amount: float
    capacity: float
    need: float
    via: str = ""

    @property
    def margin(self):
        return self.capacity / self.need if self.need > 0 else math.inf

    @property
    def short(self):
        return self.margin < 1.0 - TOLERANCE

    def line(self):
        verdict = "short" if self.short else "ok"
        if self.kind == "via":
            noun = "contacts" if self.via == "cont" else "vias"
            return (f"{self.name}: {int(self.amount)} {noun}, need {vias_needed(self.via, self.need)} "
                    f"at {self.need:.2f} mA: {verdict}")
        return f"{self.name}: {self.amount:.3f} um carries {self.capacity:.2f} mA, need {self.need:.2f} mA: {verdict}"


def via_item(name, via, count, need):
    return Item(name, "via", count, count * VIA_LIMITS[via], need, via)


def wire_item(name, widths, need):
    capacity = sum(line_capacity(layer, width) for layer, width in widths)
    layers = "+".join(dict.fromkeys(layer for layer, _ in widths)) or "no metal"
    return Item(f"{layers} {name}", "wire", sum(width for _, width in widths), capacity, need)


def least(items):
    if not items:
        raise CheckError("no item to check")
    return min(items, key=lambda item: item.margin)


def report(items):
    """Print one line per item and the margin line; return the items that are short."""
    for item in items:
        print(item.line())
    worst = least(items)
    print(f"current_density_margin = {worst.margin:.3f} ({worst.name})")
    return [item for item in items if item.short]


class Drawing:
    """The flattened metal stack of the GDS, with its nets."""

    def __init__(self, path):
        import klayout.db as db

        self.db = db
        if not os.path.isfile(path):
            raise CheckError(f"{path}: no such GDS file")
        layout = db.Layout()
        try:
            layout.read(path)
        except Exception as error:
            raise CheckError(f"cannot read {path}: {error}") from None
        tops = layout.top_cells()
        if len(tops) != 1:
            raise CheckError(f"{path} holds {len(tops)} top cells, not one")
        self.layout = layout
        self.top = tops[0]
        self.dbu = layout.dbu
        self.regions = {name: self.flat(number, 0) for name, number in GDS_LAYERS.items()}

        # Nets over the metal stack, named by the top cell's own text and pin labels; the
        # device cells' pin labels name their terminals, not nets
        self.extractor = db.LayoutToNetlist(self.top.name, self.dbu)
        for name in STACK:
            self.extractor.register(self.regions[name], name)
            self.extractor.connect(self.regions[name])
        for lower, upper in zip(STACK, STACK[1:]):
            self.extractor.connect(self.regions[lower], self.regions[upper])
        for name in METALS:
            for purpose in (PIN_PURPOSE, TEXT_PURPOSE):
                labels = self.top.begin_shapes_rec(layout.layer(GDS_LAYERS[name], purpose))
                labels.max_depth = 0
                texts = db.Texts(labels)
                if not texts.is_empty():
                    self.extractor.register(texts, f"{name}_{purpose}")
                    self.extractor.connect(self.regions[name], texts)
        self.extractor.extract_netlist()
        self.circuit = self.extractor.netlist().circuit_by_name(self.top.name)
        self.cache = {}
        self.devices = self.read_devices()

    def flat(self, layer, purpose):
        return self.db.Region(self.top.begin_shapes_rec(self.layout.layer(layer, purpose))).merged()

    def net(self, name):
        net = self.circuit.net_by_name(name) if self.circuit else None
        if net is None:
            raise CheckError(f"no net labelled {name}")
        return net

    def shapes(self, net, layer):
        key = (net.cluster_id, layer)
        if key not in self.cache:
            self.cache[key] = self.extractor.shapes_of_net(net, self.regions[layer], True).merged()
        return self.cache[key]

    def probe(self, layer, point):
        return self.extractor.probe_net(self.regions[layer], point)

    def um(self, value):
        return value * self.dbu

    def pins(self, net):
        """The pin boxes of a net that the top cell draws on any metal, where the current enters, as
        (layer, box)."""
        found = []
        for name in METALS:
            for shape in self.top.shapes(self.layout.layer(GDS_LAYERS[name], PIN_PURPOSE)).each():
                if not (shape.is_box() or shape.is_polygon()):
                    continue
                box = shape.bbox()
                probed = self.probe(name, box.center())
                if probed is not None and probed.cluster_id == net.cluster_id:
                    found.append((name, box))
        return found

    def placed(self, cell, trans, layer):
        region = self.db.Region(cell.begin_shapes_rec(self.layout.layer(GDS_LAYERS[layer], 0)))
        return region.transformed(trans).merged()

    def read_devices(self):
        # Know the kit devices by their cell names, which the GDS keeps from the PCells
        devices = []
        for instance in self.top.each_inst():
            kind = instance.cell.name.split("$")[0]
            if kind not in ("nmos", "pmos", "cmim"):
                continue
            for trans in instance.cell_inst.each_cplx_trans():
                if kind == "cmim":
                    devices.append(Capacitor(self.placed(instance.cell, trans, "topmetal1"),
                                             self.placed(instance.cell, trans, "metal5")))
                    continue
                activ = self.placed(instance.cell, trans, "activ")
                gates = self.placed(instance.cell, trans, "gatpoly") & activ
                devices.append(Transistor(self, kind, activ, gates, self.placed(instance.cell, trans, "metal1")))
        return devices


class Transistor:
    """A kit MOS cell with its fingers and source and drain strips."""

    def __init__(self, drawing, kind, activ, gates, strips):
        self.kind = kind
        self.activ = activ.bbox()
        self.where = f"{drawing.um(self.activ.left):.2f}, {drawing.um(self.activ.bottom):.2f} um"
        self.gate_area = gates.area()
        self.fingers = sorted(polygon.bbox().center().x for polygon in gates.each())
        self.strips = []
        boxes = sorted((polygon.bbox() for polygon in strips.each()), key=lambda box: box.center().x)
        self.upright = all(box.height() > box.width() for box in boxes)
        for box in boxes:
            net = drawing.probe("metal1", box.center())
            self.strips.append((box.center().x, net))
        centres = [centre for centre, _ in self.strips]
        self.pitch = min((b - a for a, b in zip(centres, centres[1:])), default=0)
        self.nets = {net.cluster_id: net for _, net in self.strips if net is not None}

    def on(self, *nets):
        return {net.cluster_id for net in nets} == set(self.nets)

    def share(self, centre):
        # Each finger carries an equal part of the current into the strips on its two sides
        adjacent = sum(1 for finger in self.fingers if abs(finger - centre) < 0.75 * self.pitch)
        return PEAK_CURRENT * adjacent / len(self.fingers)


class Capacitor:
    """A kit MIM cell with its TopMetal1 top plate and Metal5 bottom plate."""

    def __init__(self, plate, bottom):
        self.plate = plate
        self.bottom = bottom


def widths_across(drawing, net, layers, box):
    """The pieces of a net's metal that a thin box crosses, as (layer, width in um)."""
    found = []
    cut = drawing.db.Region(box)
    for layer in layers:
        for polygon in (drawing.shapes(net, layer) & cut).each():
            area = polygon.area()
            thin = min(box.width(), box.height())
            found.append((layer, drawing.um(area / thin)))
    return found


def strip_items(drawing, device, label, net, net_label):
    """Contacts, vias and metal of each strip of one net, judged at the worst strip."""
    db = drawing.db
    half = device.pitch // 2
    activ = device.activ
    worst = {}
    side = None
    exits = []
    for centre, strip_net in device.strips:
        if strip_net is None or strip_net.cluster_id != net.cluster_id:
            continue
        left, right = centre - half, centre + half
        above = widths_across(drawing, net, STRIP_METALS, db.Box(left, activ.top, right, activ.top + 1))
        below = widths_across(drawing, net, STRIP_METALS, db.Box(left, activ.bottom - 1, right, activ.bottom))
        if above and below:
            raise CheckError(f"{label}: a {net_label} strip at x = {drawing.um(centre):.2f} um leaves the active "
                             f"area on both sides")
        if not above and not below:
            raise CheckError(f"{label}: a {net_label} strip at x = {drawing.um(centre):.2f} um leads to no bus")
        here = "up" if above else "down"
        if side not in (None, here):
            raise CheckError(f"{label}: the {net_label} strips leave the active area both up and down")
        side = here
        widths = above or below
        edge = activ.top if above else activ.bottom
        exits.append(db.Box(left, edge, right, edge + 1) if above else db.Box(left, edge - 1, right, edge))
        share = device.share(centre)
        items = [wire_item(f"{label} {net_label} strips", widths, share)]

        # Count the contacts and the vias on the device side of the exit
        window = db.Region(db.Box(left, activ.bottom, right, activ.top))
        total = sum(width for _, width in widths)
        contacts = drawing.regions["cont"].interacting(window).count()
        items.append(via_item(f"cont {label} {net_label} strips", "cont", contacts, share))
        for level, via in enumerate(VIAS[:4]):
            upper = sum(width for layer, width in widths if METALS.index(layer) > level)
            if upper <= 0:
                continue
            count = drawing.shapes(net, via).interacting(window).count()
            items.append(via_item(f"{via} {label} {net_label} strips", via, count, share * upper / total))
        for item in items:
            key = item.name.split(" ", 1)[0] if item.kind == "via" else "metal"
            if key not in worst or item.margin < worst[key].margin:
                worst[key] = item
    if not exits:
        raise CheckError(f"{label} has no strip on {net_label}")
    order = ["cont"] + list(VIAS) + ["metal"]
    return [worst[key] for key in order if key in worst], side, exits


def bus_polygons(drawing, net, exits):
    """The net's metal that the strips run into, and that metal with the metal stacked on it."""
    db = drawing.db
    seeds = db.Region()
    for box in exits:
        seeds.insert(box)
    fed = {layer: drawing.shapes(net, layer).interacting(seeds) for layer in BUS_METALS}
    touched = db.Region()
    for region in fed.values():
        touched += region
    touched.merge()
    stacked = {layer: (fed[layer] + drawing.shapes(net, layer).overlapping(touched)).merged() for layer in BUS_METALS}
    return fed, stacked


def narrowest(drawing, regions, name, axis, start, end, across, need=PEAK_CURRENT):
    """The least capacity over the lines across `axis` from start to end that cut the regions."""
    db = drawing.db
    positions = {start}
    for region in regions.values():
        for polygon in region.each():
            for point in polygon.each_point_hull():
                value = point.x if axis == "x" else point.y
                if start <= value < end:
                    positions.add(value)
    best = None
    for value in sorted(positions):
        if axis == "x":
            cut = db.Region(db.Box(value, across[0], value + 1, across[1]))
        else:
            cut = db.Region(db.Box(across[0], value, across[1], value + 1))
        widths = [(layer, drawing.um(polygon.area())) for layer, region in regions.items()
                  for polygon in (region & cut).each()]
        item = wire_item(name, widths, need)
        if best is None or item.capacity < best[0].capacity:
            best = (item, widths)
    return best


def bus_items(drawing, net, net_label, fed, stacked, side, edge, terminals, stub):
    """The narrowest cross-section of a bus between its outermost terminals, cut along x, and the
    vias that join the layers the strips run into to the other layers of that cross-section.

    The cut spans the rows from the switches' edge to the far side of the metal that the strips run
    into, so that metal the bus merely leads to, such as a capacitor plate beyond it, does not count.
    Metal narrower along x than `stub`, such as the strips, carries no current along the bus and is
    taken off first.
    """
    db = drawing.db
    low, high = min(terminals), max(terminals) + 1
    reach = db.Box()
    for region in fed.values():
        reach += region.bbox()
    if side == "down":
        window = db.Region(db.Box(low, reach.bottom, high, edge))
    else:
        window = db.Region(db.Box(low, edge, high, reach.top))
    clipped = {layer: (region & window).merged().sized(-(stub // 2), 0, 0).sized(stub // 2, 0, 0)
               for layer, region in stacked.items()}
    across = (window.bbox().bottom, window.bbox().top)
    item, widths = narrowest(drawing, clipped, f"{net_label} bus", "x", low, high, across)
    items = [item]

    # Share the current by width; what a layer off the strips carries crosses the vias between
    levels = {METALS.index(layer) for layer, width in widths}
    fed_levels = [METALS.index(layer) for layer, region in fed.items() if not region.is_empty()]
    total = sum(width for _, width in widths)
    if not levels or not fed_levels or total <= 0:
        return items
    for level in list(range(min(levels), min(fed_levels))) + list(range(max(fed_levels), max(levels))):
        beyond = level >= max(fed_levels)
        share = sum(width for layer, width in widths if (METALS.index(layer) > level) == beyond)
        via = VIAS[level]
        joining = drawing.shapes(net, via).interacting(clipped[METALS[level]]).interacting(clipped[METALS[level + 1]])
        items.append(via_item(f"{via} {net_label} bus", via, joining.count(), PEAK_CURRENT * share / total))
    return items


def upper_component(drawing, net, seed, level, seed_layer="topmetal1"):
    """The net's metal above via level `level` that the seed on `seed_layer` reaches without crossing
    that level."""
    metals = METALS[level + 1:]
    vias = VIAS[level + 1:]
    found = {layer: drawing.db.Region() for layer in metals}
    found[seed_layer] = drawing.shapes(net, seed_layer).interacting(seed)
    while True:
        before = sum(region.count() for region in found.values())
        for index, via in enumerate(vias):
            lower, upper = metals[index], metals[index + 1]
            vias_here = drawing.shapes(net, via)
            joining = vias_here.interacting(found[lower]) + vias_here.interacting(found[upper])
            found[lower] = (found[lower] + drawing.shapes(net, lower).interacting(joining)).merged()
            found[upper] = (found[upper] + drawing.shapes(net, upper).interacting(joining)).merged()
        if sum(region.count() for region in found.values()) == before:
            return found


def strap_item(drawing, net, layer, plate, array, name, need):
    """The narrowest cross-section of a plate's strap on `layer` across the gap between the plate and
    the via array that takes the strap to the other layers."""
    metal = drawing.shapes(net, layer).interacting(plate)
    edge = plate.bbox()
    area = metal.bbox()
    if array.bottom >= edge.top:
        gap = ("y", edge.top, array.bottom)
    elif array.top <= edge.bottom:
        gap = ("y", array.top, edge.bottom)
    elif array.left >= edge.right:
        gap = ("x", edge.right, array.left)
    elif array.right <= edge.left:
        gap = ("x", array.right, edge.left)
    else:
        return None
    axis, start, end = gap
    across = (area.left, area.right) if axis == "y" else (area.bottom, area.top)
    return narrowest(drawing, {layer: metal}, name, axis, start, end, across, need)[0]


def capacitor_items(drawing, drain, bus):
    """The vias from the drain bus up to the Cs plate, and the TopMetal1 strap to the plate."""
    plates = []
    for device in drawing.devices:
        if isinstance(device, Capacitor) and not device.plate.is_empty():
            probed = drawing.probe("topmetal1", device.plate.bbox().center())
            if probed is not None and probed.cluster_id == drain.cluster_id:
                plates.append(device.plate)
    if len(plates) != 1:
        raise CheckError(f"found {len(plates)} cap_cmim plates on drain, expected the one of Cs")
    plate = plates[0]
    box = plate.bbox()
    print(f"current_density: Cs plate at {drawing.um(box.left):.2f}, {drawing.um(box.bottom):.2f} um, "
          f"{drawing.um(box.width()):.2f} x {drawing.um(box.height()):.2f} um")

    # Walk down from the plate; a via level that the bus itself reaches over is no crossing
    vias = []
    stack = None
    array = None
    for level in range(len(VIAS) - 1, -1, -1):
        reached = upper_component(drawing, drain, plate, level)
        if any(not (reached[layer] & bus[layer]).is_empty() for layer in BUS_METALS if layer in reached):
            break
        via = VIAS[level]
        crossing = drawing.shapes(drain, via).interacting(reached[METALS[level + 1]]).interacting(
            drawing.shapes(drain, METALS[level]))
        vias.insert(0, via_item(f"{via} drain->cs", via, crossing.count(), PEAK_CURRENT))
        stack = crossing.bbox()
        if via == "topvia1":
            array = stack
    if stack is None:
        raise CheckError("the drain bus reaches the Cs plate without a via")
    strap = strap_item(drawing, drain, "topmetal1", plate, array, "drain->cs strap", PEAK_CURRENT) \
        if array is not None else None
    return vias + ([strap] if strap else []), stack


def read_network(path):
    """The output network that the sizing file gives."""
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such sizing file")
    try:
        with open(path) as handle:
            network = json.load(handle)["network"]
        values = {key: float(network[key]) for key in NETWORK_KEYS}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CheckError(f"{path}: not a sizing file ({type(error).__name__}: {error})") from None
    for key, value in values.items():
        if not value > 0:
            raise CheckError(f"{path}: network {key} = {value:g} is not positive")
    return values


def shunt_current(network):
    """The peak current in mA that Cp carries, and the part of it at the fundamental.

    Take the drain as a square wave from vss to the highest supply, with lossless switches and
    inductor, so that no corner drives more. Each odd harmonic of that wave drives the series
    branch, Lf and Cs, into the load in parallel with Cp, and Cp carries the output voltage across
    its own reactance: the reactive part of the fundamental and most of every harmonic, since Cp's
    reactance at the harmonics lies under the load. The peaks of the harmonics are added as if they
    met in phase.
    """
    total = 0.0
    fundamental = 0.0
    for harmonic in range(1, HIGHEST_HARMONIC + 1, 2):
        omega = 2 * math.pi * network["frequency_hz"] * harmonic
        drive = 2 * SUPPLY_MAX / (math.pi * harmonic)
        output = network["load_ohm"] / (1 + 1j * omega * network["cp_f"] * network["load_ohm"])
        series = 1j * (omega * network["lf_h"] - 1 / (omega * network["cs_f"]))
        current = 1e3 * abs(drive / (series + output) * output) * omega * network["cp_f"]
        total += current
        if harmonic == 1:
            fundamental = current
    return total, fundamental


def shunt_items(drawing, vss, pins, current):
    """The path from Cp's Metal5 bottom plate to the vss pin: the strap to the via stack, each via
    level down to the pin's layer between the stack and the pin, and the bus from the stack to the pin.

    The bus from the stack to the pin also carries the switches' return, which the vss bus item holds
    to the peak current on its own; the two currents are judged apart, not added.
    """
    db = drawing.db
    rfout = drawing.net("rfout")
    plates = []
    for device in drawing.devices:
        if isinstance(device, Capacitor) and not device.plate.is_empty():
            probed = drawing.probe("topmetal1", device.plate.bbox().center())
            if probed is not None and probed.cluster_id == rfout.cluster_id:
                plates.append(device)
    if len(plates) != 1:
        raise CheckError(f"found {len(plates)} cap_cmim plates on rfout, expected the one of Cp")
    bottom = plates[0].bottom
    probed = drawing.probe("metal5", bottom.bbox().center()) if not bottom.is_empty() else None
    if probed is None or probed.cluster_id != vss.cluster_id:
        raise CheckError("the bottom plate of Cp is not on vss")
    box = bottom.bbox()
    print(f"current_density: Cp plate at {drawing.um(box.left):.2f}, {drawing.um(box.bottom):.2f} um, "
          f"{drawing.um(box.width()):.2f} x {drawing.um(box.height()):.2f} um")

    # Take the pin nearest the plate, where the current leaves
    pin_layer, pin = min(pins, key=lambda found: abs(found[1].center().x - box.center().x))
    low = min(box.left, pin.left)
    high = max(box.right, pin.right)
    window = db.Region(db.Box(low, -10 ** 9, high, 10 ** 9))

    # Walk down from the plate until the metal reached holds the pin
    items = []
    top = METALS.index("metal5") - 1
    for level in range(top, -1, -1):
        reached = upper_component(drawing, vss, bottom, level, "metal5")
        if pin_layer in reached and not reached[pin_layer].interacting(db.Region(pin)).is_empty():
            break
        via = VIAS[level]
        crossing = drawing.shapes(vss, via).interacting(reached[METALS[level + 1]]).interacting(
            drawing.shapes(vss, METALS[level])) & window
        items.insert(0, via_item(f"{via} cp->vss", via, crossing.count(), current))
        if level == top:
            stack = crossing.bbox()
    if not items:
        raise CheckError("the bottom plate of Cp reaches the vss pin without a via")
    if stack.empty():
        raise CheckError(f"no {VIAS[top]} joins the bottom plate of Cp to the metal under it")
    strap = strap_item(drawing, vss, "metal5", bottom, stack, "cp->vss strap", current)
    if strap is not None:
        items.append(strap)

    # The bus from the stack's edge nearer the pin to the pin carries the whole current
    if pin.left >= stack.right:
        start, end = stack.right, pin.left
    elif pin.right <= stack.left:
        start, end = pin.right, stack.left
    else:
        return items
    rows = db.Region(db.Box(start, min(stack.bottom, pin.bottom), end, max(stack.top, pin.top)))
    regions = {layer: (drawing.shapes(vss, layer) & rows).merged() for layer in BUS_METALS}
    across = (rows.bbox().bottom, rows.bbox().top)
    items.append(narrowest(drawing, regions, "cp->vss bus", "x", start, end, across, current)[0])
    return items


def largest(devices, label, kind, test, what):
    found = [device for device in devices if isinstance(device, Transistor) and device.kind == kind and test(device)]
    if not found:
        raise CheckError(f"no {kind} switch {what}")
    device = max(found, key=lambda device: device.gate_area)
    if not device.upright:
        raise CheckError(f"{label}, the {kind} at {device.where}, has strips that do not run along y")
    print(f"current_density: {label} is the {kind} at {device.where} with {len(device.fingers)} fingers")
    return device


def measure(path, sizing_path):
    """All items of the path from vdd through MP, drain, MN, foot and MF to vss, drain to Cs, and Cp to
    the vss pin."""
    drawing = Drawing(path)
    network = read_network(sizing_path)
    vdd, drain, vss = drawing.net("vdd"), drawing.net("drain"), drawing.net("vss")
    devices = drawing.devices

    # Find the switches: the largest device on each pair of nets carries the current
    mp = largest(devices, "MP", "pmos", lambda device: device.on(vdd, drain), "between vdd and drain")
    mn = largest(devices, "MN", "nmos", lambda device: drain.cluster_id in device.nets and len(device.nets) == 2
                 and not {vdd.cluster_id, vss.cluster_id} & set(device.nets), "between drain and a foot net")
    foot = [net for key, net in mn.nets.items() if key != drain.cluster_id][0]
    mf = largest(devices, "MF", "nmos", lambda device: device.on(foot, vss), "between foot and vss")

    items = []
    sides = {}
    for label, device, nets in (("MP", mp, ((vdd, "vdd"), (drain, "drain"))),
                                ("MN", mn, ((drain, "drain"), (foot, "foot"))),
                                ("MF", mf, ((foot, "foot"), (vss, "vss")))):
        for net, net_label in nets:
            found, side, exits = strip_items(drawing, device, label, net, net_label)
            items += found
            record = sides.setdefault(net_label, {"net": net, "sides": set(), "exits": [], "devices": []})
            record["sides"].add(side)
            record["exits"] += exits
            record["devices"].append(device)

    # Buses, with the Cs stack and the pins as terminals besides the strips
    cs_items = []
    cp_items = []
    for net_label in ("vdd", "drain", "foot", "vss"):
        record = sides[net_label]
        if len(record["sides"]) != 1:
            raise CheckError(f"the {net_label} strips leave their switches on opposite sides; no bus joins them")
        side = record["sides"].pop()
        net = record["net"]
        fed, stacked = bus_polygons(drawing, net, record["exits"])
        terminals = [box.center().x for box in record["exits"]]
        if net_label in ("vdd", "vss"):
            pins = drawing.pins(net)
            if not pins:
                raise CheckError(f"no pin on {net_label}")
            terminals += [box.center().x for _, box in pins]
        if net_label == "vss":
            current, fundamental = shunt_current(network)
            print(f"current_density: Cp carries {current:.2f} mA peak at {SUPPLY_MAX:g} V, "
                  f"{fundamental:.2f} mA of it at the fundamental")
            cp_items = shunt_items(drawing, net, pins, current)
        if net_label == "drain":
            cs_items, stack = capacitor_items(drawing, drain, fed)
            terminals.append(stack.center().x)
        edges = [device.activ.bottom if side == "down" else device.activ.top for device in record["devices"]]
        edge = min(edges) if side == "down" else max(edges)
        stub = max(device.pitch for device in record["devices"])
        items += bus_items(drawing, net, net_label, fed, stacked, side, edge, terminals, stub)
    return items + cs_items + cp_items


def run_in_klayout(path, sizing_path):
    # Run this file in KLayout's own Python, which has the klayout module
    klayout = shutil.which("klayout")
    if klayout is None:
        print("current_density: this Python has no klayout module and klayout is not on PATH", file=sys.stderr)
        return 2
    result = subprocess.run([klayout, "-zz", "-r", os.path.abspath(__file__), "-rd", f"gds={path}",
                             "-rd", f"sizing={sizing_path}"])
    return result.returncode


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) not in (1, 2):
        print("usage: python3 -m photank.pa.current_density GDS [SIZING]  (SIZING defaults to sizing.json "
              "beside the GDS)", file=sys.stderr)
        return 2
    path = os.path.abspath(arguments[0])
    sizing_path = os.path.abspath(arguments[1] if len(arguments) == 2
                                  else os.path.join(os.path.dirname(path), "sizing.json"))
    try:
        import klayout.db  # noqa: F401
    except ImportError:
        return run_in_klayout(path, sizing_path)
    print(f"current_density: {path} at {PEAK_CURRENT:g} mA peak, Cp from {sizing_path}")
    try:
        items = measure(path, sizing_path)
        short = report(items)
    except CheckError as error:
        print(f"current_density: {error}", file=sys.stderr)
        return 2
    if short:
        print(f"current_density: {len(short)} short: {', '.join(item.name for item in short)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main([globals()["gds"], globals()["sizing"]] if "gds" in globals() else None))
