"""Sizing of pa_vmcd"""

from __future__ import annotations

import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

from photank import devices, equations
from photank.pa import timing
from photank.spec import PaSpec, SpecError, check_table_points

CELL = "pa_vmcd"
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
PORTS = ("in", "pd", "lx", "rfout", "vdd", "vdd_drv", "vss")
GATE_LENGTH_UM = 0.13
HEADER_LENGTH_UM = 0.2
SMALL_FINGER_UM = 1.0
MIM_CAP_PER_UM2 = 1.5e-15
MIM_MIN_SIDE_UM = 5.0
RPPD_SHEET_OHM = 260.0
RPPD_CONTACT_OHM_UM = 35.0
RPPD_WIDTH_UM = 0.5
RPPD_LENGTH_STEP_UM = 0.5
# The most that rounding a segment's length to its step moves its resistance
RPPD_ROUNDING_OHM = RPPD_SHEET_OHM * RPPD_LENGTH_STEP_UM / 2 / RPPD_WIDTH_UM
SLEEP_WIDTH_RATIO = 3.0
SLEEP_FINGER_UM = 10.0
DRIVER_SKEW = 0.8
SWITCH_GATE_WIRE_FF = 60.0
RESTORING_WIRE_FF = 15.0
RESTORING_STAGES = 2
RESTORING_TAPER = 3.0
FRONT_END_LOAD_RATIO = 1.4
FRONT_END_PMOS_RATIO = 3.3
FRONT_END_MIRROR_RATIO = 5.0
REFERENCE_OHM = 20e3
GATE_BIAS_OHM = 40e3
RESISTOR_SEGMENT_OHM = 20e3
BIAS_CHAINS = {
    # name: (plus net, minus net, design value in ohm)
    "RBN": ("vddv", "bn", REFERENCE_OHM),
    "RBP": ("bp", "vssv", REFERENCE_OHM),
    "RGN": ("gn", "gnb", GATE_BIAS_OHM),
    "RGP": ("gp", "gpb", GATE_BIAS_OHM),
}
BIAS_PAIRS = (("RBN", "RBP"), ("RGN", "RGP"))
COUPLING_F = 150e-15
RAIL_DECOUPLING_F = 2e-12
RAIL_DROP_FRACTION = 0.02
MID_WIDTH_UM = {"pmos": 1.0, "nmos": 0.5}
MID_LENGTH_UM = 10.0
MID_CAPACITOR_F = 200e-15
PULLUP_UM = 2.0


@dataclass(frozen=True)
class Choice:
    """One point of the design space: what the search varies"""
    presented_ohm: float
    loaded_q: float
    cs_scale: float
    target_pout_dbm: float
    switch_ratio: float
    final_taper: float
    restoring_stages: int
    restoring_taper: float
    driver_skew: float
    footer_drop: float
    supply_v: float
    sleep_ratio: float = 3.0
    rail_drop: float = 0.02
    late_edge_scale: float = 1.0
    last_restoring_pmos_share: float = 1.0

    def label(self) -> str:
        return (f"R_L' {self.presented_ohm:g} ohm, Q {self.loaded_q:g}, Cs x{self.cs_scale:g}, "
                f"{self.target_pout_dbm:g} dBm, Wp/Wn x{self.switch_ratio:g}, final taper {self.final_taper:g}, "
                f"{self.restoring_stages} restoring at {self.restoring_taper:g}, skew {self.driver_skew:g}, "
                f"footer {100 * self.footer_drop:g} %, sleep devices x{self.sleep_ratio:g}, "
                f"rails {100 * self.rail_drop:g} %, late edges x{self.late_edge_scale:g}, "
                f"last restoring PMOS x{self.last_restoring_pmos_share:g}, {self.supply_v:g} V")


def first_choice(spec: PaSpec) -> Choice:
    """Return the point that the specification's first_sizing table names."""
    return Choice(spec.presented_resistance, spec.loaded_q, spec.series_capacitor_scale, spec.target_pout_dbm,
                  1.0, spec.final_taper, RESTORING_STAGES, RESTORING_TAPER, DRIVER_SKEW, spec.footer_drop_fraction,
                  spec.supply_candidates[0], SLEEP_WIDTH_RATIO, RAIL_DROP_FRACTION)


