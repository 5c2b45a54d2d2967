# Plates of switched-off trim groups

source [file join [file dirname [file normalize [info script]]] setup.tcl]

set runs [file join $scratch plate]
file delete -force $runs

# Hold IN high with the off plates at VSS, as after a long hold with leakage, then let IN fall
proc plate_run {name netlist} {
    global runs
    set lines [list "plate of an off trim group" [daysa::sim::models tt typ typ] \
        ".include $netlist" "VDD VDD 0 3.3" "VIN IN 0 pwl 0 2.4 100u 2.4 101u 0.9" "VEN EN 0 3.3" \
        "VT0 TRIM0 0 0" "VT1 TRIM1 0 3.3" "VT2 TRIM2 0 3.3" "VT3 TRIM3 0 0" \
        "XDUT IN NGD EN TRIM0 TRIM1 TRIM2 TRIM3 VDD 0 lpngd_net" \
        ".ic v(xdut.top0)=0 v(xdut.top3)=0" \
        ".control" "tran 0.1u 110u" \
        "meas tran plate_hold find v(xdut.top3) at=99u" \
        "meas tran plate_min min v(xdut.top3) from=99u to=110u" \
        ".endc" ".end"]
    set output [daysa::sim::run [file join $runs $name] [join $lines \n]]
    list [daysa::sim::figure $output plate_hold] [daysa::sim::figure $output plate_min]
}

# Judge a run: the plate is back at IN before the fall and stays clear of a forward junction
proc plate_holds {figures} {
    lassign $figures hold least
    puts [format "plate at the end of the hold %.3f V, lowest after the fall %.3f V" $hold $least]
    expr {abs($hold - 2.4) < 0.01 && $least > -0.3}
}

test plate-tie {an off group's plate follows IN and never nears a forward junction} -body {
    plate_holds [plate_run tie [file join $root cells lpngd_net.spice]]
} -result 1

test plate-tie-caught {without the ties the same measure fails} -body {
    set copy [file join $runs copy]
    file mkdir $copy
    file copy [file join $root daysa] [file join $copy daysa]
    file copy [file join $root targets] [file join $copy targets]
    file copy [file join $root signoff] [file join $copy signoff]
    exec patch -d $copy -p1 -s < [file join $root tests faults no_plate_tie.patch]
    exec [info nameofexecutable] [file join $copy daysa daysa] size [file join $copy targets reference.tcl] \
        -o [file join $copy out]
    plate_holds [plate_run untied [file join $copy out cells lpngd_net.spice]]
} -result 0

cleanupTests
