# OTA in layout against its schematic

source [file join [file dirname [file normalize [info script]]] setup.tcl]

set runs [file join $scratch ota_layout]
file delete -force $runs
file mkdir $runs

# Build the reference target's views and layout, and extract the OTA
puts "ota_layout: make layout"
exec make --no-print-directory -C $root layout >@ stdout 2>@ stderr
cd $root
puts "ota_layout: [lindex [split [string trim [exec signoff extract signoff/lpngd.toml lpngd_ota 2>@1]] \n] end]"
set extracted [file join $root build extracted lpngd_ota.spice]
set schematic [file join $root build reference cells lpngd_ota.spice]
set gain_cell [file join $root build reference cells lpngd_gain.spice]

# Open-loop figures of an OTA netlist at tt, once
proc open_loop {name ota} {
    global runs gain_cell
    once open,$name [list open_loop_run $name $ota]
}

# The extracted netlist numbers its devices, so the bench's probes of named devices are left out on both
proc open_loop_run {name ota} {
    global root runs gain_cell
    set gain [reference gain]
    set deck [daysa::bench::deck [file join $root benches ota_open.sp] tt [list $ota $gain_cell] \
        [daysa::bench::ota_params tt [dict get $gain alpha] [dict get $gain gain]]]
    set kept {}
    foreach line [split $deck \n] {
        if {[string match "*@n.xota.*" $line]} {
            continue
        }
        if {[string match "print out_dc *" $line]} {
            set line "print out_dc"
        }
        lappend kept $line
    }
    if {[llength $kept] != [llength [split $deck \n]] - 7} {
        error "the open-loop bench no longer has the probe lines that this test leaves out"
    }
    daysa::sim::figures [daysa::sim::run [file join $runs open_$name] [join $kept \n]]
}

# Capacitance in an extracted netlist on the nodes of a net, in fF
proc net_cap {netlist net} {
    set channel [open $netlist r]
    set lines [split [read $channel] \n]
    close $channel
    set total 0.0
    set counted 0
    foreach line $lines {
        if {[regexp -nocase {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line - first second value]} {
            foreach node [list $first $second] {
                if {[regexp "^${net}(__.*)?\$" $node]} {
                    set total [expr {$total + $value}]
                    incr counted
                }
            }
        }
    }
    if {!$counted} {
        error "the netlist $netlist holds no capacitance on $net"
    }
    expr {$total * 1e15}
}

test ota-layout-extracted-gbw {the extracted OTA's GBW at tt lies within 10% of its schematic's and within 15% of DAYSA's prediction} -body {
    set drawn [dict get [open_loop extracted $extracted] gbw_mhz]
    set drawn_schematic [dict get [open_loop schematic $schematic] gbw_mhz]
    set predicted [expr {[reference ota predicted tt gbw] / 1e6}]
    list [within "GBW of the extracted OTA" MHz $drawn_schematic $drawn 0.10 schematic] \
        [within "GBW of the extracted OTA" MHz $predicted $drawn 0.15]
} -result {1 1}

test ota-layout-extracted-phase {the extracted OTA's phase margin at the loop crossing at tt lies within 5 degrees of its schematic's} -body {
    set drawn [dict get [open_loop extracted $extracted] pm_deg]
    set drawn_schematic [dict get [open_loop schematic $schematic] pm_deg]
    puts [format "phase margin at tt: extracted %.2f degrees, schematic %.2f degrees" $drawn $drawn_schematic]
    expr {abs($drawn - $drawn_schematic) <= 5.0}
} -result 1

test ota-layout-input-cap {the extracted capacitance on the pair's gates is printed, INP being the input from NGD} -body {
    set inp [net_cap $extracted INP]
    set inn [net_cap $extracted INN]
    puts [format "extracted capacitance: INP %.2f fF, INN %.2f fF" $inp $inn]
    list [expr {$inp > 0.0}] [expr {$inn > 0.0}]
} -result {1 1}

test ota-layout-cap-missing {a netlist without capacitance on the net is refused} -body {
    set path [file join $runs no_cap.spice]
    set channel [open $path w]
    puts $channel "* no capacitance\nR1 INP x 1k\n.end"
    close $channel
    list [catch {net_cap $path INP} message] [string match "*holds no capacitance on INP" $message]
} -result {1 1}

# Refused parameter files
proc refused {name key line} {
    global runs
    layout_refusal lpngd_ota $runs $name $key $line
}

test ota-layout-missing-key {a parameter file without cc_side is refused with its name, and no GDS is left} -body {
    refused missing_key cc_side {}
} -result {1 {lpngd_ota: parameter cc_side is missing from PATH} 0}

test ota-layout-no-fingers {a finger count of 0 is refused} -body {
    refused no_fingers m7_ng "m7_ng     0"
} -result {1 {lpngd_ota: m7_ng must be at least 1} 0}

test ota-layout-odd-resistor {an odd count of source resistor units is refused, because its chain would leave at the bottom} -body {
    refused odd_resistor rs_units "rs_units  7"
} -result {1 {lpngd_ota: rs_units must be an even count above 0 and rs_dummies an even count, not 7 and 2} 0}

cleanupTests
