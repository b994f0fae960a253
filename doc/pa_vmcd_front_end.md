# pa_vmcd front end and short chain

The input of pa_vmcd is coupled into a split-bias inverter. Its NMOS MFN and its PMOS MFP each have their own coupling capacitor (CCN, CCP, 150 fF) and their own gate bias, so that neither gate sits at the inverter's trip point. Each gate is biased through 40 kohm of rppd from a diode-connected replica (MBN, MBP) fed by 20 kohm of rppd, and the inverter mirrors the replica's current at a ratio of 5. At rest both devices carry only that small current, and a 0.3 V sine turns one or the other fully on. The output of the front end is the node `sq`.

Two restoring inverters (MR1, MR2) at a taper of 3 follow and drive the node `r2`. From `r2` the two final drivers step up at a taper of 3 to `gate_n` and `gate_p`. The front end, its references and the restoring stages sit on a virtual supply `vddv` behind the PMOS header MVH and a virtual ground `vssv` behind the NMOS footer MVF. Each rail is decoupled by a 2 pF MIM capacitor (CVH, CVF), and the header and footer are sized for 2 % of VDD at the mean current of the stages behind them. Only the final drivers keep their own sleep devices, stacked with their slow side. The switch footer MF is sized for 0.5 % of VDD at the mean NMOS current. The sizing search (see the page on the pa_vmcd sizing) chose the network: 32 ohm with a loaded Q of 0.7, and Cs 1.1 times the value that resonates, so that the network is slightly inductive at 2.4 GHz.

## Power-down

| State | Front end and restoring stages | Final drivers | Output stage |
|---|---|---|---|
| Running (pd low) | on vddv and vssv, gates biased from the references | header and footer on | MF on |
| Power-down (pd high) | rails float behind MVH and MVF; gn and gp biased from the mid-supply level | sleep devices off, MN2C holds gate_n low, MP2C holds gate_p high | MF off, MU holds drain at vdd |

In power-down the switches MSN and MSP open the path from the references to the gate-bias resistors, and MCN and MCP connect the resistors to the net `mid`. A stack of two long diode-connected PMOS over three long diode-connected NMOS (MM0 to MM4, L = 10 um) sets `mid` near half the supply. The oscillator's swing therefore stays on gn and gp around that level, through a resistance far above the coupling capacitors' reactance, and the input load changes little between the two states. The capacitor CM keeps the swing off `mid`. The built pa_vmcd fails to return from power-down at ss 1.08 V -40 C, because MSN and MSP are nearly off there and the gate bias settles through them.

After power-on with pd low the gate bias settles through MSN and MSP, which are nearly off at the cold and slow corners (design review H1), so the PA does not switch at once there. At ss 1.08 V -40 C it fails to start for a long time, as it fails to return from power-down.

## Choice of the front end

Two front ends were run on the schematic, each alone into two restoring inverters (10/30 um and 20/60 um) and 225 fF, with its own supply source, a 0.3 V sine at 2.4 GHz through 50 ohm and 24 periods from the operating point. The power is the mean over the last 5 periods.

| Front end | Power at ss_1v08_125c | Power at ff_1v32_125c | Idle at ff_1v32_125c | Duty of r2 | Input resistance |
|---|---|---|---|---|---|
| Self-biased inverter 10/30 um with a mirrored NMOS tail (40 um, 20 kohm reference, 1 pF tail capacitor) | 0.235 mW | 0.789 mW | 0.815 mW | 54 to 60 %, stuck high at ss_1v08_m40c | 3.4 to 5.4 kohm |
| Split-bias inverter 10/36 um, replicas 2/8 um, 60 kohm references | 0.205 mW | 0.362 mW | 0.171 mW | 53.6 to 58.1 % | 2.5 to 3.5 kohm |

The mirrored stage follows its rppd reference, whose current rises with (VDD - Vgs) / R, so it misses the 0.5 mW budget at the fast corner and is too weak at the slow one. The split-bias inverter is used. Its duty cycle follows the balance of the two replicas, which holds within a few points over the corners without a loop. It does not hold under the kit's mismatch at ss 1.08 V 125 C (see Mismatch at the slow hot corner), and no duty-cycle loop is built.

