# Whole stage against its schematic in ngspice

source [file join [file dirname [file normalize [info script]]] setup.tcl]

set runs [file join $scratch stage]
file delete -force $runs
set corners {tt slow_cold fast_hot}

# Figures of a bench on the sized stage at a corner, once
proc bench {name corner} {
    global root runs
    once bench,$name,$corner [list daysa::bench::run [file join $runs ${name}_$corner] \
        [file join $root benches $name.sp] $corner [reference cells] {} {f_cross}]
}

# One printed figure of a bench
proc simulated {name corner figure} {
    set figures [bench $name $corner]
    if {![dict exists $figures $figure]} {
        error "the $name bench printed no $figure at $corner"
    }
    dict get $figures $figure
}

# Head of a deck on the sized cells at a temperature, 27 C unless given, with a corner's models and supply and the trim at a code
proc deck_head {title corner code {temp 27}} {
    stage_deck_head $title $corner $code [reference cells] $temp
}

# Group delay at 1 kHz of the stage at a corner's process, passives and supply, at 27 C, at a fixed code
proc delay_at_27 {corner code} {
    global runs
    set lines [concat [deck_head "lpngd at 27 C with code $code" $corner $code] [list \
        "XDUT in out out en trim0 trim1 trim2 trim3 vdd 0 lpngd" "CL out 0 5p" \
        ".control" "ac lin 3 990 1010" "let phase = cph(v(out))" \
        "let delay_us = -(phase\[2\] - phase\[0\]) / (2 * pi * 20) * 1e6" "print delay_us" ".endc" ".end"]]
    once at27,$corner,$code [list daysa::sim::figure \
        [daysa::sim::run [file join $runs at27_${corner}_$code] [join $lines \n]] delay_us]
}

# GBW of the OTA inside the stage, once
proc stage_gbw {} {
    global runs
    once gbw [list open_loop_gbw [file join $runs gbw] [reference cells] [dict get [reference design] code]]
}

# Capacitance into INP of the OTA at 1 kHz in the closed stage, through a probe between NGD and INP
proc input_cap {} {
    global runs
    set lines [concat [deck_head "lpngd_ota input capacitance" tt [dict get [reference design] code]] [list \
        "XNET in ngd en trim0 trim1 trim2 trim3 vdd 0 lpngd_net" "VPROBE ngd inp 0" \
        "XOTA inp fb out en vdd 0 lpngd_ota" "XGAIN out fb 0 lpngd_gain" "CL out 0 5p" \
        ".control" "ac lin 1 1k 1k" "let input_ff = imag(i(vprobe) / v(inp)) / (2 * pi * 1e3) * 1e15" \
        "print input_ff" ".endc" ".end"]]
    once input_cap [list daysa::sim::figure [daysa::sim::run [file join $runs input_cap] [join $lines \n]] input_ff]
}

# R, R1 and C of the drawn network at a corner's passives and temperature, at a trim code
proc network_by_hand {corner code} {
    set drawing [reference design drawing]
    set res [daysa::sim::corner $corner res]
    set scale [daysa::kit::unit_temp_scale rhigh [daysa::sim::corner $corner temp]]
    set r [expr {[dict get $drawing r_units] * [daysa::kit::unit_ohm rhigh 1.0 [dict get $drawing r_l] $res] * $scale}]
    set r1 [expr {[dict get $drawing r1_units] * [daysa::kit::unit_ohm rhigh 1.0 [dict get $drawing r1_l] $res] * $scale \
        + [dict get $drawing return_on]}]
    set c [expr {([dict get $drawing c0_units] + $code) * \
        [daysa::kit::cmim_farad [dict get $drawing cap_side] [daysa::sim::corner $corner cap]]}]
    list $r $r1 $c
}

# Table under a heading of the reference's sizing report
proc reference_table {heading} {
    global runs
    reference design
    report_table [file join $runs sized sizing.md] $heading
}

