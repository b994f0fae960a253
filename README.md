# photank

photank sizes, draws and signs off 2.4 GHz switched-mode transmit blocks on the IHP SG13G2 process with the 1.2 V devices sg13_lv_nmos and sg13_lv_pmos, the MIM capacitor cap_cmim and the poly resistor rppd. The first block is pa_vmcd, a voltage-mode class-D output stage with its predriver, which drives an off-macro series inductor into a 50 ohm load. The second is vco_lc, the NMOS cross-coupled LC oscillator that drives it, with off-macro tank inductors. It is signed off on its schematic in this release and drawn in the next.

## Quick start

On a fresh machine of the project's kind (ngspice, KLayout, Magic, Netgen, xschem and the IHP SG13G2 kit under `$PDK_ROOT`), two commands do all the set-up:

| Command | What it does |
|---|---|
| `make pa` | makes the venv, sizes pa_vmcd, draws it, runs sign-off and judges the device voltages |
| `make vco` | makes the venv, sizes vco_lc, signs off its schematic and judges its device voltages |
| `make ci` | makes the venv, runs the tests, then sizes, draws and signs off pa_vmcd, sizes and signs off vco_lc, and judges the device voltages of both sign-off runs |

`.ci/run` is what CI calls. It installs the Debian packages it uses, resolves Python 3.11, runs under an empty temporary HOME with an `.xschem` folder, and calls `make ci`.

## Install

The make targets above make their venvs themselves. To run photank's commands by hand on a fresh clone, make the venvs first:

| Command | What it does |
|---|---|
| `make venv` | makes `.venv` with Python 3.11 and installs photank from this tree, with pytest (give `PYTHON=/path/to/python3.11` if `python3.11` is not on PATH) |
| `make hdl21-venv` | makes `.venv-hdl21` with hdl21 and ihp-hdl21, in which the sizing commands write each block's Hdl21 module; without it they write the plain netlist alone and say so |
| `source .venv/bin/activate` | puts `photank` on PATH in this shell |

The commands in this page are written as you type them in a shell where `.venv` is active. Without it, run `.venv/bin/photank` in place of `photank`, and `.venv/bin/python` in place of `python3`. photank looks for the kit in `$PDK_ROOT/ihp-sg13g2` and takes `/opt/pdk` when PDK_ROOT is not set, as the Makefile does. Set PDK_ROOT when your kit lives elsewhere; `photank sweep pa` stops before its first run and names PDK_ROOT when the kit is not there.

## Sign-off

