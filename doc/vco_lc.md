# vco_lc

vco_lc is the NMOS cross-coupled LC oscillator that drives pa_vmcd. Two off-macro inductors (4 nH each, Q = 10 at 2.4 GHz) tie the tank nodes to vdd, and a MIM capacitor between the outputs, the coupled pair, the coupled varactors and the load set the tank capacitance. In this release the oscillator is sized and signed off on its schematic. It is drawn in the next release, so its layout rows stay in `signoff/pending`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| outp, outn | output | tank nodes, about vdd, to the PA input and its dummy |
| vtune | input | varactor control, 0 to vdd |
| en | input | enable, active high; en low switches the reference and so the tail off |
| vdd | supply | 1.2 V, and the tank inductors' supply |
| vss | ground | ground and substrate |

## Circuit

| Part | Devices | Size (from `photank size vco`) |
|---|---|---|
| Pair | XM1, XM2 | 80 um / 0.13 um, 20 fingers each |
| Gate coupling | XCC1 (outn to gp), XCC2 (outp to gn) | MIM 13.85 um square, 290 fF, divider k = 0.64 |
| Gate bias | XRG1, XRG2 from vb | rppd, 15.9 kohm |
| Fixed tank capacitor | XCF between the outputs | MIM 13.3 um square, 267 fF |
| Varactors | XV1, XV2 (PMOS, drain and source on the coupled node, well at vdd, gates on vg) | 119.3 um / 0.5 um, 24 fingers each |
| Varactor coupling | XCV1, XCV2 | MIM 27.45 um square, 1.13 pF |
| Varactor bias | XRV1, XRV2 from vb, XRT from vtune to vg | rppd, 12.5 kohm and 20 kohm |
| Tail | XMT, mirrored from XND | 88.7 um / 0.5 um against 8.9 um, ratio 10 |
| Reference | a PTAT beta multiplier (XNA1, XNA2 at a ratio of 8, XRA) and a CTAT core (Vgs of XNB1 over XRB), mirrored by 0.5 um PMOS and summed into XND and into XRVB for vb | PTAT 17.5 uA, CTAT 45.0 uA, vb about 0.9 V |
| Start-up and enable | injectors XSA3 and XSB3, sense devices XSA2 and XSB2, switches gated by en and enb | fixed sizes |

Each pair gate is coupled from the opposite output, not tied to it, because the tank nodes swing about vdd and a direct gate would see vdd plus the amplitude against its bulk. The varactor's gate never swings, so its gate-bulk voltage is vtune - vdd, and its oxide sees vtune against the coupled node's vb plus a share of the swing. The frequency rises with vtune, and the tuning curve is monotonic.

## Sizing

`photank size vco --spec specs/vco_2g4.toml` works from the small-signal table in `photank/data/vco_devices.csv`, which `photank devices vco` makes with ngspice. The steps are as follows.

1. The inductor's parallel resistance is Rs (1 + Q^2) at the centre frequency, 630.5 ohm per side, and 624.3 ohm with the fixed MIM's series resistance.
2. The tank needs 1/(w0^2 L) per side, 1061.9 fF at 2.442 GHz. The fixed MIM is what is left after the 150 fF load, the pair's drain (Cdd + k Cgd), the coupled gate (Cgg + Cgd / k in series with the coupling MIM) and the varactor branch at vtune = vdd / 2.
3. The loop gain is gm k R per side, where R is the tank resistance in parallel with the pair's gds and the gate and varactor bias resistors seen through their dividers (458 ohm at the nominal corner). The pair's width is chosen for a loop gain of at least 3 at ss_1v08_m40c with these losses counted: 3.05 there (4.14 without the losses).
4. The tail current comes from A = eta I_tail R for the amplitude target.
5. The PTAT and CTAT shares are solved so that their sum is flattest over temperature at the nominal corner (28 % PTAT).
6. The varactor width is bisected for tuning targets of 2.28 and 2.57 GHz.

Two constants in the specification's `[first_sizing]` table were fitted to transients, and the sizing is only as good as they are:
- `tail_efficiency` (0.74) was fitted to the 31-corner transients of a feasibility study's netlist, with the amplitude taken as the peak about the mean. The osc bench reports half the swing, about 0.8 of that figure at tt_1v20_27c, so the sizing report's expected amplitudes lie about 20 % above the bench's.
- `tank_capacitance_offset_f` (-137 fF per side) was fitted to one osc run of this sizing at tt_1v20_27c, because the model's capacitance sum gave 2.5316 GHz. Its physical cause has not been found, and a change of the sizing needs another check run.

