# pa_vmcd macro layout
import json
import math
import sys

import klayout.db as db

# Design rules (um), SG13G2 layout rules
GRID = 0.005
ACTIV_SPACING = 0.21                 # Act.b
GATPOLY_SPACING = 0.18               # Gat.b
GATPOLY_ACTIV_SPACING = 0.07         # Gat.d
GATPOLY_ENDCAP = 0.18                # Gat.c
CONT_SIZE = 0.16                     # Cnt.a
CONT_SPACING = 0.18                  # Cnt.b
CONT_POLY_ENCLOSURE = 0.07           # Cnt.d
CONT_POLY_ACTIV_SPACING = 0.14       # Cnt.e
METAL1_SPACING = 0.18                # M1.b
METAL1_WIDE_SPACING = 0.22           # M1.e
METAL1_CONT_ENDCAP = 0.05            # M1.c1
METAL1_MIN_AREA = 0.09               # M1.d
METALN_SPACING = 0.21                # M2.b .. M5.b
METALN_WIDE_SPACING = 0.24           # M2.e .. M5.e
WIDE_LINE = 0.39                     # M2.e .. M5.e width threshold
METAL_HUGE_SPACING = 0.60            # M1.f, M2.f .. M5.f
METALN_MIN_AREA = 0.144              # M2.d .. M5.d
VIA_SIZE = 0.19                      # V1.a, V2.a .. V4.a
VIA_SPACING = 0.22                   # V1.b, V2.b .. V4.b
VIA_ARRAY_SPACING = 0.29             # V1.b1, V2.b1 .. V4.b1
VIA_ENDCAP = 0.05                    # V1.c1, V2.c1 .. V4.c1
TOPVIA1_SIZE = 0.42                  # TV1.a
TOPVIA1_SPACING = 0.42               # TV1.b
TOPVIA1_METAL5_ENCLOSURE = 0.10      # TV1.c
TOPVIA1_TOPMETAL1_ENCLOSURE = 0.42   # TV1.d
TOPMETAL1_WIDTH = 1.64               # TM1.a
TOPMETAL1_SPACING = 1.64             # TM1.b
MIM_METAL5_ENCLOSURE = 0.60          # MIM.c
MIM_TOPMETAL1_SPACING = 0.60         # MIM.e
NWELL_DIFFERENT_NET_SPACING = 1.80   # NW.b1
NWELL_PACTIV_ENCLOSURE = 0.31        # NW.c
NWELL_NACTIV_SPACING = 0.31          # NW.d
NWELL_TIE_ENCLOSURE = 0.24           # NW.e
NWELL_PTAP_SPACING = 0.24            # NW.f
NBULAY_NWELL_SPACING = 2.20          # NBL.d
NBULAY_NACTIV_SPACING = 1.00         # NBL.e
NBULAY_PACTIV_SPACING = 0.50         # NBL.f
NTAP_WIDTH = 1.00                    # NBL.a, the nBuLay that ntap1 draws
PSD_NACTIV_SPACING = 0.18            # pSD.d
PSD_NGATE_SPACING = 0.30             # pSD.j
PSD_PACTIV_ENCLOSURE = 0.18          # pSD.c
SLIT_FREE_WIDTH = 30.0               # Slt.c

# Electromigration limits, SG13G2 process specification table 2.15 (11 years at 105 C)
JMAX_METAL1 = 1.0                    # mA/um, JMAXM1
JMAX_METALN = 2.0                    # mA/um, JMAXM2 .. JMAXM5
IMAX_VIA = 0.4                       # mA per via, JMAXVIA1 .. JMAXVIA4
PEAK_CURRENT = 20.0                  # mA through vdd, MP, drain, MN, MF and vss

# Size every high-current bus for the Metal1 limit on each of its four layers, which
# leaves a factor of two against the Metal2 to Metal5 limit.
BUS_LAYERS = ("Metal2", "Metal3", "Metal4", "Metal5")
BUS_WIDTH = math.ceil(PEAK_CURRENT / (JMAX_METAL1 * len(BUS_LAYERS)))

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

