# Layout library of the lpngd cells

# Widths in um shared by the cells
# A via is drawn 0.3 um square so that it also meets the end-cap enclosure where a wire ends on it.
array set rule {
    via 0.3
    stub 0.3
    track 0.4
    tie_inset 0.07
    wire 0.3
    track_pitch 0.6
    trunk_pitch 0.6
}

proc report {message} {
    puts "$::layout_cell: $message"
    flush stdout
}

# Whole numbers from 0 below a count
proc indices {count} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values $index
    }
    return $values
}

# Names of units counted from 1
proc numbered {prefix count} {
    set names {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend names $prefix$index
    }
    return $names
}

# Parameters

# Read a layout parameter file and check every key against its kind
# A kind is length (a positive decimal), count (a whole number), lengths or counts (lists of those),
# or a list that starts with the word order and goes on with the words that the order may hold.
proc read_params {path kinds} {
    if {![file isfile $path]} {
        error "the parameter file $path is missing"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set values {}
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {llength $line} count] || $count != 2} {
            error "line $number of $path is not a key and a value: $line"
        }
        lassign $line key value
        if {![dict exists $kinds $key]} {
            error "parameter $key on line $number of $path is unknown"
        }
        if {[dict exists $values $key]} {
            error "parameter $key is given twice in $path"
        }
        dict set values $key [checked_value $key [dict get $kinds $key] $value]
    }
    foreach key [dict keys $kinds] {
        if {![dict exists $values $key]} {
            error "parameter $key is missing from $path"
        }
    }
    return $values
}

# Check one parameter value and return it as a number or a list of numbers
proc checked_value {key kind value} {
    switch -- [lindex $kind 0] {
        length - count {
            if {[llength $value] != 1} {
                error "parameter $key must be one [lindex $kind 0], not '$value'"
            }
            return [checked_number $key [lindex $kind 0] $value]
        }
        lengths - counts {
            set numbers {}
            foreach word $value {
                lappend numbers [checked_number $key [string range $kind 0 end-1] $word]
            }
            if {![llength $numbers]} {
                error "parameter $key is empty"
            }
            return $numbers
        }
        order {
            foreach word $value {
                if {$word ni [lrange $kind 1 end]} {
                    error "parameter $key holds '$word', which is none of [join [lrange $kind 1 end] {, }]"
                }
            }
            return $value
        }
    }
    error "parameter $key has no kind that this script knows"
}

proc checked_number {key kind word} {
    if {$kind eq "count"} {
        if {![regexp {^[0-9]+$} $word]} {
            error "parameter $key must be a whole number, not '$word'"
        }
        scan $word %d number
        return $number
    }
    if {![regexp {^[0-9]+(\.[0-9]+)?$} $word] || [scan $word %f] <= 0} {
        error "parameter $key must be a length in um above 0, not '$word'"
    }

    # Read a whole number as decimal, which expr would take for octal where it starts with 0
    if {[string first . $word] < 0} {
        return [scan $word %d]
    }
    return $word
}

# Check that a unit order holds each word as many times as its count, and every count above 0
proc check_order {key order counts} {
    foreach {word count} $counts {
        if {$count == 0 || [llength [lsearch -all -exact $order $word]] != $count} {
            error "$key does not hold the $count $word units of the counts"
        }
    }
}

# Cells

# Open an empty cell in the output folder, with no cell of an earlier drawing that load would paint over
proc open_cell {name folder} {
    set ::layout_cell $name
    file mkdir $folder
    foreach stale [glob -nocomplain -directory $folder *.mag $name.gds] {
        file delete $stale
    }
    cd $folder
    drc off
    units microns
    load $name -silent
}

# Write the cell with its children, and its GDS
proc write_cell {name} {
    select top cell
    lassign [box values] x0 y0 x1 y1
    report [format "cell is %.2f x %.2f um, %.0f um2" [expr {$x1 - $x0}] [expr {$y1 - $y0}] \
        [expr {($x1 - $x0) * ($y1 - $y0)}]]
    select clear
    writeall force $name {*}[cellname list children $name]
    gds write $name.gds
    report "wrote [file join [pwd] $name.gds]"
}