# Figures of the stage at a corner's models, supply and own temperature with the trim fixed at a code,
# and OUT at the running check's temperatures; the running check voids the run of a stage that is not running
proc run_at_code {corner code} {
    global root runs
    set vdd [daysa::sim::corner $corner vdd]
    set temp [daysa::sim::corner $corner temp]
    set lines [concat [deck_head "lpngd at $corner with code $code" $corner $code $temp] [list \
        "XDUT in out out en trim0 trim1 trim2 trim3 vdd 0 lpngd" "CL out 0 5p" \
        ".csparam vdd_value=$vdd" ".csparam tj_value=$temp" ".include [file join $root benches running.inc]" \
        ".control" "if \$stage_running = 1" "ac dec 200 100 10meg" "let gd = -deriv(cph(v(out))) / (2 * pi)" \
        "meas ac gd_10k find gd at=10k" "meas ac f_cross when gd=0 rise=1" \
        "let gd_10k_us = gd_10k * 1e6" "let f_cross_khz = f_cross / 1e3" "print gd_10k_us f_cross_khz" \
        "end" ".endc" ".end"]]
    set output [daysa::sim::run [file join $runs at_${corner}_$code] [join $lines \n]]
    set levels {}
    foreach {name value} [daysa::sim::printed $output] {
        if {$name eq "out_dc"} {
            lappend levels $value
        }
    }
    if {[llength $levels] != 2} {
        error "the running check printed OUT [llength $levels] times at $corner, not at 27 C and $temp C"
    }
    dict create gd_10k_us [daysa::sim::figure $output gd_10k_us] f_cross_khz [daysa::sim::figure $output f_cross_khz] \
        out_dc $levels
}

# Figures of the stage at a corner with the trim fixed at a code, once
proc at_code {corner code} {
    once at,$corner,$code [list run_at_code $corner $code]
}

# Code that the ac bench's trim search finds at a pairing of resistor and capacitor corners: the bench at
# the corner of the resistors, whose process and supply set the amplifier delay DAYSA predicts with, and
# the capacitor library of the pairing
proc search_pairing {res cap} {
    global root runs
    set corner {}
    dict for {name settings} $daysa::sim::corners {
        if {[dict get $settings res] eq $res} {
            set corner $name
        }
    }
    if {$corner eq {}} {
        error "no corner of the specification has $res resistors"
    }
    set deck [daysa::bench::deck [file join $root benches ac.sp] $corner [reference cells] {}]
    set models [daysa::sim::corner_models $corner]
    if {[string first $models $deck] < 0} {
        error "the ac deck at $corner holds no model lines of its corner"
    }
    set deck [string map [list $models [daysa::sim::models [daysa::sim::corner $corner process] $res $cap]] $deck]
    set output [daysa::sim::run [file join $runs pairing_${res}_$cap] $deck {f_cross}]
    expr {int([daysa::sim::figure $output trim_code])}
}

# Code found at a pairing, once
proc pairing_code {res cap} {
    once pairing,$res,$cap [list search_pairing $res $cap]
}

# Acceptance at typical
test stage-accept-tt {at tt the predicted delay, crossing, GBW and supply current lie within 15% of ngspice on the stage} -body {
    set predicted [reference design predicted]
    set ota [reference ota predicted tt]
    list [within "delay at 1 kHz" us [expr {[dict get $predicted gd_1k] * 1e6}] [simulated ac tt gd_1k_us] 0.15] \
        [within crossing kHz [expr {[dict get $predicted cross] / 1e3}] [simulated ac tt f_cross_khz] 0.15] \
        [within GBW MHz [expr {[dict get $ota gbw] / 1e6}] [stage_gbw] 0.15] \
        [within "supply current" uA [expr {[dict get $ota supply] * 1e6}] [simulated supply tt idd_on_ua] 0.15]
} -result {1 1 1 1}

test stage-input-cap {the OTA's input capacitance in the closed loop, as DAYSA counts it at NGD, lies within 15% of ngspice at 1 kHz} -body {
    within "OTA input in the closed loop" fF [expr {[reference design amplifier ota_input_cap] * 1e15}] [input_cap] 0.15
} -result 1

