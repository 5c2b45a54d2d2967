# gm/ID tables of the high-voltage devices

namespace eval daysa::tables {
    variable sweep {
        devices {nmos sg13_hv_nmos pmos sg13_hv_pmos}
        lengths {0.5 1.0 2.0 4.0 8.0 16.0}
        width 10.0
        vds 1.0
        vgs_max 2.5
        vgs_step 0.01
        mismatch {samples 200 width 2.0 length 2.0 vgs 1.2 vds 1.0 seed 1}
    }
    variable columns {device l_um vgs_v id_w_a_per_um gm_id_per_v gds_id_per_v cgg_w_f_per_um vdsat_v}
    variable mismatch_columns {device w_um l_um samples sigma_v area_v_um}
    variable corners {tt slow_cold fast_hot}
}

# One setting of the sweep
proc daysa::tables::swept {args} {
    variable sweep
    return [dict get $sweep {*}$args]
}

# Instance name of a swept device
proc daysa::tables::instance {device index} {
    return x${device}$index
}

# Operating-point vector of a swept device
proc daysa::tables::vector {device index quantity} {
    variable sweep
    set model [dict get $sweep devices $device]
    return "@n.[instance $device $index].n$model\[$quantity\]"
}

# Gate and drain sources of both devices: the PMOS gate and drain mirror the NMOS ones below ground
proc daysa::tables::bias_sources {vgs vds} {
    list "VG gn 0 $vgs" "EG gp 0 gn 0 -1" "VDN dn 0 $vds" "VDP dp 0 -$vds"
}

# Deck that sweeps every device of a corner in one dc run
proc daysa::tables::deck {corner} {
    variable sweep
    set vds [swept vds]
    set width [swept width]
    set lines [list "gm/ID tables at $corner" \
        [daysa::sim::models [daysa::sim::corner $corner process]] \
        ".temp [daysa::sim::corner $corner temp]" {*}[bias_sources 0 $vds]]

    # Place each length of both devices
    # The PMOS gate and drain sit below its grounded source and bulk, so both devices see VSB = 0.
    set saves {}
    foreach device {nmos pmos} {
        set model [dict get $sweep devices $device]
        set side [string index $device 0]
        set index 0
        foreach length [swept lengths] {
            lappend lines "X[string range [instance $device $index] 1 end] d$side g$side 0 0 $model w=${width}u l=${length}u"
            foreach quantity {ids gm gds cgg vdss} {
                lappend saves [vector $device $index $quantity]
            }
            incr index
        }
    }

    # Sweep the gate and write every vector
    lappend lines ".control" "save $saves" \
        "dc VG 0 [swept vgs_max] [swept vgs_step]" \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata sweep.txt $saves" "echo sweep_done = 1" ".endc" ".end"
    return [join $lines \n]\n
}

# Table text of a corner from the written sweep
proc daysa::tables::table_text {folder} {
    variable sweep
    variable columns
    set channel [open [file join $folder sweep.txt] r]
    set rows [split [string trim [read $channel]] \n]
    close $channel
    set header [lindex $rows 0]
    set width [swept width]
    set count [llength [swept lengths]]
    set expected [expr {1 + 2 * $count * 5}]
    if {[llength $header] != $expected} {
        error "the sweep in $folder has [llength $header] columns, not $expected"
    }

    # Map each vector to its column
    set where [dict create]
    set column 1
    foreach device {nmos pmos} {
        for {set index 0} {$index < $count} {incr index} {
            foreach quantity {ids gm gds cgg vdss} {
                if {[lindex $header $column] ne [vector $device $index $quantity]} {
                    error "the sweep in $folder has '[lindex $header $column]' where [vector $device $index $quantity] belongs"
                }
                dict set where $device,$index,$quantity $column
                incr column
            }
        }
    }

    # Write one row per device, length and gate voltage
    set lines [list [join $columns \t]]
    foreach device {nmos pmos} {
        set index 0
        foreach length [swept lengths] {
            foreach row [lrange $rows 1 end] {
                set vgs [lindex $row 0]
                set current [expr {abs([lindex $row [dict get $where $device,$index,ids]])}]
                set gm [expr {abs([lindex $row [dict get $where $device,$index,gm]])}]
                set gds [expr {abs([lindex $row [dict get $where $device,$index,gds]])}]
                set cgg [expr {abs([lindex $row [dict get $where $device,$index,cgg]])}]
                set vdsat [expr {abs([lindex $row [dict get $where $device,$index,vdss]])}]
                if {$current <= 0} {
                    continue
                }
                lappend lines [join [list $device $length [format %.3f $vgs] \
                    [format %.6e [expr {$current / $width}]] [format %.6e [expr {$gm / $current}]] \
                    [format %.6e [expr {$gds / $current}]] [format %.6e [expr {$cgg / $width}]] \
                    [format %.6e $vdsat]] \t]
            }
            incr index
        }
    }
    return [join $lines \n]\n
}

