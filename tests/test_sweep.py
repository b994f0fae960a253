"""PA corner sweep and Monte Carlo"""

import csv
import io
import os
from dataclasses import replace
from pathlib import Path

import pytest
from click.testing import CliRunner

from photank import cli
from photank import sweep as sweeping
from photank.sim import Corner, SimulationError, header, kit_models

RF_FIGURES = {"pout_dbm": 5.9, "drain_efficiency_pct": 59.7, "overall_efficiency_pct": 37.1, "hd3_dbc": -27.8}
VALUES_HEADER = "row,where,value,unit,netlist\n"


def fake_runner(figures=None, fail=None, interrupt=None):
    """A stand-in for run_bench that prints fixed figures, failing or interrupting at chosen points."""
    def run(bench, netlist, offchip, corner, folder, **options):
        folder.mkdir(parents=True, exist_ok=True)
        name = sweeping.point_name(corner)
        if interrupt and name == interrupt:
            raise KeyboardInterrupt
        if fail and name == fail:
            raise SimulationError(f"ngspice failed on {bench.name} at {name}")
        assert options["environment"] == {"OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"}
        printed = {key: [value] for key, value in (figures or RF_FIGURES).items()}
        printed.update(supply_current_ua=[0.1, 0.2], pout_spread_db=[2.3])
        return printed
    return run


def netlist_stub(tmp_path):
    return sweeping.Netlist(tmp_path / "pa_vmcd.spice", "extracted", "the test says so")


def make_kit(folder):
    """Make a folder that holds a fake ihp-sg13g2 kit's ngspice start file and return it."""
    spiceinit = folder / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    spiceinit.parent.mkdir(parents=True)
    spiceinit.write_text("* fake kit\n")
    return folder


@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(make_kit(tmp_path / "kit")))


def read_rows(path):
    with open(path, newline="") as stream:
        return list(csv.DictReader(stream))


# Grids

def test_full_grid_has_27_points():
    names = [sweeping.point_name(corner) for corner in sweeping.grid("full")]
    print("full grid:", names)
    assert len(names) == len(set(names)) == 27
    for process in ("tt", "ss", "ff"):
        for vdd in ("1v08", "1v20", "1v32"):
            for temp in ("m40c", "27c", "125c"):
                assert f"{process}_{vdd}_{temp}" in names
    assert all((corner.res, corner.cap) == ("typ", "typ") for corner in sweeping.grid("full"))


def test_ci_and_crossing_points_are_named_as_signoff_names_them():
    ci = [sweeping.point_name(corner) for corner in sweeping.grid("ci")]
    crossings = [sweeping.point_name(corner) for corner in sweeping.grid("crossings")]
    print("ci:", ci)
    print("crossings:", crossings)
    assert ci == ["tt_1v20_27c", "ss_1v08_125c", "ff_1v32_125c"]
    assert crossings == [
        "ss_1v08_m40c_capbcs", "ss_1v08_m40c_capwcs", "ff_1v08_125c_capbcs", "ff_1v08_125c_capwcs",
        "ss_1v08_125c_capbcs", "ss_1v08_125c_capwcs", "ff_1v32_m40c_capbcs", "ff_1v32_m40c_capwcs",
        "sf_1v20_27c", "fs_1v20_27c", "sf_1v08_125c", "fs_1v08_125c"]
    crossed = sweeping.pick_points(["ss_1v08_125c_capwcs"])[0]
    assert (crossed.process, crossed.vdd, crossed.temp, crossed.res, crossed.cap) == ("ss", 1.08, 125.0, "wcs", "wcs")


def test_unknown_or_repeated_point_fails():
    with pytest.raises(sweeping.SweepError, match="nokit_1v20_27c: not a point"):
        sweeping.pick_points(["tt_1v20_27c", "nokit_1v20_27c"])
    with pytest.raises(sweeping.SweepError, match="more than once"):
        sweeping.pick_points(["tt_1v20_27c", "tt_1v20_27c"])
    with pytest.raises(sweeping.SweepError, match="each must be one of"):
        sweeping.pick_benches("rf,zin")


