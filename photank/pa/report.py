"""Sizing report"""

from __future__ import annotations

import math

from photank.pa import search
from photank.pa.sizing import Sizing, mim_capacitance, rppd_resistance
from photank.spec import PaSpec


class ReportError(ValueError):
    pass


# The search's rows, each with the model figure that it is held to
TARGETS = search.ROWS


def model_figure(sizing: Sizing, key: str, name: str) -> float:
    """Return one figure of the model, refusing one that is missing or not a finite number."""
    if key not in sizing.predicted:
        raise ReportError(f"the sizing's model gives no {name} figure ({key})")
    value = sizing.predicted[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"the sizing's model gives {name} ({key}) as {value!r}, not a finite number")
    return float(value)


def bound(target: search.Row, spec: PaSpec) -> str:
    limit = getattr(spec, target.spec_field)
    return f"{'at least' if target.sense == 'min' else 'at most'} {limit:g} {target.unit}"


def target_misses(sizing: Sizing, spec: PaSpec) -> list[str]:
    misses = []
    for target in TARGETS:
        value = model_figure(sizing, target.key, target.name)
        limit = getattr(spec, target.spec_field)
        if (target.sense == "min" and value < limit) or (target.sense == "max" and value > limit):
            misses.append(f"{target.name}: {value:.2f} {target.unit} against a target of {limit:g} {target.unit}")
    return misses


def search_section(spec: PaSpec, result) -> list[str]:
    best = result.best
    lines = ["## Search", "",
             f"The search tried {result.evaluations} points of the candidates in the specification's [search] "
             f"table in {result.seconds:.2f} s of CPU, without a simulator. Each point was modelled at the "
             f"{len(result.corners)} MOS grid points. The best point has the least largest shortfall against the "
             "targets, and among equals the highest worst-grid overall efficiency.", "",
             f"Best point: {best.choice.label()}.", "",
             "| Row | Worst over the grid | Where | Target | Short by |", "|---|---|---|---|---|"]
    for row in search.ROWS:
        value, where = best.worst[row.key]
        target = getattr(spec, row.spec_field)
        lines.append(f"| {row.name[0].upper() + row.name[1:]} | {value:.4g} {row.unit} | {where} | "
                     f"{'at least' if row.sense == 'min' else 'at most'} {target:g} {row.unit} | "
                     f"{100 * best.shortfalls[row.key]:.1f} % |")
    misses = search.missed_rows(spec, best)
    lines += ["", "Rows that the best point misses:", ""]
    lines += [f"- {miss}" for miss in misses] if misses else ["- none"]
    sources = sorted({f"{name} ({source})" for figures in result.per_corner.values()
                      for name, source in figures["sources"].items()})
    lines += ["", f"Fitted factors used: {', '.join(sources)}.", "",
              "The search does not evaluate the four MIM and poly crossings.",
              "", "### Power-down paths at the hottest corners (device table)", "",
              "| Corner | " + " | ".join(next(iter(result.per_corner.values()))["powerdown_shares_ua"]) + " | Total |",
              "|---|" + "---|" * (len(next(iter(result.per_corner.values()))["powerdown_shares_ua"]) + 1)]
    hottest = max(spec.temperatures)
    for point, figures in sorted(result.per_corner.items()):
        if point[2] != hottest:
            continue
        shares = figures["powerdown_shares_ua"]
        lines.append(f"| {search.corner_name(*point)} | " + " | ".join(f"{value:.3f} uA" for value in shares.values())
                     + f" | {figures['powerdown_ua']:.3f} uA |")
    lines += ["", "### Model over the grid", "",
              "| Corner | Output power | Drain efficiency | Overall efficiency | HD3 | Predriver |",
              "|---|---|---|---|---|---|"]
    for point, figures in sorted(result.per_corner.items()):
        lines.append(f"| {search.corner_name(*point)} | {figures['pout_dbm']:.2f} dBm | "
                     f"{figures['drain_efficiency_pct']:.1f} % | {figures['overall_efficiency_pct']:.1f} % | "
                     f"{figures['hd3_dbc']:.1f} dBc | {figures['predriver_mw']:.2f} mW |")
    return lines + [""]


def sizing_report(sizing: Sizing, spec: PaSpec, result=None) -> str:
    point = sizing.design_point
    net = sizing.network
    lines = [
        f"# Sizing report for {sizing.cell}",
        "",
        f"Written by `photank size pa --spec {spec.path}`. The design point is {point['process']}, "
        f"{point['vdd_v']:g} V, {point['temp_c']:g} C. The figures below come from the equation core "
        "with the factors that photank fit pa fitted to transients, not from a simulation of this sizing. The "
        f"benches drive the input with {spec.drive_amplitude:g} V amplitude.",
        "",
        f"The grid ({', '.join(spec.processes)}; {', '.join(f'{vdd:g}' for vdd in spec.supplies)} V; "
        f"{', '.join(f'{temp:g}' for temp in spec.temperatures)} C) and the supply candidates "
        f"({', '.join(f'{vdd:g}' for vdd in spec.supply_candidates)} V at each grid process and temperature) "
        "were checked against the device table when the design was sized.",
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
    ]
    for target in TARGETS:
        model = f"{model_figure(sizing, target.key, target.name):.4g} {target.unit}"
        lines.append(f"| {target.name[0].upper() + target.name[1:]} | {model} | {bound(target, spec)} |")
    lines += [
        f"| Predriver power | {model_figure(sizing, 'predriver_mw', 'predriver power'):.2f} mW | |",
        f"| Switched charge per um of switch | "
        f"{model_figure(sizing, 'switched_charge_ff_per_um', 'switched charge'):.2f} fF/um | |",
        "",
    ]
    if sizing.timing:
        choice = sizing.choice
        lines += ["## Switch-gate timing", "",
                  f"The late edges of both final drivers (gate_n's pull-up, gate_p's pull-down) are "
                  f"{choice.get('late_edge_scale', 1.0):g} times their skewed width, and the PMOS of the stage that "
                  f"drives r2 is {choice.get('last_restoring_pmos_share', 1.0):g} times its balanced width. The rf bench "
                  f"must hold the dead time at each edge between {sizing.timing['dead_time_min_ps']:g} and "
                  f"{sizing.timing['dead_time_max_ps']:g} ps (negative for an overlap) at every corner after R and C "
                  f"extraction.", ""]
    misses = target_misses(sizing, spec)
    lines += ["## Targets missed at the design point", ""]
    lines += [f"- {miss}" for miss in misses] if misses else ["The model meets every target at the design point."]
    if result is not None:
        lines += [""] + search_section(spec, result)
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