The sizing report's expected device voltages (up to 1.61 V at the ss corners) are pessimistic against the simulated 1.44 V in steady oscillation, so it lists target misses that the benches do not show. They do not cover the start-up, which reaches 1.56 V (see Device voltage during start-up).

## Benches

| Bench | Deck | Record | Figures |
|---|---|---|---|
| osc | benches/vco_osc.sp | 50 ns at 2 ps from a 20 mV imbalance, en high | frequency_ghz, amplitude_v, supply_current_ma |
| startup | benches/vco_startup.sp | 160 ns at 5 ps, en rising at 0.2 ns | startup_ns |
| tune | benches/vco_tune.sp | 30 ns at 4 ps at vtune = 0 and at vtune = vdd | fmin_ghz, fmax_ghz |

`python3 -m photank.vco.measure` takes the frequency from the rising zero crossings of outp - outn over the last whole periods, the amplitude as half the peak-to-peak swing of each output over the same periods (the smaller of the two), and the supply current as the mean over the same periods. It refuses a record whose last two windows of 8 periods differ by more than 0.5 % in amplitude or current or by more than 0.05 % in frequency. Note that the tank nodes rise further above their mean than they fall below it, so the peak above the mean reads about 0.1 V more than half the swing at tt_1v20_27c. The start-up time runs from en crossing half of vdd to the first half-period peak of |outp - outn| at 90 % of its steady value. The startup bench sets the 1 mV imbalance at time zero while en is low, so it has decayed in the tank before the bias is up, and the figure mostly measures how fast the reference and the bias come up. The bench runs 160 ns, so that the steady value is read after the envelope has settled. At ff_1v32_m40c_capbcs the envelope of outp - outn over the last 8 periods is 1.000 V in a 110 ns record and 0.990 V in a 160 ns one.

The osc, startup and tune benches each write every node to a raw file, and `python3 -m photank.soa run` in their post reads it and writes the run's worst device to soa.json. `make soa-vco` judges the soa.json of every corner of the three benches against 1.5 V. Sign-off runs the startup bench at every corner, because the project's own stretch row startup_time_all_corners asks for the start-up time at all 31 corners; the specification's startup_time row is set at ss_1v08_m40c only.

## Figures on the schematic

From `signoff run signoff/vco.toml` on a snapshot of the working tree (24 December 2026), which the sign-off run inside `.ci/run` on a clean clone of commit b53c0e7 repeated with the same figures; the start-up times and the device voltages during start-up come from the later `signoff run signoff/vco.toml` with the 160 ns startup bench, on a fresh `photank size vco` of the same sizing (the run of Device voltage during start-up). The peak device voltage in steady oscillation is the worst of the osc run (vtune = vdd / 2) and the tune runs (vtune = 0 and vdd).

| Figure | tt_1v20_27c | ss_1v08_m40c | ff_1v32_m40c | Limit |
|---|---|---|---|---|
| Frequency at vtune = vdd / 2 | 2.4344 GHz | 2.4474 GHz | 2.4971 GHz | 2.400 to 2.4835 GHz at tt_1v20_27c |
| Amplitude, single-ended | 0.466 V | 0.445 V | 0.468 V | at least 0.4 V |
| Supply current | 1.66 mA | 1.59 mA | 1.62 mA | at most 3 mA |
| Start-up | 26.8 ns | 35.0 ns | 24.5 ns | at most 50 ns at ss_1v08_m40c (stretch) |
| Tuning range | 2.178 to 2.576 GHz | 2.181 to 2.573 GHz | 2.172 to 2.585 GHz | below 2.4 and above 2.4835 GHz (stretch) |
| Peak device voltage, steady | 1.27 V (XV1 gate-bulk) | 1.16 V (XM1 gate-bulk) | 1.39 V (XV1 gate-bulk) | 1.5 V (own check) |
| Peak device voltage, start-up | 1.29 V (XSA3 gate-drain) | 1.16 V (XSA3 gate-drain) | 1.42 V (XSA3 gate-drain) | 1.5 V (own check) |

Over all 31 corners the supply current lies between 1.39 and 1.87 mA, and the tuning range covers the band everywhere (fmin at most 2.257 GHz at ss_1v08_125c_capbcs, fmax at least 2.494 GHz at ss_1v08_125c_capwcs). The peak device voltage is at most 1.44 V (XM2 gate-drain at ff_1v32_m40c_capbcs, vtune at an end of its range). The stretch row on the amplitude misses at two corners, 0.382 V at ff_1v08_125c and 0.396 V at ss_1v08_125c_capwcs, where the reference gives the least tail current. The largest amplitude, 0.537 V, and the highest device voltage both fall at ff_1v32_m40c_capbcs, so the window has little room on either side.

