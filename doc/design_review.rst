Design review
=============

The plan of the stage was reviewed before design work started. A second reading of the plan and the specification added two cases, a review of the network solve added four more when DAYSA came to choose R, a review of the layout plan, the own rule check and the GBW choice added eight, an audit of the test suite added twelve, a review of the start-up, the time advance and the hand-over plan added six, a review of the sign-off of a user's target added four, and a second audit of the test suite and the rule check added seven. The plan of the single-slope converter was reviewed before its design work started and gave six cases, and a check of the pin tables against the extracted stage added one. Each finding is listed with the test or run that covers it. Where the part is not built yet, the entry names the open item in signoff/pending that stands until it is.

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
     - A constant-gm bias without start-up stays off after EN rises, and a settle time taken against the run's own end value passes.
     - high
     - The enable testbench takes its reference from a separate EN-high operating point and fails a run that ends away from it.
     - ota.test ota-start-\* and ota-start-caught-\*, enable.test and ramp.test, benches/enable.sp and benches/ramp.sp, and the fault no_startup on spec:enable_settle in the sign-off run.
   * - DR2
     - Sized as a network alone, the reference crosses at 94.5 kHz instead of 112.5 kHz, because the amplifier adds its own delay.
     - high
     - DAYSA solves the network for the whole stage, the amplifier's delay and pole included, and refuses a target out of reach.
     - network.test closed-stage-root and solve-meets-target, target.test, ota.test ota-tau-amp-tt, and stage.test stage-accept-tt and stage-hand-\*.
   * - DR3
     - Fast passives trimmed at 27 °C need more C than the planned range, so the code pins at its end with almost no margin at 125 °C.
     - high
     - Four trim bits, with the range planned from every pairing of resistor and capacitor corners and 10% guard beyond each end.
     - network.test trim-code and trim-range-guard, stage.test stage-code-\* and stage-measured-\*, and gd_10k at every corner in the sign-off run on the extracted stage.
   * - DR4
     - With R1 open or CC shorted, the crossing, unity-gain and phase-margin measures fail and void the run, which is not a catch.
     - medium
     - Those measures and the trim search go into the testbench's may_fail, so gain_1k and lg_1k still fail by value.
     - stage.test search-\*, loop.test loop-below-unity, and the faults r1_strap_lvs, r1_strap_gain, cc_short_lvs and cc_short_loop in the sign-off run on the extracted stage.
   * - DR5
     - In power-down with IN held at VDD/2, R and R1 still draw 4.1 µA from IN.
     - medium
     - An EN-gated NMOS in series with R1 at VSS, whose on-resistance is under 1% of R1 at the worst corner and counted in R1.
     - kit.test nmos-on, stage.test supply-counts-in and stage-settle-\*, and lvs and idd_off_ua at every corner in the sign-off run on the extracted stage.
   * - DR6
     - The divider current flows through the second-stage load, so a load sized without it starves the output stage at slow_cold.
     - medium
     - The load is sized as the NMOS current plus VOUT/(Rf+Rg) at slow_cold.
     - ota_size.test ota-load-slow-cold, the supply predictions of ota.test, and loop.test loop-stage-slow-cold.
   * - DR7
     - A trim search written with alterparam and reset runs at the corner's temperature and picks the wrong code.
     - medium
     - The code is set with alter on the TRIM sources and never with reset, and the testbench prints the 27 °C delay at the chosen code.
     - stage.test stage-trim-\*, search-temperature, search-nearest-below, search-nearest-above and search-tie.
   * - DR8
     - A 0.5 µm rhigh sized from the sheet value simulates 19% high.
     - low
     - Resistor units are sized from the kit model, width loss and head resistance included.
     - kit.test rhigh-unit-reference, rhigh-narrow and rhigh-corners, and gain.test on the rppd units and the divider's gain against ngspice.
   * - DR9
     - The output rise after EN budgeted as tail current over CC is too short by half.
     - low
     - The rise is budgeted as (I7 − VOUT/(Rf+Rg))/(CL+CC).
     - ota_size.test ota-rise-hand, ota.test ota-rise-bound-\* and ota-slew-\*, and startup_us of benches/enable.sp for the stretch row startup in the sign-off run.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2.1
     - The plan's port table has three TRIM bits for a four-bit trim, so a view that follows it leaves the largest group without a pin.
     - high
     - The stage carries TRIM0 to TRIM3, with TRIM3 on the largest group and a high bit connecting its group.
     - target.test netlist-form, and the open items daysa:handover:symbol, daysa:handover:lef and daysa:handover:model in signoff/pending.
   * - R2.2
     - The switched plate of an off trim group floats to VSS over a long hold, and a falling input then drives it below VSS, where the switch draws charge from NGD.
     - medium
     - A PMOS switch on each group, driven by the group's own bit, ties the switched plate to IN while the bit is low.
     - plate.test plate-tie and plate-tie-caught, and the open item lpngd:spec:advance_tone of the advance testbench.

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
     - −0.5 µs at 55 kHz fits the gain, C and trim limits at 200 kOhm, but its R1 needs 17 rhigh units against the 16 that the layout draws.
     - high
     - The largest R1 that 16 units draw is a limit of its own, and the gain runs from the greater of 1.25 and 1 + R/R1max to 5.
     - reach.test r1-max-units, r1-max-alpha, r1-limit-chosen-sized and r1-nowhere, with r1-limit-chosen a listed miss.
   * - R3.2
     - −0.1 µs at 130 kHz at 200 kOhm is refused though gain 1.3 builds it, because C and the crossing are not monotonic in α and the scan stopped at its first edge.
     - high
     - The solve scans the whole α range, bisects every edge and every crossing at the target, and takes the lowest gain, the crossing being the zero of the whole stage's group delay.
     - reach.test split-sized, turn-250, split-330, two-roots-lowest-gain, roots-both-orders, reach-order and reach-middle, with split-shallow a listed miss, and cross.test.
   * - R3.3
     - −0.1 µs at 130 kHz at 100 kOhm is refused because the trim search computed the crossing at code 0 of the bcs pairing, a code it never chooses.
     - medium
     - The trim search reads the delay at 1 kHz alone, and the crossing is computed only at the code chosen for each pairing.
     - reach.test unchosen-code-sized and chosen-code-without-crossing, with unchosen-code a listed miss.
   * - R3.4
     - No real target fits below 50 kOhm and not at 50 kOhm, so a test of the lower end of the R range has no honest input.
     - low
     - The lower end is tested on the choosing procedure with a fit test that the test supplies.
     - reach.test choose-lower-end, choose-below-range and choose-upper-end, with choose-above, choose-below, choose-nearer-\* and choose-tie for the nearest value.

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
     - Every well is tied to the bulk net of its devices, the pair's to TAIL, MP2's to RS and the rest to VDD.
     - ota_size.test ota-netlist-form, lvs of lpngd_ota in the sign-off run, and ota_layout.test ota-layout-extracted-gbw and ota-layout-extracted-phase.
   * - R4.2
     - The project's LU.b rule measures an N+ area's farthest point from a tie and the kit's its nearest, so a test that expects both to agree on an area straddling 20 µm fails by construction.
     - medium
     - The project's rule measures the farthest point, and the two are compared only on areas wholly within or wholly beyond 20 µm.
     - rules/check.py in `make rules` and CI, and rules.test rules-lu-\*, rules-two-ties-\*, rules-two-areas-\*, rules-kit-agrees, rules-kit-straddle and rules-built-cells.
   * - R4.3
     - −0.6 µs at 220 kHz with gbw_mhz 8 meets only the 60 µA refusal, at 59.7 µA predicted at fast_hot.
     - medium
     - A given GBW is held to the same bound as a raised one and refused past it with the figure.
     - gbw.test gbw-given-past, gbw-given, gbw-key-range and gbw-key-garbled.
   * - R4.4
     - A bound stated as a fixed 7 to 9 MHz of GBW is wrong at the reference gain, where 5 MHz already predicts 54.4 µA at fast_hot.
     - low
     - The bound is a current of 45 µA at fast_hot and a phase margin, so its GBW follows the gain.
     - gbw.test gbw-step-\*, gbw-raised-\*, gbw-accept-\*, gbw-past, gbw-unbounded and gbw-reference-default.
   * - S1
     - VDD ramping from 0 in 10 µs with EN tied high sets the start-up latch before the bias runs, and OUT stays at 0 V.
     - high
     - A start-up without memory, in which a leak gated by VNC charges KICK while the core carries no current and a copy of the NMOS bias current discharges it.
     - benches/ramp.sp at every corner for the row enable_ramp, startup.test startup-ramp-\*, startup-restart-\* and startup-nodeset-\*, and the fault no_startup on spec:enable_settle in the sign-off run.
   * - S2
     - In slow_cold mismatch sample 133 of seed 20261225 the trim search's .op converges to the dead bias, and the run signs its figures without an error.
     - high
     - Every testbench checks at 27 °C and at the corner that OUT lies within 10% of VDD/2 and the supply current is at least 11 µA, and otherwise measures nothing.
     - benches/running.inc in every testbench of the stage, running.test, and startup.test startup-sample-133 and startup-judge-cases.
   * - S3
     - Over 300 mismatch samples at tt the supply current spreads from 16.5 to 36.5 µA, σ 15% of the mean.
     - medium
     - The NMOS bias mirror is lengthened until DAYSA's predicted spread is at most 3.5%, and the bias runs at 2 µA a branch.
     - The project's row idd_match in the sign-off run, tables.test tables-mismatch-kit, ota_size.test spread-\*, and startup.test startup-spread-predicted.
   * - S4
     - idd_powerdown at tt prints 1.5e-5 µA, which the sign-off takes for a figure without its unit prefix and does not judge.
     - low
     - The supply testbench lists idd_off_ua in as_printed.
     - idd_off_ua judged at tt against the 1 µA limit in the sign-off run.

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
     - stage.test stage-report-corners, ota.test ota-report-supply and ota-report-table-faults, and the patches corner_columns_swapped and ota_columns_swapped.
   * - T2
     - The untrimmed figures computed at the trimmed code, so that fast_hot reads −0.757 µs at 10 kHz instead of −0.526 µs.
     - medium
     - The untrimmed figures are held to ngspice at the typical code and the corner's temperature.
     - stage.test stage-untrimmed-slow-cold and stage-untrimmed-fast-hot, and the patch untrimmed_at_trimmed_code.
   * - T3
     - The predicted rise after EN doubled, which passes because ota-rise-bound only holds the measured rise under the prediction.
     - low
     - The rise time is worked by hand as VOUT over the rise rate.
     - ota_size.test ota-rise-hand and the patch rise_doubled.
   * - T4
     - A trim code at the top end of the range accepted.
     - medium
     - None needed in DAYSA, but the refusal gets its cases at both ends.
     - network.test accept-code-ends and accept-code-end-message, and the patch code_top_accepted.
   * - T5
     - The 15% miss limit of the prediction doubled.
     - medium
     - None needed in DAYSA, but the limit gets its cases on both sides.
     - network.test accept-miss-delay, accept-miss-cross and accept-miss-message, and the patch miss_limit_doubled.
   * - T6
     - The C of a mixed corner pairing taken at the resistor corner, which passes because only the three corners of the specification were held to ngspice.
     - medium
     - The trim search runs in ngspice at the six mixed pairings.
     - stage.test stage-pairing-\* and the patch mixed_pairing_cap_at_res.
   * - T7
     - With bcs resistors and wcs capacitors DAYSA predicted code 8 where the trim search finds 9, because CC follows the capacitor corner while the prediction took τamp at bcs capacitors.
     - medium
     - Each pairing's τamp is that of its resistor corner scaled to CC at the pairing's capacitor corner, and the committed netlists do not change.
     - stage.test stage-pairing-bcs-wcs.
   * - T8
     - The tail current or one bias branch left out of the predicted supply current passes, because ota-accept-\* allow 15%.
     - medium
     - The predicted supply current is held to ngspice within 3% at every corner.
     - ota.test ota-supply-\* and the patches tail_left_out and bias_branch_left_out.
   * - T9
     - search-missing-cell, search-garbled-target, sim-garbled, sim-missing-figure and closed-stage-none pass on any error, and cross-constant-delay-misses tests a formula of its own.
     - medium
     - Each checks the error it expects, and the constant-delay crossing is bisected on DAYSA's gd_network with cross_stage held within 5% of ngspice.
     - The same tests in stage.test, kit.test, network.test and cross.test.
   * - T10
     - The runner counts a listed miss that fails with an error, or on a missing file, as a miss.
     - medium
     - A listed miss counts only where its own result differs from the one it expects, and an error in it or an unknown listed name fails the suite.
     - runner.test runner-listed-\*.
   * - T11
     - A trim unit landing exactly on the cap_cmim side limit of 30.00 µm is refused, because the side is snapped and then raised by one grid step.
     - low
     - The side is raised before it is snapped.
     - network.test cmim-side-limits and array-limit.
   * - T12
     - `signoff run signoff/lpngd.toml -D target=NAME` ran LVS and every testbench on the reference's committed netlists, not on the target's.
     - medium
     - The sign-off reads the schematic from build/NAME/cells/, and the README says what each check judges on another target.
     - A sign-off run with -D target=sensor7, while the trim search aiming at −1 µs on every target stays open.

