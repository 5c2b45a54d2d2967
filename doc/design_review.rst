Design review
=============

The plan of the stage was reviewed before design work started, a second reading of the plan and the specification added two cases, a review of the network solve added four more when DAYSA came to choose R, a review of the layout plan, the own rule check and the GBW choice added eight, and an audit of the test suite added twelve. Each finding is listed with the test or run that covers it. Where the part is not built yet, the entry names the open item in signoff/pending that stands until it is.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A constant-gm bias without start-up stays off after EN rises. A settle time taken against the run's own end value then reads near 0 us and passes.
     - high
     - The enable testbench takes its reference from a separate EN-high operating point of OUT and of the supply current, and fails when the run ends away from it. A planted fault removes the start-up branch.
     - ota.test on the OTA schematic: ota-start-tt, ota-start-slow-cold and ota-start-fast-hot run EN up from the EN-low state and judge the end against a separate EN-high operating point; ota-start-caught-tt and ota-start-caught-slow-cold apply a deliberate-bug patch that leaves out the start-up kick, and the same judgement then reports the supply current ending near zero; ota-start-quiet-* show the start-up branch (kick and leak) carries under 1 nA once the bias runs. benches/enable.sp on the stage at every corner in the sign-off run takes its reference from an .op with EN high and is void when OUT ends more than 1% off it or the supply current below half of it: 5.49, 6.43 and 4.15 µs at tt, slow_cold and fast_hot on the schematic, in the sign-off run at commit 8eb9b67. The fault no_startup (tests/faults/no_startup.patch leaves the whole start-up branch out) was caught there by spec:enable_settle, with the run void at all three corners. Since the stage is laid out, the sign-off runs the testbench on the extracted stage, whose run at slow_cold is void without the fault (see S1), so no_startup stands open in signoff/pending (lpngd:faults:no_startup). enable.test holds the settle measure to hand-made waveforms: a late bump to 1.0101 and 0.9899 of the reference sets the settle time and one to 1.0099 does not, the later of two excursions decides in both orders of size, and OUT ending 1.01% off, a supply current ending at 49% and a stage that stays at zero each void the run, while 0.99% and 51% do not.
   * - DR2
     - Sized as a network alone, the reference crosses at 94.5 kHz instead of 112.5 kHz, because the amplifier adds its own delay.
     - high
     - DAYSA solves the network for the whole stage. The network's DC delay is the target minus τamp, and the crossing is where the group delay of the whole stage, the amplifier's pole included, is zero. A target out of reach is refused and nothing is written.
     - network.test: closed-stage-root, closed-amplifier-lowers (112.5 kHz to 94.5 kHz), solve-meets-target, predicted-within-limit. target.test: refusals 1% past the highest and lowest reach with acceptances 1% inside, a missing key, a garbled number, a missing file. ota.test: ota-tau-amp-tt holds τamp to the closed-loop group delay of the OTA schematic at 10 kHz (88.2 ns predicted, 86.1 ns in ngspice). Once the OTA is sized, the network is solved again with that OTA's GBW and input capacitance. stage.test on the stage schematic: stage-accept-tt (at tt, −1.035 µs and 82.7 kHz predicted against −1.037 µs and 82.95 kHz, GBW 3.50 against 3.43 MHz, supply 28.5 against 28.3 µA), stage-hand-* (the delay at 10 kHz worked by hand from R, R1, C at the code found and τamp, within 0.7% at every corner).
   * - DR3
     - Fast passives trimmed at 27 °C need more C than the planned range, so the code pins at its end and the delay at 125 °C has almost no margin.
     - high
     - Four trim bits, with the range planned from the capacitance needed at every pairing of the resistor and capacitor corners, τamp and NGD parasitics included, and 10% guard beyond each end.
     - network.test: trim-code for all nine pairings (codes 1 to 14), trim-code-sense, trim-range-guard. The ac testbench prints trim_code. stage.test: stage-code-* find the predicted code at tt, slow_cold and fast_hot (6, 2 and 12), and stage-measured-* hold gd_10k inside its window at every corner (−0.997, −1.146 and −0.759 µs). The sign-off run measures gd_10k on the extracted stage at every corner, at worst −0.766 µs at fast_hot (doc/extraction.md).
   * - DR4
     - With R1 open or CC shorted, the crossing, unity-gain and phase-margin measures fail and void the run, which is not a catch.
     - medium
     - Those measures and the trim search go into the testbench's may_fail, so gain_1k and lg_1k still fail by value.
     - The ac testbench lists the crossing in its may_fail and prints f_cross_khz only where the crossing is found. Its trim search reads the delay at 1 kHz from the phase of each run and holds no measure that can fail. stage.test: the search-* cases run the testbench on a stand-in that never crosses zero, and trim_code, gd_1k_trim_us and gd_1k_us are still printed. benches/loop.sp lists the unity crossing and the phase margin in its may_fail and prints them only where the loop reaches unity. loop.test: loop-below-unity runs it on a stand-in whose loop never reaches unity, and lg_1k_db is still printed, within 0.05 dB of the loop worked by hand. The faults r1_strap_lvs and r1_strap_gain leave the strap from R1 to the return switch out of the network's layout script, and cc_short_lvs and cc_short_loop pin CC's top-plate landing to OUT as well as Z in the OTA's script. In the sign-off run on the extracted stage, lvs catches both patches with the nets that differ. gain_1k and loop_gain are caught too, but not by value: with R1 open or CC shorted the running check finds OUT away from VDD/2 (3.195 V and 0.807 V at tt), so every run of the ac and loop testbenches is voided and the row gets no value, which the sign-off counts as a catch. c_halved, which now halves C in the layout parameters as well as in the netlist, moves gd_target to −0.817 µs.
   * - DR5
     - In power-down with IN held at VDD/2, R and R1 still draw 4.1 uA from IN.
     - medium
     - An EN-gated NMOS in series with R1 at VSS, its on-resistance under 1% of R1 at the worst corner and counted in R1.
     - The switch is in lpngd_net and in its layout, matched by LVS in the sign-off run. kit.test: nmos-on at tt, slow_cold, fast_hot and the slow process at 125 °C. The supply testbench adds the size of the current into IN to that into VDD with EN low. stage.test: supply-counts-in holds that sum on a stand-in with IN sinking and with IN sourcing (2 µA and 3 µA). The sign-off run measures idd_off_ua on the extracted stage at every corner, at most 0.0025 µA at fast_hot. The enable testbench runs 40 µs past the EN edge, and at slow_cold, where the network settles last after R1 reconnects, the stage's schematic settles in 6.43 µs in the sign-off run at commit 8eb9b67. On the extracted stage that corner's run is void (see S1). stage.test: stage-settle-* hold the settle time to τp·ln(100·(1 − α)/α) worked by hand from R, R1 and C at the code found, within 2.4% at every corner.
   * - DR6
     - The divider current flows through the second-stage load, so a load sized without it starves the output stage at slow_cold.
     - medium
     - The load is sized as the NMOS current plus VOUT/(Rf+Rg) at slow_cold.
     - DAYSA sizes the load that way (daysa/ota.tcl). ota_size.test: ota-load-slow-cold checks the load against the NMOS current plus the divider current at slow_cold, at least 6 uA in the NMOS and gm6 at its need there. ota.test: the supply prediction against ngspice at every corner and the phase-margin estimate at tt. loop.test: loop-stage-slow-cold runs the loop testbench on the stage at slow_cold, 62.3 dB at 1 kHz, a crossing at 1.30 MHz and 65.0° of phase margin, within 3 dB, 15% and 10° of the prediction.
   * - DR7
     - A trim search written with alterparam and reset runs at the corner's temperature and picks the wrong code.
     - medium
     - The code is set with alter on the TRIM sources and never with reset, and the testbench prints the 27 °C delay at the chosen code.
     - The ac testbench searches at 27 °C with option temp, sets the code with alter on the TRIM sources, never calls reset, and then returns to tj. stage.test: stage-trim-* hold gd_1k_trim_us to a separate run at 27 °C at the code found, within 0.2% at every corner, with neither neighbouring code nearer the target. search-temperature runs the testbench at slow_cold on a stand-in whose resistor has a temperature coefficient, and finds the running check's two operating points at 27 °C and −40 °C, then 16 analyses at 27 °C and the last at −40 °C. search-nearest-below, search-nearest-above and search-tie hold the nearest code and the lower code on a tie.
   * - DR8
     - A 0.5 um rhigh sized from the sheet value simulates 19% high.
     - low
     - Resistor units are sized from the kit model, width loss and head resistance included.
     - kit.test: rhigh-unit-reference, rhigh-narrow (147 squares at 0.5 um near 238 kOhm), rhigh-corners. gain.test: the rppd units of the gain resistors at typ, bcs and wcs, at −40 °C and 125 °C, and the built divider's gain, against ngspice.
   * - DR9
     - The output rise after EN budgeted as tail current over CC is too short by half.
     - low
     - The rise is budgeted as (I7 − VOUT/(Rf+Rg))/(CL+CC).
     - The sizing report gives the rise rate and the rise time after EN at each corner. ota_size.test: ota-rise-hand works the rate by hand. ota.test: ota-rise-bound-* show OUT reaching 90% after EN within that time at every corner, and ota-slew-* hold the slew, the lesser of It/CC and that rate, to ngspice within 35%. The enable testbench prints startup_us, the last time the stage's supply current lies outside 1% of its EN-high value, for the stretch row startup: 1.66, 2.02 and 1.31 µs at tt, slow_cold and fast_hot on the schematic in the sign-off run at commit 8eb9b67. On the extracted stage it is not measured at slow_cold (see S1).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - ID
     - Failing case
     - Fix
     - Covered by
   * - R2.1
     - The port table of the plan has three TRIM bits for a four-bit trim. A view that follows it leaves the largest group without a pin, and C then reaches only about 1.17 of its target.
     - The stage carries TRIM0 to TRIM3. TRIM3 switches the largest group, and a high bit connects its group.
     - target.test: netlist-form checks the ports of lpngd_net. The symbol, LEF and model carry the rule in their open items (daysa:handover:symbol, daysa:handover:lef, daysa:handover:model).
   * - R2.2
     - The switched plate of an off trim group floats. After a long hold, leakage takes it to VSS, and a falling input then drives it below VSS, where the switch conducts and draws charge from NGD.
     - A PMOS switch on each group, driven by the group's own bit, ties the switched plate to IN while the bit is low.
     - plate.test: plate-tie holds IN at 2.4 V with the plates started at VSS, then lets IN fall to 0.9 V. The plate returns to IN and stays above −0.3 V. plate-tie-caught applies a deliberate-bug patch that leaves the ties out, and the same measure then fails (plate at 0 V, lowest −0.54 V). The large falling input after a long hold is also a rule of the advance testbench (lpngd:spec:advance_tone).

