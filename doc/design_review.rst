Design review findings
======================

This table holds every finding against the plan of pa_vmcd and vco_lc, with the case that shows it, its severity, the fix and the test or run that covers it. The first section holds the plan's own review (R1 to R10) as a short table, with what now covers each finding. Rows D1 to D9 come from a second review of the changed plan, which was given only the specification's limits and the changed plan and which worked the cases with hand calculations and single-block ngspice runs at one corner. Rows S1 to S6 were found while the first sizing was simulated. Rows C1 to C3 are the cases of a second reading of the plan. C2 was checked by simulation of the PA; C1 and C3 concern the oscillator and were worked through by calculation only, before it was built. Rows E1 and E2 were found when pa_vmcd was first extracted with wire resistance and when a drawn fault survived every check.

The figures below were measured with ``signoff sim signoff/pa.toml BENCH --schematic`` on the schematic of the sizing named in the row, or, where a row says after extraction, in the full ``signoff run signoff/pa.toml`` of the final first sizing. Where a row says after R and C extraction, the figure comes from the sign-off run inside ``.ci/run`` on a clean clone of commit 2b63120 (09:13 to 09:34 on 23 December 2026), which extracts wire resistance and capacitance (``parasitics = "rc"``); after C extraction means the earlier runs, which extracted capacitance only. The figures after R and C extraction in rows R1 to R10, S4 and F2 come from the sign-off run inside ``.ci/run`` on a clean clone of commit b3d9bc9 (24 December 2026), which added the R1 to R10 table; the rows between say which run made theirs.

