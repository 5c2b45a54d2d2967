# OTA and bias sizing from the gm/ID tables

namespace eval daysa::ota {
    variable pi [expr {acos(-1.0)}]

    variable plan {
        cc 1e-12
        load_cap 5e-12
        bias_current 2e-6
        bias_ratio 4
        pair {gm_id 15.0 l 1.0}
        mirror {gm_id 8.0 l 2.0}
        nmos {gm_id 12.0 l 2.0}
        core_lengths {2.0 4.0 8.0 16.0}
        spread_target 0.035
        pole_factor 2.2
        nmos_floor 6e-6
        rz_factor 3.0
        wiring {x1 80e-15 out 200e-15 feedback 67e-15}
        finger_max 10.0
        rs_width 1.0
        rs_units 8
        rs_dummies 2
        supply_max 60e-6
        gbw_step 0.5e6
        gbw_max 10e6
        bound_supply 45e-6
        bound_phase 60.0
        passes 4
        thermal_voltage 0.025852
        startup {kick_w 1.0 kick_l 1.0 leak_w 0.3 leak_l 10.0 logic_w 1.0 logic_l 0.5 logic_nw 0.5}
        switch {w 1.0 l 0.5}
    }
}

# Read one figure of the plan
proc daysa::ota::planned {args} {
    variable plan
    return [dict get $plan {*}$args]
}

# Load the tables of every corner
proc daysa::ota::tables {folder} {
    set tables [dict create]
    foreach corner {tt slow_cold fast_hot} {
        dict set tables $corner [daysa::tables::load $folder $corner]
    }
    dict set tables mismatch [daysa::tables::mismatch $folder]
    return $tables
}

# Table row of a device at a gate voltage, interpolated
proc daysa::ota::at_vgs {table device length vgs} {
    set rows [daysa::tables::rows $table $device $length]
    if {$vgs < [lindex $rows 0 0] || $vgs > [lindex $rows end 0]} {
        error [format "%s at L = %s um has no row at a VGS of %.3f V" $device $length $vgs]
    }
    for {set index 1} {$index < [llength $rows]} {incr index} {
        if {[lindex $rows $index 0] >= $vgs} {
            return [daysa::tables::blend [lindex $rows [expr {$index - 1}]] [lindex $rows $index] 0 $vgs]
        }
    }
    return [lindex $rows end]
}

# Table row of a device at a density, as named quantities
proc daysa::ota::point {table device length density} {
    return [daysa::tables::named [daysa::tables::at_density $table $device $length $density]]
}

# Fingers of a device width, none wider than the plan allows
proc daysa::ota::fingers {width} {
    return [expr {max(1, int(ceil($width / [planned finger_max] - 1e-9)))}]
}

# Width snapped so that every finger lies on the grid
proc daysa::ota::snap_width {width} {
    set count [fingers $width]
    return [expr {$count * [daysa::kit::snap [expr {max(0.3, $width / $count)}]]}]
}

# Source resistor at a corner and temperature
proc daysa::ota::rs_ohm {drawing corner temp} {
    set unit [daysa::kit::unit_ohm rppd [dict get $drawing rs_w] [dict get $drawing rs_l] [daysa::sim::corner $corner res]]
    return [expr {[dict get $drawing rs_units] * $unit * [daysa::kit::unit_temp_scale rppd $temp]}]
}

# Bias current where the constant-gm loop settles at a corner
# The wide device sits in its own well, so both devices see VSB = 0 as the tables do.
proc daysa::ota::bias_current {table drawing rs} {
    set length [planned mirror l]
    set narrow [dict get $drawing p1_w]
    set wide [dict get $drawing p2_w]
    set low 1e-9
    set high 1e-4
    for {set step 0} {$step < 80} {incr step} {
        set current [expr {sqrt($low * $high)}]
        set gap [expr {[dict get [point $table pmos $length [expr {$current / $narrow}]] vgs] - \
            [dict get [point $table pmos $length [expr {$current / $wide}]] vgs]}]
        if {$gap > $current * $rs} {
            set low $current
        } else {
            set high $current
        }
    }
    return [expr {sqrt($low * $high)}]
}

