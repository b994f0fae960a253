"""Stage-by-stage power bench"""

from __future__ import annotations

import math
import re
import sys
from collections import defaultdict
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from photank.pa.netlist import MODELS, PIN_ORDER, device_line
from photank.pa.sizing import PORTS, Device, Sizing, load_sizing
from photank.sim import Corner, SimulationError, one_value, run_bench

SUPPLY_PORTS = ("vdd", "vdd_drv")
GROUND_PORTS = ("vss",)
PORT_RAILS = SUPPLY_PORTS + GROUND_PORTS
SLEEP_GATES = ("pd", "pdb")
OUTPUT_NET = "drain"
OUTPUT_STAGE = "output"
MOS = ("nmos", "pmos")
CHANNEL = ("d", "s")
SUPPLY = "supply"
GROUND = "ground"
NAME = re.compile(r"^[A-Za-z0-9_]+$")
KINDS = {model: kind for kind, model in MODELS.items()}

# Top-level nets of the benches, by port
BENCH_NETS = {"in": "in", "pd": "pd", "lx": "lx", "rfout": "rfout", "vdd": "vdd", "vdd_drv": "vdd_drv", "vss": "0"}
DESIGN_NETS = {"in": "design_in", "pd": "pd", "lx": "design_lx", "rfout": "design_rfout", "vdd": "design_vdd",
               "vdd_drv": "design_vdd_drv", "vss": "0"}

FREQUENCY = 2.4e9
PERIODS = 5
STOP = 10e-9
VIN_AMP = 0.3
SINE_DRIVE = "Vsrc src 0 dc 0 sin(0 {vin_amp} 2.4e9)\nRsrc src in 50"
RUN_TIMEOUT_S = 600
CORNER_NAME = re.compile(r"^(tt|ss|ff)_(\d)v(\d\d)_(m?)(\d+)c(?:_cap(bcs|wcs))?$")


@dataclass
class Stage:
    name: str
    output: str
    devices: list[str]

    # A stage with no pin on a supply-side rail, such as a bias device fed through a resistor, draws nothing
    # from its own supply, so its power is not measured
    supplied: bool = True


@dataclass
class Split:
    output: Stage
    stages: list[Stage]
    rails: dict[str, str]
    sleep: list[str]
    passive: list[str]

    def stage_of(self, device: str) -> Stage | None:
        return next((stage for stage in self.stages if device in stage.devices), None)


@dataclass(frozen=True)
class Sense:
    """A sleep device's source or drain pin on a supply port, behind a 0 V source in the power-down deck."""
    device: str
    pin: str
    port: str
    group: str
    stages: tuple[str, ...]

    @property
    def side(self) -> str:
        return SUPPLY if self.port in SUPPLY_PORTS else GROUND

    @property
    def source(self) -> str:
        return f"vsense_{self.device}_{self.pin}".lower()

    @property
    def net(self) -> str:
        return f"sense_{self.device}_{self.pin}".lower()

    @property
    def figure(self) -> str:
        return f"pd_pin_{self.device}_{self.pin}_ua".lower()


def parse_corner(name: str) -> Corner:
    """Read a corner name such as ss_1v08_125c or ss_1v08_125c_capwcs, refusing any other spelling."""
    match = CORNER_NAME.match(name)
    if match is None:
        raise ValueError(f"corner {name!r} is not a name such as ss_1v08_125c, ss_1v08_m40c or ss_1v08_125c_capwcs")
    process, volts, hundredths, minus, degrees, passives = match.groups()
    temp = -float(degrees) if minus else float(degrees)
    corner = Corner(process, int(volts) + int(hundredths) / 100, temp, passives or "typ", passives or "typ")
    if corner.name + (f"_cap{passives}" if passives else "") != name:
        raise ValueError(f"corner {name!r} is not spelt as {corner.name}")
    return corner


def parse_corners(text: str) -> list[tuple[str, Corner]]:
    names = [name.strip() for name in text.split(",")]
    if not text.strip() or "" in names:
        raise ValueError(f"corner list {text!r} has an empty name")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError(f"corner list names {', '.join(repeated)} more than once")
    return [(name, parse_corner(name)) for name in names]


def channel(device: Device) -> set[str]:
    return {device.pins[pin] for pin in CHANNEL}


