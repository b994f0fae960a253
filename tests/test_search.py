"""Sizing search"""

import dataclasses
import subprocess
import sys
from pathlib import Path

import pytest

from photank.pa import model, search
from photank.spec import SpecError, load_pa_spec

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "pa_2g4.toml"


@pytest.fixture(scope="module")
def spec():
    return load_pa_spec(SPEC)


@pytest.fixture(scope="module")
def result(spec):
    found = search.search(spec, fit=model.load_fit())
    print(f"search: {found.evaluations} points in {found.seconds:.2f} s, best {found.best.choice.label()}")
    return found


def test_search_finishes_within_ten_seconds(result):
    assert result.evaluations > 10
    assert result.seconds < 10.0


def test_best_point_ranks_first_among_its_neighbours(spec, result):
    fit = model.load_fit()
    table = search.read_table(spec)
    for point in search.neighbours(result.best.choice, search.search_space(spec)):
        other = search.evaluate(spec, table, point, fit)[0]
        assert result.best.rank <= other.rank, point.label()


def test_impossible_target_still_returns_a_point_and_names_the_row(spec):
    impossible = dataclasses.replace(spec, target_overall_efficiency=90.0)
    found = search.search(impossible, fit=model.load_fit())
    misses = search.missed_rows(impossible, found.best)
    print("\n".join(misses))
    assert found.best.sizing is not None
    assert any(miss.startswith("overall efficiency") and "target of 90 %" in miss for miss in misses)


