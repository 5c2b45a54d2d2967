# Gain-ratio resistors

namespace eval daysa::gain {
    # Divider plan. Rf + Rg of 300 kOhm draws 5.5 uA from the output at 1.65 V.
    variable plan {
        divider_ohm 300e3
        unit_w 1.0
        units_max 32
        unit_l_max 80.0
        end_dummies 1
    }

    # Count gains this close as equal, so that a tie in exact arithmetic stays a tie
    variable tie 1e-9
}

# Read one figure of the plan
proc daysa::gain::planned {key} {
    variable plan
    return [dict get $plan $key]
}

# Unit counts of Rf and Rg whose gain lies nearest 1/alpha
proc daysa::gain::counts {alpha} {
    variable tie
    set target [expr {1.0 / $alpha}]
    set best {}

    # Walk the pairs by total units, so that a tie keeps the fewer units
    for {set total 2} {$total <= [planned units_max]} {incr total} {
        for {set ground [expr {$total - 1}]} {$ground >= 1} {incr ground -1} {
            set feedback [expr {$total - $ground}]
            set miss [expr {abs(1.0 + double($feedback) / $ground - $target)}]
            if {$best eq {} || $miss < [lindex $best 0] - $tie} {
                set best [list $miss $feedback $ground]
            }
        }
    }
    return [lrange $best 1 2]
}

# Size the divider for a gain of 1/alpha
proc daysa::gain::size {alpha} {
    # Refuse a word that is not a number
    if {![string is double -strict $alpha]} {
        error "alpha '$alpha' is not a number"
    }

    # Refuse alpha outside 0 to 1, NaN included, which fails both comparisons
    if {!($alpha > 0.0 && $alpha < 1.0)} {
        error "alpha is $alpha, but the divider needs 0 < alpha < 1"
    }
    lassign [counts $alpha] feedback ground

    # Repeat the ratio until a unit is short enough to draw
    set width [planned unit_w]
    set longest [daysa::kit::unit_ohm rppd $width [planned unit_l_max]]
    set repeat 1
    while {[planned divider_ohm] / ($repeat * ($feedback + $ground)) > $longest
            && ($repeat + 1) * ($feedback + $ground) <= [planned units_max]} {
        incr repeat
    }
    set feedback [expr {$repeat * $feedback}]
    set ground [expr {$repeat * $ground}]

    # Draw equal units that share the divider total
    set share [expr {[planned divider_ohm] / ($feedback + $ground)}]
    set length [daysa::kit::snap [daysa::kit::unit_length rppd $width $share]]
    set unit [daysa::kit::unit_ohm rppd $width $length]

    # Collect the divider as drawn
    set rf [expr {$feedback * $unit}]
    set rg [expr {$ground * $unit}]
    return [dict create alpha $alpha rf_units $feedback rg_units $ground \
        unit_w $width unit_l $length unit_ohm $unit rf $rf rg $rg \
        gain [expr {1.0 + $rf / $rg}] dummies [expr {2 * [planned end_dummies]}] \
        unit_order [order $feedback $ground]]
}

# Order of the Rf and Rg units along the row, from the left, with the units of each spread evenly
# Unit k of a resistor of n units aims at (2k + 1) / 2n of the row, and the aims are taken in order.
# Equal aims go Rf first in the left half and Rg first in the right half, so the order reads the same
# from either end and both centroids lie at the middle, but for one pair of equal aims at the middle itself.
proc daysa::gain::order {feedback ground} {
    set aims {}
    foreach {kind count} [list Rf $feedback Rg $ground] {
        for {set unit 0} {$unit < $count} {incr unit} {
            lappend aims [list [expr {2 * $unit + 1}] $count $kind]
        }
    }
    return [lmap aim [lsort -command daysa::gain::earlier $aims] {lindex $aim 2}]
}

# Compare two aims of the unit order, each an odd number over twice its count
proc daysa::gain::earlier {first second} {
    lassign $first first_odd first_count first_kind
    lassign $second second_odd second_count second_kind
    set difference [expr {$first_odd * $second_count - $second_odd * $first_count}]
    if {$difference != 0 || $first_kind eq $second_kind} {
        return [expr {$difference < 0 ? -1 : ($difference > 0 ? 1 : 0)}]
    }
    set left [expr {$first_odd <= $first_count}]
    return [expr {($first_kind eq "Rf") == $left ? -1 : 1}]
}

# Rf + Rg at a resistor corner and temperature
proc daysa::gain::divider_ohm {design {corner typ} {temp 27}} {
    set units [expr {[dict get $design rf_units] + [dict get $design rg_units]}]
    set unit [daysa::kit::unit_ohm rppd [dict get $design unit_w] [dict get $design unit_l] $corner]
    return [expr {$units * $unit * [daysa::kit::unit_temp_scale rppd $temp]}]
}
