# vco_lc

vco_lc is the NMOS cross-coupled LC oscillator that drives pa_vmcd. Two off-macro inductors (4 nH each, Q = 10 at 2.4 GHz) tie the tank nodes to vdd, and a fixed MIM capacitor, half between the outputs and half from each output to vss, the coupled pair, the coupled varactors and the load set the tank capacitance. In this release the oscillator is sized and signed off on its schematic. It is drawn in the next release, so its layout rows stay in `signoff/pending`.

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
| Gate coupling | XCC1 (outn to gp), XCC2 (outp to gn) | MIM 13.8 um square, 288 fF, divider k = 0.64 |
| Gate bias | XRG1, XRG2 from vb | rppd, 15.9 kohm |
| Fixed tank capacitor | XCF between the outputs, XCF1 from outp and XCF2 from outn to vss | MIM 9.5 um square, 137 fF, and two MIMs 13.45 um square, 274 fF each |
| Varactors | XV1, XV2 (PMOS, drain and source on the coupled node, well at vdd, gates on vg) | 116.9 um / 0.5 um, 24 fingers each |
| Varactor coupling | XCV1, XCV2 | MIM 27.15 um square, 1.11 pF |
| Varactor bias | XRV1, XRV2 from vb, XRT from vtune to vg | rppd, 12.6 kohm and 20 kohm |
| Tail | XMT, mirrored from XND | 87.3 um / 0.5 um against 8.7 um, ratio 10 |
| Reference | a PTAT beta multiplier (XNA1, XNA2 at a ratio of 8, XRA) and a CTAT core (Vgs of XNB1 over XRB), mirrored by 0.5 um PMOS and summed into XND and into XRVB for vb | PTAT 17.2 uA, CTAT 44.3 uA, vb about 1.0 V |
| Start-up and enable | injectors XSA3 and XSB3, sense devices XSA2 and XSB2, switches gated by en and enb | fixed sizes |

Each pair gate is coupled from the opposite output, not tied to it, because the tank nodes swing about vdd and a direct gate would see vdd plus the amplitude against its bulk. The varactor's gate never swings, so its gate-bulk voltage is vtune - vdd, and its oxide sees vtune against the coupled node's vb plus a share of the swing. The frequency rises with vtune, and the tuning curve is monotonic.

## Common mode of the tank

The second harmonic of each output is a common-mode signal: the tail node moves at twice the carrier and pushes its current into both drains in phase. The varactors share their gate node vg behind rppd, so for the common mode they float, and a fixed capacitor between the outputs carries no common-mode current either. With the whole fixed capacitor between the outputs the common mode saw only the drain, coupled-gate and load capacitance and resonated with the tank inductors at 4.43 GHz (ss_1v08_125c_capwcs) to 4.67 GHz (tt_1v20_27c), near the second harmonic. Into pa_vmcd, whose input is about 55 fF against the 150 fF on outn, the second harmonic of outp then reached 0.74 to 0.75 of its fundamental in the chain bench, and the PA's front end cannot make a 50 % square from such a waveform.

Half of the fixed capacitor is therefore drawn from each output to vss (XCF1, XCF2, each twice the capacitance it replaces) and half stays between the outputs (XCF). The differential tank is the same. The common-mode resonance moves to 3.20 GHz at ss_1v08_125c_capwcs and 3.36 GHz at tt_1v20_27c, between the carrier and its second harmonic (AC runs of the cell with equal currents into both outputs and 150 fF on each, from the design review, row L1). The whole capacitor to vss would put the resonance at 2.63 to 2.77 GHz, on the tuning range, where the unequal loads on the two outputs excite it at the carrier. `tests/test_vco_hand.py` runs the oscillator at ss_1v08_125c_capwcs with 55 fF on outp and 150 fF on outn and holds the second harmonic of outp under 0.2 of its fundamental and the fundamental above the PA's 0.3 V. On a fresh `photank size vco` it gives 0.118 and 0.347 V, against 0.871 and 0.293 V with the whole capacitor between the outputs (the same test on the tree before the split).

