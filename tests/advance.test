# Time advance on synthetic waveforms and on the stage at tt

source [file join [file dirname [file normalize [info script]]] setup.tcl]
source [file join $root daysa advance.tcl]

set runs [file join $scratch advance]
file delete -force $runs
file mkdir $runs

# Read the stimulus of the advance bench, so that the synthetic waves follow it
proc bench_stimulus {} {
    global root
    set channel [open [file join $root benches advance.sp] r]
    set text [read $channel]
    close $channel
    set stimulus [dict create]
    foreach {-> name values} [regexp -all -inline -line {^\s*compose\s+(tone_freqs|tone_phases)\s+values\s+(.*)$} $text] {
        dict set stimulus $name $values
    }
    foreach {-> name value suffix} [regexp -all -inline {\m(tone_amp|tone_record|tone_settle|pulse_height|pulse_sigma|pulse_hold|pulse_sigmas)=([0-9.]+)([mu]?)\M} $text] {
        dict set stimulus $name [expr {$value * [dict get {{} 1.0 m 1e-3 u 1e-6} $suffix]}]
    }
    foreach name {tone_freqs tone_phases tone_amp tone_record tone_settle pulse_height pulse_sigma pulse_hold pulse_sigmas} {
        if {![dict exists $stimulus $name]} {
            error "benches/advance.sp sets no $name"
        }
    }

    # Centre the pulse and end its record pulse_sigmas after the hold, and again after that
    set hold [dict get $stimulus pulse_hold]
    set span [expr {[dict get $stimulus pulse_sigmas] * [dict get $stimulus pulse_sigma]}]
    dict set stimulus pulse_centre [expr {$hold + $span}]
    dict set stimulus pulse_record [expr {$hold + 2.0 * $span - [dict get $stimulus tone_settle]}]
    return $stimulus
}
set stimulus [bench_stimulus]
set step $daysa::advance::step
set half 1.65

# Tone wave of the bench at a time in seconds
proc tone {time} {
    global stimulus half
    set value $half
    foreach frequency [dict get $stimulus tone_freqs] phase [dict get $stimulus tone_phases] {
        set value [expr {$value + [dict get $stimulus tone_amp] * sin(2.0 * acos(-1) * $frequency * $time + $phase)}]
    }
    return $value
}

# Pulse wave of the bench at a time in seconds
proc pulse {time} {
    global stimulus half
    expr {$half + [dict get $stimulus pulse_height] *
        exp(-0.5 * (($time - [dict get $stimulus pulse_centre]) / [dict get $stimulus pulse_sigma]) ** 2)}
}

# Times of a record from the end of the settling time
proc record_times {run} {
    global stimulus step
    set start [dict get $stimulus tone_settle]
    set count [expr {int(round([dict get $stimulus ${run}_record] / $step)) + 1}]
    set times {}
    for {set index 0} {$index < $count} {incr index} {
        lappend times [expr {$start + $index * $step}]
    }
    return $times
}

# IN and OUT of a run whose OUT is IN advanced by a lag in seconds
proc shifted {run lag} {
    set in {}
    set out {}
    foreach time [record_times $run] {
        lappend in [$run $time]
        lappend out [$run [expr {$time + $lag}]]
    }
    list $in $out
}

# Write a waveform file as wrdata does
proc write_wave {path in out {lines {}}} {
    global stimulus step
    set channel [open $path w]
    puts $channel " time              v(in)             v(out)           "
    set start [dict get $stimulus tone_settle]
    set index 0
    foreach value_in $in value_out $out {
        puts $channel [format " %.10e  %.10e  %.10e " [expr {$start + $index * $step}] $value_in $value_out]
        incr index
    }
    foreach line $lines {
        puts $channel $line
    }
    close $channel
}