# Codes, trim delays and the corners
foreach corner $corners {
    set label [string map {_ -} $corner]

    test stage-code-$label "at $corner the trim search finds the code that DAYSA predicts" -body {
        set predicted [dict get [reference design] corners $corner code]
        set found [expr {int([simulated ac $corner trim_code])}]
        puts "code at $corner: predicted $predicted, found $found"
        expr {$predicted == $found}
    } -result 1

    test stage-trim-$label "at $corner the 27 C delay of the code found equals a separate 27 C run, and no neighbour lies nearer the target" -body {
        set code [expr {int([simulated ac $corner trim_code])}]
        set printed [simulated ac $corner gd_1k_trim_us]
        set separate [delay_at_27 $corner $code]
        set miss [expr {abs($separate + 1.0)}]
        set nearer {}
        foreach neighbour [list [expr {$code - 1}] [expr {$code + 1}]] {
            if {$neighbour < 0 || $neighbour > 15} {
                continue
            }
            set delay [delay_at_27 $corner $neighbour]
            puts [format "code %d at 27 C: %.4f us" $neighbour $delay]
            if {abs($delay + 1.0) < $miss || (abs($delay + 1.0) == $miss && $neighbour < $code)} {
                lappend nearer $neighbour
            }
        }
        puts [format "code %d at %s: bench %.4f us, separate run at 27 C %.4f us" $code $corner $printed $separate]
        list [expr {[relative $printed $separate] < 0.002}] $nearer
    } -result {1 {}}

    test stage-corner-$label "at $corner the report's trimmed delays and crossing lie within 3% of the ac bench" -body {
        set predicted [dict get [reference design] corners $corner]
        list [within "delay at 27 C at $corner" us [expr {[dict get $predicted trim gd_1k] * 1e6}] \
                [simulated ac $corner gd_1k_trim_us] 0.03] \
            [within "delay at 1 kHz at $corner" us [expr {[dict get $predicted trimmed gd_1k] * 1e6}] \
                [simulated ac $corner gd_1k_us] 0.03] \
            [within "delay at 10 kHz at $corner" us [expr {[dict get $predicted trimmed gd_10k] * 1e6}] \
                [simulated ac $corner gd_10k_us] 0.03] \
            [within "crossing at $corner" kHz [expr {[dict get $predicted trimmed cross] / 1e3}] \
                [simulated ac $corner f_cross_khz] 0.03]
    } -result {1 1 1 1}

    test stage-hand-$label "at $corner the group delay at 10 kHz agrees with a hand calculation within 3%" -body {
        set code [expr {int([simulated ac $corner trim_code])}]
        lassign [network_by_hand $corner $code] r r1 c
        set tau_amp [dict get [reference ota predicted $corner] tau_amp]
        set omega [expr {2.0 * acos(-1.0) * 1e4}]
        set zero [expr {$r * $c}]
        set pole [expr {$r * $r1 / ($r + $r1) * $c}]
        set hand [expr {($pole / (1.0 + ($omega * $pole) ** 2) - $zero / (1.0 + ($omega * $zero) ** 2) \
            + $tau_amp / (1.0 + ($omega * $tau_amp) ** 2)) * 1e6}]
        puts [format "R %.2f kOhm, R1 %.2f kOhm, C %.3f pF, tau_amp %.1f ns at code %d" \
            [expr {$r / 1e3}] [expr {$r1 / 1e3}] [expr {$c * 1e12}] [expr {$tau_amp * 1e9}] $code]
        within "delay at 10 kHz at $corner" us $hand [simulated ac $corner gd_10k_us] 0.03 "by hand"
    } -result 1

    # NGD falls from VDD/2 to alpha VDD/2 with tau_p once R1 reconnects, and OUT follows it
    test stage-settle-$label "at $corner the settle time after EN agrees with the network's settling by hand within 5%" -body {
        set code [expr {int([simulated enable $corner trim_code])}]
        lassign [network_by_hand $corner $code] r r1 c
        set alpha [expr {$r1 / ($r + $r1)}]
        set pole [expr {$r * $r1 / ($r + $r1) * $c}]
        set hand [expr {$pole * log(100.0 * (1.0 - $alpha) / $alpha) * 1e6}]
        puts [format "tau_p %.3f us at code %d, alpha %.4f" [expr {$pole * 1e6}] $code $alpha]
        within "settle time at $corner" us $hand [simulated enable $corner settle_us] 0.05 "by hand"
    } -result 1

    test stage-measured-$label "at $corner the trimmed delay, crossing and gain meet the limits of the specification" -body {
        set figures [list [simulated ac $corner gd_10k_us] [simulated ac $corner f_cross_khz] [simulated ac $corner gain_1k_db] \
            [simulated supply $corner idd_on_ua] [simulated supply $corner idd_off_ua]]
        puts [format "at %s: gd_10k %.4f us, crossing %.2f kHz, gain %.3f dB, supply %.2f uA, power-down %.4f uA" $corner {*}$figures]
        lassign $figures gd_10k cross gain on off
        list [expr {$gd_10k >= -1.4 && $gd_10k <= -0.65}] [expr {$cross >= 60}] [expr {abs($gain) <= 1.0}] \
            [expr {$on <= 60}] [expr {$off <= 1.0}]
    } -result {1 1 1 1 1}
}

