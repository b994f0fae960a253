"""Output-stage loss breakdown tests"""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from photank import loss, measure, waveform
from photank.sim import Corner, run_bench

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "loss"
CELL = CASES / "cell.spice"
OFFCHIP = CASES / "offchip.spice"
LF_HENRY = 3.885e-9

FREQUENCY = 2.4e9
PERIOD = 1.0 / FREQUENCY
SAMPLES_PER_PERIOD = 800
PERIODS = 7
VDD = 1.2
LF_OHM = 5.0

# The hand case, one period in four quarters of equal length.
#   A: MP fully on (drive 1.2 V), MN off, 10 mA into the drain at 1 mW in MP's channel, drain at 1.15 V.
#   B: both gates at 0.6 V. MP gives 4 mA at 2 mW, MN takes 6 mA at 3 mW of channel power but only 2.6 mW at its
#      port, MF takes 6 mA at 0.06 mW, drain at 0.6 V.
#   C: MN fully on, 10 mA at 1 mW, MF 10 mA at 0.1 mW, drain at 0.05 V.
#   D: MN fully on, 8 mA at 2 mW while the drain falls from 1.0 to 0.2 V, MF 8 mA at 0.064 mW.
# MN's gate drive peaks at 1.0 V, short of VDD as on the extracted netlist, and counts as fully on there. MF's
# stays at 1.2 V, so MF is always fully on.
QUARTERS = {
    #         drive_mp ich_mp  pch_mp  drive_mn ich_mn pch_mn  p_mn    ich_mf pch_mf
    "a": (1.2, -10e-3, 1.0e-3, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0),
    "b": (0.6, -4e-3, 2.0e-3, 0.6, 6e-3, 3.0e-3, 2.6e-3, 6e-3, 0.06e-3),
    "c": (0.0, 0.0, 0.0, 1.0, 10e-3, 1.0e-3, 1.0e-3, 10e-3, 0.1e-3),
    "d": (0.0, 0.0, 0.0, 1.0, 8e-3, 2.0e-3, 2.0e-3, 8e-3, 0.064e-3),
}

# The parts by hand, in mW, each quarter weighing 1/4:
HAND = {
    # a quarter at 0.5 V and 0.05 V peak on 50 ohm: 0.5^2 / 100 W and 0.05^2 / 100 W
    "load_fundamental": 2.5,
    "load_harmonics": 0.025,
    # A: 1 mW, none of it shoot-through since MN carries nothing
    "conduction_mp": 0.25,
    # C and D: 1 and 2 mW
    "conduction_mn": 0.75,
    # D alone, less its first and last of 200 samples, where the drain's slope takes in the higher neighbours
    "conduction_mn_drain_falling": 0.5 * 198 / 200,
    # B: 4 of MF's 6 mA are shoot-through, leaving 0.02 mW; C 0.1 mW; D 0.064 mW
    "conduction_mf": (0.02 + 0.1 + 0.064) / 4,
    # B: 2 of MN's 6 mA are its own, 1 mW; all of MP's 4 mA are shoot-through
    "drain_switching": 1.0 / 4,
    # B: all of MP's 2 mW, 4/6 of MN's 3 mW and 4/6 of MF's 0.06 mW
    "shoot_through": (2.0 + 2.0 + 0.04) / 4,
    # B: MN's port takes 0.4 mW less than its channel dissipates
    "coupling": -0.4 / 4,
    # 10 mA peak in 5 ohm
    "lf_resistance": LF_OHM * 0.01**2 / 2 * 1e3,
    # 0.05 mW in the wires and 0.01 mW delivered into vss
    "wiring": 0.06,
    # MU 0.001, Cs 0.003 and Cp 0.001 mW
    "network_rest": 0.005,
}
HAND_SUM = sum(value for name, value in HAND.items() if name in loss.PARTS)