Review of the R choice
----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3.1
     - −0.5 µs at 55 kHz fits the gain, C and trim limits at 200 kOhm, but its R1 of 741 kOhm needs 17 rhigh units against the 16 that the layout draws, so it is refused while 190 kOhm sizes. −0.5 µs at 52 kHz passes the gain, C and trim limits from 180 to 500 kOhm and fits at no R.
     - high
     - The largest R1 that 16 units draw (709.7 kOhm, the return switch included) is a limit of its own. The gain runs from the greater of 1.25 and 1 + R/R1max to 5, in the scan, the reach and the refusals.
     - reach.test: r1-max-units (16 units at the largest R1, 17 at 1% more), r1-max-alpha, r1-limit-chosen-sized (−0.5 µs at 57.5 kHz sized at 190 kOhm without r_kohm, refused at 200 kOhm naming the units), r1-nowhere (refused at every R, naming the units). r1-limit-chosen, the same case at 55 kHz, is a listed miss (daysa:miss:r1-limit-chosen): once the network is solved with the sized OTA it sizes at 180 kOhm.
   * - R3.2
     - −0.1 µs at 130 kHz at 200 kOhm is refused with a reach of 232.3 to 217.7 kHz, though gain 1.3 gives C = 3.96 pF and a crossing of 130 kHz. −0.2 µs at 250 kHz at 200 kOhm and −0.3 µs at 130 kHz at 330 kOhm fail the same way, because C and the crossing are not monotonic in α and the scan stopped at its first edge. At gain 5 the constant-τamp form reads 227 kHz where a one-pole amplifier crosses at 252 kHz.
     - high
     - The solve scans the whole α range on 400 points, bisects every edge between buildable and not, bisects every α at which the stage crosses at the target, and takes the lowest gain of those. The crossing is the zero of the whole stage's group delay. The reach is the least and greatest crossing found.
     - reach.test: split-sized (−0.1 µs at 150 kHz at 200 kOhm, two buildable ranges of gain, sized at gain 1.32 and 3.48 pF), turn-250, split-330 (320, 330 and 340 kOhm), two-roots-lowest-gain, roots-both-orders, reach-order (no reach printed low above high over 135 targets), reach-middle. split-shallow is a listed miss (daysa:miss:split-shallow): with the sized OTA, −0.1 µs at 130 kHz lies below the reach at 200 kOhm, which starts at 141.7 kHz. cross.test: cross-gain-five (252.1 kHz predicted against 252.1 kHz in ngspice with a one-pole amplifier), cross-constant-delay-misses (227.4 kHz, over 5% off), cross-gain-two.
   * - R3.3
     - −0.1 µs at 130 kHz at 100 kOhm is refused because the trim search computed the crossing at code 0 of the bcs pairing, a code it never chooses.
     - medium
     - The trim search reads the delay at 1 kHz alone. The crossing is computed, and a stage without negative delay at DC refused, only at the code chosen for each pairing.
     - reach.test: unchosen-code-sized (−0.1 µs at 300 kHz at 100 kOhm, code 0 at bcs has no crossing, the target sizes at code 9), chosen-code-without-crossing. unchosen-code is a listed miss (daysa:miss:unchosen-code): with the sized OTA, −0.1 µs at 130 kHz lies below the reach at 100 kOhm, which starts at 131.1 kHz.
   * - R3.4
     - No real target fits below 50 kOhm and not at 50 kOhm, so a test of the lower end of the R range has no honest input.
     - low
     - The lower end is tested on the choosing procedure with a fit test that the test supplies.
     - reach.test: choose-lower-end, choose-below-range, choose-upper-end, with choose-above, choose-below, choose-nearer-below, choose-nearer-above and choose-tie for the nearest-value rule.

