"""Chain bench tests"""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from photank import chain, measure, waveform
from photank.waveform import MeasureError
from records import write_wrdata

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "chain"

# A carrier off 2.4 GHz, sampled at a step that is no fraction of its period
FREQUENCY = 2.4371e9
STEP = 1e-12
START = 8e-9
END = 50e-9
KEEP_NS = 40.0
PERIODS = math.floor(KEEP_NS * 1e-9 * FREQUENCY)
A1, A3, A5 = 0.8, 0.08, 0.03
OUTP_FIRST, OUTP_SECOND = 0.4, 0.5
VDD = 1.2
STAGE_CURRENT = 0.01
DRIVER_CURRENT = 0.002


def write_record(path, time, frequency=FREQUENCY, load=None, drop=None):
    phase = 2 * math.pi * frequency * (time - START)
    if load is None:
        load = A1 * np.sin(phase) + A3 * np.sin(3 * phase) + A5 * np.sin(5 * phase)
    gate = VDD / 2 * (1 - np.cos(phase))
    columns = {
        "time": time,
        "v(rfout)": load,
        "i(vload)": load / 50.0,
        "v(vdd)": np.full_like(time, VDD),
        "i(vdd)": np.full_like(time, -STAGE_CURRENT),
        "v(vdd_drv)": np.full_like(time, VDD),
        "i(vdrv)": np.full_like(time, -DRIVER_CURRENT),
        "v(xdut.gate_n)": gate,
        "v(xdut.gate_p)": gate,
        # The oscillator's output, whose second harmonic makes it cross its mean four times a period
        "v(outp)": VDD + OUTP_FIRST * np.sin(phase) - OUTP_SECOND * np.cos(2 * phase),
    }
    if drop:
        del columns[drop]

    return write_wrdata(path, columns)


def record_times(start=START, end=END):
    return start + np.arange(round((end - start) / STEP) + 1) * STEP


@pytest.fixture(scope="module")
def hand_record(tmp_path_factory):
    print(f"chain: hand record at {FREQUENCY / 1e9:g} GHz, {PERIODS} periods in {KEEP_NS:g} ns")
    return write_record(tmp_path_factory.mktemp("chain") / "chain_wave.txt", record_times())


# Frequency and figures

def test_frequency_of_the_hand_case(hand_record):
    figures = chain.chain_figures(hand_record, KEEP_NS, END * 1e9)
    assert figures["frequency_ghz"] == pytest.approx(FREQUENCY / 1e9, rel=1e-7)
    assert figures["kept_periods"] == PERIODS


def test_outp_would_give_twice_the_frequency(hand_record):
    record = measure.read_waveforms(hand_record, chain.COLUMNS)
    time = record.columns["time"]
    kept = time >= time[-1] - KEEP_NS * 1e-9
    outp = record.columns["v(outp)"][kept]
    load = record.columns["v(rfout)"][kept]
    outp_rises = waveform.crossings(time[kept], outp, float(np.mean(outp)))[0].size
    load_rises = waveform.crossings(time[kept], load, float(np.mean(load)))[0].size
    assert outp_rises == pytest.approx(2 * load_rises, abs=2)


def test_figures_equal_measure_rf_at_the_frequency(hand_record):
    figures = chain.chain_figures(hand_record, KEEP_NS)
    expected = measure.measure_rf(hand_record, FREQUENCY, 50.0, PERIODS)
    assert set(expected) <= set(figures)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-6, abs=1e-6), name
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10(A1**2 / 100 / 1e-3), abs=1e-3)
    assert figures["outp_hd2_ratio"] == pytest.approx(OUTP_SECOND / OUTP_FIRST, rel=1e-3)


def test_short_record_fails(tmp_path):
    path = write_record(tmp_path / "chain_wave.txt", record_times(start=END - 30e-9))
    with pytest.raises(MeasureError, match="shorter than the kept window"):
        chain.chain_figures(path, KEEP_NS)


def test_record_short_of_the_run_fails(hand_record):
    with pytest.raises(MeasureError, match="stopped early"):
        chain.chain_figures(hand_record, KEEP_NS, run_ns=60.0)


def test_flat_load_fails(tmp_path):
    time = record_times()
    path = write_record(tmp_path / "chain_wave.txt", time, load=np.full_like(time, 0.1))
    with pytest.raises(MeasureError, match="no carrier"):
        chain.chain_figures(path, KEEP_NS)


def test_frequency_step_fails(tmp_path):
    time = record_times()
    load = np.where(time < 30e-9, np.sin(2 * math.pi * FREQUENCY * time), np.sin(2 * math.pi * 1.3 * FREQUENCY * time))
    path = write_record(tmp_path / "chain_wave.txt", time, load=load)
    with pytest.raises(MeasureError, match="no steady carrier"):
        chain.chain_figures(path, KEEP_NS)


def test_missing_outp_fails(tmp_path):
    path = write_record(tmp_path / "chain_wave.txt", record_times(), drop="v(outp)")
    with pytest.raises(MeasureError, match=r"header lacks v\(outp\)"):
        chain.chain_figures(path, KEEP_NS)


def test_lengths_cut_the_record(hand_record, tmp_path):
    path = tmp_path / "chain_wave.txt"
    shutil.copy(hand_record, path)
    rows = chain.figures_at_lengths(path, [30.0, 50.0], KEEP_NS)
    assert rows[0][1] == {} and "shorter than the kept window" in rows[0][2]
    assert rows[1][1]["frequency_ghz"] == pytest.approx(FREQUENCY / 1e9, rel=1e-7)
    assert sorted(item.name for item in tmp_path.iterdir()) == ["chain_wave.txt"]


# Deck