`tests/test_vco_hand.py` compares the simulated frequency at tt_1v20_27c (2.4344 GHz) with 1/(2 pi sqrt(L C)) within 5 %, with C taken two ways and never with the fitted offset. The sizing's modelled parts give 1207.1 fF a side and 2.290 GHz, 6.3 % off, a listed miss. An AC run of the cell with its outputs held at vdd (`tests/cases/vco_tank_ac.sp`) gives the small-signal 985.7 fF a side and 2.535 GHz, 4.0 % off. The 1068.6 fF that resonates at the simulated frequency lies between the two. The same test file holds the growth of the envelope after a 0.5 fC kick from the balanced operating point (0.608 ns) within 25 % of 2 C / (gm k - 1 / R), with C from the AC run, gm from that operating point, k and the bias losses from the sizing and the inductor's loss at the AC resonance (0.671 ns). It also holds it within 10 % of 2 C / (-G - 1 / Rp), with C and the net conductance G of a side from the AC run and Rp the inductor's loss (0.589 ns). These figures come from `pytest tests/test_vco_hand.py` on a fresh `photank size vco`.

## Device voltage during start-up

While the oscillator starts and its gate bias is still settling, the pair's gate-drain voltage rises above its steady value for some tens of ns. The figures below come from `signoff run signoff/vco.toml` with the 160 ns startup bench at all 31 corners on a fresh `photank size vco`, followed by `make soa-vco`. The times within the record at ff_1v32_m40c_capbcs were read from the node record of the same deck run again with ngspice.

| Corner | Start-up | Worst device during start-up | Peak | At |
|---|---|---|---|---|
| ff_1v32_m40c_capbcs | 20.9 ns | XM1 gate-drain | 1.557 V | 25.5 ns |
| ss_1v32_125c | 25.5 ns | XM1 gate-drain | 1.464 V | 29.7 ns |
| tt_1v32_125c | 25.0 ns | XM1 gate-drain | 1.453 V | 28.9 ns |
| ss_1v32_27c | 25.3 ns | XM1 gate-drain | 1.448 V | 29.7 ns |
| ff_1v32_125c | 24.4 ns | XM1 gate-drain | 1.445 V | 28.2 ns |

Every other corner stays at or below 1.440 V during start-up. At 17 of the 31 corners the worst device during start-up is the reference's start-up injector XSA3, whose gate-drain voltage peaks 0.3 to 0.4 ns after en rises, at 1.16 to 1.42 V. At ff_1v32_m40c_capbcs the pair's gate-drain voltage exceeds 1.5 V from 22.3 to 35.8 ns. Its peak is 1.47 V between 40 and 60 ns, 1.30 V between 80 and 120 ns and 1.26 V over the last 40 ns. In steady oscillation the same run gives at most 1.438 V (XM2 gate-drain in the tune run at vtune = vdd, ff_1v32_m40c_capbcs) and 1.321 V in the osc runs. The device-voltage check is therefore unmet at ff_1v32_m40c_capbcs, by 0.057 V during start-up only. The start-up time lies between 20.9 ns (ff_1v32_m40c_capbcs) and 36.2 ns (ss_1v08_125c_capwcs) over the 31 corners.

## What is not covered yet

- The sizing counts only the specification's 150 fF per output. The PA's input resistance (at least 2 kohm by its own row) is not counted in the tank, and the own bench of vco_lc into the extracted pa_vmcd and its dummy (design review C3 and F5) is not built.
- The divider k is computed with the gate-drain capacitance counted (1 + 1/k) times and comes out at 0.637 at tt_1v20_27c, but in a transient there the fundamental at each gate is 0.700 of that at the opposite output (`tests/test_vco_hand.py`, a listed miss of design review D9). The sizing's loop gain is therefore low by about that ratio, and the device-voltage window is narrower than the sizing assumes, which the device-voltage check measures directly.
- Near 1.08 V the channel node of a varactor may swing above the well, which would forward-bias its drain junction at the peaks. This was not measured.
- There is no layout, so no figure after extraction.

## Circuit rules from the reviews

- The pair's gates must not sit directly on the tank nodes.
- With a coupling divider k and a gate bias Vb, the peak gate-drain voltage is vdd + A (1 + k) - Vb and the peak gate-bulk voltage is Vb + k A, so the amplitude must stay under 1.68 V / (1 + 2k) at 1.32 V. The bias must hardly move with supply.
- The loop gain of at least 3 at ss, 1.08 V, -40 C includes the coupling divider.
- The tail reference must hold the amplitude inside its window over all 31 corners; an rppd resistor and a diode-connected NMOS spread the current by about 1.9 times.
- Every oscillator row is specified at cload = 150 fF on each output, and no padding capacitance is placed inside vco_lc, because the benches already add it.