def hand_columns(supply_mw=HAND_SUM):
    time = np.arange(PERIODS * SAMPLES_PER_PERIOD + 1) * (PERIOD / SAMPLES_PER_PERIOD)
    phase = (time / PERIOD) % 1.0
    quarter = np.minimum((phase * 4).astype(int), 3)
    table = np.array([QUARTERS[name] for name in "abcd"])[quarter]
    drive_mp, ich_mp, pch_mp, drive_mn, ich_mn, pch_mn, p_mn, ich_mf, pch_mf = table.T

    # Let the drain fall through quarter D and sit still elsewhere
    drain = np.choose(quarter, [1.15, 0.6, 0.05, 0.0]) + (quarter == 3) * (1.0 - 0.8 * (phase - 0.75) * 4)
    omega = 2 * math.pi * FREQUENCY
    load = 0.5 * np.cos(omega * time) + 0.05 * np.cos(3 * omega * time)
    lf = 0.01 * np.cos(omega * time + 0.3)
    constant = np.ones_like(time)
    return {
        "time": time, "v(rfout)": load, "i(vload)": load / 50, "v(lx)": load + LF_OHM * lf, "i(vlf)": lf,
        "v(vdd)": VDD * constant, "i(vdd)": -supply_mw * 1e-3 / VDD * constant,
        "loss_p_mp": pch_mp, "loss_drive_mp": drive_mp, "loss_ich_mp": ich_mp, "loss_pch_mp": pch_mp,
        "loss_p_mn": p_mn, "loss_drive_mn": drive_mn, "loss_ich_mn": ich_mn, "loss_pch_mn": pch_mn,
        "loss_p_mf": pch_mf, "loss_drive_mf": VDD * constant, "loss_ich_mf": ich_mf, "loss_pch_mf": pch_mf,
        "loss_p_mu": 1e-6 * constant, "loss_p_cs": 3e-6 * constant, "loss_p_cp": 1e-6 * constant,
        "loss_p_vss": 1e-5 * constant, "loss_p_wire": 5e-5 * constant, "loss_v_drain": drain,
    }


def write_record(folder, columns, inductor=f"{loss.INDUCTOR_FIGURE} = {LF_OHM:.12e}\n"):
    folder.mkdir(parents=True, exist_ok=True)
    names = list(columns)
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in np.column_stack([columns[name] for name in names])]
    (folder / loss.WAVE_FILE).write_text("\n".join(lines) + "\n")
    if inductor is not None:
        (folder / loss.INDUCTOR_FILE).write_text(inductor)
    return folder


def test_columns_are_what_the_bench_writes():
    text = (ROOT / "benches" / "pa_loss.sp").read_text()
    wrdata = next(line for line in text.splitlines() if line.startswith(f"wrdata {loss.WAVE_FILE}"))
    print(wrdata)
    assert tuple(["time", *wrdata.split()[2:]]) == loss.COLUMNS
    assert set(hand_columns()) == set(loss.COLUMNS)


# Hand case

def test_hand_case_parts_and_sum(tmp_path):
    print(f"loss: hand case of {PERIODS} periods, parts summing to {HAND_SUM:.6g} mW")
    figures, within = loss.measure_loss(write_record(tmp_path, hand_columns()))
    for name, value in HAND.items():
        print(f"loss: {name} measured {figures[f'loss_{name}_mw']:.6g} mW, by hand {value:.6g} mW")
    for name, value in HAND.items():
        assert figures[f"loss_{name}_mw"] == pytest.approx(value, rel=1e-4, abs=1e-9), name
    assert figures["loss_supply_mw"] == pytest.approx(HAND_SUM, rel=1e-9)
    assert abs(figures["loss_sum_error_pct"]) < 0.01 and within


def parts_sum(tmp_path):
    figures, _ = loss.measure_loss(write_record(tmp_path / "nominal", hand_columns()))
    return figures["loss_parts_sum_mw"]


