"""Own stretch rows against the pending list"""

import argparse
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from photank import soa, sweep

DEFAULT_FOLDER = "build/signoff/pa"
DEFAULT_CONFIG = "signoff/pa.toml"
DEFAULT_PENDING = "signoff/pending"
VALUES_FILE = Path("spec") / "values.csv"
REPORT_FILE = "report.json"
NETLIST = "layout"

# Each own pending row and the stretch rows of the configuration that it covers
GROUPS = {
    "photank:chain:vco_drive": ("chain_output_power", "chain_drain_efficiency", "chain_hd3"),
    "photank:mc:slow_corner": ("output_power_mismatch_slow", "drain_efficiency_mismatch_slow"),
}

# signoff leaves a stretch row out of values.csv when any of its runs gave no value, and says so in a note.
# Such a row counts as a miss only when the measurement refused a record still settling; any other reason is a
# run that could not run.
UNMEASURED_NOTE = re.compile(r"^stretch row (\S+), not measured: (.*)$", re.DOTALL)
SETTLING = "not periodic, still settling"


class RowsError(Exception):
    pass


@dataclass
class Row:
    name: str
    least: float | None
    most: float | None
    unit: str
    runs: int

    def limit_text(self):
        bounds = []
        if self.least is not None:
            bounds.append(f"at least {self.least:g}")
        if self.most is not None:
            bounds.append(f"at most {self.most:g}")
        return ", ".join(bounds)

    def margin(self, value):
        """Distance inside the nearer bound, negative outside it."""
        margins = []
        if self.least is not None:
            margins.append(value - self.least)
        if self.most is not None:
            margins.append(self.most - value)
        return min(margins)


@dataclass
class Judged:
    row: Row
    values: list
    worst: tuple | None
    reason: str = ""

    @property
    def met(self):
        return self.worst is not None and self.row.margin(self.worst[1]) >= 0


# Inputs

def bound(spec, key, path):
    value = spec.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RowsError(f"{path}: row {spec['name']}: {key} {value!r} is not a finite number")
    return float(value)


def read_rows(path, names):
    """The named [[spec]] rows of a signoff configuration, each a stretch row with its corners."""
    path = Path(path)
    try:
        config = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise RowsError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise RowsError(f"{path}: cannot read: {error}") from None
    specs = {spec.get("name"): spec for spec in config.get("spec", []) if isinstance(spec, dict)}
    rows = {}
    for name in names:
        spec = specs.get(name)
        if spec is None:
            raise RowsError(f"{path}: no [[spec]] row named {name}")
        if spec.get("stretch") is not True:
            raise RowsError(f"{path}: row {name} is not a stretch row; signoff judges it itself")
        least, most = bound(spec, "min", path), bound(spec, "max", path)
        if least is None and most is None:
            raise RowsError(f"{path}: row {name} has neither min nor max")
        corners = spec.get("corners")
        if not isinstance(corners, list) or not corners:
            raise RowsError(f"{path}: row {name} names no corners; the check counts its runs from them")

        # Count the runs: every corner, sample and combination of the row's at
        runs = len(corners) * max(int(spec.get("samples", 0)), 1)
        for value in spec.get("at", {}).values():
            runs *= len(value) if isinstance(value, list) else 1
        rows[name] = Row(name, least, most, str(spec.get("unit", "")), runs)
    return rows


def read_values(path):
    try:
        return sweep.read_signoff_values(path)
    except sweep.SweepError as error:
        raise RowsError(str(error)) from None


def unmeasured_rows(path):
    """Rows that signoff's report notes as stretch rows not measured, with the reason it gives."""
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise RowsError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise RowsError(f"{path}: cannot read: {error}") from None
    notes = report.get("checks", {}).get("spec", {}).get("notes") if isinstance(report, dict) else None
    if not isinstance(notes, list):
        raise RowsError(f"{path}: no notes of the spec check")
    found = {}
    for note in notes:
        match = UNMEASURED_NOTE.match(note) if isinstance(note, str) else None
        if match:
            found[match.group(1)] = match.group(2)
    return found


