# pa_vmcd sizing search and model fit

`photank size pa` searches the candidates of the specification's `[search]` table and writes the best point as `build/pa/sizing.json`, the schematic netlist, `offchip.spice` and the sizing report. The search calls no simulator. It models every candidate at the 27 MOS grid points with the equation core and a fit to transients of the sized schematic, which `photank fit pa` writes into `photank/data/pa_fit.csv`. You run the fit after a change of the circuit, run the search again, and commit both the fit file and the specification.

## Model

Output power, drain efficiency and HD3 come from the harmonic model of the whole network (all of Lf lossy, MF in the NMOS path) driven through the mean switch resistance by a square of amplitude edge x 2 VDD / pi. The switching loss is two discharges of the drain per period, less the recovered share. The predriver's power is the switched gate and drain charge of every stage, C VDD^2 f, plus the front end's bias current from an operating point, times the predriver scale. Power-down current is the sum of four leakage paths from the device table, each scaled by its ratio of measured to estimated current, and the rest as measured. The area is 9.3 um^2 per drawn MOS micrometre and 2.0 um^2 per square micrometre of MIM, fitted to the drawing of 27417 um^2 of the split-bias design.

| Fitted quantity | Where it is fitted | How |
|---|---|---|
| Edge factor | two grid points of least modelled overall efficiency and the one of highest modelled HD3 | makes the model's source give the transient's drain fundamental |
| Recovered switching share | the same three points | makes the model's output-stage power equal the transient's; negative is loss beyond the two discharges |
| HD3 offset, predriver scale | the same three points | close the gap of those figures |
| Slopes of edge factor and recovered share with R_L' | design point, the same choice sized for every other R_L' of the search and for 12.5 % on each side of the chosen one (28, 36 and 40 ohm for the committed design) | match output power and output-stage power there |
| Front end's bias per um | every grid point | operating point with the input at rest and pd low |
| Leakage ratios and the rest | ff_1v32_125c | operating point of the stage deck's power-down case |

A grid point without a fit takes the mean of the fitted points of its process. The four MIM and poly crossings are not modelled by the search.

## Search

The network's parameters (R_L', loaded Q, Cs scale, sizing power) are tried in every combination, and from the best three every parameter is moved one candidate at a time while the rank improves. A point is ranked by the largest shortfall against the targets of the rows ranked first, then by that of the rows ranked last, then by the highest worst-grid overall efficiency. Power-down current is ranked last, because no candidate brings it under its 1 uA limit and ranking it first traded about 4 points of overall efficiency at ss_1v08_125c for a few tenths of a microampere. The rule has a hazard (design review H2): a point beyond the 1 uA limit can rank ahead of one within it, because the search reads the targets and not the limits.

The candidate lists of the chain are narrow, because the fitted edge factor follows the drive and the network.

| Change from the fitted point | Effect seen in the transient (schematic, ss_1v08_125c) |
|---|---|
| One restoring stage at a taper of 4, final drivers at 5 | edge factor 0.59 at ss_1v08_27c |
| Rails sized for an 8 % drop | no corner periodic after 24 periods |
| Sleep devices at 1.5 times, footer for 1.5 % | edge factor 0.90 to 0.80 |
| Final drivers at a taper of 3 instead of 4 | 0.35 dB more output power than the model |
| Sleep devices at 2 instead of 3 times | 0.31 dB less output power than the model |

These runs were made with `photank.sim.run_bench` on the rf bench (24 periods) while the search was built.

## Figures of the committed design

The search of the committed specification tried 63 points in 0.22 to 0.47 s of CPU over the runs of `photank size pa` made here and chose R_L' 32 ohm, loaded Q 0.7, Cs 1.1 times resonance, 3.5 dBm sizing power, the switch ratio of least gate charge, final drivers at a taper of 3, two restoring stages at 3, skew 0.8, footer for 0.5 %, sleep devices at 3 times, rails for 2 %, late edges 1.3 times stronger and the PMOS of the stage that drives r2 at 0.835. `tests/test_search.py` holds the search under 10 s.

