# Network synthesis and delay trim

namespace eval daysa::network {
    variable pi [expr {acos(-1.0)}]

    # Amplifier plan until the OTA is sized
    variable plan {
        gbw 3.5e6
        ota_input_cap 0.1e-12
        route_cap 0.02e-12
        gain_min 1.25
        gain_max 5.0
        c_min 2e-12
        c_max 16e-12
        mim_max 30e-12
        r_min 50e3
        r_max 500e3
        r_ref 200e3
        r_step 10e3
        r_step_fine 1e3
        alpha_steps 400
        r_unit 25e3
        r_width 1.0
        r_length_max 30.0
        units_min 2
        units_max 16
        switch_length 0.45
        trim_switch_width 1.0
        tie_width 1.0
        tie_length 0.45
        return_share 400.0
        tau_spread 0.2
        cap_spread 0.5
        guard 0.1
        bits 4
        miss_limit 0.15
    }

    # Figures of the sized OTA, while a size runs with them
    variable amplifier {}
}

# Read one figure of the plan
proc daysa::network::planned {key} {
    variable plan
    return [dict get $plan $key]
}

# One figure of the amplifier: the sized OTA's where known, else the plan's
proc daysa::network::amplifier {key} {
    variable amplifier
    if {[dict exists $amplifier $key]} {
        return [dict get $amplifier $key]
    }
    return [planned $key]
}

# Group delay of the network R, C across R, R1 to ground
proc daysa::network::gd_network {omega tz tp} {
    set wz [expr {$omega * $tz}]
    set wp [expr {$omega * $tp}]
    return [expr {$tp / (1.0 + $wp * $wp) - $tz / (1.0 + $wz * $wz)}]
}

# Group delay of the stage, amplifier as one closed-loop pole
proc daysa::network::gd_stage {omega tz tp ta} {
    set wa [expr {$omega * $ta}]
    return [expr {[gd_network $omega $tz $tp] + $ta / (1.0 + $wa * $wa)}]
}

# Crossing of the network alone, in Hz
proc daysa::network::cross_network {tz tp} {
    variable pi
    return [expr {1.0 / (2.0 * $pi * sqrt($tz * $tp))}]
}

# Crossing of the stage, where its full group delay is zero, in Hz.
# With x = omega^2 the three terms share one quadratic in x, whose positive root is single.
proc daysa::network::cross_stage {tz tp ta} {
    variable pi
    set c [expr {$tp - $tz + $ta}]
    if {$c >= 0} {
        error "the stage has no negative group delay at DC"
    }
    set b [expr {$tp * ($tz * $tz + $ta * $ta) - $tz * ($tp * $tp + $ta * $ta) + $ta * ($tp * $tp + $tz * $tz)}]
    set a [expr {$tp * $tz * $ta * ($ta * ($tz - $tp) + $tp * $tz)}]

    # Take the root in the form that does not cancel
    if {$a == 0} {
        if {$b <= 0} {
            error "the stage never crosses zero"
        }
        set x [expr {-$c / $b}]
    } else {
        set root [expr {sqrt($b * $b - 4.0 * $a * $c)}]
        if {$b >= 0} {
            set x [expr {2.0 * $c / (-$b - $root)}]
        } else {
            set x [expr {(-$b + $root) / (2.0 * $a)}]
        }
    }
    return [expr {sqrt($x) / (2.0 * $pi)}]
}

# Delay of the amplifier at closed-loop gain 1/alpha
proc daysa::network::tau_amp {alpha {gbw {}}} {
    variable pi
    if {$gbw eq {}} {
        set gbw [amplifier gbw]
    }
    return [expr {1.0 / (2.0 * $pi * $alpha * $gbw)}]
}

# Capacitor for a DC delay at a given alpha, with NGD parasitics
proc daysa::network::cap_for {delay alpha r cp ta} {
    return [expr {($ta - $delay + $alpha * $r * $cp) / ($r * (1.0 - $alpha))}]
}

# Time constants of a drawn network
proc daysa::network::taus {r r1 c cp} {
    set alpha [expr {$r1 / ($r + $r1)}]
    return [list [expr {$r * $c}] [expr {$alpha * $r * ($c + $cp)}] $alpha]
}

# Largest R1 that the layout draws, return switch included: every unit at its longest
proc daysa::network::r1_max {} {
    return [daysa::kit::unit_ohm rhigh [planned r_width] [expr {[planned units_max] * [planned r_length_max]}]]
}

