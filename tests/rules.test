# Rule check of the project's own

source [file join [file dirname [file normalize [info script]]] setup.tcl]

set runs [file join $scratch rules]
file delete -force $runs
file mkdir $runs
set kit_drc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc run_drc.py]

# Write one of the small layouts and return its path
proc case_gds {name} {
    global python root runs
    set path [file join $runs $name.gds]
    exec $python [file join $root tests rule_layouts.py] $name $path
    return $path
}

# Run the check on a GDS cell, and return its exit code and the lines that it printed
proc check {path {cell case} args} {
    global python root
    set code [catch {exec $python [file join $root rules check.py] $path $cell {*}$args 2>@1} output options]
    if {$code} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    regsub {\n?child process exited abnormally$} $output {} output
    puts "check [file tail $path]: exit $code"
    puts $output
    return [list $code [split [string trim $output] \n]]
}

# Exit code, violation lines and closing counts of a case, with the counts that are not 0
proc checked {name} {
    lassign [check [case_gds $name]] code lines
    set closing [lindex $lines end]
    if {![regexp {^rules case: (.*)$} $closing - counts]} {
        error "no closing line: $closing"
    }
    set flagged {}
    foreach entry [split $counts ,] {
        lassign [string trim $entry] rule count
        if {$count != 0} {
            lappend flagged $rule $count
        }
    }
    list $code [lsearch -all -inline -regexp $lines { at \(}] $flagged
}

# LU.b
test rules-lu-inside {an N+ area whose farthest point lies 19.9 um from the tie passes} -body {
    lassign [check [case_gds lu_inside]] code lines
    list $code [lsearch -inline $lines {LU.b case:*}]
} -result {0 {LU.b case: 1 N+ areas, the farthest point 19.900 um from a tie}}

test rules-lu-outside {an N+ area whose farthest point lies 20.1 um from the tie fails, though its nearest lies at 19.1 um} -body {
    checked lu_outside
} -result {1 {{LU.b case at (21.100, 1.000) um: 20.100 um from the nearest substrate tie, over 20 um}} {LU.b 1}}

test rules-lu-no-tie {an N+ area in a cell without a substrate tie fails} -body {
    lassign [check [case_gds lu_no_tie]] code lines
    list {*}[checked lu_no_tie] [lsearch -inline $lines {LU.b case:*}]
} -result {1 {{LU.b case at (0.000, 0.000) um: no substrate tie in the cell, over 20 um}} {LU.b 1} {LU.b case: 1 N+ areas, with no substrate tie in the cell}}

foreach order {near_first far_first} {
    test rules-two-ties-$order "an N+ area between ties 19.5 and 30 um away, the $order, is measured from the nearer tie" -body {
        checked two_ties_$order
    } -result {1 {{LU.b case at (1.000, 1.000) um: 20.500 um from the nearest substrate tie, over 20 um}} {LU.b 1}}

    test rules-two-areas-$order "two N+ areas beyond 20 um, the $order, are each flagged with their own reach" -body {
        checked two_areas_$order
    } -result {1 {{LU.b case at (-23.000, 0.000) um: 23.000 um from the nearest substrate tie, over 20 um} {LU.b case at (22.500, 1.000) um: 21.500 um from the nearest substrate tie, over 20 um}} {LU.b 2}}
}

# Wide-metal spacing
test rules-m1-inside {a Metal1 space of 0.23 um beside a 0.31 um line over a 1.1 um run passes} -body {
    checked m1_inside
} -result {0 {} {}}

test rules-m1-outside {a Metal1 space of 0.21 um beside a 0.31 um line over a 1.1 um run fails} -body {
    checked m1_outside
} -result {1 {{M1.e case at (0.415, 0.550) um: space 0.210 um beside a line over 0.3 um wide, over a run of 1.100 um, under 0.22 um}} {M1.e 1}}

test rules-m1-short-run {the same 0.21 um space over a 0.9 um run passes} -body {
    checked m1_short_run
} -result {0 {} {}}

foreach {name longer} {m1_long_neighbour neighbour m1_long_line line} {
    test rules-[string map {_ -} $name] "a 0.21 um space where the $longer is 3 um long is reported over the common run of 1.1 um" -body {
        checked $name
    } -result {1 {{M1.e case at (0.415, 0.550) um: space 0.210 um beside a line over 0.3 um wide, over a run of 1.100 um, under 0.22 um}} {M1.e 1}}
}

test rules-m1-narrow {a 0.21 um space beside a 0.29 um line passes} -body {
    checked m1_narrow
} -result {0 {} {}}

test rules-m2-narrow {a Metal2 space of 0.23 um beside a 0.39 um line passes} -body {
    checked m2_narrow
} -result {0 {} {}}

test rules-m2-wide {a Metal2 space of 0.23 um beside a 0.40 um line fails} -body {
    checked m2_wide
} -result {1 {{M2.e case at (0.515, 0.550) um: space 0.230 um beside a line over 0.39 um wide, over a run of 1.100 um, under 0.24 um}} {M2.e 1}}

test rules-m1-f-narrow {a 0.5 um space beside a 9.9 um line over a 10.1 um run passes} -body {
    checked m1_f_narrow
} -result {0 {} {}}

test rules-m1-f-short-run {a 0.5 um space beside a 10.1 um line over a 9.9 um run passes} -body {
    checked m1_f_short_run
} -result {0 {} {}}

test rules-m1-f-outside {a 0.5 um space beside a 10.1 um line over a 10.1 um run fails} -body {
    checked m1_f_outside
} -result {1 {{M1.f case at (10.350, 5.050) um: space 0.500 um beside a line over 10 um wide, over a run of 10.100 um, under 0.6 um}} {M1.f 1}}

test rules-tm2-short-run {a TopMetal2 space of 4 um beside a 5.1 um line over a 49 um run passes} -body {
    checked tm2_short_run
} -result {0 {} {}}

test rules-tm2-outside {a TopMetal2 space of 4 um beside a 5.1 um line over a 51 um run fails} -body {
    checked tm2_outside
} -result {1 {{TM2.bR case at (7.100, 25.500) um: space 4.000 um beside a line over 5 um wide, over a run of 51.000 um, under 5 um}} {TM2.bR 1}}

# Two wide lines shield each other in a separation from the wide parts, so they are measured as one space
foreach number {1 2 3 4 5} {
    if {$number == 1} {
        lassign {0.3 0.22} width space
    } else {
        lassign {0.39 0.24} width space
    }
    test rules-wide-pair-m$number "two Metal$number lines 0.5 um wide and 2 um long, 0.21 um apart, fail" -body {
        checked wide_pair_m$number
    } -result [list 1 [list "M$number.e case at (0.605, 1.000) um: space 0.210 um beside a line over $width um wide, over a run of 2.000 um, under $space um"] [list M$number.e 1]]

    test rules-wide-pair-run-1-m$number "the same Metal$number pair over a run of exactly 1.0 um passes" -body {
        checked wide_pair_run_1_m$number
    } -result {0 {} {}}
}

test rules-wide-pair-run-1-01 {the same Metal1 pair over a run of 1.01 um fails} -body {
    checked wide_pair_run_1_01_m1
} -result {1 {{M1.e case at (0.605, 0.505) um: space 0.210 um beside a line over 0.3 um wide, over a run of 1.010 um, under 0.22 um}} {M1.e 1}}

test rules-wide-narrow {a 0.5 um Metal1 line beside a 0.2 um line 0.21 um away fails once} -body {
    checked wide_narrow_m1
} -result {1 {{M1.e case at (0.605, 1.000) um: space 0.210 um beside a line over 0.3 um wide, over a run of 2.000 um, under 0.22 um}} {M1.e 1}}

# Guard ring
proc guarded {name} {
    lassign [check [case_gds $name] case --guard-ring] code lines
    list $code [lsearch -all -inline -regexp $lines {^guard_ring }]
}

test rules-guard-closed {a closed ring of substrate tie around the only gate passes} -body {
    guarded guard_closed
} -result {0 {{guard_ring case: 1 of 1 gates inside one closed ring of substrate tie}}}

test rules-guard-gap {a ring with one 0.5 um gap fails} -body {
    guarded guard_gap
} -result {1 {{guard_ring case at (6.000, 6.000) um: gate with no closed ring of substrate tie in the cell} {guard_ring case: 0 of 1 gates inside one closed ring of substrate tie}}}

test rules-guard-outside {a closed ring that leaves one gate outside fails on that gate} -body {
    guarded guard_outside
} -result {1 {{guard_ring case at (16.000, 6.000) um: gate outside the closed ring of substrate tie that encloses the most gates} {guard_ring case: 1 of 2 gates inside one closed ring of substrate tie}}}

test rules-guard-nplus {a closed ring of n+ tap in a well is no guard ring} -body {
    guarded guard_nplus
} -result {1 {{guard_ring case at (6.000, 6.000) um: gate with no closed ring of substrate tie in the cell} {guard_ring case: 0 of 1 gates inside one closed ring of substrate tie}}}

foreach order {big_first small_first} {
    test rules-guard-two-rings-$order "of two closed rings, the $order, the one with two gates is taken and the gate in the other fails" -body {
        guarded guard_two_rings_$order
    } -result {1 {{guard_ring case at (17.000, 6.000) um: gate outside the closed ring of substrate tie that encloses the most gates} {guard_ring case: 2 of 3 gates inside one closed ring of substrate tie}}}
}

test rules-guard-off {without --guard-ring the check judges neither the guard ring nor the well rings} -body {
    lassign [check [case_gds well_gap]] code lines
    list $code [llength [lsearch -all -regexp $lines {^(guard|well)_ring}]]
} -result {0 0}

# Tap rings of the n-wells, judged with the guard ring
proc well_rings {name} {
    lassign [check [case_gds $name] case --guard-ring] code lines
    list $code [lsearch -all -inline -regexp $lines {^well_ring }] [lindex $lines end]
}

test rules-well-closed {a closed ring of n+ tap around the only gate of a well passes} -body {
    well_rings well_closed
} -result {0 {{well_ring case: 1 of 1 gates in 1 n-wells inside the closed ring of n+ tap of their well}} {rules case: LU.b 0, M1.e 0, M1.f 0, M2.e 0, M2.f 0, M3.e 0, M3.f 0, M4.e 0, M4.f 0, M5.e 0, M5.f 0, TM2.bR 0, guard_ring 0, well_ring 0}}

foreach {name words} {well_no_top {without its top side} well_gap {with one 0.5 um gap}} {
    test rules-[string map {_ -} $name] "a tap ring $words fails on the gate of its well" -body {
        lindex [well_rings $name] 1
    } -result {{well_ring case at (7.000, 7.000) um: gate in an n-well with no closed ring of n+ tap} {well_ring case: 0 of 1 gates in 1 n-wells inside the closed ring of n+ tap of their well}}
}

test rules-well-outside {a gate of the well outside its closed tap ring fails} -body {
    lindex [well_rings well_outside] 1
} -result {{well_ring case at (17.000, 7.000) um: gate outside the closed ring of n+ tap of its n-well that encloses the most gates} {well_ring case: 1 of 2 gates in 1 n-wells inside the closed ring of n+ tap of their well}}

test rules-well-p-ring {a closed ring of p+ in the well is no tap ring} -body {
    lindex [well_rings well_p_ring] 1
} -result {{well_ring case at (7.000, 7.000) um: gate in an n-well with no closed ring of n+ tap} {well_ring case: 0 of 1 gates in 1 n-wells inside the closed ring of n+ tap of their well}}

foreach order {closed_first open_first} {
    test rules-well-two-$order "of two wells, the [string map {_ " "} $order], only the gate of the well without a closed ring fails" -body {
        well_rings well_two_$order
    } -result {1 {{well_ring case at (23.000, 7.000) um: gate in an n-well with no closed ring of n+ tap} {well_ring case: 2 of 3 gates in 2 n-wells inside the closed ring of n+ tap of their well}} {rules case: LU.b 0, M1.e 0, M1.f 0, M2.e 0, M2.f 0, M3.e 0, M3.f 0, M4.e 0, M4.f 0, M5.e 0, M5.f 0, TM2.bR 0, guard_ring 0, well_ring 1}}
}

test rules-well-empty {an n-well without a gate needs no ring} -body {
    well_rings well_empty
} -result {0 {{well_ring case: 1 of 1 gates in 1 n-wells inside the closed ring of n+ tap of their well}} {rules case: LU.b 0, M1.e 0, M1.f 0, M2.e 0, M2.f 0, M3.e 0, M3.f 0, M4.e 0, M4.f 0, M5.e 0, M5.f 0, TM2.bR 0, guard_ring 0, well_ring 0}}

# Input that the check refuses
proc bad_file {name text} {
    global runs
    set path [file join $runs $name.gds]
    set channel [open $path w]
    fconfigure $channel -translation binary
    puts -nonewline $channel $text
    close $channel
    return $path
}

test rules-garbled {a GDS of text is refused} -body {
    lassign [check [bad_file garbled "not a stream\n"]] code lines
    list $code [string map [list $runs RUNS] $lines]
} -result {2 {{check.py: RUNS/garbled.gds cannot be read as GDS: Stream has unknown format: RUNS/garbled.gds in Layout.read}}}

test rules-empty {an empty GDS is refused} -body {
    lassign [check [bad_file empty ""]] code lines
    list $code [string map [list $runs RUNS] $lines]
} -result {2 {{check.py: RUNS/empty.gds is empty}}}

test rules-missing {a missing GDS is refused} -body {
    lassign [check [file join $runs missing.gds]] code lines
    list $code [string map [list $runs RUNS] $lines]
} -result {2 {{check.py: RUNS/missing.gds is missing}}}

test rules-missing-cell {a GDS without the named top cell is refused} -body {
    lassign [check [case_gds m1_inside] lpngd_net] code lines
    list $code [string map [list $runs RUNS] $lines]
} -result {2 {{check.py: RUNS/m1_inside.gds has no cell lpngd_net}}}

# Built cells
test rules-built-cells {make rules passes every cell that make draws, finds the switches of lpngd_net 9.1 um from the rail, every gate of lpngd_ota inside its guard ring and every gate of its three n-wells inside the tap ring of its well} -body {
    set code [catch {exec make --no-print-directory -C $root rules 2>@1} output]
    puts $output
    set lines [split $output \n]
    list $code [lsearch -all -inline -glob $lines {LU.b lpngd*}] [lsearch -all -inline -regexp $lines {^(guard|well)_ring lpngd}] \
        [llength [lsearch -all -regexp $lines {^rules lpngd(_\w+)?: (\w+(\.\w+)? 0(, )?)+$}]]
} -match glob -result {0 {{LU.b lpngd_net: 5 N+ areas, the farthest point 9.100 um from a tie} {LU.b lpngd_gain: 0 N+ areas} {LU.b lpngd_ota: 18 N+ areas, *} {LU.b lpngd: 23 N+ areas, *}} {{guard_ring lpngd_ota: 43 of 43 gates inside one closed ring of substrate tie} {well_ring lpngd_ota: 22 of 22 gates in 3 n-wells inside the closed ring of n+ tap of their well}} 4}

# The kit's deck on the same small layouts
# Run the latch-up and metal tables of the kit's KLayout deck, and return the count of items of each rule
proc kit_flags {name {rules {LU.b M1.e}}} {
    global python kit_drc runs
    set folder [file join $runs kit_$name]
    file delete -force $folder
    catch {exec $python $kit_drc --path=[case_gds $name] --topcell=case --table=latchup --table=metal1 \
        --table=metaln --run_dir=$folder --no_density 2>@1} output
    set reports [glob -nocomplain -directory $folder *.lyrdb]
    if {[llength $reports] != 1} {
        error "the kit's deck wrote no report for $name: [lindex [split $output \n] end]"
    }
    set channel [open [lindex $reports 0] r]
    set text [read $channel]
    close $channel
    lmap rule $rules {regexp -all "<category>'?[string map {. \\.} $rule]'?</category>" $text}
}

test rules-kit-agrees {the kit's deck flags LU.b, M1.e and M5.e where the check does, on an N+ area wholly beyond 20 um and a 0.21 um space beside a narrow line, and none on the clean cases} -body {
    set disagreements {}
    foreach {name rule} {lu_beyond LU.b m1_outside M1.e wide_narrow_m5 M5.e lu_inside LU.b m1_inside M1.e
            wide_pair_run_1_m5 M5.e} {
        set kit [expr {[kit_flags $name $rule] > 0}]
        set own [expr {[lindex [check [case_gds $name]] 0] == 1}]
        puts "$name: the kit's deck [expr {$kit ? "flags" : "passes"}] it, the check [expr {$own ? "flags" : "passes"}] it"
        if {$kit != $own} {
            lappend disagreements $name
        }
    }
    set disagreements
} -result {}

test rules-kit-straddle {the kit's deck passes an N+ area that straddles 20 um, which only the check flags} -body {
    lindex [kit_flags lu_outside] 0
} -result 0

test rules-kit-wide-pair {the kit's deck passes two close wide lines on Metal1 and Metal5, which only the check flags} -body {
    list [kit_flags wide_pair_m1 M1.e] [kit_flags wide_pair_m5 M5.e] \
        [lindex [check [case_gds wide_pair_m1]] 0] [lindex [check [case_gds wide_pair_m5]] 0]
} -result {0 0 1 1}

cleanupTests
