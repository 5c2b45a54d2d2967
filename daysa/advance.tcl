# Time advance of the stage

namespace eval daysa::advance {
    # Sample step of the records, lag window and coarse grid in samples
    variable step 10e-9
    variable window 500
    variable coarse 10
    variable runs {tone pulse}
}

# Read the figures that the advance bench wrote beside its waveforms
proc daysa::advance::read_summary {path} {
    if {![file isfile $path]} {
        error "the advance bench wrote no $path"
    }
    set lines [daysa::sim::read_lines $path]

    set figures [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {![regexp {^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$} $line -> name value] || ![daysa::sim::finite $value]} {
            error "$path line $number cannot be read: '$line'"
        }
        dict set figures $name $value
    }
    foreach name {gd_1k_us tone_record_us pulse_record_us} {
        if {![dict exists $figures $name]} {
            error "$path holds no $name"
        }
    }
    return $figures
}

# Read IN and OUT of one run, written by wrdata on the uniform grid over the run's record
proc daysa::advance::read_wave {path record_us} {
    variable step
    if {![file isfile $path]} {
        error "the advance bench wrote no $path"
    }
    set lines [daysa::sim::read_lines $path]
    if {[string tolower [join [lindex $lines 0]]] ne "time v(in) v(out)"} {
        error "$path does not start with the header 'time v(in) v(out)'"
    }

    # Check every row and its place on the grid
    set in {}
    set out {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3 || ![daysa::sim::finite [lindex $fields 0]] ||
                ![daysa::sim::finite [lindex $fields 1]] || ![daysa::sim::finite [lindex $fields 2]]} {
            error "$path line $number cannot be read: '$line'"
        }
        lassign $fields time value_in value_out
        if {$number == 2} {
            set start $time
        }
        if {abs($time - $start - ($number - 2) * $step) > 0.01 * $step} {
            error "$path line $number lies off the [expr {$step * 1e9}] ns grid at $time s"
        }
        lappend in $value_in
        lappend out $value_out
    }
    set span_us [expr {([llength $in] - 1) * $step * 1e6}]
    if {[llength $in] < 2 || $span_us < $record_us - 0.5 * $step * 1e6} {
        error [format "%s is short: it spans %.3f us of the %.3f us record" $path \
            [expr {[llength $in] < 2 ? 0.0 : $span_us}] $record_us]
    }

    # Refuse a flat waveform, whose correlation is undefined
    foreach name {in out} {
        set values [set $name]
        set swing [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
        if {$swing < 1e-6} {
            error [format "%s: %s is flat, with a swing of %.3g V" $path [string toupper $name] $swing]
        }
    }
    return [list $in $out]
}

# Values less their mean
proc daysa::advance::centred {values} {
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    lmap value $values {expr {$value - $mean}}
}

# Running sums of values and of their squares, each starting from 0
proc daysa::advance::running_sums {values} {
    set sum 0.0
    set squares 0.0
    set sums [list $sum]
    set square_sums [list $squares]
    foreach value $values {
        set sum [expr {$sum + $value}]
        set squares [expr {$squares + $value * $value}]
        lappend sums $sum
        lappend square_sums $squares
    }
    list $sums $square_sums
}

# Normalised correlation at a lag in samples, OUT against IN shifted earlier by the lag
# Each overlapping segment has its own mean and energy removed, so that the ends of a
# record that holds no whole number of cycles do not pull the peak.
proc daysa::advance::correlation {state lag} {
    dict with state {}
    set count [llength $in]
    if {$lag >= 0} {
        set first_in $lag
        set first_out 0
    } else {
        set first_in 0
        set first_out [expr {-$lag}]
    }
    set length [expr {$count - abs($lag)}]
    set last_in [expr {$first_in + $length - 1}]
    set last_out [expr {$first_out + $length - 1}]

    set product 0.0
    foreach x [lrange $in $first_in $last_in] y [lrange $out $first_out $last_out] {
        set product [expr {$product + $x * $y}]
    }
    set sum_in [expr {[lindex $in_sums [expr {$last_in + 1}]] - [lindex $in_sums $first_in]}]
    set sum_out [expr {[lindex $out_sums [expr {$last_out + 1}]] - [lindex $out_sums $first_out]}]
    set energy_in [expr {[lindex $in_squares [expr {$last_in + 1}]] - [lindex $in_squares $first_in] - $sum_in * $sum_in / $length}]
    set energy_out [expr {[lindex $out_squares [expr {$last_out + 1}]] - [lindex $out_squares $first_out] - $sum_out * $sum_out / $length}]
    if {!($energy_in > 0.0 && $energy_out > 0.0)} {
        error "a segment at lag $lag holds no signal"
    }
    expr {($product - $sum_in * $sum_out / $length) / sqrt($energy_in * $energy_out)}
}

