"""Bench runs outside sign-off"""

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from photank.devices import kit_spiceinit

ROOT = Path(__file__).resolve().parent.parent
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")

# ngspice follows a measured value with the interval or instant it was taken over, as in
# "supply_uavg = -1.05e-07 from= 4.0e-08 to= 6.0e-08"
FIGURE_VALUE = re.compile(r"^\s*(\S+)(?:\s+(?:from|to|at|targ|trig)=\s*\S+)*\s*$")


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    mismatch: bool = False
    seed: int | None = None

    @property
    def name(self) -> str:
        vdd = f"{self.vdd:.2f}".replace(".", "v")
        temp = f"m{-self.temp:g}" if self.temp < 0 else f"{self.temp:g}"
        return f"{self.process}_{vdd}_{temp}c"


def kit_models() -> Path:
    try:
        return kit_spiceinit().parent
    except RuntimeError as error:
        raise SimulationError(str(error)) from None


def header(corner: Corner, params: dict[str, float]) -> str:
    models = kit_models() / "models"
    section = "_mismatch" if corner.mismatch else ""
    lines = [
        f"* {corner.name}",
        f".lib {models}/cornerMOSlv.lib mos_{corner.process}{section}",
        f".lib {models}/cornerRES.lib res_{corner.res}{section}",
        f".lib {models}/cornerCAP.lib cap_{corner.cap}{section}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]
    if corner.seed is not None:
        lines.append(f".option seed={corner.seed:d}")
    lines += [f".param {name}={value:g}" for name, value in params.items()]
    return "\n".join(lines) + "\n"


def parse_figures(text: str, source: str) -> dict[str, list[float]]:
    """Return every value printed as "name = value", in order, under its name.

    A line of that form whose value is not one finite number fails; lines of another form are left alone.
    """
    figures: dict[str, list[float]] = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line_match = FIGURE_LINE.match(line)
        if line_match is None:
            continue
        name, rest = line_match.groups()
        value_match = FIGURE_VALUE.match(rest)
        value = finite_number(value_match.group(1)) if value_match else None
        if value is None:
            raise SimulationError(f"{source}: line {number}: {name} is not a finite number: {line.strip()!r}")
        figures.setdefault(name, []).append(value)
    return figures


def finite_number(text: str) -> float | None:
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def one_value(figures: dict[str, list[float]], name: str) -> float:
    """Return the one value printed under a name, failing when there is none or more than one."""
    values = figures.get(name, [])
    if len(values) != 1:
        raise SimulationError(f"{name} was printed {len(values)} times, not once: {values}")
    return values[0]


def run_command(command: list[str], folder: Path, environment: dict[str, str], timeout: float,
                what: str) -> subprocess.CompletedProcess:
    try:
        return subprocess.run(command, cwd=folder, capture_output=True, text=True, env=environment,
                              timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{what} did not finish within its {timeout:g} s time-out") from None


def run_bench(bench: Path, netlist: Path, offchip: Path, corner: Corner, folder: Path,
              params: dict[str, float] | None = None, post: list[str] | None = None,
              timeout: float = 600, models: list[Path] | None = None,
              environment: dict[str, str] | None = None) -> dict[str, list[float]]:
    """Run one ngspice deck with the kit's models at a corner and return every value it and its post print,
    as a list per name in the order printed (ngspice's first). environment adds to the process's own."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    models = [ROOT / "models" / "filter_inductor.spice"] if models is None else list(models)
    for path in (bench, netlist, offchip, *models):
        if not Path(path).is_file():
            raise SimulationError(f"{path}: file not found")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_models() / ".spiceinit", folder / ".spiceinit")

    # Replace the deck's title line with the corner and its includes
    body = Path(bench).read_text().split("\n", 1)[1]
    includes = "".join(f".include {Path(path).resolve()}\n" for path in (*models, offchip, netlist))
    (folder / "run.sp").write_text(header(corner, params or {}) + includes + body)

    environment = {**os.environ, "PDK": "ihp-sg13g2", **(environment or {})}
    result = run_command(["ngspice", "-b", "run.sp"], folder, environment, timeout,
                         f"ngspice on {bench} at {corner.name} in {folder}")
    (folder / "run.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"ngspice failed on {bench} at {corner.name}; see {folder / 'run.out'}")
    figures = parse_figures(result.stdout, f"ngspice on {bench} at {corner.name} ({folder / 'run.out'})")
    if post:
        what = f"{' '.join(post)} after {bench} at {corner.name}"
        measured = run_command([sys.executable, *post], ROOT, dict(environment, SIGNOFF_DIR=str(folder)), timeout,
                               what)
        if measured.returncode != 0:
            raise SimulationError(f"{what} failed: {measured.stderr.strip()}")
        for name, values in parse_figures(measured.stdout, what).items():
            figures.setdefault(name, []).extend(values)
    return figures
