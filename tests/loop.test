# Loop-gain testbench

source [file join [file dirname [file normalize [info script]]] setup.tcl]

set runs [file join $scratch loop]
file delete -force $runs
set pi [expr {acos(-1.0)}]

# Complex numbers as {real imaginary}
proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

# Loop gain of the stand-in by hand: a one-pole gain behind Ro, loaded by the divider and the bench's 5 pF,
# fed back through the divider's half
proc loop_by_hand {loop frequency} {
    global pi
    dict with loop {
        set omega [expr {2.0 * $pi * $frequency}]
        set amplifier [cdiv [list [expr {0.5 * $a0}] 0.0] [list 1.0 [expr {$frequency / $pole}]]]
        set load [cdiv [list $divider 0.0] [list 1.0 [expr {$omega * $divider * 5e-12}]]]
        cmul $amplifier [cdiv $load [list [expr {$ro + [lindex $load 0]}] [lindex $load 1]]]
    }
}

# Gain in dB and phase in degrees of a complex number
proc decibels {value} {
    lassign $value real imaginary
    expr {10.0 * log10($real * $real + $imaginary * $imaginary)}
}

proc degrees {value} {
    global pi
    lassign $value real imaginary
    expr {atan2($imaginary, $real) * 180.0 / $pi}
}

# Loop gain at 1 kHz, unity crossing and phase margin of the stand-in by hand
proc figures_by_hand {loop} {
    set low 1e3
    set high 1e9
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[decibels [loop_by_hand $loop $middle]] > 0.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    dict create lg_1k_db [decibels [loop_by_hand $loop 1e3]] ugf_mhz [expr {$low / 1e6}] \
        pm_deg [expr {180.0 + [degrees [loop_by_hand $loop $low]]}]
}

# Run the loop bench on a stand-in: an inverting one-pole gain at FB, a buffer behind Ro to OUT,
# and the divider from SENSE of two equal resistors. The gain compares FB with a level that puts
# OUT at VDD/2, so that the bench's running check passes.
proc loop_run {name loop} {
    global root runs pi
    dict with loop {
        set cell [stand_in_cell $runs $name [list "EA N1 VSS VREF FB $a0" "RP N1 N2 1k" \
            "CP N2 VSS [expr {1.0 / (2.0 * $pi * 1e3 * $pole)}]" "EB N3 VSS N2 VSS 1" "RO N3 OUT $ro" \
            "RF SENSE FB [expr {$divider / 2.0}]" "RG FB VSS [expr {$divider / 2.0}]" \
            "VREF VREF VSS [expr {1.65 * (($divider + $ro) / ($a0 * $divider) + 0.5)}]" "ISUP VDD VSS 20u"]]
    }
    daysa::bench::run [file join $runs $name] [file join $root benches loop.sp] tt [list $cell] {} {ugf pm}
}

# Compare the bench with the hand figures
proc loop_matches {name loop} {
    set bench [loop_run $name $loop]
    set hand [figures_by_hand $loop]
    set verdicts {}
    foreach {figure limit} {lg_1k_db 0.05 ugf_mhz 0.01 pm_deg 0.5} {
        if {![dict exists $bench $figure]} {
            error "the loop bench printed no $figure"
        }
        set apart [expr {$figure eq "ugf_mhz" ? [relative [dict get $bench $figure] [dict get $hand $figure]] \
            : abs([dict get $bench $figure] - [dict get $hand $figure])}]
        puts [format "%s %s: bench %.4f, by hand %.4f, limit %s" $name $figure [dict get $bench $figure] \
            [dict get $hand $figure] [expr {$figure eq "ugf_mhz" ? "1%" : $limit}]]
        lappend verdicts [expr {$apart < $limit}]
    }
    return $verdicts
}

# A driver far stiffer than its load, and one as soft as its load, where one injection alone reads 6 dB off
test loop-stiff-driver {the probe reads the loop gain, crossing and margin of a known loop with a stiff driver} -body {
    loop_matches stiff {a0 1000.0 pole 1e3 ro 30e3 divider 300e3}
} -result {1 1 1}

test loop-soft-driver {the probe reads a known loop whose driver is as soft as its load} -body {
    loop_matches soft {a0 1000.0 pole 1e3 ro 300e3 divider 300e3}
} -result {1 1 1}

