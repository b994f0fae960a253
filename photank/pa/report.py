"""Sizing report"""

from __future__ import annotations

from photank.pa.sizing import Sizing, mim_capacitance, rppd_resistance
from photank.spec import PaSpec


def target_misses(sizing: Sizing, spec: PaSpec) -> list[str]:
    predicted = sizing.predicted
    rows = [
        ("output power", predicted["pout_dbm"], spec.target_pout_dbm, "min", "dBm"),
        ("drain efficiency", predicted["drain_efficiency_pct"], spec.target_drain_efficiency, "min", "%"),
        ("overall efficiency", predicted["overall_efficiency_pct"], spec.target_overall_efficiency, "min", "%"),
        ("HD3", predicted["hd3_dbc"], spec.target_hd3_dbc, "max", "dBc"),
    ]
    misses = []
    for name, value, target, sense, unit in rows:
        if (sense == "min" and value < target) or (sense == "max" and value > target):
            misses.append(f"{name}: {value:.2f} {unit} against a target of {target:g} {unit}")
    return misses


def sizing_report(sizing: Sizing, spec: PaSpec) -> str:
    point = sizing.design_point
    net = sizing.network
    predicted = sizing.predicted
    lines = [
        f"# Sizing report for {sizing.cell}",
        "",
        f"Written by `photank size pa --spec {spec.path}`. The design point is {point['process']}, "
        f"{point['vdd_v']:g} V, {point['temp_c']:g} C. The figures below come from the equation core, "
        "not from a simulation.",
        "",
        "## Network",
        "",
        "| Quantity | Value |",
        "|---|---|",
        f"| Presented resistance R_L' | {net['presented_ohm']:.1f} ohm |",
        f"| Loaded Q of the resonance | {net['loaded_q']:.2f} |",
        f"| Lf (off-macro) | {net['lf_h'] * 1e9:.3f} nH, {net['lf_series_ohm']:.2f} ohm series |",
        f"| Cs | {net['cs_f'] * 1e12:.3f} pF |",
        f"| Cp | {net['cp_f'] * 1e12:.3f} pF |",
        f"| Total series resistance | {net['r_total_ohm']:.1f} ohm |",
        f"| Footer resistance target | {net['r_footer_target_ohm']:.2f} ohm |",
        "",
        "## Model at the design point",
        "",
        "| Figure | Model | Target |",
        "|---|---|---|",
        f"| Output power | {predicted['pout_dbm']:.2f} dBm | {spec.target_pout_dbm:g} dBm |",
        f"| Drain efficiency | {predicted['drain_efficiency_pct']:.1f} % | {spec.target_drain_efficiency:g} % |",
        f"| Overall efficiency | {predicted['overall_efficiency_pct']:.1f} % | "
        f"{spec.target_overall_efficiency:g} % |",
        f"| HD3 | {predicted['hd3_dbc']:.1f} dBc | {spec.target_hd3_dbc:g} dBc |",
        f"| Predriver power | {predicted['predriver_mw']:.2f} mW | |",
        f"| Switched charge per um of switch | {predicted['switched_charge_ff_per_um']:.2f} fF/um | |",
        "",
    ]
    misses = target_misses(sizing, spec)
    lines += ["## Targets missed", ""]
    lines += [f"- {miss}" for miss in misses] if misses else ["The model meets every target at the design point."]
    lines += ["", "## Devices", "", "| Device | Kind | Group | Size | Nets |", "|---|---|---|---|---|"]
    for device in sizing.devices:
        if device.kind in ("nmos", "pmos"):
            size = f"{device.w_um:g}/{device.l_um:g} um, {device.ng} fingers"
        elif device.kind == "cmim":
            size = f"{device.w_um:g} x {device.l_um:g} um, {mim_capacitance(device) * 1e15:.0f} fF"
        else:
            size = f"{device.w_um:g} x {device.l_um:g} um, {rppd_resistance(device) / 1e3:.1f} kohm"
        nets = ", ".join(f"{pin}={net}" for pin, net in device.pins.items())
        lines.append(f"| {device.name} | {device.kind} | {device.group} | {size} | {nets} |")
    lines.append("")
    return "\n".join(lines)
