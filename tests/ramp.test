# Supply-ramp testbench on hand-made waveforms

source [file join [file dirname [file normalize [info script]]] setup.tcl]

set runs [file join $scratch ramp]
file delete -force $runs

# EN-high operating point of the stand-ins
set out_ref 1.65
set idd_ref 20.0

# Run the ramp bench on a stand-in whose waves start from 0 at time zero
proc ramp_run {name out_points idd_points {params {}}} {
    global out_ref idd_ref
    stand_in_run $name ramp.sp $out_ref $idd_ref {0 0} $out_points $idd_points $params
}

# Settle time after the ramp, printed against the expected one, and whether it meets the row's 10 us
proc settled {name out_points expected {params {}}} {
    set figures [ramp_run $name $out_points {4 1.0} $params]
    if {![dict exists $figures settle_ramp_us]} {
        error "the ramp bench printed no settle_ramp_us"
    }
    set settle [dict get $figures settle_ramp_us]
    puts [format "%s: settled %.5f us after the ramp (expected %.5f), limit 10 us" $name $settle $expected]
    list [expr {abs($settle - $expected) < 0.005}] [expr {$settle <= 10.0}]
}

# Run a case that must void the bench, and whether it did so through its end check
proc voided {name out_points idd_points} {
    global runs
    set failed [catch {ramp_run $name $out_points $idd_points} message]
    puts "$name: [expr {$failed ? "void: $message" : "not void"}]"
    list [expr {$failed && [string match *ramp_end* $message]}] [logged [file join $runs $name] {ramp: run 1, }]
}

# OUT rises with the ramp, overshoots 5% at 12 us and is back at 16 us, so it enters the band at 15.2 us
set out_wave {10 0.9 12 1.05 16 1.0}

test ramp-settle-known {a known wave settles 5.2 us after the 10 us ramp} -body {
    settled known $out_wave 5.2
} -result {1 1}

# The supply current overshoots 10% at 12 us and is back at 13 us, so it enters the band at 12.9 us
test ramp-startup-known {the supply current of a known wave settles 2.9 us after the ramp} -body {
    set figures [ramp_run startup_known $out_wave {10 0.5 12 1.1 13 1.0}]
    if {![dict exists $figures startup_ramp_us]} {
        error "the ramp bench printed no startup_ramp_us"
    }
    set startup [dict get $figures startup_ramp_us]
    puts [format "startup_known: supply settled %.5f us after the ramp (expected 2.9)" $startup]
    expr {abs($startup - 2.9) < 0.005}
} -result 1

# A late bump to 1.0101 leaves the band 0.00099 us after its peak
test ramp-settle-just-inside {a bump that leaves the band at 9.9 us after the ramp meets the 10 us limit} -body {
    settled inside [concat $out_wave {19.8 1.0 19.89901 1.0101 19.99901 1.0}] 9.9
} -result {1 1}

test ramp-settle-just-outside {a bump that leaves the band at 10.1 us after the ramp misses the 10 us limit} -body {
    settled outside [concat $out_wave {20.0 1.0 20.09901 1.0101 20.19901 1.0}] 10.1
} -result {1 0}

test ramp-settle-below {a late dip just outside 1% below the reference counts as well} -body {
    settled below [concat $out_wave {19.8 1.0 19.89901 0.9899 19.99901 1.0}] 9.9
} -result {1 1}

test ramp-settle-before-end {OUT settling before the ramp ends gives 0} -body {
    settled before_end {9 1.0} 0
} -result {1 1}

# The ramp time is the deck's parameter t_ramp, and the stop time follows it
test ramp-settle-short-ramp {after a 1 us ramp the same wave settles 14.2 us after its end} -body {
    settled short_ramp $out_wave 14.2 {t_ramp 1u}
} -result {1 0}

test ramp-settle-long-ramp {after a 100 us ramp the same wave has settled before its end} -body {
    settled long_ramp $out_wave 0 {t_ramp 100u}
} -result {1 1}

# Ends of the run against the EN-high operating point
test ramp-never-settles {OUT that never reaches its EN-high level voids the run} -body {
    voided never {10 0.0 40 0.0} {4 1.0}
} -result {1 1}

test ramp-end-out-outside {OUT ending 1.01% off its reference voids the run} -body {
    voided end_out {10 0.9 12 1.05 16 1.0101} {4 1.0}
} -result {1 1}

test ramp-end-supply-low {a supply current ending at 49% of its reference voids the run} -body {
    voided end_supply $out_wave {4 1.0 20 0.49}
} -result {1 1}

test ramp-end-supply-half {a supply current ending at 51% of its reference does not void the run} -body {
    set figures [ramp_run supply_half $out_wave {4 1.0 20 0.51}]
    puts "supply_half: settled [dict get $figures settle_ramp_us] us after the ramp"
    dict exists $figures settle_ramp_us
} -result 1

# A dead stage fails the running check before the ramp
test ramp-dead {a stage at 0 V drawing 5 uA is refused by the running check} -body {
    not_running dead ramp.sp tt [list [stand_in_cell $runs dead [list "VOUT OUT VSS dc 0" "ISUP VDD VSS dc 5u"]]] \
        {{running: at 27 C OUT sits at 0 V and the supply at 5 uA} {meas tran stage_running}}
} -result {1 1 1 {}}

# Bad input must fail for its own reason, which the run's log gives
test ramp-missing-cell {the bench fails without the stage netlist} -body {
    refused missing ramp.sp {} {} {unknown subckt: xdut}
} -result {1 1}

test ramp-garbled-time {the bench fails on a ramp time that is not a time} -body {
    set failed [catch {ramp_run garbled $out_wave {4 1.0} {t_ramp x1y}} message]
    puts "garbled: $message"
    list $failed [logged [file join $runs garbled] {t_ramp=\{?x1y}]
} -result {1 1}

cleanupTests
