"""Class-D equation core against ngspice"""

import math
import shutil
import subprocess
from pathlib import Path

import pytest

from photank import equations

CASES = Path(__file__).resolve().parent / "cases" / "equations"
FREQUENCY = 2.4e9
PERIOD = 1.0 / FREQUENCY
WINDOW = 20 * PERIOD


def run_deck(tmp_path, name, parameters):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    shutil.copy(CASES / name, tmp_path / name)
    lines = [f".param {key}={value!r}" for key, value in parameters.items()]
    (tmp_path / "params.inc").write_text("\n".join(lines) + "\n")
    result = subprocess.run(
        ["ngspice", "-b", name], cwd=tmp_path, capture_output=True, text=True, timeout=300
    )
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    values = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "photank":
            values[fields[1]] = float(fields[2])
    return values


def fundamental_load_power(values, r_load):
    a1 = 2.0 / WINDOW * values["vcos_integral"]
    b1 = 2.0 / WINDOW * values["vsin_integral"]
    return (a1**2 + b1**2) / (2.0 * r_load)


def third_harmonic_load_power(values, r_load):
    a3 = 2.0 / WINDOW * values["vcos3_integral"]
    b3 = 2.0 / WINDOW * values["vsin3_integral"]
    return (a3**2 + b3**2) / (2.0 * r_load)


def trapezoid_harmonic_factor(order, edge):
    x = math.pi * order * edge / PERIOD
    return math.sin(x) / x


def test_load_power_numbers():
    assert equations.load_power(1.2, 50.0) == pytest.approx(2 * 1.44 / (math.pi**2 * 50))
    assert equations.load_power(1.0, 2.0 / math.pi**2) == pytest.approx(1.0)


def test_discharge_loss_numbers():
    assert equations.discharge_loss(1e-12, 1.2, 2.4e9) == pytest.approx(1.728e-3)
    assert equations.half_bridge_switching_loss(1e-12, 1.2, 2.4e9) == pytest.approx(3.456e-3)
    assert equations.discharge_loss(0.0, 1.2, 2.4e9) == 0.0


def test_l_section_numbers():
    x_series, c_shunt = equations.l_section(25.0, 50.0, FREQUENCY)
    assert x_series == pytest.approx(25.0)
    assert c_shunt == pytest.approx(1.0 / (2 * math.pi * FREQUENCY * 50.0))
    assert equations.l_section(50.0, 50.0, FREQUENCY) == (0.0, 0.0)
    assert equations.series_resonance(30.0, FREQUENCY) == pytest.approx(1.0 / (2 * math.pi * FREQUENCY * 30.0))


def test_l_section_presents_the_asked_resistance():
    x_series, c_shunt = equations.l_section(12.5, 50.0, FREQUENCY)
    x_res = 20.0
    omega = 2 * math.pi * FREQUENCY
    net = equations.Network(
        cs=equations.series_resonance(x_res, FREQUENCY),
        lf=(x_series + x_res) / omega,
        cp=c_shunt,
        q_inductor=1e9,
    )
    impedance = equations.network_impedance(net, FREQUENCY)
    print(f"equations: L-section presents {impedance:.4f} ohm")
    assert impedance.real == pytest.approx(12.5, rel=1e-6)
    assert abs(impedance.imag) < 1e-6


def test_harmonic_model_switching_terms():
    net = equations.Network(cs=2e-12, lf=3e-9, cp=1e-12)
    loss = equations.half_bridge_switching_loss(1e-12, 1.2, FREQUENCY)
    hard = equations.harmonic_model(1.2, 5.0, 5.0, net, FREQUENCY, c_out=1e-12)
    soft = equations.harmonic_model(1.2, 5.0, 5.0, net, FREQUENCY, c_out=1e-12, zvs_fraction=0.75)
    full = equations.harmonic_model(1.2, 5.0, 5.0, net, FREQUENCY, c_out=1e-12, zvs_fraction=1.0)
    assert hard["p_switching_w"] == pytest.approx(loss)
    assert soft["p_switching_w"] == pytest.approx(0.25 * loss)
    assert full["p_switching_w"] == 0.0
    assert hard["p_supply_w"] == pytest.approx(hard["p_conduction_w"] + loss)
    assert hard["drain_efficiency"] < soft["drain_efficiency"] < full["drain_efficiency"]


