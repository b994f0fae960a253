"""Stage-by-stage power bench"""

import json
import math
from dataclasses import replace
from pathlib import Path

import pytest
from click.testing import CliRunner

from photank import cli, devices
from photank.pa import model, netlist, search, sizing, stages
from photank.pa.sizing import Device
from photank.sim import SimulationError, one_value, parse_figures, run_bench
from photank.spec import load_pa_spec

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "stages"
CHAIN = CASES / "chain.json"
INVERTERS = CASES / "two_inverters.json"
BIAS = CASES / "bias_pair.json"
TYPICAL = "tt_1v20_27c"


def load(path=CHAIN):
    return sizing.load_sizing(path)


def with_devices(base, devices):
    return replace(base, devices=list(devices))


def change_pins(base, name, **pins):
    return with_devices(base, [replace(device, pins=device.pins | pins) if device.name == name else device
                               for device in base.devices])


def test_chain_splits_into_its_stages():
    split = stages.split_stages(load())
    print("stages:", [(stage.name, stage.devices) for stage in split.stages])
    print("rails:", split.rails)
    assert [(stage.name, stage.output, stage.devices) for stage in split.stages] == [
        ("a", "a", ["MI0P", "MI0N"]),
        ("b", "b", ["MR1P", "MR1N"]),
        ("gate_n", "gate_n", ["MGNP", "MGNN"]),
        ("gate_p", "gate_p", ["MGPP", "MGPN"]),
    ]
    assert (split.output.name, split.output.devices) == ("output", ["MP", "MN", "MF", "MU"])

    # Virtual rails, both nets of each sleep stack; not pdb, the clamped gate_p or the output stage's nets
    assert split.rails == {"vdd": "supply", "vdd_drv": "supply", "vss": "ground", "vvdd": "supply",
                           "vvss": "ground", "x1": "supply", "x2": "supply", "y1": "ground", "y2": "ground"}
    assert split.sleep == ["MH", "MF0", "MS1", "MS2", "MS3", "MS4", "MCL", "MDP", "MDN"]
    assert split.passive == ["CIN", "RF", "CVD", "CVS", "CS"]


def test_split_does_not_depend_on_device_order():
    forward = stages.split_stages(load())
    backward = stages.split_stages(with_devices(load(), reversed(load().devices)))
    print("forward:", [stage.name for stage in forward.stages], "backward:", [stage.name for stage in backward.stages])
    assert [stage.name for stage in backward.stages] == [stage.name for stage in forward.stages]
    assert [set(stage.devices) for stage in backward.stages] == [set(stage.devices) for stage in forward.stages]
    assert backward.rails == forward.rails
    assert set(backward.output.devices) == set(forward.output.devices)


@pytest.mark.parametrize("driver", ["p", "q"])
@pytest.mark.parametrize("order", ["forward", "backward"])
def test_stage_is_named_by_the_net_that_drives_outside_gates(driver, order):
    # The other net sits on more drains, so only the outside gate can pick the driver
    other = "q" if driver == "p" else "p"
    front = [
        Device("MA", "nmos", "test", {"d": other, "g": "n1", "s": "vss", "b": "vss"}, 1.0, 0.13),
        Device("MB", "nmos", "test", {"d": other, "g": "n1", "s": driver, "b": "vss"}, 1.0, 0.13),
        Device("MC", "pmos", "test", {"d": driver, "g": "n1", "s": "vdd_drv", "b": "vdd_drv"}, 1.0, 0.13),
    ]
    base = load(INVERTERS)
    rest = [device for device in base.devices if device.name not in ("M2P", "M2N", "CL")]
    rest = [replace(device, pins=device.pins | {"g": driver}) if device.pins.get("g") == "n2" else device
            for device in rest]
    chosen = front if order == "forward" else front[::-1]
    split = stages.split_stages(with_devices(base, rest + chosen))
    names = [stage.name for stage in split.stages]
    print(f"driver {driver}, devices {order}: stages {names}")
    assert names == ["n1", driver]