# Lag in seconds at which OUT best matches IN, positive where OUT leads
proc daysa::advance::lag {in out} {
    variable step
    variable window
    variable coarse

    if {[llength $in] != [llength $out]} {
        error "IN and OUT hold [llength $in] and [llength $out] samples"
    }
    if {[llength $in] <= 4 * $window} {
        error "a record of [llength $in] samples is too short for a lag window of $window samples"
    }
    set in [centred $in]
    set out [centred $out]
    lassign [running_sums $in] in_sums in_squares
    lassign [running_sums $out] out_sums out_squares
    set state [dict create in $in out $out in_sums $in_sums in_squares $in_squares \
        out_sums $out_sums out_squares $out_squares]
    set values [dict create]

    # Search the coarse grid
    set best {}
    for {set lag [expr {-$window}]} {$lag <= $window} {incr lag $coarse} {
        dict set values $lag [correlation $state $lag]
        if {$best eq {} || [dict get $values $lag] > [dict get $values $best]} {
            set best $lag
        }
    }

    # Search the fine grid around it, and climb on where the best lies at its end
    set low [expr {max(-$window, $best - $coarse)}]
    set high [expr {min($window, $best + $coarse)}]
    for {set lag $low} {$lag <= $high} {incr lag} {
        if {![dict exists $values $lag]} {
            dict set values $lag [correlation $state $lag]
        }
        if {[dict get $values $lag] > [dict get $values $best]} {
            set best $lag
        }
    }
    while {abs($best) < $window} {
        set moved 0
        foreach lag [list [expr {$best - 1}] [expr {$best + 1}]] {
            if {![dict exists $values $lag]} {
                dict set values $lag [correlation $state $lag]
            }
            if {[dict get $values $lag] > [dict get $values $best]} {
                set best $lag
                set moved 1
            }
        }
        if {!$moved} {
            break
        }
    }
    if {abs($best) >= $window} {
        error [format "the correlation peaks on the edge of the lag window, at %.2f us" [expr {$best * $step * 1e6}]]
    }

    # Fit a parabola through the peak and its neighbours
    set before [dict get $values [expr {$best - 1}]]
    set peak [dict get $values $best]
    set after [dict get $values [expr {$best + 1}]]
    set curvature [expr {$before - 2.0 * $peak + $after}]
    if {!($curvature < 0.0)} {
        error "the correlation has no peak at [expr {$best * $step * 1e6}] us"
    }
    expr {($best + 0.5 * ($before - $after) / $curvature) * $step}
}

# RMSE in percent between IN and OUT shifted later by the advance, equation 29
# OUT is read between samples linearly. Both segments of the overlap are taken less
# their own mean and scaled to unit peak, so that a pure shift gives 0.
proc daysa::advance::rmse {in out advance} {
    variable step
    set count [llength $in]
    set shift [expr {$advance / $step}]
    set first [expr {max(0, int(ceil($shift)))}]
    set last [expr {min($count - 1, int(floor($count - 1 + $shift)))}]
    if {$last - $first < 1} {
        error "an advance of [expr {$advance * 1e6}] us leaves no overlap"
    }

    # Shift OUT later over the overlap
    set whole [expr {int(floor($shift))}]
    set fraction [expr {$shift - $whole}]
    set shifted {}
    for {set index $first} {$index <= $last} {incr index} {
        set position [expr {$index - $whole}]
        set value [lindex $out $position]
        if {$fraction > 0.0} {
            set value [expr {$value - $fraction * ($value - [lindex $out [expr {$position - 1}]])}]
        }
        lappend shifted $value
    }

    # Scale both segments to unit peak about their means
    set scaled {}
    foreach values [list [lrange $in $first $last] $shifted] {
        set values [centred $values]
        set peak [tcl::mathfunc::max {*}[lmap value $values {expr {abs($value)}}]]
        if {!($peak > 0.0)} {
            error "a waveform is flat over the overlap"
        }
        lappend scaled [lmap value $values {expr {$value / $peak}}]
    }

    set sum 0.0
    foreach x [lindex $scaled 0] y [lindex $scaled 1] {
        set sum [expr {$sum + ($x - $y) ** 2}]
    }
    expr {100.0 * sqrt($sum / ($last - $first))}
}

# Figures of the advance bench's run folder
proc daysa::advance::measure {folder} {
    variable runs
    set summary [read_summary [file join $folder advance.txt]]
    set delay [expr {abs([dict get $summary gd_1k_us])}]
    if {$delay < 1e-3} {
        error "GD(1 kHz) of [dict get $summary gd_1k_us] us gives no delay to compare with"
    }
    set figures {}
    foreach run $runs {
        lassign [read_wave [file join $folder advance_$run.txt] [dict get $summary ${run}_record_us]] in out
        set advance [lag $in $out]
        set advance_us [expr {$advance * 1e6}]
        lappend figures ${run}_advance_us $advance_us \
            ${run}_error_pct [expr {100.0 * ($advance_us - $delay) / $delay}] \
            ${run}_rmse_pct [rmse $in $out $advance]
    }
    return $figures
}
