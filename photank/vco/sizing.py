"""Sizing of vco_lc"""

from __future__ import annotations

import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

from photank.spec import SpecError
from photank.vco import devices as device_table
from photank.vco.spec import VcoSpec

CELL = "vco_lc"
PORTS = ("outp", "outn", "vtune", "en", "vdd", "vss")
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
PAIR_LENGTH_UM = 0.13
TAIL_LENGTH_UM = 0.5
CORE_LENGTH_UM = 1.0
RPPD_WIDTH_UM = device_table.RPPD_WIDTH_UM
VARACTOR_FINGER_UM = 5.0
CORE_FINGER_UM = 4.0

# The kit's cap_cmim subcircuit puts 55 mohm in series with its core
CMIM_SERIES_OHM = 0.055

# Enable, off-state and start-up devices are switches, sized for drive and not by the tank
SWITCH_UM = 0.5
LOGIC_LENGTH_UM = 0.13
STARTUP_PULLUP_UM = (0.5, 1.0)
STARTUP_SENSE_UM = 10.0
STARTUP_INJECTOR_UM = 4.0

# Largest pair width that the loop-gain search tries, and the share of the largest gain that it settles for
# when no width reaches the target
PAIR_WIDTH_LIMIT_UM = 600.0
KNEE_SHARE = 0.97


@dataclass
class Device:
    name: str
    kind: str
    pins: dict[str, str]
    w_um: float
    l_um: float
    ng: int = 1


@dataclass
class VcoSizing:
    cell: str
    ports: tuple[str, ...]
    devices: list[Device]
    tank: dict
    pair: dict
    reference: dict
    corners: list[dict] = field(default_factory=list)
    misses: list[str] = field(default_factory=list)

    def device(self, name: str) -> Device:
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(f"no device {name} in the sizing")

    def to_json(self) -> str:
        data = {"generator": "photank size vco"}
        data.update(asdict(self))
        return json.dumps(data, indent=2) + "\n"


def load_sizing(path: str | Path) -> VcoSizing:
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: sizing file not found; run photank size vco first")
    try:
        data = json.loads(path.read_text())
        if data.get("generator") != "photank size vco":
            raise ValueError("its generator is not photank size vco")
        return VcoSizing(cell=data["cell"], ports=tuple(data["ports"]),
                         devices=[Device(**entry) for entry in data["devices"]],
                         tank=data["tank"], pair=data["pair"], reference=data["reference"],
                         corners=data.get("corners", []), misses=data.get("misses", []))
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{path}: not a vco sizing file ({error})") from None


def corner_name(process: str, vdd: float, temp: float) -> str:
    supply = f"{vdd:.2f}".replace(".", "v")
    heat = f"m{-temp:g}" if temp < 0 else f"{temp:g}"
    return f"{process}_{supply}_{heat}c"


# Layout of devices

def fingers(width_um: float, finger_um: float, up: bool = False) -> int:
    count = max(1, math.ceil(width_um / finger_um - 1e-9) if up else round(width_um / finger_um))
    return count + (count % 2) if count > 1 else 1


def mos(name: str, model: str, d: str, g: str, s: str, b: str, width_um: float, length_um: float,
        finger_um: float = CORE_FINGER_UM, up: bool = False) -> Device:
    count = fingers(width_um, finger_um, up)
    if up:
        return Device(name, model, {"d": d, "g": g, "s": s, "b": b}, round(finger_um * count, 3), length_um, count)
    finger = max(round(width_um / count, 2), 0.15)
    return Device(name, model, {"d": d, "g": g, "s": s, "b": b}, round(finger * count, 3), length_um, count)


def rppd(name: str, plus: str, minus: str, resistance: float, sheet: float, head: float) -> Device:
    length = (resistance - head) / sheet * RPPD_WIDTH_UM
    if length < 0.5:
        raise ValueError(f"{name}: {resistance:.4g} ohm is too small for an rppd resistor of width {RPPD_WIDTH_UM} um")
    return Device(name, "rppd", {"plus": plus, "minus": minus, "bulk": "vss"}, RPPD_WIDTH_UM, round(length, 2))


def rppd_resistance(device: Device, sheet: float, head: float) -> float:
    return sheet * device.l_um / device.w_um + head


def mim(name: str, plus: str, minus: str, capacitance: float, area: float, edge: float) -> Device:
    farads = capacitance * 1e15
    side = (-4 * edge + math.sqrt(16 * edge**2 + 4 * area * farads)) / (2 * area)
    side = max(round(side * 20) / 20, 5.0)
    return Device(name, "cap_cmim", {"plus": plus, "minus": minus}, side, side)


