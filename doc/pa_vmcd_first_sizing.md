# pa_vmcd first sizing

pa_vmcd is a voltage-mode class-D output stage with its predriver. The input is AC-coupled through the MIM capacitor CC into a self-biased inverter, whose rppd feedback RF holds its input at the trip point. Three squaring inverters follow and split into a gate_n branch (N1, N2) and a gate_p branch (P1, P2). The switches MP and MN, with the footer MF under MN, drive the node `drain`, which reaches the pin `lx` through the series MIM capacitor Cs. The off-macro inductor Lf returns to `rfout`, where the shunt MIM capacitor Cp and the 50 ohm load meet.

This page reports the first sizing, a direct calculation from the design targets, and what it measured. The sizing search replaces it later.

## Sizing choices

| Quantity | Value | Set by |
|---|---|---|
| Presented resistance R_L' | 25 ohm | `specs/pa_2g4.toml` |
| Loaded Q of the resonance | 1.2 | `specs/pa_2g4.toml` |
| Edge factor | 0.85, fixed | `specs/pa_2g4.toml` |
| Footer drop | 2 % of VDD at the mean NMOS current | `specs/pa_2g4.toml` |
| Predriver taper | 1.5 | `specs/pa_2g4.toml` |
| Finger width | 5 um for the switches, 2.5 um for the predriver, 10 um for the sleep devices | `specs/pa_2g4.toml`, `photank/pa/sizing.py` |
| Sleep devices | four times the width of the device they stack with; PMOS headers at L = 0.2 um | `photank/pa/sizing.py` |
| Input stage | 1.5 times the first squaring stage, same ratio | `photank/pa/sizing.py` |
| RF, RC | 5 kohm, 2.5 kohm of rppd | `photank/pa/sizing.py` |

`photank size pa` writes the device list, the network values (Lf 5.13 nH with 7.74 ohm, Cs 1.27 pF, Cp 1.33 pF) and `build/pa/sizing_report.md`, which lists every device and the model's figures at ss, 1.08 V, 125 C.

## Power-down

In power-down the chain rests with out0 and out1 high, out2 low, sq high, n1 held high by a clamp, gate_n low and gate_p high. The off device of each stage is stacked with a sleep device whose gate is on pd or pdb. The input stage and INV1 have NMOS footers. The feedback is opened by a transmission gate, and the feedback node is clamped to vss through RF and RC. A small PMOS MU holds the drain at vdd, so that MN and MF stand in series across the supply.

## Measured figures

These figures come from `signoff run signoff/pa.toml` on the extracted netlist (Magic's extraction, wiring capacitance only), run at 06:33 on 23 December 2026 on the sources of the commit "Long fingers for the sleep devices".

| Row | Limit | ss_1v08_125c | tt_1v20_27c | Worst over the corners |
|---|---|---|---|---|
| Output power | at least 3 dBm | 3.75 dBm | 6.22 dBm | 3.67 dBm at ss_1v08_27c |
| Drain efficiency | at least 45 % | 49.3 % | 55.4 % | 48.8 % at ss_1v08_125c_capwcs |
| Overall efficiency | at least 35 % | 17.9 % | 22.3 % | 17.7 % at ss_1v08_125c_capbcs (missed) |
| HD3 | at most -25 dBc | -37.7 dBc | -32.5 dBc | -30.7 dBc at ff_1v32_m40c_capbcs |
| Output power methods | at most 0.1 dB | 3.6e-8 dB | 9.2e-8 dB | 3.3e-5 dB at ss_1v08_m40c |
| Power-down current | at most 1 uA | 0.13 / 0.51 uA | not a row corner | 4.27 uA at ff_1v32_125c (missed) |
| Input capacitance | at most 150 fF | 94 / 86 fF | 106 / 87 fF | 145.5 fF at ff_1v32_125c |
| Area | at most 40000 um^2 | | | 21152 um^2 |
| Drain efficiency over mismatch | at least 45 % | | 20 seeds | 55.3 % |
| HD3 over mismatch | at most -25 dBc | | 20 seeds | -32.1 dBc |

The power-down current is given with the input held low and with pd asserted while the drive runs; the input capacitance running and powered down. At ss_1v08_125c the output stage draws 4.81 mW and the predriver 8.48 mW, so the predriver, not the switches, holds overall efficiency down.

## Budgets

| Item | Budget | Measured |
|---|---|---|
| PA rf bench on the extracted netlist, one corner | 10 s | 66 s (tt_1v20_27c, one core, during the sign-off run above); 57 s alone |
| `signoff run signoff/pa.toml` | | 9 min 6 s on 8 cores, 66 CPU-minutes (the run above) |
| CI on a clean clone (`bash .ci/run`) | 45 min on 2 cores | 9 min 53 s on 8 cores, 70 CPU-minutes (clean clone of commit "Long fingers for the sleep devices", 06:34 on 23 December 2026); on 2 cores about 35 min, not measured |
| Macro area | 30000 um^2 | 21152 um^2 |
| Power-down current at ff, 1.32 V, 125 C | 0.85 uA target | 3.27 uA (input low), 4.27 uA (drive on) |
| Supply drop across the footer at the mean current | 2 % of VDD | 2 % by construction of the sizing |

The rf bench runs 24 periods on the extracted netlist, which holds one device for each of the 722 fingers, so one run takes about a minute. The sleep devices use 10 um fingers because they hold still while the PA runs, which halved the finger count and the run time. The 10 s budget was set for 12 periods and is not met.