# Deck that places the mismatch samples of both devices in one operating point
# The kit draws the mismatch of each instance anew from the fixed seed, so one .op
# gives every sample. The gate voltage is saved first, as the scale of the plot.
proc daysa::tables::mismatch_deck {} {
    variable sweep
    set vgs [swept mismatch vgs]
    set vds [swept mismatch vds]
    set size "w=[swept mismatch width]u l=[swept mismatch length]u"
    set lines [list "mismatch samples at tt" \
        [daysa::sim::corner_models tt yes] \
        ".temp [daysa::sim::corner tt temp]" \
        ".options seed=[swept mismatch seed]" {*}[bias_sources $vgs $vds]]

    # Place the samples and the nominal device of both devices
    set saves {}
    foreach device {nmos pmos} {
        set model [dict get $sweep devices $device]
        set side [string index $device 0]
        for {set index 0} {$index < [swept mismatch samples]} {incr index} {
            lappend lines "X[string range [instance $device $index] 1 end] d$side g$side 0 0 $model $size"
            lappend saves [vector $device $index ids] [vector $device $index gm]
        }
        lappend lines "X[string range [instance $device nominal] 1 end] d$side g$side 0 0 $model $size mm_ok=0"
        lappend saves [vector $device nominal ids] [vector $device nominal gm]
    }

    # Solve the operating point and write every vector
    lappend lines ".control" "save v(gn)"
    foreach vector $saves {
        lappend lines "save $vector"
    }
    lappend lines "op" "set wr_singlescale" "set wr_vecnames" \
        "wrdata samples.txt [join $saves]" "echo sweep_done = 1" ".endc" ".end"
    return [join $lines \n]\n
}

# Standard deviation of a list
proc daysa::tables::deviation {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# Mismatch text from the written samples
proc daysa::tables::mismatch_text {folder} {
    variable mismatch_columns
    set path [file join $folder samples.txt]
    set channel [open $path r]
    set rows [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $rows] != 2} {
        error "the samples in $path have [llength $rows] lines, not 2"
    }
    lassign $rows header values
    set samples [swept mismatch samples]
    set expected [expr {1 + 2 * 2 * ($samples + 1)}]
    if {[llength $header] != $expected || [llength $values] != $expected} {
        error "the samples in $path have [llength $header] names and [llength $values] values, not $expected"
    }
    if {[lindex $header 0] ne "gn" || abs([lindex $values 0] - [swept mismatch vgs]) > 1e-9} {
        error "the samples in $path are not scaled by the gate voltage [swept mismatch vgs] V"
    }
    set found [dict create]
    foreach name [lrange $header 1 end] value [lrange $values 1 end] {
        if {![string is double -strict $value]} {
            error "the samples in $path hold '$value' for $name"
        }
        dict set found $name [expr {abs($value)}]
    }

    # Refer each sample to the gate through its own gm
    set width [swept mismatch width]
    set length [swept mismatch length]
    set lines [list [join $mismatch_columns \t]]
    foreach device {nmos pmos} {
        set names [list [vector $device nominal ids] [vector $device nominal gm]]
        for {set index 0} {$index < $samples} {incr index} {
            lappend names [vector $device $index ids] [vector $device $index gm]
        }
        foreach name $names {
            if {![dict exists $found $name]} {
                error "the samples in $path lack $name"
            }
            if {[dict get $found $name] <= 0} {
                error "the samples in $path hold no current or gm for $name"
            }
        }
        set nominal [dict get $found [vector $device nominal ids]]
        set currents {}
        set offsets {}
        for {set index 0} {$index < $samples} {incr index} {
            set current [dict get $found [vector $device $index ids]]
            lappend currents $current
            lappend offsets [expr {($current - $nominal) / [dict get $found [vector $device $index gm]]}]
        }

        # Check that the kit drew a mismatch for each instance
        set distinct [llength [lsort -unique -real $currents]]
        if {$distinct < $samples / 2} {
            error "only $distinct of the $samples $device samples in $path differ in current, so the kit drew no mismatch per instance"
        }
        set sigma [deviation $offsets]
        lappend lines [join [list $device $width $length $samples [format %.6e $sigma] \
            [format %.6e [expr {$sigma * sqrt($width * $length)}]]] \t]
    }
    return [join $lines \n]\n
}

