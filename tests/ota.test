# OTA against its schematic in ngspice

source [file join [file dirname [file normalize [info script]]] setup.tcl]

set runs [file join $scratch ota]
file delete -force $runs

# Size a target with a daysa command line and return the OTA and gain netlists
proc size_cells {program target folder} {
    global tables
    exec [info nameofexecutable] $program size $target -o $folder -g $tables
    list [file join $folder cells lpngd_ota.spice] [file join $folder cells lpngd_gain.spice]
}

# OTA and gain netlists of the reference target
proc sized_cells {} {
    lrange [reference cells] 1 2
}

# Predictions and gain of the reference target
proc stage {} {
    dict create gain [reference gain] predicted [reference ota predicted]
}

# Read one predicted figure
proc predicted {corner key} {
    return [dict get [stage] predicted $corner $key]
}

# Run a bench at a corner on the given cells in its own folder
proc bench_run {folder bench corner cells} {
    global root
    set gain [dict get [stage] gain]
    set params [daysa::bench::ota_params $corner [dict get $gain alpha] [dict get $gain gain]]
    return [daysa::bench::run $folder [file join $root benches ota_$bench.sp] $corner $cells $params]
}

# Figures of a bench on the sized cells, run once per corner
proc bench {bench corner} {
    global runs
    once bench,$bench,$corner [list bench_run [file join $runs ${bench}_$corner] $bench $corner [sized_cells]]
}

# Read one figure of a bench, which must have been printed
proc simulated {bench corner name} {
    set figures [bench $bench $corner]
    if {![dict exists $figures $name]} {
        error "the $bench bench printed no $name at $corner"
    }
    return [dict get $figures $name]
}

# Compare a prediction with ngspice by their ratio and print both
proc within {label corner unit predicted simulated limit} {
    set apart [relative $predicted $simulated]
    puts [format "%s at %s: predicted %.3g %s, ngspice %.3g %s, %.1f%% apart, limit %.0f%%" \
        $label $corner $predicted $unit $simulated $unit [expr {100.0 * $apart}] [expr {100.0 * $limit}]]
    expr {$apart < $limit}
}

# Compare a prediction with ngspice by their difference and print both
proc near {label corner unit predicted simulated limit} {
    set apart [expr {abs($predicted - $simulated)}]
    puts [format "%s at %s: predicted %.1f %s, ngspice %.1f %s, %.1f %s apart, limit %.3g %s" \
        $label $corner $predicted $unit $simulated $unit $apart $unit $limit $unit]
    expr {$apart < $limit}
}

# Judge an enable run and print what it saw
proc start_judged {label corner figures} {
    set faults [daysa::bench::start_faults $figures]
    set verdict [expr {[llength $faults] ? [join $faults {; }] : "no fault"}]
    puts [format "%s at %s: %.3g uA before EN, ends at %.4f of the EN-high current, OUT %.3g%% off: %s" \
        $label $corner [dict get $figures idd_start_ua] [dict get $figures idd_ratio] \
        [dict get $figures out_error_pct] $verdict]
    return $faults
}

# Copy daysa and the targets, apply the start-up fault and size the reference target with the copy
proc copy_without_kick {} {
    global root runs
    set copy [file join $runs copy]
    file mkdir $copy
    file copy [file join $root daysa] [file join $copy daysa]
    file copy [file join $root targets] [file join $copy targets]
    file copy [file join $root signoff] [file join $copy signoff]
    exec patch -d $copy -p1 -s < [file join $root tests faults no_startup_kick.patch]
    size_cells [file join $copy daysa daysa] [file join $copy targets reference.tcl] [file join $copy out]
}

# Netlists of the copy, sized once
proc kickless_cells {} {
    once kickless copy_without_kick
}

# Acceptance of GBW and supply current at every corner
foreach corner {tt slow_cold fast_hot} {
    test ota-accept-[string map {_ -} $corner] "at $corner the predicted GBW and supply current lie within 15% of ngspice" -body {
        list [within GBW $corner MHz [expr {[predicted $corner gbw] / 1e6}] [simulated open $corner gbw_mhz] 0.15] \
            [within "supply current" $corner uA [expr {[predicted $corner supply] * 1e6}] \
                [simulated supply $corner idd_on_ua] 0.15]
    } -result {1 1}
}

# Supply current at every corner
# A bias branch left out moves the prediction by about 7%, the tail by about 10%.
foreach corner {tt slow_cold fast_hot} {
    test ota-supply-[string map {_ -} $corner] "at $corner the predicted supply current lies within 3% of ngspice" -body {
        within "supply current" $corner uA [expr {[predicted $corner supply] * 1e6}] \
            [simulated supply $corner idd_on_ua] 0.03
    } -result 1
}

# Reported figures that signoff does not simulate again
test ota-phase-margin-tt {at tt the phase margin estimate lies within 10 degrees of the margin at the loop crossing} -body {
    near "phase margin" tt deg [predicted tt phase_margin] [simulated open tt pm_deg] 10.0
} -result 1

