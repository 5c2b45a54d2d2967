# OTA sizing without simulation

source [file join [file dirname [file normalize [info script]]] setup.tcl]

set tables [daysa::ota::tables [file join $root build gmid]]

# Size a target file into its three parts
proc stage {name} {
    global root
    set target [daysa::target::load [file join $root targets $name.tcl]]
    daysa::ota::size_stage $target [file join $root build gmid]
}

# Size the OTA of the reference with the supply limit set for the case
proc reference_with_limit {limit} {
    global tables
    lassign [stage reference] network gain
    set saved [daysa::ota::planned supply_max]
    dict set daysa::ota::plan supply_max $limit
    set failed [catch {daysa::ota::size $tables [dict get $gain alpha] $gain} result]
    dict set daysa::ota::plan supply_max $saved
    list $failed $result
}

test ota-gbw-planned {the predicted GBW at tt is the planned 3.5 MHz within 1%} -body {
    lassign [stage reference] network gain ota
    set gbw [dict get $ota predicted tt gbw]
    puts [format "predicted GBW %.3f MHz" [expr {$gbw / 1e6}]]
    expr {[relative $gbw 3.5e6] < 0.01}
} -result 1

test ota-bias-typical {the bias solved at tt returns the planned current within 1%} -body {
    lassign [stage reference] network gain ota
    set bias [dict get $ota currents tt]
    set planned [daysa::ota::planned bias_current]
    puts [format "bias at tt %.4f uA, planned %.4f uA" [expr {$bias * 1e6}] [expr {$planned * 1e6}]]
    expr {[relative $bias $planned] < 0.01}
} -result 1

test ota-bias-corners {the bias current is lowest at slow_cold and highest at fast_hot} -body {
    lassign [stage reference] network gain ota
    set currents [dict get $ota currents]
    puts [format "bias %.3f, %.3f, %.3f uA at tt, slow_cold, fast_hot" \
        [expr {[dict get $currents tt] * 1e6}] [expr {[dict get $currents slow_cold] * 1e6}] \
        [expr {[dict get $currents fast_hot] * 1e6}]]
    expr {[dict get $currents slow_cold] < [dict get $currents tt] && [dict get $currents tt] < [dict get $currents fast_hot]}
} -result 1

test ota-load-slow-cold {the load carries the NMOS current plus VOUT/(Rf+Rg) at slow_cold, and gm6 meets its need there} -body {
    lassign [stage reference] network gain ota
    set cold [dict get $ota predicted slow_cold]
    set divider [expr {[dict get $cold vout] / [daysa::gain::divider_ohm $gain wcs -40]}]
    puts [format "slow_cold: load %.2f uA, NMOS %.2f uA, divider %.2f uA, gm6 %.1f uS against %.1f uS" \
        [expr {[dict get $cold load] * 1e6}] [expr {[dict get $cold second] * 1e6}] [expr {$divider * 1e6}] \
        [expr {[dict get $cold gm6] * 1e6}] [expr {[dict get $ota gm6_min] * 1e6}]]
    list [expr {abs([dict get $cold load] - [dict get $cold second] - $divider) < 1e-12}] \
        [expr {[dict get $cold second] >= 6e-6}] [expr {[dict get $cold gm6] >= 0.99 * [dict get $ota gm6_min]}]
} -result {1 1 1}

# Size the OTA of the reference with the spread target set for the case
proc reference_with_spread {target} {
    global tables
    lassign [stage reference] network gain
    set saved [daysa::ota::planned spread_target]
    dict set daysa::ota::plan spread_target $target
    set failed [catch {daysa::ota::size $tables [dict get $gain alpha] $gain} result]
    dict set daysa::ota::plan spread_target $saved
    list $failed $result
}

# Predicted spread of the reference OTA with its bias mirror at one length
proc spread_at {length} {
    global tables
    lassign [stage reference] network gain ota
    dict set ota drawing core_w [daysa::ota::core_width [dict get $tables tt] $ota $length]
    dict set ota drawing core_l $length
    dict get [daysa::ota::spread $tables $ota [dict get $tables mismatch]] ratio
}

