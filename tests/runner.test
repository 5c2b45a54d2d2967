# Test runner tests

source [file join [file dirname [file normalize [info script]]] setup.tcl]

set project [file join $scratch runner]

# Lay out a small project with its own test files and open items
proc project {pending files} {
    global project
    file delete -force $project
    file mkdir [file join $project tests] [file join $project signoff]
    set channel [open [file join $project signoff pending] w]
    puts -nonewline $channel $pending
    close $channel
    dict for {name body} $files {
        set channel [open [file join $project tests $name] w]
        puts $channel "package require tcltest\nnamespace import ::tcltest::*\ntcltest::configure {*}\$argv"
        puts $channel $body
        puts $channel "cleanupTests"
        close $channel
    }
}

# Run the runner on it and return its exit code and closing line
proc runner {} {
    global project root
    set failed [catch {exec [info nameofexecutable] [file join $root tests all.tcl] $project 2>@1} output]
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    list $failed [lindex $lines end]
}

set passing {test good {passes} -body {expr 1} -result 1}
set failing {test bad {fails} -body {expr 1} -result 2}
set erring {test broken {errors} -body {error "no such figure"} -result 1}
set reading {test reads {reads a file} -body {open [file join [file dirname [info script]] missing.md] r} -result 1}

test runner-pass {passing cases pass the suite} -body {
    project "" [dict create a.test $passing]
    runner
} -result {0 {1 passed, 0 failed}}

test runner-fail {an unlisted failing case fails the suite} -body {
    project "" [dict create a.test $passing b.test $failing]
    runner
} -result {1 {1 passed, 1 failed}}

test runner-listed-miss {a listed failing case is printed and does not fail the suite} -body {
    project "daysa:miss:bad  a listed miss\n" [dict create a.test $passing b.test $failing]
    runner
} -result {0 {1 passed, 0 failed}}

test runner-listed-error {a listed case that fails with an error fails the suite} -body {
    project "daysa:miss:broken  a listed miss\n" [dict create a.test $passing b.test $erring]
    runner
} -result {1 {1 passed, 1 failed}}

test runner-listed-missing-file {a listed case that fails on a missing file fails the suite} -body {
    project "daysa:miss:reads  a listed miss\n" [dict create a.test $passing b.test $reading]
    runner
} -result {1 {1 passed, 1 failed}}

test runner-listed-unknown {a listed name that no test holds fails the suite} -body {
    project "daysa:miss:gone  a listed miss\n" [dict create a.test $passing]
    runner
} -result {1 {1 passed, 1 failed}}

test runner-listed-beside-error {a listed miss on its assertion passes beside it, and an unlisted error fails} -body {
    project "daysa:miss:bad  a listed miss\n" [dict create a.test $failing b.test $erring]
    runner
} -result {1 {0 passed, 1 failed}}

test runner-listed-passes {a listed case that passes fails the suite} -body {
    project "daysa:miss:good  no longer a miss\n" [dict create a.test $passing]
    runner
} -result {1 {1 passed, 1 failed}}

test runner-crash {a file that ends in an error fails the suite, once for its exit and once for its missing totals} -body {
    project "" [dict create a.test $passing c.test "error crashed"]
    runner
} -result {1 {1 passed, 2 failed}}

test runner-skip {a skipped case fails the suite} -body {
    project "" [dict create a.test $passing s.test {test skipped {skips} -constraints nothing -body {expr 1} -result 1}]
    runner
} -result {1 {1 passed, 1 failed}}

test runner-empty {a project without test files fails} -body {
    project "" [dict create]
    lindex [runner] 0
} -result 1

cleanupTests
