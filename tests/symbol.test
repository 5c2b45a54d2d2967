# Symbol of the stage against its netlist

source [file join [file dirname [file normalize [info script]]] setup.tcl]

set runs [file join $scratch symbol]
file delete -force $runs
set schematic [file join $root tests cases symbol lpngd_tb.sch]
set cells [lmap name {lpngd lpngd_net lpngd_ota lpngd_gain} {file join $root cells $name.spice}]
set codes {1 8}

# Nets that the test bench ties to each pin of lpngd
set bench_nets {IN in OUT out SENSE out EN en TRIM0 trim0 TRIM1 trim1 TRIM2 trim2 TRIM3 trim3 VDD vdd VSS 0}

# Pins of the .subckt lpngd line of the stage netlist
proc subckt_pins {} {
    global root
    set channel [open [file join $root cells lpngd.spice] r]
    set text [read $channel]
    close $channel
    if {![regexp -line -nocase {^\.subckt\s+lpngd\s+(.*)$} $text -> pins]} {
        error "cells/lpngd.spice holds no .subckt lpngd line"
    }
    return [string trim $pins]
}

# Netlist a schematic with xschem against the symbols of a folder, and return the netlist
# xschem creates ~/.xschem when it is missing and writes no netlist when HOME is absent,
# so each run gets a HOME of its own; a missing symbol is only a comment in the netlist.
proc xschem_netlist {name schematic symbols} {
    global runs
    set folder [file join $runs $name]
    set home [file join $folder home]
    file mkdir [file join $home .xschem]

    # Write the library path: the symbols given, then xschem's devices
    set rcfile [file join $folder xschemrc]
    set channel [open $rcfile w]
    puts $channel [list set XSCHEM_LIBRARY_PATH $symbols]
    puts $channel {append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices}
    close $channel

    # Netlist in batch mode
    set code [catch {exec env HOME=$home xschem -n -s -q -x --rcfile $rcfile \
        --netlist_path $folder --netlist_filename $name.spice $schematic 2>@1} output options]
    if {$code} {
        regsub {\n?child process exited abnormally$} $output {} output
        set status [lindex [dict get $options -errorcode] 2]
        error [string trim "xschem failed on [file tail $schematic] with exit code $status [string trim $output]"]
    }
    set path [file join $folder $name.spice]
    if {![file isfile $path]} {
        error "xschem wrote no netlist of [file tail $schematic]"
    }

    # Read the netlist
    set channel [open $path r]
    set netlist [read $channel]
    close $channel

    # Refuse a symbol that xschem did not find
    if {[regexp -line {^\*\s*(\S+)\s+-\s+(\S+)\s+IS MISSING} $netlist -> instance symbol]} {
        error "xschem found no symbol $symbol for $instance in [file tail $schematic]"
    }

    # Refuse an empty lpngd that xschem writes for a symbol without spice_primitive
    # ngspice keeps the first .subckt of a name and ignores the others, so the empty one
    # silently replaces the stage in a deck that includes it ahead of cells/lpngd.spice.
    if {[regexp -line -nocase {^\.subckt\s+lpngd\s} $netlist]} {
        error "xschem wrote a .subckt lpngd of its own into the netlist of [file tail $schematic]"
    }
    puts "symbol: $name: xschem netlisted [file tail $schematic] into [file tail $path]"
    return $netlist
}

# Nets of the one lpngd instance of a netlist
proc instance_nets {netlist} {
    set lines [lsearch -all -inline -regexp [split $netlist \n] {^[Xx]\S*\s.*\slpngd\s*$}]
    if {[llength $lines] != 1} {
        error "the netlist holds [llength $lines] instances of lpngd, not one"
    }
    lrange [lindex $lines 0] 1 end-1
}

# Whether the lpngd instance of a netlist ties the pins, in the order of the .subckt line, to the bench's nets
proc pins_in_order {label netlist} {
    global bench_nets
    set expected [lmap pin [subckt_pins] {dict get $bench_nets $pin}]
    set nets [instance_nets $netlist]
    set match [expr {$nets eq $expected}]
    puts "symbol: $label: instance [join $nets], .subckt order [join $expected],\
        [expr {$match ? "in order" : "out of order"}]"
    return $match
}

# Control lines that print the group delay at 1 kHz from three .ac points
set delay_lines [list ".control" "ac lin 3 990 1010" "let phase = cph(v(out))" \
    "let delay_us = -(phase\[2\] - phase\[0\]) / (2 * pi * 20) * 1e6" "print delay_us" ".endc" ".end"]

