# Layout of the whole stage

source [file join [file dirname [file normalize [info script]]] lib.tcl]

# Drawing rules in um
array set size {
    cell_gap 8.0 channel_gap 3.0 exit 1.0 ring 0.5 oxide 0.27
}
set ports {IN OUT SENSE EN VDD VSS}
set ota_ports {INP INN OUT EN VDD VSS}
# Ports are numbered in the order of the stage's .subckt line, which the abstract follows
set port_order {IN OUT SENSE EN TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS}

proc read_stage {path} {
    global stage
    array set stage [read_params $path {trim_bits count}]
    if {$stage(trim_bits) == 0} {
        error "trim_bits must be at least 1"
    }
}

# Point of a port label of a placed cell
proc port_at {instance port} {
    findlabel $instance/$port
    lassign [box values] x0 y0 x1 y1
    list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]
}

# Place a cell of the stage from its own drawing folder with its lower left corner on a point
# Magic only prints a cell that it cannot read, so the cell is looked for among the children afterwards.
proc place_cell {cell instance x y} {
    global env
    set folder [file join $env(LAYOUT_CELLS) $cell]
    if {![file isfile [file join $folder $cell.mag]]} {
        error "the drawing of $cell is missing from $folder"
    }
    addpath $folder
    box [snap $x] [snap $y] [snap $x] [snap $y]
    getcell $cell child ll parent [snap $x] [snap $y]
    if {$cell ni [cellname list children lpngd]} {
        error "Magic could not read $cell from $folder"
    }
    identify $instance
    select clear
    return [bounds $instance]
}

# Take a cell out of the stage again
proc remove_cell {instance} {
    select cell $instance
    delete
    select clear
}

# Width of the port trunks left of the network
proc trunk_room {} {
    global size ports rule
    expr {2.0 * $size(exit) + [llength $ports] * $rule(trunk_pitch)}
}

# Depth of the channel of a count of nets under the cells, down to the stage's bottom edge
proc channel_depth {count} {
    global size
    expr {2.0 * $size(channel_gap) + [channel_height $count]}
}

# Place the network on the left and the OTA right of it, and the divider either right of the OTA or under it,
# whichever floorplan gives the smaller stage
# Beside: the OTA is raised so that the label of its INP port, at the foot of its trunk under every track of the OTA,
# lies level with the network's NGD lane. Under: the divider sits under the OTA right of the OTA's ports, and
# the OTA is raised above it.
proc place_cells {} {
    global size placed ota_ports ports rule
    set placed(net) [place_cell lpngd_net XNET 0 0]
    lassign $placed(net) left bottom net_right net_top
    set ngd_y [lindex [port_at XNET NGD] 1]
    set ota_x [expr {$net_right + $size(cell_gap)}]

    # A first placement of the OTA and the divider at the OTA's place gives their sizes and the OTA's ports
    lassign [place_cell lpngd_ota XOTA $ota_x 0] - ota_low ota_right ota_high
    set rise [expr {$ngd_y - [lindex [port_at XOTA INP] 1]}]
    set port_right [tcl::mathfunc::max {*}[lmap port $ota_ports {lindex [port_at XOTA $port] 0}]]
    remove_cell XOTA
    lassign [place_cell lpngd_gain XGAIN $ota_x 0] - gain_low gain_right gain_high
    remove_cell XGAIN
    set gain_width [expr {$gain_right - $ota_x}]

    # Bounding box of the cells in each floorplan, with the divider's FB pin right of it
    set pin_reach [expr {$size(exit) + $rule(via) / 2.0}]
    set beside_right [expr {$ota_right + $size(cell_gap) + $gain_width + $pin_reach}]
    set beside_top [tcl::mathfunc::max $net_top [expr {$rise + $ota_high}] $gain_high]
    set beside_low [tcl::mathfunc::min $bottom $gain_low [expr {$rise + $ota_low}]]
    set under_x [expr {$port_right + 2.0 * $size(exit)}]
    set under_rise [expr {max($rise, $gain_high + $size(channel_gap) - $ota_low)}]
    set under_right [expr {max($ota_right, $under_x - $ota_x + $gain_right + $pin_reach)}]
    set under_top [expr {max($net_top, $under_rise + $ota_high)}]
    set under_low [expr {min($bottom, $gain_low)}]

    # The trunks of the ports left of the network and the channel under the cells, which holds the ports and FB,
    # add the same margins to both
    set trunks [expr {[trunk_room] + $rule(wire) / 2.0}]
    set channel [expr {[channel_depth [expr {[llength $ports] + 1}]] + $rule(wire) / 2.0}]
    foreach plan {beside under} {
        set area($plan) [expr {([set ${plan}_right] - $left + $trunks) * ([set ${plan}_top] - [set ${plan}_low] + $channel)}]
    }
    if {$area(under) < $area(beside)} {
        set floorplan under
        set placed(gain) [place_cell lpngd_gain XGAIN $under_x 0]
        set placed(ota) [place_cell lpngd_ota XOTA $ota_x $under_rise]
    } else {
        set floorplan beside
        set placed(ota) [place_cell lpngd_ota XOTA $ota_x $rise]
        set placed(gain) [place_cell lpngd_gain XGAIN [expr {[lindex $placed(ota) 2] + $size(cell_gap)}] 0]
    }
    report [format "divider %s the OTA: a stage of %.0f um2 beside, %.0f um2 under" $floorplan $area(beside) $area(under)]
}