# Lowest and highest gain at a given R; the largest R1 sets a floor of 1 + R/R1max
proc daysa::network::gain_range {r} {
    return [list [expr {max([planned gain_min], 1.0 + $r / [r1_max])}] [planned gain_max]]
}

# Whether a network at alpha is buildable: C within its limits
proc daysa::network::buildable {delay alpha r cp} {
    set c [cap_for $delay $alpha $r $cp [tau_amp $alpha]]
    return [expr {$c >= [planned c_min] && $c <= [planned c_max]}]
}

# Alpha where buildability flips between two points
proc daysa::network::edge {delay r cp from to from_ok} {
    for {set step 0} {$step < 50} {incr step} {
        set middle [expr {0.5 * ($from + $to)}]
        if {[buildable $delay $middle $r $cp] == $from_ok} {
            set from $middle
        } else {
            set to $middle
        }
    }
    return [expr {$from_ok ? $from : $to}]
}

# Stage crossing for a delay at a given alpha
proc daysa::network::cross_at {delay alpha r cp} {
    set ta [tau_amp $alpha]
    set c [cap_for $delay $alpha $r $cp $ta]
    lassign [taus $r [expr {$alpha * $r / (1.0 - $alpha)}] $c $cp] tz tp
    return [cross_stage $tz $tp $ta]
}

# Words for the limit that ends a buildable interval
proc daysa::network::limit_words {kind r} {
    switch -- $kind {
        gain_max {
            return [format "the highest gain, %.2f" [planned gain_max]]
        }
        gain_min {
            return [format "the lowest gain, %.2f" [planned gain_min]]
        }
        r1 {
            return [format "the largest R1 that %d rhigh units draw, %.0f kOhm, at gain %.2f" \
                [planned units_max] [expr {[r1_max] / 1e3}] [lindex [gain_range $r] 0]]
        }
        c_min {
            return [format "the smallest C, %.1f pF" [expr {[planned c_min] * 1e12}]]
        }
        c_max {
            return [format "the largest C, %.1f pF" [expr {[planned c_max] * 1e12}]]
        }
    }
    return {}
}

# Values of alpha on the scan from the highest gain to the lowest at R
proc daysa::network::alpha_scan {r} {
    lassign [gain_range $r] gain_low gain_high
    set first [expr {1.0 / $gain_high}]
    set last [expr {1.0 / $gain_low}]
    set steps [planned alpha_steps]
    set values {}
    for {set step 0} {$step <= $steps} {incr step} {
        lappend values [expr {$first + ($last - $first) * $step / $steps}]
    }
    return $values
}

# Scan the whole alpha range on a fixed count of points, and bisect every edge
# between buildable and not. Returns the buildable intervals, each a list of
# points {alpha crossing limit}, where limit names what ends the interval there.
proc daysa::network::survey {delay r cp} {
    set gain_low [lindex [gain_range $r] 0]
    set steps [planned alpha_steps]
    set middle_c [expr {0.5 * ([planned c_min] + [planned c_max])}]
    set intervals {}
    set points {}
    set previous {}
    set previous_ok 0
    set step 0
    foreach alpha [alpha_scan $r] {
        set ok [buildable $delay $alpha $r $cp]

        # Close or open an interval at a bisected edge
        if {$step > 0 && $ok != $previous_ok} {
            set edge [edge $delay $r $cp $previous $alpha $previous_ok]
            set c [cap_for $delay $edge $r $cp [tau_amp $edge]]
            set limit [expr {$c < $middle_c ? "c_min" : "c_max"}]
            lappend points [list $edge [cross_at $delay $edge $r $cp] $limit]
            if {!$ok} {
                lappend intervals $points
                set points {}
            }
        }

        # Keep a buildable point, naming the gain limits at the ends of the range
        if {$ok} {
            set limit {}
            if {$step == 0} {
                set limit gain_max
            } elseif {$step == $steps} {
                set limit [expr {$gain_low > [planned gain_min] ? "r1" : "gain_min"}]
            }
            lappend points [list $alpha [cross_at $delay $alpha $r $cp] $limit]
        }
        set previous $alpha
        set previous_ok $ok
        incr step
    }
    if {[llength $points]} {
        lappend intervals $points
    }
    return $intervals
}

