"""Specification file"""

import re
from pathlib import Path

import pytest

from photank import devices
from photank.pa import sizing
from photank.spec import PA_FREQUENCY_RANGE_HZ, SpecError, check_table_points, load_pa_spec

SPEC = Path(__file__).resolve().parent.parent / "specs" / "pa_2g4.toml"


def edited(tmp_path: Path, old: str, new: str) -> Path:
    text = SPEC.read_text()
    assert old in text, old
    path = tmp_path / "pa.toml"
    path.write_text(text.replace(old, new))
    return path


def test_committed_spec_loads():
    spec = load_pa_spec(SPEC)
    assert spec.frequency == 2.4e9
    assert spec.load_ohm == 50.0
    assert spec.drive_amplitude == 0.3
    assert spec.inductor_q == 10.0
    assert (spec.design_process, spec.design_vdd, spec.design_temp) == ("ss", 1.08, 125.0)
    assert spec.target_pout_dbm == 3.5


def test_missing_file_names_it(tmp_path):
    with pytest.raises(SpecError, match="not found"):
        load_pa_spec(tmp_path / "absent.toml")


def test_unknown_key_is_named(tmp_path):
    path = edited(tmp_path, "load_ohm = 50.0", "load_ohm = 50.0\nload_ohms = 50.0")
    with pytest.raises(SpecError, match=r"operation\.load_ohms"):
        load_pa_spec(path)


def test_unknown_table_is_named(tmp_path):
    path = tmp_path / "pa.toml"
    path.write_text(SPEC.read_text() + "\n[extras]\nx = 1\n")
    with pytest.raises(SpecError, match="extras"):
        load_pa_spec(path)


def test_missing_key_is_named(tmp_path):
    path = edited(tmp_path, "inductor_q = 10.0\n", "")
    with pytest.raises(SpecError, match=r"operation\.inductor_q"):
        load_pa_spec(path)


@pytest.mark.parametrize("old, new, key", [
    ("load_ohm = 50.0", 'load_ohm = "fifty"', "operation.load_ohm"),
    ("load_ohm = 50.0", "load_ohm = true", "operation.load_ohm"),
    ("load_ohm = 50.0", "load_ohm = nan", "operation.load_ohm"),
    ('process = ["tt", "ss", "ff"]', 'process = ["tt", "ss", "nokit"]', "grid.process"),
    ('process = ["tt", "ss", "ff"]', "process = []", "grid.process"),
    ('design_process = "ss"', 'design_process = "nokit"', "grid.design_process"),
    ("design_vdd_v = 1.08", "design_vdd_v = 1.1", "grid.design_vdd_v"),
    ("design_temp_c = 125", "design_temp_c = 85", "grid.design_temp_c"),
    ("supply_candidates_v = [1.2]", "supply_candidates_v = []", "operation.supply_candidates_v"),
    ("vdd_v = [1.08, 1.2, 1.32]", 'vdd_v = "1.08"', "grid.vdd_v"),
])
def test_bad_value_is_named(tmp_path, old, new, key):
    print(f"spec: {old!r} -> {new!r}, expecting {key} in the error")
    with pytest.raises(SpecError, match=key.replace(".", r"\.")):
        load_pa_spec(edited(tmp_path, old, new))