## Sizing

`photank size vco --spec specs/vco_2g4.toml` works from the small-signal table in `photank/data/vco_devices.csv`, which `photank devices vco` makes with ngspice. The steps are as follows.

1. The inductor's parallel resistance is Rs (1 + Q^2) at the centre frequency, 630.5 ohm per side, and 623.1 ohm with the fixed MIM's series resistance.
2. The tank needs 1/(w0^2 L) per side, 1061.9 fF at 2.442 GHz. The fixed MIM is what is left after the 150 fF load, the pair's drain (Cdd + k Cgd), the coupled gate (Cgg + Cgd / k in series with the coupling MIM) and the varactor branch at vtune = vdd / 2. The share of it that goes from each output to vss is `fixed_capacitor_vss_share` (0.5) in the specification's `[first_sizing]` table.
3. The loop gain is gm k R per side, where R is the tank resistance in parallel with the pair's gds and the gate and varactor bias resistors seen through their dividers (459 ohm at the nominal corner). The pair's width is chosen for a loop gain of at least 3 at ss_1v08_m40c with these losses counted: 3.01 there (4.07 without the losses).
4. The tail current comes from A = eta I_tail R for the amplitude target, 0.443 V. With the split fixed capacitor, 0.444 V already lifts the pair's gate-drain peak during start-up at ss_1v32_125c over 1.5 V, while 0.443 V leaves the amplitude 0.1 mV under 0.4 V at ff_1v32_m40c_capwcs and ff_1v08_27c.
5. The PTAT and CTAT shares are solved so that their sum is flattest over temperature at the nominal corner (28 % PTAT).
6. The varactor width is bisected for tuning targets of 2.28 and 2.57 GHz.

Two constants in the specification's `[first_sizing]` table were fitted to transients, and the sizing is only as good as they are:
- `tail_efficiency` (0.74) was fitted to the 31-corner transients of a feasibility study's netlist, with the amplitude taken as the peak about the mean. The osc bench reports half the swing, about 0.8 of that figure at tt_1v20_27c, so the sizing report's expected amplitudes lie about 20 % above the bench's.
- `tank_capacitance_offset_f` (-137 fF per side) was fitted to one osc run at tt_1v20_27c of the sizing before the fixed capacitor was split, because the model's capacitance sum gave 2.5316 GHz. The split sizing models 2.4304 GHz against 2.4326 GHz from the osc bench. Its physical cause has not been found, and a change of the sizing needs another check run.

The sizing report's expected device voltages (up to 1.59 V at the ss corners) are pessimistic against the simulated 1.46 V in steady oscillation, so it lists target misses that the benches do not show. They do not cover the start-up, which reaches 1.58 V (see Device voltage during start-up).

## Benches

| Bench | Deck | Record | Figures |
|---|---|---|---|
| osc | benches/vco_osc.sp | 50 ns at 2 ps from a 20 mV imbalance, en high | frequency_ghz, amplitude_v, supply_current_ma |
| startup | benches/vco_startup.sp | 160 ns at 5 ps, en rising at 0.2 ns | startup_ns |
| tune | benches/vco_tune.sp | 30 ns at 4 ps at vtune = 0 and at vtune = vdd | fmin_ghz, fmax_ghz |

`python3 -m photank.vco.measure` takes the frequency from the rising zero crossings of outp - outn over the last whole periods, the amplitude as half the peak-to-peak swing of each output over the same periods (the smaller of the two), and the supply current as the mean over the same periods. It refuses a record whose last two windows of 8 periods differ by more than 0.5 % in amplitude or current or by more than 0.05 % in frequency. Note that the tank nodes rise further above their mean than they fall below it, so the peak above the mean reads about 0.1 V more than half the swing at tt_1v20_27c. The start-up time runs from en crossing half of vdd to the first half-period peak of |outp - outn| at 90 % of its steady value. The startup bench sets the 1 mV imbalance at time zero while en is low, so it has decayed in the tank before the bias is up, and the figure mostly measures how fast the reference and the bias come up. The bench runs 160 ns, so that the steady value is read after the envelope has settled. At ff_1v32_m40c_capbcs the envelope of outp - outn over the last 8 periods is 1.000 V in a 110 ns record and 0.990 V in a 160 ns one.