# Write a run folder of the advance bench from two pairs of waves and GD(1 kHz)
proc write_folder {name tone pulse {gd_us -1.0}} {
    global runs stimulus
    set folder [file join $runs $name]
    file mkdir $folder
    set channel [open [file join $folder advance.txt] w]
    puts $channel "gd_1k_us = $gd_us"
    puts $channel "tone_record_us = [expr {[dict get $stimulus tone_record] * 1e6}]"
    puts $channel "pulse_record_us = [expr {[dict get $stimulus pulse_record] * 1e6}]"
    close $channel
    write_wave [file join $folder advance_tone.txt] {*}$tone
    write_wave [file join $folder advance_pulse.txt] {*}$pulse
    return $folder
}

# Lag found between two waves in us, printed against the expected one
proc found {name in out expected} {
    set lag [expr {[daysa::advance::lag $in $out] * 1e6}]
    puts [format "%s: lag %.5f us (expected %.5f)" $name $lag $expected]
    return $lag
}

# Waves shifted once and kept for the cases that share them
proc tone_pair {lag} {
    once tone_$lag [list shifted tone $lag]
}
proc pulse_pair {lag} {
    once pulse_$lag [list shifted pulse $lag]
}

test advance-tone-shift {the tones advanced by 1.000 us give 1.000 us within 0.5% on the command line} -body {
    set folder [write_folder shift [tone_pair 1e-6] [pulse_pair 1e-6]]
    lassign [daysa_run advance $folder] code output
    puts "shift: $output"
    set figures [daysa::sim::figures $output]
    list $code [expr {abs([dict get $figures tone_advance_us] - 1.0) < 0.005}] \
        [expr {abs([dict get $figures pulse_advance_us] - 1.0) < 0.005}] \
        [expr {abs([dict get $figures tone_error_pct]) < 0.5}] [expr {abs([dict get $figures pulse_error_pct]) < 0.5}]
} -result {0 1 1 1 1}

test advance-signoff-dir {daysa advance reads the sign-off run folder from SIGNOFF_DIR, and without either prints its usage} -body {
    global env
    set folder [write_folder signoff_dir [tone_pair 1e-6] [pulse_pair 1e-6]]
    set env(SIGNOFF_DIR) $folder
    lassign [daysa_run advance] code output
    unset env(SIGNOFF_DIR)
    lassign [daysa_run advance] usage_code usage
    puts "signoff_dir: $output"
    puts "signoff_dir, without a folder: $usage"
    list $code [dict exists [daysa::sim::figures $output] pulse_rmse_pct] $usage_code [string match "usage:*advance*" $usage]
} -result {0 1 2 1}

test advance-exchanged {IN and OUT exchanged give -1.000 us, and an error near -200%} -body {
    lassign [tone_pair 1e-6] in out
    lassign [pulse_pair 1e-6] pulse_in pulse_out
    set folder [write_folder exchanged [list $out $in] [list $pulse_out $pulse_in]]
    lassign [daysa_run advance $folder] code output
    puts "exchanged: $output"
    set figures [daysa::sim::figures $output]
    list $code [expr {abs([dict get $figures tone_advance_us] + 1.0) < 0.005}] \
        [expr {abs([dict get $figures tone_error_pct] + 200.0) < 0.5}]
} -result {0 1 1}

test advance-gd-sense {the error is taken against |GD(1 kHz)|: an advance of 1 us against -0.8 us reads +25%} -body {
    lassign [daysa_run advance [write_folder gd_sense [tone_pair 1e-6] [pulse_pair 1e-6] -0.8]] code output
    puts "gd_sense: $output"
    list $code [expr {abs([dict get [daysa::sim::figures $output] tone_error_pct] - 25.0) < 0.5}]
} -result {0 1}