def test_seeds_are_fixed():
    first = [run.corner.seed for run in sweeping.plan_runs([], [], 5)]
    second = [run.corner.seed for run in sweeping.plan_runs(sweeping.grid("ci"), [sweeping.BENCHES["pd"]], 5)
              if run.kind == "mc"]
    print("seeds:", first, second)
    assert first == second == [1, 2, 3, 4, 5]
    assert all(run.corner.mismatch and run.bench.name == "rf" and run.point == "tt_1v20_27c"
               for run in sweeping.plan_runs([], [], 5))


# Header

def test_header_with_mismatch_sections_and_seed(fake_ngspice_script):
    text = header(Corner("tt", 1.2, 27.0, mismatch=True, seed=7), {"vin_amp": 0.3})
    print(text)
    assert "cornerMOSlv.lib mos_tt_mismatch\n" in text
    assert "cornerRES.lib res_typ_mismatch\n" in text
    assert "cornerCAP.lib cap_typ_mismatch\n" in text
    assert ".option seed=7\n" in text

    plain = header(Corner("ss", 1.08, 125.0, "wcs", "wcs"), {})
    print(plain)
    assert "mos_ss\n" in plain and "res_wcs\n" in plain and "cap_wcs\n" in plain
    assert "_mismatch\n" not in plain and ".option seed" not in plain


# Netlist choice

@pytest.fixture
def project(tmp_path):
    for name, text in (("build/pa/sizing.json", '{"cell": "pa_vmcd"}\n'), ("build/pa/pa_vmcd.gds", "gds v1"),
                       ("build/pa/pa_vmcd.spice", ".subckt pa_vmcd\n.ends\n"),
                       ("build/extracted/pa_vmcd.spice", ".subckt pa_vmcd\n.ends\n")):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text(text)
    sweeping.record_extraction(tmp_path)
    return tmp_path


def test_matching_hashes_choose_the_extracted_netlist(project):
    chosen = sweeping.choose_netlist("auto", project)
    print(chosen)
    assert chosen.label == "extracted" and chosen.path == project / sweeping.EXTRACTED
    assert sweeping.choose_netlist("extracted", project).label == "extracted"
    assert sweeping.choose_netlist("schematic", project).path == project / sweeping.SCHEMATIC


@pytest.mark.parametrize("changed", ["build/pa/sizing.json", "build/pa/pa_vmcd.gds"])
def test_changed_input_falls_back_to_the_schematic(project, changed):
    (project / changed).write_text((project / changed).read_text() + " changed")
    chosen = sweeping.choose_netlist("auto", project)
    print(chosen.why)
    assert chosen.label == "schematic" and chosen.path == project / sweeping.SCHEMATIC
    assert f"{changed} has changed since the extraction" in chosen.why
    other = [source for source in sweeping.EXTRACTION_SOURCES if source != changed][0]
    assert other not in chosen.why
    with pytest.raises(sweeping.SweepError, match=f"--netlist extracted cannot be used: {changed} has changed"):
        sweeping.choose_netlist("extracted", project)


@pytest.mark.parametrize("damage, reason", [
    ("hashes", "pa_vmcd.hashes.json is missing"),
    ("netlist", "build/extracted/pa_vmcd.spice is missing"),
    ("garbled", "cannot be read"),
    ("sizing", "build/pa/sizing.json is missing"),
])
def test_missing_or_garbled_record_falls_back(project, damage, reason):
    if damage == "hashes":
        (project / sweeping.HASHES).unlink()
    elif damage == "netlist":
        (project / sweeping.EXTRACTED).unlink()
    elif damage == "garbled":
        (project / sweeping.HASHES).write_text('{"build/pa/sizing.json": ')
    else:
        (project / "build/pa/sizing.json").unlink()
    chosen = sweeping.choose_netlist("auto", project)
    print(damage, "->", chosen.why)
    assert chosen.label == "schematic" and reason in chosen.why
    with pytest.raises(sweeping.SweepError, match=reason):
        sweeping.choose_netlist("extracted", project)


