# Layout of the OTA with its bias, start-up and power-down

source [file join [file dirname [file normalize [info script]]] lib.tcl]

# Drawing rules in um
array set size {
    device_gap 2.0 ring 0.5 ring_gap 2.0 tap 0.5 tap_gap 1.2 well_edge 0.7 well_gap 3.0
    tie 0.5 tie_gap 1.5 row_gap 1.5 trunk_room 1.0 resistor_gap 1.0 cap_gap 3.0
}

# Transistors by row from the bottom: name, type, width key, length key, finger key, drain, gate, source
# Rows 3 and 4 hold PMOS devices in the n-wells named by their groups; every dummy has all terminals on one net.
set rows {
    1 {
        {MN1 n core_w core_l core_ng NA VBN VSS} {MN2 n core_w core_l core_ng VBN VBN VSS}
    }
    2 {
        {MD1 n m3_w n_l m3_ng VSS VSS VSS} {M3 n m3_w n_l m3_ng D1 D1 VSS} {M4 n m3_w n_l m3_ng X1 D1 VSS}
        {MD2 n m3_w n_l m3_ng VSS VSS VSS} {M6 n m6_w n_l m6_ng OUT X1 VSS} {MRZ n rz_w n_l rz_ng X1 VNC Z}
        {MN1C n n_w n_l n_ng VBP VNC NA} {MN2C n n_w n_l n_ng VNC VNC VBN} {MSN n n_w n_l n_ng KICK VBN VSS}
        {MK n kick_w kick_l kick_ng VBP KICK KE} {MKE n switch_w switch_l switch_ng KE EN VSS}
        {MIN n logic_nw logic_l logic_n_ng ENB EN VSS} {MON1 n switch_w switch_l switch_ng VBN ENB VSS}
        {MON2 n switch_w switch_l switch_ng VNC ENB VSS} {MON3 n switch_w switch_l switch_ng D1 ENB VSS}
        {MON4 n switch_w switch_l switch_ng X1 ENB VSS}
    }
    3 {
        {M5 p tail_w p_l tail_ng TAIL VBP VDD} {M7 p m7_w p_l m7_ng OUT VBP VDD}
        {MP1 p p1_w p_l p1_ng VBP VBP VDD} {MSD p leak_w leak_l leak_ng LK LK VDD}
        {MSG p leak_w leak_l leak_ng KICK VNC LK} {MIP p logic_w logic_l logic_ng ENB EN VDD}
        {MOP p switch_w switch_l switch_ng VBP EN VDD}
    }
    4 {
        {MD3 p pair_w pair_l pair_ng TAIL TAIL TAIL} {M1A p pair_w pair_l pair_ng D1 INN TAIL}
        {M2A p pair_w pair_l pair_ng X1 INP TAIL} {M2B p pair_w pair_l pair_ng X1 INP TAIL}
        {M1B p pair_w pair_l pair_ng D1 INN TAIL} {MD4 p pair_w pair_l pair_ng TAIL TAIL TAIL}
        {MP2 p p2_w p_l p2_ng VNC VBP RS}
    }
}
set wells {3 {VDD {M5 M7 MP1 MSD MSG MIP MOP}} 4 {TAIL {MD3 M1A M2A M2B M1B MD4} RS {MP2}}}
set ports {INP INN OUT EN VDD VSS}

proc read_ota {path} {
    global ota
    set kinds {}
    foreach key {pair_w tail_w m7_w m6_w m3_w rz_w p1_w n_w core_w kick_w leak_w logic_w logic_nw switch_w p2_w
            pair_l p_l n_l core_l kick_l leak_l logic_l switch_l cc_side rs_w rs_l} {
        dict set kinds $key length
    }
    foreach key {pair_ng tail_ng m7_ng m6_ng m3_ng rz_ng p1_ng n_ng core_ng kick_ng leak_ng logic_ng logic_n_ng
            switch_ng p2_ng rs_units rs_dummies} {
        dict set kinds $key count
    }
    array set ota [read_params $path $kinds]
    foreach key [lsearch -all -inline -glob [array names ota] *_ng] {
        if {$ota($key) == 0} {
            error "$key must be at least 1"
        }
    }

    # The chain of the source resistor turns at alternate ends, and both of its ends must leave at the top
    if {$ota(rs_units) == 0 || $ota(rs_units) % 2 || $ota(rs_dummies) % 2} {
        error "rs_units must be an even count above 0 and rs_dummies an even count, not $ota(rs_units) and $ota(rs_dummies)"
    }
}

