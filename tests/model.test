# Behavioural model of the stage

source [file join [file dirname [file normalize [info script]]] setup.tcl]

set runs [file join $scratch model]
file delete -force $runs
file mkdir $runs

puts "model: make model"
exec make --no-print-directory -C $root model >@ stdout 2>@ stderr
set compiled [file join $root build reference model lpngd.osdi]
set card [file join $root build reference model lpngd_model.spice]
set schematic [lmap name {lpngd_net lpngd_ota lpngd_gain lpngd} {file join $root cells $name.spice}]
set daysa::sim::osdi [list $compiled]

# Parameters of the model card that DAYSA wrote
proc card_values {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set values [dict create]
    foreach {-> name value} [regexp -all -inline {(\w+)=(\S+)} $text] {
        dict set values $name $value
    }
    return $values
}

# Deck of one instance of a stage netlist at tt, at a code and with EN at a level
proc stage_deck {title cells instance code en_level control} {
    set lines [stage_deck_head $title tt $code $cells]
    lappend lines "VENL enl 0 [expr {$en_level ? [daysa::sim::corner tt vdd] : 0}]" \
        "XDUT in out out enl trim0 trim1 trim2 trim3 vdd 0 $instance" "CL out 0 5p"
    join [concat $lines $control] \n
}

# Group delay in us at a frequency from three .ac points 1% apart
proc delay_at {name cells instance code frequency} {
    global runs
    set low [expr {0.99 * $frequency}]
    set high [expr {1.01 * $frequency}]
    set deck [stage_deck "$instance at code $code" $cells $instance $code 1 [list .control \
        "ac lin 3 $low $high" "let phase = cph(v(out))" \
        "let delay_us = -(phase\[2\] - phase\[0\]) / (2 * pi * [expr {$high - $low}]) * 1e6" \
        "print delay_us" .endc .end]]
    daysa::sim::figure [daysa::sim::run [file join $runs $name] $deck] delay_us
}

test model-card {DAYSA writes every parameter of the model, and the netlist names lpngd_model} -body {
    set channel [open [file join $root model lpngd.va] r]
    set source [read $channel]
    close $channel
    set declared [lsort [lmap {-> name} [regexp -all -inline {parameter\s+real\s+(\w+)} $source] {set name}]]
    set written [lsort [dict keys [card_values $card]]]
    puts "model-card: declared $declared"
    list [expr {$declared eq $written}] [llength $declared]
} -result {1 14}

test model-dc-delay {the model's delay near DC is -R^2 C/(R + R1) + tau_amp within 1%} -body {
    set values [card_values $card]
    dict with values {
        set capacitance [expr {$c_base + $c_trim1 + $c_trim2}]
        set hand [expr {(-$r * $r * $capacitance / ($r + $r1) + $tau_amp) * 1e6}]
    }
    set simulated [delay_at dc_delay [list $card] lpngd_model 6 10.0]
    within "model delay at 10 Hz, code 6" us $hand $simulated 0.01 "by hand"
} -result 1

# Codes 1 and 8 change when the trim bits are reversed
test model-codes {the model's delay at 1 kHz at codes 1 and 8 lies within 10% of the schematic's} -body {
    set results {}
    foreach code {1 8} {
        set model [delay_at model_$code [list $card] lpngd_model $code 1000.0]
        set block [delay_at block_$code $schematic lpngd $code 1000.0]
        lappend results [within "delay at 1 kHz, code $code" us $model $block 0.10 model]
    }
    return $results
} -result {1 1}

test model-power-down {with EN low the model's OUT sits at VSS and its supply at idd_off} -body {
    set values [card_values $card]
    set deck [stage_deck "lpngd_model with EN low" [list $card] lpngd_model 6 0 [list .control op \
        "let out_off = v(out)" "let idd_off_ua = -i(vdd) * 1e6" "print out_off idd_off_ua" .endc .end]]
    set figures [daysa::sim::figures [daysa::sim::run [file join $runs power_down] $deck]]
    puts [format "model-power-down: OUT %.3g V, supply %.4g uA against idd_off %.4g uA" \
        [dict get $figures out_off] [dict get $figures idd_off_ua] [expr {[dict get $values idd_off] * 1e6}]]
    list [expr {abs([dict get $figures out_off]) < 1e-3}] \
        [expr {abs([dict get $figures idd_off_ua] - [dict get $values idd_off] * 1e6) < 1e-3}]
} -result {1 1}

test model-garbled-source {a garbled copy of the model fails to compile with openvaf's message} -body {
    set channel [open [file join $root model lpngd.va] r]
    set source [read $channel]
    close $channel
    set copy [file join $runs garbled.va]
    set channel [open $copy w]
    puts -nonewline $channel [string map {"analog begin" "analog begn"} $source]
    close $channel
    set failed [catch {exec openvaf $copy -o [file join $runs garbled.osdi] 2>@1} message]
    regsub -all {\x1b\[[0-9;]*m} $message {} message
    set last [lindex [lsearch -all -inline -regexp [split $message \n] {could not compile}] end]
    puts "model-garbled-source: $last"
    list $failed [string match "error: could not compile*" $last] [file exists [file join $runs garbled.osdi]]
} -result {1 1 0}

test model-missing-parameter {a model card without tau_amp is refused by ngspice} -body {
    set channel [open $card r]
    set text [read $channel]
    close $channel
    set copy [file join $runs missing_parameter.spice]
    set channel [open $copy w]
    puts -nonewline $channel [regsub {tau_amp=\S+ } $text {}]
    close $channel
    set failed [catch {delay_at missing_parameter [list $copy] lpngd_model 6 1000.0} message]
    puts "model-missing-parameter: $message"
    list $failed [logged [file join $runs missing_parameter] {out of bounds}]
} -result {1 1}

cleanupTests
