# pa_vmcd macro layout
import json
import math
import os
import sys

import klayout.db as db

# Design rules (um), SG13G2 layout rules
GRID = 0.005
ACTIV_SPACING = 0.21                 # Act.b
GATPOLY_SPACING = 0.18               # Gat.b
GATPOLY_ACTIV_SPACING = 0.07         # Gat.d
GATPOLY_ENDCAP = 0.18                # Gat.c
CONT_SIZE = 0.16                     # Cnt.a
CONT_POLY_ENCLOSURE = 0.07           # Cnt.d
METAL1_WIDTH = 0.16                  # M1.a
METAL1_SPACING = 0.18                # M1.b
METAL1_CONT_ENDCAP = 0.05            # M1.c1
METAL1_MIN_AREA = 0.09               # M1.d
METALN_WIDTH = 0.20                  # M2.a .. M5.a
METALN_SPACING = 0.21                # M2.b .. M5.b
TRACK_SPACING = METALN_SPACING       # M3.b, between the predriver channel's tracks
METALN_WIDE_SPACING = 0.24           # M2.e .. M5.e
WIDE_LINE = 0.39                     # M2.e .. M5.e width threshold
METAL_HUGE_SPACING = 0.60            # M1.f, M2.f .. M5.f
METALN_MIN_AREA = 0.144              # M2.d .. M5.d
VIA_SIZE = 0.19                      # V1.a, V2.a .. V4.a
VIA_SPACING = 0.22                   # V1.b, V2.b .. V4.b
VIA_ARRAY_SPACING = 0.29             # V1.b1, V2.b1 .. V4.b1
VIA_ENDCAP = 0.05                    # V1.c1, V2.c1 .. V4.c1
VIA1_METAL1_ENCLOSURE = 0.01         # V1.c
VIAN_ENCLOSURE = 0.005               # V2.c .. V4.c, Metal2 .. Metal5 around a via
TOPVIA1_SIZE = 0.42                  # TV1.a
TOPVIA1_SPACING = 0.42               # TV1.b
TOPVIA1_TOPMETAL1_ENCLOSURE = 0.42   # TV1.d
MIM_METAL5_ENCLOSURE = 0.60          # MIM.c
NWELL_TIE_ENCLOSURE = 0.24           # NW.e
NWELL_PTAP_SPACING = 0.24            # NW.f
NBULAY_NACTIV_SPACING = 1.00         # NBL.e
NBULAY_PACTIV_SPACING = 0.50         # NBL.f
NTAP_WIDTH = 1.00                    # NBL.a, the nBuLay that ntap1 draws
PSD_SPACING = 0.31                   # pSD.b
PSD_PACTIV_ENCLOSURE = 0.18          # pSD.c
PSD_PTAP_ENCLOSURE = 0.03            # pSD.c1
SLIT_FREE_WIDTH = 30.0               # Slt.c

# The kit's MOS PCells draw no contacts on a finger under this width that is off the 10 nm grid
PCELL_FINGER_LIMIT = 0.3

# Electromigration, SG13G2 process specification table 2.15 (11 years at 105 C)
JMAX_METAL1 = 1.0                    # mA/um, JMAXM1
JMAX_METALN = 2.0                    # mA/um, JMAXM2 .. JMAXM5
PEAK_CURRENT = 20.0                  # mA through vdd, the switches, drain and vss
POWERDOWN_NET = "pd"
POWERDOWN_BAR = "pdb"

# The gate net of each output-stage device by its role in the design. The switches take the
# predriver's gate nets; the footer MF and the pull-up MU take pdb, which keeps MF on and MU off
# while the PA runs and turns MU on to hold drain at vdd in power-down.
OUTPUT_ROLES = {
    "MP": ("PMOS switch", "gate_p"),
    "MN": ("NMOS switch", "gate_n"),
    "MF": ("footer", POWERDOWN_BAR),
    "MU": ("power-down pull-up", POWERDOWN_BAR),
}
SLEEPER_WIDTH = 20.0

# Hold every switch strip and bus to these limits at the peak current, not the mean. Each
# strip is narrow and climbs only as high as its current needs, because the strips of one
# device alternate between two nets and their sidewalls make most of the drain capacitance.
STRIP_METAL1_WIDTH = VIA_SIZE + 2 * VIA1_METAL1_ENCLOSURE
STRIP_METALN_WIDTH = max(METALN_WIDTH, VIA_SIZE + 2 * VIAN_ENCLOSURE)
STRIP_LAYERS = ("Metal2", "Metal3", "Metal4")
BUS_LAYERS = ("Metal2", "Metal3")
BUS_WIDTH = math.ceil(PEAK_CURRENT / (JMAX_METALN * len(BUS_LAYERS)))

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1")
PIN_PURPOSE = 2
TEXT_PURPOSE = 25

# Floorplan (um)
STRIP = VIA_SIZE + 2 * VIA_ENDCAP
ISLAND_LENGTH = math.ceil(METALN_MIN_AREA / STRIP / GRID) * GRID + 0.05
PAD_LENGTH = math.ceil(max(STRIP, METAL1_MIN_AREA / STRIP) / GRID + 1) * GRID
POLY_OVERLAP = 0.05
RING_WIDTH = NTAP_WIDTH
RAIL_WIDTH = 2 * NTAP_WIDTH
RAIL_OVERLAP = 0.4
RAIL_INSET = 0.2
BRIDGE_INSET = 0.25
RING_GAP = 0.6
ROW_GAP = 0.7
BAR_GAP = 0.4
CHANNEL_MARGIN = 0.3
TIER_GAP = 1.0
DEVICE_GAP = 0.6
COLUMN_WIDTH = 1.0
COLUMN_GAP = METAL_HUGE_SPACING + 0.3
SWITCH_GAP = METAL_HUGE_SPACING + 0.6
GATE_LINE = 0.31
CAP_FLOOR = 2.0
TRUNK_WIDTH = 0.5
TRUNK_CLEARANCE = 0.5
STRAP_WIDTH = 2.0
STRAP_SPACING = 1.0
STRAP_COUNT = 4
STRAP_ZONE = STRAP_COUNT * STRAP_WIDTH + (STRAP_COUNT - 1) * STRAP_SPACING + 1.0
VIRTUAL_RAIL_WIDTH = RAIL_WIDTH
VIRTUAL_RAIL_GAP = METAL_HUGE_SPACING
LOCAL_BAR_WIDTH = 2.0
LOCAL_BAR_LAYERS = ("Metal2", "Metal3")
THROUGH_LAYERS = ("Metal2", "Metal3")
DECAP_GAP = 1.5
DECAP_TAB = 3.0
LANDING = 1.7                        # TM1.a 1.64 and a TopVia1 with TV1.d on each side
FOOT_GAP = 0.6

# Gates at least this long lie under the resistor bank (NMOS) or after the capacitors (PMOS), so
# that they do not stretch the signal rows
LONG_GATE_LENGTH = 1.0
LOWER_BUSES = ("drain", "vss")
UPPER_BUSES = ("vdd", "foot")
SUPPLIES = ("vss", "vdd_drv", "vdd")
TRUE_RAILS = {"nmos": "vss", "pmos": "vdd_drv"}
RAILS_GROUP = "rails"
FRONT_END_GROUP = "front_end"
GROUP_ORDER = ("predriver", "powerdown", "rails", "front_end")
CELL = "pa_vmcd"


def fail(message):
    sys.stderr.write(f"pa_vmcd layout: {message}\n")
    sys.exit(1)


def snap(value):
    return round(value / GRID) * GRID


def snap_up(value):
    return math.ceil(round(value / GRID, 6)) * GRID


def overlaps(low, high, spans):
    return [span for span in spans if low < span[1] - 1e-6 and high > span[0] + 1e-6]


def um(value):
    return f"{round(value, 4):g}u"


