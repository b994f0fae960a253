"""First sizing of pa_vmcd"""

from __future__ import annotations

import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

from photank import devices, equations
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
FEEDBACK_OHM = 5e3
CLAMP_OHM = 2.5e3
COUPLING_TO_INPUT_RATIO = 3.0
SKEW_FRACTION = 1.0
FIRST_FRACTION = 1.0
BALANCED_FRACTION = 1.0
SLEEP_WIDTH_RATIO = 4.0
SLEEP_FINGER_UM = 10.0
INPUT_SLEEP_RATIO = 2.0
INPUT_PMOS_UM = 4.0
INPUT_SCALE = 1.5
SWITCH_UM = 1.0
PULLUP_UM = 2.0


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
                      network=data["network"], devices=parts, predicted=data.get("predicted", {}))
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
    length = round(squares * RPPD_WIDTH_UM * 2) / 2
    return Device(name, "rppd", group, {"plus": plus, "minus": minus, "bulk": "vss"}, RPPD_WIDTH_UM, length)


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


def size_pa(spec: PaSpec, table: list[dict] | None = None) -> Sizing:
    source = "the given device table"
    if table is None:
        source = f"the device table {devices.DEFAULT_TABLE}"
        try:
            table = devices.load_table()
        except (OSError, ValueError) as error:
            raise SpecError(f"{spec.path}: cannot read the device table: {error}") from None
    check_table_points(spec, table, source)
    corner = (spec.design_process, spec.design_vdd, spec.design_temp)
    nmos = unit(table, "nmos", *corner)
    pmos = unit(table, "pmos", *corner)
    vdd = spec.design_vdd
    omega = 2 * math.pi * spec.frequency
    finger = spec.finger_width_um

    # Network for the target power
    target_power = 1e-3 * 10 ** (spec.target_pout_dbm / 10)
    presented = spec.presented_resistance
    current = math.sqrt(2 * target_power / presented)
    fundamental = spec.edge_factor * 2 * vdd / math.pi
    r_total = fundamental / current
    x_match, c_shunt = equations.l_section(presented, spec.load_ohm, spec.frequency)
    x_resonance = spec.loaded_q * r_total
    x_inductor = x_resonance + x_match
    r_inductor = x_inductor / spec.inductor_q
    r_switch = r_total - presented - r_inductor
    if r_switch <= 0:
        raise ValueError(f"no switch resistance is left for {spec.target_pout_dbm} dBm into {presented} ohm "
                         f"at loaded Q {spec.loaded_q}")
    c_series = equations.series_resonance(x_resonance, spec.frequency)
    inductance = x_inductor / omega

    # Footer from its drop at the mean NMOS current
    mean_n_current = current / math.pi
    r_footer = spec.footer_drop_fraction * vdd / mean_n_current
    if r_footer >= 2 * r_switch:
        raise ValueError("the footer alone takes the whole switch resistance")

    # Split the rest between MN and MP for the least switched gate charge
    weight_n = nmos["cg_ff_per_um"] * nmos["ron_ohm_um"]
    weight_p = pmos["cg_ff_per_um"] * pmos["ron_ohm_um"]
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

    # Predriver, tapered back from the switch gates
    pre_finger = finger / 2
    taper = spec.predriver_taper
    cg = {"nmos": nmos["cg_ff_per_um"], "pmos": pmos["cg_ff_per_um"]}
    mobility = pmos["ron_ohm_um"] / nmos["ron_ohm_um"]

    def stage(prefix: str, group: str, source: str, out: str, fast: str, load_ff: float, slow_fraction: float,
              clamp: str | None = None, least_um: float = 0.5, sleep_ratio: float = SLEEP_WIDTH_RATIO) -> float:
        """Add one inverter whose slow side is stacked with a wider sleep device; return its input capacitance."""
        slow = "pmos" if fast == "nmos" else "nmos"
        ratio = mobility if slow == "pmos" else 1 / mobility
        w_fast = max(load_ff / taper / (cg[fast] + slow_fraction * ratio * cg[slow]), least_um)
        w_slow = slow_fraction * ratio * w_fast
        rail_fast, rail_slow = ("vss", "vdd_drv") if fast == "nmos" else ("vdd_drv", "vss")
        sleep_gate = "pd" if slow == "pmos" else "pdb"
        letter = {"nmos": "N", "pmos": "P"}
        middle = f"{prefix.lower()[1:]}s"
        fast_device = transistor(f"{prefix}{letter[fast]}", fast, group, out, source, rail_fast, w_fast, pre_finger)
        slow_device = transistor(f"{prefix}{letter[slow]}", slow, group, out, source, middle, w_slow, pre_finger)
        add(fast_device)
        add(slow_device)
        length = HEADER_LENGTH_UM if slow == "pmos" else GATE_LENGTH_UM
        # Sleep devices hold still while the PA runs, so their fingers can be long
        add(transistor(f"{prefix}{'H' if slow == 'pmos' else 'F'}", slow, group, middle, sleep_gate, rail_slow,
                       sleep_ratio * slow_device.w_um * length / GATE_LENGTH_UM, SLEEP_FINGER_UM, length))
        if clamp is not None:
            kind = "nmos" if clamp == "vss" else "pmos"
            gate = "pd" if kind == "nmos" else "pdb"
            add(transistor(f"{prefix}C", kind, group, out, gate, clamp, SMALL_FINGER_UM, SMALL_FINGER_UM))
        return cg[fast] * fast_device.w_um + cg[slow] * slow_device.w_um

    def width(name: str) -> float:
        return next(device.w_um for device in parts if device.name == name)

    # gate_n falls fast and rises late; gate_p rises fast and falls late
    c_n2 = stage("MN2", "predriver_n", "n1", "gate_n", "nmos", cg["nmos"] * mn.w_um, SKEW_FRACTION)
    c_p2 = stage("MP2", "predriver_p", "p1", "gate_p", "pmos", cg["pmos"] * mp.w_um, SKEW_FRACTION)
    # The footer of N1 is the one sleep device alone in its path, so it stays narrow
    c_n1 = stage("MN1", "predriver_n", "sq", "n1", "pmos", c_n2, FIRST_FRACTION, clamp="vdd_drv", sleep_ratio=1.0)
    c_p1 = stage("MP1", "predriver_p", "sq", "p1", "nmos", c_p2, FIRST_FRACTION)

    # Squaring stages
    c_i3 = stage("MI3", "squaring", "out2", "sq", "pmos", c_n1 + c_p1, BALANCED_FRACTION)
    c_i2 = stage("MI2", "squaring", "out1", "out2", "nmos", c_i3, BALANCED_FRACTION)

    # INV1 repeats the input stage so that both trip at the same level
    c_i1 = stage("MI1", "squaring", "out0", "out1", "pmos", c_i2, BALANCED_FRACTION, clamp="vdd_drv",
                 least_um=INPUT_PMOS_UM, sleep_ratio=INPUT_SLEEP_RATIO)

    # Self-biased input stage; its footer also stops the current that the running oscillator would drive
    # It is INV1 scaled up, with the same trip level, so that its output slews fast enough into INV1
    w_i0p, w_i0n, w_i0f = (INPUT_SCALE * width(name) for name in ("MI1P", "MI1N", "MI1F"))
    add(transistor("MI0P", "pmos", "input", "out0", "inb", "vdd_drv", w_i0p, pre_finger))
    add(transistor("MI0N", "nmos", "input", "out0", "inb", "i0s", w_i0n, pre_finger))
    add(transistor("MI0F", "nmos", "input", "i0s", "pdb", "vss", w_i0f, pre_finger))
    add(rppd("RF", "input", "inb", "rfb", FEEDBACK_OHM))
    add(transistor("MTN", "nmos", "input", "rfb", "pdb", "out0", SWITCH_UM, pre_finger))
    add(transistor("MTP", "pmos", "input", "rfb", "pd", "out0", SWITCH_UM, pre_finger))

    # Clamp through RF so that rfb stays too close to vss for the oscillator to turn MTN on
    add(rppd("RC", "input", "rfb", "clamp", CLAMP_OHM))
    add(transistor("MC", "nmos", "input", "clamp", "pd", "vss", SMALL_FINGER_UM, SMALL_FINGER_UM))
    c_input = (cg["pmos"] * w_i0p + cg["nmos"] * w_i0n) * 1e-15
    add(mim("CC", "input", "in", "inb", COUPLING_TO_INPUT_RATIO * c_input))

    # Power-down inverter
    add(transistor("MDN", "nmos", "powerdown", "pdb", "pd", "vss", SMALL_FINGER_UM, SMALL_FINGER_UM))
    add(transistor("MDP", "pmos", "powerdown", "pdb", "pd", "vdd_drv", SMALL_FINGER_UM, SMALL_FINGER_UM))

    # Series and shunt capacitors of the network
    cs = mim("CS", "network", "drain", "lx", c_series)
    cp = mim("CP", "network", "rfout", "vss", c_shunt) if c_shunt > 0 else None
    parts += [cs] + ([cp] if cp else [])

    network = {
        "frequency_hz": spec.frequency,
        "load_ohm": spec.load_ohm,
        "presented_ohm": presented,
        "loaded_q": spec.loaded_q,
        "inductor_q": spec.inductor_q,
        "lf_h": inductance,
        "lf_series_ohm": r_inductor,
        "cs_f": mim_capacitance(cs),
        "cp_f": mim_capacitance(cp) if cp else 0.0,
        "cs_target_f": c_series,
        "cp_target_f": c_shunt,
        "x_match_ohm": x_match,
        "x_resonance_ohm": x_resonance,
        "r_total_ohm": r_total,
        "r_switch_target_ohm": r_switch,
        "r_footer_target_ohm": r_footer,
        "edge_factor": spec.edge_factor,
    }
    sizing = Sizing(CELL, PORTS, {"process": spec.design_process, "vdd_v": vdd, "temp_c": spec.design_temp},
                    network, parts)
    sizing.predicted = predict(sizing, spec, table)
    return sizing