test loop-below-unity {a loop that never reaches unity still gives its gain at 1 kHz, and no crossing} -body {
    set loop {a0 0.5 pole 1e3 ro 30e3 divider 300e3}
    set bench [loop_run low $loop]
    set hand [dict get [figures_by_hand $loop] lg_1k_db]
    puts [format "loop below unity: %.3f dB at 1 kHz, by hand %.3f dB; printed %s" \
        [dict get $bench lg_1k_db] $hand [lsort [dict keys $bench]]]
    list [expr {abs([dict get $bench lg_1k_db] - $hand) < 0.05}] [dict exists $bench ugf_mhz] [dict exists $bench pm_deg]
} -result {1 0 0}

# Bad input must fail for its own reason, which the run's log gives
test loop-missing-cell {the bench fails without the stage netlist} -body {
    refused missing loop.sp {} {} {unknown subckt: xdut}
} -result {1 1}

test loop-garbled-supply {the bench fails on a supply that is not a number} -body {
    refused garbled loop.sp [list [stand_in_cell $runs garbled_cell [list "RN OUT VSS 1k"]]] {vdd x1y} {vdd=\{?x1y}
} -result {1 1}

# The reference stage against DAYSA's open-loop gain and divider ratio

foreach corner {tt slow_cold fast_hot} {
    test loop-stage-[string map {_ -} $corner] "at $corner the stage's loop gain, crossing and margin agree with DAYSA's prediction" -body {
        set bench [once stage,$corner [list daysa::bench::run [file join $runs stage_$corner] \
            [file join $root benches loop.sp] $corner [reference cells] {} {ugf pm}]]
        set predicted [reference ota predicted $corner]
        set gain [dict get $predicted dc_gain]
        set open [expr {$gain / sqrt(1.0 + ($gain * 1e3 / [dict get $predicted gbw]) ** 2)}]
        set expected [expr {20.0 * log10($open * [reference ota beta])}]
        set crossing [expr {[dict get $predicted crossing] / 1e6}]
        set margin [dict get $predicted phase_margin]
        puts [format "%s: loop gain at 1 kHz %.2f dB against %.2f dB from the open-loop gain and the divider" \
            $corner [dict get $bench lg_1k_db] $expected]
        puts [format "%s: crossing %.3f MHz against %.3f MHz, phase margin %.1f deg against %.1f deg" \
            $corner [dict get $bench ugf_mhz] $crossing [dict get $bench pm_deg] $margin]
        list [expr {abs([dict get $bench lg_1k_db] - $expected) < 3.0}] \
            [expr {[relative [dict get $bench ugf_mhz] $crossing] < 0.15}] \
            [expr {abs([dict get $bench pm_deg] - $margin) < 10.0}]
    } -result {1 1 1}
}

# The reference stage with DAYSA's estimate of the wiring at X1, OUT and FB added to its netlists

# Copy of the reference cells with the wiring added, once
proc wired_cells {} {
    global runs
    set folder [file join $runs wired]
    file mkdir $folder
    set wiring [daysa::ota::planned wiring]
    set added [dict create \
        lpngd_ota [list "CWX1 X1 VSS [dict get $wiring x1]"] \
        lpngd [list "CWOUT OUT VSS [dict get $wiring out]" "CWFB FB VSS [dict get $wiring feedback]"]]
    set cells {}
    foreach path [reference cells] {
        set name [file rootname [file tail $path]]
        set channel [open $path r]
        set lines [split [string trimright [read $channel]] \n]
        close $channel
        if {[dict exists $added $name]} {
            set end [lsearch -exact $lines .ends]
            if {$end < 0} {
                error "$path has no .ends"
            }
            set lines [linsert $lines $end {*}[dict get $added $name]]
        }
        set copy [file join $folder [file tail $path]]
        set channel [open $copy w]
        puts $channel [join $lines \n]
        close $channel
        lappend cells $copy
    }
    return $cells
}

foreach corner {tt slow_cold fast_hot} {
    test loop-wired-[string map {_ -} $corner] "at $corner the stage with the estimated wiring has DAYSA's predicted phase margin within 3 deg" -body {
        set cells [once wired [list wired_cells]]
        set bench [daysa::bench::run [file join $runs wired_$corner] [file join $root benches loop.sp] $corner $cells {} {ugf pm}]
        set margin [reference ota predicted $corner phase_margin]
        puts [format "%s: with the wiring, phase margin %.1f deg against %.1f deg predicted" $corner [dict get $bench pm_deg] $margin]
        expr {abs([dict get $bench pm_deg] - $margin) < 3.0}
    } -result 1
}

cleanupTests
