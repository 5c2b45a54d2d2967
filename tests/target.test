# Target and command-line tests

source [file join [file dirname [file normalize [info script]]] setup.tcl]

set cases [file join $scratch target]
file delete -force $cases
set reach [daysa::network::reach -1e-6 200e3 0.15e-12]

# Refuse and write nothing
proc refused {path} {
    global cases
    set out [file join $cases out_[file rootname [file tail $path]]]
    lassign [daysa_run size $path -o $out] code output
    list $code [file exists $out] [string match "*refused*" $output]
}

# A committed case
proc case {name} {
    global root
    return [file join $root tests cases $name.tcl]
}

test refuse-missing-file {a missing target file is refused} -body {
    lassign [daysa_run size [file join $cases none.tcl] -o [file join $cases out_none]] code output
    list $code [file exists [file join $cases out_none]] [string match "*not found*" $output]
} -result {1 0 1}

test refuse-no-target {a command line without a target is refused} -body {
    lindex [daysa_run size] 0
} -result 2

test refuse-missing-key {a target without cross_khz is refused} -body {
    refused [case missing_key]
} -result {1 0 1}

test refuse-garbled-number {a garbled number is refused} -body {
    refused [case garbled]
} -result {1 0 1}

test refuse-unknown-key {an unknown key is refused} -body {
    refused [case unknown_key]
} -result {1 0 1}

test refuse-odd-dict {a key without a value is refused} -body {
    refused [case odd]
} -result {1 0 1}

test refuse-hex-number {a hexadecimal number is refused} -body {
    refused [case hex]
} -result {1 0 1}

test refuse-nan {NaN is refused, naming its key} -body {
    lassign [daysa_run size [case nan] -o [file join $cases out_nan]] code output
    list $code [file exists [file join $cases out_nan]] [string match "*cross_khz is 'NaN', not a decimal number*" $output]
} -result {1 0 1}

test refuse-infinite {an infinite delay and a crossing beyond double precision are refused} -body {
    list [refused [case infinite]] [refused [case huge]]
} -result {{1 0 1} {1 0 1}}

test refuse-repeated-key {a key given twice is refused} -body {
    refused [case repeated]
} -result {1 0 1}

test leading-zero-decimal {a leading zero reads as decimal, not octal} -body {
    dict get [daysa::target::load [case octal]] cross_khz
} -result 60.0

test byte-order-mark {a byte-order mark before the first key is dropped} -body {
    dict get [daysa::target::load [case bom]] delay_us
} -result -1.0

test comments {a target may hold whole comment lines and comments after a value} -body {
    set path [write_target $cases commented "# sensor channel 3\nname commented # build folder\n  # delay of the stage\ndelay_us -1.0 # us\ncross_khz 85#kHz\n"]
    set target [daysa::target::load $path]
    list [dict get $target name] [dict get $target delay_us] [dict get $target cross_khz]
} -result {commented -1.0 85.0}

test refuse-comment-value {a key whose value is only a comment is refused} -body {
    refused [write_target $cases comment_value "delay_us -1.0\ncross_khz # 85\n"]
} -result {1 0 1}

test refuse-cross-zero {a crossing of 0 kHz or below is refused, and one just above 0 is read} -body {
    set results {}
    foreach {name value} {cross_zero 0 cross_negative -1 cross_negative_zero -0.0} {
        lassign [refused [write_target $cases $name "delay_us -1.0\ncross_khz $value\n"]] code wrote said
        lappend results $code $wrote
    }
    set path [write_target $cases cross_small "delay_us -1.0\ncross_khz 0.001\n"]
    catch {daysa::target::load [write_target $cases cross_zero_load "delay_us -1.0\ncross_khz 0\n"]} message
    list {*}$results [dict get [daysa::target::load $path] cross_khz] [string match "*: cross_khz must be positive" $message]
} -result {1 0 1 0 1 0 0.001 1}

test refuse-positive-delay {a positive delay is refused} -body {
    refused [case positive]
} -result {1 0 1}

test refuse-past-high-reach {with the GBW held at 3.5 MHz by gbw_mhz, a crossing 1% above the highest reach is refused} -body {
    refused [write_target $cases past_high [format "delay_us -1.0\ncross_khz %.3f\nr_kohm 200\ngbw_mhz 3.5\n" [expr {[lindex $reach 1] * 1.01 / 1e3}]]]
} -result {1 0 1}

test raise-past-high-reach {without gbw_mhz, a crossing 1% above the highest reach at 3.5 MHz sizes at 4.0 MHz} -body {
    set path [write_target $cases past_high_raised [format "delay_us -1.0\ncross_khz %.3f\nr_kohm 200\n" [expr {[lindex $reach 1] * 1.01 / 1e3}]]]
    lassign [daysa::ota::size_stage [daysa::target::load $path] $tables] design
    list [format %.1f [expr {[dict get $design gbw_target] / 1e6}]] [dict get $design gbw_rule]
} -result {4.0 raised}

