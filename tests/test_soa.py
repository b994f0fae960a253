"""Device voltage check tests"""

import json
import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from photank import devices, soa

CASES = Path(__file__).parent / "cases"
PAIR_NAMES = [pair for pair, _, _ in soa.PAIRS]
TIME = np.array([0.0, 1e-10, 2e-10, 3e-10, 4e-10])
RUN_TIMEOUT_S = 120

DECK = """* run at tt, 1.2 V, 27 C
.lib cornerMOSlv.lib mos_tt
.include cells.spice
Xdut 0 test_cell
Rload out 0 50
.end
"""


def write_raw(path, columns, ascii=False, points=None):
    names = list(columns)
    matrix = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    rows = len(matrix) if points is None else points
    lines = ["Title: synthetic case", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {rows}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    if ascii:
        lines.append("Values:")
        for index, row in enumerate(matrix[:rows]):
            lines.append(f" {index}\t{row[0]:.15e}")
            lines += [f"\t{value:.15e}" for value in row[1:]]
            lines.append("")
        path.write_text("\n".join(lines) + "\n")
    else:
        path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + matrix[:rows].astype("<f8").tobytes())
    return path


def net(device, terminal):
    return f"{terminal}{device}__label{device}xt{'dgsb'.index(terminal)}"


def device_line(device, model="sg13_lv_nmos"):
    nets = " ".join(net(device, terminal) for terminal in "dgsb")
    return f"X{device} {nets} {model} ad=0.4p pd=2.5u w=1u l=0.13u pre_layout=0"