## Power stage by stage

`photank stages pa` writes the design with one supply and one ground source for each stage and runs the rf drive at three corners (build/pa/stages.md). The figures below come from that command on the schematic of the searched sizing.

| Stage (output net) | ss_1v08_125c | ss_1v08_m40c | ff_1v32_125c |
|---|---|---|---|
| Front end (sq) | 0.154 mW | 0.144 mW | 0.282 mW |
| First restoring stage (r1) | 0.262 mW | 0.268 mW | 0.480 mW |
| Second restoring stage (r2) | 0.720 mW | 0.735 mW | 1.267 mW |
| Final driver to gate_n | 0.618 mW | 0.635 mW | 1.107 mW |
| Final driver to gate_p | 1.048 mW | 1.063 mW | 1.865 mW |
| Replica bp | 0.028 mW | 0.025 mW | 0.057 mW |
| Predriver stages, sum | 2.829 mW | 2.869 mW | 5.057 mW |
| Output stage (vdd) | 4.909 mW | 4.892 mW | 9.664 mW |
| Load | 2.759 mW | 3.029 mW | 5.468 mW |

A test holds one stage of a two-inverter case within 25 % of its hand C VDD^2 f (0.427 mW simulated against 0.392 mW).

The front end's budget is 0.3 mW at ss_1v08_125c and 0.5 mW at every other corner. With its replica it draws 0.18, 0.17 and 0.34 mW at these three corners. It has been run at these three corners only.

## Figures after R and C extraction

The first drawing of this front end stopped the chain after R and C extraction at the slow 1.08 V corners (design review E3), because extraction adds 22 fF of wiring to sq. The references at 20 kohm instead of 60 kohm and the final drivers at a taper of 3 instead of 4 restore it. The sign-off run of the searched sizing (`signoff run signoff/pa.toml` on a snapshot of the working tree, 14 min 33 s on 8 cores, drawing of 27130 um^2) gave the figures below, with a 0.3 V sine at 2.4 GHz behind 50 ohm on `in` for every row but power-down. DRC, LVS and pex pass.

| Row | Worst figure | Where |
|---|---|---|
| Output power | 2.30 dBm; under 3 dBm also at ss_1v08_125c (2.50), ss_1v08_125c_capbcs (2.60) and ss_1v08_m40c (2.97) | ss_1v08_125c_capwcs |
| Drain efficiency | 46.0 % | ss_1v08_125c_capwcs |
| Overall efficiency | 26.8 %; at most 38.9 % | ss_1v08_125c_capwcs; tt_1v32_m40c |
| HD3 | -25.96 dBc | ff_1v32_m40c_capbcs |
| Output power methods | 0.0042 dB | ss_1v20_125c |
| Power-down current | 2.47 uA | ff_1v32_125c |
| Input capacitance | 55.8 fF | ff_1v32_m40c_capbcs |
| Input resistance (own row) | 2.12 kohm | ff_1v32_m40c_capbcs |
| Mismatch, 20 seeds | 58.7 % and -27.7 dBc at worst, every seed periodic | tt_1v20_27c |
| Supply spread (stretch row) | 3.97 dB | ss_1v20_m40c |
| Area | 27130 um^2 | |

The rf bench ran 12 periods for these figures, and every corner and seed passed its 2 % periodicity test (at most 1.67 % after extraction). It now runs 18 periods, because the design with stronger late edges left three 1.32 V corners and some mismatch samples just over 2 % after 12, 14 and 16 periods.

The own input-resistance row is judged after R and C extraction, where it gives 2.12 kohm at worst. On the schematic the running input resistance falls under 2 kohm at 8 corners, 1.84 kohm at worst at ff_1v32_m40c_capbcs (zin bench through `photank.sim.run_bench`). Why extraction raises it was not probed. Note that a bench of the oscillator into the schematic PA would therefore see a heavier load than one into the extracted PA.

## Drive from vco_lc

