"""PA corner sweep and Monte Carlo"""

from __future__ import annotations

import csv
import hashlib
import json
import math
import os
import resource
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, replace
from pathlib import Path
from typing import Callable

from photank.sim import ROOT, Corner, SimulationError, kit_models, run_bench

PROCESSES = ("tt", "ss", "ff")
SUPPLIES = (1.08, 1.2, 1.32)
TEMPERATURES = (-40.0, 27.0, 125.0)
TYPICAL = Corner("tt", 1.2, 27.0)
WORST_EXTREMES = (Corner("ss", 1.08, 125.0), Corner("ff", 1.32, 125.0))
CROSSED_CORNERS = (("ss", 1.08, -40.0), ("ff", 1.08, 125.0), ("ss", 1.08, 125.0), ("ff", 1.32, -40.0))
SKEWED_CONDITIONS = ((1.2, 27.0), (1.08, 125.0))
GRIDS = ("full", "ci", "crossings")
DRIVE = {"vin_amp": 0.3}

SCHEMATIC = "build/pa/pa_vmcd.spice"
EXTRACTED = "build/extracted/pa_vmcd.spice"
HASHES = "build/extracted/pa_vmcd.hashes.json"
EXTRACTION_SOURCES = ("build/pa/sizing.json", "build/pa/pa_vmcd.gds")
OFFCHIP = "build/pa/offchip.spice"
INDUCTOR = "models/filter_inductor.spice"

# Keep every ngspice run and every post to one thread, so that the workers alone set the load
SINGLE_THREAD = {"OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"}

# Direction in which each rf figure gets worse over the Monte Carlo samples
WORST = {
    "pout_dbm": "least",
    "drain_efficiency_pct": "least",
    "overall_efficiency_pct": "least",
    "hd3_dbc": "greatest",
    "pout_method_delta_db": "greatest",
    "pout_total_delta_db": "greatest",
    "output_stage_power_mw": "greatest",
    "predriver_power_mw": "greatest",
}

# Signoff's rows against the rf figures, with the largest difference allowed
COMPARED = (
    ("output_power", "pout_dbm", 0.05, "dB"),
    ("drain_efficiency", "drain_efficiency_pct", 0.2, "points"),
    ("overall_efficiency", "overall_efficiency_pct", 0.2, "points"),
    ("hd3", "hd3_dbc", 0.2, "dB"),
)
SIGNOFF_NETLIST = {"extracted": "layout", "schematic": "schematic"}

# Loss figures in the summary, without their loss_ prefix
LOSS_COLUMNS = ("supply_mw", "load_fundamental_mw", "conduction_mp_mw", "conduction_mn_mw", "conduction_mf_mw",
                "drain_switching_mw", "shoot_through_mw", "lf_resistance_mw", "wiring_mw", "sum_error_pct")

FIXED_COLUMNS = ("kind", "statistic", "point", "process", "vdd_v", "temp_c", "res", "cap", "seed", "bench",
                 "netlist", "status", "reason", "seconds")


class SweepError(Exception):
    pass


@dataclass(frozen=True)
class Bench:
    name: str
    deck: str
    post: tuple[str, ...]
    params: dict[str, float]
    required: tuple[str, ...]
    prepare: Callable[[Path, Path, Path], Path] | None = None


def instrument_loss(netlist: Path, folder: Path, root: Path) -> Path:
    """Write the netlist with the loss bench's probes into the run's folder, its switches held to the schematic's."""
    from photank import loss
    try:
        path, _ = loss.instrument_files(netlist, folder, root / SCHEMATIC)
    except loss.LossError as error:
        raise SimulationError(f"loss probes: {error}") from None
    return path


BENCHES = {
    "rf": Bench("rf", "benches/pa_rf.sp", ("-m", "photank.measure", "rf"), DRIVE,
                ("pout_dbm", "drain_efficiency_pct", "overall_efficiency_pct", "hd3_dbc")),
    "pd": Bench("pd", "benches/pa_pd.sp", ("-m", "photank.measure", "pd"), {}, ("supply_current_ua",)),
    "spread": Bench("spread", "benches/pa_spread.sp", ("-m", "photank.measure", "spread"), DRIVE,
                    ("pout_spread_db",)),
    "loss": Bench("loss", "benches/pa_loss.sp", ("-m", "photank.loss", "measure"), DRIVE,
                  ("loss_supply_mw", "loss_parts_sum_mw", "loss_sum_error_pct"), instrument_loss),
}