def write_case(folder, terminals, lines=None, deck=DECK):
    """Write a run folder whose cell holds one device per entry of terminals, each a dict of d g s b arrays."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = lines if lines is not None else [device_line(device) for device in range(len(terminals))]
    cells = ["* The cells of bench rf", ".subckt test_cell vss", *lines, ".ends test_cell"]
    (folder / "cells.spice").write_text("\n".join(cells) + "\n")
    (folder / "run.sp").write_text(deck)
    columns = {"time": TIME, "v(out)": np.zeros_like(TIME)}
    for device, voltages in enumerate(terminals):
        for terminal in "dgsb":
            columns[f"v(xdut.{net(device, terminal)})"] = np.asarray(voltages.get(terminal, np.zeros_like(TIME)))
    write_raw(folder / "rf_nodes.raw", columns)
    return folder


def run_check(capsys, folder, *options):
    earlier = capsys.readouterr().out
    code = soa.main(["run", "--folder", str(folder), *options])
    captured = capsys.readouterr()
    print(earlier + captured.out + captured.err)
    return code, captured.out, captured.err


def checked(capsys, folder, *options):
    code, out, err = run_check(capsys, folder, *options)
    assert code == 0, err
    lines = out.splitlines()
    assert len(lines) == 1 and lines[0].startswith("soa_peak_v = ")
    result = json.loads((folder / "soa.json").read_text())
    assert float(lines[0].split(" = ")[1]) == pytest.approx(result["worst"]["value"], rel=1e-5)
    return result


def drain_case(folder, peak):
    return write_case(folder, [{"d": np.array([0.0, 0.7, peak, 0.3, 0.0])}])


# Peaks and the worst device

@pytest.mark.parametrize("offset, expected", [(1e-4, 1), (-1e-4, 0)])
def test_just_past_the_limit(tmp_path, capsys, offset, expected):
    peak = soa.LIMIT_V + offset
    print(f"soa: drain peak {peak:.4f} V against {soa.LIMIT_V} V")
    result = checked(capsys, drain_case(tmp_path / "rf" / "tt_1v20_27c", peak))
    assert result["worst"]["value"] == pytest.approx(peak, abs=1e-12)
    assert result["worst"]["pair"] == "drain-source"
    assert result["worst"]["time"] == pytest.approx(2e-10)
    pending = tmp_path / "pending"
    pending.write_text("pa:spec:output_power  another row\n")
    earlier = capsys.readouterr()
    code = soa.main(["report", str(tmp_path / "rf"), "--pending", str(pending)])
    captured = capsys.readouterr()
    print(earlier.out + earlier.err + captured.out + captured.err)
    assert code == expected
    assert f"soa_peak_v = {peak:.6g}" in captured.out.splitlines()


@pytest.mark.parametrize("peak, expected, words", [
    (soa.LIMIT_V, 0, "soa: met"),
    (math.nextafter(soa.LIMIT_V, 2.0), 1, "soa: unmet"),
    (math.nextafter(soa.LIMIT_V, 1.0), 0, "soa: met"),
], ids=["exactly", "a_hair_above", "a_hair_below"])
def test_limit_itself_is_met(tmp_path, capsys, peak, expected, words):
    print(f"soa: drain peak {peak!r} V against {soa.LIMIT_V} V")
    result = checked(capsys, drain_case(tmp_path / "rf" / "tt_1v20_27c", peak))
    assert result["worst"]["value"] == peak
    pending = tmp_path / "pending"
    pending.write_text("pa:spec:output_power  another row\n")
    earlier = capsys.readouterr()
    code = soa.main(["report", str(tmp_path / "rf"), "--pending", str(pending)])
    captured = capsys.readouterr()
    print(earlier.out + earlier.err + captured.out + captured.err)
    assert code == expected
    assert words in captured.out + captured.err


@pytest.mark.parametrize("order", [(1.1, 1.3), (1.3, 1.1)])
def test_worst_device_in_either_order(tmp_path, capsys, order):
    terminals = [{"d": np.array([0.0, peak, 0.2, 0.0, 0.0])} for peak in order]
    result = checked(capsys, write_case(tmp_path, terminals))
    worst = int(np.argmax(order))
    print(f"soa: peaks {order}, worst x{worst}")
    assert result["worst"]["device"] == f"xdut.x{worst}"
    assert result["worst"]["value"] == pytest.approx(1.3)
    assert [row["value"] for row in result["devices"]] == pytest.approx(sorted(order, reverse=True))


PAIR_CASES = {
    "drain-source": {"d": 1.0, "g": 0.5, "s": 0.0, "b": 0.45},
    "gate-source": {"d": 0.45, "g": 1.0, "s": 0.0, "b": 0.6},
    "gate-drain": {"d": 0.0, "g": 1.0, "s": 0.45, "b": 0.6},
    "gate-bulk": {"d": 0.6, "g": 1.0, "s": 0.45, "b": 0.0},
}


def expected_pairs(values):
    return {pair: abs(values["dgsb"[first]] - values["dgsb"[second]]) for pair, first, second in soa.PAIRS}


@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("pair", PAIR_NAMES)
def test_each_pair_worst_in_turn(tmp_path, capsys, pair, sign):
    values = PAIR_CASES[pair]
    terminals = {terminal: sign * np.array([0.0, 0.1, 0.0, value, 0.0]) for terminal, value in values.items()}
    result = checked(capsys, write_case(tmp_path, [terminals]))
    worst = result["worst"]
    print(f"soa: {pair} case, sign {sign:+g}: {worst['pairs']}")
    assert worst["pair"] == pair
    assert worst["value"] == pytest.approx(1.0)
    assert worst["time"] == pytest.approx(3e-10)
    assert worst["pairs"] == pytest.approx(expected_pairs(values))


def test_ground_terminal_reads_zero(tmp_path, capsys):
    lines = ["X0 d0__label0xt0 g0__label0xt1 vss vss sg13_lv_pmos w=1u l=0.13u"]
    folder = write_case(tmp_path, [{"d": np.array([0.0, 0.0, -1.2, 0.0, 0.0]), "g": np.full(5, 0.2)}], lines)
    worst = checked(capsys, folder)["worst"]
    assert worst["pair"] == "gate-drain"
    assert worst["pairs"] == pytest.approx({"drain-source": 1.2, "gate-source": 0.2, "gate-drain": 1.4,
                                             "gate-bulk": 0.2})


def test_ascii_raw_reads_as_binary(tmp_path):
    columns = {"time": TIME, "v(a)": np.array([0.1, -0.2, 1e-13, 3.0, 0.5]), "v(xdut.b)": np.arange(5.0)}
    binary = soa.read_raw(write_raw(tmp_path / "binary.raw", columns))
    text = soa.read_raw(write_raw(tmp_path / "ascii.raw", columns, ascii=True))
    assert list(text) == list(binary) == list(columns)
    for name in columns:
        np.testing.assert_allclose(text[name], binary[name], rtol=1e-14)
        np.testing.assert_array_equal(binary[name], columns[name])


# Inputs that must fail

def remove(path):
    path.unlink()


def garble(path):
    path.write_bytes(np.random.default_rng(1).bytes(4000))


def truncate_values(path):
    path.write_bytes(path.read_bytes()[:-8])


def truncate_header(path):
    path.write_bytes(path.read_bytes()[:60])


def put_nan(path):
    data = bytearray(path.read_bytes())
    data[-8:] = np.array([np.nan]).tobytes()
    path.write_bytes(bytes(data))


def empty_plot(path):
    columns = {"time": TIME[:0], "v(out)": TIME[:0]}
    write_raw(path, columns)


def drop_node(path):
    columns = soa.read_raw(path)
    del columns["v(xdut.g0__label0xt1)"]
    write_raw(path, columns)


def truncate_ascii(path):
    columns = soa.read_raw(path)
    write_raw(path, columns, ascii=True)
    path.write_text(path.read_text()[:-200])


RAW_FAULTS = [
    (remove, "file not found"),
    (garble, "not an ngspice raw file"),
    (truncate_values, "truncated"),
    (truncate_header, "not an ngspice raw file"),
    (put_nan, "is not finite at point 4"),
    (empty_plot, "has no points"),
    (drop_node, "no vector v(xdut.g0__label0xt1) for terminal g of xdut.x0"),
    (truncate_ascii, "truncated"),
]


def assert_fails(capsys, folder, message, *options):
    code, out, err = run_check(capsys, folder, *options)
    assert code == 1
    assert message in err
    assert "soa_peak_v" not in out
    assert not (folder / "soa.json").exists()


@pytest.mark.parametrize("fault, message", RAW_FAULTS, ids=[fault.__name__ for fault, _ in RAW_FAULTS])
def test_bad_raw_fails(tmp_path, capsys, fault, message):
    folder = drain_case(tmp_path, 1.0)
    fault(folder / "rf_nodes.raw")
    assert_fails(capsys, folder, message)


def test_no_lv_device_fails(tmp_path, capsys):
    lines = ["X0 a__x0 b__x1 vss rppd w=0.5u l=38u", "X1 a__x0 vss cap_cmim w=10u l=10u"]
    assert_fails(capsys, write_case(tmp_path, [], lines), "no sg13_lv_nmos or sg13_lv_pmos under Xdut")


def test_no_instance_of_the_cells_fails(tmp_path, capsys):
    folder = write_case(tmp_path, [{}], deck=DECK.replace("test_cell", "other_cell"))
    assert_fails(capsys, folder, "no instance of a subcircuit of")


def test_deck_without_the_cells_fails(tmp_path, capsys):
    folder = write_case(tmp_path, [{}], deck=DECK.replace(".include cells.spice\n", ""))
    assert_fails(capsys, folder, "does not include cells.spice")


@pytest.mark.parametrize("name", ["run.sp", "cells.spice"])
def test_missing_netlist_fails(tmp_path, capsys, name):
    folder = drain_case(tmp_path, 1.0)
    (folder / name).unlink()
    assert_fails(capsys, folder, f"{name}: file not found")


@pytest.mark.parametrize("name, old, new, message", [
    ("cells.spice", ".subckt test_cell vss\n", "", "cells.spice: line 3: .ends without .subckt"),
    ("cells.spice", "pre_layout=0\n", "pre_layout=0 vss\n", "cells.spice: line 3: instance X0 has 'vss' after its parameters"),
    ("run.sp", ".lib cornerMOSlv.lib", "+ .lib cornerMOSlv.lib", "run.sp: line 2: continuation line with nothing"),
], ids=["stray_ends", "token_after_parameters", "continuation_first"])
def test_unreadable_netlist_fails(tmp_path, capsys, name, old, new, message):
    folder = drain_case(tmp_path, 1.0)
    text = (folder / name).read_text()
    assert old in text
    (folder / name).write_text(text.replace(old, new, 1))
    assert_fails(capsys, folder, message)


@pytest.mark.parametrize("peaks", [(1.2, 1.35), (1.35, 1.2)])
def test_two_records_give_the_worst_of_both_in_either_order(tmp_path, capsys, peaks):
    folder = drain_case(tmp_path / "tt_1v20_27c", peaks[0])
    (folder / "rf_nodes.raw").rename(folder / "low_nodes.raw")
    drain_case(tmp_path / "second", peaks[1])
    (tmp_path / "second" / "rf_nodes.raw").rename(folder / "high_nodes.raw")
    result = checked(capsys, folder, "--raw", "low_nodes.raw", "--raw", "high_nodes.raw", "--remove")
    worst = max(peaks)
    print(f"soa: records at {peaks[0]} and {peaks[1]} V, worst {result['worst']['value']} V")
    assert result["worst"]["value"] == pytest.approx(worst, abs=1e-12)
    assert result["worst"]["raw"] == ("low_nodes.raw" if peaks[0] > peaks[1] else "high_nodes.raw")
    assert result["worst"]["pairs"]["drain-source"] == pytest.approx(worst, abs=1e-12)
    assert result["raw"] == ["low_nodes.raw", "high_nodes.raw"]
    assert not (folder / "low_nodes.raw").exists() and not (folder / "high_nodes.raw").exists()


def test_second_record_missing_fails(tmp_path, capsys):
    folder = drain_case(tmp_path / "tt_1v20_27c", 1.2)
    code, _, err = run_check(capsys, folder, "--raw", "rf_nodes.raw", "--raw", "high_nodes.raw")
    assert code == 1 and "high_nodes.raw: file not found" in err


def test_remove_drops_the_raw_file_only_after_a_check(tmp_path, capsys):
    folder = drain_case(tmp_path / "tt_1v20_27c", 1.25)
    checked(capsys, folder, "--remove")
    assert not (folder / "rf_nodes.raw").exists()
    code, _, err = run_check(capsys, folder, "--remove")
    assert code == 1 and "file not found" in err


def test_remove_keeps_a_raw_file_that_fails(tmp_path, capsys):
    folder = drain_case(tmp_path / "tt_1v20_27c", 1.25)
    (folder / "cells.spice").write_text("* no cell\n")
    code, _, _ = run_check(capsys, folder, "--remove")
    assert code == 1 and (folder / "rf_nodes.raw").is_file()


def test_folder_from_environment(tmp_path, capsys, monkeypatch):
    folder = drain_case(tmp_path / "ss_1v08_125c", 1.25)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert soa.main(["run"]) == 0
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    assert captured.out == "soa_peak_v = 1.25\n"
    assert "xdut.x0" in captured.err and "drain-source" in captured.err and "2e-10 s" in captured.err
    result = json.loads((folder / "soa.json").read_text())
    assert result["corner"] == "ss_1v08_125c"
    assert result["title"] == "* run at tt, 1.2 V, 27 C"


# Names of extracted devices

EXTRACTED = """* amp, extracted
.subckt amp in out vdd vss
X0 out__label1xt0 in__label2xt3 vss__label3xt1 vss__label3xt2 sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u
* a comment between a line and its continuation
+ l=0.13u pre_layout=0
X1 vss__label3xt5 in__label2xt4 out__label1xt1 vss__label3xt6 sg13_lv_nmos w = 2u l=0.13u  ; trailing comment
X2 out__label1xt2 in__label2xt5 vdd vdd sg13_lv_pmos w=3u l=0.13u
X3 out__label1xt3 bias__a_1_2t0 vdd vdd sg13_lv_pmos w=1u l=0.13u
X4 vdd out__label1xt4 rppd w=0.5u l=10u
XC1 out__label1xt0 vss cap_cmim w=10u l=10u
R1 out__label1xt0 out__label1xt1 2.5
.ends amp
.subckt top in out vdd vss
XA in out vdd vss amp
.ends top
"""

SCHEMATIC = """* amp schematic
.subckt amp in out vdd vss
XMN out in vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMP1 out in vdd vdd sg13_lv_pmos w=3000n l=0.13u ng=1
XMP2 vdd in out vdd sg13_lv_pmos w=6.008u l=0.13u ng=2
XMW out in vdd vdd sg13_lv_pmos w=3.012u l=0.13u ng=1
XMB out in vdd vss sg13_lv_pmos w=3u l=0.13u ng=1
XMG out out vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XMM out in vdd vdd sg13_lv_nmos w=3u l=0.13u ng=1
XR vdd out vss rppd w=0.5u l=10u
.ends amp
"""

NAMING_DECK = """* run at ff, 1.32 V, -40 C
.include "cells.spice"
XDUT in out vdd 0 top
.end
"""


def naming_case(folder):
    folder.mkdir()
    (folder / "cells.spice").write_text(EXTRACTED)
    (folder / "run.sp").write_text(NAMING_DECK)
    (folder / "schematic.spice").write_text(SCHEMATIC)
    inside = "xdut.xa."
    columns = {"time": TIME, "v(in)": np.full(5, 0.5), "v(out)": np.full(5, 0.7), "v(vdd)": np.full(5, 1.2)}
    for name in ("out__label1xt0", "out__label1xt1", "out__label1xt2", "out__label1xt3", "out__label1xt4",
                 "vss__label3xt1", "vss__label3xt2", "vss__label3xt5", "vss__label3xt6"):
        columns[f"v({inside}{name})"] = np.full(5, 0.7 if name.startswith("out") else 0.0)
    for name in ("in__label2xt3", "in__label2xt4", "in__label2xt5"):
        columns[f"v({inside}{name})"] = np.full(5, 0.5)
    columns[f"v({inside}bias__a_1_2t0)"] = np.array([0.0, 0.0, -0.3, 0.0, 0.0])
    write_raw(folder / "rf_nodes.raw", columns)
    return folder


def test_flattened_node_names(tmp_path):
    folder = naming_case(tmp_path / "case")
    found = soa.deck_devices(soa.read_netlist(folder / "run.sp", deck=True), soa.read_netlist(folder / "cells.spice"))
    nodes = {device.name: device.nodes for device in found}
    print(f"soa: flattened {nodes}")
    assert nodes == {
        "xdut.xa.x0": ("xdut.xa.out__label1xt0", "xdut.xa.in__label2xt3", "xdut.xa.vss__label3xt1",
                       "xdut.xa.vss__label3xt2"),
        "xdut.xa.x1": ("xdut.xa.vss__label3xt5", "xdut.xa.in__label2xt4", "xdut.xa.out__label1xt1",
                       "xdut.xa.vss__label3xt6"),
        "xdut.xa.x2": ("xdut.xa.out__label1xt2", "xdut.xa.in__label2xt5", "vdd", "vdd"),
        "xdut.xa.x3": ("xdut.xa.out__label1xt3", "xdut.xa.bias__a_1_2t0", "vdd", "vdd"),
    }
    assert found[1].params["w"] == "2u"


def test_readable_names_and_schematic_candidates(tmp_path, capsys):
    folder = naming_case(tmp_path / "case")
    result = checked(capsys, folder, "--schematic", str(folder / "schematic.spice"))
    rows = {row["device"]: row for row in result["devices"]}
    assert rows["xdut.xa.x0"]["description"] == "sg13_lv_nmos w=2u l=0.13u d=out g=in s=vss b=vss"
    assert rows["xdut.xa.x3"]["description"] == "sg13_lv_pmos w=1u l=0.13u d=out g=bias s=vdd b=vdd"

    # Match by model, gate, drain and source in either order, bulk and finger width within 5 nm
    assert rows["xdut.xa.x0"]["schematic"] == ["XMN"]
    assert rows["xdut.xa.x1"]["schematic"] == ["XMN"]
    assert rows["xdut.xa.x2"]["schematic"] == ["XMP1", "XMP2"]
    assert rows["xdut.xa.x3"]["schematic"] == []
    assert soa.candidate_text(["XMN"]) == "schematic XMN"
    assert soa.candidate_text(["XMP1", "XMP2"]) == "one of 2 schematic devices XMP1 XMP2"

    # Name the worst, whose gate swings below ground, in the diagnostic line
    assert result["worst"]["device"] == "xdut.xa.x3"
    assert result["worst"]["pair"] == "gate-source"
    assert result["worst"]["value"] == pytest.approx(1.5)
    assert result["corner"] == "case" and result["title"] == "* run at ff, 1.32 V, -40 C"


def test_schematic_message_names_the_match(tmp_path, capsys):
    folder = naming_case(tmp_path / "case")
    columns = soa.read_raw(folder / "rf_nodes.raw")
    columns["v(xdut.xa.bias__a_1_2t0)"] = np.zeros(5)
    columns["v(xdut.xa.in__label2xt5)"] = np.array([0.5, 0.5, 0.5, -0.6, 0.5])
    write_raw(folder / "rf_nodes.raw", columns)
    code, _, err = run_check(capsys, folder, "--schematic", str(folder / "schematic.spice"))
    assert code == 0
    assert "xdut.xa.x2 (sg13_lv_pmos w=3u l=0.13u d=out g=in s=vdd b=vdd, one of 2 schematic devices XMP1 XMP2)" in err
    assert "gate-source 1.8 V at 3e-10 s" in err


def test_missing_schematic_fails(tmp_path, capsys):
    folder = naming_case(tmp_path / "case")
    assert_fails(capsys, folder, "absent.spice: file not found", "--schematic", str(tmp_path / "absent.spice"))


# Report over bench folders

def bench(tmp_path, peaks, name="rf"):
    folder = tmp_path / name
    for corner, peak in peaks.items():
        drain_case(folder / corner, peak)
        assert soa.main(["run", "--folder", str(folder / corner)]) == 0
    return folder


def run_report(capsys, tmp_path, benches, listed):
    pending = tmp_path / "pending"
    rows = ["pa:spec:output_power       a row of another check"]
    if listed:
        rows.append("photank:soa:pa_vmcd         drain overshoot in power-down")
    pending.write_text("\n".join(rows) + "\n")
    earlier = capsys.readouterr()
    code = soa.main(["report", *map(str, benches), "--pending", str(pending)])
    captured = capsys.readouterr()
    print(earlier.out + earlier.err + captured.out + captured.err)
    return code, captured.out, captured.err


@pytest.mark.parametrize("peak, listed, expected, words", [
    (1.2, False, 0, "soa: met"),
    (1.7, True, 0, "stays open"),
    (1.7, False, 1, "is not in"),
    (1.2, True, 1, "still in"),
])
def test_report_pending_rows(tmp_path, capsys, peak, listed, expected, words):
    benches = [bench(tmp_path, {"tt_1v20_27c": 0.9, "ss_1v08_125c": peak})]
    code, out, err = run_report(capsys, tmp_path, benches, listed)
    assert code == expected
    assert words in out + err
    assert f"soa_peak_v = {peak:.6g}" in out.splitlines()
    assert "rf/ss_1v08_125c" in out.splitlines()[out.splitlines().index(f"soa_peak_v = {peak:.6g}") + 1]


@pytest.mark.parametrize("order", [(1.3, 1.45), (1.45, 1.3)])
def test_report_worst_corner_in_either_order(tmp_path, capsys, order):
    benches = [bench(tmp_path, {"corner_a": order[0]}, "rf"), bench(tmp_path, {"corner_b": order[1]}, "spread")]
    code, out, _ = run_report(capsys, tmp_path, benches, False)
    worst = "rf/corner_a" if order[0] > order[1] else "spread/corner_b"
    assert code == 0
    assert "soa_peak_v = 1.45" in out.splitlines()
    assert out.splitlines()[-2].endswith(f"drain-source at {worst}")


def test_report_missing_result_fails(tmp_path, capsys):
    folder = bench(tmp_path, {"tt_1v20_27c": 1.0})
    (folder / "ff_1v32_m40c").mkdir()
    (folder / "ff_1v32_m40c" / "run.sp").write_text(DECK)
    code, _, err = run_report(capsys, tmp_path, [folder], False)
    assert code == 1
    assert "ff_1v32_m40c/soa.json: file not found" in err


@pytest.mark.parametrize("text, message", [
    ("{", "cannot read"),
    ('{"worst": {"device": "xdut.x0", "pair": "drain-source", "value": NaN, "time": 0}}', "not a finite number"),
    ('{"worst": {"device": "xdut.x0", "pair": "source-bulk", "value": 1.0, "time": 0}}', "not one of the four"),
    ('{"devices": []}', "no worst device"),
])
def test_report_garbled_result_fails(tmp_path, capsys, text, message):
    folder = bench(tmp_path, {"tt_1v20_27c": 1.0})
    (folder / "tt_1v20_27c" / "soa.json").write_text(text)
    code, _, err = run_report(capsys, tmp_path, [folder], False)
    assert code == 1
    assert message in err


def test_report_empty_bench_fails(tmp_path, capsys):
    folder = tmp_path / "rf"
    (folder / "notes").mkdir(parents=True)
    code, _, err = run_report(capsys, tmp_path, [folder], False)
    assert code == 1
    assert "no run folder" in err


def test_report_missing_pending_fails(tmp_path, capsys):
    folder = bench(tmp_path, {"tt_1v20_27c": 1.0})
    assert soa.main(["report", str(folder), "--pending", str(tmp_path / "absent")]) == 1
    assert "absent: file not found" in capsys.readouterr().err


# Hand case in ngspice

HAND_PEAKS = {
    # Drain 0.55 + 0.85 sin from -0.3 V to 1.4 V, gate 0.3 V, source 0.2 V, bulk at ground
    "xdut.xm1": {"drain-source": 1.2, "gate-source": 0.1, "gate-drain": 1.1, "gate-bulk": 0.3},
    # Same drain and gate, source and bulk at ground
    "xdut.xi1.xm2": {"drain-source": 1.4, "gate-source": 0.3, "gate-drain": 1.1, "gate-bulk": 0.3},
}


def test_hand_case_in_ngspice(tmp_path, capsys):
    assert shutil.which("ngspice") is not None, "ngspice is not on PATH"
    shutil.copy(devices.kit_spiceinit(), tmp_path / ".spiceinit")
    shutil.copy(CASES / "soa_hand.sp", tmp_path / "run.sp")
    shutil.copy(CASES / "soa_hand_cells.sp", tmp_path / "cells.spice")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    print("soa: ngspice soa_hand.sp")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, env=environment, capture_output=True,
                                text=True, timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice did not finish soa_hand.sp within {RUN_TIMEOUT_S} s")
    assert result.returncode == 0, (result.stdout + result.stderr)[-2000:]

    for raw in ("rf_nodes.raw", "rf_nodes_ascii.raw"):
        found = checked(capsys, tmp_path, "--raw", raw)
        rows = {row["device"]: row for row in found["devices"]}
        assert set(rows) == set(HAND_PEAKS)
        for device, peaks in HAND_PEAKS.items():
            print(f"soa: {raw} {device} {rows[device]['pairs']} against {peaks}")
            assert rows[device]["pairs"] == pytest.approx(peaks, abs=5e-3)
        assert found["worst"]["device"] == "xdut.xi1.xm2" and found["worst"]["pair"] == "drain-source"
        assert found["worst"]["value"] == pytest.approx(1.4, abs=5e-3)
        assert rows["xdut.xm1"]["description"] == "sg13_lv_nmos w=1u l=0.13u ng=1 d=drain g=gate s=source b=vss"
