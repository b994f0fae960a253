"""Sizing model against the rf transient"""

import dataclasses
from pathlib import Path

import pytest

from photank.pa import fit as model_fit
from photank.pa import model, netlist, search, sizing
from photank.sim import Corner, one_value, run_bench
from photank.spec import load_pa_spec

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ("pout_dbm", "drain_efficiency_pct", "overall_efficiency_pct", "hd3_dbc")
TRANSIENT_FACTORS = ("edge_factor", "zvs_fraction", "hd3_offset_db", "predriver_scale")
LOW_OHM = 25.0
UNFITTED = {"tt_1v20_27c": ("tt", 1.2, 27.0), "ss_1v08_m40c": ("ss", 1.08, -40.0),
            "ff_1v32_m40c": ("ff", 1.32, -40.0)}


def model_and_transient(folder, spec, table, choice, fit, point):
    sized = sizing.size_pa(spec, table, choice, checked=True)
    (folder / "pa_vmcd.spice").write_text(netlist.subcircuit(sized))
    (folder / "offchip.spice").write_text(netlist.offchip(sized))
    corner = Corner(*point)
    print(f"running the rf bench at {corner.name} for {choice.label()} in {folder}")
    printed = run_bench(ROOT / "benches" / "pa_rf.sp", folder / "pa_vmcd.spice", folder / "offchip.spice",
                        corner, folder / "run", params={"vin_amp": spec.drive_amplitude},
                        post=["-m", "photank.measure", "rf"])
    transient = {name: one_value(printed, name) for name in FIGURES}
    modelled = model.corner_figures(sized, table, *point, fit, spec.edge_factor)
    print("transient:", transient)
    print("model:", {name: round(modelled[name], 3) for name in FIGURES})
    return modelled, transient


def transient_fitted(fit, point):
    return [name for name in TRANSIENT_FACTORS if fit.get(name, *point) is not None]


@pytest.fixture(scope="module")
def searched(tmp_path_factory):
    spec = load_pa_spec(ROOT / "specs" / "pa_2g4.toml")
    fit = model.load_fit()
    result = search.search(spec, fit=fit)
    table = sizing.read_table(spec)
    return spec, table, fit, result.best.choice, tmp_path_factory


@pytest.fixture(scope="module")
def fitted_point(searched):
    spec, table, fit, choice, factory = searched
    point = (spec.design_process, spec.design_vdd, spec.design_temp)
    assert transient_fitted(fit, point) == list(TRANSIENT_FACTORS), f"{point} is not a point of the fit"
    return model_and_transient(factory.mktemp("fitted"), spec, table, choice, fit, point)


@pytest.fixture(scope="module")
def low_resistance(searched):
    spec, table, fit, choice, factory = searched

    # Refuse 25 ohm if the fit ran the same choice at or below it
    presented = model_fit.slope_points(model_fit.spec_values(spec, "presented_ohm"), choice.presented_ohm)
    print(f"R_L' of the slope fit: {presented} ohm besides the sized {choice.presented_ohm:g} ohm")
    assert LOW_OHM < min(presented + [choice.presented_ohm])
    point = (spec.design_process, spec.design_vdd, spec.design_temp)
    return model_and_transient(factory.mktemp("r25"), spec, table,
                               dataclasses.replace(choice, presented_ohm=LOW_OHM), fit, point)


@pytest.fixture(scope="module")
def unfitted(searched):
    """One rf run per corner, shared by the four figures' tests of that corner."""
    spec, table, fit, choice, factory = searched
    runs = {}
    for name, point in UNFITTED.items():
        assert not transient_fitted(fit, point), f"{name} is a point of the fit"
        runs[name] = model_and_transient(factory.mktemp(name), spec, table, choice, fit, point)
    return runs


def delta(pair, name):
    modelled, transient = pair
    difference = abs(modelled[name] - transient[name])
    print(f"{name}: model {modelled[name]:.3f}, transient {transient[name]:.3f}, difference {difference:.3f}")
    return difference


def miss(corner, text):
    # Expect the bound's assertion only, so that a run that fails is never taken for the listed miss
    return pytest.param(corner, marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=text))


# Consistency of the fit at its own point, not a test of the model
def test_fitted_point_reproduces_the_fit_output_power(fitted_point):
    assert delta(fitted_point, "pout_dbm") < 0.2


def test_fitted_point_reproduces_the_fit_drain_efficiency(fitted_point):
    assert delta(fitted_point, "drain_efficiency_pct") < 2.0


def test_fitted_point_reproduces_the_fit_overall_efficiency(fitted_point):
    assert delta(fitted_point, "overall_efficiency_pct") < 2.0


def test_fitted_point_reproduces_the_fit_hd3(fitted_point):
    assert delta(fitted_point, "hd3_dbc") < 1.0


# Unfitted point, 25 ohm below the slope fit's 28, 36 and 40 ohm
def test_output_power_at_25_ohm_within_a_fifth_of_a_decibel(low_resistance):
    assert delta(low_resistance, "pout_dbm") < 0.2


def test_drain_efficiency_at_25_ohm_within_two_points(low_resistance):
    assert delta(low_resistance, "drain_efficiency_pct") < 2.0


def test_overall_efficiency_at_25_ohm_within_two_points(low_resistance):
    assert delta(low_resistance, "overall_efficiency_pct") < 2.0


def test_hd3_at_25_ohm_within_a_decibel(low_resistance):
    assert delta(low_resistance, "hd3_dbc") < 1.0


# Unfitted grid points of the searched sizing at 32 ohm
@pytest.mark.parametrize("corner", [
    "tt_1v20_27c",
    "ss_1v08_m40c",
    "ff_1v32_m40c",
])
def test_output_power_at_an_unfitted_corner_within_a_fifth_of_a_decibel(unfitted, corner):
    assert delta(unfitted[corner], "pout_dbm") < 0.2


@pytest.mark.parametrize("corner", [
    "tt_1v20_27c",
    miss("ss_1v08_m40c", "model 56.56 %, transient 60.10 %, 3.53 points under"),
    "ff_1v32_m40c",
])
def test_drain_efficiency_at_an_unfitted_corner_within_two_points(unfitted, corner):
    assert delta(unfitted[corner], "drain_efficiency_pct") < 2.0


@pytest.mark.parametrize("corner", list(UNFITTED))
def test_overall_efficiency_at_an_unfitted_corner_within_two_points(unfitted, corner):
    assert delta(unfitted[corner], "overall_efficiency_pct") < 2.0


@pytest.mark.parametrize("corner", [
    "tt_1v20_27c",
    "ss_1v08_m40c",
    "ff_1v32_m40c",
])
def test_hd3_at_an_unfitted_corner_within_a_decibel(unfitted, corner):
    assert delta(unfitted[corner], "hd3_dbc") < 1.0
