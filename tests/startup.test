# Start-up of the stage

source [file join [file dirname [file normalize [info script]]] setup.tcl]

set runs [file join $scratch startup]
file delete -force $runs
file mkdir $runs

# Supply ramps with the end of each run, and EN low times
set ramps {1us {t_ramp 1u t_after 30u} 10us {t_ramp 10u t_after 30u} 100us {t_ramp 100u t_after 30u}}
set lows {100ns {t_low 100n} 1us {t_low 1u} 20ns {t_low 20n}}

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

# Ramp and enable benches at every corner and case, run once
proc start_runs {} {
    global root runs ramps lows
    set jobs {}
    foreach corner {tt slow_cold fast_hot} {
        foreach {bench cases} [list ramp $ramps enable $lows] {
            dict for {case params} $cases {
                set name ${bench}_${case}_$corner
                lappend jobs $name [file join $runs $name] \
                    [daysa::bench::deck [file join $root benches $bench.sp] $corner [reference cells] $params]
            }
        }
    }
    run_in_pairs $jobs
}

# One figure of a run, which must have been measured
proc start_figure {bench case corner name} {
    lassign [dict get [once start start_runs] ${bench}_${case}_$corner] failed output
    if {$failed} {
        error "the $bench run for $case at $corner failed: $output"
    }
    set figures [daysa::sim::figures $output]
    if {![dict exists $figures $name]} {
        error "the $bench bench printed no $name"
    }
    dict get $figures $name
}

foreach corner {tt slow_cold fast_hot} {
    foreach case [dict keys $ramps] {
        test startup-ramp-$case-[string map {_ -} $corner] "at $corner OUT settles within 10 us of the end of a $case supply ramp with EN tied to VDD" -body {
            set settle [start_figure ramp $case $corner settle_ramp_us]
            puts [format "%s ramp at %s: settled %.3f us after the ramp" $case $corner $settle]
            expr {$settle <= 10.0}
        } -result 1
    }
    foreach case [dict keys $lows] {
        test startup-restart-$case-[string map {_ -} $corner] "at $corner OUT settles within 10 us of EN returning after $case low" -body {
            set settle [start_figure enable $case $corner settle_restart_us]
            puts [format "EN low for %s at %s: settled %.3f us after EN returned" $case $corner $settle]
            expr {$settle <= 10.0}
        } -result 1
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

# Start-up leak against a hand calculation from the curves of its two devices
# The hand part finds the LK voltage at which the diode from VDD and the device below it carry one current.

# Sweep two lone leak devices sharing a node x from 0 to VDD at a corner, a diode from VDD to x and a
# device from x to a drain voltage under a gate voltage, and return the file of both currents
proc leak_curves {name corner gate drain} {
    global runs
    set vdd [daysa::sim::corner $corner vdd]
    set width [reference ota drawing leak_w]
    set length [reference ota drawing leak_l]
    set lines [list "start-up leak curves at $corner" [daysa::sim::corner_models $corner] \
        ".temp [daysa::sim::corner $corner temp]" "VDD vdd 0 $vdd" "VX x 0 0" "VG gate 0 $gate" "VD drain 0 $drain" \
        [daysa::write::mos MSD x x vdd vdd p $width $length] [daysa::write::mos MSG drain gate x vdd p $width $length] \
        .control {save @n.xmsd.nsg13_hv_pmos[ids] @n.xmsg.nsg13_hv_pmos[ids]} "dc vx 0 $vdd 0.001" \
        {let diode = @n.xmsd.nsg13_hv_pmos[ids]} {let gated = @n.xmsg.nsg13_hv_pmos[ids]} \
        "set wr_singlescale" "set wr_vecnames" "wrdata curves.txt diode gated" .endc .end]
    set folder [file join $runs $name]
    daysa::sim::run $folder [join $lines \n]
    file join $folder curves.txt
}

# Node voltage and current where the two curves of a curve file cross, interpolated between sweep points
# The file holds a header and rows of the swept voltage and the two currents. A series stack has one
# current, so curves that never cross within the sweep, or cross more than once, are refused.
proc stack_current {path} {
    if {![file isfile $path]} {
        error "no curve file at $path"
    }
    set channel [open $path r]
    set lines [lsearch -all -inline -not -regexp [split [read $channel] \n] {^\s*$}]
    close $channel

    # Header and rows of three finite numbers
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $header] != 3 || [string is double -strict [lindex $header 0]]} {
        error "the curve file $path opens with no header of three names"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != 3} {
            error "the curve file $path holds a row of [llength $row] values: [join $row { }]"
        }
        foreach value $row {
            if {![daysa::sim::finite $value]} {
                error "the curve file $path holds '$value', which is not a finite number"
            }
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "the curve file $path holds fewer than two rows"
    }

    # Points where the curves meet, and changes of side between two points
    set crossings {}
    set previous {}
    foreach row $rows {
        lassign $row node first second
        set apart [expr {$first - $second}]
        if {$apart == 0.0} {
            lappend crossings [list $node $first]
        } elseif {$previous ne {}} {
            lassign $previous last_node last_first last_apart
            if {$last_apart != 0.0 && ($last_apart < 0.0) != ($apart < 0.0)} {
                set share [expr {$last_apart / ($last_apart - $apart)}]
                lappend crossings [list [expr {$last_node + $share * ($node - $last_node)}] \
                    [expr {$last_first + $share * ($first - $last_first)}]]
            }
        }
        set previous [list $node $first $apart]
    }
    if {[llength $crossings] == 0} {
        error "the curves of $path never cross between [lindex $rows 0 0] and [lindex $rows end 0]"
    }
    if {[llength $crossings] > 1} {
        error "the curves of $path cross [llength $crossings] times"
    }
    lindex $crossings 0
}

