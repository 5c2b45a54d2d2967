# Start-up of the stage

source [file join [file dirname [file normalize [info script]]] setup.tcl]

set runs [file join $scratch startup]
file delete -force $runs
file mkdir $runs

# Enable runs: supply ramp, EN low time and the ends of both runs
set combinations {
    1us {t_ramp 1u t_ramp_stop 31u t_low 100n t_restart_stop 45u}
    10us {t_ramp 10u t_ramp_stop 40u t_low 1u t_restart_stop 45u}
    100us {t_ramp 100u t_ramp_stop 130u t_low 20n t_restart_stop 45u}
}

# Run decks two at a time, one thread each, and return each run's output or error by name
proc run_in_pairs {jobs} {
    set results [dict create]
    while {[llength $jobs]} {
        set started {}
        foreach {name folder deck} [lrange $jobs 0 5] {
            puts "startup: running $name"
            lappend started $name $folder [daysa::sim::start $folder $deck]
        }
        set jobs [lrange $jobs 6 end]
        foreach {name folder pipe} $started {
            set failed [catch {daysa::sim::finish $folder $pipe} output]
            dict set results $name [list $failed $output]
        }
    }
    return $results
}

# Enable bench at every corner and combination, run once
proc enable_runs {} {
    global root runs combinations
    set jobs {}
    foreach corner {tt slow_cold fast_hot} {
        dict for {ramp params} $combinations {
            set name enable_${ramp}_$corner
            lappend jobs $name [file join $runs $name] \
                [daysa::bench::deck [file join $root benches enable.sp] $corner [reference cells] $params]
        }
    }
    run_in_pairs $jobs
}

# Figures of one enable run, which must have been measured
proc enable_figures {ramp corner} {
    lassign [dict get [once enable enable_runs] enable_${ramp}_$corner] failed output
    if {$failed} {
        error "the enable run with the $ramp ramp at $corner failed: $output"
    }
    daysa::sim::figures $output
}

foreach corner {tt slow_cold fast_hot} {
    dict for {ramp params} $combinations {
        set low [dict get $params t_low]
        test startup-ramp-$ramp-[string map {_ -} $corner] "at $corner OUT settles within 10 us of the end of a $ramp supply ramp with EN tied to VDD, and within 10 us of EN returning after $low low" -body {
            set figures [enable_figures $ramp $corner]
            foreach name {settle_ramp_us settle_restart_us} {
                if {![dict exists $figures $name]} {
                    error "the enable bench printed no $name"
                }
            }
            puts [format "%s ramp at %s: settled %.3f us after the ramp; EN low %s: settled %.3f us after EN returned" \
                $ramp $corner [dict get $figures settle_ramp_us] $low [dict get $figures settle_restart_us]]
            list [expr {[dict get $figures settle_ramp_us] <= 10.0}] [expr {[dict get $figures settle_restart_us] <= 10.0}]
        } -result {1 1}
    }
}

# Supply bench at every corner, as written and from a .nodeset of the dead bias
# The dead bias has VBP and RS at VDD, every NMOS gate line at VSS, OUT at VSS and the kick off.
set dead ".nodeset v(xdut.xota.vbp)={vdd} v(xdut.xota.rs)={vdd} v(xdut.xota.lk)={vdd} v(xdut.xota.vnc)=0\
 v(xdut.xota.vbn)=0 v(xdut.xota.na)=0 v(xdut.xota.kick)=0 v(xdut.xota.x1)=0 v(xdut.xota.d1)=0 v(out)=0 v(xdut.fb)=0"

proc supply_runs {} {
    global root runs dead
    set jobs {}
    foreach corner {tt slow_cold fast_hot} {
        set deck [daysa::bench::deck [file join $root benches supply.sp] $corner [reference cells] {}]
        lappend jobs supply_$corner [file join $runs supply_$corner] $deck
        set lines [split $deck \n]
        set nodeset [join [linsert $lines end-1 $dead] \n]
        lappend jobs dead_$corner [file join $runs dead_$corner] $nodeset
    }
    run_in_pairs $jobs
}

foreach corner {tt slow_cold fast_hot} {
    test startup-nodeset-[string map {_ -} $corner] "at $corner an .op started from the dead bias lands on the running operating point" -body {
        set results [once supply supply_runs]
        set found {}
        foreach name [list supply_$corner dead_$corner] {
            lassign [dict get $results $name] failed output
            if {$failed} {
                error "the supply run $name failed: $output"
            }
            lappend found [daysa::sim::figure $output idd_on_ua] [daysa::sim::figure $output out_dc]
        }
        lassign $found running_idd running_out dead_idd dead_out
        puts [format "%s: from the dead bias %.3f uA and OUT %.4f V, as written %.3f uA and OUT %.4f V" \
            $corner $dead_idd $dead_out $running_idd $running_out]
        list [expr {[relative $dead_idd $running_idd] < 0.001}] [expr {[relative $dead_out $running_out] < 0.001}]
    } -result {1 1}
}