# Slope factor from the weak-inversion peak of gm/ID
proc daysa::ota::slope_factor {table device length temp} {
    set peak 0.0
    foreach row [daysa::tables::rows $table $device $length] {
        set peak [expr {max($peak, [lindex $row 2])}]
    }
    set thermal [expr {[planned thermal_voltage] * ($temp + 273.15) / 300.15}]
    return [expr {1.0 / ($thermal * $peak)}]
}

# Size the OTA, its bias and compensation for a sized network and gain divider, and refuse
# one that draws more than the specification allows
proc daysa::ota::size {tables alpha gain {gbw {}}} {
    set design [drawn $tables $alpha $gain $gbw]
    foreach corner {tt slow_cold fast_hot} {
        set supply [dict get $design predicted $corner supply]
        if {$supply > [planned supply_max]} {
            error [format "at gain %.3f the OTA would draw %.1f uA at %s, above the %.0f uA that the active supply row allows" \
                [dict get $gain gain] [expr {$supply * 1e6}] $corner [expr {[planned supply_max] * 1e6}]]
        }
    }
    return $design
}

# Size the OTA for a GBW at typical, the plan's where none is given, and predict it at every corner
proc daysa::ota::drawn {tables alpha gain {gbw {}}} {
    variable pi
    set tt [dict get $tables tt]
    set cold [dict get $tables slow_cold]
    if {$gbw eq {}} {
        set gbw [daysa::network::planned gbw]
    }
    set bias [planned bias_current]
    set ratio [planned bias_ratio]
    set p_length [planned mirror l]
    set n_length [planned nmos l]
    set pair_length [planned pair l]
    set drawing [dict create]

    # Compensation capacitor and input pair
    set side [daysa::kit::snap [daysa::kit::cmim_side [planned cc]]]
    set cc [daysa::kit::cmim_farad $side]
    dict set drawing cc_side $side
    set gm1 [expr {2.0 * $pi * $gbw * $cc}]
    set pair_point [daysa::tables::named [daysa::tables::at_gm_id $tt pmos $pair_length [planned pair gm_id]]]
    set branch [expr {$gm1 / [planned pair gm_id]}]
    set half_width [daysa::kit::snap [expr {$branch / [dict get $pair_point density] / 2.0}]]
    dict set drawing pair_w $half_width
    set tail [expr {2.0 * $gm1 / [planned pair gm_id]}]

    # Constant-gm core and its source resistor
    set mirror_point [daysa::tables::named [daysa::tables::at_gm_id $tt pmos $p_length [planned mirror gm_id]]]
    set p_density [dict get $mirror_point density]
    dict set drawing p1_w [snap_width [expr {$bias / $p_density}]]
    dict set drawing p2_w [expr {$ratio * [dict get $drawing p1_w]}]
    dict set drawing p2_ng [expr {$ratio * [fingers [dict get $drawing p1_w]]}]
    set wide_vgs [dict get [point $tt pmos $p_length [expr {$bias / [dict get $drawing p2_w]}]] vgs]
    set narrow_vgs [dict get [point $tt pmos $p_length [expr {$bias / [dict get $drawing p1_w]}]] vgs]
    set rs_target [expr {($narrow_vgs - $wide_vgs) / $bias}]
    set units [planned rs_units]
    dict set drawing rs_units $units
    dict set drawing rs_w [planned rs_width]
    dict set drawing rs_l [daysa::kit::snap [daysa::kit::unit_length rppd [planned rs_width] [expr {$rs_target / $units}]]]

    # Bias current at every corner
    set currents [dict create]
    foreach corner {tt slow_cold fast_hot} {
        set rs [rs_ohm $drawing $corner [daysa::sim::corner $corner temp]]
        dict set currents $corner [bias_current [dict get $tables $corner] $drawing $rs]
    }
    set scale [expr {[dict get $currents tt] / $bias}]
    set p_width [dict get $drawing p1_w]
    dict set drawing tail_w [snap_width [expr {$p_width * $tail / $bias}]]

    # Second stage: gm6 for the output pole at slow_cold, where the bias is lowest
    # The PMOS load also feeds the divider, so it carries the NMOS current plus VOUT/(Rf+Rg).
    set beta [expr {[dict get $gain rg] / ([dict get $gain rf] + [dict get $gain rg])}]
    set gm6_min [expr {[planned pole_factor] * 2.0 * $pi * $beta * $gbw * [planned load_cap]}]
    set n_gm_id [planned nmos gm_id]
    set cold_point [daysa::tables::named [daysa::tables::at_gm_id $cold nmos $n_length $n_gm_id]]
    set cold_current [expr {max([planned nmos_floor], $gm6_min / $n_gm_id)}]
    dict set drawing m6_w [snap_width [expr {$cold_current / [dict get $cold_point density]}]]
    set cold_divider [expr {[daysa::sim::corner slow_cold vdd] / 2.0 / \
        [daysa::gain::divider_ohm $gain wcs [daysa::sim::corner slow_cold temp]]}]
    set cold_scale [expr {[dict get $currents slow_cold] / [dict get $currents tt]}]
    set load [expr {($cold_current + $cold_divider) / $cold_scale}]
    dict set drawing m7_w [snap_width [expr {$p_width * $load / [dict get $currents tt]}]]

    # Mirror load and NMOS bias at the second stage's density
    set divider [expr {[daysa::sim::corner tt vdd] / 2.0 / [daysa::gain::divider_ohm $gain typ 27.0]}]
    set second [expr {$load - $divider}]
    set n_density [expr {$second / [dict get $drawing m6_w]}]
    dict set drawing m3_w [snap_width [expr {$tail * $scale / 2.0 / $n_density}]]
    dict set drawing n_w [snap_width [expr {$bias / $n_density}]]

    # Nulling resistor: triode conductance is n times gm at the same overdrive
    set n_point [point $tt nmos $n_length $n_density]
    set gm6 [expr {$second * [dict get $n_point gm_id]}]
    set slope [slope_factor $tt nmos $n_length 27.0]
    set per_width [expr {$slope * [dict get $n_point gm_id] * $n_density}]
    set rz [expr {[planned rz_factor] / $gm6}]
    dict set drawing rz_w [daysa::kit::snap [expr {max(0.3, 1.0 / $rz / $per_width)}]]

    dict set drawing p_l $p_length
    dict set drawing n_l $n_length
    dict set drawing pair_l $pair_length
    foreach key {kick_w kick_l leak_w leak_l logic_w logic_l logic_nw} {
        dict set drawing $key [planned startup $key]
    }
    dict set drawing switch_w [planned switch w]
    dict set drawing switch_l [planned switch l]
    set design [dict create drawing $drawing currents $currents beta $beta gm6_min $gm6_min cc $cc \
        rs_target $rs_target alpha $alpha]

    # Lengthen the NMOS bias mirror until the supply spreads little enough over mismatch
    # Its VGS stays that of the cascodes, so that VBN still equals X1 and the nulling resistor keeps its drive.
    set mismatch [dict get $tables mismatch]
    foreach length [planned core_lengths] {
        dict set design drawing core_w [core_width $tt $design $length]
        dict set design drawing core_l $length
        set spread [spread $tables $design $mismatch]
        if {[dict get $spread ratio] <= [planned spread_target]} {
            break
        }
    }
    if {[dict get $spread ratio] > [planned spread_target]} {
        error [format "the supply current would spread by %.2f%% of its mean over mismatch with the bias mirror at L = %s um, above the %.2f%% that the sizing allows" \
            [expr {[dict get $spread ratio] * 100.0}] [dict get $design drawing core_l] [expr {[planned spread_target] * 100.0}]]
    }
    dict set design spread $spread
    dict set design predicted [predict $tables $design $gain]
    return $design
}

