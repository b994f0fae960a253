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

The search of the committed specification tried 63 points in 0.22 to 0.39 s of CPU over the runs of `photank size pa` made here and chose R_L' 32 ohm, loaded Q 0.7, Cs 1.1 times resonance, 3.5 dBm sizing power, the switch ratio of least gate charge, final drivers at a taper of 3, two restoring stages at 3, skew 0.8, footer for 0.5 %, sleep devices at 3 times and rails for 2 %. `tests/test_search.py` holds the search under 10 s.

`photank fit pa` on that sizing gave the side-by-side figures below (build/pa/model_vs_transient.md, rf bench at 12 periods on the schematic).

| Corner | Figure | Model | Transient |
|---|---|---|---|
| ss_1v08_125c | output power | 4.07 dBm | 4.07 dBm |
| ss_1v08_125c | drain efficiency | 56.23 % | 56.18 % |
| ss_1v08_125c | overall efficiency | 35.20 % | 35.17 % |
| ss_1v08_125c | HD3 | -28.52 dBc | -28.52 dBc |
| tt_1v08_125c | overall efficiency | 36.52 % | 36.56 % |
| ff_1v08_125c | overall efficiency | 36.91 % | 36.98 % |

At the fitted points the model matches by construction, so these figures are no test of the model. The tests in `tests/test_model_against_transient.py` hold the model at points the fit was not made at. They hold output power within 0.2 dB, each efficiency within 2 points and HD3 within 1 dB. The first point is the searched choice sized for R_L' = 25 ohm at ss_1v08_125c, below the 28, 36 and 40 ohm of the slope fit. The other three are the searched sizing at tt_1v20_27c, ss_1v08_m40c and ff_1v32_m40c, grid points whose edge factor, recovered share, HD3 offset and predriver scale were not fitted. The table gives the model less the transient from one run of that test file on the committed fit, with the rf bench on the schematic. A figure beyond its bound stays in the tests as a listed miss.

| Point | Output power | Drain efficiency | Overall efficiency | HD3 |
|---|---|---|---|---|
| ss_1v08_125c at 25 ohm | +0.074 dB | +0.49 points | +0.35 points | -0.04 dB |
| tt_1v20_27c | -0.245 dB, a miss | -1.69 points | -1.12 points | -0.92 dB |
| ss_1v08_m40c | -0.008 dB | -2.21 points, a miss | -0.41 points | +1.39 dB, a miss |
| ff_1v32_m40c | -0.210 dB, a miss | -1.44 points | -1.04 points | -0.66 dB |

The same file also runs the fitted point ss_1v08_125c as a check that the fit reproduces itself there, which is no test of the model.

## Leakage shares at ff_1v32_125c

Measured by `photank fit pa` (operating point of the power-down case, each sleep device's supply pin on its own source) on the committed sizing.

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

Each record below names what changed, the figure before and after, and the analysis of the limit. Figures after R and C extraction come from the sign-off run of the searched sizing described in the page on the pa_vmcd front end. The overall-efficiency row has two records (the first is in that page), and the output-power and power-down rows one each, so none of them is out of reach yet.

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