def test_stage_netlist_moves_only_the_stages_rail_pins():
    case = load()
    split = stages.split_stages(case)
    plain = netlist.subcircuit(case)
    staged = stages.stage_subcircuit(case, split)
    compared = stages.check_same_devices(plain, staged, case, split)
    plain_lines = [line for line in plain.splitlines() if line.startswith("X")]
    staged_lines = [line for line in staged.splitlines() if line.startswith("X")]
    print(f"{compared} devices compared; {len(plain_lines)} plain and {len(staged_lines)} stage device lines")
    assert compared == len(case.devices) == len(plain_lines) == len(staged_lines)

    header = next(line for line in staged.splitlines() if line.startswith(".subckt"))
    assert header.split()[1:] == ["pa_vmcd_stages", "in", "pd", "lx", "rfout", "vdd", "vdd_drv", "vss",
                                  "vdd_a", "vss_a", "vdd_b", "vss_b", "vdd_gate_n", "vss_gate_n",
                                  "vdd_gate_p", "vss_gate_p"]
    lines = {line.split()[0]: line.split()[1:5] for line in staged_lines}
    assert lines["XMI0P"] == ["a", "inb", "vdd_a", "vdd_drv"]
    assert lines["XMI0N"] == ["a", "inb", "vss_a", "vss"]
    assert lines["XMGNP"] == ["gate_n", "b", "vdd_gate_n", "vdd_drv"]
    assert lines["XMGNN"] == ["gate_n", "b", "vss_gate_n", "vss"]
    assert lines["XMGPN"] == ["gate_p", "b", "vss_gate_p", "vss"]

    # Sleep devices, passives and the output stage keep their lines
    for name in split.sleep + split.passive + split.output.devices:
        line = next(line for line in plain_lines if line.split()[0] == f"X{name}")
        assert line in staged_lines, name


def tamper_cases():
    return {
        "device dropped": lambda text: text.replace("XMS3 ", "* XMS3 "),
        "device added": lambda text: text.replace(".ends", "XMX a b vss vss sg13_lv_nmos w=1u l=0.13u ng=1\n.ends"),
        "gate moved": lambda text: text.replace("XMR1N b a vss_b", "XMR1N b vss_b vss_b"),
        "bulk moved": lambda text: text.replace("XMGNN gate_n b vss_gate_n vss",
                                                "XMGNN gate_n b vss_gate_n vss_gate_n"),
        "sleep device moved": lambda text: text.replace("XMS4 y2 pdb vss", "XMS4 y2 pdb vss_gate_p"),
        "width changed": lambda text: text.replace("XMGPP gate_p b vdd_gate_p vdd_drv sg13_lv_pmos w=12u",
                                                    "XMGPP gate_p b vdd_gate_p vdd_drv sg13_lv_pmos w=13u"),
        "supply pin on the ground port": lambda text: text.replace("XMI0P a inb vdd_a", "XMI0P a inb vss_a"),
        "pin on another stage's port": lambda text: text.replace("XMR1P b a vdd_b", "XMR1P b a vdd_a"),
        "port dropped": lambda text: text.replace(" vdd_gate_p vss_gate_p\n", "\n", 1),
        "unknown line": lambda text: text.replace(".ends", "Rx a b 1k\n.ends"),
    }


@pytest.mark.parametrize("case", list(tamper_cases()))
def test_device_check_refuses_a_changed_stage_netlist(case):
    chain = load()
    split = stages.split_stages(chain)
    staged = stages.stage_subcircuit(chain, split)
    changed = tamper_cases()[case](staged)
    assert changed != staged
    with pytest.raises(ValueError) as error:
        stages.check_same_devices(netlist.subcircuit(chain), changed, chain, split)
    print(f"{case}: {error.value}")


def test_device_check_refuses_a_missing_subcircuit():
    chain = load()
    split = stages.split_stages(chain)
    staged = stages.stage_subcircuit(chain, split)
    with pytest.raises(ValueError, match="no subcircuit pa_vmcd$"):
        stages.check_same_devices(staged, staged, chain, split)
    with pytest.raises(ValueError, match="has no .ends"):
        stages.check_same_devices(netlist.subcircuit(chain).replace(".ends pa_vmcd", ""), staged, chain, split)


def test_sized_design_splits_and_keeps_its_devices():
    sized = sizing.size_pa(load_pa_spec(ROOT / "specs" / "pa_2g4.toml"))
    split = stages.split_stages(sized)
    print("stages of the sized design:", [(stage.name, stage.devices) for stage in split.stages])
    staged = stages.stage_subcircuit(sized, split)
    assert stages.check_same_devices(netlist.subcircuit(sized), staged, sized, split) == len(sized.devices)

    # Every MOS is in one stage, in the output stage or a sleep device
    mos = [device.name for device in sized.devices if device.kind in ("nmos", "pmos")]
    placed = [name for stage in split.stages for name in stage.devices] + split.output.devices + split.sleep
    assert sorted(placed) == sorted(mos)
    assert split.stages and all(stage.name != "output" for stage in split.stages)