def mim_capacitance(device: Device, area: float, edge: float) -> float:
    return (area * device.w_um * device.l_um + 2 * edge * (device.w_um + device.l_um)) * 1e-15


# Reference cores

def bisect_log(function, low: float, high: float, what: str) -> float:
    """Return x in [low, high] where the function falls through zero, on a log scale."""
    f_low, f_high = function(low), function(high)
    if f_low < 0 or f_high > 0:
        raise ValueError(f"no solution for {what} between {low:.3g} and {high:.3g}")
    for _ in range(80):
        middle = math.sqrt(low * high)
        if function(middle) > 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def density_range(table, model: str, length: float, point) -> tuple[float, float]:
    curve = table.curve(model, length, *point)
    return curve[0]["id_ua_per_um"] * 1.0001, curve[-1]["id_ua_per_um"] * 0.9999


def ptat_current(table, point, width_um: float, ratio: float, resistance: float) -> float:
    """Solve Vgs(I / W) - Vgs(I / (ratio W)) = I R for the beta multiplier; I in uA."""
    low, high = density_range(table, NMOS, CORE_LENGTH_UM, point)

    def excess(current_ua):
        vgs_small = table.at_density(NMOS, CORE_LENGTH_UM, *point, current_ua / width_um)["vgs_v"]
        vgs_large = table.at_density(NMOS, CORE_LENGTH_UM, *point, current_ua / (ratio * width_um))["vgs_v"]
        return vgs_small - vgs_large - current_ua * 1e-6 * resistance

    return bisect_log(excess, low * ratio * width_um, high * width_um, f"the PTAT current at {corner_name(*point)}")


def ctat_current(table, point, width_um: float, resistance: float) -> float:
    """Solve Vgs(I / W) = I R for the gate-source reference; I in uA."""
    low, high = density_range(table, NMOS, CORE_LENGTH_UM, point)

    def excess(current_ua):
        return table.at_density(NMOS, CORE_LENGTH_UM, *point, current_ua / width_um)["vgs_v"] - current_ua * 1e-6 * resistance

    return bisect_log(excess, low * width_um, high * width_um, f"the CTAT current at {corner_name(*point)}")


def resistor_at(resistance_nominal: float, table, nominal, point) -> float:
    """Scale a resistance from the nominal point to another by the rppd sheet and heads."""
    sheet0, head0 = table.rppd(*nominal)
    sheet, head = table.rppd(*point)
    squares = (resistance_nominal - head0) / sheet0
    return sheet * squares + head


def reference_currents(table, nominal, point, reference: dict) -> tuple[float, float]:
    ra_ohm = resistor_at(reference["ra_ohm"], table, nominal, point)
    rb_ohm = resistor_at(reference["rb_ohm"], table, nominal, point)
    return (ptat_current(table, point, reference["na1_um"], reference["ptat_ratio"], ra_ohm),
            ctat_current(table, point, reference["nb1_um"], rb_ohm))


def size_reference(table, spec: VcoSpec, sum_ua: float) -> dict:
    """Split the reference sum between the PTAT and CTAT cores so that it is flattest over temperature."""
    settings = spec.sizing
    nominal = spec.nominal
    process, vdd, _ = nominal
    best = None
    for step in range(5, 96):
        share = step / 100
        ptat_ua, ctat_ua = share * sum_ua, (1 - share) * sum_ua
        ptat_density = settings["ptat_density_ua_per_um"]
        ctat_density = settings["ctat_density_ua_per_um"]
        ptat_width_um = ptat_ua / ptat_density
        ctat_width_um = ctat_ua / ctat_density
        ptat_large_density = ptat_density / settings["ptat_ratio"]
        vgs_a1 = table.at_density(NMOS, CORE_LENGTH_UM, *nominal, ptat_density)["vgs_v"]
        vgs_a2 = table.at_density(NMOS, CORE_LENGTH_UM, *nominal, ptat_large_density)["vgs_v"]
        vgs_b1 = table.at_density(NMOS, CORE_LENGTH_UM, *nominal, ctat_density)["vgs_v"]
        reference = {"ptat_share": share, "ptat_ua": ptat_ua, "ctat_ua": ctat_ua, "na1_um": ptat_width_um,
                     "ptat_ratio": settings["ptat_ratio"], "nb1_um": ctat_width_um,
                     "ra_ohm": (vgs_a1 - vgs_a2) / (ptat_ua * 1e-6), "rb_ohm": vgs_b1 / (ctat_ua * 1e-6)}
        try:
            sums = [sum(reference_currents(table, nominal, (process, vdd, temp), reference))
                    for temp in spec.temperatures]
        except ValueError:
            continue
        spread = (max(sums) - min(sums)) / (sum(sums) / len(sums))
        if best is None or spread < best[0]:
            best = (spread, reference)
    if best is None:
        raise ValueError("no split of the reference between its PTAT and CTAT cores has a solution")
    best[1]["temperature_spread"] = best[0]
    return best[1]


