Design review
=============

The plan of the stage was reviewed before design work started, and a second reading of the plan and the specification added two cases. Each finding is listed with the test or run that covers it. Where the part is not built yet, the entry names the open item in signoff/pending that stands until it is.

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
     - Not built yet: the enable testbench and the fault no_startup (open items lpngd:spec:enable_settle, lpngd:faults:no_startup, daysa:fault:no_startup).
   * - DR2
     - Sized as a network alone, the reference crosses at 94.5 kHz instead of 112.5 kHz, because the amplifier adds its own delay.
     - high
     - DAYSA solves the network for the whole stage. The network's DC delay is the target minus τamp, and the crossing is where the network's group delay equals −τamp. A target out of reach is refused and nothing is written.
     - network.test: closed-amplifier-lowers (112.5 kHz to 94.4 kHz), solve-meets-target, predicted-within-limit. target.test: refusals 1% past the highest and lowest reach with acceptances 1% inside, a missing key, a garbled number, a missing file. The comparison with ngspice on the whole stage waits for the OTA (daysa:accept:prediction).
   * - DR3
     - Fast passives trimmed at 27 °C need more C than the planned range, so the code pins at its end and the delay at 125 °C has almost no margin.
     - high
     - Four trim bits, with the range planned from the capacitance needed at every pairing of the resistor and capacitor corners, τamp and NGD parasitics included, and 10% guard beyond each end.
     - network.test: trim-code for all nine pairings (codes 1 to 14), trim-code-sense, trim-range-guard. The ac testbench's trim_code waits for the stage (lpngd:spec:gd_10k).
   * - DR4
     - With R1 open or CC shorted, the crossing, unity-gain and phase-margin measures fail and void the run, which is not a catch.
     - medium
     - Those measures and the trim search go into the testbench's may_fail, so gain_1k and lg_1k still fail by value.
     - Not built yet: the ac and loop testbenches and the faults r1_strap_gain and cc_short_loop (lpngd:faults:r1_strap_gain, lpngd:faults:cc_short_loop).
   * - DR5
     - In power-down with IN held at VDD/2, R and R1 still draw 4.1 uA from IN.
     - medium
     - An EN-gated NMOS in series with R1 at VSS, its on-resistance under 1% of R1 at the worst corner and counted in R1.
     - The switch is in lpngd_net and in its layout, matched by LVS in the sign-off run. kit.test: nmos-on at tt, slow_cold, fast_hot and the slow process at 125 °C. idd_off waits for the supply testbench (lpngd:spec:idd_powerdown).
   * - DR6
     - The divider current flows through the second-stage load, so a load sized without it starves the output stage at slow_cold.
     - medium
     - The load is sized as the NMOS current plus VOUT/(Rf+Rg) at slow_cold.
     - Not built yet: the OTA sizing (daysa:size:ota).
   * - DR7
     - A trim search written with alterparam and reset runs at the corner's temperature and picks the wrong code.
     - medium
     - The code is set with alter on the TRIM sources and never with reset, and the testbench prints the 27 °C delay at the chosen code.
     - Not built yet: the ac testbench (lpngd:spec:gd_target).
   * - DR8
     - A 0.5 um rhigh sized from the sheet value simulates 19% high.
     - low
     - Resistor units are sized from the kit model, width loss and head resistance included.
     - kit.test: rhigh-unit-reference, rhigh-narrow (147 squares at 0.5 um near 238 kOhm), rhigh-corners.
   * - DR9
     - The output rise after EN budgeted as tail current over CC is too short by half.
     - low
     - The rise is budgeted as (I7 − VOUT/(Rf+Rg))/(CL+CC).
     - Not built yet: the OTA sizing report and the enable testbench (daysa:size:ota, lpngd:spec:enable_settle).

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