# Width of the NMOS bias mirror at a length, at which it carries the typical bias at the cascodes' VGS
proc daysa::ota::core_width {table design length} {
    set bias [dict get $design currents tt]
    set cascode_vgs [dict get [point $table nmos [dict get $design drawing n_l] [expr {$bias / [dict get $design drawing n_w]}]] vgs]
    set density [dict get [daysa::tables::named [at_vgs $table nmos $length $cascode_vgs]] density]
    return [snap_width [expr {$bias / $density}]]
}

# Spread of the supply current over mismatch at typical, from the measured Pelgrom coefficients
# Each device's threshold offset is taken alone through the linearised constant-gm loop and the
# PMOS mirrors, and the offsets add in power. The loop sets VSG(MP1) - VSG(MP2) = I*RS, so an offset
# moves the current by that offset over the loop's slope, the drop over RS less 1/(gm/ID) of MP1
# plus 1/(gm/ID) of MP2.
proc daysa::ota::spread {tables design mismatch} {
    set table [dict get $tables tt]
    set drawing [dict get $design drawing]
    set bias [dict get $design currents tt]
    set p_length [dict get $drawing p_l]
    set g1 [dict get [point $table pmos $p_length [expr {$bias / [dict get $drawing p1_w]}]] gm_id]
    set g2 [dict get [point $table pmos $p_length [expr {$bias / [dict get $drawing p2_w]}]] gm_id]
    set gn [dict get [point $table nmos [dict get $drawing core_l] [expr {$bias / [dict get $drawing core_w]}]] gm_id]
    set drop [expr {$bias * [rs_ohm $drawing tt 27.0]}]
    set slope [expr {$drop - 1.0 / $g1 + 1.0 / $g2}]
    set tail [mirrored $design tail_w tt]
    set load [mirrored $design m7_w tt]
    set supply [expr {2.0 * $bias + $tail + $load}]

    # Offset of each device in volts for one sigma
    set sigmas [dict create]
    foreach {name type width length} [list MP1 pmos p1_w p_l MP2 pmos p2_w p_l MN1 nmos core_w core_l \
            MN2 nmos core_w core_l M5 pmos tail_w p_l M7 pmos m7_w p_l] {
        set area [expr {[dict get $drawing $width] * [dict get $drawing $length]}]
        dict set sigmas $name [expr {[dict get $mismatch $type] / sqrt($area)}]
    }

    # Supply shift for each offset alone
    set total 0.0
    dict for {name sigma} $sigmas {
        set offset [dict create MP1 0.0 MP2 0.0 MN1 0.0 MN2 0.0 M5 0.0 M7 0.0]
        dict set offset $name $sigma
        set error [expr {$gn * ([dict get $offset MN2] - [dict get $offset MN1])}]
        set second [expr {($error / $g1 + [dict get $offset MP1] - [dict get $offset MP2]) / $slope}]
        set first [expr {$second + $error}]
        set shift [expr {$bias * ($first + $second) \
            + $tail * ($first + $g1 * ([dict get $offset MP1] - [dict get $offset M5])) \
            + $load * ($first + $g1 * ([dict get $offset MP1] - [dict get $offset M7]))}]
        set total [expr {$total + $shift ** 2}]
    }
    set sigma [expr {sqrt($total)}]
    return [dict create sigma $sigma mean $supply ratio [expr {$sigma / $supply}] slope $slope]
}