def check_sizing(sizing: Sizing) -> None:
    if sorted(sizing.ports) != sorted(PORTS):
        raise ValueError(f"{sizing.cell}: ports {', '.join(sizing.ports)} are not the seven ports {', '.join(PORTS)}")
    names = [device.name for device in sizing.devices]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError(f"{sizing.cell}: device {repeated[0]} appears more than once")
    for device in sizing.devices:
        if device.kind not in PIN_ORDER:
            raise ValueError(f"X{device.name}: unknown kind {device.kind!r}")
        if set(device.pins) != set(PIN_ORDER[device.kind]):
            raise ValueError(f"X{device.name}: pins {', '.join(device.pins)} are not the {device.kind} pins "
                             f"{', '.join(PIN_ORDER[device.kind])}")
        for text in (device.name, *device.pins.values()):
            if not isinstance(text, str) or not NAME.match(text):
                raise ValueError(f"X{device.name}: {text!r} is not a name of letters, digits and underscores")


def output_stage(mos: list[Device]) -> tuple[list[Device], set[str]]:
    """The MOS on net drain and every MOS joined to them through a source or drain off the supply ports."""
    nets, members = {OUTPUT_NET}, set()
    grown = True
    while grown:
        grown = False
        for device in mos:
            if device.name not in members and channel(device) & nets:
                members.add(device.name)
                nets |= channel(device) - set(PORT_RAILS)
                grown = True
    if not members:
        raise ValueError(f"no MOS has its drain or source on net {OUTPUT_NET}, so there is no output stage")
    return [device for device in mos if device.name in members], nets


def rail_nets(sleep: list[Device], gates: set[str], output_nets: set[str]) -> dict[str, str]:
    """Supply ports and the nets that sleep devices join to them, each with its side.

    A net on a MOS gate is a signal that a clamp holds, never a rail, and the output stage's nets stay out.
    """
    rails = {net: SUPPLY for net in SUPPLY_PORTS} | {net: GROUND for net in GROUND_PORTS}
    grown = True
    while grown:
        grown = False
        for device in sleep:
            ends = [device.pins[pin] for pin in CHANNEL]
            for near, far in (ends, ends[::-1]):
                if near in rails and far not in rails and far not in gates and far not in output_nets:
                    rails[far] = rails[near]
                    grown = True

    # Refuse a net that sleep devices tie to both sides
    for device in sleep:
        near, far = (device.pins[pin] for pin in CHANNEL)
        if near in rails and far in rails and rails[near] != rails[far] and not {near, far} <= set(PORT_RAILS):
            inner = far if near in PORT_RAILS else near
            raise ValueError(f"X{device.name} joins the {rails[near]} rail {near} to the {rails[far]} rail {far}, "
                             f"so net {inner} sits on both sides")
    return rails


def channel_groups(devices: list[Device], rails: dict[str, str]) -> list[list[Device]]:
    """Devices joined through sources and drains off the rail nets, each group in netlist order."""
    by_net = defaultdict(list)
    for device in devices:
        for net in channel(device) - rails.keys():
            by_net[net].append(device)
    seen, groups = set(), []
    for device in devices:
        if device.name in seen:
            continue
        seen.add(device.name)
        members, waiting = {device.name}, [device]
        while waiting:
            current = waiting.pop()
            for net in channel(current) - rails.keys():
                for other in by_net[net]:
                    if other.name not in seen:
                        seen.add(other.name)
                        members.add(other.name)
                        waiting.append(other)
        groups.append([other for other in devices if other.name in members])
    return groups


def output_net(group: list[Device], mos: list[Device], rails: dict[str, str]) -> str:
    """A non-rail drain off the stage's own gates, first one that drives gates outside the stage."""
    names = {device.name for device in group}
    nets = set().union(*(channel(device) for device in group)) - rails.keys()
    if not nets:
        device = group[0]
        raise ValueError(f"X{device.name} has its drain and source both on rail nets "
                         f"({device.pins['d']}, {device.pins['s']}), so it drives no stage output")
    own_gates = {device.pins["g"] for device in group}
    outside_gates = {device.pins["g"] for device in mos if device.name not in names}
    drains = [device.pins["d"] for device in group]
    return min(nets, key=lambda net: (net not in drains, net in own_gates, net not in outside_gates,
                                      -drains.count(net), net))


