"""Own stretch row check tests"""

import csv
import json
import math
from pathlib import Path

import numpy as np
import pytest

from photank import measure, own_rows

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "pa.toml"
FIGURES = Path(__file__).parent / "cases" / "chain" / "figures.csv"
CHAIN = "photank:chain:vco_drive"
SLOW = "photank:mc:slow_corner"
ROWS = own_rows.read_rows(CONFIG, [name for names in own_rows.GROUPS.values() for name in names])
GROUP_OF = {name: key for key, names in own_rows.GROUPS.items() for name in names}

CHAIN_CORNERS = ("ss_1v08_125c_capwcs", "tt_1v20_27c")
SAMPLES = tuple(f"ss_1v08_125c vin_amp=0.3 sample {seed}" for seed in range(1, 9))
GOOD = {"chain_output_power": 5.0, "chain_drain_efficiency": 60.0, "chain_hd3": -30.0,
        "output_power_mismatch_slow": 4.0, "drain_efficiency_mismatch_slow": 55.0}


def places(name):
    return CHAIN_CORNERS if name.startswith("chain_") else SAMPLES


def values_table(changes=None, drop=(), netlist="layout"):
    """Rows of values.csv with good figures everywhere but at the (row, where) pairs that changes gives."""
    changes = changes or {}
    lines = []
    for name in GOOD:
        if name in drop:
            continue
        for where in places(name):
            value = changes.get((name, where), GOOD[name])
            lines.append(f"{name},{where},{value},{ROWS[name].unit},{netlist}")
    return lines


def write_run(folder, lines, notes=(), report=True):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    if report:
        (folder / "report.json").write_text(json.dumps({"verdict": "OPEN", "checks": {"spec": {"notes": list(notes)}}}))
    return folder


def run_report(capsys, tmp_path, lines, listed=(), notes=(), report=True):
    folder = write_run(tmp_path / "pa", lines, notes, report)
    pending = tmp_path / "pending"
    pending.write_text("".join(f"{key}    reason\n" for key in ("photank:other:row", *listed)))
    print(f"own rows: report with {', '.join(listed) or 'no row'} listed")
    code = own_rows.main(["report", str(folder), "--config", str(CONFIG), "--pending", str(pending)])
    out, err = capsys.readouterr()
    return code, out, err


def just_past(row):
    return row.least - 1e-3 if row.least is not None else row.most + 1e-3


def test_rows_read_from_the_configuration():
    assert ROWS["chain_output_power"].least == 3.0
    assert ROWS["chain_hd3"].most == -25.0
    assert ROWS["chain_drain_efficiency"].runs == 2
    assert ROWS["output_power_mismatch_slow"].runs == 8


def test_all_met(tmp_path, capsys):
    code, out, _ = run_report(capsys, tmp_path, values_table())
    assert code == 0
    assert f"own rows {CHAIN}: met" in out
    assert f"own rows {SLOW}: met" in out


@pytest.mark.parametrize("name", list(GOOD))
@pytest.mark.parametrize("listed, expected, words", [
    (False, 1, "is not in"),
    (True, 0, "stays open"),
])
def test_just_past_each_limit(tmp_path, capsys, name, listed, expected, words):
    row = ROWS[name]
    where = places(name)[-1]
    value = just_past(row)
    code, out, err = run_report(capsys, tmp_path, values_table({(name, where): value}),
                                [GROUP_OF[name]] if listed else [])
    assert code == expected
    assert f"own rows {GROUP_OF[name]}: unmet" in out + err
    assert words in out + err
    assert f"{name}: worst {value:.6g} {row.unit} at {where} ({row.limit_text()}), {row.runs} values, missed" in out


@pytest.mark.parametrize("name", list(GOOD))
def test_at_each_limit_is_met(tmp_path, capsys, name):
    row = ROWS[name]
    value = row.least if row.least is not None else row.most
    code, out, _ = run_report(capsys, tmp_path, values_table({(name, places(name)[0]): value}))
    assert code == 0
    assert f"{name}: worst {value:.6g}" in out and out.count(", met") == len(GOOD)


