"""Model fit of pa_vmcd against the transient"""

from __future__ import annotations

import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path


from photank import equations, measure
from photank.pa import model, netlist, stages
from photank.pa.search import corner_name, grid
from photank.pa.sizing import Choice, Sizing, load_sizing, read_table, size_pa
from photank.sim import Corner, SimulationError, one_value, run_bench
from photank.spec import PaSpec

ROOT = Path(__file__).resolve().parent.parent.parent
RF_BENCH = ROOT / "benches" / "pa_rf.sp"
DRAIN = "v(xdut.drain)"
WAVE_LINE = re.compile(r"^wrdata rf_wave\.txt (.*)$", re.M)
FIGURES = ("pout_dbm", "drain_efficiency_pct", "overall_efficiency_pct", "hd3_dbc", "output_stage_power_mw",
           "predriver_power_mw")
WORST_POINTS = 3
SLOPE_STEP = 0.125
RUN_TIMEOUT_S = 600


class FitError(ValueError):
    pass


@dataclass
class Point:
    process: str
    vdd: float
    temp: float
    transient: dict
    edge_factor: float
    zvs_raw: float
    hd3_offset_db: float = 0.0

    # Set once the front end's bias is known, so that the scale does not count the bias
    predriver_scale: float = 1.0

    @property
    def key(self) -> tuple[str, float, float]:
        return (self.process, self.vdd, self.temp)


def progress(line: str) -> None:
    sys.stdout.write(line + "\n")
    sys.stdout.flush()


def drain_deck() -> str:
    """The rf bench with the drain voltage added to its record."""
    text = RF_BENCH.read_text()
    if len(WAVE_LINE.findall(text)) != 1:
        raise FitError(f"{RF_BENCH}: expected one 'wrdata rf_wave.txt' line to add the drain to")
    return WAVE_LINE.sub(lambda match: f"wrdata rf_wave.txt {match.group(1)} {DRAIN}", text)


def drain_phasor(path: Path, frequency: float, periods: int = measure.DEFAULT_PERIODS) -> complex:
    """Fundamental of the drain voltage over the record's last whole periods."""
    record = measure.read_waveforms(path, measure.COLUMNS + (DRAIN,))
    window = measure.check_window(record, frequency, periods)
    native = measure.native_window(record, window)
    return measure.quadrature_phasor(native[measure.TIME], native[DRAIN], frequency)


def edge_factor(v_drain: complex, vdd: float, r_switch: float, z_network: complex) -> float:
    """Edge factor that makes the model's source give the measured drain fundamental.

    The model drives the network through the mean switch resistance from a square of amplitude
    edge * 2 VDD / pi, so the drain sees that source divided by (r_switch + Z) / Z.
    """
    if abs(z_network) == 0:
        raise FitError("the network impedance is zero")
    source = v_drain * (r_switch + z_network) / z_network
    return abs(source) / (2 * vdd / math.pi)


def zvs_fraction(sizing: Sizing, figures: dict, vdd: float, edge: float, transient_stage_w: float) -> float:
    """Share of the two discharges per period that the transient's output-stage power shows as recovered."""
    full = equations.harmonic_model(vdd, figures["r_n_ohm"], figures["r_p_ohm"], model.network_of(sizing),
                                    sizing.network["frequency_hz"], edge_factor=edge, c_out=figures["c_out_f"])
    if full["p_switching_w"] <= 0:
        raise FitError("the model has no switching loss to fit")
    return 1 - (transient_stage_w - full["p_conduction_w"]) / full["p_switching_w"]


