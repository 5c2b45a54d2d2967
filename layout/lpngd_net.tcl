# Layout of the NGD network cell

source [file join [file dirname [file normalize [info script]]] lib.tcl]

# Drawing rules in um
# The gap between capacitors keeps their TopMetal1 plates 1.64 um apart (TM1.b).
array set size {
    resistor_gap 1.0 wire 0.3 gate_wire 0.23 rail_bottom 0.8 rail_top 1.3 device_floor 2.4
    well_margin 0.92 gate_gap 2.4 cap_gap 2.0 strap 2.0 strap_pitch 4.5 channel_pitch 1.0
    channel 0.5 bridge 3.0 landing_upper 2.0 landing_lower 0.8 mim_inset 0.2
}

# Read the parameters and check that the unit order and the switch widths fit the counts
proc read_network {path} {
    global net
    array set net [read_params $path {r_w length r_units count r_l length r1_units count r1_l length
        r_order {order R R1} ret_w length ret_l length cap_side length c0_units count groups counts
        sw_w lengths sw_l length tie_w length tie_l length}]
    check_order r_order $net(r_order) [list R $net(r_units) R1 $net(r1_units)]
    if {[llength $net(sw_w)] != [llength $net(groups)]} {
        error "sw_w and groups differ in length"
    }
}

proc place_return_switch {} {
    global net size
    place sg13_hv_nmos MRET 0 0 w $net(ret_w) l $net(ret_l) topc 1 botc 0
    set extent [bounds MRET]
    move_device MRET [expr {0.8 - [lindex $extent 0]}] [expr {$size(device_floor) + $net(ret_w) / 2.0}]
    set net(ret_right) [lindex [bounds MRET] 2]
}

# Place R and R1 in one row, R1 from the right, and set the tracks above and below it
proc place_resistor_bank {} {
    global net size
    set net(in_x) [expr {$net(ret_right) + 0.8}]
    set net(bank_left) [expr {$net(in_x) + 0.8}]
    set pitch [expr {$net(r_w) + $size(resistor_gap)}]
    set net(junction_x) [expr {$net(bank_left) + [llength $net(r_order)] * $pitch + 0.2}]
    set net(tie_x) [expr {$net(junction_x) + 0.8}]
    set units {}
    foreach {prefix positions length} [list RA [lsearch -all -exact $net(r_order) R] $net(r_l) \
            RB [lreverse [lsearch -all -exact $net(r_order) R1]] $net(r1_l)] {
        foreach position $positions name [numbered $prefix [llength $positions]] {
            lappend units [list $name $position $length]
        }
    }
    report "placing $net(r_units) + $net(r1_units) rhigh units"
    lassign [resistor_row rhigh $units $net(bank_left) $pitch $net(r_w) 3.3] bottom middle head
    set net(tracks,far) [list top [expr {$head + 1.4}] bottom [expr {$bottom - 1.4}]]
    set net(tracks,near) [list top [expr {$head + 0.6}] bottom [expr {$bottom - 0.6}]]
    set net(tap_bottom) [expr {$head + 2.0}]
    set net(tap_top) [expr {$head + 2.5}]

    # Keep the middle of every resistor within 20 um of a tie row (LU.b)
    set reach [expr {max($middle - $size(rail_top), $net(tap_bottom) - $middle)}]
    if {$reach > 20.0} {
        error [format "resistor units reach %.1f um from their ties, over the 20 um of LU.b" $reach]
    }
}

# Place each trim switch under its plate tie
# The n-well starts 1.3 um past the resistor tie row, which is level with it when the units are short (NW.f1).
proc place_trim_switches {} {
    global net size
    set net(switch_left) [expr {$net(tie_x) + 2.2}]
    set net(switch_floor) [expr {$size(device_floor) + [tcl::mathfunc::max {*}$net(sw_w)]}]
    set net(tie_floor) [expr {$net(switch_floor) + $size(gate_gap)}]
    set x $net(switch_left)
    foreach width $net(sw_w) group [indices [llength $net(sw_w)]] {
        place sg13_hv_pmos MT$group 0 0 w $net(tie_w) l $net(tie_l) topc 0 botc 1
        place sg13_hv_nmos MS$group 0 0 w $width l $net(sw_l) topc 1 botc 1
        set tie_offset [expr {[lindex [terminal MT$group S] 0] - [lindex [terminal MT$group D] 0]}]
        set switch_offset [expr {[lindex [terminal MS$group S] 0] - [lindex [terminal MS$group D] 0]}]
        set tie_center [expr {$x + $tie_offset}]
        move_device MT$group $tie_center [expr {$net(tie_floor) + $net(tie_w) / 2.0}]
        move_device MS$group [expr {$tie_center + ($tie_offset + $switch_offset) / 2.0}] \
            [expr {$net(switch_floor) - $width / 2.0}]
        set x [expr {$x + 2.0 * ($tie_offset + $switch_offset) + 2.0}]
    }
    set net(switch_right) $x
    set net(tap_low) [expr {$net(tie_floor) + $net(tie_w) + 0.8}]
    set net(tap_high) [expr {$net(tap_low) + 0.5}]
    set net(well_top) [expr {$net(tap_high) + 0.7}]
}

