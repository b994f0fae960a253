"""Sizing report"""

import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from photank.pa import report, sizing
from photank.spec import load_pa_spec

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "pa_2g4.toml"

# Model keys of the targets that the model has a figure for
MODELLED = {
    "pout_dbm": ("output power", "target_pout_dbm", "min"),
    "drain_efficiency_pct": ("drain efficiency", "target_drain_efficiency", "min"),
    "overall_efficiency_pct": ("overall efficiency", "target_overall_efficiency", "min"),
    "hd3_dbc": ("HD3", "target_hd3_dbc", "max"),
}


@pytest.fixture(scope="module")
def spec():
    return load_pa_spec(SPEC)


@pytest.fixture(scope="module")
def sized(spec):
    return sizing.size_pa(spec)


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
    print(f"report: all four short by 5: {misses}")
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


def test_report_lists_modelled_and_unmodelled_targets(spec, sized):
    text = report.sizing_report(sized, spec)
    rows = {line.split("|")[1].strip(): line for line in text.splitlines() if line.startswith("| ")}
    print("\n".join(rows[name] for name in ("Output power", "HD3", "Power-down current", "Area")))
    assert rows["Power-down current"] == (f"| Power-down current | not modelled | "
                                          f"at most {spec.target_powerdown_ua:g} uA |")
    assert rows["Area"] == f"| Area | not modelled | at most {spec.target_area_mm2:g} mm^2 |"
    assert rows["Output power"] == (f"| Output power | {sized.predicted['pout_dbm']:.2f} dBm | "
                                    f"at least {spec.target_pout_dbm:g} dBm |")
    assert rows["HD3"].endswith(f"| at most {spec.target_hd3_dbc:g} dBc |")
    assert f"- power-down current: at most {spec.target_powerdown_ua:g} uA" in text
    assert f"- area: at most {spec.target_area_mm2:g} mm^2" in text
    assert f"with {spec.drive_amplitude:g} V amplitude" in text
    for miss in report.target_misses(sized, spec):
        assert f"- {miss}" in text


def test_report_without_a_model_figure_fails(spec, sized):
    figures = dict(sized.predicted)
    del figures["predriver_mw"]
    edited = sizing.Sizing(sized.cell, sized.ports, sized.design_point, sized.network, sized.devices, figures)
    with pytest.raises(report.ReportError, match=r"predriver power figure \(predriver_mw\)"):
        report.sizing_report(edited, spec)
