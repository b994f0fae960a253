"""Class-D equation core"""

import math
import numbers
from dataclasses import dataclass


def _real(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def _positive(name, value):
    if not _real(value) or value <= 0:
        raise ValueError(f"{name} must be a positive finite number, got {value!r}")
    return float(value)


def _not_negative(name, value):
    if not _real(value) or value < 0:
        raise ValueError(f"{name} must be a finite number of at least 0, got {value!r}")
    return float(value)


def load_power(vdd, r_load):
    vdd = _positive("vdd", vdd)
    r_load = _positive("r_load", r_load)
    return 2.0 * vdd**2 / (math.pi**2 * r_load)


def discharge_loss(c_out, vdd, frequency):
    c_out = _not_negative("c_out", c_out)
    vdd = _positive("vdd", vdd)
    frequency = _positive("frequency", frequency)
    return 0.5 * c_out * vdd**2 * frequency


def half_bridge_switching_loss(c_out, vdd, frequency):
    return 2.0 * discharge_loss(c_out, vdd, frequency)


@dataclass(frozen=True)
class Network:
    cs: float
    lf: float
    cp: float
    r_load: float = 50.0
    q_inductor: float = 10.0
    f0: float = 2.4e9

    def __post_init__(self):
        _positive("cs", self.cs)
        _positive("lf", self.lf)
        _not_negative("cp", self.cp)
        _positive("r_load", self.r_load)
        _positive("q_inductor", self.q_inductor)
        _positive("f0", self.f0)


def inductor_resistance(net):
    return 2.0 * math.pi * net.f0 * net.lf / net.q_inductor


def load_fraction(net, frequency):
    frequency = _positive("frequency", frequency)
    admittance = 1.0 / net.r_load + 2j * math.pi * frequency * net.cp
    return 1.0 / admittance


def network_impedance(net, frequency):
    frequency = _positive("frequency", frequency)
    omega = 2.0 * math.pi * frequency
    series = 1.0 / (1j * omega * net.cs) + 1j * omega * net.lf + inductor_resistance(net)
    return series + load_fraction(net, frequency)


def harmonic_model(
    vdd,
    r_switch_n,
    r_switch_p,
    net,
    frequency,
    edge_factor=1.0,
    c_out=0.0,
    zvs_fraction=0.0,
    harmonics=25,
):
    vdd = _positive("vdd", vdd)
    r_switch = 0.5 * (_not_negative("r_switch_n", r_switch_n) + _not_negative("r_switch_p", r_switch_p))
    frequency = _positive("frequency", frequency)
    edge_factor = _positive("edge_factor", edge_factor)
    c_out = _not_negative("c_out", c_out)
    zvs_fraction = _not_negative("zvs_fraction", zvs_fraction)
    if zvs_fraction > 1:
        raise ValueError(f"zvs_fraction must lie in 0..1, got {zvs_fraction!r}")
    if not isinstance(harmonics, numbers.Integral) or isinstance(harmonics, bool) or harmonics < 1:
        raise ValueError(f"harmonics must be a positive integer, got {harmonics!r}")

    # Scale every odd harmonic by edge_factor, not only the fundamental; a real
    # trapezoid loses more at higher orders, so harmonic power and hd3 come out pessimistic.
    load_by_harmonic = {}
    conduction = 0.0
    i1 = 0j
    for n in range(1, harmonics + 1, 2):
        source = 2.0 * vdd / (math.pi * n) * edge_factor
        impedance = r_switch + network_impedance(net, n * frequency)
        current = source / impedance
        conduction += 0.5 * source**2 * (1.0 / impedance).real
        load_voltage = load_fraction(net, n * frequency) * current
        load_by_harmonic[n] = abs(load_voltage) ** 2 / (2.0 * net.r_load)
        if n == 1:
            i1 = current

    switching = half_bridge_switching_loss(c_out, vdd, frequency) * (1.0 - zvs_fraction)
    pout = load_by_harmonic[1]
    supply = conduction + switching
    if 3 in load_by_harmonic and load_by_harmonic[3] > 0:
        hd3 = 10.0 * math.log10(load_by_harmonic[3] / pout)
    else:
        hd3 = -math.inf
    return {
        "pout_w": pout,
        "pout_dbm": 10.0 * math.log10(pout / 1e-3),
        "p_harmonics_w": {n: p for n, p in load_by_harmonic.items() if n > 1},
        "p_load_total_w": sum(load_by_harmonic.values()),
        "hd3_dbc": hd3,
        "p_supply_w": supply,
        "p_switching_w": switching,
        "p_conduction_w": conduction,
        "drain_efficiency": pout / supply,
        "i1_amplitude_a": abs(i1),
        "z_fundamental": network_impedance(net, frequency),
        "r_switch_ohm": r_switch,
    }


def l_section(r_presented, r_load, frequency):
    r_presented = _positive("r_presented", r_presented)
    r_load = _positive("r_load", r_load)
    frequency = _positive("frequency", frequency)
    if r_presented > r_load:
        raise ValueError(f"an L-section with a shunt capacitor at the load steps down only: {r_presented} > {r_load}")
    if r_presented == r_load:
        return 0.0, 0.0
    q_match = math.sqrt(r_load / r_presented - 1.0)
    return q_match * r_presented, q_match / (2.0 * math.pi * frequency * r_load)


def series_resonance(x_res_ohm, frequency):
    x_res_ohm = _positive("x_res_ohm", x_res_ohm)
    frequency = _positive("frequency", frequency)
    return 1.0 / (2.0 * math.pi * frequency * x_res_ohm)
