"""Bench runs outside sign-off"""

import math
from pathlib import Path

import pytest
from click.testing import CliRunner

from photank import cli, devices
from photank.pa import netlist, sizing
from photank.sim import Corner, SimulationError, one_value, parse_figures, run_bench
from photank.spec import load_pa_spec

ROOT = Path(__file__).resolve().parent.parent
CORNER = Corner("ss", 1.08, 125.0)

# Lines that ngspice-45 printed in batch runs of benches/pa_pd.sp and benches/pa_zin.sp with the kit's models
# and of a deck with failing measures, none of them a figure
CHATTER = [
    "Note: No compatibility mode selected!",
    "Circuit: * ss_1v08_125c",
    "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000",
    "Using SPARSE 1.3 as Direct Linear Solver",
    "No. of Data Rows : 3164",
    " Reference value :  3.86664e-10",
    "xdut.gate_p                         1.4711e-06",
    "vdd#branch                         -5.0343e-08",
    "OSDI(debug) n.xdut.xrc.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax",
    "Note: vpd: dc value used for op instead of transient time=0 value.",
    " meas tran v_fail when v(b)=5 rise=1 failed!",
    '"vec = 0 1 2"',
]


def test_every_value_is_kept_in_order():
    text = "supply_current_ua = 0.126184\ngate_n_v = 9.85862E-07\nsupply_current_ua = 0.126184\n" \
           "supply_current_ua = 0.78245\n"
    figures = parse_figures(text, "test")
    print("parsed:", figures)
    assert figures == {"supply_current_ua": [0.126184, 0.126184, 0.78245], "gate_n_v": [9.85862e-07]}


def test_values_in_both_orders_stay_in_order():
    assert parse_figures("a = 2\na = 1\n", "test") == {"a": [2.0, 1.0]}
    assert parse_figures("a = 1\na = 2\n", "test") == {"a": [1.0, 2.0]}


def test_measure_lines_give_their_value():
    text = "\n".join([
        "supply_uavg         =  -1.049822e-07 from=  4.000000e-08 to=  6.000000e-08",
        "t_rise              =  8.109269e-10 targ=  1.966710e-09 trig=  1.155783e-09",
        "v_max               =  8.720067e-01 at=  3.115000e-09",
        "t_when              =  1.743567e-09",
    ])
    figures = parse_figures(text, "test")
    print("parsed:", figures)
    assert figures == {"supply_uavg": [-1.049822e-07], "t_rise": [8.109269e-10], "v_max": [8.720067e-01],
                       "t_when": [1.743567e-09]}


def test_chatter_is_left_alone():
    text = "\n".join(CHATTER + ["cin_ff = 84.0425"])
    figures = parse_figures(text, "test")
    print(f"parsed {len(CHATTER)} chatter lines and one figure:", figures)
    assert figures == {"cin_ff": [84.0425]}


@pytest.mark.parametrize("line", [
    "pout_dbm = nan",
    "pout_dbm = -nan",
    "pout_dbm = inf",
    "pout_dbm = -inf",
    "pout_dbm = 1.2.3",
    "pout_dbm = ",
    "pout_dbm = 1.2 dBm",
    "pout_dbm = 1,2",
    "pout_dbm = 1.2 from=",
    "  pout_dbm=abc",
])
def test_unusable_value_fails(line):
    text = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\ncin_ff = 84.0\n" + line + "\n"
    print(f"parsing {line!r}")
    with pytest.raises(SimulationError, match=r"bench at tt: line 3: pout_dbm is not a finite number"):
        parse_figures(text, "bench at tt")


def test_one_value_asks_for_exactly_one():
    figures = {"a": [1.5], "b": [1.0, 2.0], "c": []}
    assert one_value(figures, "a") == 1.5
    for name, count in (("b", 2), ("c", 0), ("d", 0)):
        with pytest.raises(SimulationError, match=f"{name} was printed {count} times"):
            one_value(figures, name)


@pytest.fixture
def fake_tools(tmp_path, fake_ngspice_script):
    """Put a fake kit and a fake ngspice, first on PATH, whose script the test writes."""
    for name in ("bench.sp", "netlist.spice", "offchip.spice"):
        (tmp_path / name).write_text("* fake input\n.end\n")
    return fake_ngspice_script


def bench_files(tmp_path):
    return tmp_path / "bench.sp", tmp_path / "netlist.spice", tmp_path / "offchip.spice"


def test_run_bench_keeps_ngspice_and_post_values(tmp_path, fake_tools):
    fake_tools("echo 'a = 1'\necho 'Doing analysis at TEMP = 27.0 and TNOM = 27.0'\necho 'a = 2'")
    figures = run_bench(*bench_files(tmp_path), CORNER, tmp_path / "run",
                        post=["-c", "print('a = 3'); print('b = 4')"])
    print("fake run:", figures)
    assert figures == {"a": [1.0, 2.0, 3.0], "b": [4.0]}


