"""Output-stage loss breakdown"""

import argparse
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from photank import measure, spice, waveform
from photank.sim import SimulationError, parse_figures
from photank.soa import base_net
from photank.waveform import TIME, MeasureError

CELL = "pa_vmcd"
INSTANCE = "xdut"
NETLIST_FILE = "loss_netlist.spice"
SUMS_FILE = "loss_sums.sp"
WAVE_FILE = "loss_wave.txt"
INDUCTOR_FILE = "loss_inductor.txt"
INDUCTOR_FIGURE = "lf_resistance_ohm"

# Largest difference allowed between the parts' sum and the output stage's supply power
SUM_LIMIT_PCT = 1.0

# A switch is fully on while its gate drive is within this fraction of VDD of its highest drive in the record
ON_FRACTION = 0.1

# The drain moves between the rails while it is between these fractions of VDD
DRAIN_BAND = (0.1, 0.9)

# Terms in one let; longer sums are split into parts
TERMS_PER_LINE = 16

# The loss bench instantiates the cell as Xdut with each port on the net of its name, and vss on ground
GROUNDED_PORTS = ("vss",)

# Drain-source voltage below which a finger's channel current loses its sign; the current there is far below 1 nA
SIGN_FLOOR_V = 1e-9

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
CAPACITOR_MODEL = "cap_cmim"
WIRING_NETS = ("vdd", "drain", "foot", "lx", "rfout")

# Magic writes widths to 10 nm, so each finger may differ from the schematic by half of that
WIDTH_TOLERANCE_M = 5e-9


class LossError(Exception):
    pass


@dataclass(frozen=True)
class Switch:
    name: str
    model: str
    gate: str
    drain: str
    source: str
    bulk: str


SWITCHES = (
    Switch("mp", "sg13_lv_pmos", "gate_p", "drain", "vdd", "vdd"),
    Switch("mn", "sg13_lv_nmos", "gate_n", "drain", "foot", "vss"),
    Switch("mf", "sg13_lv_nmos", "pdb", "foot", "vss", "vss"),
    Switch("mu", "sg13_lv_pmos", "pdb", "drain", "vdd", "vdd"),
)
CHANNELS = ("mp", "mn", "mf")

# Capacitors of the network, by the net of the terminal that gets the probe and the other terminal's net
CAPACITORS = (("cs", "drain", "lx"), ("cp", "rfout", "vss"))


# Netlist

@dataclass
class Probe:
    label: str
    position: int
    probed: str
    other: str
    gate: str = ""
    model: str = ""
    width: float = 0.0

    @property
    def name(self):
        return self.label.lower()

    @property
    def source(self):
        return f"vloss_{self.name}"

    @property
    def node(self):
        return f"loss_{self.name}"

    @property
    def channel(self):
        """The channel current of the kit's device inside the finger, as a magnitude."""
        return f"@n.{INSTANCE}.{self.name}.n{self.model}[ids]"


@dataclass
class Found:
    switches: dict = field(default_factory=dict)
    capacitors: dict = field(default_factory=dict)
    wires: list = field(default_factory=list)


def read_text(path):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise LossError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LossError(f"{path}: cannot read: {error}") from None


def cell_cards(text, path):
    """Logical cards of the netlist, and the indices of the cell's .subckt and .ends cards among them."""
    try:
        cards = spice.logical_lines(text)
    except spice.SpiceError as error:
        raise LossError(f"{path}: {error}") from None
    words = [line.lower().split() for _, line in cards]
    start = [index for index, tokens in enumerate(words) if tokens[:2] == [".subckt", CELL]]
    if len(start) != 1:
        raise LossError(f"{path}: {len(start)} definitions of .subckt {CELL}, not one")
    end = next((index for index in range(start[0] + 1, len(cards)) if words[index][0] == ".ends"), None)
    if end is None:
        raise LossError(f"{path}: .subckt {CELL} has no .ends")
    return cards, start[0], end


def mos_width(instance, path):
    try:
        width = spice.parse_number(instance.params.get("w", ""))
        multiplier = spice.parse_number(instance.params.get("m", "1"))
    except spice.SpiceError as error:
        raise LossError(f"{path}: line {instance.line}: {instance.label}: {error}") from None
    return width * multiplier