# Drawn current of a PMOS mirror branch at a corner
proc daysa::ota::mirrored {design key corner} {
    set drawing [dict get $design drawing]
    return [expr {[dict get $design currents $corner] * [dict get $drawing $key] / [dict get $drawing p1_w]}]
}

# Predicted figures of the drawn OTA at every corner
proc daysa::ota::predict {tables design gain} {
    variable pi
    set drawing [dict get $design drawing]
    set predicted [dict create]
    foreach corner {tt slow_cold fast_hot} {
        set table [dict get $tables $corner]
        set temp [daysa::sim::corner $corner temp]
        set vdd [daysa::sim::corner $corner vdd]
        set bias [dict get $design currents $corner]
        set tail [mirrored $design tail_w $corner]
        set load [mirrored $design m7_w $corner]
        set divider_ohm [daysa::gain::divider_ohm $gain [daysa::sim::corner $corner res] $temp]
        set out [expr {$vdd / 2.0}]
        set second [expr {$load - $out / $divider_ohm}]
        set cc [daysa::kit::cmim_farad [dict get $drawing cc_side] [daysa::sim::corner $corner cap]]

        # Small-signal figures of each stage
        set pair [point $table pmos [dict get $drawing pair_l] [expr {$tail / 2.0 / [dict get $drawing pair_w] / 2.0}]]
        set gm1 [expr {[dict get $pair gm_id] * $tail / 2.0}]
        set mirror [point $table nmos [dict get $drawing n_l] [expr {$tail / 2.0 / [dict get $drawing m3_w]}]]
        set driver [point $table nmos [dict get $drawing n_l] [expr {$second / [dict get $drawing m6_w]}]]
        set source [point $table pmos [dict get $drawing p_l] [expr {$bias / [dict get $drawing p1_w]}]]
        set gm3 [expr {[dict get $mirror gm_id] * $tail / 2.0}]
        set gm6 [expr {[dict get $driver gm_id] * $second}]
        set gain1 [expr {$gm1 / (($tail / 2.0) * ([dict get $pair gds_id] + [dict get $mirror gds_id]))}]
        set gain2 [expr {$gm6 / ($second * [dict get $driver gds_id] + $load * [dict get $source gds_id] + 1.0 / $divider_ohm)}]
        set gbw [expr {$gm1 / (2.0 * $pi * $cc)}]

        # Output pole; the load's drain adds about 1 fF per um of its width
        # The wiring at X1, at OUT with SENSE, and at FB is that of the extracted reference stage, whose
        # routes every target repeats; without it the margin was predicted 3 to 6 deg above the extraction.
        set wiring [planned wiring]
        set load_cap [expr {[planned load_cap] + [dict get $drawing m7_w] * 1e-15 + [dict get $wiring out]}]
        set first_cap [expr {[dict get $driver cgg] * [dict get $drawing m6_w] + [dict get $wiring x1]}]
        set output_pole [expr {$gm6 * $cc / (2.0 * $pi * ($first_cap * $cc + $first_cap * $load_cap + $load_cap * $cc))}]

        # Loop crossing where beta times the two-pole gain falls to one
        set corner_frequency [expr {[dict get $design beta] * $gbw}]
        set square [expr {($output_pole ** 2) / 2.0 * (-1.0 + sqrt(1.0 + 4.0 * ($corner_frequency / $output_pole) ** 2))}]
        set crossing [expr {sqrt($square)}]

        # Other poles and the zero against the loop crossing
        set mirror_pole [expr {$gm3 / (2.0 * $pi * 2.0 * [dict get $mirror cgg] * [dict get $drawing m3_w])}]
        set input_cap [expr {[dict get $pair cgg] * 2.0 * [dict get $drawing pair_w]}]
        set feedback_pole [expr {1.0 / (2.0 * $pi * [daysa::gain::divider_ohm $gain typ 27.0] * \
            [dict get $design beta] * (1.0 - [dict get $design beta]) * ($input_cap + [dict get $wiring feedback]))}]
        set rz_point [point $table nmos [dict get $drawing n_l] [expr {$bias / [dict get $drawing n_w]}]]
        set slope [slope_factor $table nmos [dict get $drawing n_l] $temp]
        set rz [expr {1.0 / ($slope * [dict get $rz_point gm_id] * $bias / [dict get $drawing n_w] * [dict get $drawing rz_w])}]
        set rz_pole [expr {1.0 / (2.0 * $pi * $rz * $first_cap)}]
        set phase [expr {90.0 - [degrees $crossing $output_pole] - [degrees $crossing $mirror_pole] \
            - [degrees $crossing $feedback_pole] - [degrees $crossing $rz_pole]}]
        set offset [expr {1.0 / $gm6 - $rz}]
        if {abs($offset) > 1e-3} {
            set zero [expr {1.0 / (2.0 * $pi * $cc * $offset)}]
            set phase [expr {$phase - [degrees $crossing $zero]}]
        }

        # Supply current and output rise after EN
        set supply [expr {2.0 * $bias + $tail + $load}]
        # Charge OUT from the load less the divider; the first stage slews CC no faster than the tail allows
        set rise_rate [expr {($load - $out / $divider_ohm) / ([planned load_cap] + $cc)}]
        set slew [expr {min($tail / $cc, $rise_rate)}]

        # The trim runs at 27 C, where the bias resistor alone moves the GBW of the constant-gm bias
        set tau [expr {1.0 / (2.0 * $pi * $corner_frequency)}]
        set trim_scale [expr {[rs_ohm $drawing $corner 27.0] / [rs_ohm $drawing $corner $temp]}]
        dict set predicted $corner [dict create bias $bias tail $tail load $load second $second \
            gm1 $gm1 gm6 $gm6 gbw $gbw dc_gain [expr {$gain1 * $gain2}] crossing $crossing \
            tau_amp $tau tau_trim [expr {$tau * $trim_scale}] input_cap $input_cap \
            output_pole $output_pole phase_margin $phase rz $rz supply $supply slew $slew \
            rise_rate $rise_rate rise [expr {$out / $rise_rate}] vout $out]
    }
    return $predicted
}