# Group delay at 1 kHz of the stage at tt through a netlist of the test bench, at a code
proc symbol_delay {name netlist code} {
    global cells runs delay_lines
    # Load the tt models and the cells
    set vdd [daysa::sim::corner tt vdd]
    set lines [list "lpngd through its symbol at code $code" [daysa::sim::corner_models tt] ".temp 27"]
    foreach cell $cells {
        lappend lines ".include $cell"
    }

    # Set the supply and the trim sources' parameters
    set params [list vdd=$vdd]
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend params trim${bit}_v=[expr {($code >> $bit) & 1 ? $vdd : 0.0}]
    }
    lappend lines ".param [join $params]"

    # Take the netlist without its closing .end
    foreach line [split $netlist \n] {
        if {[string tolower [string trim $line]] ne ".end"} {
            lappend lines $line
        }
    }

    # Measure the delay at 1 kHz
    set lines [concat $lines $delay_lines]
    daysa::sim::figure [daysa::sim::run [file join $runs ${name}_$code] [join $lines \n]] delay_us
}

# Group delay at 1 kHz of the stage at tt with lpngd placed by hand, at a code, once
proc direct_delay {code} {
    global cells runs delay_lines
    set lines [concat [stage_deck_head "lpngd by hand at code $code" tt $code $cells] [list \
        "XDUT in out out en trim0 trim1 trim2 trim3 vdd 0 lpngd" "CL out 0 5p"] $delay_lines]
    once direct,$code [list daysa::sim::figure [daysa::sim::run [file join $runs direct_$code] [join $lines \n]] delay_us]
}

# Whether the delay through a netlist lies within 1% of the direct one at each code
proc delays_agree {name netlist} {
    global codes
    set agree 1
    foreach code $codes {
        set by_symbol [symbol_delay $name $netlist $code]
        set direct [direct_delay $code]
        set apart [relative $by_symbol $direct]
        puts [format "symbol: %s: code %d, %.4f us by the symbol, %.4f us direct, %.2f%% apart" \
            $name $code $by_symbol $direct [expr {100.0 * $apart}]]
        if {$apart >= 0.01} {
            set agree 0
        }
    }
    return $agree
}

# Copy of the symbol with the TRIM0 and TRIM3 pins exchanged in the order xschem lists them
# Each pin keeps its place and name, so the drawing looks the same.
proc exchanged_symbol {} {
    global root runs
    set channel [open [file join $root symbols lpngd.sym] r]
    set lines [split [read $channel] \n]
    close $channel
    set first [lsearch -regexp $lines {^B .*name=TRIM0 }]
    set last [lsearch -regexp $lines {^B .*name=TRIM3 }]
    if {$first < 0 || $last < 0} {
        error "the symbol has no pins TRIM0 and TRIM3"
    }

    # Swap the two pin lines and write the copy
    set trim0 [lindex $lines $first]
    lset lines $first [lindex $lines $last]
    lset lines $last $trim0
    set folder [file join $runs exchanged_symbol]
    file mkdir $folder
    set channel [open [file join $folder lpngd.sym] w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $folder
}

# Netlist of the test bench against the project's symbol, once
proc bench_netlist {} {
    global root schematic
    once netlist [list xschem_netlist bench $schematic [file join $root symbols]]
}

test symbol-pins {the symbol lists the pins of lpngd in the order of its .subckt line} -body {
    pins_in_order bench [bench_netlist]
} -result 1

test symbol-delay {at codes 1 and 8 the delay through the symbol lies within 1% of lpngd placed by hand} -body {
    delays_agree bench [bench_netlist]
} -result 1

test symbol-exchanged-caught {with TRIM0 and TRIM3 exchanged both the pin order and the delay fail} -body {
    set netlist [xschem_netlist exchanged $schematic [exchanged_symbol]]
    list [pins_in_order exchanged $netlist] [delays_agree exchanged $netlist]
} -result {0 0}

test symbol-missing {a schematic whose symbol xschem cannot find is refused} -body {
    set empty [file join $runs no_symbols]
    file mkdir $empty
    set failed [catch {xschem_netlist missing $schematic $empty} message]
    puts "symbol: missing: $message"
    list $failed [string match "*found no symbol lpngd*" $message]
} -result {1 1}

test symbol-own-subckt {a symbol that makes xschem write its own empty lpngd is refused} -body {
    set folder [file join $runs not_primitive_symbol]
    file mkdir $folder
    set channel [open [file join $root symbols lpngd.sym] r]
    set text [read $channel]
    close $channel
    set channel [open [file join $folder lpngd.sym] w]
    puts -nonewline $channel [regsub -line {^spice_primitive=true\n} $text {}]
    close $channel
    set failed [catch {xschem_netlist not_primitive $schematic $folder} message]
    puts "symbol: not_primitive: $message"
    list $failed [string match "*.subckt lpngd of its own*" $message]
} -result {1 1}

test symbol-cut {a schematic cut off inside the lpngd instance is refused} -body {
    set channel [open $schematic r]
    set text [read $channel]
    close $channel
    set cut [file join $runs cut.sch]
    set channel [open $cut w]
    puts -nonewline $channel [string range $text 0 [string first "name=XDUT" $text]+6]
    close $channel
    set failed [catch {instance_nets [xschem_netlist cut $cut [file join $root symbols]]} message]
    puts "symbol: cut: $message"
    list $failed [string match "xschem failed on cut.sch*" $message]
} -result {1 1}

cleanupTests