def match_switch(instance):
    """The switch whose model, gate, bulk and channel nets the device has, and the card position of its
    drain-side terminal."""
    if instance.cell not in MOS_MODELS or len(instance.nodes) != 4:
        return None, None
    drain, gate, source, bulk = (base_net(node) for node in instance.nodes)
    for switch in SWITCHES:
        if (instance.cell, gate, bulk) != (switch.model, switch.gate, switch.bulk):
            continue
        if (drain, source) == (switch.drain, switch.source):
            return switch, 1
        if (drain, source) == (switch.source, switch.drain):
            return switch, 3
    return None, None


def wire(tokens, number, path):
    """A resistor of the output stage's wiring as (node, node, ohm), or None for any other resistor."""
    if len(tokens) < 4:
        raise LossError(f"{path}: line {number}: resistor {tokens[0]} has no value")
    first, second = (node.lower() for node in tokens[1:3])
    if base_net(first) not in WIRING_NETS or base_net(first) != base_net(second):
        return None
    value = tokens[3].split("=", 1)[1] if tokens[3].lower().startswith("r=") else tokens[3]
    try:
        ohm = spice.parse_number(value)
    except spice.SpiceError as error:
        raise LossError(f"{path}: line {number}: resistor {tokens[0]}: {error}") from None
    if not ohm > 0:
        raise LossError(f"{path}: line {number}: resistor {tokens[0]} of {ohm:g} ohm")
    return first, second, ohm


def find_parts(text, path):
    """The fingers of MP, MN, MF and MU, Cs, Cp and the output stage's wiring resistors in the cell."""
    cards, start, end = cell_cards(text, path)
    found = Found({switch.name: [] for switch in SWITCHES}, {name: [] for name, _, _ in CAPACITORS})
    for number, line in cards[start + 1:end]:
        tokens = line.split()
        kind = tokens[0][0].lower()
        if kind == "r":
            resistor = wire(tokens, number, path)
            if resistor is not None:
                found.wires.append(resistor)
            continue
        if kind != "x":
            continue
        try:
            instance = spice.instance_card(number, line)
        except spice.SpiceError as error:
            raise LossError(f"{path}: {error}") from None

        switch, position = match_switch(instance)
        if switch is not None:
            probed, other = instance.nodes[position - 1], instance.nodes[3 - position]
            found.switches[switch.name].append(Probe(instance.label, position, probed, other, instance.nodes[1],
                                                     instance.cell, mos_width(instance, path)))
        elif instance.cell == CAPACITOR_MODEL and len(instance.nodes) == 2:
            nets = [base_net(node) for node in instance.nodes]
            for name, probed, other in CAPACITORS:
                if sorted(nets) == sorted((probed, other)):
                    index = nets.index(probed)
                    found.capacitors[name].append(
                        Probe(instance.label, 1 + index, instance.nodes[index], instance.nodes[1 - index]))

    # Refuse a netlist where a switch or a capacitor of the network cannot be found
    missing = [name.upper() for name, probes in found.switches.items() if not probes]
    missing += [f"{name.capitalize()} ({len(probes)} found)" for name, probes in found.capacitors.items()
                if len(probes) != 1]
    if missing:
        raise LossError(f"{path}: cannot find {', '.join(missing)} of the output stage in .subckt {CELL}"
                        " by model, gate, drain, source and bulk nets")
    return found, cards, start, end


def check_widths(found, schematic_path):
    """Hold each switch's total finger width to the schematic's, so that a finger on a stray net is caught."""
    wanted, _, _, _ = find_parts(read_text(schematic_path), schematic_path)
    for switch in SWITCHES:
        have = sum(probe.width for probe in found.switches[switch.name])
        want = sum(probe.width for probe in wanted.switches[switch.name])
        if abs(have - want) > WIDTH_TOLERANCE_M * len(found.switches[switch.name]):
            raise LossError(f"{switch.name.upper()}: fingers of {1e6 * have:.6g} um in all against"
                            f" {1e6 * want:.6g} um in {schematic_path}; a finger is missing or misread")


def summed(name, terms):
    """The let commands that put the sum of the terms on name, split into parts of at most TERMS_PER_LINE terms."""
    if len(terms) <= TERMS_PER_LINE:
        return [f"let {name} = {'+'.join(terms)}"]
    lines, parts = [], []
    for index in range(0, len(terms), TERMS_PER_LINE):
        part = f"{name}_{index // TERMS_PER_LINE + 1}"
        lines.append(f"let {part} = {'+'.join(terms[index:index + TERMS_PER_LINE])}")
        parts.append(part)
    return lines + [f"let {name} = {'+'.join(parts)}"]