# Phase of a real pole or zero at a frequency, in degrees; a negative location is a right-half-plane zero
proc daysa::ota::degrees {frequency location} {
    variable pi
    return [expr {atan($frequency / $location) * 180.0 / $pi}]
}

# Biased devices at typical: name, role, type, width, length, current and gm/ID
proc daysa::ota::devices {tables design} {
    set table [dict get $tables tt]
    set drawing [dict get $design drawing]
    set typical [dict get $design predicted tt]
    set bias [dict get $typical bias]
    set tail [dict get $typical tail]
    set rows {}
    foreach {names role type width length current} [list \
            {M1A M1B M2A M2B} "input pair" pmos pair_w pair_l [expr {$tail / 4.0}] \
            {M3 M4} "mirror load" nmos m3_w n_l [expr {$tail / 2.0}] \
            {M5} "tail source" pmos tail_w p_l $tail \
            {M6} "second stage" nmos m6_w n_l [dict get $typical second] \
            {M7} "second-stage load" pmos m7_w p_l [dict get $typical load] \
            {MP1} "bias core" pmos p1_w p_l $bias \
            {MP2} "bias core, own well" pmos p2_w p_l $bias \
            {MN1 MN2} "bias mirror" nmos core_w core_l $bias \
            {MN1C MN2C} "bias cascode" nmos n_w n_l $bias] {
        set w [dict get $drawing $width]
        set l [dict get $drawing $length]
        set gm_id [dict get [point $table $type $l [expr {$current / $w}]] gm_id]
        foreach name $names {
            lappend rows [list $name $role $type $w $l $current $gm_id]
        }
    }

    # Devices that carry no current once the bias runs
    foreach {name role type width length} [list \
            MRZ "nulling resistor, triode" nmos rz_w n_l \
            MSD "start-up leak, diode" pmos leak_w leak_l \
            MSG "start-up leak, gate on VNC" pmos leak_w leak_l \
            MSN "start-up sense, copy of the bias current" nmos n_w n_l \
            MK "start-up kick" nmos kick_w kick_l \
            MKE "start-up kick enable" nmos switch_w switch_l \
            MIP "EN inverter" pmos logic_w logic_l \
            MIN "EN inverter" nmos logic_nw logic_l \
            MOP "power-down switch, VBP" pmos switch_w switch_l \
            MON1 "power-down switch, VBN" nmos switch_w switch_l \
            MON2 "power-down switch, VNC" nmos switch_w switch_l \
            MON3 "power-down switch, D1" nmos switch_w switch_l \
            MON4 "power-down switch, X1" nmos switch_w switch_l] {
        lappend rows [list $name $role $type [dict get $drawing $width] [dict get $drawing $length] 0.0 {}]
    }
    return $rows
}

