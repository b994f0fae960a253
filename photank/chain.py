"""Oscillator into PA chain bench"""

import argparse
import math
import os
import resource
import shutil
import sys
from pathlib import Path

import numpy as np

from photank import measure, sim, waveform
from photank.waveform import TIME, MeasureError

ROOT = Path(__file__).resolve().parent.parent

# Run 200 ns and keep the whole periods of the last 40 ns. The oscillator starts with its bias up, but at
# ss_1v08_125c_capwcs the PA's gate bias relaxes slowly: the kept periods pass the 2 % test from 160 ns on, and
# output power still falls by about 0.03 dB every 20 ns at 200 ns. At tt_1v20_27c output power holds within
# 0.02 dB from 80 ns on, so that corner runs 100 ns.
RUN_NS = 200.0
SHORT_RUNS_NS = {"tt_1v20_27c": 100.0}
KEEP_NS = 40.0
STEP_PS = 5.0

# Start the record this much before the kept window, because ngspice saves from the first internal step after
# the start, up to a step late
RECORD_MARGIN_NS = 1.0

TEMPLATE = ROOT / "benches" / "pa_chain.sp"
OSCILLATOR = ROOT / "build" / "vco" / "vco_lc.spice"
OSCILLATOR_OFFCHIP = ROOT / "build" / "vco" / "offchip.spice"
TANK_INDUCTOR = ROOT / "models" / "tank_inductor.spice"
FILTER_INDUCTOR = ROOT / "models" / "filter_inductor.spice"
PA_OFFCHIP = ROOT / "build" / "pa" / "offchip.spice"
INCLUDED = (OSCILLATOR, OSCILLATOR_OFFCHIP, TANK_INDUCTOR, FILTER_INDUCTOR, PA_OFFCHIP)

DECK_FILE = "run.sp"
LOG_FILE = "run.out"
WAVE_FILE = "chain_wave.txt"
OUTP = "v(outp)"
COLUMNS = measure.RF_COLUMNS + (OUTP,)
LOAD_OHM = 50.0
TIMEOUT_S = 3600.0
LENGTH_FIGURES = ("frequency_ghz", "pout_dbm", "drain_efficiency_pct", "overall_efficiency_pct", "hd3_dbc",
                  "gate_duty_pct", "outp_hd2_ratio")


class ChainError(Exception):
    pass


# Deck

def deck_params(run_ns=RUN_NS, keep_ns=KEEP_NS, step_ps=STEP_PS, record_from_ns=None):
    """The template's parameters; the record starts at the kept window unless record_from_ns says earlier."""
    for name, value in (("run length", run_ns), ("kept window", keep_ns), ("step", step_ps)):
        if not (math.isfinite(value) and value > 0):
            raise ChainError(f"{name} {value} is not positive")
    if keep_ns > run_ns:
        raise ChainError(f"kept window of {keep_ns:g} ns is longer than the run of {run_ns:g} ns")
    start_ns = run_ns - keep_ns - RECORD_MARGIN_NS
    if record_from_ns is not None:
        start_ns = min(record_from_ns, start_ns)
    return {"chain_stop": run_ns * 1e-9, "chain_step": step_ps * 1e-12, "chain_start": max(start_ns, 0.0) * 1e-9}


def header_includes(text):
    """Resolved paths of the files that a header already includes."""
    paths = set()
    for line in text.splitlines():
        words = line.split(None, 1)
        if len(words) == 2 and words[0].lower() == ".include":
            paths.add(Path(words[1].strip().strip("\"'")).resolve())
    return paths