test ota-dc-gain-tt {at tt the predicted DC gain lies within 3.5 dB of ngspice, so that a factor of 2 either way shows} -body {
    near "DC gain" tt dB [expr {20.0 * log10([predicted tt dc_gain])}] [simulated open tt a0_db] 3.5
} -result 1

foreach corner {tt slow_cold fast_hot} {
    test ota-slew-[string map {_ -} $corner] "at $corner the predicted slew lies within 35% of ngspice" -body {
        within slew $corner V/us [expr {[predicted $corner slew] / 1e6}] [simulated slew $corner slew_v_per_us] 0.35
    } -result 1
}

# Report columns against ngspice
test ota-report-supply {the supply current in each corner's column of the reported Predicted OTA table lies within 3% of ngspice at that corner} -body {
    reference ota
    set rows [report_table [file join $runs sized sizing.md] "Predicted OTA"]
    lmap corner {tt slow_cold fast_hot} {
        within "reported supply current" $corner uA [reported $rows "Supply current (uA)" $corner] \
            [simulated supply $corner idd_on_ua] 0.03
    }
} -result {1 1 1}

# Report reading on reports written by the test
test ota-report-table-faults {a missing report, section, table, header, row or column, a row wider than its header and a cell that is no number each raise an error naming it} -body {
    set folder [file join $runs report_cases]
    file mkdir $folder
    set header "| Figure | tt | slow_cold | fast_hot |\n|---|---|---|---|\n"
    set failures {}
    foreach {name text} [list \
            section "## OTA\n\n$header| Supply current (uA) | 1 | 2 | 3 |\n" \
            table "## Predicted OTA\n\nNo table.\n" \
            header "## Predicted OTA\n\n| Supply current (uA) | 1 | 2 | 3 |\n" \
            cells "## Predicted OTA\n\n| Figure | tt | slow_cold |\n|---|---|---|\n| Supply current (uA) | 1 | 2 | 3 |\n" \
            row "## Predicted OTA\n\n$header| GBW (MHz) | 1 | 2 | 3 |\n## Supply\n\n| Supply current (uA) | 1 | 2 | 3 |\n" \
            column "## Predicted OTA\n\n| Figure | tt | slow_cold | fast |\n|---|---|---|---|\n| Supply current (uA) | 1 | 2 | 3 |\n" \
            number "## Predicted OTA\n\n$header| Supply current (uA) | 1 | 2 | none |\n" \
            whole "## Predicted OTA\n\n$header| Supply current (uA) | 1 | 2 | 3 |\n"] {
        set path [file join $folder $name.md]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        set failed [catch {reported [report_table $path "Predicted OTA"] "Supply current (uA)" fast_hot} message]
        puts "$name: [expr {$failed ? $message : "read $message"}]"
        lappend failures $failed
    }
    set failed [catch {report_table [file join $folder none.md] "Predicted OTA"} message]
    puts "report: [string map [list $folder report_cases] $message]"
    lappend failures $failed
} -result {1 1 1 1 1 1 1 0 1}

# Start-up and power-down at every corner
foreach corner {tt slow_cold fast_hot} {
    test ota-start-[string map {_ -} $corner] "at $corner the bias starts from zero current and settles on its EN-high point" -body {
        start_judged start-up $corner [bench enable $corner]
    } -result {}
}

# The copy's enable run is judged directly; a bench that stops early fails the case
foreach corner {tt slow_cold} {
    test ota-start-caught-[string map {_ -} $corner] "at $corner the start-up check reports a fault without the kick device" -body {
        set figures [bench_run [file join $runs kickless_$corner] enable $corner [kickless_cells]]
        expr {[llength [start_judged "start-up without the kick" $corner $figures]] > 0}
    } -result 1
}

foreach corner {tt slow_cold fast_hot} {
    test ota-power-down-[string map {_ -} $corner] "at $corner the OTA draws less than 1 uA with EN low" -body {
        set current [simulated supply $corner idd_off_ua]
        puts [format "supply current with EN low at %s: %.3g uA, limit 1 uA" $corner $current]
        expr {$current < 1.0}
    } -result 1
}

# Limits of the start-up judgement on figures written by hand
set clean {idd_start_ua 0.01 idd_ratio 1.0 out_error_pct 0.0}

test ota-start-faults-clean {a clean enable run has no fault} -body {
    set faults [daysa::bench::start_faults $clean]
    puts "clean run: [llength $faults] faults"
    return $faults
} -result {}

test ota-start-faults-limits {each limit just past gives one fault, and just inside none} -body {
    set counts {}
    foreach {name value} {idd_start_ua 1.0 idd_start_ua 0.99 idd_ratio 1.0101 idd_ratio 0.9899 \
            idd_ratio 1.0099 idd_ratio 0.9901 out_error_pct 1.01 out_error_pct -1.01 out_error_pct 0.99} {
        set count [llength [daysa::bench::start_faults [dict replace $clean $name $value]]]
        puts "$name $value: [expr {$count == 1 ? "1 fault" : "$count faults"}]"
        lappend counts $count
    }
    return $counts
} -result {1 0 1 1 0 0 1 1 0}