Review of the start-up, the time advance and the hand-over plan
---------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S5
     - On the extracted stage at slow_cold, with VDD ramping from 0 and EN tied high, the start-up leak drawn from VBP gives about 13 pA, KICK (about 47 fF, most of it wiring) stalls, and OUT settles about 105 µs after the ramp.
     - high
     - The leak's diode MSD draws from VDD instead of VBP, with every size kept.
     - benches/ramp.sp at every corner for the row enable_ramp in the sign-off run on the extracted stage, the start-up study in doc/extraction.md, startup.test startup-leak-\* against hand calculations, and ota.test ota-start-quiet-\*.
   * - R5.1
     - A plain sum of products of five tones over 2 ms puts a pure 1.000 µs shift anywhere from 0.003 to 0.949 µs, because the tones end in no whole cycle and the peak follows the record's ends.
     - high
     - daysa advance takes the normalised cross-correlation, each overlapping segment with its own mean and energy.
     - advance.test on the bench's own tones and record length: advance-tone-shift, advance-exchanged, advance-echo-before and advance-echo-after, and advance-bench-tt against the phase delay.
   * - R5.2
     - A hold run at VDD/2 + 0.6 V and a falling 1.2 V edge cannot show an untied trim plate, which would need about 3 nA to drift 1 V in 2 ms.
     - medium
     - The advance bench has no hold run, and the plate ties are held by LVS and on the operating point.
     - lvs in the sign-off run, and plate.test plate-tie and plate-tie-caught.
   * - R5.3
     - An xschem bus pin TRIM[3:0] netlists bit 3 first onto TRIM0, so the code is reversed, and code 6 reads the same either way.
     - medium
     - Four scalar pins TRIM0 to TRIM3 in the order of the .subckt, tested with codes 1 and 8.
     - symbol.test symbol-pins and symbol-delay, and symbol-exchanged-caught on a copy with TRIM0 and TRIM3 exchanged.
   * - R5.4
     - The datasheet cannot be built from a sign-off run, which keeps no commit, date or curves.
     - low
     - make signoff writes the commit and date into the run folder, the ac, enable, ramp and advance testbenches write curves with wrdata, and .ci/run installs matplotlib.
     - datasheet.test on a fixture run folder, datasheet-missing-commit and datasheet-curve-off among them, and the committed doc/datasheet.md.
   * - R5.5
     - At a 20 ns maximum step the advance testbench takes about 2,170 s a corner on the extracted stage.
     - medium
     - A maximum step of 100 ns, output on a 10 ns grid, and two transients only.
     - The time a corner of the advance testbench on the extracted stage, which the README gives from a signoff sim run.

