# GBW chosen per target

source [file join [file dirname [file normalize [info script]]] setup.tcl]

set runs [file join $scratch gbw]
file delete -force $runs
file mkdir $runs

# A committed case
proc case {name} {
    global root
    return [file join $root tests cases $name.tcl]
}

# Size a committed case on the command line and here, once
proc sized {name args} {
    global runs
    dict get [once sized,$name [list size_target [case $name] [file join $runs $name]]] {*}$args
}

# Refusal of a target on the command line, with whether it wrote its folder
proc refusal {path} {
    global runs
    set out [file join $runs out_[file rootname [file tail $path]]]
    lassign [daysa_run size $path -o $out] code output
    puts $output
    list $code [file exists $out] [lindex [split $output \n] end]
}

# GBW sized for and its rule, as the report in a folder gives it
proc gbw_row {folder} {
    set channel [open [file join $folder sizing.md] r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\| GBW sized for at tt \| (.*) \|$} $text - value]} {
        error "the report in $folder has no row of the GBW sized for"
    }
    return $value
}

proc report_gbw {name} {
    global runs
    sized $name
    gbw_row [file join $runs $name]
}

# Raised GBW
foreach {name gbw} {gbw_140k 4.0 gbw_220k 5.0} {
    test gbw-raised-$name "the target of $name fits at no R at 3.5 MHz and sizes at $gbw MHz, raised" -body {
        set design [sized $name design]
        set ota [sized $name ota]
        puts [format "%s: %.1f MHz, %.1f uA at fast_hot, least phase margin %.1f degrees" $name \
            [expr {[dict get $design gbw_target] / 1e6}] [expr {[dict get $ota predicted fast_hot supply] * 1e6}] \
            [tcl::mathfunc::min {*}[lmap corner {tt slow_cold fast_hot} {dict get $ota predicted $corner phase_margin}]]]
        list [format %.1f [expr {[dict get $design gbw_target] / 1e6}]] [dict get $design gbw_rule] \
            [string match "$gbw MHz, raised from 3.5 MHz in steps of 0.5 MHz*" [report_gbw $name]]
    } -result [list $gbw raised 1]

    test gbw-accept-$name "at tt the predicted GBW, supply current, delay at 1 kHz and crossing of $name lie within 15% of ngspice" -body {
        set design [sized $name design]
        set ota [dict get [sized $name ota] predicted tt]
        set cells [sized $name cells]
        set predicted [dict get $design predicted]
        set ac [daysa::bench::run [file join $runs ac_$name] [file join $root benches ac.sp] tt $cells \
            [dict create gd_target_us [expr {[dict get $design delay] * 1e6}]] {f_cross}]
        set supply [daysa::bench::run [file join $runs supply_$name] [file join $root benches supply.sp] tt $cells {}]
        set gbw [open_loop_gbw [file join $runs gbw_$name] $cells [dict get $design code]]
        list [within "$name GBW" MHz [expr {[dict get $ota gbw] / 1e6}] $gbw 0.15] \
            [within "$name supply current" uA [expr {[dict get $ota supply] * 1e6}] [dict get $supply idd_on_ua] 0.15] \
            [within "$name delay at 1 kHz" us [expr {[dict get $predicted gd_1k] * 1e6}] [dict get $ac gd_1k_us] 0.15] \
            [within "$name crossing" kHz [expr {[dict get $predicted cross] / 1e3}] [dict get $ac f_cross_khz] 0.15]
    } -result {1 1 1 1}
}

test gbw-unbounded {-1.5 us at 200 kHz is refused as fitting at no GBW up to the bound, and writes nothing} -body {
    lassign [refusal [case gbw_unbounded]] code wrote line
    list $code $wrote [string match "*the target fits at no GBW up to the bound of the GBW, which * MHz passes even at the highest gain of 5.00: the OTA would draw * uA at fast_hot, above the bound of 45 uA*" $line]
} -result {1 0 1}

