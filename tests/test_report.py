"""Sizing report"""

import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from photank.pa import model, report, search, sizing
from photank.spec import load_pa_spec

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "pa_2g4.toml"

# Model keys of the targets, each with its name, the specification's field and its sense
MODELLED = {
    "pout_dbm": ("output power", "target_pout_dbm", "min"),
    "drain_efficiency_pct": ("drain efficiency", "target_drain_efficiency", "min"),
    "overall_efficiency_pct": ("overall efficiency", "target_overall_efficiency", "min"),
    "hd3_dbc": ("HD3", "target_hd3_dbc", "max"),
    "powerdown_ua": ("power-down current at 125 C", "target_powerdown_ua", "max"),
    "area_mm2": ("area", "target_area_mm2", "max"),
}


@pytest.fixture(scope="module")
def spec():
    return load_pa_spec(SPEC)


@pytest.fixture(scope="module")
def sized(spec):
    return search.search(spec, fit=model.load_fit()).best.sizing


def meeting(spec) -> dict:
    """Return model figures that meet every target by one unit."""
    figures = {}
    for key, (_, field, sense) in MODELLED.items():
        target = getattr(spec, field)
        figures[key] = target + 1.0 if sense == "min" else target - 1.0
    return figures


@pytest.mark.parametrize("key", MODELLED)
@pytest.mark.parametrize("offset", [-0.01, 0.0, 0.01])
def test_target_just_either_side(spec, key, offset):
    name, field, sense = MODELLED[key]
    target = getattr(spec, field)
    figures = meeting(spec)
    figures[key] = target + offset
    misses = report.target_misses(SimpleNamespace(predicted=figures), spec)
    missed = (offset < 0) if sense == "min" else (offset > 0)
    print(f"report: {key} = {figures[key]:g} against {sense} {target:g}: {misses}")
    assert [miss.split(":")[0] for miss in misses] == ([name] if missed else [])
    if missed:
        assert f"{figures[key]:.2f}" in misses[0] and f"{target:g}" in misses[0]


def test_every_miss_is_listed(spec):
    figures = {key: getattr(spec, field) - 5.0 if sense == "min" else getattr(spec, field) + 5.0
               for key, (_, field, sense) in MODELLED.items()}
    misses = report.target_misses(SimpleNamespace(predicted=figures), spec)
    print(f"report: every target missed: {misses}")
    assert [miss.split(":")[0] for miss in misses] == [name for name, _, _ in MODELLED.values()]


@pytest.mark.parametrize("key", MODELLED)
def test_missing_model_figure_is_named(spec, key):
    figures = meeting(spec)
    del figures[key]
    name = MODELLED[key][0]
    print(f"report: model without {key}")
    with pytest.raises(report.ReportError, match=f"no {name} figure \\({key}\\)"):
        report.target_misses(SimpleNamespace(predicted=figures), spec)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, "3.5", None, True])
def test_unusable_model_figure_fails(spec, value):
    figures = meeting(spec)
    figures["hd3_dbc"] = value
    print(f"report: hd3_dbc = {value!r}")
    with pytest.raises(report.ReportError, match=r"HD3 \(hd3_dbc\)"):
        report.target_misses(SimpleNamespace(predicted=figures), spec)


def test_real_sizing_edited_to_meet_and_to_miss(spec, sized):
    edited = sizing.Sizing(sized.cell, sized.ports, sized.design_point, sized.network, sized.devices,
                           dict(sized.predicted, **meeting(spec)))
    assert report.target_misses(edited, spec) == []
    edited.predicted["drain_efficiency_pct"] = spec.target_drain_efficiency - 0.01
    misses = report.target_misses(edited, spec)
    print(f"report: real sizing with drain efficiency 0.01 below its target: {misses}")
    assert len(misses) == 1 and misses[0].startswith("drain efficiency:")
    text = report.sizing_report(edited, spec)
    assert f"- {misses[0]}" in text


def test_report_lists_every_target_with_its_model_figure(spec, sized):
    text = report.sizing_report(sized, spec)
    rows = {line.split("|")[1].strip(): line for line in text.splitlines() if line.startswith("| ")}
    print("\n".join(rows[name] for name in ("Output power", "HD3", "Power-down current at 125 C", "Area")))
    assert rows["Power-down current at 125 C"] == (f"| Power-down current at 125 C | {sized.predicted['powerdown_ua']:.4g} uA "
                                                   f"| at most {spec.target_powerdown_ua:g} uA |")
    assert rows["Area"] == f"| Area | {sized.predicted['area_mm2']:.4g} mm^2 | at most {spec.target_area_mm2:g} mm^2 |"
    assert rows["Output power"] == (f"| Output power | {sized.predicted['pout_dbm']:.4g} dBm | "
                                    f"at least {spec.target_pout_dbm:g} dBm |")
    assert rows["HD3"].endswith(f"| at most {spec.target_hd3_dbc:g} dBc |")
    assert "not modelled" not in text
    assert f"with {spec.drive_amplitude:g} V amplitude" in text
    for miss in report.target_misses(sized, spec):
        assert f"- {miss}" in text


def test_report_without_a_model_figure_fails(spec, sized):
    figures = dict(sized.predicted)
    del figures["predriver_mw"]
    edited = sizing.Sizing(sized.cell, sized.ports, sized.design_point, sized.network, sized.devices, figures)
    with pytest.raises(report.ReportError, match=r"predriver power figure \(predriver_mw\)"):
        report.sizing_report(edited, spec)