def source_node(switch, probe):
    return probe.other if base_net(probe.other) == switch.source else probe.probed


def channel_script(found, ports):
    """ngspice commands that sum the probed currents and powers after the run into the vectors the loss bench
    records."""
    def voltage(net):
        # Name a port by the bench's net on it, and an inner net by its path under the instance
        if net in ports:
            return "0" if net in GROUNDED_PORTS else f"v({net})"
        return f"v({INSTANCE}.{net})"

    def current(probe):
        return f"i(v.{INSTANCE}.{probe.source})"

    lines = [f"{CELL} loss sums, written by photank.loss", ".control"]
    for switch in SWITCHES:
        probes = found.switches[switch.name]
        for probe in probes:
            lines.append(f"let loss_vds_{probe.name} = {voltage(probe.probed)}-{voltage(probe.other)}")
        lines += summed(f"loss_p_{switch.name}", [f"loss_vds_{probe.name}*{current(probe)}" for probe in probes])
        if switch.name not in CHANNELS:
            continue

        # Give the kit's ids, a magnitude, the sign of the finger's drain-source voltage
        lines += summed(f"loss_ich_{switch.name}", [f"{probe.channel}*loss_vds_{probe.name}/(abs(loss_vds_{probe.name})"
                                                    f"+{SIGN_FLOOR_V:g})" for probe in probes])
        lines += summed(f"loss_pch_{switch.name}", [f"{probe.channel}*abs(loss_vds_{probe.name})" for probe in probes])

        # Average the gate drive over the fingers, positive where the switch is on
        drives = [f"{voltage(probe.gate)}-{voltage(source_node(switch, probe))}" for probe in probes]
        lines += summed(f"loss_drive_{switch.name}_sum", drives)
        sign = "-" if switch.model == "sg13_lv_pmos" else ""
        lines.append(f"let loss_drive_{switch.name} = {sign}loss_drive_{switch.name}_sum/{len(probes)}")

    lines += summed("loss_drain_sum", [voltage(probe.probed) for probe in found.switches["mn"]])
    lines.append(f"let loss_v_drain = loss_drain_sum/{len(found.switches['mn'])}")

    for name, _, _ in CAPACITORS:
        probe = found.capacitors[name][0]
        lines.append(f"let loss_p_{name} = ({voltage(probe.probed)}-{voltage(probe.other)})*{current(probe)}")

    # Take the power the output stage's currents deliver into the vss wiring at MF's sources and Cp's lower plate
    into_vss = [f"{voltage(probe.other)}*{current(probe)}" for probe in found.switches["mf"]]
    into_vss.append(f"{voltage(found.capacitors['cp'][0].other)}*{current(found.capacitors['cp'][0])}")
    lines += summed("loss_p_vss", into_vss)

    # Keep a vector of zeros as long as the run where there is no wire, as on the schematic
    wires = [f"({voltage(first)}-{voltage(second)})^2*{1.0 / ohm:.12g}" for first, second, ohm in found.wires]
    lines += summed("loss_p_wire", wires or [f"0*{voltage(found.switches['mn'][0].probed)}"])
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def instrument(text, path, schematic=None):
    """The netlist with a 0 V source in series with the drain side of each finger of MP, MN, MF and MU and with
    Cs and Cp, and with saves of the switches' channel currents; the script that sums them after the run; and
    what was found."""
    found, cards, start, end = find_parts(text, path)
    if schematic is not None:
        check_widths(found, schematic)

    # Refuse a netlist that already uses a probe's names
    names = {token.lower() for _, line in cards for token in line.split() if "=" not in token}
    probes = [probe for probes in found.switches.values() for probe in probes]
    probes += [probes[0] for probes in found.capacitors.values()]
    for probe in probes:
        for name in (probe.node, probe.source):
            if name in names:
                raise LossError(f"{path}: {name} already exists, so the probe of {probe.label} cannot be named")
    changed = {probe.label: probe for probe in probes}

    lines = [f"* {CELL} with the loss probes of photank.loss"]
    for index, (_, line) in enumerate(cards):
        tokens = line.split()
        if start < index < end and tokens[0] in changed:
            probe = changed[tokens[0]]
            tokens[probe.position] = probe.node
            lines += [" ".join(tokens), f"{probe.source} {probe.probed} {probe.node} 0"]
        else:
            lines.append(line)

    # Save the channel currents with every node, since a save list otherwise holds only what it names
    lines.append(".save all")
    lines += [f".save {probe.channel}" for name in CHANNELS for probe in found.switches[name]]
    ports = [token.lower() for token in cards[start][1].split()[2:] if "=" not in token]
    return "\n".join(lines) + "\n", channel_script(found, ports), found