test gbw-past {-0.6 us at 260 kHz is refused with the lowest GBW at which it fits, which lies past the bound} -body {
    lassign [refusal [case gbw_past]] code wrote line
    list $code $wrote [regexp {the target fits first at 7.0 MHz, which lies past the bound of the GBW: the OTA would draw ([0-9.]+) uA at fast_hot, above the bound of 45 uA$} $line]
} -result {1 0 1}

# Given GBW
test gbw-given {a target that gives gbw_mhz 5 sizes there, and the report says that it was given} -body {
    list [format %.1f [expr {[sized gbw_given design gbw_target] / 1e6}]] [sized gbw_given design gbw_rule] [report_gbw gbw_given]
} -result {5.0 given {5.0 MHz, given by the target's gbw_mhz}}

test gbw-given-past {-0.6 us at 220 kHz with gbw_mhz 8 is refused with the figures that pass the bound} -body {
    lassign [refusal [case gbw_given_past]] code wrote line
    list $code $wrote [regexp {gbw_mhz 8 lies past the bound of the GBW: the OTA would draw ([0-9.]+) uA at fast_hot, above the bound of 45 uA, and its phase margin would be ([0-9.]+) degrees at \w+, below the bound of 60 degrees$} $line]
} -result {1 0 1}

test gbw-reference-default {the reference target sizes at 3.5 MHz, the default, and writes the committed netlists but for their title lines} -body {
    set folder [file join $runs reference]
    size_reference $folder
    set same {}
    foreach name {lpngd_net lpngd_ota lpngd_gain lpngd} {
        set channels {}
        foreach path [list [file join $root cells $name.spice] [file join $folder cells $name.spice]] {
            set channel [open $path r]
            lappend channels [lrange [split [read $channel] \n] 1 end]
            close $channel
        }
        lappend same [expr {[lindex $channels 0] eq [lindex $channels 1]}]
    }
    list [gbw_row $folder] $same
} -result {{3.5 MHz, the default} {1 1 1 1}}

# Range of gbw_mhz
# Size the reference at the default GBW with the supply limit set for the case
proc reference_stage_with_limit {limit} {
    global root
    set saved [daysa::ota::planned supply_max]
    dict set daysa::ota::plan supply_max $limit
    set failed [catch {daysa::ota::size_stage [daysa::target::load [file join $root targets reference.tcl]] \
        [file join $root build gmid]} result]
    dict set daysa::ota::plan supply_max $saved
    list $failed $result
}

test gbw-default-limit-past {at the default GBW a stage over the supply limit at fast_hot is refused, naming the corner} -body {
    lassign [reference_stage_with_limit 1e-3] failed parts
    set highest [dict get [lindex $parts 2] predicted fast_hot supply]
    lassign [reference_stage_with_limit [expr {$highest * 0.999}]] failed message
    puts [format "fast_hot supply %.3f uA; under a limit 0.1%% below it: %s" [expr {$highest * 1e6}] $message]
    list $failed [string match "*at fast_hot, above the * uA that the active supply row allows" $message]
} -result {1 1}

test gbw-default-limit-inside {at the default GBW the same stage under a limit just above its fast_hot current sizes there} -body {
    lassign [reference_stage_with_limit 1e-3] failed parts
    set highest [dict get [lindex $parts 2] predicted fast_hot supply]
    lassign [reference_stage_with_limit [expr {$highest * 1.001}]] failed parts
    list $failed [dict get [lindex $parts 0] gbw_rule] [expr {[dict get [lindex $parts 0] gbw_target] == 3.5e6}]
} -result {0 default 1}

test gbw-key-range {gbw_mhz of 0.99 and 10.01 is refused, 1 and 10 are read} -body {
    set results {}
    foreach {name value} {gbw_low 0.99 gbw_high 10.01} {
        set path [write_target $runs $name "delay_us -1.0\ncross_khz 85\ngbw_mhz $value\n"]
        lassign [refusal $path] code wrote line
        lappend results $code $wrote [string match "*: gbw_mhz must lie from 1 to 10" $line]
    }
    foreach {name value} {gbw_one 1 gbw_ten 10} {
        lappend results [dict get [daysa::target::load [write_target $runs $name "delay_us -1.0\ncross_khz 85\ngbw_mhz $value\n"]] gbw_mhz]
    }
    set results
} -result {1 0 1 1 0 1 1.0 10.0}

test gbw-key-garbled {a garbled or repeated gbw_mhz is refused} -body {
    set results {}
    foreach {name text} {gbw_garbled "gbw_mhz 5x" gbw_hex "gbw_mhz 0x5" gbw_twice "gbw_mhz 5\ngbw_mhz 6"} {
        lassign [refusal [write_target $runs $name "delay_us -1.0\ncross_khz 85\n$text\n"]] code wrote line
        lappend results $code $wrote
    }
    set results
} -result {1 0 1 0 1 0}

# Steps of the GBW with figures that the test gives
# The stage fits from 5.0 MHz up; the supply and the phase margin pass their bounds at the steps named.
proc step_fit {from gbw} {
    expr {$gbw >= $from - 1.0 ? [list fits "parts at $gbw"] : [list none "no fit at $gbw"]}
}

proc step_figures {figures gbw outcome} {
    set supply 30e-6
    set phase 70.0
    foreach {at name value} $figures {
        if {$gbw >= $at - 1.0} {
            set $name $value
        }
    }
    dict create supply $supply phase $phase phase_corner fast_hot
}

proc stepped {from figures} {
    lassign [daysa::ota::raise_gbw 3.5e6 0.5e6 10e6 [list step_fit $from] [list step_figures $figures]] outcome gbw value
    list $outcome [format %.1f [expr {$gbw / 1e6}]] $value
}

test gbw-step-supply-below {a supply of 44.99 uA at fast_hot where the stage first fits keeps within the bound} -body {
    stepped 5e6 {5e6 supply 44.99e-6}
} -result {fits 5.0 {parts at 5000000.0}}

test gbw-step-supply-above {a supply of 45.01 uA where the stage first fits passes the bound} -body {
    stepped 5e6 {5e6 supply 45.01e-6}
} -result {past 5.0 {the OTA would draw 45.01 uA at fast_hot, above the bound of 45 uA}}

test gbw-step-phase-above {a phase margin of 60.01 degrees where the stage first fits keeps within the bound} -body {
    stepped 5e6 {5e6 phase 60.01}
} -result {fits 5.0 {parts at 5000000.0}}

test gbw-step-phase-below {a phase margin of 59.99 degrees where the stage first fits passes the bound} -body {
    stepped 5e6 {5e6 phase 59.99}
} -result {past 5.0 {its phase margin would be 59.99 degrees at fast_hot, below the bound of 60 degrees}}

test gbw-step-supply-first {the supply passing at 4.5 MHz and the phase margin at 5.0 MHz end the steps at 4.5 MHz on the supply} -body {
    stepped 6e6 {4.5e6 supply 45.5e-6 5e6 phase 59.5}
} -result {none 4.5 {the OTA would draw 45.50 uA at fast_hot, above the bound of 45 uA}}

test gbw-step-phase-first {the phase margin passing at 4.5 MHz and the supply at 5.0 MHz end the steps at 4.5 MHz on the phase margin} -body {
    stepped 6e6 {4.5e6 phase 59.5 5e6 supply 45.5e-6}
} -result {none 4.5 {its phase margin would be 59.50 degrees at fast_hot, below the bound of 60 degrees}}

test gbw-step-end {a stage that never fits and never passes the bound ends the steps at 10 MHz} -body {
    stepped 20e6 {}
} -result {end 10.0 {}}

cleanupTests