@dataclass
class Device:
    name: str
    kind: str
    group: str
    pins: dict[str, str]
    w_um: float
    l_um: float
    ng: int = 1

    @property
    def finger_um(self) -> float:
        return self.w_um / self.ng


@dataclass
class Sizing:
    cell: str
    ports: tuple[str, ...]
    design_point: dict
    network: dict
    devices: list[Device]
    predicted: dict = field(default_factory=dict)
    choice: dict = field(default_factory=dict)
    timing: dict = field(default_factory=dict)

    def device(self, name: str) -> Device:
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(f"no device {name} in the sizing")

    def to_json(self) -> str:
        data = asdict(self)
        data["generator"] = "photank size pa"
        return json.dumps(data, indent=2) + "\n"


def load_sizing(path: str | Path) -> Sizing:
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: sizing file not found; run photank size pa first")
    try:
        data = json.loads(path.read_text())
        parts = [Device(**d) for d in data["devices"]]
        return Sizing(cell=data["cell"], ports=tuple(data["ports"]), design_point=data["design_point"],
                      network=data["network"], devices=parts, predicted=data.get("predicted", {}),
                      choice=data.get("choice", {}), timing=data.get("timing", {}))
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{path}: not a sizing file ({error})") from None


def even_fingers(width_um: float, finger_um: float, least: int = 2) -> int:
    count = max(least, math.ceil(width_um / finger_um - 1e-9))
    return count + (count % 2)


def transistor(name: str, kind: str, group: str, d: str, g: str, s: str, width_um: float,
               finger_um: float, length_um: float = GATE_LENGTH_UM) -> Device:
    bulk = "vss" if kind == "nmos" else ("vdd" if group == "output" else "vdd_drv")
    if width_um <= finger_um * 1.5:
        fingers = 1
        width_um = max(round(width_um, 1), 0.5)
    else:
        fingers = even_fingers(width_um, finger_um)
        width_um = round(fingers * max(round(width_um / fingers, 2), 0.5), 3)
    return Device(name, kind, group, {"d": d, "g": g, "s": s, "b": bulk}, width_um, length_um, fingers)


def mim(name: str, group: str, plus: str, minus: str, capacitance: float) -> Device:
    side = max(MIM_MIN_SIDE_UM, math.sqrt(capacitance / MIM_CAP_PER_UM2))
    side = round(side * 20) / 20
    return Device(name, "cmim", group, {"plus": plus, "minus": minus}, side, side)


def rppd(name: str, group: str, plus: str, minus: str, resistance: float) -> Device:
    contacts = 2 * RPPD_CONTACT_OHM_UM / RPPD_WIDTH_UM
    squares = (resistance - contacts) / RPPD_SHEET_OHM
    length = round(squares * RPPD_WIDTH_UM / RPPD_LENGTH_STEP_UM) * RPPD_LENGTH_STEP_UM
    return Device(name, "rppd", group, {"plus": plus, "minus": minus, "bulk": "vss"}, RPPD_WIDTH_UM, length)


def chain_segments(resistance: float) -> int:
    return max(1, math.ceil(resistance / RESISTOR_SEGMENT_OHM - 1e-9))


def resistor_chain(name: str, group: str, plus: str, minus: str, resistance: float) -> list[Device]:
    """Split a long rppd resistor into equal segments in series, so that no segment stretches its row."""
    count = chain_segments(resistance)
    nets = [plus] + [f"{name.lower()}_{index}" for index in range(1, count)] + [minus]
    return [rppd(f"{name}{index}", group, nets[index], nets[index + 1], resistance / count) for index in range(count)]


