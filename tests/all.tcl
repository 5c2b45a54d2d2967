# Test suite runner

set root [file dirname [file dirname [file normalize [info script]]]]
if {[llength $argv]} {
    set root [file normalize [lindex $argv 0]]
}
cd $root

# Read the listed misses
set listed {}
if {[file isfile signoff/pending]} {
    set channel [open signoff/pending r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^daysa:miss:(\S+)} $line -> name]} {
            lappend listed $name
        }
    }
    close $channel
}

set files [lsort [glob -nocomplain tests/*.test]]
if {[llength $files] == 0} {
    puts "no test files found"
    exit 1
}

set passed {}
set failed {}

# Run each file in its own interpreter and follow its verbose output
foreach file $files {
    puts "==== running $file"
    set pipe [open [list | [info nameofexecutable] $file -verbose {start pass error} 2>@1] r]
    set total 0
    set skipped 0
    while {[gets $pipe line] >= 0} {
        puts $line
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
            lappend passed $name
        } elseif {[regexp {^==== (\S+) FAILED} $line -> name]} {
            lappend failed $name
        } elseif {[regexp {Total\s+\d+\s+Passed\s+\d+\s+Skipped\s+(\d+)} $line -> skipped]} {
            set total 1
        }
    }
    if {[catch {close $pipe} message]} {
        puts "$file ended with an error: $message"
        lappend failed [file tail $file]:exit
    }
    if {!$total} {
        puts "$file printed no totals"
        lappend failed [file tail $file]:totals
    }
    if {$skipped} {
        puts "$file skipped $skipped cases, and no case may be skipped"
        lappend failed [file tail $file]:skipped
    }
}

# Count listed misses apart, and fail a listed miss that now passes
set misses {}
set counted {}
foreach name $failed {
    if {$name in $listed} {
        lappend misses $name
    } else {
        lappend counted $name
    }
}
foreach name $listed {
    if {$name in $passed} {
        puts "daysa:miss:$name is listed but passes: remove its row from signoff/pending"
        lappend counted $name:listed
    }
}

if {[llength $misses]} {
    puts "listed misses: [join $misses {, }]"
}
if {[llength $counted]} {
    puts "failed: [join $counted {, }]"
}
puts "[llength $passed] passed, [llength $counted] failed"
exit [expr {[llength $counted] > 0}]