def included_files(folder):
    files = []
    for name in ("vco.spice", "vco_offchip.spice", "tank.spice", "filter.spice", "pa_offchip.spice"):
        path = folder / name
        path.write_text(f"* {name}\n")
        files.append(path)
    return files


def test_deck_includes_each_file_once(tmp_path):
    files = included_files(tmp_path)
    header = tmp_path / "header.spice"
    header.write_text(f"* tt_1v20_27c\n.param vdd=1.2\n.include \"{files[3]}\"\n.include \"{files[4]}\"\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    deck = chain.write_deck(tmp_path, header, netlist, chain.deck_params(250.0, 40.0, 4.0), files).read_text()
    lines = deck.splitlines()
    assert lines[0] == chain.TEMPLATE.read_text().splitlines()[0]
    includes = [line for line in lines if line.startswith(".include")]
    assert includes == [f".include \"{files[3]}\"", f".include \"{files[4]}\"",
                        *(f".include \"{path}\"" for path in files[:3]), f".include \"{netlist}\""]
    assert ".param chain_stop=2.5e-07" in lines
    assert ".param chain_step=4e-12" in lines
    assert ".param chain_start=2.09e-07" in lines
    assert deck.endswith(chain.TEMPLATE.read_text().partition("\n")[2])


def test_deck_names_a_missing_file(tmp_path):
    files = included_files(tmp_path)
    files[0].unlink()
    header = tmp_path / "header.spice"
    header.write_text("* tt_1v20_27c\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    with pytest.raises(chain.ChainError, match=f"file not found: {files[0]}"):
        chain.write_deck(tmp_path, header, netlist, chain.deck_params(), files)


def test_window_longer_than_run_fails():
    with pytest.raises(chain.ChainError, match="longer than the run"):
        chain.deck_params(run_ns=30.0, keep_ns=40.0)


# Command

def command_case(tmp_path, monkeypatch):
    files = included_files(tmp_path)
    monkeypatch.setattr(chain, "INCLUDED", tuple(files))
    header = tmp_path / "header.spice"
    header.write_text("* tt_1v20_27c\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    folder = tmp_path / "run"
    folder.mkdir()
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_1v08_125c_capwcs")
    return folder


def test_command_prints_the_figures(tmp_path, monkeypatch, capsys, fake_ngspice_script, hand_record):
    folder = command_case(tmp_path, monkeypatch)
    fake_ngspice_script(f"cp {hand_record} {chain.WAVE_FILE}")
    assert chain.main(["run", "--run-ns", "50"]) == 0
    out = capsys.readouterr().out
    for name in ("pout_dbm", "drain_efficiency_pct", "overall_efficiency_pct", "hd3_dbc", "frequency_ghz",
                 "outp_hd2_ratio", "gate_duty_pct", "dead_time_rise_ps"):
        assert f"\n{name} = " in f"\n{out}", name
    assert "chain_stop=5e-08" in (folder / chain.DECK_FILE).read_text()


def test_command_fails_when_ngspice_fails(tmp_path, monkeypatch, capsys, fake_ngspice_script):
    command_case(tmp_path, monkeypatch)
    fake_ngspice_script("echo 'Error: unknown subckt' >&2; exit 1")
    assert chain.main(["run"]) == 1
    assert "ngspice failed with exit code 1" in capsys.readouterr().err


def test_command_fails_on_a_run_that_stopped_early(tmp_path, monkeypatch, capsys, fake_ngspice_script, hand_record):
    command_case(tmp_path, monkeypatch)
    fake_ngspice_script(f"cp {hand_record} {chain.WAVE_FILE}")
    assert chain.main(["run"]) == 1
    assert "stopped early" in capsys.readouterr().err


def test_command_needs_the_header(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_1v20_27c")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert chain.main(["run"]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


def test_run_length_at_each_corner():
    assert chain.run_length("tt_1v20_27c") == 100.0
    assert chain.run_length("ss_1v08_125c_capwcs") == 200.0
    assert chain.run_length("nokit_corner") == chain.RUN_NS


def test_command_without_a_corner_fails(tmp_path, monkeypatch, capsys, fake_ngspice_script, hand_record):
    command_case(tmp_path, monkeypatch)
    monkeypatch.delenv("SIGNOFF_CORNER")
    fake_ngspice_script(f"cp {hand_record} {chain.WAVE_FILE}")
    assert chain.main(["run"]) == 1
    assert "no corner is named" in capsys.readouterr().err


def test_command_takes_the_short_run_at_the_typical_corner(tmp_path, monkeypatch, capsys, fake_ngspice_script,
                                                           hand_record):
    folder = command_case(tmp_path, monkeypatch)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_1v20_27c")
    fake_ngspice_script(f"cp {hand_record} {chain.WAVE_FILE}")
    chain.main(["run"])
    assert "chain_stop=1e-07" in (folder / chain.DECK_FILE).read_text()


# Template in ngspice

def test_template_in_ngspice(tmp_path):
    assert shutil.which("ngspice") is not None, "ngspice is not on PATH"
    header = tmp_path / "header.spice"
    header.write_text("* stand-in corner\n.temp 27\n.param vdd=1.2\n")
    included = [CASES / "stand_in_vco.spice", CASES / "stand_in_offchip.spice", chain.TANK_INDUCTOR,
                chain.FILTER_INDUCTOR]
    print("chain: ngspice on the template with stand-in cells, 16 ns")
    figures = chain.run(header, CASES / "stand_in_pa.spice", tmp_path, run_ns=16.0, keep_ns=8.0, included=included)
    assert figures["frequency_ghz"] == pytest.approx(2.43, rel=1e-3)
    assert figures["kept_periods"] == math.floor(8e-9 * figures["frequency_ghz"] * 1e9)
    assert figures["gate_duty_pct"] == pytest.approx(50.0, abs=1.0)
    assert figures["pout_dbm"] > 0.0