# The report's corner table, read by the names of its columns
test stage-report-corners {under each corner's heading the report's corner table gives the code that the ac bench's trim search finds and the group delay at 10 kHz within 3% of the bench} -body {
    set rows [reference_table "Predicted stage at each corner"]
    set result {}
    foreach corner $corners {
        set code [reported $rows "Trim code" $corner]
        set found [expr {int([simulated ac $corner trim_code])}]
        puts "report's code at $corner: $code, found $found"
        lappend result [expr {$code == $found}] \
            [within "report's delay at 10 kHz at $corner" us [reported $rows "Group delay at 10 kHz (us)" $corner] \
                [simulated ac $corner gd_10k_us] 0.03]
    }
    return $result
} -result {1 1 1 1 1 1}

# Untrimmed corners at the typical code
foreach corner {slow_cold fast_hot} {
    set label [string map {_ -} $corner]

    test stage-untrimmed-$label "at $corner the untrimmed delay at 10 kHz and crossing, in the design and in the report, lie within 3% of ngspice at the typical code and the corner's temperature" -body {
        set code [reference design code]
        set measured [at_code $corner $code]
        puts [format "at %s with code %d: OUT %.4f V at 27 C and %.4f V at %s C, VDD/2 %.3f V" $corner $code \
            {*}[dict get $measured out_dc] [daysa::sim::corner $corner temp] [expr {[daysa::sim::corner $corner vdd] / 2.0}]]
        set predicted [dict get [reference design] corners $corner untrimmed]
        set rows [reference_table "Predicted stage at each corner"]
        set delay [dict get $measured gd_10k_us]
        set cross [dict get $measured f_cross_khz]
        list [within "untrimmed delay at 10 kHz at $corner" us [expr {[dict get $predicted gd_10k] * 1e6}] $delay 0.03] \
            [within "untrimmed crossing at $corner" kHz [expr {[dict get $predicted cross] / 1e3}] $cross 0.03] \
            [within "report's untrimmed delay at 10 kHz at $corner" us \
                [reported $rows "Untrimmed group delay at 10 kHz (us)" $corner] $delay 0.03] \
            [within "report's untrimmed crossing at $corner" kHz [reported $rows "Untrimmed crossing (kHz)" $corner] $cross 0.03]
    } -result {1 1 1 1}
}

