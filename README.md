# DAYSA

DAYSA (Delay-Advance Yield Sizer for Analog) turns a group-delay target into a low-pass negative-group-delay (NGD) stage on the IHP SG13G2 3.3 V devices. The stage advances a sensor signal in front of its converter, so that part of the lag of the sensor channel is won back. A passive RC network gives the negative group delay, and an amplifier with a gain of 1/α restores the loss of the network.

You give DAYSA a target delay and the frequency where the delay of the stage crosses zero. It solves the network for the whole stage, with the delay of the amplifier included, plans a four-bit trim of C that removes the process spread of rhigh and cap_cmim, sizes the gain resistors and the OTA from gm/ID tables that ngspice writes for the kit's devices, and writes the netlists, the layout parameters and a sizing report. Magic then draws the cells from those parameters.

The network cell `lpngd_net`, the OTA `lpngd_ota`, the gain resistors `lpngd_gain` and the whole stage `lpngd`, which joins the three cells, are built through layout, and the sign-off measures the extracted stage at every corner and over mismatch. The list of open items is signoff/pending.

## Getting started

You need the tools below on your PATH and the IHP SG13G2 kit under `$PDK_ROOT`. Then two commands build and test the reference target:

```
make        # sizes targets/reference.tcl, draws its layout and writes its abstract into build/reference/
make test   # runs the tcltest suite and ends with a line "N passed, N failed"
```

`make rules` holds every GDS of the build to the project's own rule check, and `signoff run signoff/lpngd.toml` then judges the reference target. Only a last line of SIGNOFF PASS means the stage is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items, so the stage is not signed off yet. .ci/run runs these four steps, fails when the rule check fails, and prints the open items, with the count of passed and failed tests as its last line.

| Tool | Used for |
|---|---|
| Tcl 8.6 with tcltest, and tcllib's json and csv | DAYSA and its tests, the datasheet's reading of a sign-off run |
| GNU Make 4.3 or later, patch | the build and the deliberate-bug tests |
| ngspice 45 with the kit's OSDI models | tests and testbenches |
| Magic 8.3 | layout from the kit's device generators, extraction, the LEF abstract |
| xschem | the symbol test |
| OpenVAF | the behavioural model |
| KLayout with its Python module and NumPy (`$PYTHON_EXE`, or python3) | GDS layers that Magic leaves out, the project's rule check, the kit's DRC and LVS |
| matplotlib for the same Python (.ci/run installs it with pip) | the datasheet's plots |
| Netgen | LVS, run by signoff |
| signoff | the project's sign-off; required |

## Sizing your own target

A target is a Tcl dict in a file of its own under targets/:

```
name      sensor7
delay_us  -1.5
cross_khz 60.0
```

A target file may hold comments, as whole lines or after a value, each starting with #.

| Key | Meaning | Required |
|---|---|---|
| name | name of the build folder; letters, digits and _ | no, the file's name by default |
| delay_us | group delay of the stage at low frequency, negative | yes |
| cross_khz | frequency where the group delay of the stage crosses zero | yes |
| r_kohm | series resistor R of the network, from 50 to 500 kOhm | no, DAYSA chooses R where it is left out |
| gbw_mhz | GBW of the OTA at tt, from 1 to 10 MHz | no, DAYSA chooses the GBW where it is left out |

Run `make TARGET=targets/sensor7.tcl` to size the target and draw it into build/sensor7/, or `tclsh daysa/daysa size targets/sensor7.tcl` to size it alone. You will find the netlists in build/sensor7/cells/, the layout parameters in build/sensor7/layout/, the GDS in build/sensor7/gds/ and the sizing report in build/sensor7/sizing.md. `daysa size` writes into another folder with `-o FOLDER`, for example `tclsh daysa/daysa size targets/sensor7.tcl -o build/trial` to compare a change of the target with the views that you already have.

`daysa size` reads the gm/ID tables from build/gmid/, or from the folder that `-g` names. `make` writes them when they are missing or older than DAYSA, and `tclsh daysa/daysa tables` writes them by hand. A missing or damaged table is refused, and nothing is sized from it.

Each key is given once, and its value is a decimal number, so 060 reads as 60, while hexadecimal numbers, NaN and Inf are refused.

Where r_kohm is left out, DAYSA takes the R nearest 200 kOhm, on a 10 kOhm grid from 50 to 500 kOhm, at which the target sizes with every limit below met and every corner pairing on a trim code from 1 to 14. Of two values equally near, the lower is taken. Near the end of what a delay can reach, a target may fit over only a few kOhm between two values of that grid, so where none of them fits, DAYSA looks on a 1 kOhm grid in the same way. The sizing report names the R and says whether it was given or chosen, and on which grid. The example above sizes at 210 kOhm, because at 200 kOhm a crossing of 60 kHz would need more than 16 pF. Give r_kohm where the impedance level matters to you, for example for noise or area.

DAYSA refuses a target that it cannot build, with a message that names the limit that binds, a non-zero exit and no file written. Where the folder that it would have written (build/NAME/, or the folder of `-o`) still holds an earlier sizing, the refusal says so and gives the time that sizing was written, so that you do not read the old sizing.md as the new one. DAYSA leaves that earlier sizing as it was. `make` stops on a target file that DAYSA refuses with the refusal as its only line. On a target that DAYSA reads but cannot size, make ends with its usual line, which names the sizing report that it could not write. The limits at one R are:

| Limit | Value |
|---|---|
| Amplifier gain | 1.25 to 5 |
| R1 | 16 rhigh units of at most 30 um, about 710 kOhm with the return switch, so the gain is at least 1 + R/710 kOhm |
| Solved C | 2 to 16 pF |
| Capacitor array with the trim groups | 30 pF |
| GBW of the OTA at tt | 3.5 MHz, or raised in steps of 0.5 MHz to the bound below, or given by gbw_mhz |
| Bound of a raised or given GBW | at most 45 uA of supply current at fast_hot, and a predicted phase margin of at least 60° at every corner |
| Supply current of the OTA at the default GBW | 60 uA at every corner, the active supply row |

Together they bound the crossing that a given delay can reach at a given R, and a refusal gives that reach with the limit at each end. Where you gave r_kohm and the target fits at other values of R, the message lists them and the r_kohm to write. Where the target fits at no R from 50 to 500 kOhm on the 1 kOhm grid, the message says so, names the end of that range that comes nearer a fit (50 or 500 kOhm), and gives what stops the target at that R, for example the reach of the delay there. DAYSA also refuses a target whose predicted delay or crossing misses it by more than 15%, where a corner would need a trim code at an end of the range, or where the stage at a chosen code has no negative delay at DC.