test accept-below-high-reach {a crossing 1% below the highest reach is sized} -body {
    set path [write_target $cases below_high [format "delay_us -1.0\ncross_khz %.3f\nr_kohm 200\n" [expr {[lindex $reach 1] * 0.99 / 1e3}]]]
    lindex [daysa_run size $path -o [file join $cases out_below_high]] 0
} -result 0

test refuse-past-low-reach {a crossing 1% below the lowest reach is refused} -body {
    refused [write_target $cases past_low [format "delay_us -1.0\ncross_khz %.3f\nr_kohm 200\n" [expr {[lindex $reach 0] * 0.99 / 1e3}]]]
} -result {1 0 1}

test accept-above-low-reach {a crossing 1% above the lowest reach is sized} -body {
    set path [write_target $cases above_low [format "delay_us -1.0\ncross_khz %.3f\nr_kohm 200\n" [expr {[lindex $reach 0] * 1.01 / 1e3}]]]
    lindex [daysa_run size $path -o [file join $cases out_above_low]] 0
} -result 0

test refuse-large-delay {a delay that no C within its limit reaches is refused} -body {
    refused [case large]
} -result {1 0 1}

test refuse-resistance-range {r_kohm outside its range is refused} -body {
    refused [case r_high]
} -result {1 0 1}

test accept-top-resistance {r_kohm at the top of its range is sized, with every unit within the length limit} -body {
    set design [daysa::network::size [daysa::target::load [case r_top]]]
    set drawing [dict get $design drawing]
    list [expr {[dict get $drawing r_l] <= 30.0}] [expr {[dict get $drawing r1_l] <= 30.0}]
} -result {1 1}

test accept-unlike-target {a target with R1 unlike R is sized with unequal unit counts} -body {
    set design [daysa::network::accept [daysa::network::size [daysa::target::load [case sensor]]]]
    set drawing [dict get $design drawing]
    expr {[dict get $drawing r_units] != [dict get $drawing r1_units]}
} -result 1

# Views of the reference
test writes-views {sizing the reference writes the netlist, the layout parameters and the report} -body {
    set out [file join $cases out_reference]
    lassign [daysa_run size [file join $root targets reference.tcl] -o $out] code output
    list $code [file isfile [file join $out cells lpngd_net.spice]] \
        [file isfile [file join $out layout lpngd_net.params]] [file isfile [file join $out sizing.md]]
} -result {0 1 1 1}

test netlist-form {the netlist has the ports in order, every unit, and no m=} -body {
    set channel [open [file join $cases out_reference cells lpngd_net.spice] r]
    set text [read $channel]
    close $channel
    set design [daysa::network::size [daysa::target::load [file join $root targets reference.tcl]]]
    set drawing [dict get $design drawing]
    set units [expr {[dict get $drawing r_units] + [dict get $drawing r1_units]}]
    set caps [expr {[dict get $drawing c0_units] + 15}]
    list [string match "* generated by daysa size*" [lindex [split $text \n] 0]] \
        [regexp -line {^\.subckt lpngd_net IN NGD EN TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS$} $text] \
        [expr {[regexp -all -line {^XR[AB]\d+ .* rhigh } $text] == $units}] \
        [expr {[regexp -all -line {^XC\d+_\d+ .* cap_cmim } $text] == $caps}] \
        [regexp {\sm=} $text]
} -result {1 1 1 1 0}

test params-dict {the layout parameters read as one dict} -body {
    set channel [open [file join $cases out_reference layout lpngd_net.params] r]
    set params [read $channel]
    close $channel
    list [dict get $params r_units] [llength [dict get $params r_order]] [dict get $params groups]
} -result {8 16 {1 2 4 8}}

# Build folder of make
proc make_size {name} {
    global root
    set failed [catch {exec make --no-print-directory -C $root size TARGET=[case $name] 2>@1} output]
    puts [lindex [split [string trim $output] \n] end]
    return $failed
}

test build-folder-name {make builds a target into the folder of its name, not of its file} -body {
    file delete -force [file join $root build named_stage] [file join $root build named]
    set failed [make_size named]
    set results [list $failed [file isfile [file join $root build named_stage cells lpngd_net.spice]] \
        [file exists [file join $root build named]]]
    file delete -force [file join $root build named_stage]
    set results
} -result {0 1 0}

test build-folder-garbled-name {make refuses a target whose name is no folder name, and builds nothing} -body {
    set before [lsort [glob -nocomplain -directory [file join $root build] *]]
    list [make_size name_garbled] [expr {[lsort [glob -nocomplain -directory [file join $root build] *]] eq $before}]
} -result {1 1}