# Noise smoothed over 0.3 us, with its correlation about 0.3 us wide, fixed by its seed
proc smooth_noise {count seed} {
    expr {srand($seed)}
    set raw {}
    for {set index 0} {$index < $count + 30} {incr index} {
        lappend raw [expr {rand() - 0.5}]
    }
    set noise {}
    set sum [tcl::mathop::+ {*}[lrange $raw 0 29]]
    for {set index 0} {$index < $count} {incr index} {
        lappend noise [expr {0.02 * $sum}]
        set sum [expr {$sum - [lindex $raw $index] + [lindex $raw [expr {$index + 30}]]}]
    }
    return $noise
}

# The tones with noise, and OUT that holds them advanced by 1 us and an echo of the noise at another lag
# The echo gives the correlation a second, lower peak at that lag.
proc echoed {echo_us} {
    global step
    lassign [tone_pair 1e-6] in out
    set count [llength $in]
    set noise [smooth_noise [expr {$count + 2000}] 7]
    set main [expr {1000 + int(round(1e-6 / $step))}]
    set echo [expr {1000 + int(round($echo_us * 1e-6 / $step))}]
    set wave_in {}
    set wave_out {}
    for {set index 0} {$index < $count} {incr index} {
        lappend wave_in [expr {[lindex $in $index] + [lindex $noise [expr {1000 + $index}]]}]
        lappend wave_out [expr {[lindex $out $index] + [lindex $noise [expr {$main + $index}]] +
            0.7 * [lindex $noise [expr {$echo + $index}]]}]
    }
    list $wave_in $wave_out
}

# Lag found, and whether the echo's lag is a lower peak of the correlation than the true one
proc echo_case {name echo_us} {
    global step
    lassign [echoed $echo_us] in out
    set lag [found $name $in $out 1.0]
    set in [daysa::advance::centred $in]
    set out [daysa::advance::centred $out]
    lassign [daysa::advance::running_sums $in] in_sums in_squares
    lassign [daysa::advance::running_sums $out] out_sums out_squares
    set state [dict create in $in out $out in_sums $in_sums in_squares $in_squares out_sums $out_sums out_squares $out_squares]
    set echo [expr {int(round($echo_us * 1e-6 / $step))}]
    set values {}
    foreach offset {-10 0 10} {
        lappend values [daysa::advance::correlation $state [expr {$echo + $offset}]]
    }
    set true [daysa::advance::correlation $state [expr {int(round(1e-6 / $step))}]]
    puts [format "%s: correlation %.4f at the true lag, %.4f at the echo, %.4f and %.4f 0.1 us either side" \
        $name $true [lindex $values 1] [lindex $values 0] [lindex $values 2]]
    set second [expr {[lindex $values 1] > [lindex $values 0] && [lindex $values 1] > [lindex $values 2] && [lindex $values 1] < $true}]
    list [expr {abs($lag - 1.0) < 0.005}] $second
}

test advance-echo-before {a second, lower peak at -3 us, before the true one, is not chosen} -body {
    echo_case echo_before -3.0
} -result {1 1}

test advance-echo-after {a second, lower peak at +3.5 us, after the true one, is not chosen} -body {
    echo_case echo_after 3.5
} -result {1 1}

test advance-between-samples {a shift of 1.004 us, between samples, is found within 1 ns by the parabola} -body {
    lassign [tone_pair 1.004e-6] in out
    expr {abs([found between_samples $in $out 1.004] - 1.004) < 0.001}
} -result 1

test advance-window-inside {a shift of 4.9 us is found} -body {
    lassign [tone_pair 4.9e-6] in out
    expr {abs([found window_inside $in $out 4.9] - 4.9) < 0.0245}
} -result 1

test advance-window-outside {a shift of 5.1 us is refused as a peak on the edge of the window} -body {
    lassign [tone_pair 5.1e-6] in out
    set failed [catch {daysa::advance::lag $in $out} message]
    puts "window_outside: $message"
    list $failed [string match "*edge of the lag window*" $message]
} -result {1 1}

