# photank

photank sizes, draws and signs off 2.4 GHz switched-mode transmit blocks on the IHP SG13G2 process with the 1.2 V devices sg13_lv_nmos and sg13_lv_pmos, the MIM capacitor cap_cmim and the poly resistor rppd. The first block is pa_vmcd, a voltage-mode class-D output stage with its predriver, which drives an off-macro series inductor into a 50 ohm load.

## Quick start

On a fresh machine of the project's kind (ngspice, KLayout, Magic, Netgen, xschem and the IHP SG13G2 kit under `$PDK_ROOT`), two commands do all the set-up:

| Command | What it does |
|---|---|
| `make pa` | makes the venv, sizes pa_vmcd, draws it, runs sign-off and judges the device voltages |
| `make ci` | makes the venv, runs the tests, then sizes, draws and signs off pa_vmcd, and judges the device voltages of the sign-off runs |

`.ci/run` is what CI calls. It installs the Debian packages it uses, resolves Python 3.11, runs under an empty temporary HOME with an `.xschem` folder, and calls `make ci`.

## Sign-off

The project needs the `signoff` command, the sign-off tool installed on this machine. photank configures it (`signoff/pa.toml`) and calls it, and writes none of its checks. The last line that `signoff run` prints is the verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`, the list of rows and items that are not met or not built yet, each with its measured worst figure or its reason.

signoff judges no voltage across a device, so `make ci` and `make pa` run the project's own check after it (`make soa-pa`). It reads the soa.json that every rf and pd run of the sign-off left, prints the worst device, terminal pair and corner, and fails when the peak is above 1.5 V and its row `photank:soa:pa_vmcd` is not in `signoff/pending`, or when that row is listed and the peak is met. CI's last lines are therefore signoff's verdict followed by this check's.

`signoff/pa.toml` also lists the specification's planted faults. Each is a patch in `tests/faults/` that signoff applies to a copy of the project, remakes with `make layout-pa` and judges again, and each must turn a passing item into a failing one.

The specification's limits and corners live in `signoff/pa.limits.toml` and `signoff/vco.limits.toml`. These are locked copies and must not be edited in this project.

## Commands

| Command | Writes |
|---|---|
| `photank devices` | `photank/data/sg13g2_devices.csv`, the unit-device table, from ngspice |
| `photank size pa --spec specs/pa_2g4.toml` | the search over the specification's `[search]` candidates with the model fitted in `photank/data/pa_fit.csv`, then `build/pa/sizing.json`, `build/pa/pa_vmcd.spice`, `build/pa/offchip.spice` and `build/pa/sizing_report.md` (best point, rows missed, search time) |
| `photank fit pa` (`make fit-pa`) | `photank/data/pa_fit.csv` and `build/pa/model_vs_transient.md`, from rf transients of the sized schematic at three grid points and two more R_L', operating points of the front end at every grid point and the power-down leakage at ff_1v32_125c; run it after a change of the circuit and commit the fit |
| `python3 -m photank.measure spread` | the supply-spread figures, from the two records that `benches/pa_spread.sp` writes |
| `photank layout pa` | `build/pa/pa_vmcd.gds`, drawn by `layout/pa_vmcd.py` in KLayout |
| `python3 -m photank.measure rf` | the rf figures, from the waveforms that `benches/pa_rf.sp` writes |
| `python3 -m photank.measure pd` | the power-down current with the drive on, from the waveforms that `benches/pa_pd.sp` writes |
| `photank stages pa` (`make stages-pa`) | `build/pa/stages.md`, each predriver stage's power on its own supply at ss_1v08_125c, ss_1v08_m40c and ff_1v32_125c, and each group's power-down current, on the schematic |
| `make current-density-pa` | the current-density figures of the drawn high-current path, from `build/pa/pa_vmcd.gds` |
| `python3 -m photank.soa run` | the peak voltage across every terminal pair of the 1.2 V devices of one rf or pd run (`soa_peak_v`), and its `soa.json`; the rf and pd benches call it in sign-off |
| `make soa-pa` | the device-voltage verdict over every rf and pd run of the last sign-off, with the worst device and corner |
| `signoff run signoff/pa.toml` | the sign-off report in `build/signoff/pa/` |
| `signoff extract signoff/pa.toml` | `build/extracted/pa_vmcd.spice` |

## Tests

`make test` runs the pytest suite in the venv. The measurement, equation and device tests run ngspice and fail when it is missing.

## Documents

- `doc/design_review.rst` lists the design review findings and what covers each.
- `doc/pa_vmcd_sizing.md` describes the sizing search and its model fit, the figures of the committed design and the attempt records of the unmet rows.
- `doc/pa_vmcd_front_end.md` describes the split-bias front end, the short chain and the power-down scheme, with the stage-by-stage power and the figures after R and C extraction.
- `doc/pa_vmcd_checks.md` describes the project's own device-voltage check and the planted faults that signoff's faults check applies.
- `doc/pa_vmcd_first_sizing.md` reports the first sizing, which the two pages above supersede.
