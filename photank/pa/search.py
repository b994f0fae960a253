"""Sizing search of pa_vmcd"""

from __future__ import annotations

import itertools
import math
import time
from dataclasses import dataclass, fields, replace

from photank.pa import model
from photank.pa.sizing import Choice, Sizing, first_choice, read_table, size_pa
from photank.sim import Corner
from photank.spec import PaSpec, SpecError

# Parameters of the network searched exhaustively before every parameter is descended one at a time
NETWORK = ("presented_ohm", "loaded_q", "cs_scale", "target_pout_dbm")
MAX_PASSES = 8
STARTS = 3


@dataclass(frozen=True)
class Row:
    name: str
    key: str
    sense: str
    unit: str
    spec_field: str
    row: str


ROWS = (
    Row("output power", "pout_dbm", "min", "dBm", "target_pout_dbm", "output_power"),
    Row("drain efficiency", "drain_efficiency_pct", "min", "%", "target_drain_efficiency", "drain_efficiency"),
    Row("overall efficiency", "overall_efficiency_pct", "min", "%", "target_overall_efficiency", "overall_efficiency"),
    Row("HD3", "hd3_dbc", "max", "dBc", "target_hd3_dbc", "hd3"),
    Row("power-down current at 125 C", "powerdown_ua", "max", "uA", "target_powerdown_ua", "powerdown_current"),
    Row("area", "area_mm2", "max", "mm^2", "target_area_mm2", "area"),
)


@dataclass
class Evaluation:
    choice: Choice
    sizing: Sizing | None
    worst: dict[str, tuple[float, str]]
    shortfalls: dict[str, float]
    error: str = ""
    last: tuple[str, ...] = ()

    def largest(self, keys) -> float:
        return max((self.shortfalls[key] for key in keys), default=0.0)

    @property
    def largest_shortfall(self) -> float:
        return max(self.shortfalls.values()) if self.shortfalls else math.inf

    @property
    def rank(self) -> tuple[float, float, float]:
        """Largest shortfall of the rows ranked first, then of those ranked last, then worst overall efficiency."""
        if self.error:
            return (math.inf, math.inf, math.inf)
        first = [key for key in self.shortfalls if key not in self.last]
        return (round(self.largest(first), 9), round(self.largest(self.last), 9),
                -self.worst["overall_efficiency_pct"][0])


@dataclass
class Result:
    best: Evaluation
    evaluations: int
    seconds: float
    corners: list[tuple[str, float, float]]
    per_corner: dict[tuple[str, float, float], dict]
    fit: model.Fit


def corner_name(process: str, vdd: float, temp: float) -> str:
    return Corner(process, vdd, temp).name


def shortfall(row: Row, value: float, target: float) -> float:
    """Fraction by which a figure misses its target, 0 where it meets it.

    Output power is compared in milliwatts, HD3 in decibels against the target's magnitude.
    """
    if row.key == "pout_dbm":
        have, want = 10 ** (value / 10), 10 ** (target / 10)
        return max(0.0, (want - have) / want)
    if row.sense == "min":
        return max(0.0, (target - value) / abs(target))
    return max(0.0, (value - target) / abs(target))


def worst_of(row: Row, figures: dict[tuple[str, float, float], dict], corners) -> tuple[float, str]:
    """Return the worst value of one row over the corners and the corner that gives it."""
    pick = min if row.sense == "min" else max
    corner = pick(corners, key=lambda point: figures[point][row.key])
    return figures[corner][row.key], corner_name(*corner)


def grid(spec: PaSpec) -> list[tuple[str, float, float]]:
    return [(process, vdd, temp) for process in spec.processes for vdd in spec.supplies for temp in spec.temperatures]