`photank fit pa` on that sizing gave the side-by-side figures below (build/pa/model_vs_transient.md, rf bench at 18 periods on the schematic). The rf bench, and every transient figure on this page, drives `in` with a 0.3 V sine at 2.4 GHz behind 50 ohm.

| Corner | Figure | Model | Transient |
|---|---|---|---|
| ss_1v08_125c | output power | 4.22 dBm | 4.22 dBm |
| ss_1v08_125c | drain efficiency | 53.85 % | 53.89 % |
| ss_1v08_125c | overall efficiency | 33.77 % | 33.79 % |
| ss_1v08_125c | HD3 | -28.08 dBc | -28.08 dBc |
| tt_1v08_125c | overall efficiency | 34.51 % | 34.58 % |

At the fitted points the model matches by construction, so these figures are no test of the model. The tests in `tests/test_model_against_transient.py` hold the model at points the fit was not made at. They hold output power within 0.2 dB, each efficiency within 2 points and HD3 within 1 dB. The first point is the searched choice sized for R_L' = 25 ohm at ss_1v08_125c, below the 28, 36 and 40 ohm of the slope fit. The other three are the searched sizing at tt_1v20_27c, ss_1v08_m40c and ff_1v32_m40c, grid points whose edge factor, recovered share, HD3 offset and predriver scale were not fitted. The table gives the model less the transient from one run of that test file on the committed fit, with the rf bench on the schematic. A figure beyond its bound stays in the tests as a listed miss.

| Point | Output power | Drain efficiency | Overall efficiency | HD3 |
|---|---|---|---|---|
| ss_1v08_125c at 25 ohm | -0.031 dB | +0.15 points | -0.10 points | +0.54 dB |
| tt_1v20_27c | -0.195 dB | -1.40 points | -0.88 points | -0.80 dB |
| ss_1v08_m40c | -0.055 dB | -3.53 points, a miss | -1.14 points | +0.47 dB |
| ff_1v32_m40c | -0.177 dB | -0.19 points | -0.45 points | -0.62 dB |

The same file also runs the fitted point ss_1v08_125c as a check that the fit reproduces itself there, which is no test of the model.

## Switch-gate timing after extraction

After R and C extraction the chain's timing sets output power at the slow 1.08 V corners. In the design before this change the wiring on sq and r2 moved r2's duty cycle to 53.6 % at ss_1v08_125c, gate_n's high pulse narrowed to 45.4 % of the period, and its rise through the stacked pull-up stopped at 87.5 % of VDD. The rf bench now prints each gate's high and low level, both duty cycles, their common duty cycle and the dead time at each edge, and own rows hold them at every corner after extraction (at least 97 % of VDD for each gate's high level, a common duty cycle of 47 to 53 %, and each dead time between the sizing's limits).

Two parameters of the search set the timing. The late edge of each final driver, gate_n's pull-up (MN2P behind MN2H) and gate_p's pull-down (MP2N over MP2F), is 1.3 times its skewed width, with its sleep device scaled with it. Strengthening only the gate_n pull-up would widen the gap between the two gates (design review J4), so both late edges move together. The PMOS of the second restoring stage, which drives r2, is 0.835 times its balanced width, which centres r2 and so the two gates' common duty cycle. r2's duty is held by this static ratio rather than by a slow loop, because after extraction its spread over the 31 corners (49.7 to 53.8 % with a share of 0.85 in the exploration runs below) leaves the common duty cycle inside its 47 to 53 % window, while a loop would add one more slow bias node to the 7 to 118 ns that the gate-bias nets already take to settle (design review H3).

