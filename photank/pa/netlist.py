"""Plain SPICE writer"""

from __future__ import annotations

from photank.pa.sizing import Sizing

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos", "cmim": "cap_cmim", "rppd": "rppd"}
PIN_ORDER = {"nmos": ("d", "g", "s", "b"), "pmos": ("d", "g", "s", "b"), "cmim": ("plus", "minus"),
             "rppd": ("plus", "minus", "bulk")}


def um(value: float) -> str:
    return f"{value:.6g}u"


def device_line(device) -> str:
    nets = " ".join(device.pins[pin] for pin in PIN_ORDER[device.kind])
    line = f"X{device.name} {nets} {MODELS[device.kind]} w={um(device.w_um)} l={um(device.l_um)}"
    if device.kind in ("nmos", "pmos"):
        line += f" ng={device.ng}"
    return line


def subcircuit(sizing: Sizing) -> str:
    lines = [f"* {sizing.cell} schematic, written by photank size pa from sizing.json",
             f".subckt {sizing.cell} {' '.join(sizing.ports)}"]
    lines += [device_line(device) for device in sizing.devices]
    lines += [f".ends {sizing.cell}", ""]
    return "\n".join(lines)


def offchip(sizing: Sizing) -> str:
    net = sizing.network
    return "\n".join([
        "* off-macro filter inductor, written by photank size pa from sizing.json",
        f".param lf_value={net['lf_h']:.6g}",
        "",
    ])