@pytest.mark.parametrize("name, figures", [
    ("chain_output_power", (2.0, 4.0)),
    ("chain_output_power", (4.0, 2.0)),
    ("chain_hd3", (-20.0, -30.0)),
    ("chain_hd3", (-30.0, -20.0)),
    ("drain_efficiency_mismatch_slow", (40.0, 50.0)),
    ("drain_efficiency_mismatch_slow", (50.0, 40.0)),
])
def test_worst_in_either_order(tmp_path, capsys, name, figures):
    where = places(name)[:2]
    code, out, _ = run_report(capsys, tmp_path, values_table(dict(zip(((name, place) for place in where), figures))),
                              [GROUP_OF[name]])
    row = ROWS[name]
    worst = min(zip(figures, where), key=lambda pair: row.margin(pair[0]))
    assert code == 0
    assert f"{name}: worst {worst[0]:.6g} {row.unit} at {worst[1]} " in out


@pytest.mark.parametrize("key", [CHAIN, SLOW])
def test_listed_row_that_is_met_fails(tmp_path, capsys, key):
    code, _, err = run_report(capsys, tmp_path, values_table(), [key])
    assert code == 1
    assert f"row {key} is still in" in err


def test_missing_values_file_fails(tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text(f"{CHAIN}    reason\n")
    assert own_rows.main(["report", str(tmp_path / "absent"), "--config", str(CONFIG), "--pending", str(pending)]) == 1
    assert "values.csv: file not found" in capsys.readouterr().err


@pytest.mark.parametrize("change, message", [
    ({("chain_hd3", "tt_1v20_27c"): "abc"}, "is not a number"),
    ({("chain_hd3", "tt_1v20_27c"): "nan"}, "is not finite"),
    ({("chain_hd3", "tt_1v20_27c"): "-30,extra"}, "wrong number of fields"),
])
def test_garbled_value_fails(tmp_path, capsys, change, message):
    code, _, err = run_report(capsys, tmp_path, values_table(change), [CHAIN, SLOW])
    assert code == 1
    assert message in err


def test_garbled_header_fails(tmp_path, capsys):
    folder = write_run(tmp_path / "pa", values_table())
    path = folder / "spec" / "values.csv"
    path.write_text(path.read_text().replace("row,where,value,unit,netlist", "row,where,value,unit", 1))
    pending = tmp_path / "pending"
    pending.write_text("")
    assert own_rows.main(["report", str(folder), "--config", str(CONFIG), "--pending", str(pending)]) == 1
    assert "header lacks netlist" in capsys.readouterr().err


def test_missing_row_fails(tmp_path, capsys):
    code, _, err = run_report(capsys, tmp_path, values_table(drop=("chain_hd3",)), [CHAIN, SLOW])
    assert code == 1
    assert "no row chain_hd3" in err


def test_missing_row_without_report_fails(tmp_path, capsys):
    code, _, err = run_report(capsys, tmp_path, values_table(drop=("chain_hd3",)), [CHAIN, SLOW], report=False)
    assert code == 1
    assert "report.json: file not found" in err


def test_missing_run_fails(tmp_path, capsys):
    lines = [line for line in values_table() if not line.startswith("output_power_mismatch_slow,") or "sample 8" not in line]
    code, _, err = run_report(capsys, tmp_path, lines, [CHAIN, SLOW])
    assert code == 1
    assert "7 values of row output_power_mismatch_slow where its corners and samples give 8" in err


def test_schematic_values_fail(tmp_path, capsys):
    code, _, err = run_report(capsys, tmp_path, values_table(netlist="schematic"), [CHAIN, SLOW])
    assert code == 1
    assert "on the schematic netlist only" in err


SETTLING_REASON = ("4 of 8 runs gave no value: at ss_1v08_125c vin_amp=0.3 sample 2, the post of bench rf exited with 1:"
                   " measure rf: rf_wave.txt: load voltage of the last period differs from the first by 3.88 % of its"
                   " peak (limit 2 %); not periodic, still settling")
CRASH_REASON = ("1 of 2 runs gave no value: at tt_1v20_27c, the command of bench chain exited with 1: chain run: file"
                " not found: build/vco/vco_lc.spice; the chain bench includes it")


def unmeasured(names, reason):
    return [f"stretch row {name}, not measured: {reason}" for name in names]


@pytest.mark.parametrize("listed, expected", [(True, 0), (False, 1)])
def test_unsettled_rows_miss(tmp_path, capsys, listed, expected):
    names = ("output_power_mismatch_slow", "drain_efficiency_mismatch_slow")
    code, out, err = run_report(capsys, tmp_path, values_table(drop=names), [SLOW] if listed else [],
                                unmeasured(names, SETTLING_REASON))
    assert code == expected
    assert "output_power_mismatch_slow: not measured: 4 of 8 runs gave no value" in out
    assert f"own rows {SLOW}: unmet" in out + err


def test_row_not_measured_for_another_reason_fails(tmp_path, capsys):
    names = ("chain_output_power", "chain_drain_efficiency", "chain_hd3")
    code, _, err = run_report(capsys, tmp_path, values_table(drop=names), [CHAIN, SLOW], unmeasured(names, CRASH_REASON))
    assert code == 1
    assert "not because a record was still settling" in err


def test_settling_words_are_the_measurements(tmp_path):
    voltage = np.concatenate((np.sin(np.linspace(0, 2 * np.pi, 64, endpoint=False)),
                              1.1 * np.sin(np.linspace(0, 2 * np.pi, 64, endpoint=False))))
    window = measure.Window(periods=2, points_per_period=64, frequency=2.4e9, start=0.0)
    with pytest.raises(measure.MeasureError) as error:
        measure.check_periodic(tmp_path / "rf_wave.txt", voltage, window)
    assert own_rows.SETTLING in str(error.value)


def test_missing_pending_fails(tmp_path, capsys):
    folder = write_run(tmp_path / "pa", values_table())
    assert own_rows.main(["report", str(folder), "--config", str(CONFIG), "--pending", str(tmp_path / "absent")]) == 1
    assert "absent: file not found" in capsys.readouterr().err


def test_row_that_is_not_stretch_fails(tmp_path):
    config = tmp_path / "pa.toml"
    config.write_text('[[spec]]\nname = "chain_hd3"\nfigure = "chain.hd3_dbc"\nmax = -25.0\ncorners = ["tt_1v20_27c"]\n')
    with pytest.raises(own_rows.RowsError, match="not a stretch row"):
        own_rows.read_rows(config, ["chain_hd3"])


# Committed figures of the two cases

def committed_figures():
    lines = FIGURES.read_text().splitlines()
    assert lines[0].startswith("# Generated by tests/cases/chain/generate.py"), lines[0]
    return list(csv.DictReader(lines[1:]))


def test_committed_table_reads():
    rows = committed_figures()
    assert {row["row"] for row in rows} == set(GOOD)
    for name in GOOD:
        assert len([row for row in rows if row["row"] == name]) == ROWS[name].runs, name
    for row in rows:
        assert row["value"] == "" or math.isfinite(float(row["value"])), row
        assert row["value"] != "" or row["note"], row


def misses_of(names):
    misses = []
    for name in names:
        row = ROWS[name]
        for entry in [entry for entry in committed_figures() if entry["row"] == name]:
            if entry["value"] == "":
                misses.append(f"{name} at {entry['where']}: {entry['note']}")
            elif row.margin(float(entry["value"])) < 0:
                misses.append(f"{name} at {entry['where']}: {entry['value']} {row.unit} ({row.limit_text()})")
    return misses


def test_committed_chain_figures_meet_their_rows():
    misses = misses_of(own_rows.GROUPS["photank:chain:vco_drive"])
    assert not misses, "; ".join(misses)


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="the slow hot corner's mismatch samples miss or"
                                       " still settle (photank:mc:slow_corner in signoff/pending)")
def test_committed_mismatch_figures_meet_their_rows():
    misses = misses_of(own_rows.GROUPS["photank:mc:slow_corner"])
    assert not misses, "; ".join(misses)
