# gm/ID tables of the high-voltage devices

namespace eval daysa::tables {
    variable sweep {
        devices {nmos sg13_hv_nmos pmos sg13_hv_pmos}
        lengths {0.5 1.0 2.0 4.0}
        width 10.0
        vds 1.0
        vgs_max 2.5
        vgs_step 0.01
    }
    variable columns {device l_um vgs_v id_w_a_per_um gm_id_per_v gds_id_per_v cgg_w_f_per_um vdsat_v}
    variable corners {tt slow_cold fast_hot}
}

# One setting of the sweep
proc daysa::tables::swept {key} {
    variable sweep
    return [dict get $sweep $key]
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

# Deck that sweeps every device of a corner in one dc run
proc daysa::tables::deck {corner} {
    variable sweep
    set vds [swept vds]
    set width [swept width]
    set lines [list "gm/ID tables at $corner" \
        [daysa::sim::models [daysa::sim::corner $corner process]] \
        ".temp [daysa::sim::corner $corner temp]" \
        "VG gn 0 0" "EG gp 0 gn 0 -1" "VDN dn 0 $vds" "VDP dp 0 -$vds"]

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

# Write the tables of every corner, one ngspice process per corner side by side
proc daysa::tables::write {folder} {
    variable corners
    set runs [dict create]
    foreach corner $corners {
        set run [file join $folder runs $corner]
        file delete -force $run
        puts "daysa: sweeping sg13_hv_nmos and sg13_hv_pmos at $corner"
        dict set runs $corner [daysa::sim::start $run [deck $corner]]
    }

    # Collect every run before judging any, so that no process is left behind
    set problems {}
    set texts [dict create]
    dict for {corner pipe} $runs {
        set run [file join $folder runs $corner]
        if {[catch {daysa::sim::finish $run $pipe} output]} {
            lappend problems $output
            continue
        }
        if {[catch {daysa::sim::figure $output sweep_done}]} {
            lappend problems "the sweep at $corner did not finish"
            continue
        }
        if {[catch {table_text $run} text]} {
            lappend problems $text
            continue
        }
        dict set texts [file join $folder $corner.tsv] $text
    }
    if {[llength $problems]} {
        error [join $problems "; "]
    }
    daysa::write::files $texts
    return [dict keys $texts]
}

# Read and check the table of a corner
proc daysa::tables::load {folder corner} {
    variable columns
    set path [file join $folder $corner.tsv]
    if {![file isfile $path]} {
        error "the gm/ID table $path is missing; run 'daysa tables' first"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {![llength $lines]} {
        error "the gm/ID table $path is empty"
    }
    if {[lindex $lines 0] ne [join $columns \t]} {
        error "the gm/ID table $path does not begin with its column names"
    }

    # Gather the rows of each device and length
    set table [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line \t]
        if {[llength $fields] != [llength $columns]} {
            error "line $number of $path has [llength $fields] fields, not [llength $columns]"
        }
        set values [lrange $fields 1 end]
        foreach value $values {
            if {![regexp {^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$} $value]} {
                error "line $number of $path holds '$value', which is not a number"
            }
        }
        lassign $fields device length
        if {$device ni {nmos pmos}} {
            error "line $number of $path names the device '$device'"
        }
        dict lappend table $device,[format %.2f $length] [lrange $values 1 end]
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