def test_harmonic_model_edge_factor_scales_power():
    net = equations.Network(cs=2e-12, lf=3e-9, cp=1e-12)
    sharp = equations.harmonic_model(1.2, 5.0, 5.0, net, FREQUENCY)
    soft = equations.harmonic_model(1.2, 5.0, 5.0, net, FREQUENCY, edge_factor=0.9)
    assert soft["pout_w"] == pytest.approx(0.81 * sharp["pout_w"])
    assert soft["p_conduction_w"] == pytest.approx(0.81 * sharp["p_conduction_w"])
    assert soft["hd3_dbc"] == pytest.approx(sharp["hd3_dbc"])


def test_harmonic_model_uses_mean_switch_resistance():
    net = equations.Network(cs=2e-12, lf=3e-9, cp=1e-12)
    uneven = equations.harmonic_model(1.2, 2.0, 8.0, net, FREQUENCY)
    reversed_order = equations.harmonic_model(1.2, 8.0, 2.0, net, FREQUENCY)
    even = equations.harmonic_model(1.2, 5.0, 5.0, net, FREQUENCY)
    assert uneven["pout_w"] == pytest.approx(even["pout_w"])
    assert reversed_order["pout_w"] == pytest.approx(even["pout_w"])


def test_load_power_against_ngspice(tmp_path):
    vdd = 1.2
    r_load = 50.0
    lf = 10e-9
    q_inductor = 1000.0
    cs = equations.series_resonance(2 * math.pi * FREQUENCY * lf, FREQUENCY)
    net = equations.Network(cs=cs, lf=lf, cp=0.0, r_load=r_load, q_inductor=q_inductor)
    values = run_deck(
        tmp_path,
        "square_lc.cir",
        {"vdd": vdd, "cs": cs, "lf": lf, "r_series": equations.inductor_resistance(net), "r_load": r_load},
    )
    simulated = fundamental_load_power(values, r_load)
    model = equations.harmonic_model(vdd, 0.0, 0.0, net, FREQUENCY)
    expected = equations.load_power(vdd, r_load)
    print(f"equations: PL ngspice {simulated * 1e3:.4f} mW, equations. (1) {expected * 1e3:.4f} mW, model {model['pout_w'] * 1e3:.4f} mW")
    assert simulated == pytest.approx(expected, rel=0.02)
    assert model["pout_w"] == pytest.approx(simulated, rel=0.01)
    assert model["p_supply_w"] == pytest.approx(values["supply_power"], rel=0.02)


def test_switching_loss_against_ngspice(tmp_path):
    vdd = 1.2
    c_out = 1e-12
    values = run_deck(tmp_path, "half_bridge.cir", {"vdd": vdd, "c_out": c_out, "r_switch": 10.0})
    single = equations.discharge_loss(c_out, vdd, FREQUENCY)
    bridge = equations.half_bridge_switching_loss(c_out, vdd, FREQUENCY)
    print(
        f"equations: supply {values['supply_power'] * 1e3:.4f} mW, discharge switch "
        f"{values['discharge_power'] * 1e3:.4f} mW, Pd {single * 1e3:.4f} mW"
    )
    assert values["discharge_power"] == pytest.approx(single, rel=0.03)
    assert values["supply_power"] == pytest.approx(bridge, rel=0.03)
    assert values["supply_power"] > 1.8 * single