# Tank

def inductor_parallel(spec: VcoSpec, inductance: float, omega: float) -> tuple[float, float]:
    """Return the inductor's series resistance (model form) and its parallel resistance at omega."""
    series = 2 * math.pi * spec.inductor_q_frequency * inductance / spec.inductor_q
    quality = omega * inductance / series
    return series, series * (1 + quality**2)


def mim_parallel(capacitance: float, omega: float) -> float:
    if capacitance <= 0:
        return math.inf
    quality = 1 / (omega * capacitance * CMIM_SERIES_OHM)
    return CMIM_SERIES_OHM * (1 + quality**2)


def varactor_capacitance(table, point, width_um: float, vtune: float, vb: float, swing: float = 0.0) -> float:
    """Return the varactor's capacitance at the fundamental for a sine of the given peak on its channel."""
    steps = 32
    total = 0.0
    for index in range(steps):
        theta = math.pi * (index + 0.5) / steps
        total += table.varactor(*point, vtune - vb - swing * math.cos(theta)) * math.sin(theta) ** 2
    return width_um * 2 / steps * total * 1e-15


def varactor_branch(design: dict, table, point, vtune: float, amplitude: float) -> tuple[float, float]:
    """Return the series capacitance of the varactor branch and the share of the output swing on the channel."""
    c_var = varactor_capacitance(table, point, design["varactor_um"], vtune, design["vb_v"])
    for _ in range(3):
        share = design["cv_f"] / (design["cv_f"] + c_var)
        c_var = varactor_capacitance(table, point, design["varactor_um"], vtune, design["vb_v"], share * amplitude)
    share = design["cv_f"] / (design["cv_f"] + c_var)
    return design["cv_f"] * c_var / (design["cv_f"] + c_var), share


def pair_figures(table, point, width_um: float, tail_a: float, swing: float = 0.0) -> dict:
    """Small-signal gm and gds at the bias, and capacitances at the fundamental for a sine of the given peak
    on the gate."""
    figures = table.at_density(NMOS, PAIR_LENGTH_UM, *point, tail_a / 2 * 1e6 / width_um)
    steps = 32
    caps = {"cgg_ff_per_um": 0.0, "cgd_ff_per_um": 0.0, "cdd_ff_per_um": 0.0}
    for index in range(steps):
        theta = math.pi * (index + 0.5) / steps
        at = table.at_gate(NMOS, PAIR_LENGTH_UM, *point, figures["vgs_v"] + swing * math.cos(theta))
        for name in caps:
            caps[name] += at[name] * 2 / steps * math.sin(theta) ** 2
    return {"gm": figures["gm_us_per_um"] * width_um * 1e-6, "gds": figures["gds_us_per_um"] * width_um * 1e-6,
            "cgg": caps["cgg_ff_per_um"] * width_um * 1e-15, "cgd": caps["cgd_ff_per_um"] * width_um * 1e-15,
            "cdd": caps["cdd_ff_per_um"] * width_um * 1e-15, "vgs": figures["vgs_v"]}


def tank_at(design: dict, table, point, vtune: float, spec: VcoSpec) -> dict:
    """Capacitance, resistance, frequency and loop gain per side at one grid point and tuning voltage."""
    k = design["k"]
    amplitude = design.get("amplitude_v", {}).get(corner_name(*point), spec.target_amplitude)
    pair = pair_figures(table, point, design["pair_um"], design["tail_a"][corner_name(*point)], k * amplitude)
    c_gate = pair["cgg"] + pair["cgd"] / k
    c_coupled = design["cc_f"] * c_gate / (design["cc_f"] + c_gate)
    c_drain = pair["cdd"] + k * pair["cgd"]
    c_var_series, k_var = varactor_branch(design, table, point, vtune, amplitude)
    capacitance = (spec.cload + c_drain + c_coupled + c_var_series + 2 * design["cf_f"]
                   + spec.sizing["tank_capacitance_offset_f"])
    omega = 1 / math.sqrt(design["inductance_h"] * capacitance)
    _, rp_inductor = inductor_parallel(spec, design["inductance_h"], omega)
    rp_tank = 1 / (1 / rp_inductor + 1 / mim_parallel(2 * design["cf_f"], omega))
    conductance = 1 / rp_tank + pair["gds"] + k**2 / design["rg_ohm"] + k_var**2 / design["rv_ohm"]
    total = 1 / conductance
    k_real = design["cc_f"] / (design["cc_f"] + c_gate)
    return {"capacitance_f": capacitance, "frequency_hz": omega / (2 * math.pi), "rp_tank_ohm": rp_tank,
            "r_total_ohm": total, "gm_s": pair["gm"], "gds_s": pair["gds"], "k": k_real,
            "loop_gain_lossless": pair["gm"] * k_real * rp_tank, "loop_gain": pair["gm"] * k_real * total,
            "c_drain_f": c_drain, "c_coupled_f": c_coupled, "c_varactor_f": c_var_series, "k_varactor": k_var,
            "vgs_v": pair["vgs"]}