The chain bench (`benches/pa_chain.sp`, run by `python3 -m photank.chain run`) drives `in` from vco_lc on its schematic, with outp on `in`, 150 fF on outn, vtune at vdd / 2 and the oscillator on a supply of its own. The oscillator starts from a 20 mV imbalance with its bias up. Lf and 50 ohm load rfout, and pd is low. The bench runs 200 ns at ss_1v08_125c_capwcs and 100 ns at tt_1v20_27c at a 5 ps step, and the figures are taken over the whole periods of the last 40 ns at the oscillator's own frequency. Three stretch rows hold them against the binding rows' limits, and `make own-rows-pa` judges them. The figures below come from `signoff sim signoff/pa.toml chain` on the working tree of this design. The sign-off run inside `.ci/run` on a clean clone of commit d963f73, which ran both corners 200 ns at a 4 ps step, gave 3.41 dBm, 47.8 % and -33.6 dBc, and 5.87 dBm, 56.0 % and -28.4 dBc.

| Corner | Frequency | Output power | Drain efficiency | HD3 | Second harmonic of outp |
|---|---|---|---|---|---|
| ss_1v08_125c_capwcs | 2.379 GHz | 3.43 dBm | 47.8 % | -33.5 dBc | 0.114 |
| tt_1v20_27c | 2.478 GHz | 5.87 dBm | 55.9 % | -28.5 dBc | 0.123 |

At ss_1v08_125c_capwcs the oscillator runs under the band with vtune at vdd / 2, and the rows are held at its own frequency.

The oscillator's tank holds half of its fixed capacitor from each output to vss (vco_lc page, section Common mode of the tank), so the second harmonic at `in` stays near a tenth of the fundamental although outp carries only the PA's input. With the whole fixed capacitor between the outputs it was 0.74 to 0.75 of the fundamental, and no threshold of the front end gives a 50 % square from such a waveform. The PA then gave -12.66 dBm, 6.40 % and -20.32 dBc at ss_1v08_125c_capwcs and 5.02 dBm, 52.35 % and -40.23 dBc at tt_1v20_27c (`signoff run signoff/pa.toml --only drc,lvs,pex,spec` on the working tree before the change, 320 ns runs with en rising at 1 ns).

## Mismatch at the slow hot corner

Two stretch rows run the rf bench with the kit's mismatch at ss_1v08_125c, seeds 1 to 8, against 3 dBm and 45 %. They are unmet and listed as `photank:mc:slow_corner`. The figures below come from the sign-off run inside `.ci/run` on a clean clone of commit d963f73, whose design is unchanged since.

| Seed | Output power | Drain efficiency | Common duty cycle of the gates |
|---|---|---|---|
| 1 | 3.22 dBm | 46.7 % | 57.4 % |
| 2 | settling (3.83 %) | | |
| 3 | settling (2.33 %) | | |
| 4 | 3.65 dBm | 49.8 % | 53.5 % |
| 5 | settling (25 %) | | |
| 6 | 3.74 dBm | 51.1 % | 51.1 % |
| 7 | 1.03 dBm | 38.7 % | 38.9 % |
| 8 | settling (25.4 %) | | |

Seeds marked as settling give no figure, because their load voltage still changes by more than 2 % of its peak over the 18 kept periods.

Where the offset comes from and why it grows were measured on the R and C extracted netlist of this design at ss_1v08_125c, in the study runs of attempt 4: a copy of the rf deck (the same sources, models, options and step, 7.5 ns from the operating point) with figures of their own over the last 5 periods:

