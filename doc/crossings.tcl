# Table of the crossing corners

# Print every row of a sign-off values.csv at every corner, one line a row, in the file's order
# Usage: tclsh doc/crossings.tcl RUN/spec/values.csv CORNER,CORNER,...
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh doc/crossings.tcl VALUES_CSV CORNERS"
    exit 2
}
lassign $argv path corners
set corners [split $corners ,]
if {![file isfile $path]} {
    puts stderr "crossings: $path is missing"
    exit 1
}
set channel [open $path r]
set lines [split [string trim [read $channel]] \n]
close $channel
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
    puts stderr "crossings: $path does not start with the header row,where,value,unit,netlist"
    exit 1
}

# Read the values by row and corner
set rows {}
set units [dict create]
set values [dict create]
foreach line [lrange $lines 1 end] {
    set fields [split $line ,]
    if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
        puts stderr "crossings: $path holds a line it cannot read: '$line'"
        exit 1
    }
    lassign $fields row where value unit
    if {$row ni $rows} {
        lappend rows $row
    }
    dict set units $row $unit
    dict set values $row $where [format %.5g $value]
}

# Print the table
puts "| Row | Unit | [join $corners { | }] |"
puts "|---|---|[string repeat ---| [llength $corners]]"
foreach row $rows {
    set cells {}
    foreach corner $corners {
        lappend cells [expr {[dict exists $values $row $corner] ? [dict get $values $row $corner] : "not run"}]
    }
    puts "| $row | [dict get $units $row] | [join $cells { | }] |"
}