def grid_points(spec: VcoSpec) -> list[tuple[str, float, float]]:
    return [(process, vdd, temp) for process in spec.processes for vdd in spec.supplies
            for temp in spec.temperatures]


def read_table(spec: VcoSpec, table=None):
    if table is not None:
        return table
    try:
        loaded = device_table.load_table()
        for point in grid_points(spec):
            loaded.curve(NMOS, PAIR_LENGTH_UM, *point)
            loaded.curve("varactor", device_table.VARACTOR_LENGTH_UM, *point)
        return loaded
    except (OSError, ValueError) as error:
        raise SpecError(f"{spec.path}: cannot use the device table: {error}") from None


def size_vco(spec: VcoSpec, table=None) -> VcoSizing:
    table = read_table(spec, table)
    settings = spec.sizing
    nominal, startup = spec.nominal, spec.startup
    points = grid_points(spec)
    omega0 = 2 * math.pi * spec.centre_frequency
    inductance = settings["inductance_h"]
    k = settings["coupling_divider"]
    inductor_series, rp_inductor_centre = inductor_parallel(spec, inductance, omega0)
    c_tank = 1 / (omega0**2 * inductance)
    vdd_nominal = nominal[1]

    design = {"k": k, "inductance_h": inductance, "pair_um": 64.0, "varactor_um": 100.0, "vb_v": 0.9,
              "cc_f": 300e-15, "cv_f": 1e-12, "cf_f": 300e-15, "rg_ohm": 10e3, "rv_ohm": 5e3}
    tail_nominal = 1.2e-3
    ratio = settings["tail_mirror_ratio"]

    for _ in range(12):
        # Reference split and tail current at every grid point
        reference = size_reference(table, spec, tail_nominal * 1e6 / (2 * ratio))
        sums = {corner_name(*point): sum(reference_currents(table, nominal, point, reference)) for point in points}
        nominal_sum = sums[corner_name(*nominal)]
        design["tail_a"] = {name: tail_nominal * value / nominal_sum for name, value in sums.items()}

        # Bias resistors for their share of the tank's loss
        rp_tank_centre = 1 / (1 / rp_inductor_centre + 1 / mim_parallel(2 * design["cf_f"], omega0))
        middle = tank_at(design, table, nominal, vdd_nominal / 2, spec)
        design["rg_ohm"] = settings["gate_bias_loss_ratio"] * rp_tank_centre * k**2
        design["rv_ohm"] = settings["varactor_bias_loss_ratio"] * rp_tank_centre * middle["k_varactor"] ** 2

        # Pair width for the loop gain at the start-up corner, losses counted; past the width of the
        # largest gain a wider pair only adds capacitance
        def gain(width):
            trial = dict(design, pair_um=width)
            pair = pair_figures(table, nominal, width, design["tail_a"][corner_name(*nominal)])
            trial["cc_f"] = k * (pair["cgg"] + pair["cgd"] / k) / (1 - k)
            return tank_at(trial, table, startup, startup[1] / 2, spec)["loop_gain"]

        widths = [8.0 * (PAIR_WIDTH_LIMIT_UM / 8.0) ** (index / 80) for index in range(81)]
        gains = [gain(width) for width in widths]
        enough = [width for width, value in zip(widths, gains) if value >= spec.target_loop_gain]
        if enough:
            low, high = widths[max(widths.index(enough[0]) - 1, 0)], enough[0]
            for _ in range(40):
                midpoint = (low + high) / 2
                low, high = (midpoint, high) if gain(midpoint) < spec.target_loop_gain else (low, midpoint)
            design["pair_um"] = high
        else:
            peak = max(gains)
            design["pair_um"] = next(width for width, value in zip(widths, gains) if value >= KNEE_SHARE * peak)
        pair = pair_figures(table, nominal, design["pair_um"], design["tail_a"][corner_name(*nominal)])
        design["cc_f"] = k * (pair["cgg"] + pair["cgd"] / k) / (1 - k)

        # Varactor width for the tuning targets, with the fixed MIM taking what is left
        def tuning(width):
            trial = dict(design, varactor_um=width, cf_f=0.0)
            c_max = varactor_capacitance(table, nominal, width, 0.0, design["vb_v"])
            trial["cv_f"] = settings["varactor_coupling_ratio"] * c_max
            left = c_tank - tank_at(trial, table, nominal, vdd_nominal / 2, spec)["capacitance_f"]
            trial["cf_f"] = left / 2
            f_low = tank_at(trial, table, nominal, 0.0, spec)["frequency_hz"]
            f_high = tank_at(trial, table, nominal, vdd_nominal, spec)["frequency_hz"]
            return trial, min(spec.target_tuning_low / f_low - 1, f_high / spec.target_tuning_high - 1)

        low, high = 5.0, 1000.0
        for _ in range(50):
            midpoint = (low + high) / 2
            low, high = (midpoint, high) if tuning(midpoint)[1] < 0 else (low, midpoint)
        trial, _ = tuning(high)
        design.update(varactor_um=high, cv_f=trial["cv_f"], cf_f=trial["cf_f"])
        if design["cf_f"] <= 0:
            raise ValueError("the pair, load and varactor leave no capacitance for the fixed MIM; "
                             "lower the inductance or the tuning targets")

        # Tail current for the amplitude target at the weakest grid point
        amplitudes = {corner_name(*point): settings["tail_efficiency"] * design["tail_a"][corner_name(*point)]
                      * tank_at(design, table, point, point[1] / 2, spec)["rp_tank_ohm"] for point in points}
        scale = spec.target_amplitude / min(amplitudes.values())
        tail_nominal *= scale
        design["amplitude_v"] = {name: value * scale for name, value in amplitudes.items()}

        # Bias of the gates in the middle of the device-voltage window at the highest supply
        vdd_top = max(spec.supplies)
        a_max = max(design["amplitude_v"].values())
        floor = vdd_top + a_max * (1 + k) - spec.target_device_voltage
        ceiling = spec.target_device_voltage - k * a_max
        design["vb_v"] = (floor + ceiling) / 2
        design["vb_window_v"] = (floor, ceiling)

    return build(spec, table, design, reference, tail_nominal, inductor_series, rp_inductor_centre, c_tank)