def evaluate(spec: PaSpec, table: list[dict], choice: Choice, fit: model.Fit,
             keep: bool = False) -> tuple[Evaluation, dict]:
    try:
        sized = size_pa(spec, table, choice, checked=True)
    except ValueError as error:
        return Evaluation(choice, None, {}, {}, str(error)), {}
    corners = grid(spec)
    figures = {point: model.corner_figures(sized, table, *point, fit, spec.edge_factor)
               for point in corners}
    hottest = max(spec.temperatures)
    worst = {}
    for row in ROWS[:4]:
        worst[row.key] = worst_of(row, figures, corners)
    worst["powerdown_ua"] = worst_of(ROWS[4], figures, [point for point in corners if point[2] == hottest])
    worst["area_mm2"] = (model.area_um2(sized) * 1e-6, "drawing estimate")
    shortfalls = {row.key: shortfall(row, worst[row.key][0], getattr(spec, row.spec_field)) for row in ROWS}
    last = tuple(row.key for row in ROWS if row.row in spec.ranked_last)
    return Evaluation(choice, sized if keep else None, worst, shortfalls, last=last), figures


def neighbours(choice: Choice, space: dict[str, tuple]) -> list[Choice]:
    points = []
    for name, values in space.items():
        for value in values:
            if value != getattr(choice, name):
                points.append(replace(choice, **{name: value}))
    return points


def search_space(spec: PaSpec) -> dict[str, tuple]:
    space = dict(spec.search)
    space["supply_v"] = spec.supply_candidates
    unknown = sorted(set(space) - {field.name for field in fields(Choice)})
    if unknown:
        raise SpecError(f"{spec.path}: the search names no sizing parameter {unknown[0]}")
    return space


def search(spec: PaSpec, table: list[dict] | None = None, fit: model.Fit | None = None) -> Result:
    """Search the specification's candidates for the best worst-grid point.

    The network's parameters are tried in every combination with the rest at the first sizing's values;
    from the best few, every parameter is then moved one candidate at a time while that improves the rank.
    """
    started = time.process_time()
    table = read_table(spec, table)
    fit = fit if fit is not None else model.Fit()
    space = search_space(spec)
    start = first_choice(spec)
    start = replace(start, **{name: values[0] for name, values in space.items()
                              if getattr(start, name) not in values})
    seen: dict[Choice, Evaluation] = {}

    def score(choice: Choice) -> Evaluation:
        if choice not in seen:
            seen[choice] = evaluate(spec, table, choice, fit)[0]
        return seen[choice]

    network = [name for name in NETWORK if name in space]
    for values in itertools.product(*(space[name] for name in network)):
        score(replace(start, **dict(zip(network, values))))
    ranked = sorted(seen.values(), key=lambda item: item.rank)
    finalists = []
    for candidate in ranked[:STARTS]:
        current = candidate
        for _ in range(MAX_PASSES):
            better = min((score(point) for point in neighbours(current.choice, space)), key=lambda item: item.rank,
                         default=current)
            if better.rank >= current.rank:
                break
            current = better
        finalists.append(current)
    best = min(finalists, key=lambda item: item.rank)
    if best.error:
        raise ValueError(f"no candidate of the search could be sized: {best.error}")
    best, per_corner = evaluate(spec, table, best.choice, fit, keep=True)
    best.sizing.predicted = model.design_figures(best.sizing, table, spec.design_process, spec.design_vdd,
                                                 spec.design_temp, fit, spec.edge_factor)
    return Result(best, len(seen), time.process_time() - started, grid(spec), per_corner, fit)


def missed_rows(spec: PaSpec, evaluation: Evaluation) -> list[str]:
    misses = []
    for row in ROWS:
        value, where = evaluation.worst[row.key]
        if evaluation.shortfalls[row.key] > 0:
            target = getattr(spec, row.spec_field)
            misses.append(f"{row.name}: {value:.4g} {row.unit} at {where} against a target of {target:g} {row.unit}"
                          f" ({100 * evaluation.shortfalls[row.key]:.1f} % short)")
    return misses
