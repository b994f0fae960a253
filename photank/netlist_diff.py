"""Plain and Hdl21 netlist comparison"""

from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

RELATIVE_TOLERANCE = 1e-9
LENGTH_PARAMS = {"w", "l"}
SUFFIXES = (("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6),
            ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18))
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)")
TERMINAL_NAMES = {
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "cap_cmim": ("plus", "minus"),
    "rppd": ("plus", "minus", "bulk"),
}


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    model: str
    nets: tuple
    params: dict
    multiplier: float = 1.0


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)


def logical_lines(text: str) -> list:
    lines = []
    for raw in text.splitlines():
        line = raw.strip().lower()

        # Drop full-line and inline comments
        if not line or line.startswith("*"):
            continue
        line = re.split(r"\s[$;]|^[$;]", line)[0].strip()
        if not line:
            continue

        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation line before any card: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def si_value(text: str, key: str, bare_micrometres: bool) -> float:
    """Convert a SPICE parameter value to an SI float."""
    value = text.strip("'\"{}")
    match = NUMBER.fullmatch(value)
    if not match:
        raise NetlistError(f"parameter {key}={text} is not a number")
    number, suffix = float(match.group(1)), match.group(2)
    if not suffix:
        return number * 1e-6 if bare_micrometres and key in LENGTH_PARAMS else number

    # Reject a suffix on the Hdl21 side, where lengths are bare micrometres
    if bare_micrometres and key in LENGTH_PARAMS:
        raise NetlistError(f"parameter {key}={text} has a unit suffix, expected bare micrometres")
    for name, scale in SUFFIXES:
        if suffix == name:
            return number * scale
    raise NetlistError(f"parameter {key}={text} has an unknown suffix {suffix!r}")


def element(card: str, hdl21: bool) -> Device:
    tokens = re.sub(r"\s*=\s*", "=", card).split()
    name = tokens[0]
    if not name.startswith("x"):
        raise NetlistError(f"unsupported element {name!r}, only subcircuit instances are expected")

    # Strip the "x" that the vlsirtools netlister puts before every instance name
    if hdl21:
        name = name[1:]

    split = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    positional, assignments = tokens[1:split], tokens[split:]
    if len(positional) < 2 or any("=" not in token for token in assignments):
        raise NetlistError(f"instance {name} is garbled: {card!r}")
    params = {}
    for assignment in assignments:
        key, value = assignment.split("=", 1)
        params[key] = si_value(value, key, hdl21)
    multiplier = params.pop("m", 1.0)
    return Device(name, positional[-1], tuple(positional[:-1]), params, multiplier)