# Points

def point_name(corner: Corner) -> str:
    """Name a corner as signoff's limits do, such as ss_1v08_125c or ss_1v08_125c_capbcs."""
    if (corner.res, corner.cap) == ("typ", "typ"):
        return corner.name
    if corner.res != corner.cap:
        raise SweepError(f"{corner.name} has res {corner.res} and cap {corner.cap}; points cross both together")
    return f"{corner.name}_cap{corner.cap}"


def grid(name: str) -> list[Corner]:
    if name == "full":
        return [Corner(process, vdd, temp) for process in PROCESSES for vdd in SUPPLIES for temp in TEMPERATURES]
    if name == "ci":
        return [TYPICAL, *WORST_EXTREMES]
    if name == "crossings":
        crossed = [Corner(process, vdd, temp, passives, passives) for process, vdd, temp in CROSSED_CORNERS
                   for passives in ("bcs", "wcs")]
        skewed = [Corner(process, vdd, temp) for vdd, temp in SKEWED_CONDITIONS for process in ("sf", "fs")]
        return crossed + skewed
    raise SweepError(f"grid {name!r} is not one of {', '.join(GRIDS)}")


def named_points() -> dict[str, Corner]:
    return {point_name(corner): corner for name in GRIDS for corner in grid(name)}


def pick_points(names: list[str]) -> list[Corner]:
    known = named_points()
    unknown = [name for name in names if name not in known]
    if unknown:
        raise SweepError(f"{', '.join(unknown)}: not a point of the full, ci or crossings grid")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise SweepError(f"{', '.join(repeated)} named more than once")
    return [known[name] for name in names]


def pick_benches(text: str) -> list[Bench]:
    names = [name.strip() for name in text.split(",")]
    unknown = [name for name in names if name not in BENCHES]
    if unknown or not names:
        raise SweepError(f"benches {text!r}: each must be one of {', '.join(BENCHES)}")
    if len(set(names)) != len(names):
        raise SweepError(f"benches {text!r} name one bench more than once")
    return [BENCHES[name] for name in names]


# Netlist choice

@dataclass(frozen=True)
class Netlist:
    path: Path
    label: str
    why: str