def tail_density(table, point, vdsat: float) -> float:
    """Return the tail's current density whose 2 Id / gm equals the chosen saturation voltage."""
    low, high = density_range(table, NMOS, TAIL_LENGTH_UM, point)

    def excess(density):
        figures = table.at_density(NMOS, TAIL_LENGTH_UM, *point, density)
        return vdsat - 2 * figures["id_ua_per_um"] / figures["gm_us_per_um"]

    return bisect_log(excess, low, high, f"the tail density for {vdsat:g} V")


def build(spec: VcoSpec, table, design: dict, reference: dict, tail_nominal: float, inductor_series: float,
          rp_inductor_centre: float, c_tank: float) -> VcoSizing:
    settings = spec.sizing
    nominal, startup = spec.nominal, spec.startup
    sheet, head = table.rppd(*nominal)
    area, edge = table.cmim(*nominal)
    k = design["k"]
    ratio = settings["tail_mirror_ratio"]
    mirror_length = settings["mirror_length_um"]
    parts: list[Device] = []
    add = parts.append

    # Enable inverter
    add(mos("XIP", PMOS, "enb", "en", "vdd", "vdd", 2 * SWITCH_UM, LOGIC_LENGTH_UM))
    add(mos("XIN", NMOS, "enb", "en", "vss", "vss", SWITCH_UM, LOGIC_LENGTH_UM))

    # PTAT core
    pa_um = reference["ptat_ua"] / settings["ptat_mirror_density_ua_per_um"]
    add(mos("XPA1", PMOS, "a1", "pa", "vdd", "vdd", pa_um, mirror_length))
    add(mos("XPA2", PMOS, "pa", "pa", "vdd", "vdd", pa_um, mirror_length))
    add(mos("XNA1", NMOS, "a1", "a1", "vss", "vss", reference["na1_um"], CORE_LENGTH_UM, reference["na1_um"] / 2))
    add(mos("XNA2", NMOS, "pa", "a1", "sa", "vss", reference["ptat_ratio"] * reference["na1_um"], CORE_LENGTH_UM,
            reference["na1_um"] / 2))
    add(rppd("XRA", "sa", "vss", reference["ra_ohm"], sheet, head))

    # CTAT core
    pb_um = reference["ctat_ua"] / settings["ctat_mirror_density_ua_per_um"]
    add(mos("XPB1", PMOS, "x", "pb", "vdd", "vdd", pb_um, mirror_length))
    add(mos("XPB2", PMOS, "pb", "pb", "vdd", "vdd", pb_um, mirror_length))
    add(mos("XNB1", NMOS, "x", "y", "vss", "vss", reference["nb1_um"], CORE_LENGTH_UM))
    add(mos("XNB2", NMOS, "pb", "x", "y", "vss", settings["ctat_follower_ratio"] * reference["nb1_um"], CORE_LENGTH_UM))
    add(rppd("XRB", "y", "vss", reference["rb_ohm"], sheet, head))

    # Start-up of both cores
    for core, node, sense in (("A", "a1", "a1"), ("B", "pb", "x")):
        pulled = f"su{core.lower()}"
        top = "pa" if core == "A" else "pb"
        add(mos(f"XS{core}1", PMOS, pulled, "enb", "vdd", "vdd", STARTUP_PULLUP_UM[0], STARTUP_PULLUP_UM[1]))
        add(mos(f"XS{core}2", NMOS, pulled, sense, "vss", "vss", STARTUP_SENSE_UM, LOGIC_LENGTH_UM))
        add(mos(f"XS{core}3", NMOS, top, pulled, sense, "vss", STARTUP_INJECTOR_UM, LOGIC_LENGTH_UM))
        add(mos(f"XS{core}4", NMOS, pulled, "enb", "vss", "vss", SWITCH_UM, LOGIC_LENGTH_UM))

    # Off state
    add(mos("XSPA", PMOS, "pa", "en", "vdd", "vdd", SWITCH_UM, LOGIC_LENGTH_UM))
    add(mos("XSPB", PMOS, "pb", "en", "vdd", "vdd", SWITCH_UM, LOGIC_LENGTH_UM))
    add(mos("XSNA", NMOS, "a1", "enb", "vss", "vss", SWITCH_UM, LOGIC_LENGTH_UM))
    add(mos("XSNB", NMOS, "x", "enb", "vss", "vss", SWITCH_UM, LOGIC_LENGTH_UM))
    add(mos("XSND", NMOS, "nd", "enb", "vss", "vss", SWITCH_UM, LOGIC_LENGTH_UM))

    # Two units of each core into the tail diode, and the tail
    for index in (3, 4):
        add(mos(f"XPA{index}", PMOS, "nd", "pa", "vdd", "vdd", pa_um, mirror_length))
        add(mos(f"XPB{index}", PMOS, "nd", "pb", "vdd", "vdd", pb_um, mirror_length))
    density = tail_density(table, nominal, settings["tail_vdsat_v"])
    tail_um = tail_nominal * 1e6 / density
    add(mos("XND", NMOS, "nd", "nd", "vss", "vss", tail_um / ratio, TAIL_LENGTH_UM))
    add(mos("XMT", NMOS, "tail", "nd", "vss", "vss", tail_um, TAIL_LENGTH_UM))

    # Bias of the pair's gates and the varactor channels
    bias_ratio = settings["bias_current_ratio"]
    bias_ua = bias_ratio * (reference["ptat_ua"] + reference["ctat_ua"])
    add(mos("XPA5", PMOS, "vb", "pa", "vdd", "vdd", bias_ratio * pa_um, mirror_length))
    add(mos("XPB5", PMOS, "vb", "pb", "vdd", "vdd", bias_ratio * pb_um, mirror_length))
    add(rppd("XRVB", "vb", "vss", design["vb_v"] / (bias_ua * 1e-6), sheet, head))

    # Cross-coupled pair with coupled gates
    finger = settings["pair_finger_um"]
    add(mos("XM1", NMOS, "outp", "gp", "tail", "vss", design["pair_um"], PAIR_LENGTH_UM, finger, up=True))
    add(mos("XM2", NMOS, "outn", "gn", "tail", "vss", design["pair_um"], PAIR_LENGTH_UM, finger, up=True))
    add(mim("XCC1", "outn", "gp", design["cc_f"], area, edge))
    add(mim("XCC2", "outp", "gn", design["cc_f"], area, edge))
    add(rppd("XRG1", "vb", "gp", design["rg_ohm"], sheet, head))
    add(rppd("XRG2", "vb", "gn", design["rg_ohm"], sheet, head))

    # Draw part of the fixed capacitor from each output to vss, so that the outputs' common mode resonates between
    # the carrier and its second harmonic. Between the outputs alone it left that resonance near the second
    # harmonic, and all to vss would bring it near the carrier, where the PA's load on outp alone excites it.
    share = settings["fixed_capacitor_vss_share"]
    add(mim("XCF", "outp", "outn", (1 - share) * design["cf_f"], area, edge))
    add(mim("XCF1", "outp", "vss", 2 * share * design["cf_f"], area, edge))
    add(mim("XCF2", "outn", "vss", 2 * share * design["cf_f"], area, edge))

    # Varactors
    add(mim("XCV1", "outp", "vcp", design["cv_f"], area, edge))
    add(mim("XCV2", "outn", "vcn", design["cv_f"], area, edge))
    add(mos("XV1", PMOS, "vcp", "vg", "vcp", "vdd", design["varactor_um"], device_table.VARACTOR_LENGTH_UM,
            VARACTOR_FINGER_UM))
    add(mos("XV2", PMOS, "vcn", "vg", "vcn", "vdd", design["varactor_um"], device_table.VARACTOR_LENGTH_UM,
            VARACTOR_FINGER_UM))
    add(rppd("XRV1", "vb", "vcp", design["rv_ohm"], sheet, head))
    add(rppd("XRV2", "vb", "vcn", design["rv_ohm"], sheet, head))
    add(rppd("XRT", "vtune", "vg", settings["tune_resistor_ohm"], sheet, head))

    # Figures from the drawn sizes
    by_name = {part.name: part for part in parts}
    drawn = dict(design)
    drawn["pair_um"] = by_name["XM1"].w_um
    drawn["varactor_um"] = by_name["XV1"].w_um
    drawn["cc_f"] = mim_capacitance(by_name["XCC1"], area, edge)
    drawn["cv_f"] = mim_capacitance(by_name["XCV1"], area, edge)
    drawn["cf_f"] = mim_capacitance(by_name["XCF"], area, edge) + mim_capacitance(by_name["XCF1"], area, edge) / 2
    drawn["cf_vss_f"] = mim_capacitance(by_name["XCF1"], area, edge)
    drawn["rg_ohm"] = rppd_resistance(by_name["XRG1"], sheet, head)
    drawn["rv_ohm"] = rppd_resistance(by_name["XRV1"], sheet, head)
    r_vb = rppd_resistance(by_name["XRVB"], sheet, head)
    centre = tank_at(drawn, table, nominal, nominal[1] / 2, spec)
    start = tank_at(drawn, table, startup, startup[1] / 2, spec)

    corners = []
    for point in grid_points(spec):
        name = corner_name(*point)
        middle = tank_at(drawn, table, point, point[1] / 2, spec)
        ptat_ua, ctat_ua = reference_currents(table, nominal, point, reference)
        vb = bias_ratio * (ptat_ua + ctat_ua) * 1e-6 * resistor_at(r_vb, table, nominal, point)
        amplitude = settings["tail_efficiency"] * drawn["tail_a"][name] * middle["rp_tank_ohm"]
        vtail = vb - middle["vgs_v"]
        peak = max(point[1] + amplitude * (1 + middle["k"]) - vb, vb + middle["k"] * amplitude,
                   point[1] + amplitude - vtail, point[1])
        core_ua = ptat_ua + ctat_ua
        bias_ma = (2 * core_ua + bias_ua * core_ua / (reference["ptat_ua"] + reference["ctat_ua"])) * 1e-3
        corners.append({
            "corner": name, "process": point[0], "vdd_v": point[1], "temp_c": point[2],
            "tail_ma": drawn["tail_a"][name] * 1e3, "supply_ma": drawn["tail_a"][name] * 1e3 * (1 + 2 / ratio) + bias_ma,
            "rp_tank_ohm": middle["rp_tank_ohm"], "r_total_ohm": middle["r_total_ohm"],
            "loop_gain": middle["loop_gain"], "amplitude_v": amplitude, "vb_v": vb, "tail_v": vtail,
            "device_voltage_v": peak,
            "frequency_ghz": middle["frequency_hz"] / 1e9,
            "fmin_ghz": tank_at(drawn, table, point, 0.0, spec)["frequency_hz"] / 1e9,
            "fmax_ghz": tank_at(drawn, table, point, point[1], spec)["frequency_hz"] / 1e9,
        })

    # Resistor and capacitor corners, which the table holds at typ only
    by_corner = {row["corner"]: row for row in corners}
    for base, corner in spec.res_cap_corners:
        corners.append(dict(by_corner[base], corner=f"{base}_cap{corner}", res=corner, cap=corner,
                            model_note="res and cap at typ in the table"))

    tank = {
        "inductance_h": drawn["inductance_h"], "inductor_series_ohm": inductor_series, "inductor_q_centre":
        2 * math.pi * spec.centre_frequency * drawn["inductance_h"] / inductor_series,
        "rp_inductor_ohm": rp_inductor_centre, "rp_tank_ohm": centre["rp_tank_ohm"],
        "r_total_ohm": centre["r_total_ohm"],
        "capacitance_target_f": c_tank, "capacitance_f": centre["capacitance_f"],
        "cload_f": spec.cload, "c_drain_f": centre["c_drain_f"], "c_coupled_gate_f": centre["c_coupled_f"],
        "c_varactor_f": centre["c_varactor_f"], "cf_f": drawn["cf_f"], "cf_vss_f": drawn["cf_vss_f"], "cc_f": drawn["cc_f"], "cv_f": drawn["cv_f"],
        "coupling_divider": centre["k"], "varactor_divider": centre["k_varactor"],
        "rg_ohm": drawn["rg_ohm"], "rv_ohm": drawn["rv_ohm"], "rt_ohm": rppd_resistance(by_name["XRT"], sheet, head),
        "frequency_centre_hz": centre["frequency_hz"],
        "mim_series_ohm": CMIM_SERIES_OHM, "rppd_sheet_ohm": sheet, "rppd_head_ohm": head,
        "cmim_area_ff_per_um2": area, "cmim_edge_ff_per_um": edge,
    }
    pair = {
        "width_um": drawn["pair_um"], "tail_ma_nominal": tail_nominal * 1e3,
        "tail_ma_startup": drawn["tail_a"][corner_name(*startup)] * 1e3,
        "gm_startup_s": start["gm_s"], "gds_startup_s": start["gds_s"],
        "r_total_startup_ohm": start["r_total_ohm"], "rp_tank_startup_ohm": start["rp_tank_ohm"],
        "loop_gain_startup": start["loop_gain"], "loop_gain_startup_lossless": start["loop_gain_lossless"],
        "startup_corner": corner_name(*startup), "tail_efficiency": settings["tail_efficiency"],
        "tail_density_ua_per_um": density, "vb_v": design["vb_v"], "vb_window_v": list(design["vb_window_v"]),
        "rvb_ohm": r_vb, "bias_ua": bias_ua,
    }
    reference_drawn = dict(reference, pa_um=by_name["XPA1"].w_um, pb_um=by_name["XPB1"].w_um,
                           mirror_length_um=mirror_length, ra_ohm=rppd_resistance(by_name["XRA"], sheet, head),
                           rb_ohm=rppd_resistance(by_name["XRB"], sheet, head))
    sized = VcoSizing(CELL, PORTS, parts, tank, pair, reference_drawn, corners)
    sized.misses = target_misses(sized, spec)
    return sized