# Derived pitches
STRIP = VIA_SIZE + 2 * VIA_ENDCAP
TRACK_PITCH = STRIP + METALN_SPACING
RING_WIDTH = NTAP_WIDTH
RAIL_WIDTH = 2 * NTAP_WIDTH
RAIL_OVERLAP = 0.4
ISLAND_LENGTH = 0.55
CELL = "pa_vmcd"


def fail(message):
    sys.stderr.write(f"pa_vmcd layout: {message}\n")
    sys.exit(1)


def snap(value):
    return round(value / GRID) * GRID


def snap_up(value):
    return math.ceil(value / GRID - 1e-6) * GRID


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
    for name in ("MP", "MN", "MF", "CS", "CP", "CC"):
        if name not in devices:
            fail(f"{path}: device {name} is missing")
    for name in ("in", "pd", "lx", "rfout", "vdd", "vdd_drv", "vss"):
        if name not in ports:
            fail(f"{path}: port {name} is missing")
    for device in devices.values():
        if device["kind"] in ("nmos", "pmos"):
            finger = device["w"] / device["ng"]
            on_grid = abs(finger * 100 - round(finger * 100)) < 1e-6
            if finger < 0.3 and not on_grid:
                fail(f"{device['name']}: finger width {finger:.4f} um is under 0.3 um and off the 10 nm grid")
    return ports, devices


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
        # Fill the box with a centred via array that keeps the endcap enclosure on every side.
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
        if self.kind == "rppd":
            dbu = layout.dbu
            self.pads = [db.DBox(box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)
                         for box in self.boxes(canvas, "Metal1")]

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


class Channel:
    """Horizontal Metal3 tracks between the NMOS row (stubs on Metal2) and the PMOS row (stubs on Metal4)."""

    def __init__(self):
        self.pins = []
        self.widths = {}

    def add(self, net, x, y, side, width=STRIP):
        self.pins.append({"net": net, "x": x, "y": y, "side": side, "width": width})

    def nets(self):
        return sorted({pin["net"] for pin in self.pins})

    def assign(self, bottom):
        spans = {}
        for pin in self.pins:
            low, high = spans.get(pin["net"], (math.inf, -math.inf))
            spans[pin["net"]] = (min(low, pin["x"] - pin["width"] / 2), max(high, pin["x"] + pin["width"] / 2))
        self.spans = spans
        order = sorted(spans, key=lambda net: (spans[net][0], net))
        tracks = []
        placement = {}
        for net in order:
            low, high = spans[net]
            width = self.widths.get(net, STRIP)
            for index, track in enumerate(tracks):
                if track["end"] + METALN_SPACING <= low and track["width"] >= width:
                    track["end"] = high
                    placement[net] = index
                    break
            else:
                tracks.append({"end": high, "width": width})
                placement[net] = len(tracks) - 1
        y = bottom
        centres = []
        previous = 0.0
        for track in tracks:
            if centres:
                y += METALN_WIDE_SPACING if max(previous, track["width"]) > WIDE_LINE else METALN_SPACING
            centres.append(snap_up(y + track["width"] / 2))
            y = centres[-1] + track["width"] / 2
            previous = track["width"]
        self.top = snap_up(y)
        self.bottom = bottom
        self.track = {net: (centres[placement[net]], tracks[placement[net]]["width"]) for net in spans}
        return self.top

    def draw(self, canvas):
        for net, (low, high) in self.spans.items():
            centre, width = self.track[net]
            canvas.box("Metal3", low, centre - width / 2, high, centre + width / 2)
        for pin in self.pins:
            centre, width = self.track[pin["net"]]
            half = pin["width"] / 2
            x1, x2 = pin["x"] - half, pin["x"] + half
            if pin["side"] == "below":
                canvas.box("Metal2", x1, pin["y"], x2, centre + width / 2)
                canvas.vias("Via2", x1, centre - width / 2, x2, centre + width / 2)
            elif pin["side"] == "above":
                canvas.box("Metal4", x1, centre - width / 2, x2, pin["y"])
                canvas.vias("Via3", x1, centre - width / 2, x2, centre + width / 2)
            elif pin["side"] == "exit":
                canvas.box("Metal4", x1, pin["y"], x2, centre + width / 2)
                canvas.vias("Via3", x1, centre - width / 2, x2, centre + width / 2)
            elif pin["side"] == "port":
                pass