def read_file(path, what):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise ChainError(f"{what} {path} not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ChainError(f"{what} {path} cannot be read: {error}") from None


def write_deck(folder, header, netlist, params, included=None, template=None):
    """Write the run's deck: the template's title, signoff's header, the files the header lacks, the PA netlist,
    the run's parameters and the template's body."""
    included = INCLUDED if included is None else included
    template = TEMPLATE if template is None else template
    header_text = read_file(header, "header")
    read_file(netlist, "PA netlist")
    missing = [str(path) for path in included if not Path(path).is_file()]
    if missing:
        raise ChainError(f"file not found: {', '.join(missing)}; the chain bench includes it")
    title, _, body = read_file(template, "bench template").partition("\n")

    # Include each file once, because the header carries signoff's [spice] include already
    present = header_includes(header_text)
    paths = [Path(path).resolve() for path in included if Path(path).resolve() not in present]
    paths.append(Path(netlist).resolve())
    lines = [title, header_text.rstrip("\n")]
    lines += [f".include \"{path}\"" for path in paths]
    lines += [f".param {name}={value:g}" for name, value in params.items()]
    deck = Path(folder) / DECK_FILE
    deck.write_text("\n".join(lines) + "\n" + body)
    return deck


def run_ngspice(folder, timeout=TIMEOUT_S):
    """Run the deck in its folder with the kit's spiceinit and return ngspice's CPU time in seconds."""
    if shutil.which("ngspice") is None:
        raise ChainError("ngspice is not on PATH")
    folder = Path(folder)
    try:
        shutil.copy(sim.kit_models() / ".spiceinit", folder / ".spiceinit")
    except (sim.SimulationError, OSError) as error:
        raise ChainError(f"cannot copy the kit's .spiceinit: {error}") from None
    environment = {**os.environ, "PDK": "ihp-sg13g2"}
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = sim.run_command(["ngspice", "-b", DECK_FILE], folder, environment, timeout,
                                 f"ngspice on {folder / DECK_FILE}")
    except sim.SimulationError as error:
        raise ChainError(str(error)) from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / LOG_FILE).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ChainError(f"ngspice failed with exit code {result.returncode}; see {folder / LOG_FILE}")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


# Measurement

def carrier(record, keep_s):
    """Frequency from the rising crossings of the load voltage through its mean over the kept window, and the
    whole periods of that frequency that fit in the window."""
    time = record.columns[TIME]
    voltage = record.columns[measure.LOAD_VOLTAGE]
    end = float(time[-1])
    start = end - keep_s
    median = float(np.median(np.diff(time)))
    if float(time[0]) - start > measure.WINDOW_TOLERANCE * median:
        raise MeasureError(f"{record.path}: record of {1e9 * (end - time[0]):.6g} ns is shorter than the kept"
                           f" window of {1e9 * keep_s:.6g} ns")

    # Cut the window on the record's own points
    inside = time > start
    cut_time = np.concatenate(([start], time[inside]))
    cut_voltage = np.concatenate((np.interp([start], time, voltage), voltage[inside]))
    mean = float(np.trapezoid(cut_voltage, cut_time)) / keep_s
    rises, _ = waveform.crossings(cut_time, cut_voltage, mean)
    if rises.size < 3:
        raise MeasureError(f"{record.path}: {measure.LOAD_VOLTAGE} rises through its mean {mean:.4g} V"
                           f" {rises.size} times in the kept {1e9 * keep_s:.6g} ns; no carrier")

    # Refuse a load voltage that crosses its mean more than once a period or changes its frequency
    period = float(rises[-1] - rises[0]) / (rises.size - 1)
    gaps = np.diff(rises)
    bad = np.nonzero(np.abs(gaps - period) > measure.EDGE_SPACING_TOLERANCE * period)[0]
    if bad.size:
        k = int(bad[0])
        raise MeasureError(f"{record.path}: rising crossings of {measure.LOAD_VOLTAGE} through its mean at"
                           f" {1e9 * rises[k]:.6g} and {1e9 * rises[k + 1]:.6g} ns are {gaps[k] / period:.3g}"
                           " mean periods apart; the load voltage has no steady carrier")
    frequency = 1.0 / period
    periods = int(math.floor(keep_s * frequency))
    return frequency, periods