def chain_resistance(name: str, parts: list[Device]) -> float:
    """The resistance of one bias chain, from its segments' sheet and head resistance; refuse a chain
    that is missing or that does not run in series from its plus net to its minus net."""
    plus, minus, _ = BIAS_CHAINS[name]
    segments = [part for part in parts if part.kind == "rppd" and part.name[:len(name)] == name
                and part.name[len(name):].isdigit()]
    if not segments:
        raise ValueError(f"the bias chain {name} is missing from the sizing")

    # Walk the chain from its plus net, one segment at a time
    net = plus
    left = list(segments)
    while left:
        step = [part for part in left if net in (part.pins.get("plus"), part.pins.get("minus"))]
        if len(step) != 1:
            raise ValueError(f"the bias chain {name} does not run in series from {plus} to {minus}: "
                             f"{len(step)} of its segments meet at {net}")
        part = step[0]
        if part.pins.get("plus") == part.pins.get("minus"):
            raise ValueError(f"the bias chain {name} has its segment {part.name} shorted on {net}")
        left.remove(part)
        net = part.pins["minus"] if part.pins.get("plus") == net else part.pins.get("plus")
    if net != minus:
        raise ValueError(f"the bias chain {name} ends on {net}, not on {minus}")
    return sum(rppd_resistance(part) for part in segments)


def check_bias_chains(parts: list[Device]) -> dict[str, float]:
    """Refuse a sizing whose bias chains are off their design values or differ between the N and P
    sides of the front end; return each chain's resistance in ohm."""
    found = {name: chain_resistance(name, parts) for name in BIAS_CHAINS}
    for name, value in found.items():
        design = BIAS_CHAINS[name][2]
        allowed = chain_segments(design) * RPPD_ROUNDING_OHM
        if abs(value - design) > allowed:
            raise ValueError(f"the bias chain {name} is {value / 1e3:.3f} kohm against its design value of "
                             f"{design / 1e3:.3f} kohm (rounding allows {allowed:.0f} ohm)")

    # Hold the two sides to less than one length step apart, since both are drawn from one value
    for n_side, p_side in BIAS_PAIRS:
        if BIAS_CHAINS[n_side][2] != BIAS_CHAINS[p_side][2]:
            raise ValueError(f"the bias chains {n_side} and {p_side} have design values of "
                             f"{BIAS_CHAINS[n_side][2] / 1e3:.3f} and {BIAS_CHAINS[p_side][2] / 1e3:.3f} kohm")
        if abs(found[n_side] - found[p_side]) > RPPD_ROUNDING_OHM:
            raise ValueError(f"the bias chains {n_side} and {p_side} differ: {n_side} is "
                             f"{found[n_side] / 1e3:.3f} kohm and {p_side} is {found[p_side] / 1e3:.3f} kohm "
                             f"(allowed {RPPD_ROUNDING_OHM:.0f} ohm)")
    return found


def rail_current(parts: list[Device], nmos: dict, pmos: dict, vdd: float, frequency: float) -> float:
    """Mean current of the stages on the virtual rails: the switched charge of each node that they drive."""
    mos = [part for part in parts if part.kind in ("nmos", "pmos")]
    table = {"nmos": nmos, "pmos": pmos}
    outputs = {part.pins["d"] for part in mos if part.pins["s"] in ("vddv", "vssv") and part.pins["g"] != part.pins["d"]}
    capacitance = 0.0
    for net in outputs:
        capacitance += sum(table[part.kind]["cd_ff_per_um"] * part.w_um for part in mos if part.pins["d"] == net)
        capacitance += sum(table[part.kind]["cg_ff_per_um"] * part.w_um for part in mos if part.pins["g"] == net)
    return capacitance * 1e-15 * vdd * frequency


def rppd_resistance(device: Device) -> float:
    return RPPD_SHEET_OHM * device.l_um / device.w_um + 2 * RPPD_CONTACT_OHM_UM / device.w_um


def mim_capacitance(device: Device) -> float:
    return device.w_um * device.l_um * MIM_CAP_PER_UM2


def unit(table: list[dict], kind: str, process: str, vdd: float, temp: float) -> dict:
    model = MODELS[kind]
    for row in table:
        if (row["device"] == model and row["process"] == process and math.isclose(row["vdd_v"], vdd)
                and math.isclose(row["temp_c"], temp)):
            return row
    raise KeyError(f"the device table has no point for {model} at {process}, {vdd:g} V, {temp:g} C")


def read_table(spec: PaSpec, table: list[dict] | None = None) -> list[dict]:
    """Load the device table unless one is given, and refuse it if it lacks a point that the spec needs."""
    source = "the given device table"
    if table is None:
        source = f"the device table {devices.DEFAULT_TABLE}"
        try:
            table = devices.load_table()
        except (OSError, ValueError) as error:
            raise SpecError(f"{spec.path}: cannot read the device table: {error}") from None
    check_table_points(spec, table, source)
    return table