test advance-window-outside-late {a shift of -5.1 us is refused the same way} -body {
    lassign [tone_pair -5.1e-6] in out
    set failed [catch {daysa::advance::lag $in $out} message]
    puts "window_outside_late: $message"
    list $failed [string match "*edge of the lag window*" $message]
} -result {1 1}

test advance-pulse-shift {the pulse advanced by 1.000 us gives 1.000 us within 0.5%} -body {
    lassign [pulse_pair 1e-6] in out
    expr {abs([found pulse_shift $in $out 1.0] - 1.0) < 0.005}
} -result 1

# RMSE of equation 29
test advance-rmse-self {the tones against themselves advanced by 1 us have an RMSE of 0 after the shift} -body {
    lassign [tone_pair 1e-6] in out
    set rmse [daysa::advance::rmse $in $out 1e-6]
    puts "rmse_self: $rmse %"
    expr {$rmse < 1e-6}
} -result 1

# An added sine of 1 mV at 50 kHz, zero at OUT's peak, leaves the peak and mean of the
# overlap alone, so the RMSE is 1 mV / sqrt(2) over the peak of IN's overlap less its mean
test advance-rmse-hand {an added error gives the RMSE worked by hand} -body {
    global step
    lassign [tone_pair 1e-6] in out
    set shift [expr {int(round(1e-6 / $step))}]
    set centred [daysa::advance::centred [lrange $in $shift end]]
    set peak_index 0
    set peak 0.0
    set index 0
    foreach value $centred {
        if {abs($value) > $peak} {
            set peak [expr {abs($value)}]
            set peak_index $index
        }
        incr index
    }
    set index 0
    set erred {}
    foreach value $out {
        lappend erred [expr {$value + 1e-3 * sin(2.0 * acos(-1) * 50e3 * ($index - $peak_index) * $step)}]
        incr index
    }
    set rmse [daysa::advance::rmse $in $erred 1e-6]
    set hand [expr {100.0 * 1e-3 / sqrt(2.0) / $peak}]
    puts [format "rmse_hand: %.5f %% (by hand %.5f %%, peak of IN's overlap %.5f V)" $rmse $hand $peak]
    expr {abs($rmse / $hand - 1.0) < 0.01}
} -result 1

test advance-rmse-wrong-way {shifting OUT the wrong way gives a far larger RMSE} -body {
    lassign [tone_pair 1e-6] in out
    set right [daysa::advance::rmse $in $out 1e-6]
    set wrong [daysa::advance::rmse $in $out -1e-6]
    puts [format "rmse_wrong_way: %.5f %% shifted the right way, %.5f %% the wrong way" $right $wrong]
    expr {$wrong > 0.1 && $wrong > 1000.0 * $right}
} -result 1

# Inputs that must fail
proc refused_folder {name pattern} {
    global runs
    lassign [daysa_run advance [file join $runs $name]] code output
    puts "$name: $output"
    list $code [string match $pattern $output]
}

# A short record of 0.2 ms, read alone
proc short_record {name in out {lines {}}} {
    global runs
    set path [file join $runs $name.txt]
    write_wave $path $in $out $lines
    set failed [catch {daysa::advance::read_wave $path 200.0} message]
    puts "$name: [expr {$failed ? $message : "read"}]"
    list $failed $message
}
proc short_pair {} {
    set in {}
    set out {}
    foreach time [lrange [record_times tone] 0 20000] {
        lappend in [tone $time]
        lappend out [tone [expr {$time + 1e-6}]]
    }
    list $in $out
}

test advance-missing-folder {a run folder without the bench's files fails} -body {
    file mkdir [file join $runs missing]
    refused_folder missing "*wrote no*advance.txt*"
} -result {1 1}

test advance-missing-wave {a run folder without the pulse file fails} -body {
    set folder [write_folder missing_wave [tone_pair 1e-6] [pulse_pair 1e-6]]
    file delete [file join $folder advance_pulse.txt]
    refused_folder missing_wave "*wrote no*advance_pulse.txt*"
} -result {1 1}