test build-folder-missing-name {make refuses a target whose name key has no value, and builds nothing} -body {
    set before [lsort [glob -nocomplain -directory [file join $root build] *]]
    list [make_size name_missing] [expr {[lsort [glob -nocomplain -directory [file join $root build] *]] eq $before}]
} -result {1 1}

test make-refusal-one-line {make stops on a refused target with DAYSA's refusal as its only line} -body {
    set failed [catch {exec make --no-print-directory -C $root size TARGET=[case positive] 2>@1} output]
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    puts [join $lines \n]
    list $failed [llength $lines] [string match "*daysa: refused: target file '*positive.tcl': delay_us must be negative*" [lindex $lines 0]]
} -result {1 1 1}

test make-refusal-sizing {make on a target that DAYSA reads but cannot size writes no build folder, prints the refusal and names the report as the goal that failed} -body {
    file delete -force [file join $root build r1_nowhere]
    set failed [catch {exec make --no-print-directory -C $root TARGET=[case r1_nowhere] 2>@1} output]
    puts $output
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    list $failed [file exists [file join $root build r1_nowhere]] [regexp -line {^daysa: refused: at 3.5 MHz the target fits at no R} $output] \
        [regexp {^make(\[\d+\])?: \*\*\* \[Makefile:\d+: build/r1_nowhere/sizing\.md\] Error 1$} [lindex $lines end]]
} -result {1 0 1 1}

# Earlier sizing in the folder of a refused target
proc earlier_case {folder options} {
    global cases
    set path [write_target $cases earlier_case "name earlier_case\ndelay_us -1.0\ncross_khz 85\nr_kohm 200\n"]
    lassign [daysa_run size $path {*}$options] code
    if {$code} {
        error "the first sizing of earlier_case was refused"
    }
    set report [file join $folder sizing.md]
    set before [list [file mtime $report] [file size $report]]
    write_target $cases earlier_case "name earlier_case\ndelay_us -0.5 # past the R1 units at every R\ncross_khz 52\n"
    lassign [daysa_run size $path {*}$options] code output
    puts $output
    set after [list [file mtime $report] [file size $report]]
    list $code [expr {$before eq $after}] \
        [string match "*daysa: refused: *\ndaysa: $folder still holds an earlier sizing, written * and left unchanged; it is not a sizing of $path" $output]
}

test refuse-earlier-given-folder {a refused target leaves the earlier sizing in the folder of -o as it was and says so} -body {
    earlier_case [file join $cases out_earlier] [list -o [file join $cases out_earlier]]
} -result {1 1 1}

test refuse-earlier-build-folder {a refused target leaves the earlier sizing in build/NAME as it was and says so} -body {
    set folder [file join build earlier_case]
    file delete -force [file join $root $folder]
    set here [pwd]
    cd $root
    try {
        earlier_case $folder {}
    } finally {
        cd $here
        file delete -force [file join $root $folder]
    }
} -result {1 1 1}

test refuse-no-earlier {a refused target into an empty folder names no earlier sizing} -body {
    lassign [daysa_run size [case r1_nowhere] -o [file join $cases out_no_earlier]] code output
    list $code [file exists [file join $cases out_no_earlier]] [string match "*earlier sizing*" $output]
} -result {1 0 0}

test name-command {daysa name prints the name, or the file's name where none is given} -body {
    list [lindex [daysa_run name [case named]] 1] [lindex [daysa_run name [case sensor]] 1] \
        [lindex [daysa_run name [case large]] 1] [lindex [daysa_run name [case name_garbled]] 0]
} -result {named_stage sensor large 1}

test clean-bad-target {make clean runs whatever the target} -body {
    catch {exec make --no-print-directory -C $root -n clean TARGET=[case name_garbled] 2>@1}
} -result 0

# Targets that the README shows
test readme-targets {every target in the README is committed under targets/ and sizes} -body {
    set channel [open [file join $root README.md] r]
    set text [read $channel]
    close $channel
    set shown 0
    set problems {}
    foreach {block body} [regexp -all -inline {```\n(.*?)```} $text] {
        if {![regexp -line {^delay_us\s} $body]} {
            continue
        }
        incr shown
        set name [dict get $body name]
        set path [file join $root targets $name.tcl]
        if {![file isfile $path]} {
            lappend problems "$name is not under targets/"
            continue
        }
        set committed [daysa::target::load $path]
        dict for {key value} $body {
            if {![dict exists $committed $key] || [dict get $committed $key] != $value} {
                lappend problems "$name differs in $key"
            }
        }
        lassign [daysa_run size $path -o [file join $cases out_readme_$name]] code output
        puts [lindex [split [string trim $output] \n] end]
        if {$code} {
            lappend problems "$name is refused"
        }
    }
    list [expr {$shown > 0}] $problems
} -result {1 {}}

cleanupTests