@pytest.mark.parametrize("error_pct, passes", [(0.99, True), (1.01, False), (-0.99, True), (-1.01, False)])
def test_sum_just_inside_and_past_the_limit(tmp_path, capsys, error_pct, passes):
    total = parts_sum(tmp_path)
    folder = write_record(tmp_path / "case", hand_columns(supply_mw=total / (1 + error_pct / 100)))
    print(f"loss: parts {total:.6g} mW against a supply that they miss by {error_pct:+g} %")
    figures, within = loss.measure_loss(folder)
    assert figures["loss_sum_error_pct"] == pytest.approx(error_pct, abs=1e-6)
    assert within is passes

    status = loss.main(["measure", "--folder", str(folder)])
    output = capsys.readouterr()
    print(output.out + output.err)
    assert status == (0 if passes else 1)
    assert f"loss_sum_error_pct = {error_pct:.6g}" in output.out
    assert ("outside the 1 % limit" in output.err) is not passes


def test_missing_device_current_fails(tmp_path, capsys):
    columns = hand_columns()
    del columns["loss_ich_mn"]
    folder = write_record(tmp_path, columns)
    with pytest.raises(waveform.MeasureError, match="header lacks loss_ich_mn"):
        loss.measure_loss(folder)
    assert loss.main(["measure", "--folder", str(folder)]) == 1
    error = capsys.readouterr().err
    print(error)
    assert "loss measure:" in error and "loss_ich_mn" in error


@pytest.mark.parametrize("damage, message", [
    ("word", "is not a number"),
    ("short_row", "values where the header names"),
    ("nan", "value is not finite"),
    ("empty", "file is empty"),
])
def test_garbled_record_fails(tmp_path, damage, message):
    folder = write_record(tmp_path, hand_columns())
    path = folder / loss.WAVE_FILE
    lines = path.read_text().splitlines()
    if damage == "word":
        lines[100] = lines[100].replace(lines[100].split()[9], "1.2.3", 1)
    elif damage == "short_row":
        lines[100] = " ".join(lines[100].split()[:-1])
    elif damage == "nan":
        lines[100] = lines[100].replace(lines[100].split()[9], "nan", 1)
    else:
        lines = []
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(waveform.MeasureError, match=message):
        loss.measure_loss(folder)


@pytest.mark.parametrize("inductor, message", [
    (None, "file not found"),
    ("lf_resistance_ohm = five\n", "not a finite number"),
    ("lf_resistance_ohm = 5\nlf_resistance_ohm = 5\n", "needs one positive"),
    ("other = 5\n", "needs one positive"),
])
def test_missing_or_garbled_inductor_fails(tmp_path, inductor, message):
    folder = write_record(tmp_path, hand_columns(), inductor=inductor)
    with pytest.raises(loss.LossError, match=message):
        loss.measure_loss(folder)


def test_record_short_of_five_periods_fails(tmp_path):
    columns = {name: values[:4 * SAMPLES_PER_PERIOD] for name, values in hand_columns().items()}
    with pytest.raises(waveform.MeasureError, match="short of the 5 whole periods"):
        loss.measure_loss(write_record(tmp_path, columns))


# Netlist probes