def size_pa(spec: PaSpec, table: list[dict] | None = None, choice: Choice | None = None,
            checked: bool = False) -> Sizing:
    if not checked:
        table = read_table(spec, table)
    choice = choice or first_choice(spec)
    corner = (spec.design_process, spec.design_vdd, spec.design_temp)
    nmos = unit(table, "nmos", *corner)
    pmos = unit(table, "pmos", *corner)
    vdd = spec.design_vdd
    omega = 2 * math.pi * spec.frequency
    finger = spec.finger_width_um

    # Network for the target power
    target_power = 1e-3 * 10 ** (choice.target_pout_dbm / 10)
    presented = choice.presented_ohm
    current = math.sqrt(2 * target_power / presented)
    fundamental = spec.edge_factor * 2 * vdd / math.pi
    r_total = fundamental / current
    x_match, c_shunt = equations.l_section(presented, spec.load_ohm, spec.frequency)
    x_resonance = choice.loaded_q * r_total
    x_inductor = x_resonance + x_match
    r_inductor = x_inductor / spec.inductor_q
    r_switch = r_total - presented - r_inductor
    if r_switch <= 0:
        raise ValueError(f"no switch resistance is left for {choice.target_pout_dbm} dBm into {presented} ohm "
                         f"at loaded Q {choice.loaded_q}")
    c_series = equations.series_resonance(x_resonance, spec.frequency)
    inductance = x_inductor / omega

    # Footer from its drop at the mean NMOS current
    mean_n_current = current / math.pi
    r_footer = choice.footer_drop * vdd / mean_n_current
    if r_footer >= 2 * r_switch:
        raise ValueError("the footer alone takes the whole switch resistance")

    # Split the rest between MN and MP for the least switched gate charge, then skew it by the switch ratio
    weight_n = nmos["cg_ff_per_um"] * nmos["ron_ohm_um"]
    weight_p = pmos["cg_ff_per_um"] * pmos["ron_ohm_um"] / choice.switch_ratio**2
    left = 2 * r_switch - r_footer
    r_mn = left * math.sqrt(weight_n) / (math.sqrt(weight_n) + math.sqrt(weight_p))
    r_mp = left - r_mn
    w_mn = nmos["ron_ohm_um"] / r_mn
    w_mp = pmos["ron_ohm_um"] / r_mp
    w_mf = nmos["ron_ohm_um"] / r_footer

    parts: list[Device] = []
    add = parts.append
    mp = transistor("MP", "pmos", "output", "drain", "gate_p", "vdd", w_mp, finger)
    mn = transistor("MN", "nmos", "output", "drain", "gate_n", "foot", w_mn, finger)
    parts += [mp, mn, transistor("MF", "nmos", "output", "foot", "pdb", "vss", w_mf, finger)]

    # Hold the drain at vdd in power-down so that MN and MF stand in series across the supply
    add(transistor("MU", "pmos", "output", "drain", "pdb", "vdd", PULLUP_UM, finger / 2))

    pre_finger = finger / 2
    cg = {"nmos": nmos["cg_ff_per_um"], "pmos": pmos["cg_ff_per_um"]}
    cd = {"nmos": nmos["cd_ff_per_um"], "pmos": pmos["cd_ff_per_um"]}
    mobility = pmos["ron_ohm_um"] / nmos["ron_ohm_um"]

    def inverter(prefix: str, source: str, out: str, load_ff: float, taper: float, rails: tuple[str, str],
                 pmos_share: float = 1.0) -> float:
        """Add one inverter sized for its load at a taper; return its input capacitance in fF."""
        ratio = pmos_share * mobility
        w_n = max(load_ff / taper / (cg["nmos"] + ratio * cg["pmos"]), SMALL_FINGER_UM)
        n = transistor(f"{prefix}N", "nmos", "predriver", out, source, rails[1], w_n, pre_finger)
        p = transistor(f"{prefix}P", "pmos", "predriver", out, source, rails[0], ratio * w_n, pre_finger)
        parts.extend((n, p))
        return cg["nmos"] * n.w_um + cg["pmos"] * p.w_um

    def final_driver(prefix: str, source: str, out: str, load_ff: float, slow: str) -> float:
        """Add a final driver whose slow side is stacked with a sleep device; return its input capacitance."""
        fast = "pmos" if slow == "nmos" else "nmos"
        ratio = mobility * choice.driver_skew if slow == "pmos" else 1 / (mobility * choice.driver_skew)
        w_fast = load_ff / choice.final_taper / (cg[fast] + ratio * cg[slow])
        middle = f"{out.replace('gate_', '')}s"
        rail = {"nmos": "vss", "pmos": "vdd_drv"}
        fast_device = transistor(f"{prefix}{fast[0].upper()}", fast, "predriver", out, source, rail[fast],
                                 w_fast, pre_finger)
        slow_device = transistor(f"{prefix}{slow[0].upper()}", slow, "predriver", out, source, middle,
                                 choice.late_edge_scale * ratio * w_fast, pre_finger)
        parts.extend((fast_device, slow_device))

        # Sleep device and clamp; the clamp holds the switch gate off while the stack is open
        length = HEADER_LENGTH_UM if slow == "pmos" else GATE_LENGTH_UM
        sleep_gate, clamp_gate = ("pd", "pd") if slow == "pmos" else ("pdb", "pdb")
        add(transistor(f"{prefix}{'H' if slow == 'pmos' else 'F'}", slow, "predriver", middle, sleep_gate,
                       rail[slow], choice.sleep_ratio * slow_device.w_um * length / GATE_LENGTH_UM,
                       SLEEP_FINGER_UM, length))
        add(transistor(f"{prefix}C", fast, "predriver", out, clamp_gate, rail[fast], SMALL_FINGER_UM,
                       SMALL_FINGER_UM))
        return cg[fast] * fast_device.w_um + cg[slow] * slow_device.w_um

    # Final drivers: gate_n falls fast and rises late, gate_p rises fast and falls late
    c_n2 = final_driver("MN2", "r2", "gate_n", cg["nmos"] * mn.w_um + SWITCH_GATE_WIRE_FF, "pmos")
    c_p2 = final_driver("MP2", "r2", "gate_p", cg["pmos"] * mp.w_um + SWITCH_GATE_WIRE_FF, "nmos")

    # Restoring stages on the virtual rails
    virtual = ("vddv", "vssv")
    load = c_n2 + c_p2
    stages = choice.restoring_stages
    nets = ["sq"] + [f"r{index}" for index in range(1, stages)] + ["r2"]
    for index in range(stages, 0, -1):
        share = choice.last_restoring_pmos_share if index == stages else 1.0
        load = inverter(f"MR{index}", nets[index - 1], nets[index], load + RESTORING_WIRE_FF, choice.restoring_taper,
                        virtual, share)
    c_r1 = load

    # Front end: a split-bias inverter whose NMOS and PMOS gates are coupled separately and biased
    # near threshold by mirrors of two rppd references, so that it rests with little current
    w_fn = (c_r1 + RESTORING_WIRE_FF) / FRONT_END_LOAD_RATIO / (cg["nmos"] + FRONT_END_PMOS_RATIO * cg["pmos"])
    front_n = transistor("MFN", "nmos", "front_end", "sq", "gn", "vssv", w_fn, pre_finger)
    front_p = transistor("MFP", "pmos", "front_end", "sq", "gp", "vddv", FRONT_END_PMOS_RATIO * w_fn, pre_finger)
    parts += [front_n, front_p]
    w_ref_n = front_n.w_um / FRONT_END_MIRROR_RATIO
    add(transistor("MBN", "nmos", "front_end", "bn", "bn", "vssv", w_ref_n, pre_finger))
    add(transistor("MBP", "pmos", "front_end", "bp", "bp", "vddv", FRONT_END_PMOS_RATIO * w_ref_n, pre_finger))
    for name, (plus, minus, value) in BIAS_CHAINS.items():
        parts.extend(resistor_chain(name, "front_end", plus, minus, value))

    # The gate bias follows the references while the PA runs and the mid-supply level in power-down
    add(transistor("MSN", "nmos", "front_end", "gnb", "pdb", "bn", SMALL_FINGER_UM, SMALL_FINGER_UM))
    add(transistor("MSP", "pmos", "front_end", "gpb", "pd", "bp", SMALL_FINGER_UM, SMALL_FINGER_UM))
    add(transistor("MCN", "nmos", "front_end", "gnb", "pd", "mid", SMALL_FINGER_UM, SMALL_FINGER_UM))
    add(transistor("MCP", "nmos", "front_end", "gpb", "pd", "mid", SMALL_FINGER_UM, SMALL_FINGER_UM))

    # Mid-supply level: a stack of long diodes, two PMOS over three NMOS, which sits near VDD / 2
    # while drawing tens of nanoamperes; its capacitor keeps the oscillator's swing off it
    stack = ["vdd_drv", "mida", "mid", "midb", "midc", "vss"]
    for index in range(5):
        kind = "pmos" if index < 2 else "nmos"
        diode = stack[index + 1] if kind == "pmos" else stack[index]
        other = stack[index] if kind == "pmos" else stack[index + 1]
        add(Device(f"MM{index}", kind, "front_end",
                   {"d": diode, "g": diode, "s": other, "b": "vdd_drv" if kind == "pmos" else "vss"},
                   MID_WIDTH_UM[kind], MID_LENGTH_UM, 1))
    add(mim("CM", "front_end", "mid", "vss", MID_CAPACITOR_F))
    add(mim("CCN", "front_end", "in", "gn", COUPLING_F))
    add(mim("CCP", "front_end", "in", "gp", COUPLING_F))

    # Shared header and footer of the virtual rails, sized for their drop at the mean current
    mean_current = rail_current(parts, nmos, pmos, vdd, spec.frequency)
    r_rail = choice.rail_drop * vdd / mean_current
    add(transistor("MVH", "pmos", "rails", "vddv", "pd", "vdd_drv",
                   pmos["ron_ohm_um"] * HEADER_LENGTH_UM / GATE_LENGTH_UM / r_rail, SLEEP_FINGER_UM,
                   HEADER_LENGTH_UM))
    add(transistor("MVF", "nmos", "rails", "vssv", "pdb", "vss", nmos["ron_ohm_um"] / r_rail, SLEEP_FINGER_UM))
    add(mim("CVH", "rails", "vddv", "vss", RAIL_DECOUPLING_F))
    add(mim("CVF", "rails", "vdd_drv", "vssv", RAIL_DECOUPLING_F))

    # Power-down inverter
    add(transistor("MDN", "nmos", "powerdown", "pdb", "pd", "vss", SMALL_FINGER_UM, SMALL_FINGER_UM))
    add(transistor("MDP", "pmos", "powerdown", "pdb", "pd", "vdd_drv", SMALL_FINGER_UM, SMALL_FINGER_UM))

    # Series and shunt capacitors of the network
    # A larger Cs leaves the network inductive, so the drain is partly charged before each switch turns on
    cs = mim("CS", "network", "drain", "lx", choice.cs_scale * c_series)
    cp = mim("CP", "network", "rfout", "vss", c_shunt) if c_shunt > 0 else None
    parts += [cs] + ([cp] if cp else [])

    network = {
        "frequency_hz": spec.frequency,
        "load_ohm": spec.load_ohm,
        "presented_ohm": presented,
        "loaded_q": choice.loaded_q,
        "inductor_q": spec.inductor_q,
        "lf_h": inductance,
        "lf_series_ohm": r_inductor,
        "cs_f": mim_capacitance(cs),
        "cp_f": mim_capacitance(cp) if cp else 0.0,
        "cs_target_f": choice.cs_scale * c_series,
        "cs_resonant_f": c_series,
        "cp_target_f": c_shunt,
        "x_match_ohm": x_match,
        "x_resonance_ohm": x_resonance,
        "r_total_ohm": r_total,
        "r_switch_target_ohm": r_switch,
        "r_footer_target_ohm": r_footer,
        "edge_factor": spec.edge_factor,
    }
    sizing = Sizing(CELL, PORTS, {"process": spec.design_process, "vdd_v": vdd, "temp_c": spec.design_temp},
                    network, parts, choice=asdict(choice),
                    timing={"dead_time_min_ps": timing.DEAD_TIME_MIN_PS, "dead_time_max_ps": timing.DEAD_TIME_MAX_PS})
    check_bias_chains(parts)
    return sizing