def pending_keys(path):
    try:
        return soa.pending_keys(path)
    except soa.SoaError as error:
        raise RowsError(str(error)) from None


# Judgement

def judge_row(row, values, folder):
    """The row's values on the extracted netlist and its worst, or why it has none."""
    found = [(where, value) for (name, where, netlist), numbers in values.items() if name == row.name
             for value in numbers if netlist == NETLIST]
    others = sorted({netlist for (name, _, netlist) in values if name == row.name and netlist != NETLIST})
    if not found and others:
        raise RowsError(f"{folder / VALUES_FILE}: row {row.name} holds values on the {', '.join(others)} netlist"
                        f" only, not on the {NETLIST}")
    if not found:
        unmeasured = unmeasured_rows(folder / REPORT_FILE)
        if row.name not in unmeasured:
            raise RowsError(f"{folder / VALUES_FILE}: no row {row.name}, and {folder / REPORT_FILE} does not note it"
                            " as not measured; the sign-off did not judge it")
        reason = unmeasured[row.name]
        if SETTLING not in reason:
            raise RowsError(f"{folder / REPORT_FILE}: row {row.name} was not measured, and not because a record was"
                            f" still settling: {reason}")
        return Judged(row, [], None, f"not measured: {reason}")
    if len(found) != row.runs:
        raise RowsError(f"{folder / VALUES_FILE}: {len(found)} values of row {row.name} where its corners and"
                        f" samples give {row.runs}")
    worst = min(found, key=lambda pair: row.margin(pair[1]))
    return Judged(row, found, worst)


def print_row(judged):
    row = judged.row
    if judged.worst is None:
        print(f"{row.name}: {judged.reason} ({row.limit_text()} {row.unit})")
        return
    where, value = judged.worst
    state = "met" if judged.met else "missed"
    print(f"{row.name}: worst {value:.6g} {row.unit} at {where} ({row.limit_text()}), {len(judged.values)}"
          f" value{'s' * (len(judged.values) != 1)}, {state}")


def judge_group(key, judged, listed, pending):
    met = all(item.met for item in judged)
    if met and not listed:
        print(f"own rows {key}: met")
        return True
    if met:
        print(f"own rows {key}: met, but row {key} is still in {pending}; remove it", file=sys.stderr)
        return False
    if listed:
        print(f"own rows {key}: unmet; stays open under row {key} of {pending}")
        return True
    print(f"own rows {key}: unmet, and row {key} is not in {pending}", file=sys.stderr)
    return False


def report(folder=DEFAULT_FOLDER, config=DEFAULT_CONFIG, pending=DEFAULT_PENDING, groups=None):
    folder = Path(folder)
    groups = GROUPS if groups is None else groups
    rows = read_rows(config, [name for names in groups.values() for name in names])
    values = read_values(folder / VALUES_FILE)
    keys = pending_keys(pending)
    judged = {key: [judge_row(rows[name], values, folder) for name in names] for key, names in groups.items()}

    passed = True
    for key, items in judged.items():
        for item in items:
            print_row(item)
        passed &= judge_group(key, items, key in keys, pending)
    return 0 if passed else 1


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m photank.own_rows",
        description="Judge the project's own stretch rows of a sign-off run against the pending list.")
    commands = parser.add_subparsers(dest="command", required=True)
    summary = commands.add_parser("report", help=f"judge the rows from the run's {VALUES_FILE} and {REPORT_FILE}")
    summary.add_argument("folder", nargs="?", default=DEFAULT_FOLDER,
                         help=f"sign-off folder (default {DEFAULT_FOLDER})")
    summary.add_argument("--config", default=DEFAULT_CONFIG, help="signoff configuration that holds the rows")
    summary.add_argument("--pending", default=DEFAULT_PENDING, help="pending file")
    arguments = parser.parse_args(argv)

    try:
        return report(arguments.folder, arguments.config, arguments.pending)
    except RowsError as error:
        print(f"own rows {arguments.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