def subcircuits(text: str, hdl21: bool) -> dict:
    found = {}
    current = None
    for card in logical_lines(text):
        tokens = card.split()
        if tokens[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {tokens[1]} inside {current.name}")
            if len(tokens) < 2:
                raise NetlistError("unnamed .subckt")
            ports = [token for token in tokens[2:] if "=" not in token and token != "params:"]
            current = Subcircuit(tokens[1], ports)
        elif tokens[0] == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            found[current.name] = current
            current = None
        elif tokens[0].startswith("."):
            continue
        elif current is None:
            raise NetlistError(f"element outside any .subckt: {card!r}")
        else:
            current.devices.append(element(card, hdl21))
    if current is not None:
        raise NetlistError(f".subckt {current.name} has no .ends")
    if not found:
        raise NetlistError("no .subckt in netlist")
    return found


def flattened(name: str, library: dict, prefix: str = "", mapping: dict | None = None,
              depth: int = 0) -> list:
    """Expand instances of subcircuits defined in the same file down to kit devices.

    A wrapper that holds one device gives that device its own instance name, so a kit
    device wrapped by a netlister keeps its name. Other inner devices are named
    wrapper.device and their internal nets wrapper.net.
    """
    if depth > 20:
        raise NetlistError(f"subcircuit recursion through {name}")
    subcircuit = library[name]
    mapping = mapping or {port: port for port in subcircuit.ports}
    devices = []
    for device in subcircuit.devices:
        nets = tuple(mapping.get(net, f"{prefix}{net}") for net in device.nets)
        if device.model not in library:
            devices.append(Device(f"{prefix}{device.name}", device.model, nets, device.params,
                                  device.multiplier))
            continue

        # Expand a wrapper subcircuit
        inner = library[device.model]
        if device.params:
            raise NetlistError(f"instance {device.name} passes parameters to wrapper {device.model}")
        if len(nets) != len(inner.ports):
            raise NetlistError(f"instance {device.name} has {len(nets)} nets, "
                               f"{device.model} has {len(inner.ports)} ports")
        single = len(inner.devices) == 1 and inner.devices[0].model not in library
        inner_prefix = f"{prefix}{device.name}."
        expanded = flattened(device.model, library, inner_prefix, dict(zip(inner.ports, nets)), depth + 1)
        if single:
            expanded[0].name = f"{prefix}{device.name}"
        devices += expanded
    return devices


def top_subcircuit(text: str, hdl21: bool) -> Subcircuit:
    library = subcircuits(text, hdl21)
    used = {device.model for subcircuit in library.values() for device in subcircuit.devices}
    tops = [name for name in library if name not in used]
    if len(tops) != 1:
        raise NetlistError(f"expected one top subcircuit, found {tops}")
    top = library[tops[0]]
    return Subcircuit(top.name, top.ports, flattened(top.name, library))


def relative_error(a: float, b: float) -> float:
    scale = max(abs(a), abs(b))
    return 0.0 if scale == 0 else abs(a - b) / scale


def device_differences(plain: Device, hdl21: Device) -> list:
    differences = []
    if plain.model != hdl21.model:
        differences.append(f"{plain.name}: model {plain.model} in plain, {hdl21.model} in hdl21")
    terminals = TERMINAL_NAMES.get(plain.model, ())
    if len(plain.nets) != len(hdl21.nets):
        differences.append(f"{plain.name}: {len(plain.nets)} nets in plain, {len(hdl21.nets)} in hdl21")
    for index, (a, b) in enumerate(zip(plain.nets, hdl21.nets)):
        if a != b:
            terminal = terminals[index] if index < len(terminals) else f"terminal {index + 1}"
            differences.append(f"{plain.name}: {terminal} on {a} in plain, {b} in hdl21")
    for key in sorted(set(plain.params) | set(hdl21.params)):
        if key not in hdl21.params:
            differences.append(f"{plain.name}: {key} missing in hdl21")
        elif key not in plain.params:
            differences.append(f"{plain.name}: {key} missing in plain")
        elif relative_error(plain.params[key], hdl21.params[key]) > RELATIVE_TOLERANCE:
            differences.append(f"{plain.name}: {key}={plain.params[key]:.9g} in plain, "
                               f"{hdl21.params[key]:.9g} in hdl21")
    return differences


def compare(plain_text: str, hdl21_text: str) -> list:
    """Return every difference between a plain netlist and an Hdl21 export of it."""
    plain = top_subcircuit(plain_text, hdl21=False)
    hdl21 = top_subcircuit(hdl21_text, hdl21=True)
    differences = []

    if plain.name != hdl21.name:
        differences.append(f"subcircuit {plain.name} in plain, {hdl21.name} in hdl21")
    if plain.ports != hdl21.ports:
        differences.append(f"ports ({' '.join(plain.ports)}) in plain, ({' '.join(hdl21.ports)}) in hdl21")

    # Match devices by instance name
    for side, devices in (("plain", plain.devices), ("hdl21", hdl21.devices)):
        names = [device.name for device in devices]
        for name in sorted({name for name in names if names.count(name) > 1}):
            differences.append(f"{name}: instance name repeated in {side}")
        for device in devices:
            if device.multiplier != 1:
                differences.append(f"{device.name}: m={device.multiplier:g} in {side}, repeat the instance")
    plain_devices = {device.name: device for device in plain.devices}
    hdl21_devices = {device.name: device for device in hdl21.devices}
    for name in plain_devices:
        if name not in hdl21_devices:
            differences.append(f"{name}: missing in hdl21")
    for name in hdl21_devices:
        if name not in plain_devices:
            differences.append(f"{name}: missing in plain")
    for name, device in plain_devices.items():
        if name in hdl21_devices:
            differences += device_differences(device, hdl21_devices[name])
    return differences


def main() -> int:
    parser = argparse.ArgumentParser(description="Compare a plain netlist with its Hdl21 export")
    parser.add_argument("plain", type=Path)
    parser.add_argument("hdl21", type=Path)
    args = parser.parse_args()

    print(f"comparing {args.plain} with {args.hdl21}")
    try:
        differences = compare(args.plain.read_text(), args.hdl21.read_text())
    except (OSError, NetlistError) as error:
        print(f"FAIL: cannot compare: {error}")
        return 2
    for difference in differences:
        print(f"  {difference}")
    if differences:
        print(f"FAIL: {len(differences)} difference{'s' if len(differences) > 1 else ''}")
        return 1
    device_count = len(top_subcircuit(args.plain.read_text(), hdl21=False).devices)
    print(f"PASS: {device_count} devices agree")
    return 0


if __name__ == "__main__":
    sys.exit(main())