Review of the sign-off of a user's target
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R6.1
     - −3 µs at 30 kHz predicts −1.946 µs at 10 kHz at fast_hot, outside a gd_10k window of 0.65 to 1.4 times the target, because a low-crossing stage has rolled off at 10 kHz.
     - high
     - The gd_10k window is the locked one scaled by the predicted GD(10 kHz) at tt of the target against the reference's.
     - limits.test limits-low-crossing and limits-reference.
   * - R6.2
     - A configuration named lpngd-NAME with the reference's open rows keyed lpngd: ends in SIGNOFF FAIL.
     - high
     - The locked list of open items keys its rows on lpngd*, which covers lpngd-NAME.
     - The sign-off of sensor7, deep35 and fast120 with signoff/target.toml, given in the README.
   * - R6.3
     - A target configuration that includes lpngd.toml sets vars.target twice and brings the locked rows in beside the target's.
     - medium
     - Cells, testbenches, faults and own rows are in signoff/stage.toml, with no include and no [vars], included by both configurations.
     - signoff validate on signoff/lpngd.toml and signoff/target.toml, and limits.test limits-valid.
   * - R6.4
     - 60.0/85.0·85.0 is 60.00000000000001, so an exact test of the reference's windows fails.
     - low
     - Limits are written to four significant digits.
     - limits.test limits-reference and limits-rounded.