# Draw a cell from the parameter file into the folder that the environment names, and leave Magic with the result
# The reader checks the parameters before anything is drawn, and a refusal leaves no GDS in the folder.
proc run_cell {name reader body} {
    set ::layout_cell $name
    if {[catch {
        foreach key {LAYOUT_PARAMS LAYOUT_OUT} {
            if {![info exists ::env($key)]} {
                error "$key is not set"
            }
        }
        foreach key [array names ::env LAYOUT_*] {
            set ::env($key) [file normalize $::env($key)]
        }
        set params $::env(LAYOUT_PARAMS)
        open_cell $name $::env(LAYOUT_OUT)
        $reader $params
        uplevel #0 $body
        write_cell $name
    } problem]} {
        puts stderr "$name: $problem"
        exit 1
    }
    exit 0
}

# Drawing primitives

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

# Join two points with a vertical wire that jogs sideways halfway
proc jog {layer x0 y0 x1 y1 width} {
    set middle [expr {($y0 + $y1) / 2.0}]
    set half [expr {$width / 2.0}]
    column $layer $x0 $middle $y0 $width
    row $layer $middle [expr {min($x0, $x1) - $half}] [expr {max($x0, $x1) + $half}] $width
    column $layer $x1 $y1 $middle $width
}

proc label_port {name layer x y index} {
    box [snap [expr {$x - 0.1}]] [snap [expr {$y - 0.1}]] [snap [expr {$x + 0.1}]] [snap [expr {$y + 0.1}]]
    label $name c $layer
    port make $index
}

# Devices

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

# Generate a kit device and place its origin on a point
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

# Widen a short source or drain stripe on Metal2, away from its gate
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

# Widen both stripes of a device
proc widen_stripes {name width} {
    set center [expr {([lindex [terminal $name S] 0] + [lindex [terminal $name D] 0]) / 2.0}]
    widen_stripe {*}[terminal $name S] $center $width
    widen_stripe {*}[terminal $name D] $center $width
}

# Rise from a Metal2 terminal on Metal3 to a Metal4 lane
proc riser {x y lane width} {
    global rule
    square via2 $x $y $rule(via)
    column metal3 $x $y $lane $width
    square via3 $x $lane $rule(via)
}

# Ties and wells

# Paint a strip of contacted diffusion on Metal1
proc tap_strip {diffusion contact x0 y0 x1 y1} {
    global rule
    rect $diffusion $x0 $y0 $x1 $y1
    rect $contact [expr {$x0 + $rule(tie_inset)}] [expr {$y0 + $rule(tie_inset)}] \
        [expr {$x1 - $rule(tie_inset)}] [expr {$y1 - $rule(tie_inset)}]
    rect metal1 $x0 $y0 $x1 $y1
}

proc substrate_tie {x0 y0 x1 y1} {
    tap_strip hvpsd hvpsc $x0 $y0 $x1 $y1
}

proc well_tap {x0 y0 x1 y1} {
    tap_strip hvnsd hvnsc $x0 $y0 $x1 $y1
}

# Paint a closed substrate ring whose outer edge is the given box
proc substrate_ring {x0 y0 x1 y1 width} {
    substrate_tie $x0 $y0 $x1 [expr {$y0 + $width}]
    substrate_tie $x0 [expr {$y1 - $width}] $x1 $y1
    substrate_tie $x0 $y0 [expr {$x0 + $width}] $y1
    substrate_tie [expr {$x1 - $width}] $y0 $x1 $y1
}

# Paint an n-well over a box with a closed tap ring inside its edge
proc well_ring {x0 y0 x1 y1 width margin} {
    rect nwell $x0 $y0 $x1 $y1
    set x0 [expr {$x0 + $margin}]
    set y0 [expr {$y0 + $margin}]
    set x1 [expr {$x1 - $margin}]
    set y1 [expr {$y1 - $margin}]
    well_tap $x0 $y0 $x1 [expr {$y0 + $width}]
    well_tap $x0 [expr {$y1 - $width}] $x1 $y1
    well_tap $x0 $y0 [expr {$x0 + $width}] $y1
    well_tap [expr {$x1 - $width}] $y0 $x1 $y1
}

# Resistor rows

# Place resistor units in one row with their middles level, and return the row's bottom, middle and top
# Each unit is a name, a position counted from 0 at the left and a length.
proc resistor_row {kind units left pitch width bottom} {
    foreach unit $units {
        lassign $unit name position length
        place $kind $name [expr {$left + ($position + 0.5) * $pitch}] 0 w $width l $length bar 0 guard 0
    }
    set half 0.0
    foreach unit $units {
        lassign [bounds [lindex $unit 0]] - y0 - y1
        set half [expr {max($half, ($y1 - $y0) / 2.0)}]
    }
    set middle [expr {$bottom + $half}]
    foreach unit $units {
        lassign $unit name position
        move_device $name [expr {$left + ($position + 0.5) * $pitch}] $middle
    }
    return [list $bottom $middle [expr {$middle + $half}]]
}

