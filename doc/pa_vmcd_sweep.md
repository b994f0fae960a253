# Sweep, Monte Carlo and crossing study of pa_vmcd

`photank sweep pa` runs the rf, pd and spread benches over the grid and a Monte Carlo at the typical corner, in parallel ngspice runs of one thread each, and writes `build/sweep/pa/results.csv`, `summary.md`, `supply.png` (output power, drain efficiency and overall efficiency against supply, one line per MOS corner and temperature) and a histogram per mismatch figure. It characterises and passes no verdict; the verdict is signoff's. The rf, spread and loss benches drive `in` with a 0.3 V sine at 2.4 GHz behind 50 ohm, the drive of the specification's binding rows, and every output power and efficiency on this page was taken with it. The commands are listed in the README.

## Netlist

The sweep takes `build/extracted/pa_vmcd.spice` only while `build/extracted/pa_vmcd.hashes.json` holds the hashes of the current `build/pa/sizing.json` and `build/pa/pa_vmcd.gds`. `make extract-pa` runs `signoff extract signoff/pa.toml` and then records those hashes, and it refuses a netlist that is older than either file. Otherwise the sweep runs the schematic and prints which file changed or is missing, and every row of `results.csv` names the netlist it ran.

## Speed

The full sweep with 20 mismatch samples is 101 runs (27 points of the rf, pd and spread benches, and 20 rf runs at tt_1v20_27c). It ran twice on this machine (8 cores) on 24 December 2026, both times on the extracted netlist:

| Run | Workers | Wall time | CPU time with children |
|---|---|---|---|
| `photank sweep pa --grid full --mc 20 --workers 1` on a snapshot of the working tree before commit 7049567 | 1 | 2776.3 s | 2775.3 s |
| `make sweep-pa` on a fresh clone of commit 7049567 (the default of one worker a core) | 8 | 353.9 s | 2786.6 s |

The speed-up is 7.84 times on 8 cores, above the aim of 7. The parallel run took 5.9 minutes, so the aim of 5 minutes for the whole set is missed by about 54 s. The pd bench takes most of it (45 to 70 s a run against 10 to 15 s for rf and 20 to 25 s for spread), and the last pd runs to start set the end.

Both runs gave the same figures and the same 14 runs without a figure, so the command exited non-zero both times. At the nine -40 C points and at tt_1v32_27c, ss_1v08_27c and ff_1v20_27c the pd bench's drive-on case has not settled after 12 ns (a node mean still moves by 1.0 to 7.0 mV between its last two windows, against 1 mV), and at ss_1v08_m40c and ss_1v08_27c the spread bench's run at 0.97 V is not periodic (8 and 11 % against 2 %). The specification sets the power-down row at 125 C and the spread row at 1.2 V, and every run there gives a figure. These misses stand in `signoff/pending` as `photank:sweep:grid_failures`.

The 20 mismatch samples at tt_1v20_27c of the parallel run:

| Figure | Mean | Sigma | Worst sample |
|---|---|---|---|
| Output power | 5.847 dBm | 0.068 dB | 5.620 dBm |
| Drain efficiency | 59.55 % | 0.29 points | 58.65 % |
| Overall efficiency | 36.93 % | 0.29 points | 35.95 % |
| HD3 | -28.07 dBc | 0.59 dB | -27.66 dBc |

`make mc N=200` on the same fresh clone ran 200 samples in 376.7 s of wall time (2954.4 s of CPU, 8 workers). Seeds 62 and 65 gave no figure, because their load voltage still changed by 2.09 and 2.06 % of its peak over the kept periods (limit 2 %), so the command exited non-zero; this is the slow relaxation of the gate-bias nets of design review H3, and it stands in `signoff/pending` as `photank:sweep:mc_periodicity`. The other 198 samples:

| Figure | Mean | Sigma | Worst sample |
|---|---|---|---|
| Output power | 5.859 dBm | 0.045 dB | 5.621 dBm |
| Drain efficiency | 59.60 % | 0.21 points | 58.66 % |
| Overall efficiency | 36.98 % | 0.20 points | 35.96 % |
| HD3 | -27.96 dBc | 0.37 dB | -27.65 dBc |

In CI, `make sweep-check-pa` runs the sweep's rf bench at tt_1v20_27c on the netlist that `signoff extract` writes and compares it with signoff's own figures there. In the CI run of commit 7049567 the two agreed within 0.0003 points of drain efficiency and 0.0001 points of overall efficiency, with output power and HD3 equal to six digits, against tolerances of 0.05 dB and 0.2 points or dB.

## The ci grid

`photank sweep pa --grid ci` runs the rf, pd and spread benches at tt_1v20_27c, ss_1v08_125c and ff_1v32_125c and 20 mismatch samples at tt_1v20_27c, 29 runs in all. On a fresh clone it exits non-zero, because the pd bench's drive-on case at tt_1v20_27c gives no figure on the schematic. A fresh clone has no extracted netlist, so the sweep runs the schematic there. The mean of v(xdut.vssv) still moves by 1.05 mV between the last two windows of 5 periods, against the 1 mV that the measurement allows. The other 28 runs give their figures, the pd runs at both 125 C points among them, and the specification sets the power-down row at 125 C. On the extracted netlist the same case gave a figure in the full sweep above. This miss stands in `signoff/pending` as `photank:sweep:ci_grid_pd_settling`.

