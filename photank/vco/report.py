"""Sizing report of vco_lc"""

from __future__ import annotations

from photank.vco.sizing import VcoSizing
from photank.vco.spec import VcoSpec


def sizing_report(sized: VcoSizing, spec: VcoSpec) -> str:
    tank, pair, ref = sized.tank, sized.pair, sized.reference
    lines = [
        "# vco_lc sizing",
        "",
        f"The tank is {tank['inductance_h'] * 1e9:.3g} nH per side off the macro with "
        f"{tank['inductor_series_ohm']:.3f} ohm in series (Q = {spec.inductor_q:g} at "
        f"{spec.inductor_q_frequency / 1e9:g} GHz, {tank['inductor_q_centre']:.3f} at the centre). At "
        f"{spec.centre_frequency / 1e9:g} GHz it needs {tank['capacitance_target_f'] * 1e15:.1f} fF per side.",
        "",
        "## Tank at the nominal corner, vtune at vdd / 2",
        "",
        "| Quantity | Value |",
        "|---|---|",
        f"| Parallel resistance of the inductor | {tank['rp_inductor_ohm']:.1f} ohm |",
        f"| Tank resistance with the MIM's series resistance | {tank['rp_tank_ohm']:.1f} ohm |",
        f"| Tank resistance with pair, gate and varactor bias losses | {tank['r_total_ohm']:.1f} ohm |",
        f"| Load per side | {tank['cload_f'] * 1e15:.1f} fF |",
        f"| Pair drain, Cdd + k Cgd | {tank['c_drain_f'] * 1e15:.1f} fF |",
        f"| Coupled gate, Cgg + Cgd / k in series with the coupling MIM | {tank['c_coupled_gate_f'] * 1e15:.1f} fF |",
        f"| Varactor branch | {tank['c_varactor_f'] * 1e15:.1f} fF |",
        f"| Fixed MIM, counted as between the outputs | {tank['cf_f'] * 1e15:.1f} fF ({2 * tank['cf_f'] * 1e15:.1f} fF per"
        f" side), of which {tank['cf_vss_f'] * 1e15:.1f} fF from each output to vss |",
        f"| Coupling MIM, divider k | {tank['cc_f'] * 1e15:.1f} fF, k = {tank['coupling_divider']:.3f} |",
        f"| Varactor coupling MIM | {tank['cv_f'] * 1e15:.1f} fF |",
        f"| Gate, varactor and tuning bias | {tank['rg_ohm'] / 1e3:.2f}, {tank['rv_ohm'] / 1e3:.2f}, "
        f"{tank['rt_ohm'] / 1e3:.2f} kohm |",
        f"| Modelled frequency | {tank['frequency_centre_hz'] / 1e9:.4f} GHz |",
        "",
        "## Pair, tail and reference",
        "",
        f"The loop gain is gm k R per side, with R the tank resistance in parallel with the pair's gds and the "
        f"gate and varactor bias resistors seen through their dividers. At {pair['startup_corner']} the pair "
        f"({pair['width_um']:g} um) carries {pair['tail_ma_startup']:.3f} mA with gm = {pair['gm_startup_s'] * 1e3:.2f} mS "
        f"and gds = {pair['gds_startup_s'] * 1e3:.3f} mS, R = {pair['r_total_startup_ohm']:.1f} ohm, so the loop gain "
        f"is {pair['loop_gain_startup']:.2f} ({pair['loop_gain_startup_lossless']:.2f} without the losses, against "
        f"{pair['rp_tank_startup_ohm']:.1f} ohm).",
        "",
        f"The tail carries {pair['tail_ma_nominal']:.3f} mA at the nominal corner at {pair['tail_density_ua_per_um']:.2f} "
        f"uA/um. The amplitude is taken as eta I_tail R with eta = {pair['tail_efficiency']:g}. The gates sit at "
        f"vb = {pair['vb_v']:.3f} V ({pair['rvb_ohm']:.0f} ohm, {pair['bias_ua']:.0f} uA), the middle of the "
        f"device-voltage window {pair['vb_window_v'][0]:.3f} to {pair['vb_window_v'][1]:.3f} V at the largest "
        f"expected amplitude and the highest supply.",
        "",
        f"The reference sums a PTAT core ({ref['ptat_ua']:.2f} uA, ratio {ref['ptat_ratio']:g}, "
        f"{ref['ra_ohm']:.0f} ohm) and a CTAT core ({ref['ctat_ua']:.2f} uA, {ref['rb_ohm']:.0f} ohm), split so that "
        f"the sum moves by {100 * ref['temperature_spread']:.2f} % over temperature at the nominal process and supply. "
        f"The mirrors are {ref['mirror_length_um']:g} um long.",
        "",
        "## Expected figures at each corner",
        "",
        "| Corner | Tail (mA) | Supply (mA) | R (ohm) | Loop gain | Amplitude (V) | vb (V) | Peak device voltage (V) "
        "| f at vdd / 2 (GHz) | fmin (GHz) | fmax (GHz) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in sized.corners:
        note = " (res, cap typ)" if "model_note" in row else ""
        lines.append(f"| {row['corner']}{note} | {row['tail_ma']:.3f} | {row['supply_ma']:.3f} | {row['r_total_ohm']:.1f} "
                     f"| {row['loop_gain']:.2f} | {row['amplitude_v']:.3f} | {row['vb_v']:.3f} "
                     f"| {row['device_voltage_v']:.3f} | {row['frequency_ghz']:.4f} | {row['fmin_ghz']:.4f} "
                     f"| {row['fmax_ghz']:.4f} |")
    lines += ["", "The device table holds resistors and capacitors at typ only, so the four res and cap corners "
              "repeat their MOS corner.", "", "## Targets missed", ""]
    lines += [f"- {miss}" for miss in sized.misses] if sized.misses else ["- none"]
    lines.append("")
    return "\n".join(lines)
