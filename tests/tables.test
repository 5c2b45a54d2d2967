# gm/ID tables against ngspice

source [file join [file dirname [file normalize [info script]]] setup.tcl]

set runs [file join $scratch tables]
file delete -force $runs
file mkdir $runs
set gmid [file join $runs gmid]
set cases [file join $root tests cases tables]

# Write a text file
proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Read a text file
proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Every file under a folder
proc files_under {folder} {
    set found {}
    foreach path [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $path]} {
            lappend found {*}[files_under $path]
        } else {
            lappend found $path
        }
    }
    return $found
}

# Write the tables through a logging ngspice
# The wrapper logs its folder, which is the corner, before and after the real ngspice.
test tables-parallel-runs {daysa tables starts exactly three ngspice processes, all before any of them ends} -setup {
    set real [lindex [auto_execok ngspice] 0]
    if {$real eq {}} {
        error "ngspice is not on PATH"
    }
    set wrapper [file join $runs wrapper]
    set log [file join $wrapper ngspice.log]
    set script [write_text [file join $wrapper ngspice] [join [list "#!/bin/sh" \
        "corner=\$(basename \"\$(pwd -P)\")" \
        "echo \"start \$corner \$\$\" >> '$log'" \
        "'$real' \"\$@\"" \
        "status=\$?" \
        "echo \"end \$corner \$\$\" >> '$log'" \
        "exit \$status"] \n]\n]
    file attributes $script -permissions 0755
    set saved_path $env(PATH)
    set env(PATH) $wrapper:$saved_path
} -body {
    lassign [daysa_run tables -o $gmid] code output
    if {$code != 0} {
        error "daysa tables exited with $code: $output"
    }
    set events {}
    foreach line [split [string trim [read_text $log]] \n] {
        lappend events [lrange $line 0 1]
    }
    puts "ngspice log: [join $events {, }]"
    set starts [lsearch -all -inline -index 0 $events start]
    set ends [lsearch -all -inline -index 0 $events end]
    set first_end [lsearch -index 0 $events end]
    list [llength $starts] [llength $ends] \
        [expr {$first_end == [llength $starts]}] \
        [lsort [lmap event $starts {lindex $event 1}]] \
        [lmap corner {tt slow_cold fast_hot} {file isfile [file join $gmid $corner.tsv]}]
} -cleanup {
    set env(PATH) $saved_path
} -result {3 3 1 {fast_hot slow_cold tt} {1 1 1}}

# Operating point of one device by .op, as gm/ID and ID/W
proc device_op {name process temp device length vgs} {
    global runs
    set model [dict get {nmos sg13_hv_nmos pmos sg13_hv_pmos} $device]
    set sign [expr {$device eq "pmos" ? -1 : 1}]
    set gm "@n.xm.n$model\[gm\]"
    set ids "@n.xm.n$model\[ids\]"
    set deck [join [list "$device W = 10 um, L = $length um at |VGS| = $vgs V" \
        [daysa::sim::models $process] ".temp $temp" \
        "VG g 0 [expr {$sign * $vgs}]" "VD d 0 [expr {$sign * 1.0}]" \
        "XM d g 0 0 $model w=10u l=${length}u" \
        ".control" "save $gm $ids" "op" "print $gm" "print $ids" ".endc" ".end"] \n]
    set output [daysa::sim::run [file join $runs op $name] $deck]

    # Read the two printed vectors
    set printed [dict create]
    foreach line [split $output \n] {
        foreach vector [list $gm $ids] {
            if {[string first "$vector = " [string trim $line]] == 0} {
                dict set printed $vector [lindex $line end]
            }
        }
    }
    foreach vector [list $gm $ids] {
        if {![dict exists $printed $vector] || ![string is double -strict [dict get $printed $vector]]} {
            error "ngspice printed no $vector in $name"
        }
    }
    set current [expr {abs([dict get $printed $ids])}]
    return [list [expr {abs([dict get $printed $gm]) / $current}] [expr {$current / 10.0}]]
}

# Compare a table row with its .op and print both
proc row_matches {name corner device length row {temp {}}} {
    if {$temp eq {}} {
        set temp [daysa::sim::corner $corner temp]
    }
    set row [daysa::tables::named $row]
    lassign [device_op $name [daysa::sim::corner $corner process] $temp $device $length [dict get $row vgs]] \
        gm_id density
    puts [format "%s L = %s um at %s, VGS %.4f V, %g C: table %.3f /V, %.4g A/um; ngspice %.3f /V, %.4g A/um" \
        $device $length $corner [dict get $row vgs] $temp [dict get $row gm_id] [dict get $row density] \
        $gm_id $density]
    return [list [relative $gm_id [dict get $row gm_id]] [relative $density [dict get $row density]]]
}