def test_harmonic_model_against_ngspice(tmp_path):
    vdd = 1.2
    r_load = 50.0
    r_presented = 25.0
    loaded_q = 1.2
    r_switch = 5.0
    edge = 1e-12
    omega = 2 * math.pi * FREQUENCY
    x_series, c_shunt = equations.l_section(r_presented, r_load, FREQUENCY)
    x_res = loaded_q * r_presented
    net = equations.Network(
        cs=equations.series_resonance(x_res, FREQUENCY),
        lf=(x_series + x_res) / omega,
        cp=c_shunt,
        r_load=r_load,
        q_inductor=10.0,
    )
    values = run_deck(
        tmp_path,
        "l_section.cir",
        {
            "vdd": vdd,
            "r_switch": r_switch,
            "cs": net.cs,
            "lf": net.lf,
            "r_series": equations.inductor_resistance(net),
            "cp": net.cp,
            "r_load": r_load,
            "edge": edge,
        },
    )
    simulated = fundamental_load_power(values, r_load)
    model = equations.harmonic_model(vdd, r_switch, r_switch, net, FREQUENCY)
    error_db = 10 * math.log10(model["pout_w"] / simulated)
    supply_error = model["p_supply_w"] / values["supply_power"] - 1
    print(
        f"equations: L-section pout ngspice {simulated * 1e3:.4f} mW, model {model['pout_w'] * 1e3:.4f} mW "
        f"({error_db:+.3f} dB); supply ngspice {values['supply_power'] * 1e3:.4f} mW, "
        f"model {model['p_supply_w'] * 1e3:.4f} mW ({supply_error:+.2%})"
    )
    assert abs(error_db) < 0.2
    assert abs(supply_error) < 0.02

    # Keep the deck's edges short. The model scales every harmonic by one
    # edge_factor, so its hd3 is that of a sharp square wave.
    edge_db = 20 * math.log10(trapezoid_harmonic_factor(3, edge) / trapezoid_harmonic_factor(1, edge))
    hd3_simulated = 10 * math.log10(third_harmonic_load_power(values, r_load) / simulated)
    print(
        f"equations: L-section hd3 ngspice {hd3_simulated:.3f} dBc, model {model['hd3_dbc']:.3f} dBc "
        f"({model['hd3_dbc'] - hd3_simulated:+.3f} dB); {edge * 1e12:g} ps edges move hd3 by {edge_db:+.4f} dB"
    )
    assert abs(edge_db) < 0.01
    assert abs(model["hd3_dbc"] - hd3_simulated) < 0.5


@pytest.mark.parametrize(
    "call",
    [
        lambda: equations.load_power(1.2, -50.0),
        lambda: equations.load_power(0.0, 50.0),
        lambda: equations.load_power(float("nan"), 50.0),
        lambda: equations.discharge_loss(1e-12, 1.2, 0.0),
        lambda: equations.discharge_loss(-1e-12, 1.2, 2.4e9),
        lambda: equations.half_bridge_switching_loss(1e-12, 1.2, -1.0),
        lambda: equations.Network(cs=-1e-12, lf=1e-9, cp=0.0),
        lambda: equations.Network(cs=1e-12, lf=1e-9, cp=0.0, r_load=-50.0),
        lambda: equations.Network(cs=1e-12, lf=1e-9, cp=-1e-15),
        lambda: equations.network_impedance(equations.Network(cs=1e-12, lf=1e-9, cp=0.0), 0.0),
        lambda: equations.harmonic_model(1.2, -1.0, 5.0, equations.Network(cs=1e-12, lf=1e-9, cp=0.0), 2.4e9),
        lambda: equations.harmonic_model(1.2, 5.0, 5.0, equations.Network(cs=1e-12, lf=1e-9, cp=0.0), 0.0),
        lambda: equations.harmonic_model(1.2, 5.0, 5.0, equations.Network(cs=1e-12, lf=1e-9, cp=0.0), 2.4e9, zvs_fraction=1.0001),
        lambda: equations.harmonic_model(1.2, 5.0, 5.0, equations.Network(cs=1e-12, lf=1e-9, cp=0.0), 2.4e9, harmonics=0),
        lambda: equations.harmonic_model(1.2, 5.0, 5.0, equations.Network(cs=1e-12, lf=1e-9, cp=0.0), 2.4e9, edge_factor=0.0),
        lambda: equations.l_section(50.0001, 50.0, 2.4e9),
        lambda: equations.l_section(-25.0, 50.0, 2.4e9),
        lambda: equations.l_section(25.0, 50.0, 0.0),
        lambda: equations.series_resonance(0.0, 2.4e9),
        lambda: equations.load_power("1.2", 50.0),
    ],
)
def test_garbled_input_raises(call):
    with pytest.raises(ValueError):
        call()