# Every alpha at which the stage crosses at a frequency, over the surveyed intervals
proc daysa::network::roots {delay cross r cp intervals} {
    set found {}
    foreach points $intervals {
        set previous {}
        foreach point $points {
            lassign $point alpha frequency
            set above [expr {$frequency > $cross}]
            if {$previous ne {} && $above != $previous_above} {
                lappend found [bisect_cross $delay $cross $r $cp $previous $alpha $previous_above]
            }
            set previous $alpha
            set previous_above $above
        }
    }
    return $found
}

# Alpha where the stage crossing passes a frequency between two points
proc daysa::network::bisect_cross {delay cross r cp from to from_above} {
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {0.5 * ($from + $to)}]
        if {([cross_at $delay $middle $r $cp] > $cross) == $from_above} {
            set from $middle
        } else {
            set to $middle
        }
    }
    return [expr {0.5 * ($from + $to)}]
}

# Least and greatest crossing found, each as a point {alpha crossing limit}
proc daysa::network::reach_points {intervals} {
    set least {}
    set greatest {}
    foreach points $intervals {
        foreach point $points {
            if {$least eq {} || [lindex $point 1] < [lindex $least 1]} {
                set least $point
            }
            if {$greatest eq {} || [lindex $point 1] > [lindex $greatest 1]} {
                set greatest $point
            }
        }
    }
    return [list $least $greatest]
}

# Words for one end of the reach
proc daysa::network::reach_words {point r} {
    lassign $point alpha frequency limit
    set words [limit_words $limit $r]
    if {$words eq {}} {
        set words [format "where the crossing turns, at gain %.2f" [expr {1.0 / $alpha}]]
    }
    return [format "%.2f kHz (%s)" [expr {$frequency / 1e3}] $words]
}

# Refusal of a delay that no buildable C gives at this R, naming the C limit
proc daysa::network::unbuildable {delay r cp} {
    lassign [gain_range $r] gain_low gain_high
    set least {}
    set most {}
    foreach alpha [alpha_scan $r] {
        set c [cap_for $delay $alpha $r $cp [tau_amp $alpha]]
        set least [expr {$least eq {} ? $c : min($least, $c)}]
        set most [expr {$most eq {} ? $c : max($most, $c)}]
    }
    set limit [expr {$least > [planned c_max] ? "c_max" : "c_min"}]
    return -code error -errorcode [list DAYSA CAP $least $most] [format \
        "at R = %.0f kOhm a delay of %.4g us needs C from %.2f to %.2f pF at a gain from %.2f to %.2f, beyond %s" \
        [expr {$r / 1e3}] [expr {$delay * 1e6}] [expr {$least * 1e12}] [expr {$most * 1e12}] \
        $gain_low $gain_high [limit_words $limit $r]]
}

# Crossing reach of a delay at R, lowest and highest, in Hz
proc daysa::network::reach {delay r cp} {
    set intervals [survey $delay $r $cp]
    if {![llength $intervals]} {
        unbuildable $delay $r $cp
    }
    lassign [reach_points $intervals] least greatest
    return [list [lindex $least 1] [lindex $greatest 1]]
}

# Solve alpha and C for a stage delay and crossing at R. Where several networks
# cross at the target, the one with the lowest gain has the least amplifier delay.
proc daysa::network::solve {delay cross r cp} {
    set intervals [survey $delay $r $cp]
    if {![llength $intervals]} {
        unbuildable $delay $r $cp
    }
    set found [roots $delay $cross $r $cp $intervals]
    if {![llength $found]} {
        lassign [reach_points $intervals] least greatest
        return -code error -errorcode [list DAYSA REACH [lindex $least 1] [lindex $greatest 1]] [format \
            "at R = %.0f kOhm a crossing of %.2f kHz is out of reach: a delay of %.4g us reaches from %s to %s" \
            [expr {$r / 1e3}] [expr {$cross / 1e3}] [expr {$delay * 1e6}] \
            [reach_words $least $r] [reach_words $greatest $r]]
    }
    set alpha [tcl::mathfunc::max {*}$found]
    set ta [tau_amp $alpha]
    set c [cap_for $delay $alpha $r $cp $ta]
    return [dict create alpha $alpha c $c ta $ta r1 [expr {$alpha * $r / (1.0 - $alpha)}] roots $found]
}