def run_point(sizing: Sizing, build: Path, table: list[dict], spec: PaSpec, point: tuple[str, float, float],
              fit: model.Fit, folder: Path) -> Point:
    """Run the rf transient with the drain recorded on the netlists in build and fit the model's factors."""
    process, vdd, temp = point
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench.sp").write_text(drain_deck())
    progress(f"fit: {corner_name(*point)}: rf transient in {folder}")
    printed = run_bench(folder / "bench.sp", build / f"{sizing.cell}.spice", build / "offchip.spice",
                        Corner(process, vdd, temp), folder, params={"vin_amp": spec.drive_amplitude},
                        post=["-m", "photank.measure", "rf", "--file", str(folder / measure.WAVE_FILE)],
                        timeout=RUN_TIMEOUT_S)
    transient = {name: one_value(printed, name) for name in FIGURES}
    figures = model.corner_figures(sizing, table, process, vdd, temp, fit, spec.edge_factor)
    r_switch = 0.5 * (figures["r_n_ohm"] + figures["r_p_ohm"])
    v_drain = drain_phasor(folder / measure.WAVE_FILE, sizing.network["frequency_hz"])
    edge = edge_factor(v_drain, vdd, r_switch, figures["z_fundamental"])
    zvs = zvs_fraction(sizing, figures, vdd, edge, 1e-3 * transient["output_stage_power_mw"])

    # Take HD3's offset from the model with the fitted edge and share but without an offset
    bare = model.Fit(values={"edge_factor": {point: edge}, "zvs_fraction": {point: zvs}})
    unfitted = model.corner_figures(sizing, table, process, vdd, temp, bare, spec.edge_factor)
    offset = transient["hd3_dbc"] - unfitted["hd3_dbc"]
    progress(f"fit: {corner_name(*point)}: edge factor {edge:.4f}, recovered switching share {zvs:.3f}, "
             f"HD3 offset {offset:+.2f} dB")
    return Point(process, vdd, temp, transient, edge, zvs, offset)


