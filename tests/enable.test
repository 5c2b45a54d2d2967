# Enable testbench on hand-made waveforms

source [file join [file dirname [file normalize [info script]]] setup.tcl]

set runs [file join $scratch enable]
file delete -force $runs

# EN-high operating point of the stand-ins, and the bench's EN edge and end in us
set out_ref 1.65
set idd_ref 20.0
set en_us 1.0
set stop_us 41.0

# Run the enable bench on a stand-in whose waves stay at 0 until the EN edge
proc enable_run {name out_points idd_points {params {}}} {
    global out_ref idd_ref en_us
    stand_in_run $name enable.sp $out_ref $idd_ref [list 0 0 ${en_us}u 0] $out_points $idd_points $params
}

# Settle and start-up times of a run, and the settle time after the restart, printed with what was expected
# The stand-in's waves are the same in both runs, so OUT settles after EN returns at 6 us at its settle time less 5 us, or at 0.
proc times {name out_points idd_points settle startup {settle_restart 0}} {
    set figures [enable_run $name $out_points $idd_points]
    foreach figure {settle_us startup_us settle_restart_us} {
        if {![dict exists $figures $figure]} {
            error "the enable bench printed no $figure"
        }
    }
    puts [format "%s: settle %.4f us (expected %.4f), start-up %.4f us (expected %.4f), settle after the restart %.4f us (expected %.4f)" \
        $name [dict get $figures settle_us] $settle [dict get $figures startup_us] $startup \
        [dict get $figures settle_restart_us] $settle_restart]
    list [expr {abs([dict get $figures settle_us] - $settle) < 0.005}] \
        [expr {abs([dict get $figures startup_us] - $startup) < 0.005}] \
        [expr {abs([dict get $figures settle_restart_us] - $settle_restart) < 0.005}]
}

# Run a case that must void the bench, and return the reason ngspice gave
proc voided {name out_points idd_points} {
    set failed [catch {enable_run $name $out_points $idd_points} message]
    puts "$name: [expr {$failed ? "void: $message" : "not void"}]"
    expr {$failed && [string match *enable_end* $message]}
}

# Run a case that must void the bench through one run only, and whether it
# voided, the log names that run, and the log names no other run
proc voided_by {name out_points idd_points run} {
    global runs
    set other [expr {3 - $run}]
    set folder [file join $runs $name]
    list [voided $name $out_points $idd_points] [logged $folder "enable: run $run, "] \
        [expr {![logged $folder "enable: run $other, "]}]
}

# OUT overshoots 5% at 2 us and falls back to its reference at 6 us, so it enters the band at 5.2 us;
# the supply current overshoots 10% at 1.5 us and settles at 2.5 us, so it enters the band at 2.4 us
set out_wave {2 1.05 6 1.0}
set idd_wave {1.5 1.1 2.5 1.0}

test enable-settle-known {the settle and start-up times of known waves are read from the EN edge} -body {
    times known $out_wave $idd_wave 4.2 1.4
} -result {1 1 1}

# A late bump to 1.0101 leaves the band until 8.00099 us, one to 1.0099 never leaves it
test enable-settle-just-outside {a late bump just outside 1% sets the settle time} -body {
    times outside [concat $out_wave {7.9 1.0 8 1.0101 8.1 1.0}] $idd_wave 7.00099 1.4 2.00099
} -result {1 1 1}

test enable-settle-just-inside {a late bump just inside 1% leaves the settle time alone} -body {
    times inside [concat $out_wave {7.9 1.0 8 1.0099 8.1 1.0}] $idd_wave 4.2 1.4
} -result {1 1 1}

test enable-settle-below {a late dip just outside 1% below the reference counts as well} -body {
    times below [concat $out_wave {7.9 1.0 8 0.9899 8.1 1.0}] $idd_wave 7.00099 1.4 2.00099
} -result {1 1 1}

# The later of two excursions decides, whichever is the larger
test enable-settle-later-small {a small late excursion after a large early one decides} -body {
    times later_small [concat $out_wave {6.9 1.0 7 1.2 7.1 1.0 7.9 1.0 8 1.0101 8.1 1.0}] $idd_wave 7.00099 1.4 2.00099
} -result {1 1 1}

test enable-settle-later-large {a large late excursion after a small early one decides} -body {
    times later_large [concat $out_wave {6.9 1.0 7 1.0101 7.1 1.0 7.9 1.0 8 1.2 8.1 1.0}] $idd_wave 7.095 1.4 2.095
} -result {1 1 1}

test enable-startup-later {a late step of the supply current sets the start-up time, not OUT's} -body {
    times startup_late $out_wave [concat $idd_wave {9.9 1.0 10 0.98 10.1 1.0}] 4.2 9.05
} -result {1 1 1}