def drive_order(stages: list[Stage], output: Stage, devices: dict[str, Device]) -> list[Stage]:
    """Stages from the input towards the output: by how many stages lie between each and the output stage."""
    gates = {stage.name: {devices[name].pins["g"] for name in stage.devices} for stage in [output, *stages]}
    depth, frontier = {output.name: 0}, [output]
    while frontier:
        following = []
        for driven in frontier:
            for stage in stages:
                if stage.name not in depth and stage.output in gates[driven.name]:
                    depth[stage.name] = depth[driven.name] + 1
                    following.append(stage)
        frontier = following
    reached = sorted((stage for stage in stages if stage.name in depth), key=lambda s: (-depth[s.name], s.name))
    return reached + sorted((stage for stage in stages if stage.name not in depth), key=lambda s: s.name)


def split_stages(sizing: Sizing) -> Split:
    check_sizing(sizing)
    mos = [device for device in sizing.devices if device.kind in MOS]
    gates = {device.pins["g"] for device in mos}
    output_devices, output_nets = output_stage(mos)
    output_names = {device.name for device in output_devices}
    sleep = [device for device in mos if device.pins["g"] in SLEEP_GATES and device.name not in output_names]
    rails = rail_nets(sleep, gates, output_nets)

    # Stages of the remaining MOS
    working = [device for device in mos if device.pins["g"] not in SLEEP_GATES and device.name not in output_names]
    stages = []
    for group in channel_groups(working, rails):
        net = output_net(group, mos, rails)
        supplied = any(rails.get(device.pins[pin]) == SUPPLY for device in group for pin in CHANNEL)
        stages.append(Stage(net.lower(), net, [device.name for device in group], supplied))
    output = Stage(OUTPUT_STAGE, OUTPUT_NET, [device.name for device in output_devices])

    # Refuse stage names that clash with each other or with nets
    names = [stage.name for stage in stages]
    nets = {net.lower() for device in sizing.devices for net in device.pins.values()}
    for stage in stages:
        if stage.name == OUTPUT_STAGE or names.count(stage.name) > 1:
            raise ValueError(f"two stages are named {stage.name}")
        clashes = [port for port in stage_ports(stage) if port in nets]
        if clashes:
            raise ValueError(f"stage {stage.name} would get the port {clashes[0]}, which is already a net of "
                             f"{sizing.cell}")

    devices = {device.name: device for device in sizing.devices}
    return Split(output, drive_order(stages, output, devices), rails, [device.name for device in sleep],
                 [device.name for device in sizing.devices if device.kind not in MOS])


def stage_ports(stage: Stage) -> tuple[str, str]:
    return f"vdd_{stage.name}", f"vss_{stage.name}"


def stage_port(stage: Stage, side: str) -> str:
    return stage_ports(stage)[0 if side == SUPPLY else 1]


def stage_subcircuit(sizing: Sizing, split: Split) -> str:
    """pa_vmcd with each predriver stage's rail pins moved to the stage's own supply and ground ports."""
    cell = f"{sizing.cell}_stages"
    ports = [*sizing.ports, *(port for stage in split.stages for port in stage_ports(stage))]
    lines = [f"* {cell}: {sizing.cell} with each predriver stage on its own supply and ground, "
             "written by photank stages pa", f".subckt {cell} {' '.join(ports)}"]
    for device in sizing.devices:
        stage = split.stage_of(device.name)
        if stage is not None:
            pins = dict(device.pins)
            for pin in CHANNEL:
                if pins[pin] in split.rails:
                    pins[pin] = stage_port(stage, split.rails[pins[pin]])
            device = replace(device, pins=pins)
        lines.append(device_line(device))
    lines += [f".ends {cell}", ""]
    return "\n".join(lines)