| Run | Netlist | Runs | Without a figure | Wall time |
|---|---|---|---|---|
| `photank sweep pa --grid ci --workers 1 --netlist schematic` on an export of commit f88dd45, sized by `photank size pa` there, on one core | schematic | 29 | 1 (tt_1v20_27c, pd) | 59.6 s |

## Loss breakdown

The loss bench (`benches/pa_loss.sp`) splits the output stage's supply power into its parts. You run it at the three points of the ci grid with `photank sweep pa --grid ci --benches loss --mc 0`, or beside the other benches by naming them all in `--benches`. Its figures go to `results.csv` and a table in `summary.md`, in mW. It is not a bench of sign-off.

The bench runs like the rf bench, with the same drive, 18 periods from the operating point, KLU and the last 5 whole periods kept. Before each run the sweep writes a probed copy of the netlist into the run's folder, as `python3 -m photank.loss instrument NETLIST --out FOLDER` does. That copy has a 0 V source in series with the drain side of every finger of MP, MN, MF and MU and with Cs and Cp, and it saves each finger's channel current, the kit model's ids. The fingers are found by model and by their gate, drain, source and bulk nets, in either orientation, and their widths must add up to the schematic's. A netlist where a switch cannot be found, or whose fingers miss the schematic's width, is refused and the run fails. A script written beside the copy sums the probes over the fingers after the run, so the record holds 25 columns, time among them, whatever the finger count. `python3 -m photank.loss measure` then prints these figures over the kept periods.

| Figure | What it is |
|---|---|
| `loss_supply_mw` | The output stage's supply power, the mean of v times i at the vdd pin |
| `loss_load_fundamental_mw` | Load power at 2.4 GHz, by quadrature of the load resistor's voltage and current |
| `loss_load_harmonics_mw` | The rest of the load power |
| `loss_conduction_mp_mw`, `loss_conduction_mn_mw`, `loss_conduction_mf_mw` | Each switch's channel dissipation, ids times the finger's drain-source voltage, while its gate drive is within 10 % of VDD of its highest value in the record, less its share of the shoot-through |
| `loss_conduction_mn_drain_falling_mw` | The part of MN's conduction while the drain falls between 10 and 90 % of VDD, already counted in the line above |
| `loss_drain_switching_mw` | The switches' channel dissipation while their gates are not fully on, when they charge and discharge the drain, less the shoot-through |
| `loss_shoot_through_mw` | The smaller of MP's channel current into the drain and MN's out of it flows from vdd to vss through both. Each switch gives this part the same share of its dissipation as that current has of its own |
| `loss_coupling_mw` | What the switches' drain-source ports take from the output stage less what their channels dissipate. It is negative where the predriver feeds the channels through the gate-drain capacitance |
| `loss_lf_resistance_mw` | Lf's current squared times its series resistance, which the bench reads from the inductor model |
| `loss_wiring_mw` | The wiring resistors of vdd, drain, foot, lx and rfout, each v squared over R, and the power that MF's sources and Cp's lower plate deliver into the vss wiring |
| `loss_network_rest_mw` | Cs, Cp and MU, from their own voltages and currents |
| `loss_parts_sum_mw`, `loss_sum_error_pct` | The sum of the parts, without the drain-falling line, and its difference from the supply power in % of it |

The sum is the measurement's second method. Where it misses the supply power by more than 1 %, the measurement prints its figures, exits non-zero with a message, and the sweep marks the run as failed. Two things that the parts leave out make up the error that remains. The switches' gate and bulk currents carry a little power into the output stage's nets at the sources, and probing every gate made the extracted run four times slower, so they are not probed. The 5 ps time step also leaves the network's reactive power a little off its phase. On the test cell of the loss tests, gate and bulk probes together with a 1 ps step brought the sum within 0.001 % of the supply power.

The figures below come from one call of `photank.sweep.sweep` with the ci grid, the loss bench alone and one worker, on one core on 24 December 2026. It ran on a copy of `build/extracted/pa_vmcd.spice` as `signoff extract` wrote it that morning, whose sha256 begins f1a244d9 and whose recorded sizing hash begins 8b7c2062. The command-line sweep would have taken the schematic by then, because the sizing had been written again after that extraction. The three runs took 61.9 s of CPU. In runs of their own on the same netlist and core, the loss bench took 18.5 s of CPU at ss_1v08_125c and the rf bench 13.6 s.

