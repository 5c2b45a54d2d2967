# Network synthesis tests

source [file join [file dirname [file normalize [info script]]] setup.tcl]

set pi [expr {acos(-1.0)}]
set reference [daysa::target::load [file join $root targets reference.tcl]]
set design [daysa::network::size $reference]

# Closed forms against hand calculations
test closed-equal {R = R1 = 200 kOhm and C = 10 pF give -1 us and 112.5 kHz} -body {
    lassign [daysa::network::taus 200e3 200e3 10e-12 0.0] tz tp alpha
    list [format %.4f [expr {[daysa::network::gd_network 0.0 $tz $tp] * 1e6}]] \
        [format %.2f [expr {[daysa::network::cross_network $tz $tp] / 1e3}]] $alpha
} -result {-1.0000 112.54 0.5}

test closed-unequal {R = 100 kOhm, R1 = 300 kOhm, C = 10 pF give -0.25 us and 183.8 kHz} -body {
    lassign [daysa::network::taus 100e3 300e3 10e-12 0.0] tz tp alpha
    list [format %.4f [expr {[daysa::network::gd_network 0.0 $tz $tp] * 1e6}]] \
        [format %.1f [expr {[daysa::network::cross_network $tz $tp] / 1e3}]] $alpha
} -result {-0.2500 183.8 0.75}

test closed-stage-no-amplifier {the stage crossing without an amplifier is the network crossing} -body {
    lassign [daysa::network::taus 200e3 200e3 10e-12 0.0] tz tp
    expr {[relative [daysa::network::cross_stage $tz $tp 0.0] [daysa::network::cross_network $tz $tp]] < 1e-9}
} -result 1

test closed-stage-root {the crossing is where the stage's whole group delay is zero, negative below and positive above} -body {
    lassign [daysa::network::taus 200e3 200e3 10e-12 0.0] tz tp
    set ta 91e-9
    set omega [expr {2.0 * $pi * [daysa::network::cross_stage $tz $tp $ta]}]
    list [expr {abs([daysa::network::gd_stage $omega $tz $tp $ta]) < 1e-15}] \
        [expr {[daysa::network::gd_stage [expr {$omega * 0.99}] $tz $tp $ta] < 0}] \
        [expr {[daysa::network::gd_stage [expr {$omega * 1.01}] $tz $tp $ta] > 0}]
} -result {1 1 1}

test closed-stage-large-amplifier {with tau_amp a large share of the delay the root still zeroes the whole group delay} -body {
    set ta [daysa::network::tau_amp 0.2]
    lassign [daysa::network::taus 200e3 50e3 2.7e-12 0.15e-12] tz tp
    set omega [expr {2.0 * $pi * [daysa::network::cross_stage $tz $tp $ta]}]
    expr {abs([daysa::network::gd_stage $omega $tz $tp $ta]) < 1e-15}
} -result 1

test closed-stage-none {a stage without negative delay at DC has no crossing} -body {
    lassign [daysa::network::taus 200e3 200e3 10e-12 0.0] tz tp
    list [catch {daysa::network::cross_stage $tz $tp 1.1e-6} message] $message
} -result {1 {the stage has no negative group delay at DC}}

test closed-stage-just-negative {a stage just short of zero delay at DC still crosses, and one at exactly zero is refused} -body {
    lassign [daysa::network::taus 200e3 200e3 10e-12 0.0] tz tp
    set ta [expr {$tz - $tp}]
    list [expr {[daysa::network::cross_stage $tz $tp [expr {$ta * 0.999}]] > 0}] \
        [catch {daysa::network::cross_stage $tz $tp $ta}]
} -result {1 1}

test closed-amplifier-lowers {tau_amp of 91 ns moves the crossing from 112.5 kHz down to 94.5 kHz} -body {
    lassign [daysa::network::taus 200e3 200e3 10e-12 0.0] tz tp
    format %.1f [expr {[daysa::network::cross_stage $tz $tp [daysa::network::tau_amp 0.5]] / 1e3}]
} -result 94.5

# Synthesis of the reference target
test solve-reference {the reference solves to a gain near 2 and C near 11 pF} -body {
    list [format %.2f [dict get $design alpha]] [format %.1f [expr {[dict get $design c] * 1e12}]]
} -result {0.51 11.2}

test solve-meets-target {the solved stage meets the target delay and crossing before the trim is quantized} -body {
    set solution [daysa::network::solve -1e-6 85e3 200e3 0.15e-12]
    set r1 [dict get $solution r1]
    lassign [daysa::network::taus 200e3 $r1 [dict get $solution c] 0.15e-12] tz tp
    set ta [dict get $solution ta]
    list [expr {abs($tp - $tz + $ta + 1e-6) < 1e-12}] \
        [expr {[relative [daysa::network::cross_stage $tz $tp $ta] 85e3] < 1e-6}]
} -result {1 1}

test predicted-within-limit {the prediction at the typical code lies within 15% of the target} -body {
    set predicted [dict get $design predicted]
    list [expr {[relative [dict get $predicted gd_1k] -1e-6] < 0.15}] \
        [expr {[relative [dict get $predicted cross] 85e3] < 0.15}]
} -result {1 1}

# Trim codes of every corner pairing
foreach res {typ bcs wcs} {
    foreach cap {typ bcs wcs} {
        test trim-code-$res-$cap "the code at res $res and cap $cap lies from 1 to 14" -body {
            set code [dict get $design codes $res,$cap]
            expr {$code >= 1 && $code <= 14}
        } -result 1
    }
}

test trim-code-sense {fast passives need more C than typical, slow ones less} -body {
    set codes [dict get $design codes]
    list [expr {[dict get $codes bcs,bcs] > [dict get $codes typ,typ]}] \
        [expr {[dict get $codes wcs,wcs] < [dict get $codes typ,typ]}]
} -result {1 1}