# Compare a hand calculation with ngspice by their ratio, print both, and whether the ratio lies within a factor either way
proc within_factor {label unit hand simulated factor} {
    foreach value [list $hand $simulated] {
        if {![daysa::sim::finite $value] || !($value > 0.0)} {
            error "$label: '$value' is not a positive finite number"
        }
    }
    set ratio [expr {double($hand) / $simulated}]
    puts [format "%s: by hand %.4g %s, ngspice %.4g %s, ratio %.3f, limit a factor of %g" \
        $label $hand $unit $simulated $unit $ratio $factor]
    expr {$ratio >= 1.0 / $factor && $ratio <= $factor}
}

# Dead-state leak at a corner: the OTA in its closed-loop gain, wired as in benches/ota_supply.sp, with EN
# high, VBP held at VDD, VNC at 0 V and KICK at 0 V, so that the leak is its initial charging current
# The holds are top-level sources on the OTA's own nodes; the run prints what shows that each reaches inside.
# With VNC held at 0 V the nulling resistor is off and Z floats between it and CC, where the .op fails its
# stepping and falls back on a transient op that leaves charging currents. A 1 TOhm shunt on every node gives
# Z a DC path and draws pA against the leak's 143 nA.
proc dead_leak {corner} {
    global runs
    set vdd [daysa::sim::corner $corner vdd]
    set gain [reference gain]
    set params [daysa::bench::ota_params $corner [dict get $gain alpha] [dict get $gain gain]]
    set lines [list "lpngd_ota dead start-up leak at $corner" [daysa::sim::corner_models $corner] \
        ".temp [daysa::sim::corner $corner temp]"]
    foreach cell [lrange [reference cells] 1 2] {
        lappend lines ".include $cell"
    }
    lappend lines "VDD vdd 0 $vdd" "VEN en 0 $vdd" "VINP inp 0 [dict get $params vin]" \
        "XOTA inp fb out en vdd 0 lpngd_ota" "XGAIN out fb 0 lpngd_gain" "CL out 0 5p" \
        "VBPHOLD xota.vbp 0 $vdd" "VNCHOLD xota.vnc 0 0" "VKICK xota.kick 0 0" \
        ".option rshunt=1e12" .control {save all @n.xota.xmsd.nsg13_hv_pmos[ids] @n.xota.xmsg.nsg13_hv_pmos[vgs]} op \
        {let leak_na = abs(@n.xota.xmsd.nsg13_hv_pmos[ids]) * 1e9} "let kick_na = i(vkick) * 1e9" \
        "let idd_na = -i(vdd) * 1e9" "let lk_v = v(xota.lk)" \
        {let gate_v = v(xota.lk) - abs(@n.xota.xmsg.nsg13_hv_pmos[vgs])} \
        "print leak_na kick_na idd_na lk_v gate_v" .endc .end
    daysa::sim::run [file join $runs leak_dead_$corner] [join $lines \n]
}

