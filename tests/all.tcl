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
set kinds [dict create]

# Kind of failure from the report lines of one failed case: its assertion, or an error
proc failure_kind {lines} {
    set kind error
    foreach line $lines {
        if {[string match {---- Result was:*} $line]} {
            set kind assertion
        }
    }
    foreach line $lines {
        foreach marker {{---- Test generated error*} {---- Test setup failed*} {---- Test cleanup failed*}
                {---- Error testing result*} {---- Test completed normally*}} {
            if {[string match $marker $line]} {
                return error
            }
        }
    }
    return $kind
}

# Run each file in its own interpreter and follow its verbose output
foreach file $files {
    puts "==== running $file"
    set pipe [open [list | [info nameofexecutable] $file -verbose {start pass error} 2>@1] r]
    set total 0
    set skipped 0
    set block {}
    while {[gets $pipe line] >= 0} {
        puts $line
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
            lappend passed $name
        } elseif {[regexp {^==== (\S+) FAILED$} $line -> name]} {
            lappend failed $name
            dict set kinds $name [failure_kind $block]
            set block {}
        } elseif {[regexp {^==== \S+ .* FAILED$} $line]} {
            set block {}
        } elseif {[string match {---- *} $line]} {
            lappend block $line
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

# Count a listed miss apart only where its own assertion fails
set misses {}
set counted {}
foreach name $failed {
    if {$name in $listed && [dict get $kinds $name] eq "assertion"} {
        lappend misses $name
    } else {
        if {$name in $listed} {
            puts "daysa:miss:$name is listed, but it failed with an error, not on its assertion"
        }
        lappend counted $name
    }
}

# Fail a listed miss that passes or that no test file holds
foreach name $listed {
    if {$name in $passed} {
        puts "daysa:miss:$name is listed but passes: remove its row from signoff/pending"
        lappend counted $name:listed
    } elseif {$name ni $failed} {
        puts "daysa:miss:$name is listed, but no test of that name ran"
        lappend counted $name:unknown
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