# Ends of the run against the EN-high operating point
test enable-end-out-outside {OUT ending 1.01% off its reference voids the run} -body {
    voided end_out_outside {2 1.05 6 1.0101} $idd_wave
} -result 1

test enable-end-out-inside {OUT ending 0.99% off its reference is settled from 5.99 us} -body {
    times end_out_inside {2 1.05 6 1.0099} $idd_wave 4.99002 1.4
} -result {1 1 1}

test enable-end-supply-low {a supply current ending at 49% of its reference voids the run} -body {
    voided end_supply_low $out_wave {1.5 1.1 2.5 0.49}
} -result 1

test enable-end-supply-half {a supply current ending at 51% is not void, and its start-up time runs to the end} -body {
    times end_supply_half $out_wave {1.5 1.1 2.5 0.51} 4.2 [expr {$stop_us - $en_us}]
} -result {1 1 1}

# Either run ending off voids the bench; the EN step stops at 41 us and the restart at 40 us
test enable-end-out-first-run {OUT leaving its reference after 40 us voids the run through the EN step} -body {
    voided_by end_out_first {2 1.05 6 1.0 40.2 1.0 40.5 1.0101} $idd_wave 1
} -result {1 1 1}

test enable-end-out-second-run {OUT off its reference only around 40 us voids the run through the restart} -body {
    voided_by end_out_second {2 1.05 6 1.0 39.5 1.0 39.6 1.0101 40.4 1.0101 40.5 1.0} $idd_wave 2
} -result {1 1 1}

test enable-end-supply-first-run {a supply current falling to 49% after 40 us voids the run through the EN step} -body {
    voided_by end_supply_first $out_wave [concat $idd_wave {40.2 1.0 40.5 0.49}] 1
} -result {1 1 1}

test enable-end-supply-second-run {a supply current at 49% only around 40 us voids the run through the restart} -body {
    voided_by end_supply_second $out_wave [concat $idd_wave {39.5 1.0 39.6 0.49 40.4 0.49 40.5 1.0}] 2
} -result {1 1 1}

# Settling after the restart, where EN returns at 6 us
# A bump to 1.0101 at 14 us leaves the band until 14.00099 us in both runs.
test enable-restart-just-outside {a bump just outside 1% after the restart sets the settle time after the restart} -body {
    times restart_outside [concat $out_wave {13.9 1.0 14 1.0101 14.1 1.0}] $idd_wave 13.00099 1.4 8.00099
} -result {1 1 1}

test enable-restart-just-inside {a bump just inside 1% after the restart leaves the settle time after the restart at 0} -body {
    times restart_inside [concat $out_wave {13.9 1.0 14 1.0099 14.1 1.0}] $idd_wave 4.2 1.4 0
} -result {1 1 1}

test enable-restart-before-end {OUT settling just before EN returns gives 0 after the restart} -body {
    times restart_before_end {2 1.05 5.8 1.0 5.9 1.0101 6 1.0} $idd_wave 4.90099 1.4 0
} -result {1 1 1}

test enable-restart-after-end {OUT settling just after EN returns counts from the restart} -body {
    times restart_after_end {2 1.05 6 1.0 6.1 1.0101 6.2 1.0} $idd_wave 5.10099 1.4 0.10099
} -result {1 1 1}

# A dead stage fails the running check before either run; a stuck one runs and voids through enable_end
test enable-dead {a stage at 0 V drawing 5 uA is refused by the running check} -body {
    not_running dead enable.sp tt [list [stand_in_cell $runs dead [list "VOUT OUT VSS dc 0" "ISUP VDD VSS dc 5u"]]] \
        {{running: at 27 C OUT sits at 0 V and the supply at 5 uA} {meas tran stage_running}}
} -result {1 1 1 {}}

test enable-stuck {a stage whose .op runs but whose waves stay at zero voids the run through both runs} -body {
    list [voided stuck {} {}] [logged [file join $runs stuck] {enable: run 1, }] [logged [file join $runs stuck] {enable: run 2, }]
} -result {1 1 1}

# Bad input must fail for its own reason, which the run's log gives
test enable-missing-cell {the bench fails without the stage netlist} -body {
    refused missing enable.sp {} {} {unknown subckt: xdut}
} -result {1 1}

test enable-garbled-edge {the bench fails on an EN edge that is not a time} -body {
    set failed [catch {enable_run garbled $out_wave $idd_wave {t_en x1y}} message]
    puts "garbled: $message"
    list $failed [logged [file join $runs garbled] {t_en=\{?x1y}]
} -result {1 1}

cleanupTests
