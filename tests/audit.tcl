# Wrong changes against the test suite

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set patches [lsort [glob -nocomplain tests/faults/audit/*.patch]]
if {![llength $patches]} {
    puts "audit: no patches in tests/faults/audit"
    exit 1
}
if {[llength $argv]} {
    set patches [lmap name $argv {file join tests faults audit $name.patch}]
}
set work [file join $root build audit]
set tables [file join $root build gmid]
foreach name {tt slow_cold fast_hot mismatch} {
    if {![file isfile [file join $tables $name.tsv]]} {
        puts "audit: the gm/ID tables are missing; run make tables first"
        exit 1
    }
}

# Apply each patch to a copy and run the whole suite there, which must fail
set missed {}
foreach patch $patches {
    set name [file rootname [file tail $patch]]
    set copy [file join $work $name]
    file delete -force $copy
    file mkdir [file join $copy build]
    foreach entry [glob -directory $root -tails *] {
        if {$entry ne "build"} {
            file copy [file join $root $entry] [file join $copy $entry]
        }
    }
    file copy $tables [file join $copy build gmid]
    if {[catch {exec patch -d $copy -p1 -s < [file join $root $patch]} message]} {
        puts "audit: $name does not apply: $message"
        lappend missed $name
        continue
    }

    # Keep the suite's log, and its closing line and failures for the summary
    puts "audit: $name"
    set failed [catch {exec [info nameofexecutable] [file join $copy tests all.tcl] $copy \
        > [file join $copy test.log] 2>@1}]
    set channel [open [file join $copy test.log] r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set caught [lsearch -inline -all -regexp $lines {^failed: }]
    puts "audit: $name: [lindex $lines end]; [expr {[llength $caught] ? [lindex $caught end] : "nothing failed"}]"
    if {!$failed} {
        lappend missed $name
    }
}

if {[llength $missed]} {
    puts "audit: not caught: [join $missed {, }]"
    exit 1
}
puts "audit: [llength $patches] of [llength $patches] wrong changes caught"
