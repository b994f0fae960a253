"""photank command line"""

from __future__ import annotations

import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import click

from photank.spec import SpecError, load_pa_spec

ROOT = Path(__file__).resolve().parent.parent

# The folder that holds the kit when PDK_ROOT is not set, as in the Makefile
DEFAULT_PDK_ROOT = "/opt/pdk"


@click.group()
def main() -> None:
    """Characterise, size, fit, draw and sweep 2.4 GHz switched-mode transmit blocks on IHP SG13G2.

    The signoff tool, not photank, signs them off (signoff run signoff/pa.toml).
    """
    # Give every command and the ngspice runs it starts the kit's folder
    if not os.environ.get("PDK_ROOT"):
        os.environ["PDK_ROOT"] = DEFAULT_PDK_ROOT


@main.group(invoke_without_command=True)
@click.option("--output", type=click.Path(path_type=Path), default=None, help="CSV to write")
@click.option("--workers", type=int, default=os.cpu_count() or 1, show_default=True)
@click.pass_context
def devices(context: click.Context, output: Path | None, workers: int) -> None:
    """Characterise the unit devices with ngspice and write the device table."""
    if context.invoked_subcommand is not None:
        return
    from photank import devices as device_table

    sys.exit(device_table.main(([] if output is None else ["--output", str(output)]) + ["--workers", str(workers)]))


@devices.command("vco")
@click.option("--output", type=click.Path(path_type=Path), default=None,
              help="CSV to write (default photank/data/vco_devices.csv)")
@click.option("--workers", type=int, default=3, show_default=True, help="ngspice runs at once")
def devices_vco(output: Path | None, workers: int) -> None:
    """Characterise the small-signal figures of vco_lc's devices with ngspice and write their table."""
    from photank.vco import devices as vco_table

    sys.exit(vco_table.main(([] if output is None else ["--output", str(output)]) + ["--workers", str(workers)]))


HDL21_PYTHON = ROOT / ".venv-hdl21" / "bin" / "python"
HDL21_FAILURE = ROOT / ".venv-hdl21.failed"


