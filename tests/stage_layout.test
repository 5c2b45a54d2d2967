# Stage in layout

source [file join [file dirname [file normalize [info script]]] setup.tcl]

set runs [file join $scratch stage_layout]
file delete -force $runs
file mkdir $runs

puts "stage_layout: make layout"
exec make --no-print-directory -C $root layout >@ stdout 2>@ stderr
set cells [file join $root build reference magic]

# Draw the stage into a folder over a stale GDS with the cells' drawings from a folder, and return the exit code,
# the script's message and whether a GDS is left
proc draw_stage {name params drawings} {
    global root runs env
    set folder [file join $runs $name]
    file mkdir $folder
    close [open [file join $folder lpngd.gds] w]
    if {$drawings eq {}} {
        unset -nocomplain env(LAYOUT_CELLS)
    } else {
        set env(LAYOUT_CELLS) $drawings
    }
    lassign [draw_layout [file join $root layout lpngd.tcl] $params $folder] code output
    unset -nocomplain env(LAYOUT_CELLS)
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

cleanupTests
