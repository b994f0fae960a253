"""Specification file"""

from pathlib import Path

import pytest

from photank.spec import SpecError, load_pa_spec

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
    ("load_ohm = 50.0", "load_ohm = -50.0", "operation.load_ohm"),
    ("load_ohm = 50.0", 'load_ohm = "fifty"', "operation.load_ohm"),
    ("drive_amplitude_v = 0.3", "drive_amplitude_v = 0.0", "operation.drive_amplitude_v"),
    ('design_process = "ss"', 'design_process = "nokit"', "grid.design_process"),
    ("design_vdd_v = 1.08", "design_vdd_v = 1.1", "grid.design_vdd_v"),
    ("presented_resistance_ohm = 25.0", "presented_resistance_ohm = 50.5", "presented_resistance_ohm"),
    ("footer_drop_fraction = 0.02", "footer_drop_fraction = 0.21", "first_sizing.footer_drop_fraction"),
])
def test_bad_value_is_named(tmp_path, old, new, key):
    with pytest.raises(SpecError, match=key.replace(".", r"\.")):
        load_pa_spec(edited(tmp_path, old, new))


def test_footer_drop_just_inside_the_bound_loads(tmp_path):
    spec = load_pa_spec(edited(tmp_path, "footer_drop_fraction = 0.02", "footer_drop_fraction = 0.2"))
    assert spec.footer_drop_fraction == 0.2


def test_garbled_toml_fails(tmp_path):
    path = tmp_path / "pa.toml"
    path.write_text("[operation\nfrequency_hz = ")
    with pytest.raises(SpecError, match="not valid TOML"):
        load_pa_spec(path)
