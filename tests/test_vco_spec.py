"""Specification file of vco_lc"""

import re
from pathlib import Path

import pytest

from photank.spec import SpecError
from photank.vco.spec import VCO_FREQUENCY_RANGE_HZ, load_vco_spec

SPEC = Path(__file__).resolve().parent.parent / "specs" / "vco_2g4.toml"


def edited(tmp_path: Path, old: str, new: str) -> Path:
    text = SPEC.read_text()
    assert old in text, old
    path = tmp_path / "vco.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_committed_spec_loads():
    spec = load_vco_spec(SPEC)
    print(f"spec: centre {spec.centre_frequency:g} Hz, band {spec.band_low:g} to {spec.band_high:g} Hz")
    assert spec.kit == "ihp-sg13g2"
    assert spec.centre_frequency == 2.442e9
    assert (spec.band_low, spec.band_high) == (2.4e9, 2.4835e9)
    assert spec.cload == 150e-15
    assert spec.limit_loop_gain == 3.0 and spec.limit_supply_current_ma == 3.0
    assert spec.startup == ("ss", 1.08, -40.0) and spec.nominal == ("tt", 1.2, 27.0)
    assert len(spec.res_cap_corners) == 4


def test_missing_file_names_it(tmp_path):
    with pytest.raises(SpecError, match="not found"):
        load_vco_spec(tmp_path / "absent.toml")


def test_wrong_kit_is_refused(tmp_path):
    path = edited(tmp_path, 'kit = "ihp-sg13g2"', 'kit = "nokit"')
    print("spec: kit nokit")
    with pytest.raises(SpecError, match="kit 'nokit' is not supported"):
        load_vco_spec(path)


def test_missing_kit_is_named(tmp_path):
    path = edited(tmp_path, 'kit = "ihp-sg13g2"\n', "")
    with pytest.raises(SpecError, match="kit is missing"):
        load_vco_spec(path)


def test_garbled_toml_fails(tmp_path):
    path = tmp_path / "vco.toml"
    path.write_text("[operation\ncentre_frequency_hz = ")
    with pytest.raises(SpecError, match="not valid TOML"):
        load_vco_spec(path)


@pytest.mark.parametrize("old, new, key", [
    ("cload_f = 150e-15", "cload_f = 150e-15\ncload = 1.0", r"unknown key operation\.cload"),
    ("[targets]", "[extras]\nx = 1\n\n[targets]", "unknown key extras"),
    ("inductor_q = 10.0\n", "", r"operation\.inductor_q is missing"),
    ("[first_sizing]", "[first_sizing]\nfinger = 1", r"unknown key first_sizing\.finger"),
])
def test_unknown_or_missing_key_is_named(tmp_path, old, new, key):
    print(f"spec: {old!r} -> {new!r}, expecting {key}")
    with pytest.raises(SpecError, match=key):
        load_vco_spec(edited(tmp_path, old, new))


@pytest.mark.parametrize("old, new, key", [
    ("inductor_q = 10.0", 'inductor_q = "ten"', "operation.inductor_q must be a number"),
    ("inductor_q = 10.0", "inductor_q = true", "operation.inductor_q must be a number"),
    ("inductor_q = 10.0", "inductor_q = nan", "operation.inductor_q must be a number"),
    ("coupling_divider = 0.65", 'coupling_divider = [0.65]', "first_sizing.coupling_divider must be a number"),
    ('process = ["tt", "ss", "ff"]', 'process = ["tt", "nokit"]', "grid.process"),
    ('process = ["tt", "ss", "ff"]', "process = []", "grid.process"),
    ('startup_process = "ss"', 'startup_process = "nokit"', "grid.startup_process"),
    ("nominal_vdd_v = 1.2", "nominal_vdd_v = 1.25", "grid.nominal_vdd_v 1.25 is not in grid.vdd_v"),
    ("startup_temp_c = -40", "startup_temp_c = 0", "grid.startup_temp_c 0 is not in grid.temp_c"),
    ('res_cap_corners = ["ss_1v08_125c_capbcs"', 'res_cap_corners = ["ss_1v08_126c_capbcs"', "grid.res_cap_corners"),
    ('res_cap_corners = ["ss_1v08_125c_capbcs"', 'res_cap_corners = ["ss_1v08_125c_captyp"', "grid.res_cap_corners"),
    ("vdd_v = [1.08, 1.2, 1.32]", 'vdd_v = "1.2"', "grid.vdd_v"),
])
def test_bad_value_is_named(tmp_path, old, new, key):
    print(f"spec: {old!r} -> {new!r}, expecting {key}")
    with pytest.raises(SpecError, match=key.replace(".", r"\.").replace("[", r"\[")):
        load_vco_spec(edited(tmp_path, old, new))