Second audit of the test suite and the rule check
-------------------------------------------------

The second audit planted eighteen wrong changes in the layout library, the rule check, the GBW per target and the start-up repair, and the whole suite caught twelve. Separately the rule check was found to pass two close wide lines. The six wrong changes that passed are kept as deliberate-bug patches in tests/faults/audit/ beside the patch of the mended rule check, and each fails `make test` on a copy (`tclsh tests/audit.tcl NAME`).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T13
     - The settle time after the restart timed from EN's fall instead of its return, so that 4.24 µs read 5.24 µs at tt, still under the limit of the test the audit ran.
     - medium
     - None needed in the bench: the stand-in cases that came with the start-up repair, after the audit's copy was taken, hold the settle time to EN's return.
     - enable.test enable-settle-\*, enable-startup-later, enable-end-out-inside, enable-end-supply-half and enable-restart-\*, thirteen cases that run the enable bench on a stand-in of the stage with known waves, and the patch restart_from_fall.
   * - T14
     - One side of an n-well's tap ring left undrawn, which no rule of the own check looked at.
     - medium
     - The rule well_ring: every gate in an n-well lies inside one closed ring of n+ tap in that well, checked with guard_ring on lpngd_ota.
     - rules.test rules-well-\* on small cases and rules-built-cells on the built OTA, which catches the patch well_ring_side_undrawn.
   * - T15
     - The stage at the default GBW sized without its 60 µA supply limit.
     - medium
     - None needed in DAYSA, but the limit gets its cases on both sides of the reference stage's fast_hot supply.
     - gbw.test gbw-default-limit-past and gbw-default-limit-inside, and the patch default_gbw_unlimited.
   * - T16
     - rhigh left without nSD in the GDS step.
     - high
     - None needed in the step, but the built GDS is read back for EXTBlock and nSD on each resistor, and the step gets small cases of its own.
     - stage_layout.test stage-gds-resistors and stage-gds-step-\*, of which stage-gds-resistors and stage-gds-step-small catch the patch rhigh_without_nsd.
   * - T17
     - Two Metal1 lines 0.5 µm wide and 2 µm long, 0.21 µm apart, pass the rule check, because it measured only the wide parts against the metal and two wide lines shield each other.
     - high
     - Every space of the metal over a long enough run is measured and kept where either side is an edge of a wide part.
     - rules.test rules-wide-pair-m1 to rules-wide-pair-m5 and rules-kit-wide-pair, and the patch wide_pair_shielded.
   * - T18
     - A wrong Metal5 layer number in the rule check.
     - medium
     - None needed in the check, but Metal5 gets its own wide cases, held to the kit's deck as well.
     - rules.test rules-wide-pair-m5, rules-kit-agrees and rules-kit-wide-pair, and the patch metal5_layer_wrong.
   * - T19
     - A parallel run of exactly 1.0 µm counted as a run above the rule's 1 µm.
     - low
     - None needed in the check, but a run of exactly 1.0 µm passes on every metal and one of 1.01 µm is flagged.
     - rules.test rules-wide-pair-run-1-m1 to rules-wide-pair-run-1-m5 and rules-wide-pair-run-1-01, with rules-kit-agrees, and the patch wide_run_inclusive.

