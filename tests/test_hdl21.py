"""Hdl21 modules against the plain netlists"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from photank.netlist_diff import compare

ROOT = Path(__file__).resolve().parent.parent
HDL21_PYTHON = ROOT / ".venv-hdl21" / "bin" / "python"
HDL21_FAILURE = ROOT / ".venv-hdl21.failed"
BLOCKS = {"pa": ("specs/pa_2g4.toml", "pa_vmcd"), "vco": ("specs/vco_2g4.toml", "vco_lc")}


def hdl21_venv():
    """Fail with the reason when the Hdl21 venv is missing, so that no diff passes or skips without it."""
    if not HDL21_PYTHON.is_file():
        reason = HDL21_FAILURE.read_text().strip() if HDL21_FAILURE.is_file() else "make hdl21-venv was not run"
        pytest.fail(f"no {HDL21_PYTHON.relative_to(ROOT)}: {reason}; the plain writer stands alone")


@pytest.fixture(scope="module", params=sorted(BLOCKS))
def written(request, tmp_path_factory):
    hdl21_venv()
    spec, cell = BLOCKS[request.param]
    folder = tmp_path_factory.mktemp(request.param)
    print(f"sizing {cell} into {folder}, with its Hdl21 module")
    result = subprocess.run([sys.executable, "-m", "photank.cli", "size", request.param, "--spec", spec,
                             "--out", str(folder)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    print(result.stdout.strip().splitlines()[-1])
    return cell, folder


def test_hdl21_netlist_equals_the_plain_netlist(written):
    cell, folder = written
    differences = compare((folder / f"{cell}.spice").read_text(), (folder / f"{cell}_hdl21.spice").read_text())
    print(f"{cell}: {len(differences)} differences", *differences, sep="\n  ")
    assert differences == []


def test_module_source_rebuilds_the_same_netlist(written):
    cell, folder = written
    result = subprocess.run([str(HDL21_PYTHON), str(folder / f"{cell}_hdl21.py")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout == (folder / f"{cell}_hdl21.spice").read_text()


def test_one_changed_width_fails_the_diff(written):
    cell, folder = written
    exported = (folder / f"{cell}_hdl21.spice").read_text()
    changed, count = re.subn(r"w='([0-9.]+)'", lambda match: f"w='{float(match.group(1)) * 1.01!r}'", exported,
                             count=1)
    assert count == 1
    differences = compare((folder / f"{cell}.spice").read_text(), changed)
    print(f"{cell} with one width 1 % wider:", *differences, sep="\n  ")
    assert len(differences) == 1 and "w=" in differences[0]


def test_one_moved_net_fails_the_diff(written):
    cell, folder = written
    plain = (folder / f"{cell}.spice").read_text()
    lines = plain.splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("X"))
    fields = lines[index].split()
    fields[1] = "moved_net"
    lines[index] = " ".join(fields)
    differences = compare("\n".join(lines) + "\n", (folder / f"{cell}_hdl21.spice").read_text())
    print(f"{cell} with {fields[0]} moved:", *differences, sep="\n  ")
    assert any("moved_net" in difference for difference in differences)