The osc, startup and tune benches each write every node to a raw file, and `python3 -m photank.soa run` in their post reads it and writes the run's worst device to soa.json. `make soa-vco` judges the soa.json of every corner of the three benches against 1.5 V. Sign-off runs the startup bench at every corner, because the project's own stretch row startup_time_all_corners asks for the start-up time at all 31 corners; the specification's startup_time row is set at ss_1v08_m40c only.

## Figures on the schematic

From `signoff run signoff/vco.toml` and `make soa-vco` on the working tree of commit d963f73. The peak device voltage in steady oscillation is the worst of the osc run (vtune = vdd / 2) and the tune runs (vtune = 0 and vdd).

| Figure | tt_1v20_27c | ss_1v08_m40c | ff_1v32_m40c | Limit |
|---|---|---|---|---|
| Frequency at vtune = vdd / 2 | 2.4326 GHz | 2.4428 GHz | 2.4872 GHz | 2.400 to 2.4835 GHz at tt_1v20_27c |
| Amplitude, single-ended | 0.458 V | 0.447 V | 0.466 V | at least 0.4 V |
| Supply current | 1.64 mA | 1.57 mA | 1.60 mA | at most 3 mA |
| Start-up | 27.8 ns | 36.1 ns | 25.6 ns | at most 50 ns at ss_1v08_m40c (stretch) |
| Tuning range | 2.186 to 2.568 GHz | 2.190 to 2.566 GHz | 2.180 to 2.579 GHz | below 2.4 and above 2.4835 GHz (stretch) |
| Peak device voltage, steady | 1.25 V (XV1 gate-bulk) | 1.22 V (XM1 gate-bulk) | 1.37 V (XV1 gate-bulk) | 1.5 V (own check) |
| Peak device voltage, start-up | 1.31 V (XM1 gate-drain) | 1.16 V (XSA3 gate-drain) | 1.44 V (XM2 gate-drain) | 1.5 V (own check) |

Over all 31 corners the supply current lies between 1.37 and 1.86 mA, and the tuning range covers the band everywhere (fmin at most 2.262 GHz at ss_1v08_125c_capbcs, fmax at least 2.487 GHz at ss_1v08_125c_capwcs). The peak device voltage in steady oscillation is at most 1.46 V (XM2 gate-drain at ff_1v32_m40c_capbcs, vtune at vdd). The stretch row on the amplitude misses at four corners: 0.372 V at ff_1v08_125c and 0.373 V at ss_1v08_125c_capwcs, where the reference gives the least tail current, and 0.3999 V at ff_1v32_m40c_capwcs and ff_1v08_27c. A target of 0.444 V lifts those two over 0.4 V but the start-up peak at ss_1v32_125c over 1.5 V. The largest amplitude, 0.550 V, and the highest device voltage both fall at ff_1v32_m40c_capbcs, so the window has little room on either side.

`tests/test_vco_hand.py` compares the simulated frequency at tt_1v20_27c (2.4326 GHz) with 1/(2 pi sqrt(L C)) within 5 %, with C taken two ways and never with the fitted offset. The sizing's modelled parts give 1209.1 fF a side and 2.289 GHz, 6.3 % off, a listed miss. An AC run of the cell with its outputs held at vdd (`tests/cases/vco_tank_ac.sp`) gives the small-signal 992.6 fF a side and 2.526 GHz, 3.8 % off. The same test file holds the growth of the envelope after a 0.5 fC kick from the balanced operating point (0.628 ns) within 25 % of 2 C / (gm k - 1 / R), with C from the AC run, gm from that operating point, k and the bias losses from the sizing and the inductor's loss at the AC resonance (0.692 ns). It also holds it within 10 % of 2 C / (-G - 1 / Rp), with C and the net conductance G of a side from the AC run and Rp the inductor's loss (0.606 ns). These figures come from `pytest tests/test_vco_hand.py` on a fresh `photank size vco`.