def test_probes_sit_on_the_drain_side_of_every_finger():
    text, script, found = loss.instrument(CELL.read_text(), CELL, schematic=CELL)
    print(text)
    counts = {name: sorted(probe.label for probe in probes) for name, probes in found.switches.items()}
    assert counts == {"mp": ["XMP1", "XMP2"], "mn": ["XMN1", "XMN2"], "mf": ["XMF1", "XMF2"], "mu": ["XMU"]}
    assert [probe.label for probe in found.capacitors["cs"]] == ["XCS"]
    assert [probe.label for probe in found.capacitors["cp"]] == ["XCP"]

    # Take the six wires on vdd, drain, foot, lx and rfout, and leave vss's
    assert sorted(ohm for _, _, ohm in found.wires) == [0.05, 0.05, 0.06, 0.1, 0.2, 0.3]

    # Each finger of either orientation keeps its other nodes
    lines = text.splitlines()
    for card, probe in (("XMP1 loss_xmp1 gate_p vdd__a1 vdd__a1 sg13_lv_pmos", "vloss_xmp1 drain__a1 loss_xmp1 0"),
                        ("XMP2 vdd__a2 gate_p loss_xmp2 vdd__a2 sg13_lv_pmos", "vloss_xmp2 drain__a2 loss_xmp2 0"),
                        ("XMN2 foot__a2 gate_n loss_xmn2 vss__a1 sg13_lv_nmos", "vloss_xmn2 drain__a2 loss_xmn2 0"),
                        ("XMF2 vss__a2 pdb loss_xmf2 vss__a2 sg13_lv_nmos", "vloss_xmf2 foot__a2 loss_xmf2 0"),
                        ("XCP loss_xcp vss__a2 cap_cmim", "vloss_xcp rfout__a1 loss_xcp 0")):
        index = next(k for k, line in enumerate(lines) if line.startswith(card))
        assert lines[index + 1] == probe
    assert ".save @n.xdut.xmf2.nsg13_lv_nmos[ids]" in lines
    assert lines.index(".save all") > lines.index(".ends pa_vmcd")

    # Sum with the finger's own drain-source voltage, the port nets named as the bench names them
    print(script)
    assert "let loss_vds_xmp2 = v(xdut.drain__a2)-v(xdut.vdd__a2)" in script
    assert "@n.xdut.xmn2.nsg13_lv_nmos[ids]*loss_vds_xmn2/(abs(loss_vds_xmn2)+1e-09)" in script
    assert "v(rfout)-v(xdut.rfout__a1)" in script
    assert "let loss_p_vss = v(xdut.vss__a1)*i(v.xdut.vloss_xmf1)+v(xdut.vss__a2)*i(v.xdut.vloss_xmf2)" \
           "+v(xdut.vss__a2)*i(v.xdut.vloss_xcp)" in script


def test_long_sums_are_split():
    lines = loss.summed("loss_p_wire", [f"t{k}" for k in range(40)])
    print("\n".join(lines))
    assert lines == ["let loss_p_wire_1 = " + "+".join(f"t{k}" for k in range(16)),
                     "let loss_p_wire_2 = " + "+".join(f"t{k}" for k in range(16, 32)),
                     "let loss_p_wire_3 = " + "+".join(f"t{k}" for k in range(32, 40)),
                     "let loss_p_wire = loss_p_wire_1+loss_p_wire_2+loss_p_wire_3"]


@pytest.mark.parametrize("removed, message", [
    (("XMF1", "XMF2"), "cannot find MF of the output stage"),
    (("XMP1", "XMP2", "XMU"), "cannot find MP, MU of the output stage"),
    (("XCS",), r"cannot find Cs \(0 found\)"),
])
def test_netlist_without_a_switch_is_refused(tmp_path, removed, message):
    text = "\n".join(line for line in CELL.read_text().splitlines() if line.split(" ")[0] not in removed)
    with pytest.raises(loss.LossError, match=message):
        loss.instrument(text, "cell.spice")
    (tmp_path / "cell.spice").write_text(text)
    assert loss.main(["instrument", str(tmp_path / "cell.spice"), "--out", str(tmp_path)]) == 1


def test_missing_finger_is_caught_against_the_schematic():
    text = "\n".join(line for line in CELL.read_text().splitlines() if not line.startswith("XMN2 "))
    with pytest.raises(loss.LossError, match="MN: fingers of 60 um in all against 120 um"):
        loss.instrument(text, "cell.spice", schematic=CELL)