def test_record_extraction_needs_the_netlist(project):
    (project / sweeping.EXTRACTED).unlink()
    with pytest.raises(sweeping.SweepError, match="run signoff extract"):
        sweeping.record_extraction(project)


@pytest.mark.parametrize("source", ["build/pa/sizing.json", "build/pa/pa_vmcd.gds"])
def test_record_extraction_refuses_a_netlist_older_than_its_inputs(project, source):
    netlist = project / sweeping.EXTRACTED
    stamp = netlist.stat().st_mtime
    os.utime(project / source, (stamp + 10, stamp + 10))
    with pytest.raises(sweeping.SweepError, match=f"older than {source}"):
        sweeping.record_extraction(project)


# Runs and output

def test_failed_run_is_a_failed_row_with_its_reason(tmp_path):
    out = tmp_path / "sweep"
    outcome = sweeping.sweep(sweeping.grid("ci"), [sweeping.BENCHES["rf"], sweeping.BENCHES["pd"]], 2, 2,
                             netlist_stub(tmp_path), out, root=tmp_path,
                             runner=fake_runner(fail="ss_1v08_125c"))
    rows = read_rows(out / "results.csv")
    for row in rows:
        print(row["kind"], row["statistic"], row["point"], row["bench"], row["status"], row["reason"])
    failed = [row for row in rows if row["status"] == "failed"]
    assert [(row["point"], row["bench"]) for row in failed] == [("ss_1v08_125c", "rf"), ("ss_1v08_125c", "pd")]
    assert all("ngspice failed" in row["reason"] and row["pout_dbm"] == "" for row in failed)
    assert len(outcome.failed) == 2
    good = [row for row in rows if row["kind"] == "grid" and row["status"] == "ok" and row["bench"] == "pd"]
    assert good[0]["supply_current_ua"] == "0.1" and good[0]["supply_current_ua_2"] == "0.2"
    assert [row["seed"] for row in rows if row["kind"] == "mc"] == ["1", "2"]
    assert [row["statistic"] for row in rows if row["kind"] == "mc_summary"] == ["mean", "sigma", "worst"]
    assert (out / "supply.png").is_file() and (out / "mc_pout_dbm.png").is_file()
    summary = (out / "summary.md").read_text()
    assert "grid/ss_1v08_125c_rf" in summary and "| grid | 6 | 4 | 2 |" in summary


def test_missing_figure_fails_the_run(tmp_path):
    outcome = sweeping.sweep([sweeping.TYPICAL], [sweeping.BENCHES["rf"]], 0, 1, netlist_stub(tmp_path),
                             tmp_path / "sweep", root=tmp_path, runner=fake_runner(figures={"pout_dbm": 5.0}))
    print(outcome.results[0].reason)
    assert outcome.results[0].status == "failed"
    assert "printed no drain_efficiency_pct, overall_efficiency_pct, hd3_dbc" in outcome.results[0].reason

    empty = sweeping.sweep([sweeping.TYPICAL], [sweeping.BENCHES["rf"]], 0, 1, netlist_stub(tmp_path),
                           tmp_path / "sweep", root=tmp_path, runner=lambda *arguments, **options: {})
    assert empty.results[0].reason == "the bench printed no figure"


def test_cli_exits_non_zero_after_writing_a_failed_run(tmp_path, monkeypatch, fake_kit):
    monkeypatch.setattr(sweeping, "run_bench", fake_runner(fail="tt_1v20_27c"))
    monkeypatch.setattr(sweeping, "choose_netlist", lambda mode: netlist_stub(tmp_path))
    out = tmp_path / "sweep"
    result = CliRunner().invoke(cli.main, ["sweep", "pa", "--point", "tt_1v20_27c", "--benches", "rf",
                                           "--out", str(out), "--workers", "1"])
    print(result.output)
    assert result.exit_code == 1
    assert "grid/tt_1v20_27c_rf failed: ngspice failed" in result.output
    assert "wall" in result.output and "1 workers" in result.output
    assert read_rows(out / "results.csv")[0]["status"] == "failed"


