# Sweep, Monte Carlo and crossing study of pa_vmcd

`photank sweep pa` runs the rf, pd and spread benches over the grid and a Monte Carlo at the typical corner, in parallel ngspice runs of one thread each, and writes `build/sweep/pa/results.csv`, `summary.md`, `supply.png` (output power, drain efficiency and overall efficiency against supply, one line per MOS corner and temperature) and a histogram per mismatch figure. It characterises and passes no verdict; the verdict is signoff's. The commands are listed in the README.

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
