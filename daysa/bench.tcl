# Schematic testbenches

namespace eval daysa::bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Deck of a bench at a corner, with the cells and parameters it needs.
# The parameters follow the deck, as signoff places them, so that the last .param wins over the deck's defaults.
proc daysa::bench::deck {bench corner cells params} {
    variable root
    if {![file isfile $bench]} {
        error "the bench $bench is missing"
    }
    set lines [daysa::sim::read_lines $bench]
    if {[string tolower [string trim [lindex $lines end]]] eq ".end"} {
        set lines [lrange $lines 0 end-1]
    }

    # Point the shared control files at the project, as signoff does with $ROOT
    set lines [lmap line $lines {
        expr {[regexp -nocase {^\s*\.include\s} $line] ? [string map [list {$ROOT} $root] $line] : $line}
    }]
    set header [list "[lindex $lines 0] at $corner" ".temp [daysa::sim::corner $corner temp]" \
        [daysa::sim::corner_models $corner]]
    foreach cell $cells {
        if {![file isfile $cell]} {
            error "the cell netlist $cell is missing"
        }
        lappend header ".include [file normalize $cell]"
    }
    set values [dict merge [dict create vdd [daysa::sim::corner $corner vdd] tj [daysa::sim::corner $corner temp]] $params]
    set tail {}
    dict for {name value} $values {
        lappend tail ".param $name=$value"
    }
    return [join [concat $header [lrange $lines 1 end] $tail [list .end]] \n]
}

# Run a bench at a corner in its own folder and return every figure it printed
proc daysa::bench::run {folder bench corner cells params {may_fail {}}} {
    set output [daysa::sim::run $folder [deck $bench $corner $cells $params] $may_fail]
    return [daysa::sim::figures $output]
}

# Parameters of the OTA benches for a sized design
proc daysa::bench::ota_params {corner alpha gain} {
    set vdd [daysa::sim::corner $corner vdd]
    return [dict create vin [format %.6f [expr {$alpha * $vdd / 2.0}]] \
        gain_db [format %.6f [expr {20.0 * log10($gain)}]]]
}

# Faults of an enable run: the bias must start from zero current and settle on its EN-high operating point
proc daysa::bench::start_faults {figures} {
    foreach name {idd_start_ua idd_ratio out_error_pct} {
        if {![dict exists $figures $name]} {
            error "the enable run printed no $name"
        }
        set value [dict get $figures $name]
        if {![daysa::sim::finite $value]} {
            error "the enable run printed $name = '$value', which is not a finite number"
        }
    }
    set faults {}
    if {!([dict get $figures idd_start_ua] < 1.0)} {
        lappend faults [format "%.3g uA flows before EN, so the run does not start from zero current" \
            [dict get $figures idd_start_ua]]
    }
    if {!(abs([dict get $figures idd_ratio] - 1.0) <= 0.01)} {
        lappend faults [format "the supply current ends at %.4g of its EN-high value" [dict get $figures idd_ratio]]
    }
    if {!(abs([dict get $figures out_error_pct]) <= 1.0)} {
        lappend faults [format "OUT ends %.3g%% off its EN-high value" [dict get $figures out_error_pct]]
    }
    return $faults
}
