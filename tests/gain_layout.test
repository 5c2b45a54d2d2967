# Gain cell in layout

source [file join [file dirname [file normalize [info script]]] setup.tcl]

set runs [file join $scratch gain_layout]
file delete -force $runs
file mkdir $runs

# Build the reference target's views and layout
puts "gain_layout: make layout"
exec make --no-print-directory -C $root layout >@ stdout 2>@ stderr
set params [file join $root build reference layout lpngd_gain.params]

# Run a gain cell script on a parameter file, and return its exit code and output
proc draw_gain {params folder {script {}}} {
    global root
    if {$script eq {}} {
        set script [file join $root layout lpngd_gain.tcl]
    }
    draw_layout $script $params $folder
}

# Refuse a parameter file of the gain cell with one line changed
proc refused {name key line} {
    global runs
    layout_refusal lpngd_gain $runs $name $key $line
}

# Ratio FB over OUT of a gain netlist by .op, 1.65 V on OUT
proc divider_ratio {name netlist} {
    global runs
    set deck [join [list "lpngd_gain divider $name" [daysa::sim::models tt typ typ] ".include $netlist" \
        "XGAIN out fb 0 lpngd_gain" "VOUT out 0 1.65" \
        ".control" "op" "let ratio = v(fb) / v(out)" "print ratio" ".endc" ".end"] \n]
    daysa::sim::figure [daysa::sim::run [file join $runs ratio_$name] $deck] ratio
}