# Order R and R1 units so that a gradient hits both alike
proc daysa::network::interleave {count_r count_r1} {
    set half_r [expr {$count_r / 2}]
    set half_r1 [expr {$count_r1 / 2}]
    set half {}
    set placed_r 0
    set placed_r1 0

    # Spread the half evenly
    for {set index 0} {$index < $half_r + $half_r1} {incr index} {
        set share_r [expr {$half_r ? double($placed_r) / $half_r : 1.0}]
        set share_r1 [expr {$half_r1 ? double($placed_r1) / $half_r1 : 1.0}]
        if {$share_r <= $share_r1 && $placed_r < $half_r} {
            lappend half R
            incr placed_r
        } else {
            lappend half R1
            incr placed_r1
        }
    }

    # Mirror it about the middle
    set middle {}
    if {$count_r % 2} {
        lappend middle R
    }
    if {$count_r1 % 2} {
        lappend middle R1
    }
    return [concat $half $middle [lreverse $half]]
}

# Units of a resistor chain, each short enough to keep its middle within
# reach of the tie rows of the layout (LU.b)
proc daysa::network::unit_count {ohm} {
    set total [daysa::kit::unit_length rhigh [planned r_width] $ohm]
    set count [expr {max(min(round($ohm / [planned r_unit]), [planned units_max]), \
        int(ceil($total / [planned r_length_max] - 1e-9)))}]
    if {$count > [planned units_max]} {
        error [format "%.0f kOhm needs %d rhigh units, above %d" [expr {$ohm / 1e3}] $count [planned units_max]]
    }
    return [expr {max([planned units_min], $count)}]
}

# Draw the resistors and the return switch
proc daysa::network::draw_resistors {r r1_total} {
    set width [planned r_width]
    set length [planned switch_length]

    # Size the return switch for the worst corner
    set worst 0.0
    foreach corner {tt slow_cold fast_hot ss_hot} {
        set worst [expr {max($worst, [daysa::kit::nmos_on_ohm 1.0 $length $corner])}]
    }
    set return_width [expr {ceil($worst * [planned return_share] / $r1_total / 0.5) * 0.5}]
    set return_width [expr {max(1.0, $return_width)}]
    set return_on [daysa::kit::nmos_on_ohm $return_width $length tt]

    # Split R and R1 into units
    set r_units [unit_count $r]
    set r1_units [unit_count $r1_total]
    set r_length [daysa::kit::snap [daysa::kit::unit_length rhigh $width [expr {$r / $r_units}]]]
    set r1_length [daysa::kit::snap [daysa::kit::unit_length rhigh $width \
        [expr {($r1_total - $return_on) / $r1_units}]]]

    return [dict create r_w $width r_units $r_units r_l $r_length \
        r1_units $r1_units r1_l $r1_length \
        r_order [interleave $r_units $r1_units] \
        ret_w $return_width ret_l $length return_on $return_on]
}

# Resistances of the drawn network at a resistor corner, 27 C
proc daysa::network::drawn_ohms {drawing {corner typ}} {
    set width [dict get $drawing r_w]
    set r [expr {[dict get $drawing r_units] * \
        [daysa::kit::unit_ohm rhigh $width [dict get $drawing r_l] $corner]}]
    set r1 [expr {[dict get $drawing r1_units] * \
        [daysa::kit::unit_ohm rhigh $width [dict get $drawing r1_l] $corner] + [dict get $drawing return_on]}]
    return [list $r $r1]
}

# NGD parasitics of the network cell alone
proc daysa::network::network_cap {drawing} {
    set width [dict get $drawing r_w]
    set resistors [expr {[dict get $drawing r_units] * [daysa::kit::rhigh_cap $width [dict get $drawing r_l]] + \
        [dict get $drawing r1_units] * [daysa::kit::rhigh_cap $width [dict get $drawing r1_l]]}]
    set switches 0.0
    if {[dict exists $drawing sw_w]} {
        foreach switch_width [dict get $drawing sw_w] {
            set switches [expr {$switches + $switch_width * $daysa::kit::switch_cap * 1e-15}]
        }
    }

    # Count a third of the distributed capacitance of the chains at NGD
    return [expr {$resistors / 3.0 + $switches + [planned route_cap]}]
}