test spread-falls {the predicted spread falls as the bias mirror lengthens} -body {
    set ratios [lmap length [daysa::ota::planned core_lengths] {spread_at $length}]
    puts "spread at L = [daysa::ota::planned core_lengths] um: [lmap ratio $ratios {format %.4f $ratio}]"
    set falling 1
    foreach shorter [lrange $ratios 0 end-1] longer [lrange $ratios 1 end] {
        set falling [expr {$falling && $longer < $shorter}]
    }
    set falling
} -result 1

test spread-shortest-length {the bias mirror takes the shortest length whose spread meets the target} -body {
    set at8 [spread_at 8.0]
    set just_met [lindex [reference_with_spread [expr {$at8 * 1.001}]] 1]
    set just_missed [lindex [reference_with_spread [expr {$at8 * 0.999}]] 1]
    puts [format "spread at L = 8 um %.5f: a target 0.1%% above takes L = %s um, 0.1%% below takes L = %s um" \
        $at8 [dict get $just_met drawing core_l] [dict get $just_missed drawing core_l]]
    list [dict get $just_met drawing core_l] [dict get $just_missed drawing core_l]
} -result {8.0 16.0}

test spread-unmet {a target below the spread of the longest bias mirror is refused with the figure} -body {
    set longest [spread_at 16.0]
    lassign [reference_with_spread [expr {$longest * 0.999}]] failed message
    puts "refused: $message"
    list $failed [string match "the supply current would spread by *% of its mean over mismatch with the bias mirror at L = 16.0 um*" $message]
} -result {1 1}

test spread-missing-coefficient {a mismatch measurement without the pmos coefficient is refused} -body {
    lassign [stage reference] network gain ota
    set mismatch [dict remove [dict get $tables mismatch] pmos]
    catch {daysa::ota::spread $tables $ota $mismatch}
} -result 1

test ota-supply-limit-past {an OTA over the supply limit at fast_hot is refused, naming the corner} -body {
    lassign [reference_with_limit 40e-6] failed message
    puts $message
    list $failed [string match "*at fast_hot, above the 40 uA*" $message]
} -result {1 1}

test ota-supply-limit-inside {the same OTA under a limit just above its fast_hot current sizes} -body {
    lassign [stage reference] network gain ota
    set highest [dict get $ota predicted fast_hot supply]
    lindex [reference_with_limit [expr {$highest * 1.001}]] 0
} -result 0

# A refused target shows as a mismatch, not an error
test ota-slew-tail {where the tail is the lesser, the slew is It/CC} -body {
    set target [daysa::target::load [file join $root tests cases shallow_100.tcl]]
    if {[catch {daysa::ota::size_stage $target [file join $root build gmid]} sized]} {
        puts "refused: $sized"
        return "refused: $sized"
    }
    lassign $sized network gain ota
    set typical [dict get $ota predicted tt]
    set tail_rate [expr {[dict get $typical tail] / [dict get $ota cc]}]
    puts [format "tail %.3f V/us, load %.3f V/us, slew %.3f V/us" \
        [expr {$tail_rate / 1e6}] [expr {[dict get $typical rise_rate] / 1e6}] [expr {[dict get $typical slew] / 1e6}]]
    list [expr {$tail_rate < [dict get $typical rise_rate]}] [expr {[dict get $typical slew] == $tail_rate}]
} -result {1 1}

test ota-slew-tail-sized {-0.1 us at 150 kHz at 100 kOhm sizes, and with the tail the lesser, the slew is It/CC} -body {
    lassign [daysa::ota::size_stage [daysa::target::load [file join $root tests cases slew_tail.tcl]] \
        [file join $root build gmid]] network gain ota
    set typical [dict get $ota predicted tt]
    set tail_rate [expr {[dict get $typical tail] / [dict get $ota cc]}]
    puts [format "gain %.3f: tail %.3f V/us, load %.3f V/us, slew %.3f V/us" [dict get $gain gain] \
        [expr {$tail_rate / 1e6}] [expr {[dict get $typical rise_rate] / 1e6}] [expr {[dict get $typical slew] / 1e6}]]
    list [expr {$tail_rate < [dict get $typical rise_rate]}] [expr {[dict get $typical slew] == $tail_rate}]
} -result {1 1}