# Positions of the dummies of a row that holds a count of units in all, half of them at each end
proc end_positions {count dummies} {
    set end [expr {$dummies / 2}]
    concat [indices $end] [lrange [indices $count] [expr {$count - $end}] end]
}

# Tie both heads of each dummy on Metal1 to the tie rows above and below it
proc tie_dummies {names top bottom} {
    foreach name $names {
        lassign [terminal $name R1] x y
        column metal1 $x $y $top $::rule(wire)
        lassign [terminal $name R2] x y
        column metal1 $x $bottom $y $::rule(wire)
    }
}

# Wire resistor units in series, head to head, turning at alternate ends
# Each head rises on Metal2 to the track of its side, and neighbours in the chain are joined on Metal3 along it.
# The chain enters at the given side of its first unit; the side that it leaves from is returned.
proc wire_chain {names side tracks} {
    global rule
    array set head {top R1 bottom R2}
    array set opposite {top bottom bottom top}
    foreach name $names {
        set unit_x($name) [lindex [terminal $name R1] 0]
    }
    foreach name $names next [lrange $names 1 end] {
        foreach end_side [list $side $opposite($side)] {
            lassign [terminal $name $head($end_side)] x y
            column metal2 $x $y [dict get $tracks $end_side] $rule(stub)
            square via2 $x [dict get $tracks $end_side] $rule(via)
        }
        set side $opposite($side)
        if {$next ne ""} {
            row metal3 [dict get $tracks $side] [expr {min($unit_x($name), $unit_x($next)) - 0.2}] \
                [expr {max($unit_x($name), $unit_x($next)) + 0.2}] $rule(track)
        }
    }
    return $side
}

# Capacitor arrays

# Place cap_cmim units net after net in a snake of rows from the lower left
# Each net is a name, a prefix of its units' names and a count. Each unit is returned as its net, row, column and middle.
proc cmim_snake {nets columns left floor side gap} {
    set pitch [expr {$side + $gap}]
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
            set x [expr {$left + $gap / 2.0 + $side / 2.0 + $column_index * $pitch}]
            set y [expr {$floor + $side / 2.0 + $row_index * $pitch}]
            place cap_cmim C${prefix}_$unit $x $y w $side l $side
            lappend cells [list $net_name $row_index $column_index $x $y]
            incr slot
        }
    }
    return $cells
}

# Bridge the top plates of neighbouring units of one net on Metal6
proc cmim_bridges {cells reach width} {
    set previous {}
    foreach cell $cells {
        lassign $cell net_name - - x y
        if {$previous ne "" && [lindex $previous 0] eq $net_name} {
            lassign $previous - - - previous_x previous_y
            if {$previous_y == $y} {
                rect metal6 [expr {min($x, $previous_x) + $reach}] [expr {$y - $width / 2.0}] \
                    [expr {max($x, $previous_x) - $reach}] [expr {$y + $width / 2.0}]
            } else {
                rect metal6 [expr {$x - $width / 2.0}] [expr {min($y, $previous_y) + $reach}] \
                    [expr {$x + $width / 2.0}] [expr {max($y, $previous_y) - $reach}]
            }
        }
        set previous $cell
    }
}