def instrument_files(netlist, folder, schematic=None):
    """Write the instrumented netlist and the sums script into folder; return the netlist's path and what was
    found."""
    netlist = Path(netlist)
    text, script, found = instrument(read_text(netlist), netlist, schematic)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Remove an earlier run's records, which a run that fails to write its own would leave to be measured
    for name in (WAVE_FILE, INDUCTOR_FILE):
        (folder / name).unlink(missing_ok=True)
    (folder / NETLIST_FILE).write_text(text)
    (folder / SUMS_FILE).write_text(script)
    return folder / NETLIST_FILE, found


# Record

LOAD_VOLTAGE = "v(rfout)"
LOAD_CURRENT = "i(vload)"
LX_VOLTAGE = "v(lx)"
LF_CURRENT = "i(vlf)"
STAGE_VOLTAGE = "v(vdd)"
STAGE_CURRENT = "i(vdd)"


def node(name):
    return f"loss_{name}"


COLUMNS = (TIME, LOAD_VOLTAGE, LOAD_CURRENT, LX_VOLTAGE, LF_CURRENT, STAGE_VOLTAGE, STAGE_CURRENT,
           *(node(f"{kind}_{name}") for name in CHANNELS for kind in ("p", "drive", "ich", "pch")),
           *(node(name) for name in ("p_mu", "p_cs", "p_cp", "p_vss", "p_wire", "v_drain")))

# Parts that add up to the output stage's supply power, in the order printed
PARTS = ("load_fundamental", "load_harmonics", "conduction_mp", "conduction_mn", "conduction_mf", "drain_switching",
         "shoot_through", "coupling", "lf_resistance", "wiring", "network_rest")


def mean(native, values):
    time = native[TIME]
    return float(np.trapezoid(values, time) / (time[-1] - time[0]))


def breakdown(native, frequency, lf_ohm, on_fraction=ON_FRACTION):
    """The output stage's supply power and its parts in W over the record's whole periods."""
    time = native[TIME]
    vdd = mean(native, native[STAGE_VOLTAGE])
    if not vdd > 0:
        raise MeasureError(f"{STAGE_VOLTAGE} averages {vdd:.6g} V, not positive")
    figures = {"supply": -mean(native, native[STAGE_VOLTAGE] * native[STAGE_CURRENT])}

    # Split the load power into the fundamental by quadrature and the rest
    voltage = measure.quadrature_phasor(time, native[LOAD_VOLTAGE], frequency)
    current = measure.quadrature_phasor(time, native[LOAD_CURRENT], frequency)
    figures["load_fundamental"] = 0.5 * (voltage * current.conjugate()).real
    figures["load_harmonics"] = mean(native, native[LOAD_VOLTAGE] * native[LOAD_CURRENT]) - figures["load_fundamental"]

    # Take the shoot-through as the smaller of MP's channel current into the drain and MN's out of it
    conducted = {"mp": -native[node("ich_mp")], "mn": native[node("ich_mn")], "mf": native[node("ich_mf")]}
    through = np.maximum(0.0, np.minimum(conducted["mp"], conducted["mn"]))

    drain = native[node("v_drain")]
    low, high = (fraction * vdd for fraction in DRAIN_BAND)
    falling = (np.gradient(drain, time) < 0) & (drain > low) & (drain < high)
    shoot = np.zeros_like(time)
    switching = np.zeros_like(time)
    coupling = np.zeros_like(time)
    for name in CHANNELS:
        # Charge each switch's channel with the shoot-through's share of its current
        power = native[node(f"pch_{name}")]
        positive = conducted[name] > 0
        share = np.where(positive, np.clip(through / np.where(positive, conducted[name], 1.0), 0.0, 1.0), 0.0)
        shoot += share * power

        # Split the rest by whether the gate is fully on
        drive = native[node(f"drive_{name}")]
        on = drive >= float(drive.max()) - on_fraction * vdd
        rest = (1.0 - share) * power
        figures[f"conduction_{name}"] = mean(native, rest * on)
        if name == "mn":
            figures["conduction_mn_drain_falling"] = mean(native, rest * (on & falling))
        switching += rest * ~on
        coupling += native[node(f"p_{name}")] - power
    figures["drain_switching"] = mean(native, switching)
    figures["shoot_through"] = mean(native, shoot)
    figures["coupling"] = mean(native, coupling)

    figures["lf_resistance"] = lf_ohm * mean(native, native[LF_CURRENT] ** 2)
    figures["wiring"] = mean(native, native[node("p_wire")] + native[node("p_vss")])
    figures["network_rest"] = mean(native, native[node("p_mu")] + native[node("p_cs")] + native[node("p_cp")])
    return figures