Review of the layout, the own rule check and the GBW choice
-----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4.1
     - LVS of lpngd_ota with the pair in a VDD well puts five bulks on the wrong net, and moving the schematic to such a layout halves the bias and the GBW.
     - high
     - Every well is tied to the bulk net of its devices: the pair's well to TAIL with dummies wholly on TAIL, MP2 in a well of its own on RS, the rest on VDD.
     - The OTA schematic has the pair on TAIL and MP2 on RS (ota.test: ota-netlist-form). layout/lpngd_ota.tcl draws the pair in an n-well with a closed n+ tap ring on TAIL, MP2 in one on RS and the other PMOS devices in one on VDD, and the lvs check of the sign-off run matches lpngd_ota against its schematic with device sizes and bulks (39 devices and 6 ports). ota_layout.test: ota-layout-extracted-gbw and ota-layout-extracted-phase hold the extracted OTA's GBW (3.317 MHz) within 10% of the schematic's (3.337 MHz) and 15% of the prediction (3.498 MHz), and its phase margin within 5° of the schematic's.
   * - R4.2
     - The project's LU.b rule measures an N+ area's farthest point from a tie and the kit's nearest, so a test that expects both to agree on an area 19.5 to 24.5 µm away fails by construction.
     - medium
     - The project's rule measures the farthest point. The two are compared only on areas wholly within or wholly beyond 20 µm, with N+ and tie derived as the kit derives them and an absent layer read as empty.
     - rules/check.py, which `make rules` and CI run on every GDS of the build. rules.test: rules-lu-inside and rules-lu-outside (farthest point 19.9 µm passes, 20.1 µm fails although the nearest point lies at 19.1 µm), rules-lu-no-tie, rules-two-ties-* and rules-two-areas-* in both orders. rules-kit-agrees runs the latch-up and Metal1 tables of the kit's KLayout deck on an N+ area wholly beyond 20 µm, a 0.21 µm Metal1 space and the two clean cases, and fails where the deck and the check disagree. rules-kit-straddle shows the deck passing the area that straddles 20 µm, which only the check flags. rules-built-cells finds lpngd_net and lpngd_gain clean, lpngd_gain with no N+ area and no NWell or TopMetal2 layer.
   * - R4.3
     - −0.6 µs at 220 kHz with gbw_mhz 8 meets only the 60 µA refusal, at 59.7 µA predicted at fast_hot and 59.5° of phase margin.
     - medium
     - A given GBW is held to the same bound as a raised one and refused past it with the figure.
     - gbw.test: gbw-given-past refuses −0.6 µs at 220 kHz with gbw_mhz 8 with the figures that pass the bound (in a run of `daysa size`, 62.69 µA at fast_hot, above the 60 µA limit as well on the landed OTA, and 59.47° of phase margin at fast_hot). gbw-given sizes the same target with gbw_mhz 5, and gbw-key-range and gbw-key-garbled read 1 and 10 and refuse 0.99, 10.01, a garbled, a hexadecimal and a repeated gbw_mhz.
   * - R4.4
     - A bound stated as a fixed 7 to 9 MHz of GBW is wrong at the reference gain, where 5 MHz already predicts 54.4 µA at fast_hot.
     - low
     - The bound is a current (45 µA at fast_hot) and a phase margin, so its GBW follows the gain.
     - gbw.test: gbw-step-supply-below and -above (44.99 and 45.01 µA at fast_hot), gbw-step-phase-above and -below (60.01° and 59.99°), gbw-step-supply-first and gbw-step-phase-first (the two bounds passed at different steps, in both orders) and gbw-step-end, on the stepping procedure with figures that the tests give. gbw-raised-* size −1.2 µs at 140 kHz at 4.0 MHz and −0.6 µs at 220 kHz at 5.0 MHz, gbw-accept-* hold both to ngspice within 15%, and gbw-past and gbw-unbounded refuse −0.6 µs at 260 kHz and −1.5 µs at 200 kHz. The reference sizes at the default 3.5 MHz (gbw-reference-default), where it predicts 44.26 µA at fast_hot.
   * - S1
     - VDD ramping from 0 in 10 µs with EN tied high sets the start-up latch before the bias runs, and OUT stays at 0 V.
     - high
     - The start-up has no memory. A leak from VBP, gated by VNC, charges KICK while the core carries no current, and a copy of the NMOS bias current discharges it, so with EN high the zero-current state is no DC solution.
     - benches/enable.sp ramps VDD from 0 in 10 µs with EN tied to it and IN at half of it, at every corner, held by the project's row enable_ramp to 10 µs: 2.95, 3.68 and 1.97 µs after the ramp at tt, slow_cold and fast_hot on the schematic in the sign-off run at commit 8eb9b67. On the extracted stage the run at slow_cold is void: a 300 µs run of the ramp alone shows OUT at 1.3 V only 105 µs after the ramp, with the start-up node KICK (39.9 fF of extracted wiring) at 0.56 V 30 µs after it, so enable_ramp and enable_settle stand open in signoff/pending with those figures. startup.test: startup-ramp-* run ramps of 1, 10 and 100 µs and EN low for 100 ns, 1 µs and 20 ns at every corner (at most 5.96 µs after a ramp and 4.79 µs after EN returns), and startup-nodeset-* start the .op from a .nodeset of the dead bias and land within 0.1% of the running supply current and OUT at every corner. ota.test: ota-start-quiet-* hold the kick and the leak under 1 nA once the bias runs (0.02 nA at fast_hot), and ota-start-caught-* leave the kick out and see the bias stay off. The fault no_startup leaves the whole start-up out. It was caught by spec:enable_settle on the schematic, and it stands open on the extracted stage (see DR1).
   * - S2
     - In slow_cold mismatch sample 133 of seed 20261225 the trim search's .op converges to the dead bias, and the run signs gd_10k −1.644 µs and f_cross 50.6 kHz without an error.
     - high
     - Every testbench checks at 27 °C and at the corner that OUT lies within 10% of VDD/2 and the supply current is at least 11 µA, between the dead bias and the running stage's lowest over mismatch. Otherwise no trim code is chosen, nothing is measured and a failing measure voids the run.
     - benches/running.inc, included by every testbench of the stage. running.test: OUT at 1 ± 0.099 of VDD/2 is measured and 1 ± 0.101 refused on both sides, a supply of 11.1 µA measured and 10.9 µA refused, a stand-in failing only at 27 °C and one failing only at −40 °C refused, an .op that cannot be solved, one solved at 27 °C only, an undriven OUT and an infinite OUT or supply refused, and a dead stand-in on the ac testbench prints no trim code. startup.test: startup-sample-133 reruns that sample with `signoff sim ... --seed 20261225` and accepts it only running or void (in its run it is running), and startup-judge-cases hold that judgement to hand-written logs.
   * - S3
     - Over 300 mismatch samples at tt the supply current spreads from 16.5 to 36.5 µA, σ 15% of the mean.
     - medium
     - The NMOS bias mirror is lengthened until the predicted spread is at most 3.5%, and the bias runs at 2 µA a branch. DAYSA predicts σ from Pelgrom coefficients that it measures on the kit's mismatch model.
     - The project's row idd_match holds σ/mean of the supply current over the sign-off's 30 samples to at most 5% (2.81% on the schematic at commit 8eb9b67, 3.01% on the extracted stage). tables.test: tables-mismatch-kit holds the measured coefficients (7.40 and 4.76 mV·µm) within 15% of the kit's parameters worked by hand. ota_size.test: spread-falls, spread-shortest-length (a target 0.1% above and below the prediction at L = 8 µm), spread-unmet, spread-missing-coefficient. startup.test: startup-spread-predicted holds the predicted 3.14% within a factor of 1.5 of a 30-sample run (2.81%). `signoff sim signoff/lpngd.toml supply --corner tt --samples 300 --schematic` gives σ/mean 3.15% over 300 samples, with the supply current from 25.7 to 30.4 µA. The GBW bound that keeps 25% below the 60 µA limit comes with the issue of the GBW chosen per target.
   * - S4
     - idd_powerdown at tt prints 1.5e-5 µA, which the sign-off takes for a figure without its unit prefix and does not judge.
     - low
     - The supply testbench lists idd_off_ua in as_printed.
     - signoff/lpngd.toml. The sign-off run judges idd_off_ua at tt against the 1 µA limit (5.5e-6 µA on the extracted stage).