The dead time is an output of the sizing (`photank/pa/timing.py`, written into `sizing.json` and the sizing report). Its limits come from the trade below. A gap between the two gates costs output power after extraction, because with edges about a quarter of the period long it lowers gate_n's peak, while an overlap costs only shoot-through. The limits are therefore -35 ps (an overlap) and 0 ps.

The table gives the runs of the trade, each sized, drawn and extracted as a variant and run through the rf bench at ss_1v08_125c_capwcs, the worst corner, with the other corners named where they set the choice. They come from an exploration script of this change (12 to 16 periods of the rf bench) and are not repeated in CI.

| Variant | Output power | Overall efficiency | gate_n high | Dead time, rise and fall | Notes |
|---|---|---|---|---|---|
| design before (late edges 1.0, share 1.0) | 2.30 dBm | 26.8 % | 86.5 % | +7 and +12 ps | |
| gate_n pull-up alone 1.3 | 2.01 dBm | 25.1 % | 86.0 % | -7 and -2 ps | the chain resized, r2 at 58.1 % |
| both late edges 1.3 | 2.78 dBm | 27.2 % | 90.4 % | -10 and -23 ps | r2 at 56.4 % |
| both late edges 1.6 | 3.37 dBm | 27.1 % | 93.9 % | -25 and -52 ps | |
| both 1.3, share 0.7 | 3.70 dBm | 30.5 % | 100.7 % | -12 and -28 ps | common duty 57.9 % at ss_1v08_m40c |
| both 1.3, share 0.8 | 3.74 dBm | 30.9 % | 98.7 % | -11 and -27 ps | common duty 54.0 % at ss_1v08_m40c |
| both 1.3, share 0.85 | 3.62 dBm | 30.4 % | 97.1 % | -10 and -26 ps | gate_n at 96.99 % in sign-off |
| both 1.3, share 0.9 | 3.34 dBm | 29.3 % | 94.5 % | -9 and -26 ps | common duty 46.7 % |
| gate_n 1.3, gate_p 1.0, share 0.8 | 3.45 dBm | 30.7 % | 97.3 % | -6 and -6 ps | |
| gate_n 1.3, gate_p 1.6, share 0.8 | 3.55 dBm | 29.2 % | 93.6 % | -14 and -40 ps | tt_1v20_27c and ff_1v32_m40c not settled after 12 periods |
| both 1.3, share 0.8, restoring taper 4 | 1.83 dBm | 23.5 % | 101.3 % | -36 and -36 ps | no figure at ss_1v08_m40c |
| both 1.3, share 0.8, final taper 3.5 | 3.59 dBm | 30.9 % | 99.3 % | -14 and -29 ps | 3.26 dBm at ss_1v08_m40c |

The last two rows were the attempts to cut the predriver's power. A taper of 4 in the restoring stages stops the chain at the slow corners, and final drivers at 3.5 lose output power at ss_1v08_m40c, so neither was taken.

## Leakage shares at ff_1v32_125c

