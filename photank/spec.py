"""Specification files"""

from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from photank import devices


class SpecError(Exception):
    pass


# Frequencies where the PA's model, fitted at 2.4 GHz, is used, since its edge factor, recovered share, HD3
# offset and predriver scale have no frequency term. Across them the drain edges of the rf bench at ss_1v08_125c
# (schematic) move a trapezoid's fundamental by under 0.5 %; no transient at another frequency was compared.
PA_FREQUENCY_RANGE_HZ = (2.2e9, 2.6e9)


def _number(path: Path, key: str, value, low: float | None = None, high: float | None = None,
            positive: bool = False) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{path}: {key} must be a number, not {value!r}")
    if positive and value <= 0:
        raise SpecError(f"{path}: {key} must be positive, not {value!r}")
    if low is not None and value < low:
        raise SpecError(f"{path}: {key} = {value!r} is below {low}")
    if high is not None and value > high:
        raise SpecError(f"{path}: {key} = {value!r} is above {high}")
    return float(value)


def fitted_frequency(path: Path, key: str, value: float, bounds: tuple[float, float], fitted: str) -> float:
    """Refuse a frequency outside the range where the terms fitted at one frequency hold."""
    low, high = bounds
    if not low <= value <= high:
        raise SpecError(f"{path}: {key} = {value:g} Hz is outside {low / 1e9:g} to {high / 1e9:g} GHz, the range"
                        f" where {fitted} holds")
    return value


def _table(path: Path, data: dict, name: str, keys: set[str]) -> dict:
    if name not in data:
        raise SpecError(f"{path}: table [{name}] is missing")
    table = data[name]
    if not isinstance(table, dict):
        raise SpecError(f"{path}: {name} must be a table")
    unknown = sorted(set(table) - keys)
    if unknown:
        raise SpecError(f"{path}: unknown key {name}.{unknown[0]}")
    missing = sorted(keys - set(table))
    if missing:
        raise SpecError(f"{path}: key {name}.{missing[0]} is missing")
    return table


@dataclass(frozen=True)
class PaSpec:
    path: Path
    frequency: float
    load_ohm: float
    drive_amplitude: float
    inductor_q: float
    supply_candidates: tuple[float, ...]
    processes: tuple[str, ...]
    supplies: tuple[float, ...]
    temperatures: tuple[float, ...]
    design_process: str
    design_vdd: float
    design_temp: float
    target_pout_dbm: float
    target_drain_efficiency: float
    target_overall_efficiency: float
    target_hd3_dbc: float
    target_powerdown_ua: float
    target_area_mm2: float
    presented_resistance: float
    loaded_q: float
    edge_factor: float
    footer_drop_fraction: float
    predriver_taper: float
    final_taper: float
    series_capacitor_scale: float
    finger_width_um: float
    search: tuple[tuple[str, tuple[float, ...]], ...] = ()
    ranked_last: tuple[str, ...] = ()


# Candidate lists of the search, by the sizing parameter that each sets
SEARCH_KEYS = {
    "presented_resistance_ohm": ("presented_ohm", 5.0, 50.0),
    "loaded_q": ("loaded_q", 0.5, 10.0),
    "series_capacitor_scale": ("cs_scale", 0.5, 2.0),
    "sizing_output_power_dbm": ("target_pout_dbm", -30.0, 30.0),
    "switch_ratio": ("switch_ratio", 0.25, 4.0),
    "final_taper": ("final_taper", 1.5, 10.0),
    "restoring_stages": ("restoring_stages", 1, 4),
    "restoring_taper": ("restoring_taper", 1.5, 10.0),
    "driver_skew": ("driver_skew", 0.3, 1.0),
    "footer_drop_fraction": ("footer_drop", 0.0005, 0.2),
    "sleep_width_ratio": ("sleep_ratio", 0.5, 10.0),
    "rail_drop_fraction": ("rail_drop", 0.002, 0.2),
    "late_edge_scale": ("late_edge_scale", 0.5, 3.0),
    "last_restoring_pmos_share": ("last_restoring_pmos_share", 0.3, 2.0),
}