## Device voltage during start-up

While the oscillator starts and its gate bias is still settling, the pair's gate-drain voltage rises above its steady value for some tens of ns. The figures below come from `signoff run signoff/vco.toml` with the 160 ns startup bench at all 31 corners on the working tree of the split fixed capacitor, followed by `make soa-vco`.

| Corner | Start-up | Worst device during start-up | Peak |
|---|---|---|---|
| ff_1v32_m40c_capbcs | 21.7 ns | XM1 gate-drain | 1.581 V |
| ss_1v32_125c | 26.3 ns | XM2 gate-drain | 1.478 V |
| ss_1v32_27c | 26.2 ns | XM1 gate-drain | 1.473 V |
| tt_1v32_125c | 26.0 ns | XM1 gate-drain | 1.467 V |
| tt_1v32_27c | 25.8 ns | XM1 gate-drain | 1.462 V |

Every other corner stays at or below 1.459 V during start-up. At 10 of the 31 corners the worst device during start-up is the reference's start-up injector XSA3, whose gate-drain voltage peaks at 1.16 to 1.42 V. In steady oscillation the same run gives at most 1.461 V (XM2 gate-drain in the tune run at vtune = vdd, ff_1v32_m40c_capbcs) and 1.370 V in the osc runs. The device-voltage check is therefore unmet at ff_1v32_m40c_capbcs, by 0.081 V during start-up only. With the whole fixed capacitor between the outputs the same corner gave 1.557 V: the larger swing adds to the gate bias that is still creeping up (design review L3). The start-up time lies between 21.7 ns (ff_1v32_m40c_capbcs) and 37.4 ns (ss_1v08_125c_capwcs) over the 31 corners.

## What is not covered yet

- The sizing counts only the specification's 150 fF per output. The PA's input resistance (at least 2 kohm by its own row) is not counted in the tank. The chain bench of pa_vmcd runs vco_lc into the extracted PA and holds the PA's rows, but no bench holds the oscillator's own amplitude into the PA and its dummy (design review C3, F5 and L2).
- The device-voltage check judges four terminal pairs. The pair's drain-bulk junction sees about vdd plus the swing, and its rating has not been taken from the kit's documents (design review L4).
- The divider k is computed with the gate-drain capacitance counted (1 + 1/k) times and comes out at 0.636 at tt_1v20_27c, but in a transient there the fundamental at each gate is 0.699 of that at the opposite output (`tests/test_vco_hand.py`, a listed miss of design review D9). The sizing's loop gain is therefore low by about that ratio, and the device-voltage window is narrower than the sizing assumes, which the device-voltage check measures directly.
- Near 1.08 V the channel node of a varactor may swing above the well, which would forward-bias its drain junction at the peaks. This was not measured.
- There is no layout, so no figure after extraction.

## Circuit rules from the reviews

- The pair's gates must not sit directly on the tank nodes.
- With a coupling divider k and a gate bias Vb, the peak gate-drain voltage is vdd + A (1 + k) - Vb and the peak gate-bulk voltage is Vb + k A, so the amplitude must stay under 1.68 V / (1 + 2k) at 1.32 V. The bias must hardly move with supply.
- The loop gain of at least 3 at ss, 1.08 V, -40 C includes the coupling divider.
- The tail reference must hold the amplitude inside its window over all 31 corners; an rppd resistor and a diode-connected NMOS spread the current by about 1.9 times.
- Every oscillator row is specified at cload = 150 fF on each output, and no padding capacitance is placed inside vco_lc, because the benches already add it.
