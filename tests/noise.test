# Noise testbench

source [file join [file dirname [file normalize [info script]]] setup.tcl]

set runs [file join $scratch noise]
file delete -force $runs

# Integrated noise of a lone resistor from OUT to VDD/2, whose pole with the bench's 5 pF lies far above 100 kHz
# The sources that hold OUT at VDD/2 and draw the running supply current add no noise.
proc resistor_noise {name ohms {params {}}} {
    global root runs
    set cell [stand_in_cell $runs $name [list "RN OUT MID $ohms" "VMID MID VSS 1.65" "ISUP VDD VSS 20u"]]
    daysa::bench::run [file join $runs $name] [file join $root benches noise.sp] tt [list $cell] $params
}

# Thermal noise 4kTR over the band from 1 Hz to 100 kHz, in uV
proc by_hand {ohms} {
    set boltzmann 1.380649e-23
    expr {sqrt(4.0 * $boltzmann * 300.15 * $ohms * (100e3 - 1.0)) * 1e6}
}

foreach ohms {1e3 4e3} {
    test noise-resistor-[expr {int($ohms)}] "a lone [expr {int($ohms)}] Ohm resistor gives 4kTR times the bandwidth within 1%" -body {
        set figures [resistor_noise r[expr {int($ohms)}] $ohms]
        if {![dict exists $figures vn_out_uv]} {
            error "the noise bench printed no vn_out_uv"
        }
        set hand [by_hand $ohms]
        puts [format "%g Ohm: bench %.4f uV, 4kTR over 1 Hz to 100 kHz %.4f uV" $ohms [dict get $figures vn_out_uv] $hand]
        expr {[relative [dict get $figures vn_out_uv] $hand] < 0.01}
    } -result 1
}

# Bad input must fail for its own reason, which the run's log gives
test noise-missing-cell {the bench fails without the stage netlist} -body {
    refused missing noise.sp {} {} {unknown subckt: xdut}
} -result {1 1}

test noise-garbled-supply {the bench fails on a supply that is not a number} -body {
    refused garbled noise.sp [list [stand_in_cell $runs garbled_cell [list "RN OUT VSS 1k"]]] {vdd x1y} {vdd=\{?x1y}
} -result {1 1}

cleanupTests