PA_TABLES = {
    "operation": {"frequency_hz", "load_ohm", "drive_amplitude_v", "inductor_q", "supply_candidates_v"},
    "grid": {"process", "vdd_v", "temp_c", "design_process", "design_vdd_v", "design_temp_c"},
    "targets": {"output_power_dbm", "drain_efficiency_pct", "overall_efficiency_pct", "hd3_dbc",
                "powerdown_current_ua", "area_mm2"},
    "first_sizing": {"presented_resistance_ohm", "loaded_q", "edge_factor", "footer_drop_fraction",
                     "predriver_taper", "final_taper", "series_capacitor_scale", "finger_width_um"},
    "search": set(SEARCH_KEYS) | {"ranked_last"},
}

# Rows of the search's report, by the target that each is held to
TARGET_ROWS = ("output_power", "drain_efficiency", "overall_efficiency", "hd3", "powerdown_current", "area")


def _ranked_last(path: Path, table: dict) -> tuple[str, ...]:
    rows = table["ranked_last"]
    if not isinstance(rows, list) or not all(isinstance(row, str) for row in rows):
        raise SpecError(f"{path}: search.ranked_last must list row names")
    unknown = [row for row in rows if row not in TARGET_ROWS]
    if unknown:
        raise SpecError(f"{path}: search.ranked_last names no row {unknown[0]!r} (rows: {', '.join(TARGET_ROWS)})")
    if len(rows) >= len(TARGET_ROWS):
        raise SpecError(f"{path}: search.ranked_last leaves no row to rank first")
    return tuple(rows)


def _search(path: Path, table: dict) -> tuple[tuple[str, tuple[float, ...]], ...]:
    space = []
    for key, (name, low, high) in SEARCH_KEYS.items():
        values = _number_list(path, f"search.{key}", table[key], low=low, high=high)
        if len(set(values)) != len(values):
            raise SpecError(f"{path}: search.{key} lists a value twice")
        if key == "restoring_stages":
            if any(value != int(value) for value in values):
                raise SpecError(f"{path}: search.{key} must list whole numbers")
            values = tuple(int(value) for value in values)
        space.append((name, values))
    return tuple(space)


def _number_list(path: Path, key: str, value, **limits) -> tuple[float, ...]:
    if not isinstance(value, list) or not value:
        raise SpecError(f"{path}: {key} must be a non-empty list")
    return tuple(_number(path, f"{key}[{i}]", v, **limits) for i, v in enumerate(value))


def _lacking_devices(table: list[dict], process: str, vdd: float, temp: float) -> list[str]:
    """Return the devices that the table lacks at one point."""
    found = {row["device"] for row in table
             if row["process"] == process and math.isclose(row["vdd_v"], vdd, abs_tol=1e-9)
             and math.isclose(row["temp_c"], temp, abs_tol=1e-9)}
    return [device for device in devices.DEVICES if device not in found]


def check_table_points(spec: PaSpec, table: list[dict], source: str = "the device table") -> None:
    """Refuse a design point, grid point or supply candidate that the device table has no rows for."""
    points = [(f"the design point grid.design_process/design_vdd_v/design_temp_c {spec.design_process} "
               f"{spec.design_vdd:g} V {spec.design_temp:g} C", spec.design_process, spec.design_vdd, spec.design_temp)]
    points += [(f"grid point {process} {vdd:g} V {temp:g} C (grid.process, grid.vdd_v, grid.temp_c)", process, vdd, temp)
               for process in spec.processes for vdd in spec.supplies for temp in spec.temperatures]

    # Supply candidates at every grid process and temperature
    points += [(f"operation.supply_candidates_v[{i}] = {vdd:g} V at {process} {temp:g} C", process, vdd, temp)
               for i, vdd in enumerate(spec.supply_candidates)
               for process in spec.processes for temp in spec.temperatures]

    for label, process, vdd, temp in points:
        lacking = _lacking_devices(table, process, vdd, temp)
        if lacking:
            raise SpecError(f"{spec.path}: {label} has no {lacking[0]} row in {source}")


def read_spec_file(path: Path) -> dict:
    """The tables of a specification file, failing on a missing file or bad TOML."""
    if not path.is_file():
        raise SpecError(f"{path}: specification file not found")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecError(f"{path}: not valid TOML ({error})") from None


