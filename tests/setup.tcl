# Common test setup

package require tcltest
namespace import ::tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {kit target network gain write sim tables ota bench} {
    source [file join $root daysa $part.tcl]
}
set scratch [file join $root build tests]
file mkdir $scratch

# Python with the klayout module, as make runs it
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

# Write the gm/ID tables where daysa size reads them by default, once
set tables [file join $root build gmid]
foreach name {tt slow_cold fast_hot mismatch} {
    if {![file isfile [file join $tables $name.tsv]]} {
        puts "setup: writing the gm/ID tables"
        daysa::tables::write $tables
        break
    }
}

# Run the command line and return its exit code and output
proc daysa_run {args} {
    global root
    set failed [catch {exec [info nameofexecutable] [file join $root daysa daysa] {*}$args 2>@1} output options]
    if {$failed} {
        regsub {\n?child process exited abnormally$} $output {} output
        set code [lindex [dict get $options -errorcode] 2]
        if {$code eq {}} {
            set code 1
        }
        return [list $code $output]
    }
    return [list 0 $output]
}

# Write a target file into a case folder
proc write_target {folder name text} {
    file mkdir $folder
    set path [file join $folder $name.tcl]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Relative difference
proc relative {value reference} {
    return [expr {abs($value / $reference - 1.0)}]
}

# Size the reference target on the command line and in this interpreter, and check that both agree
proc size_reference {folder} {
    global root
    size_target [file join $root targets reference.tcl] $folder
}

# Size a target file on the command line and in this interpreter, and check that both agree
proc size_target {reference folder} {
    global root tables
    exec [info nameofexecutable] [file join $root daysa daysa] size $reference -o $folder -g $tables
    lassign [daysa::ota::size_stage [daysa::target::load $reference] $tables] design gain ota
    set cells {}
    foreach {name text} [list lpngd_net [daysa::write::network_netlist $design $reference] \
            lpngd_ota [daysa::write::ota_netlist $ota $reference] \
            lpngd_gain [daysa::write::gain_netlist $gain $reference] \
            lpngd [daysa::write::stage_netlist $reference]] {
        set path [file join $folder cells $name.spice]
        set channel [open $path r]
        set written [read $channel]
        close $channel
        if {$written ne $text} {
            error "the $name sized here differs from the netlist that daysa size wrote"
        }
        lappend cells $path
    }
    dict create design $design gain $gain ota $ota cells $cells
}

# Outcomes of the steps that a test file runs once
set outcomes [dict create]

# Keep the outcome of a command, error included, so that each step runs once
proc once {key command} {
    global outcomes
    if {![dict exists $outcomes $key]} {
        set failed [catch {uplevel #0 $command} value]
        dict set outcomes $key [list $failed $value]
    }
    lassign [dict get $outcomes $key] failed value
    if {$failed} {
        error $value
    }
    return $value
}

# Write a stand-in of the stage lpngd with the given lines inside it, and return its path
proc stand_in_cell {folder name body} {
    file mkdir $folder
    set path [file join $folder $name.spice]
    set channel [open $path w]
    puts $channel [join [concat [list "* stand-in of lpngd" \
        ".subckt lpngd IN OUT SENSE EN TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS"] $body [list .ends]] \n]
    close $channel
    return $path
}

# PWL pairs of a stand-in wave: the lead pairs, then points of time in us and a fraction of a reference
proc stand_in_wave {reference unit lead points} {
    set pairs $lead
    foreach {time fraction} $points {
        lappend pairs ${time}u [format %.9g [expr {$fraction * $reference}]]$unit
    }
    join $pairs
}

# Run a bench at tt on a stand-in whose OUT and supply current follow waves about their EN-high values
# The sources hold those values in the .op, so that they give the bench's reference.
proc stand_in_run {name bench out_ref idd_ref lead out_points idd_points params} {
    global root runs
    set cell [stand_in_cell $runs $name [list \
        "VOUT OUT VSS dc $out_ref pwl([stand_in_wave $out_ref {} $lead $out_points])" \
        "ISUP VDD VSS dc ${idd_ref}u pwl([stand_in_wave $idd_ref u $lead $idd_points])"]]
    daysa::bench::run [file join $runs $name] [file join $root benches $bench] tt [list $cell] $params
}

# Whether the log of a run in a folder matches a pattern
proc logged {folder pattern} {
    set channel [open [file join $folder run.log] r]
    set text [read $channel]
    close $channel
    regexp -nocase -- $pattern $text
}

# Reference target sized once into the test file's runs folder, or one part of it
proc reference {args} {
    global runs
    dict get [once reference [list size_reference [file join $runs sized]]] {*}$args
}

# Run a bench that must fail, and whether it failed with its log matching a pattern
proc refused {name bench cells params pattern} {
    global root runs
    set folder [file join $runs $name]
    set failed [catch {daysa::bench::run $folder [file join $root benches $bench] tt $cells $params} message]
    puts "$name: $message"
    list $failed [logged $folder $pattern]
}

# Names of the figures in the log of a run beyond those of the running check
proc bench_figures {folder} {
    set channel [open [file join $folder run.log] r]
    set text [read $channel]
    close $channel
    set names [dict keys [dict remove [daysa::sim::printed $text] out_dc idd_dc_ua]]
    lsort $names
}

# Run a bench on a stage that the running check must stop, and whether it
# failed, whether its log matches each pattern, and the bench figures it printed
proc not_running {name bench corner cells patterns} {
    global root runs
    set folder [file join $runs $name]
    set failed [catch {daysa::bench::run $folder [file join $root benches $bench] $corner $cells {}} message]
    puts "$name: [expr {$failed ? "refused: $message" : "measured"}]"
    set result [list $failed]
    foreach pattern $patterns {
        lappend result [logged $folder $pattern]
    }
    lappend result [bench_figures $folder]
}

# Table under a heading of a sizing report, as a dict of rows by their first cell, each
# a dict of cells by column name; the table must open with a header row | Figure | ...
proc report_table {path heading} {
    if {![file isfile $path]} {
        error "no sizing report was written at $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set start [lsearch -exact $lines "## $heading"]
    if {$start < 0} {
        error "the sizing report has no section '## $heading'"
    }

    # Read the first table of the section, up to the next heading
    set header {}
    set rows [dict create]
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[string match #* $line]} {
            break
        }
        if {![string match |*| [string trim $line]]} {
            if {$header ne {}} {
                break
            }
            continue
        }
        set cells [lmap cell [split [string range [string trim $line] 1 end-1] |] {string trim $cell}]
        if {$header eq {}} {
            if {[lindex $cells 0] ne "Figure"} {
                error "the table of '## $heading' opens with | [join $cells { | }] |, not a header row | Figure | ..."
            }
            set header $cells
            continue
        }
        if {[regexp {^-+$} [lindex $cells 0]]} {
            continue
        }
        if {[llength $cells] != [llength $header]} {
            error "the row '[lindex $cells 0]' of '## $heading' has [llength $cells] cells for [llength $header] columns"
        }
        set row [dict create]
        foreach column $header cell $cells {
            dict set row $column $cell
        }
        dict set rows [lindex $cells 0] $row
    }
    if {$header eq {}} {
        error "the section '## $heading' of the sizing report holds no table"
    }
    return $rows
}

# One number of a report table, by its row and column, which must be there
proc reported {rows row column} {
    if {![dict exists $rows $row]} {
        error "the report table has no row '$row'"
    }
    if {![dict exists $rows $row $column]} {
        error "the report table has no column '$column'"
    }
    set value [dict get $rows $row $column]
    if {![string is double -strict $value]} {
        error "the report gives '$row' at $column as '$value', which is not a number"
    }
    return $value
}

# Head of a deck on sized cells at a temperature, 27 C unless given, with a corner's models and supply and the trim at a code
proc stage_deck_head {title corner code cells {temp 27}} {
    set vdd [daysa::sim::corner $corner vdd]
    set lines [list $title [daysa::sim::corner_models $corner] ".temp $temp"]
    foreach cell $cells {
        lappend lines ".include $cell"
    }
    lappend lines "VDD vdd 0 $vdd" "VEN en 0 $vdd" "VIN in 0 dc [expr {$vdd / 2.0}] ac 1"
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "VTRIM$bit trim$bit 0 [expr {($code >> $bit) & 1 ? $vdd : 0.0}]"
    }
    return $lines
}

# GBW at tt of the OTA inside a sized stage, with SENSE driven from OUT through a servo that passes DC only
proc open_loop_gbw {folder cells code} {
    set lines [concat [stage_deck_head "lpngd open loop" tt $code $cells] [list \
        "XDUT in out sense en trim0 trim1 trim2 trim3 vdd 0 lpngd" "CL out 0 5p" \
        "RSERVO out held 1g" "CSERVO held 0 1" "ESERVO sense 0 held 0 1" \
        ".control" "ac dec 20 10k 1meg" "let open = vm(out) / vm(xdut.ngd)" \
        "meas ac open_100k find open at=100k" "let gbw_mhz = open_100k * 0.1" "print gbw_mhz" ".endc" ".end"]]
    daysa::sim::figure [daysa::sim::run $folder [join $lines \n]] gbw_mhz
}

# Compare a prediction or a hand calculation with ngspice by their ratio and print both
proc within {label unit predicted simulated limit {source predicted}} {
    set apart [relative $predicted $simulated]
    puts [format "%s: %s %.4g %s, ngspice %.4g %s, %.2f%% apart, limit %.0f%%" \
        $label $source $predicted $unit $simulated $unit [expr {100.0 * $apart}] [expr {100.0 * $limit}]]
    expr {$apart < $limit}
}

# Run a layout script of the project on a parameter file into a folder, and return its exit code and output
proc draw_layout {script params folder} {
    global env
    file mkdir $folder
    set env(LAYOUT_PARAMS) $params
    set env(LAYOUT_OUT) $folder
    set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set code [catch {exec magic -dnull -noconsole -rcfile $magicrc $script < /dev/null 2>@1} output]
    return [list $code $output]
}

# Draw a cell from the reference target's parameters with the line of one key replaced, or left out where
# the line is empty, over a stale GDS in a run folder, and return the exit code, the script's last message
# with the parameter file written as PATH, and whether a GDS is left
proc layout_refusal {cell runs name key line} {
    global root
    set channel [open [file join $root build reference layout $cell.params] r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set index [lsearch -regexp $lines "^$key "]
    if {$index < 0} {
        error "the parameters of $cell hold no $key"
    }
    set lines [expr {$line eq {} ? [lreplace $lines $index $index] : [lreplace $lines $index $index $line]}]
    set path [file join $runs $name.params]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    set folder [file join $runs $name]
    file mkdir $folder
    close [open [file join $folder $cell.gds] w]
    lassign [draw_layout [file join $root layout $cell.tcl] $path $folder] code output
    set message [lindex [lsearch -all -inline -regexp [split $output \n] "^$cell: "] end]
    puts "refused $name: exit $code, $message"
    list $code [string map [list $path PATH] $message] [file exists [file join $folder $cell.gds]]
}
