# Network cell drawn again over an earlier drawing

source [file join [file dirname [file normalize [info script]]] setup.tcl]

set runs [file join $scratch layout]
file delete -force $runs

# Draw the network cell from a parameter file into a folder and return the top cell's geometry
proc draw {params folder} {
    global root env
    file mkdir $folder
    set env(LAYOUT_PARAMS) $params
    set env(LAYOUT_OUT) $folder
    exec magic -dnull -noconsole -rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc] \
        [file join $root layout lpngd_net.tcl] < /dev/null 2>@1
    set channel [open [file join $folder lpngd_net.mag] r]
    set lines [split [read $channel] \n]
    close $channel
    return [lsearch -all -inline -not -regexp $lines {^(timestamp|magscale|tech)}]
}

# Write a parameter file of the reference drawing with one value changed
proc params_with {name key value} {
    global runs tables root
    lassign [daysa::ota::size_stage [daysa::target::load [file join $root targets reference.tcl]] $tables] design
    set drawing [dict replace [dict get $design drawing] $key $value]
    set path [file join $runs $name.params]
    file mkdir $runs
    set channel [open $path w]
    puts -nonewline $channel [daysa::write::network_params [dict replace $design drawing $drawing]]
    close $channel
    return $path
}

test layout-redraw {a drawing over the cells of an earlier one with another cap_cmim side equals a drawing in an empty folder} -body {
    set earlier [params_with earlier cap_side 24.00]
    set final [params_with final cap_side 22.00]
    draw $earlier [file join $runs over]
    set over [draw $final [file join $runs over]]
    set fresh [draw $final [file join $runs fresh]]
    puts "[llength $over] lines drawn over the earlier cells, [llength $fresh] in an empty folder"
    expr {$over eq $fresh}
} -result 1

cleanupTests