# Write the tables of every corner and the mismatch samples, one ngspice process
# per corner and one for the samples, side by side
proc daysa::tables::write {folder} {
    variable corners
    set runs [dict create]
    foreach corner $corners {
        set run [file join $folder runs $corner]
        file delete -force $run
        puts "daysa: sweeping sg13_hv_nmos and sg13_hv_pmos at $corner"
        dict set runs $corner [daysa::sim::start $run [deck $corner]]
    }
    set run [file join $folder runs mismatch]
    file delete -force $run
    puts "daysa: placing [swept mismatch samples] mismatch samples each of sg13_hv_nmos and sg13_hv_pmos at tt"
    dict set runs mismatch [daysa::sim::start $run [mismatch_deck]]

    # Collect every run before judging any, so that no process is left behind
    set problems {}
    set texts [dict create]
    dict for {name pipe} $runs {
        set run [file join $folder runs $name]
        if {[catch {daysa::sim::finish $run $pipe} output]} {
            lappend problems $output
            continue
        }
        if {[catch {daysa::sim::figure $output sweep_done}]} {
            lappend problems "the run $name did not finish"
            continue
        }
        if {$name eq "mismatch"} {
            set failed [catch {mismatch_text $run} text]
        } else {
            set failed [catch {table_text $run} text]
        }
        if {$failed} {
            lappend problems $text
            continue
        }
        dict set texts [file join $folder $name.tsv] $text
    }
    if {[llength $problems]} {
        error [join $problems "; "]
    }
    daysa::write::files $texts
    return [dict keys $texts]
}

# Records of a table file after its column names, as line numbers and fields
# Every field after the device must be a finite number, and the device nmos or pmos.
proc daysa::tables::records {path noun columns} {
    if {![file isfile $path]} {
        error "the $noun $path is missing; run 'daysa tables' first"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {![llength $lines]} {
        error "the $noun $path is empty"
    }
    if {[lindex $lines 0] ne [join $columns \t]} {
        error "the $noun $path does not begin with its column names"
    }

    # Check each line's fields
    set records {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line \t]
        if {[llength $fields] != [llength $columns]} {
            error "line $number of $path has [llength $fields] fields, not [llength $columns]"
        }
        foreach value [lrange $fields 1 end] {
            if {![regexp {^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$} $value] || abs($value) == Inf} {
                error "line $number of $path holds '$value', which is not a number"
            }
        }
        if {[lindex $fields 0] ni {nmos pmos}} {
            error "line $number of $path names the device '[lindex $fields 0]'"
        }
        lappend records $number $fields
    }
    return $records
}

# Read and check the table of a corner
proc daysa::tables::load {folder corner} {
    variable columns
    set path [file join $folder $corner.tsv]

    # Gather the rows of each device and length
    set table [dict create]
    foreach {number fields} [records $path "gm/ID table" $columns] {
        lassign $fields device length
        dict lappend table $device,[format %.2f $length] [lrange $fields 2 end]
    }

    # Check that every length of both devices is there and rises in VGS
    foreach device {nmos pmos} {
        foreach length [swept lengths] {
            set key $device,[format %.2f $length]
            if {![dict exists $table $key] || [llength [dict get $table $key]] < 20} {
                error "the gm/ID table $path lacks $device at L = $length um"
            }
            set previous -1.0
            foreach row [dict get $table $key] {
                if {[lindex $row 0] <= $previous} {
                    error "the gm/ID table $path has $device at L = $length um out of order in VGS"
                }
                set previous [lindex $row 0]
            }
        }
    }
    return $table
}