test ota-start-faults-missing {a missing figure raises an error} -body {
    set messages {}
    foreach name [dict keys $clean] {
        lappend messages [list [catch {daysa::bench::start_faults [dict remove $clean $name]} message] $message]
        puts "without $name: $message"
    }
    return $messages
} -result {{1 {the enable run printed no idd_start_ua}} {1 {the enable run printed no idd_ratio}} {1 {the enable run printed no out_error_pct}}}

# Garbage passes only if the call returns no fault
test ota-start-faults-garbage {a figure that is not a number does not pass} -body {
    set passed {}
    foreach name [dict keys $clean] {
        foreach value {nan x} {
            set failed [catch {daysa::bench::start_faults [dict replace $clean $name $value]} faults]
            set verdict [expr {$failed ? "error: $faults" : [llength $faults] ? "fault: [join $faults {; }]" : "passed"}]
            puts "$name $value: $verdict"
            if {!$failed && ![llength $faults]} {
                lappend passed "$name $value"
            }
        }
    }
    return $passed
} -result {}

# Faults of the start-up branch once the bias runs, from the currents of the kick MK and of MSN in nA
# The leak draws from VDD and keeps running through MSG, whose gate VNC sits below LK, so MSN has a budget.
proc quiet_faults {kick sense} {
    foreach {name value} [list kick $kick MSN $sense] {
        if {![daysa::sim::finite $value]} {
            error "the $name current '$value' is not a finite number"
        }
    }
    set faults {}
    if {!($kick < 1.0)} {
        lappend faults [format "the kick carries %.4g nA, not under 1 nA" $kick]
    }
    if {!($sense <= 100.0)} {
        lappend faults [format "MSN carries %.4g nA, above 100 nA" $sense]
    }
    return $faults
}

test ota-start-quiet-limits {a kick of 1 nA and a current through MSN just above 100 nA are faults, just under them is none, and a garbled current raises an error} -body {
    set found {}
    foreach {kick sense} {0.99 100.0 1.0 50.0 0.5 100.1 1.0 100.1} {
        set faults [quiet_faults $kick $sense]
        puts "start-up case kick $kick nA, MSN $sense nA: [expr {[llength $faults] ? [join $faults {; }] : "no fault"}]"
        lappend found [llength $faults]
    }
    foreach {kick sense} {x1y 50.0 0.5 nan 0.5 {}} {
        set failed [catch {quiet_faults $kick $sense} message]
        puts "start-up case kick '$kick' nA, MSN '$sense' nA: $message"
        lappend found $failed
    }
    return $found
} -result {0 1 1 2 1 1 1}

# Start-up branch and rise after EN at every corner
foreach corner {tt slow_cold fast_hot} {
    test ota-start-quiet-$corner "at $corner the kick carries under 1 nA once the bias runs, and MSN at most 100 nA" -body {
        lassign [lmap name {kick_na sense_na leak_na lk_v vnc_v kick_v} {simulated supply $corner $name}] \
            kick sense leak lk vnc kick_node
        puts [format "start-up at %s with EN high: kick %.3g nA (limit 1 nA), MSN %.3g nA (limit 100 nA), MSD %.3g nA, LK %.4f V, VNC %.4f V, KICK %.3g V" \
            $corner $kick $sense $leak $lk $vnc $kick_node]
        quiet_faults $kick $sense
    } -result {}

    test ota-rise-bound-$corner "at $corner OUT reaches 90% after EN within the predicted rise" -body {
        set rise [expr {[predicted $corner rise] * 1e6}]
        set measured [simulated enable $corner rise_90_us]
        puts [format "rise after EN at %s: 90%% at %.3f us, predicted bound %.3f us" $corner $measured $rise]
        expr {$measured <= $rise}
    } -result 1
}

# Operating point and loop figures against the open-loop bench at tt
foreach {name label key figure scale unit limit} {
    bias "bias current" bias bias_ua 1e6 uA 0.10
    tail "tail current" tail tail_ua 1e6 uA 0.10
    load "second-stage load" load load_ua 1e6 uA 0.10
    gm6 "gm6" gm6 gm6_us 1e6 uS 0.15
    crossing "loop crossing" crossing loop_cross_mhz 1e-6 MHz 0.15
    rz "Rz" rz rz_kohm 1e-3 kOhm 0.25
} {
    test ota-$name-tt "at tt the predicted $label lies within [expr {round($limit * 100)}]% of ngspice" -body {
        within $label tt $unit [expr {[predicted tt $key] * $scale}] [simulated open tt $figure] $limit
    } -result 1
}

test ota-tau-amp-tt {at tt the predicted amplifier delay lies within 15% of the closed-loop group delay at 10 kHz} -body {
    within "amplifier delay" tt ns [expr {[predicted tt tau_amp] * 1e9}] [simulated closed tt tau_amp_ns] 0.15
} -result 1

cleanupTests
