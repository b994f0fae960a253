"""Corner model and its fit"""

import cmath
import math
from pathlib import Path

import pytest

from photank import equations
from photank.pa import fit, model, sizing
from photank.spec import load_pa_spec

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "pa_2g4.toml"
HEADER = model.FIT_HEADER + "\n" + ",".join(model.FIT_COLUMNS) + "\n"


@pytest.fixture(scope="module")
def sized():
    spec = load_pa_spec(SPEC)
    return spec, sizing.read_table(spec), sizing.size_pa(spec)


def test_committed_fit_reads():
    loaded = model.load_fit()
    assert loaded.get("edge_factor", "ss", 1.08, 125) is not None
    assert len(loaded.values["front_end_ua_per_um"]) == 27


@pytest.mark.parametrize("text, words", [
    ("", "missing the line"),
    (model.FIT_HEADER + "\nquantity,process,vdd\n", "expected the header"),
    (HEADER + "edge_factor,ss,1.08,125,x\n", "not a number"),
    (HEADER + "edge_factor,ss,1.08,125\n", "expected 5 fields"),
    (HEADER + "nokit_factor,ss,1.08,125,1\n", "unknown quantity"),
    (HEADER + "edge_factor,ss,1.08,125,0.9\nedge_factor,ss,1.08,125,0.8\n", "duplicate"),
    (HEADER + "edge_factor,ss,1.08,125,inf\n", "not finite"),
], ids=["empty", "header", "number", "short", "quantity", "duplicate", "infinite"])
def test_bad_fit_file_fails(tmp_path, text, words):
    path = tmp_path / "fit.csv"
    path.write_text(text)
    with pytest.raises(model.ModelError, match=words):
        model.load_fit(path)


def test_missing_fit_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="not found"):
        model.load_fit(tmp_path / "absent.csv")


def test_fit_round_trips(tmp_path):
    written = model.Fit(values={"edge_factor": {("ss", 1.08, 125.0): 0.9, ("tt", 1.2, 27.0): 0.95}})
    model.write_fit(written, tmp_path / "fit.csv")
    assert model.load_fit(tmp_path / "fit.csv").values == written.values


def test_corner_value_falls_back_in_order():
    values = {"edge_factor": {("ss", 1.08, 125.0): 0.8, ("ss", 1.2, 27.0): 0.9, ("tt", 1.2, 27.0): 1.0}}
    chosen = model.Fit(values=values)
    assert chosen.corner_value("edge_factor", "ss", 1.08, 125, 0.5) == (0.8, "fitted")
    assert chosen.corner_value("edge_factor", "ss", 1.32, -40, 0.5)[0] == pytest.approx(0.85)
    assert chosen.corner_value("edge_factor", "ff", 1.32, -40, 0.5)[0] == pytest.approx(0.9)
    assert model.Fit().corner_value("edge_factor", "ff", 1.32, -40, 0.5) == (0.5, "specification")


def test_output_stack_leakage_by_hand(sized):
    spec, table, design = sized
    nmos = sizing.unit(table, "nmos", "ff", 1.32, 125)
    pmos = sizing.unit(table, "pmos", "ff", 1.32, 125)
    mn, mf = design.device("MN"), design.device("MF")
    hand = nmos["ioff_stack_na_per_um"] * mn.w_um * (mf.w_um / mn.w_um) ** model.STACK_WIDTH_EXPONENT * 1e-3
    assert model.powerdown_current_ua(design, nmos, pmos)["output"] == pytest.approx(hand, rel=1e-9)


def test_leakage_scale_and_rest():
    fitted = model.Fit(values={"leakage_output": {("ff", 1.32, 125.0): 2.0},
                               "leakage_rest": {("ff", 1.32, 125.0): 0.2}})
    scaled = model.scaled_leakage({"output": 0.3, "rails": 0.1}, fitted, "ff", 1.32, 125)
    assert scaled["output"] == pytest.approx(0.6)
    assert scaled["rails"] == pytest.approx(0.1)
    assert scaled["rest"] == pytest.approx(0.2)


def test_area_estimate_by_hand(sized):
    _, _, design = sized
    mos = sum(d.w_um * max(d.l_um / sizing.GATE_LENGTH_UM, 1) for d in design.devices
              if d.kind in ("nmos", "pmos") and d.l_um < 1)
    mim = sum(d.w_um * d.l_um for d in design.devices if d.kind == "cmim")
    assert model.area_um2(design) == pytest.approx(model.AREA_PER_MOS_UM * mos + model.AREA_PER_MIM_UM2 * mim,
                                                   rel=1e-6)