class Row:
    """One row of predriver transistors facing the routing channel."""

    def __init__(self, canvas, devices, rail, below_channel):
        self.canvas = canvas
        self.devices = devices
        self.rail = rail
        self.below_channel = below_channel

    @staticmethod
    def footprint(device):
        # Put the gate pad beyond the last strip, one Metal2 space clear of its stub.
        strip_right = device.strips[-1] + STRIP / 2 - device.active.right
        pad_left = device.active.right + strip_right + METALN_SPACING
        pad_offset = snap_up(pad_left + STRIP / 2) - device.active.left
        strip_left = device.strips[0] - STRIP / 2 - device.active.left
        width = pad_offset + STRIP / 2 + METALN_SPACING - strip_left
        poly_end = pad_offset + CONT_SIZE / 2 + CONT_POLY_ENCLOSURE
        width = max(width, poly_end + GATPOLY_ACTIV_SPACING, poly_end + GATPOLY_SPACING - device.fingers[0])
        if device.kind == "pmos":
            width = max(width, device.active.width() + 2 * PSD_PACTIV_ENCLOSURE + 0.31)
        return pad_offset, snap_up(width)

    def place(self, start, reserved):
        # Walk left to right and skip the x ranges kept free for the channel exits.
        self.placed = []
        x = start
        for device in self.devices:
            pad_offset, width = self.footprint(device)
            while True:
                clash = [span for span in reserved if x < span[1] and x + width > span[0]]
                if not clash:
                    break
                x = snap_up(max(span[1] for span in clash))
            self.placed.append((device, x, pad_offset, width))
            x = snap_up(x + width)
        self.right = x
        return x

    def pad_depth(self):
        return METAL1_SPACING + STRIP + 0.04

    def draw(self, channel, edge, rail_edge, dry=False):
        canvas = self.canvas if not dry else DryCanvas()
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
            canvas.box("GatPoly", first, near + sign * (GATPOLY_ENDCAP - 0.05),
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

            # Source and drain strips: rail nets on Metal1, the rest up to the channel
            for index, centre in enumerate(device.strips):
                net = strip_net(device, index)
                strip_x = x + centre - device.active.left
                if net == self.rail:
                    canvas.box("Metal1", strip_x - 0.08, far, strip_x + 0.08, rail_edge - sign * RAIL_OVERLAP)
                    continue
                canvas.box("Metal1", strip_x - STRIP / 2, y_low, strip_x + STRIP / 2, y_high)
                if self.below_channel:
                    canvas.vias("Via1", strip_x - STRIP / 2, y_low, strip_x + STRIP / 2, y_high)
                    channel.add(net, strip_x, y_low, "below")
                else:
                    for level in range(1, 4):
                        canvas.box(METALS[level], strip_x - STRIP / 2, y_low, strip_x + STRIP / 2,
                                   max(y_high, y_low + ISLAND_LENGTH))
                        canvas.vias(VIAS[level - 1], strip_x - STRIP / 2, y_low, strip_x + STRIP / 2, y_high)
                    channel.add(net, strip_x, y_high, "above")


class DryCanvas:
    """Stands in for the canvas while the channel pins are counted before the rows have their y."""

    def place(self, *args, **kwargs):
        pass

    def box(self, *args, **kwargs):
        pass

    def vias(self, *args, **kwargs):
        return 1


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
        canvas.box("Metal1", left + 0.25, y1 + 0.25, left + width - 0.25, y2 - 0.25)
        if tap == "ptap1":
            canvas.box("pSD", left - 0.03, y1, left + width + 0.03, y2)


def strap(canvas, layer, x1, y1, x2, y2):
    canvas.box(layer, x1, y1, x2, y2)


def build(ports, devices, output_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    canvas = Canvas(layout, top)
    figures = {}

    print("pa_vmcd layout: reading the kit PCells")
    mos = {name: Device(canvas, spec) for name, spec in devices.items() if spec["kind"] in ("nmos", "pmos")}
    for name in ("MP", "MN", "MF"):
        if devices[name]["group"] != "output":
            fail(f"{name} is not in the output group")
    mp, mn, mf = mos["MP"], mos["MN"], mos["MF"]
    cs, cp, cc = devices["CS"], devices["CP"], devices["CC"]
    resistors = [spec for spec in devices.values() if spec["kind"] == "rppd"]
    if len(resistors) > 2:
        fail("the input stage holds more than two rppd resistors")

    # Output row, x positions
    print("pa_vmcd layout: output switches")
    column_width = 1.0
    column_gap = METAL_HUGE_SPACING + 0.3
    ring_gap = 0.6
    well_left = 0.0
    mp_ring_left = well_left + NWELL_TIE_ENCLOSURE
    mp_x = snap_up(mp_ring_left + RING_WIDTH + ring_gap)
    mp_column = snap_up(mp_x + mp.active.width() + column_gap)
    mp_ring_right = mp_column + column_width + ring_gap + RING_WIDTH
    mp_well_right = mp_ring_right + NWELL_TIE_ENCLOSURE
    n_ring_left = snap_up(mp_well_right + max(NWELL_PTAP_SPACING, NBULAY_PACTIV_SPACING) + 0.5)
    mn_column = n_ring_left + RING_WIDTH + ring_gap
    mn_x = snap_up(mn_column + column_width + column_gap)
    mf_x = snap_up(mn_x + mn.active.width() + METAL_HUGE_SPACING + 0.6)
    mf_column = snap_up(mf_x + mf.active.width() + column_gap)
    n_ring_right = mf_column + column_width + ring_gap + RING_WIDTH
    output_right = n_ring_right + 0.6

    # Capacitor row under the output row
    cap_floor = 2.0
    cap_top = snap_up(cap_floor + MIM_METAL5_ENCLOSURE + max(cs["l"], cp["l"]))
    cs_x = snap_up(mp_x + MIM_METAL5_ENCLOSURE)
    cp_x = snap_up(max(cs_x + cs["w"] + 2 * MIM_METAL5_ENCLOSURE + 2.0,
                       mf_x + mf.active.width() - cp["w"] - MIM_METAL5_ENCLOSURE))

    # Output row, y positions
    gate_line = 0.31
    bus_bottom = snap_up(cap_top + MIM_METAL5_ENCLOSURE + 1.5)
    bus_top = bus_bottom + BUS_WIDTH
    active_bottom = snap_up(bus_top + ring_gap + gate_line + METAL1_SPACING + 0.3)
    finger = max(mp.finger, mn.finger, mf.finger)
    active_top = active_bottom + finger
    upper_bus_bottom = snap_up(active_top + gate_line + METAL1_SPACING + 0.3 + ring_gap)
    upper_bus_top = upper_bus_bottom + BUS_WIDTH

    # Output row: strips up or down to their buses
    buses = {"drain": [], "vss": [], "vdd": [], "foot": []}
    column_tops = {}
    for device, dx, column in ((mp, mp_x, mp_column), (mn, mn_x, mn_column), (mf, mf_x, mf_column)):
        canvas.place(device.pcell, dx - device.active.left, active_bottom - device.active.bottom)
        down = device.pins["d"] if device.pins["d"] in ("drain", "vss") else device.pins["s"]
        up = device.pins["s"] if down == device.pins["d"] else device.pins["d"]
        if down not in ("drain", "vss") or up not in ("vdd", "foot"):
            fail(f"{device.name} connects {down} and {up}; the output row expects drain or vss below, vdd or foot above")
        buses[down].append((dx, dx + device.active.width()))
        buses[up].append((dx, dx + device.active.width()))
        y_low = active_bottom
        y_high = active_bottom + device.finger
        for index, centre in enumerate(device.strips):
            strip_x = dx + centre - device.active.left
            net = strip_net(device, index)
            canvas.box("Metal1", strip_x - STRIP / 2, y_low, strip_x + STRIP / 2, y_high)
            canvas.vias("Via1", strip_x - STRIP / 2, y_low, strip_x + STRIP / 2, y_high)
            canvas.vias("Via2", strip_x - STRIP / 2, y_low, strip_x + STRIP / 2, y_high)
            y1, y2 = (bus_bottom + 0.5, y_high) if net == down else (y_low, upper_bus_top - 0.5)
            canvas.box("Metal2", strip_x - STRIP / 2, y1, strip_x + STRIP / 2, y2)
            canvas.box("Metal3", strip_x - STRIP / 2, y1, strip_x + STRIP / 2, y2)

        # Gate straps at both ends of the fingers, tied by a column beside the device
        finger_x = [dx + value - device.active.left for value in device.fingers]
        poly_low = min(finger_x[0] - CONT_SIZE / 2 - CONT_POLY_ENCLOSURE, column)
        poly_high = max(finger_x[-1] + CONT_SIZE / 2 + CONT_POLY_ENCLOSURE, column + column_width)
        metal_low = min(finger_x[0] - CONT_SIZE / 2 - METAL1_CONT_ENDCAP, column)
        metal_high = max(finger_x[-1] + CONT_SIZE / 2 + METAL1_CONT_ENDCAP, column + column_width)
        for near, sign in ((y_high, 1), (y_low, -1)):
            line_near = near + sign * METAL1_SPACING
            line_far = line_near + sign * gate_line
            cont_near = line_near + sign * (gate_line - CONT_SIZE) / 2
            cont_far = cont_near + sign * CONT_SIZE
            canvas.box("GatPoly", poly_low, near + sign * (GATPOLY_ENDCAP - 0.05), poly_high,
                       cont_far + sign * CONT_POLY_ENCLOSURE)
            canvas.box("Metal1", metal_low, line_near, metal_high, line_far)
            for cx in finger_x + [column + column_width / 2]:
                canvas.box("Cont", cx - CONT_SIZE / 2, min(cont_near, cont_far), cx + CONT_SIZE / 2,
                           max(cont_near, cont_far))
        column_low = y_low - METAL1_SPACING - gate_line
        column_high = y_high + METAL1_SPACING + gate_line
        canvas.stack(column, column_low, column + column_width, column_high, "Metal1", "Metal4")
        column_tops[device.pins["g"]] = (column + column_width / 2, column_high, column, column_low)

    # Output buses on Metal2 to Metal5
    bus_boxes = {}
    for net, spans in buses.items():
        low = min(span[0] for span in spans) - 0.1
        high = max(span[1] for span in spans) + 0.1
        y1, y2 = (bus_bottom, bus_top) if net in ("drain", "vss") else (upper_bus_bottom, upper_bus_top)
        if net == "vdd":
            low = well_left
        if net == "vss":
            low = mf_x - 0.1
            high = output_right
        for layer in BUS_LAYERS:
            canvas.box(layer, low, y1, high, y2)
        for level in range(1, len(BUS_LAYERS)):
            canvas.vias(VIAS[level], low, y1, high, y2)
        bus_boxes[net] = (low, y1, high, y2)

    # Rings around the switches, tied to vdd and vss under their buses
    ring_bottom = bus_bottom + 0.5
    ring_top = upper_bus_top - 0.5
    ring(canvas, "ntap1", mp_ring_left, ring_bottom, mp_ring_right, ring_top)
    canvas.box("NWell", well_left, ring_bottom - NWELL_TIE_ENCLOSURE, mp_well_right, ring_top + NWELL_TIE_ENCLOSURE)
    ring(canvas, "ptap1", n_ring_left, ring_bottom, n_ring_right, ring_top)
    canvas.box("Metal2", mp_ring_left + 0.3, ring_top - RING_WIDTH + 0.1, bus_boxes["vdd"][2], ring_top - 0.1)
    canvas.vias("Via1", mp_ring_left + 0.3, ring_top - RING_WIDTH + 0.1, bus_boxes["vdd"][2], ring_top - 0.1)
    canvas.vias("Via1", bus_boxes["vss"][0], ring_bottom + 0.1, n_ring_right - 0.3, ring_bottom + RING_WIDTH - 0.1)

    # Capacitors Cs and Cp with their top plates on TopMetal1
    print("pa_vmcd layout: capacitors")
    cap_cells = {}
    for spec, x in ((cs, cs_x), (cp, cp_x)):
        device = Device(canvas, spec)
        mim_x, mim_y = x + MIM_METAL5_ENCLOSURE, cap_top - spec["l"]
        canvas.place(device.pcell, mim_x, mim_y)
        cap_cells[spec["name"]] = (mim_x, mim_y, mim_x + spec["w"], cap_top)

    # Tie the Cs top plate to the drain bus through TopVia1
    x1, y1, x2, y2 = cap_cells["CS"]
    strap_width = min(spec_width for spec_width in (x2 - x1 - 2.0, SLIT_FREE_WIDTH - 2.0, 20.0))
    centre = (x1 + x2) / 2
    drain = bus_boxes["drain"]
    tm_low, tm_high = snap(centre - strap_width / 2), snap(centre + strap_width / 2)
    canvas.box("TopMetal1", tm_low, (y1 + y2) / 2, tm_high, drain[3])
    canvas.vias("TopVia1", tm_low, drain[1], tm_high, drain[3])
    canvas.box("Metal5", x1 + 1.0, cap_floor - MIM_METAL5_ENCLOSURE, x1 + 6.0, y1)
    lx_pin = (x1 + 1.0, 0.0, x1 + 6.0, cap_floor)
    canvas.box("Metal5", *lx_pin)

    # Cp bottom plate to the vss bus, top plate down to the rfout pin
    x1, y1, x2, y2 = cap_cells["CP"]
    vss_bus = bus_boxes["vss"]
    canvas.box("Metal5", max(x1, vss_bus[0]), y2, min(x2, vss_bus[2]), vss_bus[1] + 0.5)
    rfout_pin = (snap((x1 + x2) / 2 - 2.5), 0.0, snap((x1 + x2) / 2 + 2.5), (y1 + y2) / 2)
    canvas.box("TopMetal1", *rfout_pin)
    rfout_pin = (rfout_pin[0], 0.0, rfout_pin[2], cap_floor)

    # Predriver rows, placed in x first
    print("pa_vmcd layout: predriver and input stage")
    order = {"predriver_p": 0, "predriver_n": 1, "powerdown": 2, "squaring": 3, "input": 4}
    names = list(devices)
    others = [mos[name] for name in names if name in mos and devices[name]["group"] != "output"]
    others.sort(key=lambda device: (order.get(device.spec["group"], len(order)), names.index(device.name)))
    nrow = Row(canvas, [device for device in others if device.kind == "nmos"], "vss", True)
    prow = Row(canvas, [device for device in others if device.kind == "pmos"], "vdd_drv", False)
    exits = [(net, column_tops[net]) for net in ("gate_p", "gate_n", "pdb") if net in column_tops]
    reserved = [(top_x - column_width / 2 - 1.0, top_x + column_width / 2 + 1.0) for _, (top_x, *_) in exits]
    block_left = NWELL_TIE_ENCLOSURE
    row_start = block_left + RING_WIDTH + 0.8
    nmos_right = nrow.place(row_start, [])
    pmos_right = prow.place(row_start, reserved)

    # Resistors lie along the NMOS row, the second one lower and shifted right
    resistor_cells = [(spec, Device(canvas, spec)) for spec in resistors]
    resistor_x = nmos_right + 0.6
    resistor_pitch = 0.0
    if resistor_cells:
        band = max(device.bbox.width() for _, device in resistor_cells)
        resistor_pitch = band + 0.5
        length = max(device.bbox.height() for _, device in resistor_cells)
        nmos_right = snap_up(resistor_x + 1.0 * (len(resistor_cells) - 1) + length + 0.6)

    def resistor_pins(edge):
        pins = []
        for index, (spec, device) in enumerate(resistor_cells):
            origin_x = resistor_x + index * 1.0 + device.bbox.top
            origin_y = edge - index * resistor_pitch - device.bbox.right
            pads = sorted(device.pads, key=lambda box: box.bottom)
            for pin, box in zip(("plus", "minus"), pads):
                x1, x2 = origin_x - box.top, origin_x - box.bottom
                y1, y2 = origin_y + box.left, origin_y + box.right
                pins.append((spec, device, origin_x, origin_y, pin, (x1 + x2) / 2, y1, y2))
        return pins

    # Count the channel pins to size the channel, then draw for real
    trial = Channel()
    trial.widths = {"gate_p": column_width, "gate_n": column_width}
    nrow.draw(trial, 0.0, 0.0, dry=True)
    prow.draw(trial, 0.0, 0.0, dry=True)
    for spec, device, _, _, pin, x, _, _ in resistor_pins(0.0):
        trial.add(spec["pins"][pin], x, 0.0, "below")
    for net, (x, *_rest) in exits:
        trial.add(net, x, 0.0, "exit", width=column_width)
    cc_device = Device(canvas, cc)
    cc_x = snap_up(max(pmos_right + 0.6 + RING_WIDTH + NWELL_TIE_ENCLOSURE + 1.5, row_start))
    cc_stub = cc_x + MIM_METAL5_ENCLOSURE + 0.5
    for _, (x, *_rest) in exits:
        if abs(cc_stub - x) < column_width + 1.0:
            cc_stub = x + column_width + 1.0
            cc_x = cc_stub - MIM_METAL5_ENCLOSURE - 0.5
    trial.add(cc["pins"]["minus"], cc_stub, 0.0, "above")
    trial.add("pd", 0.0, 0.0, "port")
    height = trial.assign(0.0)

    pre_bottom = snap_up(upper_bus_top + 1.0)
    nrail_top = pre_bottom + RAIL_WIDTH
    nrow_height = max([device.finger for device in nrow.devices]
                      + [len(resistor_cells) * resistor_pitch - 0.5])
    nedge = snap_up(nrail_top + 0.7 + nrow_height)
    nring_bar = snap_up(nedge + nrow.pad_depth() + 0.4)
    channel_bottom = nring_bar + RING_WIDTH + 0.3
    channel_top = snap_up(channel_bottom + max(height, 1.5))
    pring_bottom = channel_top + 0.3
    pedge = snap_up(pring_bottom + RING_WIDTH + 0.4 + prow.pad_depth())
    prow_height = max(device.finger for device in prow.devices)
    prail_bottom = snap_up(pedge + prow_height + 0.7)
    prail_top = prail_bottom + RAIL_WIDTH

    channel = Channel()
    channel.widths = dict(trial.widths)
    nrow.draw(channel, nedge, nrail_top)
    prow.draw(channel, pedge, prail_bottom)
    for spec, device, origin_x, origin_y, pin, x, y1, y2 in resistor_pins(nedge):
        if pin == "plus":
            canvas.place(device.pcell, origin_x, origin_y, rotation=1)
        canvas.box("Metal1", x - STRIP / 2, y1, x + STRIP / 2, y2)
        canvas.vias("Via1", x - STRIP / 2, y1, x + STRIP / 2, y2)
        channel.add(spec["pins"][pin], x, y1, "below")
    for net, (x, column_high, *_rest) in exits:
        channel.add(net, x, column_high - 0.3, "exit", width=column_width)

    # Coupling capacitor beside the PMOS row; its bottom plate reaches the channel through a Metal4 stub
    cc_mim_x = cc_x + MIM_METAL5_ENCLOSURE
    cc_mim_y = pring_bottom + 1.0 + MIM_METAL5_ENCLOSURE
    canvas.place(cc_device.pcell, cc_mim_x, cc_mim_y)
    tab_low = pring_bottom
    canvas.box("Metal5", cc_stub - STRIP / 2, tab_low, cc_stub + STRIP / 2, cc_mim_y - MIM_METAL5_ENCLOSURE + 0.1)
    canvas.vias("Via4", cc_stub - STRIP / 2, tab_low, cc_stub + STRIP / 2, tab_low + STRIP)
    channel.add(cc["pins"]["minus"], cc_stub, tab_low + STRIP, "above")
    in_pin = (cc_mim_x + 0.5, cc_mim_y + 0.5, cc_mim_x + cc["w"] - 0.5, cc_mim_y + cc["l"] - 0.5)
    channel.add("pd", 0.0, 0.0, "port")
    channel.assign(channel_bottom)
    if channel.top > channel_top + 1e-6:
        fail("the channel grew between sizing and drawing")
    channel.draw(canvas)
    pd_track, pd_width = channel.track["pd"]
    pd_pin = (0.0, pd_track - pd_width / 2, 0.6, pd_track + pd_width / 2)

    # Predriver rings: substrate ring with the vss rail below, n-well ring with the vdd_drv rail above
    nring_right = nmos_right + RING_WIDTH
    ring(canvas, "ptap1", block_left, pre_bottom, nring_right, nring_bar + RING_WIDTH, bottom_width=RAIL_WIDTH)
    pring_right = snap_up(max(pmos_right + 0.6, row_start + 2.0) + RING_WIDTH)
    ring(canvas, "ntap1", block_left, pring_bottom, pring_right, prail_top, top_width=RAIL_WIDTH)
    canvas.box("NWell", 0.0, pring_bottom - NWELL_TIE_ENCLOSURE, pring_right + NWELL_TIE_ENCLOSURE,
               prail_top + NWELL_TIE_ENCLOSURE)
    psd_low = pedge - prow.pad_depth() - 0.1
    canvas.box("pSD", row_start - PSD_PACTIV_ENCLOSURE, psd_low, pmos_right, pedge + prow_height + 0.3)
    for y1, y2, x2 in ((pre_bottom, nrail_top, nring_right), (prail_bottom, prail_top, pring_right)):
        canvas.box("Metal2", 0.0, y1 + 0.2, x2 - 0.2, y2 - 0.2)
        canvas.vias("Via1", block_left + 0.3, y1 + 0.2, x2 - 0.3, y2 - 0.2)
    canvas.box("Metal1", 0.0, pre_bottom + 0.2, block_left + 0.5, nrail_top - 0.2)
    canvas.box("Metal1", 0.0, prail_bottom + 0.2, block_left + 0.5, prail_top - 0.2)
    vdd_drv_pin = (0.0, prail_bottom + 0.2, 1.0, prail_top - 0.2)

    # Tie the predriver vss rail to the switch ring on Metal1
    strap_low = n_ring_left + RING_WIDTH + 1.0
    strap_high = min(n_ring_right, nring_right) - RING_WIDTH - 1.0
    for x in (strap_low, (strap_low + strap_high) / 2, strap_high - 2.0):
        if strap_high - strap_low >= 2.0:
            canvas.box("Metal1", x, ring_top - RING_WIDTH + 0.2, x + 2.0, pre_bottom + RAIL_WIDTH - 0.2)

    # Labels: ports with pins, the inner nets drain, gate_n and gate_p as text
    print("pa_vmcd layout: labels")
    vdd_bus = bus_boxes["vdd"]
    vss_bus = bus_boxes["vss"]
    canvas.label("TopMetal1", "in", *in_pin, pin=True)
    canvas.label("Metal3", "pd", *pd_pin, pin=True)
    canvas.label("Metal5", "lx", *lx_pin, pin=True)
    canvas.label("TopMetal1", "rfout", *rfout_pin, pin=True)
    canvas.label("Metal2", "vdd", vdd_bus[0], vdd_bus[1], vdd_bus[0] + 1.0, vdd_bus[3], pin=True)
    canvas.label("Metal2", "vdd_drv", *vdd_drv_pin, pin=True)
    canvas.label("Metal2", "vss", vss_bus[2] - 1.0, vss_bus[1], vss_bus[2], vss_bus[3], pin=True)
    drain_bus = bus_boxes["drain"]
    canvas.label("Metal2", "drain", drain_bus[0] + 1.0, drain_bus[1], drain_bus[0] + 2.0, drain_bus[3], pin=False)
    for net in ("gate_n", "gate_p"):
        x, column_high, column, column_low = column_tops[net]
        canvas.label("Metal4", net, column, column_low, column + column_width, column_high, pin=False)

    # Move the macro to the origin and write it
    box = top.dbbox()
    top.transform(db.Trans(db.Point(-int(round(box.left / layout.dbu)), -int(round(box.bottom / layout.dbu)))))
    box = top.dbbox()
    figures["width_um"] = round(box.width(), 3)
    figures["height_um"] = round(box.height(), 3)
    figures["area_um2"] = round(box.width() * box.height(), 1)
    figures["bus_width_um"] = BUS_WIDTH
    figures["channel_tracks"] = len({centre for centre, _ in channel.track.values()})
    for net in ("gate_p", "gate_n"):
        low, high = channel.spans[net]
        x, column_high, *_ = column_tops[net]
        figures[f"{net}_wire_um"] = round((high - low) + (channel.track[net][0] - column_high), 1)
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
    if figures["area_um2"] > 40000:
        fail(f"the bounding box of {figures['area_um2']} um2 exceeds 40000 um2")
    print(f"pa_vmcd layout: wrote {output}")


main()