# Figures of a sized OTA that the network is solved with
# The tail follows the input in the closed loop, so the gate capacitance of the INP half
# loads NGD divided by one plus the loop gain at 1 kHz, and only its overlap to the drain in full.
proc daysa::ota::amplifier {design} {
    set typical [dict get $design predicted tt]
    set gain [dict get $typical dc_gain]
    set open [expr {$gain / sqrt(1.0 + ($gain * 1e3 / [dict get $typical gbw]) ** 2)}]
    set overlap [expr {2.0 * [dict get $design drawing pair_w] * $daysa::kit::pmos_overlap * 1e-15}]
    set sized [dict create gbw [dict get $typical gbw] \
        ota_input_cap [expr {$overlap + [dict get $typical input_cap] / (1.0 + [dict get $design beta] * $open)}]]
    foreach corner {tt slow_cold fast_hot} {
        set res [daysa::sim::corner $corner res]
        dict set sized trim_tau $res [dict get $design predicted $corner tau_trim]
        dict set sized trim_cap $res [daysa::sim::corner $corner cap]
        dict set sized corner_tau $corner [dict get $design predicted $corner tau_amp]
    }

    # CC at each capacitor corner, for the pairings of the trim
    foreach cap {typ bcs wcs} {
        dict set sized cc $cap [daysa::kit::cmim_farad [dict get $design drawing cc_side] $cap]
    }
    return $sized
}

