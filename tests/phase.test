# Closed-form delay against the phase of an .ac run

source [file join [file dirname [file normalize [info script]]] setup.tcl]

set runs [file join $scratch phase]
file delete -force $runs
set reference [file join $root targets reference.tcl]
lassign [daysa::ota::size_stage [daysa::target::load $reference] $tables] design
set code [dict get $design code]

# Compare the committed network cell with the design it was written from
test phase-committed {the committed network cell is the one that the reference target sizes to} -body {
    set channel [open [file join $root cells lpngd_net.spice] r]
    set committed [read $channel]
    close $channel
    expr {$committed eq [daysa::write::network_netlist $design targets/reference.tcl]}
} -result 1

# Group delay of the committed network cell by a centred phase difference
proc phase_delay {name frequency code} {
    global runs root
    set lines [list "lpngd_net phase derivative at $frequency Hz" [daysa::sim::models tt typ typ] \
        ".include [file join $root cells lpngd_net.spice]" \
        "VDD VDD 0 3.3" "VIN IN 0 dc 1.65 ac 1" "VEN EN 0 3.3"]
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "VT$bit TRIM$bit 0 [expr {($code >> $bit) & 1 ? 3.3 : 0.0}]"
    }
    set low [expr {$frequency * 0.995}]
    set high [expr {$frequency * 1.005}]
    lappend lines "XDUT IN NGD EN TRIM0 TRIM1 TRIM2 TRIM3 VDD 0 lpngd_net" \
        ".control" "ac lin 3 $low $high" \
        "let phase = cph(v(ngd))" \
        "let delay = -(phase\[2\] - phase\[0\]) / (2 * pi * ($high - $low))" \
        "print delay" ".endc" ".end"
    daysa::sim::figure [daysa::sim::run [file join $runs $name] [join $lines \n]] delay
}

foreach frequency {1e3 20e3 100e3} {
    test phase-$frequency "the closed form at code $code matches the phase derivative at $frequency Hz within 2%" -body {
        set closed [daysa::network::alone $design $code [expr {2.0 * acos(-1.0) * $frequency}]]
        set simulated [phase_delay f$frequency $frequency $code]
        puts [format "closed form %.5f us, ngspice %.5f us" [expr {$closed * 1e6}] [expr {$simulated * 1e6}]]
        expr {[relative $closed $simulated] < 0.02}
    } -result 1
}

test phase-code-moves {the delay follows the code: code 0 and code 15 differ by the array's range} -body {
    set ratio [expr {[phase_delay lowest 1e3 0] / [phase_delay highest 1e3 15]}]
    set drawing [dict get $design drawing]
    set expected [expr {double([dict get $drawing c0_units]) / ([dict get $drawing c0_units] + 15)}]
    puts [format "ratio %.4f, expected about %.4f" $ratio $expected]
    expr {abs($ratio - $expected) < 0.03}
} -result 1

cleanupTests