test ota-slew-load {where the load is the lesser, the slew is the rise rate} -body {
    lassign [stage reference] network gain ota
    set typical [dict get $ota predicted tt]
    set tail_rate [expr {[dict get $typical tail] / [dict get $ota cc]}]
    puts [format "tail %.3f V/us, load %.3f V/us, slew %.3f V/us" \
        [expr {$tail_rate / 1e6}] [expr {[dict get $typical rise_rate] / 1e6}] [expr {[dict get $typical slew] / 1e6}]]
    list [expr {$tail_rate > [dict get $typical rise_rate]}] [expr {[dict get $typical slew] == [dict get $typical rise_rate]}]
} -result {1 1}

test ota-rise-hand {the rise rate after EN matches (I7 - VOUT/(Rf+Rg))/(CL+CC) worked by hand at tt, and the rise time VOUT over that rate} -body {
    lassign [stage reference] network gain ota
    set typical [dict get $ota predicted tt]
    set vout 1.65
    set load [expr {[dict get $ota currents tt] * [dict get $ota drawing m7_w] / [dict get $ota drawing p1_w]}]
    set rate [expr {($load - $vout / [daysa::gain::divider_ohm $gain]) / (5e-12 + [daysa::kit::cmim_farad [dict get $ota drawing cc_side]])}]
    set rise [expr {$vout / $rate}]
    puts [format "rise rate %.4f V/us by hand, %.4f V/us predicted" [expr {$rate / 1e6}] [expr {[dict get $typical rise_rate] / 1e6}]]
    puts [format "rise to %.2f V %.4f us by hand, %.4f us predicted" $vout [expr {$rise * 1e6}] [expr {[dict get $typical rise] * 1e6}]]
    list [expr {[relative [dict get $typical rise_rate] $rate] < 1e-6}] [expr {[relative [dict get $typical rise] $rise] < 1e-6}]
} -result {1 1}

# Slope factor from rows with the peak placed first or last
foreach {name rows} {
    peak-first {{0.1 1e-12 30.0 0 0 0} {0.2 1e-11 20.0 0 0 0} {0.3 1e-10 10.0 0 0 0}}
    peak-last {{0.1 1e-12 10.0 0 0 0} {0.2 1e-11 20.0 0 0 0} {0.3 1e-10 30.0 0 0 0}}
} {
    test ota-slope-$name "the slope factor reads the greatest gm/ID, $name" -body {
        set table [dict create nmos,2.00 $rows]
        set slope [daysa::ota::slope_factor $table nmos 2.0 27.0]
        expr {abs($slope - 1.0 / (0.025852 * 30.0)) < 1e-9}
    } -result 1
}

test ota-fingers-edges {a width of exactly 10 um is one finger, and 10.01 um two} -body {
    list [daysa::ota::fingers 10.0] [daysa::ota::fingers 10.01] [daysa::ota::fingers 20.0] [daysa::ota::fingers 20.02]
} -result {1 2 2 3}

test ota-netlist-form {the OTA netlist has its ports, no m= and the four halves of the input pair} -body {
    lassign [stage reference] network gain ota
    set text [daysa::write::ota_netlist $ota reference]
    list [string match "*.subckt lpngd_ota INP INN OUT EN VDD VSS*" $text] [regexp {\mm=} $text] \
        [llength [regexp -all -inline -line {^XM[12][AB] } $text]]
} -result {1 0 4}

# Passes of the network and the OTA
test size-passes {the reference target settles in three passes, and two passes are refused as unsettled} -body {
    set target [daysa::target::load [file join $root targets reference.tcl]]
    set plan $daysa::ota::plan
    try {
        dict set daysa::ota::plan passes 2
        set two [catch {daysa::ota::size_stage $target [file join $root build gmid]} message]
        dict set daysa::ota::plan passes 3
        set three [catch {daysa::ota::size_stage $target [file join $root build gmid]}]
    } finally {
        set daysa::ota::plan $plan
    }
    puts "two passes: $message"
    list $two $three
} -result {1 0}

cleanupTests