- Mismatch on one group of devices at a time (the kit's mismatch switched off on the others), seeds 2, 3, 5 and 7: on MFN and MFP alone the output power falls to 1.04 dBm at worst, on the front end with its replicas to 3.28 dBm, on the replicas alone to 3.40 dBm, and on the restoring stages, the final drivers or the output stage by at most 0.08 dB (3.64 to 3.74 dBm against 3.71 dBm without mismatch). Switching a group off changes the draws of the others, so these are spreads over four seeds, not the same draws.
- Over seeds 1 to 8 the duty cycle of sq spans 52.5 to 58.7 %, that of r2 45.8 to 69.2 %: the restoring stages multiply a duty error at sq by about 3.6 at r2, because at this corner r2 swings only from 0.13 to 0.99 V and its pulses do not settle within a half period. A seed that moves sq by 4.7 points stops the switches.
- The working window is narrow: a common shift of the two gate biases that moves the mean of gn by -41 mV (sq at 63 %) or +85 mV (sq at 41 %) stops the chain without mismatch.

### Mismatch at the slow hot corner, attempt 1

**What changed.** The front end 1.4 times wider (its width set from the first restoring stage at a load ratio of 1.0 instead of 1.4), with the replicas scaled with it.

**Figure before and after.** At ss_1v08_125c, before as in the table above. After, seeds 1, 2, 5, 6 and 7 gave 3.36 to 3.76 dBm and 47.98 to 51.10 %, and seeds 3, 4 and 8 no figure (3.1 to 5.9 % of the peak). The input resistance fell to 1.72 kohm at ff_1v32_m40c against the own row's 2 kohm, seed 3 at tt_1v20_27c no longer settled (2.01 %), and the pd bench at ss_1v08_125c_capwcs no longer settled (`signoff run signoff/pa.toml --only drc,lvs,pex,spec` on a worktree of the change). Output power at the oscillator's drive at ss_1v08_125c_capwcs was -8.08 dBm with the tank's fixed capacitor between the outputs.

**Analysis of the limit.** The wider devices lower the front end's own offset and strengthen sq, but their Miller load lowers the input resistance, which had 0.08 kohm of margin.

### Mismatch at the slow hot corner, attempt 2

**What changed.** The replicas twice as wide at twice the current (mirror ratio 2.5 and references of 10 kohm), alone and with the front end 1.17 times wider (load ratio 1.2).

**Figure before and after.** `signoff sim signoff/pa.toml rf --corner ss_1v08_125c --samples 8` on a worktree of each change: the run without mismatch no longer settled (4.77 and 5.22 % of the peak). With the replicas alone seeds 1, 2, 4 and 7 gave 3.44, 3.59, 2.60 and 2.15 dBm and the others no figure; with the wider front end no seed gave a figure.

**Analysis of the limit.** The replicas keep about their current density, so their Vgs should hardly move, yet the run without mismatch shows that the chain's balance at this corner moved with the larger reference current. Why was not probed; the larger current also flows through the virtual rails' header and footer.

### Mismatch at the slow hot corner, attempt 3

**What changed.** The replicas three times as wide at three times the current (mirror ratio 1.67, references of 6.67 kohm).

**Figure before and after.** The same run gave no figure for any seed or for the run without mismatch (7.3 to 24.8 % of the peak).

**Analysis of the limit.** Matching the replicas better moves the nominal bias, which the chain at ss 1.08 V 125 C cannot absorb. What is left is a slow loop that holds the duty cycle of r2, as the plan allows, or restoring stages sized for the spread. Neither is built, so the rows stay listed as unmet.

### Mismatch at the slow hot corner, attempt 4

**What changed.** A slow duty-cycle loop, as the plan allows, added only in a study: five devices inside the R and C extracted pa_vmcd of this design, without wiring of their own. An NMOS pair (1/0.5 um) compares r2 with r1, its tail (1/2 um) mirrors bn, and a PMOS mirror (1/1 um) on vddv turns the pair's difference into a current into gn. The mean current is the tail current times the difference of the times that r2 and r1 spend above each other, so the loop raises gn while r2 is high too long. The layout was not changed.

**Figure before and after.** At ss_1v08_125c with signoff's rf decks (`signoff sim signoff/pa.toml rf --corner ss_1v08_125c --samples 8`, cells.spice replaced by the netlist with the loop) and `python3 -m photank.measure rf`: before, seeds 2, 3, 5 and 8 gave no figure and seed 7 gave 0.96 dBm; after, the run without mismatch and all eight seeds gave 3.66 to 3.75 dBm, 50.0 to 50.8 % drain efficiency and a common gate duty cycle of 48.9 to 52.6 %, every record periodic. The loop is not committed, for two faults. Over the 27 MOS grid points without mismatch (study runs) it stopped the chain at ss_1v08_27c (-2.62 dBm) and ss_1v08_m40c (-21.5 dBm), lowered output power by 0.50 dB and overall efficiency by 2.4 points at tt_1v08_m40c, and elsewhere lowered them by up to 0.24 dB and 1.2 points; why it stops the chain at the cold slow corners was not probed. And without drive it acts as well. With pd low and no drive it holds the whole chain at its trip point, so that the supplies draw 1.6 mA at ss_1v08_125c, 3.5 mA at tt_1v20_27c and 13.3 mA at ff_1v32_125c (0.20 to 0.63 mA without the loop at the same corners), and the zin bench, which takes the running input from that operating point, gives 1.73 kohm at ff_1v32_125c against the own row's 2 kohm (2.37 kohm next, at tt_1v32_125c) and up to 109.5 fF of input capacitance at ff_1v32_m40c (57.1 fF without the loop). The input resistance row is not on the locked pending list, so sign-off would fail.

Two variants that keep the undriven state were run at ss_1v08_125c (study runs, nominal and seeds 1 to 8). Coupling r1 and r2 into the pair through 37.5 fF with 40 kohm to bn: the chain stopped in every run, and once it has stopped the coupled inputs settle to the same level, so this loop cannot see the stop. Enabling the tail from a charge pump on r2 (an inverter from a node that the pump pulls under 0.5 V while r2 toggles): the loop turns on after about 2.5 ns, and with the tail twice as wide (2/2 um) the runs gave 2.94 to 3.67 dBm but were still moving (the fundamental of the last 5 periods 3.5 to 45 % off that of the 5 before), with wider tails overshooting and with the 1/2 um tail too slow for the bench's 7.5 ns. With the tail switched on by an ideal step at 0.5 ns instead, a 2/2 um tail and a 2/0.5 um mirror settled at ss_1v08_125c (seeds 2, 5, 7, 8: 3.58 to 3.71 dBm, every record within 1.5 %), but the balance of r2 against r1 sets a duty cycle that moves with the corner: over the 27 MOS grid points it lowered overall efficiency by up to 1.8 points (ff_1v32_125c), by 2.9 points with 0.70 dB at ss_1v08_m40c, and from 35.08 to 34.43 % at ff_1v20_27c, where the row now holds; a mirror ratio of 0.85 or 0.75 moved the balance, and output power at ss_1v08_m40c fell to -1.07 and -7.81 dBm. Holding the mean of gate_n and gate_p against half of the virtual rails (20 kohm from each gate, 96 fF, a 20 kohm divider) kept the common duty cycle within 47.1 to 53.2 % but lowered overall efficiency by 0.30 to 0.64 points at the other grid points, by 1.16 points at ss_1v08_125c and by 2.0 and 3.35 points at ss_1v08_27c and ss_1v08_m40c, where the records still moved by 3.8 and 8.3 %. A charge pump on the gates themselves (per gate a PMOS source into gn while the gate is low and an NMOS sink while it is high, steered to the rails by switches on r2, both from one mirror of bn, ideal enable, run on the extracted netlist of attempt 5) removed the seeds' spread (seeds 1, 7 and 8 2.80 to 3.12 dBm beside 3.02 dBm without mismatch) but held the gates' common duty cycle at 41.3 to 50.3 % over eight grid points, so its set point moves with the corner.

**Analysis of the limit.** At ss_1v08_125c a loop around the restoring stages removes the mismatch, and its gain comes from the same duty multiplication that makes the chain fragile. But a loop that senses the chain's state at DC also acts without drive and finds the chain's trip point, and this one stops the chain at the cold slow corners. What is left is a loop enabled by the drive that settles within the rf bench's periods (or a bench that runs as long as the loop needs, at its cost in CI time), with its layout and extraction. None is built, so the rows stay listed as unmet.

### Mismatch at the slow hot corner, attempt 5

**What changed.** Each replica drawn as an array of its unit device, two in series by two in parallel, so that it keeps the unit's W/L and current at four times its gate area; in the sizing, the layout and the extraction. By the kit's mismatch model (for the NMOS 3.9 mV um over the square root of the gate area) the threshold offset of MBN falls from 9.9 to 4.9 mV, and that of the N side against its replica from 10.9 to 6.6 mV; MFN's own 4.4 mV stays.

**Figure before and after.** First with only the replicas replaced in the extracted netlist of this design (study runs): the 27 MOS grid points moved by at most 0.16 dB and 0.58 points of overall efficiency (ss_1v08_m40c), and all eight seeds at ss_1v08_125c gave 3.53 to 3.77 dBm. Then drawn and extracted, `signoff sim signoff/pa.toml rf --corner ss_1v08_125c --samples 8`: seeds 2 to 6 gave 3.64 to 3.77 dBm and 50.3 to 51.0 %, seeds 1 and 8 1.05 and 1.64 dBm (38.8 and 41.3 %), seed 7 no figure (8.5 %). The same run on this design gave seeds 1, 4 and 6 3.24 to 3.74 dBm, seed 7 0.96 dBm and seeds 2, 3, 5 and 8 no figure. A seed draws differently in two netlists, so these are counts over eight samples, not the same samples. The drawn arrays were not committed, because the cold slow corner moved: against `signoff run signoff/pa.toml --only lock,drc,lvs,pex,spec` of this design on the same tree, gate_n's high level at ss_1v08_m40c fell from 101.8 to 95.9 % against the own row's 97 %, the gates' common duty cycle there from 52.8 to 48.0 % and overall efficiency there from 33.90 to 32.73 %; the worst overall efficiency fell from 30.57 to 30.27 % (ss_1v08_125c_capwcs), the supply spread rose from 2.994 to 3.255 dB (ss_1v20_m40c), the running input resistance fell to 2.004 kohm at ff_1v32_m40c (2.085 before) and the area grew from 27453 to 28612 um^2. The mismatch at tt_1v20_27c gave 55.99 to 56.70 % against 55.60 to 56.86 %. The chain rows of these two runs are not given, because the oscillator's netlist in that tree was an old build.

**Analysis of the limit.** Halving the replicas' offset brings five of eight seeds within the rows, but MFN's own offset and the restoring stages' duty multiplication remain, and the spread still reaches past the chain's window. Whether the cold slow corner moved with the arrays' bias (a series unit's Vgs at -40 C) or with the redrawn wiring was not separated.