def sha256(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def record_extraction(root: Path = ROOT) -> Path:
    """Write the hashes of the extraction's inputs beside the extracted netlist."""
    if not (root / EXTRACTED).is_file():
        raise SweepError(f"{EXTRACTED} is missing; run signoff extract signoff/pa.toml first")
    hashes = {}
    for source in EXTRACTION_SOURCES:
        if not (root / source).is_file():
            raise SweepError(f"{source} is missing, so the extraction's inputs cannot be recorded")
        hashes[source] = sha256(root / source)

        # Refuse a netlist extracted before its inputs last changed
        if (root / EXTRACTED).stat().st_mtime < (root / source).stat().st_mtime:
            raise SweepError(f"{EXTRACTED} is older than {source}; run signoff extract signoff/pa.toml again")
    (root / HASHES).write_text(json.dumps(hashes, indent=2) + "\n")
    return root / HASHES


def stale_reasons(root: Path = ROOT) -> list[str]:
    """Say why the extracted netlist may not stand for the current sizing and layout; empty when it does."""
    if not (root / EXTRACTED).is_file():
        return [f"{EXTRACTED} is missing"]
    if not (root / HASHES).is_file():
        return [f"{HASHES} is missing, so the extraction's inputs are unknown"]
    try:
        recorded = json.loads((root / HASHES).read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        return [f"{HASHES} cannot be read: {error}"]
    if not isinstance(recorded, dict):
        return [f"{HASHES} holds no table of hashes"]

    reasons = []
    for source in EXTRACTION_SOURCES:
        if not isinstance(recorded.get(source), str):
            reasons.append(f"{HASHES} records no hash of {source}")
        elif not (root / source).is_file():
            reasons.append(f"{source} is missing")
        elif sha256(root / source) != recorded[source]:
            reasons.append(f"{source} has changed since the extraction (sha256 {sha256(root / source)[:12]}"
                           f" now, {recorded[source][:12]} recorded)")
    return reasons


def choose_netlist(mode: str, root: Path = ROOT) -> Netlist:
    if mode == "schematic":
        return Netlist(root / SCHEMATIC, "schematic", "--netlist schematic asks for the schematic")
    if mode not in ("auto", "extracted"):
        raise SweepError(f"--netlist {mode!r} is not auto, schematic or extracted")
    reasons = stale_reasons(root)
    if not reasons:
        return Netlist(root / EXTRACTED, "extracted",
                       f"the hashes in {HASHES} match the current sizing.json and GDS")
    if mode == "extracted":
        raise SweepError(f"--netlist extracted cannot be used: {'; '.join(reasons)}")
    return Netlist(root / SCHEMATIC, "schematic", f"the extracted netlist is not used: {'; '.join(reasons)}")


def check_kit() -> Path:
    """Return the kit's ngspice folder, failing with a line that names PDK_ROOT when it is not there."""
    try:
        return kit_models()
    except SimulationError as error:
        raise SweepError(f"PDK_ROOT={os.environ.get('PDK_ROOT', '')!r} does not lead to the ihp-sg13g2 kit"
                         f" ({error}); set PDK_ROOT to the folder that holds ihp-sg13g2") from None


# Runs

@dataclass(frozen=True)
class Run:
    kind: str
    corner: Corner
    bench: Bench

    @property
    def point(self) -> str:
        return point_name(self.corner)

    @property
    def folder(self) -> str:
        seed = "" if self.corner.seed is None else f"_seed{self.corner.seed:03d}"
        return f"{self.kind}/{self.point}_{self.bench.name}{seed}"


@dataclass
class Result:
    run: Run
    status: str
    reason: str
    figures: dict[str, float]
    seconds: float


def plan_runs(points: list[Corner], benches: list[Bench], samples: int) -> list[Run]:
    """Grid runs of every bench at every point, then the rf bench with mismatch at seeds 1 to samples."""
    runs = [Run("grid", corner, bench) for corner in points for bench in benches]
    runs += [Run("mc", replace(TYPICAL, mismatch=True, seed=seed), BENCHES["rf"]) for seed in range(1, samples + 1)]
    return runs


def flatten(printed: dict[str, list[float]]) -> dict[str, float]:
    """One column a value: a figure printed more than once has its later values under name_2, name_3 and on."""
    figures = {}
    for name, values in printed.items():
        for index, value in enumerate(values, start=1):
            figures[name if index == 1 else f"{name}_{index}"] = value
    return figures


def execute(run: Run, netlist: Netlist, root: Path, work: Path, timeout: float,
            runner: Callable | None = None) -> Result:
    start = time.monotonic()
    try:
        # Give a bench that probes the netlist its own copy in the run's folder
        path = netlist.path
        if run.bench.prepare is not None:
            path = run.bench.prepare(netlist.path, work / run.folder, root)
        printed = (runner or run_bench)(root / run.bench.deck, path, root / OFFCHIP, run.corner, work / run.folder,
                         params=dict(run.bench.params), post=list(run.bench.post), timeout=timeout,
                         models=[root / INDUCTOR], environment=SINGLE_THREAD)
        if not printed:
            raise SimulationError("the bench printed no figure")
        missing = [name for name in run.bench.required if name not in printed]
        if missing:
            raise SimulationError(f"the bench printed no {', '.join(missing)}")
    except (SimulationError, OSError) as error:
        return Result(run, "failed", str(error), {}, time.monotonic() - start)
    finally:
        # Remove the benches' node dumps, which only the device-voltage check reads
        for dump in (work / run.folder).glob("*.raw"):
            dump.unlink()
    return Result(run, "ok", "", flatten(printed), time.monotonic() - start)


class Progress:
    """A text bar of runs done, failures and elapsed time."""

    WIDTH = 30

    def __init__(self, total: int, stream=None):
        self.total = total
        self.done = 0
        self.failed = 0
        self.start = time.monotonic()
        self.stream = stream or sys.stderr
        self.live = self.stream.isatty()

    def update(self, result: Result) -> None:
        self.done += 1
        self.failed += result.status != "ok"
        filled = self.WIDTH * self.done // max(self.total, 1)
        minutes, seconds = divmod(int(time.monotonic() - self.start), 60)
        bar = (f"sweep [{'#' * filled}{'-' * (self.WIDTH - filled)}] {self.done}/{self.total} runs,"
               f" {self.failed} failed, {minutes}:{seconds:02d}")
        if self.live:
            self.stream.write("\r" + bar + ("\n" if self.done == self.total else ""))
        else:
            self.stream.write(f"{bar}  {result.run.folder} {result.status}\n")
        self.stream.flush()


def run_all(runs: list[Run], workers: int, execute_one: Callable[[Run], Result],
            progress: Progress | None = None) -> list[Result]:
    """Run every run on its own worker thread, each thread waiting on one ngspice; results in run order."""
    if workers < 1:
        raise SweepError(f"{workers} workers asked for; at least one is needed")
    results: dict[int, Result] = {}
    pool = ThreadPoolExecutor(max_workers=workers)
    try:
        futures = {pool.submit(execute_one, run): index for index, run in enumerate(runs)}
        for future in as_completed(futures):
            results[futures[future]] = future.result()
            if progress is not None:
                progress.update(results[futures[future]])
    except BaseException:
        pool.shutdown(wait=False, cancel_futures=True)
        raise
    pool.shutdown()
    return [results[index] for index in range(len(runs))]


# Monte Carlo summary

@dataclass
class Summary:
    mean: float
    sigma: float | None
    worst: float | None
    worst_seed: int | None
    direction: str | None
    count: int


def summarise(samples: list[tuple[int, dict[str, float]]]) -> dict[str, Summary]:
    """Mean, sample standard deviation and worst value of each figure over (seed, figures) pairs.

    The worst is the least or greatest value as WORST says, the first seed on a tie; a figure that WORST does not
    name gets none. sigma needs two samples.
    """
    names = list(dict.fromkeys(name for _, figures in samples for name in figures))
    summaries = {}
    for name in names:
        pairs = [(seed, figures[name]) for seed, figures in samples if name in figures]
        values = [value for _, value in pairs]
        mean = math.fsum(values) / len(values)
        sigma = (math.sqrt(math.fsum((value - mean) ** 2 for value in values) / (len(values) - 1))
                 if len(values) > 1 else None)
        direction = WORST.get(name)
        worst = worst_seed = None
        if direction is not None:
            pick = min if direction == "least" else max
            worst_seed, worst = pick(pairs, key=lambda pair: pair[1])
        summaries[name] = Summary(mean, sigma, worst, worst_seed, direction, len(values))
    return summaries


# Comparison with signoff

def read_signoff_values(path: Path) -> dict[tuple[str, str, str], list[float]]:
    """Read signoff's spec/values.csv as (row, where, netlist) to its values, failing on anything garbled.

    A row that takes several values of one figure, such as the power-down current, appears once for each.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SweepError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SweepError(f"{path}: cannot read: {error}") from None
    reader = csv.DictReader(text.splitlines())
    needed = ("row", "where", "value", "netlist")
    missing = [name for name in needed if name not in (reader.fieldnames or [])]
    if missing:
        raise SweepError(f"{path}: header lacks {', '.join(missing)} (it names {reader.fieldnames})")

    values = {}
    for number, line in enumerate(reader, start=2):
        if None in line or any(line[name] is None for name in needed):
            raise SweepError(f"{path}: line {number}: wrong number of fields")
        key = (line["row"], line["where"], line["netlist"])
        try:
            value = float(line["value"])
        except ValueError:
            raise SweepError(f"{path}: line {number}: value {line['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise SweepError(f"{path}: line {number}: value {line['value']!r} is not finite")
        values.setdefault(key, []).append(value)
    return values


def where(point: str, params: dict[str, float]) -> str:
    return " ".join([point, *(f"{name}={value:g}" for name, value in params.items())])


def compare(figures: dict[str, float], values_path: Path, point: str, netlist_label: str) -> tuple[list[str], bool]:
    """Hold the rf figures of one point against signoff's rows there; return the lines to print and the outcome."""
    values = read_signoff_values(values_path)
    place = where(point, BENCHES["rf"].params)
    signoff_netlist = SIGNOFF_NETLIST[netlist_label]
    lines, agree = [], True
    for row, figure, tolerance, unit in COMPARED:
        key = (row, place, signoff_netlist)
        if key not in values:
            lines.append(f"compare {row}: no row at {place!r} ({signoff_netlist}) in {values_path}")
            agree = False
            continue
        if len(values[key]) != 1:
            lines.append(f"compare {row}: {len(values[key])} rows at {place!r} ({signoff_netlist}) in {values_path},"
                         " not one")
            agree = False
            continue
        if figure not in figures:
            lines.append(f"compare {row}: the sweep has no {figure}")
            agree = False
            continue
        difference = figures[figure] - values[key][0]
        within = abs(difference) <= tolerance
        agree &= within
        lines.append(f"compare {row}: sweep {figures[figure]:.6g}, signoff {values[key][0]:.6g}, difference"
                     f" {difference:+.4g} {unit}, tolerance {tolerance:g} {unit}, {'agrees' if within else 'DIFFERS'}")
    return lines, agree


# Output

def cell(value) -> str:
    if value is None:
        return ""
    if isinstance(value, float):
        return f"{value:.6g}"
    return str(value)


def result_row(result: Result, netlist: Netlist) -> dict[str, str]:
    corner = result.run.corner
    row = {
        "kind": result.run.kind, "statistic": "", "point": result.run.point, "process": corner.process,
        "vdd_v": cell(corner.vdd), "temp_c": cell(corner.temp), "res": corner.res, "cap": corner.cap,
        "seed": cell(corner.seed), "bench": result.run.bench.name, "netlist": netlist.label,
        "status": result.status, "reason": result.reason, "seconds": f"{result.seconds:.1f}",
    }
    row.update({name: cell(value) for name, value in result.figures.items()})
    return row


def summary_rows(mc: list[Result], summaries: dict[str, Summary], netlist: Netlist) -> list[dict[str, str]]:
    if not mc:
        return []
    corner = replace(mc[0].run.corner, seed=None)
    ok = sum(result.status == "ok" for result in mc)
    base = {
        "kind": "mc_summary", "point": point_name(corner), "process": corner.process, "vdd_v": cell(corner.vdd),
        "temp_c": cell(corner.temp), "res": corner.res, "cap": corner.cap, "seed": "", "bench": "rf",
        "netlist": netlist.label, "seconds": "",
    }
    if not ok:
        return [dict(base, statistic=statistic, status="failed", reason=f"none of {len(mc)} samples ran")
                for statistic in ("mean", "sigma", "worst")]
    reason = f"{ok} of {len(mc)} samples, seeds {mc[0].run.corner.seed} to {mc[-1].run.corner.seed}"
    rows = []
    for statistic in ("mean", "sigma", "worst"):
        row = dict(base, statistic=statistic, status="ok", reason=reason)
        row.update({name: cell(getattr(summary, statistic)) for name, summary in summaries.items()})
        rows.append(row)
    return rows


def write_csv(path: Path, rows: list[dict[str, str]]) -> None:
    figures = list(dict.fromkeys(name for row in rows for name in row if name not in FIXED_COLUMNS))
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=[*FIXED_COLUMNS, *figures], restval="")
        writer.writeheader()
        writer.writerows(rows)


def plot_supply(results: list[Result], path: Path, netlist: Netlist) -> bool:
    """Output power and both efficiencies against supply, a line per MOS corner and temperature."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    lines: dict[tuple[str, float], list[tuple[float, dict[str, float]]]] = {}
    for result in results:
        corner = result.run.corner
        if (result.run.kind, result.run.bench.name, result.status, corner.res, corner.cap) == \
                ("grid", "rf", "ok", "typ", "typ"):
            lines.setdefault((corner.process, corner.temp), []).append((corner.vdd, result.figures))
    if not lines:
        return False

    panels = (("pout_dbm", "output power (dBm)"), ("drain_efficiency_pct", "drain efficiency (%)"),
              ("overall_efficiency_pct", "overall efficiency (%)"))
    colours = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green", "sf": "tab:purple", "fs": "tab:orange"}
    styles = {-40.0: ":", 27.0: "-", 125.0: "--"}
    figure, axes = pyplot.subplots(len(panels), 1, sharex=True, figsize=(7, 9))
    for (process, temp), points in sorted(lines.items()):
        points.sort(key=lambda point: point[0])
        supplies = [vdd for vdd, _ in points]
        for axis, (name, _) in zip(axes, panels):
            axis.plot(supplies, [figures[name] for _, figures in points], marker="o",
                      color=colours.get(process, "black"), linestyle=styles.get(temp, "-."),
                      label=f"{process} {temp:g} C")
    for axis, (_, label) in zip(axes, panels):
        axis.set_ylabel(label)
        axis.grid(True, alpha=0.3)
    axes[-1].set_xlabel("supply VDD (V)")
    axes[0].legend(fontsize="small", ncol=3)
    axes[0].set_title(f"pa_vmcd at 2.4 GHz into 50 ohm, vin_amp = {DRIVE['vin_amp']:g} V ({netlist.label})")
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    pyplot.close(figure)
    return True


def plot_histograms(mc: list[Result], summaries: dict[str, Summary], folder: Path) -> list[Path]:
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    paths = []
    for name, summary in summaries.items():
        values = [result.figures[name] for result in mc if name in result.figures]
        figure, axis = pyplot.subplots(figsize=(6, 4))
        axis.hist(values, bins=max(5, min(30, len(values) // 2)), color="tab:blue", alpha=0.8)
        axis.axvline(summary.mean, color="black", label=f"mean {summary.mean:.4g}")
        if summary.worst is not None:
            axis.axvline(summary.worst, color="tab:red", linestyle="--",
                         label=f"worst {summary.worst:.4g} (seed {summary.worst_seed})")
        axis.set_xlabel(name)
        axis.set_ylabel("samples")
        axis.set_title(f"{name} over {summary.count} mismatch samples at {TYPICAL.name}")
        axis.legend(fontsize="small")
        figure.tight_layout()
        path = folder / f"mc_{name}.png"
        figure.savefig(path, dpi=100)
        pyplot.close(figure)
        paths.append(path)
    return paths


@dataclass
class Times:
    wall: float
    cpu: float
    workers: int


def cpu_seconds() -> float:
    """CPU time of this process and of its children that have finished."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def summary_text(results: list[Result], summaries: dict[str, Summary], netlist: Netlist, times: Times,
                 command: str, plots: list[str]) -> str:
    lines = ["# pa_vmcd sweep", "", f"Command: `{command}`", "",
             f"Netlist: {netlist.label} ({netlist.path.name}), because {netlist.why}.", "",
             "The sweep characterises the block and passes no verdict; signoff's limits do that.", "",
             "| Kind | Runs | ok | Failed |", "|---|---|---|---|"]
    for kind in ("grid", "mc"):
        chosen = [result for result in results if result.run.kind == kind]
        if chosen:
            ok = sum(result.status == "ok" for result in chosen)
            lines.append(f"| {kind} | {len(chosen)} | {ok} | {len(chosen) - ok} |")

    longest = max(results, key=lambda result: result.seconds, default=None)
    lines += ["", "| Time | Value |", "|---|---|",
              f"| wall | {times.wall:.1f} s |",
              f"| CPU, the sweep and its children | {times.cpu:.1f} s |",
              f"| workers | {times.workers} |"]
    if longest is not None:
        lines.append(f"| longest run | {longest.seconds:.1f} s ({longest.run.folder}) |")

    failed = [result for result in results if result.status != "ok"]
    lines += ["", "## Failures", ""]
    if failed:
        lines += ["| Run | Reason |", "|---|---|"]
        lines += [f"| {result.run.folder} | {result.reason.replace('|', '/')} |" for result in failed]
    else:
        lines.append("Every run printed its figures.")

    rf = [result for result in results if (result.run.kind, result.run.bench.name, result.status) ==
          ("grid", "rf", "ok")]
    if rf:
        lines += ["", "## rf figures", "", "| Point | pout_dbm | drain_efficiency_pct | overall_efficiency_pct |"
                  " hd3_dbc |", "|---|---|---|---|---|"]
        lines += [f"| {result.run.point} | " + " | ".join(cell(result.figures[name]) for name in
                                                          BENCHES["rf"].required) + " |" for result in rf]

    loss = [result for result in results if (result.run.kind, result.run.bench.name, result.status) ==
            ("grid", "loss", "ok")]
    if loss:
        lines += ["", "## Output-stage losses (mW)", "", "| Point | " + " | ".join(LOSS_COLUMNS) + " |",
                  "|---|" + "---|" * len(LOSS_COLUMNS)]
        lines += [f"| {result.run.point} | " + " | ".join(cell(result.figures.get(f"loss_{name}")) for name in
                                                          LOSS_COLUMNS) + " |" for result in loss]

    if summaries:
        lines += ["", f"## Mismatch at {TYPICAL.name}", "",
                  "Sigma is the sample standard deviation. Worst is the least or greatest value, as the figure"
                  " gets worse.", "", "| Figure | Samples | Mean | Sigma | Worst | Seed of worst |",
                  "|---|---|---|---|---|---|"]
        for name, summary in summaries.items():
            lines.append(f"| {name} | {summary.count} | {cell(summary.mean)} | {cell(summary.sigma)} |"
                         f" {cell(summary.worst)} | {cell(summary.worst_seed)} |")

    lines += ["", "## Files", "", "results.csv holds one row a run. A figure printed more than once has its"
              " later values in the columns name_2, name_3 and on."]
    lines += plots
    return "\n".join(lines) + "\n"