# Sizing input
def load_sizing(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        fail(f"cannot read sizing file {path}: {error.strerror}")
    except json.JSONDecodeError as error:
        fail(f"{path} is not valid JSON: {error}")
    try:
        ports = [str(port) for port in data["ports"]]
        devices = {}
        for entry in data["devices"]:
            device = {
                "name": str(entry["name"]), "kind": str(entry["kind"]), "group": str(entry["group"]),
                "pins": {str(key): str(value) for key, value in entry["pins"].items()},
                "w": float(entry["w_um"]), "l": float(entry["l_um"]), "ng": int(entry["ng"]),
            }
            if device["kind"] not in ("nmos", "pmos", "cmim", "rppd"):
                fail(f"{path}: device {device['name']} has unknown kind {device['kind']}")
            if device["w"] <= 0 or device["l"] <= 0 or device["ng"] < 1:
                fail(f"{path}: device {device['name']} has a size that is not positive")
            devices[device["name"]] = device
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        fail(f"{path}: garbled sizing ({type(error).__name__}: {error})")
    for name in ("in", "pd", "lx", "rfout", "vdd", "vdd_drv", "vss"):
        if name not in ports:
            fail(f"{path}: port {name} is missing")
    for device in devices.values():
        if device["kind"] in ("nmos", "pmos"):
            finger = device["w"] / device["ng"]
            on_grid = abs(finger * 100 - round(finger * 100)) < 1e-6
            if finger < PCELL_FINGER_LIMIT and not on_grid:
                fail(f"{device['name']}: finger width {finger:.4f} um is under {PCELL_FINGER_LIMIT} um "
                     f"and off the 10 nm grid")
    check_output_gates(path, devices)
    check_bias_chains(path, devices.values())
    return ports, devices


def check_output_gates(path, devices):
    # Check that each output-stage device has the gate net of its role, which the predriver or the
    # power-down inverter drives and which the labels and wire figures name
    for device in devices.values():
        if device["group"] != "output":
            continue
        name = device["name"]
        if name not in OUTPUT_ROLES:
            fail(f"{path}: device {name} of the output group has no role in the design, which holds "
                 f"{', '.join(OUTPUT_ROLES)}")
        role, net = OUTPUT_ROLES[name]
        gate = device["pins"].get("g")
        if gate is None:
            fail(f"{path}: device {name} has no gate pin g")
        if gate != net:
            fail(f"{path}: device {name}, the {role}, has its gate pin g on {gate}; it must be on {net}")


def check_bias_chains(path, entries):
    # Take the rule from the sizing module of this same tree, so that a sizing.json edited by hand
    # meets the check that photank size pa applies
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    sys.path.insert(0, root)
    try:
        from photank.pa.sizing import Device as SizedDevice
        from photank.pa.sizing import check_bias_chains as check
    except ImportError as error:
        fail(f"cannot import the sizing rules from {root}: {error}")
    parts = [SizedDevice(entry["name"], entry["kind"], entry["group"], entry["pins"], entry["w"], entry["l"],
                         entry["ng"]) for entry in entries]
    try:
        check(parts)
    except ValueError as error:
        fail(f"{path}: {error}")


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {}
        for name, (layer, datatype) in LAYERS.items():
            self.index[name] = layout.layer(layer, datatype)

    def dbu(self, value):
        return int(round(snap(value) / self.layout.dbu))

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        shape = db.Box(self.dbu(x1), self.dbu(y1), self.dbu(x2), self.dbu(y2))
        if shape.width() > 0 and shape.height() > 0:
            self.cell.shapes(self.index[layer]).insert(shape)

    def vias(self, via, x1, y1, x2, y2):
        # Fill the box with a centred via array, endcap enclosure on every side
        if via == "TopVia1":
            size, space, margin = TOPVIA1_SIZE, TOPVIA1_SPACING, TOPVIA1_TOPMETAL1_ENCLOSURE
        else:
            size, space, margin = VIA_SIZE, VIA_ARRAY_SPACING, VIA_ENDCAP
        width, height = abs(x2 - x1) - 2 * margin, abs(y2 - y1) - 2 * margin
        columns = max(0, int((width + space) / (size + space) + 1e-6))
        rows = max(0, int((height + space) / (size + space) + 1e-6))
        if rows <= 3 or columns <= 3:
            space = VIA_SPACING if via != "TopVia1" else TOPVIA1_SPACING
            columns = max(0, int((width + space) / (size + space) + 1e-6))
            rows = max(0, int((height + space) / (size + space) + 1e-6))
            if rows > 3 and columns > 3:
                space = VIA_ARRAY_SPACING
                columns = max(0, int((width + space) / (size + space) + 1e-6))
                rows = max(0, int((height + space) / (size + space) + 1e-6))
        if rows == 0 or columns == 0:
            raise ValueError(f"no room for {via} in {x1:.3f},{y1:.3f} {x2:.3f},{y2:.3f}")
        used_x = columns * size + (columns - 1) * space
        used_y = rows * size + (rows - 1) * space
        start_x = snap(min(x1, x2) + (abs(x2 - x1) - used_x) / 2)
        start_y = snap(min(y1, y2) + (abs(y2 - y1) - used_y) / 2)
        for column in range(columns):
            for row in range(rows):
                x = start_x + column * (size + space)
                y = start_y + row * (size + space)
                self.box(via, x, y, x + size, y + size)
        return rows * columns

    def via_column(self, via, x, y1, y2):
        # One via wide, endcap enclosure at both ends, for the narrow switch strips
        count = int((y2 - y1 - 2 * VIA_ENDCAP + VIA_SPACING) / (VIA_SIZE + VIA_SPACING) + 1e-6)
        if count < 1:
            raise ValueError(f"no room for {via} at {x:.3f} between {y1:.3f} and {y2:.3f}")
        used = count * VIA_SIZE + (count - 1) * VIA_SPACING
        start = snap(y1 + (y2 - y1 - used) / 2)
        left = snap(x - VIA_SIZE / 2)
        for index in range(count):
            y = start + index * (VIA_SIZE + VIA_SPACING)
            self.box(via, left, y, left + VIA_SIZE, y + VIA_SIZE)

    def stack(self, x1, y1, x2, y2, bottom, top):
        low, high = METALS.index(bottom), METALS.index(top)
        for level in range(low, high + 1):
            self.box(METALS[level], x1, y1, x2, y2)
        for level in range(low, high):
            self.vias(VIAS[level], x1, y1, x2, y2)

    def label(self, metal, net, x1, y1, x2, y2, pin):
        layer, _ = LAYERS[metal]
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        text = db.Text(net, db.Trans(self.dbu((x1 + x2) / 2), self.dbu((y1 + y2) / 2)))
        text.size = self.dbu(0.3)
        self.cell.shapes(self.layout.layer(layer, TEXT_PURPOSE)).insert(text)
        if pin:
            shape = db.Box(self.dbu(x1), self.dbu(y1), self.dbu(x2), self.dbu(y2))
            self.cell.shapes(self.layout.layer(layer, PIN_PURPOSE)).insert(shape)
            self.cell.shapes(self.layout.layer(layer, PIN_PURPOSE)).insert(text)

    def place(self, pcell, x, y, rotation=0):
        trans = db.Trans(rotation, False, self.dbu(x), self.dbu(y))
        self.cell.insert(db.CellInstArray(pcell.cell_index(), trans))


class Device:
    """A kit PCell variant with the geometry read back from its shapes."""

    def __init__(self, canvas, spec):
        self.spec = spec
        self.name = spec["name"]
        self.kind = spec["kind"]
        self.pins = spec["pins"]
        layout = canvas.layout
        if self.kind in ("nmos", "pmos"):
            params = {"w": um(spec["w"]), "l": um(spec["l"]), "ng": str(spec["ng"])}
        else:
            params = {"w": um(spec["w"]), "l": um(spec["l"])}
        self.pcell = layout.create_cell(self.kind, "SG13_dev", params)
        if self.pcell is None:
            fail(f"the kit PCell {self.kind} is not available; set KLAYOUT_PATH to the kit's klayout folder")
        self.bbox = self.shape_box(canvas, None)
        if self.kind in ("nmos", "pmos"):
            self.active = self.shape_box(canvas, "Activ")
            strips = set()
            for box in self.boxes(canvas, "Metal1"):
                strips.add(((box.left + box.right) / 2 * layout.dbu))
            self.strips = sorted(strips)
            self.fingers = sorted({(box.left + box.right) / 2 * layout.dbu
                                   for box in self.boxes(canvas, "GatPoly")})
            self.finger = self.active.height()
        if self.kind == "cmim":
            self.plate = self.shape_box(canvas, "TopMetal1")
        if self.kind == "rppd":
            dbu = layout.dbu
            self.pads = [db.DBox(box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)
                         for box in self.boxes(canvas, "Metal1")]

    def split(self, canvas, fingers):
        finger = self.spec["w"] / self.spec["ng"]
        parts = []
        for index, count in enumerate((fingers, self.spec["ng"] - fingers)):
            spec = dict(self.spec, name=f"{self.name}.{index}", w=round(finger * count, 4), ng=count)
            parts.append(Device(canvas, spec))
        return parts

    def boxes(self, canvas, layer):
        result = []
        iterator = self.pcell.begin_shapes_rec(canvas.index[layer])
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                result.append(shape.bbox().transformed(iterator.trans()))
            iterator.next()
        return result

    def shape_box(self, canvas, layer):
        dbu = canvas.layout.dbu
        if layer is None:
            box = self.pcell.bbox()
        else:
            box = db.Box()
            for item in self.boxes(canvas, layer):
                box += item
        return db.DBox(box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)


def strip_net(device, index):
    return device.pins["s"] if index % 2 == 0 else device.pins["d"]


class DryCanvas:
    """Stands in for the canvas while the channel pins are counted, before the rows have their height."""

    def place(self, *args, **kwargs):
        pass

    def box(self, *args, **kwargs):
        pass

    def vias(self, *args, **kwargs):
        return 1


class Channel:
    """Metal3 tracks between an NMOS row (stubs on Metal2) and a PMOS row (stubs on Metal4)."""

    def __init__(self, widths):
        self.pins = []
        self.widths = widths

    def add(self, net, x, y, side, width=STRIP):
        self.pins.append({"net": net, "x": x, "y": y, "side": side, "width": width})

    def nets(self):
        return {pin["net"] for pin in self.pins}

    def assign(self, bottom):
        # Left-edge packing: nets whose spans do not meet share a track
        spans = {}
        for pin in self.pins:
            low, high = spans.get(pin["net"], (math.inf, -math.inf))
            spans[pin["net"]] = (min(low, pin["x"] - pin["width"] / 2), max(high, pin["x"] + pin["width"] / 2))
        tracks = []
        placement = {}
        for net in sorted(spans, key=lambda name: (spans[name][0], name)):
            low, high = spans[net]
            width = self.widths.get(net, STRIP)
            for index, track in enumerate(tracks):
                space = METALN_WIDE_SPACING if max(width, track["width"]) > WIDE_LINE else TRACK_SPACING
                if track["end"] + space <= low and track["width"] == width:
                    track["end"] = high
                    placement[net] = index
                    break
            else:
                tracks.append({"end": high, "width": width})
                placement[net] = len(tracks) - 1
        centres = []
        y = bottom
        previous = 0.0
        for track in tracks:
            if centres:
                y += METALN_WIDE_SPACING if max(previous, track["width"]) > WIDE_LINE else TRACK_SPACING
            centres.append(snap_up(y + track["width"] / 2))
            y = centres[-1] + track["width"] / 2
            previous = track["width"]
        self.spans = spans
        self.track = {net: (centres[placement[net]], tracks[placement[net]]["width"]) for net in spans}
        self.bottom = bottom
        self.top = snap_up(y)
        return self.top - bottom

    def draw(self, canvas):
        for net, (low, high) in self.spans.items():
            centre, width = self.track[net]
            canvas.box("Metal3", low, centre - width / 2, high, centre + width / 2)
        for pin in self.pins:
            centre, width = self.track[pin["net"]]
            x1, x2 = pin["x"] - pin["width"] / 2, pin["x"] + pin["width"] / 2
            y1, y2 = centre - width / 2, centre + width / 2
            if pin["side"] == "below":
                canvas.box("Metal2", x1, pin["y"], x2, y2)
                canvas.vias("Via2", x1, y1, x2, y2)
            elif pin["side"] == "above":
                canvas.box("Metal4", x1, y1, x2, pin["y"])
                canvas.vias("Via3", x1, y1, x2, y2)
            elif pin["side"] == "strap":
                canvas.box("Metal4", x1, y1, x2, y2)
                canvas.vias("Via3", x1, y1, x2, y2)
                canvas.vias("Via4", x1, y1, x2, y2)
            else:
                canvas.vias("Via3", x1, y1, x2, y2)


class Row:
    """Predriver transistors in one row, gates and signal strips facing the channel."""

    def __init__(self, canvas, devices, rail, below_channel, through=None, local=()):
        self.canvas = canvas
        self.devices = devices
        self.rail = rail
        self.through = through
        self.local = set(local)
        self.below_channel = below_channel
        self.placed = []
        self.right = 0.0
        self.bar = None
        self.through_edge = None

    @staticmethod
    def footprint(device):
        # Put the gate pad beyond the last strip, one Metal2 space clear of its stub
        strip_right = device.strips[-1] + STRIP / 2 - device.active.right
        pad_left = device.active.right + strip_right + METALN_SPACING
        pad_offset = snap_up(pad_left + STRIP / 2) - device.active.left
        strip_left = device.strips[0] - STRIP / 2 - device.active.left
        width = pad_offset + STRIP / 2 + METALN_SPACING - strip_left
        poly_end = pad_offset + CONT_SIZE / 2 + CONT_POLY_ENCLOSURE
        width = max(width, poly_end + GATPOLY_ACTIV_SPACING, poly_end + GATPOLY_SPACING - device.fingers[0])
        if device.kind == "pmos":
            width = max(width, device.active.width() + 2 * PSD_PACTIV_ENCLOSURE + PSD_SPACING)
        return pad_offset, snap_up(width)

    def width(self):
        return sum(self.footprint(device)[1] for device in self.devices)

    def height(self):
        return max([device.finger for device in self.devices] + [0.0])

    def place(self, start, reserved):
        # Walk left to right around the x ranges kept for the Metal4 verticals; a transistor that
        # meets one is split there into two parallel parts with the same finger width.
        self.placed = []
        x = start
        queue = list(self.devices)
        while queue:
            device = queue.pop(0)
            pad_offset, width = self.footprint(device)
            clash = overlaps(x, x + width, reserved)
            if not clash:
                self.placed.append((device, x, pad_offset, width))
                x = snap_up(x + width)
                continue
            room = min(span[0] for span in clash) - x
            fingers = self.fitting(device, room)
            if fingers:
                head, tail = device.split(self.canvas, fingers)
                queue[:0] = [head, tail]
                continue
            x = snap_up(min(clash)[1])
            queue.insert(0, device)
        self.right = x
        return x

    def fitting(self, device, room):
        if device.spec["ng"] < 2 or room <= 0:
            return 0
        pitch = device.strips[1] - device.strips[0]
        fingers = min(device.spec["ng"] - 1, int((room - self.footprint(device)[1]) / pitch + device.spec["ng"]))
        while fingers >= 1:
            if self.footprint(device)[1] - (device.spec["ng"] - fingers) * pitch <= room - 2 * GRID:
                return fingers
            fingers -= 1
        return 0

    @staticmethod
    def pad_depth():
        return METAL1_SPACING + PAD_LENGTH

    def draw(self, channel, edge, rail_edge, dry=False):
        canvas = DryCanvas() if dry else self.canvas
        sign = 1 if self.below_channel else -1
        for device, x, pad_offset, _ in self.placed:
            height = device.finger
            y_low, y_high = (edge - height, edge) if self.below_channel else (edge, edge + height)
            canvas.place(device.pcell, x - device.active.left, y_low - device.active.bottom)
            near = y_high if self.below_channel else y_low
            far = y_low if self.below_channel else y_high

            # Gate strap and pad on the channel side
            pad_near = near + sign * METAL1_SPACING
            pad_far = near + sign * self.pad_depth()
            middle = (pad_near + pad_far) / 2
            pad_x = x + pad_offset
            first = x + device.fingers[0] - device.active.left - device.spec["l"] / 2
            canvas.box("GatPoly", first, near + sign * (GATPOLY_ENDCAP - POLY_OVERLAP),
                       pad_x + CONT_SIZE / 2 + CONT_POLY_ENCLOSURE, middle + sign * (CONT_SIZE / 2 + CONT_POLY_ENCLOSURE))
            canvas.box("Cont", pad_x - CONT_SIZE / 2, middle - CONT_SIZE / 2, pad_x + CONT_SIZE / 2, middle + CONT_SIZE / 2)
            canvas.box("Metal1", pad_x - STRIP / 2, pad_near, pad_x + STRIP / 2, pad_far)
            gate = device.pins["g"]
            if self.below_channel:
                canvas.vias("Via1", pad_x - STRIP / 2, pad_near, pad_x + STRIP / 2, pad_far)
                channel.add(gate, pad_x, min(pad_near, pad_far), "below")
            else:
                island = pad_near - ISLAND_LENGTH
                for level in range(1, 4):
                    canvas.box(METALS[level], pad_x - STRIP / 2, island, pad_x + STRIP / 2, pad_near)
                    canvas.vias(VIAS[level - 1], pad_x - STRIP / 2, pad_far, pad_x + STRIP / 2, pad_near)
                channel.add(gate, pad_x, max(pad_near, pad_far), "above")

            # Source and drain strips: the rail net on Metal1, the rest to the channel
            for index, centre in enumerate(device.strips):
                net = strip_net(device, index)
                strip_x = x + centre - device.active.left
                if net == self.rail:
                    canvas.box("Metal1", strip_x - METAL1_WIDTH / 2, far, strip_x + METAL1_WIDTH / 2,
                               rail_edge - sign * RAIL_OVERLAP)
                    continue
                canvas.box("Metal1", strip_x - STRIP / 2, y_low, strip_x + STRIP / 2, y_high)

                # Take a stacked inner net straight to the wide bar beside the row
                if net in self.local:
                    if dry:
                        continue
                    bar_far = self.bar[0] if self.below_channel else self.bar[1]
                    canvas.vias("Via1", strip_x - STRIP / 2, y_low, strip_x + STRIP / 2, y_high)
                    canvas.box("Metal2", strip_x - STRIP / 2, min(near, bar_far), strip_x + STRIP / 2,
                               max(near, bar_far))
                    continue

                # Take the true supply of a header or footer over the virtual rail to the tap bar
                if net == self.through:
                    if dry:
                        continue
                    for level, layer in enumerate(THROUGH_LAYERS):
                        canvas.vias(VIAS[level], strip_x - STRIP / 2, y_low, strip_x + STRIP / 2, y_high)
                        if layer == THROUGH_LAYERS[-1]:
                            canvas.box(layer, strip_x - STRIP / 2, min(near, self.through_edge), strip_x + STRIP / 2,
                                       max(near, self.through_edge))
                        else:
                            canvas.box(layer, strip_x - STRIP / 2, y_low, strip_x + STRIP / 2, y_high)
                    continue
                if self.below_channel:
                    canvas.vias("Via1", strip_x - STRIP / 2, y_low, strip_x + STRIP / 2, y_high)
                    channel.add(net, strip_x, y_low, "below")
                else:
                    for level in range(1, 4):
                        canvas.box(METALS[level], strip_x - STRIP / 2, y_low, strip_x + STRIP / 2,
                                   max(y_high, y_low + ISLAND_LENGTH))
                        canvas.vias(VIAS[level - 1], strip_x - STRIP / 2, y_low, strip_x + STRIP / 2, y_high)
                    channel.add(net, strip_x, y_high, "above")


class Bank:
    """The rppd resistors of a tier, lying along the NMOS row, each lower one shifted right; under them
    the long NMOS in one row, and over them the capacitors whose bottom plate is on the true low rail."""

    SHIFT = 1.0
    GAP = 0.5

    def __init__(self, canvas, specs, long_nmos=(), capacitors=(), rail=None, through=None):
        self.canvas = canvas
        self.items = [(spec, Device(canvas, spec)) for spec in specs]
        self.foot = Row(canvas, list(long_nmos), rail, True, through)
        self.capacitors = [(spec, Device(canvas, spec)) for spec in capacitors]
        self.x = 0.0
        self.rail_edge = None
        self.rail_span = None
        self.rail_layer = None
        self.arrange()

    def arrange(self):
        # Put each Metal2 stub of the long NMOS and of the capacitor landings one stub pitch clear of
        # the resistor stubs, which climb past them to the channel
        pitch = STRIP + METALN_SPACING
        blocked = [pin[5] for pin in self.pins(0.0)]
        self.foot_places = []
        x = 0.0
        for device in self.foot.devices:
            pad_offset, width = Row.footprint(device)
            stubs = [centre - device.active.left for index, centre in enumerate(device.strips)
                     if strip_net(device, index) not in (self.foot.rail, self.foot.through)] + [pad_offset]
            while any(abs(x + stub - other) < pitch - 1e-6 for stub in stubs for other in blocked):
                x = snap(x + GRID)
            self.foot_places.append((device, x, pad_offset, width))
            blocked += [x + stub for stub in stubs]
            x = snap_up(x + width)

        # Capacitors past the resistor ends on the left, each with its top plate landing on the right
        clearance = STRIP / 2 + METALN_WIDE_SPACING
        self.cap_places = []
        x = snap_up(len(self.items) * self.SHIFT)
        for spec, device in self.capacitors:
            plate = spec["w"] + 2 * MIM_METAL5_ENCLOSURE
            while True:
                landing = snap_up(x + plate + METAL_HUGE_SPACING)
                if not any(landing - clearance < other < landing + LANDING + clearance for other in blocked):
                    break
                x = snap(x + GRID)
            self.cap_places.append((spec, device, x, landing))
            x = snap_up(landing + LANDING + DECAP_GAP)

    def pitch(self):
        return max(device.bbox.width() for _, device in self.items) + self.GAP

    def width(self):
        ends = [0.0]
        if self.items:
            ends.append(max(device.bbox.height() for _, device in self.items) + self.SHIFT * (len(self.items) - 1))
        ends += [x + width for _, x, _, width in self.foot_places]
        ends += [landing + LANDING for _, _, _, landing in self.cap_places]
        return snap_up(max(ends))

    def resistor_height(self):
        return len(self.items) * self.pitch() - self.GAP if self.items else 0.0

    def foot_drop(self):
        # From the top edge of the bank down to the top of the long NMOS, clear of the resistors by
        # their gate pads
        return snap_up(self.resistor_height() + FOOT_GAP + Row.pad_depth()) if self.items else 0.0

    def height(self):
        heights = [self.resistor_height()]
        if self.foot.devices:
            heights.append(self.foot_drop() + self.foot.height())
        heights += [spec["l"] + 2 * MIM_METAL5_ENCLOSURE for spec, _ in self.capacitors]
        return max(heights)

    def pins(self, edge):
        result = []
        for index, (spec, device) in enumerate(self.items):
            # Turn the resistor clockwise to lie along the row, PLUS on the left
            box = device.bbox
            origin_x = self.x + index * self.SHIFT - box.bottom
            origin_y = edge - index * self.pitch() + box.left
            pads = sorted(device.pads, key=lambda pad: pad.bottom)
            for pin, pad in zip(("plus", "minus"), pads):
                x1, x2 = origin_x + pad.bottom, origin_x + pad.top
                result.append((spec, device, origin_x, origin_y, pin, (x1 + x2) / 2,
                               origin_y - pad.right, origin_y - pad.left))
        return result

    def draw(self, channel, edge, dry=False):
        canvas = DryCanvas() if dry else self.canvas
        for spec, device, origin_x, origin_y, pin, x, y1, y2 in self.pins(edge):
            if pin == "plus":
                canvas.place(device.pcell, origin_x, origin_y, rotation=3)
            canvas.box("Metal1", x - STRIP / 2, y1, x + STRIP / 2, y2)
            canvas.vias("Via1", x - STRIP / 2, y1, x + STRIP / 2, y2)
            channel.add(spec["pins"][pin], x, y1, "below")

        # Long NMOS, drawn as a row of their own
        self.foot.placed = [(device, self.x + x, pad_offset, width) for device, x, pad_offset, width in self.foot_places]
        if self.foot.placed:
            self.foot.draw(channel, edge - self.foot_drop(), 0.0 if dry else self.rail_edge, dry)

        for spec, device, x, landing in self.cap_places:
            mim_x = self.x + x + MIM_METAL5_ENCLOSURE
            mim_y = edge - MIM_METAL5_ENCLOSURE - spec["l"]
            plate = device.plate
            top = mim_y + plate.top
            left = self.x + landing
            channel.add(spec["pins"]["plus"], left + LANDING / 2, top, "below")
            if dry:
                continue
            canvas.place(device.pcell, mim_x, mim_y)

            # Top plate: a TopMetal1 tab to the landing, a stack down to its Metal2 stub
            canvas.box("TopMetal1", mim_x + plate.right - 1.0, top - LANDING, left + LANDING, top)
            canvas.stack(left, top - LANDING, left + LANDING, top, "Metal2", "Metal5")
            canvas.vias("TopVia1", left, top - LANDING, left + LANDING, top)

            # Bottom plate: a Metal5 tab down to the true low rail
            tab_low = self.x + x + 1.0
            rail_low, rail_high = self.rail_span
            canvas.box("Metal5", tab_low, rail_low, tab_low + DECAP_TAB, mim_y - MIM_METAL5_ENCLOSURE + 1.0)
            canvas.stack(tab_low, rail_low, tab_low + DECAP_TAB, rail_high, self.rail_layer, "Metal5")


class Tier:
    """NMOS row on its low rail, channel, PMOS row on its high rail; the rails are the true supplies
    or the virtual rails, which then run inside the tap rings of the true supplies."""

    def __init__(self, canvas, virtual=None):
        self.canvas = canvas
        self.virtual = virtual
        self.n_rail = virtual["nmos"] if virtual else TRUE_RAILS["nmos"]
        self.p_rail = virtual["pmos"] if virtual else TRUE_RAILS["pmos"]
        self.groups = []
        self.nmos = []
        self.pmos = []
        self.resistors = []
        self.capacitors = []
        self.locals = []

    def estimate(self, nmos, pmos, resistors, capacitors):
        resistors = self.resistors + resistors
        nmos, long_nmos, capacitors, level = bank_parts(self.nmos + nmos, resistors, self.capacitors + capacitors)
        nrow = Row(self.canvas, nmos, self.n_rail, True).width()
        nrow += Bank(self.canvas, resistors, long_nmos, level, self.n_rail).width() if resistors else 0.0
        prow = Row(self.canvas, self.pmos + pmos, self.p_rail, False).width()
        for cap in capacitors:
            prow += cap["w"] + 2 * MIM_METAL5_ENCLOSURE + 3.0
        return max(nrow, prow)


def long_gate(device):
    return device.spec["l"] >= LONG_GATE_LENGTH


def bank_parts(nmos, resistors, capacitors):
    """Split the NMOS and capacitors of a tier with resistors between its rows and its bank: the long
    NMOS go under the resistors and the capacitors to the true low rail over them."""
    if not resistors:
        return nmos, [], capacitors, []
    long_nmos = [device for device in nmos if long_gate(device)]
    level = [spec for spec in capacitors if spec["pins"]["minus"] == TRUE_RAILS["nmos"]]
    return ([device for device in nmos if device not in long_nmos], long_nmos,
            [spec for spec in capacitors if spec not in level], level)


def wide_sleeper(device):
    # Move wide power-down devices to the end of their row, where they do not stretch the
    # signal nets between the small devices
    return device.pins["g"] in (POWERDOWN_NET, POWERDOWN_BAR) and device.spec["w"] > SLEEPER_WIDTH


def tap_cell(canvas, tap, x1, y1, x2, y2):
    cell = canvas.layout.create_cell(tap, "SG13_dev", {"w": um(x2 - x1), "l": um(y2 - y1)})
    canvas.place(cell, x1, y1)


def ring(canvas, tap, x1, y1, x2, y2, bottom_width=RING_WIDTH, top_width=RING_WIDTH, width=RING_WIDTH):
    """Guard ring of kit tap cells: bars along the bottom and top, posts between them."""
    tap_cell(canvas, tap, x1, y1, x2, y1 + bottom_width)
    tap_cell(canvas, tap, x1, y2 - top_width, x2, y2)
    post_low = y1 + bottom_width + ACTIV_SPACING
    post_high = y2 - top_width - ACTIV_SPACING
    for left in (x1, x2 - width):
        tap_cell(canvas, tap, left, post_low, left + width, post_high)

        # Bridge the corner gaps on Metal1, and on pSD for substrate taps
        canvas.box("Metal1", left + BRIDGE_INSET, y1 + BRIDGE_INSET, left + width - BRIDGE_INSET, y2 - BRIDGE_INSET)
        if tap == "ptap1":
            canvas.box("pSD", left - PSD_PTAP_ENCLOSURE, y1, left + width + PSD_PTAP_ENCLOSURE, y2)


def capacitor_on(devices, net):
    found = [spec for spec in devices.values() if spec["kind"] == "cmim" and net in spec["pins"].values()]
    if len(found) != 1:
        fail(f"expected one cap_cmim on net {net}, found {len(found)}")
    return found[0]


def output_stage(canvas, switches):
    """Place the switch row: PMOS in the vdd well on the left, NMOS on the right."""
    pmos = sorted((device for device in switches if device.kind == "pmos"), key=lambda device: (device.spec["w"], device.name))
    nmos = sorted((device for device in switches if device.kind == "nmos"),
                  key=lambda device: ("drain" not in device.pins.values(), device.name))
    if not pmos or not nmos:
        fail("the output group needs PMOS and NMOS switches")
    stage = {"devices": []}

    # Keep the gate columns clear of the supply straps at the left edge of the tiers above
    x = STRAP_ZONE + NWELL_TIE_ENCLOSURE
    stage["p_ring"] = x
    x += RING_WIDTH + RING_GAP
    for device in pmos[:-1]:
        column = x
        device_x = snap_up(column + COLUMN_WIDTH + COLUMN_GAP)
        stage["devices"].append((device, device_x, column))
        x = snap_up(device_x + device.active.width() + SWITCH_GAP)
    device_x = x
    column = snap_up(device_x + pmos[-1].active.width() + COLUMN_GAP)
    stage["devices"].append((pmos[-1], device_x, column))
    stage["p_ring_right"] = column + COLUMN_WIDTH + RING_GAP + RING_WIDTH
    stage["p_well_right"] = stage["p_ring_right"] + NWELL_TIE_ENCLOSURE
    x = snap_up(stage["p_well_right"] + max(NWELL_PTAP_SPACING, NBULAY_PACTIV_SPACING) + 0.5)
    stage["n_ring"] = x
    x += RING_WIDTH + RING_GAP
    column = x
    device_x = snap_up(column + COLUMN_WIDTH + COLUMN_GAP)
    stage["devices"].append((nmos[0], device_x, column))
    x = device_x + nmos[0].active.width()
    for device in nmos[1:]:
        device_x = snap_up(x + SWITCH_GAP)
        column = snap_up(device_x + device.active.width() + COLUMN_GAP)
        stage["devices"].append((device, device_x, column))
        x = column + COLUMN_WIDTH
    stage["n_ring_right"] = x + RING_GAP + RING_WIDTH
    stage["right"] = stage["n_ring_right"] + 0.6
    return stage


def switch_current(device):
    # A switch that the power-down net holds off while the PA runs carries no RF current
    gate = device.pins["g"]
    if (device.kind == "pmos" and gate == POWERDOWN_BAR) or (device.kind == "nmos" and gate == POWERDOWN_NET):
        return 0.0
    return PEAK_CURRENT


def strip_plan(device):
    """The upper layers and width of the strips of a switch, for the current of one strip."""
    fingers = device.spec["ng"]
    current = switch_current(device) * min(2, fingers) / fingers
    room = current - JMAX_METAL1 * STRIP_METAL1_WIDTH
    pitch = device.strips[1] - device.strips[0] if len(device.strips) > 1 else math.inf
    widest = math.floor(round((pitch - METALN_SPACING) / GRID, 6)) * GRID
    for count in range(1, len(STRIP_LAYERS) + 1):
        width = max(STRIP_METALN_WIDTH, snap_up(room / (JMAX_METALN * count)))
        if width <= widest:
            return STRIP_LAYERS[:count], width, current
    fail(f"{device.name}: {current:.2f} mA per strip needs more than {', '.join(STRIP_LAYERS)}")


def draw_output_stage(canvas, stage, active_bottom, bus_bottom, upper_bus_bottom):
    bus_top = bus_bottom + BUS_WIDTH
    upper_bus_top = upper_bus_bottom + BUS_WIDTH
    spans = {}
    columns = []
    for device, device_x, column in stage["devices"]:
        canvas.place(device.pcell, device_x - device.active.left, active_bottom - device.active.bottom)
        down = device.pins["d"] if device.pins["d"] in LOWER_BUSES else device.pins["s"]
        up = device.pins["s"] if down == device.pins["d"] else device.pins["d"]
        if down not in LOWER_BUSES or up not in UPPER_BUSES:
            fail(f"{device.name} joins {down} and {up}; a switch joins {' or '.join(LOWER_BUSES)} "
                 f"below to {' or '.join(UPPER_BUSES)} above")
        for net in (down, up):
            low, high = spans.get(net, (math.inf, -math.inf))
            spans[net] = (min(low, device_x), max(high, device_x + device.active.width()))

        # Strips up or down to their bus
        y_low = active_bottom
        y_high = active_bottom + device.finger
        layers, width, current = strip_plan(device)
        shortest = VIA_SIZE + 2 * VIA_ENDCAP
        for index, centre in enumerate(device.strips):
            strip_x = device_x + centre - device.active.left
            canvas.box("Metal1", strip_x - STRIP_METAL1_WIDTH / 2, y_low, strip_x + STRIP_METAL1_WIDTH / 2, y_high)
            to_bus_below = strip_net(device, index) == down

            # Start each upper layer where the current gathered from the far end of the finger
            # outgrows the layers under it, so that the strips of the two nets overlap less.
            below = JMAX_METAL1 * STRIP_METAL1_WIDTH
            for level, layer in enumerate(layers):
                fraction = min(below / current, 1.0) if current > 0 else 1.0
                length = snap_up(max((1.0 - fraction) * device.finger, shortest))
                if to_bus_below:
                    low, high = y_low, min(y_high, y_low + length)
                    y1, y2 = bus_bottom + 0.5, high
                else:
                    low, high = max(y_low, y_high - length), y_high
                    y1, y2 = low, upper_bus_top - 0.5
                canvas.via_column(VIAS[level], strip_x, low, high)
                canvas.box(layer, strip_x - width / 2, y1, strip_x + width / 2, y2)
                below += JMAX_METALN * width

        # Gate straps at both ends of the fingers, tied by the column beside the device
        fingers = [device_x + value - device.active.left for value in device.fingers]
        poly_low = min(fingers[0] - CONT_SIZE / 2 - CONT_POLY_ENCLOSURE, column)
        poly_high = max(fingers[-1] + CONT_SIZE / 2 + CONT_POLY_ENCLOSURE, column + COLUMN_WIDTH)
        metal_low = min(fingers[0] - CONT_SIZE / 2 - METAL1_CONT_ENDCAP, column)
        metal_high = max(fingers[-1] + CONT_SIZE / 2 + METAL1_CONT_ENDCAP, column + COLUMN_WIDTH)
        for near, sign in ((y_high, 1), (y_low, -1)):
            line_near = near + sign * METAL1_SPACING
            line_far = line_near + sign * GATE_LINE
            cont_near = line_near + sign * (GATE_LINE - CONT_SIZE) / 2
            cont_far = cont_near + sign * CONT_SIZE
            canvas.box("GatPoly", poly_low, near + sign * (GATPOLY_ENDCAP - POLY_OVERLAP), poly_high,
                       cont_far + sign * CONT_POLY_ENCLOSURE)
            canvas.box("Metal1", metal_low, line_near, metal_high, line_far)
            for cx in fingers + [column + COLUMN_WIDTH / 2]:
                canvas.box("Cont", cx - CONT_SIZE / 2, min(cont_near, cont_far), cx + CONT_SIZE / 2,
                           max(cont_near, cont_far))
        column_low = y_low - METAL1_SPACING - GATE_LINE
        column_high = y_high + METAL1_SPACING + GATE_LINE
        canvas.stack(column, column_low, column + COLUMN_WIDTH, column_high, "Metal1", "Metal4")
        columns.append({"net": device.pins["g"], "x": column + COLUMN_WIDTH / 2, "low": column_low,
                        "high": column_high, "left": column})

    # Buses
    buses = {}
    for net, (low, high) in spans.items():
        low, high = low - 0.1, high + 0.1
        y1, y2 = (bus_bottom, bus_top) if net in LOWER_BUSES else (upper_bus_bottom, upper_bus_top)
        if net == "vss":
            high = stage["right"]
        for layer in BUS_LAYERS:
            canvas.box(layer, low, y1, high, y2)
        for level in range(1, len(BUS_LAYERS)):
            canvas.vias(VIAS[level], low, y1, high, y2)
        buses[net] = (low, y1, high, y2)
    for net in LOWER_BUSES + UPPER_BUSES:
        if net not in buses:
            fail(f"no switch connects the {net} bus")

    # Rings around the switches, tied to vdd and vss under their buses
    ring_bottom = bus_bottom + 0.5
    ring_top = upper_bus_top - 0.5
    ring(canvas, "ntap1", stage["p_ring"], ring_bottom, stage["p_ring_right"], ring_top)
    canvas.box("NWell", stage["p_ring"] - NWELL_TIE_ENCLOSURE, ring_bottom - NWELL_TIE_ENCLOSURE,
               stage["p_well_right"], ring_top + NWELL_TIE_ENCLOSURE)
    ring(canvas, "ptap1", stage["n_ring"], ring_bottom, stage["n_ring_right"], ring_top)
    vdd = buses["vdd"]
    canvas.box("Metal2", vdd[0], ring_top - RING_WIDTH + 0.1, vdd[2], ring_top - 0.1)
    canvas.vias("Via1", vdd[0], ring_top - RING_WIDTH + 0.1, vdd[2], ring_top - 0.1)
    vss = buses["vss"]
    canvas.vias("Via1", vss[0], ring_bottom + 0.1, stage["n_ring_right"] - 0.3, ring_bottom + RING_WIDTH - 0.1)
    stage["buses"] = buses
    stage["columns"] = columns
    stage["ring_top"] = ring_top
    return stage


def virtual_rails(devices):
    """The nets that the header and footer of the rails group switch, by the kind of device."""
    found = {}
    for spec in devices.values():
        if spec["group"] != RAILS_GROUP or spec["kind"] not in TRUE_RAILS:
            continue
        nets = {spec["pins"]["d"], spec["pins"]["s"]}
        if TRUE_RAILS[spec["kind"]] not in nets or len(nets - set(SUPPLIES)) != 1:
            fail(f"{spec['name']} of the {RAILS_GROUP} group must join {TRUE_RAILS[spec['kind']]} to one virtual rail")
        found[spec["kind"]] = (nets - set(SUPPLIES)).pop()
    if not found:
        return None
    if set(found) != set(TRUE_RAILS):
        fail(f"the {RAILS_GROUP} group needs one PMOS header and one NMOS footer")
    return found


def stages(devices, gate_nets, rails):
    """Channel-connected predriver blocks, numbered by the gates between them and the switches."""
    names = [name for name, spec in devices.items() if spec["group"] not in ("output", "network")]
    transistors = [name for name in names if devices[name]["kind"] in ("nmos", "pmos")]
    owner = {name: name for name in names}

    def find(name):
        while owner[name] != name:
            name = owner[name]
        return name

    # Join transistors that share a source or drain net other than a rail, and resistors in chains
    first_on_net = {}
    resistors = [name for name in names if devices[name]["kind"] == "rppd"]
    for name in transistors + resistors:
        pins = ("d", "s") if name in transistors else ("plus", "minus")
        for pin in pins:
            net = devices[name]["pins"][pin]
            if net in rails:
                continue
            key = (name in transistors, net)
            if key in first_on_net:
                owner[find(name)] = find(first_on_net[key])
            else:
                first_on_net[key] = name
    blocks = {}
    for name in transistors:
        blocks.setdefault(find(name), []).append(name)
    blocks = list(blocks.values())
    outputs = [{devices[name]["pins"][pin] for name in block for pin in ("d", "s")} - set(rails)
               for block in blocks]
    inputs = [{devices[name]["pins"]["g"] for name in block} for block in blocks]

    # Walk back from the switch gates one gate at a time
    depth = {}
    frontier = set(gate_nets)
    level = 0
    while True:
        found = [index for index in range(len(blocks)) if index not in depth and outputs[index] & frontier]
        if not found:
            break
        for index in found:
            depth[index] = level
        frontier = set().union(*(inputs[index] for index in found))
        level += 1
    for index in range(len(blocks)):
        depth.setdefault(index, level)

    # Resistor chains and capacitors go with the deepest block that shares a net with them; a
    # capacitor between two rails decouples them and goes with no block
    chains = {}
    for name in resistors:
        chains.setdefault(find(name), []).append(name)
    parts = list(chains.values()) + [[name] for name in names if devices[name]["kind"] == "cmim"]
    decaps = []
    for part in parts:
        nets = set().union(*(set(devices[name]["pins"].values()) for name in part)) - set(rails)
        if devices[part[0]]["kind"] == "cmim" and not nets:
            decaps += part
            continue
        sharing = [index for index in range(len(blocks)) if nets & (outputs[index] | inputs[index])]
        if not sharing:
            fail(f"{', '.join(part)} shares no net with a predriver transistor")
        blocks[max(sharing, key=lambda index: depth[index])].extend(part)

    def rank(index):
        group = devices[blocks[index][0]]["group"]
        return (depth[index], GROUP_ORDER.index(group) if group in GROUP_ORDER else len(GROUP_ORDER),
                names.index(blocks[index][0]))

    order = sorted(range(len(blocks)), key=rank)
    return [blocks[index] for index in order], [depth[index] for index in order], decaps


def pack_tiers(canvas, mos, devices, gate_nets, limit, virtual):
    """Fill tiers block by block: the drivers of the switch gates on the true rails first, then the
    stages on the virtual rails with their header and footer, and the front end last and farthest."""
    rails = set(SUPPLIES) | set(virtual.values() if virtual else ())
    blocks, depths, decaps = stages(devices, gate_nets, rails)

    def on_virtual(block):
        return virtual is not None and any(devices[name]["pins"][pin] in virtual.values() for name in block
                                           if devices[name]["kind"] in TRUE_RAILS for pin in ("d", "s"))

    def front(block):
        return any(devices[name]["group"] == FRONT_END_GROUP for name in block)

    # Widen the tiers so that all drivers of the switch gates share the first one
    first = Tier(canvas)
    for block, depth in zip(blocks, depths):
        if depth == 0:
            first.nmos += [mos[name] for name in block if devices[name]["kind"] == "nmos"]
            first.pmos += [mos[name] for name in block if devices[name]["kind"] == "pmos"]
    limit = max(limit, first.estimate([], [], [], []))
    for block, depth in zip(blocks, depths):
        if depth == 0 and on_virtual(block):
            fail(f"{', '.join(block)} drives a switch gate from a virtual rail")

    sections = [[block for block in blocks if not on_virtual(block)],
                [block for block in blocks if on_virtual(block) and not front(block)],
                [block for block in blocks if on_virtual(block) and front(block)]]
    tiers = []
    for index, section in enumerate(sections):
        fresh = True
        for block in section:
            nmos = [mos[name] for name in block if devices[name]["kind"] == "nmos"]
            pmos = [mos[name] for name in block if devices[name]["kind"] == "pmos"]
            resistors = [devices[name] for name in block if devices[name]["kind"] == "rppd"]
            capacitors = [devices[name] for name in block if devices[name]["kind"] == "cmim"]
            if fresh or tiers[-1].estimate(nmos, pmos, resistors, capacitors) > limit:
                tiers.append(Tier(canvas, virtual if index else None))
                fresh = False
            tier = tiers[-1]
            tier.groups.append(devices[block[0]]["group"])
            tier.nmos += nmos
            tier.pmos += pmos
            tier.resistors += resistors
            tier.capacitors += capacitors
    return tiers, [devices[name] for name in decaps]


def local_nets(devices):
    """Inner stack nets: a source or drain net of exactly two transistors and of no other pin, one a
    wide power-down device."""
    users = {}
    touched = {}
    for name, spec in devices.items():
        for pin, net in spec["pins"].items():
            if pin not in ("b", "bulk"):
                touched.setdefault(net, set()).add(name)
        if spec["kind"] in TRUE_RAILS and spec["group"] not in ("output", RAILS_GROUP):
            for pin in ("d", "s"):
                users.setdefault(spec["pins"][pin], []).append(name)
    found = {}
    for net, names in users.items():
        if net in SUPPLIES or len(names) != 2 or devices[names[0]]["kind"] != devices[names[1]]["kind"]:
            continue
        if touched[net] != set(names) or any(devices[name]["pins"]["g"] == net for name in names):
            continue
        sleepers = [name for name in names if devices[name]["pins"]["g"] in (POWERDOWN_NET, POWERDOWN_BAR)
                    and devices[name]["w"] > SLEEPER_WIDTH]
        if len(sleepers) == 1:
            found[net] = names
    return found


def row_order(devices, columns, local):
    """Devices in the order of the gate columns that they drive, each sleeper beside the device it stacks
    with, then the long devices."""
    named = {device.name: device for device in devices}
    partner = {}
    for pair in local.values():
        if all(name in named for name in pair):
            sleepers = [name for name in pair if wide_sleeper(named[name])]
            if len(sleepers) == 1:
                partner[sleepers[0]] = [name for name in pair if name != sleepers[0]][0]

    def target(device):
        nets = {device.pins["d"], device.pins["s"]}
        found = [x for net, x in columns if net in nets]
        return min(found) if found else math.inf

    main = sorted((device for device in devices if device.name not in partner and not wide_sleeper(device)
                   and not long_gate(device)), key=lambda device: (target(device), device.name))
    order = list(main)

    # Put each sleeper on the outer side of its partner, away from the other drivers
    for sleeper, name in sorted(partner.items()):
        position = [device.name for device in order].index(name)
        outer = position + 1 if position >= (len(main) - 1) / 2 else position
        order.insert(outer, named[sleeper])
    order += sorted((device for device in devices if long_gate(device) and not wide_sleeper(device)
                     and device.name not in partner), key=lambda device: device.name)
    order += [device for device in devices if wide_sleeper(device) and device.name not in partner]
    return order


def build(ports, devices, output_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    canvas = Canvas(layout, top)
    figures = {}

    print("pa_vmcd layout: reading the kit PCells")
    mos = {name: Device(canvas, spec) for name, spec in devices.items() if spec["kind"] in ("nmos", "pmos")}
    switches = [mos[name] for name in mos if devices[name]["group"] == "output"]
    series = capacitor_on(devices, "lx")
    shunt = capacitor_on(devices, "rfout")
    coupling = [spec for spec in devices.values() if spec["kind"] == "cmim" and "in" in spec["pins"].values()]
    if not coupling:
        fail("no cap_cmim on net in")
    if series["pins"]["plus"] != "drain" or "vss" not in shunt["pins"].values():
        fail("Cs must run from drain (top plate) to lx and Cp from rfout (top plate) to vss")

    # Output stage along x, capacitors under it
    print("pa_vmcd layout: output switches and capacitors")
    stage = output_stage(canvas, switches)
    drain_devices = [(device, x) for device, x, _ in stage["devices"] if "drain" in device.pins.values()]
    vss_devices = [(device, x) for device, x, _ in stage["devices"] if "vss" in device.pins.values()
                   and device.kind == "nmos"]
    cap_top = snap_up(CAP_FLOOR + MIM_METAL5_ENCLOSURE + max(series["l"], shunt["l"]))
    series_x = snap_up(drain_devices[0][1] + MIM_METAL5_ENCLOSURE)
    last_vss = vss_devices[-1]
    shunt_x = snap_up(max(series_x + series["w"] + 2 * MIM_METAL5_ENCLOSURE + 2.0,
                          last_vss[1] + last_vss[0].active.width() - shunt["w"] - MIM_METAL5_ENCLOSURE))

    bus_bottom = snap_up(cap_top + MIM_METAL5_ENCLOSURE + 1.5)
    active_bottom = snap_up(bus_bottom + BUS_WIDTH + RING_GAP + GATE_LINE + METAL1_SPACING + 0.3)
    finger = max(device.finger for device in switches)
    upper_bus_bottom = snap_up(active_bottom + finger + GATE_LINE + METAL1_SPACING + 0.3 + RING_GAP)
    draw_output_stage(canvas, stage, active_bottom, bus_bottom, upper_bus_bottom)
    buses = stage["buses"]
    upper_bus_top = upper_bus_bottom + BUS_WIDTH

    cells = {}
    for spec, x in ((series, series_x), (shunt, shunt_x)):
        mim_x, mim_y = x + MIM_METAL5_ENCLOSURE, cap_top - spec["l"]
        canvas.place(Device(canvas, spec).pcell, mim_x, mim_y)
        cells[spec["name"]] = (mim_x, mim_y, mim_x + spec["w"], cap_top)

    # Cs: top plate to the drain bus through TopVia1, bottom plate down to the lx pin
    x1, y1, x2, y2 = cells[series["name"]]
    drain = buses["drain"]
    strap_width = min(x2 - x1 - 2.0, SLIT_FREE_WIDTH - 2.0, 20.0)
    tm_low = snap((x1 + x2) / 2 - strap_width / 2)
    tm_high = snap((x1 + x2) / 2 + strap_width / 2)
    canvas.box("TopMetal1", tm_low, (y1 + y2) / 2, tm_high, drain[3])
    canvas.stack(tm_low, drain[1], tm_high, drain[3], BUS_LAYERS[-1], "Metal5")
    canvas.vias("TopVia1", tm_low, drain[1], tm_high, drain[3])
    lx_pin = (x1 + 1.0, 0.0, x1 + 6.0, CAP_FLOOR)
    canvas.box("Metal5", lx_pin[0], lx_pin[1], lx_pin[2], y1)

    # Cp: bottom plate up to the vss bus, top plate down to the rfout pin
    x1, y1, x2, y2 = cells[shunt["name"]]
    vss_bus = buses["vss"]
    canvas.box("Metal5", max(x1, vss_bus[0]), y2, min(x2, vss_bus[2]), vss_bus[1])
    canvas.stack(max(x1, vss_bus[0]), vss_bus[1], min(x2, vss_bus[2]), vss_bus[3], BUS_LAYERS[-1], "Metal5")
    rfout_x = snap((x1 + x2) / 2)
    canvas.box("TopMetal1", rfout_x - 2.5, 0.0, rfout_x + 2.5, (y1 + y2) / 2)
    rfout_pin = (rfout_x - 2.5, 0.0, rfout_x + 2.5, CAP_FLOOR)

    # Predriver tiers, placed along x first
    print("pa_vmcd layout: predriver and input stage")
    virtual = virtual_rails(devices)
    local = local_nets(devices)
    limit = max(stage["right"] - 2 * STRAP_ZONE, 40.0)
    gate_columns = [(column["net"], column["x"]) for column in stage["columns"]]
    tiers, decaps = pack_tiers(canvas, mos, devices, [net for net, _ in gate_columns], limit, virtual)
    for spec in coupling:
        if not any(spec is cap for tier in tiers for cap in tier.capacitors):
            fail(f"the coupling capacitor {spec['name']} is outside the predriver groups")
    for tier in tiers:
        tier.nmos = row_order(tier.nmos, gate_columns, local)
        tier.pmos = row_order(tier.pmos, gate_columns, local)
        tier.nmos, long_nmos, tier.capacitors, level = bank_parts(tier.nmos, tier.resistors, tier.capacitors)
        names = {kind: {device.name for device in row} for kind, row in (("nmos", tier.nmos), ("pmos", tier.pmos))}
        through = TRUE_RAILS if tier.virtual else {"nmos": None, "pmos": None}
        tier.nrow = Row(canvas, tier.nmos, tier.n_rail, True, through["nmos"],
                        [net for net, pair in local.items() if set(pair) <= names["nmos"]])
        tier.prow = Row(canvas, tier.pmos, tier.p_rail, False, through["pmos"],
                        [net for net, pair in local.items() if set(pair) <= names["pmos"]])
        tier.bank = Bank(canvas, tier.resistors, long_nmos, level, tier.n_rail, through["nmos"])

    # Supply straps at the left edge: the true supplies, then the virtual rails
    strap_nets = list(TRUE_RAILS.values()) + ([virtual["nmos"], virtual["pmos"]] if virtual else [])
    straps = {}
    for index, net in enumerate(strap_nets):
        x1 = index * (STRAP_WIDTH + STRAP_SPACING)
        straps[net] = (x1, x1 + STRAP_WIDTH)

    def strap_pins(channel):
        # Take a rail net that a channel holds, such as a bias resistor end, along its track to its strap
        for net in sorted(channel.nets() & set(straps)):
            x1, x2 = straps[net]
            channel.add(net, (x1 + x2) / 2, 0.0, "strap", width=STRAP_WIDTH)

    # Find which tiers each net reaches, before the rows have their places
    widths = {column["net"]: COLUMN_WIDTH for column in stage["columns"]}
    presence = {}
    for index, tier in enumerate(tiers):
        trial = Channel(widths)
        tier.nrow.placed = [(device, 0.0, 0.0, 0.0) for device in tier.nmos]
        tier.prow.placed = [(device, 0.0, 0.0, 0.0) for device in tier.pmos]
        tier.nrow.draw(trial, 0.0, 0.0, dry=True)
        tier.prow.draw(trial, 0.0, 0.0, dry=True)
        tier.bank.draw(trial, 0.0, dry=True)
        for spec in tier.capacitors:
            trial.add(spec["pins"]["minus"], 0.0, 0.0, "above")
        for net in trial.nets():
            presence.setdefault(net, set()).add(index)

    # Metal4 verticals: one from each gate column up, one through the corridor for each other shared net
    verticals = []
    trunks = set()
    for column in stage["columns"]:
        net = column["net"]
        if net not in presence:
            fail(f"no predriver device drives {net}")
        reach = max(presence[net]) if net not in trunks else min(presence[net])
        trunks.add(net)
        verticals.append({"net": net, "x": column["x"], "width": COLUMN_WIDTH, "low": column["high"] - 0.3,
                          "tiers": [index for index in sorted(presence[net]) if index <= reach], "reach": reach})
    def keepout(vertical):
        half = vertical["width"] / 2 + TRUNK_CLEARANCE
        return (vertical["x"] - half, vertical["x"] + half)

    row_start = STRAP_ZONE + NWELL_TIE_ENCLOSURE + RING_WIDTH + 0.8
    reserved = [keepout(vertical) for vertical in verticals]
    slot = row_start + TRUNK_CLEARANCE
    # Put the trunks that climb highest nearest the edge, so that the upper tiers start further left
    for net in sorted(presence, key=lambda name: (-max(presence[name]), min(presence[name]), name)):
        if net in trunks or net in straps or len(presence[net]) < 2:
            continue
        vertical = {"net": net, "x": snap_up(slot + TRUNK_WIDTH / 2), "width": TRUNK_WIDTH, "low": None,
                    "tiers": sorted(presence[net]), "reach": max(presence[net])}
        while overlaps(*keepout(vertical), reserved):
            vertical["x"] = snap_up(vertical["x"] + GRID * 20)
        verticals.append(vertical)
        reserved.append(keepout(vertical))
        slot = keepout(vertical)[1]

    # Place each tier in x, then size its channel
    for index, tier in enumerate(tiers):
        reserved = [keepout(vertical) for vertical in verticals if index <= max(vertical["tiers"])]
        tier.nrow.place(row_start, [])
        tier.prow.place(row_start, reserved)
        tier.bank.x = snap_up(tier.nrow.right + DEVICE_GAP)
        tier.n_right = snap_up((tier.bank.x + tier.bank.width() + DEVICE_GAP) if tier.resistors else tier.nrow.right)
        if tier is tiers[0]:
            # Stretch the first substrate ring over the NMOS switches for the vss straps
            tier.n_right = max(tier.n_right, stage["n_ring_right"] - RING_WIDTH)
        cap_end = 0.0
        tier.cap_places = []
        if tier.capacitors:
            # Put the capacitors inside the PMOS row, after its signal devices and before the wide
            # power-down devices, so that their bottom plates lie next to the inputs they drive.
            lead = Row(canvas, [device for device in tier.pmos if not wide_sleeper(device) and not long_gate(device)],
                       tier.p_rail, False)
            cap_x = snap_up(lead.place(row_start, reserved) + DEVICE_GAP)
            first_x = None
            for spec in tier.capacitors:
                while True:
                    span = (cap_x, cap_x + spec["w"] + 2 * MIM_METAL5_ENCLOSURE)
                    clash = overlaps(span[0], span[1], reserved)
                    if not clash:
                        break
                    cap_x = snap_up(min(clash)[1])
                first_x = cap_x if first_x is None else first_x
                tier.cap_places.append((spec, cap_x, cap_x + MIM_METAL5_ENCLOSURE + 0.5))
                cap_x = snap_up(span[1] + DEVICE_GAP)
            cap_end = cap_x
            tier.prow.place(row_start, reserved + [(first_x, cap_end)])
        tier.p_right = snap_up(max(tier.prow.right, row_start + 2.0, cap_end) + DEVICE_GAP)
        trial = Channel(widths)
        tier.nrow.draw(trial, 0.0, 0.0, dry=True)
        tier.prow.draw(trial, 0.0, 0.0, dry=True)
        tier.bank.draw(trial, 0.0, dry=True)
        for spec, _, stub in tier.cap_places:
            trial.add(spec["pins"]["minus"], stub, 0.0, "above")
        for vertical in verticals:
            if tiers.index(tier) in vertical["tiers"]:
                trial.add(vertical["net"], vertical["x"], 0.0, "tap", width=vertical["width"])
        strap_pins(trial)
        # Keep the n-well ring's nBuLay clear of the NMOS row even for a nearly empty channel
        tier.channel_height = max(trial.assign(0.0), NBULAY_NACTIV_SPACING + NBULAY_PACTIV_SPACING)

    # Decoupling capacitors to the right of the virtual tiers, between their outer rails
    virtual_tiers = [tier for tier in tiers if tier.virtual]
    if decaps and not virtual_tiers:
        fail(f"{', '.join(spec['name'] for spec in decaps)} decouple rails that no tier uses")
    decap_x = 0.0
    if virtual_tiers:
        decap_x = snap_up(max(max(tier.n_right, tier.p_right) for tier in virtual_tiers) + RING_WIDTH
                          + NWELL_TIE_ENCLOSURE + DECAP_GAP)
    decap_height = max([spec["l"] + 2 * MIM_METAL5_ENCLOSURE for spec in decaps] + [0.0])

    def stack_tier(tier, y):
        tier.rail = y
        floor = y + RAIL_WIDTH
        if tier.virtual:
            tier.n_band = snap_up(floor + VIRTUAL_RAIL_GAP)
            floor = tier.n_band + VIRTUAL_RAIL_WIDTH
        tier.n_floor = floor
        base = floor
        if tier.nrow.local:
            tier.nrow.bar = (snap_up(floor + ROW_GAP), snap_up(floor + ROW_GAP) + LOCAL_BAR_WIDTH)
            base = tier.nrow.bar[1]
        tier.nrow.through_edge = y + RAIL_WIDTH / 2
        tier.bank.foot.through_edge = tier.nrow.through_edge
        tier.bank.rail_edge = floor
        tier.bank.rail_span = (y + RAIL_INSET, y + RAIL_WIDTH - RAIL_INSET)
        tier.bank.rail_layer = THROUGH_LAYERS[-1] if tier.virtual else "Metal2"
        tier.nedge = snap_up(base + ROW_GAP + max(tier.nrow.height(), tier.bank.height()))
        tier.nbar = snap_up(tier.nedge + Row.pad_depth() + BAR_GAP)
        tier.channel_bottom = tier.nbar + RING_WIDTH + CHANNEL_MARGIN
        tier.pbar = snap_up(tier.channel_bottom + tier.channel_height + CHANNEL_MARGIN)
        tier.pedge = snap_up(tier.pbar + RING_WIDTH + BAR_GAP + Row.pad_depth())
        ceiling = tier.pedge + tier.prow.height()
        if tier.prow.local:
            tier.prow.bar = (snap_up(ceiling + ROW_GAP), snap_up(ceiling + ROW_GAP) + LOCAL_BAR_WIDTH)
            ceiling = tier.prow.bar[1]
        tier.p_floor = snap_up(ceiling + ROW_GAP)
        tier.prail = tier.p_floor
        if tier.virtual:
            tier.p_band = tier.p_floor
            tier.prail = snap_up(tier.p_band + VIRTUAL_RAIL_WIDTH + VIRTUAL_RAIL_GAP)
        tier.prow.through_edge = tier.prail + RAIL_WIDTH / 2
        tier.top = tier.prail + RAIL_WIDTH
        following = tier.top + NWELL_TIE_ENCLOSURE + NBULAY_PACTIV_SPACING + TIER_GAP
        for spec, cap_x, _ in tier.cap_places:
            tier.cap_y = tier.pbar + RING_WIDTH + MIM_METAL5_ENCLOSURE
            following = max(following, snap_up(tier.cap_y + spec["l"] + MIM_METAL5_ENCLOSURE + TIER_GAP))
        return following

    # Stack the tiers in y; raise the last virtual tier until its outer rails clear the decoupling capacitors
    y = snap_up(upper_bus_top + TIER_GAP)
    for tier in tiers:
        following = stack_tier(tier, y)
        if decaps and tier is virtual_tiers[-1]:
            lower = virtual_tiers[0]
            tier.decap_bottom = snap_up(lower.n_band + VIRTUAL_RAIL_WIDTH + DECAP_GAP)
            needed = tier.decap_bottom + decap_height + DECAP_GAP
            if tier.p_band < needed:
                if tier is lower:
                    tier.channel_height += snap_up(needed - tier.p_band)
                    following = stack_tier(tier, y)
                else:
                    following = stack_tier(tier, snap_up(y + needed - tier.p_band))
        y = following

    # Draw the tiers
    for index, tier in enumerate(tiers):
        channel = Channel(widths)
        tier.nrow.draw(channel, tier.nedge, tier.n_floor)
        tier.prow.draw(channel, tier.pedge, tier.p_floor)
        tier.bank.draw(channel, tier.nedge)
        for spec, _, x, _ in tier.bank.cap_places:
            figures[f"{spec['name']}_at_um"] = (f"{round(tier.bank.x + x, 2)}, "
                                                f"{round(tier.nedge - spec['l'] - 2 * MIM_METAL5_ENCLOSURE, 2)}")
        tier.cap_pins = []
        for spec, cap_x, stub in tier.cap_places:
            mim_x = cap_x + MIM_METAL5_ENCLOSURE
            device = Device(canvas, spec)
            canvas.place(device.pcell, mim_x, tier.cap_y)
            tab = tier.pbar
            canvas.box("Metal5", stub - STRIP / 2, tab, stub + STRIP / 2, tier.cap_y - MIM_METAL5_ENCLOSURE + 0.1)
            canvas.vias("Via4", stub - STRIP / 2, tab, stub + STRIP / 2, tab + STRIP)
            channel.add(spec["pins"]["minus"], stub, tab + STRIP, "above")
            plate = device.plate
            tier.cap_pins.append((spec, (mim_x + plate.left + 0.1, tier.cap_y + plate.bottom + 0.1,
                                         mim_x + plate.right - 0.1, tier.cap_y + plate.top - 0.1)))

        # Join the top plates of the capacitors of one net on TopMetal1
        for (spec, first), (other, second) in zip(tier.cap_pins, tier.cap_pins[1:]):
            if spec["pins"]["plus"] != other["pins"]["plus"]:
                fail(f"{spec['name']} and {other['name']} share a tier but not their top plate net")
            middle = (first[1] + first[3]) / 2
            canvas.box("TopMetal1", first[2] - 1.0, middle - 2.0, second[0] + 1.0, middle + 2.0)
        for vertical in verticals:
            if index in vertical["tiers"]:
                channel.add(vertical["net"], vertical["x"], 0.0, "tap", width=vertical["width"])
        strap_pins(channel)
        channel.assign(tier.channel_bottom)
        if channel.top > tier.channel_bottom + tier.channel_height + 1e-6:
            fail("a channel grew between sizing and drawing")
        channel.draw(canvas)
        tier.channel = channel

        # Rings, rails and wells
        ring(canvas, "ptap1", STRAP_ZONE + NWELL_TIE_ENCLOSURE, tier.rail, tier.n_right + RING_WIDTH,
             tier.nbar + RING_WIDTH, bottom_width=RAIL_WIDTH)
        ring(canvas, "ntap1", STRAP_ZONE + NWELL_TIE_ENCLOSURE, tier.pbar, tier.p_right + RING_WIDTH, tier.top,
             top_width=RAIL_WIDTH)
        canvas.box("NWell", STRAP_ZONE, tier.pbar - NWELL_TIE_ENCLOSURE, tier.p_right + RING_WIDTH + NWELL_TIE_ENCLOSURE,
                   tier.top + NWELL_TIE_ENCLOSURE)
        if tier.prow.placed:
            canvas.box("pSD", row_start - PSD_PACTIV_ENCLOSURE, tier.pedge - Row.pad_depth() - 0.1, tier.prow.right,
                       tier.pedge + tier.prow.height() + PSD_SPACING)
        tier.rails = {}
        for y1, x2, net in ((tier.rail, tier.n_right + RING_WIDTH, tier.nrow.through or tier.n_rail),
                            (tier.prail, tier.p_right + RING_WIDTH, tier.prow.through or tier.p_rail)):
            y2 = y1 + RAIL_WIDTH - RAIL_INSET
            y1 = y1 + RAIL_INSET
            canvas.box("Metal1", 0.0, y1, STRAP_ZONE + NWELL_TIE_ENCLOSURE + 0.5, y2)
            canvas.box("Metal2", 0.0, y1, x2 - RAIL_INSET, y2)
            canvas.vias("Via1", STRAP_ZONE + NWELL_TIE_ENCLOSURE + 0.3, y1, x2 - 0.3, y2)
            if tier.virtual:
                # Carry the current of the header or footer along the tap bar on Metal3 as well
                canvas.box("Metal3", STRAP_ZONE + NWELL_TIE_ENCLOSURE, y1, x2 - RAIL_INSET, y2)
                canvas.vias("Via2", STRAP_ZONE + NWELL_TIE_ENCLOSURE + 0.3, y1, x2 - 0.3, y2)
            tier.rails[net] = (y1, y2, x2 - RAIL_INSET)
        if tier.virtual:
            inner_left = STRAP_ZONE + NWELL_TIE_ENCLOSURE + RING_WIDTH + VIRTUAL_RAIL_GAP
            for y1, x2, net in ((tier.n_band, tier.n_right, tier.n_rail), (tier.p_band, tier.p_right, tier.p_rail)):
                y2 = y1 + VIRTUAL_RAIL_WIDTH
                canvas.box("Metal1", inner_left, y1, x2 - VIRTUAL_RAIL_GAP, y2)
                canvas.box("Metal2", 0.0, y1, x2 - VIRTUAL_RAIL_GAP, y2)
                canvas.vias("Via1", inner_left, y1, x2 - VIRTUAL_RAIL_GAP, y2)
                tier.rails[net] = (y1, y2, x2 - VIRTUAL_RAIL_GAP)
        for row in (tier.nrow, tier.prow):
            for net in sorted(row.local):
                spans = [(x, x + width) for device, x, _, width in row.placed if net in device.pins.values()]
                low, high = min(span[0] for span in spans), max(span[1] for span in spans)
                for layer in LOCAL_BAR_LAYERS:
                    canvas.box(layer, low, row.bar[0], high, row.bar[1])
                for level in range(1, len(LOCAL_BAR_LAYERS)):
                    canvas.vias(VIAS[level], low, row.bar[0], high, row.bar[1])
                figures[f"{net}_bar_um"] = f"{round(high - low, 2)} x {LOCAL_BAR_WIDTH}"
                tier.locals.append((net, low, row.bar[0], high, row.bar[1]))

    # Verticals on Metal4
    for vertical in verticals:
        tracks = [tiers[index].channel.track[vertical["net"]] for index in vertical["tiers"]]
        high = max(centre + width / 2 for centre, width in tracks)
        low = vertical["low"] if vertical["low"] is not None else min(centre - width / 2 for centre, width in tracks)
        half = vertical["width"] / 2
        canvas.box("Metal4", vertical["x"] - half, low, vertical["x"] + half, high)
        vertical["box"] = (vertical["x"] - half, low, vertical["x"] + half, high)

    # Supply straps on Metal5 at the left edge join the rails of all tiers
    for net, (x1, x2) in straps.items():
        spans = [(tier.rails[net][0], tier.rails[net][1]) for tier in tiers if net in tier.rails]
        for tier in tiers:
            if net in tier.channel.track:
                centre, width = tier.channel.track[net]
                spans.append((centre - width / 2, centre + width / 2))
        if not spans:
            continue
        canvas.box("Metal5", x1, min(span[0] for span in spans), x2, max(span[1] for span in spans))
        for tier in tiers:
            if net in tier.rails:
                y1, y2, _ = tier.rails[net]
                canvas.stack(x1, y1, x2, y2, "Metal2", "Metal5")

    # Decoupling capacitors: bottom plates down to the lower rails of the first virtual tier, top plates
    # up to the upper rails of the last one
    for spec in decaps:
        lower, upper = virtual_tiers[0], virtual_tiers[-1]
        low_net, high_net = spec["pins"]["minus"], spec["pins"]["plus"]
        if low_net not in (lower.n_rail, TRUE_RAILS["nmos"]) or high_net not in (upper.p_rail, TRUE_RAILS["pmos"]):
            fail(f"{spec['name']} must run from a low rail (bottom plate) to a high rail (top plate)")
        device = Device(canvas, spec)
        mim_x = decap_x + MIM_METAL5_ENCLOSURE
        mim_y = upper.decap_bottom + MIM_METAL5_ENCLOSURE
        canvas.place(device.pcell, mim_x, mim_y)
        right = decap_x + spec["w"] + 2 * MIM_METAL5_ENCLOSURE
        tab_low, tab_high = decap_x + 1.0, right - 1.0

        # Bottom plate: a Metal5 tab down to its rail, which runs on under the capacitors
        y1, y2, end = lower.rails[low_net]
        canvas.box("Metal2", end - 1.0, y1, tab_high, y2)
        canvas.box("Metal5", tab_low, y1, tab_high, upper.decap_bottom + 1.0)
        canvas.stack(tab_low, y1, tab_high, y2, "Metal2", "Metal5")

        # Top plate: a TopMetal1 tab up past the bottom plate to its rail, then down to Metal2
        y1, y2, end = upper.rails[high_net]
        plate = device.plate
        centre = snap(mim_x + (plate.left + plate.right) / 2)
        half = min(spec["w"] / 2 - 2.0, SLIT_FREE_WIDTH / 2 - 1.0, 10.0)
        canvas.box("Metal2", end - 1.0, y1, centre + half, y2)
        canvas.box("TopMetal1", centre - half, mim_y + plate.top - 1.0, centre + half, y2)
        canvas.stack(centre - half, y1, centre + half, y2, "Metal2", "Metal5")
        canvas.vias("TopVia1", centre - half, y1, centre + half, y2)
        figures[f"{spec['name']}_at_um"] = f"{round(decap_x, 2)}, {round(upper.decap_bottom, 2)}"
        decap_x = snap_up(right + DECAP_GAP)

    # Tie the first tier's vss rail to the switch ring on Metal1
    first = tiers[0]
    strap_low = stage["n_ring"] + RING_WIDTH + 1.0
    strap_high = min(stage["n_ring_right"], first.n_right + RING_WIDTH) - RING_WIDTH - 1.0
    if strap_high - strap_low < 2.0:
        fail("the first tier does not reach over the NMOS switches for its vss straps")
    for x in sorted({strap_low, snap((strap_low + strap_high) / 2 - 1.0), strap_high - 2.0}):
        canvas.box("Metal1", x, stage["ring_top"] - RING_WIDTH + RAIL_INSET, x + 2.0, first.rail + RAIL_WIDTH - RAIL_INSET)

    # Labels: ports with pins, the inner nets drain, gate_n and gate_p as text
    print("pa_vmcd layout: labels")
    plates = [box for tier in tiers for spec, box in tier.cap_pins if spec is coupling[0]]
    canvas.label("TopMetal1", "in", *plates[0], pin=True)
    for tier in tiers:
        for net, (y1, y2, x2) in tier.rails.items():
            if virtual and net in virtual.values():
                canvas.label("Metal2", net, x2 - 2.0, y1, x2 - 1.0, y2, pin=False)
        for net, x1, y1, x2, y2 in tier.locals:
            canvas.label("Metal2", net, x1, y1, x1 + 1.0, y2, pin=False)
    pd_vertical = [vertical for vertical in verticals if vertical["net"] == "pd"]
    if pd_vertical:
        x1, y1, x2, y2 = pd_vertical[0]["box"]
        canvas.label("Metal4", "pd", x1, y1, x2, min(y2, y1 + 2.0), pin=True)
    else:
        tier = [tier for tier in tiers if "pd" in tier.channel.spans][0]
        low, high = tier.channel.spans["pd"]
        centre, width = tier.channel.track["pd"]
        canvas.label("Metal3", "pd", low, centre - width / 2, min(high, low + 2.0), centre + width / 2, pin=True)
    canvas.label("Metal5", "lx", *lx_pin, pin=True)
    canvas.label("TopMetal1", "rfout", *rfout_pin, pin=True)
    vdd = buses["vdd"]
    canvas.label("Metal2", "vdd", vdd[0], vdd[1], vdd[0] + 1.0, vdd[3], pin=True)
    vss = buses["vss"]
    canvas.label("Metal2", "vss", vss[2] - 1.0, vss[1], vss[2], vss[3], pin=True)
    x1, x2 = straps["vdd_drv"]
    y1, y2, _ = tiers[0].rails["vdd_drv"]
    canvas.label("Metal5", "vdd_drv", x1, y1, x2, y2, pin=True)
    drain = buses["drain"]
    canvas.label("Metal2", "drain", drain[0] + 1.0, drain[1], drain[0] + 2.0, drain[3], pin=False)
    for column in stage["columns"]:
        if column["net"] in ("gate_n", "gate_p"):
            canvas.label("Metal4", column["net"], column["left"], column["low"], column["left"] + COLUMN_WIDTH,
                         column["high"], pin=False)

    # Move the macro to the origin and write it
    box = top.dbbox()
    top.transform(db.Trans(db.Point(-int(round(box.left / layout.dbu)), -int(round(box.bottom / layout.dbu)))))
    box = top.dbbox()
    figures["width_um"] = round(box.width(), 3)
    figures["height_um"] = round(box.height(), 3)
    figures["area_um2"] = round(box.width() * box.height(), 1)
    figures["tiers"] = len(tiers)
    figures["bus_width_um"] = BUS_WIDTH
    for net in ("gate_p", "gate_n"):
        vertical = [vertical for vertical in verticals if vertical["net"] == net][0]
        tier = tiers[min(vertical["tiers"])]
        low, high = tier.channel.spans[net]
        figures[f"{net}_wire_um"] = round((high - low) + (vertical["box"][3] - vertical["box"][1]), 1)
    for spec in coupling:
        net = spec["pins"]["minus"]
        tier = [tier for tier in tiers if net in tier.channel.spans][0]
        low, high = tier.channel.spans[net]
        figures[f"{net}_track_um"] = round(high - low, 1)
    # Drop the PCell variants that were made only to measure a split
    for cell in list(layout.top_cells()):
        if cell.cell_index() != top.cell_index():
            layout.prune_cell(cell.cell_index(), -1)
    if len(layout.top_cells()) != 1:
        fail("the layout holds more than one top cell")
    layout.write(output_path)
    return figures


def main():
    path = globals().get("sizing")
    output = globals().get("output")
    if not path:
        fail("no sizing file given (-rd sizing=PATH)")
    if not output:
        fail("no output file given (-rd output=PATH)")
    ports, devices = load_sizing(path)
    figures = build(ports, devices, output)
    for key, value in figures.items():
        print(f"pa_vmcd layout: {key} = {value}")
    print(f"pa_vmcd layout: wrote {output}")


main()
