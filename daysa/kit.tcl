# Kit figures for SG13G2

namespace eval daysa::kit {
    # rhigh from the kit model: the subcircuit and the model each take 0.04 um off the
    # drawn width, and each head adds 80 ohm um over the width.
    variable rhigh {
        sheet {typ 1360.0 bcs 1020.0 wcs 1700.0}
        width_change -0.08
        head 80.0
        tc1 -2300e-6
        tc2 2.1e-6
        area_cap 90e-18
        edge_cap 25e-18
        head_length 0.86
    }

    # rppd from the kit model: the subcircuit and the model each add 0.006 um to the
    # drawn width, and each head adds 35 ohm um over the drawn width. The heads carry
    # their own -950 ppm/K, which moves a unit of 9 kOhm or more by under 0.1% from
    # -40 to 125 C, so tc1 and tc2 of the body stand for the whole unit.
    variable rppd {
        sheet {typ 260.0 bcs 234.0 wcs 286.0}
        width_change 0.012
        head 35.0
        tc1 170e-6
        tc2 0.4e-6
    }

    # cap_cmim from the kit model, in fF per um2 and fF per um of edge
    variable cmim {
        area {typ 1.5 bcs 1.35 wcs 1.65}
        edge 0.04
        side_min 2.0
        side_max 30.0
    }

    # On-resistance of sg13_hv_nmos times W/L, gate at VDD, source and drain near VSS,
    # read at W = 5 um. A 1 um device is 6% higher. The last entry is the slow process
    # at 125 C, a crossing corner.
    variable nmos_on {
        tt 3140.0
        slow_cold 2748.0
        fast_hot 3773.0
        ss_hot 4900.0
    }

    # Capacitance that a switch adds to NGD, fF per um of width, from the
    # source junction at 0.8 V (0.66 fF) and the gate when on
    variable switch_cap 1.2

    # Gate-drain overlap of sg13_hv_pmos, fF per um of width, which the tables' intrinsic cgg leaves out
    variable pmos_overlap 0.17

    # Drawing grid
    variable grid 0.01
}

# Snap a length to the drawing grid
proc daysa::kit::snap {length} {
    variable grid
    return [expr {round($length / $grid) * $grid}]
}

# Resistance of one unit of a resistor kind at 27 C
proc daysa::kit::unit_ohm {kind width length {corner typ}} {
    variable $kind
    set model [set $kind]
    set effective [expr {$width + [dict get $model width_change]}]
    if {$effective <= 0} {
        error "$kind width $width um is below the kit's width loss"
    }
    return [expr {[dict get $model sheet $corner] * $length / $effective + 2.0 * [dict get $model head] / $width}]
}

# Length of a unit of a resistor kind for a given resistance at typical
proc daysa::kit::unit_length {kind width ohm} {
    variable $kind
    set model [set $kind]
    set effective [expr {$width + [dict get $model width_change]}]
    set body [expr {$ohm - 2.0 * [dict get $model head] / $width}]
    return [expr {$body * $effective / [dict get $model sheet typ]}]
}

# Scale of a resistor kind with temperature
proc daysa::kit::unit_temp_scale {kind temp} {
    variable $kind
    set model [set $kind]
    set delta [expr {$temp - 27.0}]
    return [expr {1.0 + [dict get $model tc1] * $delta + [dict get $model tc2] * $delta * $delta}]
}

# Capacitance to substrate of one rhigh unit, both terminals, in F (um-based model)
proc daysa::kit::rhigh_cap {width length} {
    variable rhigh
    set body [expr {$length + [dict get $rhigh head_length]}]
    set area [expr {$body * $width}]
    set edge [expr {2.0 * ($body + $width)}]
    return [expr {[dict get $rhigh area_cap] * $area + [dict get $rhigh edge_cap] * $edge}]
}

# Capacitance of one square cap_cmim unit in F
proc daysa::kit::cmim_farad {side {corner typ}} {
    variable cmim
    set area [dict get $cmim area $corner]
    return [expr {($area * $side * $side + [dict get $cmim edge] * 4.0 * $side) * 1e-15}]
}

# Side of a square cap_cmim unit for a given capacitance
proc daysa::kit::cmim_side {farad} {
    variable cmim
    set femto [expr {$farad * 1e15}]
    set area [dict get $cmim area typ]
    set edge [expr {4.0 * [dict get $cmim edge]}]
    return [expr {(-$edge + sqrt($edge * $edge + 4.0 * $area * $femto)) / (2.0 * $area)}]
}

# On-resistance of sg13_hv_nmos at a corner
proc daysa::kit::nmos_on_ohm {width length corner} {
    variable nmos_on
    return [expr {[dict get $nmos_on $corner] * $length / $width}]
}
