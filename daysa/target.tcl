# Sizing targets

namespace eval daysa::target {
    variable keys {
        name      {required 0}
        delay_us  {required 1}
        cross_khz {required 1}
        r_kohm    {required 0}
        gbw_mhz   {required 0}
    }
}

# Read and check a target file
proc daysa::target::load {path} {
    variable keys
    if {![file isfile $path]} {
        error "target file '$path' not found"
    }
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [string trimleft [read $channel] \uFEFF]
    close $channel

    # Drop comments, whole lines and the ends of lines after #
    set body {}
    foreach line [split $text \n] {
        regsub {#.*$} $line {} line
        append body $line \n
    }
    if {[catch {llength $body} count] || $count % 2} {
        error "target file '$path' is not a dict of keys and values"
    }

    # Check every key and number
    set target [dict create name [file rootname [file tail $path]]]
    set seen {}
    foreach {key value} $body {
        if {![dict exists $keys $key]} {
            error "target file '$path' has an unknown key '$key'"
        }
        if {$key in $seen} {
            error "target file '$path' gives $key twice"
        }
        lappend seen $key
        if {$key ne "name"} {
            set value [number $path $key $value]
        }
        dict set target $key $value
    }
    dict for {key rule} $keys {
        if {[dict get $rule required] && ![dict exists $target $key]} {
            error "target file '$path' has no $key"
        }
        if {[dict exists $rule default] && ![dict exists $target $key]} {
            dict set target $key [dict get $rule default]
        }
    }
    if {![regexp {^[A-Za-z0-9_]+$} [dict get $target name]]} {
        error "target file '$path': the name '[dict get $target name]' may hold only letters, digits and _"
    }

    # Check ranges
    if {[dict get $target delay_us] >= 0} {
        error "target file '$path': delay_us must be negative"
    }
    if {[dict get $target cross_khz] <= 0} {
        error "target file '$path': cross_khz must be positive"
    }
    if {[dict exists $target r_kohm]} {
        set r [expr {[dict get $target r_kohm] * 1e3}]
        set low [daysa::network::planned r_min]
        set high [daysa::network::planned r_max]
        if {$r < $low || $r > $high} {
            error [format "target file '%s': r_kohm must lie from %g to %g" $path [expr {$low / 1e3}] [expr {$high / 1e3}]]
        }
    }
    if {[dict exists $target gbw_mhz]} {
        set gbw [dict get $target gbw_mhz]
        if {$gbw < 1.0 || $gbw > 10.0} {
            error "target file '$path': gbw_mhz must lie from 1 to 10"
        }
    }
    return $target
}

# Read a decimal number. Tcl itself would read 060 as octal and 0x3C as hex.
proc daysa::target::number {path key value} {
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $value]} {
        error "target file '$path': $key is '$value', not a decimal number"
    }
    scan $value %f number
    if {!(abs($number) < 1e300)} {
        error "target file '$path': $key is '$value', out of range"
    }
    return $number
}