test tables-op-pmos {the tt row of pmos at L = 1 um and gm/ID 15 matches a direct .op within 2%} -body {
    set row [daysa::tables::at_gm_id [daysa::tables::load $gmid tt] pmos 1.0 15.0]
    lmap miss [row_matches pmos_tt tt pmos 1.0 $row] {expr {$miss < 0.02}}
} -result {1 1}

test tables-op-nmos {the tt row of nmos at L = 2 um and gm/ID 10 matches a direct .op within 2%} -body {
    set row [daysa::tables::at_gm_id [daysa::tables::load $gmid tt] nmos 2.0 10.0]
    lmap miss [row_matches nmos_tt tt nmos 2.0 $row] {expr {$miss < 0.02}}
} -result {1 1}

# Check the cold point at 27 C as well
# A table swept without its corner temperature would match the 27 C run instead, so
# that run must miss the row by more than the tolerance.
test tables-op-slow-cold {the slow_cold row of nmos at L = 1 um and gm/ID 12 matches a .op at -40 C, and not one at 27 C} -body {
    set row [daysa::tables::at_gm_id [daysa::tables::load $gmid slow_cold] nmos 1.0 12.0]
    set cold [row_matches nmos_cold slow_cold nmos 1.0 $row]
    set warm [row_matches nmos_cold_at_27 slow_cold nmos 1.0 $row 27]
    list {*}[lmap miss $cold {expr {$miss < 0.02}}] [expr {[lindex $warm 1] > 0.02}]
} -result {1 1 1}

# Build a small table by hand
# VGS, density, cgg and vdsat rise along the rows while gm/ID falls past its peak and
# gds/ID falls and then rises, so that a neighbour returned whole is never strictly
# between both rows. Row 0 sits below the peak with a gm/ID that the falling side
# also reaches.
set synthetic [dict create \
    nmos,1.00 {
        {0.0 1.0e-12 20.0 0.50 1.0e-15 0.10}
        {0.1 1.0e-11 25.0 0.40 1.2e-15 0.11}
        {0.2 1.0e-10 22.0 0.30 1.5e-15 0.13}
        {0.3 1.0e-9 18.0 0.20 2.0e-15 0.16}
        {0.4 1.0e-8 12.0 0.25 2.6e-15 0.20}
        {0.5 1.0e-7 8.0 0.35 3.0e-15 0.25}
    } \
    pmos,1.00 {
        {1.0 2.0e-12 30.0 0.60 4.0e-15 0.30}
        {1.1 2.0e-11 26.0 0.50 5.0e-15 0.32}
        {1.2 2.0e-10 16.0 0.45 6.0e-15 0.35}
    }]

# Check that a row lies strictly between two rows in every column
proc strictly_between {row low high} {
    foreach value $row a $low b $high {
        set bottom [expr {min($a, $b)}]
        set top [expr {max($a, $b)}]
        if {!($value > $bottom && $value < $top)} {
            return 0
        }
    }
    return 1
}

# Check that two rows agree in every column
proc same_row {row expected} {
    foreach value $row reference $expected {
        if {abs($value - $reference) > 1e-9 * abs($reference)} {
            return 0
        }
    }
    return 1
}

test tables-pick-gm-id {at_gm_id blends the two rows past the peak around the gm/ID} -body {
    set rows [dict get $synthetic nmos,1.00]
    set middle [daysa::tables::at_gm_id $synthetic nmos 1.0 15.0]
    set falling [daysa::tables::at_gm_id $synthetic nmos 1.0 21.0]
    set other [daysa::tables::at_gm_id $synthetic pmos 1.0 21.0]
    puts "gm/ID 15: $middle"
    puts "gm/ID 21: $falling"
    puts "pmos gm/ID 21: $other"
    list [strictly_between $middle [lindex $rows 3] [lindex $rows 4]] \
        [same_row $middle {0.35 5.5e-9 15 0.225 2.3e-15 0.18}] \
        [strictly_between $falling [lindex $rows 2] [lindex $rows 3]] \
        [strictly_between $other [lindex [dict get $synthetic pmos,1.00] 1] [lindex [dict get $synthetic pmos,1.00] 2]]
} -result {1 1 1 1}

# Pick on whole numbers
# load accepts fields such as 18 and 12, and a caller may ask for a gm/ID of 15.
test tables-pick-whole-numbers {at_gm_id blends the rows where the gm/ID column and the request are whole numbers} -body {
    set whole [dict create nmos,1.00 [lmap row [dict get $synthetic nmos,1.00] {
        lreplace $row 2 2 [expr {int([lindex $row 2])}]
    }]]
    set middle [daysa::tables::at_gm_id $whole nmos 1.0 15]
    puts "gm/ID 15 on whole numbers: $middle"
    same_row $middle {0.35 5.5e-9 15 0.225 2.3e-15 0.18}
} -result 1