def write_hdl21(sizing_path: Path, command: str) -> None:
    """Write the block's Hdl21 module and its SPICE export beside the sizing, in the Hdl21 venv."""
    if not HDL21_PYTHON.is_file():
        reason = HDL21_FAILURE.read_text().strip() if HDL21_FAILURE.is_file() else "run make hdl21-venv"
        click.echo(f"{command}: no {HDL21_PYTHON.relative_to(ROOT)} ({reason}), so the Hdl21 module is not written"
                   " and the plain netlist stands alone")
        return
    result = subprocess.run([str(HDL21_PYTHON), "-m", "photank.hdl21_writer", str(Path(sizing_path).resolve())],
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise click.ClickException(f"the Hdl21 writer failed on {sizing_path}: {result.stderr.strip()}")
    click.echo(result.stdout.strip())


@main.group()
def size() -> None:
    """Size a block from its specification."""


@size.command("pa")
@click.option("--spec", "spec_path", type=click.Path(path_type=Path), default=Path("specs/pa_2g4.toml"),
              show_default=True)
@click.option("--out", "out_dir", type=click.Path(path_type=Path), default=Path("build/pa"), show_default=True)
@click.option("--fit", "fit_path", type=click.Path(path_type=Path), default=None,
              help="model fit from photank fit pa (default photank/data/pa_fit.csv)")
def size_pa_command(spec_path: Path, out_dir: Path, fit_path: Path | None) -> None:
    """Search the design space of pa_vmcd and write sizing.json, the schematic netlist and offchip.spice."""
    from photank.pa import model, netlist, report, search

    try:
        spec = load_pa_spec(spec_path)
        fit = model.load_fit(fit_path)
        result = search.search(spec, fit=fit)
    except (SpecError, ValueError, KeyError) as error:
        raise click.ClickException(str(error)) from None

    sized = result.best.sizing
    out_dir.mkdir(parents=True, exist_ok=True)
    (out_dir / "sizing.json").write_text(sized.to_json())
    (out_dir / f"{sized.cell}.spice").write_text(netlist.subcircuit(sized))
    (out_dir / "offchip.spice").write_text(netlist.offchip(sized))
    (out_dir / "sizing_report.md").write_text(report.sizing_report(sized, spec, result))
    click.echo(f"size pa: {result.evaluations} points in {result.seconds:.2f} s of CPU")
    click.echo(f"size pa: best point {result.best.choice.label()}")
    for miss in search.missed_rows(spec, result.best):
        click.echo(f"size pa: misses {miss}")
    click.echo(f"wrote {out_dir}/sizing.json, {sized.cell}.spice, offchip.spice and sizing_report.md")
    write_hdl21(out_dir / "sizing.json", "size pa")
    for key in ("pout_dbm", "drain_efficiency_pct", "overall_efficiency_pct", "hd3_dbc"):
        value, where = result.best.worst[key]
        click.echo(f"model worst {key} = {value:.3f} ({where})")


@size.command("vco")
@click.option("--spec", "spec_path", type=click.Path(path_type=Path), default=Path("specs/vco_2g4.toml"),
              show_default=True)
@click.option("--out", "out_dir", type=click.Path(path_type=Path), default=Path("build/vco"), show_default=True)
def size_vco_command(spec_path: Path, out_dir: Path) -> None:
    """Size vco_lc from its specification and write sizing.json, the schematic netlist, offchip.spice and
    sizing_report.md."""
    from photank.vco import netlist, report
    from photank.vco.sizing import size_vco
    from photank.vco.spec import load_vco_spec

    try:
        spec = load_vco_spec(spec_path)
        sized = size_vco(spec)
        text = report.sizing_report(sized, spec)
    except (SpecError, ValueError, KeyError) as error:
        raise click.ClickException(str(error)) from None

    out_dir.mkdir(parents=True, exist_ok=True)
    (out_dir / "sizing.json").write_text(sized.to_json())
    (out_dir / f"{sized.cell}.spice").write_text(netlist.subcircuit(sized))
    (out_dir / "offchip.spice").write_text(netlist.offchip(sized))
    (out_dir / "sizing_report.md").write_text(text)
    click.echo(f"size vco: loop gain {sized.pair['loop_gain_startup']:.2f} at {sized.pair['startup_corner']}, "
               f"tail {sized.pair['tail_ma_nominal']:.3f} mA, pair {sized.pair['width_um']:g} um")
    for miss in sized.misses:
        click.echo(f"size vco: misses {miss}")
    click.echo(f"wrote {out_dir}/sizing.json, {sized.cell}.spice, offchip.spice and sizing_report.md")
    write_hdl21(out_dir / "sizing.json", "size vco")


@main.group()
def fit() -> None:
    """Fit a block's model to transients of its sized schematic."""


@fit.command("pa")
@click.option("--spec", "spec_path", type=click.Path(path_type=Path), default=Path("specs/pa_2g4.toml"),
              show_default=True)
@click.option("--build", "build_dir", type=click.Path(path_type=Path), default=Path("build/pa"), show_default=True)
@click.option("--out", "fit_path", type=click.Path(path_type=Path), default=None,
              help="fit file to write (default photank/data/pa_fit.csv)")
@click.option("--workers", type=int, default=3, show_default=True, help="ngspice runs at once")
def fit_pa_command(spec_path: Path, build_dir: Path, fit_path: Path | None, workers: int) -> None:
    """Fit the edge factor and recovered switching share at the three worst grid points, and the front end's
    bias at every grid point; writes the fit file and model_vs_transient.md."""
    from photank.pa import fit as fitting
    from photank.pa import model
    from photank.pa.sizing import load_sizing, read_table
    from photank.sim import SimulationError

    target = fit_path or model.DEFAULT_FIT
    try:
        spec = load_pa_spec(spec_path)
        prior = model.load_fit(target) if target.is_file() else model.Fit()
        new, points, bias = fitting.fit_pa(build_dir, spec, prior, workers)
        sizing = load_sizing(build_dir / "sizing.json")
        _, scales, leakage = fitting.leakage_shares(sizing, build_dir, read_table(spec), build_dir / "fit" / "leakage")
        for path, value in scales.items():
            new.values[f"leakage_{path.replace(' ', '_')}"] = {fitting.LEAKAGE_POINT: value}
        text = fitting.report(build_dir / "sizing.json", spec, new, prior, points, bias, leakage)
    except (SpecError, SimulationError, ValueError, OSError, KeyError) as error:
        raise click.ClickException(str(error)) from None
    model.write_fit(new, target)
    (build_dir / "model_vs_transient.md").write_text(text)
    click.echo(f"wrote {target} and {build_dir / 'model_vs_transient.md'}")


@main.group()
def layout() -> None:
    """Draw a block with KLayout."""


@layout.command("pa")
@click.option("--sizing", "sizing_path", type=click.Path(path_type=Path), default=Path("build/pa/sizing.json"),
              show_default=True)
@click.option("--out", "gds_path", type=click.Path(path_type=Path), default=Path("build/pa/pa_vmcd.gds"),
              show_default=True)
def layout_pa(sizing_path: Path, gds_path: Path) -> None:
    """Run layout/pa_vmcd.py in KLayout and write the GDS."""
    klayout = shutil.which("klayout")
    if klayout is None:
        raise click.ClickException("klayout is not on PATH")
    if not sizing_path.is_file():
        raise click.ClickException(f"{sizing_path}: sizing file not found; run photank size pa first")
    pdk_root = os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT
    kit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "klayout"
    if not kit.is_dir():
        raise click.ClickException(f"{kit}: the kit's KLayout folder is missing")
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    command = [klayout, "-zz", "-r", str(ROOT / "layout" / "pa_vmcd.py"),
               "-rd", f"sizing={sizing_path}", "-rd", f"output={gds_path}"]

    # Give KLayout a temporary folder of its own, because the kit's PCell library writes and then deletes a file of
    # a fixed name there, and layouts drawn at the same time (signoff's planted faults) would race on it
    with tempfile.TemporaryDirectory(prefix="photank-klayout-") as scratch:
        environment = dict(os.environ, KLAYOUT_PATH=str(kit), PDK_ROOT=pdk_root, PDK="ihp-sg13g2", TMPDIR=scratch)
        result = subprocess.run(command, env=environment)
    if result.returncode != 0 or not gds_path.is_file():
        raise click.ClickException(f"klayout failed (exit {result.returncode}); no {gds_path}")
    click.echo(f"wrote {gds_path}")


@main.group()
def stages() -> None:
    """Run a block's stage-by-stage power bench."""


@stages.command("pa")
@click.option("--corners", default="ss_1v08_125c,ss_1v08_m40c,ff_1v32_125c", show_default=True,
              help="comma-separated corner names as in signoff/pa.limits.toml")
@click.option("--build", "build_dir", type=click.Path(path_type=Path), default=Path("build/pa"), show_default=True)
@click.option("--workers", type=int, default=3, show_default=True, help="corners run at once, one ngspice each")
def stages_pa(corners: str, build_dir: Path, workers: int) -> None:
    """Each predriver stage's power on its own supply, and the power-down currents; writes stages.md."""
    from photank.pa import stages as stage_bench
    from photank.sim import SimulationError

    try:
        chosen = stage_bench.parse_corners(corners)
        _, _, results = stage_bench.run(build_dir, chosen, workers)
    except (SimulationError, ValueError, OSError) as error:
        raise click.ClickException(str(error)) from None

    for name, figures in results.items():
        click.echo(f"{name}:")
        for key, value in figures.items():
            click.echo(f"{key} = {value:.6g}")
    click.echo(f"wrote {build_dir / 'stages.md'}")


@main.group()
def sweep() -> None:
    """Characterise a block over corners and mismatch with ngspice; the sweep passes no verdict."""


@sweep.command("pa")
@click.option("--grid", "grid_name", type=click.Choice(["full", "ci", "crossings"]), default=None,
              help="full: 27 points; ci: typical and the two worst extremes; crossings: passive and skewed corners")
@click.option("--point", "points", multiple=True, help="a named point instead of a grid (repeat, or separate by commas)")
@click.option("--mc", "samples", type=int, default=None,
              help="mismatch samples of the rf bench at tt_1v20_27c, seeds 1 to N [default 20 with --grid, 0 with"
                   " --point]")
@click.option("--workers", type=int, default=os.cpu_count() or 1, show_default=True, help="ngspice runs at once")
@click.option("--netlist", "netlist_mode", type=click.Choice(["auto", "schematic", "extracted"]), default="auto",
              show_default=True)
@click.option("--benches", "bench_names", default="rf,pd,spread,loss", show_default=True)
@click.option("--out", "out_dir", type=click.Path(path_type=Path), default=Path("build/sweep/pa"), show_default=True)
@click.option("--compare", "compare_path", type=click.Path(path_type=Path), default=None,
              help="signoff's spec/values.csv to compare the one point's rf figures with")
@click.option("--timeout", type=float, default=1200, show_default=True, help="seconds for one ngspice run")
def sweep_pa(grid_name: str | None, points: tuple[str, ...], samples: int | None, workers: int, netlist_mode: str,
             bench_names: str, out_dir: Path, compare_path: Path | None, timeout: float) -> None:
    """Run the rf, pd and spread benches of pa_vmcd over a grid and a Monte Carlo; writes results.csv, plots and
    summary.md under --out."""
    from photank import sweep as sweeping

    if (grid_name is None) == (not points):
        raise click.UsageError("give either --grid or --point")
    names = [name.strip() for given in points for name in given.split(",")]
    samples = (20 if grid_name else 0) if samples is None else samples
    where = f"--grid {grid_name}" if grid_name else " ".join(f"--point {name}" for name in names)
    command = (f"photank sweep pa {where} --mc {samples} --workers {workers} --netlist {netlist_mode}"
               f" --benches {bench_names} --out {out_dir}")
    try:
        chosen = sweeping.grid(grid_name) if grid_name else sweeping.pick_points(names)
        benches = sweeping.pick_benches(bench_names)
        sweeping.check_kit()
        netlist = sweeping.choose_netlist(netlist_mode)
        click.echo(f"sweep pa: netlist {netlist.label} ({netlist.path}), because {netlist.why}")
        click.echo(f"sweep pa: {len(chosen)} point{'s' * (len(chosen) != 1)}, benches {bench_names},"
                   f" {samples} mismatch samples, {workers} workers")
        outcome = sweeping.sweep(chosen, benches, samples, workers, netlist, out_dir, timeout=timeout,
                                 command=command)
    except sweeping.SweepError as error:
        raise click.ClickException(str(error)) from None

    for result in outcome.failed:
        click.echo(f"sweep pa: {result.run.folder} failed: {result.reason}")
    times = outcome.times
    click.echo(f"sweep pa: {len(outcome.results)} runs, {len(outcome.failed)} failed, wall {times.wall:.1f} s,"
               f" CPU {times.cpu:.1f} s with children, {times.workers} workers")
    click.echo(f"wrote {out_dir}/results.csv and summary.md")
    agree = True
    if compare_path is not None:
        try:
            lines, agree = sweeping.compare_outcome(outcome, compare_path)
        except sweeping.SweepError as error:
            lines, agree = [f"compare: {error}"], False
        for line in lines:
            click.echo(line)
    if outcome.failed or not agree:
        sys.exit(1)


@sweep.command("record-extraction")
def sweep_record_extraction() -> None:
    """Record the hashes of sizing.json and the GDS beside the extracted netlist of pa_vmcd."""
    from photank import sweep as sweeping

    try:
        path = sweeping.record_extraction()
    except sweeping.SweepError as error:
        raise click.ClickException(str(error)) from None
    click.echo(f"wrote {path}")


@main.command(context_settings={"ignore_unknown_options": True, "allow_extra_args": True})
@click.argument("args", nargs=-1, type=click.UNPROCESSED)
def measure(args: tuple[str, ...]) -> None:
    """Measure a bench's waveforms (same as python3 -m photank.measure)."""
    from photank import measure as measurement

    sys.exit(measurement.main(list(args)))


if __name__ == "__main__":
    main()
