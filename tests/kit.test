# Kit figures against ngspice

source [file join [file dirname [file normalize [info script]]] setup.tcl]

set runs [file join $scratch kit]
file delete -force $runs

# Resistance of one rhigh unit by .op
proc rhigh_sim {name width length corner} {
    global runs
    set deck [join [list "rhigh unit $width x $length" [daysa::sim::models tt $corner typ] \
        "VR a 0 1" "XR a 0 0 rhigh w=${width}u l=${length}u" \
        ".control" "op" "let resistance = -1/i(vr)" "print resistance" ".endc" ".end"] \n]
    daysa::sim::figure [daysa::sim::run [file join $runs $name] $deck] resistance
}

test rhigh-unit-reference {one rhigh unit of the reference drawing matches ngspice within 0.5%} -body {
    set model [daysa::kit::unit_ohm rhigh 1.0 16.80]
    expr {[relative $model [rhigh_sim unit 1.0 16.80 typ]] < 0.005}
} -result 1

test rhigh-narrow {a 0.5 um unit of 147 squares simulates near 238 kOhm, as the model says} -body {
    set simulated [rhigh_sim narrow 0.5 73.5 typ]
    list [expr {[relative [daysa::kit::unit_ohm rhigh 0.5 73.5] $simulated] < 0.005}] \
        [expr {$simulated > 230e3 && $simulated < 245e3}]
} -result {1 1}

test rhigh-corners {the resistor corners scale the unit as the model says} -body {
    list [expr {[relative [daysa::kit::unit_ohm rhigh 1.0 16.80 bcs] [rhigh_sim bcs 1.0 16.80 bcs]] < 0.005}] \
        [expr {[relative [daysa::kit::unit_ohm rhigh 1.0 16.80 wcs] [rhigh_sim wcs 1.0 16.80 wcs]] < 0.005}]
} -result {1 1}

test rhigh-length-inverse {the unit length for a resistance gives that resistance back} -body {
    expr {[relative [daysa::kit::unit_ohm rhigh 1.0 [daysa::kit::unit_length rhigh 1.0 25e3]] 25e3] < 1e-9}
} -result 1

test pmos-overlap {the gate-drain overlap of sg13_hv_pmos per um of width matches ngspice within 3% at two lengths} -body {
    set deck [join [list "pmos overlap" [daysa::sim::models tt typ typ] "VG g 0 -0.8" "VD d 0 -1.0" \
        "XM1 d g 0 0 sg13_hv_pmos w=10u l=1u" "XM2 d g 0 0 sg13_hv_pmos w=10u l=2u" \
        ".control" "save all @n.xm1.nsg13_hv_pmos\[cgdol\] @n.xm2.nsg13_hv_pmos\[cgdol\]" "op" \
        "let short_ff = @n.xm1.nsg13_hv_pmos\[cgdol\] * 1e15 / 10" "let long_ff = @n.xm2.nsg13_hv_pmos\[cgdol\] * 1e15 / 10" \
        "print short_ff long_ff" ".endc" ".end"] \n]
    set output [daysa::sim::run [file join $runs overlap] $deck]
    set short [daysa::sim::figure $output short_ff]
    set long [daysa::sim::figure $output long_ff]
    puts [format "overlap %.4f fF/um at L = 1 um, %.4f fF/um at L = 2 um, model %.3f fF/um" $short $long $daysa::kit::pmos_overlap]
    list [expr {[relative $daysa::kit::pmos_overlap $short] < 0.03}] [expr {[relative $daysa::kit::pmos_overlap $long] < 0.03}]
} -result {1 1}

test rhigh-cap {the capacitance of a unit to substrate matches ngspice within 5%} -body {
    set deck [join [list "rhigh capacitance" [daysa::sim::models tt typ typ] \
        "VA a 0 dc 0 ac 1" "XR a a b rhigh w=1u l=16.8u" "VB b 0 0" \
        ".control" "ac lin 1 1meg 1meg" \
        "let farad = imag(i(vb))/(2*pi*1e6)" "print farad" ".endc" ".end"] \n]
    set simulated [daysa::sim::figure [daysa::sim::run [file join $runs cap] $deck] farad]
    expr {[relative [daysa::kit::rhigh_cap 1.0 16.8] $simulated] < 0.05}
} -result 1

# Capacitance of one cap_cmim unit by .ac
proc cmim_sim {name side corner} {
    global runs
    set deck [join [list "cap_cmim unit" [daysa::sim::models tt typ $corner] \
        "VA a 0 dc 0 ac 1" "XC a 0 cap_cmim w=${side}u l=${side}u" \
        ".control" "ac lin 1 1meg 1meg" \
        "let farad = -imag(i(va))/(2*pi*1e6)" "print farad" ".endc" ".end"] \n]
    daysa::sim::figure [daysa::sim::run [file join $runs $name] $deck] farad
}

test cmim-unit {one cap_cmim unit matches ngspice within 0.5% at typical and wcs} -body {
    list [expr {[relative [daysa::kit::cmim_farad 22.6 typ] [cmim_sim cmim 22.6 typ]] < 0.005}] \
        [expr {[relative [daysa::kit::cmim_farad 22.6 wcs] [cmim_sim cmim_wcs 22.6 wcs]] < 0.005}]
} -result {1 1}

test cmim-side-inverse {the side for a capacitance gives that capacitance back} -body {
    expr {[relative [daysa::kit::cmim_farad [daysa::kit::cmim_side 0.75e-12]] 0.75e-12] < 1e-9}
} -result 1

# On-resistance of the return switch by .op at each corner
foreach {corner process vdd temp} {tt tt 3.3 27 slow_cold ss 2.97 -40 fast_hot ff 3.63 125 ss_hot ss 2.97 125} {
    test nmos-on-$corner "the switch on-resistance at $corner matches ngspice within 3%" -body {
        set deck [join [list "switch on-resistance" [daysa::sim::models $process typ typ] ".temp $temp" \
            "VG g 0 $vdd" "VD d 0 0.01" "XM d g 0 0 sg13_hv_nmos w=5u l=0.45u" \
            ".control" "op" "let resistance = -0.01/i(vd)" "print resistance" ".endc" ".end"] \n]
        set simulated [daysa::sim::figure [daysa::sim::run [file join $runs on_$corner] $deck] resistance]
        expr {[relative [daysa::kit::nmos_on_ohm 5.0 0.45 $corner] $simulated] < 0.03}
    } -result 1
}

test sim-garbled {a deck that ngspice cannot read fails the run, and its log names the unknown device} -body {
    set folder [file join $runs garbled]
    set failed [catch {daysa::sim::run $folder "garbled\nXR a 0 0 nodevice w=1u\n.end"} message]
    puts "refused: $message"
    list $failed [string match "ngspice failed in *" $message] [logged $folder {unknown subckt: xr a 0 0 nodevice}]
} -result {1 1 1}

test sim-missing-figure {a figure that was never printed fails, naming it} -body {
    list [catch {daysa::sim::figure "other = 1.0\n" resistance} message] $message
} -result {1 {ngspice printed no figure 'resistance'}}

cleanupTests
