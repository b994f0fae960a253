"""Device voltage check"""

import argparse
import json
import math
import os
import sys
import time as clock
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from photank import spice
from photank.spice import Instance

# The kit's lv MOS model card (sg13g2_moslv_parm.lib) states only "Maximum drain-source voltage: 1.5".
# The project holds every terminal pair below to that figure.
LIMIT_V = 1.5
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
TERMINALS = ("d", "g", "s", "b")
PAIRS = (("drain-source", 0, 2), ("gate-source", 1, 2), ("gate-drain", 1, 0), ("gate-bulk", 1, 3))
GROUND = "0"
GROUND_NAMES = ("0", "gnd")

DECK_FILE = "run.sp"
CELLS_FILE = "cells.spice"
RAW_FILE = "rf_nodes.raw"
RESULT_FILE = "soa.json"
DEFAULT_ROW = "photank:soa:pa_vmcd"
DEFAULT_PENDING = "signoff/pending"

# Magic writes widths to 10 nm, so a finger within half of that of the schematic's matches
WIDTH_TOLERANCE_M = 5e-9

# Deepest subcircuit nesting followed before a loop is assumed
MAX_DEPTH = 50


class SoaError(Exception):
    pass


# Raw file

def read_raw(path):
    """Return the transient plot of an ngspice raw file as lowercase vector name -> array."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise SoaError(f"{path}: file not found") from None
    except OSError as error:
        raise SoaError(f"{path}: cannot read: {error}") from None
    if not data.strip():
        raise SoaError(f"{path}: empty file")

    plots = []
    offset = 0
    while offset < len(data):
        plot, offset = read_plot(path, data, offset)
        plots.append(plot)
        while offset < len(data) and data[offset:offset + 1] in b"\r\n\t ":
            offset += 1
    transient = [plot for plot in plots if plot and next(iter(plot)) == "time"]
    if len(transient) != 1:
        raise SoaError(f"{path}: {len(plots)} plots, {len(transient)} of them with time as scale; exactly one needed")
    return transient[0]


def read_plot(path, data, offset):
    markers = [(data.find(marker, offset), marker) for marker in (b"Binary:\n", b"Values:\n")]
    markers = [(position, marker) for position, marker in markers if position >= 0]
    if not markers:
        raise SoaError(f"{path}: no 'Binary:' or 'Values:' line after byte {offset}; not an ngspice raw file")
    position, marker = min(markers)
    try:
        header = data[offset:position].decode("ascii")
    except UnicodeDecodeError:
        raise SoaError(f"{path}: header before byte {position} is not text; not an ngspice raw file") from None

    fields = {}
    names = []
    in_variables = False
    for line in header.splitlines():
        if in_variables and line[:1] in ("\t", " ") and line.strip():
            parts = line.split()
            if len(parts) < 3 or parts[0] != str(len(names)):
                raise SoaError(f"{path}: unreadable variable line {line.strip()!r}")
            names.append(parts[1].lower())
            continue
        key, colon, value = line.partition(":")
        if not colon:
            continue
        in_variables = key.strip() == "Variables"
        fields[key.strip()] = value.strip()

    count = header_count(path, fields, "No. Variables")
    points = header_count(path, fields, "No. Points")
    if "complex" in fields.get("Flags", "").lower():
        raise SoaError(f"{path}: complex plot '{fields.get('Plotname', '')}'; a real transient plot is needed")
    if len(names) != count:
        raise SoaError(f"{path}: header lists {len(names)} variables where 'No. Variables' gives {count}")
    if points == 0:
        raise SoaError(f"{path}: plot '{fields.get('Plotname', '')}' has no points")
    if count == 0:
        raise SoaError(f"{path}: plot '{fields.get('Plotname', '')}' has no variables")

    start = position + len(marker)
    if marker == b"Binary:\n":
        size = 8 * count * points
        if len(data) - start < size:
            raise SoaError(f"{path}: truncated: {len(data) - start} bytes of values where {points} points of"
                           f" {count} variables need {size}")
        matrix = np.frombuffer(data, dtype="<f8", count=count * points, offset=start).reshape(points, count)
        end = start + size
    else:
        matrix, end = ascii_values(path, data, start, count, points)

    bad = ~np.isfinite(matrix)
    if bad.any():
        point, column = (int(index[0]) for index in np.nonzero(bad))
        raise SoaError(f"{path}: {names[column]} is not finite at point {point}")
    return {name: matrix[:, column] for column, name in enumerate(names)}, end


def header_count(path, fields, key):
    text = fields.get(key)
    if text is None:
        raise SoaError(f"{path}: header lacks '{key}'")
    try:
        value = int(text)
    except ValueError:
        raise SoaError(f"{path}: '{key}' is '{text}', not a whole number") from None
    if value < 0:
        raise SoaError(f"{path}: '{key}' is negative")
    return value


def ascii_values(path, data, start, count, points):
    end = data.find(b"\nTitle:", start)
    end = len(data) if end < 0 else end + 1
    tokens = data[start:end].split()
    if len(tokens) < points * (count + 1):
        raise SoaError(f"{path}: truncated: {len(tokens)} values where {points} points of {count} variables"
                       f" need {points * (count + 1)} with their indices")
    try:
        table = np.array(tokens[:points * (count + 1)], dtype=float).reshape(points, count + 1)
    except ValueError:
        raise SoaError(f"{path}: values section holds a word that is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise SoaError(f"{path}: point indices of the values section do not count up from 0")
    return table[:, 1:], end


# Netlists

@dataclass
class Device:
    label: str
    model: str
    nodes: tuple
    nets: tuple
    params: dict
    cell: str

    @property
    def name(self):
        return self.label.lower()

    def width_per_finger(self):
        try:
            width = spice.parse_number(self.params.get("w", ""))
            fingers = spice.parse_number(self.params.get("ng", "1"))
        except spice.SpiceError:
            return None
        return width / fingers if fingers > 0 else None

    def describe(self):
        sizes = " ".join(f"{key}={self.params[key]}" for key in ("w", "l", "ng") if key in self.params)
        nets = " ".join(f"{terminal}={base_net(net)}" for terminal, net in zip(TERMINALS, self.nets))
        return f"{self.model} {sizes} {nets}".replace("  ", " ")


def base_net(net):
    """Strip the extractor's '__' suffix, which follows the schematic net's name."""
    base = net.split("__")[0]
    return base or net


def read_netlist(path, deck=False):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SoaError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SoaError(f"{path}: cannot read: {error}") from None
    try:
        netlist = spice.read(text, title=deck)
    except spice.SpiceError as error:
        raise SoaError(f"{path}: {error}") from None
    netlist.path = path
    return netlist


def flatten(netlist, instance, mapping, prefix, depth=0):
    """Devices under one instance, their nodes named as ngspice names them."""
    if depth > MAX_DEPTH:
        raise SoaError(f"{netlist.path}: subcircuits nest deeper than {MAX_DEPTH} under {prefix}")
    subcircuit = netlist.subcircuits[instance.cell]
    if len(instance.nodes) != len(subcircuit.ports):
        raise SoaError(f"{netlist.path}: {instance.label} connects {len(instance.nodes)} nodes to"
                       f" {subcircuit.name}, which has {len(subcircuit.ports)} ports")
    ports = dict(zip(subcircuit.ports, mapping))

    def node(net):
        if net in GROUND_NAMES:
            return GROUND
        if net in ports:
            return ports[net]
        if net in netlist.globals:
            return net
        return join(prefix.lower(), net)

    devices = []
    for inner in subcircuit.instances:
        label = join(prefix, inner.label)
        nodes = [node(net) for net in inner.nodes]
        if inner.cell in MODELS:
            if len(nodes) != len(TERMINALS):
                raise SoaError(f"{netlist.path}: line {inner.line}: {inner.label} has {len(nodes)} nodes;"
                               f" {inner.cell} has d g s b")
            devices.append(Device(label, inner.cell, tuple(nodes), tuple(inner.nodes), inner.params,
                                  subcircuit.name))
        elif inner.cell in netlist.subcircuits:
            devices += flatten(netlist, inner, nodes, label, depth + 1)
    return devices


def join(prefix, name):
    return f"{prefix}.{name}" if prefix else name


def deck_devices(deck, cells):
    """The 1.2 V MOS devices under the deck's instances of the cells' subcircuits."""
    if not any(Path(include).name == cells.path.name for include in deck.includes):
        raise SoaError(f"{deck.path}: does not include {cells.path.name}")
    cells.globals |= deck.globals
    instances = [instance for instance in deck.top if instance.cell in cells.subcircuits]
    if not instances:
        raise SoaError(f"{deck.path}: no instance of a subcircuit of {cells.path}"
                       f" ({', '.join(sorted(cells.subcircuits)) or 'none defined'})")
    devices = []
    for instance in instances:
        top_nodes = [GROUND if net in GROUND_NAMES else net for net in instance.nodes]
        devices += flatten(cells, instance, top_nodes, instance.label)
    if not devices:
        raise SoaError(f"{cells.path}: no {' or '.join(MODELS)} under"
                       f" {', '.join(instance.label for instance in instances)}")
    return devices


# Schematic names

def schematic_devices(path):
    """Every 1.2 V MOS device of every subcircuit of a schematic netlist, by subcircuit."""
    netlist = read_netlist(path)
    by_cell = {}
    for name, subcircuit in netlist.subcircuits.items():
        top = Instance(name, list(subcircuit.ports), name, {}, 0)
        by_cell[name] = flatten(netlist, top, list(subcircuit.ports), "")
    return by_cell


def schematic_candidates(device, by_cell):
    """Schematic device labels that match by model, gate, drain and source in either order, bulk and finger width."""
    width = device.width_per_finger()
    if width is None:
        return []
    nets = [base_net(net) for net in device.nets]
    found = []
    for other in by_cell.get(device.cell, []):
        other_width = other.width_per_finger()
        if (other.model == device.model and other.nets[1] == nets[1] and other.nets[3] == nets[3]
                and sorted((other.nets[0], other.nets[2])) == sorted((nets[0], nets[2]))
                and other_width is not None and abs(other_width - width) <= WIDTH_TOLERANCE_M):
            found.append(other.label)
    return found


def candidate_text(candidates):
    if not candidates:
        return "no schematic device matches"
    if len(candidates) == 1:
        return f"schematic {candidates[0]}"
    return f"one of {len(candidates)} schematic devices {' '.join(candidates)}"


# Peaks

def node_voltage(waves, node, device, terminal, raw_path):
    if node == GROUND:
        return None
    vector = waves.get(f"v({node})")
    if vector is None:
        raise SoaError(f"{raw_path}: no vector v({node}) for terminal {terminal} of {device.name}")
    return vector


def device_peaks(devices, waves, raw_path):
    """Peak |Va - Vb| of every device over the record, as dicts sorted from the worst down."""
    time = waves.get("time")
    if time is None:
        raise SoaError(f"{raw_path}: no time vector")
    zero = np.zeros_like(time)
    rows = []
    for device in devices:
        voltages = [node_voltage(waves, node, device, terminal, raw_path)
                    for node, terminal in zip(device.nodes, TERMINALS)]
        voltages = [zero if vector is None else vector for vector in voltages]
        pairs = {}
        worst = None
        for pair, first, second in PAIRS:
            difference = np.abs(voltages[first] - voltages[second])
            index = int(np.argmax(difference))
            pairs[pair] = float(difference[index])
            if worst is None or difference[index] > worst[1]:
                worst = (pair, float(difference[index]), float(time[index]))
        rows.append({"device": device.name, "description": device.describe(), "pair": worst[0],
                     "value": worst[1], "time": worst[2], "pairs": pairs})
    rows.sort(key=lambda row: -row["value"])
    return rows


def merge_peaks(records):
    """Each device's worst pair over several records, from their device_peaks rows."""
    merged = {}
    for raw_name, rows in records:
        for row in rows:
            row = dict(row, raw=raw_name)
            kept = merged.get(row["device"])
            if kept is None:
                merged[row["device"]] = row
                continue
            pairs = {pair: max(kept["pairs"][pair], row["pairs"][pair]) for pair in row["pairs"]}
            worst = row if row["value"] > kept["value"] else kept
            merged[row["device"]] = dict(worst, pairs=pairs)
    return sorted(merged.values(), key=lambda row: -row["value"])