The project needs the `signoff` command, the sign-off tool installed on this machine. photank configures it (`signoff/pa.toml`) and calls it, and writes none of its checks. The last line that `signoff run` prints is the verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`, the list of rows and items that are not met or not built yet, each with its measured worst figure or its reason.

signoff judges no voltage across a device, so `make ci`, `make pa` and `make vco` run the project's own check after it (`make soa-pa`, `make soa-vco`). It reads the soa.json that every rf and pd run of the PA's sign-off, or every osc, startup and tune run of the oscillator's, left, prints the worst device, terminal pair and corner, and fails when the peak is above 1.5 V and its row (`photank:soa:pa_vmcd`, `photank:soa:vco_lc`) is not in `signoff/pending`, or when that row is listed and the peak is met.

signoff prints stretch rows and gates nothing with them, so `make ci` and `make pa` judge the PA's own stretch rows after the device-voltage check (`make own-rows-pa`). They are the oscillator's drive, the chain bench's output power, drain efficiency and HD3 at ss_1v08_125c_capwcs and tt_1v20_27c, and mismatch at the slow hot corner, the rf bench's output power and drain efficiency over 8 samples at ss_1v08_125c. The check reads `spec/values.csv` and `report.json` of the last sign-off, prints each row's worst figure and corner, and fails when a row misses and its row (`photank:chain:vco_drive`, `photank:mc:slow_corner`) is not in `signoff/pending`, when that row is listed and every figure is met, or when a file, a row or a value is missing or unreadable. signoff leaves a row out of `values.csv` when one of its runs gives no figure; the check counts such a row as missed only when signoff's note in `report.json` says that the measurement refused a record still settling, and fails on any other reason. CI's last lines are therefore the two verdicts of signoff followed by these checks'.

`signoff/pa.toml` also lists the specification's planted faults. Each is a patch in `tests/faults/` that signoff applies to a copy of the project, remakes with `make layout-pa` and judges again, and each must turn a passing item into a failing one. Two own faults (a bias chain off its value, the power-down pull-up's gate on the wrong net) must instead make `make layout-pa` refuse the copy with a named message.

The specification's limits and corners live in `signoff/pa.limits.toml` and `signoff/vco.limits.toml`. These are locked copies and must not be edited in this project.

## Commands

| Command | Writes |
|---|---|
| `photank devices` | `photank/data/sg13g2_devices.csv`, the unit-device table, from ngspice |
| `photank devices vco` | `photank/data/vco_devices.csv`, the small-signal table (Vgs, gm, gds and capacitances per micrometre at several current densities, the varactor's C-V, rppd and MIM), from ngspice |
| `photank size vco --spec specs/vco_2g4.toml` | `build/vco/sizing.json`, `build/vco/vco_lc.spice`, `build/vco/offchip.spice` (the tank inductor's value) and `build/vco/sizing_report.md` (tank resistance, loop gain at ss_1v08_m40c, expected figures at each corner, targets missed) |
| `python3 -m photank.vco.measure osc`, `startup`, `tune` | the oscillator's figures, from the records that `benches/vco_osc.sp`, `vco_startup.sp` and `vco_tune.sp` write |
| `signoff run signoff/vco.toml` | the oscillator's sign-off report in `build/signoff/vco/`; its rows hold the schematic until the layout exists |
| `make soa-vco` | the device-voltage verdict over every osc, startup and tune run of the last oscillator sign-off |
| `photank size pa --spec specs/pa_2g4.toml` | the search over the specification's `[search]` candidates with the model fitted in `photank/data/pa_fit.csv`, then `build/pa/sizing.json`, `build/pa/pa_vmcd.spice`, `build/pa/offchip.spice` and `build/pa/sizing_report.md` (best point, rows missed, search time) |
| `photank fit pa` (`make fit-pa`) | `photank/data/pa_fit.csv` and `build/pa/model_vs_transient.md`, from rf transients of the sized schematic at three grid points and two more R_L', operating points of the front end at every grid point and the power-down leakage at ff_1v32_125c; run it after a change of the circuit and commit the fit |
| `python3 -m photank.measure spread` | the supply-spread figures, from the two records that `benches/pa_spread.sp` writes |
| `photank layout pa` | `build/pa/pa_vmcd.gds`, drawn by `layout/pa_vmcd.py` in KLayout |
| `python3 -m photank.measure rf` | the rf figures, from the waveforms that `benches/pa_rf.sp` writes, with the switch gates' high and low levels in % of VDD (`gate_n_high_pct`, `gate_p_high_pct`, `gate_n_low_pct`, `gate_p_low_pct`), their duty cycles (`gate_n_duty_pct`, `gate_p_duty_pct`, `gate_duty_pct`) and the dead times at each edge (`dead_time_rise_ps`, `dead_time_fall_ps`) |
| `python3 -m photank.loss instrument NETLIST --out FOLDER`, `benches/pa_loss.sp`, then `python3 -m photank.loss measure` | the output stage's loss breakdown in mW over the last 5 periods (load fundamental and harmonics, each switch's conduction, drain charge and discharge, shoot-through, coupling, Lf's series resistance, wiring, the rest of the network) and the parts' sum against the vdd pin's power, which fails past 1 %; `photank sweep pa --grid ci --benches loss --mc 0` runs it at the ci points |
| `python3 -m photank.measure pd` | the power-down current with the drive on, from the waveforms that `benches/pa_pd.sp` writes |
| `photank stages pa` (`make stages-pa`) | `build/pa/stages.md`, each predriver stage's power on its own supply at ss_1v08_125c, ss_1v08_m40c and ff_1v32_125c, and each group's power-down current, on the schematic |
| `make current-density-pa` | the current-density figures of the drawn high-current path and of Cp's path to vss, from `build/pa/pa_vmcd.gds` and `build/pa/sizing.json` |
| `python3 -m photank.soa run` | the peak voltage across every terminal pair of the 1.2 V devices of one rf or pd run (`soa_peak_v`), and its `soa.json`; the rf and pd benches call it in sign-off |
| `make soa-pa` | the device-voltage verdict over every rf and pd run of the last sign-off, with the worst device and corner |
| `python3 -m photank.chain run` | signoff's chain bench in its run folder: vco_lc on its schematic, on a supply of its own, driving the extracted pa_vmcd (`benches/pa_chain.sp`, 200 ns at a 5 ps step and 100 ns at tt_1v20_27c, the oscillator started from a 20 mV imbalance with its bias up); over the whole periods of the last 40 ns at the oscillator's own frequency, taken from the rising crossings of v(rfout) through its mean, it prints the rf figures as `photank.measure rf` computes them, that frequency (`frequency_ghz`) and the second harmonic of v(outp) over its fundamental (`outp_hd2_ratio`); `photank.chain.run_outside` runs it through `photank.sim.run_bench` |
| `python3 -m photank.chain lengths RECORD --lengths-ns 170,200,250` | the chain figures of one record cut at each run length; the record must start before the shortest length's kept window, as `photank.chain.run_outside(..., record_from_ns=0)` or `run --record-from-ns 0` write it |
| `make own-rows-pa` | the verdict on the PA's own stretch rows of the last sign-off, with each row's worst figure and corner |
| `.venv-hdl21/bin/python -m photank.hdl21_writer build/pa/sizing.json` | `build/pa/pa_vmcd_hdl21.py` and `build/pa/pa_vmcd_hdl21.spice` (the sizing commands run it themselves) |
| `python3 -m photank.netlist_diff PLAIN HDL21` | every difference between a plain netlist and an Hdl21 export of it |
| `signoff run signoff/pa.toml` | the sign-off report in `build/signoff/pa/` |
| `make extract-pa` | `build/extracted/pa_vmcd.spice` from `signoff extract signoff/pa.toml`, and `build/extracted/pa_vmcd.hashes.json`, the hashes of the sizing and the GDS it was extracted from (`photank sweep record-extraction`) |
| `photank sweep pa --grid full` (`make sweep-pa`) | the rf, pd and spread benches at the 27 grid points and 20 mismatch samples at tt_1v20_27c, in parallel runs (one worker a core by default), into `build/sweep/pa/`: `results.csv`, `summary.md`, `supply.png` and the mismatch histograms; `--grid ci` runs tt_1v20_27c, ss_1v08_125c and ff_1v32_125c, and `--grid crossings` the passive and skewed corners of the crossing study |
| `make mc N=200` | the rf bench at tt_1v20_27c with N mismatch samples (seeds 1 to N), into `build/sweep/pa_mc/` |
| `make sweep-check-pa` | the sweep's rf figures at tt_1v20_27c on the netlist that signoff extracts, against signoff's own at that corner; CI runs it after sign-off |

## Sweep and Monte Carlo

The sweep characterises and passes no verdict; the verdict is signoff's. It uses the extracted netlist only while the hashes recorded beside it still match `build/pa/sizing.json` and `build/pa/pa_vmcd.gds`, and otherwise runs the schematic and says why. A run that fails or prints no figure is a failed row with its reason, which names the run's files in the folder that `--out` gives, and the command then exits non-zero. On a fresh clone, which has no extracted netlist, `photank sweep pa --grid ci` exits non-zero for one run that does not settle, as the section on the ci grid in Sweep, Monte Carlo and crossing study of pa_vmcd describes. The results of an earlier sweep stay in place until a new one has finished every run. The sweep runs outside CI, which runs its unit tests and `make sweep-check-pa`. `doc/pa_vmcd_sweep.md` gives the sweep's speed and the crossing study.

## Hdl21 modules

`photank size pa` and `photank size vco` also write each block as an Hdl21 module built from the same sizing with ihp-hdl21's kit primitives (`build/pa/pa_vmcd_hdl21.py`, `build/vco/vco_lc_hdl21.py`) and export its SPICE netlist beside it (`*_hdl21.spice`). The writer runs in a venv of its own, `.venv-hdl21`, because hdl21 and ihp-hdl21 pin their own dependencies. `make hdl21-venv` makes it with hdl21 7.0.0 and ihp-hdl21 7.0.0 from PyPI, and `make test` and the sizing targets call it. `tests/test_hdl21.py` sizes both blocks, compares each Hdl21 export with the plain netlist device by device (kinds, connections, sizes in SI units and the port order) with `photank.netlist_diff`, and checks that one changed width or net fails that comparison.

If pip cannot install the two packages, the reason is kept in `.venv-hdl21.failed`, the sizing writes the plain netlist alone and says so, and the diff test fails with that reason. Note that ihp-hdl21 writes widths and lengths as bare micrometres, which the kit's ngspice models read as metres, so the Hdl21 export is compared and never simulated; every bench simulates the plain netlist.

## Tests

`make test` runs the pytest suite in the venv. The measurement, equation and device tests run ngspice and fail when it is missing.

## Documents

- `doc/design_review.rst` lists the design review findings and what covers each.
- `doc/pa_vmcd_sizing.md` describes the sizing search and its model fit, the figures of the committed design and the attempt records of the unmet rows.
- `doc/pa_vmcd_front_end.md` describes the split-bias front end, the short chain and the power-down scheme, with the stage-by-stage power and the figures after R and C extraction.
- `doc/vco_lc.md` describes the oscillator, its sizing and its figures on the schematic.
- `doc/pa_vmcd_sweep.md` gives the sweep's speed and the crossing study.
- `doc/pa_vmcd_checks.md` describes the project's own device-voltage check and the planted faults that signoff's faults check applies.
- `doc/pa_vmcd_first_sizing.md` reports the first sizing, which the two pages above supersede.