# Sign-off simulation of some samples into a folder of the runs, whose result is read from its files
proc signoff_samples {name bench corner count args} {
    global root runs
    set folder [file join $runs $name]
    puts "startup: signoff sim $bench at $corner, $count samples $args"

    # The sign-off reads the reference's netlists from its build folder
    exec make --no-print-directory -C $root size >@ stdout 2>@ stderr
    set here [pwd]
    cd $root
    set failed [catch {exec signoff sim signoff/lpngd.toml $bench --corner $corner --samples $count --schematic \
        -j 2 --out $folder {*}$args 2>@1} output]
    cd $here
    if {$failed && ![file isdirectory [file join $folder spec $bench]]} {
        error "signoff sim wrote no runs: $output"
    }
    file join $folder spec
}

# Run folders of a bench's samples at a corner, in the order of their seeds
proc sample_folders {spec bench corner} {
    set folders [glob -nocomplain -directory [file join $spec $bench] ${corner}_sample_*]
    lsort -command {apply {{a b} {
        regexp {_(\d+)$} $a -> x
        regexp {_(\d+)$} $b -> y
        expr {$x < $y ? -1 : $x > $y}
    }}} $folders
}

# Read a run's log as running, void or dead
# A void run printed the failing running check and no trim code; a running one trims between -3 and 0 us
# at every code and meets the delay window at 10 kHz.
proc judged_run {folder} {
    set channel [open [file join $folder run.log] r]
    set text [read $channel]
    close $channel
    set void [regexp {meas tran stage_running} $text]
    set trimmed [regexp {trim_code\s*=} $text]
    if {$void && !$trimmed} {
        return void
    }
    set delays [regexp -all -inline {trim: code \d+, (\S+) us at 1 kHz} $text]
    if {[llength $delays] != 32 || ![regexp {gd_10k_us\s*=\s*(\S+)} $text -> delay]} {
        return dead
    }
    foreach {line value} $delays {
        if {!([string is double -strict $value] && $value > -3.0 && $value < 0.0)} {
            return dead
        }
    }
    expr {$delay >= -1.4 && $delay <= -0.65 ? "running" : "dead"}
}

test startup-sample-133 {slow_cold sample 133 of seed 20261225 reports a running stage or a void run, never the dead figures} -body {
    set spec [signoff_samples sample133 ac slow_cold 133 --seed 20261225]
    set folders [sample_folders $spec ac slow_cold]
    if {[llength $folders] != 133} {
        error "signoff sim left [llength $folders] sample runs at slow_cold, not 133"
    }
    set folder [lindex $folders 132]
    set verdict [judged_run $folder]
    puts "sample 133 ran in [file tail $folder]: $verdict"
    expr {$verdict in {running void}}
} -result 1

# Judge of a run's log on logs written by hand
proc log_case {name text} {
    global runs
    set folder [file join $runs logs $name]
    file mkdir $folder
    set channel [open [file join $folder run.log] w]
    puts -nonewline $channel $text
    close $channel
    judged_run $folder
}

# Trim lines of 16 codes at a delay
proc trim_lines {delay} {
    set lines {}
    for {set code 0} {$code < 16} {incr code} {
        lappend lines "trim: code $code, $delay us at 1 kHz"
    }
    join $lines \n
}

test startup-judge-cases {the judge reads running, void and dead logs, the dead at either edge of the trim and delay windows} -body {
    list [log_case running "[trim_lines -1.0]\ntrim_code = 7\ngd_10k_us = -1.0\n"] \
        [log_case void "running: at 27 C OUT sits at 0 V\n meas tran stage_running find v(out) at=1 failed!\n"] \
        [log_case dead_trim "[trim_lines -15.4]\ntrim_code = 7\ngd_10k_us = -1.0\n"] \
        [log_case dead_window "[trim_lines -1.0]\ntrim_code = 7\ngd_10k_us = -1.644\n"] \
        [log_case dead_short "trim: code 0, -1.0 us at 1 kHz\ntrim_code = 0\ngd_10k_us = -1.0\n"] \
        [log_case dead_garbled "[trim_lines x1y]\ntrim_code = 7\ngd_10k_us = -1.0\n"]
} -result {running void dead dead dead dead}

test startup-spread-predicted {the supply spread that DAYSA predicts lies within a factor of 1.5 of 30 mismatch samples at tt} -body {
    set spec [signoff_samples spread supply tt 30]
    set folders [sample_folders $spec supply tt]
    if {[llength $folders] != 30} {
        error "signoff sim left [llength $folders] sample runs at tt, not 30"
    }
    set values {}
    foreach folder $folders {
        set channel [open [file join $folder run.log] r]
        set output [read $channel]
        close $channel
        lappend values [daysa::sim::figure $output idd_on_ua]
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / 30.0}]
    set square 0.0
    foreach value $values {
        set square [expr {$square + ($value - $mean) ** 2}]
    }
    set measured [expr {sqrt($square / 29.0) / $mean}]
    set predicted [dict get [reference ota] spread ratio]
    puts [format "supply spread at tt: predicted %.2f%%, 30 samples %.2f%% (mean %.2f uA), ratio %.2f" \
        [expr {$predicted * 100.0}] [expr {$measured * 100.0}] $mean [expr {$predicted / $measured}]]
    expr {$predicted / $measured < 1.5 && $measured / $predicted < 1.5}
} -result 1

cleanupTests