# Size the stage at a GBW: the network with the plan's amplifier at that GBW, the divider for the drawn
# network and the OTA, then the network again with that OTA's figures until the OTA no longer changes
# A raised or given GBW is held to the bound after the last pass, so its OTA is sized here unchecked.
proc daysa::ota::stage_at {target tables gbw {checked 1}} {
    set sized [dict create gbw $gbw]
    for {set pass 0} {$pass < [planned passes]} {incr pass} {
        set design [daysa::network::size $target $sized]
        lassign [daysa::network::drawn_ohms [dict get $design drawing]] r r1
        set gain [daysa::gain::size [expr {$r1 / ($r + $r1)}]]
        if {$checked} {
            set ota [size $tables [dict get $gain alpha] $gain $gbw]
        } else {
            set ota [drawn $tables [dict get $gain alpha] $gain $gbw]
        }
        set previous $sized
        set sized [amplifier $ota]
        if {$sized eq $previous} {
            dict set design amplifier $sized
            dict set ota devices [devices $tables $ota]
            return [list $design $gain $ota]
        }
    }
    error "the network and the OTA still change after [planned passes] passes"
}

# Size a target at the GBW that it gives, or at the plan's, and where no network fits there,
# at the lowest GBW of the steps above it that fits within the bound
proc daysa::ota::size_stage {target folder} {
    set tables [tables $folder]
    set mega 1e6
    if {[dict exists $target gbw_mhz]} {
        set gbw [expr {[dict get $target gbw_mhz] * $mega}]
        set parts [stage_at $target $tables $gbw 0]
        set miss [bound_words [bound_figures $tables $gbw [list fits $parts]]]
        if {$miss ne {}} {
            error [format "gbw_mhz %g lies past the bound of the GBW: %s" [dict get $target gbw_mhz] $miss]
        }
        return [chosen $parts $gbw given]
    }

    set start [daysa::network::planned gbw]
    lassign [fit_at $target $tables $start 1] outcome parts
    if {$outcome eq "fits"} {
        return [chosen $parts $start default]
    }
    set refusal [format "at %.1f MHz %s" [expr {$start / $mega}] $parts]
    lassign [raise_gbw $start [planned gbw_step] [planned gbw_max] [list daysa::ota::fit_at $target $tables] \
        [list daysa::ota::bound_figures $tables]] outcome gbw value
    set at [format "%.1f MHz" [expr {$gbw / $mega}]]
    switch -- $outcome {
        fits {
            return [chosen $value $gbw raised]
        }
        past {
            error "$refusal; the target fits first at $at, which lies past the bound of the GBW: $value"
        }
        none {
            error [format "%s; the target fits at no GBW up to the bound of the GBW, which %s passes even at the highest gain of %.2f: %s" \
                $refusal $at [daysa::network::planned gain_max] $value]
        }
    }
    error "$refusal; the target fits at no GBW up to $at"
}