def test_second_cs_or_taken_probe_name_is_refused():
    text = CELL.read_text()
    with pytest.raises(loss.LossError, match=r"Cs \(2 found\)"):
        loss.instrument(text.replace(".ends", "XCS2 drain__a1 lx cap_cmim w=1u l=1u\n.ends"), "cell.spice")
    with pytest.raises(loss.LossError, match="loss_xmn1 already exists"):
        loss.instrument(text.replace("Rw4 foot__a1", "Rw9 loss_xmn1 vss 1\nRw4 foot__a1"), "cell.spice")


def test_instrument_clears_an_earlier_record(tmp_path):
    write_record(tmp_path, hand_columns())
    path, _ = loss.instrument_files(CELL, tmp_path, CELL)
    assert path == tmp_path / loss.NETLIST_FILE and (tmp_path / loss.SUMS_FILE).is_file()
    assert not (tmp_path / loss.WAVE_FILE).exists() and not (tmp_path / loss.INDUCTOR_FILE).exists()


# Simulation

def test_bench_on_the_test_cell_sums_and_agrees_with_second_methods(tmp_path):
    assert shutil.which("ngspice") is not None, "ngspice is not on PATH"
    print("loss: instrumenting the test cell and running the loss bench at tt_1v20_27c")
    netlist, _ = loss.instrument_files(CELL, tmp_path, CELL)
    printed = run_bench(ROOT / "benches" / "pa_loss.sp", netlist, OFFCHIP, Corner("tt", 1.2, 27.0), tmp_path,
                        params={"vin_amp": 0.3}, post=["-m", "photank.loss", "measure"])
    figures = {name: values[0] for name, values in printed.items()}
    for name, value in figures.items():
        print(f"loss: {name} = {value:.6g}")
    assert abs(figures["loss_sum_error_pct"]) <= loss.SUM_LIMIT_PCT
    lf_ohm = loss.read_inductor(tmp_path / loss.INDUCTOR_FILE)
    assert lf_ohm == pytest.approx(2 * math.pi * FREQUENCY * LF_HENRY / 10, rel=1e-9)
    for name in ("conduction_mp", "conduction_mn", "conduction_mf", "drain_switching", "shoot_through", "wiring"):
        assert figures[f"loss_{name}_mw"] > 0, name

    # Take the load fundamental again from the FFT of the resampled load voltage, as the rf bench's pout_dbm does
    record = waveform.read_waveforms(tmp_path / loss.WAVE_FILE, loss.COLUMNS)
    window = measure.check_window(record, FREQUENCY, 5)
    _, powers = measure.harmonic_powers(measure.resample(record, window)[loss.LOAD_VOLTAGE], 5, 50.0)
    delta_db = 10 * math.log10(figures["loss_load_fundamental_mw"] / (1e3 * powers[1]))
    print(f"loss: load fundamental {figures['loss_load_fundamental_mw']:.6g} mW, FFT {1e3 * powers[1]:.6g} mW,"
          f" {delta_db:+.4f} dB")
    assert abs(delta_db) <= 0.05

    # Take Lf's loss again as the power into Lf less the change of its stored energy over the window
    native = measure.native_window(record, window)
    current = native[loss.LF_CURRENT]
    duration = native["time"][-1] - native["time"][0]
    stored = 0.5 * LF_HENRY * (current[-1] ** 2 - current[0] ** 2) / duration
    into = loss.mean(native, (native[loss.LX_VOLTAGE] - native[loss.LOAD_VOLTAGE]) * current) - stored
    print(f"loss: Lf i^2 R {figures['loss_lf_resistance_mw']:.6g} mW, power into Lf {1e3 * into:.6g} mW")

    # The 5 ps step of the rf bench leaves Lf's reactive power, ten times its real power, a little off its phase.
    # That moved the power into Lf by 1.3 % on this cell, and a 1 ps step brought it within 0.003 %.
    assert 1e3 * into == pytest.approx(figures["loss_lf_resistance_mw"], rel=0.03)
