"""Bench runs outside sign-off"""

from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from photank.devices import kit_spiceinit

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"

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
    lines = [
        f"* {corner.name}",
        f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
        f".lib {models}/cornerRES.lib res_{corner.res}",
        f".lib {models}/cornerCAP.lib cap_{corner.cap}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]
    lines += [f".param {name}={value:g}" for name, value in params.items()]
    return "\n".join(lines) + "\n"


def run_bench(bench: Path, netlist: Path, offchip: Path, corner: Corner, folder: Path,
              params: dict[str, float] | None = None, post: list[str] | None = None,
              timeout: float = 600) -> dict[str, float]:
    """Run one ngspice deck with the kit's models at a corner and return the figures it and its post print."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    for path in (bench, netlist, offchip):
        if not Path(path).is_file():
            raise SimulationError(f"{path}: file not found")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_models() / ".spiceinit", folder / ".spiceinit")

    # Replace the deck's title line with the corner and its includes
    body = Path(bench).read_text().split("\n", 1)[1]
    includes = (f".include {ROOT / 'models' / 'filter_inductor.spice'}\n"
                f".include {Path(offchip).resolve()}\n.include {Path(netlist).resolve()}\n")
    (folder / "run.sp").write_text(header(corner, params or {}) + includes + body)

    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env=environment, timeout=timeout)
    (folder / "run.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"ngspice failed on {bench} at {corner.name}; see {folder / 'run.out'}")
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    if post:
        measured = subprocess.run([sys.executable, *post], cwd=ROOT, capture_output=True, text=True,
                                  env=dict(environment, SIGNOFF_DIR=str(folder)), timeout=timeout)
        if measured.returncode != 0:
            raise SimulationError(f"{' '.join(post)} failed at {corner.name}: {measured.stderr.strip()}")
        figures.update({name: float(value) for name, value in FIGURE.findall(measured.stdout)})
    return figures
