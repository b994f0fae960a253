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
| Switch finger width | 5 um (predriver 2.5 um) | `specs/pa_2g4.toml` |
| Sleep devices | four times the width of the device they stack with; PMOS headers at L = 0.2 um | `photank/pa/sizing.py` |
| Input stage | 1.5 times the first squaring stage, same ratio | `photank/pa/sizing.py` |
| RF, RC | 5 kohm, 2.5 kohm of rppd | `photank/pa/sizing.py` |

`photank size pa` writes the device list, the network values (Lf 5.13 nH with 7.74 ohm, Cs 1.27 pF, Cp 1.33 pF) and `build/pa/sizing_report.md`, which lists every device and the model's figures at ss, 1.08 V, 125 C.

## Power-down

In power-down the chain rests with out0 and out1 high, out2 low, sq high, n1 held high by a clamp, gate_n low and gate_p high. The off device of each stage is stacked with a sleep device whose gate is on pd or pdb. The input stage and INV1 have NMOS footers. The feedback is opened by a transmission gate, and the feedback node is clamped to vss through RF and RC. A small PMOS MU holds the drain at vdd, so that MN and MF stand in series across the supply.

## Measured figures

These figures come from `signoff run signoff/pa.toml` on the extracted netlist (Magic's extraction, wiring capacitance only), run at 05:46 on 23 December 2026 on the commit "Input stage 1.5 times the first squaring stage" with the pending list of that time.

| Row | Limit | ss_1v08_125c | tt_1v20_27c | Worst over the corners |
|---|---|---|---|---|
| Output power | at least 3 dBm | 3.66 dBm | 6.21 dBm | 3.54 dBm at ss_1v08_27c |
| Drain efficiency | at least 45 % | 49.1 % | 55.5 % | 48.6 % at ss_1v08_125c_capwcs |
| Overall efficiency | at least 35 % | 17.6 % | 22.2 % | 17.4 % at ss_1v08_125c_capbcs (missed) |
| HD3 | at most -25 dBc | -38.9 dBc | -32.6 dBc | -30.8 dBc at ff_1v32_m40c_capbcs |
| Output power methods | at most 0.1 dB | 1.6e-7 dB | 8.2e-11 dB | 3.6e-5 dB at ss_1v08_m40c |
| Power-down current | at most 1 uA | 0.12 / 0.88 uA | not a row corner | 4.19 uA at ff_1v32_125c (missed) |
| Input capacitance | at most 150 fF | 94 fF | 107 fF | 144.6 fF at ff_1v32_m40c_capwcs |
| Area | at most 40000 um^2 | | | 29658 um^2 |
| Drain efficiency over mismatch | at least 45 % | | 20 seeds | 55.3 % |
| HD3 over mismatch | at most -25 dBc | | 20 seeds | -32.4 dBc |

The power-down current is given with the input held low and with pd asserted while the drive runs. At ss_1v08_125c the output stage draws 4.73 mW and the predriver 8.48 mW, so the predriver, not the switches, holds overall efficiency down.

## Budgets

| Item | Budget | Measured |
|---|---|---|
| PA rf bench on the extracted netlist, one corner | 10 s | 124 s (tt_1v20_27c, one core, during the sign-off run above) |
| `signoff run signoff/pa.toml` | | 16 min 16 s on 8 cores, 121 CPU-minutes (the run above) |
| CI on a clean clone (`bash .ci/run`) | 45 min on 2 cores | 17 min 31 s on 8 cores, 127 CPU-minutes (clean clone of commit "Pending rows with measured figures, first-sizing report and review table", 06:04 on 23 December 2026); on 2 cores that is over 60 min, so the 2-core budget is not met |
| Macro area | 30000 um^2 | 29658 um^2 |
| Power-down current at ff, 1.32 V, 125 C | 0.85 uA target | 3.14 uA (input low), 4.19 uA (drive on) |
| Supply drop across the footer at the mean current | 2 % of VDD | 2 % by construction of the sizing |

The rf bench runs 24 periods on the extracted netlist, which holds 779 to 1200 single-finger devices, so one run takes about two minutes. The 10 s budget was set for 12 periods on a merged netlist and is not met.