test tables-pick-density {at_density blends the two rows around the density in its logarithm} -body {
    set rows [dict get $synthetic nmos,1.00]
    set density [expr {10 ** -8.5}]
    set middle [daysa::tables::at_density $synthetic nmos 1.0 $density]
    set weak [daysa::tables::at_density $synthetic nmos 1.0 [expr {10 ** -11.5}]]
    puts "density [format %.3g $density] A/um: $middle"
    puts "density [format %.3g [expr {10 ** -11.5}]] A/um: $weak"
    list [strictly_between $middle [lindex $rows 3] [lindex $rows 4]] \
        [same_row $middle [list 0.35 $density 15 0.225 2.3e-15 0.18]] \
        [strictly_between $weak [lindex $rows 0] [lindex $rows 1]]
} -result {1 1 1}

# Refuse picks outside the table
foreach {name script} {
    gm-id-above-peak {daysa::tables::at_gm_id $synthetic nmos 1.0 26}
    gm-id-below-last {daysa::tables::at_gm_id $synthetic nmos 1.0 7}
    density-below {daysa::tables::at_density $synthetic nmos 1.0 1e-13}
    density-above {daysa::tables::at_density $synthetic nmos 1.0 1e-6}
    density-zero {daysa::tables::at_density $synthetic nmos 1.0 0}
    density-negative {daysa::tables::at_density $synthetic nmos 1.0 -1e-9}
    length-absent {daysa::tables::at_gm_id $synthetic nmos 2.0 15}
} {
    test tables-refuse-$name "a pick outside the table is refused ($name)" -body {
        set failed [catch $script message]
        puts "$name: $message"
        set failed
    } -result 1
}

# Load a damaged table and print the refusal
proc refusal {folder corner pattern} {
    set failed [catch {daysa::tables::load $folder $corner} message]
    puts "$corner: $message"
    list $failed [regexp -- $pattern $message] [string match *[file join $folder $corner.tsv]* $message]
}

test tables-load-written {the written tables load, each with every length of both devices} -body {
    lmap corner {tt slow_cold fast_hot} {
        set table [daysa::tables::load $gmid $corner]
        puts "$corner: [lsort [dict keys $table]]"
        llength [dict keys $table]
    }
} -result {8 8 8}

test tables-refuse-missing-file {a missing table is refused} -body {
    set empty [file join $runs missing]
    file mkdir $empty
    refusal $empty tt {is missing}
} -result {1 1 1}

foreach {corner pattern} {
    header {does not begin with its column names}
    short_line {line 3 of .* has 7 fields, not 8}
    abc {line 3 of .* holds 'abc', which is not a number}
    nan {line 3 of .* holds 'nan', which is not a number}
    exponent {line 3 of .* holds '1e5x', which is not a number}
    device {line 3 of .* names the device 'nfet'}
    no_length {line 3 of .* holds '', which is not a number}
    empty {is empty}
} {
    test tables-refuse-$corner "a garbled table is refused ($corner)" -body {
        refusal $cases $corner $pattern
    } -result {1 1 1}
}

# Copy the written tt table with one thing damaged
proc damaged {name change} {
    global runs gmid
    set lines [split [string trim [read_text [file join $gmid tt.tsv]]] \n]
    set lines [apply [list lines $change] $lines]
    write_text [file join $runs damaged $name.tsv] [join $lines \n]\n
    return [file join $runs damaged]
}

test tables-refuse-length-missing {a table without one length of a device is refused} -body {
    set folder [damaged length_missing {
        lsearch -all -inline -not -regexp $lines "^pmos\t2.0\t"
    }]
    refusal $folder length_missing {lacks pmos at L = 2.0 um}
} -result {1 1 1}

test tables-refuse-order {a table with two rows swapped in VGS is refused} -body {
    set folder [damaged order {
        set first [lsearch -regexp $lines "^nmos\t4.0\t1.000\t"]
        set second [expr {$first + 1}]
        lreplace $lines $first $second [lindex $lines $second] [lindex $lines $first]
    }]
    refusal $folder order {nmos at L = 4.0 um out of order in VGS}
} -result {1 1 1}

test tables-refuse-nan-last {a nan on the last line of a written table is refused} -body {
    set folder [damaged nan_last {
        set fields [split [lindex $lines end] \t]
        lreplace $lines end end [join [lreplace $fields 4 4 nan] \t]
    }]
    refusal $folder nan_last {holds 'nan', which is not a number}
} -result {1 1 1}

# Size against a folder without tables
test tables-size-missing {daysa size with -g on an empty folder names the missing table and writes nothing} -body {
    set out [file join $runs size_out]
    set empty [file join $runs size_empty]
    file mkdir $empty
    lassign [daysa_run size [file join $root targets reference.tcl] -o $out -g $empty] code output
    puts "exit $code: $output"
    set named [lmap corner {tt slow_cold fast_hot} {
        expr {[string first [file join $empty $corner.tsv] $output] >= 0}
    }]
    list [expr {$code != 0}] [expr {1 in $named}] [regexp -- {missing} $output] \
        [llength [files_under $out]] [llength [files_under $empty]]
} -result {1 1 1 0 0}

cleanupTests
