"""Sizing model against the rf transient"""

from pathlib import Path

import pytest

from photank.pa import netlist, sizing
from photank.sim import Corner, run_bench
from photank.spec import load_pa_spec

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def design_point(tmp_path_factory):
    spec = load_pa_spec(ROOT / "specs" / "pa_2g4.toml")
    sized = sizing.size_pa(spec)
    folder = tmp_path_factory.mktemp("rf")
    (folder / "pa_vmcd.spice").write_text(netlist.subcircuit(sized))
    (folder / "offchip.spice").write_text(netlist.offchip(sized))
    corner = Corner(spec.design_process, spec.design_vdd, spec.design_temp)
    print(f"running the rf bench at {corner.name} in {folder}")
    figures = run_bench(ROOT / "benches" / "pa_rf.sp", folder / "pa_vmcd.spice", folder / "offchip.spice",
                        corner, folder / "run", params={"vin_amp": spec.drive_amplitude},
                        post=["-m", "photank.measure", "rf"])
    print("transient:", figures)
    print("model:", sized.predicted)
    return sized.predicted, figures


def test_output_power_within_a_decibel(design_point):
    model, transient = design_point
    assert abs(model["pout_dbm"] - transient["pout_dbm"]) < 1.0


def test_drain_efficiency_within_five_points(design_point):
    model, transient = design_point
    assert abs(model["drain_efficiency_pct"] - transient["drain_efficiency_pct"]) < 5.0


def test_overall_efficiency_within_five_points(design_point):
    model, transient = design_point
    assert abs(model["overall_efficiency_pct"] - transient["overall_efficiency_pct"]) < 5.0


def test_hd3_within_three_decibels(design_point):
    model, transient = design_point
    assert abs(model["hd3_dbc"] - transient["hd3_dbc"]) < 3.0