# Paint the bottom plate (Metal5) under every unit
# An empty position gets no Metal5, because bare Metal5 wider than 30 um needs slits (Slt.c).
proc cmim_bottom_plate {cells pitch} {
    set half [expr {$pitch / 2.0}]
    foreach cell $cells {
        lassign $cell - - - x y
        rect metal5 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Choose a strap place over the lowest unit of each net, nearest the x where the net is wanted
# Up to three straps share a column, at the middle and one pitch either side where the plate has room.
# Each net is a name and that x; the places are returned as a dict of x and y by net.
proc cmim_strap_places {cells nets limit pitch} {
    set offsets [list 0.0 [expr {-$pitch}] $pitch]
    set places {}
    foreach net $nets {
        lassign $net net_name target
        set candidates {}
        foreach cell [lsearch -all -inline -exact -index 0 $cells $net_name] {
            lassign $cell - row_index column_index x y
            lappend candidates [list $row_index [expr {abs($x - $target)}] $column_index $x $y]
        }
        set chosen {}
        foreach candidate [lsort -integer -index 0 [lsort -real -index 1 $candidates]] {
            lassign $candidate - - column_index x y
            set used [expr {[info exists straps($column_index)] ? $straps($column_index) : 0}]
            set offset [lindex $offsets $used]
            if {$offset ne "" && abs($offset) <= $limit} {
                set straps($column_index) [expr {$used + 1}]
                set chosen [list [expr {$x + $offset}] $y]
                break
            }
        }
        if {$chosen eq ""} {
            error "no room for the strap of $net_name"
        }
        dict set places $net_name $chosen
    }
    return $places
}

# Strap a top plate down to a Metal4 lane on TopMetal2
proc cmim_strap {x y lane width upper lower} {
    global rule
    column metal7 $x $lane $y $width
    square via6 $x $y $upper
    square via6 $x $lane $upper
    square via5 $x $lane $lower
    square via4 $x $lane $rule(via)
}

# Pins and channels
# A pin is a point of a net on Metal3 (or on Metal4 or Metal5 where its kind says so) that a Metal4 riser joins
# to the net's Metal5 track in a channel. A net in more than one channel, or a port, also has a Metal4
# trunk at the left that joins its tracks. Risers take the x of their pins, tracks the y of their nets and
# trunks an x of their own left of every pin, so wires of two nets meet on no layer while the pins of a
# channel lie at different x.


proc pin {channel net x y {kind metal3}} {
    lappend ::pins [list $channel $net $x $y $kind]
}

# Nets of a channel in the order of their tracks from the floor
proc channel_nets {channel} {
    lsort -unique [lmap entry [lsearch -all -inline -exact -index 0 $::pins $channel] {lindex $entry 1}]
}

# Height that the tracks of a count of nets take
proc channel_height {count} {
    expr {($count + 1) * $::rule(track_pitch)}
}

# Draw the risers, tracks and trunks of every channel, with the channels' floors given as a dict
# Trunks run from the lowest to the highest track of their net, and a port's trunk down to the bottom given.
proc route_channels {floors trunk_left ports bottom} {
    global rule
    set tracks {}
    dict for {channel floor} $floors {
        foreach net [channel_nets $channel] index [indices [llength [channel_nets $channel]]] {
            dict set tracks $channel $net [expr {$floor + ($index + 1) * $rule(track_pitch)}]
        }
    }

    # Give a trunk to every net in more than one channel and to every port
    set channels {}
    foreach entry $::pins {
        dict set channels [lindex $entry 1] [lindex $entry 0] 1
    }
    set trunks {}
    foreach net [lsort [dict keys $channels]] {
        if {[dict size [dict get $channels $net]] > 1 || $net in $ports} {
            dict set trunks $net [expr {$trunk_left + [dict size $trunks] * $rule(trunk_pitch)}]
        }
    }

    # Rise from every pin to its track
    set spans {}
    foreach entry $::pins {
        lassign $entry channel net x y kind
        set track [dict get $tracks $channel $net]
        if {$kind ne "metal4"} {
            square [expr {$kind eq "metal5" ? "via4" : "via3"}] $x $y $rule(via)
        }
        column metal4 $x $y $track $rule(wire)
        square via4 $x $track $rule(via)
        dict lappend spans $channel,$net $x
    }

    # Draw each track from its trunk or its first pin to its last pin
    dict for {key xs} $spans {
        lassign [split $key ,] channel net
        set y [dict get $tracks $channel $net]
        set low [tcl::mathfunc::min {*}$xs]
        if {[dict exists $trunks $net]} {
            set low [dict get $trunks $net]
            square via4 $low $y $rule(via)
        }
        row metal5 $y [expr {$low - $rule(via) / 2.0}] [expr {[tcl::mathfunc::max {*}$xs] + $rule(via) / 2.0}] $rule(wire)
    }
    dict for {net x} $trunks {
        set ys {}
        dict for {channel nets} $tracks {
            if {[dict exists $nets $net]} {
                lappend ys [dict get $nets $net]
            }
        }
        set low [expr {$net in $ports ? $bottom : [tcl::mathfunc::min {*}$ys]}]
        column metal4 $x [expr {$low - $rule(via) / 2.0}] [expr {[tcl::mathfunc::max {*}$ys] + $rule(via) / 2.0}] $rule(wire)
    }
    return $trunks
}

# Label each port on its trunk near the bottom of the cell
proc label_trunks {ports trunks y {order {}}} {
    if {$order eq {}} {
        set order $ports
    }
    foreach net $ports {
        label_port $net metal4 [dict get $trunks $net] $y [expr {[lsearch -exact $order $net] + 1}]
    }
}

# Metal3 pad over a via2 square, reaching a length up from it, with the via3 landing at its top
proc metal3_pad {x y length} {
    global rule
    square via2 $x $y $rule(via)
    rect metal3 [expr {$x - $rule(via) / 2.0}] [expr {$y - $rule(via) / 2.0}] \
        [expr {$x + $rule(via) / 2.0}] [expr {$y + $rule(via) / 2.0 + $length}]
    return [list $x [expr {$y + $length}]]
}

# Pin on a source or drain stripe of a one-finger device, on a Metal2 tab that leaves the stripe away from the gate
proc stripe_pin {channel net name label center_x} {
    global rule
    lassign [terminal $name $label] x y
    set reach [expr {$x < $center_x ? -0.75 : 0.75}]
    rect metal2 $x [expr {$y - $rule(via) / 2.0}] [expr {$x + $reach + ($reach < 0 ? -0.15 : 0.15)}] [expr {$y + $rule(via) / 2.0}]

    # Widen the stripe's Metal1 as well, which is under its area rule on a narrow device (M1.d)
    rect metal1 $x [expr {$y - $rule(via) / 2.0}] [expr {$x + $reach / 2.0}] [expr {$y + $rule(via) / 2.0}]
    lassign [metal3_pad [expr {$x + $reach}] $y 0.3] px py
    pin $channel $net $px $py
}

# Pin on the gate of a one-finger device, on a Metal2 tab that rises from the gate contact
proc gate_pin {channel net name label} {
    lassign [terminal $name $label] x y
    rect metal2 [expr {$x - $::rule(via) / 2.0}] $y [expr {$x + $::rule(via) / 2.0}] [expr {$y + 0.65}]
    lassign [metal3_pad $x [expr {$y + 0.5}] 0.3] px py
    pin $channel $net $px $py
}

# Pin on a strip of tie or tap (Metal1), through stacked vias, with enough Metal2 for its area (M2.d)
proc tap_pin {channel net x y} {
    square via1 $x $y $::rule(via)
    rect metal2 [expr {$x - $::rule(via) / 2.0}] [expr {$y - $::rule(via) / 2.0}] \
        [expr {$x + $::rule(via) / 2.0}] [expr {$y + $::rule(via) / 2.0 + 0.3}]
    lassign [metal3_pad $x $y 0.3] px py
    pin $channel $net $px $py
}

# Pins of a placed transistor: drain, gate and source nets, one finger or several
# Several fingers are joined on Metal3: drains on a strap above the middle, sources on one below and gates along the contacts.
proc device_pins {channel name fingers width drain gate source} {
    global rule
    if {$fingers == 1} {
        set center [lindex [terminal $name G] 0]
        stripe_pin $channel $drain $name D $center
        stripe_pin $channel $source $name S $center
        gate_pin $channel $gate $name G
        return
    }
    lassign [terminal $name D0] first y
    set pitch [expr {[lindex [terminal $name S1] 0] - $first}]
    set last [expr {$first + $fingers * $pitch}]
    foreach kind {drain source} offset [list [expr {$width / 6.0}] [expr {-$width / 6.0}]] net [list $drain $source] {
        set level($kind) [expr {$y + $offset}]
        for {set stripe [expr {$kind eq "drain" ? 0 : 1}]} {$stripe <= $fingers} {incr stripe 2} {
            square via2 [expr {$first + $stripe * $pitch}] $level($kind) $rule(via)
        }
        row metal3 $level($kind) [expr {$first - $rule(via) / 2.0}] [expr {$last + $rule(via) / 2.0}] $rule(wire)
    }
    set gates {}
    for {set finger 0} {$finger < $fingers} {incr finger} {
        lassign [terminal $name G$finger] x gate_y
        square via2 $x $gate_y $rule(via)
        lappend gates $x
    }
    row metal3 $gate_y [expr {[lindex $gates 0] - $rule(via) / 2.0}] [expr {[lindex $gates end] + $rule(via) / 2.0}] $rule(wire)
    pin $channel $drain $first $level(drain)
    pin $channel $source [expr {$first + $pitch}] $level(source)
    pin $channel $gate [lindex $gates 0] $gate_y
}