# Capacitance needed at a corner pairing, as drawn typical capacitance
proc daysa::network::cap_needed {design res cap ta cp} {
    lassign [drawn_ohms [dict get $design drawing] $res] r r1
    set alpha [expr {$r1 / ($r + $r1)}]
    set actual [cap_for [dict get $design delay] $alpha $r $cp $ta]
    set scale [expr {[daysa::kit::cmim_farad 10.0 $cap] / [daysa::kit::cmim_farad 10.0 typ]}]
    return [expr {$actual / $scale}]
}

# Side of the square cap_cmim unit for a trim step, one grid above the nearest,
# refused outside the sides that the kit allows
proc daysa::network::unit_side {step} {
    set side [daysa::kit::snap [expr {[daysa::kit::cmim_side $step] + $daysa::kit::grid}]]
    set cmim $daysa::kit::cmim
    if {$side < [dict get $cmim side_min] || $side > [dict get $cmim side_max]} {
        error [format "a trim step of %.3f pF needs a cap_cmim side of %.2f um, outside %.1f to %.1f um" \
            [expr {$step * 1e12}] $side [dict get $cmim side_min] [dict get $cmim side_max]]
    }
    return $side
}

# Refuse a capacitor array above the capacitance that the area allows
proc daysa::network::check_array {r total} {
    if {$total > [planned mim_max]} {
        error [format "at R = %.0f kOhm the capacitor array needs %.2f pF, above the %.1f pF that the area allows" \
            [expr {$r / 1e3}] [expr {$total * 1e12}] [expr {[planned mim_max] * 1e12}]]
    }
}

# Plan the capacitor array and its trim groups
proc daysa::network::plan_trim {design} {
    set ta [dict get $design ta]
    set cp [dict get $design cp]
    set spread [planned tau_spread]
    set cap_spread [planned cap_spread]
    set guard [planned guard]

    # Find the least and most capacitance over every corner pairing, with tau_amp
    # and the parasitics at the end that widens the range
    set least {}
    set most {}
    foreach res {typ bcs wcs} {
        foreach cap {typ bcs wcs} {
            set low_need [cap_needed $design $res $cap [expr {$ta * (1.0 - $spread)}] [expr {$cp * (1.0 - $cap_spread)}]]
            set high_need [cap_needed $design $res $cap [expr {$ta * (1.0 + $spread)}] [expr {$cp * (1.0 + $cap_spread)}]]
            if {$least eq {} || $low_need < $least} {
                set least $low_need
            }
            if {$most eq {} || $high_need > $most} {
                set most $high_need
            }
        }
    }
    set low [expr {$least / (1.0 + $guard)}]
    set high [expr {$most * (1.0 + $guard)}]

    # Size one unit as the least significant step, with C0 a whole number of units
    # at or below the low end and the top of the range at or above the high end
    set steps [expr {(1 << [planned bits]) - 1}]
    set fixed [expr {int(floor($steps * $low / ($high - $low)))}]
    set side [unit_side [expr {$high / ($fixed + $steps)}]]

    set groups {}
    set switch_widths {}
    for {set bit 0} {$bit < [planned bits]} {incr bit} {
        lappend groups [expr {1 << $bit}]
        lappend switch_widths [expr {(1 << $bit) * [planned trim_switch_width]}]
    }
    return [dict create cap_side $side c0_units $fixed groups $groups sw_w $switch_widths \
        sw_l [planned switch_length] tie_w [planned tie_width] tie_l [planned tie_length] \
        need_low $least need_high $most range_low $low range_high $high]
}

# Time constants of the drawn stage at a code, a resistor and capacitor corner, and a temperature
proc daysa::network::stage_taus {design code res cap temp} {
    set drawing [dict get $design drawing]
    lassign [drawn_ohms $drawing $res] r r1
    set scale [daysa::kit::unit_temp_scale rhigh $temp]
    set units [expr {[dict get $drawing c0_units] + $code}]
    set c [expr {$units * [daysa::kit::cmim_farad [dict get $drawing cap_side] $cap]}]
    return [concat [taus [expr {$r * $scale}] [expr {$r1 * $scale}] $c [dict get $design cp]] $c]
}