def load_pa_spec(path: str | Path) -> PaSpec:
    path = Path(path)
    data = read_spec_file(path)
    unknown = sorted(set(data) - set(PA_TABLES))
    if unknown:
        raise SpecError(f"{path}: unknown key {unknown[0]}")
    operation, grid, targets, first, search = (_table(path, data, name, keys) for name, keys in PA_TABLES.items())

    processes = grid["process"]
    if not isinstance(processes, list) or not processes or not all(p in ("tt", "ss", "ff") for p in processes):
        raise SpecError(f"{path}: grid.process must list tt, ss or ff, not {processes!r}")
    if grid["design_process"] not in processes:
        raise SpecError(f"{path}: grid.design_process {grid['design_process']!r} is not in grid.process")
    supplies = _number_list(path, "grid.vdd_v", grid["vdd_v"], low=0.5, high=1.5)
    temperatures = _number_list(path, "grid.temp_c", grid["temp_c"], low=-55, high=150)
    design_vdd = _number(path, "grid.design_vdd_v", grid["design_vdd_v"], low=0.5, high=1.5)
    design_temp = _number(path, "grid.design_temp_c", grid["design_temp_c"], low=-55, high=150)
    if design_vdd not in supplies:
        raise SpecError(f"{path}: grid.design_vdd_v {design_vdd} is not in grid.vdd_v")
    if design_temp not in temperatures:
        raise SpecError(f"{path}: grid.design_temp_c {design_temp} is not in grid.temp_c")

    load_ohm = _number(path, "operation.load_ohm", operation["load_ohm"], positive=True)
    presented = _number(path, "first_sizing.presented_resistance_ohm", first["presented_resistance_ohm"],
                        positive=True)
    if presented > load_ohm:
        raise SpecError(f"{path}: first_sizing.presented_resistance_ohm {presented} exceeds operation.load_ohm")

    return PaSpec(
        path=path,
        frequency=fitted_frequency(path, "operation.frequency_hz",
                                   _number(path, "operation.frequency_hz", operation["frequency_hz"]),
                                   PA_FREQUENCY_RANGE_HZ, "the model fitted at 2.4 GHz"),
        load_ohm=load_ohm,
        drive_amplitude=_number(path, "operation.drive_amplitude_v", operation["drive_amplitude_v"],
                                positive=True, high=1.5),
        inductor_q=_number(path, "operation.inductor_q", operation["inductor_q"], low=1, high=1000),
        supply_candidates=_number_list(path, "operation.supply_candidates_v", operation["supply_candidates_v"],
                                       low=0.5, high=1.5),
        processes=tuple(processes),
        supplies=supplies,
        temperatures=temperatures,
        design_process=grid["design_process"],
        design_vdd=design_vdd,
        design_temp=design_temp,
        target_pout_dbm=_number(path, "targets.output_power_dbm", targets["output_power_dbm"], low=-30, high=30),
        target_drain_efficiency=_number(path, "targets.drain_efficiency_pct", targets["drain_efficiency_pct"],
                                        low=0, high=100),
        target_overall_efficiency=_number(path, "targets.overall_efficiency_pct",
                                          targets["overall_efficiency_pct"], low=0, high=100),
        target_hd3_dbc=_number(path, "targets.hd3_dbc", targets["hd3_dbc"], high=0),
        target_powerdown_ua=_number(path, "targets.powerdown_current_ua", targets["powerdown_current_ua"],
                                    positive=True),
        target_area_mm2=_number(path, "targets.area_mm2", targets["area_mm2"], positive=True),
        presented_resistance=presented,
        loaded_q=_number(path, "first_sizing.loaded_q", first["loaded_q"], low=0.5, high=10),
        edge_factor=_number(path, "first_sizing.edge_factor", first["edge_factor"], low=0.5, high=1.0),
        footer_drop_fraction=_number(path, "first_sizing.footer_drop_fraction", first["footer_drop_fraction"],
                                     positive=True, high=0.2),
        predriver_taper=_number(path, "first_sizing.predriver_taper", first["predriver_taper"], low=1.5, high=10),
        final_taper=_number(path, "first_sizing.final_taper", first["final_taper"], low=1.5, high=10),
        series_capacitor_scale=_number(path, "first_sizing.series_capacitor_scale", first["series_capacitor_scale"],
                                       low=0.5, high=2.0),
        finger_width_um=_number(path, "first_sizing.finger_width_um", first["finger_width_um"], low=0.5, high=10),
        search=_search(path, search),
        ranked_last=_ranked_last(path, search),
    )
