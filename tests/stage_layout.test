# Stage in layout

source [file join [file dirname [file normalize [info script]]] setup.tcl]

set runs [file join $scratch stage_layout]
file delete -force $runs
file mkdir $runs

puts "stage_layout: make layout"
exec make --no-print-directory -C $root layout >@ stdout 2>@ stderr
set cells [file join $root build reference magic]

# Run the stage's script into a folder with the cells' drawings from a folder, none where it is empty, and return
# its exit code and output
proc run_stage {folder params drawings} {
    global root env
    if {$drawings eq {}} {
        unset -nocomplain env(LAYOUT_CELLS)
    } else {
        set env(LAYOUT_CELLS) $drawings
    }
    set result [draw_layout [file join $root layout lpngd.tcl] $params $folder]
    unset -nocomplain env(LAYOUT_CELLS)
    return $result
}

# Draw the stage into a folder over a stale GDS with the cells' drawings from a folder, and return the exit code,
# the script's message and whether a GDS is left
proc draw_stage {name params drawings} {
    global runs
    set folder [file join $runs $name]
    file mkdir $folder
    close [open [file join $folder lpngd.gds] w]
    lassign [run_stage $folder $params $drawings] code output
    set message [lindex [lsearch -all -inline -regexp [split $output \n] {^lpngd: }] end]
    puts "$name: exit $code, $message"
    list $code [string map [list $drawings DRAWINGS $params PATH] $message] [file exists [file join $folder lpngd.gds]]
}

