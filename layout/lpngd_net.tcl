# Layout of the NGD network cell

proc report {message} {
    puts "lpngd_net: $message"
    flush stdout
}

# Round to the 5 nm grid
proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
    box [snap [expr {min($x0, $x1)}]] [snap [expr {min($y0, $y1)}]] \
        [snap [expr {max($x0, $x1)}]] [snap [expr {max($y0, $y1)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Draw a vertical wire of the given width
proc column {layer x y0 y1 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# Draw a horizontal wire of the given width
proc row {layer y x0 x1 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

# Move an instance so that its own origin lands on a point
proc move_device {name x y} {
    set cell [instance list celldef $name]
    select cell $name
    delete
    box [snap $x] [snap $y] [snap $x] [snap $y]
    getcell $cell child 0 0 parent [snap $x] [snap $y]
    identify $name
    select clear
}

# Generate a kit device and place its origin on a point.
# Magic refuses a second identical instance on the spot where the first was generated, so each is moved at once.
proc place {device name x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    move_device $name $x $y
}

proc bounds {name} {
    select cell $name
    set values [box values]
    select clear
    return $values
}

# Find a terminal label of a placed device
proc terminal {name label} {
    findlabel $name/$label
    return [lrange [box values] 0 1]
}

# Widen a short source or drain stripe on Metal2, away from its gate.
# The kit's stripe on a device narrower than about 1 um is under the Metal2 area rule (M2.d).
proc widen_stripe {x y center_x width} {
    set height [expr {$width - 0.06}]
    if {$height * 0.2 >= 0.2} {
        return
    }
    set reach [expr {max(0.3, 0.2 / $height)}]
    set outer [expr {$x > $center_x ? $x + $reach : $x - $reach}]
    rect metal2 [expr {$x > $center_x ? $x - 0.1 : $x + 0.1}] [expr {$y - $height / 2.0}] $outer [expr {$y + $height / 2.0}]
}

proc label_port {name layer x y index} {
    box [snap [expr {$x - 0.1}]] [snap [expr {$y - 0.1}]] [snap [expr {$x + 0.1}]] [snap [expr {$y + 0.1}]]
    label $name c $layer
    port make $index
}

proc build {} {
    # Read the parameters
    set parameters [string trim [read_file [file normalize $::env(LAYOUT_PARAMS)]]]
    set out_folder [file normalize $::env(LAYOUT_OUT)]
    foreach key {r_w r_units r_l r1_units r1_l r_order ret_w ret_l cap_side c0_units groups sw_w sw_l tie_w tie_l} {
        if {![dict exists $parameters $key]} {
            error "parameter $key is missing"
        }
        set $key [dict get $parameters $key]
    }
    if {[llength [lsearch -all -exact $r_order R]] != $r_units
            || [llength [lsearch -all -exact $r_order R1]] != $r1_units
            || [llength $r_order] != $r_units + $r1_units} {
        error "r_order does not hold $r_units R and $r1_units R1 units"
    }
    set group_count [llength $groups]
    if {[llength $sw_w] != $group_count} {
        error "sw_w and groups differ in length"
    }

    # Set the drawing rules, in um
    # A via is drawn 0.3 um square so that it also meets the end-cap enclosure where a wire ends on it.
    # The gap between capacitors keeps their TopMetal1 plates 1.64 um apart (TM1.b).
    set resistor_gap 1.0
    set stub_width 0.3
    set track_width 0.4
    set via_size 0.3
    set wire_width 0.3
    set gate_wire 0.23
    set rail_bottom 0.8
    set rail_top 1.3
    set device_floor 2.4
    set well_margin 0.92
    set gate_gap 2.4
    set cap_gap 2.0
    set strap_width 2.0
    set strap_pitch 4.5
    set channel_pitch 1.0
    set channel_width 0.5
    set bridge_width 3.0
    set landing_upper 2.0
    set landing_lower 0.8
    set mim_inset 0.2

    # Clear cells of an earlier drawing, which load would open and paint over
    file mkdir $out_folder
    foreach stale [glob -nocomplain -directory $out_folder *.mag] {
        file delete $stale
    }
    cd $out_folder
    drc off
    units microns
    load lpngd_net -silent

    # Place the return switch
    report "placing devices"
    place sg13_hv_nmos MRET 0 0 w $ret_w l $ret_l topc 1 botc 0
    set extent [bounds MRET]
    move_device MRET [expr {0.8 - [lindex $extent 0]}] [expr {$device_floor + $ret_w / 2.0}]
    set extent [bounds MRET]
    set ret_drain [terminal MRET D]
    set ret_source [terminal MRET S]
    set ret_gate [terminal MRET G]

    # Set the columns of the resistor bank
    set in_x [expr {[lindex $extent 2] + 0.8}]
    set bank_left [expr {$in_x + 0.8}]
    set unit_pitch [expr {$r_w + $resistor_gap}]
    set unit_count [llength $r_order]
    set bank_right [expr {$bank_left + $unit_count * $unit_pitch}]
    set junction_x [expr {$bank_right + 0.2}]
    set tie_x [expr {$junction_x + 0.8}]

    # Order the units of each chain
    set r_positions {}
    set r1_positions {}
    for {set position 0} {$position < $unit_count} {incr position} {
        if {[lindex $r_order $position] eq "R"} {
            lappend r_positions $position
        } else {
            lappend r1_positions $position
        }
    }
    set r1_positions [lreverse $r1_positions]

    # Place the resistor units
    report "placing $r_units + $r1_units rhigh units"
    set unit_names {}
    foreach {prefix positions length} [list RA $r_positions $r_l RB $r1_positions $r1_l] {
        set index 0
        foreach position $positions {
            incr index
            lappend unit_names [list $prefix$index $position]
            set x [expr {$bank_left + ($position + 0.5) * $unit_pitch}]
            place rhigh $prefix$index $x 0 w $r_w l $length bar 0 guard 0
        }
    }
    set half_height 0.0
    foreach pair $unit_names {
        set extent [bounds [lindex $pair 0]]
        set half_height [expr {max($half_height, ([lindex $extent 3] - [lindex $extent 1]) / 2.0)}]
    }
    set bank_bottom 3.3
    set bank_center [expr {$bank_bottom + $half_height}]
    set bank_head [expr {$bank_center + $half_height}]
    foreach pair $unit_names {
        lassign $pair name position
        move_device $name [expr {$bank_left + ($position + 0.5) * $unit_pitch}] $bank_center
    }

    # Set the tracks of the resistor bank
    set track(top,near) [expr {$bank_head + 0.6}]
    set track(top,far) [expr {$bank_head + 1.4}]
    set track(bottom,near) [expr {$bank_bottom - 0.6}]
    set track(bottom,far) [expr {$bank_bottom - 1.4}]
    set tap_bottom [expr {$bank_head + 2.0}]
    set tap_top [expr {$bank_head + 2.5}]
    set bank_top [expr {$tap_top + 0.1}]

    # Keep the middle of every resistor within 20 um of a tie row (LU.b)
    set tie_reach [expr {max($bank_center - $rail_top, $tap_bottom - $bank_center)}]
    if {$tie_reach > 20.0} {
        error [format "resistor units reach %.1f um from their ties, over the 20 um of LU.b" $tie_reach]
    }

    # Place the trim switches and plate ties
    # The n-well starts 1.3 um past the resistor tie row, which is level with it when the units are short (NW.f1).
    set switch_left [expr {$tie_x + 2.2}]
    set switch_floor [expr {$device_floor + [tcl::mathfunc::max {*}$sw_w]}]
    set tie_floor [expr {$switch_floor + $gate_gap}]
    set tie_roof [expr {$tie_floor + $tie_w}]
    set cell_x $switch_left
    for {set group 0} {$group < $group_count} {incr group} {
        set width [lindex $sw_w $group]
        place sg13_hv_pmos MT$group 0 0 w $tie_w l $tie_l topc 0 botc 1
        place sg13_hv_nmos MS$group 0 0 w $width l $sw_l topc 1 botc 1
        set tie_offset [expr {[lindex [terminal MT$group S] 0] - [lindex [terminal MT$group D] 0]}]
        set switch_offset [expr {[lindex [terminal MS$group S] 0] - [lindex [terminal MS$group D] 0]}]
        set tie_center [expr {$cell_x + $tie_offset}]
        set switch_center [expr {$tie_center + ($tie_offset + $switch_offset) / 2.0}]
        move_device MT$group $tie_center [expr {$tie_floor + $tie_w / 2.0}]
        move_device MS$group $switch_center [expr {$switch_floor - $width / 2.0}]
        set cell_x [expr {$cell_x + 2.0 * ($tie_offset + $switch_offset) + 2.0}]
    }
    set switch_right $cell_x
    set tap_low [expr {$tie_roof + 0.8}]
    set tap_high [expr {$tap_low + 0.5}]
    set well_top [expr {$tap_high + 0.7}]
    set switch_top $well_top

    # Set the routing channel
    set channel_floor [expr {max($bank_top, $switch_top) + 0.8}]
    set lane(NGD) [expr {$channel_floor + 0.25}]
    for {set group 0} {$group < $group_count} {incr group} {
        set lane(TOP$group) [expr {$lane(NGD) + ($group + 1) * $channel_pitch}]
    }
    set lane(IN) [expr {$lane(NGD) + ($group_count + 1) * $channel_pitch}]

    # Lay out the capacitor array in a snake from the lower left
    set nets [list [list NGD 0 $c0_units]]
    set order {}
    for {set group 0} {$group < $group_count} {incr group} {
        lappend order [list $group [lindex $groups $group]]
    }
    foreach entry [lsort -integer -decreasing -index 1 $order] {
        lassign $entry group count
        lappend nets [list TOP$group [expr {$group + 1}] $count]
    }
    set cap_total 0
    foreach net $nets {
        incr cap_total [lindex $net 2]
    }
    set columns [expr {int(ceil(sqrt($cap_total)))}]
    set cap_pitch [expr {$cap_side + $cap_gap}]
    set array_left [expr {$in_x + 1.0}]

    # Leave 1.6 um from the landing pads to the MIM, so their TopMetal1 keeps 1.64 um from the plates (TM1.b)
    set mim_floor [expr {$lane(IN) + 1.6}]
    report "placing $cap_total cmim units in $columns columns"
    set slot 0
    set cells {}
    foreach net $nets {
        lassign $net net_name prefix count
        for {set unit 1} {$unit <= $count} {incr unit} {
            set row_index [expr {$slot / $columns}]
            set column_index [expr {$slot % $columns}]
            if {$row_index % 2 == 1} {
                set column_index [expr {$columns - 1 - $column_index}]
            }
            set x [expr {$array_left + $cap_gap / 2.0 + $cap_side / 2.0 + $column_index * $cap_pitch}]
            set y [expr {$mim_floor + $cap_side / 2.0 + $row_index * $cap_pitch}]
            place cap_cmim C${prefix}_$unit $x $y w $cap_side l $cap_side
            lappend cells [list $net_name $row_index $column_index $x $y]
            incr slot
        }
    }

    # Set the terminals of the switches
    for {set group 0} {$group < $group_count} {incr group} {
        set tie_source($group) [terminal MT$group D]
        set tie_drain($group) [terminal MT$group S]
        set tie_gate($group) [terminal MT$group G]
        set switch_drain($group) [terminal MS$group D]
        set switch_source($group) [terminal MS$group S]
        set switch_gate($group) [terminal MS$group G]
        set switch_bottom_gate($group) [list [lindex $switch_gate($group) 0] \
            [expr {$switch_floor - [lindex $sw_w $group] - ([lindex $switch_gate($group) 1] - $switch_floor)}]]
    }

    # Paint the substrate rail
    report "drawing ties and wells"
    set cell_right [expr {max($switch_right, $array_left + $columns * $cap_pitch)}]
    rect hvpsd 0.3 $rail_bottom [expr {$cell_right - 0.3}] $rail_top
    rect hvpsc 0.37 [expr {$rail_bottom + 0.07}] [expr {$cell_right - 0.37}] [expr {$rail_top - 0.07}]
    rect metal1 0.3 $rail_bottom [expr {$cell_right - 0.3}] $rail_top

    # Paint the tie row above the resistors
    rect hvpsd [expr {$bank_left - 0.3}] $tap_bottom [expr {$tie_x + 0.3}] $tap_top
    rect hvpsc [expr {$bank_left - 0.23}] [expr {$tap_bottom + 0.07}] [expr {$tie_x + 0.23}] [expr {$tap_top - 0.07}]
    rect metal1 [expr {$bank_left - 0.3}] $tap_bottom [expr {$tie_x + 0.3}] $tap_top
    column metal1 $tie_x $rail_bottom $tap_top 0.6

    # Tie the return switch source to the rail
    column metal1 [lindex $ret_source 0] $rail_bottom [lindex $ret_source 1] 0.3
    set ret_center [expr {([lindex $ret_drain 0] + [lindex $ret_source 0]) / 2.0}]
    widen_stripe {*}$ret_source $ret_center $ret_w
    widen_stripe {*}$ret_drain $ret_center $ret_w

    # Paint the n-well of the plate ties with its tap
    set well_left [expr {$switch_left - $well_margin}]
    set well_right [expr {$switch_right - 2.0 + $well_margin}]
    rect nwell $well_left [expr {$tie_floor - $well_margin}] $well_right $well_top
    rect hvnsd [expr {$well_left + 0.7}] $tap_low [expr {$well_right - 0.7}] $tap_high
    rect hvnsc [expr {$well_left + 0.77}] [expr {$tap_low + 0.07}] [expr {$well_right - 0.77}] [expr {$tap_high - 0.07}]
    rect metal1 [expr {$well_left + 0.7}] $tap_low [expr {$cell_right - 0.3}] $tap_high

    # Wire the resistor chains
    # R enters on the side from which it leaves at the top, so that both ends of NGD meet at the top right.
    report "wiring the resistor bank"
    set r_entry [expr {$r_units % 2 == 0 ? "top" : "bottom"}]
    set opposite(top) bottom
    set opposite(bottom) top
    set head(top) R1
    set head(bottom) R2
    foreach chain [list [list RA $r_units far $r_entry] [list RB $r1_units near top]] {
        lassign $chain prefix count kind side
        for {set index 1} {$index <= $count} {incr index} {
            set unit_x($prefix$index) [lindex [terminal $prefix$index R1] 0]
        }
        for {set index 1} {$index <= $count} {incr index} {
            foreach end_side [list $side $opposite($side)] {
                lassign [terminal $prefix$index $head($end_side)] x y
                column metal2 $x $y $track($end_side,$kind) $stub_width
                square via2 $x $track($end_side,$kind) $via_size
            }
            set side $opposite($side)
            if {$index < $count} {
                set next [expr {$index + 1}]
                row metal3 $track($side,$kind) [expr {min($unit_x($prefix$index), $unit_x($prefix$next)) - 0.2}] \
                    [expr {max($unit_x($prefix$index), $unit_x($prefix$next)) + 0.2}] $track_width
            }
        }
        set exit_side($prefix) $side
    }

    # Join R and R1 at NGD
    row metal3 $track(top,far) [expr {$unit_x(RA$r_units) - 0.2}] [expr {$junction_x + 0.15}] $track_width
    row metal3 $track(top,near) [expr {$unit_x(RB1) - 0.2}] [expr {$junction_x + 0.15}] $track_width
    column metal3 $junction_x $track(top,near) $lane(NGD) $wire_width
    square via3 $junction_x $lane(NGD) $via_size

    # Feed R from IN
    set y $track($r_entry,far)
    row metal3 $y [expr {$in_x - 0.2}] [expr {$unit_x(RA1) + 0.2}] $track_width
    square via3 $in_x $y $via_size
    column metal4 $in_x $y $lane(IN) $channel_width

    # Strap R1 to the return switch
    set ret_side $exit_side(RB)
    set y $track($ret_side,near)
    set ret_x [lindex $ret_drain 0]
    row metal3 $y [expr {$ret_x - 0.15}] [expr {$unit_x(RB$r1_units) + 0.2}] $track_width
    column metal3 $ret_x $y [lindex $ret_drain 1] $wire_width
    square via2 $ret_x [lindex $ret_drain 1] $via_size

    # Bring EN out to the left edge
    set gate_x [lindex $ret_gate 0]
    set gate_y [lindex $ret_gate 1]
    column metal2 $gate_x $gate_y [expr {$gate_y + 0.75}] $gate_wire
    row metal2 [expr {$gate_y + 0.6}] 0 [expr {$gate_x + 0.115}] $wire_width

    # Wire each trim switch and plate tie
    report "wiring the trim switches"
    set lane_span(NGD) [list $junction_x $junction_x]
    set lane_span(IN) [list $in_x $in_x]
    for {set group 0} {$group < $group_count} {incr group} {
        # Widen the stripes of small devices
        set center [expr {([lindex $switch_drain($group) 0] + [lindex $switch_source($group) 0]) / 2.0}]
        widen_stripe {*}$switch_drain($group) $center [lindex $sw_w $group]
        widen_stripe {*}$switch_source($group) $center [lindex $sw_w $group]
        set center [expr {([lindex $tie_drain($group) 0] + [lindex $tie_source($group) 0]) / 2.0}]
        widen_stripe {*}$tie_drain($group) $center $tie_w
        widen_stripe {*}$tie_source($group) $center $tie_w

        # Join the gates and bring TRIM down to the bottom edge
        lassign $tie_gate($group) upper_x upper_y
        lassign $switch_gate($group) lower_x lower_y
        set middle [expr {($upper_y + $lower_y) / 2.0}]
        column metal2 $upper_x $middle $upper_y $gate_wire
        row metal2 $middle [expr {min($upper_x, $lower_x) - 0.115}] [expr {max($upper_x, $lower_x) + 0.115}] $gate_wire
        column metal2 $lower_x $lower_y $middle $gate_wire
        lassign $switch_bottom_gate($group) bottom_x bottom_y
        column metal2 $bottom_x 0 $bottom_y $gate_wire
        set trim_x($group) $bottom_x

        # Run the plate node up to its lane
        set x [lindex $switch_drain($group) 0]
        square via2 $x [lindex $switch_drain($group) 1] $via_size
        square via2 $x [lindex $tie_drain($group) 1] $via_size
        column metal3 $x [lindex $switch_drain($group) 1] $lane(TOP$group) $wire_width
        square via3 $x $lane(TOP$group) $via_size
        set lane_span(TOP$group) [list $x $x]

        # Run the tie source up to IN
        lassign $tie_source($group) x y
        square via2 $x $y $via_size
        column metal3 $x $y $lane(IN) $wire_width
        square via3 $x $lane(IN) $via_size
        lset lane_span(IN) 1 $x

        # Run the switch source up to NGD
        lassign $switch_source($group) x y
        square via2 $x $y $via_size
        column metal3 $x $y $lane(NGD) $wire_width
        square via3 $x $lane(NGD) $via_size
        lset lane_span(NGD) 1 $x
    }

    # Choose a strap position for each net over its lowest capacitor
    report "routing the capacitor plates"
    set slot_offsets [list 0.0 [expr {-$strap_pitch}] $strap_pitch]
    set slot_limit [expr {$cap_side / 2.0 - $mim_inset - $landing_upper / 2.0}]
    foreach net $nets {
        set net_name [lindex $net 0]
        set target [lindex $lane_span($net_name) 0]
        set candidates {}
        foreach cell [lsearch -all -inline -exact -index 0 $cells $net_name] {
            lassign $cell name row_index column_index x y
            lappend candidates [list $row_index [expr {abs($x - $target)}] $column_index $x $y]
        }
        set chosen {}
        foreach candidate [lsort -integer -index 0 [lsort -real -index 1 $candidates]] {
            lassign $candidate row_index distance column_index x y
            set used [expr {[info exists column_straps($column_index)] ? $column_straps($column_index) : 0}]
            set offset [lindex $slot_offsets $used]
            if {$offset ne "" && abs($offset) <= $slot_limit} {
                set column_straps($column_index) [expr {$used + 1}]
                set chosen [list [expr {$x + $offset}] $y]
                break
            }
        }
        if {$chosen eq ""} {
            error "no room for the strap of $net_name"
        }
        set strap($net_name) $chosen
    }

    # Draw each strap down to its lane
    foreach net $nets {
        set net_name [lindex $net 0]
        lassign $strap($net_name) x y
        set y_lane $lane($net_name)
        column metal7 $x $y_lane $y $strap_width
        square via6 $x $y $landing_upper
        square via6 $x $y_lane $landing_upper
        square via5 $x $y_lane $landing_lower
        square via4 $x $y_lane $via_size
        set span $lane_span($net_name)
        set lane_span($net_name) [list [expr {min([lindex $span 0], $x)}] [expr {max([lindex $span 1], $x)}]]
    }

    # Draw the lanes
    foreach net_name [array names lane_span] {
        lassign $lane_span($net_name) x0 x1
        row metal4 $lane($net_name) [expr {$x0 - 0.25}] [expr {$x1 + 0.25}] $channel_width
    }

    # Bridge the top plates of neighbouring units of one net
    set previous {}
    foreach cell $cells {
        lassign $cell net_name row_index column_index x y
        if {$previous ne "" && [lindex $previous 0] eq $net_name} {
            lassign $previous - - - previous_x previous_y
            set reach [expr {$cap_side / 2.0 - $mim_inset}]
            if {$previous_y == $y} {
                set left [expr {min($x, $previous_x) + $reach}]
                set right [expr {max($x, $previous_x) - $reach}]
                rect metal6 $left [expr {$y - $bridge_width / 2.0}] $right [expr {$y + $bridge_width / 2.0}]
            } else {
                set low [expr {min($y, $previous_y) + $reach}]
                set high [expr {max($y, $previous_y) - $reach}]
                rect metal6 [expr {$x - $bridge_width / 2.0}] $low [expr {$x + $bridge_width / 2.0}] $high
            }
        }
        set previous $cell
    }

    # Paint the bottom plate under the whole array
    # An empty position gets no Metal5, because bare Metal5 wider than 30 um needs slits (Slt.c).
    foreach cell $cells {
        lassign $cell net_name row_index column_index x y
        set half [expr {$cap_pitch / 2.0}]
        rect metal5 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    set plate_right [expr {$array_left + $columns * $cap_pitch}]
    rect metal5 $array_left [expr {$lane(IN) - 0.25}] $plate_right $mim_floor
    set via_right [expr {min($plate_right, [lindex $lane_span(IN) 1]) - 0.5}]
    row via4 $lane(IN) [expr {$array_left + 0.5}] [expr {min($via_right, $array_left + 10.5)}] $via_size

    # Label the ports
    report "labelling ports"
    label_port IN metal4 [lindex $lane_span(IN) 1] $lane(IN) 1
    label_port NGD metal4 [lindex $lane_span(NGD) 1] $lane(NGD) 2
    label_port EN metal2 0.1 [expr {$gate_y + 0.6}] 3
    for {set group 0} {$group < $group_count} {incr group} {
        label_port TRIM$group metal2 $trim_x($group) 0.1 [expr {4 + $group}]
    }
    label_port VDD metal1 [expr {$cell_right - 0.4}] [expr {($tap_low + $tap_high) / 2.0}] [expr {4 + $group_count}]
    label_port VSS metal1 [expr {$cell_right - 0.4}] [expr {($rail_bottom + $rail_top) / 2.0}] [expr {5 + $group_count}]

    # Write the cells
    select top cell
    set extent [box values]
    set area [expr {([lindex $extent 2] - [lindex $extent 0]) * ([lindex $extent 3] - [lindex $extent 1])}]
    report [format "cell is %.2f x %.2f um, %.0f um2" \
        [expr {[lindex $extent 2] - [lindex $extent 0]}] [expr {[lindex $extent 3] - [lindex $extent 1]}] $area]
    select clear
    writeall force lpngd_net {*}[cellname list children lpngd_net]
    gds write lpngd_net.gds
    report "wrote [file join $out_folder lpngd_net.gds]"
}

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

if {[catch {build} problem]} {
    puts stderr "lpngd_net: $problem"
    exit 1
}
exit 0