def test_edge_factor_recovers_the_source():
    # A drain that is the source divided down by a known network gives the source's edge factor back
    vdd, r_switch, z_network = 1.08, 3.0, complex(40.0, 12.0)
    source = 0.9 * 2 * vdd / math.pi * cmath.exp(0.3j)
    drain = source * z_network / (r_switch + z_network)
    assert fit.edge_factor(drain, vdd, r_switch, z_network) == pytest.approx(0.9, rel=1e-12)
    # Taking the network as the whole load would read the drain as the source, a few percent low
    assert fit.edge_factor(drain, vdd, 0.0, z_network) < 0.9 * 0.95


def test_zero_network_fails():
    with pytest.raises(fit.FitError, match="zero"):
        fit.edge_factor(1.0, 1.2, 3.0, 0j)


def test_recovered_share_by_hand(sized):
    spec, table, design = sized
    figures = model.corner_figures(design, table, "ss", 1.08, 125, model.Fit(), 0.9)
    net = design.network
    network = equations.Network(cs=net["cs_f"], lf=net["lf_h"], cp=net["cp_f"], r_load=net["load_ohm"],
                                q_inductor=net["inductor_q"], f0=net["frequency_hz"])
    full = equations.harmonic_model(1.08, figures["r_n_ohm"], figures["r_p_ohm"], network, net["frequency_hz"],
                                    edge_factor=0.9, c_out=figures["c_out_f"])
    # A transient that loses exactly three quarters of the two discharges recovers a quarter
    stage = full["p_conduction_w"] + 0.75 * full["p_switching_w"]
    assert fit.zvs_fraction(design, figures, 1.08, 0.9, stage) == pytest.approx(0.25, rel=1e-9)


@pytest.mark.parametrize("presented, ratios", [((32.0, 40.0), (0.96, 1.02)), ((40.0, 32.0), (1.02, 0.96))])
def test_edge_slope_in_both_orders(presented, ratios):
    assert fit.edge_slope(list(presented), list(ratios), 36.0) == pytest.approx((0.04 * 4 + 0.02 * 4) / 32)


def test_edge_slope_of_coincident_points_fails():
    with pytest.raises(fit.FitError, match="coincide"):
        fit.edge_slope([36.0], [1.0], 36.0)


def measured(groups):
    figures = {f"pd_group_{name}_supply_ua": value for name, value in groups.items()}
    figures.update(pd_vdd_ua=1.5, pd_vdd_drv_ua=1.0)
    return figures


def test_measured_paths_sum_to_the_total():
    paths = fit.measured_paths(measured({"output": 0.8, "gate_n": 0.3, "gate_p": 0.6, "pdb": 0.02, "sq_r1": 0.4}))
    assert paths["final drivers"] == pytest.approx(0.9)
    assert paths["rails"] == pytest.approx(0.4)
    assert paths["rest"] == pytest.approx(2.5 - 0.8 - 0.9 - 0.02 - 0.4)


def test_measured_paths_missing_group_fails():
    with pytest.raises(fit.FitError, match="gate_p"):
        fit.measured_paths(measured({"output": 0.8, "gate_n": 0.3, "pdb": 0.02, "sq_r1": 0.4}))


def test_measured_paths_two_rail_groups_fail():
    with pytest.raises(fit.FitError, match="one group of rail stages"):
        fit.measured_paths(measured({"output": 0.8, "gate_n": 0.3, "gate_p": 0.6, "pdb": 0.02, "a": 0.1, "b": 0.1}))


def test_drain_deck_adds_the_drain_once():
    deck = fit.drain_deck()
    assert deck.count(fit.DRAIN) == 1
    assert deck.splitlines()[0] == (ROOT / "benches" / "pa_rf.sp").read_text().splitlines()[0]


def test_missing_drain_record_fails(tmp_path):
    with pytest.raises(fit.measure.MeasureError, match="not found"):
        fit.drain_phasor(tmp_path / "rf_wave.txt", 2.4e9)


def test_drain_record_without_the_drain_fails(tmp_path):
    rows = ["time v(rfout) i(vload) v(vdd) i(vdd) v(vdd_drv) i(vdrv)"]
    rows += [f"{index * 1e-12:.6e} 0 0 1.2 0 1.2 0" for index in range(100)]
    (tmp_path / "rf_wave.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(fit.measure.MeasureError, match="v\\(xdut.drain\\)"):
        fit.drain_phasor(tmp_path / "rf_wave.txt", 2.4e9)


def test_front_end_stage_must_be_one(sized):
    _, _, design = sized
    split = fit.stages.split_stages(design)
    split.stages = [stage for stage in split.stages if stage.output != "sq"]
    with pytest.raises(fit.FitError, match="drives sq"):
        fit.front_end_stage(split)


@pytest.mark.parametrize("reference, expected", [(32.0, [28.0, 36.0, 40.0]), (36.0, [31.5, 32.0, 40.0, 40.5])])
def test_slope_points_cover_both_sides(reference, expected):
    assert fit.slope_points((32.0, 36.0, 40.0), reference) == expected