def broken_cases():
    chain = load()
    return {
        "no output stage": (change_pins(change_pins(change_pins(change_pins(
            chain, "MP", d="out"), "MN", d="out"), "MU", d="out"), "CS", plus="out"), "no MOS .* on net drain"),
        "port missing": (replace(chain, ports=chain.ports[:-1]), "are not the seven ports"),
        "pin missing": (with_devices(chain, [replace(device, pins={"d": "a", "g": "inb", "s": "vvdd"})
                                             if device.name == "MI0P" else device for device in chain.devices]),
                        "XMI0P: pins d, g, s are not"),
        "net on both sides": (change_pins(chain, "MDN", d="vvdd", g="pdb"), "sits on both sides"),
        "stage port clashes": (change_pins(change_pins(change_pins(change_pins(
            chain, "MI0P", d="drv"), "MI0N", d="drv"), "MR1P", g="drv"), "MR1N", g="drv"),
            "port vdd_drv, which is already a net"),
        "channel on rails only": (change_pins(chain, "MR1N", d="vvss"), "drain and source both on rail nets"),
        "bad net name": (change_pins(chain, "MR1N", d="b.1"), "'b.1' is not a name"),
        "device twice": (with_devices(chain, chain.devices + [chain.devices[2]]), "MI0P appears more than once"),
    }


@pytest.mark.parametrize("case", list(broken_cases()))
def test_unusable_sizing_fails(case):
    broken, message = broken_cases()[case]
    with pytest.raises(ValueError, match=message) as error:
        stages.split_stages(broken)
    print(f"{case}: {error.value}")