## Attempt record 1: overall efficiency (first drawing of the front end)

**What changed.** The self-biased class-A input stage became the split-bias inverter, the chain of eight stages at a taper of 1.5 became two restoring stages at 3 and final drivers at 4, the sleep devices left every signal stage but the final drivers, the switch footer MF became four times wider, and the network moved from 25 ohm at a loaded Q of 1.2 to 36 ohm at 0.85 with Cs 1.2 times larger.

**Figure before and after.** The first design gave 17.7 % at ss_1v08_125c after C extraction and, after R and C extraction, no figure at the five ss_1v08 corners and at most 23.3 % elsewhere. This design gives 35.4 % at ss_1v08_125c and 35.1 % at worst (ss_1v08_125c_capwcs) over the 31 corners on the schematic (rf bench through `photank.sim.run_bench`), and after R and C extraction at most 36.9 %, 32.4 % at ff_1v32_125c, and no working figure at the slow 1.08 V corners.

**Analysis of the limit.** At ss_1v08_125c on the schematic the load takes 2.75 mW of 4.78 mW in the output stage and 2.90 mW in the predriver. The switch gates and their final drivers alone take 1.94 mW, so with a free front end and free restoring stages the figure would be 2.75 / (4.78 + 1.94) = 40.9 %. The restoring stages cost 0.83 mW, or about 4 points. A search over the final drivers' skew and taper, the front end's ratio and Cs (81 points at four corners) found no point above 35.4 % at ss_1v08_125c on the schematic. Extraction then costs 2 to 4 points where the chain runs (drain efficiency falls from 55 to 67 % to 49 to 62 %), and at 1.08 V the front end's edge fails (E3). The 35 % row is therefore unmet, with 36.9 % as the best figure after extraction and 35.1 % as the worst schematic figure, and it stays in signoff/pending.