# Mixed corner pairings, searched at 27 C with the amplifier delay of the resistor corner
foreach {res cap} {bcs wcs wcs bcs typ bcs typ wcs bcs typ wcs typ} {
    test stage-pairing-$res-$cap "with $res resistors and $cap capacitors the trim search finds the code that DAYSA predicts" -body {
        set predicted [dict get [reference design] codes $res,$cap]
        set found [pairing_code $res $cap]
        puts "code with $res resistors and $cap capacitors: predicted $predicted, found $found"
        expr {$predicted == $found}
    } -result 1
}

test stage-gain-hand {at tt the gain at 1 kHz is alpha times the divider's gain, within 0.05 dB} -body {
    set design [reference design]
    lassign [daysa::network::drawn_ohms [dict get $design drawing]] r r1
    set gain [reference gain]
    set hand [expr {20.0 * log10($r1 / ($r + $r1) * ([dict get $gain rf] + [dict get $gain rg]) / [dict get $gain rg])}]
    set measured [simulated ac tt gain_1k_db]
    puts [format "gain at 1 kHz: by hand %.4f dB, ngspice %.4f dB" $hand $measured]
    expr {abs($hand - $measured) < 0.05}
} -result 1

# Stand-in of the stage for the bench's own logic: an RC low-pass whose C follows the code.
# Each bit adds its weight in pF to the 10 pF at OUT (5 pF of it the bench's load), through a
# level 1 switch, because ngspice's own switch keeps its state from before an alter in .ac.
# OUT follows IN at VDD/2, and a 20 uA sink draws the running supply current.
proc stand_in {name weights {tc1 0.0}} {
    global runs
    set lines [list "RL IN OUT 100k tc1=$tc1" "C0 OUT VSS 5p" "REN EN VSS 1meg" "ISUP VDD VSS 20u"]
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "RT$bit TRIM$bit VSS 1meg"
        set weight [lindex $weights $bit]
        if {$weight > 0} {
            lappend lines "MS$bit OUT TRIM$bit P$bit VSS trim_switch w=100u l=1u" "CT$bit P$bit VSS ${weight}p" "RP$bit P$bit VSS 1e12"
        }
    }
    lappend lines ".model trim_switch nmos level=1 vto=1 kp=1e-3"
    stand_in_cell $runs $name $lines
}

# Run the ac bench on a stand-in at a corner with a target delay
proc search {name weights target {corner tt} {tc1 0.0}} {
    global root runs
    set cell [stand_in $name $weights $tc1]
    set output [daysa::sim::run [file join $runs $name] \
        [daysa::bench::deck [file join $root benches ac.sp] $corner [list $cell] [dict create gd_target_us $target]] {f_cross}]
    set temperatures {}
    foreach line [split $output \n] {
        if {[regexp {Doing analysis at TEMP = (\S+)} $line -> temp]} {
            lappend temperatures [format %.0f $temp]
        }
    }
    dict create code [expr {int([daysa::sim::figure $output trim_code])}] \
        trim [daysa::sim::figure $output gd_1k_trim_us] delay [daysa::sim::figure $output gd_1k_us] temperatures $temperatures
}

# Codes of the binary stand-in lie 0.1 us apart from 1.0 us at code 0
test search-nearest-below {a target nearer the lower of two codes takes the lower} -body {
    set found [search below {1 2 4 8} 1.72]
    puts "target 1.72 us: code [dict get $found code], [dict get $found trim] us"
    dict get $found code
} -result 7

test search-nearest-above {a target nearer the upper of two codes takes the upper} -body {
    set found [search above {1 2 4 8} 1.78]
    puts "target 1.78 us: code [dict get $found code], [dict get $found trim] us"
    dict get $found code
} -result 8

test search-ends {targets past either end take code 0 and code 15} -body {
    list [dict get [search low {1 2 4 8} 0.5] code] [dict get [search high {1 2 4 8} 3.0] code]
} -result {0 15}

# Only TRIM3 moves the stand-in, so codes 0 to 7 and 8 to 15 give equal delays
test search-tie {among codes of equal delay the lowest is taken} -body {
    set upper [search tie_upper {0 0 0 8} 1.6]
    set lower [search tie_lower {0 0 0 8} 1.2]
    puts "ties: code [dict get $upper code] of 8 to 15, code [dict get $lower code] of 0 to 7"
    list [dict get $upper code] [dict get $lower code]
} -result {8 0}