# Stage figures at a code; the crossing is empty where the stage has no negative delay at DC
proc daysa::network::figures {design code {res typ} {cap typ} {temp 27.0} {ta {}}} {
    variable pi
    if {$ta eq {}} {
        set ta [dict get $design ta]
    }
    lassign [stage_taus $design $code $res $cap $temp] tz tp alpha c
    if {[catch {cross_stage $tz $tp $ta} cross]} {
        set cross {}
    }
    return [dict create \
        gd_1k [gd_stage [expr {2.0 * $pi * 1e3}] $tz $tp $ta] \
        gd_10k [gd_stage [expr {2.0 * $pi * 1e4}] $tz $tp $ta] \
        gd_dc [expr {$tp - $tz + $ta}] \
        cross $cross alpha $alpha c $c tz $tz tp $tp]
}

# Index of the value nearest a target, the lower index on a tie
proc daysa::network::nearest {values target} {
    set best {}
    set best_error {}
    set index 0
    foreach value $values {
        set error [expr {abs($value - $target)}]
        if {$best eq {} || $error < $best_error} {
            set best $index
            set best_error $error
        }
        incr index
    }
    return $best
}

# Code that the trim search finds at 27 C: nearest the target at 1 kHz, lower on a tie.
# The search reads the delay at 1 kHz alone, so a code it passes over needs no crossing.
proc daysa::network::trim_code {design {res typ} {cap typ} {ta {}}} {
    variable pi
    if {$ta eq {}} {
        set ta [dict get $design ta]
    }
    set delays {}
    for {set code 0} {$code < (1 << [planned bits])} {incr code} {
        lassign [stage_taus $design $code $res $cap 27.0] tz tp
        lappend delays [gd_stage [expr {2.0 * $pi * 1e3}] $tz $tp $ta]
    }
    return [nearest $delays [dict get $design delay]]
}

# Network of the network cell alone at a code, for the phase-derivative check
proc daysa::network::alone {design code {omega {}}} {
    variable pi
    set drawing [dict get $design drawing]
    lassign [drawn_ohms $drawing typ] r r1
    set c [expr {([dict get $drawing c0_units] + $code) * [daysa::kit::cmim_farad [dict get $drawing cap_side]]}]
    lassign [taus $r $r1 $c [network_cap $drawing]] tz tp
    if {$omega eq {}} {
        set omega [expr {2.0 * $pi * 1e3}]
    }
    return [gd_network $omega $tz $tp]
}

# Size the network for a target at a given R
proc daysa::network::size_at {target r} {
    set delay [expr {[dict get $target delay_us] * 1e-6}]
    set cross [expr {[dict get $target cross_khz] * 1e3}]
    if {$delay >= 0} {
        error "the delay must be negative"
    }

    # Solve with a first estimate of the parasitics, then with those of the drawing
    set cp [expr {[amplifier ota_input_cap] + [planned route_cap]}]
    for {set pass 0} {$pass < 3} {incr pass} {
        set solution [solve $delay $cross $r $cp]
        set drawing [draw_resistors $r [dict get $solution r1]]
        set cp [expr {[network_cap $drawing] + [amplifier ota_input_cap]}]
    }
    set design [dict merge $solution [dict create delay $delay cross $cross r $r cp $cp drawing $drawing]]

    # Plan the trim and complete the drawing
    set trim [plan_trim $design]
    dict set design trim $trim
    foreach key {cap_side c0_units groups sw_w sw_l tie_w tie_l} {
        dict set design drawing $key [dict get $trim $key]
    }
    dict set design cp [expr {[network_cap [dict get $design drawing]] + [amplifier ota_input_cap]}]
    set total [expr {([dict get $trim c0_units] + (1 << [planned bits]) - 1) * \
        [daysa::kit::cmim_farad [dict get $trim cap_side]]}]
    check_array $r $total

    # Predict the code of every corner pairing at 27 C, the crossing at that code, and the stage at the typical code
    set codes {}
    set crossings {}
    foreach res {typ bcs wcs} {
        foreach cap {typ bcs wcs} {
            set ta [pairing_tau $design $res $cap]
            set code [trim_code $design $res $cap $ta]
            dict set codes $res,$cap $code
            dict set crossings $res,$cap [dict get [figures $design $code $res $cap 27.0 $ta] cross]
        }
    }
    dict set design codes $codes
    dict set design crossings $crossings
    set code [dict get $codes typ,typ]
    dict set design code $code
    dict set design predicted [figures $design $code typ typ 27.0 [pairing_tau $design typ typ]]

    # Trim each corner of the specification at 27 C and measure it at its own temperature,
    # and at the typical code for the untrimmed figures
    foreach corner {tt slow_cold fast_hot} {
        set res [daysa::sim::corner $corner res]
        set cap [daysa::sim::corner $corner cap]
        set temp [daysa::sim::corner $corner temp]
        set ta [sized_tau $design corner_tau $corner]
        set found [dict get $codes $res,$cap]
        dict set design corners $corner [dict create code $found \
            trim [figures $design $found $res $cap 27.0 [pairing_tau $design $res $cap]] \
            trimmed [figures $design $found $res $cap $temp $ta] \
            untrimmed [figures $design $code $res $cap $temp $ta]]
    }
    return $design
}