test advance-garbled-line {a garbled line of a waveform fails, naming the line} -body {
    lassign [short_pair] in out
    lassign [short_record garbled $in $out {" 5.0001e-04  1.65  abc "}] failed message
    list $failed [string match "*line 20003 cannot be read*" $message]
} -result {1 1}

test advance-garbled-header {a waveform without its header fails} -body {
    set path [file join $runs no_header.txt]
    set channel [open $path w]
    puts $channel " 3.0e-04  1.65  1.65 "
    close $channel
    list [catch {daysa::advance::read_wave $path 200.0} message] [string match "*header*" $message]
} -result {1 1}

test advance-garbled-summary {a garbled line of the bench's figures fails} -body {
    set folder [write_folder garbled_summary [tone_pair 1e-6] [pulse_pair 1e-6]]
    set channel [open [file join $folder advance.txt] a]
    puts $channel "gd_1k_us = nan"
    close $channel
    refused_folder garbled_summary "*advance.txt line 4 cannot be read*"
} -result {1 1}

test advance-short-past {a record one step short of its length fails} -body {
    lassign [short_pair] in out
    lassign [short_record short_past [lrange $in 0 end-1] [lrange $out 0 end-1]] failed message
    list $failed [string match "*is short*" $message]
} -result {1 1}

test advance-short-inside {a record of exactly its length is read} -body {
    lassign [short_pair] in out
    lindex [short_record short_inside $in $out] 0
} -result 0

test advance-off-grid {a time 2% of a step off the grid fails, and one 0.5% off is read} -body {
    lassign [short_pair] in out
    set past [short_record off_grid_past $in $out {" 5.000102e-04  1.65  1.65 "}]
    set inside [short_record off_grid_inside $in $out {" 5.0001005e-04  1.65  1.65 "}]
    list [lindex $past 0] [string match "*off the*grid*" [lindex $past 1]] [lindex $inside 0]
} -result {1 1 0}

test advance-flat {a swing of 0.9 uV on OUT fails as flat, and one of 1.1 uV is read} -body {
    lassign [short_pair] in out
    set low [expr {[tcl::mathfunc::max {*}$in] - [tcl::mathfunc::min {*}$in]}]
    puts [format "flat: IN swings %.4f V" $low]
    set past [short_record flat_past $in [lmap value $in {expr {1.65 + 0.9e-6 * ($value - 1.65) / $low}}]]
    set inside [short_record flat_inside $in [lmap value $in {expr {1.65 + 1.1e-6 * ($value - 1.65) / $low}}]]
    list [lindex $past 0] [string match "*OUT is flat*" [lindex $past 1]] [lindex $inside 0]
} -result {1 1 0}

# The bench at tt, with the advance of the tone run against the phase delay of its .ac run
# at the tones, each weighted by the tone's power at OUT
test advance-bench-tt {the tone run's advance lies within 2% of the power-weighted phase delay at tt} -body {
    global root
    set cells [lmap name {lpngd_net lpngd_ota lpngd_gain lpngd} {file join $root cells $name.spice}]
    set folder [file join $runs bench_tt]
    set figures [daysa::bench::run $folder [file join $root benches advance.sp] tt $cells {}]
    lassign [daysa_run advance $folder] code output
    puts "bench_tt: $output"
    set advance [dict get [daysa::sim::figures $output] tone_advance_us]
    set weighted 0.0
    set total 0.0
    foreach frequency [dict get $::stimulus tone_freqs] {
        set power [expr {[dict get $figures gain_$frequency] ** 2}]
        set weighted [expr {$weighted - $power * [dict get $figures phase_delay_${frequency}_us]}]
        set total [expr {$total + $power}]
    }
    set delay [expr {$weighted / $total}]
    within "tone advance at tt" us $delay $advance 0.02 "phase delay"
} -result 1

cleanupTests