# Read and check the mismatch coefficients, as a dict of V*um by device
proc daysa::tables::mismatch {folder} {
    variable mismatch_columns
    set path [file join $folder mismatch.tsv]

    # Read the coefficient of each device
    set coefficients [dict create]
    foreach {number fields} [records $path "mismatch table" $mismatch_columns] {
        foreach value [lrange $fields 1 end] {
            if {$value <= 0} {
                error "line $number of $path holds $value, which is not positive"
            }
        }
        set device [lindex $fields 0]
        if {[dict exists $coefficients $device]} {
            error "line $number of $path repeats the device $device"
        }
        dict set coefficients $device [lindex $fields end]
    }

    # Check that both devices are there
    foreach device {nmos pmos} {
        if {![dict exists $coefficients $device]} {
            error "the mismatch table $path lacks $device"
        }
    }
    return [dict create nmos [dict get $coefficients nmos] pmos [dict get $coefficients pmos]]
}

# Rows of one device and length
proc daysa::tables::rows {table device length} {
    set key $device,[format %.2f $length]
    if {![dict exists $table $key]} {
        error "the gm/ID tables hold no $device at L = $length um"
    }
    return [dict get $table $key]
}

# Row at a given gm/ID, above the weak-inversion peak, interpolated
proc daysa::tables::at_gm_id {table device length gm_id} {
    set rows [rows $table $device $length]
    set peak 0
    for {set index 1} {$index < [llength $rows]} {incr index} {
        if {[lindex $rows $index 2] > [lindex $rows $peak 2]} {
            set peak $index
        }
    }
    set rows [lrange $rows $peak end]
    if {$gm_id > [lindex $rows 0 2] || $gm_id < [lindex $rows end 2]} {
        error [format "%s at L = %s um never reaches a gm/ID of %.2f /V (%.2f to %.2f)" \
            $device $length $gm_id [lindex $rows end 2] [lindex $rows 0 2]]
    }
    for {set index 1} {$index < [llength $rows]} {incr index} {
        if {[lindex $rows $index 2] <= $gm_id} {
            return [blend [lindex $rows [expr {$index - 1}]] [lindex $rows $index] 2 $gm_id]
        }
    }
    return [lindex $rows end]
}

# Row at a given current density, interpolated in its logarithm
proc daysa::tables::at_density {table device length density} {
    set rows [rows $table $device $length]
    if {$density <= 0 || $density < [lindex $rows 0 1] || $density > [lindex $rows end 1]} {
        error [format "%s at L = %s um never carries %.3g A/um" $device $length $density]
    }
    for {set index 1} {$index < [llength $rows]} {incr index} {
        if {[lindex $rows $index 1] >= $density} {
            set low [lindex $rows [expr {$index - 1}]]
            set high [lindex $rows $index]
            set logged_low [lreplace $low 1 1 [expr {log([lindex $low 1])}]]
            set logged_high [lreplace $high 1 1 [expr {log([lindex $high 1])}]]
            set row [blend $logged_low $logged_high 1 [expr {log($density)}]]
            return [lreplace $row 1 1 $density]
        }
    }
    return [lindex $rows end]
}

# Row between two rows where one column takes a value
proc daysa::tables::blend {low high column value} {
    set from [lindex $low $column]
    set to [lindex $high $column]
    set share [expr {$to == $from ? 0.0 : double($value - $from) / ($to - $from)}]
    set row {}
    foreach a $low b $high {
        lappend row [expr {$a + $share * ($b - $a)}]
    }
    return $row
}

# Named quantities of a table row
proc daysa::tables::named {row} {
    lassign $row vgs density gm_id gds_id cgg vdsat
    return [dict create vgs $vgs density $density gm_id $gm_id gds_id $gds_id cgg $cgg vdsat $vdsat]
}