# The KICK source carries the leak only if it sits on KICK inside the OTA, VDD carries only the leak while
# VBP is held, and MSG's gate sits at 0 V only if VNC is held.
test startup-leak-dead-slow-cold {at slow_cold the dead-state leak, with KICK held at 0 V under a dead bias, lies within a factor of 2 of the hand calculation from the device curves} -body {
    set output [dead_leak slow_cold]
    lassign [lmap name {leak_na kick_na idd_na lk_v gate_v} {daysa::sim::figure $output $name}] leak kick supply node gate
    puts [format "dead leak at slow_cold: MSD %.4g nA, into the KICK source %.4g nA, from VDD %.4g nA, LK %.4f V, MSG gate %.3g V" \
        $leak $kick $supply $node $gate]
    lassign [stack_current [leak_curves leak_curves_dead slow_cold 0 0]] hand_node hand_current
    puts [format "dead leak at slow_cold by hand: LK %.4f V" $hand_node]
    list [expr {[relative $kick $leak] < 0.01}] [expr {[relative $supply $leak] < 0.01}] [expr {abs($gate) < 1e-3}] \
        [within_factor "dead leak at slow_cold" nA [expr {$hand_current * 1e9}] $leak 2.0]
} -result {1 1 1 1}

test startup-leak-running-fast-hot {at fast_hot the running-state leak through MSD, in the supply bench with EN high, lies within a factor of 2 of the hand calculation with MSG's gate at VNC and its drain at KICK} -body {
    set gain [reference gain]
    set params [daysa::bench::ota_params fast_hot [dict get $gain alpha] [dict get $gain gain]]
    set output [daysa::sim::run [file join $runs leak_supply_fast_hot] \
        [daysa::bench::deck [file join $root benches ota_supply.sp] fast_hot [lrange [reference cells] 1 2] $params]]
    lassign [lmap name {leak_na lk_v vnc_v kick_v} {daysa::sim::figure $output $name}] leak node gate drain
    puts [format "running leak at fast_hot: MSD %.4g nA, LK %.4f V, VNC %.4f V, KICK %.4g V" $leak $node $gate $drain]
    lassign [stack_current [leak_curves leak_curves_running fast_hot $gate $drain]] hand_node hand_current
    puts [format "running leak at fast_hot by hand: LK %.4f V" $hand_node]
    within_factor "running leak at fast_hot" nA [expr {$hand_current * 1e9}] $leak 2.0
} -result 1

# Crossing of a curve file written by hand
proc curve_case {name} {
    global root
    stack_current [file join $root tests cases curves $name.txt]
}

test startup-leak-stack-orders {the crossing is found with the diode's curve above the other's at the start of the sweep, and below it} -body {
    lmap name {falling rising} {
        lassign [curve_case $name] node current
        puts [format "curves %s: cross at %.4f V, %.4g A" $name $node $current]
        format "%.4f %.4g" $node $current
    }
} -result {{1.6667 2.333e-09} {2.2500 2.5e-09}}

test startup-leak-stack-edge {curves that meet at the last point of the sweep cross there} -body {
    lassign [curve_case edge] node current
    puts [format "curves edge: cross at %.4f V, %.4g A" $node $current]
    format "%.4f %.4g" $node $current
} -result {3.0000 1.8e-09}

foreach {name text pattern} {
    apart "curves still apart at the last point of the sweep are refused" "*never cross between 0.0 and 3.0"
    twice "curves that cross twice are refused" "*cross 2 times"
    garbled "a curve file with a word for a number is refused" "*'3.O0e-09', which is not a finite number"
    short_row "a curve file with a row of two values is refused" "*holds a row of 2 values: 2.0 2.0e-09"
    no_header "a curve file without its header is refused" "*opens with no header of three names"
    one_row "a curve file with a single row is refused" "*holds fewer than two rows"
    missing "a missing curve file is refused" "no curve file at *"
} {
    test startup-leak-stack-[string map {_ -} $name] $text -body {
        set failed [catch {curve_case $name} message]
        puts "curves $name: $message"
        list $failed [string match $pattern $message]
    } -result {1 1}
}

test startup-leak-factor-limits {a ratio of 2 or of 0.5 lies within a factor of 2, a ratio just past either does not} -body {
    lmap hand {2.0 2.01 0.5 0.49} {
        within_factor "factor case" nA $hand 1.0 2.0
    }
} -result {1 0 1 0}

test startup-leak-factor-faults {a zero, negative, empty or garbled figure on either side raises an error} -body {
    set cases {{0 1.0} {-1.0 1.0} {{} 1.0} {x1y 1.0} {nan 1.0} {1.0 0} {1.0 x1y}}
    lmap pair $cases {
        lassign $pair hand simulated
        set failed [catch {within_factor "factor case" nA $hand $simulated 2.0} message]
        puts "factor case $hand against $simulated: $message"
        set failed
    }
} -result {1 1 1 1 1 1 1}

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