# Extract a gain cell with signoff, and return the exit code and the last line that it printed
proc extract {config} {
    global root
    cd $root
    set code [catch {exec signoff extract $config lpngd_gain 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    set line [lindex [split [string trim $output] \n] end]
    puts "signoff extract: $line"
    return [list $code $line]
}

# Extract a gain cell drawn in a run folder through a configuration of its own, against a schematic
proc extract_drawn {name schematic} {
    global runs python
    set folder [file join $runs $name]
    file mkdir [file join $folder gds]
    file copy -force [file join $folder magic lpngd_gain.gds] [file join $folder gds lpngd_gain.gds]
    exec $python [file join $folder layout gds_layers.py] [file join $folder gds lpngd_gain.gds]
    set config [file join $folder extract.toml]
    set channel [open $config w]
    puts $channel [join [list "include = \"signoff/lpngd.limits.toml\"" "\[library\]" \
        "layout = \"[file join build tests gain_layout $name gds {{cell}.gds}]\"" \
        "schematic = \"[file join build tests gain_layout $name {{cell}.spice}]\"" \
        "\[\[cell\]\]" "name = \"lpngd_gain\"" "ports = \"OUT FB VSS\"" "parasitics = \"c\""] \n]
    close $channel
    file copy -force $schematic [file join $folder lpngd_gain.spice]
    return [extract [file join build tests gain_layout $name extract.toml]]
}

# Draw the gain cell with a copy of the layout scripts, patched where a patch is named, and extract it
proc draw_and_extract {name params schematic {patch {}}} {
    global root runs
    set copy [file join $runs $name]
    file mkdir $copy
    file copy [file join $root layout] $copy
    if {$patch ne {}} {
        exec patch -d $copy -p1 -s < [file join $root tests faults layout $patch.patch]
    }
    lassign [draw_gain $params [file join $copy magic] [file join $copy layout lpngd_gain.tcl]] code output
    if {$code} {
        error "the layout script failed: $output"
    }
    return [extract_drawn $name $schematic]
}

# Write the parameters and the schematic of the divider for alpha
proc divider_views {name alpha} {
    global runs
    set design [daysa::gain::size $alpha]
    file mkdir [file join $runs $name]
    foreach {file text} [list params [daysa::write::gain_params $design] \
            spice [daysa::write::gain_netlist $design gain_layout.test]] {
        set channel [open [file join $runs $name lpngd_gain.$file] w]
        puts -nonewline $channel $text
        close $channel
    }
    puts [format "%s: %d Rf and %d Rg units of %.2f um" $name [dict get $design rf_units] \
        [dict get $design rg_units] [dict get $design unit_l]]
    return [list [file join $runs $name lpngd_gain.params] [file join $runs $name lpngd_gain.spice]]
}

# Hold a netlist's ratio to the schematic's within 0.5%
proc ratio_matches {name netlist {schematic {}}} {
    global root
    if {$schematic eq {}} {
        set schematic [file join $root build reference cells lpngd_gain.spice]
    }
    set ratio [divider_ratio $name $netlist]
    set reference [divider_ratio ${name}_schematic $schematic]
    puts [format "%s: FB over OUT %.5f, %.5f in the schematic, %+.3f%%" $name $ratio $reference \
        [expr {100.0 * ($ratio / $reference - 1.0)}]]
    expr {abs($ratio / $reference - 1.0) <= 0.005}
}

# Write the schematic with the first Rf unit drawn at another length
proc schematic_with {length} {
    global root runs
    set channel [open [file join $root build reference cells lpngd_gain.spice] r]
    set text [read $channel]
    close $channel
    if {![regsub {(\nXRF1 OUT NF1 VSS rppd w=[0-9.]+u) l=[0-9.]+u} $text "\\1 l=${length}u" text]} {
        error "the schematic holds no XRF1 from OUT"
    }
    set path [file join $runs rf1_$length.spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test gain-layout-drawn {the reference gain cell is drawn with its 33 units and labelled ports} -body {
    set channel [open [file join $root build reference magic lpngd_gain lpngd_gain.mag] r]
    set text [read $channel]
    close $channel
    list [regexp -all {\nuse rppd_} $text] [lsort [regexp -all -inline {rlabel metal[0-9] [-0-9 ]+ (OUT|FB|VSS)} $text]]
} -match glob -result {33 *}

test gain-layout-ratio {the extracted reference gain cell gives the schematic's ratio within 0.5%, and 16/31 by hand} -body {
    lassign [extract signoff/lpngd.toml] code line
    set netlist [file join $root build extracted lpngd_gain.spice]
    list $code [ratio_matches reference $netlist] [expr {abs([divider_ratio hand $netlist] - 16.0 / 31.0) < 1e-4}]
} -result {0 1 1}

# The ratio limit on either side of 0.5%
test gain-layout-ratio-inside {an Rf unit 43.0 um long instead of 37.4 um moves the ratio by under 0.5%} -body {
    ratio_matches rf1_43.0 [schematic_with 43.0]
} -result 1

test gain-layout-ratio-outside {an Rf unit 43.5 um long moves the ratio by over 0.5%} -body {
    ratio_matches rf1_43.5 [schematic_with 43.5]
} -result 0

# Gain cells of other gains
foreach {name alpha} {gain_five 0.2 fewer_rf 0.62 middle_tie 0.27} {
    test gain-layout-$name "the gain cell at alpha $alpha is drawn, matches its schematic and gives its ratio within 0.5%" -body {
        lassign [divider_views $name $alpha] drawn_params drawn_schematic
        lassign [draw_and_extract $name $drawn_params $drawn_schematic] code line
        list $code [ratio_matches $name [file join $root build extracted lpngd_gain.spice] $drawn_schematic]
    } -result {0 1}
}

# Wrong drawings, which the match of the extraction refuses before any ratio is read
set schematic [file join $root build reference cells lpngd_gain.spice]
test gain-layout-unit-swapped {a unit of Rg wired into Rf is refused by the extraction's match with the lengths of Rf and Rg} -body {
    draw_and_extract unit_swapped $params $schematic gain_unit_swapped
} -match glob -result {1 {*XRF1 is rppd W=1 L=561 in the schematic and W=1 L=598.4 in the layout*}}

test gain-layout-strap-missing {the FB strap left out is refused by the extraction's match at FB} -body {
    draw_and_extract strap_missing $params $schematic gain_strap_missing
} -match glob -result {1 {*port FB lacks 1 rppd end*}}

# Refused parameter files
test gain-layout-missing-key {a parameter file without unit_l is refused with its name, and no GDS is left} -body {
    refused missing_key unit_l {}
} -result {1 {lpngd_gain: parameter unit_l is missing from PATH} 0}

test gain-layout-garbled-value {a unit_l of 37.4x is refused with the value, and no GDS is left} -body {
    refused garbled_value unit_l "unit_l    37.4x"
} -result {1 {lpngd_gain: parameter unit_l must be a length in um above 0, not '37.4x'} 0}

test gain-layout-order-short {a unit order with one Rf unit too few is refused} -body {
    refused order_short unit_order "unit_order {Rg Rf Rg}"
} -result {1 {lpngd_gain: unit_order does not hold the 15 Rf units of the counts} 0}

test gain-layout-odd-dummies {an odd count of dummies is refused} -body {
    refused odd_dummies dummies "dummies   3"
} -result {1 {lpngd_gain: dummies must be an even count, one half at each end, not 3} 0}

cleanupTests
