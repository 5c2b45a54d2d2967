# Stage crossing against a one-pole amplifier

source [file join [file dirname [file normalize [info script]]] setup.tcl]

set runs [file join $scratch cross]
file delete -force $runs
set crossings [dict create]

# Crossing of the stage by an .ac run, once per case
proc simulated_cross {name alpha resistance capacitance parasitic} {
    global runs crossings
    if {[dict exists $crossings $name]} {
        return [dict get $crossings $name]
    }
    set shunt [expr {$alpha * $resistance / (1.0 - $alpha)}]
    set ground_leg 10e3
    set feedback_leg [expr {$ground_leg * (1.0 / $alpha - 1.0)}]

    # Build the one-pole amplifier
    # Open-loop gain 1e5 and unity-gain frequency at the planned GBW. The buffer
    # keeps the feedback divider from loading the one pole.
    set gbw [daysa::network::planned gbw]
    set transconductance 1e-3
    set output_resistance [expr {1e5 / $transconductance}]
    set output_capacitance [expr {$transconductance / (2.0 * acos(-1.0) * $gbw)}]

    # Build the deck
    set lines [list "stage crossing at gain [format %.2f [expr {1.0 / $alpha}]]" \
        "VIN in 0 dc 0 ac 1" \
        "R in ngd $resistance" "C in ngd $capacitance" "R1 ngd 0 $shunt" "CP ngd 0 $parasitic" \
        "GAMP 0 amp ngd fb $transconductance" \
        "RAMP amp 0 $output_resistance" "CAMP amp 0 $output_capacitance" \
        "EBUF out 0 amp 0 1" \
        "RF out fb $feedback_leg" "RG fb 0 $ground_leg" \
        ".control" "ac dec 4000 10k 1meg" \
        "let delay = -deriv(cph(v(out))) / (2 * pi)" \
        "meas ac f_cross when delay=0 rise=1" \
        "print f_cross" ".endc" ".end"]

    # Run and keep the figure
    set figure [daysa::sim::figure [daysa::sim::run [file join $runs $name] [join $lines \n]] f_cross]
    dict set crossings $name $figure
    return $figure
}

# Frequency in Hz where the network's own delay, from DAYSA's gd_network, cancels a
# constant amplifier delay; bisected on a log scale from 1 kHz to 10 MHz
proc constant_delay_cross {tau_zero tau_pole tau_amplifier} {
    set low 1e3
    set high 1e7
    set pi [expr {acos(-1.0)}]
    foreach end {low high} {
        set delay($end) [expr {[daysa::network::gd_network [expr {2.0 * $pi * [set $end]}] $tau_zero $tau_pole] + $tau_amplifier}]
    }
    if {$delay(low) >= 0 || $delay(high) <= 0} {
        error "the constant-delay form does not cross between 1 kHz and 10 MHz"
    }
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[daysa::network::gd_network [expr {2.0 * $pi * $middle}] $tau_zero $tau_pole] + $tau_amplifier < 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# Capacitor of a case as DAYSA solves it
proc case_capacitance {delay alpha resistance parasitic} {
    return [daysa::network::cap_for $delay $alpha $resistance $parasitic [daysa::network::tau_amp $alpha]]
}

test cross-gain-five {at gain 5 the predicted stage crossing matches the one-pole amplifier in ngspice within 5%} -body {
    set capacitance [case_capacitance -0.2e-6 0.2 200e3 0.15e-12]
    set predicted [daysa::network::cross_at -0.2e-6 0.2 200e3 0.15e-12]
    set simulated [simulated_cross gain_five 0.2 200e3 $capacitance 0.15e-12]
    puts [format "predicted %.1f kHz, ngspice %.1f kHz" [expr {$predicted / 1e3}] [expr {$simulated / 1e3}]]
    expr {[relative $predicted $simulated] < 0.05}
} -result 1

test cross-constant-delay-misses {at gain 5 DAYSA's crossing lies within 5% of ngspice, where a constant amplifier delay would lie more than 5% away} -body {
    set alpha 0.2
    set capacitance [case_capacitance -0.2e-6 $alpha 200e3 0.15e-12]
    set shunt [expr {$alpha * 200e3 / (1.0 - $alpha)}]
    set tau_amplifier [daysa::network::tau_amp $alpha]
    lassign [daysa::network::taus 200e3 $shunt $capacitance 0.15e-12] tau_zero tau_pole
    set constant [constant_delay_cross $tau_zero $tau_pole $tau_amplifier]
    set stage [daysa::network::cross_stage $tau_zero $tau_pole $tau_amplifier]
    set simulated [simulated_cross gain_five $alpha 200e3 $capacitance 0.15e-12]
    puts [format "cross_stage %.1f kHz, constant-delay form %.1f kHz, ngspice %.1f kHz" \
        [expr {$stage / 1e3}] [expr {$constant / 1e3}] [expr {$simulated / 1e3}]]
    list [expr {[relative $stage $simulated] < 0.05}] [expr {[relative $constant $simulated] > 0.05}]
} -result {1 1}

test cross-gain-two {at gain 2 the predicted stage crossing matches the one-pole amplifier in ngspice within 5%} -body {
    set capacitance [case_capacitance -1e-6 0.5 200e3 0.15e-12]
    set predicted [daysa::network::cross_at -1e-6 0.5 200e3 0.15e-12]
    set simulated [simulated_cross gain_two 0.5 200e3 $capacitance 0.15e-12]
    puts [format "predicted %.1f kHz, ngspice %.1f kHz" [expr {$predicted / 1e3}] [expr {$simulated / 1e3}]]
    expr {[relative $predicted $simulated] < 0.05}
} -result 1

cleanupTests