def test_impossible_target_through_the_command(tmp_path):
    bad = tmp_path / "impossible.toml"
    bad.write_text(SPEC.read_text().replace("overall_efficiency_pct = 38.0", "overall_efficiency_pct = 90.0"))
    out = tmp_path / "out"
    result = subprocess.run([sys.executable, "-m", "photank.cli", "size", "pa", "--spec", str(bad), "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    report = (out / "sizing_report.md").read_text()
    assert "overall efficiency" in report and "against a target of 90 %" in report
    assert "s of CPU" in report


@pytest.mark.parametrize("row_key, target, value, short", [
    ("drain_efficiency_pct", 50.0, 49.99, True),
    ("drain_efficiency_pct", 50.0, 50.0, False),
    ("hd3_dbc", -28.0, -27.99, True),
    ("hd3_dbc", -28.0, -28.01, False),
    ("powerdown_ua", 0.85, 0.851, True),
    ("powerdown_ua", 0.85, 0.849, False),
    ("pout_dbm", 3.5, 3.49, True),
    ("pout_dbm", 3.5, 3.5, False),
])
def test_shortfall_just_past_the_target(row_key, target, value, short):
    row = next(row for row in search.ROWS if row.key == row_key)
    assert (search.shortfall(row, value, target) > 0) is short


def test_output_power_shortfall_in_milliwatts():
    row = next(row for row in search.ROWS if row.key == "pout_dbm")
    # 3 dB under the target is half the power
    assert search.shortfall(row, 0.5, 3.5) == pytest.approx(1 - 10 ** -0.3, rel=1e-9)


@pytest.mark.parametrize("values", [(36.0, 34.0), (34.0, 36.0)])
def test_worst_picks_the_least_efficiency_in_both_orders(values):
    row = next(row for row in search.ROWS if row.key == "overall_efficiency_pct")
    corners = [("ss", 1.08, 125.0), ("ff", 1.32, -40.0)]
    figures = {corner: {row.key: value} for corner, value in zip(corners, values)}
    value, where = search.worst_of(row, figures, corners)
    assert value == 34.0
    assert where == search.corner_name(*corners[values.index(34.0)])


@pytest.mark.parametrize("values", [(-26.0, -30.0), (-30.0, -26.0)])
def test_worst_picks_the_highest_hd3_in_both_orders(values):
    row = next(row for row in search.ROWS if row.key == "hd3_dbc")
    corners = [("tt", 1.2, 27.0), ("ss", 1.08, -40.0)]
    figures = {corner: {row.key: value} for corner, value in zip(corners, values)}
    assert search.worst_of(row, figures, corners)[0] == -26.0


def leaking(cold_ua, hot_ua):
    """Model figures with power-down current set by temperature, greatest at ff and 1.32 V."""
    currents = {-40.0: cold_ua, 27.0: 0.1, 125.0: hot_ua}
    scale = {"tt": 0.9, "ss": 0.8, "ff": 1.0}

    def figures(sized, table, process, vdd, temp, fit, edge):
        return {"pout_dbm": 4.0, "drain_efficiency_pct": 50.0, "overall_efficiency_pct": 40.0, "hd3_dbc": -30.0,
                "powerdown_ua": currents[temp] * scale[process] * vdd / 1.32}
    return figures


@pytest.mark.parametrize("cold, hot", [(2.0, 0.5), (0.5, 2.0)], ids=["cold_leaks_more", "hot_leaks_more"])
def test_powerdown_current_is_judged_at_the_hottest_temperature(spec, monkeypatch, cold, hot):
    print(f"power-down current {cold} uA at -40 C, {hot} uA at 125 C")
    monkeypatch.setattr(search, "size_pa", lambda *arguments, **options: "sized")
    monkeypatch.setattr(model, "corner_figures", leaking(cold, hot))
    monkeypatch.setattr(model, "area_um2", lambda sized: 1e5)
    found = search.evaluate(spec, [], search.first_choice(spec), model.Fit())[0]
    assert found.worst["powerdown_ua"] == (hot, search.corner_name("ff", 1.32, 125.0))
    assert (found.shortfalls["powerdown_ua"] > 0) is (hot > spec.target_powerdown_ua)


def evaluation(shortfalls, efficiency, last=()):
    worst = {"overall_efficiency_pct": (efficiency, "tt_1v20_27c")}
    return search.Evaluation(None, None, worst, shortfalls, last=last)


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_rank_prefers_the_smaller_largest_shortfall_in_both_orders(first, second):
    points = [evaluation({"a": 0.1, "b": 0.0}, 30.0), evaluation({"a": 0.05, "b": 0.02}, 30.0)]
    ordered = sorted([points[first], points[second]], key=lambda item: item.rank)
    assert ordered[0] is points[1]


def test_rank_breaks_ties_by_overall_efficiency():
    low, high = evaluation({"a": 0.0}, 33.0), evaluation({"a": 0.0}, 35.0)
    assert min([low, high], key=lambda item: item.rank) is high
    assert min([high, low], key=lambda item: item.rank) is high


def test_rows_ranked_last_yield_to_the_others():
    # Point one misses a ranked-last row by far but the others by less
    one = evaluation({"a": 0.02, "pd": 1.5}, 35.0, last=("pd",))
    two = evaluation({"a": 0.05, "pd": 1.0}, 33.0, last=("pd",))
    assert min([one, two], key=lambda item: item.rank) is one
    assert min([two, one], key=lambda item: item.rank) is one


@pytest.mark.parametrize("old, new, words", [
    ("loaded_q = [0.7, 0.85, 1.0]", "loaded_q = [0.7, 0.7]", "search.loaded_q lists a value twice"),
    ("restoring_stages = [2]", "restoring_stages = [1.5]", "search.restoring_stages must list whole numbers"),
    ("restoring_stages = [2]\n", "", "key search.restoring_stages is missing"),
    ('ranked_last = ["powerdown_current"]', 'ranked_last = ["nokit_row"]', "search.ranked_last names no row"),
    ("switch_ratio = [0.8, 1.0, 1.25]", "switch_ratio = [0.8, \"x\"]", "search.switch_ratio[1] must be a number"),
    ("final_taper = [3.0]", "final_taper = []", "search.final_taper must be a non-empty list"),
], ids=["duplicate", "fraction", "missing", "unknown_row", "garbled", "empty"])
def test_bad_search_table_is_refused(tmp_path, old, new, words):
    text = SPEC.read_text()
    assert old in text
    bad = tmp_path / "bad.toml"
    bad.write_text(text.replace(old, new))
    with pytest.raises(SpecError, match=words.replace("[", r"\[").replace("]", r"\]")):
        load_pa_spec(bad)


@pytest.mark.xfail(strict=True, reason="design review H2: power-down current is ranked after the other rows, so a "
                   "point that breaks its 1 uA limit can beat one that keeps it; the search reads no limits")
def test_point_within_the_powerdown_limit_beats_one_beyond_it():
    # Shortfalls against the 0.85 uA target: 0.95 uA is within the limit, 4 uA far beyond it
    keeps = evaluation({"a": 0.05, "pd": (0.95 - 0.85) / 0.85}, 34.0, last=("pd",))
    breaks = evaluation({"a": 0.04, "pd": (4.0 - 0.85) / 0.85}, 34.5, last=("pd",))
    assert min([keeps, breaks], key=lambda item: item.rank) is keeps
