"""Plain and Hdl21 netlist comparison"""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

from photank import spice

RELATIVE_TOLERANCE = 1e-9
LENGTH_PARAMS = {"w", "l"}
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


def si_value(text: str, key: str, bare_micrometres: bool) -> float:
    """Convert a SPICE parameter value to an SI float."""
    parts = spice.split_number(text.strip("'\"{}"))
    if parts is None:
        raise NetlistError(f"parameter {key}={text} is not a number")
    number, suffix, unit = parts
    if bare_micrometres and key in LENGTH_PARAMS:
        if suffix or unit:
            raise NetlistError(f"parameter {key}={text} has a unit suffix, expected bare micrometres")
        return number * 1e-6
    if unit:
        raise NetlistError(f"parameter {key}={text} has an unknown suffix {suffix + unit!r}")
    return number * spice.SCALE.get(suffix, 1.0)


def element(card: spice.Instance, hdl21: bool) -> Device:
    name = card.label.lower()

    # Strip the "x" that the vlsirtools netlister puts before every instance name
    if hdl21:
        name = name[1:]

    if not card.nodes:
        raise NetlistError(f"line {card.line}: instance {name} connects no net")
    params = {key: si_value(value, key, hdl21) for key, value in card.params.items()}
    multiplier = params.pop("m", 1.0)
    return Device(name, card.cell, tuple(card.nodes), params, multiplier)


def subcircuits(text: str, hdl21: bool) -> dict:
    try:
        netlist = spice.read(text)
    except spice.SpiceError as error:
        raise NetlistError(str(error)) from None
    outside = sorted(netlist.elements + [(instance.line, instance.label) for instance in netlist.top])
    if outside:
        number, label = outside[0]
        raise NetlistError(f"line {number}: element {label.lower()!r} outside any .subckt")
    if not netlist.subcircuits:
        raise NetlistError("no .subckt in netlist")
    found = {}
    for name, subcircuit in netlist.subcircuits.items():
        if subcircuit.elements:
            number, label = subcircuit.elements[0]
            raise NetlistError(f"line {number}: unsupported element {label.lower()!r},"
                               " only subcircuit instances are expected")
        found[name] = Subcircuit(name, subcircuit.ports, [element(card, hdl21) for card in subcircuit.instances])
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