def check_length(record, run_s):
    time = record.columns[TIME]
    median = float(np.median(np.diff(time)))
    if float(time[-1]) < run_s - 0.5 * median:
        raise MeasureError(f"{record.path}: record ends at {1e9 * time[-1]:.6g} ns, short of the run's"
                           f" {1e9 * run_s:.6g} ns; the simulation stopped early")


def harmonic_ratio(record, frequency, periods, column, harmonic=2):
    """Amplitude of a harmonic of one column over its fundamental, over the same whole periods."""
    window = measure.check_window(record, frequency, periods)
    samples = measure.resample(record, window)
    amplitudes, _ = measure.harmonic_powers(samples[column], periods, 1.0)
    if amplitudes[1] == 0.0:
        raise MeasureError(f"{record.path}: {column} has no fundamental at {frequency / 1e9:.6g} GHz")
    return float(amplitudes[harmonic] / amplitudes[1])


def chain_figures(path, keep_ns=KEEP_NS, run_ns=None):
    """The rf bench's figures at the oscillator's own frequency, with that frequency and the second harmonic of
    v(outp)."""
    record = measure.read_waveforms(path, COLUMNS)
    if run_ns is not None:
        check_length(record, run_ns * 1e-9)
    frequency, periods = carrier(record, keep_ns * 1e-9)
    print(f"chain: {record.path}: carrier {frequency / 1e9:.6g} GHz, {periods} whole periods in the kept"
          f" {keep_ns:g} ns", file=sys.stderr)
    figures = {"frequency_ghz": frequency / 1e9, "kept_periods": float(periods)}
    figures.update(measure.measure_rf(record.path, frequency, LOAD_OHM, periods))
    figures["outp_hd2_ratio"] = harmonic_ratio(record, frequency, periods, OUTP)
    return figures


def cut_record(source, target, length_ns):
    """Copy the rows of a wrdata record up to a time, header included."""
    limit = length_ns * 1e-9 * (1 + 1e-9)
    lines = read_file(source, "record").splitlines()
    kept = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        if fields and float(fields[0]) > limit:
            break
        kept.append(line)
    Path(target).write_text("\n".join(kept) + "\n")
    return Path(target)


def figures_at_lengths(path, lengths_ns, keep_ns=KEEP_NS):
    """Figures of one long record cut at each run length, or the reason there is none."""
    path = Path(path)
    rows = []
    for length in lengths_ns:
        cut = cut_record(path, path.with_name(f"cut_{length:g}ns.txt"), length)
        # Leave the run length unchecked, because the cut ends at the last point before it, up to a step early
        try:
            rows.append((length, chain_figures(cut, keep_ns), ""))
        except MeasureError as error:
            rows.append((length, {}, str(error)))
        cut.unlink()
    return rows


# Runs

def run(header, netlist, folder, run_ns=RUN_NS, keep_ns=KEEP_NS, step_ps=STEP_PS, record_from_ns=None,
        included=None):
    folder = Path(folder)
    if not folder.is_dir():
        raise ChainError(f"run folder {folder} not found")
    params = deck_params(run_ns, keep_ns, step_ps, record_from_ns)
    write_deck(folder, header, netlist, params, included)
    print(f"chain: {run_ns:g} ns at a {step_ps:g} ps step in {folder}", file=sys.stderr)
    seconds = run_ngspice(folder)
    print(f"chain: ngspice took {seconds:.1f} s CPU", file=sys.stderr)
    return chain_figures(folder / WAVE_FILE, keep_ns, run_ns)


def run_outside(netlist, corner, folder, run_ns=RUN_NS, keep_ns=KEEP_NS, step_ps=STEP_PS, record_from_ns=None,
                timeout=TIMEOUT_S):
    """Run the chain bench through photank.sim.run_bench, outside sign-off."""
    post = ["-m", "photank.chain", "measure", "--keep-ns", f"{keep_ns:g}", "--run-ns", f"{run_ns:g}"]
    return sim.run_bench(TEMPLATE, netlist, PA_OFFCHIP, corner, Path(folder),
                         params=deck_params(run_ns, keep_ns, step_ps, record_from_ns), post=post, timeout=timeout,
                         models=[FILTER_INDUCTOR, TANK_INDUCTOR, OSCILLATOR_OFFCHIP, OSCILLATOR])