Review of the single-slope converter plan
-----------------------------------------

The plan of the ramp integrator and the comparator was reviewed before their design work started, against the converter's locked specification. Neither block is built yet, so each finding is covered by the open items of signoff/pending that name its rows.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R7.1
     - Off trim groups of CI tied to VB let VB climb during the conversion and fall at reset, so the ramp bows by many LSB and starts far below its level after a reset.
     - high
     - The switched plate of an off group is tied to RAMP through a transmission gate, so VB carries only the OTA's gate.
     - Open items ssc:spec:ramp_inl and ssc:spec:ramp_repeat, until the integrator testbench prints vb_mv beside inl_lsb and repeat_lsb at codes 0, 7 and 15.
   * - R7.2
     - The kit's rppd puts about 185 fF on each 1 MΩ RS, so X lags RAMP/2 by about 130 ns and leaves the comparator almost none of the 150 ns delay row.
     - high
     - A cap_cmim CF of about 270 fF across the RAMP-side RS compensates the divider.
     - Open item ssc:spec:comp_delay, until a test holds the .ac lag to the hand formula and delay_ns is met at slow_cold.
   * - R7.3
     - The channels' loads on RAMP flow through the second stage's PMOS load, so a bias sized at slow_cold exceeds the supply row at fast_hot, and one held to it stalls RAMP at the end of the span. Loads returned to VDD/2 hide both.
     - high
     - The PMOS load is biased alone from 0.2·VDD across an rppd replica of RI, and the integrator testbench returns every load to 0.25·VDD.
     - Open items ssc:spec:ramp_span and ssc:spec:idd_ramp, until the testbench with eight loads meets both.
   * - R7.4
     - At slow_cold the OTA slews too slowly for the 1 µs reset row, and VB's decoupling settles too slowly for the 10 µs enable row.
     - high
     - The OTA slews at 3.6 V/µs or more at slow_cold, and VB is decoupled by 0.5 pF.
     - Open items ssc:spec:ramp_reset and ssc:spec:ramp_enable.
   * - R7.5
     - With the pair's gates exchanged, OUT falls once at the trip, so the transitions row reads 1 and passes, and the sense_swapped entry named a row that cannot catch it.
     - medium
     - delay_ns and edge_ns are measured on OUT's rising crossing only, and sense_swapped is caught by LVS and comp_delay.
     - Open item ssc:faults:\*, until the sense_swapped entry catches its fault.
   * - R7.6
     - With EN low at fast_hot, the VB divider in rhigh stays across the supply and exceeds the 1 µA power-down row of the ramp integrator.
     - medium
     - Switches open the divider, the replica and the bias while EN is low, and an NMOS pulls RAMP to VSS.
     - Open item ssc:spec:idd_ramp_off.

Pin tables
----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A slow EN edge keeps the bias off past the enable row, and a 1.2 V TRIM high connects no group.
     - medium
     - Pin tables ask for a fast 3.3 V EN edge and TRIM at VSS or VDD.
     - Documents only.