@pytest.mark.parametrize("relative", [False, True])
def test_failure_reason_names_the_folder_the_run_ends_up_in(tmp_path, monkeypatch, relative):
    monkeypatch.chdir(tmp_path)
    out = Path("sweep") if relative else tmp_path / "sweep"

    def fail(bench, netlist, offchip, corner, folder, **options):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.out").write_text("ngspice output\n")
        raise SimulationError(f"ngspice failed at {corner.name}; see {folder / 'run.out'} and"
                              f" {folder.resolve() / 'run.out'}")

    outcome = sweeping.sweep([sweeping.TYPICAL], [sweeping.BENCHES["pd"]], 1, 1, netlist_stub(tmp_path), out,
                             root=tmp_path, runner=fail, progress=False)
    for result in outcome.results:
        print(result.run.folder, "->", result.reason)
    assert len(outcome.failed) == 2
    for result in outcome.results:
        named = [word for word in result.reason.split() if word.endswith("run.out")]
        assert named == [str(out / "work" / result.run.folder / "run.out"),
                         str((out / "work" / result.run.folder / "run.out").resolve())]
        assert all(Path(path).is_file() for path in named)
        assert ".partial" not in result.reason
    rows = read_rows(out / "results.csv")
    assert [row["reason"] for row in rows if row["kind"] != "mc_summary"] == \
        [result.reason for result in outcome.results]
    summary = (out / "summary.md").read_text()
    assert ".partial" not in summary and str(out / "work" / "grid" / "tt_1v20_27c_pd" / "run.out") in summary