# Generate a transistor and move it so that its lower left corner lands on a point
# Each is generated at its own spot, because Magic refuses a second identical instance where the first was made.
proc place_device {device x y} {
    global ota
    lassign $device name type width length fingers
    set finger [snap [expr {$ota($width) / $ota($fingers)}]]
    place sg13_hv_${type}mos $name $x $y w $finger l $ota($length) nf $ota($fingers) topc 1 botc 0
    lassign [bounds $name] x0 y0
    move_device $name [expr {2.0 * $x - $x0}] [expr {2.0 * $y - $y0}]
    return [bounds $name]
}

# Place a row of transistors from the left on a floor, a well's devices inside its n-well and tap ring,
# and return the right end and the top of the row
proc place_row {number floor} {
    global rows wells size well
    set inset [expr {$size(well_edge) + $size(tap) + $size(tap_gap)}]
    set groups [expr {[dict exists $wells $number] ? [dict get $wells $number] : {}}]
    set x $::left
    set top $floor
    set current {}
    foreach device [dict get $rows $number] {
        set net {}
        dict for {well_net names} $groups {
            if {[lindex $device 0] in $names} {
                set net $well_net
            }
        }

        # Close the well before and open the one of this device
        if {$net ne $current && $current ne {}} {
            set x [expr {$x - $size(device_gap) + $inset + $size(well_gap)}]
        }
        if {$net ne $current && $net ne {}} {
            set well($net) [list $x $floor $x $floor]
            set x [expr {$x + $inset}]
        }
        set current $net
        set margin [expr {$net ne {} ? $inset : 0.0}]
        lassign [place_device $device $x [expr {$floor + $margin}]] x0 y0 x1 y1
        set top [expr {max($top, $y1 + $margin)}]
        if {$net ne {}} {
            lset well($net) 2 [expr {$x1 + $inset}]
            lset well($net) 3 [expr {max([lindex $well($net) 3], $y1 + $inset)}]
        }
        set x [expr {$x1 + $size(device_gap)}]
    }
    if {$current ne {}} {
        set x [expr {$x - $size(device_gap) + $inset}]
    }
    return [list $x $top]
}

# Draw each n-well with its tap ring, and pin the ring to the well's net at its upper left corner
proc draw_wells {number} {
    global wells well size
    if {![dict exists $wells $number]} {
        return
    }
    foreach net [dict keys [dict get $wells $number]] {
        lassign $well($net) x0 y0 x1 y1
        well_ring $x0 $y0 $x1 $y1 $size(tap) $size(well_edge)
        tap_pin $number $net [expr {$x0 + $size(well_edge) + $size(tap) / 2.0}] [expr {$y1 - $size(well_edge) - $size(tap) / 2.0}]
    }
}

# Pin every transistor of a row to its channel
proc pin_row {number} {
    global rows ota
    foreach device [dict get $rows $number] {
        lassign $device name type width length fingers drain gate source
        device_pins $number $name $ota($fingers) [snap [expr {$ota($width) / $ota($fingers)}]] $drain $gate $source
    }
}

# Paint a substrate tie across the cell under an NMOS row, joined to the guard ring at both sides, and pin it to VSS
proc tie_row {number y} {
    global size
    substrate_tie $size(ring) $y [expr {$::right - $size(ring)}] [expr {$y + $size(tie)}]
    tap_pin $number VSS [expr {$::left - 2.0}] [expr {$y + $size(tie) / 2.0}]
}

# Draw the source resistor as a row of rppd units inside a substrate ring, with a dummy at each end
proc place_source_resistor {x floor} {
    global ota size
    set count [expr {$ota(rs_units) + $ota(rs_dummies)}]
    set end [expr {$ota(rs_dummies) / 2}]
    set units {}
    foreach name [numbered RS $ota(rs_units)] position [indices $ota(rs_units)] {
        lappend units [list $name [expr {$end + $position}] $ota(rs_l)]
    }
    foreach name [numbered RSD $ota(rs_dummies)] position [end_positions $count $ota(rs_dummies)] {
        lappend units [list $name $position $ota(rs_l)]
    }
    set pitch [expr {$ota(rs_w) + $size(resistor_gap)}]
    set left [expr {$x + $size(ring) + $size(ring_gap)}]
    lassign [resistor_row rppd $units $left $pitch $ota(rs_w) [expr {$floor + $size(ring) + 2.5}]] bottom - head
    set tracks [list top [expr {$head + 0.6}] bottom [expr {$bottom - 0.6}]]
    set ring_top [expr {$head + 2.5}]
    set right [expr {$left + $count * $pitch + $size(ring_gap) + $size(ring)}]
    substrate_ring $x $floor $right $ring_top $size(ring)

    # Chain the units from VDD to RS, and tie the dummies to the ring
    set names [numbered RS $ota(rs_units)]
    set exit [wire_chain $names top $tracks]
    foreach net {VDD RS} name [list [lindex $names 0] [lindex $names end]] side [list top $exit] direction {-1 1} {
        set px [lindex [terminal $name R1] 0]
        set py [dict get $tracks $side]
        rect metal3 [expr {$px - 0.15 + min(0, $direction) * 0.3}] [expr {$py - 0.15}] \
            [expr {$px + 0.15 + max(0, $direction) * 0.3}] [expr {$py + 0.15}]
        pin 4 $net $px $py
    }
    tie_dummies [numbered RSD $ota(rs_dummies)] [expr {$ring_top - $size(ring)}] [expr {$floor + $size(ring)}]
    tap_pin 4 VSS [expr {$x + $size(ring) / 2.0}] [expr {$ring_top - $size(ring) / 2.0}]
    return [list $right $ring_top]
}

