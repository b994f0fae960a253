# Device voltages and planted faults of pa_vmcd

signoff judges every row of the specification, but it does not check the voltage across a device, and it can only show that a check works if a fault planted in a copy of the project makes that check fail. This page describes the project's own device-voltage check and the planted faults that `signoff/pa.toml` lists.

## Device voltages

The lv MOS model card of the kit states a maximum drain-source voltage of 1.5 V for the 1.2 V devices. The project holds all four terminal pairs of every sg13_lv_nmos and sg13_lv_pmos (drain-source, gate-source, gate-drain and gate-bulk) to that peak.

Two benches write every node voltage of the netlist that signoff simulated into an ngspice raw file, and their post scripts run `python3 -m photank.soa run` on it.

| Bench | Record | Raw file |
|---|---|---|
| rf | the kept part of the transient, 5.40 to 7.50 ns (the last five periods), 5 ps step | rf_nodes.raw, about 8 MB |
| pd | the whole drive-on case, 0 to 12 ns, 2 ps step | pd_nodes.raw, about 110 MB |

The check flattens the deck's instance of pa_vmcd, finds the four terminal nodes of every 1.2 V MOS device, takes the peak of the voltage between each pair over the record, and prints `soa_peak_v` for the worst device. It writes `soa.json` into the run folder, with the worst pair of every device, and deletes the raw file once it has been read. An extracted device (X0 to X404) is named by its model, width and nets, and by the schematic device that has the same model, gate, drain and source pair, bulk and finger width. `make soa-pa` then reads the soa.json of every rf and pd run of the last sign-off, prints one row a corner and the worst device, and fails if the peak is above 1.5 V while `photank:soa:pa_vmcd` is not in `signoff/pending`, or if that row is listed while the peak is met. A missing or unreadable raw file, netlist or soa.json fails the check.

The figures below come from the rf and pd runs of the sign-off inside `.ci/run` on a clean clone of commit b3d9bc9 (24 December 2026, on 2 cores), after R and C extraction.

| Bench | Peak | Device | Pair | Corner |
|---|---|---|---|---|
| rf | 1.36 V | XMN2C, the pd clamp of gate_n | gate-drain, gate_n overshooting the supply | ss_1v32_m40c |
| pd | 1.41 V | XMR1N, the first restoring stage | gate-bulk, sq pumped above the supply by the oscillator's swing | ss_1v32_125c |

At the 1.08 V corners the pd bench's worst pair is 1.26 V (XMFN gate to drain, ss_1v08_125c_capwcs) and the rf bench's 1.09 to 1.11 V. A rerun of the same decks on a snapshot of the working tree before that commit gave the same figures.

What the check does not cover:
- the first 5.40 ns of the rf bench, where the PA starts from its operating point with the drive already on,
- a peak between two samples, about 1 mV for a 2.4 GHz sine at a 5 ps step,
- the bench's own devices outside pa_vmcd,
- the oscillator, whose osc, tune and startup runs `make soa-vco` judges in the same way (the page on vco_lc gives its figures).

`tests/test_soa.py` compares the check with a hand calculation on a small ngspice deck (`tests/cases/soa_hand.sp`), in which one NMOS sits directly in the cell and one in a nested subcircuit, with a drain driven from -0.3 to 1.4 V and the gate at 0.3 V. Every pair lies within 0.04 mV of its hand value.

## Planted faults

Each fault is a patch in `tests/faults/` whose first lines say that it is a deliberate test bug. signoff applies it to a copy of the project, remakes the copy with `make layout-pa`, and runs the named check again. The two sizing faults patch `photank/pa/sizing.py`, so the search, the schematic and the layout of the copy all carry the patched devices.

| Fault | Patch | What it changes | Must fail | Result |
|---|---|---|---|---|
| tank_cap_quarter_power | tank_cap_quarter.patch | Cs at a quarter of its sized value | spec:output_power | output power -1.03 to 3.05 dBm, 30 of 31 corners below 3 dBm (1.42 against 5.88 dBm at tt_1v20_27c), but the row already fails without the fault, so signoff counts no catch; pending as pa:faults:tank_cap_quarter_power |
| tank_cap_quarter_hd3 | tank_cap_quarter.patch | as above | spec:hd3 | caught: HD3 up to -18.4 dBc (ff_1v32_m40c_capbcs), 29 of 31 corners above -25 dBc (-21.0 against -27.8 dBc at tt_1v20_27c) |
| switch_two_fingers | switch_two_fingers.patch | MN with 2 fingers at the sized finger width | spec:drain_efficiency | caught by the layout script, which refuses to draw it because the one drain strip would carry the whole 20 mA; it never reaches the rf bench, so the entry names `make layout-pa` and its message; pending as photank:faults:switch_two_fingers_row |
| drain_gate_short | drain_gate_short.patch | a Metal1 bridge from MN's first drain strip into its upper gate line | lvs | caught: 28 nets in the layout against 29, drain and gate_n merged |
| predriver_spacing | predriver_spacing.patch | the predriver channel's Metal3 tracks 0.16 um apart (TRACK_SPACING) | drc | caught: 20 violations of M3.b (0.21 um) |
| bias_chain_doubled (own) | bias_chain_doubled.patch | the first segment of the gate-bias chain RGP at twice its length, about 60 kohm in all | the build, `make layout-pa` | caught: the sizing refuses it with "the bias chain RGP is 59.560 kohm against its design value of 40.000 kohm" |
| pullup_gate_on_pd (own) | pullup_gate_on_pd.patch | the gate of the power-down pull-up MU on pd instead of pdb | the build, `make layout-pa` | caught: the layout script refuses it with "it must be on pdb" |