# Write a parameter file of the stage
proc stage_params {name text} {
    global runs
    set path [file join $runs $name.params]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test stage-layout-ports {the stage's drawing labels its ten ports} -body {
    set channel [open [file join $cells lpngd lpngd.mag] r]
    set text [read $channel]
    close $channel
    lsort [regexp -all -inline {(?:IN|OUT|SENSE|EN|TRIM[0-3]|VDD|VSS)(?=\n)} $text]
} -result {EN IN OUT SENSE TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS}

test stage-layout-missing-drawing {a folder without the cells' drawings is refused with the cell that is missing, and no GDS is left} -body {
    set empty [file join $runs empty]
    file mkdir $empty
    draw_stage missing_drawing [stage_params four "trim_bits 4\n"] $empty
} -result {1 {lpngd: the drawing of lpngd_net is missing from DRAWINGS/lpngd_net} 0}

test stage-layout-no-folder {without LAYOUT_CELLS the stage is refused} -body {
    draw_stage no_folder [stage_params four "trim_bits 4\n"] {}
} -result {1 {lpngd: LAYOUT_CELLS is not set} 0}

test stage-layout-no-trim {a trim_bits of 0 is refused} -body {
    draw_stage no_trim [stage_params zero "trim_bits 0\n"] $cells
} -result {1 {lpngd: trim_bits must be at least 1} 0}

# Draw the stage from the reference's network and OTA and a divider drawn from a parameter file, and return
# the floorplan that the script chose, whether its stage is the smaller of the two, and whether the stage's drawn
# area lies within 0.2% of the one that the script foresaw for it
proc floorplan {name gain} {
    global root runs cells
    set drawings [file join $runs $name cells]
    file mkdir $drawings
    foreach cell {lpngd_net lpngd_ota} {
        file copy -force [file join $cells $cell] $drawings
    }
    set params [stage_params $name.gain $gain]
    lassign [draw_layout [file join $root layout lpngd_gain.tcl] $params [file join $drawings lpngd_gain]] code output
    if {$code} {
        error "the divider was not drawn: $output"
    }
    lassign [run_stage [file join $runs $name] [stage_params four "trim_bits 4\n"] $drawings] code output
    if {$code} {
        error "the stage was not drawn: $output"
    }
    if {![regexp {lpngd: divider (under|beside) the OTA: a stage of (\d+) um2 beside, (\d+) um2 under} $output - chosen beside under]} {
        error "the stage printed no floorplan"
    }
    if {![regexp {lpngd: cell is ([0-9.]+) x ([0-9.]+) um, (\d+) um2} $output - width height area]} {
        error "the stage printed no size"
    }
    puts "$name: divider $chosen the OTA, $beside um2 beside, $under um2 under; stage $width x $height um, $area um2"
    list $chosen [expr {$chosen eq "under" ? $under < $beside : $beside <= $under}] [expr {abs($area / double([set $chosen]) - 1.0) < 0.002}]
}

# The reference's divider, and a tall and narrow one of seven 80 um units, which fits beside the OTA under the network's height
set channel [open [file join $root build reference layout lpngd_gain.params] r]
set reference_gain [read $channel]
close $channel
set tall_gain "unit_w 1.00\nunit_l 80.00\nrf_units 3\nrg_units 4\ndummies 2\nunit_order {Rg Rf Rg Rf Rg Rf Rg}\n"

test stage-floorplan-under {with the reference's cells the divider goes under the OTA, the smaller stage, drawn as large as foreseen} -body {
    floorplan under $reference_gain
} -result {under 1 1}

test stage-floorplan-beside {a tall divider goes beside the OTA, the smaller stage for it, drawn as large as foreseen} -body {
    floorplan beside $tall_gain
} -result {beside 1 1}

# The layers that the GDS step adds to Magic's resistors

# Areas in um2 of the layers that each cell of a GDS holds itself, as a dict of cell and layer
proc gds_areas {path} {
    global python root
    set areas [dict create]
    foreach line [split [string trim [exec $python [file join $root tests gds_cells.py] list $path]] \n] {
        if {![regexp {^(\S+) (\d+/\d+) ([0-9.]+)$} $line - cell layer area]} {
            error "gds_cells.py printed an unparsed line: $line"
        }
        dict set areas $cell $layer $area
    }
    return $areas
}

# Faults of the resistor cells of a GDS: a layer that does not match the cell's pSD, or an nSD on rppd;
# and the count of rhigh and rppd cells
proc resistor_layers {path} {
    set faults {}
    set counts [dict create rhigh 0 rppd 0]
    dict for {cell layers} [gds_areas $path] {
        set kind [lindex [split $cell _] 0]
        if {$kind ni {rhigh rppd}} {
            continue
        }
        dict incr counts $kind
        if {![dict exists $layers 14/0]} {
            lappend faults "$cell has no pSD"
            continue
        }
        set psd [dict get $layers 14/0]
        set needed [expr {$kind eq "rhigh" ? {7/0 111/0} : {111/0}}]
        foreach layer $needed {
            if {![dict exists $layers $layer]} {
                lappend faults "$cell has no $layer"
            } elseif {abs([dict get $layers $layer] - $psd) > 1e-4} {
                lappend faults "$cell has [dict get $layers $layer] um2 of $layer over [set psd] um2 of pSD"
            }
        }
        if {$kind eq "rppd" && [dict exists $layers 7/0]} {
            lappend faults "$cell has nSD"
        }
    }
    list $counts $faults
}

test stage-gds-resistors {in every GDS that make draws, each rhigh cell carries nSD and EXTBlock over its pSD, each rppd cell EXTBlock and no nSD} -body {
    lmap cell {lpngd_net lpngd_gain lpngd_ota lpngd} {
        set found [resistor_layers [file join $root build reference gds $cell.gds]]
        puts "$cell: $found"
        list $cell {*}$found
    }
} -result {{lpngd_net {rhigh 2 rppd 0} {}} {lpngd_gain {rhigh 0 rppd 1} {}} {lpngd_ota {rhigh 0 rppd 1} {}} {lpngd {rhigh 2 rppd 2} {}}}

# Run the GDS step on a small GDS of resistors, and return its exit code and the line it printed
proc gds_step {name kind} {
    global python root runs
    set path [file join $runs $name.gds]
    if {$kind ne {}} {
        exec $python [file join $root tests gds_cells.py] resistors $path $kind
    }
    set code [catch {exec $python [file join $root layout gds_layers.py] $path 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    puts "$name: $output"
    list $code [string map [list $runs RUNS] [lindex [split [string trim $output] \n] end]]
}

test stage-gds-step-small {the GDS step covers the pSD of an rhigh with nSD, where it held half, and EXTBlock, of an rppd with EXTBlock only, and leaves a capacitor alone} -body {
    list [gds_step small plain] [gds_areas [file join $runs small.gds]]
} -result {{0 {gds_layers: 2 resistor cells of RUNS/small.gds carry EXTBlock and nSD}} {cap_cmim_T {36/0 25.0000} rhigh_T {14/0 4.0000 7/0 4.0000 111/0 4.0000} rppd_T {14/0 6.0000 111/0 6.0000}}}

test stage-gds-step-no-psd {a resistor cell without pSD is refused} -body {
    gds_step no_psd no_psd
} -result {1 {gds_layers: rppd_T has no pSD}}

test stage-gds-step-garbled {a GDS of text is refused} -body {
    set channel [open [file join $runs garbled.gds] w]
    puts $channel "not a stream"
    close $channel
    lindex [gds_step garbled {}] 0
} -result 1

test stage-gds-step-missing {a missing GDS is refused} -body {
    lindex [gds_step missing {}] 0
} -result 1

cleanupTests
