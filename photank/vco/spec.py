"""Specification file of vco_lc"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from photank.spec import SpecError, _number, _number_list, _table, fitted_frequency, read_spec_file

KIT = "ihp-sg13g2"
PROCESSES = ("tt", "ss", "ff")

# Centre frequencies where the tank capacitance offset, fitted to an osc run at 2.43 GHz, is used. Had the
# offset scaled with the tank capacitance instead of staying fixed, the frequency at either end would be off by
# at most 1.2 %, a third of the tuning targets' least margin over the band.
VCO_FREQUENCY_RANGE_HZ = (2.2e9, 2.6e9)

VCO_TABLES = {
    "operation": {"centre_frequency_hz", "band_low_hz", "band_high_hz", "inductor_q", "inductor_q_frequency_hz",
                  "cload_f"},
    "limits": {"amplitude_min_v", "device_voltage_max_v", "supply_current_max_ma", "loop_gain_min",
               "startup_max_ns"},
    "grid": {"process", "vdd_v", "temp_c", "nominal_process", "nominal_vdd_v", "nominal_temp_c",
             "startup_process", "startup_vdd_v", "startup_temp_c", "res_cap_corners"},
    "targets": {"loop_gain", "amplitude_v", "device_voltage_v", "supply_current_ma", "tuning_low_hz",
                "tuning_high_hz"},
    "first_sizing": {"inductance_h", "coupling_divider", "tail_efficiency", "tank_capacitance_offset_f", "tail_mirror_ratio", "tail_vdsat_v",
                     "ptat_ratio", "ptat_density_ua_per_um", "ctat_density_ua_per_um", "ctat_follower_ratio",
                     "bias_current_ratio", "mirror_length_um", "ptat_mirror_density_ua_per_um",
                     "ctat_mirror_density_ua_per_um", "pair_finger_um", "gate_bias_loss_ratio",
                     "varactor_bias_loss_ratio", "varactor_coupling_ratio", "tune_resistor_ohm",
                     "fixed_capacitor_vss_share"},
}

# Bounds of each number: (low, high), either may be None, and whether it must be positive
BOUNDS = {
    "operation.centre_frequency_hz": (1e8, 1e11, False),
    "operation.band_low_hz": (1e8, 1e11, False),
    "operation.band_high_hz": (1e8, 1e11, False),
    "operation.inductor_q": (1.0, 1000.0, False),
    "operation.inductor_q_frequency_hz": (1e8, 1e11, False),
    "operation.cload_f": (0.0, 10e-12, False),
    "limits.amplitude_min_v": (None, 1.5, True),
    "limits.device_voltage_max_v": (None, 3.0, True),
    "limits.supply_current_max_ma": (None, 100.0, True),
    "limits.loop_gain_min": (1.0, 100.0, False),
    "limits.startup_max_ns": (None, 1e4, True),
    "targets.loop_gain": (1.0, 100.0, False),
    "targets.amplitude_v": (None, 1.5, True),
    "targets.device_voltage_v": (None, 3.0, True),
    "targets.supply_current_ma": (None, 100.0, True),
    "targets.tuning_low_hz": (1e8, 1e11, False),
    "targets.tuning_high_hz": (1e8, 1e11, False),
    "first_sizing.inductance_h": (0.1e-9, 100e-9, False),
    "first_sizing.coupling_divider": (0.1, 0.95, False),
    "first_sizing.tail_efficiency": (0.1, 1.3, False),
    "first_sizing.tank_capacitance_offset_f": (-500e-15, 500e-15, False),
    "first_sizing.tail_mirror_ratio": (1.0, 100.0, False),
    "first_sizing.tail_vdsat_v": (0.05, 0.6, False),
    "first_sizing.ptat_ratio": (2.0, 64.0, False),
    "first_sizing.ptat_density_ua_per_um": (0.01, 100.0, False),
    "first_sizing.ctat_density_ua_per_um": (0.01, 100.0, False),
    "first_sizing.ctat_follower_ratio": (0.25, 16.0, False),
    "first_sizing.bias_current_ratio": (0.5, 64.0, False),
    "first_sizing.mirror_length_um": (0.13, 10.0, False),
    "first_sizing.ptat_mirror_density_ua_per_um": (0.1, 100.0, False),
    "first_sizing.ctat_mirror_density_ua_per_um": (0.1, 100.0, False),
    "first_sizing.pair_finger_um": (0.5, 10.0, False),
    "first_sizing.gate_bias_loss_ratio": (1.0, 1000.0, False),
    "first_sizing.varactor_bias_loss_ratio": (1.0, 1000.0, False),
    "first_sizing.varactor_coupling_ratio": (0.2, 20.0, False),
    "first_sizing.tune_resistor_ohm": (1e3, 1e6, False),
    "first_sizing.fixed_capacitor_vss_share": (0.05, 0.95, False),
}


@dataclass(frozen=True)
class VcoSpec:
    path: Path
    kit: str
    centre_frequency: float
    band_low: float
    band_high: float
    inductor_q: float
    inductor_q_frequency: float
    cload: float
    limit_amplitude: float
    limit_device_voltage: float
    limit_supply_current_ma: float
    limit_loop_gain: float
    limit_startup_ns: float
    processes: tuple[str, ...]
    supplies: tuple[float, ...]
    temperatures: tuple[float, ...]
    nominal: tuple[str, float, float]
    startup: tuple[str, float, float]
    res_cap_corners: tuple[tuple[str, str], ...]
    target_loop_gain: float
    target_amplitude: float
    target_device_voltage: float
    target_supply_current_ma: float
    target_tuning_low: float
    target_tuning_high: float
    sizing: dict[str, float]


def _point(path: Path, grid: dict, prefix: str, processes, supplies, temperatures) -> tuple[str, float, float]:
    process = grid[f"{prefix}_process"]
    if process not in processes:
        raise SpecError(f"{path}: grid.{prefix}_process {process!r} is not in grid.process")
    vdd = _number(path, f"grid.{prefix}_vdd_v", grid[f"{prefix}_vdd_v"], low=0.5, high=1.5)
    temp = _number(path, f"grid.{prefix}_temp_c", grid[f"{prefix}_temp_c"], low=-55, high=150)
    if vdd not in supplies:
        raise SpecError(f"{path}: grid.{prefix}_vdd_v {vdd:g} is not in grid.vdd_v")
    if temp not in temperatures:
        raise SpecError(f"{path}: grid.{prefix}_temp_c {temp:g} is not in grid.temp_c")
    return process, vdd, temp


def _res_cap_corners(path: Path, names, processes, supplies, temperatures) -> tuple[tuple[str, str], ...]:
    """Return (grid point name, res and cap corner) for names such as ss_1v08_125c_capwcs."""
    if not isinstance(names, list) or not all(isinstance(name, str) for name in names):
        raise SpecError(f"{path}: grid.res_cap_corners must list corner names")
    points = {f"{p}_{f'{v:.2f}'.replace('.', 'v')}_{f'm{-t:g}' if t < 0 else f'{t:g}'}c"
              for p in processes for v in supplies for t in temperatures}
    corners = []
    for name in names:
        base, _, corner = name.rpartition("_cap")
        if base not in points or corner not in ("bcs", "wcs"):
            raise SpecError(f"{path}: grid.res_cap_corners names no grid point with capbcs or capwcs: {name!r}")
        corners.append((base, corner))
    return tuple(corners)


def load_vco_spec(path: str | Path) -> VcoSpec:
    path = Path(path)
    data = read_spec_file(path)
    unknown = sorted(set(data) - set(VCO_TABLES) - {"kit"})
    if unknown:
        raise SpecError(f"{path}: unknown key {unknown[0]}")
    if "kit" not in data:
        raise SpecError(f"{path}: key kit is missing")
    if data["kit"] != KIT:
        raise SpecError(f"{path}: kit {data['kit']!r} is not supported; photank sizes vco_lc for {KIT} only")
    tables = {name: _table(path, data, name, keys) for name, keys in VCO_TABLES.items()}

    numbers = {}
    for key, (low, high, positive) in BOUNDS.items():
        table, name = key.split(".")
        numbers[key] = _number(path, key, tables[table][name], low=low, high=high, positive=positive)

    grid = tables["grid"]
    processes = grid["process"]
    if not isinstance(processes, list) or not processes or not all(p in PROCESSES for p in processes):
        raise SpecError(f"{path}: grid.process must list tt, ss or ff, not {processes!r}")
    supplies = _number_list(path, "grid.vdd_v", grid["vdd_v"], low=0.5, high=1.5)
    temperatures = _number_list(path, "grid.temp_c", grid["temp_c"], low=-55, high=150)
    nominal = _point(path, grid, "nominal", processes, supplies, temperatures)
    startup = _point(path, grid, "startup", processes, supplies, temperatures)
    res_cap = _res_cap_corners(path, grid["res_cap_corners"], processes, supplies, temperatures)

    # Relations between entries
    low, centre, high = (numbers[f"operation.{name}"] for name in ("band_low_hz", "centre_frequency_hz",
                                                                   "band_high_hz"))
    fitted_frequency(path, "operation.centre_frequency_hz", centre, VCO_FREQUENCY_RANGE_HZ,
                     "the tank capacitance offset fitted at 2.43 GHz")
    if not low < centre < high:
        raise SpecError(f"{path}: operation.centre_frequency_hz {centre:g} must lie inside the band "
                        f"{low:g} to {high:g}")
    if numbers["targets.tuning_low_hz"] > low:
        raise SpecError(f"{path}: targets.tuning_low_hz {numbers['targets.tuning_low_hz']:g} is above "
                        f"operation.band_low_hz")
    if numbers["targets.tuning_high_hz"] < high:
        raise SpecError(f"{path}: targets.tuning_high_hz {numbers['targets.tuning_high_hz']:g} is below "
                        f"operation.band_high_hz")
    pairs = (("targets.loop_gain", "limits.loop_gain_min", "min"), ("targets.amplitude_v", "limits.amplitude_min_v", "min"),
             ("targets.device_voltage_v", "limits.device_voltage_max_v", "max"),
             ("targets.supply_current_ma", "limits.supply_current_max_ma", "max"))
    for target_key, limit_key, sense in pairs:
        target, limit = numbers[target_key], numbers[limit_key]
        if (sense == "min" and target < limit) or (sense == "max" and target > limit):
            raise SpecError(f"{path}: {target_key} {target:g} is looser than {limit_key} {limit:g}")

    return VcoSpec(
        path=path,
        kit=data["kit"],
        centre_frequency=centre,
        band_low=low,
        band_high=high,
        inductor_q=numbers["operation.inductor_q"],
        inductor_q_frequency=numbers["operation.inductor_q_frequency_hz"],
        cload=numbers["operation.cload_f"],
        limit_amplitude=numbers["limits.amplitude_min_v"],
        limit_device_voltage=numbers["limits.device_voltage_max_v"],
        limit_supply_current_ma=numbers["limits.supply_current_max_ma"],
        limit_loop_gain=numbers["limits.loop_gain_min"],
        limit_startup_ns=numbers["limits.startup_max_ns"],
        processes=tuple(processes),
        supplies=supplies,
        temperatures=temperatures,
        nominal=nominal,
        startup=startup,
        res_cap_corners=res_cap,
        target_loop_gain=numbers["targets.loop_gain"],
        target_amplitude=numbers["targets.amplitude_v"],
        target_device_voltage=numbers["targets.device_voltage_v"],
        target_supply_current_ma=numbers["targets.supply_current_ma"],
        target_tuning_low=numbers["targets.tuning_low_hz"],
        target_tuning_high=numbers["targets.tuning_high_hz"],
        sizing={key.split(".")[1]: value for key, value in numbers.items() if key.startswith("first_sizing.")},
    )