# Each bound the loader checks, with a value just past it
PAST_BOUNDS = [
    ("frequency_hz = 2.4e9", "frequency_hz = 2.199e9", "operation.frequency_hz", "outside 2.2 to 2.6 GHz"),
    ("frequency_hz = 2.4e9", "frequency_hz = 2.601e9", "operation.frequency_hz", "outside 2.2 to 2.6 GHz"),
    ("load_ohm = 50.0", "load_ohm = 0.0", "operation.load_ohm", "positive"),
    ("load_ohm = 50.0", "load_ohm = -50.0", "operation.load_ohm", "positive"),
    ("load_ohm = 50.0", "load_ohm = 24.9", "presented_resistance_ohm", "exceeds"),
    ("drive_amplitude_v = 0.3", "drive_amplitude_v = 0.0", "operation.drive_amplitude_v", "positive"),
    ("drive_amplitude_v = 0.3", "drive_amplitude_v = 1.51", "operation.drive_amplitude_v", "above"),
    ("inductor_q = 10.0", "inductor_q = 0.99", "operation.inductor_q", "below"),
    ("inductor_q = 10.0", "inductor_q = 1000.1", "operation.inductor_q", "above"),
    ("supply_candidates_v = [1.2]", "supply_candidates_v = [1.2, 0.49]", r"operation.supply_candidates_v\[1\]",
     "below"),
    ("supply_candidates_v = [1.2]", "supply_candidates_v = [1.51]", r"operation.supply_candidates_v\[0\]",
     "above"),
    ("vdd_v = [1.08, 1.2, 1.32]", "vdd_v = [0.49, 1.08, 1.2, 1.32]", r"grid.vdd_v\[0\]", "below"),
    ("vdd_v = [1.08, 1.2, 1.32]", "vdd_v = [1.08, 1.2, 1.32, 1.51]", r"grid.vdd_v\[3\]", "above"),
    ("temp_c = [-40, 27, 125]", "temp_c = [-55.1, -40, 27, 125]", r"grid.temp_c\[0\]", "below"),
    ("temp_c = [-40, 27, 125]", "temp_c = [-40, 27, 125, 150.1]", r"grid.temp_c\[3\]", "above"),
    ("design_vdd_v = 1.08", "design_vdd_v = 0.49", "grid.design_vdd_v", "below"),
    ("design_vdd_v = 1.08", "design_vdd_v = 1.51", "grid.design_vdd_v", "above"),
    ("design_temp_c = 125", "design_temp_c = -55.1", "grid.design_temp_c", "below"),
    ("design_temp_c = 125", "design_temp_c = 150.1", "grid.design_temp_c", "above"),
    ("output_power_dbm = 3.5", "output_power_dbm = -30.1", "targets.output_power_dbm", "below"),
    ("output_power_dbm = 3.5", "output_power_dbm = 30.1", "targets.output_power_dbm", "above"),
    ("drain_efficiency_pct = 50.0", "drain_efficiency_pct = -0.1", "targets.drain_efficiency_pct", "below"),
    ("drain_efficiency_pct = 50.0", "drain_efficiency_pct = 100.1", "targets.drain_efficiency_pct", "above"),
    ("overall_efficiency_pct = 38.0", "overall_efficiency_pct = -0.1", "targets.overall_efficiency_pct", "below"),
    ("overall_efficiency_pct = 38.0", "overall_efficiency_pct = 100.1", "targets.overall_efficiency_pct",
     "above"),
    ("hd3_dbc = -28.0", "hd3_dbc = 0.1", "targets.hd3_dbc", "above"),
    ("powerdown_current_ua = 0.85", "powerdown_current_ua = 0.0", "targets.powerdown_current_ua", "positive"),
    ("area_mm2 = 0.03", "area_mm2 = 0.0", "targets.area_mm2", "positive"),
    ("presented_resistance_ohm = 36.0", "presented_resistance_ohm = 0.0", "first_sizing.presented_resistance_ohm",
     "positive"),
    ("presented_resistance_ohm = 36.0", "presented_resistance_ohm = 50.5", "first_sizing.presented_resistance_ohm",
     "exceeds"),
    ("loaded_q = 0.85", "loaded_q = 0.49", "first_sizing.loaded_q", "below"),
    ("loaded_q = 0.85", "loaded_q = 10.1", "first_sizing.loaded_q", "above"),
    ("edge_factor = 0.85", "edge_factor = 0.49", "first_sizing.edge_factor", "below"),
    ("edge_factor = 0.85", "edge_factor = 1.01", "first_sizing.edge_factor", "above"),
    ("footer_drop_fraction = 0.005", "footer_drop_fraction = 0.0", "first_sizing.footer_drop_fraction", "positive"),
    ("footer_drop_fraction = 0.005", "footer_drop_fraction = 0.21", "first_sizing.footer_drop_fraction", "above"),
    ("predriver_taper = 2.0", "predriver_taper = 1.49", "first_sizing.predriver_taper", "below"),
    ("predriver_taper = 2.0", "predriver_taper = 10.1", "first_sizing.predriver_taper", "above"),
    ("final_taper = 3.0", "final_taper = 1.49", "first_sizing.final_taper", "below"),
    ("final_taper = 3.0", "final_taper = 10.1", "first_sizing.final_taper", "above"),
    ("series_capacitor_scale = 1.2", "series_capacitor_scale = 0.49", "first_sizing.series_capacitor_scale", "below"),
    ("series_capacitor_scale = 1.2", "series_capacitor_scale = 2.01", "first_sizing.series_capacitor_scale", "above"),
    ("finger_width_um = 5.0", "finger_width_um = 0.49", "first_sizing.finger_width_um", "below"),
    ("finger_width_um = 5.0", "finger_width_um = 10.1", "first_sizing.finger_width_um", "above"),
]