test search-temperature {at slow_cold the running check runs at 27 C and -40 C, the search 16 times at 27 C and the response once at -40 C} -body {
    set found [search cold {1 2 4 8} 1.72 slow_cold 2e-3]
    set temperatures [dict get $found temperatures]
    set expected [expr {[dict get $found trim] * (1.0 + 2e-3 * (-40 - 27))}]
    puts [format "analyses at %s; 27 C delay %.4f us, -40 C delay %.4f us against %.4f us" \
        [lsort -unique $temperatures] [dict get $found trim] [dict get $found delay] $expected]
    list [llength $temperatures] [lrange $temperatures 0 1] [llength [lsearch -all -exact [lrange $temperatures 2 17] 27]] \
        [lindex $temperatures end] [dict get $found code] [expr {[relative [dict get $found delay] $expected] < 0.005}]
} -result {19 {27 -40} 16 -40 7 1}

test search-missing-cell {without the stage netlist ngspice fails the bench on the unknown subcircuit lpngd} -body {
    set folder [file join $runs missing]
    set failed [catch {daysa::sim::run $folder [daysa::bench::deck [file join $root benches ac.sp] tt {} {}]} message]
    puts "missing cell: $message"
    list $failed [string match "ngspice failed in $folder: *" $message] [logged $folder {unknown subckt: xdut [^\n]* lpngd\n}]
} -result {1 1 1}

test search-garbled-target {on a target that is not a number ngspice fails the bench on the undefined parameter} -body {
    set folder [file join $runs garbled]
    set cell [stand_in garbled {1 2 4 8}]
    set failed [catch {daysa::sim::run $folder \
        [daysa::bench::deck [file join $root benches ac.sp] tt [list $cell] {gd_target_us x1y}]} message]
    puts "garbled target: $message"
    list $failed [string match "ngspice failed in $folder: *" $message] [logged $folder {undefined parameter \[x1y\]}] \
        [logged $folder {\.param gd_target_us=\{x1y\}}]
} -result {1 1 1 1}

# Stand-in of the supply: 20 uA into VDD while EN is high, 1 uA always, and 1 uA through IN
# OUT sits at VDD/2 from a source, which draws nothing from VDD.
proc supply_stand_in {name into_in} {
    global root runs
    set in_end [expr {$into_in ? "VSS" : "VDD"}]
    set path [stand_in_cell $runs $name [list "RON VDD A 165k" "SON A VSS EN VSS on_switch" "RLEAK VDD VSS 3.3meg" \
        "RIN IN $in_end 1.65meg" "ROUT OUT MID 1meg" "VMID MID VSS 1.65" "RSENSE SENSE MID 1meg" \
        ".model on_switch sw vt=1 vh=0.1 ron=1 roff=1e12"]]
    daysa::sim::figures [daysa::sim::run [file join $runs $name] \
        [daysa::bench::deck [file join $root benches supply.sp] tt [list $path] {}]]
}

# A stand-in that returns current through IN draws it from VDD too, and both count
test supply-counts-in {with EN low the supply bench adds the size of the current into IN to that into VDD} -body {
    set into [supply_stand_in supply_into 1]
    set out_of [supply_stand_in supply_out_of 0]
    puts [format "IN sinking: on %.3f uA, off %.3f uA; IN sourcing: on %.3f uA, off %.3f uA" \
        [dict get $into idd_on_ua] [dict get $into idd_off_ua] [dict get $out_of idd_on_ua] [dict get $out_of idd_off_ua]]
    list [expr {abs([dict get $into idd_on_ua] - 21.0) < 0.05}] [expr {abs([dict get $into idd_off_ua] - 2.0) < 0.01}] \
        [expr {abs([dict get $out_of idd_off_ua] - 3.0) < 0.01}]
} -result {1 1 1}

cleanupTests
