# Network solve, reach and choice of R

source [file join [file dirname [file normalize [info script]]] setup.tcl]

set cases [file join $scratch reach]
file delete -force $cases
set cp 0.15e-12

# A committed case
proc case {name} {
    global root
    return [file join $root tests cases $name.tcl]
}

# Size a case on the command line and return its exit code, whether it wrote, and its output
proc size_case {name} {
    global cases
    set out [file join $cases out_$name]
    lassign [daysa_run size [case $name] -o $out] code output
    puts [lindex [split [string trim $output] \n] end]
    list $code [file isfile [file join $out sizing.md]] $output
}

# Report that a case's sizing wrote, or nothing where it wrote none
proc report {name} {
    global cases
    set path [file join $cases out_$name sizing.md]
    if {![file isfile $path]} {
        puts "no report from $name"
        return {}
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Size a case in this interpreter
proc design {name} {
    daysa::network::size [daysa::target::load [case $name]]
}

# Size a case with its OTA, as the command does
proc stage {name} {
    global tables
    daysa::ota::size_stage [daysa::target::load [case $name]] $tables
}

# Every gain at which C dips below its limit
test split-shallow {-0.1 us at 130 kHz at 200 kOhm sizes past the range where C dips below 2 pF, near gain 1.3 and 4 pF} -body {
    if {[catch {design shallow} design]} {
        return "refused: $design"
    }
    set gain [expr {1.0 / [dict get $design alpha]}]
    set c [expr {[dict get $design c] * 1e12}]
    puts [format "gain %.3f, C %.3f pF" $gain $c]
    list [llength [daysa::network::survey -1e-7 200e3 $cp]] [expr {$gain > 1.25 && $gain < 1.35}] \
        [expr {$c > 3.8 && $c < 4.2}] [lindex [size_case shallow] 0]
} -result {2 1 1 0}

test split-sized {-0.1 us at 150 kHz at 200 kOhm sizes with the sized OTA past the range where C dips below 2 pF, near gain 1.32 and 3.5 pF} -body {
    lassign [stage split_200] design
    set intervals [daysa::network::with_amplifier [dict get $design amplifier] daysa::network::survey -1e-7 200e3 [dict get $design cp]]
    set alpha [dict get $design alpha]
    set gain [expr {1.0 / $alpha}]
    set c [expr {[dict get $design c] * 1e12}]
    set ranges {}
    foreach points $intervals {
        lappend ranges [format "%.2f to %.2f" [expr {1.0 / [lindex $points 0 0]}] [expr {1.0 / [lindex $points end 0]}]]
    }
    puts [format "gain ranges %s; gain %.3f, C %.3f pF" [join $ranges ", "] $gain $c]
    list [llength $intervals] [expr {$alpha >= [lindex $intervals end 0 0]}] [expr {$gain > 1.28 && $gain < 1.35}] \
        [expr {$c > 3.3 && $c < 3.7}] [lindex [size_case split_200] 0]
} -result {2 1 1 1 0}

test split-330 {-0.3 us at 130 kHz sizes at 320, 330 and 340 kOhm, though C dips below 2 pF at 330 kOhm} -body {
    set target [daysa::target::load [case split_330]]
    set results [llength [daysa::network::survey -3e-7 330e3 $cp]]
    foreach kohm {320 330 340} {
        dict set target r_kohm $kohm
        lappend results [expr {![catch {daysa::network::size $target}]}]
    }
    lappend results [lindex [size_case split_330] 0]
} -result {2 1 1 1 0}

# A crossing that rises and falls with alpha
test turn-250 {-0.2 us at 250 kHz at 200 kOhm sizes, with the solved stage crossing at 250 kHz} -body {
    set solution [daysa::network::solve -2e-7 250e3 200e3 $cp]
    set cross [daysa::network::cross_at -2e-7 [dict get $solution alpha] 200e3 $cp]
    puts [format "solved crossing %.2f kHz at gain %.3f" [expr {$cross / 1e3}] [expr {1.0 / [dict get $solution alpha]}]]
    list [expr {[relative $cross 250e3] < 1e-3}] [lindex [size_case turn_250] 0]
} -result {1 0}

test two-roots-lowest-gain {where the stage crosses the target at two gains, the lower gain is taken} -body {
    set solution [daysa::network::solve -2e-7 260e3 200e3 $cp]
    set roots [dict get $solution roots]
    puts "alpha roots $roots"
    list [llength $roots] [expr {[dict get $solution alpha] == max([lindex $roots 0], [lindex $roots 1])}] \
        [lindex [size_case two_roots] 0]
} -result {2 1 0}

test roots-both-orders {the lowest gain is taken whichever root is found first} -body {
    set intervals [daysa::network::survey -2e-7 200e3 $cp]
    set forward [daysa::network::roots -2e-7 260e3 200e3 $cp $intervals]
    set reversed {}
    foreach points [lreverse $intervals] {
        lappend reversed [lreverse $points]
    }
    set backward [daysa::network::roots -2e-7 260e3 200e3 $cp $reversed]
    list [llength $forward] [llength $backward] \
        [expr {abs(max([lindex $forward 0], [lindex $forward 1]) - max([lindex $backward 0], [lindex $backward 1])) < 1e-9}]
} -result {2 2 1}

# Codes that are never chosen
test unchosen-code {-0.1 us at 130 kHz at 100 kOhm sizes, though code 0 of the bcs pairing has no crossing} -body {
    if {[catch {design shallow_100} design]} {
        return "refused: $design"
    }
    set unchosen [daysa::network::figures $design 0 bcs bcs]
    puts [format "code 0 at bcs: delay at DC %.1f ns; chosen code %d" \
        [expr {[dict get $unchosen gd_dc] * 1e9}] [dict get $design codes bcs,bcs]]
    list [dict get $unchosen cross] [expr {[dict get $design codes bcs,bcs] > 0}] [lindex [size_case shallow_100] 0]
} -result {{} 1 0}

test unchosen-code-sized {-0.1 us at 300 kHz at 100 kOhm sizes with the sized OTA, though code 0 of the bcs pairing has no crossing} -body {
    lassign [stage unchosen_100] design
    set unchosen [daysa::network::figures $design 0 bcs bcs 27.0 [dict get $design amplifier trim_tau bcs]]
    set chosen [dict get $design codes bcs,bcs]
    puts [format "code 0 at bcs: delay at DC %.1f ns; chosen code %d, crossing %.1f kHz" \
        [expr {[dict get $unchosen gd_dc] * 1e9}] $chosen [expr {[dict get $design crossings bcs,bcs] / 1e3}]]
    list [dict get $unchosen cross] [expr {$chosen > 0}] [expr {[dict get $design crossings bcs,bcs] ne {}}] \
        [lindex [size_case unchosen_100] 0]
} -result {{} 1 1 0}

test chosen-code-without-crossing {a chosen code without negative delay at DC is refused} -body {
    set design [design shallow_100]
    dict set design crossings bcs,bcs {}
    list [catch {daysa::network::accept $design} message] [string match "*no negative group delay*bcs,bcs*" $message]
} -result {1 1}

# The largest R1 of the layout
test r1-max-units {the largest R1 draws in 16 units and 1% more needs 17} -body {
    set r1_max [daysa::network::r1_max]
    puts [format "largest R1 %.1f kOhm" [expr {$r1_max / 1e3}]]
    list [daysa::network::unit_count $r1_max] [catch {daysa::network::unit_count [expr {$r1_max * 1.01}]}]
} -result {16 1}

test r1-max-alpha {at 200 kOhm the highest alpha of the survey puts R1 at its largest} -body {
    set points [lindex [daysa::network::survey -5e-7 200e3 $cp] end]
    lassign [lindex $points end] alpha frequency limit
    list [expr {[relative [expr {$alpha * 200e3 / (1.0 - $alpha)}] [daysa::network::r1_max]] < 1e-6}] $limit
} -result {1 r1}

test r1-limit-chosen {-0.5 us at 55 kHz sizes without r_kohm at 190 kOhm, and names the rule in its report} -body {
    if {[catch {design r1_limit} design]} {
        return "refused: $design"
    }
    set at_200 [catch {daysa::network::size_at [daysa::target::load [case r1_limit]] 200e3} message]
    puts "at 200 kOhm: $message"
    lassign [size_case r1_limit] code wrote
    set report [report r1_limit]
    list [dict get $design r] [dict get $design r_rule] $at_200 [string match "*rhigh units*" $message] \
        $code [regexp {\| R \| 190 kOhm, chosen: the value nearest 200 kOhm} $report]
} -result {190000.0 chosen 1 1 0 1}

test r1-limit-chosen-sized {-0.5 us at 57.5 kHz sizes with the sized OTA without r_kohm at 190 kOhm, and names the rule in its report} -body {
    lassign [stage r1_limit_sized] design
    set target [daysa::target::load [case r1_limit_sized]]
    set at_200 [catch {daysa::network::with_amplifier [dict get $design amplifier] daysa::network::size_at $target 200e3} message]
    puts "at 200 kOhm: $message"
    lassign [size_case r1_limit_sized] code wrote
    set report [report r1_limit_sized]
    list [dict get $design r] [dict get $design r_rule] $at_200 [string match "*rhigh units*" $message] \
        $code [regexp {\| R \| 190 kOhm, chosen: the value nearest 200 kOhm} $report]
} -result {190000.0 chosen 1 1 0 1}

test r1-nowhere {-0.5 us at 52 kHz is refused as fitting at no R, naming the R1 unit limit} -body {
    lassign [size_case r1_nowhere] code wrote output
    list $code $wrote [string match "*fits at no R from 50 to 500 kOhm*" $output] [string match "*16 rhigh units*" $output]
} -result {1 0 1 1}

# Ends of the R range
test past-top {-4 us at 26.7 kHz is refused without r_kohm, with the reach from 27.1 kHz at 500 kOhm} -body {
    lassign [size_case past_top] code wrote output
    list $code $wrote [string match "*fits at no R*of its two ends 500 kOhm comes nearer a fit, and there a crossing of 26.70 kHz is out of reach*reaches from 27.09 kHz*" $output]
} -result {1 0 1}

test inside-top {-4 us at 27.4 kHz sizes without r_kohm, at 500 kOhm} -body {
    list [dict get [design inside_top] r] [lindex [size_case inside_top] 0]
} -result {500000.0 0}

test given-r-alternatives {a given R that does not fit is refused with the values of r_kohm that do} -body {
    set path [write_target $cases given_200 "delay_us -1.5\ncross_khz 60\nr_kohm 200\n"]
    lassign [daysa_run size $path -o [file join $cases out_given_200]] code output
    puts $output
    list $code [string match "*largest C, 16.0 pF*fits with r_kohm 210 to 500, so write r_kohm 210*" $output]
} -result {1 1}

# Choice of R on the grid
proc choose {condition} {
    lindex [daysa::network::pick_r [list apply [list r [list expr $condition]]]] 0
}

test choose-above {a fitting range above 200 kOhm gives its lowest value} -body {
    choose {$r >= 260e3}
} -result 260000.0

test choose-below {a fitting range below 200 kOhm gives its highest value} -body {
    choose {$r <= 150e3}
} -result 150000.0

test choose-nearer-below {of two ranges the nearer wins, here the one below} -body {
    choose {$r <= 180e3 || $r >= 230e3}
} -result 180000.0

test choose-nearer-above {of two ranges the nearer wins, here the one above} -body {
    choose {$r <= 160e3 || $r >= 220e3}
} -result 220000.0

test choose-tie {equal distances take the lower R} -body {
    choose {$r == 190e3 || $r == 210e3}
} -result 190000.0

test choose-lower-end {a fit only at 50 kOhm gives 50 kOhm} -body {
    choose {$r <= 50e3}
} -result 50000.0

test choose-below-range {a fit only below 50 kOhm gives nothing} -body {
    choose {$r < 50e3}
} -result {}

test choose-upper-end {a fit only at 500 kOhm gives 500 kOhm, and none above it gives nothing} -body {
    list [choose {$r >= 500e3}] [choose {$r > 500e3}]
} -result {500000.0 {}}

test choose-off-grid {a fit only between values of the 10 kOhm grid is found on the 1 kOhm grid} -body {
    lassign [daysa::network::pick_r [list apply {r {expr {$r == 175e3}}}]] r step
    list $r [expr {$step == 1e3}]
} -result {175000.0 1}

test choose-coarse-first {the 10 kOhm grid wins over a nearer value of the 1 kOhm grid} -body {
    choose {$r == 199e3 || $r == 300e3}
} -result 300000.0

test run-words {neighbours on the grid are joined into runs} -body {
    list [daysa::network::run_words {50 60 70 100 200 210} 10e3] [daysa::network::run_words {171 172 173 180} 1e3]
} -result {{50 to 70, 100, 200 to 210} {171 to 173, 180}}

test off-grid-target {-1 us at 40.98 kHz fits only from 254 to 259 kOhm and sizes there without r_kohm} -body {
    if {[catch {design off_grid} design]} {
        return "refused: $design"
    }
    lassign [size_case off_grid] code wrote
    set report [report off_grid]
    list [dict get $design r] [expr {[dict get $design r_step] == 1e3}] $code [regexp {\| R \| 254 kOhm, chosen: the value nearest 200 kOhm on a 1 kOhm grid.*because no value of the 10 kOhm grid fits} $report]
} -result {254000.0 1 0 1}

test off-grid-target-sized {-0.8 us at 45.25 kHz fits with the sized OTA only between 220 and 230 kOhm and sizes there without r_kohm} -body {
    lassign [stage off_grid_sized] design
    set target [daysa::target::load [case off_grid_sized]]
    lassign [daysa::network::with_amplifier [dict get $design amplifier] daysa::network::fitting $target] step values
    set r [dict get $design r]
    puts [format "fits at %s kOhm on a %.0f kOhm grid; chosen %.0f kOhm" \
        [daysa::network::run_words $values $step] [expr {$step / 1e3}] [expr {$r / 1e3}]]
    lassign [size_case off_grid_sized] code wrote
    set report [report off_grid_sized]
    set drawn 0
    set named [regexp {\| R \| ([0-9]+) kOhm, chosen: the value nearest 200 kOhm on a 1 kOhm grid.*because no value of the 10 kOhm grid fits} \
        $report -> drawn]
    set inside [expr {[tcl::mathfunc::min {*}$values] > 220 && [tcl::mathfunc::max {*}$values] < 230}]
    list [expr {$step == 1e3}] $inside [expr {$r == $step * [lindex $values 0]}] [expr {[dict get $design r_step] == 1e3}] \
        $code $named [expr {$drawn * 1e3 == $r}]
} -result {1 1 1 1 0 1 1}

test off-grid-given {a given R beside a fit that lies off the 10 kOhm grid is refused with the 1 kOhm values that fit} -body {
    set path [write_target $cases given_170 "delay_us -0.1\ncross_khz 118.9\nr_kohm 170\n"]
    lassign [daysa_run size $path -o [file join $cases out_given_170]] code output
    puts $output
    list $code [regexp {fits with r_kohm 17[0-9] to 17[0-9], so write r_kohm 17[0-9] } $output]
} -result {1 1}

test nowhere-once {a given R that is the nearer end of the range is not described twice} -body {
    set path [write_target $cases nowhere_500 "delay_us -0.5\ncross_khz 52\nr_kohm 500\n"]
    lassign [daysa_run size $path -o [file join $cases out_nowhere_500]] code output
    puts $output
    list $code [regexp -all {out of reach} $output] [string match "*and the given 500 kOhm is the end of that range that comes nearer a fit; the target fits at no GBW*" [string trim $output]]
} -result {1 1 1}

# Reach messages over a grid of targets
test reach-order {no refusal over a grid of targets prints a reach with its low end above its high end} -body {
    set checked 0
    set wrong {}
    foreach delay_us {-0.1 -0.2 -0.3 -0.5 -1.0 -1.5 -2.0 -3.0 -4.0} {
        foreach kohm {50 100 200 330 500} {
            foreach cross_khz {1 30 3000} {
                set target [dict create name grid delay_us $delay_us cross_khz $cross_khz]
                if {![catch {daysa::network::size_at $target [expr {$kohm * 1e3}]} message]} {
                    continue
                }
                if {[regexp {reaches from ([0-9.]+) kHz \(.+\) to ([0-9.]+) kHz \(.+\)$} $message -> low high]} {
                    incr checked
                    if {$low > $high} {
                        lappend wrong "$delay_us us at $kohm kOhm: $low to $high"
                    }
                } elseif {![string match "*needs C from*beyond the * C, *" $message]} {
                    lappend wrong "$delay_us us at $kohm kOhm: $message"
                }
            }
        }
    }
    puts "$checked reach messages read"
    list [expr {$checked >= 60}] $wrong
} -result {1 {}}

test reach-middle {a crossing in the middle of each reach of the grid is solved} -body {
    set missed {}
    foreach delay_us {-0.1 -0.3 -1.0 -2.0} {
        foreach kohm {50 200 500} {
            set delay [expr {$delay_us * 1e-6}]
            set r [expr {$kohm * 1e3}]
            if {[catch {daysa::network::reach $delay $r $cp} reach]} {
                continue
            }
            set middle [expr {sqrt([lindex $reach 0] * [lindex $reach 1])}]
            if {[catch {daysa::network::solve $delay $middle $r $cp}]} {
                lappend missed "$delay_us us at $kohm kOhm"
            }
        }
    }
    set missed
} -result {}

cleanupTests