@pytest.mark.parametrize("old, new, key, kind", PAST_BOUNDS)
def test_value_just_past_a_bound_is_named(tmp_path, old, new, key, kind):
    print(f"spec: {old!r} -> {new!r}, expecting {key} {kind}")
    with pytest.raises(SpecError, match=key.replace(".", r"\.") + ".*" + kind):
        load_pa_spec(edited(tmp_path, old, new))


# Values on a bound, which load; the grid and supply bounds are left out because the device table has no
# point there
ON_BOUNDS = [
    ("frequency_hz = 2.4e9", "frequency_hz = 2.2e9", "frequency", 2.2e9),
    ("frequency_hz = 2.4e9", "frequency_hz = 2.6e9", "frequency", 2.6e9),
    ("drive_amplitude_v = 0.3", "drive_amplitude_v = 1.5", "drive_amplitude", 1.5),
    ("inductor_q = 10.0", "inductor_q = 1.0", "inductor_q", 1.0),
    ("inductor_q = 10.0", "inductor_q = 1000.0", "inductor_q", 1000.0),
    ("load_ohm = 50.0", "load_ohm = 36.0", "load_ohm", 36.0),
    ("output_power_dbm = 3.5", "output_power_dbm = -30.0", "target_pout_dbm", -30.0),
    ("output_power_dbm = 3.5", "output_power_dbm = 30.0", "target_pout_dbm", 30.0),
    ("drain_efficiency_pct = 50.0", "drain_efficiency_pct = 0.0", "target_drain_efficiency", 0.0),
    ("drain_efficiency_pct = 50.0", "drain_efficiency_pct = 100.0", "target_drain_efficiency", 100.0),
    ("overall_efficiency_pct = 38.0", "overall_efficiency_pct = 0.0", "target_overall_efficiency", 0.0),
    ("overall_efficiency_pct = 38.0", "overall_efficiency_pct = 100.0", "target_overall_efficiency", 100.0),
    ("hd3_dbc = -28.0", "hd3_dbc = 0.0", "target_hd3_dbc", 0.0),
    ("loaded_q = 0.85", "loaded_q = 0.5", "loaded_q", 0.5),
    ("loaded_q = 0.85", "loaded_q = 10.0", "loaded_q", 10.0),
    ("edge_factor = 0.85", "edge_factor = 0.5", "edge_factor", 0.5),
    ("edge_factor = 0.85", "edge_factor = 1.0", "edge_factor", 1.0),
    ("footer_drop_fraction = 0.005", "footer_drop_fraction = 0.2", "footer_drop_fraction", 0.2),
    ("predriver_taper = 2.0", "predriver_taper = 10.0", "predriver_taper", 10.0),
    ("final_taper = 3.0", "final_taper = 1.5", "final_taper", 1.5),
    ("series_capacitor_scale = 1.2", "series_capacitor_scale = 2.0", "series_capacitor_scale", 2.0),
    ("finger_width_um = 5.0", "finger_width_um = 0.5", "finger_width_um", 0.5),
    ("finger_width_um = 5.0", "finger_width_um = 10.0", "finger_width_um", 10.0),
]