def test_cli_with_pdk_root_unset_runs_on_the_default_kit(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.setattr(cli, "DEFAULT_PDK_ROOT", str(make_kit(tmp_path / "kit")))
    monkeypatch.setattr(sweeping, "choose_netlist", lambda mode: netlist_stub(tmp_path))
    seen = []

    def run(bench, netlist, offchip, corner, folder, **options):
        seen.append((os.environ.get("PDK_ROOT"), kit_models()))
        return fake_runner()(bench, netlist, offchip, corner, folder, **options)

    monkeypatch.setattr(sweeping, "run_bench", run)
    result = CliRunner().invoke(cli.main, ["sweep", "pa", "--point", "tt_1v20_27c", "--benches", "rf,pd",
                                           "--out", str(tmp_path / "sweep"), "--workers", "1"])
    print(result.output)
    print("runs saw:", seen)
    assert result.exit_code == 0, result.output
    assert seen == [(str(tmp_path / "kit"), tmp_path / "kit" / "ihp-sg13g2" / "libs.tech" / "ngspice")] * 2


@pytest.mark.parametrize("unset", [True, False])
def test_cli_without_the_kit_names_pdk_root_and_runs_nothing(tmp_path, monkeypatch, unset):
    empty = tmp_path / "empty"
    empty.mkdir()
    if unset:
        monkeypatch.delenv("PDK_ROOT", raising=False)
        monkeypatch.setattr(cli, "DEFAULT_PDK_ROOT", str(empty))
    else:
        monkeypatch.setenv("PDK_ROOT", str(empty))
        monkeypatch.setattr(cli, "DEFAULT_PDK_ROOT", str(make_kit(tmp_path / "kit")))
    monkeypatch.setattr(sweeping, "choose_netlist", lambda mode: netlist_stub(tmp_path))
    calls = []
    monkeypatch.setattr(sweeping, "run_bench", lambda *arguments, **options: calls.append(arguments))
    result = CliRunner().invoke(cli.main, ["sweep", "pa", "--grid", "ci", "--out", str(tmp_path / "sweep"),
                                           "--workers", "1"])
    print(result.output)
    assert result.exit_code == 1 and not calls and not (tmp_path / "sweep").exists()
    assert f"PDK_ROOT='{empty}' does not lead to the ihp-sg13g2 kit" in result.output


def test_second_run_keeps_the_first_until_complete(tmp_path, monkeypatch):
    out = tmp_path / "sweep"
    arguments = (sweeping.grid("ci"), [sweeping.BENCHES["rf"]], 2, 2, netlist_stub(tmp_path), out)
    sweeping.sweep(*arguments, root=tmp_path, runner=fake_runner())
    first = (out / "results.csv").read_text()

    # Interrupt a run
    with pytest.raises(KeyboardInterrupt):
        sweeping.sweep(*arguments, root=tmp_path, runner=fake_runner(interrupt="ff_1v32_125c"))
    print("after the interrupt:", sorted(path.name for path in tmp_path.iterdir()))
    assert (out / "results.csv").read_text() == first

    # Fail the writer
    def broken(*arguments):
        raise OSError("disk full")
    with monkeypatch.context() as patch:
        patch.setattr(sweeping, "plot_supply", broken)
        with pytest.raises(OSError, match="disk full"):
            sweeping.sweep(*arguments, root=tmp_path, runner=fake_runner(dict(RF_FIGURES, pout_dbm=4.0)))
    assert (out / "results.csv").read_text() == first

    # Complete a run
    sweeping.sweep(*arguments, root=tmp_path, runner=fake_runner(dict(RF_FIGURES, pout_dbm=4.0)))
    rows = read_rows(out / "results.csv")
    print("after completion:", sorted(path.name for path in tmp_path.iterdir()))
    assert rows[0]["pout_dbm"] == "4"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["sweep"]


# Loss bench

LOSS_CELL = Path(__file__).resolve().parent / "cases" / "loss" / "cell.spice"
LOSS_FIGURES = {"loss_supply_mw": 3.7, "loss_parts_sum_mw": 3.71, "loss_sum_error_pct": 0.27,
                "loss_shoot_through_mw": 0.08}


def loss_project(tmp_path, netlist_text):
    """A project whose schematic is the loss tests' cell, and a netlist of the given text."""
    schematic = tmp_path / sweeping.SCHEMATIC
    schematic.parent.mkdir(parents=True, exist_ok=True)
    schematic.write_text(LOSS_CELL.read_text())
    netlist = tmp_path / "netlist" / "pa_vmcd.spice"
    netlist.parent.mkdir()
    netlist.write_text(netlist_text)
    return sweeping.Netlist(netlist, "extracted", "the test says so")


def test_loss_bench_runs_on_its_own_probed_copy_of_the_netlist(tmp_path):
    netlist = loss_project(tmp_path, LOSS_CELL.read_text())
    seen = []

    def runner(bench, path, offchip, corner, folder, **options):
        seen.append((bench, path, folder, options["post"], (folder / "loss_sums.sp").is_file(), path.read_text()))
        return {name: [value] for name, value in LOSS_FIGURES.items()}

    out = tmp_path / "sweep"
    print("sweep: the loss bench at the ci points with a stand-in runner")
    outcome = sweeping.sweep(sweeping.grid("ci"), [sweeping.BENCHES["loss"]], 0, 1, netlist, out, root=tmp_path,
                             runner=runner, progress=False)
    assert not outcome.failed, [result.reason for result in outcome.failed]
    assert len(seen) == 3
    for bench, path, folder, post, sums, text in seen:
        print(bench, path, post)
        assert bench == tmp_path / "benches" / "pa_loss.sp" and post == ["-m", "photank.loss", "measure"]
        assert path == folder / "loss_netlist.spice" and sums
        assert "vloss_xmn2 drain__a2 loss_xmn2 0" in text
    assert netlist.path.read_text() == LOSS_CELL.read_text()

    rows = read_rows(out / "results.csv")
    assert [(row["point"], row["bench"], row["loss_shoot_through_mw"]) for row in rows] == \
        [(point, "loss", "0.08") for point in ("tt_1v20_27c", "ss_1v08_125c", "ff_1v32_125c")]
    summary = (out / "summary.md").read_text()
    print(summary)
    assert "## Output-stage losses (mW)" in summary and "| ss_1v08_125c | 3.7 |" in summary


@pytest.mark.parametrize("change, reason", [
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("XMF")), "cannot find MF"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("XMP2 ")),
     "MP: fingers of 112 um in all against 224 um"),
], ids=["without_mf", "one_mp_finger_short"])
def test_loss_bench_refuses_a_netlist_without_a_switch(tmp_path, change, reason):
    netlist = loss_project(tmp_path, change(LOSS_CELL.read_text()))
    called = []
    outcome = sweeping.sweep([sweeping.TYPICAL], [sweeping.BENCHES["loss"]], 0, 1, netlist, tmp_path / "sweep",
                             root=tmp_path, runner=lambda *arguments, **options: called.append(1), progress=False)
    print(outcome.results[0].reason)
    assert outcome.results[0].status == "failed" and not called
    assert outcome.results[0].reason.startswith("loss probes: ") and reason in outcome.results[0].reason