def check_folder(folder, raw_names=(RAW_FILE,), schematic=None):
    folder = Path(folder)
    if isinstance(raw_names, str):
        raw_names = (raw_names,)
    if not raw_names:
        raise SoaError(f"{folder}: no raw file named")
    deck = read_netlist(folder / DECK_FILE, deck=True)
    cells = read_netlist(folder / CELLS_FILE)
    devices = deck_devices(deck, cells)
    by_cell = schematic_devices(schematic) if schematic else None
    records = []
    points = []
    for raw_name in raw_names:
        raw_path = folder / raw_name
        waves = read_raw(raw_path)
        records.append((raw_name, device_peaks(devices, waves, raw_path)))
        points.append((int(len(waves["time"])), float(waves["time"][0]), float(waves["time"][-1])))
    rows = merge_peaks(records)
    if by_cell is not None:
        by_name = {device.name: device for device in devices}
        for row in rows:
            row["schematic"] = schematic_candidates(by_name[row["device"]], by_cell)
    return {
        "corner": folder.resolve().name,
        "title": deck.title,
        "raw": list(raw_names),
        "points": sum(count for count, _, _ in points),
        "start": min(start for _, start, _ in points),
        "stop": max(stop for _, _, stop in points),
        "worst": rows[0],
        "devices": rows,
    }