def sense_pins(sizing: Sizing, split: Split) -> list[Sense]:
    """Every sleep device's source or drain on a supply port, grouped by the stages behind it."""
    devices = {device.name: device for device in sizing.devices}
    stage_nets = {stage.name: set().union(*(channel(devices[name]) for name in stage.devices))
                  for stage in split.stages}
    sleep = [devices[name] for name in split.sleep]
    senses = []
    for device in sizing.devices:
        if device.kind not in MOS or device.pins["g"] not in SLEEP_GATES:
            continue
        for pin in CHANNEL:
            port = device.pins[pin]
            if port not in PORT_RAILS:
                continue
            inner = device.pins["s" if pin == "d" else "d"]
            if device.name in split.output.devices:
                senses.append(Sense(device.name, pin, port, OUTPUT_STAGE, (OUTPUT_STAGE,)))
                continue
            if inner in PORT_RAILS:
                senses.append(Sense(device.name, pin, port, inner.lower(), ()))
                continue
            nets = rail_cluster(inner, sleep, split.rails) if inner in split.rails else {inner}
            served = tuple(stage.name for stage in split.stages if stage_nets[stage.name] & nets)
            senses.append(Sense(device.name, pin, port, inner.lower(), served))

    # Merge groups that share a stage, such as a shared header and footer
    joined = {stage.name: {stage.name} for stage in split.stages}
    for sense in senses:
        if sense.stages != (OUTPUT_STAGE,):
            union = set().union(*(joined[name] for name in sense.stages))
            for name in union:
                joined[name] = union
    merged = []
    for sense in senses:
        if sense.stages and sense.stages != (OUTPUT_STAGE,):
            stages = tuple(stage.name for stage in split.stages if stage.name in joined[sense.stages[0]])
            sense = replace(sense, group="_".join(stages), stages=stages)
        merged.append(sense)
    return merged


def rail_cluster(net: str, sleep: list[Device], rails: dict[str, str]) -> set[str]:
    """Rail nets joined to a net through sleep devices, without passing a supply port."""
    cluster, waiting = {net}, [net]
    while waiting:
        current = waiting.pop()
        for device in sleep:
            ends = channel(device)
            if current in ends:
                for other in ends - cluster:
                    if other in rails and other not in PORT_RAILS:
                        cluster.add(other)
                        waiting.append(other)
    return cluster


def sensed_subcircuit(sizing: Sizing, senses: list[Sense]) -> str:
    """pa_vmcd as sized, with a 0 V source between each sensed sleep pin and its supply port."""
    cell = f"{sizing.cell}_sensed"
    nets = {net.lower() for device in sizing.devices for net in device.pins.values()}
    clashes = [sense.net for sense in senses if sense.net in nets]
    if clashes:
        raise ValueError(f"the sense net {clashes[0]} is already a net of {sizing.cell}")
    moved = defaultdict(dict)
    for sense in senses:
        moved[sense.device][sense.pin] = sense.net
    lines = [f"* {cell}: {sizing.cell} with its sleep devices' supply pins on 0 V sources, "
             "written by photank stages pa", f".subckt {cell} {' '.join(sizing.ports)}"]
    for device in sizing.devices:
        if device.name in moved:
            device = replace(device, pins=device.pins | moved[device.name])
        lines.append(device_line(device))
    lines += [f"{sense.source} {sense.port} {sense.net} 0" for sense in senses]
    lines += [f".ends {cell}", ""]
    return "\n".join(lines)


def subcircuit_devices(text: str, cell: str, source: str) -> tuple[list[str], dict[str, tuple[list[str], list[str]]]]:
    """Ports of one subcircuit and its device lines, each as (nets, model and parameters)."""
    ports, devices, inside = None, {}, False
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, inside = words[2:], True
        elif inside and head == ".ends":
            inside = False
        elif inside:
            model = next((index for index, word in enumerate(words) if word in KINDS), None)
            if not head.startswith("x") or model is None:
                raise ValueError(f"{source}: line {number}: not a device line of a known model: {line.strip()!r}")
            name = words[0][1:]
            if name in devices:
                raise ValueError(f"{source}: line {number}: device X{name} appears twice")
            devices[name] = (words[1:model], words[model:])
    if ports is None:
        raise ValueError(f"{source}: no subcircuit {cell}")
    if inside:
        raise ValueError(f"{source}: subcircuit {cell} has no .ends")
    return ports, devices