def predict(sizing: Sizing, spec: PaSpec, table: list[dict]) -> dict:
    point = sizing.design_point
    nmos = unit(table, "nmos", point["process"], point["vdd_v"], point["temp_c"])
    pmos = unit(table, "pmos", point["process"], point["vdd_v"], point["temp_c"])
    vdd = point["vdd_v"]
    mn, mf, mp = sizing.device("MN"), sizing.device("MF"), sizing.device("MP")
    r_n = nmos["ron_ohm_um"] / mn.w_um + nmos["ron_ohm_um"] / mf.w_um
    r_p = pmos["ron_ohm_um"] / mp.w_um
    c_out = (nmos["cd_ff_per_um"] * mn.w_um + pmos["cd_ff_per_um"] * mp.w_um) * 1e-15
    net = sizing.network
    network = equations.Network(cs=net["cs_f"], lf=net["lf_h"], cp=net["cp_f"], r_load=net["load_ohm"],
                                q_inductor=net["inductor_q"], f0=net["frequency_hz"])
    model = equations.harmonic_model(vdd, r_n, r_p, network, net["frequency_hz"], edge_factor=net["edge_factor"],
                                     c_out=c_out)

    # Switched gate and drain charge of every predriver stage
    switched = 0.0
    for device in sizing.devices:
        if device.kind not in ("nmos", "pmos"):
            continue
        # Sleep devices and clamps hold still; their drains sit on stack nodes that hardly move
        if device.pins["g"] in ("pd", "pdb"):
            continue
        row = nmos if device.kind == "nmos" else pmos
        switched += row["cg_ff_per_um"] * device.w_um
        if device.group != "output":
            switched += row["cd_ff_per_um"] * device.w_um
    p_predriver = switched * 1e-15 * vdd**2 * net["frequency_hz"]
    p_out = model["pout_w"]
    p_stage = model["p_supply_w"]
    return {
        "r_n_ohm": r_n,
        "r_p_ohm": r_p,
        "c_out_f": c_out,
        "pout_dbm": 10 * math.log10(p_out / 1e-3),
        "drain_efficiency_pct": 100 * p_out / p_stage,
        "predriver_mw": 1e3 * p_predriver,
        "overall_efficiency_pct": 100 * p_out / (p_stage + p_predriver),
        "hd3_dbc": model["hd3_dbc"],
        "switched_charge_ff_per_um": switched / (mn.w_um + mp.w_um),
        "note": "model at the design point, without the input stage bias current",
    }
