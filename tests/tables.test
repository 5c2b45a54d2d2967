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
# The wrapper logs its folder, which is the corner or mismatch, before and after the real ngspice.
test tables-parallel-runs {daysa tables starts exactly four ngspice processes, all before any of them ends} -setup {
    set real [lindex [auto_execok ngspice] 0]
    if {$real eq {}} {
        error "ngspice is not on PATH"
    }
    set wrapper [file join $runs wrapper]
    set log [file join $wrapper ngspice.log]
    set script [write_text [file join $wrapper ngspice] [join [list "#!/bin/sh" \
        "run=\$(basename \"\$(pwd -P)\")" \
        "echo \"start \$run \$\$\" >> '$log'" \
        "'$real' \"\$@\"" \
        "status=\$?" \
        "echo \"end \$run \$\$\" >> '$log'" \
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
        [lmap name {tt slow_cold fast_hot mismatch} {file isfile [file join $gmid $name.tsv]}]
} -cleanup {
    set env(PATH) $saved_path
} -result {4 4 1 {fast_hot mismatch slow_cold tt} {1 1 1 1}}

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

test tables-load-written {the written tables load, each with all six lengths of both devices} -body {
    lmap corner {tt slow_cold fast_hot} {
        set table [daysa::tables::load $gmid $corner]
        puts "$corner: [lsort [dict keys $table]]"
        llength [dict keys $table]
    }
} -result {12 12 12}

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

# Bias of the mismatch samples
set bias {width 2.0 length 2.0 vgs 1.2 samples 200}

# One mismatch parameter of the kit, in V*um or per um
proc kit_mismatch {name} {
    global env
    set path [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models sg13g2_moshv_mismatch.lib]
    foreach line [split [read_text $path] \n] {
        if {[regexp -- "^\\.param\\s+$name\\s*=\\s*(\\S+)\\s*$" [string trim $line] -> value]} {
            if {![string is double -strict $value] || $value <= 0} {
                error "the kit sets $name to '$value' in $path"
            }
            return $value
        }
    }
    error "the kit sets no $name in $path"
}

# gm/ID of a device at the bias, from the written tt table
proc table_gm_id {device} {
    global gmid bias
    foreach row [daysa::tables::rows [daysa::tables::load $gmid tt] $device [dict get $bias length]] {
        if {abs([lindex $row 0] - [dict get $bias vgs]) < 1e-6} {
            return [lindex $row 2]
        }
    }
    error "the tt table in $gmid holds no $device row at VGS = [dict get $bias vgs] V"
}

# Fields of a device's row in the written mismatch table
proc mismatch_row {device} {
    global gmid
    foreach line [split [string trim [read_text [file join $gmid mismatch.tsv]]] \n] {
        set fields [split $line \t]
        if {[lindex $fields 0] eq $device} {
            return $fields
        }
    }
    error "the mismatch table in $gmid holds no $device row"
}

# Compare each measured coefficient with the kit's parameters
# The hand figure adds the threshold term and the mobility term referred to the gate
# through gm/ID. The kit's width and length mismatch is left out of it, and it adds
# about 2% at this size.
test tables-mismatch-kit {the measured Pelgrom coefficient of each device lies within 15% of the kit's delvto and factuo at the bias} -body {
    set measured [daysa::tables::mismatch $gmid]
    lmap device {nmos pmos} {
        set delvto [kit_mismatch sg13g2_hv_${device}_delvto_mm]
        set factuo [kit_mismatch sg13g2_hv_${device}_factuo_mm]
        set gm_id [table_gm_id $device]
        set hand [expr {sqrt($delvto ** 2 + ($factuo / $gm_id) ** 2)}]
        set coefficient [dict get $measured $device]
        lassign [mismatch_row $device] - width length samples sigma
        puts [format "%s: W = %s um, L = %s um, %s samples, sigma %.3f mV; measured %.3f mV*um, by hand %.3f mV*um (delvto %.2f mV*um, factuo %.4f um, gm/ID %.3f /V), %+.1f%%" \
            $device $width $length $samples [expr {$sigma * 1e3}] [expr {$coefficient * 1e3}] [expr {$hand * 1e3}] \
            [expr {$delvto * 1e3}] $factuo $gm_id [expr {($coefficient / $hand - 1.0) * 100}]]
        list [expr {$width == [dict get $bias width]}] [expr {$length == [dict get $bias length]}] \
            [expr {$samples == [dict get $bias samples]}] [expr {[relative $coefficient $hand] < 0.15}]
    }
} -result {{1 1 1 1} {1 1 1 1}}

test tables-mismatch-order {the measured nmos coefficient is greater than the pmos one} -body {
    set measured [daysa::tables::mismatch $gmid]
    puts [format "nmos %.3f mV*um, pmos %.3f mV*um" [expr {[dict get $measured nmos] * 1e3}] [expr {[dict get $measured pmos] * 1e3}]]
    expr {[dict get $measured nmos] > [dict get $measured pmos]}
} -result 1

test tables-mismatch-seed {a second run of the mismatch deck writes the same table, so its seed is fixed} -body {
    set run [file join $runs mismatch_again]
    daysa::sim::run $run [daysa::tables::mismatch_deck]
    set again [daysa::tables::mismatch_text $run]
    puts "second run:\n[string trim $again]"
    expr {$again eq [read_text [file join $gmid mismatch.tsv]]}
} -result 1

# Give every nmos sample the nominal current
# This is what a kit that drew one mismatch for all instances, or none, would give.
test tables-mismatch-same-currents {samples that all carry the nominal current are refused} -body {
    set written [split [string trim [read_text [file join $gmid runs mismatch samples.txt]]] \n]
    lassign $written header values
    set nominal [lindex $values [lsearch -exact $header {@n.xnmosnominal.nsg13_hv_nmos[ids]}]]
    set changed 0
    set index 0
    foreach name $header {
        if {[regexp {^@n\.xnmos[0-9]+\.nsg13_hv_nmos\[ids\]$} $name]} {
            lset values $index $nominal
            incr changed
        }
        incr index
    }
    set folder [file join $runs same_currents]
    write_text [file join $folder samples.txt] "$header\n$values\n"
    set failed [catch {daysa::tables::mismatch_text $folder} message]
    puts "$changed samples set to $nominal A: $message"
    list $changed $failed [regexp -- {only 1 of the 200 nmos samples .* differ in current} $message]
} -result {200 1 1}

# Write a mismatch table from rows of fields into its own folder
proc mismatch_case {name rows} {
    global runs
    set lines [lmap row $rows {join $row \t}]
    set text [expr {[llength $lines] ? "[join $lines \n]\n" : ""}]
    write_text [file join $runs mismatch_cases $name mismatch.tsv] $text
    return [file join $runs mismatch_cases $name]
}

# Load a mismatch table and print the refusal
proc mismatch_refusal {folder pattern} {
    set failed [catch {daysa::tables::mismatch $folder} message]
    puts "[file tail $folder]: $message"
    list $failed [regexp -- $pattern $message] [string match *[file join $folder mismatch.tsv]* $message]
}

test tables-mismatch-well-formed {a well-formed mismatch table loads as the coefficient of each device} -body {
    set folder [mismatch_case well_formed {
        {device w_um l_um samples sigma_v area_v_um}
        {pmos 2.0 2.0 200 2.4e-03 4.8e-03}
        {nmos 2.0 2.0 200 3.7e-03 7.4e-03}
    }]
    set coefficients [daysa::tables::mismatch $folder]
    puts "well_formed: $coefficients"
    set coefficients
} -result {nmos 7.4e-03 pmos 4.8e-03}

test tables-mismatch-refuse-missing {a missing mismatch table is refused} -body {
    set folder [file join $runs mismatch_cases missing]
    file mkdir $folder
    mismatch_refusal $folder {is missing}
} -result {1 1 1}

foreach {name rows pattern} {
    empty {} {is empty}
    header {
        {device w_um l_um samples sigma_v pelgrom_v_um}
        {nmos 2.0 2.0 200 3.7e-03 7.4e-03}
        {pmos 2.0 2.0 200 2.4e-03 4.8e-03}
    } {does not begin with its column names}
    no_pmos {
        {device w_um l_um samples sigma_v area_v_um}
        {nmos 2.0 2.0 200 3.7e-03 7.4e-03}
    } {lacks pmos}
    no_rows {
        {device w_um l_um samples sigma_v area_v_um}
    } {lacks nmos}
    abc {
        {device w_um l_um samples sigma_v area_v_um}
        {nmos 2.0 2.0 200 abc 7.4e-03}
        {pmos 2.0 2.0 200 2.4e-03 4.8e-03}
    } {line 2 of .* holds 'abc', which is not a number}
    nan {
        {device w_um l_um samples sigma_v area_v_um}
        {nmos 2.0 2.0 200 3.7e-03 7.4e-03}
        {pmos 2.0 2.0 200 2.4e-03 nan}
    } {line 3 of .* holds 'nan', which is not a number}
    infinite {
        {device w_um l_um samples sigma_v area_v_um}
        {nmos 2.0 2.0 200 3.7e-03 1e999}
        {pmos 2.0 2.0 200 2.4e-03 4.8e-03}
    } {line 2 of .* holds '1e999', which is not a number}
    zero {
        {device w_um l_um samples sigma_v area_v_um}
        {nmos 2.0 2.0 200 3.7e-03 7.4e-03}
        {pmos 2.0 2.0 200 2.4e-03 0.0}
    } {line 3 of .* holds 0.0, which is not positive}
    negative {
        {device w_um l_um samples sigma_v area_v_um}
        {nmos 2.0 2.0 200 -3.7e-03 -7.4e-03}
        {pmos 2.0 2.0 200 2.4e-03 4.8e-03}
    } {line 2 of .* holds -3.7e-03, which is not positive}
    no_samples {
        {device w_um l_um samples sigma_v area_v_um}
        {nmos 2.0 2.0 0 3.7e-03 7.4e-03}
        {pmos 2.0 2.0 200 2.4e-03 4.8e-03}
    } {line 2 of .* holds 0, which is not positive}
    short_line {
        {device w_um l_um samples sigma_v area_v_um}
        {nmos 2.0 2.0 200 7.4e-03}
        {pmos 2.0 2.0 200 2.4e-03 4.8e-03}
    } {line 2 of .* has 5 fields, not 6}
    long_line {
        {device w_um l_um samples sigma_v area_v_um}
        {nmos 2.0 2.0 200 3.7e-03 7.4e-03}
        {pmos 2.0 2.0 200 2.4e-03 4.8e-03 4.8e-03}
    } {line 3 of .* has 7 fields, not 6}
    device {
        {device w_um l_um samples sigma_v area_v_um}
        {nfet 2.0 2.0 200 3.7e-03 7.4e-03}
        {pmos 2.0 2.0 200 2.4e-03 4.8e-03}
    } {line 2 of .* names the device 'nfet'}
    repeated {
        {device w_um l_um samples sigma_v area_v_um}
        {nmos 2.0 2.0 200 3.7e-03 7.4e-03}
        {nmos 2.0 2.0 200 2.4e-03 4.8e-03}
    } {line 3 of .* repeats the device nmos}
} {
    test tables-mismatch-refuse-$name "a garbled mismatch table is refused ($name)" -body {
        mismatch_refusal [mismatch_case $name $rows] $pattern
    } -result {1 1 1}
}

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