def test_run_bench_refuses_nan_from_ngspice(tmp_path, fake_tools):
    fake_tools("echo 'cin_ff = 84.0'\necho 'rin_kohm = nan'")
    with pytest.raises(SimulationError, match=r"bench\.sp at ss_1v08_125c .*line 2: rin_kohm"):
        run_bench(*bench_files(tmp_path), CORNER, tmp_path / "run")


def test_run_bench_refuses_a_garbled_post_value(tmp_path, fake_tools):
    fake_tools("echo 'cin_ff = 84.0'")
    with pytest.raises(SimulationError, match=r"after .*bench\.sp at ss_1v08_125c: line 1: b is"):
        run_bench(*bench_files(tmp_path), CORNER, tmp_path / "run", post=["-c", "print('b = 1.2.3')"])


def test_ngspice_time_out_is_a_clear_error(tmp_path, fake_tools):
    # exec, so that the time-out kills the sleep itself and no child keeps the output pipe open
    fake_tools("exec sleep 60")
    with pytest.raises(SimulationError) as error:
        run_bench(*bench_files(tmp_path), CORNER, tmp_path / "run", timeout=0.5)
    print("time-out:", error.value)
    message = str(error.value)
    assert "ngspice on" in message and "bench.sp" in message and "ss_1v08_125c" in message
    assert "0.5 s time-out" in message and "\n" not in message


def test_post_time_out_is_a_clear_error(tmp_path, fake_tools):
    fake_tools("echo 'a = 1'")
    with pytest.raises(SimulationError) as error:
        run_bench(*bench_files(tmp_path), CORNER, tmp_path / "run", timeout=0.5,
                  post=["-c", "import time; time.sleep(60)"])
    print("time-out:", error.value)
    message = str(error.value)
    assert "bench.sp at ss_1v08_125c" in message and "0.5 s time-out" in message


def test_device_characterisation_time_out_is_a_clear_error(fake_tools, monkeypatch):
    fake_tools("exec sleep 60")
    monkeypatch.setattr(devices, "RUN_TIMEOUT_S", 0.5)
    with pytest.raises(RuntimeError) as error:
        devices.characterise("tt", 1.2, 27.0)
    print("time-out:", error.value)
    message = str(error.value)
    assert "point.cir" in message and "tt 1.2 V 27 C" in message and "0.5 s time-out" in message


def test_devices_command_exits_with_the_time_out_line(tmp_path, fake_tools, monkeypatch):
    fake_tools("exec sleep 60")
    monkeypatch.setattr(devices, "RUN_TIMEOUT_S", 0.5)
    monkeypatch.setattr(devices, "grid", lambda: [("ss", 1.08, 125.0)])
    output = tmp_path / "devices.csv"
    result = CliRunner().invoke(cli.main, ["devices", "--output", str(output), "--workers", "1"])
    print(f"photank devices exit {result.exit_code}, stderr {result.stderr!r}")
    assert result.exit_code == 1
    assert result.stderr.splitlines() == [
        "photank devices: ngspice on the unit-device deck point.cir for ss 1.08 V 125 C "
        "did not finish within its 0.5 s time-out"]
    assert not output.exists()


@pytest.fixture(scope="module")
def sized_folder(tmp_path_factory):
    spec = load_pa_spec(ROOT / "specs" / "pa_2g4.toml")
    sized = sizing.size_pa(spec)
    folder = tmp_path_factory.mktemp("benches")
    (folder / "pa_vmcd.spice").write_text(netlist.subcircuit(sized))
    (folder / "offchip.spice").write_text(netlist.offchip(sized))
    return folder


def test_kit_deck_output_parses(sized_folder):
    deck = ROOT / "tests" / "cases" / "sim" / "inverter_figures.sp"
    figures = run_bench(deck, sized_folder / "pa_vmcd.spice", sized_folder / "offchip.spice", CORNER,
                        sized_folder / "inverter")
    print(f"{deck.name} at {CORNER.name}:", figures)
    assert set(figures) == {"out_v", "out_avg", "out_max", "fall_delay", "cross_time", "supply_ua"}
    assert all(len(values) == 1 for name, values in figures.items() if name != "out_v")
    assert all(math.isfinite(value) for values in figures.values() for value in values)

    # The output is high with the input low, then low with the input high
    low_input, high_input = figures["out_v"]
    assert low_input == pytest.approx(CORNER.vdd, abs=0.01) and abs(high_input) < 0.01
    assert 0 < one_value(figures, "fall_delay") < one_value(figures, "cross_time")


def test_input_bench_output_parses(sized_folder):
    figures = run_bench(ROOT / "benches" / "pa_zin.sp", sized_folder / "pa_vmcd.spice",
                        sized_folder / "offchip.spice", CORNER, sized_folder / "zin")
    print(f"pa_zin at {CORNER.name}:", figures)
    assert figures["cin_ff"]
    assert all(math.isfinite(value) for values in figures.values() for value in values)
    assert (sized_folder / "zin" / ".spiceinit").is_file()
    assert "set num_threads=1" in (sized_folder / "zin" / "run.sp").read_text()