# Bound the stage past the thick gate oxide, which reaches 0.27 um beyond the Activ of the substrate rings
# around the OTA and the divider (TGO.a), so that the abstract holds every layer
proc bound_past_oxide {} {
    global placed size
    select top cell
    lassign [box values] x0 y0 x1 y1
    select clear
    foreach cell {ota gain} {
        lassign $placed($cell) left low right high
        set x0 [expr {min($x0, $left - $size(oxide))}]
        set y0 [expr {min($y0, $low - $size(oxide))}]
        set x1 [expr {max($x1, $right + $size(oxide))}]
        set y1 [expr {max($y1, $high + $size(oxide))}]
    }
    box [snap $x0] [snap $y0] [snap $x1] [snap $y1]
    units internal
    property FIXED_BBOX [box values]
    units microns
    select clear
}

# Join NGD to INP of the OTA on Metal5 across the gap, so that it runs above no other wire of the stage but the ports'
# Metal4 risers that it crosses. Where the OTA is raised above NGD, the wire rises 1 um left of the OTA to the
# foot of the INP trunk.
proc wire_ngd {} {
    global placed size
    lassign [port_at XNET NGD] x y
    set via_x [expr {[lindex $placed(net) 2] + $size(exit)}]
    row metal4 $y [expr {$x - 0.15}] [expr {$via_x + 0.15}] $::rule(wire)
    square via4 $via_x $y $::rule(via)
    lassign [port_at XOTA INP] trunk_x trunk_y
    if {$trunk_y < $y - 0.001} {
        error "the OTA's INP lies at y = $trunk_y, below NGD at y = $y"
    }
    if {$trunk_y > $y + 0.001} {
        set rise_x [expr {[lindex $placed(ota) 0] - $size(exit)}]
        row metal5 $y [expr {$via_x - 0.15}] [expr {$rise_x + 0.15}] $::rule(wire)
        column metal5 $rise_x [expr {$y - 0.15}] [expr {$trunk_y + 0.15}] $::rule(wire)
        set via_x $rise_x
    }
    row metal5 $trunk_y [expr {$via_x - 0.15}] [expr {$trunk_x + 0.15}] $::rule(wire)
    square via4 $trunk_x $trunk_y $::rule(via)
}

# Bring every other port of the cells out to a pin of the channel under the stage
proc pin_ports {} {
    global placed size
    set net_right [lindex $placed(net) 2]

    # IN leaves the network on its lane past the NGD landing, and VDD and VSS on Metal1 further right
    lassign [port_at XNET IN] x y
    set in_x [expr {$net_right + 2.0 * $size(exit)}]
    row metal4 $y [expr {$x - 0.15}] [expr {$in_x + 0.15}] $::rule(wire)
    pin 0 IN $in_x $y metal4
    foreach net {VDD VSS} step {3.0 4.0} {
        lassign [port_at XNET $net] x y
        set out_x [expr {$net_right + $step * $size(exit)}]
        row metal1 $y [expr {$x - 0.3}] [expr {$out_x + 0.3}] 0.5
        tap_pin 0 $net $out_x $y
    }

    # EN leaves the network at its left edge on Metal2
    lassign [port_at XNET EN] x y
    set en_x [expr {[lindex $placed(net) 0] - $size(exit)}]
    row metal2 $y [expr {$en_x - 0.15}] [expr {$x + 0.15}] $::rule(wire)
    lassign [metal3_pad $en_x $y 0.3] px py
    pin 0 EN $px $py

    # The OTA's ports leave at the bottom of their trunks
    foreach {port net} {INN FB OUT OUT EN EN VDD VDD VSS VSS} {
        lassign [port_at XOTA $port] x y
        pin 0 $net $x $y metal4
    }

    # The divider's OUT is SENSE, which meets OUT only outside the stage, at its load
    lassign [port_at XGAIN OUT] x y
    set sense_x [expr {[lindex $placed(gain) 0] - $size(exit)}]
    row metal3 $y [expr {$sense_x - 0.15}] [expr {$x + 0.15}] $::rule(wire)
    pin 0 SENSE $sense_x $y
    lassign [port_at XGAIN FB] x y
    set fb_x [expr {[lindex $placed(gain) 2] + $size(exit)}]
    row metal3 $y [expr {$x - 0.15}] [expr {$fb_x + 0.15}] $::rule(wire)
    pin 0 FB $fb_x $y
    lassign [port_at XGAIN VSS] x y
    tap_pin 0 VSS [expr {[lindex $placed(gain) 0] + $size(ring) / 2.0}] $y
}

# Run each TRIM input down from the network's bottom edge to the stage's bottom edge on Metal2, and label it there
proc trim_ports {bottom} {
    global stage
    for {set bit 0} {$bit < $stage(trim_bits)} {incr bit} {
        lassign [port_at XNET TRIM$bit] x y
        column metal2 $x $bottom $y 0.23
        label_port TRIM$bit metal2 $x [expr {$bottom + 0.1}] [expr {[lsearch -exact $::port_order TRIM$bit] + 1}]
    }
}

run_cell lpngd read_stage {
    if {![info exists env(LAYOUT_CELLS)]} {
        error "LAYOUT_CELLS is not set"
    }
    report "placing the cells"
    place_cells
    report "wiring NGD and the ports"
    wire_ngd
    pin_ports

    # Route the ports in one channel under the stage, with their trunks on the left
    set low [tcl::mathfunc::min [lindex $placed(net) 1] [lindex $placed(ota) 1] [lindex $placed(gain) 1]]
    set bottom [expr {$low - [channel_depth [llength [channel_nets 0]]]}]
    set floor [expr {$bottom + $size(channel_gap)}]
    set trunk_left [expr {[lindex $placed(net) 0] - [trunk_room]}]
    set trunks [route_channels [dict create 0 $floor] $trunk_left $ports $bottom]
    label_trunks $ports $trunks [expr {$bottom + 0.1}] $port_order
    trim_ports $bottom

    # Keep every layer inside the abstract
    bound_past_oxide
}