def target_misses(sized: VcoSizing, spec: VcoSpec) -> list[str]:
    """Name every target and limit that the sizing's expected figures miss."""
    misses = []
    gain = sized.pair["loop_gain_startup"]
    if gain < spec.target_loop_gain:
        misses.append(f"loop gain at {sized.pair['startup_corner']}: {gain:.2f} against a target of "
                      f"{spec.target_loop_gain:g}")
    nominal = corner_name(*spec.nominal)
    for row in sized.corners:
        name = row["corner"]
        if row["amplitude_v"] < spec.target_amplitude:
            misses.append(f"amplitude at {name}: {row['amplitude_v']:.3f} V against a target of "
                          f"{spec.target_amplitude:g} V")
        if row["device_voltage_v"] > spec.target_device_voltage:
            misses.append(f"device voltage at {name}: {row['device_voltage_v']:.3f} V against a target of "
                          f"{spec.target_device_voltage:g} V")
        if row["supply_ma"] > spec.target_supply_current_ma:
            misses.append(f"supply current at {name}: {row['supply_ma']:.3f} mA against a target of "
                          f"{spec.target_supply_current_ma:g} mA")
        if row["fmin_ghz"] * 1e9 > spec.band_low:
            misses.append(f"lowest frequency at {name}: {row['fmin_ghz']:.4f} GHz, above the band's "
                          f"{spec.band_low / 1e9:g} GHz")
        if row["fmax_ghz"] * 1e9 < spec.band_high:
            misses.append(f"highest frequency at {name}: {row['fmax_ghz']:.4f} GHz, below the band's "
                          f"{spec.band_high / 1e9:g} GHz")
        if name == nominal and not spec.band_low <= row["frequency_ghz"] * 1e9 <= spec.band_high:
            misses.append(f"frequency at {name} with vtune at vdd / 2: {row['frequency_ghz']:.4f} GHz, "
                          f"outside the band")
    return misses