Audit of the test suite
-----------------------

The audit applied small wrong changes to copies of DAYSA and ran `make test` on each. The wrong changes that passed are kept as deliberate-bug patches in tests/faults/audit/, and `make audit` runs the whole suite on a copy with each of them, where every one must fail it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The slow_cold and fast_hot columns of the report's corner table, or of its Predicted OTA table, swapped.
     - medium
     - The report's tables are read by their column names and held to the testbenches at each corner.
     - stage.test: stage-report-corners (trim code equal, gd_10k within 3%). ota.test: ota-report-supply (supply current within 3%). ota-report-table-faults refuses a missing report, section, table, header, row or column, a row wider than its header and a cell that is no number. Patches corner_columns_swapped and ota_columns_swapped.
   * - T2
     - The untrimmed figures computed at the trimmed code (fast_hot reads −0.757 µs at 10 kHz instead of −0.526 µs).
     - medium
     - The untrimmed figures are held to ngspice at the typical code and the corner's temperature.
     - stage.test: stage-untrimmed-slow-cold and stage-untrimmed-fast-hot hold the design's and the report's untrimmed delay at 10 kHz and crossing within 3% (−1.527 against −1.529 µs, −0.526 against −0.528 µs). Patch untrimmed_at_trimmed_code.
   * - T3
     - The predicted rise after EN doubled. ota-rise-bound only holds the measured 0.140 µs under the predicted 0.617 µs.
     - low
     - The rise time is worked by hand as VOUT over the rise rate.
     - ota_size.test: ota-rise-hand (0.6172 µs by hand and predicted). Patch rise_doubled.
   * - T4
     - A trim code at the top end of the range accepted.
     - medium
     - None needed in DAYSA. The refusal gets its cases at both ends.
     - network.test: accept-code-ends (0 and 15 refused, 1 and 14 accepted) and accept-code-end-message. Patch code_top_accepted.
   * - T5
     - The 15% miss limit of the prediction doubled.
     - medium
     - None needed in DAYSA. The limit gets its cases on both sides.
     - network.test: accept-miss-delay and accept-miss-cross (14.9% off accepted and 15.1% off refused, above and below), accept-miss-message. Patch miss_limit_doubled.
   * - T6
     - The C of a mixed corner pairing taken at the resistor corner (six of the nine codes change). Only the three corners of the specification were held to ngspice.
     - medium
     - The trim search runs in ngspice at the six mixed pairings.
     - stage.test: stage-pairing-* (bcs,wcs 9, wcs,bcs 4, typ,bcs 7, typ,wcs 4, bcs,typ 10, wcs,typ 3, each found by ngspice). Patch mixed_pairing_cap_at_res.
   * - T7
     - With bcs resistors and wcs capacitors DAYSA predicted code 8 where the trim search finds 9, because CC of the OTA follows the capacitor corner while the prediction took τamp of the bcs corner, with bcs capacitors.
     - medium
     - Each pairing's τamp is that of its resistor corner scaled to CC at the pairing's capacitor corner. The committed netlists do not change.
     - stage.test: stage-pairing-bcs-wcs.
   * - T8
     - The tail current or one bias branch left out of the predicted supply current passes, because ota-accept-* allow 15%.
     - medium
     - The predicted supply current is held to ngspice within 3% at every corner.
     - ota.test: ota-supply-* (28.5 against 28.3 µA, 19.8 against 19.6 µA, 44.3 against 44.4 µA). Patches tail_left_out and bias_branch_left_out.
   * - T9
     - Five tests pass on any error (search-missing-cell, search-garbled-target, sim-garbled, sim-missing-figure, closed-stage-none), and cross-constant-delay-misses tests a formula of its own.
     - medium
     - Each checks the error it expects. The constant-delay crossing is bisected on DAYSA's gd_network, and the test also holds cross_stage within 5% of ngspice.
     - stage.test, kit.test, network.test and cross.test under the same names.
   * - T10
     - The runner counts a listed miss that fails with an error, or on a missing file, as a miss.
     - medium
     - A listed miss counts only where its own result differs from the one it expects. An error in it, or a listed name that no test holds, fails the suite. The listed tests catch a refusal and show it as their result.
     - runner.test: runner-listed-miss, runner-listed-error, runner-listed-missing-file, runner-listed-unknown, runner-listed-beside-error.
   * - T11
     - A trim step whose unit lands exactly on the cap_cmim side limit of 30.00 µm is refused, because the side is snapped and then raised by one grid step, which leaves 30.000000000000004.
     - low
     - The side is raised before it is snapped.
     - network.test: cmim-side-limits (1.99 and 30.01 µm refused, 2.00 and 30.00 µm drawn), array-limit (30.00 pF accepted, 30.01 pF refused).
   * - T12
     - `signoff run signoff/lpngd.toml -D target=NAME` ran LVS and every testbench on the reference's committed netlists, not on the target's.
     - medium
     - The sign-off reads the schematic from build/NAME/cells/. The README says what each check judges on another target.
     - A run with -D target=sensor7: lvs passes, and the spec check simulates sensor7 (f_cross 59.6 kHz at slow_cold). The trim search of the testbenches still aims at −1 µs, so the delay rows judge another target as if trimmed for −1 µs. That is stated in the README and stays open.