def test_missing_or_garbled_sizing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="sizing file not found"):
        sizing.load_sizing(tmp_path / "sizing.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text(CHAIN.read_text()[:-200])
    with pytest.raises(ValueError, match="not a sizing file"):
        sizing.load_sizing(garbled)
    lacking = tmp_path / "lacking.json"
    data = json.loads(CHAIN.read_text())
    del data["devices"][0]["pins"]
    lacking.write_text(json.dumps(data))
    with pytest.raises(ValueError, match="not a sizing file"):
        sizing.load_sizing(lacking)
    print("missing, truncated and pinless sizing files refused")


@pytest.mark.parametrize("name, expected", [
    ("ss_1v08_125c", ("ss", 1.08, 125.0, "typ", "typ")),
    ("ss_1v08_m40c", ("ss", 1.08, -40.0, "typ", "typ")),
    ("ff_1v32_125c", ("ff", 1.32, 125.0, "typ", "typ")),
    ("tt_1v20_27c", ("tt", 1.2, 27.0, "typ", "typ")),
    ("ff_1v32_m40c_capwcs", ("ff", 1.32, -40.0, "wcs", "wcs")),
    ("ss_1v08_125c_capbcs", ("ss", 1.08, 125.0, "bcs", "bcs")),
])
def test_corner_names_are_read(name, expected):
    corner = stages.parse_corner(name)
    print(f"{name}: {corner}")
    assert (corner.process, corner.vdd, corner.temp, corner.res, corner.cap) == expected


@pytest.mark.parametrize("name", ["ss_1v8_125c", "xx_1v08_125c", "ss_1v08_125", "ss_1v08_m0c", "ss_1v08_027c",
                                  "ss_1v08_125c_capxcs", "SS_1v08_125c", "ss_1.08_125c", "", "ss_1v08_-40c"])
def test_garbled_corner_name_fails(name):
    with pytest.raises(ValueError) as error:
        stages.parse_corner(name)
    print(f"{name!r}: {error.value}")


@pytest.mark.parametrize("text", ["", "ss_1v08_125c,", "ss_1v08_125c,,ff_1v32_125c", "ss_1v08_125c,ss_1v08_125c"])
def test_garbled_corner_list_fails(text):
    with pytest.raises(ValueError) as error:
        stages.parse_corners(text)
    print(f"{text!r}: {error.value}")


def rf_text(split, skip=None):
    lines = [f"stage_{stage.name}_mw          =  {0.1 * (index + 1):e} from=  7.916667e-09 to=  1.000000e-08"
             for index, stage in enumerate(stages.measured(split))]
    lines += ["output_stage_mw     =  2.304723e+00 from=  7.916667e-09 to=  1.000000e-08",
              "vdd_drv_mw          =  1.608401e-05 from=  7.916667e-09 to=  1.000000e-08",
              "load_mw             =  8.104082e-01 from=  7.916667e-09 to=  1.000000e-08",
              "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    return "\n".join(line for line in lines if skip is None or not line.startswith(skip)) + "\n"


def pd_text(split, senses, skip=None):
    names = [f"pd_{stage.name}_ua" for stage in stages.measured(split)] + ["pd_vdd_ua", "pd_vdd_drv_ua"]
    names += [sense.figure for sense in senses]
    lines = [f"{name} = {index + 1:e}" for index, name in enumerate(names)]
    return "\n".join(line for line in lines if skip is None or not line.startswith(skip)) + "\n"


def test_rf_figures_are_read_and_summed():
    split = stages.split_stages(load())
    figures = stages.rf_figures(parse_figures(rf_text(split), "test"), split, "test")
    print("rf figures:", figures)
    assert [figures[f"stage_{stage.name}_mw"] for stage in split.stages] == pytest.approx([0.1, 0.2, 0.3, 0.4])
    assert figures["stages_total_mw"] == pytest.approx(1.0)
    assert figures["output_stage_mw"] == 2.304723 and figures["load_mw"] == 0.8104082


def test_pd_figures_sum_each_group_by_side():
    case = load()
    split = stages.split_stages(case)
    senses = stages.sense_pins(case, split)
    figures = stages.pd_figures(parse_figures(pd_text(split, senses), "test"), split, senses, "test")
    print("pd figures:", figures)
    pin = {sense.device: figures[sense.figure] for sense in senses}
    assert figures["pd_group_a_b_supply_ua"] == pin["MH"]
    assert figures["pd_group_a_b_ground_ua"] == pin["MF0"]
    assert figures["pd_group_gate_p_supply_ua"] == pin["MCL"]
    assert figures["pd_group_gate_p_ground_ua"] == pin["MS4"]
    assert figures["pd_group_pdb_supply_ua"] == pin["MDP"]
    assert figures["pd_group_output_supply_ua"] == pin["MU"]
    assert "pd_group_gate_n_ground_ua" not in figures
    supply = sum(figures[sense.figure] for sense in senses if sense.side == "supply")
    assert figures["pd_rest_ua"] == pytest.approx(figures["pd_vdd_ua"] + figures["pd_vdd_drv_ua"] - supply)


def test_missing_rf_figure_fails():
    split = stages.split_stages(load())
    for skip in ("stage_gate_p_mw", "load_mw"):
        with pytest.raises(SimulationError, match=f"rf at tt: {skip} was printed 0 times") as error:
            stages.rf_figures(parse_figures(rf_text(split, skip), "test"), split, "rf at tt")
        print(f"without {skip}: {error.value}")


def test_repeated_rf_figure_fails():
    split = stages.split_stages(load())
    text = rf_text(split) + "stage_a_mw = 0.5\n"
    with pytest.raises(SimulationError, match="stage_a_mw was printed 2 times"):
        stages.rf_figures(parse_figures(text, "test"), split, "rf at tt")


def test_missing_pd_figure_fails():
    case = load()
    split = stages.split_stages(case)
    senses = stages.sense_pins(case, split)
    for skip in ("pd_pin_ms2_s_ua", "pd_vdd_drv_ua", "pd_gate_n_ua"):
        with pytest.raises(SimulationError, match=f"{skip} was printed 0 times") as error:
            stages.pd_figures(parse_figures(pd_text(split, senses, skip), "test"), split, senses, "pd at tt")
        print(f"without {skip}: {error.value}")


@pytest.mark.parametrize("value", ["nan", "1.2.3", "-inf", "", "0.5 mW"])
def test_garbled_figure_fails(value):
    split = stages.split_stages(load())
    text = rf_text(split).replace("stage_b_mw          =  2.000000e-01", f"stage_b_mw = {value}")
    assert text != rf_text(split)
    with pytest.raises(SimulationError, match="stage_b_mw is not a finite number"):
        stages.rf_figures(parse_figures(text, "rf at tt"), split, "rf at tt")
    print(f"stage_b_mw = {value!r} refused")


@pytest.fixture
def fake_ngspice(tmp_path, fake_ngspice_script):
    """A fake kit and a fake ngspice, first on PATH, that prints the text the test gives."""

    def write(text: str, code: int = 0) -> None:
        (tmp_path / "printed.txt").write_text(text)
        fake_ngspice_script(f"cat {tmp_path / 'printed.txt'}\nexit {code}")

    return write


def sized_folder(folder, path=CHAIN):
    case = load(path)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sizing.json").write_text(path.read_text())
    (folder / "pa_vmcd.spice").write_text(netlist.subcircuit(case))
    (folder / "offchip.spice").write_text(netlist.offchip(case))
    return case


def test_run_corner_reads_both_decks(tmp_path, fake_ngspice):
    case = sized_folder(tmp_path / "build")
    split = stages.split_stages(case)
    senses = stages.sense_pins(case, split)
    fake_ngspice(rf_text(split) + pd_text(split, senses))
    build = tmp_path / "build"
    figures = stages.run_corner(case, build / "pa_vmcd.spice", build / "offchip.spice", TYPICAL,
                                stages.parse_corner(TYPICAL), tmp_path / "run")
    print("fake run:", figures)
    assert figures["stages_total_mw"] == pytest.approx(1.0)
    assert figures["pd_pin_mh_s_ua"] == figures["pd_group_a_b_supply_ua"]
    for kind in ("rf", "pd"):
        deck = (tmp_path / "run" / kind / "run.sp").read_text()
        assert "set num_threads=1" in deck and (tmp_path / "run" / kind / ".spiceinit").is_file()
    assert "pa_vmcd_sensed" in (tmp_path / "run" / "pd" / "netlist.spice").read_text()


def test_run_corner_fails_on_a_missing_figure(tmp_path, fake_ngspice):
    case = sized_folder(tmp_path / "build")
    split = stages.split_stages(case)
    senses = stages.sense_pins(case, split)
    fake_ngspice(rf_text(split, "stage_a_mw") + pd_text(split, senses))
    build = tmp_path / "build"
    with pytest.raises(SimulationError, match=r"rf deck at tt_1v20_27c \(.*run\.out\): stage_a_mw was printed 0"):
        stages.run_corner(case, build / "pa_vmcd.spice", build / "offchip.spice", TYPICAL,
                          stages.parse_corner(TYPICAL), tmp_path / "run")


def test_run_corner_fails_on_a_failed_run(tmp_path, fake_ngspice):
    case = sized_folder(tmp_path / "build")
    fake_ngspice("Error: timestep too small\n", code=1)
    build = tmp_path / "build"
    with pytest.raises(SimulationError, match="ngspice failed on .*bench.sp at tt_1v20_27c"):
        stages.run_corner(case, build / "pa_vmcd.spice", build / "offchip.spice", TYPICAL,
                          stages.parse_corner(TYPICAL), tmp_path / "run")


def test_run_corner_refuses_a_stale_plain_netlist(tmp_path, fake_ngspice):
    case = sized_folder(tmp_path / "build")
    build = tmp_path / "build"
    plain = build / "pa_vmcd.spice"
    plain.write_text(plain.read_text().replace("w=12u", "w=11u"))
    with pytest.raises(ValueError, match="in the stage netlist, .* in the plain one"):
        stages.run_corner(case, plain, build / "offchip.spice", TYPICAL, stages.parse_corner(TYPICAL),
                          tmp_path / "run")


@pytest.mark.parametrize("missing", ["sizing.json", "pa_vmcd.spice", "offchip.spice"])
def test_command_fails_on_a_missing_file(tmp_path, missing):
    build = tmp_path / "build"
    sized_folder(build)
    (build / missing).unlink()
    result = CliRunner().invoke(cli.main, ["stages", "pa", "--build", str(build), "--corners", TYPICAL])
    print(f"without {missing}: exit {result.exit_code}, {result.output.strip()!r}")
    assert result.exit_code == 1
    assert f"{build / missing}: " in result.output and "not found; run photank size pa first" in result.output
    assert not (build / "stages.md").exists()


def test_command_fails_on_a_garbled_corner(tmp_path):
    build = tmp_path / "build"
    sized_folder(build)
    result = CliRunner().invoke(cli.main, ["stages", "pa", "--build", str(build),
                                           "--corners", "ss_1v08_125c,tt_1v2_27c"])
    print(f"exit {result.exit_code}, {result.output.strip()!r}")
    assert result.exit_code == 1 and "corner 'tt_1v2_27c' is not a name such as" in result.output


def test_command_fails_when_a_corner_fails(tmp_path, fake_ngspice):
    build = tmp_path / "build"
    case = sized_folder(build)
    split = stages.split_stages(case)
    fake_ngspice(rf_text(split))
    result = CliRunner().invoke(cli.main, ["stages", "pa", "--build", str(build), "--corners", TYPICAL])
    print(f"exit {result.exit_code}, {result.output.strip()!r}")
    assert result.exit_code == 1
    assert "the stage bench failed at tt_1v20_27c: pd deck at tt_1v20_27c" in result.output
    assert not (build / "stages.md").exists()


def test_chain_runs_through_both_decks_with_the_kit(tmp_path):
    build = tmp_path / "build"
    sized_folder(build)
    split, senses, results = stages.run(build, stages.parse_corners(TYPICAL), workers=1)
    figures = results[TYPICAL]
    print(f"chain at {TYPICAL}:", figures)
    for stage in split.stages:
        assert figures[f"stage_{stage.name}_mw"] > 0.01, stage.name
    assert figures["load_mw"] > 0.1 and figures["output_stage_mw"] > figures["load_mw"]
    for sense in senses:
        assert math.isfinite(figures[sense.figure]) and figures[sense.figure] > 0, sense.figure
    report = (build / "stages.md").read_text()
    assert "| a | a | MI0P, MI0N | 1 | 1 |" in report and "a_b supply (MH.s)" in report


def test_second_inverter_power_is_c_vdd_squared_f(tmp_path):
    build = tmp_path / "build"
    case = sized_folder(build, INVERTERS)
    corner = stages.parse_corner(TYPICAL)
    period = 1 / stages.FREQUENCY
    drive = f"Vsrc in 0 pulse(0 {{vdd}} 0 10p 10p {period / 2 - 10e-12:.9g} {period:.9g})"
    figures = stages.run_corner(case, build / "pa_vmcd.spice", build / "offchip.spice", TYPICAL, corner,
                                tmp_path / "run", drive=drive)

    # Load MIM, the inverter's own drains and the next gates
    table = devices.load_table()
    row = {kind: sizing.unit(table, kind, corner.process, corner.vdd, corner.temp) for kind in ("nmos", "pmos")}
    mim = sizing.mim_capacitance(case.device("CL"))
    drains = sum(row[case.device(name).kind]["cd_ff_per_um"] * case.device(name).w_um for name in ("M2N", "M2P"))
    gates = sum(row[case.device(name).kind]["cg_ff_per_um"] * case.device(name).w_um for name in ("MON", "MOP"))
    capacitance = mim + (drains + gates) * 1e-15
    expected_mw = 1e3 * capacitance * corner.vdd**2 * stages.FREQUENCY
    simulated_mw = figures["stage_n2_mw"]
    print(f"second inverter at {TYPICAL}: simulated {simulated_mw:.4f} mW, C VDD^2 f {expected_mw:.4f} mW "
          f"with C = {mim * 1e15:.1f} fF MIM + {drains:.2f} fF drains + {gates:.2f} fF gates; "
          f"ratio {simulated_mw / expected_mw:.3f}")
    assert simulated_mw == pytest.approx(expected_mw, rel=0.25)


def test_stage_without_a_supply_pin_is_not_measured():
    case = load(BIAS)
    split = stages.split_stages(case)
    supplied = {stage.name: stage.supplied for stage in split.stages}
    print("supplied:", supplied)

    # MBN sits on vss alone; MBP on vdd_drv alone, one supply pin, is measured
    assert supplied == {"n1": True, "n2": True, "bn": False, "bp": True}
    rf = stages.rf_deck(case, split)
    pd = stages.pd_deck(case, split, stages.sense_pins(case, split))
    assert "stage_bn_mw" not in rf and "pd_bn_ua" not in pd
    assert "meas tran stage_bp_mw" in rf and "print pd_bp_ua" in pd
    figures = stages.rf_figures(parse_figures(rf_text(split), "test"), split, "test")
    print("rf figures:", figures)
    assert "stage_bn_mw" not in figures
    assert figures["stages_total_mw"] == pytest.approx(figures["stage_n1_mw"] + figures["stage_n2_mw"]
                                                      + figures["stage_bp_mw"])


def test_missing_figure_of_a_stage_with_one_supply_pin_fails():
    case = load(BIAS)
    split = stages.split_stages(case)
    with pytest.raises(SimulationError, match="stage_bp_mw was printed 0 times"):
        stages.rf_figures(parse_figures(rf_text(split, "stage_bp_mw"), "test"), split, "rf at tt")
    with pytest.raises(SimulationError, match="pd_bp_ua was printed 0 times"):
        stages.pd_figures(parse_figures(pd_text(split, [], "pd_bp_ua"), "test"), split, [], "pd at tt")
    print("stage_bp_mw and pd_bp_ua are required")


def test_report_prints_a_stage_without_a_supply_pin_as_not_measured(tmp_path, fake_ngspice, capsys):
    build = tmp_path / "build"
    case = sized_folder(build, BIAS)
    split = stages.split_stages(case)
    senses = stages.sense_pins(case, split)
    fake_ngspice(rf_text(split) + pd_text(split, senses))
    _, _, results = stages.run(build, stages.parse_corners(TYPICAL), workers=1)
    printed = capsys.readouterr().out
    report = (build / "stages.md").read_text()
    with capsys.disabled():
        print("\n" + "\n".join(line for line in report.splitlines() if line.startswith(("| bn", "| bp"))))
    assert "stage_bn_mw and pd_bn_ua not measured" in printed
    assert "stage_bn_mw" not in results[TYPICAL] and "pd_bn_ua" not in results[TYPICAL]
    assert report.count("| bn | not measured |") == 2
    assert "| bp | 0.300 |" in report and "| bp | 3 |" in report


@pytest.fixture(scope="module")
def searched_run(tmp_path_factory):
    """The searched sizing, as photank size pa writes it, through the stage bench and the rf bench."""
    folder = tmp_path_factory.mktemp("searched")
    build = folder / "build"
    build.mkdir()
    spec = load_pa_spec(ROOT / "specs" / "pa_2g4.toml")
    sized = search.search(spec, fit=model.load_fit()).best.sizing
    (build / "sizing.json").write_text(sized.to_json())
    (build / f"{sized.cell}.spice").write_text(netlist.subcircuit(sized))
    (build / "offchip.spice").write_text(netlist.offchip(sized))
    corner = stages.parse_corner(TYPICAL)
    split, _, results = stages.run(build, [(TYPICAL, corner)], workers=1)
    print(f"rf bench at {TYPICAL} in {folder / 'rf'}")
    printed = run_bench(ROOT / "benches" / "pa_rf.sp", build / f"{sized.cell}.spice", build / "offchip.spice",
                        corner, folder / "rf", params={"vin_amp": spec.drive_amplitude},
                        post=["-m", "photank.measure", "rf"])
    return spec, build, split, results[TYPICAL], one_value(printed, "predriver_power_mw")


def test_stages_and_rest_of_vdd_drv_match_the_rf_bench_predriver_power(searched_run):
    spec, _, split, figures, bench_mw = searched_run
    assert spec.drive_amplitude == stages.VIN_AMP
    staged_mw = figures["stages_total_mw"] + figures["vdd_drv_mw"]
    print(f"{TYPICAL}: stages {figures['stages_total_mw']:.3f} mW + rest of vdd_drv {figures['vdd_drv_mw']:.3f} mW "
          f"= {staged_mw:.3f} mW, rf bench predriver {bench_mw:.3f} mW, "
          f"{100 * (staged_mw / bench_mw - 1):+.2f} %")
    assert staged_mw == pytest.approx(bench_mw, rel=0.05)


def test_rest_of_vdd_drv_is_drawn_from_the_supply(searched_run):
    # The rest is about 1 % of the predriver's power, too little for the comparison to see its sense
    _, _, _, figures, _ = searched_run
    print(f"{TYPICAL}: rest of vdd_drv {figures['vdd_drv_mw']:.4f} mW")
    assert figures["vdd_drv_mw"] > 0


def test_searched_sizing_reports_its_unsupplied_stages_as_not_measured(searched_run):
    _, build, split, figures, _ = searched_run
    unsupplied = [stage.name for stage in split.stages if not stage.supplied]
    print("stages without a supply pin:", unsupplied)
    assert unsupplied
    report = (build / "stages.md").read_text()
    for name in unsupplied:
        assert f"stage_{name}_mw" not in figures
        assert report.count(f"| {name} | not measured |") == 2
    for stage in stages.measured(split):
        assert figures[f"stage_{stage.name}_mw"] > 0, stage.name