def check_same_devices(plain: str, staged: str, sizing: Sizing, split: Split) -> int:
    """Refuse a stage netlist that differs from the plain one in anything but stage pins moved off rails.

    Returns the number of devices compared.
    """
    plain_ports, plain_devices = subcircuit_devices(plain, sizing.cell, "plain netlist")
    staged_ports, staged_devices = subcircuit_devices(staged, f"{sizing.cell}_stages", "stage netlist")
    expected = plain_ports + [port for stage in split.stages for port in stage_ports(stage)]
    if staged_ports != expected:
        raise ValueError(f"stage netlist ports {' '.join(staged_ports)} are not {' '.join(expected)}")
    lacking = sorted(set(plain_devices) - set(staged_devices))
    added = sorted(set(staged_devices) - set(plain_devices))
    if lacking or added:
        raise ValueError(f"the stage netlist lacks {', '.join(lacking) or 'nothing'} and adds "
                         f"{', '.join(added) or 'nothing'} against the plain netlist")
    for name, (nets, rest) in plain_devices.items():
        staged_nets, staged_rest = staged_devices[name]
        if staged_rest != rest or len(staged_nets) != len(nets):
            raise ValueError(f"X{name}: {' '.join(staged_nets + staged_rest)} in the stage netlist, "
                             f"{' '.join(nets + rest)} in the plain one")
        stage = split.stage_of(name)
        for pin, was, now in zip(PIN_ORDER[KINDS[rest[0]]], nets, staged_nets):
            if was == now:
                continue
            if not (stage is not None and pin in CHANNEL and was in split.rails
                    and now == stage_port(stage, split.rails[was])):
                raise ValueError(f"X{name}: pin {pin} moved from {was} to {now}")
    return len(plain_devices)


def number(value: float) -> str:
    return f"{value:.9g}"


def stage_sources(split: Split) -> list[str]:
    """One supply and one ground source for each stage."""
    lines = []
    for stage in split.stages:
        supply, ground = stage_ports(stage)
        lines += [f"V{supply} {supply} 0 {{vdd}}", f"V{ground} {ground} 0 0"]
    return lines