# Each bound with a value just past it
PAST_BOUNDS = [
    ("inductor_q = 10.0", "inductor_q = 0.99", "operation.inductor_q", "below"),
    ("inductor_q = 10.0", "inductor_q = 1000.1", "operation.inductor_q", "above"),
    ("cload_f = 150e-15", "cload_f = -1e-18", "operation.cload_f", "below"),
    ("amplitude_min_v = 0.4", "amplitude_min_v = 0.0", "limits.amplitude_min_v", "positive"),
    ("supply_current_max_ma = 3.0", "supply_current_max_ma = 0.0", "limits.supply_current_max_ma", "positive"),
    ("loop_gain_min = 3.0", "loop_gain_min = 0.99", "limits.loop_gain_min", "below"),
    ("coupling_divider = 0.65", "coupling_divider = 0.951", "first_sizing.coupling_divider", "above"),
    ("coupling_divider = 0.65", "coupling_divider = 0.099", "first_sizing.coupling_divider", "below"),
    ("inductance_h = 4e-9", "inductance_h = 0.099e-9", "first_sizing.inductance_h", "below"),
    ("tail_efficiency = 0.74", "tail_efficiency = 1.31", "first_sizing.tail_efficiency", "above"),
    ("nominal_vdd_v = 1.2", "nominal_vdd_v = 1.51", "grid.nominal_vdd_v", "above"),
]


@pytest.mark.parametrize("old, new, key, kind", PAST_BOUNDS)
def test_value_just_past_a_bound_is_named(tmp_path, old, new, key, kind):
    print(f"spec: {old!r} -> {new!r}, expecting {key} {kind}")
    with pytest.raises(SpecError, match=key.replace(".", r"\.") + ".*" + kind):
        load_vco_spec(edited(tmp_path, old, new))


@pytest.mark.parametrize("old, new, words", [
    ("centre_frequency_hz = 2.442e9", "centre_frequency_hz = 2.39e9", "must lie inside the band"),
    ("centre_frequency_hz = 2.442e9", "centre_frequency_hz = 2.49e9", "must lie inside the band"),
    ("tuning_low_hz = 2.28e9", "tuning_low_hz = 2.41e9", "targets.tuning_low_hz"),
    ("tuning_high_hz = 2.57e9", "tuning_high_hz = 2.48e9", "targets.tuning_high_hz"),
    ("loop_gain = 3.0", "loop_gain = 2.99", "targets.loop_gain 2.99 is looser than limits.loop_gain_min"),
    ("amplitude_v = 0.443", "amplitude_v = 0.39", "targets.amplitude_v 0.39 is looser"),
    ("device_voltage_v = 1.45", "device_voltage_v = 1.51", "targets.device_voltage_v 1.51 is looser"),
    ("supply_current_ma = 2.6", "supply_current_ma = 3.01", "targets.supply_current_ma 3.01 is looser"),
])
def test_target_looser_than_its_limit_or_band_is_refused(tmp_path, old, new, words):
    print(f"spec: {old!r} -> {new!r}, expecting {words!r}")
    with pytest.raises(SpecError, match=words.replace(".", r"\.")):
        load_vco_spec(edited(tmp_path, old, new))


@pytest.mark.parametrize("old, new", [
    ("loop_gain = 3.0", "loop_gain = 3.0"),
    ("supply_current_ma = 2.6", "supply_current_ma = 3.0"),
    ("amplitude_v = 0.443", "amplitude_v = 0.4"),
    ("coupling_divider = 0.65", "coupling_divider = 0.95"),
])
def test_value_on_a_limit_loads(tmp_path, old, new):
    spec = load_vco_spec(edited(tmp_path, old, new))
    print(f"spec: {new!r} loads")
    assert spec.path.is_file()


def centred(tmp_path: Path, centre: float) -> Path:
    """The committed specification moved to another centre, with its band and tuning targets around it."""
    path = edited(tmp_path, "centre_frequency_hz = 2.442e9", f"centre_frequency_hz = {centre!r}")
    text = path.read_text()
    for old, new in (("band_low_hz = 2.4e9", centre - 40e6), ("band_high_hz = 2.4835e9", centre + 40e6),
                     ("tuning_low_hz = 2.28e9", centre - 160e6), ("tuning_high_hz = 2.57e9", centre + 130e6)):
        assert old in text, old
        text = text.replace(old, f"{old.split(' = ')[0]} = {new!r}")
    path.write_text(text)
    return path


@pytest.mark.parametrize("centre, refused", [
    (1e9, True), (2.199e9, True), (2.2e9, False), (2.201e9, False), (2.599e9, False), (2.6e9, False),
    (2.601e9, True), (1e10, True),
])
def test_centre_outside_the_fitted_range_is_refused(tmp_path, centre, refused):
    path = centred(tmp_path, centre)
    print(f"spec: centre_frequency_hz = {centre:g}, {'refused' if refused else 'loads'} against"
          f" {VCO_FREQUENCY_RANGE_HZ}")
    assert VCO_FREQUENCY_RANGE_HZ == (2.2e9, 2.6e9)
    if refused:
        line = f"operation.centre_frequency_hz = {centre:g} Hz is outside 2.2 to 2.6 GHz, the range where the tank" \
               " capacitance offset fitted at 2.43 GHz holds"
        with pytest.raises(SpecError, match=re.escape(line)):
            load_vco_spec(path)
    else:
        spec = load_vco_spec(path)
        assert (spec.band_low, spec.centre_frequency, spec.band_high) == (centre - 40e6, centre, centre + 40e6)