# Raise the GBW in steps from a start until the stage fits or the bound is passed, and return what
# ended the steps: fits with the GBW and the parts, past or none with the GBW and the words of the bound,
# or end with the last GBW. fit returns fits and the parts or none and the refusal at a GBW, and figures
# returns the supply current at fast_hot and the least phase margin that the bound is held to.
proc daysa::ota::raise_gbw {start step stop fit figures} {
    set steps [expr {int(round(($stop - $start) / $step))}]
    for {set index 1} {$index <= $steps} {incr index} {
        set gbw [expr {$start + $index * $step}]
        set outcome [{*}$fit $gbw]
        set miss [bound_words [{*}$figures $gbw $outcome]]
        if {$miss ne {}} {
            return [list [expr {[lindex $outcome 0] eq "fits" ? "past" : "none"}] $gbw $miss]
        }
        if {[lindex $outcome 0] eq "fits"} {
            return [list fits $gbw [lindex $outcome 1]]
        }
    }
    return [list end [expr {$start + $steps * $step}] {}]
}

# Size the stage at a GBW, and return fits with its parts or none with the refusal where no network fits
# Only the default GBW is checked against the supply limit while it is sized; a raised one is held to the bound.
proc daysa::ota::fit_at {target tables gbw {checked 0}} {
    if {[catch {stage_at $target $tables $gbw $checked} parts options]} {
        if {[lrange [dict get $options -errorcode] 0 1] ne {DAYSA NOFIT}} {
            return -options $options $parts
        }
        return [list none $parts]
    }
    return [list fits $parts]
}

# Supply current at fast_hot and the least phase margin over the corners of the OTA that a GBW step sized,
# or where no network fits, of an OTA at the highest gain, which draws the least current at that GBW
proc daysa::ota::bound_figures {tables gbw outcome} {
    if {[lindex $outcome 0] eq "fits"} {
        set ota [lindex $outcome 1 2]
    } else {
        set alpha [expr {1.0 / [daysa::network::planned gain_max]}]
        set ota [drawn $tables $alpha [daysa::gain::size $alpha] $gbw]
    }
    set least {}
    foreach corner {tt slow_cold fast_hot} {
        set phase [dict get $ota predicted $corner phase_margin]
        if {$least eq {} || $phase < [lindex $least 0]} {
            set least [list $phase $corner]
        }
    }
    dict create supply [dict get $ota predicted fast_hot supply] phase [lindex $least 0] phase_corner [lindex $least 1]
}

# Words on the bound of the GBW that figures pass, or nothing where they keep within it
proc daysa::ota::bound_words {figures} {
    set words {}
    if {[dict get $figures supply] > [planned bound_supply]} {
        lappend words [format "the OTA would draw %.2f uA at fast_hot, above the bound of %.0f uA" \
            [expr {[dict get $figures supply] * 1e6}] [expr {[planned bound_supply] * 1e6}]]
    }
    if {[dict get $figures phase] < [planned bound_phase]} {
        lappend words [format "its phase margin would be %.2f degrees at %s, below the bound of %.0f degrees" \
            [dict get $figures phase] [dict get $figures phase_corner] [planned bound_phase]]
    }
    join $words ", and "
}

# Parts of a sized stage with the GBW that it was sized at and how that GBW was chosen
proc daysa::ota::chosen {parts gbw rule} {
    lassign $parts design gain ota
    dict set design gbw_target $gbw
    dict set design gbw_rule $rule
    return [list $design $gain $ota]
}