The two own faults plant the review's surviving and wrongly named cases (below), so that the sizing's bias-chain check and the layout script's gate guard are held on every run. Their results come from `signoff run signoff/pa.toml` on the working tree of the commit that added them, in which the other five faults gave the verdicts in the table again.

The results of the other five come from `signoff run signoff/pa.toml -j 6` on a snapshot of the working tree that this page was written with (23 December 2026), in which switch_two_fingers was still given as a spec fault and failed as a build that could not draw MN. The sign-off run inside `.ci/run` on a clean clone of commit b3d9bc9 gave the same verdicts, with four of the five items caught and tank_cap_quarter_power open.

## Thin catches

A catch is thin when the fault moves a figure only a little past its limit, or when only the build's own refusal stands between the fault and a pass. The table lists the faults of this page and those of the second review, which drew six faults with a fixed seed from eight kinds, planted each on a copy of the PA and judged it with signoff after R and C extraction. The figures of the review's faults come from that run.

| Fault | What caught it | How thin |
|---|---|---|
| one Via3 instead of 540 under Cp (review) | drain_efficiency | It gave 41.5 %. The design itself has only 1 point of margin, 46.0 % against the 45 % limit at ss_1v08_125c_capwcs, while the fault costs 5.1 points at tt_1v20_27c. On a copy of the committed layout with one Via3 left under Cp, `python3 -m photank.pa.current_density` now fails it on its own, with 1 Via3 against the 48 that Cp's 19.13 mA peak needs. |
| MN at half width (review) | drain_efficiency | It gave 40.1 %, on the same 1-point margin at ss_1v08_125c_capwcs, and costs 4.0 points at tt_1v20_27c. |
| MU's gate on pd (review) | the layout script's refusal | No sign-off row judged it. The refusal named gate_p as the net that MU needs, and the layout script now names pdb. The own fault pullup_gate_on_pd plants it on every sign-off run. |
| RGP1 doubled (review) | nothing in sign-off | Every passing item still passed, with the input resistance at 2.126 kohm against 2.124 kohm. The sizing's bias-chain check now refuses it in `photank size pa` and in the layout script, so only the build stands in its way. The own fault bias_chain_doubled plants it on every sign-off run. |
| switch_two_fingers | the layout script's refusal | It never reaches the rf bench, so no sign-off row has judged MN at 2 fingers. |
| tank_cap_quarter_power | nothing that signoff counts | output_power already fails without the fault. |

Both drain-efficiency catches depend on how close the design itself sits to the limit at one corner. The review's figures give drain efficiency at two corners only, so that run does not show at how many other corners the Via3 and half-width faults fail. The other faults catch with room to spare. MR1N at a third and CCN at a quarter stop the chain, tank_cap_quarter_hd3 fails HD3 at 29 of 31 corners, drain_gate_short fails LVS and predriver_spacing fails DRC with 20 violations.

## Solver

The rf, pd and spread benches solve with KLU (`.options klu`). On the R and C extracted netlist one run takes about 12 s instead of 34 s (rf), 45 s instead of 164 s (pd) and 21 s instead of 68 s (spread). A whole sign-off run with KLU on a snapshot of the working tree was compared with the sign-off run inside `.ci/run` on a clean clone of commit 094cf9d, which used the default solver, figure by figure at all 278 points.

| Row | Largest difference | Where |
|---|---|---|
| output_power | 0.003 dB | ss_1v08_125c_capbcs |
| drain_efficiency | 0.016 points | ss_1v08_125c_capbcs |
| overall_efficiency | 0.012 points | ss_1v08_125c_capbcs |
| hd3 | 0.037 dB | ss_1v08_125c_capwcs |
| output_power_methods | 0.00005 dB | tt_1v32_125c |
| powerdown_current | 0.0006 uA | ss_1v08_125c |
| output_power_supply_spread | 0.002 dB | ss_1v20_125c |
| drain_efficiency_mismatch, hd3_mismatch | 0.005 points, 0.012 dB | tt_1v20_27c, sample 16 |

The zin bench keeps the default solver. With KLU its power-down operating point at ss_1v08_m40c converged only through ngspice's transient fallback, and the powered-down input capacitance there moved by 0.23 fF.
