# pa_vmcd first sizing

The front end, the chain and the network of this first sizing have since been replaced (see pa_vmcd front end and short chain). The page is kept as the record of the first design's figures.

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

These figures come from the sign-off run inside `.ci/run` on a clean clone of commit 2b63120 (09:13 to 09:34 on 23 December 2026), which extracts wire resistance and capacitance with Magic (`parasitics = "rc"` in `signoff/pa.toml`). The column after C extraction repeats the worst figures of the earlier run on the sources of the commit "Long fingers for the sleep devices", which extracted capacitance only.

| Row | Limit | ss_1v08_125c | tt_1v20_27c | Worst over the corners | Worst after C extraction |
|---|---|---|---|---|---|
| Output power | at least 3 dBm | no figure | 5.43 dBm | no figure at the five ss_1v08 corners; -0.71 dBm at tt_1v08_m40c (missed) | 3.67 dBm |
| Drain efficiency | at least 45 % | no figure | 54.2 % | 32.5 % at tt_1v08_m40c (missed) | 48.8 % |
| Overall efficiency | at least 35 % | no figure | 20.6 % | 8.5 % at tt_1v08_m40c (missed) | 17.7 % |
| HD3 | at most -25 dBc | no figure | -37.1 dBc | -25.9 dBc at tt_1v08_m40c | -30.7 dBc |
| Output power methods | at most 0.1 dB | no figure | 0.0040 dB | 0.0041 dB | 3.3e-5 dB, by an arithmetic that could not disagree |
| Power-down current | at most 1 uA | 0.13 / 0.27 uA | not a row corner | 3.62 uA at ff_1v32_125c (missed) | 4.27 uA |
| Input capacitance | at most 150 fF | 88.9 / 84.9 fF | 100.4 / 86.7 fF | 125.1 fF at ff_1v32_m40c_capwcs | 145.5 fF |
| Area | at most 40000 um^2 | | | 21152 um^2 | 21152 um^2 |
| Drain efficiency over mismatch | at least 45 % | | 20 seeds | 53.9 % | 55.3 % |
| HD3 over mismatch | at most -25 dBc | | 20 seeds | -36.8 dBc | -32.1 dBc |

At the five ss_1v08 corners (ss_1v08_m40c, ss_1v08_27c, ss_1v08_125c and its two MIM and poly crossings) the chain stops or flickers, and the measurement refuses the records because their last and first kept periods differ by 2.3 to 95.6 % of the peak. Read without that check, ss_1v08_125c gives -4.3 dBm, 22.0 % drain efficiency and 4.4 % overall efficiency. The cause is the wiring resistance of the sleep stacks' inner nets (design review, row E1).

The power-down current is given in the operating point with pd high and with the oscillator driving 0.7 V into the sleeping PA. At ff_1v32_125c the output stage draws 0.41 uA and the predriver 2.87 uA in the operating point (3.21 uA with the drive on). The input capacitance is given running and powered down. The output-power methods now compare the FFT's fundamental with the fundamental of v and i taken by quadrature on ngspice's own time points, so they no longer agree by construction. Their 0.004 dB is the linear resampling of a 5 ps record before the FFT.

## Budgets

| Item | Budget | Measured |
|---|---|---|
| PA rf bench on the R and C extracted netlist, one corner | 60 s on one core | 65 s (64.9 s of CPU) at tt_1v20_27c, the run folder of the clean-clone run of commit 3c8fc11 (same layout) rerun with one other ngspice run on the machine; 96 s on average inside the sign-off run above |
| `signoff run signoff/pa.toml` | | 19 min on 8 cores in the run above (spec check 1146 s): 51 rf runs of 96 s, 11 pd runs of 317 s and 31 zin runs of 12 s on average |
| CI on a clean clone (`bash .ci/run`) | 60 min on the machine that runs it | 20 min 21 s on 8 cores and 148 CPU-minutes (the run above); on 2 cores about 75 min, estimated from the CPU time and not measured |
| Macro area | 30000 um^2 | 21152 um^2 |
| Power-down current at ff, 1.32 V, 125 C | 0.85 uA target | 3.27 uA (operating point), 3.62 uA (drive on) |
| Supply drop across the footer at the mean current | 2 % of VDD | 2 % by construction of the sizing |

The rf bench runs 24 periods on the extracted netlist, which holds one device for each of the 722 fingers and 7600 wire resistors, so one run takes about a minute. The pd bench's drive-on case steps at most 2 ps over 16 ns, which makes it the longest run of the sign-off.
