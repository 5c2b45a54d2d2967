# Sign-off limits of a target

source [file join [file dirname [file normalize [info script]]] setup.tcl]
source [file join $root daysa limits.tcl]

set runs [file join $scratch limits]
file delete -force $runs
file mkdir $runs

# Size a target file into a folder of its own on the command line, and return the exit code, output and folder
proc size_case {name text} {
    global runs tables
    set path [write_target [file join $runs targets] $name $text]
    set folder [file join $runs $name]
    lassign [daysa_run size $path -o $folder -g $tables] code output
    puts "$name: exit $code, [lindex [split [string trim $output] \n] end]"
    list $code $output $folder
}

# Windows of the three delay rows that a written limits file holds
proc written_windows {folder} {
    set channel [open [file join $folder signoff limits.toml] r]
    set text [read $channel]
    close $channel
    daysa::limits::locked_windows $text
}

# Predicted gd_10k at fast_hot of a sized target, in us
proc predicted_fast_hot {target_text name} {
    global runs tables
    set path [write_target [file join $runs targets] $name $target_text]
    set design [lindex [daysa::ota::size_stage [daysa::target::load $path] $tables] 0]
    expr {[dict get $design corners fast_hot trimmed gd_10k] * 1e6}
}

test limits-reference {the reference target reproduces the locked windows exactly} -body {
    set channel [open [file join $root targets reference.tcl] r]
    set text [read $channel]
    close $channel
    lassign [size_case reference $text] code output folder
    set written [written_windows $folder]
    set locked [daysa::limits::locked_windows [daysa::limits::locked_text]]
    puts "limits-reference: written $written"
    puts "limits-reference: locked  $locked"
    list $code [expr {$written eq $locked}]
} -result {0 1}

test limits-low-crossing {-3 us at 30 kHz gets a gd_10k window that holds its own predicted fast_hot figure} -body {
    set text "delay_us -3.0\ncross_khz 30.0\n"
    lassign [size_case deep_30k $text] code output folder
    lassign [dict get [written_windows $folder] gd_10k] low high
    set fast_hot [predicted_fast_hot $text deep_30k]
    puts [format "limits-low-crossing: gd_10k window %s to %s us, predicted %.4f us at fast_hot" $low $high $fast_hot]
    list $code [expr {$fast_hot >= $low && $fast_hot <= $high}]
} -result {0 1}

test limits-delay-and-crossing {-2 us at 50 kHz gives gd_target -2.3 to -1.7 us and f_cross at least 35.29 kHz} -body {
    lassign [size_case two_50k "delay_us -2.0\ncross_khz 50.0\n"] code output folder
    set windows [written_windows $folder]
    puts "limits-delay-and-crossing: $windows"
    list $code [dict get $windows gd_target] [dict get $windows f_cross]
} -result {0 {-2.3 -1.7} {35.29 {}}}

test limits-corner-aim {every corner of a target's limits aims the trim search at the target's delay} -body {
    lassign [size_case aim_50k "delay_us -2.0\ncross_khz 50.0\n"] code output folder
    set channel [open [file join $folder signoff limits.toml] r]
    set text [read $channel]
    close $channel
    list $code [regexp -all {params = \{tj = -?[0-9]+, gd_target_us = -2\}} $text] [regexp -all {\[\[corner\]\]} $text]
} -result {0 3 3}

test limits-valid {signoff reads a target's limits as valid} -body {
    lassign [size_case valid_50k "delay_us -2.0\ncross_khz 50.0\n"] code output folder
    set failed [catch {exec signoff validate [file join $folder signoff limits.toml] 2>@1} message]
    puts "limits-valid: $message"
    list $code $failed
} -result {0 0}

test limits-no-crossing {a target with no crossing is refused and writes no limits} -body {
    lassign [size_case no_crossing "delay_us -2.0\n"] code output folder
    list $code [string match "*has no cross_khz*" $output] [file exists [file join $folder signoff limits.toml]]
} -result {1 1 0}

# The enable rows keep their 10 us for every target, and a low crossing means a slow network
test deep-target-settle {-2 us at 35 kHz, whose extracted stage settles 16.16 us after EN at slow_cold against the enable row's 10 us, is refused} -body {
    lassign [size_case deep_35k "delay_us -2.0\ncross_khz 35.0\n"] code output folder
    list $code [string match "*settle*" $output]
} -result {1 1}

test limits-rounded {limits are written to four significant digits} -body {
    list [daysa::limits::rounded [expr {60.0 / 85.0 * 85.0}]] [daysa::limits::rounded [expr {60.0 / 85.0 * 70.0}]] \
        [daysa::limits::rounded -1.23456]
} -result {60 49.41 -1.235}

cleanupTests