# Set a Metal4 lane for NGD, each plate node and IN above the devices
proc set_lanes {} {
    global net size lane
    set floor [expr {max($net(tap_top) + 0.1, $net(well_top)) + 0.8}]
    set lane(NGD) [expr {$floor + 0.25}]
    foreach group [indices [llength $net(groups)]] {
        set lane(TOP$group) [expr {$lane(NGD) + ($group + 1) * $size(channel_pitch)}]
    }
    set lane(IN) [expr {$lane(NGD) + ([llength $net(groups)] + 1) * $size(channel_pitch)}]
}

# Place the capacitor array, NGD's units first and then the groups from the largest
# The array starts 1.6 um above the IN lane, so the landing pads' TopMetal1 keeps 1.64 um from the plates (TM1.b).
proc place_capacitors {} {
    global net size lane
    set net(nets) [list [list NGD 0 $net(c0_units)]]
    foreach group [lsort -integer -decreasing -indices $net(groups)] {
        lappend net(nets) [list TOP$group [expr {$group + 1}] [lindex $net(groups) $group]]
    }
    set total [tcl::mathop::+ $net(c0_units) {*}$net(groups)]
    set net(columns) [expr {int(ceil(sqrt($total)))}]
    set net(cap_pitch) [expr {$net(cap_side) + $size(cap_gap)}]
    set net(array_left) [expr {$net(in_x) + 1.0}]
    set net(mim_floor) [expr {$lane(IN) + 1.6}]
    report "placing $total cmim units in $net(columns) columns"
    set net(cells) [cmim_snake $net(nets) $net(columns) $net(array_left) $net(mim_floor) $net(cap_side) $size(cap_gap)]
}

# Paint the substrate rail, the tie row over the resistors and the plate ties' n-well with its tap
proc paint_ties {} {
    global net size
    set net(right) [expr {max($net(switch_right), $net(array_left) + $net(columns) * $net(cap_pitch))}]
    substrate_tie 0.3 $size(rail_bottom) [expr {$net(right) - 0.3}] $size(rail_top)
    substrate_tie [expr {$net(bank_left) - 0.3}] $net(tap_bottom) [expr {$net(tie_x) + 0.3}] $net(tap_top)
    column metal1 $net(tie_x) $size(rail_bottom) $net(tap_top) 0.6
    lassign [terminal MRET S] x y
    column metal1 $x $size(rail_bottom) $y 0.3
    set left [expr {$net(switch_left) - $size(well_margin)}]
    set right [expr {$net(switch_right) - 2.0 + $size(well_margin)}]
    rect nwell $left [expr {$net(tie_floor) - $size(well_margin)}] $right $net(well_top)
    well_tap [expr {$left + 0.7}] $net(tap_low) [expr {$right - 0.7}] $net(tap_high)
    rect metal1 [expr {$left + 0.7}] $net(tap_low) [expr {$net(right) - 0.3}] $net(tap_high)
}

# Wire R and R1 in series, join them at NGD, feed R from IN and strap R1 to the return switch
# R enters on the side from which it leaves at the top, so that both ends of NGD meet at the top right.
proc wire_resistor_bank {} {
    global net size lane
    set r_units [numbered RA $net(r_units)]
    set r1_units [numbered RB $net(r1_units)]
    set entry [expr {$net(r_units) % 2 == 0 ? "top" : "bottom"}]
    wire_chain $r_units $entry $net(tracks,far)
    set exit [wire_chain $r1_units top $net(tracks,near)]
    foreach unit [list [lindex $r_units end] [lindex $r1_units 0]] kind {far near} {
        row metal3 [dict get $net(tracks,$kind) top] [expr {[lindex [terminal $unit R1] 0] - 0.2}] \
            [expr {$net(junction_x) + 0.15}] $::rule(track)
    }
    column metal3 $net(junction_x) [dict get $net(tracks,near) top] $lane(NGD) $size(wire)
    square via3 $net(junction_x) $lane(NGD) $::rule(via)

    set y [dict get $net(tracks,far) $entry]
    row metal3 $y [expr {$net(in_x) - 0.2}] [expr {[lindex [terminal RA1 R1] 0] + 0.2}] $::rule(track)
    square via3 $net(in_x) $y $::rule(via)
    column metal4 $net(in_x) $y $lane(IN) $size(channel)

    set y [dict get $net(tracks,near) $exit]
    lassign [terminal MRET D] x drain_y
    row metal3 $y [expr {$x - 0.15}] [expr {[lindex [terminal [lindex $r1_units end] R1] 0] + 0.2}] $::rule(track)
    column metal3 $x $y $drain_y $size(wire)
    square via2 $x $drain_y $::rule(via)
    widen_stripes MRET $net(ret_w)

    # Bring EN out to the left edge
    lassign [terminal MRET G] x y
    column metal2 $x $y [expr {$y + 0.75}] $size(gate_wire)
    row metal2 [expr {$y + 0.6}] 0 [expr {$x + 0.115}] $size(wire)
    set net(en_y) [expr {$y + 0.6}]
}

