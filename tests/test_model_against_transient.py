"""Sizing model against the rf transient"""

import dataclasses
from pathlib import Path

import pytest

from photank.pa import model, netlist, search, sizing
from photank.sim import Corner, one_value, run_bench
from photank.spec import load_pa_spec

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ("pout_dbm", "drain_efficiency_pct", "overall_efficiency_pct", "hd3_dbc")


def model_and_transient(folder, spec, table, choice, fit):
    sized = sizing.size_pa(spec, table, choice, checked=True)
    (folder / "pa_vmcd.spice").write_text(netlist.subcircuit(sized))
    (folder / "offchip.spice").write_text(netlist.offchip(sized))
    corner = Corner(spec.design_process, spec.design_vdd, spec.design_temp)
    print(f"running the rf bench at {corner.name} for {choice.label()} in {folder}")
    printed = run_bench(ROOT / "benches" / "pa_rf.sp", folder / "pa_vmcd.spice", folder / "offchip.spice",
                        corner, folder / "run", params={"vin_amp": spec.drive_amplitude},
                        post=["-m", "photank.measure", "rf"])
    transient = {name: one_value(printed, name) for name in FIGURES}
    modelled = model.corner_figures(sized, table, spec.design_process, spec.design_vdd, spec.design_temp, fit,
                                    spec.edge_factor)
    print("transient:", transient)
    print("model:", {name: round(modelled[name], 3) for name in FIGURES})
    return modelled, transient


@pytest.fixture(scope="module")
def searched(tmp_path_factory):
    spec = load_pa_spec(ROOT / "specs" / "pa_2g4.toml")
    fit = model.load_fit()
    result = search.search(spec, fit=fit)
    table = sizing.read_table(spec)
    return spec, table, fit, result.best.choice, tmp_path_factory


@pytest.fixture(scope="module")
def design_point(searched):
    spec, table, fit, choice, factory = searched
    return model_and_transient(factory.mktemp("best"), spec, table, choice, fit)


@pytest.fixture(scope="module")
def low_resistance(searched):
    spec, table, fit, choice, factory = searched
    return model_and_transient(factory.mktemp("r25"), spec, table, dataclasses.replace(choice, presented_ohm=25.0),
                               fit)


def delta(pair, name):
    modelled, transient = pair
    difference = abs(modelled[name] - transient[name])
    print(f"{name}: model {modelled[name]:.3f}, transient {transient[name]:.3f}, difference {difference:.3f}")
    return difference


# The search's own point, whose design point the fit ran at
def test_best_point_output_power_within_a_fifth_of_a_decibel(design_point):
    assert delta(design_point, "pout_dbm") < 0.2


def test_best_point_drain_efficiency_within_two_points(design_point):
    assert delta(design_point, "drain_efficiency_pct") < 2.0


def test_best_point_overall_efficiency_within_two_points(design_point):
    assert delta(design_point, "overall_efficiency_pct") < 2.0


def test_best_point_hd3_within_a_decibel(design_point):
    assert delta(design_point, "hd3_dbc") < 1.0


# The same choice sized for 25 ohm, below every R_L' that the fit ran at
def test_output_power_at_25_ohm_within_a_fifth_of_a_decibel(low_resistance):
    assert delta(low_resistance, "pout_dbm") < 0.2


def test_drain_efficiency_at_25_ohm_within_two_points(low_resistance):
    assert delta(low_resistance, "drain_efficiency_pct") < 2.0


def test_overall_efficiency_at_25_ohm_within_two_points(low_resistance):
    assert delta(low_resistance, "overall_efficiency_pct") < 2.0