# Report over bench folders

def read_result(path):
    path = Path(path)
    try:
        result = json.loads(path.read_text())
    except FileNotFoundError:
        raise SoaError(f"{path}: file not found; run 'python3 -m photank.soa run' in its folder") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise SoaError(f"{path}: cannot read: {error}") from None
    worst = result.get("worst") if isinstance(result, dict) else None
    if not isinstance(worst, dict) or not all(key in worst for key in ("device", "pair", "value", "time")):
        raise SoaError(f"{path}: no worst device with its pair, value and time")
    if worst["pair"] not in [pair for pair, _, _ in PAIRS]:
        raise SoaError(f"{path}: worst pair {worst['pair']!r} is not one of the four")
    value = worst["value"]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SoaError(f"{path}: worst value {value!r} is not a finite number")
    return result


def run_folders(bench):
    bench = Path(bench)
    if not bench.is_dir():
        raise SoaError(f"{bench}: not a folder")
    folders = sorted(path for path in bench.iterdir() if (path / DECK_FILE).is_file())
    if not folders:
        raise SoaError(f"{bench}: no run folder (a folder with {DECK_FILE})")
    return folders


def pending_keys(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SoaError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SoaError(f"{path}: cannot read: {error}") from None
    return {line.split()[0] for line in text.splitlines() if line.strip() and not line.lstrip().startswith("#")}


def worst_label(worst):
    names = worst.get("schematic")
    if names is None:
        return worst["device"]
    return f"{worst['device']} ({'/'.join(names) if names else 'unmatched'})"


def report(benches, limit=LIMIT_V, pending=DEFAULT_PENDING, row=DEFAULT_ROW):
    if not (math.isfinite(limit) and limit > 0):
        raise SoaError(f"limit {limit} V is not positive")
    listed = row in pending_keys(pending)
    runs = []
    for bench in benches:
        for folder in run_folders(bench):
            result = read_result(folder / RESULT_FILE)
            runs.append((f"{Path(bench).resolve().name}/{folder.name}", result["worst"]))

    # Print one row a corner
    width = max(len(corner) for corner, _ in runs)
    labels = [worst_label(worst) for _, worst in runs]
    label_width = max(len("worst device"), *(len(label) for label in labels))
    print(f"{'corner':<{width}}  {'worst device':<{label_width}}  {'pair':<12}  peak_v")
    for (corner, worst), label in zip(runs, labels):
        print(f"{corner:<{width}}  {label:<{label_width}}  {worst['pair']:<12}  {worst['value']:.6g}")

    corner, worst = max(runs, key=lambda run: run[1]["value"])
    value = worst["value"]
    print(f"soa_peak_v = {value:.6g}")
    names = f", {candidate_text(worst['schematic'])}" if "schematic" in worst else ""
    print(f"worst: {worst['device']} ({worst.get('description', '')}{names}) {worst['pair']} at {corner}")
    met = value <= limit
    figure = f"{value:.6g} V {'<=' if met else '>'} {limit:g} V"
    if met and not listed:
        print(f"soa: met, {figure}")
        return 0
    if met:
        print(f"soa: met, {figure}, but row {row} is still in {pending}; remove it", file=sys.stderr)
        return 1
    if listed:
        print(f"soa: unmet, {figure}; stays open under row {row} of {pending}")
        return 0
    print(f"soa: unmet, {figure}, and row {row} is not in {pending}", file=sys.stderr)
    return 1


def run(folder, raw_names=(RAW_FILE,), schematic=None, remove=False):
    start = clock.process_time()
    folder = Path(folder)
    if isinstance(raw_names, str):
        raw_names = (raw_names,)
    result = check_folder(folder, raw_names, schematic)
    worst = result["worst"]
    path = folder / RESULT_FILE
    try:
        path.write_text(json.dumps(result, indent=1) + "\n")
    except OSError as error:
        raise SoaError(f"{path}: cannot write: {error}") from None
    names = f", {candidate_text(worst['schematic'])}" if "schematic" in worst else ""
    count = len(result["devices"])
    print(f"soa: {result['corner']}: worst {worst['device']} ({worst['description']}{names})"
          f" {worst['pair']} {worst['value']:.6g} V at {worst['time']:.6g} s of {worst['raw']}; {count} device{'s' * (count != 1)},"
          f" {result['points']} points, {clock.process_time() - start:.2f} s CPU", file=sys.stderr)
    print(f"soa_peak_v = {worst['value']:.6g}")

    # Drop the raw file once judged, because a bench writes every node of the extracted netlist
    if remove:
        for raw_name in raw_names:
            (folder / raw_name).unlink()
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m photank.soa",
        description="Peak voltage across every terminal pair of the 1.2 V MOS devices of a bench run.")
    commands = parser.add_subparsers(dest="command", required=True)
    single = commands.add_parser("run", help=f"measure one run folder and write its {RESULT_FILE}")
    single.add_argument("--folder", help="run folder (default $SIGNOFF_DIR, else the current one)")
    single.add_argument("--raw", action="append", help=f"raw file in the folder, once for each record"
                                                       f" (default {RAW_FILE})")
    single.add_argument("--schematic", help="schematic netlist to name the extracted devices from")
    single.add_argument("--remove", action="store_true", help="delete the raw file after a successful check")
    summary = commands.add_parser("report", help=f"judge the {RESULT_FILE} of every run folder of bench folders")
    summary.add_argument("benches", nargs="+", metavar="BENCH_FOLDER")
    summary.add_argument("--limit", type=float, default=LIMIT_V, help="peak allowed in V")
    summary.add_argument("--pending", default=DEFAULT_PENDING, help="pending file")
    summary.add_argument("--row", default=DEFAULT_ROW, help="key of this check's row in the pending file")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "run":
            folder = arguments.folder or os.environ.get("SIGNOFF_DIR") or "."
            return run(folder, arguments.raw or [RAW_FILE], arguments.schematic, arguments.remove)
        return report(arguments.benches, arguments.limit, arguments.pending, arguments.row)
    except SoaError as error:
        print(f"soa {arguments.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