# Join each switch's gates and bring TRIM to the bottom edge, and run the plate node, IN and NGD up to their lanes
proc wire_trim_switches {} {
    global net size lane span
    set span(NGD) [list $net(junction_x) $net(junction_x)]
    set span(IN) [list $net(in_x) $net(in_x)]
    foreach width $net(sw_w) group [indices [llength $net(sw_w)]] {
        widen_stripes MS$group $width
        widen_stripes MT$group $net(tie_w)

        lassign [terminal MT$group G] upper_x upper_y
        lassign [terminal MS$group G] lower_x lower_y
        jog metal2 $upper_x $upper_y $lower_x $lower_y $size(gate_wire)
        set bottom_y [expr {$net(switch_floor) - $width - ($lower_y - $net(switch_floor))}]
        column metal2 $lower_x 0 $bottom_y $size(gate_wire)
        set net(trim_x,$group) $lower_x

        lassign [terminal MS$group D] x y
        square via2 $x [lindex [terminal MT$group S] 1] $::rule(via)
        riser $x $y $lane(TOP$group) $size(wire)
        set span(TOP$group) [list $x $x]
        foreach {terminal lane_net} [list [terminal MT$group D] IN [terminal MS$group S] NGD] {
            lassign $terminal x y
            riser $x $y $lane($lane_net) $size(wire)
            lset span($lane_net) 1 $x
        }
    }
}

# Strap each net's plates down to its lane, draw the lanes, bridge the plates and paint the bottom plate
proc route_plates {} {
    global net size lane span
    set wanted [lmap entry $net(nets) {list [lindex $entry 0] [lindex $span([lindex $entry 0]) 0]}]
    set limit [expr {$net(cap_side) / 2.0 - $size(mim_inset) - $size(landing_upper) / 2.0}]
    set places [cmim_strap_places $net(cells) $wanted $limit $size(strap_pitch)]
    dict for {net_name place} $places {
        lassign $place x y
        cmim_strap $x $y $lane($net_name) $size(strap) $size(landing_upper) $size(landing_lower)
        lassign $span($net_name) x0 x1
        set span($net_name) [list [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
    }
    foreach net_name [array names span] {
        lassign $span($net_name) x0 x1
        row metal4 $lane($net_name) [expr {$x0 - 0.25}] [expr {$x1 + 0.25}] $size(channel)
    }
    cmim_bridges $net(cells) [expr {$net(cap_side) / 2.0 - $size(mim_inset)}] $size(bridge)
    cmim_bottom_plate $net(cells) $net(cap_pitch)
    set plate_right [expr {$net(array_left) + $net(columns) * $net(cap_pitch)}]
    rect metal5 $net(array_left) [expr {$lane(IN) - 0.25}] $plate_right $net(mim_floor)
    set via_right [expr {min($plate_right, [lindex $span(IN) 1]) - 0.5}]
    row via4 $lane(IN) [expr {$net(array_left) + 0.5}] [expr {min($via_right, $net(array_left) + 10.5)}] $::rule(via)
}

proc label_ports {} {
    global net size lane span
    label_port IN metal4 [lindex $span(IN) 1] $lane(IN) 1
    label_port NGD metal4 [lindex $span(NGD) 1] $lane(NGD) 2
    label_port EN metal2 0.1 $net(en_y) 3
    set count [llength $net(groups)]
    foreach group [indices $count] {
        label_port TRIM$group metal2 $net(trim_x,$group) 0.1 [expr {4 + $group}]
    }
    label_port VDD metal1 [expr {$net(right) - 0.4}] [expr {($net(tap_low) + $net(tap_high)) / 2.0}] [expr {4 + $count}]
    label_port VSS metal1 [expr {$net(right) - 0.4}] [expr {($size(rail_bottom) + $size(rail_top)) / 2.0}] [expr {5 + $count}]
}

run_cell lpngd_net read_network {
    report "placing devices"
    place_return_switch
    place_resistor_bank
    place_trim_switches
    set_lanes
    place_capacitors
    report "drawing ties and wells"
    paint_ties
    report "wiring the resistor bank"
    wire_resistor_bank
    report "wiring the trim switches"
    wire_trim_switches
    report "routing the capacitor plates"
    route_plates
    report "labelling ports"
    label_ports
}