def run_presented(sizing: Sizing, table: list[dict], spec: PaSpec, presented: float, fit: model.Fit,
                  folder: Path) -> tuple[float, float]:
    """Output power of the same choice sized for another R_L', from the transient and from the model with the
    prior fit's edge factor, at the design point."""
    variant = size_pa(spec, table, replace(Choice(**sizing.choice), presented_ohm=presented), checked=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{variant.cell}.spice").write_text(netlist.subcircuit(variant))
    (folder / "offchip.spice").write_text(netlist.offchip(variant))
    point = (spec.design_process, spec.design_vdd, spec.design_temp)
    fitted = run_point(variant, folder, table, spec, point, fit, folder / "run")
    return fitted.transient, presented


def presented_factors(sizing: Sizing, table: list[dict], spec: PaSpec, presented: float, transient: dict,
                      base: "Point") -> tuple[float, float]:
    """Ratio of the edge factor that gives the transient's output power at another R_L' to the fitted one, and
    the recovered switching share that then gives its output-stage power."""
    variant = size_pa(spec, table, replace(Choice(**sizing.choice), presented_ohm=presented), checked=True)
    point = (spec.design_process, spec.design_vdd, spec.design_temp)
    bare = model.Fit(values={"edge_factor": {point: base.edge_factor}})
    figures = model.corner_figures(variant, table, *point, bare, spec.edge_factor)
    ratio = 10 ** ((transient["pout_dbm"] - figures["pout_dbm"]) / 20)
    share = zvs_fraction(variant, figures, spec.design_vdd, base.edge_factor * ratio,
                         1e-3 * transient["output_stage_power_mw"])
    return ratio, share


def edge_slope(presented: list[float], ratios: list[float], reference: float) -> float:
    """Least-squares slope of the edge factor's ratio to its value at the reference R_L', per ohm."""
    shifts = [value - reference for value in presented]
    ratios = [value - 1 for value in ratios]
    denominator = math.fsum(shift * shift for shift in shifts)
    if denominator == 0:
        raise FitError("the R_L' points of the slope fit coincide with the fitted sizing's")
    return math.fsum(shift * ratio for shift, ratio in zip(shifts, ratios)) / denominator


def front_end_deck(sizing: Sizing, split: stages.Split, stage: stages.Stage) -> str:
    """Operating point of the design on its stage sources, input at rest and pd low."""
    nets = [stages.BENCH_NETS[port] for port in sizing.ports]
    nets += [port for item in split.stages for port in stages.stage_ports(item)]
    supply = stages.stage_ports(stage)[0]
    lines = ["Front end bias at rest", "",
             f"Xdut {' '.join(nets)} {sizing.cell}_stages",
             "Vdd vdd 0 {vdd}",
             "Vdrv vdd_drv 0 {vdd}"]
    lines += stages.stage_sources(split)
    lines += ["Vpd pd 0 0", "Rsrc in 0 50",
              "Xlf lx rfout filter_inductor l={lf_value}",
              "Rload rfout 0 50", "",
              ".control", "set num_threads=1", "op",
              f"let front_end_ua = -i(v{supply})*1e6", "print front_end_ua",
              ".endc", ".end", ""]
    return "\n".join(lines)


def front_end_stage(split: stages.Split) -> stages.Stage:
    found = [stage for stage in split.stages if stage.output == "sq"]
    if len(found) != 1:
        raise FitError(f"expected one stage that drives sq, found {len(found)}")
    return found[0]


def run_front_end(sizing: Sizing, build: Path, point: tuple[str, float, float], folder: Path) -> float:
    split = stages.split_stages(sizing)
    stage = front_end_stage(split)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench.sp").write_text(front_end_deck(sizing, split, stage))
    (folder / "netlist.spice").write_text(stages.stage_subcircuit(sizing, split))
    printed = run_bench(folder / "bench.sp", folder / "netlist.spice", build / "offchip.spice", Corner(*point),
                        folder, timeout=RUN_TIMEOUT_S)
    current = one_value(printed, "front_end_ua")
    if not current > 0:
        raise FitError(f"the front end draws {current} uA at rest at {corner_name(*point)}, not a positive current")
    return current


def worst_points(sizing: Sizing, table: list[dict], spec: PaSpec, fit: model.Fit,
                 count: int = WORST_POINTS) -> list[tuple[str, float, float]]:
    """The grid point of highest modelled HD3 and those of least modelled overall efficiency, least first."""
    figures = {point: model.corner_figures(sizing, table, *point, fit, spec.edge_factor) for point in grid(spec)}
    harmonic = max(figures, key=lambda point: figures[point]["hd3_dbc"])
    efficiency = [point for point in sorted(figures, key=lambda point: figures[point]["overall_efficiency_pct"])
                  if point != harmonic]
    return efficiency[:count - 1] + [harmonic]


def fit_pa(build: Path, spec: PaSpec, prior: model.Fit, workers: int = 3) -> tuple[model.Fit, list[Point], dict]:
    build = Path(build)
    sizing = load_sizing(build / "sizing.json")
    table = read_table(spec)
    points = worst_points(sizing, table, spec, prior)
    width = model.front_end_width(sizing)
    if width <= 0:
        raise FitError("the sizing has no front end inverter (MFN, MFP)")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        transients = [pool.submit(run_point, sizing, build, table, spec, point, prior,
                                  build / "fit" / corner_name(*point)) for point in points]
        biases = {point: pool.submit(run_front_end, sizing, build, point, build / "fit" / "bias" / corner_name(*point))
                  for point in grid(spec)}
        design = (spec.design_process, spec.design_vdd, spec.design_temp)
        presented = slope_points(spec_values(spec, "presented_ohm"), sizing.network["presented_ohm"])
        slopes = [pool.submit(run_presented, sizing, table, spec, value, prior,
                              build / "fit" / f"presented_{value:g}") for value in presented]
        fitted = [future.result() for future in transients]
        bias = {point: future.result() for point, future in biases.items()}
        edges = [future.result() for future in slopes]
    progress(f"fit: front end at rest {min(bias.values()):.2f} to {max(bias.values()):.2f} uA over the grid")
    base = next((item for item in fitted if item.key == design), None)
    if base is None:
        base = run_point(sizing, build, table, spec, design, prior, build / "fit" / corner_name(*design))
    factors = [presented_factors(sizing, table, spec, value, transient, base) for transient, value in edges]
    ratios = [ratio for ratio, _ in factors]
    shares = [share - base.zvs_raw + 1 for _, share in factors]
    reference = sizing.network["presented_ohm"]
    slopes, share_slopes = {}, {}
    for side, keep in (("below", lambda value: value < reference), ("above", lambda value: value > reference)):
        chosen = [index for index, value in enumerate(presented) if keep(value)]
        values = [presented[index] for index in chosen]
        slopes[side] = edge_slope(values, [ratios[index] for index in chosen], reference) if chosen else 0.0
        share_slopes[side] = edge_slope(values, [shares[index] for index in chosen], reference) if chosen else 0.0
    progress(f"fit: edge factor at {corner_name(*design)} over R_L' {', '.join(f'{value:g}' for value in presented)} "
             f"ohm: {', '.join(f'{value:.4f}' for value in ratios)} of the fitted one, slopes "
             f"{100 * slopes['below']:+.3f} and {100 * slopes['above']:+.3f} % per ohm below and above {reference:g} ohm; "
             f"recovered share {', '.join(f'{share:.3f}' for _, share in factors)}")
    per_um = {(p, round(v, 6), round(t, 6)): current / width for (p, v, t), current in bias.items()}

    # Scale the predriver with the front end's bias counted, so that the scale does not count it twice
    for item in fitted:
        counted = model.Fit(values={"edge_factor": {item.key: item.edge_factor},
                                    "zvs_fraction": {item.key: item.zvs_raw},
                                    "front_end_ua_per_um": {item.key: per_um[item.key]}})
        figures = model.corner_figures(sizing, table, *item.key, counted, spec.edge_factor)
        item.predriver_scale = item.transient["predriver_power_mw"] / figures["predriver_mw"]
    fit = model.Fit(values={
        "edge_factor": {item.key: item.edge_factor for item in fitted},
        "zvs_fraction": {item.key: item.zvs_raw for item in fitted},
        "hd3_offset_db": {item.key: item.hd3_offset_db for item in fitted},
        "predriver_scale": {item.key: item.predriver_scale for item in fitted},
        "front_end_ua_per_um": per_um,
        "edge_slope_below_per_ohm": {design: slopes["below"]},
        "edge_slope_above_per_ohm": {design: slopes["above"]},
        "zvs_slope_below_per_ohm": {design: share_slopes["below"]},
        "zvs_slope_above_per_ohm": {design: share_slopes["above"]},
        "fit_presented_ohm": {design: sizing.network["presented_ohm"]},
    })
    return fit, fitted, bias


def slope_points(candidates, reference: float) -> list[float]:
    """R_L' values for the slope fit: every other candidate of the search, and one on each side of the fitted
    point at this fraction of it, so that both slopes are fitted when the point sits at an end of the list."""
    points = set(candidates) | {reference * (1 - SLOPE_STEP), reference * (1 + SLOPE_STEP)}
    return sorted(round(value, 3) for value in points if not math.isclose(value, reference))


def spec_values(spec: PaSpec, name: str) -> tuple:
    return dict(spec.search).get(name, ())


def comparison(sizing: Sizing, table: list[dict], spec: PaSpec, fit: model.Fit, prior: model.Fit,
               points: list[Point]) -> list[str]:
    """Model before and after the fit against the transient, at each fitted point."""
    lines = ["| Corner | Figure | Model before the fit | Model after the fit | Transient | After less transient |",
             "|---|---|---|---|---|---|"]
    for item in points:
        before = model.corner_figures(sizing, table, *item.key, prior, spec.edge_factor)
        after = model.corner_figures(sizing, table, *item.key, fit, spec.edge_factor)
        for name in FIGURES[:4]:
            lines.append(f"| {corner_name(*item.key)} | {name} | {before[name]:.2f} | {after[name]:.2f} | "
                         f"{item.transient[name]:.2f} | {after[name] - item.transient[name]:+.2f} |")
    return lines


def spoken(values: list[float]) -> str:
    """Numbers as a list in a sentence, such as 28, 36 and 40."""
    words = [f"{value:g}" for value in values]
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def report(sizing_path: Path, spec: PaSpec, fit: model.Fit, prior: model.Fit, points: list[Point],
           bias: dict, leakage: list[str]) -> str:
    sizing = load_sizing(sizing_path)
    table = read_table(spec)
    reference = sizing.network["presented_ohm"]
    presented = slope_points(spec_values(spec, "presented_ohm"), reference)
    lines = [f"# Model against transient for {sizing.cell}", "",
             f"`photank fit pa` wrote this page from {sizing_path}. The rf bench ran on the schematic with the drain "
             "voltage added to its record. It ran at the two grid points of least modelled overall efficiency and at "
             "the grid point of highest modelled HD3. At each of these points the edge factor is the one that makes "
             "the model's source give the transient's drain fundamental. The recovered share of the switching loss "
             "is the one that makes the model's output-stage power equal the transient's. A negative share is loss "
             "beyond the two discharges. The HD3 offset and the predriver scale close the gap between the model and "
             "the transient in those two figures. A grid point that was not fitted takes the mean of the fitted "
             "points of its process, or the mean of all fitted points when none of them shares its process. At the "
             f"design point the same choice was also sized for R_L' of {spoken(presented)} ohm besides the sized "
             f"{reference:g} ohm. These are the other R_L' values of the search and the values "
             f"{100 * SLOPE_STEP:g} % below and above the sized one. The edge factor and the recovered share follow "
             "R_L' by the slopes fitted from these runs, with one slope below the sized R_L' and one above it.", "",
             "| Corner | Edge factor | Recovered switching share | HD3 offset | Predriver scale |",
             "|---|---|---|---|---|"]
    lines += [f"| {corner_name(*item.key)} | {item.edge_factor:.4f} | {item.zvs_raw:.3f} | {item.hd3_offset_db:+.2f} dB | "
              f"{item.predriver_scale:.3f} |" for item in points]
    lines += ["", "## Side by side", "",
              "The table gives the model before and after this fit beside the transient at each fitted point. The fit "
              "was made at these points, so after the fit the model matches the transient there by construction and "
              "the table is no test of the model.", ""]
    lines += comparison(sizing, table, spec, fit, prior, points)
    lines += ["", "## Front end at rest", "",
              "The table gives the front end's supply current at every grid point. Each figure comes from an "
              "operating point with the input at rest and pd low.", "",
              "| Corner | Current |", "|---|---|"]
    lines += [f"| {corner_name(*point)} | {current:.2f} uA |" for point, current in sorted(bias.items())]
    lines += ["", "## Power-down leakage at ff_1v32_125c", ""] + leakage + [""]
    return "\n".join(lines)


LEAKAGE_GROUPS = {"output": ("output",), "final drivers": ("gate_n", "gate_p"), "powerdown inverter": ("pdb",)}
LEAKAGE_POINT = ("ff", 1.32, 125.0)


def measured_paths(measured: dict[str, float]) -> dict[str, float]:
    """Supply-side current of each path from the sensed groups; the rails are the group of the rail stages."""
    groups = {name[len("pd_group_"):-len("_supply_ua")]: value for name, value in measured.items()
              if name.startswith("pd_group_") and name.endswith("_supply_ua")}
    paths = {}
    for path, names in LEAKAGE_GROUPS.items():
        missing = [name for name in names if name not in groups]
        if missing:
            raise FitError(f"the power-down deck sensed no {missing[0]} group")
        paths[path] = math.fsum(groups.pop(name) for name in names)
    if len(groups) != 1:
        raise FitError(f"expected one group of rail stages, found {sorted(groups)}")
    paths["rails"] = groups.popitem()[1]
    total = measured["pd_vdd_ua"] + measured["pd_vdd_drv_ua"]
    paths["rest"] = total - math.fsum(paths.values())
    return paths


def leakage_shares(sizing: Sizing, build: Path, table: list[dict], folder: Path) -> tuple[dict, dict, list[str]]:
    """Power-down current by path from the operating point, beside the device table's estimate."""
    split = stages.split_stages(sizing)
    senses = stages.sense_pins(sizing, split)
    folder.mkdir(parents=True, exist_ok=True)
    staged = stages.stage_subcircuit(sizing, split)
    (folder / "bench.sp").write_text(stages.pd_deck(sizing, split, senses))
    (folder / "netlist.spice").write_text(staged + stages.sensed_subcircuit(sizing, senses))
    progress(f"fit: power-down operating point at {corner_name(*LEAKAGE_POINT)} in {folder}")
    printed = run_bench(folder / "bench.sp", folder / "netlist.spice", build / "offchip.spice",
                        Corner(*LEAKAGE_POINT), folder, timeout=RUN_TIMEOUT_S)
    measured = measured_paths(stages.pd_figures(printed, split, senses,
                                                f"pd deck at ff_1v32_125c ({folder / 'run.out'})"))
    estimate = model.powerdown_current_ua(sizing, model.unit(table, "nmos", *LEAKAGE_POINT),
                                          model.unit(table, "pmos", *LEAKAGE_POINT))
    scales = {}
    for path in model.LEAKAGE_PATHS:
        if path == "rest":
            scales[path] = measured[path]
        elif estimate.get(path, 0.0) > 0:
            scales[path] = measured[path] / estimate[path]
        else:
            raise FitError(f"the device table gives no current for the path {path}")
    lines = ["The table gives each path's supply current at the operating point of the stage deck's power-down "
             "case, beside the device table's estimate before scaling. In that deck each sleep device's supply pin "
             "sits on its own 0 V source. The search scales each path by its ratio at every corner. The rest is "
             "taken as measured. It is the current of the mid-supply stack, of MU and of whatever no sleep device "
             "carries.", "",
             "| Path | Measured | Device table | Ratio |", "|---|---|---|---|"]
    for path in model.LEAKAGE_PATHS:
        table_value = f"{estimate[path]:.3f} uA" if path in estimate else "not estimated"
        ratio = f"{scales[path]:.3f}" if path != "rest" else ""
        lines.append(f"| {path} | {measured[path]:.3f} uA | {table_value} | {ratio} |")
    lines.append(f"| total | {math.fsum(measured.values()):.3f} uA | {math.fsum(estimate.values()):.3f} uA | |")
    return measured, scales, lines