Status is one of fixed, open (listed in ``signoff/pending``) or not built yet (the rule is written into the block's description and the case is on the pending list).

Review of the architecture
--------------------------

Rows R1 to R10 are the findings of the review of the architecture, before any design work. The case and the fix are stated as the plan states them, shortened, and the last two columns say what covers each finding in this project now. Where the covering test belongs to a part that is not built yet (the views, the sweep, the oscillator), the row names that part and stays open in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 27 24 10

   * - Id
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
     - Status
   * - R1
     - A loss model fitted to the exploration gave at best 35 to 37 % overall efficiency at ss, 1.08 V, 125 C (34 % with a footer), so a search that kept only points meeting a 38 % target returned nothing.
     - high
     - The search ranks every candidate by its largest shortfall against the targets, returns its best point and names the rows it misses, with the footer and the network's detuning among its choices. After R and C extraction the design gives 27.9 % at ss_1v08_125c and 26.8 % at ss_1v08_125c_capwcs, so the row is unmet with its attempt records.
     - tests/test_search.py (test_impossible_target_still_returns_a_point_and_names_the_row, test_impossible_target_through_the_command); rf bench at ss_1v08_125c after R and C extraction, row overall_efficiency
     - open (pa:spec:overall_efficiency)
   * - R2
     - With the whole predriver behind one sleep footer, the leaking off devices lift the virtual ground to 0.9 to 1 V in power-down, gate_n turns MN on, and MP over MF leak 1.1 to 1.9 uA.
     - high
     - Sleep devices per branch, the gate_n branch pulling down to the true vss and the gate_p branch up to the true vdd_drv. After R and C extraction gate_n sits at 22 uV and gate_p at 1.319 V at ff_1v32_125c in the pd bench's operating point.
     - pd bench at the eleven 125 C corners (gate_n_v, gate_p_v and their running means); tests/test_powerdown.py (test_gate_means_are_reported)
     - fixed (the row powerdown_current stays open for the leakage of R4)
   * - R3
     - Opening the input bias in power-down leaves the input node at its trip point, so the input stage keeps its class-A current, about a hundred times the row, and a bench that holds ``in`` low or high cannot reach that node through the coupling capacitor.
     - high
     - The front end sits on virtual rails behind the rails' header and footer, and its gates are switched to a mid-supply level through their bias resistors (F2 of the second round). The pd bench drives the input with the oscillator's largest swing from the power-down operating point (F1 replaced the plan's entry into power-down while running). After R and C extraction that case draws 2.20 uA at ff_1v32_125c against 2.47 uA in the operating point.
     - pd bench, drive-on case, at the eleven 125 C corners; tests/test_powerdown.py
     - fixed (the row stays open for the leakage of R4)
   * - R4
     - Two stacked off NMOS gain 4.7 times only with the upper gate on a true rail (1.7 times in the exploration's header run), so a footer sized for a 2 % drop leaks 0.4 to 0.66 uA against a 0.2 uA share.
     - high
     - Two-device sleep stacks gated from true rails, the footer drop defined at the mean current and searched with MN, shares of 0.5, 0.3 and 0.05 uA. The model's leakage paths from the device table are scaled by their measured ratios. The design still leaks 2.47 uA at ff_1v32_125c after R and C extraction.
     - pd bench at every 125 C corner; ``photank fit pa`` compares each leakage path of the device table with the pd operating point at ff_1v32_125c (the page on the pa_vmcd sizing, leakage shares)
     - open (pa:spec:powerdown_current)
   * - R5
     - The equation core charged Lf only for the resonance, left out the footer and took the ideal fundamental, and gave 6.6 to 6.9 dBm where ngspice gave 5.1 dBm.
     - high
     - Power and efficiency come from the whole network's impedance with the whole of Lf lossy, MF in the NMOS path, the front end's bias counted and an edge factor fitted to transients.
     - tests/test_model_against_transient.py (the same choice at 25 ohm, and the searched sizing at the grid points tt_1v20_27c, ss_1v08_m40c and ff_1v32_m40c, which the fit does not run at, within 0.2 dB, 2 points and 1 dB); tests/test_equations.py (test_load_power_against_ngspice, test_switching_loss_against_ngspice, test_harmonic_model_against_ngspice)
     - fixed; four misses at the unfitted grid points are listed (photank:sizing:model_unfitted_points)
   * - R6
     - The datasheet needs signoff's values and the sweep's CSV, which a clean clone does not have when the views are written, and the sweep would have pushed CI past its budget.
     - high
     - The sweep stays out of CI, the rf bench runs 12 periods, the spread bench runs both supplies in one deck, and the rf, pd and spread benches solve with KLU. The CI time is measured on a clean clone and written in each closing note. The order (symbol, LEF and Verilog-A before sign-off, the datasheet after it) belongs to the views part, which is not built.
     - ``.ci/run`` on a clean clone; the order of ``make ci`` once the views part exists
     - open (photank:review:ci_order)
   * - R7
     - Sizing computes Lf while the benches read a committed model, so a stale value reads 0.6 to 2.9 dB low with nothing to flag it.
     - medium
     - ``models/filter_inductor.spice`` holds the model with L as a parameter, the sizing writes the value into ``build/pa/offchip.spice``, and every bench reads that file.
     - tests/test_sizing.py (test_offchip_inductor_equals_sizing)
     - fixed
   * - R8
     - Without Cs and Cp the Verilog-A model passes DC into the load and reads about 2.3 dBm against 6.9 dBm, and a threshold at vdd_drv / 2 is never crossed by a sine centred at 0 V.
     - medium
     - Wrap the behavioural core with the kit's cap_cmim for Cs, Cp and the input coupling, with the threshold at the signal's mean. Not built, because the model belongs to the views part.
     - the Verilog-A model test of the views part
     - open (photank:review:veriloga_model)
   * - R9
     - After a change of specification and a new layout the sweep would still find the old extracted netlist and label its results as extracted.
     - medium
     - ``make extract-pa`` records the hashes of ``sizing.json`` and the GDS beside the extracted netlist (and refuses a netlist older than either), and the sweep uses it only while both still match, otherwise running the schematic and saying which file changed.
     - tests/test_sweep.py (test_changed_input_falls_back_to_the_schematic, with a changed ``sizing.json`` and a changed GDS)
     - fixed
   * - R10
     - In the oscillator the tank nodes reach vdd + A, so a varactor with its well at vtune = 0 V sees 1.72 to 2.1 V and the pair's off device about 1.6 V gate to drain, against the 1.5 V of the kit's model file, and signoff checks no device voltage.
     - medium
     - MIM-coupled varactors with a fixed bias, the tail current held inside an amplitude window, and the project's own peak-voltage check. ``photank.soa`` is built and runs on the PA's rf and pd benches and on the oscillator's osc, tune and startup benches. The varactors' drain and source sit on the coupled node and their gates on vg, so the gate never swings.
     - tests/test_soa.py; ``photank.soa`` in the rf bench (31 corners and 20 seeds) and the pd bench (11 corners), judged by ``make soa-pa``, and in the oscillator's osc, tune and startup benches (31 corners each), judged by ``make soa-vco``: at most 1.44 V in steady oscillation, 1.557 V during start-up (K1)
     - open for the oscillator's start-up (photank:soa:vco_lc)

Power-down and input stage
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 18 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - D1
     - A NOR-type first stage of the gate_p branch leaves one off pd header alone in its path: a 16 um header leaks 192 nA at ff, 1.32 V, 125 C.
     - medium
     - The pd state of the chain was changed so that the gate_p branch rests naturally (p1 low, gate_p high) and the forced stage is N1. Its footer, the one sleep device alone in its path, is kept as narrow as the device above it.
     - pd bench at the eleven 125 C corners
     - fixed
   * - D2
     - The predriver's power-down leakage exceeds its 0.3 uA share. Measured on an early schematic at ff_1v32_125c: 2.27 uA with the input held low, of which 0.40 uA in the output stage and the rest in the predriver stacks (largest: N2 0.52 uA, P1 0.44 uA, N1 0.30 uA); 1.87 uA after the headers were made 0.2 um long. On the final first sizing after extraction: 3.27 uA, because the lower taper (S6) made the predriver wider.
     - high
     - PMOS headers at L = 0.2 um, the lone footer of N1 narrow, the input-stage footers at twice the device width. The remaining excess comes from the predriver's width, which the sizing search must reduce.
     - pd bench, row powerdown_current
     - open
   * - D3
     - Sleep devices in series with the signal devices of every squaring stage slow the same edge again and again; at ss, 1.08 V, 125 C and at ss, 1.08 V, -40 C the chain stopped switching (gate_n below 0.6 V, MP on all period).
     - high
     - The sleep devices were made four times as wide as the device they stack with, the input stage and INV1 use NMOS footers instead of PMOS headers, and the taper was lowered to 2 (later 1.5, see S6). On the schematic at taper 2 both slow corners switched: 3.69 dBm at ss_1v08_125c and 3.90 dBm at ss_1v08_m40c.
     - rf bench at every corner
     - fixed
   * - D4
     - After pd rises while the PA runs, the floating drain keeps the output-stage leakage above 1 uA for about 1.6 us.
     - medium
     - A small PMOS MU (gate pdb) holds the drain at vdd in power-down, so MN and MF stand in series across the supply. The pd bench no longer simulates the entry into power-down, because a transient cannot reach the settled leakage (F1 of the plan's review). It takes the current from an operating point with pd high, where it prints drain_v and the output stage's current apart: after R and C extraction the drain sits at vdd and the output stage draws 0.41 uA at ff_1v32_125c.
     - pd bench, operating point with pd high (drain_v, stage_current_ua) at the eleven 125 C corners
     - fixed
   * - D8
     - The input stage's share of 0.05 uA is already used by a 4 um PMOS header (43 nA) and the pdb inverter (15 nA).
     - low
     - The input stage now has NMOS footers, which stack with the off input NMOS. Its share is still to be measured on its own.
     - pd bench
     - open
   * - S3
     - In power-down the oscillator's sine pulls rfb below vss and turns on the NMOS of the feedback transmission gate, so current flows from vdd_drv through MI0P and RF into the input. Measured at ff_1v32_125c: 4.0 uA with a 0.5 V drive against 1.87 uA with the input held low.
     - high
     - The pd clamp now acts on rfb through RF (2.5 kohm of rppd to a pd-gated NMOS), which holds rfb within 0.17 V of vss. The same case then drew 2.23 uA on the schematic, the rest being the static leakage of D2. The pd bench now starts the drive-on case from the operating point with pd high, drives the input with the oscillator's largest swing (0.7 V), steps at most 2 ps and averages the current over the last 5 whole periods of 16 ns, once the means of inb, gate_n and gate_p agree within 1 mV with those of the 5 periods before. After R and C extraction at ff_1v32_125c the drive-on case draws 3.62 uA against 3.27 uA in the operating point (inb settled to 0.011 mV), and at tt_1v32_125c 1.01 uA against 0.80 uA. The earlier figure of 4.27 uA came from a 20 ps step and two current windows.
     - pd bench, drive-on case at the eleven 125 C corners
     - open (0.35 uA of the difference remains at ff_1v32_125c)
   * - S4
     - In power-down the input node is held near vss while the oscillator keeps swinging it, so MI0P's gate-source voltage reaches vdd plus the amplitude. Measured at ff_1v32_125c with a 0.5 V drive: inb swings from -0.435 V to 0.436 V, so MI0P sees 1.76 V against the kit's 1.5 V.
     - high
     - Hold the input near mid-supply in power-down so that no input device sees more than 1.5 V. The split-bias front end does this (F2): its gates gn and gp switch to the mid-supply level through their bias resistors. After R and C extraction the pd bench's drive-on case gives at most 1.41 V across any terminal pair, at ss_1v32_125c (XMR1N gate to bulk, with sq pumped to 1.41 V), and 1.26 V at the 1.08 V corners (XMFN gate to drain).
     - ``photank.soa`` on the pd bench's drive-on case at the eleven 125 C corners (``make soa-pa``)
     - fixed
   * - C2
     - With pd high a low-resistance clamp would ground the coupling capacitor's far plate, so that the oscillator would see the whole coupling capacitor and jump in frequency when the PA wakes.
     - medium
     - The clamp acts through RF and RC (7.5 kohm in all), far above the coupling capacitor's reactance, and the zin bench measures both states. After R and C extraction cin_ff is 81.0 to 125.1 fF running and 82.9 to 90.2 fF powered down (after C extraction it was 83.5 to 145.5 fF and 86 to 91 fF). The grounded-plate jump is gone, but the running input stage's Miller capacitance still makes a step of up to 35.6 fF (ff_1v32_27c; 57 fF after C extraction), about 10 MHz on a 2.2 pF tank. The pd bench also runs with the drive on (S3).
     - zin bench, row input_capacitance, both pd states; pd bench third case
     - open (the 35.6 fF step remains)
   * - S5
     - The 5 kohm feedback resistor, multiplied by the input stage's gain, loads the input: 1.9 kohm at ff, 1.32 V, -40 C on the first sizing, and 0.7 kohm after the input stage grew (S6). After R and C extraction the running input resistance is 0.79 to 2.43 kohm (least at ff_1v32_m40c_capwcs) and 7.0 to 7.3 kohm powered down. No row of the PA limits this, but the oscillator's tank (about 300 ohm a side) loses about 30 % of its parallel resistance at 0.7 kohm.
     - medium
     - The oscillator's sizing must count the PA's input resistance with its capacitance; a larger RF needs a faster bias loop (S1).
     - zin bench prints rin_running_kohm and rin_powerdown_kohm
     - open

RF bench and the predriver's timing
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 18 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - S1
     - The plan's rf bench runs 12 periods and keeps the last 5, on the ground that the network settles within 0.4 ns. The self-biased input stage's bias loop needs about 10 periods at ss, 1.08 V, 125 C: with a 20 kohm feedback resistor the load voltage of the first and last kept periods differed by 8 to 65 %, and the measurement refused the record as not periodic.
     - high
     - The bench runs 24 periods and keeps the last 5, the feedback resistor is 5 kohm, and the measurement keeps refusing any record whose first and last kept periods differ by more than 2 %.
     - every rf run (periodicity check of photank.measure)
     - fixed
   * - S6
     - The plan lets a self-biased inverter square the oscillator's 0.3 V sine. Its small-signal gain at 2.4 GHz, driving an equal inverter and 10 fF, is only 0.90 at ss, 1.08 V, 125 C, 0.84 at tt, 1.08 V, -40 C and 0.37 at ss, 1.08 V, -40 C (1.43 at tt, 1.2 V, 27 C), because at 1.08 V its trip point lies near both thresholds. With the wiring of the first layout (41 fF on out0, 38 fF on out1) the chain stopped switching after extraction at all ten 1.08 V and ss, 1.2 V corners of the first full sign-off run.
     - high
     - The layout was redrawn with shorter input-stage wiring (out0 30 fF, out1 19 fF, drain 137 fF), the input stage is 1.5 times the size of the first squaring stage with the same ratio and so the same trip level, so that it slews into a lighter load, and the predriver taper is 1.5. After C extraction ss_1v08_m40c, ss_1v08_27c and ss_1v08_125c now give 3.72, 3.67 and 3.75 dBm; after R and C extraction they stop again (E1). Twice the size gave the same margin but 190 fF of input capacitance; the same size failed at ss_1v08_m40c and ss_1v08_27c. The cost is input capacitance (145.5 fF at ff_1v32_125c after extraction, against 150 fF), a low input resistance (0.7 kohm, see S5) and the input stage's bias current, which holds overall efficiency near 18 %. A stage that amplifies at the slow corner without class-A power is still to be found.
     - rf bench at every corner on the extracted netlist; zin bench
     - open
   * - S2
     - The squaring chain is DC-coupled to the self-biased input stage, so any difference between the input stage's trip point and INV1's shifts the duty cycle of sq. With a header on the input stage and a footer on INV1 the chain stuck at one rail at ss, 1.08 V, -40 C.
     - high
     - INV1 repeats the input stage (same devices, same footer), so both trip at the same level; a third squaring stage restores the edges before the split.
     - rf bench at ss_1v08_m40c and ss_1v08_125c
     - fixed

R and C extraction and the drawn path
-------------------------------------

The probes of E1 ran the rf bench at ss_1v08_125c, 24 periods from the operating point, on the netlist that signoff extracts from the first layout with C only and with R and C, and wrote v(xdut.NET) for the chain's nets. The duty cycle is the time above VDD/2 over periods 18 to 23. A group of nets was then shorted in the R and C netlist by setting its wire resistors to 1 mohm, one group at a time.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 18 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - E1
     - With wire resistance extracted, the chain stops at the slow, low-supply corners. After R and C extraction the rf runs at ss_1v08_m40c, ss_1v08_27c, ss_1v08_125c and its two MIM and poly crossings give no figure, because their records still change from period to period after 24 periods (by 2.3 to 95.6 % of the peak). Read without that check, ss_1v08_125c gives -4.3 dBm and 4.4 % overall efficiency, and tt_1v08_m40c, which passes the check, gives -0.7 dBm. The probes at ss_1v08_125c show why. The input stage and the first two squaring stages behave as with C alone (out0 0.24 to 0.96 V against 0.19 to 1.00 V), but the duty cycle of sq rises from 51 to 60 %, p1 is high 35 % of the period against 49 %, and gate_p falls only to 0.33 V (C alone: -0.04 V) and stays high 75 % of the period. MP therefore conducts briefly and weakly, and drain is above VDD/2 for 12 % of the period against 58 %. gate_n is almost unchanged. With the wire resistors of the sleep stacks' inner nets (n2s, p2s, n1s, p1s, i0s to i3s) shorted, the R and C netlist switches as with C alone (sq 52 %, gate_p down to -0.03 V, drain 68 %). Shorting the supplies' wiring (vss, vdd_drv, pd, pdb) recovers only part (gate_p down to 0.13 V), and shorting the chain's signal nets, the switch gates or the output path changes little or nothing. Between each stage's signal devices and its sleep devices the extracted wiring is 5.3 to 17.4 ohm (9.1 ohm on p1s, 7.3 ohm on p2s), and every slow edge of the chain passes through it. The chain had no margin at 1.08 V already (S6), so this resistance tips it.
     - high
     - Keep sleep devices out of the signal stages' edges: the front end and the restoring stages on a virtual supply and ground behind one shared header and footer, stacked sleep devices only on the final drivers, and each final driver's inner stack net drawn short and wide. This is now built; the slow 1.08 V corners still give no figure after R and C extraction, for the reason of E3.
     - rf bench at every corner on the R and C netlist
     - fixed (the rows stay open under E3)
   * - E2
     - A fault planted on a copy of the layout removed one of the 420 Via3 between the drain bus and the Cs strap, and every check passed, because signoff judges no current density and the project had no check of its own.
     - medium
     - The project's own check ``photank.pa.current_density`` reads the GDS, finds MP, MN, MF and Cs by their nets, and compares the contacts, vias and metal widths of the path from vdd through MP, drain, MN, foot and MF to vss, and from drain to Cs, with the maximum current densities of the SG13G2 process specification (section 2.15, 11 years at 105 C) at the peak current of 20 mA. The drain to Cs path has 420 Via3 against the 50 needed, so one via less stays within the limit and is rightly not a fault. It also checks Cp's path to the vss pin against a bound of 19.13 mA peak (the harmonics of an ideal square drain into the network), so one Via3 under Cp fails it (1 against 48 needed). The check finds that the MP strips leave the active area on 0.23 um of Metal2, rated for 0.60 mA, against 0.67 mA (margin 0.90), that the MN strips have a margin of 0.96, and that the vdd, drain, foot and vss buses sit exactly at their limit (10 um of Metal2 and Metal3 for 20 mA).
     - tests/test_current_density.py; ``make current-density-pa``
     - fixed; the vss bus that Cp's current shares with the switches' is listed (photank:layout:vss_bus_shared)

Front end, short chain and power-down of the changed plan
--------------------------------------------------------

The changed plan (a front end within 0.3 mW, a short chain, the front end and restoring stages on virtual rails, a mid-supply clamp of the input in power-down) was given to a fresh reviewer with the specification's limits alone. Rows G1 to G7 are its findings as they were recorded when the front end was built; that reviewer's own report is not kept, so its method (hand calculations and single-block ngspice decks at the named corners, with stand-in sizes for the chain) is stated as recorded, not as read here. Row E3 was found when the built design was first extracted with R and C, and rows E4 to E6 while the sizing search was built and the chain was closed after extraction. The figures of the built design come from runs of the project's benches on the schematic through ``photank.sim.run_bench`` unless the row says after R and C extraction.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 18 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - G1
     - An input stage whose current is mirrored from an rppd reference spreads its current with (VDD - Vgs) / R and the rppd corners, 2.4 times against the 1.67 times that the two front-end budgets allow. The reviewer's version drew 0.605 mW at ff_1v32_m40c_capbcs and stopped the chain at ss_1v08_125c_capwcs. The project's own version (a self-biased inverter with an rppd-mirrored NMOS tail and a 1 pF tail capacitor) drew 0.79 mW at ff_1v32_125c and stopped the chain at ss_1v08_m40c on the schematic.
     - high
     - The front end is the split-bias inverter instead; the mirrored stage is recorded as the rejected topology in the page on the front end of pa_vmcd.
     - rf bench at every corner; stage power bench (``photank stages pa``)
     - fixed
   * - G2
     - A tail current source in a 1.08 V inverter stack is left in triode at ss_1v08_m40c (14 mV across it), where the two gate voltages alone take 1.03 V.
     - high
     - No tail source in any stacked stage; the split-bias inverter has none.
     - rf bench at ss_1v08_m40c
     - fixed
   * - G3
     - The plan's 36.0 % budget adds only the front end to the study's output stage with an ideal square at sq, but the restoring stages cost 0.42 mW at ss_1v08_125c, which gives 34.3 %.
     - high
     - The budget is counted stage by stage from a run with one source per stage. At ss_1v08_125c on the schematic the front end draws 0.12 mW, the restoring stages 0.82 mW and the final drivers 1.94 mW.
     - ``photank stages pa``; row overall_efficiency
     - open (row overall_efficiency pending, attempt record 1)
   * - G4
     - The split-bias inverter sits near the 2 kohm input-resistance row (1.94 kohm at ff_1v32_m40c for the reviewer's sizes, from the devices' own Miller charge).
     - medium
     - The own row input_resistance (zin.rin_running_kohm, at least 2 kohm) is in the sign-off configuration. The built front end gives 3.0 to 4.7 kohm on the schematic.
     - zin bench, row input_resistance
     - see the row's figure after R and C extraction in signoff/pending
   * - G5
     - A shared header and footer sized for the front end's current alone drop 8.4 % of VDD across the restoring stages.
     - medium
     - The sizing takes the mean current of every stage on the virtual rails from its switched charge and sizes the header and footer for 2 % of VDD at that current.
     - rf bench at ss_1v08_125c
     - fixed
   * - G6
     - A resistive divider for the mid-supply clamp within the 0.05 uA share needs 26 Mohm of rppd, about 46000 um^2.
     - medium
     - A stack of long diode-connected devices (two PMOS over three NMOS, L = 10 um) gives 0.43 to 0.58 V at the 125 C corners and draws 68 nA at ff_1v32_125c (single-deck runs of the stack). In power-down the gate-bias resistors switch from the references to this level; its 200 fF capacitor keeps the drive off it.
     - pd bench, gn_v and gp_v in the operating point
     - fixed
   * - G7
     - The plan gives 8.6 nA/um for an off NMOS at ff, 1.32 V, 125 C; the kit gives 10.4 (PMOS 12.5, two NMOS in series 2.24). An NMOS at L = 0.2 um leaks more, 30 nA/um, and at 0.3 um 51 nA/um.
     - low
     - The device table's figures are used; NMOS sleep devices stay at the least length, PMOS headers at 0.2 um.
     - device table
     - fixed
   * - E3
     - After R and C extraction the split-bias front end no longer restores the chain at the 1.08 V slow corners. In the sign-off run of the first drawing the rf records of the five ss_1v08 corners, tt_1v08_m40c, tt_1v08_125c and ss_1v20_125c change from period to period by 2.2 to 33 % of the peak. Probed at ss_1v08_125c, the front end, r1 and r2 switch, but r2 is high 68 % of the period and never falls below 0.28 V, so gate_n and gate_p stay under 0.47 V and MP is on all period. The extracted netlist puts 22.1 fF of wiring on sq against about 38 fF of devices; 22 fF lumped on sq alone on the schematic gives -2.8 dBm at ss_1v08_m40c and -13.1 dBm at ss_1v08_125c, while the same on r1, r2, gn or gp costs under 0.3 dB each. The high time of sq grows from 54 to 59 % and the error grows through MR1 and MR2.
     - high
     - The references RBN and RBP went from 60 to 20 kohm, which raises the front end's rest current about 2.5 times (8.4 to 20.6 uA per replica at ss_1v08_125c), and the final drivers went from a taper of 4 to 3. After R and C extraction every corner now restores: 2.30 to 3.01 dBm at the ss_1v08 corners and at least 4.11 dBm elsewhere (sign-off run of this design). 20 kohm alone gave 0.9 to 1.7 dBm at the ss_1v08 corners, 15 kohm with a taper of 3 gave 2.9 to 3.2 dBm but 1.93 kohm of input resistance.
     - rf bench at every corner on the R and C netlist
     - open for output power at ss_1v08_125c, its crossings and ss_1v08_m40c (row output_power pending)
   * - E4
     - The switches MSN and MSP that join the gate-bias resistors to the replicas while the PA runs are nearly off, because their source sits near 0.55 V and the body effect lifts their threshold to about the gate drive. When the drive starts, gn's mean falls about 20 mV below its bias (the gate capacitance is not linear) and relaxes only through 40 kohm and the switch, about 7 ns, while gnb wanders 20 to 50 mV from bn. Run for 12 periods, the rf record at ss_1v08_125c on the schematic missed the 2 % periodicity test (2.03 %), and after extraction three mismatch seeds failed it even at 24 periods.
     - medium
     - With the references at 20 kohm the replica nodes are stiffer, and every corner of the schematic and of the R and C netlist passes at 12 periods (at most 1.67 % after extraction). Removing the switches moved gn and gp in power-down to 0.79 V and left the virtual ground unsettled; transmission gates settled worse after extraction (2.81 % at ss_1v08_125c at 12 periods). The switches stay.
     - rf bench at 12 periods at every corner and seed; pd bench (gn_v, gp_v)
     - fixed for the corners; see the mismatch rows in signoff/pending
   * - E5
     - The sizing model's edge factor follows the drive and the network. Fitted on the hand sizing at ss_1v08_125c and applied to other points of the search, it put the model 1.0 dB above the transient at R_L' = 25 ohm and 0.4 dB at 32 ohm, and a search point with sleep devices at 1.5 times and a footer for 1.5 % read 35.0 % in the model against 31.2 % in the transient.
     - high
     - The fit now also sizes the chosen point for other R_L' values at the design point and fits the slope of the edge factor and of the recovered switching share with R_L' on each side. The chain's candidate lists are narrowed to where the model was seen to hold, and the reasons stand beside the lists in the specification.
     - tests/test_model_against_transient.py (the same choice at 25 ohm and the searched sizing at three grid points that the fit does not run at); doc/pa_vmcd_sizing.md
     - fixed for R_L'; narrowed for the chain
   * - E6
     - No candidate of the search brings power-down current at ff_1v32_125c under 1 uA. Ranked by its largest shortfall, the search traded about 4 points of overall efficiency at ss_1v08_125c for a few tenths of a microampere and chose a point that gave 31.2 % in the transient.
     - medium
     - Power-down current is ranked after the other rows (``ranked_last`` in the specification's search table), and its row stays pending with its attempt record.
     - tests/test_search.py (rank with rows ranked last, both orders)
     - open (row powerdown_current pending)

Rows H1 to H3 come from a fresh review of the changed sizing plan (references at 20 kohm, final drivers at 3, the searched network, power-down current ranked last, 12 periods and 12 ns), which was given only the specification's limits and that plan. The reviewer chose its own stand-in sizes (replicas 1 and 2 um, switches 0.5 um, ideal virtual rails and mid level); the built switches MSN and MSP are 1 um wide.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 18 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - H1
     - With 20 kohm references the replica nodes sit at 0.709 V (bn) and 0.392 V (bp) at ss 1.08 V -40 C, which leaves MSN and MSP 0.37 and 0.39 V of gate drive: 920 and 444 Mohm (52 and 35 Mohm at 60 kohm). Leaving power-down, gn and gp start from the mid level (0.54 V); after 100 ns r1 swings only 0.93 to 1.16 V and does not switch, after 1 us gn is still 44 mV low. The rf bench cannot see it, because it starts from the running operating point. The built pa_vmcd fails to return from power-down at ss 1.08 V -40 C. After power-on with pd low the gate bias settles through MSN and MSP, which are nearly off at the cold and slow corners, so the PA does not switch at once there. At ss 1.08 V -40 C it fails to start for a long time, as it fails to return from power-down.
     - high
     - Transmission gates for MSN and MSP (a PMOS on pd beside MSN, an NMOS on pdb beside MSP): 19 to 27 kohm at both slow corners in the reviewer's decks, and r1 swings fully within 100 ns. Not built: with the bias path closed, the drift of gn through 40 kohm shows within 12 periods (after extraction 2.4 to 2.8 % at the slow 1.08 V corners in an earlier run with transmission gates), so the rf bench would need more periods and CI more time.
     - a wake-up bench from pd high with the drive on, at ss_1v08_m40c and ff_1v32_125c, holding full-swing switch gates and output power within 0.2 dB of the settled value at 50 ns
     - open (photank:review:wakeup)
   * - H2
     - Ranking power-down current after the other rows lets a point that fails the 1 uA limit beat one that meets it: a point whose other rows fall 4 % short and which draws 4 uA ranks ahead of one whose other rows fall 5 % short and which draws 0.95 uA.
     - high
     - Rank points that break a specification limit after those that keep it, for every row, before the shortfall against the targets. The search reads only the targets, not the limits.
     - tests/test_search.py (the case above, a listed miss)
     - open (photank:sizing:ranking)
   * - H3
     - While running, the gate-bias nets relax with (40 kohm + R_MSN) x about 155 fF: 7 ns at ff 1.32 V 125 C, 18 ns at tt 1.2 V 27 C, 118 ns at ss 1.08 V 125 C. A 5 ns run reports the front end's power low against an 800 ns run: 0.300 against 0.338 mW at tt 1.2 V 27 C and 0.195 against 0.236 mW at ss 1.08 V 125 C in the reviewer's decks, while the 2 % test on the output record passes because the restoring stages square the edge. In power-down MCN is 67 kohm at ss 1.08 V 125 C, so the drive-on case's 12 ns is under one time constant there.
     - medium
     - Run at least five time constants of the bias nets, or start from a settled state, and judge settling on the supply currents too. Not built, for the CI time it costs.
     - a comparison of the 12-period run with an 800 ns run at tt_1v20_27c and ss_1v08_125c, predriver power within 1 %
     - open (photank:review:bias_settling)

How F1 to F5 of the plan's review are covered:

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Finding
     - What the design does
     - Covered by
   * - F1
     - The pd bench takes the current from an operating point with pd high, starts the drive-on case from it and judges settling on the coupled gates gn and gp, the virtual rails and the switch gates.
     - pd bench at the eleven 125 C corners (``photank.measure pd``), tests/test_powerdown.py
   * - F2
     - In power-down the gate-bias resistors (40 kohm on each gate, far above the 440 ohm of each coupling capacitor) switch to the mid-supply level of G6, so gn and gp sit at 0.43 to 0.58 V and keep the oscillator's swing. After R and C extraction no terminal pair of the drive-on case exceeds 1.41 V (ss_1v32_125c).
     - pd bench (gn_v, gp_v); ``photank.soa`` on the pd bench's drive-on case (``make soa-pa``)
   * - F3
     - The stage power bench prints each group's power-down current apart, from a copy of the design with a source on each sleep device's supply pin.
     - ``photank stages pa`` (build/pa/stages.md)
   * - F4
     - The front end draws 0.12 mW at ss_1v08_125c and 0.21 mW at ff_1v32_125c on the schematic.
     - ``photank stages pa``; row photank:budget:front_end until every corner and the mismatch seeds are run
   * - F5
     - The own row input_resistance holds the running input to at least 2 kohm.
     - zin bench, row input_resistance

Oscillator
----------

vco_lc is sized and signed off on its schematic (``doc/vco_lc.md``). The figures below come from ``signoff run signoff/vco.toml`` on a snapshot of the working tree of the commit that built it, which the sign-off run inside ``.ci/run`` on a clean clone of commit b53c0e7 repeated with the same figures.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 18 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - C1
     - A directly cross-coupled pair has its gates on tank nodes that swing about vdd with the bulk at vss: at 1.2 V and 0.4 V amplitude the gate-bulk voltage is 1.6 V, above the 1.5 V limit, and at 1.32 V only 0.18 V of amplitude would be allowed.
     - high
     - Couple the gates through MIM capacitors and bias them through rppd (see D5 for where the bias must sit), count the coupling loss in the loop gain, and size the amplitude window against every terminal pair.
     - ``photank.soa`` on the osc, tune and startup benches at all 31 corners (``make soa-vco``): at most 1.438 V in steady oscillation, but 1.557 V during start-up, XM1 gate to drain at 25.5 ns at ff_1v32_m40c_capbcs (K1)
     - fixed in steady oscillation; open during start-up (photank:soa:vco_lc)
   * - D5
     - With the gates MIM-coupled (divider k) and biased at Vb, the peak gate-drain voltage is vdd + A (1 + k) - Vb and the peak gate-bulk voltage Vb + k A. Their sum does not depend on Vb, so both hold only for A at most 1.68 V / (1 + 2k) at 1.32 V (0.60 V at k = 0.9). A bias divided from vdd that is right at 1.32 V leaves the tail in triode at ss, 1.08 V, -40 C.
     - high
     - A bias of about 0.9 to 1.0 V nearly independent of supply and k of about 0.6 to 0.7, with the pair's gm raised to keep the loop gain.
     - ``photank.soa`` on the osc and tune benches; startup bench at ss_1v08_m40c (35.1 ns); vb is 0.89 V at tt_1v20_27c from the PTAT and CTAT reference
     - fixed
   * - D6
     - The rppd-and-diode tail reference spreads the tail current by 1.89 times over the corners, wider than the 1.5 to 1.6 times of the amplitude window.
     - medium
     - A supply-independent reference such as a beta multiplier with rppd, or amplitude control.
     - osc bench at all 31 corners with amplitude_v and soa_peak_v: a PTAT and CTAT reference gives 0.382 to 0.537 V (half the swing), so the stretch row misses at two corners
     - open (photank:stretch:vco_amplitude)
   * - C3
     - Every oscillator row is simulated with exactly 150 fF on each output, while the PA's input capacitance has only an upper limit. After R and C extraction of the first layout it is 81.0 to 125.1 fF running and 82.9 to 90.2 fF powered down, and on the schematic it reaches 154.2 fF at ff_1v32_m40c (``signoff sim signoff/pa.toml zin --corner ff_1v32_m40c --schematic``). The real chain therefore carries up to about 69 fF less per side than the benches assume and runs up to about 1.6 % higher in frequency on a 2.2 pF tank, and the load moves with the PA's corner and state.
     - high
     - The oscillator's tuning range must cover the real load as well as the specification's 150 fF, and a bench must run the oscillator into the extracted PA. Padding inside vco_lc to 150 fF was considered and rejected, because every vco row is specified at cload = 150 fF and padding would count the load twice (D7).
     - an own bench of vco_lc into the extracted pa_vmcd (not built); tune bench at cload = 150f at all 31 corners (met)
     - open (photank:vco:pa_load)
   * - D7
     - Padding each oscillator output to 150 fF inside vco_lc while the benches also add cload = 150 fF puts about 295 fF on each side and moves the frequency by about -3.3 %, far outside the frequency row's ±42 MHz.
     - high
     - No padding inside vco_lc; sign off at cload = 150 fF and cover the real load by tuning range.
     - osc and tune benches at cload = 150f; vco_lc holds no padding capacitor
     - fixed
   * - D9
     - The pair's gate and drain swing in antiphase, so the coupling divider must count the gate-drain capacitance about 2.1 times; an operating-point Cgg overstates the divider, the loop gain and the allowed amplitude.
     - low
     - Compute the divider with Cgs + (1 + 1/k) Cgd, or from a periodic run.
     - tests/test_vco_hand.py (test_coupling_divider_against_the_transient, a listed miss): the sizing counts Cgd (1 + 1/k) times and gives 0.636 at tt_1v20_27c, the transient's ratio of the fundamentals at gate and opposite output is 0.699
     - open (photank:vco:divider_check)

Third round of the plan's review
--------------------------------

Rows J1 to J5 are the findings of the review of the plan's third form (chain timing after extraction, a model fitted to the extracted netlist, a stacked virtual-ground footer, the oscillator's start-up). The failing cases are stated in the plan's review and are not repeated here. Most of the work they ask for belongs to the parts that follow, so the table says what covers each finding now.

.. list-table::
   :header-rows: 1
   :widths: 8 10 46 36

   * - Finding
     - Severity
     - What the design does now
     - Covered by
   * - J1
     - high
     - The rf bench solves with KLU. It now runs 18 periods instead of 12, because the design with stronger late edges settles more slowly after extraction, about 14 s of CPU a run on the extracted netlist against the 20 s budget. The oscillator's startup bench runs 160 ns at all 31 corners at a 5 ps step, about 18 s of CPU a run (10.5 CPU-minutes for the 31 runs with their post scripts).
     - the 2-core time of ``.ci/run`` on a clean clone, given with each landing
   * - J2
     - high
     - Not built. Power-down current and overall efficiency both stay pending with their attempt records.
     - rows powerdown_current and overall_efficiency (pending)
   * - J3
     - high
     - The startup bench now runs 160 ns at every corner and feeds the device-voltage check (K1). The precharge of the pair's gate bias is not built.
     - ``make soa-vco``; open (photank:soa:vco_lc)
   * - J4
     - high
     - Both late edges (gate_n's pull-up, gate_p's pull-down) are 1.3 times stronger together, and the PMOS of the stage that drives r2 at 0.835 times centres the common duty cycle. The rf bench prints each gate's levels, duty cycles and signed dead times, and the sizing sets the dead time's limits (-35 to 0 ps) from the measured trade in the page on the pa_vmcd sizing.
     - own rows gate_n_high, gate_p_high, gate_duty, gate_dead_time_rise and gate_dead_time_fall in ``signoff/pa.toml`` at every corner after R and C extraction; tests/test_gate_figures.py
   * - J5
     - medium
     - Not built. The model is still fitted to the schematic, and its tests hold it at grid points that the fit does not run at (K2).
     - tests/test_model_against_transient.py; open (photank:sizing:model_unfitted_points)

Repairs after the second review of the project
----------------------------------------------

Rows K1 to K7 are the cases that a second review of the built project found: a check that did not read the record where the fault sits, model checks that agreed by construction, breaks of the code that no test caught, a fault that survived sign-off, and a new user's first run. The figures of K1 come from ``signoff run signoff/vco.toml`` and ``make soa-vco`` on the working tree of the commit that made the repair, and those of K2 and K3 from ``pytest`` runs of the named tests on the same tree.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 18 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - K1
     - The device-voltage check read only the osc and tune runs, which start from a settled state. During start-up at ff_1v32_m40c_capbcs the pair device sees 1.557 V gate to drain at 25.5 ns (above 1.5 V from 22.3 to 35.8 ns), because its gate bias is still rising.
     - high
     - The startup bench runs 160 ns, writes every node and feeds ``photank.soa`` at all 31 corners through an own stretch row (startup_time_all_corners). The design's fix (J3) belongs to the oscillator's next issue.
     - ``make soa-vco``; tests/test_vco_startup_soa.py
     - open (photank:soa:vco_lc)
   * - K2
     - The model's tests held it at ss_1v08_125c, where the fit is made, so they agreed by construction (0.004 dB). At grid points the fit does not run at, the model misses by up to 0.245 dB, 2.21 points and 1.39 dB.
     - medium
     - The tests hold the model at tt_1v20_27c, ss_1v08_m40c, ff_1v32_m40c and at 25 ohm, and the fitted point is kept only as a check that the fit reproduces itself.
     - tests/test_model_against_transient.py (four strict xfails)
     - open (photank:sizing:model_unfitted_points)
   * - K3
     - The oscillator's hand frequency check took C with the offset fitted to the same osc run. Without it the hand value is 2.289 GHz against 2.4326 GHz.
     - medium
     - C comes from the sizing's modelled parts without the offset (a strict xfail), and a second case takes C from an AC run of the tank (992.6 fF, 2.526 GHz, 3.8 % apart). The growth check takes C and the loss from the AC run too.
     - tests/test_vco_hand.py
     - open (photank:sizing:vco_tank_capacitance)
   * - K4
     - Breaks of the code passed every test: power-down judged at the coldest temperature, nodes dropped from the pd settling test, four kinds of netlist difference, the current shares of the bus vias inverted and the pins dropped from the bus terminals, every sweep netlist compared with sign-off's layout rows, and the device-voltage limit at exactly 1.5 V.
     - medium
     - A case for each break, shown to fail against the break on a copy.
     - tests/test_search.py, test_powerdown.py, test_netlist_diff.py, test_current_density.py, test_sweep.py, test_soa.py
     - fixed
   * - K5
     - The stage power bench had no second method, and the stage on bn printed exactly 0 because it has no supply pin of its own.
     - low
     - At tt_1v20_27c the stages and the rest of vdd_drv (3.869 mW) are held within 5 % of the rf bench's predriver power (3.802 mW), and a stage without a supply pin is printed as not measured.
     - tests/test_stages.py
     - fixed
   * - K6
     - Of six faults drawn with a fixed seed and planted on copies, RGP1 doubled survived sign-off (input resistance 2.126 against 2.124 kohm). One Via3 under Cp was caught only on drain efficiency's 1-point margin, and MU's gate on pd was refused with the wrong net named.
     - medium
     - The sizing checks every rppd bias chain against its design value and the N and P sides against each other, the layout script names each output device's own gate net, and the current-density check judges Cp's path to vss. Two own faults plant the first two cases on every sign-off run.
     - tests/test_sizing.py, test_layout.py, test_current_density.py; faults bias_chain_doubled and pullup_gate_on_pd in ``signoff/pa.toml``
     - fixed; thin catches listed in the page on the checks of pa_vmcd
   * - K7
     - A new user found no install step, a sweep that failed every run without PDK_ROOT, a ci grid that exits 1 without a word, failure reasons that name a renamed folder, and a 100 MHz specification sized with factors fitted at 2.4 GHz.
     - low
     - The README has an install part, PDK_ROOT defaults to /opt/pdk, failure reasons name the final folder, and a specification outside 2.2 to 2.6 GHz is refused.
     - tests/test_cli.py, test_sweep.py, test_spec.py, test_vco_spec.py
     - fixed; the ci grid's pd settling is listed (photank:sweep:ci_grid_pd_settling)

Oscillator drive and mismatch at the slow hot corner
----------------------------------------------------

Row N1 is the case that the oscillator's own drive and the kit's mismatch showed on the built macro. Rows L1 to L8 come from a fresh review of the changed plan that followed it (the whole fixed tank capacitor from each output to vss, the PA's front end 1.4 times wider, the chain bench and eight mismatch seeds at ss_1v08_125c). The reviewer was given only the specification's limits, the changed plan and the netlists it named, and worked the cases with its own ngspice decks on the oscillator's schematic and the R and C extracted PA. Its figures below are as it reported them, except the common-mode resonances of the built oscillator in L1, which come from its AC deck run here on that netlist. The design that was then built differs from the reviewed plan in two ways: half of the fixed capacitor stays between the outputs (L1), and the front end keeps its width (L5, L7, L8). The figures of the built design come from the runs that each row names.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 18 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - N1
     - Driven by vco_lc, the PA gave -12.7 dBm at ss_1v08_125c_capwcs (second harmonic of outp 0.74 of its fundamental); mismatch seeds miss at ss_1v08_125c.
     - high
     - Half the fixed MIM to vss; mismatch open.
     - chain and mismatch rows
     - fixed; open
   * - L1
     - With the whole fixed capacitor to vss, the outputs' common mode resonates at 2.63 GHz (ss_1v08_125c_capwcs) and 2.77 GHz (tt_1v20_27c), on the tuning range, and the unequal loads (55 fF of PA input on outp, 150 fF on outn) excite it: the common mode reaches 0.21 of the differential swing at the carrier, and outp falls to 0.33 V at ss_1v08_125c_capwcs.
     - high
     - Place the common-mode resonance between the carrier and its second harmonic by keeping part of the fixed capacitor between the outputs, or load outn with a dummy equal to the PA's input. Half of it stays between the outputs: the reviewer's AC deck, run here on the built oscillator, gives the common-mode resonance at 3.20 GHz (ss_1v08_125c_capwcs) and 3.36 GHz (tt_1v20_27c), where the whole capacitor between the outputs gave 4.43 and 4.67 GHz.
     - tests/test_vco_hand.py (test_second_harmonic_at_an_output_loaded_by_the_pa_alone); chain rows in ``signoff/pa.toml``
     - fixed
   * - L2
     - Into the extracted PA the oscillator's amplitude at outp is 0.30 V at ss_1v08_125c_capwcs and 0.37 V at tt_1v20_27c, under the 0.4 V that the plan asks of the oscillator into the PA and its dummy, because the tail is sized into 150 fF alone and the sizing's amplitude factor reads high.
     - high
     - Size the tail with the PA's running input resistance and a measured amplitude factor, with an amplitude-regulated or corner-dependent tail, because the device voltages leave no room for a larger fixed one.
     - not built: no bench holds the oscillator's amplitude into the extracted PA
     - open (photank:vco:pa_load)
   * - L3
     - During start-up at ff_1v32_m40c_capbcs the pair's gate-drain voltage peaks at 1.612 V, against 1.552 V with the fixed capacitor between the outputs, because the larger swing adds to the gate bias that is still creeping up.
     - high
     - Precharge the pair's gate bias, as the plan says.
     - ``make soa-vco``
     - open (photank:soa:vco_lc)
   * - L4
     - The pair's drain-bulk voltage is 1.86 V in steady oscillation at ff_1v32_m40c_capbcs (1.71 V with the fixed capacitor between the outputs), and the device-voltage check judges only drain-source, gate-source, gate-drain and gate-bulk.
     - medium
     - Take the junctions' rating from the kit's documents and judge drain-bulk and source-bulk against it, or change the topology if 1.5 V applies to them.
     - not built
     - open (photank:soa:junctions)
   * - L5
     - With the wider front end, the reviewer's own seed 4 at ss_1v08_125c gives 2.79 dBm; the restoring stages move the duty cycle more than the front end does (sq 55.8 % against 53.4 % without mismatch, r2 57.0 % against 49.6 %).
     - medium
     - Size the restoring stages for mismatch too, or close the slow duty-cycle loop on r2.
     - mismatch rows in ``signoff/pa.toml``
     - open (photank:mc:slow_corner)
   * - L6
     - Two chain runs of 320 ns take 26 and 31 CPU minutes on a loaded machine, which does not fit the 60 minutes of CI on 2 cores.
     - medium
     - Shorten the chain run; output power has settled by 160 ns. The chain bench now starts the oscillator with its bias up and runs 200 ns at ss_1v08_125c_capwcs and 100 ns at tt_1v20_27c, at a 5 ps step.
     - the 2-core time of ``.ci/run`` on a clean clone
     - fixed
   * - L7
     - With the wider front end the small-signal input resistance at the operating point is 1.72 kohm at ff_1v32_m40c and under 2 kohm at 16 of 31 corners.
     - low
     - Name the bench and drive in the row.
     - input_resistance row in ``signoff/pa.toml``
     - not built (the front end keeps its width)
   * - L8
     - The changed plan says that the replica bias is unchanged, but with the wider front end MBN and MBP grow 1.42 and 1.41 times with it.
     - low
     - Correct the text or the netlist.
     - tests/test_sizing.py
     - not built (the front end keeps its width)
