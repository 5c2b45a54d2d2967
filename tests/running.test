# Running-stage check on hand-made operating points

source [file join [file dirname [file normalize [info script]]] setup.tcl]

set runs [file join $scratch running]
file delete -force $runs

# Mid-supply and the supply current of a running stand-in at tt
set middle 1.65
set supply 20u

# Stand-in lines with OUT and the supply current at fixed values
proc fixed {out current} {
    list "VOUT OUT VSS dc $out" "ISUP VDD VSS dc $current"
}

# OUT at a fraction of mid-supply at tt, with a running supply current
proc centred {fraction} {
    global middle supply
    fixed [format %.9g [expr {$fraction * $middle}]] $supply
}

# Run the supply bench on a stand-in that must be measured, and whether it
# passed, printed both supply figures, and logged no running failure
proc measured {name corner body} {
    global root runs
    set cell [stand_in_cell $runs $name $body]
    set folder [file join $runs $name]
    set failed [catch {daysa::bench::run $folder [file join $root benches supply.sp] $corner [list $cell] {}} figures]
    if {$failed} {
        puts "$name: refused: $figures"
        return [list 0 0 0]
    }
    puts "$name: measured, OUT [dict get $figures out_dc] V, supply [dict get $figures idd_dc_ua] uA"
    list 1 [expr {[dict exists $figures idd_on_ua] && [dict exists $figures idd_off_ua]}] \
        [expr {![logged $folder {running:}]}]
}

# Run the supply bench on a stand-in that the running check must stop
proc stopped {name corner body patterns} {
    global runs
    not_running $name supply.sp $corner [list [stand_in_cell $runs $name $body]] $patterns
}

# Values of one running-check figure in the order the log printed them
proc printed {name figure} {
    global runs
    set channel [open [file join $runs $name run.log] r]
    set text [read $channel]
    close $channel
    set values {}
    foreach {line value} [regexp -all -inline -line "^\\s*$figure\\s*=\\s*(\\S+)" $text] {
        lappend values [format %.4g $value]
    }
    return $values
}

# OUT against 10% of mid-supply, on both sides
test running-out-inside-high {OUT 9.9% above mid-supply is measured} -body {
    measured out_inside_high tt [centred 1.099]
} -result {1 1 1}

test running-out-inside-low {OUT 9.9% below mid-supply is measured} -body {
    measured out_inside_low tt [centred 0.901]
} -result {1 1 1}

test running-out-outside-high {OUT 10.1% above mid-supply is refused} -body {
    stopped out_outside_high tt [centred 1.101] {{running: at 27 C OUT sits at 1\.8166} stage_running}
} -result {1 1 1 {}}

test running-out-outside-low {OUT 10.1% below mid-supply is refused} -body {
    stopped out_outside_low tt [centred 0.899] {{running: at 27 C OUT sits at 1\.4833} stage_running}
} -result {1 1 1 {}}

# Supply current against the 11 uA floor
test running-supply-above {a supply of 11.1 uA is measured} -body {
    measured supply_above tt [fixed $middle 11.1u]
} -result {1 1 1}

test running-supply-below {a supply of 10.9 uA is refused} -body {
    stopped supply_below tt [fixed $middle 10.9u] {{running: at 27 C .*the supply at 10\.9 uA} stage_running}
} -result {1 1 1 {}}

# Temperatures in both orders at slow_cold
# The supply current follows temper, 20 uA at 27 C and 6.6 uA at -40 C in the first case,
# 5 uA and 18.4 uA in the second; the printed values show that it really moved.
test running-cold-fails {a stage that runs at 27 C but not at -40 C is refused} -body {
    set body [list "BOUT OUT VSS V = 0.5 * v(VDD, VSS)" "BSUP VDD VSS I = 20u + (temper - 27) * 0.2u"]
    concat [stopped cold_fails slow_cold $body {{running: at -40 C .*the supply at 6\.6 uA} stage_running}] \
        [expr {![logged [file join $runs cold_fails] {running: at 27 C}]}] [list [printed cold_fails idd_dc_ua]]
} -result {1 1 1 {} 1 {20 6.6}}

test running-warm-fails {a stage that runs at -40 C but not at 27 C is refused} -body {
    set body [list "BOUT OUT VSS V = 0.5 * v(VDD, VSS)" "BSUP VDD VSS I = 5u + (27 - temper) * 0.2u"]
    concat [stopped warm_fails slow_cold $body {{running: at 27 C .*the supply at 5 uA} stage_running}] \
        [expr {![logged [file join $runs warm_fails] {running: at -40 C}]}] [list [printed warm_fails idd_dc_ua]]
} -result {1 1 1 {} 1 {5 18.4}}

# Missing operating-point values
# Two sources in parallel at different values leave an .op that cannot be solved,
# so that v(out) is missing and the check keeps its failing start value.
test running-missing-op {an .op that cannot be solved is refused} -body {
    stopped missing_op tt [list "VOUT OUT VSS dc $middle" "VAGAINST OUT VSS dc 1.6" "ISUP VDD VSS dc $supply"] \
        {{running: at 27 C OUT sits at 1E\+30 V} stage_running}
} -result {1 1 1 {}}

# An .op that solves at 27 C and not at -40 C, where the square root turns negative,
# must not be read from the plot of 27 C
test running-missing-corner {an .op that solves at 27 C but not at -40 C is refused} -body {
    set body [list "BOUT OUT VSS V = 0.5 * v(VDD, VSS) * sqrt(temper + 39) / sqrt(66)" "ISUP VDD VSS dc $supply"]
    concat [stopped missing_corner slow_cold $body {{running: at -40 C OUT sits at 1E\+30 V} stage_running}] \
        [expr {![logged [file join $runs missing_corner] {running: at 27 C}]}]
} -result {1 1 1 {} 1}

# Nothing drives OUT, which ngspice leaves at 0 V after a singular matrix
test running-missing-out {a stand-in that leaves OUT undriven is refused} -body {
    stopped missing_out tt [list "ISUP VDD VSS dc $supply"] {{running: at 27 C OUT sits at 0 V} stage_running}
} -result {1 1 1 {}}

# Garbled operating-point values
# A value of 1e400 reads as infinite; ngspice cannot solve an infinite OUT, but
# an infinite current in a branch of VDD solves and prints as inf.
test running-garbled-out {an infinite OUT is refused} -body {
    stopped garbled_out tt [fixed 1e400 $supply] {{running: at 27 C OUT sits at 1E\+30 V} stage_running}
} -result {1 1 1 {}}

test running-garbled-supply {an infinite supply current is refused} -body {
    stopped garbled_supply tt [fixed $middle 1e400] {{running: at 27 C .*the supply at} stage_running}
} -result {1 1 1 {}}

# Dead stage on the ac bench
test running-dead-ac {a dead stage picks no trim code and prints no figure of the ac bench} -body {
    set cell [stand_in_cell $runs dead_ac [fixed 0 5u]]
    not_running dead_ac ac.sp tt [list $cell] \
        {{running: at 27 C OUT sits at 0 V and the supply at 5 uA} {meas tran stage_running}}
} -result {1 1 1 {}}

cleanupTests