def rf_deck(sizing: Sizing, split: Split, drive: str = SINE_DRIVE) -> str:
    start, stop = STOP - PERIODS / FREQUENCY, STOP
    nets = [BENCH_NETS[port] for port in sizing.ports]
    nets += [port for stage in split.stages for port in stage_ports(stage)]
    lines = ["Stage power at 2.4 GHz", "",
             f"Xdut {' '.join(nets)} {sizing.cell}_stages",
             "Vdd vdd 0 {vdd}",
             "Vdrv vdd_drv 0 {vdd}"]
    lines += stage_sources(split)
    lines += ["Vpd pd 0 0", drive,
              "Xlf lx rfout filter_inductor l={lf_value}",
              "Rload rfout sense 50",
              "Vload sense 0 0",
              "",
              ".options method=gear reltol=1e-4",
              "",
              ".control",
              "set num_threads=1",
              "",
              f"* 24 periods from the operating point; the powers are means over the last {PERIODS}",
              "tran 5p 10n 7.9n 5p"]
    window = f"from={number(start)} to={number(stop)}"
    for stage in measured(split):
        supply, ground = stage_ports(stage)
        lines += [f"let p_{stage.name} = -(v({supply})*i(v{supply}) + v({ground})*i(v{ground}))*1e3",
                  f"meas tran stage_{stage.name}_mw avg p_{stage.name} {window}"]
    lines += ["let p_output = -v(vdd)*i(vdd)*1e3",
              f"meas tran output_stage_mw avg p_output {window}",
              "let p_vdd_drv = -v(vdd_drv)*i(vdrv)*1e3",
              f"meas tran vdd_drv_mw avg p_vdd_drv {window}",
              "let p_load = v(rfout)*i(vload)*1e3",
              f"meas tran load_mw avg p_load {window}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def pd_deck(sizing: Sizing, split: Split, senses: list[Sense]) -> str:
    stage_nets = [BENCH_NETS[port] for port in sizing.ports]
    stage_nets += [port for stage in split.stages for port in stage_ports(stage)]
    lines = ["Stage and sleep-device currents in power-down", "",
             "* Each stage on its own sources, its sleep devices out of its path",
             f"Xstages {' '.join(stage_nets)} {sizing.cell}_stages",
             "Vdd vdd 0 {vdd}",
             "Vdrv vdd_drv 0 {vdd}"]
    lines += stage_sources(split)
    lines += ["Vpd pd 0 {vdd}",
              "Rsrc in 0 50",
              "Xlf lx rfout filter_inductor l={lf_value}",
              "Rload rfout 0 50",
              "",
              "* The design as sized, a 0 V source on each sleep device's supply pin",
              f"Xdesign {' '.join(DESIGN_NETS[port] for port in sizing.ports)} {sizing.cell}_sensed",
              "Vdesign_vdd design_vdd 0 {vdd}",
              "Vdesign_drv design_vdd_drv 0 {vdd}",
              "Rdesign_src design_in 0 50",
              "Xdesign_lf design_lx design_rfout filter_inductor l={lf_value}",
              "Rdesign_load design_rfout 0 50",
              "",
              ".options method=gear",
              "",
              ".control",
              "set num_threads=1",
              "op"]
    currents = [(f"pd_{stage.name}_ua", f"-i(v{stage_ports(stage)[0]})") for stage in measured(split)]
    currents += [("pd_vdd_ua", "-i(vdesign_vdd)"), ("pd_vdd_drv_ua", "-i(vdesign_drv)")]

    # A 0 V source shows positive current from its port into the device
    currents += [(sense.figure, f"{'' if sense.side == SUPPLY else '-'}i(v.xdesign.{sense.source})")
                 for sense in senses]
    for name, current in currents:
        lines += [f"let {name} = {current}*1e6", f"print {name}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def take(printed: dict[str, list[float]], name: str, source: str) -> float:
    try:
        # Add zero so that a negated zero prints as 0
        return one_value(printed, name) + 0.0
    except SimulationError as error:
        raise SimulationError(f"{source}: {error}") from None


def measured(split: Split) -> list[Stage]:
    return [stage for stage in split.stages if stage.supplied]


def rf_figures(printed: dict[str, list[float]], split: Split, source: str) -> dict[str, float]:
    """Each supplied stage's power and their sum, the output stage, the rest of vdd_drv and the load; a stage
    without a supply pin has no figure."""
    names = [f"stage_{stage.name}_mw" for stage in measured(split)]
    figures = {name: take(printed, name, source) for name in names}
    figures["stages_total_mw"] = math.fsum(figures.values())
    for name in ("output_stage_mw", "vdd_drv_mw", "load_mw"):
        figures[name] = take(printed, name, source)
    return figures


def group_figure(group: str, side: str) -> str:
    return f"pd_group_{group}_{side}_ua"


def pd_figures(printed: dict[str, list[float]], split: Split, senses: list[Sense], source: str) -> dict[str, float]:
    names = [f"pd_{stage.name}_ua" for stage in measured(split)] + [f"pd_{port}_ua" for port in SUPPLY_PORTS]
    names += [sense.figure for sense in senses]
    figures = {name: take(printed, name, source) for name in names}
    for sense in senses:
        name = group_figure(sense.group, sense.side)
        figures[name] = figures.get(name, 0.0) + figures[sense.figure]
    through_sleep = math.fsum(figures[sense.figure] for sense in senses if sense.side == SUPPLY)
    figures["pd_rest_ua"] = figures["pd_vdd_ua"] + figures["pd_vdd_drv_ua"] - through_sleep
    return figures


def progress(line: str) -> None:
    # Write the line and its newline at once, so that the corners' threads do not interleave them
    sys.stdout.write(line + "\n")
    sys.stdout.flush()


def run_corner(sizing: Sizing, plain_netlist: Path, offchip: Path, name: str, corner: Corner, folder: Path,
               drive: str = SINE_DRIVE, timeout: float = RUN_TIMEOUT_S) -> dict[str, float]:
    """Run the rf and power-down decks at one corner, each in its own folder, and return their figures."""
    split = split_stages(sizing)
    plain_netlist = Path(plain_netlist)
    if not plain_netlist.is_file():
        raise SimulationError(f"{plain_netlist}: netlist not found; run photank size pa first")
    staged = stage_subcircuit(sizing, split)
    check_same_devices(plain_netlist.read_text(), staged, sizing, split)
    senses = sense_pins(sizing, split)
    decks = {"rf": (rf_deck(sizing, split, drive), staged),
             "pd": (pd_deck(sizing, split, senses), staged + sensed_subcircuit(sizing, senses))}
    figures = {}
    for kind, (deck, netlist) in decks.items():
        where = Path(folder) / kind
        where.mkdir(parents=True, exist_ok=True)
        (where / "bench.sp").write_text(deck)
        (where / "netlist.spice").write_text(netlist)
        progress(f"stages: {name}: {kind} deck in {where}")
        printed = run_bench(where / "bench.sp", where / "netlist.spice", offchip, corner, where,
                            params={"vin_amp": VIN_AMP}, timeout=timeout)
        source = f"{kind} deck at {name} ({where / 'run.out'})"
        figures.update(rf_figures(printed, split, source) if kind == "rf"
                       else pd_figures(printed, split, senses, source))
    return figures


def run(build: Path, corners: list[tuple[str, Corner]], workers: int = 3,
        timeout: float = RUN_TIMEOUT_S) -> tuple[Split, list[Sense], dict[str, dict[str, float]]]:
    """Run every corner, at most workers at a time, and write stages.md into the build folder."""
    if workers < 1:
        raise ValueError(f"workers must be at least 1, not {workers}")
    if not corners:
        raise ValueError("no corner to run")
    build = Path(build)
    sizing_path = build / "sizing.json"
    if not sizing_path.is_file():
        raise SimulationError(f"{sizing_path}: sizing file not found; run photank size pa first")
    sizing = load_sizing(sizing_path)
    split = split_stages(sizing)
    senses = sense_pins(sizing, split)
    plain, offchip = build / f"{sizing.cell}.spice", build / "offchip.spice"
    for path in (plain, offchip):
        if not path.is_file():
            raise SimulationError(f"{path}: netlist not found; run photank size pa first")
    check_same_devices(plain.read_text(), stage_subcircuit(sizing, split), sizing, split)
    progress(f"stages: {len(split.stages)} predriver stages: {', '.join(stage.name for stage in split.stages)}")
    for stage in split.stages:
        if not stage.supplied:
            progress(f"stages: stage_{stage.name}_mw and pd_{stage.name}_ua not measured, because stage "
                     f"{stage.name} has no pin on its own supply; its current shows in the rest of vdd_drv")

    results, failures = {}, []
    with ThreadPoolExecutor(max_workers=min(workers, len(corners))) as pool:
        futures = [(name, pool.submit(run_corner, sizing, plain, offchip, name, corner, build / "stages" / name,
                                      timeout=timeout)) for name, corner in corners]
        for name, future in futures:
            try:
                results[name] = future.result()
            except (SimulationError, ValueError, OSError) as error:
                failures.append(f"{name}: {error}")
                continue
            progress(f"stages: {name} done")
    if failures:
        raise SimulationError("the stage bench failed at " + "; ".join(failures))
    (build / "stages.md").write_text(report(sizing, sizing_path, split, senses, results))
    return split, senses, results


def moved_pins(sizing: Sizing, split: Split, stage: Stage) -> tuple[int, int]:
    """How many of a stage's sources and drains sit on supply-side and on ground-side rails."""
    pins = [device.pins[pin] for device in sizing.devices if device.name in stage.devices for pin in CHANNEL]
    sides = [split.rails[net] for net in pins if net in split.rails]
    return sides.count(SUPPLY), sides.count(GROUND)


def group_order(sense: Sense, split: Split) -> tuple:
    """The output stage first, then groups by their first stage from the input, then the others by name."""
    if sense.stages == (OUTPUT_STAGE,):
        return (0, 0, sense.group)
    order = [stage.name for stage in split.stages]
    if sense.stages:
        return (1, order.index(sense.stages[0]), sense.group)
    return (2, 0, sense.group)


def table(header: list[str], rows: list[list[str]]) -> list[str]:
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    return lines + ["| " + " | ".join(row) + " |" for row in rows]


def stage_cell(figures: dict[str, float], stage: Stage, name: str, form: str) -> str:
    return format(figures[name], form) if stage.supplied else "not measured"


def report(sizing: Sizing, sizing_path: Path, split: Split, senses: list[Sense],
           results: dict[str, dict[str, float]]) -> str:
    corners = list(results)
    lines = [f"# Stage power of {sizing.cell}", "",
             f"Written by `photank stages pa` from {sizing_path}. Each predriver stage runs on its own supply and "
             "ground sources: the source or drain of each of its devices that sat on a rail net (a supply port, a "
             "virtual rail or a sleep stack's inner net) is moved to the stage's own port. Sleep devices, "
             "capacitors and resistors keep their nets, so the virtual rails keep their decoupling but carry no "
             "stage current, and no stage sees its sleep devices' drop.", "",
             "## Stages", ""]
    rows = [[stage.name, stage.output, ", ".join(stage.devices), *map(str, moved_pins(sizing, split, stage))]
            for stage in split.stages]
    rows.append([split.output.name, split.output.output, ", ".join(split.output.devices), "on vdd", "on vss"])
    lines += table(["stage", "output net", "devices", "pins on its supply", "pins on its ground"], rows)
    rails = [f"{net} ({split.rails[net]})" for net in sorted(split.rails) if net not in PORT_RAILS]
    lines += ["", f"Rail nets besides the supply ports: {', '.join(rails) or 'none'}.", "",
              "A stage with no pin on its own supply, such as a bias device fed through resistors, draws no current "
              "from its own supply. Its power and its power-down current are not measured, and its current shows in "
              "the rest of vdd_drv.",
              "", "## Power in mW", "",
              f"Mean over the last {PERIODS} periods of a 10 ns run from the operating point, pd low, a "
              f"{VIN_AMP:g} V sine at {FREQUENCY / 1e9:g} GHz through 50 ohm on `in`, 50 ohm load.", ""]
    rows = [[stage.name] + [stage_cell(results[corner], stage, f"stage_{stage.name}_mw", ".3f") for corner in corners]
            for stage in split.stages]
    totals = [("predriver stages, sum", "stages_total_mw"), ("output stage (vdd)", "output_stage_mw"),
              ("rest of vdd_drv", "vdd_drv_mw"), ("load", "load_mw")]
    rows += [[f"**{label}**"] + [f"{results[corner][key]:.3f}" for corner in corners] for label, key in totals]
    lines += table(["stage", *corners], rows)
    lines += ["", "The rest of vdd_drv feeds the sleep devices, clamps, bulks, the power-down inverter and the bias.",
              "", "## Power-down currents in uA", "",
              "Operating point with pd high, `in` held at 0 V through 50 ohm, every source at the corner supply.", "",
              "Stage sources: with each stage on its own sources, no sleep device sits in any stage's path, so "
              "these are the currents that the stages draw with nothing cut off, a clamp that holds a stage's "
              "output then fighting the stage. They are not the design's power-down current, which the second "
              "table gives.", ""]
    rows = [[stage.name] + [stage_cell(results[corner], stage, f"pd_{stage.name}_ua", ".4g") for corner in corners]
            for stage in split.stages]
    lines += table(["stage", *corners], rows)
    lines += ["", "The design as sized, with a 0 V source on each sleep device's source or drain pin on a supply "
              "port. A group is named by the stages on the rails or nets that its sleep devices hold; supply-side "
              "pins carry the current from vdd and vdd_drv into the group, ground-side pins its current into vss. "
              "A path through a clamp and a footer shows on both.", ""]
    rows = [[f"{port} port"] + [f"{results[corner][f'pd_{port}_ua']:.4g}" for corner in corners]
            for port in SUPPLY_PORTS]
    groups = []
    for sense in sorted(senses, key=lambda sense: group_order(sense, split)):
        if sense.group not in groups:
            groups.append(sense.group)
    for group in groups:
        for side in (SUPPLY, GROUND):
            members = [sense for sense in senses if sense.group == group and sense.side == side]
            if members:
                label = f"{group} {side} ({', '.join(f'{sense.device}.{sense.pin}' for sense in members)})"
                rows.append([label] + [f"{results[corner][group_figure(group, side)]:.4g}" for corner in corners])
    rows.append(["vdd and vdd_drv less the supply-side sleep pins"]
                + [f"{results[corner]['pd_rest_ua']:.4g}" for corner in corners])
    lines += table(["current", *corners], rows)
    return "\n".join(lines) + "\n"