def test_progress_bar_counts_runs_and_failures():
    stream = io.StringIO()
    progress = sweeping.Progress(2, stream)
    run = sweeping.Run("grid", sweeping.TYPICAL, sweeping.BENCHES["rf"])
    progress.update(sweeping.Result(run, "failed", "no", {}, 1.0))
    progress.update(sweeping.Result(run, "ok", "", {}, 1.0))
    print(stream.getvalue())
    lines = stream.getvalue().splitlines()
    assert "1/2 runs, 1 failed" in lines[0] and "2/2 runs, 1 failed" in lines[1]


def test_fake_ngspice_runs_share_seeds_and_one_thread(tmp_path, fake_ngspice_script, monkeypatch):
    for name in ("benches/fake.sp", sweeping.INDUCTOR, sweeping.OFFCHIP, "pa_vmcd.spice"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text("fake deck title\n.end\n")
    figures = "".join(f"echo '{name} = {value}'\n" for name, value in RF_FIGURES.items())
    fake_ngspice_script("env > environment.txt\n" + figures)
    monkeypatch.setitem(sweeping.BENCHES, "rf", replace(sweeping.BENCHES["rf"], deck="benches/fake.sp",
                                                        post=("-c", "print('predriver_power_mw = 1.5')")))
    seeds = []
    for attempt in (1, 2):
        out = tmp_path / f"sweep{attempt}"
        outcome = sweeping.sweep([], [], 3, 2, netlist_stub(tmp_path), out, root=tmp_path)
        assert not outcome.failed, [result.reason for result in outcome.failed]
        decks = sorted((out / "work" / "mc").glob("*/run.sp"))
        seeds.append([line for deck in decks for line in deck.read_text().splitlines() if "seed" in line])
        environment = (decks[0].parent / "environment.txt").read_text()
        assert "OMP_NUM_THREADS=1" in environment and "OPENBLAS_NUM_THREADS=1" in environment
        assert read_rows(out / "results.csv")[0]["predriver_power_mw"] == "1.5"
    print("seed lines:", seeds)
    assert seeds[0] == seeds[1] == [".option seed=1", ".option seed=2", ".option seed=3"]


# Monte Carlo summary

@pytest.mark.parametrize("order", [1, -1])
def test_summary_by_hand_in_both_orders(order):
    samples = [
        (1, {"drain_efficiency_pct": 59.0, "hd3_dbc": -28.0, "gate_v": 0.5}),
        (2, {"drain_efficiency_pct": 58.0, "hd3_dbc": -29.0, "gate_v": 0.7}),
        (3, {"drain_efficiency_pct": 60.0, "hd3_dbc": -27.0, "gate_v": 0.6}),
    ][::order]
    summaries = sweeping.summarise(samples)
    for name, summary in summaries.items():
        print(name, summary)
    efficiency, hd3 = summaries["drain_efficiency_pct"], summaries["hd3_dbc"]
    assert efficiency.mean == pytest.approx(59.0) and efficiency.sigma == pytest.approx(1.0)
    assert (efficiency.worst, efficiency.worst_seed) == (58.0, 2)
    assert hd3.mean == pytest.approx(-28.0) and hd3.sigma == pytest.approx(1.0)
    assert (hd3.worst, hd3.worst_seed) == (-27.0, 3)
    assert summaries["gate_v"].worst is None and summaries["gate_v"].mean == pytest.approx(0.6)


def test_summary_of_one_sample_has_no_sigma():
    summary = sweeping.summarise([(4, {"pout_dbm": 5.0})])["pout_dbm"]
    assert (summary.mean, summary.sigma, summary.worst, summary.worst_seed) == (5.0, None, 5.0, 4)


# Comparison with signoff

SIGNOFF_VALUES = {"output_power": 5.9, "drain_efficiency": 59.7, "overall_efficiency": 37.1, "hd3": -27.8}


def values_rows(values, netlist):
    return "".join(f"{row},tt_1v20_27c vin_amp=0.3,{value},x,{netlist}\n" for row, value in values.items())


def values_file(tmp_path, values=None, netlist="layout"):
    path = tmp_path / "values.csv"
    path.write_text(VALUES_HEADER + values_rows(values or SIGNOFF_VALUES, netlist))
    return path


def test_compare_agrees_on_equal_figures(tmp_path):
    lines, agree = sweeping.compare(RF_FIGURES, values_file(tmp_path), "tt_1v20_27c", "extracted")
    print("\n".join(lines))
    assert agree and len(lines) == 4


@pytest.mark.parametrize("row, figure, tolerance", [(row, figure, tolerance)
                                                    for row, figure, tolerance, _ in sweeping.COMPARED])
@pytest.mark.parametrize("sign", [1, -1])
def test_compare_just_inside_and_past_each_tolerance(tmp_path, row, figure, tolerance, sign):
    for factor, expected in ((0.98, True), (1.02, False)):
        figures = dict(RF_FIGURES, **{figure: RF_FIGURES[figure] + sign * factor * tolerance})
        lines, agree = sweeping.compare(figures, values_file(tmp_path), "tt_1v20_27c", "extracted")
        print(f"{figure} off by {sign * factor * tolerance:+.4g}:", [line for line in lines if row in line])
        assert agree is expected
        assert sum("DIFFERS" in line for line in lines) == (0 if expected else 1)


def test_compare_fails_on_missing_row_or_other_netlist(tmp_path):
    values = {"output_power": 5.9, "drain_efficiency": 59.7, "overall_efficiency": 37.1}
    lines, agree = sweeping.compare(RF_FIGURES, values_file(tmp_path, values), "tt_1v20_27c", "extracted")
    print("\n".join(lines))
    assert not agree and "compare hd3: no row" in lines[-1]
    lines, agree = sweeping.compare(RF_FIGURES, values_file(tmp_path, netlist="schematic"), "tt_1v20_27c",
                                    "extracted")
    assert not agree and all("no row" in line for line in lines)


@pytest.mark.parametrize("label, own, other", [("schematic", "schematic", "layout"),
                                               ("extracted", "layout", "schematic")])
def test_compare_holds_each_netlist_to_signoff_rows_of_the_same_netlist(tmp_path, label, own, other):
    print(f"sweep on the {label} netlist against signoff's {own} rows")
    lines, agree = sweeping.compare(RF_FIGURES, values_file(tmp_path, netlist=own), "tt_1v20_27c", label)
    print("\n".join(lines))
    assert agree and len(lines) == 4 and all(line.endswith("agrees") for line in lines)

    # Refuse rows of the other netlist alone
    lines, agree = sweeping.compare(RF_FIGURES, values_file(tmp_path, netlist=other), "tt_1v20_27c", label)
    print("\n".join(lines))
    assert not agree and all(f"no row at 'tt_1v20_27c vin_amp=0.3' ({own})" in line for line in lines)

    # Take the own rows when both netlists are listed with other figures, in either order
    shifted = {"output_power": 4.9, "drain_efficiency": 58.7, "overall_efficiency": 36.1, "hd3": -26.8}
    for first, second in ((own, other), (other, own)):
        rows = {own: values_rows(SIGNOFF_VALUES, own), other: values_rows(shifted, other)}
        path = tmp_path / "values.csv"
        path.write_text(VALUES_HEADER + rows[first] + rows[second])
        lines, agree = sweeping.compare(RF_FIGURES, path, "tt_1v20_27c", label)
        print(f"{first} rows then {second} rows:", lines)
        assert agree and len(lines) == 4 and not any("DIFFERS" in line for line in lines)


def test_compare_fails_on_a_repeated_row_but_reads_past_others(tmp_path):
    path = values_file(tmp_path)
    path.write_text(path.read_text() + "powerdown_current,tt_1v08_125c,0.01,uA,layout\n" * 2)
    lines, agree = sweeping.compare(RF_FIGURES, path, "tt_1v20_27c", "extracted")
    print("\n".join(lines))
    assert agree
    path.write_text(path.read_text() + "hd3,tt_1v20_27c vin_amp=0.3,-27.8,dBc,layout\n")
    lines, agree = sweeping.compare(RF_FIGURES, path, "tt_1v20_27c", "extracted")
    print("\n".join(lines))
    assert not agree and "compare hd3: 2 rows" in lines[-1]


@pytest.mark.parametrize("text, message", [
    ("row,where,value\noutput_power,tt_1v20_27c vin_amp=0.3,5.9\n", "header lacks netlist"),
    (VALUES_HEADER + "output_power,tt_1v20_27c vin_amp=0.3,abc,dBm,layout\n", "'abc' is not a number"),
    (VALUES_HEADER + "output_power,tt_1v20_27c vin_amp=0.3,nan,dBm,layout\n", "not finite"),
    (VALUES_HEADER + "output_power,tt_1v20_27c vin_amp=0.3\n", "wrong number of fields"),
    (VALUES_HEADER + "output_power,tt_1v20_27c vin_amp=0.3,5.9,dBm,layout,extra\n", "wrong number of fields"),
    ("", "header lacks row"),
])
def test_garbled_values_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(sweeping.SweepError, match=message):
        sweeping.compare(RF_FIGURES, path, "tt_1v20_27c", "extracted")
    with pytest.raises(sweeping.SweepError, match="file not found"):
        sweeping.compare(RF_FIGURES, tmp_path / "none.csv", "tt_1v20_27c", "extracted")


def test_cli_compare_fails_when_a_figure_differs(tmp_path, monkeypatch, fake_kit):
    monkeypatch.setattr(sweeping, "run_bench", fake_runner(dict(RF_FIGURES, hd3_dbc=-27.5)))
    monkeypatch.setattr(sweeping, "choose_netlist", lambda mode: netlist_stub(tmp_path))
    command = ["sweep", "pa", "--point", "tt_1v20_27c", "--benches", "rf", "--mc", "0", "--netlist", "extracted",
               "--out", str(tmp_path / "sweep"), "--compare", str(values_file(tmp_path))]
    result = CliRunner().invoke(cli.main, command)
    print(result.output)
    assert result.exit_code == 1 and "compare hd3: sweep -27.5, signoff -27.8" in result.output

    monkeypatch.setattr(sweeping, "run_bench", fake_runner())
    result = CliRunner().invoke(cli.main, command)
    print(result.output)
    assert result.exit_code == 0 and result.output.count("agrees") == 4