test trim-range-guard {the array spans the needed range with 10% beyond each end} -body {
    set drawing [dict get $design drawing]
    set unit [daysa::kit::cmim_farad [dict get $drawing cap_side]]
    set trim [dict get $design trim]
    set low [expr {[dict get $drawing c0_units] * $unit}]
    set high [expr {([dict get $drawing c0_units] + 15) * $unit}]
    list [expr {$low <= [dict get $trim need_low] / 1.1}] [expr {$high >= [dict get $trim need_high] * 1.1}]
} -result {1 1}

# Refusals just past each limit
proc accepted {changed} {
    global design
    set failed [catch {daysa::network::accept [dict merge $design $changed]} message]
    if {$failed} {
        puts "refused: $message"
        return 0
    }
    return 1
}

# Design with one pairing's code set, keeping its crossing
proc with_code {pairing code} {
    global design
    set codes [dict get $design codes]
    dict set codes $pairing $code
    dict create codes $codes
}

test accept-code-ends {a code of 0 or 15 at any pairing is refused, and 1 and 14 are accepted} -body {
    list [accepted [with_code bcs,wcs 0]] [accepted [with_code bcs,wcs 1]] \
        [accepted [with_code wcs,bcs 14]] [accepted [with_code wcs,bcs 15]]
} -result {0 1 1 0}

test accept-code-end-message {a code at an end of the range is refused with its pairing and code} -body {
    set changed [dict merge $design [with_code typ,wcs 15]]
    catch {daysa::network::accept $changed} message
    string match "at R = 200 kOhm the trim code at the pairing typ,wcs is 15, on an end of the range" $message
} -result 1

# Prediction with the delay at 1 kHz or the crossing set to a share of the target
proc predicted_at {key share} {
    global design
    set target [dict get $design [expr {$key eq "gd_1k" ? "delay" : "cross"}]]
    set predicted [dict get $design predicted]
    dict set predicted $key [expr {$target * $share}]
    dict create predicted $predicted
}

test accept-miss-delay {a predicted delay 14.9% off the target either way is accepted, and 15.1% off is refused} -body {
    lmap share {0.849 0.851 1.149 1.151} {accepted [predicted_at gd_1k $share]}
} -result {0 1 1 0}

test accept-miss-cross {a predicted crossing 14.9% off the target either way is accepted, and 15.1% off is refused} -body {
    lmap share {0.849 0.851 1.149 1.151} {accepted [predicted_at cross $share]}
} -result {0 1 1 0}

test accept-miss-message {a missed delay is refused with the predicted figure and the miss} -body {
    catch {daysa::network::accept [dict merge $design [predicted_at gd_1k 1.151]]} message
    string match "at R = 200 kOhm the predicted delay -1.151 us misses the target by 15%" $message
} -result 1

test array-limit {a capacitor array of 30.00 pF is accepted, and 30.01 pF is refused with its figure} -body {
    set inside [catch {daysa::network::check_array 200e3 30.00e-12}]
    set past [catch {daysa::network::check_array 200e3 30.01e-12} message]
    puts "refused: $message"
    list $inside $past [string match "*needs 30.01 pF, above the 30.0 pF*" $message]
} -result {0 1 1}

# Trim step whose unit lands on a given side
proc step_for {side} {
    daysa::kit::cmim_farad [expr {$side - $daysa::kit::grid}]
}

test cmim-side-limits {a unit side of 2.00 and of 30.00 um is drawn, and 1.99 and 30.01 um are refused} -body {
    set results {}
    foreach side {1.99 2.00 30.00 30.01} {
        if {[catch {daysa::network::unit_side [step_for $side]} drawn]} {
            puts "side $side um: $drawn"
            lappend results refused
        } else {
            puts [format "side %s um: drawn at %.2f um" $side $drawn]
            lappend results [format %.2f $drawn]
        }
    }
    set results
} -result {refused 2.00 30.00 refused}

# Nearest pick, in both orders and on a tie
test nearest-order {the nearest value wins in either order} -body {
    list [daysa::network::nearest {-0.90 -1.04} -1.0] [daysa::network::nearest {-1.04 -0.90} -1.0]
} -result {1 0}

test nearest-tie {a tie takes the lower index} -body {
    daysa::network::nearest {-0.90 -1.10 -0.90} -1.0
} -result 0

# Worst on-resistance, in both orders
test return-switch-worst {the return switch is sized for the worst corner whichever it is} -body {
    set saved $daysa::kit::nmos_on
    set widths {}
    foreach table {{tt 1000.0 slow_cold 1000.0 fast_hot 1000.0 ss_hot 9000.0}
                   {tt 9000.0 slow_cold 1000.0 fast_hot 1000.0 ss_hot 1000.0}} {
        set daysa::kit::nmos_on $table
        lappend widths [dict get [daysa::network::draw_resistors 200e3 200e3] ret_w]
    }
    set daysa::kit::nmos_on $saved
    set widths
} -result {8.5 8.5}

# Interleaving
test interleave-counts {the order holds every unit of R and R1} -body {
    set order [daysa::network::interleave 6 9]
    list [llength [lsearch -all -exact $order R]] [llength [lsearch -all -exact $order R1]]
} -result {6 9}

test interleave-centroid {equal counts share one centroid} -body {
    set order [daysa::network::interleave 8 8]
    set sum_r 0
    set sum_r1 0
    foreach word $order index [lsearch -all $order *] {
        if {$word eq "R"} {
            incr sum_r $index
        } else {
            incr sum_r1 $index
        }
    }
    expr {$sum_r == $sum_r1}
} -result 1

cleanupTests