Measured by `photank fit pa` (operating point of the power-down case, each sleep device's supply pin on its own source) on the sizing before the late edges were strengthened. The stronger late edges scale their sleep devices with them, and the total after R and C extraction rose from 2.47 to 2.93 uA (sign-off runs before and after the change).

| Path | Measured | Device table |
|---|---|---|
| Output stage, MN over MF | 0.735 uA | 0.793 uA |
| Final drivers' sleep devices | 1.154 uA | 1.438 uA |
| Virtual rails' header and footer | 0.400 uA | 0.423 uA |
| Power-down inverter | 0.015 uA | 0.013 uA |
| Rest (mid-supply stack, MU and the like) | 0.170 uA | not estimated |
| Total | 2.474 uA | |

The mid-supply stack alone draws 0.068 uA at this corner (single-deck run of the stack).

## Attempt records

Each record below names what changed, the figure before and after, and the analysis of the limit. Figures after R and C extraction come from the sign-off runs named in each record. The overall-efficiency row has three records (the first is in the page on the pa_vmcd front end), the output-power row two and the power-down row one. The own mismatch rows at ss_1v08_125c have three records in the page on the pa_vmcd front end (section Mismatch at the slow hot corner). Output power is now met, and no row is out of reach yet.

### Overall efficiency, attempt 3

**What changed.** Both late edges of the final drivers 1.3 times stronger, the PMOS of the stage that drives r2 at 0.835 of its balanced width, and the rf bench at 18 periods (section Switch-gate timing after extraction).

**Figure before and after.** After R and C extraction, before (sign-off run inside `.ci/run` on a clean clone of commit 087c6a6) 26.76 % at ss_1v08_125c_capwcs and 27.85 % at ss_1v08_125c, under 35 % at 11 corners, at most 38.94 %. After (`signoff run signoff/pa.toml` on the working tree of this change) 30.57 % at ss_1v08_125c_capwcs, 31.01 % at ss_1v08_125c and 31.15 % at ss_1v08_125c_capbcs, under 35 % at 16 corners, at most 37.15 %. On the schematic the worst figure fell from 35.2 to 33.8 % at ss_1v08_125c, because the larger final drivers and restoring stages draw more.

**Analysis of the limit.** The worst corner gains 3.8 points, but the best corners lose 1.8, because the predriver's switched charge grows with the late edges. The loss breakdown below shows where the remaining points go at ss_1v08_125c. At ss_1v08_125c the load takes 2.35 mW of the output stage's 4.64 mW (drain efficiency 50.7 %) and the predriver 2.94 mW, so 35 % needs the predriver under 2.08 mW. Cutting the restoring stages (a taper of 4) or the final drivers (a taper of 3.5) failed at ss_1v08_m40c in the trade runs. What remains is the predriver's wiring on sq, r2 and the gates, which the layout's wiring budgets address (12, 25, 25 and 35 fF), and the drain charge and discharge of the switches. The power-down current rose from 2.47 to 2.93 uA with this change, so the trade between the two rows (design review J2) now weighs more on power-down.

### Output power, attempt 2

**What changed.** As for overall efficiency, attempt 3.

**Figure before and after.** After R and C extraction, before 2.30 dBm at ss_1v08_125c_capwcs, 2.50 dBm at ss_1v08_125c, 2.60 dBm at ss_1v08_125c_capbcs and 2.97 dBm at ss_1v08_m40c. After 3.67 dBm at ss_1v08_125c_capwcs, 3.70 dBm at ss_1v08_125c_capbcs, 3.72 dBm at ss_1v08_125c and at least 3.92 dBm elsewhere, so the row is met at all 31 corners. gate_n now reaches 97.6 % of VDD at the worst corner, against 86.5 % before.

**Analysis of the limit.** The row is met with 0.67 dB of margin at its worst corner. With output power met, the planted fault tank_cap_quarter_power now fails it, as the specification asks.

### Loss breakdown at ss_1v08_125c

The loss bench (page on the sweep) split the output stage's supply power on the extracted netlist before and after this change. Before is the run of that page (design of commit 087c6a6, rf bench at 12 periods), after is `photank sweep pa --grid ci --benches loss,rf --mc 0 --netlist extracted` on the working tree of this change (18 periods). In both the parts add up to the supply power within 0.1 %.

| Part (mW) | Before | After |
|---|---|---|
| Supply power | 3.708 | 4.643 |
| Load, fundamental | 1.780 | 2.354 |
| Load, harmonics | 0.016 | 0.005 |
| Conduction, MP | 0.329 | 0.459 |
| Conduction, MN | 0.353 | 0.290 |
| of which while the drain falls | 0.136 | 0.151 |
| Conduction, MF | 0.039 | 0.052 |
| Drain charge and discharge | 0.749 | 0.647 |
| Shoot-through | 0.084 | 0.360 |
| Coupling | -0.045 | -0.052 |
| Lf series resistance | 0.337 | 0.441 |
| Wiring | 0.065 | 0.088 |
| Cs, Cp and MU | 0.005 | 0.004 |

The full gate swing lowers MN's conduction and the drain's switching loss, and the overlap of 10 to 28 ps costs 0.36 mW of shoot-through. At ff_1v32_125c the same overlap costs more, 1.93 mW of 10.02 mW in the same run (1.14 mW before), which is why the fast corners lose efficiency while the slow ones gain.

### Overall efficiency, attempt 2

**What changed.** The sizing search chose the network (32 ohm, loaded Q 0.7, Cs 1.1 times resonance), the references went from 60 to 20 kohm and the final drivers from a taper of 4 to 3, so that the chain restores after extraction (design review E3).

**Figure before and after.** Before, after R and C extraction, there was no working figure at the slow 1.08 V corners and at most 36.9 %. After, every corner works: 26.8 % at ss_1v08_125c_capwcs and 27.9 % at ss_1v08_125c, at most 38.9 %, and 11 corners under 35 %. On the schematic the worst is 34.8 % (ss_1v08_125c_capwcs) and 35.2 % at ss_1v08_125c.

**Analysis of the limit.** At ss_1v08_125c after extraction the load takes 1.78 mW, the output stage 3.70 mW and the predriver 2.68 mW. Extraction costs 1.6 dB of output power at this corner against the schematic, because the switch gates no longer reach the full supply. Raising the drive to win the power back raises the predriver's power with it: with 2 mW out at 50 % drain efficiency the predriver would have to fall to 1.7 mW for 35 %, which needs about a third less switched charge per micrometre of switch than the chain has. No point of the search reaches that.

### Output power, attempt 1

**What changed.** As for overall efficiency, attempt 2.

**Figure before and after.** Before, -36.9 dBm at ss_1v08_m40c and no figure at six corners. After, 2.30 dBm at ss_1v08_125c_capwcs, 2.50 dBm at ss_1v08_125c, 2.60 dBm at ss_1v08_125c_capbcs and 2.97 dBm at ss_1v08_m40c, and at least 3.01 dBm elsewhere. On the schematic every corner gives at least 4.02 dBm.

**Analysis of the limit.** The four corners lose 1.5 to 1.8 dB to extraction through the weaker gate swing. References at 15 kohm with the same taper gave 2.9 to 3.2 dBm at ss_1v08_125c and ss_1v08_m40c after extraction but 1.93 kohm of input resistance, under the own 2 kohm row. A 36 ohm network would give about 0.4 dB more at the same point (one-at-a-time runs of the schematic), at the cost of overall efficiency.

### Power-down current, attempt 1

**What changed.** The sleep devices of the final drivers and the switch footer were made smaller on the schematic: sleep devices at 2 or 1.5 times their slow device instead of 3, and the footer sized for 1 % instead of 0.5 %.

**Figure before and after.** At ff_1v32_125c (pd bench, schematic) 2.34 uA before; 1.98 uA with sleep devices at 2 times, 1.84 uA at 2 times with the 1 % footer, 2.23 uA at 3 times with the 1 % footer, and 1.67 uA at 1.5 times with the 1 % footer. The worst overall efficiency over the 31 corners of the schematic fell from 35.1 % to 34.5, 33.8, 33.8 and 32.6 %. The committed sizing keeps the sleep devices at 3 times and gives 2.47 uA after R and C extraction.

**Analysis of the limit.** At ff_1v32_125c a single off NMOS leaks 10.4 nA/um and a PMOS at 0.2 um 3.3 nA/um (device table). The final drivers' sleep devices, the output stack of MN over MF, the rails' header and footer and the rest leak 1.15, 0.74, 0.40 and 0.17 uA. Reaching 1 uA needs the sleep devices cut to about a third, which slows the late edge of each final driver, and a narrower footer, which costs drain efficiency; both cost overall efficiency, the row at risk.
