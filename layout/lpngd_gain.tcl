# Layout of the gain-ratio resistors

source [file join [file dirname [file normalize [info script]]] lib.tcl]

# Drawing rules in um
array set size {
    resistor_gap 1.0
    ring 0.5
    ring_gap 1.2
    row_bottom 3.3
    wire 0.3
}

# Read the parameters and check that the unit order fits the counts
proc read_gain {path} {
    global gain
    array set gain [read_params $path {unit_w length unit_l length rf_units count rg_units count
        dummies count unit_order {order Rf Rg}}]
    check_order unit_order $gain(unit_order) [list Rf $gain(rf_units) Rg $gain(rg_units)]
    if {$gain(dummies) == 0 || $gain(dummies) % 2 != 0} {
        error "dummies must be an even count, one half at each end, not $gain(dummies)"
    }
}

# Place the units in their order between the dummies, and set the tracks above and below the row
proc place_units {} {
    global gain size
    set gain(pitch) [expr {$gain(unit_w) + $size(resistor_gap)}]
    set gain(left) [expr {$size(ring) + $size(ring_gap)}]
    set end [expr {$gain(dummies) / 2}]
    set units {}
    foreach {prefix kind} {RF Rf RG Rg} {
        set positions [lsearch -all -exact $gain(unit_order) $kind]
        if {$kind eq "Rg"} {
            set positions [lreverse $positions]
        }
        foreach position $positions name [numbered $prefix [llength $positions]] {
            lappend units [list $name [expr {$end + $position}] $gain(unit_l)]
        }
    }
    set count [expr {[llength $gain(unit_order)] + $gain(dummies)}]
    foreach position [end_positions $count $gain(dummies)] name [numbered RD $gain(dummies)] {
        lappend units [list $name $position $gain(unit_l)]
    }
    report "placing $gain(rf_units) Rf, $gain(rg_units) Rg and $gain(dummies) dummy rppd units"
    lassign [resistor_row rppd $units $gain(left) $gain(pitch) $gain(unit_w) $size(row_bottom)] bottom - head
    set gain(bank_right) [expr {$gain(left) + $count * $gain(pitch)}]
    set gain(tracks,near) [list top [expr {$head + 0.6}] bottom [expr {$bottom - 0.6}]]
    set gain(tracks,far) [list top [expr {$head + 1.4}] bottom [expr {$bottom - 1.4}]]
    set gain(ring_top) [expr {$head + 2.5}]
    set gain(ring_bottom) [expr {$bottom - 2.5}]
}

# Enclose the row in a substrate ring, whose long sides are the tie rows
proc paint_ring {} {
    global gain size
    set gain(junction_x) [expr {$gain(bank_right) + 0.5}]
    set gain(right) [expr {$gain(junction_x) + $size(ring_gap) + $size(ring)}]
    substrate_ring 0 $gain(ring_bottom) $gain(right) $gain(ring_top) $size(ring)
}

# Wire Rf from OUT to FB and Rg from FB to VSS, and tie both ends of each dummy to the ring
# Rf runs on the near tracks from its left end, and Rg on the far tracks from its right end, so both meet FB at the right.
proc wire_chains {} {
    global gain size
    set feedback [numbered RF $gain(rf_units)]
    set ground [numbered RG $gain(rg_units)]
    set side [wire_chain $feedback top $gain(tracks,near)]
    set exit [wire_chain $ground $side $gain(tracks,far)]

    set gain(out_y) [dict get $gain(tracks,near) top]
    row metal3 $gain(out_y) 0 [expr {[lindex [terminal [lindex $feedback 0] R1] 0] + 0.2}] $::rule(track)

    set near [dict get $gain(tracks,near) $side]
    set far [dict get $gain(tracks,far) $side]
    foreach unit [list [lindex $feedback end] [lindex $ground 0]] y [list $near $far] {
        row metal3 $y [expr {[lindex [terminal $unit R1] 0] - 0.2}] [expr {$gain(junction_x) + 0.15}] $::rule(track)
    }
    column metal3 $gain(junction_x) $near $far $size(wire)
    set gain(fb_y) $far

    # Tie the last Rg unit to the ring on Metal1, and give its unused stub enough Metal3 (M3.d)
    lassign [terminal [lindex $ground end] [dict get {top R1 bottom R2} $exit]] x y
    column metal1 $x $y [expr {$exit eq "top" ? $gain(ring_top) - $size(ring) : $gain(ring_bottom) + $size(ring)}] $size(wire)
    row metal3 [dict get $gain(tracks,far) $exit] [expr {$x - 0.2}] [expr {$x + 0.2}] $::rule(track)

    tie_dummies [numbered RD $gain(dummies)] [expr {$gain(ring_top) - $size(ring)}] [expr {$gain(ring_bottom) + $size(ring)}]
}

proc label_ports {} {
    global gain size
    label_port OUT metal3 0.1 $gain(out_y) 1
    label_port FB metal3 $gain(junction_x) $gain(fb_y) 2
    label_port VSS metal1 [expr {$gain(right) / 2.0}] [expr {$gain(ring_bottom) + $size(ring) / 2.0}] 3
}

run_cell lpngd_gain read_gain {
    place_units
    report "drawing the substrate ring"
    paint_ring
    report "wiring the divider"
    wire_chains
    report "labelling ports"
    label_ports
}