@pytest.mark.parametrize("old, new, field, value", ON_BOUNDS)
def test_value_on_a_bound_loads(tmp_path, old, new, field, value):
    spec = load_pa_spec(edited(tmp_path, old, new))
    print(f"spec: {new!r} loads as {field} = {getattr(spec, field)!r}")
    assert getattr(spec, field) == value


@pytest.mark.parametrize("frequency, refused", [
    (1e8, True), (2.199e9, True), (2.201e9, False), (2.599e9, False), (2.601e9, True), (1e11, True),
])
def test_frequency_outside_the_fitted_range_is_refused(tmp_path, frequency, refused):
    path = edited(tmp_path, "frequency_hz = 2.4e9", f"frequency_hz = {frequency!r}")
    print(f"spec: frequency_hz = {frequency:g}, {'refused' if refused else 'loads'} against"
          f" {PA_FREQUENCY_RANGE_HZ}")
    assert PA_FREQUENCY_RANGE_HZ == (2.2e9, 2.6e9)
    if refused:
        line = f"operation.frequency_hz = {frequency:g} Hz is outside 2.2 to 2.6 GHz, the range where the model" \
               " fitted at 2.4 GHz holds"
        with pytest.raises(SpecError, match=re.escape(line)):
            load_pa_spec(path)
    else:
        assert load_pa_spec(path).frequency == frequency


@pytest.mark.parametrize("old, new, key", [
    ("supply_candidates_v = [1.2]", "supply_candidates_v = [1.2, 1.25]", r"operation\.supply_candidates_v\[1\]"),
    ("vdd_v = [1.08, 1.2, 1.32]", "vdd_v = [1.08, 1.2, 1.25, 1.32]", r"grid point \S+ 1\.25 V"),
    ("temp_c = [-40, 27, 125]", "temp_c = [-40, 27, 85, 125]", r"grid point \S+ \S+ V 85 C"),
    ("design_vdd_v = 1.08\n", "design_vdd_v = 1.25\n", r"grid\.design_process/design_vdd_v/design_temp_c"),
])
def test_point_without_a_device_table_row_is_refused(tmp_path, old, new, key):
    path = edited(tmp_path, old, new)
    if "design_vdd_v" in new:
        path.write_text(path.read_text().replace("vdd_v = [1.08, 1.2, 1.32]", "vdd_v = [1.08, 1.2, 1.25, 1.32]"))
    spec = load_pa_spec(path)
    print(f"spec: {new.strip()!r} against the committed device table, expecting {key}")
    with pytest.raises(SpecError, match=key):
        sizing.size_pa(spec)


def test_grid_point_missing_from_a_given_table_is_named():
    table = devices.load_table()
    short = [row for row in table if not (row["device"] == "sg13_lv_pmos" and row["process"] == "ff"
                                          and row["vdd_v"] == 1.32 and row["temp_c"] == 125)]
    print(f"spec: table of {len(short)} rows without sg13_lv_pmos ff 1.32 V 125 C")
    assert len(short) == len(table) - 1
    spec = load_pa_spec(SPEC)
    with pytest.raises(SpecError, match=r"grid point ff 1\.32 V 125 C .* no sg13_lv_pmos row"):
        check_table_points(spec, short)
    check_table_points(spec, table)


def test_garbled_device_table_fails(tmp_path, monkeypatch):
    garbled = tmp_path / "devices.csv"
    garbled.write_text("device,process\n")
    monkeypatch.setattr(devices, "DEFAULT_TABLE", garbled)
    spec = load_pa_spec(SPEC)
    with pytest.raises(SpecError, match="device table"):
        sizing.size_pa(spec)
    monkeypatch.setattr(devices, "DEFAULT_TABLE", tmp_path / "absent.csv")
    with pytest.raises(SpecError, match="device table"):
        sizing.size_pa(spec)


def test_garbled_toml_fails(tmp_path):
    path = tmp_path / "pa.toml"
    path.write_text("[operation\nfrequency_hz = ")
    with pytest.raises(SpecError, match="not valid TOML"):
        load_pa_spec(path)