Where the target fits at no R at 3.5 MHz, DAYSA raises the GBW, as described under [Choosing the GBW](#choosing-the-gbw). A refusal then says what stopped the target at 3.5 MHz, and either names the lowest GBW at which it would fit where that lies past the bound, or says that it fits at no GBW up to the bound. In a run of `daysa size`, −0.6 µs at 260 kHz is refused because it fits first at 7.0 MHz, where the OTA would draw 46.04 µA at fast_hot, and −1.5 µs at 200 kHz because at 7.5 MHz even an OTA at the highest gain of 5 would draw 45.51 µA at fast_hot. A target that gives gbw_mhz is sized at that GBW and held to the same bound, so −0.6 µs at 220 kHz with gbw_mhz 8 is refused with 62.69 µA at fast_hot and a phase margin of 59.47° there.

### Signing off your own target

`daysa size` writes build/NAME/signoff/limits.toml beside the other views, a specification of your target's own. It holds the locked corners and rows, and keeps the limits of every row that does not depend on the target (gain, supply, power-down, enable, ramp, loop gain, advance, model and the stretch rows). Three rows are set from the target, and the sizing report lists them:

| Row | Window |
|---|---|
| gd_target | 0.85 to 1.15 times your delay, at tt |
| f_cross | at least 60/85 of your crossing |
| gd_10k | the locked window of −1.4 to −0.65 µs scaled by P/Pref |

P is DAYSA's predicted GD(10 kHz) at tt for your target and Pref the same for the reference. A stage with a low crossing has already rolled off at 10 kHz (0.72 of its DC delay for −3 µs at 30 kHz, against 0.96 for the reference), so a window scaled by the delay alone would fail a good block. The limits are written to four significant digits, so the reference reproduces the locked windows exactly. Every corner also sets gd_target_us to your delay, so the trim search of every testbench aims at it and the figures printed are those of your block.

`make signoff TARGET=targets/NAME.tcl` builds your target and runs `signoff run signoff/target.toml -D target=NAME -D target_file=targets/NAME.tcl`. That configuration is named lpngd-NAME and includes your limits and signoff/stage.toml, which holds the cells, testbenches, faults and the project's own rows. signoff/lpngd.toml includes the locked limits and the same stage.toml, and adds the [[rebuilt]] entries of the committed views, which hold only for the reference. Each fault entry rebuilds the target named by target_file in a copy of the project, so every deliberate-bug patch is planted in your block. The locked list of open items keys its rows on lpngd*, so they apply to lpngd-NAME as well.

| Target | Delay, crossing | Verdict |
|---|---|---|
| targets/sensor7.tcl | −1.5 µs, 60 kHz | SIGNOFF PASS, every fault caught |
| targets/fast120.tcl | −0.6 µs, 120 kHz | SIGNOFF PASS, every fault caught |
| targets/deep35.tcl | −2.0 µs, 35 kHz | SIGNOFF FAIL: enable_settle (13.80, 16.16 and 10.89 µs at tt, slow_cold and fast_hot) and enable_ramp (12.22 µs at slow_cold) miss their 10 µs, so the fault no_startup can catch nothing |

The verdicts are from `make signoff TARGET=targets/NAME.tcl` at commit 297fc5a with a clean tree. In every run drc, lvs, pex, lef and lock pass, and the stretch rows on phase margin and start-up are met. sensor7's stage is 54,036 µm² and deep35's 54,430 µm², above the stretch row on area, and fast120's 47,529 µm², within it (doc/extraction.md, section "Area"). sensor7 settles 9.56 µs after EN at slow_cold, within 5% of the enable row, and the same with the divider beside the OTA (`signoff sim` of the enable testbench on commit cb420d6). The enable rows keep their 10 µs for every target, and after EN the network settles with τp, which grows as the crossing falls, so a target whose crossing lies well below 60 kHz misses them. DAYSA does not predict the settle time yet and sizes such a target without a warning (the listed miss deep-target-settle in signoff/pending).

## How the network is sized

The network follows the inductorless LP-NGD topology (Design and Experimentation of Inductorless Low-Pass NGD Integrated Circuit in 180-nm CMOS Technology, Section II). R runs from IN to NGD, C lies across R, and R1 returns NGD to VSS through an NMOS switch that EN turns on. The network has a zero at τz = RC and a pole at τp = α·R·(C + Cp), where α = R1/(R + R1) and Cp is the parasitic capacitance at NGD.

The amplifier is counted as one closed-loop pole with τamp = 1/(2π·α·GBW). It adds τamp to the delay at DC, so the network's own DC delay is the target minus τamp, and C follows from α and the delay. The stage crosses zero where its whole group delay, the amplifier's pole included, is zero. With ω² as the unknown that is a quadratic with one positive root, so the crossing is found in closed form.

DAYSA solves the network first with the planned amplifier, at a GBW of 3.5 MHz or the GBW of a step (see [Choosing the GBW](#choosing-the-gbw)) and with 0.1 pF of input capacitance at NGD. It then sizes the divider and the OTA for that network and solves the network again with the sized OTA's GBW and input capacitance, and repeats this until the OTA no longer changes. In the closed loop the tail follows the input, so the pair's gate capacitance loads NGD only divided by one plus the loop gain at 1 kHz, and only the overlap of the gates to their drains loads it in full. For the reference target that is 1.9 fF, against the 0.1 pF of the plan. The trim codes and the figures at each corner take the sized OTA's τamp = 1/(2π·β·GBW) with the drawn divider's β, at the corner's temperature, or at 27 °C for the trim search.

C and the crossing are not monotonic in α where τamp is a large share of the delay. DAYSA therefore scans the whole range of α on 400 points, bisects every edge between a buildable C and an unbuildable one, and bisects every α at which the stage crosses at the target. Where the stage crosses at the target at several gains, the lowest gain is taken, because it has the least amplifier delay.

The specification's reference network (R = R1 = 200 kOhm, C = 10 pF) gives −1 µs at DC and a crossing of 112.5 kHz on its own. The amplifier at gain 2 adds 91 ns, so a stage built from that network has −0.91 µs at DC and crosses at 94.5 kHz. The reference target of the stage (targets/reference.tcl: −1 µs and 85 kHz at 200 kOhm) is solved with the amplifier included. The sizing report that `make` writes for it gives α = 0.5107 (gain 1.96) and C = 11.17 pF, with R drawn as 199.96 kOhm and R1 as 208.67 kOhm with the return switch. At trim code 6 it predicts −1.035 µs at 1 kHz and a crossing of 82.7 kHz, within the 15% that DAYSA allows, because C is quantized to the trim step.

Resistor units are sized from the kit model, not from the sheet value: the model takes 0.08 um off the drawn width of rhigh and adds 80 Ohm·um at each head, and it adds 0.012 um to the drawn width of rppd and 35 Ohm·um at each head. The on-resistance of the return switch is counted in R1.

### Choosing the GBW

The GBW sets τamp, and with it the highest crossing that a delay can reach. DAYSA sizes the OTA for 3.5 MHz at tt by default. Where no network fits at that GBW, it raises the GBW in steps of 0.5 MHz, sizes the whole stage again at each step with R chosen as before, and takes the lowest GBW at which the target fits. The steps end at the first GBW at which the sized OTA would draw more than 45 µA at fast_hot or its predicted phase margin would fall below 60° at any corner. At a step where no network fits, that bound is judged on an OTA at the highest gain of 5, which draws the least current at that GBW. The 15 µA kept below the 60 µA limit covers the crossing corner ss at 3.63 V and 125 °C with bcs passives, the mismatch of the bias and the extracted stage. The default of 3.5 MHz is held to the 60 µA limit only. A target fixes the GBW with gbw_mhz, for example to save current on a slow target, and that GBW is held to the same bound as a raised one. The sizing report names the GBW in its network table and says whether it was the default, raised or given, and its table of the predicted OTA gives the supply current and the phase margin at each corner at that GBW.

| Target | GBW | Supply at fast_hot | Least phase margin |
|---|---|---|---|
| −1 µs at 85 kHz (reference) | 3.5 MHz, the default | 44.26 µA | 65.6° |
| −1.2 µs at 140 kHz | 4.0 MHz, raised | 35.04 µA | 72.9° |
| −0.6 µs at 220 kHz | 5.0 MHz, raised | 39.56 µA | 67.8° |

tests/gbw.test holds the predicted GBW, supply current, delay at 1 kHz and crossing of both raised targets to ngspice on the written schematic at tt within 15%. In its run they lie within 3.3%, 0.4%, 0.6% and 1.7% for −1.2 µs at 140 kHz and within 2.3%, 0.4%, 0.1% and 1.1% for −0.6 µs at 220 kHz.

## gm/ID tables

`daysa tables` sweeps VGS of sg13_hv_nmos and sg13_hv_pmos from 0 to 2.5 V in 10 mV steps, at W = 10 µm and L = 0.5, 1, 2, 4, 8 and 16 µm, with |VDS| = 1.0 V and VSB = 0. Each corner is one ngspice process with one model load, on one thread in its own folder, and the three corners run side by side with a fourth process that measures mismatch. The tables go to build/gmid/CORNER.tsv, one row per device, length and VGS, with magnitudes for the PMOS device.

The mismatch run places 200 devices of each type at W = L = 2 µm in the kit's tt mismatch library, each drawing its own offsets, with |VGS| = 1.2 V and |VDS| = 1.0 V, beside one device without mismatch. Each device's offset is its current's departure from that device over its own gm, and the standard deviation of the offsets times √(W·L) is the device's Pelgrom coefficient. It goes to build/gmid/mismatch.tsv (columns device, w_um, l_um, samples, sigma_v and area_v_um). In its run the coefficients are 7.40 mV·µm for sg13_hv_nmos and 4.76 mV·µm for sg13_hv_pmos, within 4% of the kit's threshold and mobility mismatch parameters worked by hand.

| Column | Quantity |
|---|---|
| device, l_um, vgs_v | nmos or pmos, channel length, gate-source voltage |
| id_w_a_per_um | drain current per µm of width |
| gm_id_per_v | gm/ID |
| gds_id_per_v | gds/ID |
| cgg_w_f_per_um | gate capacitance per µm of width |
| vdsat_v | saturation voltage |

| Corner | Process | Temperature | VDD | Resistors, capacitors |
|---|---|---|---|---|
| tt | tt | 27 °C | 3.3 V | typical |
| slow_cold | ss | −40 °C | 2.97 V | wcs |
| fast_hot | ff | 125 °C | 3.63 V | bcs |

## The amplifier

The OTA is a two-stage Miller amplifier. A PMOS input pair, each side split into two devices for a common centroid and placed in its own well on the tail node, drives an NMOS mirror. The second stage is an NMOS common source with a PMOS current-source load. CC is a cap_cmim with its bottom plate on OUT, in series with an NMOS in triode (Rz) whose gate sits on the bias cascode line. The PMOS pair takes an input near VDD/4, where NGD sits.

The bias is a constant-gm cell. Its PMOS side mirrors 1:4, the wide device with its source resistor in rppd in a well of its own, so that both devices see no body effect, as in the tables. Its NMOS side is a cascoded mirror of stacked diodes. The bias current therefore follows only the source resistor and the devices, and the input gm, with it the GBW, follows that resistor and CC. The NMOS mirror (MN1, MN2) is long, because its mismatch would otherwise set most of the spread of the supply current.

The start-up has no memory, so with EN high the zero-current state is no DC solution. A leak of two PMOS devices of 0.3/10 µm in the well on VDD, a diode MSD from VDD and a device MSG whose gate is the cascode line VNC, charges the kick node KICK while the core carries no current, because VNC then sits near VSS. KICK turns on the kick device MK, which pulls VBP down through the enable switch MKE. A copy of the NMOS bias current (MSN, on VBN) discharges KICK, so the kick ends only when current flows through the NMOS side of the core, not when the kick itself has pulled VBP down. The leak draws from VDD and not from VBP, because a leak from VBP loses its drive as soon as MK moves VBP. On the extracted OTA at slow_cold, where KICK carries 39.9 fF of wiring, such a leak charged KICK with 13 pA and the stage started about 105 µs after a supply ramp (design review, finding S5). Once the bias runs, MSG still conducts a little, because VNC sits below LK, and MSN sinks that current with KICK held a few millivolts above VSS, so MK stays off. That current is largest at fast_hot, where it must stay under 100 nA.

When EN is low, an inverter drives ENB high, a PMOS switch ties VBP to VDD, NMOS switches tie VBN, VNC, the mirror gate and the second-stage gate to VSS, and MKE holds the kick off. OUT then falls to VSS through Rf and Rg. KICK is charged by the leak in power-down, so the kick acts as soon as EN returns.

| Port of lpngd_ota | Function |
|---|---|
| INP | non-inverting input, from NGD |
| INN | inverting input, from the divider tap |
| OUT | output |
| EN | high powers the OTA |
| VDD, VSS | supply |

| Port of lpngd_gain | Function |
|---|---|
| OUT | top of Rf |
| FB | tap between Rf and Rg |
| VSS | bottom of Rg, substrate of the units and both dummies |

DAYSA sizes the OTA in these steps:

1. CC is a square cap_cmim unit of 1 pF, and gm1 = 2π·GBW·CC at the planned GBW of 3.5 MHz. The input pair runs at gm/ID = 15 with L = 1 µm, which sets the tail current and, from ID/W, the pair's width.
2. The bias core runs at gm/ID = 8 with L = 2 µm and 2 µA a branch. The source resistor is the difference of VSG between the two densities, read from the table, over the bias current. The bias current is then solved at each corner from that corner's table and the resistor at its corner and temperature.
3. The second-stage NMOS needs gm6 = 2.2·2π·β·GBW·CL with CL = 5 pF and β = Rg/(Rf+Rg), which puts the output pole 2.2 times above the loop crossing. It is sized at gm/ID = 12 at slow_cold, where the bias current is lowest, with at least 6 µA. The PMOS load carries that current plus VOUT/(Rf+Rg) at slow_cold, and is scaled to typical by the ratio of the bias currents.
4. The mirror load and the NMOS bias cascodes run at the second stage's current density, so that the mirror's drain sits at the second stage's gate voltage. The NMOS bias mirror takes the shortest of L = 2, 4, 8 and 16 µm at which the predicted spread of the supply current over mismatch is at most 3.5% of its mean, with the width that gives it the cascodes' VGS, so that VBN still equals the second stage's gate voltage. DAYSA refuses a target that no length brings under 3.5%.
5. Rz is 3/gm6, which puts the zero of Rz and CC in the left half-plane. Its width takes the triode conductance as the slope factor n times gm at the same overdrive, with n read from the weak-inversion peak of gm/ID.
6. Rf and Rg are equal rppd units sized from the kit model, and Rf + Rg is 300 kOhm. Their counts are the pair with the gain nearest 1/α and at most 32 units, the fewer units on a tie, repeated while a unit would be longer than 80 µm and the repeat stays within 32 units. The reference target's gain of 1.96 is drawn as 15 units of Rf over 16 of Rg, a gain of 1.9375.

The sizing report lists every device with its width, length, current and gm/ID, and predicts at each corner the bias, tail and load currents, the supply current (bias, tail and load only), the GBW, the DC gain, the loop crossing with the output pole counted, the output pole, a phase-margin estimate with the extracted reference stage's wiring at X1 (80 fF), at OUT with SENSE (200 fF) and at FB (67 fF) counted, the output slew and τamp = 1/(2π·β·GBW). For the reference target, the report that `make` writes predicts 3.50 MHz of GBW and a supply current of 28.5 µA at tt, 19.8 µA at slow_cold and 44.3 µA at fast_hot. DAYSA refuses a target whose OTA would draw more than the 60 µA of the active supply row at any corner.

The report also predicts the spread of the supply current over mismatch at tt. The threshold offsets of MP1, MP2, MN1, MN2, M5 and M7, each the measured Pelgrom coefficient over √(W·L), are carried one at a time through the linearised loop and the PMOS mirrors and added in power. The loop sets VSG(MP1) − VSG(MP2) = I·RS, so an offset moves the bias current by that offset over I·RS − 1/(gm/ID of MP1) + 1/(gm/ID of MP2), 83.2 mV for the reference. An offset of the NMOS mirror enters as its current error over gm/ID of MP1. For the reference, the report predicts σ = 0.895 µA, 3.14% of 28.5 µA, with the mirror at 16.86 µm / 16 µm. tests/startup.test holds that prediction to a 30-sample run at tt (2.81%), and ota_size.test shows the prediction falling from 11.1% at L = 2 µm to 3.1% at L = 16 µm.

The testbenches in benches/ run the OTA with its divider and a 5 pF load, with INP at α·VDD/2:

| Bench | Stimulus | Figures |
|---|---|---|
| ota_open.sp | .op, then .ac with a DC servo from FB to INN, which is held at AC ground | bias_ua, tail_ua, load_ua, gm6_us, rz_kohm, a0_db, gbw_mhz (gain times frequency at 100 kHz), ugf_mhz, pm_unity_deg, loop_cross_mhz and pm_deg (at the loop crossing of the drawn gain) |
| ota_closed.sp | .ac of the OTA in its drawn gain | tau_amp_ns, the group delay at 10 kHz |
| ota_supply.sp | .op with EN high, then with EN low | idd_on_ua, kick_na, leak_na and sense_na (the currents of MK, MSD and MSN), lk_v, vnc_v and kick_v, idd_off_ua |
| ota_enable.sp | EN rises at 1 µs from the EN-low state | idd_start_ua, idd_ratio and out_error_pct at the end against the EN-high operating point, rise_90_us |
| ota_slew.sp | INP steps from VSS to its working level | slew_v_per_us |

tests/ota.test holds the predictions to these benches on the reference target. In its run, ngspice gives 3.34 MHz of GBW (|A|·f at 100 kHz) and 28.3 µA at tt against the predicted 3.50 MHz and 28.5 µA, a phase margin of 68.5° at the loop crossing against the estimated 67.4°, and an amplifier delay of 86.1 ns against the predicted 88.2 ns. The bias starts from zero current at all three corners. Once it runs, MK carries under 1 nA at every corner (0.02 nA at fast_hot) and MSN carries 1.91 nA at tt, 0.0001 nA at slow_cold and 42.4 nA at fast_hot, against the limit of 100 nA.

## Delay trim

C is a fixed part C0 plus four binary groups of equal cap_cmim units, so the trim code sets C = (C0 units + code) × one unit. The trim is searched once at 27 °C, and the code nearest the target delay at 1 kHz is kept, the lower code on a tie. The range is planned from the capacitance needed at every pairing of the resistor and capacitor corners (typ, bcs, wcs), with τamp ±20% and Cp ±50%, and 10% of guard beyond each end. The sizing report lists the code that DAYSA predicts for each pairing, and for each corner the code, the delay at 27 °C at that code, and the delay at 1 kHz and 10 kHz and the crossing at the corner's own temperature, trimmed and at the typical code. Each pairing's code takes the amplifier delay of its resistor corner, because the bias resistor sets the GBW, with CC at the pairing's own capacitor corner.

The report's corner table tells you how far each corner stays from your target after the trim. The row at 27 °C shows what the trim can reach, one code step from the target at most. The rows at 1 kHz and 10 kHz add the drift from 27 °C to the corner's own temperature, which no trim at 27 °C removes. The untrimmed rows show what the trim wins. For the reference target (−1 µs and 85 kHz) the report that `make` writes gives:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Trim code | 6 | 2 | 12 |
| Group delay at 1 kHz and 27 °C, at that code (µs) | −1.035 | −1.021 | −0.995 |
| Group delay at 1 kHz (µs) | −1.035 | −1.207 | −0.775 |
| Group delay at 10 kHz (µs) | −0.994 | −1.142 | −0.757 |
| Crossing (kHz) | 82.70 | 70.22 | 108.70 |
| Untrimmed group delay at 10 kHz (µs) | −0.994 | −1.527 | −0.526 |
| Untrimmed crossing (kHz) | 82.70 | 53.55 | 143.78 |

tests/stage.test holds this table, read from the report by its column names, to the ac testbench at each corner, and the untrimmed rows to an ngspice run at the typical code at the corner's temperature. It also runs the trim search at the six mixed pairings and finds DAYSA's code at each.

| Port | Function |
|---|---|
| TRIM0 | switches 1 unit |
| TRIM1 | switches 2 units |
| TRIM2 | switches 4 units |
| TRIM3 | switches 8 units, the largest group |

A high bit connects its group to NGD through an NMOS switch. While a bit is low, a PMOS switch driven by the same bit ties the group's switched plate to IN. The plate of an off group is therefore never left floating, and a falling input cannot pull it below VSS, where the switch would conduct and draw charge from NGD. The bottom plate of every group faces IN, which is driven from a low impedance.

## The stage

The stage `lpngd` joins the three cells. IN drives the network, NGD drives INP of the OTA, the divider hangs from SENSE, and its tap FB returns to INN.

| Port | Direction | Function |
|---|---|---|
| IN | input | signal input, common mode VDD/2, from a source below 1 kOhm |
| OUT | output | advanced output, common mode VDD/2, load 5 pF |
| SENSE | input | feedback tap, tied to OUT at the load |
| EN | input | high (VDD) powers the stage and low (VSS) powers it down. Drive it from 3.3 V logic with a fast edge, such as the 10 ns of the enable testbench. An EN that rises over microseconds, from an RC filter or a weak driver, fails the enable row (enable_settle), because at the slow and cold corners the bias can stay off for far longer than 10 µs |
| TRIM0 to TRIM3 | input | delay trim code, static, set once at 27 °C. Drive each bit to VSS or VDD, because a 1.2 V core-logic high leaves its group unconnected |
| VDD, VSS | supply | 3.3 V ±10%, ground and substrate |

Seven testbenches measure it, with IN at VDD/2 and 5 pF on OUT. signoff runs them on the extracted stage at every corner, and runs the ac and supply testbenches again on 30 mismatch samples.

| Bench | Stimulus | Figures |
|---|---|---|
| ac.sp | the trim search, then .ac from 100 Hz to 10 MHz at the corner's temperature tj | trim_code, gd_1k_trim_us, gd_1k_us, gd_10k_us, gain_1k_db, f_cross_khz |
| supply.sp | .op with EN high, then with EN low | idd_on_ua into VDD, idd_off_ua into VDD plus into IN |
| enable.sp | the trim search and an .op with EN high for the reference, then EN rising in 10 ns at 1 µs from the EN-low operating point (40 µs after the edge), and EN low for 1 µs from the running stage (35 µs after EN returns) | settle_us, startup_us, settle_restart_us |
| ramp.sp | the trim search and an .op with EN high for the reference, then VDD ramping from 0 in t_ramp (10 µs) with EN tied to VDD and IN at half of it, from all nodes at 0 V (30 µs after the ramp) | settle_ramp_us, startup_ramp_us |
| loop.sp | .ac twice from 10 Hz to 100 MHz, with a voltage and then a current injected between OUT and SENSE | lg_1k_db, ugf_mhz, pm_deg |
| noise.sp | the trim search, then .noise from 1 Hz to 100 kHz | vn_out_uv |
| advance.sp | the trim search, an .ac at the corner, then a tone run and a pulse run on IN (see Time advance) | gd_1k_us, phase_delay_F_us and gain_F at each tone F, and from `daysa advance` tone_advance_us, tone_error_pct, tone_rmse_pct and the same for the pulse |

The trim search is one control block, benches/trim_search.inc, which every testbench whose figures depend on C includes. It runs sixteen .ac runs of three points around 1 kHz at 27 °C, one for each code, and then returns to tj. It sets each code with `alter` on the TRIM sources and switches the temperature with `option temp`. It never calls `reset`, which would put back the corner's temperature. The code nearest the target delay (the parameter gd_target_us, −1.0 by default) is kept, and a code wins over a lower one only when it lies nearer by more than 1 ps, so that rounding decides no tie. The crossing is in the ac testbench's may_fail and is printed only where the delay crosses zero, so that the gain is still measured on a stage that never crosses. The supply testbench counts the current into VDD and into IN by size, so that a current that returns through IN cannot cancel one drawn from VDD.

Every testbench first checks that the stage is running, in benches/running.inc. An .op can converge to a bias caught at zero current without an error, and such a stage then feeds nonsense delays to the trim search. At 27 °C, where the trim is searched, and at the corner's temperature, OUT must lie within 10% of VDD/2 and the current into VDD must be at least 11 µA, which lies between the dead bias (2 to 7 µA) and the running stage's lowest over mismatch. Otherwise nothing is measured, no trim code is chosen, and a measure past the end of a short transient fails, which voids the run. A value that is missing or not finite fails the check.

The enable and ramp testbenches never take their reference from the end of their own runs. OUT and the supply current are referred to their EN-high operating point, from an .op of their own at the corner. settle_us is the last time after the EN edge at which OUT lies outside 1% of that reference, and startup_us the same for the supply current, each interpolated between the two time points around the band's edge. A supply current that is still outside 1% at the end reads as the whole 40 µs. The run is void when OUT ends more than 1% off its reference or the supply current ends below half of it, so a bias that never starts gives no settle time at all. The 40 µs cover the network's own settling after R1 reconnects at EN, about 4.6·τp. settle_restart_us is the last time OUT lies outside 1% of the reference after EN returns, and settle_ramp_us and startup_ramp_us the same for OUT and the supply current after the end of the ramp, each 0 when the wave has settled before. Both testbenches share this measure in benches/settle.inc. The ramp has a testbench of its own, so that a stage that fails to start after a ramp cannot void the EN-step figures of the same corner. Its ramp time is the parameter t_ramp, so `signoff sim signoff/lpngd.toml ramp --at t_ramp=1u` runs a 1 µs ramp. The ramp row enable_ramp is one of the project's own in signoff/lpngd.toml and holds settle_ramp_us to the enable row's 10 µs.

The loop testbench breaks the loop between OUT and SENSE, where the OTA's output and the divider's 300 kOhm are of the same order, so one injection alone would misread the loop. It injects a voltage in series and then a current into SENSE and combines the two as T = (Tv·Ti − 1)/(Tv + Ti + 2) (Middlebrook's double injection). The crossing and the phase margin are in the testbench's may_fail and printed only where the loop reaches unity, so that lg_1k_db is still measured on a loop that never does. The noise testbench integrates the output noise over the band in ngspice (onoise_total).

| Figure | tt | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| settle_us | 5.49 | 6.43 | 4.15 | at most 10 |
| startup_us | 1.55 | 1.77 | 1.39 | at most 3 (stretch) |
| settle_restart_us | 4.24 | 4.79 | 3.40 | none |
| idd_on_ua | 28.34 | 19.57 | 44.35 | at most 60 |
| lg_1k_db | 63.8 | 62.3 | 64.9 | at least 40 |
| ugf_mhz | 1.58 | 1.30 | 1.92 | none (stretch) |
| pm_deg | 64.4 | 65.0 | 62.7 | at least 60 (stretch) |
| vn_out_uv | 93.6 | 83.5 | 106.7 | none (stretch) |

Over the 30 mismatch samples of that run the supply current at tt spreads by σ = 2.81% of its mean, which the project's row idd_match holds to at most 5%.

These figures are from a `signoff run signoff/lpngd.toml` on the reference target's schematic, at commit 8eb9b67, before the stage was laid out. The sign-off now runs the testbenches on the extracted stage, whose figures doc/extraction.md gives. slow_cold settles last, because its trimmed network has the longest τp. Once R1 reconnects, NGD falls from VDD/2 to α·VDD/2 with τp, so OUT is within 1% after τp·ln(100·(1 − α)/α). tests/stage.test works that out from R, R1 and C at the code found (τp of 1.18, 1.38 and 0.89 µs) and gets 5.37, 6.29 and 4.05 µs, within 2.4% of the testbench. After the supply ramp, IN and with it NGD have followed VDD, so OUT settles sooner than after EN. Most of the output noise is flicker noise. At tt the output density falls from 28.7 µV/√Hz at 1 Hz to 0.27 µV/√Hz at 10 kHz and 0.15 µV/√Hz at 100 kHz, in a run of noise.sp. With the start-up branch left out of the OTA by the deliberate-bug patch tests/faults/no_startup.patch, the .op still finds the running state, but after EN rises the bias stays off at every corner and the enable run is void, which the sign-off's fault no_startup counts as a failure of the enable row.

tests/stage.test holds the stage to DAYSA's predictions. In its run, at tt, ngspice finds code 6 with −1.037 µs at 1 kHz and a crossing at 82.95 kHz, against the predicted −1.035 µs and 82.7 kHz, a GBW of 3.43 MHz inside the stage against 3.50 MHz, and 28.3 µA against 28.5 µA. The search finds the predicted code at every corner (6, 2 and 12), its delay at 27 °C equals a separate run at 27 °C at that code, and the delay at 10 kHz lies within 0.7% of a hand calculation from R, R1, C and τamp. gd_10k is −0.997, −1.146 and −0.759 µs at tt, slow_cold and fast_hot. The sizing report gives −0.526 and −1.527 µs untrimmed at fast_hot and slow_cold, both outside the window of −1.4 to −0.65 µs, so the trim is what holds that row.

tests/startup.test runs the stage's schematic from every start it must survive. In its run the ramp testbench, with its ramp time set for each case, and the enable testbench, with its EN-low time set for each case, give:

| Case | tt | slow_cold | fast_hot |
|---|---|---|---|
| VDD ramp of 1 µs, settled after its end (µs) | 5.02 | 5.96 | 3.68 |
| VDD ramp of 10 µs | 2.95 | 3.68 | 1.97 |
| VDD ramp of 100 µs | 0.24 | 0.49 | 0.00 |
| EN low for 1 µs, settled after EN returns (µs) | 4.24 | 4.79 | 3.40 |
| EN low for 100 ns | 1.68 | 1.73 | 1.53 |
| EN low for 20 ns | 0.28 | 0.26 | 0.24 |

An .op of the supply testbench started from a .nodeset of the dead bias (VBP and RS at VDD, the NMOS gate lines, OUT and KICK at VSS) lands on the running operating point at every corner, within 0.1% of the supply current and of OUT. The slow_cold mismatch sample 133 of seed 20261225, whose trim search once ran on a dead bias, is rerun with `signoff sim signoff/lpngd.toml ac --corner slow_cold --samples 133 --seed 20261225 --schematic`. The test accepts that sample only as a running stage (every trim code between −3 and 0 µs and gd_10k in its window) or as a run refused by the running check. In its run the sample is running.

The same test file holds the leak to hand calculations from the curves of its two devices. A run of two lone 0.3/10 µm PMOS devices sweeps the LK node, one as the diode from VDD and one under MSG's gate and drain voltages, and the test finds the LK voltage at which both carry one current. In its run, the dead-state leak at slow_cold (VBP held at VDD, VNC and KICK at 0 V) is 142.9 nA in the OTA and 142.9 nA by hand, and the running-state leak at fast_hot is 42.42 nA in the supply testbench and 42.42 nA by hand, with VNC at 1.625 V and KICK at 1.5 mV. The hand figure comes from the same device models, so it checks the reading of the OTA's operating point rather than the models.

enable_ramp and idd_match are rows of the project's own in signoff/stage.toml. The ramp row is held on the extracted stage by the sign-off and on the schematic by tests/startup.test, and doc/extraction.md gives the extracted stage's start-up at the crossing corners as well. doc/crossings.md gives every row at the crossing corners that the specification's ranges allow beyond its three corners, run outside CI with `signoff sim signoff/crossings.toml`.

### Time advance

The advance testbench shows in the time domain what the ac testbench measures as group delay. After the trim search at 27 °C it runs an .ac at the corner for GD(1 kHz) and for the phase delay −φ(f)/(2πf) and gain at each tone, and then two transients from the EN-high operating point, with IN around VDD/2.

| Run | Stimulus on IN | Record |
|---|---|---|
| tone | five tones at 0.7, 1.9, 3.7, 6.1 and 9.1 kHz, 60 mV each, at phases of 0, 1.3, 2.9, 4.4 and 5.6 rad, faded in with a raised cosine over 0.3 ms | 0.3 to 2.3 ms |
| pulse | a Gaussian pulse of 0.4 V with σ = 60 µs, centred 6σ after 0.5 ms at VDD/2 | 0.3 to 1.22 ms |

The control script writes each stimulus as a PWL vector with a point every 1 µs and sets it with `alter`, so the spectrum stays below 10 kHz and no edge reaches the stage's gain of 1/α at high frequency. Each transient runs with a maximum step of 100 ns. IN and OUT are written with `wrdata` on a uniform 10 ns grid (`linearize`) into advance_tone.txt and advance_pulse.txt in the run folder, beside advance.txt, which holds GD(1 kHz) and the two record lengths.

`daysa advance [FOLDER]` is the testbench's post script in signoff/stage.toml, and reads the folder that signoff gives in SIGNOFF_DIR when no folder is named. For each run it finds the lag that maximises the normalised cross-correlation of OUT against IN within ±5 µs. At each lag the two overlapping segments are taken less their own means, and the sum of their products is divided by the root of both energies. A plain sum of products would not do, because the five tones end in no whole cycle, so its peak follows the ends of the record. The lag is searched on a 100 ns grid and then on the 10 ns grid around the best point, and a parabola through the peak and its two neighbours gives the advance, which is positive where OUT leads IN. The error is 100·(advance − |GD(1 kHz)|)/|GD(1 kHz)|. The RMSE follows equation 29 of OTA-C Signal Delay Compensation Circuit for Transimpedance-Mode Audio Signal Processing Systems (Section 5). OUT is shifted later by the advance, with linear interpolation between samples, and over the overlap both segments are taken less their mean and scaled to unit peak, so that a pure shift reads 0. The script exits non-zero on a missing or short file, a line it cannot read, a time off the grid, a flat waveform or a peak on the edge of the lag window, so a run that cannot be measured voids its corner.

| Figure | tt | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| gd_1k_us | −0.9716 | −1.2212 | −0.7845 | none |
| tone_advance_us | 0.9646 | 1.2075 | 0.7809 | none |
| tone_error_pct | −0.72 | −1.12 | −0.47 | −20 to 20 |
| pulse_advance_us | 0.9706 | 1.2193 | 0.7841 | none |
| pulse_error_pct | −0.10 | −0.15 | −0.06 | −20 to 20 |
| tone_rmse_pct | 0.076 | 0.120 | 0.050 | none (stretch) |
| pulse_rmse_pct | 0.016 | 0.025 | 0.011 | none (stretch) |

These figures are from `signoff sim signoff/lpngd.toml advance` on the extracted stage at commit 52a1f21. GD(1 kHz) here is measured at the corner's temperature after the trim at 27 °C, so it differs from the −1 µs target at the cold and hot corners. The three corners ran in parallel in about 4.0, 6.5 and 4.3 minutes, most of it in the two transients.

tests/advance.test holds `daysa advance` to synthetic waves built from the testbench's own tones, phases and record lengths: shifts of 1.000 µs (tones and pulse), 1.004 µs, 4.9 µs and −1.000 µs, shifts just past the window, a second and lower correlation peak before and then after the true one, a garbled, short, flat or missing file, and the RMSE against a hand calculation. It also runs the testbench at tt on the schematic and compares the tone run's advance with the phase delay of its .ac run at the five tones, each weighted by the tone's power at OUT. In its run the two are 1.029 and 1.034 µs, 0.48% apart, against a limit of 2%.

The advance equals |GD(1 kHz)| only for content well below the crossing. In the run above, the phase delay at 9.1 kHz lies within 1% of GD(1 kHz) at tt (−0.962 against −0.972 µs), and the gain stays within 0.6% of its value at 0.7 kHz. Toward the crossing (f_cross_khz, at least 60 kHz by the specification) the group delay falls to zero, and the gain rises toward that of the amplifier, 1.94 for the reference target, because the network passes high frequencies unattenuated. Content there is advanced less and comes out larger, so an input with much of its energy near the crossing reads a smaller advance and a larger RMSE than the figures above. For an advance within about 1% of |GD(1 kHz)|, keep the input's band below a tenth of the crossing.

## Layout

Each cell is drawn by a Magic Tcl script in layout/ from the parameters that DAYSA writes to build/NAME/layout/CELL.params, with the kit's device generators. `make` runs each script in its own folder under build/NAME/magic/, copies the GDS to build/NAME/gds/ and adds the EXTBlock and nSD layers that Magic leaves out of rhigh and rppd. The scripts share layout/lib.tcl, which holds the drawing primitives (rectangles, wires, vias, device placement, terminals and port labels) and the structures that repeat: a row of resistor units wired head to head on tracks above and below it, a cap_cmim array with its plate bridges and straps, substrate tie strips and a closed substrate ring, and an n-well with a closed tap ring.

A script checks its parameter file before it draws anything. A missing key, an unknown or repeated key, a value that is not a decimal length or a whole count, and a unit order that does not hold the counts are refused with the key and the value, a non-zero exit and no GDS left in the folder, for example:

```
lpngd_gain: parameter unit_l must be a length in um above 0, not '37.4x'
```

### The gain cell

Rf and Rg are one row of equal rppd units drawn with `bar 0`, with a dummy at each end whose heads and body are tied to VSS. DAYSA writes the order of the units along the row as unit_order. Unit k of a resistor of n units aims at (2k + 1)/2n of the row, and the units are placed in the order of their aims, so each unit lies within half a unit pitch of its even share and the order reads the same from either end. The centroids of Rf and Rg then lie at the middle of the row, or within one unit pitch of each other where both resistors have an odd count and one unit of each aims at the middle. For the reference target, 15 units of Rf and 16 of Rg alternate, starting and ending with Rg.

Rf is wired from its left end, where OUT enters on Metal3, and Rg from its right end, so both meet FB at the right edge. The last unit of Rg and the dummies reach VSS on Metal1. A closed substrate ring encloses the row, and its long sides are the tie rows along both sides of the row. The reference cell is 69.90 × 43.26 µm in the `make` run, and the sign-off run gives its area as 3,085 µm². In that run its drc, lvs with device sizes and pex pass, as they do for lpngd_net, and they pass for both cells of targets/sensor7.tcl with `-D target=sensor7` as well. tests/gain_layout.test extracts the cell with `signoff extract` and holds its ratio of FB over OUT to the schematic's within 0.5% (0.51613 in both, 16/31 by hand), also at gains of 5, 1.61 and 3.71.

### The OTA cell

The OTA is placed in four rows from the bottom, each with a routing channel above it:

| Row | Devices |
|---|---|
| 1 | the NMOS bias mirror MN1 and MN2, on a tie row |
| 2 | M3 and M4 with a dummy at each end, M6, MRZ, the bias cascodes, the start-up and the power-down switches, on a tie row |
| 3 | M5, M7, MP1, the start-up leak, the EN inverter's PMOS and MOP, in an n-well on VDD |
| 4 | the input pair as M1A M2A M2B M1B with a dummy at each end in an n-well on TAIL, MP2 in an n-well on RS, the source resistor and CC |

Each n-well has a closed n+ tap ring tied to the bulk net that the netlist gives its devices, and the dummies of the pair have all four terminals on TAIL. The source resistor is a row of rppd units with a dummy at each end inside a substrate ring of its own, and the netlist lists those two dummies as it lists the divider's. CC has its top plate on Z, brought out on TopMetal1 past the bottom plate and down to Metal5, and its bottom plate on OUT. A closed substrate ring tied to VSS encloses the whole cell.

Every terminal reaches its net through a pin on Metal3: a tab beside each source and drain stripe and above each gate contact of a one-finger device, and Metal3 straps across the drains, the sources and the gate contacts of a device with several fingers. From each pin a Metal4 riser runs up to the net's Metal5 track in the channel above the row, and a net in more than one channel, or a port, has a Metal4 trunk at the left edge that joins its tracks. The ports INP, INN, OUT, EN, VDD and VSS are labelled on their trunks at the bottom of the cell. Risers take the x of their pins, tracks the y of their nets and trunks an x of their own left of every pin, so wires of two nets meet on no layer while the pins of a row lie at different x, which the placement keeps and LVS confirms.

In the sign-off run the reference OTA is 16,045 µm² (129.65 × 122.70 µm in the `make` run), and its drc, lvs with device sizes (39 devices and 6 ports) and pex pass, as they do for targets/sensor7.tcl and for −0.6 µs at 220 kHz at 5.0 MHz. tests/ota_layout.test extracts the OTA with `signoff extract` and runs benches/ota_open.sp at tt on the extracted and on the schematic OTA. In its run the extracted OTA has a GBW of 3.317 MHz against 3.337 MHz on the schematic and 3.498 MHz predicted, and a phase margin of 65.95° against 68.54°. The extracted capacitance is 47.35 fF on INP and 48.81 fF on INN, most of it on the Metal4 trunks, and INP's share loads NGD beside the 11.17 pF of C.

### The stage

lpngd holds lpngd_net on the left and lpngd_ota right of it, each from its own drawing in build/NAME/magic/, and lpngd_gain in one of two floorplans, whichever gives the smaller stage:

| Floorplan | Divider | OTA | NGD to INP |
|---|---|---|---|
| under | under the OTA, right of the OTA's ports | raised 3 µm above the divider | along the lane, up on Metal5 1 µm left of the OTA, and along the foot of the OTA's trunks |
| beside | right of the OTA | raised so that the label of its INP port lies level with the network's NGD lane | straight along the lane |

The label of INP lies at the foot of its trunk, below every track of the OTA. NGD leaves the network on its lane in Metal4 and reaches the INP trunk on Metal5, away from OUT and EN: it crosses only the Metal4 risers of the ports at right angles. Every other port of the cells is brought out to a pin of one channel under the stage, and the stage's ports IN, OUT, SENSE, EN, VDD and VSS are labelled on their trunks at the bottom edge, with TRIM0 to TRIM3 run down from the network on Metal2 to that edge. OUT comes from the OTA and SENSE from the divider's top, so the two meet only where the user joins them at the load. The script foresees the area of the stage in each floorplan from the cells' sizes, the trunks of the ports left of the network and the channel under the cells, and prints both with the one it chose. tests/stage_layout.test stage-floorplan-\* draws the reference's cells, where the divider goes under the OTA, and a tall divider of seven 80 µm units, which goes beside it, and holds each drawn stage within 0.2% of the area foreseen for it.

The reference and targets/sensor7.tcl take the divider under the OTA, and targets/fast120.tcl beside it, whose divider is taller (61.7 µm) and whose network is lower (131.7 µm). In the sign-off run of `make signoff` at commit 297fc5a, drc, lvs and pex pass for the stage, and every testbench runs on its extraction (parasitics "rc") at the three corners and over the 30 samples. The reference stage is 48,712 µm², within the 50,000 µm² of the stretch row on area, against 57,544 µm² with the divider beside the OTA. The extracted capacitance of NGD is 134.0 fF, of which 47.4 fF lies in the OTA, against the 20 fF of routing that the sizing counts at NGD beside the resistor chains, the trim switches and the OTA's input. doc/extraction.md sets each binding row on the extracted stage beside the schematic.

### The project's own rule check

`make rules` runs rules/check.py on every GDS that `make` draws. The script measures two of the kit's rules on the flattened cell with KLayout's region operations and prints a line for each violation with the rule, the cell, the place in µm and the measured value, then a closing line with the count of each rule. It exits with 1 on any violation and with 2 on a missing, empty or unreadable GDS or a missing top cell. A layer that the GDS does not hold is read as empty.

| Rule | Limit |
|---|---|
| LU.b | Every point of an N+ area (Activ without pSD, outside NWell) lies within 20 µm of a substrate tie (Activ with pSD, outside NWell). |
| M1.e, M2.e to M5.e | 0.22 µm on Metal1 where either line is wider than 0.3 µm, 0.24 µm on Metal2 to Metal5 where either line is wider than 0.39 µm, over a parallel run above 1 µm |
| M1.f to M5.f | 0.6 µm where either line is wider than 10 µm and the run is above 10 µm |
| TM2.bR | 5 µm on TopMetal2 where either line is wider than 5 µm, over a run above 50 µm |
| guard_ring | in lpngd_ota, every transistor gate lies inside one closed ring of substrate tie (p+ Activ with contacts and Metal1, outside every n-well) |
| well_ring | in lpngd_ota, every gate in an n-well lies inside one closed ring of n+ tap (Activ without pSD, with contacts and Metal1) in that well |

LU.b is measured from the farthest point of each N+ area, on points 0.02 µm apart over its edges and inside it, so it is stricter than the kit's deck, which flags an area only when no part of it lies within 20 µm. The kit's deck and the script therefore agree on an area that lies wholly within or wholly beyond 20 µm, and only the script flags one that straddles 20 µm. The wide-metal rules take a line as wide where it is left after shrinking and growing it by half the width, as the kit's deck does, and then measure every space of the metal over a long enough run where either of its two sides is an edge of a wide part. Two wide lines are therefore measured like a wide and a narrow one. A separation of the metal from its wide parts alone, which the kit's deck uses, misses two close wide lines, because each shields the other: the kit's deck passes two Metal1 or Metal5 lines 0.5 µm wide and 2 µm long, 0.21 µm apart, which the script flags (tests/rules.test rules-kit-wide-pair). The guard-ring and well-ring rules run where `make rules` passes `--guard-ring`, on lpngd_ota. The well-ring rule takes each n-well that holds a gate on its own and needs no ring in a well without one. A gate counts as enclosed where it lies in a hole of a ring polygon, so the tie rows that cross the OTA and join its ring do not open it. The fault guard_ring in signoff/stage.toml leaves the ring out of the OTA's layout script and must make `make rules` print a guard_ring line. The script also prints how far the farthest N+ point of each cell lies from a tie. In lpngd_net it is 9.10 µm, at the top of the widest trim switch, whose 8 µm of Activ runs from 2.4 to 10.4 µm above a substrate rail that ends at 1.3 µm. tests/rules.test holds the script to that figure worked by hand.

### The network cell

R and R1 are one row of interleaved rhigh units between the return switch and the trim switches with their plate ties. The cap_cmim array lies above them, past the Metal4 lanes of NGD, the plate nodes and IN. The reference cell is 126.68 × 153.87 µm, 19,492 µm² (from the `make` run).

| Port of lpngd_net | Direction | Function |
|---|---|---|
| IN | input | signal input, common mode VDD/2, from a source below 1 kOhm |
| NGD | output | network output, to the non-inverting input of the amplifier |
| EN | input | high connects R1 to VSS; low opens the only DC path from IN |
| TRIM0 to TRIM3 | input | delay trim code, static |
| VDD | supply | n-wells of the plate ties |
| VSS | supply | ground and substrate |

## Datasheet

doc/datasheet.md is the datasheet of the reference stage: what it does, its pins, every row of the specification with its value at each corner and its mismatch statistic, met or missed, the verdict of the run, and plots of the group delay and gain, the enable and ramp transients and the two advance runs. `daysa datasheet RUN [-o FILE]` writes it from a sign-off run folder (build/signoff/lpngd by default). A run of another target, build/signoff/lpngd-NAME, gives build/NAME/datasheet.md.

A sign-off run empties its folder first and keeps no commit or date, so `make signoff` writes commit.txt into the folder after the run, with the commit, the date and whether the tree held uncommitted changes. `daysa datasheet` refuses a run folder without it. It also refuses a value that differs from the figure printed in its own run folder, so a value filed under the wrong corner is caught, and an ac curve whose group delay at 10 kHz lies more than 1% off the judged gd_10k of its corner. The ac, enable, ramp and advance testbenches write their curves with wrdata for the plots, which daysa/plots.py draws with matplotlib.

The committed doc/datasheet.md is built from the run of `make signoff` at commit 297fc5a with a clean tree, which ended in SIGNOFF PASS, and `tclsh daysa/daysa datasheet` on its folder. Its pin table does not depend on the run and carries the generator's present text.

## Placing the block

Two views hand the stage over to a larger design. The xschem symbol symbols/lpngd.sym is drawn by hand, and its netlist line is `XNAME IN OUT SENSE EN TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS lpngd`, in the order of the .subckt line of cells/lpngd.spice. The symbol is marked as a SPICE primitive, so xschem writes no subcircuit of its own for it, and you include cells/lpngd.spice (or build/NAME/cells/ for your own target) in your deck. Each trim bit is a pin of its own, because xschem netlists a bus pin TRIM[3:0] bit 3 first, which would reverse the code. tests/symbol.test netlists a schematic in tests/cases/symbol/ with xschem and holds the delay at codes 1 and 8 through the symbol within 1% of the same codes set on the netlist directly.

The abstract lef/lpngd.lef is written by Magic's `lef write -pinonly` from the drawn stage of the reference target. It is a CLASS BLOCK macro whose every port is a PIN on the area of its label, on the metal that carries it, with all other metal under OBS. `make` writes build/NAME/lef/lpngd.lef for every target, and `make handover` refreshes the committed copy. The pins lie along the bottom edge of the block.

| Pin | Direction | Layer | Function |
|---|---|---|---|
| IN | input | Metal4 | signal input, common mode VDD/2 |
| OUT | output | Metal4 | advanced output, load 5 pF |
| SENSE | input | Metal4 | feedback tap, tied to OUT at the load |
| EN | input | Metal4 | high (VDD) powers the stage and low (VSS) powers it down. Drive it from 3.3 V logic with a fast edge, such as the 10 ns of the enable testbench. An EN that rises over microseconds, from an RC filter or a weak driver, fails the enable row (enable_settle), because at the slow and cold corners the bias can stay off for far longer than 10 µs |
| TRIM0 to TRIM3 | input | Metal2 | delay trim code, TRIM3 the largest group, a high bit connects its group. Drive each bit to VSS or VDD, because a 1.2 V core-logic high leaves its group unconnected |
| VDD | supply | Metal4 | 3.3 V |
| VSS | ground | Metal4 | ground and substrate |

The block of the reference target is 270.35 by 180.18 µm, the SIZE of its abstract, and 48,712 µm² in the sign-off run of `make signoff` at commit 297fc5a. The stage's boundary (prBoundary, from Magic's FIXED_BBOX) takes in the thick gate oxide, which reaches 0.27 µm past the substrate rings of the OTA and the divider (TGO.a), so no layer of the block lies outside its abstract. tests/lef.test lef-holds-\* holds the abstract to the GDS's bounding box. The sign-off's lef check holds the abstract to the layout (size, each pin on its own net's metal, all metal covered), and a [[rebuilt]] entry holds the committed abstract to the one just built.

### Behavioural model

model/lpngd.va is a Verilog-A model of the stage for system simulations, compiled by OpenVAF. `make` compiles it into build/NAME/model/lpngd.osdi and writes build/NAME/model/lpngd_model.spice, a subcircuit `lpngd_model` with the ports of lpngd whose model card carries the sized values of that target at tt. To use it in your ngspice deck, load the compiled model and include the subcircuit:

```
.include build/reference/model/lpngd_model.spice
XSTAGE in out out en trim0 trim1 trim2 trim3 vdd 0 lpngd_model
.control
pre_osdi build/reference/model/lpngd.osdi
.endc
```

The model holds the network (R from IN to NGD, C across it with its four trim groups, R1 to VSS switched by EN), the gain, the amplifier's closed-loop pole τamp, the output offset and resistance, the load of the divider on SENSE, and the supply current with EN high and low. A trim bit or EN above VDD/2 is high, TRIM3 switches the largest group, and with EN low OUT is pulled to VSS. After EN rises, OUT settles as the network's R1 reconnects, with τp = α·R·C. The model has no capacitance at NGD, so DAYSA lowers the base C by α·Cp/(1 − α) to keep the drawn network's delay at DC. Every parameter's default lies outside its range, so a card that misses one is refused by ngspice. The model leaves out noise, slew, the amplifier's finite loop gain and its higher poles, the dependence on supply and temperature, the process corners and mismatch, and the power-down leakage of a few pA.

benches/model.sp runs the extracted stage and the model side by side on one source, with the trim code that the search finds on the block applied to both. In `signoff sim signoff/lpngd.toml model --corner tt` at commit 2d3f34b, the model's group delay at 10 kHz lies −1.18% from the block's (−0.926 against −0.938 µs) and its gain at 1 kHz −0.016% (0.98914 against 0.98930), against the specification's 10%. tests/model.test holds the model's delay near DC to −R²C/(R + R1) + τamp by hand within 1%, and its delay at codes 1 and 8 to the schematic's within 10%, which a reversed trim would miss.

## Tests

`make test` runs every tests/*.test file in its own tclsh and prints each case as it runs. Test inputs written by the project are in tests/cases/, files from elsewhere in tests/fixtures/ and the deliberate-bug patches in tests/faults/. A failing case that signoff/pending lists as `daysa:miss:CASE` is still run and printed, and does not fail the suite where its own result differs from the one it expects. A listed case that ends in an error instead, a listed name that no test file holds, and a listed case that passes each fail the suite, the last until its row is removed. The ngspice runs of the tests are kept in build/tests/.

`make audit` checks the suite itself. It copies the project into build/audit/ once for each deliberate-bug patch in tests/faults/audit/, applies the patch there and runs the whole suite, which must fail on every copy. Each patch is a small wrong change that the suite once missed, such as the report's corner columns swapped, the tail current left out of the predicted supply, a side of an n-well's tap ring left undrawn or rhigh left without nSD in the GDS step. CI does not run it, because it runs the suite once for each of the sixteen patches; `tclsh tests/audit.tcl NAME ...` runs the named ones.

## Repository

| Folder | Contents |
|---|---|
| daysa/ | the Tcl tool and its command `daysa` |
| targets/ | sizing targets; reference.tcl is the block that CI signs off |
| cells/ | schematic netlists written by DAYSA for the reference target (`make cells` refreshes them) |
| layout/ | Magic Tcl generators, their library lib.tcl and the KLayout GDS step |
| rules/ | the project's own rule check, check.py |
| benches/ | ngspice testbenches of the cells |
| symbols/ | the xschem symbol of the stage |
| lef/ | the LEF abstract of the reference target's stage, written by `make handover` |
| model/ | the Verilog-A model of the stage |
| signoff/ | lpngd.toml, the locked lpngd.limits.toml and ssc.limits.toml, and the open items in pending |
| tests/ | tcltest files, cases, fixtures and faults |
| doc/ | design review and user documents |