def read_inductor(path):
    text = read_text(path)
    try:
        figures = parse_figures(text, str(path))
    except SimulationError as error:
        raise LossError(str(error)) from None
    values = figures.get(INDUCTOR_FIGURE, [])
    if len(values) != 1 or not values[0] > 0:
        raise LossError(f"{path}: needs one positive {INDUCTOR_FIGURE}, found {values}")
    return values[0]


def measure_loss(folder, frequency=2.4e9, periods=measure.DEFAULT_PERIODS, limit_pct=SUM_LIMIT_PCT):
    """Figures in mW and the sum's error in percent; fails where the parts miss the supply power by more
    than limit_pct."""
    folder = Path(folder)
    lf_ohm = read_inductor(folder / INDUCTOR_FILE)
    record = waveform.read_waveforms(folder / WAVE_FILE, COLUMNS)
    window = measure.check_window(record, frequency, periods)
    samples = measure.resample(record, window)
    mismatch = measure.check_periodic(record.path, samples[LOAD_VOLTAGE], window)
    native = measure.native_window(record, window)
    watts = breakdown(native, frequency, lf_ohm)
    if not watts["supply"] > 0:
        raise MeasureError(f"{record.path}: output-stage supply power is {watts['supply']:.6g} W, not positive")

    total = math.fsum(watts[name] for name in PARTS)
    error = 100.0 * (total - watts["supply"]) / watts["supply"]
    figures = {f"loss_{name}_mw": 1e3 * value for name, value in watts.items()}
    figures["loss_parts_sum_mw"] = 1e3 * total
    figures["loss_sum_error_pct"] = error
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise MeasureError(f"{record.path}: figures not finite: {', '.join(bad)}")
    print(f"loss measure: {record.path}: {window.periods} periods, load voltage periods differ by"
          f" {100 * mismatch:.3g} % of peak", file=sys.stderr)
    return figures, abs(error) <= limit_pct


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m photank.loss",
                                     description="Instrument pa_vmcd for the loss bench, or measure its record.")
    commands = parser.add_subparsers(dest="command", required=True)
    probe_command = commands.add_parser(
        "instrument", help=f"write {NETLIST_FILE} and {SUMS_FILE} with the probes the loss bench records")
    probe_command.add_argument("netlist", help="schematic or extracted netlist of pa_vmcd")
    probe_command.add_argument("--out", default=".", help="folder to write into (default the current one)")
    probe_command.add_argument("--schematic", help="schematic netlist whose switch widths the fingers must match")
    measure_command = commands.add_parser(
        "measure", help=f"print the output stage's loss breakdown in mW from {WAVE_FILE} and {INDUCTOR_FILE}")
    measure_command.add_argument("--folder", help="folder of the loss bench's files (default $SIGNOFF_DIR, else"
                                                  " the current one)")
    measure_command.add_argument("--frequency", type=float, default=2.4e9, help="carrier in Hz")
    measure_command.add_argument("--periods", type=int, default=measure.DEFAULT_PERIODS,
                                 help="whole periods at the end of the record to measure")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "instrument":
            path, found = instrument_files(arguments.netlist, arguments.out, arguments.schematic)
            counts = ", ".join(f"{name.upper()} {len(probes)}" for name, probes in found.switches.items())
            print(f"loss instrument: {path}: fingers {counts}, {len(found.wires)} wiring resistors")
            return 0
        folder = arguments.folder or os.environ.get("SIGNOFF_DIR") or "."
        figures, within = measure_loss(folder, arguments.frequency, arguments.periods)
    except (LossError, MeasureError) as error:
        print(f"loss {arguments.command}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if not within:
        print(f"loss measure: the parts sum to {figures['loss_parts_sum_mw']:.6g} mW against the output stage's"
              f" supply power of {figures['loss_supply_mw']:.6g} mW, {figures['loss_sum_error_pct']:+.3g} %,"
              f" outside the {SUM_LIMIT_PCT:g} % limit", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