# Place CC with room on its left for the Metal5 landing of its top plate, and pin both plates
# The top plate leaves on TopMetal1 past the bottom plate's edge and drops to Metal5 there; the bottom plate is OUT.
proc place_miller_cap {x floor} {
    global ota size
    set side $ota(cc_side)
    set plate [expr {$side / 2.0 + 0.6}]
    set center_x [expr {$x + $size(cap_gap) + $plate}]
    set center_y [expr {$floor + $plate}]
    place cap_cmim CC $center_x $center_y w $side l $side
    set landing [expr {$center_x - $plate - 1.6}]
    rect metal6 [expr {$landing - 1.0}] [expr {$center_y - 1.0}] [expr {$center_x - $side / 2.0 + 2.0}] [expr {$center_y + 1.0}]
    square via5 $landing $center_y 0.8
    pin 4 Z $landing $center_y metal5
    set out [expr {$center_x + $plate + 1.2}]
    rect metal5 [expr {$center_x + $plate - 0.5}] [expr {$center_y - 0.5}] [expr {$out + 0.3}] [expr {$center_y + 0.5}]
    pin 4 OUT $out $center_y metal5
    return [list [expr {$out + 0.3}] [expr {$center_y + $plate}]]
}

run_cell lpngd_ota read_ota {
    set left [expr {$size(ring) + $size(trunk_room) + 20 * $rule(trunk_pitch) + 3.0}]
    set right 0.0

    # Stack the rows and their channels from the bottom, the NMOS rows on a tie row each
    report "placing the rows"
    set floor [expr {$size(ring) + $size(ring_gap)}]
    foreach number {1 2} {
        lappend tie_rows $number $floor
        set floor [expr {$floor + $size(tie) + $size(tie_gap)}]
        lassign [place_row $number $floor] row_right top
        set right [expr {max($right, $row_right)}]
        pin_row $number
        dict set floors $number [expr {$top + $size(row_gap)}]
        set floor [expr {$top + 2.0 * $size(row_gap) + [channel_height [llength [channel_nets $number]]]}]
    }
    set floor [expr {$floor + $size(well_gap) - $size(row_gap)}]
    lassign [place_row 3 $floor] row_right top
    set right [expr {max($right, $row_right)}]
    draw_wells 3
    pin_row 3
    dict set floors 3 [expr {$top + $size(row_gap)}]
    set floor [expr {$top + $size(row_gap) + [channel_height [llength [channel_nets 3]]] + $size(well_gap)}]

    # Row 4: the input pair and MP2 in their wells, then the source resistor and CC
    lassign [place_row 4 $floor] row_right top
    draw_wells 4
    pin_row 4
    lassign [place_source_resistor [expr {$row_right + $size(well_gap)}] $floor] row_right resistor_top
    lassign [place_miller_cap $row_right $floor] row_right cap_top
    set right [expr {max($right, $row_right) + $size(ring_gap) + $size(ring)}]
    set top [expr {max($top, $resistor_top, $cap_top + 1.5)}]
    dict set floors 4 [expr {$top + $size(row_gap)}]
    set ceiling [expr {$top + 2.0 * $size(row_gap) + [channel_height [llength [channel_nets 4]]] + $size(ring_gap)}]

    # Tie the NMOS rows, route every channel and enclose the cell in its guard ring
    report "routing [llength $pins] pins in [dict size $floors] channels"
    foreach {number y} $tie_rows {
        tie_row $number $y
    }
    set trunks [route_channels $floors [expr {$size(ring) + $size(trunk_room)}] $ports [expr {$size(ring) + 0.3}]]
    if {[dict size $trunks] > 20} {
        error "[dict size $trunks] trunks do not fit the room left for 20"
    }
    substrate_ring 0 0 $right [expr {$ceiling + $size(ring)}] $size(ring)
    report "labelling ports"
    label_trunks $ports $trunks [expr {$size(ring) + 0.4}]
}