def run_length(corner):
    """Run length at a corner, named as signoff names it."""
    if not corner:
        raise ChainError("no corner is named; run under signoff, which sets SIGNOFF_CORNER, or give --run-ns")
    return SHORT_RUNS_NS.get(corner, RUN_NS)


def environment_path(given, name):
    if given:
        return given
    value = os.environ.get(name)
    if not value:
        raise ChainError(f"{name} is not set; run under signoff or give the path")
    return value


def parse_lengths(text):
    try:
        lengths = [float(word) for word in text.split(",")]
    except ValueError:
        raise ChainError(f"run lengths {text!r} are not numbers with commas between them") from None
    if not all(math.isfinite(length) and length > 0 for length in lengths):
        raise ChainError(f"run lengths {text!r} are not all positive")
    return lengths


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def print_lengths(rows):
    print("| run ns | " + " | ".join(LENGTH_FIGURES) + " |")
    print("|---" * (len(LENGTH_FIGURES) + 1) + "|")
    for length, figures, reason in rows:
        cells = [f"{figures[name]:.4g}" for name in LENGTH_FIGURES] if figures else [f"no figure: {reason}"]
        print(f"| {length:g} | " + " | ".join(cells) + " |")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m photank.chain",
        description="The oscillator vco_lc driving pa_vmcd, measured at the oscillator's own frequency.")
    commands = parser.add_subparsers(dest="command", required=True)
    single = commands.add_parser("run", help="write the deck, run ngspice and print the figures (signoff's command)")
    single.add_argument("--header", help="signoff's header (default $SIGNOFF_HEADER)")
    single.add_argument("--netlist", help="PA netlist (default $SIGNOFF_NETLIST)")
    single.add_argument("--folder", help="run folder (default $SIGNOFF_DIR)")
    single.add_argument("--run-ns", type=float, help=f"run length (default {RUN_NS:g} ns, at a corner of"
                                                     f" SHORT_RUNS_NS shorter, from $SIGNOFF_CORNER)")
    single.add_argument("--step-ps", type=float, default=STEP_PS, help="time step")
    single.add_argument("--record-from-ns", type=float, help="start the record here, before the kept window")
    measured = commands.add_parser("measure", help=f"print the figures of a chain record (default"
                                                   f" $SIGNOFF_DIR/{WAVE_FILE})")
    measured.add_argument("--file", help="chain record")
    measured.add_argument("--run-ns", type=float, help="run length the record must reach")
    lengths = commands.add_parser("lengths", help="figures of one long record cut at several run lengths")
    lengths.add_argument("file", help="chain record that starts before the shortest length's kept window")
    lengths.add_argument("--lengths-ns", required=True, help="run lengths in ns, with commas between them")
    for command in (single, measured, lengths):
        command.add_argument("--keep-ns", type=float, default=KEEP_NS, help="kept window at the end of the run")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "run":
            run_ns = arguments.run_ns if arguments.run_ns is not None else run_length(os.environ.get("SIGNOFF_CORNER"))
            print_figures(run(environment_path(arguments.header, "SIGNOFF_HEADER"),
                              environment_path(arguments.netlist, "SIGNOFF_NETLIST"),
                              environment_path(arguments.folder, "SIGNOFF_DIR"), run_ns, arguments.keep_ns,
                              arguments.step_ps, arguments.record_from_ns))
        elif arguments.command == "measure":
            print_figures(chain_figures(measure.wave_path(arguments.file, WAVE_FILE), arguments.keep_ns,
                                        arguments.run_ns))
        else:
            print_lengths(figures_at_lengths(arguments.file, parse_lengths(arguments.lengths_ns), arguments.keep_ns))
    except (ChainError, MeasureError) as error:
        print(f"chain {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