| Figure (mW) | ss_1v08_125c | tt_1v20_27c | ff_1v32_125c |
|---|---|---|---|
| Supply power | 3.708 | 6.486 | 9.113 |
| Load, fundamental | 1.780 | 3.875 | 4.989 |
| Load, harmonics | 0.016 | 0.009 | 0.014 |
| Conduction, MP | 0.329 | 0.520 | 0.536 |
| Conduction, MN | 0.353 | 0.282 | 0.425 |
| of which while the drain falls | 0.136 | 0.024 | 0.135 |
| Conduction, MF | 0.039 | 0.058 | 0.089 |
| Drain charge and discharge | 0.749 | 0.718 | 0.890 |
| Shoot-through | 0.084 | 0.263 | 1.142 |
| Coupling | -0.045 | -0.104 | -0.108 |
| Lf series resistance | 0.337 | 0.726 | 0.936 |
| Wiring | 0.065 | 0.144 | 0.208 |
| Cs, Cp and MU | 0.005 | 0.007 | 0.009 |
| Sum of the parts | 3.712 | 6.499 | 9.130 |
| Sum against supply power | +0.10 % | +0.19 % | +0.18 % |

The rf bench on the same netlist gave 2.4951 dBm at ss_1v08_125c and 5.8799 dBm at tt_1v20_27c. The load fundamental of the loss bench lies 0.010 and 0.003 dB above, because the probes move ngspice's time points a little. At ff_1v32_125c shoot-through takes 12.5 % of the supply power, against 2.3 % at ss_1v08_125c.

## Crossing study

`photank sweep pa --grid crossings --benches rf,pd --mc 0 --workers 6` ran once on the extracted netlist of commit b53c0e7's sizing (the same GDS as the sign-off runs), on 24 December 2026: 24 runs in 211.5 s of wall time and 1036.6 s of CPU. The points are the MIM and poly corners at bcs and at wcs against ss_1v08_m40c, ff_1v08_125c, ss_1v08_125c and ff_1v32_m40c, and the skewed MOS corners sf and fs at 1.2 V, 27 C and at 1.08 V, 125 C. ss_1v08_m40c and ff_1v08_125c themselves are grid points of sign-off, as are the crossings of ss_1v08_125c and ff_1v32_m40c.

| Point | Output power | Drain efficiency | Overall efficiency | HD3 | Power-down current (operating point, drive on) |
|---|---|---|---|---|---|
| ss_1v08_m40c_capbcs | 2.93 dBm | 53.7 % | 30.8 % | -43.5 dBc | not settled |
| ss_1v08_m40c_capwcs | 2.97 dBm | 52.0 % | 30.4 % | -44.5 dBc | not settled |
| ff_1v08_125c_capbcs | 4.61 dBm | 54.9 % | 33.8 % | -27.1 dBc | 2.18 uA, 1.91 uA |
| ff_1v08_125c_capwcs | 4.72 dBm | 54.1 % | 33.9 % | -28.9 dBc | 2.18 uA, 1.88 uA |
| ss_1v08_125c_capbcs | 2.60 dBm | 49.3 % | 28.5 % | -36.6 dBc | 0.088 uA, 0.077 uA |
| ss_1v08_125c_capwcs | 2.30 dBm | 46.0 % | 26.8 % | -43.3 dBc | 0.088 uA, 0.077 uA |
| ff_1v32_m40c_capbcs | 7.24 dBm | 61.1 % | 38.4 % | -26.0 dBc | not settled |
| ff_1v32_m40c_capwcs | 7.42 dBm | 60.7 % | 38.9 % | -27.8 dBc | not settled |
| sf_1v20_27c | 5.94 dBm | 60.0 % | 37.3 % | -28.1 dBc | not settled |
| fs_1v20_27c | 5.80 dBm | 59.3 % | 36.7 % | -27.7 dBc | 0.018 uA, 0.023 uA |
| sf_1v08_125c | 4.12 dBm | 54.1 % | 33.0 % | -30.4 dBc | 0.33 uA, 0.28 uA |
| fs_1v08_125c | 4.03 dBm | 53.9 % | 32.8 % | -29.3 dBc | not settled |

The PA switches at every crossing, and drain efficiency and HD3 hold their rows everywhere (the least margins are 46.0 % at ss_1v08_125c_capwcs and -26.0 dBc at ff_1v32_m40c_capbcs). The worst case is ss_1v08_125c_capwcs, already a corner of sign-off, with 2.30 dBm and 26.8 % overall efficiency. The new crossings miss the rows that are already open for the same reasons: output power falls under 3 dBm at ss_1v08_m40c with either passive corner, overall efficiency lies under 35 % at every 1.08 V crossing and skewed corner, and ff_1v08_125c leaks 2.18 uA in power-down with either passive corner, like its own grid point. These points were not added to `signoff/pa.toml`, because they would add CI time without a new row to judge, so they stand in `signoff/pending` as `photank:crossings:pa_vmcd`.

At the cold crossings, at sf_1v20_27c and at fs_1v08_125c the pd bench's drive-on case gives no figure, because a node mean still moves by 1.1 to 11 mV between its last two windows after 12 ns, against the 1 mV that the measurement allows. The specification sets the power-down row at 125 C, and fs_1v08_125c is outside the specification's corners, so no row of sign-off sees it; it stands as `photank:crossings:pd_settling`.
