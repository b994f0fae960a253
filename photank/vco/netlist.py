"""Plain SPICE writer of vco_lc"""

from __future__ import annotations

from photank.vco.sizing import VcoSizing

PIN_ORDER = {"sg13_lv_nmos": ("d", "g", "s", "b"), "sg13_lv_pmos": ("d", "g", "s", "b"),
             "cap_cmim": ("plus", "minus"), "rppd": ("plus", "minus", "bulk")}


def um(value: float) -> str:
    return f"{value:.6g}u"


def device_line(device) -> str:
    nets = " ".join(device.pins[pin] for pin in PIN_ORDER[device.kind])
    line = f"{device.name} {nets} {device.kind} w={um(device.w_um)} l={um(device.l_um)}"
    if device.kind in ("sg13_lv_nmos", "sg13_lv_pmos"):
        line += f" ng={device.ng}"
    return line


def subcircuit(sizing: VcoSizing) -> str:
    lines = [f"* {sizing.cell} schematic, written by photank size vco from sizing.json",
             f".subckt {sizing.cell} {' '.join(sizing.ports)}"]
    lines += [device_line(device) for device in sizing.devices]
    lines += [f".ends {sizing.cell}", ""]
    return "\n".join(lines)


def offchip(sizing: VcoSizing) -> str:
    return "\n".join([
        "* off-macro tank inductors, written by photank size vco from sizing.json",
        f".param ltank_value={sizing.tank['inductance_h']:.6g}",
        "",
    ])