# Amplifier delay of the sized OTA where known, else the design's own: trim_tau at 27 C
# for a resistor corner, because the bias resistor sets the GBW, or corner_tau at a corner's temperature
proc daysa::network::sized_tau {design kind key} {
    variable amplifier
    if {[dict exists $amplifier $kind $key]} {
        return [dict get $amplifier $kind $key]
    }
    return [dict get $design ta]
}

# Amplifier delay at 27 C for a corner pairing: the resistor corner's, because the bias
# resistor sets the GBW, scaled to CC at the pairing's own capacitor corner
proc daysa::network::pairing_tau {design res cap} {
    variable amplifier
    set ta [sized_tau $design trim_tau $res]
    if {[dict exists $amplifier cc $cap] && [dict exists $amplifier trim_cap $res]} {
        set assumed [dict get $amplifier trim_cap $res]
        set ta [expr {$ta * [dict get $amplifier cc $cap] / [dict get $amplifier cc $assumed]}]
    }
    return $ta
}

# Check a sized design against its target
proc daysa::network::accept {design} {
    set predicted [dict get $design predicted]
    set limit [planned miss_limit]
    set top [expr {(1 << [planned bits]) - 1}]
    set where [format "at R = %.0f kOhm" [expr {[dict get $design r] / 1e3}]]
    dict for {pairing code} [dict get $design codes] {
        if {$code < 1 || $code >= $top} {
            error "$where the trim code at the pairing $pairing is $code, on an end of the range"
        }
        if {[dict get $design crossings $pairing] eq {}} {
            error "$where the stage has no negative group delay at DC at the pairing $pairing and its code $code"
        }
    }
    set delay_miss [expr {[dict get $predicted gd_1k] / [dict get $design delay] - 1.0}]
    if {abs($delay_miss) > $limit} {
        error [format "%s the predicted delay %.3f us misses the target by %.0f%%" \
            $where [expr {[dict get $predicted gd_1k] * 1e6}] [expr {$delay_miss * 100}]]
    }
    set cross_miss [expr {[dict get $predicted cross] / [dict get $design cross] - 1.0}]
    if {abs($cross_miss) > $limit} {
        error [format "%s the predicted crossing %.1f kHz misses the target by %.0f%%" \
            $where [expr {[dict get $predicted cross] / 1e3}] [expr {$cross_miss * 100}]]
    }
    return $design
}

# Values of R on a grid of the given step, in Ohm
proc daysa::network::r_grid {step} {
    set grid {}
    set kohm_step [expr {round($step / 1e3)}]
    for {set kohm [expr {round([planned r_min] / 1e3)}]} {$kohm <= round([planned r_max] / 1e3)} {incr kohm $kohm_step} {
        lappend grid [expr {$kohm * 1e3}]
    }
    return $grid
}

# R on a grid nearest the reference value at which a fit test passes, the lower R
# on a tie; empty where none passes. The test is a command prefix that takes R in Ohm.
proc daysa::network::choose_r {fit step} {
    set order {}
    foreach r [r_grid $step] {
        lappend order [list [expr {abs(round(($r - [planned r_ref]) / 1e3))}] $r]
    }
    foreach entry [lsort -integer -index 0 $order] {
        set r [lindex $entry 1]
        if {[{*}$fit $r]} {
            return $r
        }
    }
    return {}
}

# R and its grid step at which a fit test passes, on the fine grid only where no value
# of the coarse one passes. Near the end of what a delay reaches a target may fit over
# only a few kOhm.
proc daysa::network::pick_r {fit} {
    foreach step [list [planned r_step] [planned r_step_fine]] {
        set r [choose_r $fit $step]
        if {$r ne {}} {
            return [list $r $step]
        }
    }
    return {}
}