def fresh_stage(out: Path) -> Path:
    """Empty the sibling folder that the new results go to until every run has finished."""
    stage = out.parent / f"{out.name}.partial"
    if stage.exists():
        shutil.rmtree(stage)
    stage.mkdir(parents=True)
    return stage


def final_paths(text: str, stage: Path, out: Path) -> str:
    """Name out instead of the stage in a run's reason, since the stage is renamed to out at the end."""
    for staged, final in ((stage.resolve(), out.resolve()), (stage, out)):
        text = text.replace(str(staged), str(final))
    return text


def swap_in(stage: Path, out: Path) -> None:
    old = out.parent / f"{out.name}.old"
    if old.exists():
        shutil.rmtree(old)
    if out.exists():
        out.rename(old)
    stage.rename(out)
    if old.exists():
        shutil.rmtree(old)


# Whole sweep

@dataclass
class Outcome:
    results: list[Result]
    summaries: dict[str, Summary]
    netlist: Netlist
    times: Times
    out: Path

    @property
    def failed(self) -> list[Result]:
        return [result for result in self.results if result.status != "ok"]


def sweep(points: list[Corner], benches: list[Bench], samples: int, workers: int, netlist: Netlist, out: Path,
          root: Path = ROOT, timeout: float = 1200, command: str = "photank sweep pa",
          runner: Callable | None = None, progress: bool = True) -> Outcome:
    """Run the grid and the Monte Carlo into a fresh folder and swap it in for out once every run has finished."""
    if samples < 0:
        raise SweepError(f"--mc {samples}: the number of samples cannot be negative")
    runs = plan_runs(points, benches, samples)
    if not runs:
        raise SweepError("nothing to run: no point and no Monte Carlo sample")
    stage = fresh_stage(out)
    work = stage / "work"

    start_wall, start_cpu = time.monotonic(), cpu_seconds()
    results = run_all(runs, workers, lambda run: execute(run, netlist, root, work, timeout, runner),
                      Progress(len(runs)) if progress else None)
    times = Times(time.monotonic() - start_wall, cpu_seconds() - start_cpu, workers)

    results = [replace(result, reason=final_paths(result.reason, stage, out)) for result in results]

    mc = [result for result in results if result.run.kind == "mc"]
    summaries = summarise([(result.run.corner.seed, result.figures) for result in mc if result.status == "ok"])
    rows = [result_row(result, netlist) for result in results] + summary_rows(mc, summaries, netlist)
    write_csv(stage / "results.csv", rows)
    plots = []
    if plot_supply(results, stage / "supply.png", netlist):
        plots.append("supply.png shows output power and efficiency against supply.")
    if summaries and plot_histograms(mc, summaries, stage):
        plots.append("mc_<figure>.png shows each figure's histogram over the mismatch samples.")
    (stage / "summary.md").write_text(summary_text(results, summaries, netlist, times, command, plots))
    swap_in(stage, out)
    return Outcome(results, summaries, netlist, times, out)


def compare_outcome(outcome: Outcome, values_path: Path) -> tuple[list[str], bool]:
    """Compare the one grid point's rf run with signoff's rows at the same point."""
    rf = [result for result in outcome.results if (result.run.kind, result.run.bench.name) == ("grid", "rf")]
    if len(rf) != 1:
        return [f"compare: needs exactly one grid point with the rf bench, the sweep ran {len(rf)}"], False
    if rf[0].status != "ok":
        return [f"compare: the rf run at {rf[0].run.point} failed: {rf[0].reason}"], False
    return compare(rf[0].figures, values_path, rf[0].run.point, outcome.netlist.label)