# Whether a target sizes at R, every limit and trim code included
proc daysa::network::fits {target r} {
    return [expr {![catch {accept [size_at $target $r]}]}]
}

# Grid step and values of R at which a target sizes, in kOhm, on the fine grid
# only where none of the coarse one fits
proc daysa::network::fitting {target} {
    foreach step [list [planned r_step] [planned r_step_fine]] {
        set found {}
        foreach r [r_grid $step] {
            if {[fits $target $r]} {
                lappend found [expr {round($r / 1e3)}]
            }
        }
        if {[llength $found]} {
            return [list $step $found]
        }
    }
    return {}
}

# Words for a list of grid values, with runs of neighbours joined
proc daysa::network::run_words {values step} {
    set kohm_step [expr {round($step / 1e3)}]
    set words {}
    set first {}
    foreach value $values next [lrange $values 1 end] {
        if {$first eq {}} {
            set first $value
        }
        if {$next eq {} || $next != $value + $kohm_step} {
            lappend words [expr {$first == $value ? $value : "$first to $value"}]
            set first {}
        }
    }
    return [join $words ", "]
}

# Refusal of a target that fits at no R, with what stops it at the nearer end of the R
# range, unless that was said already. An end where the crossing is out of reach is
# nearer than one where the delay needs more or less C than allowed, and among those
# the reach nearest the target is taken.
proc daysa::network::nowhere {target {said {}}} {
    set cross [expr {[dict get $target cross_khz] * 1e3}]
    set best {}
    foreach r [list [planned r_min] [planned r_max]] {
        catch {accept [size_at $target $r]} message options
        set code [dict get $options -errorcode]
        if {[lrange $code 0 1] eq {DAYSA REACH}} {
            lassign [lrange $code 2 3] low high
            set distance [expr {max(0.0, log($low / $cross), log($cross / $high))}]
        } elseif {[lrange $code 0 1] eq {DAYSA CAP}} {
            lassign [lrange $code 2 3] least most
            set distance [expr {1e3 + max(0.0, log($least / [planned c_max]), log([planned c_min] / $most))}]
        } else {
            set distance 2e3
        }
        if {$best eq {} || $distance < [lindex $best 0]} {
            set best [list $distance $message $r]
        }
    }
    lassign $best distance message r
    set end [format "%.0f kOhm" [expr {$r / 1e3}]]
    set words [format "the target fits at no R from %.0f to %.0f kOhm on a %.0f kOhm grid" \
        [expr {[planned r_min] / 1e3}] [expr {[planned r_max] / 1e3}] [expr {[planned r_step_fine] / 1e3}]]
    if {$message eq $said} {
        return "$words, and the given $end is the end of that range that comes nearer a fit"
    }
    regsub "^at R = $end " $message {} message
    return "$words; of its two ends $end comes nearer a fit, and there $message"
}

# Run a command with the figures of a sized OTA, or with the plan's where none is given
proc daysa::network::with_amplifier {sized args} {
    variable amplifier
    set previous $amplifier
    set amplifier $sized
    try {
        return [uplevel 1 $args]
    } finally {
        set amplifier $previous
    }
}

# Size a target with the figures of a sized OTA, or with the plan's where none is given
proc daysa::network::size {target {sized {}}} {
    return [with_amplifier $sized daysa::network::size_with $target]
}

# Size a target: at its own R where given, else at the R that DAYSA chooses
proc daysa::network::size_with {target} {
    if {[dict exists $target r_kohm]} {
        set r [expr {[dict get $target r_kohm] * 1e3}]
        if {![catch {accept [size_at $target $r]} design]} {
            dict set design r_rule given
            return $design
        }
        set fitting [fitting $target]
        if {![llength $fitting]} {
            error "$design; [nowhere $target $design]" {} {DAYSA NOFIT}
        }
        lassign $fitting step values
        set nearest [lindex $values [nearest $values [dict get $target r_kohm]]]
        error "$design; the target fits with r_kohm [run_words $values $step], so write r_kohm $nearest or leave r_kohm out"
    }
    set picked [pick_r [list daysa::network::fits $target]]
    if {![llength $picked]} {
        error [nowhere $target] {} {DAYSA NOFIT}
    }
    lassign $picked r step
    set design [accept [size_at $target $r]]
    dict set design r_rule chosen
    dict set design r_step $step
    return $design
}
