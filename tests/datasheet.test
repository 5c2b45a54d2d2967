# Datasheet of a sign-off run, on the fixture run in tests/cases/datasheet

source [file join [file dirname [file normalize [info script]]] setup.tcl]
source [file join $root daysa datasheet.tcl]

set runs [file join $scratch datasheet]
file delete -force $runs
file mkdir $runs
set fixture [file join $root tests cases datasheet]

# Text of a file
proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Write a file's text
proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Copy the fixture project and write the logs of its run from the lines they print
proc copy_fixture {project} {
    global fixture
    file copy $fixture $project
    file delete [file join $project printed.txt]
    set number 0
    foreach line [split [string trimright [read_file [file join $fixture printed.txt]] \n] \n] {
        incr number
        if {[string match "#*" $line]} {
            continue
        }
        if {![regexp {^(\S+\.log) (.+)$} $line -> log text]} {
            error "printed.txt line $number cannot be read: '$line'"
        }
        # A sample's folder holds its log alone, so git keeps no folder for it
        set path [file join $project run lpngd $log]
        file mkdir [file dirname $path]
        set channel [open $path a]
        puts $channel $text
        close $channel
    }
}

# Build the datasheet of a copy of the fixture project with some changes, and return 0 and the
# markdown's path, or 1 and the message. Each change is a path in the project and a command on
# its text, or delete.
proc build {name {changes {}}} {
    global runs fixture
    set project [file join $runs $name]
    file delete -force $project
    copy_fixture $project
    foreach {path command} $changes {
        set file [file join $project $path]
        if {$command eq "delete"} {
            file delete $file
        } else {
            write_file $file [apply [list text $command] [read_file $file]]
        }
    }
    set markdown [file join $project datasheet.md]
    set failed [catch {daysa::datasheet::write [file join $project run lpngd] $markdown $project} result]
    puts "$name: [expr {$failed ? "refused: $result" : "wrote [file tail $markdown]"}]"
    list $failed [expr {$failed ? $result : $markdown}]
}

# Whether a refused build named a pattern and left no datasheet and no plots behind
proc refused {outcome name pattern} {
    global runs
    lassign $outcome failed message
    set project [file join $runs $name]
    list $failed [regexp -- $pattern $message] [llength [glob -nocomplain -directory $project datasheet*]]
}

# The fixture's datasheet, built once
proc sheet {} {
    lassign [once sheet {build fixture}] failed result
    if {$failed} {
        error "the fixture's datasheet was refused: $result"
    }
    return $result
}

# Rows of the datasheet's specification table, as a dict by row name of dicts by column
proc sheet_rows {path} {
    set lines [split [read_file $path] \n]
    set start [lsearch -exact $lines "## Specification"]
    if {$start < 0} {
        error "$path has no section '## Specification'"
    }
    set header {}
    set rows [dict create]
    foreach line [lrange $lines $start+1 end] {
        if {[string match #* $line] || ($header ne {} && ![string match |* $line])} {
            break
        }
        if {![string match |* $line]} {
            continue
        }
        set cells [lmap cell [split [string range $line 1 end-1] |] {string trim $cell}]
        if {$header eq {}} {
            set header $cells
        } elseif {![string match -* [lindex $cells 0]]} {
            set row [dict create]
            foreach column $header cell $cells {
                dict set row $column $cell
            }
            dict set rows [lindex $cells 0] $row
        }
    }
    if {$header eq {}} {
        error "the section '## Specification' of $path holds no table"
    }
    return $rows
}

# Names of the [[spec]] rows of the fixture's configuration, in the order of its includes
proc configured_rows {} {
    global fixture
    set names {}
    foreach file {lpngd.limits.toml stage.toml} {
        set text [read_file [file join $fixture signoff $file]]
        foreach {-> name} [regexp -all -inline {\[\[spec\]\]\s*\nname = "([^"]+)"} $text] {
            lappend names $name
        }
    }
    return $names
}

# Width and height of a PNG file
proc png_size {path} {
    set channel [open $path rb]
    set head [read $channel 24]
    close $channel
    if {[string range $head 1 3] ne "PNG" || [binary scan $head @16II width height] != 2} {
        error "$path is no PNG file"
    }
    list $width $height
}

# Scale the group delay of an ac curve file's text
proc scale_delay {text factor} {
    set lines [split [string trimright $text \n] \n]
    set scaled [list [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        lassign $line frequency delay gain
        lappend scaled [format " %.6e %.6e %.6e " $frequency [expr {$delay * $factor}] $gain]
    }
    return "[join $scaled \n]\n"
}

# Files under a folder and its subfolders whose names match a pattern
proc files_under {folder pattern} {
    set found [glob -nocomplain -directory $folder -type f $pattern]
    foreach inner [glob -nocomplain -directory $folder -type d *] {
        lappend found {*}[files_under $inner $pattern]
    }
    return $found
}

test datasheet-fixture-logs {a copy of the fixture holds the logs of its runs, written from printed.txt} -body {
    global runs
    set copy [file join $runs logs]
    file delete -force $copy
    copy_fixture $copy
    set logs [files_under [file join $copy run] *.log]
    puts "datasheet-fixture-logs: [llength $logs] logs in a copy of the fixture"
    llength $logs
} -result 21

test datasheet-fixture {the fixture's datasheet names its generator and run first, names no absolute path, and holds three small plots} -body {
    set path [sheet]
    set text [read_file $path]
    set plots [file join [file dirname $path] datasheet]
    set sizes [lmap name {ac enable advance} {
        set png [file join $plots $name.png]
        puts [format "datasheet-fixture: %s.png %s by %s px, %d bytes" $name {*}[png_size $png] [file size $png]]
        list {*}[png_size $png] [expr {[file size $png] < 40000}]
    }]
    list [lindex [split $text \n] 0] [regexp {## Pins\n} $text] [regexp {## Sign-off run\n} $text] \
        [regexp {\(datasheet/ac.png\)} $text] $sizes [file exists $plots.new] [regexp {[\s(`]/[A-Za-z]} $text]
} -result {{<!-- Written by daysa datasheet from the sign-off run in run/lpngd; do not edit -->} 1 1 1 {{640 400 1} {640 400 1} {640 400 1}} 0 0}

test datasheet-every-row {the table lists every row of the configuration, in its order} -body {
    set rows [dict keys [sheet_rows [sheet]]]
    puts "datasheet-every-row: [join $rows {, }]"
    expr {$rows eq [configured_rows] && [llength $rows] == 11}
} -result 1

test datasheet-corner-values {each corner's cell is the value of values.csv at that corner} -body {
    global fixture
    set rows [sheet_rows [sheet]]
    set compared 0
    set wrong {}
    foreach line [lrange [split [string trim [read_file [file join $fixture run lpngd spec values.csv]]] \n] 1 end] {
        lassign [split [string trimright $line \r] ,] row where value
        if {$where in {tt slow_cold fast_hot}} {
            incr compared
            if {[dict get $rows $row $where] ne [format %.5g $value]} {
                lappend wrong "$row at $where: [dict get $rows $row $where] for $value"
            }
        }
    }
    puts "datasheet-corner-values: $compared values compared"
    list $compared $wrong
} -result {19 {}}

test datasheet-other-cells {limits, samples, layout and statuses match the fixture's figures} -body {
    set rows [sheet_rows [sheet]]
    lmap {row column} {
        gd_10k Limit gd_10k Status gd_target slow_cold gd_target fast_hot
        gain_1k_mc {Mismatch or layout} gain_1k_mc Status
        area {Mismatch or layout} area Status startup Status rmse_tone Limit rmse_tone Status
        idd_match {Mismatch or layout} idd_match Status
    } {dict get $rows $row $column}
} -result {{-1.4 to -0.65} met n/a n/a {worst -0.10599 of 3 samples at tt (from -0.10599 to -0.07093)} met {57544, the bounding box of lpngd} {missed (stretch)} {met (stretch)} none {measured (stretch)} {sigma/mean 0.015637 of 3 samples at tt} met}

test datasheet-not-measured {a row of the limits with no value in the run is printed as not measured, with the sign-off's reason} -body {
    set path [sheet]
    set row [dict get [sheet_rows $path] loop_gain]
    list [dict get $row tt] [dict get $row slow_cold] [dict get $row fast_hot] [dict get $row Status] \
        [regexp {\n- loop_gain: It is not measured: there is no \[\[bench\]\] named loop yet\.} [read_file $path]]
} -result {{not measured} {not measured} {not measured} {not measured} 1}

test datasheet-run {the datasheet gives the run's verdict line, commit and date} -body {
    set text [read_file [sheet]]
    list [regexp {\| Verdict \| `SIGNOFF OPEN lpngd \(not signed off\): 1 passed; open: spec; not applicable: lock` \|} $text] \
        [regexp {\| Commit \| ecf0693 \|} $text] [regexp {\| Date \| 2026-12-25T13:18:32Z \|} $text]
} -result {1 1 1}

test datasheet-missing-values {a run without values.csv is refused} -body {
    refused [build missing_values {run/lpngd/spec/values.csv delete}] missing_values {spec/values.csv is missing}
} -result {1 1 0}

test datasheet-garbled-values {a values.csv with a value that is no number is refused by its line} -body {
    refused [build garbled_values {run/lpngd/spec/values.csv {string map {-0.9375215 -0.93x75} $text}}] \
        garbled_values {spec/values.csv line 2 cannot be read}
} -result {1 1 0}

test datasheet-missing-report {a run without report.json is refused} -body {
    refused [build missing_report {run/lpngd/report.json delete}] missing_report {report.json is missing}
} -result {1 1 0}

test datasheet-garbled-report {a report.json cut short is refused} -body {
    refused [build garbled_report {run/lpngd/report.json {string range $text 0 [expr {[string length $text] / 2}]}}] \
        garbled_report {report.json cannot be read as JSON}
} -result {1 1 0}

test datasheet-missing-commit {a run without the commit file of make signoff is refused} -body {
    refused [build missing_commit {run/lpngd/commit.txt delete}] missing_commit {commit.txt is missing: make signoff writes it}
} -result {1 1 0}

test datasheet-garbled-commit {a commit file with a wrong line is refused} -body {
    refused [build garbled_commit {run/lpngd/commit.txt {string map {{date } {dated }} $text}}] \
        garbled_commit {commit.txt line 2 cannot be read}
} -result {1 1 0}

test datasheet-missing-curve {a run without one of its curve files is refused by the plots} -body {
    refused [build missing_curve {run/lpngd/spec/ramp/slow_cold/ramp.txt delete}] missing_curve \
        {plots.py failed: plots: \S+/spec/ramp/slow_cold/ramp.txt is missing}
} -result {1 1 0}

test datasheet-garbled-curve {a curve file with a line that is no numbers is refused by its line} -body {
    refused [build garbled_curve {run/lpngd/spec/ac/fast_hot/ac.txt {regsub {\n[^\n]*\n} $text "\n 1.0e+02 -7.7e-01 abc\n"}}] \
        garbled_curve {plots.py failed: plots: \S+/spec/ac/fast_hot/ac.txt line 2 cannot be read}
} -result {1 1 0}

test datasheet-swapped-corners {a values.csv whose tt and fast_hot are swapped is refused} -body {
    refused [build swapped_corners {run/lpngd/spec/values.csv {string map {,tt, ,fast_hot, ,fast_hot, ,tt,} $text}}] \
        swapped_corners {values.csv}
} -result {1 1 0}

test datasheet-swapped-values {two corners of one row swapped, with the row's worst left in place, are refused by the logs of their runs} -body {
    refused [build swapped_values {run/lpngd/spec/values.csv {string map {gd_10k,tt,-0.9375215 gd_10k,tt,-1.154843 gd_10k,slow_cold,-1.154843 gd_10k,slow_cold,-0.9375215} $text}}] \
        swapped_values {values.csv line 2 gives gd_10k at tt as -1.154843, but the run in \S+/spec/ac/tt gives -9.375215000e-01: values.csv does not match its runs}
} -result {1 1 0}

test datasheet-columns-by-name {values.csv is read by the names of its columns, not their order} -body {
    lassign [build columns_by_name {run/lpngd/spec/values.csv {
        join [lmap line [split $text \n] {
            if {[regexp {^([^,]*),((?:"[^"]*"|[^,]*)),([^,]*),(.*)$} $line -> row where value rest]} {
                string cat $value , $where , $row , $rest
            } else {
                set line
            }
        }] \n
    }}] failed path
    set rows [sheet_rows $path]
    list $failed [dict get $rows gd_10k tt] [dict get $rows gd_10k fast_hot] [dict get $rows idd_match {Mismatch or layout}]
} -result {0 -0.93752 -0.76648 {sigma/mean 0.015637 of 3 samples at tt}}

test datasheet-curve-off {an ac curve 2% off its corner's gd_10k is refused} -body {
    refused [build curve_off {run/lpngd/spec/ac/slow_cold/ac.txt {scale_delay $text 1.02}}] curve_off \
        {ac.txt gives -1.1779 us at 10 kHz, 2.00% off the judged gd_10k of -1.1548 us at slow_cold, more than 1%}
} -result {1 1 0}

test datasheet-curve-within {an ac curve 0.5% off its corner's gd_10k passes} -body {
    lindex [build curve_within {run/lpngd/spec/ac/slow_cold/ac.txt {scale_delay $text 1.005}}] 0
} -result 0

test datasheet-curves-swapped {ac curves swapped between tt and fast_hot are refused} -body {
    global fixture
    set tt [read_file [file join $fixture run lpngd spec ac tt ac.txt]]
    refused [build curves_swapped [list run/lpngd/spec/ac/fast_hot/ac.txt [list return $tt]]] curves_swapped \
        {ac.txt gives -0.93752 us at 10 kHz, 22.31% off the judged gd_10k of -0.76648 us at fast_hot}
} -result {1 1 0}

test datasheet-limit-changed {a limit changed since the run is refused} -body {
    refused [build limit_changed {signoff/lpngd.limits.toml {string map {{max = -0.65} {max = -0.7}} $text}}] limit_changed \
        {table.md line 3 gives gd_10k the limit 'at least -1.4, at most -0.65', and the configuration 'at least -1.4, at most -0.7': the configuration changed since the run}
} -result {1 1 0}

test datasheet-default-paths {the reference's datasheet goes to doc/, and target NAME's, from the run lpngd-NAME, to build/NAME/} -body {
    global runs fixture

    # Build the reference's at its default path
    set reference [file join $runs default_reference]
    file delete -force $reference
    copy_fixture $reference
    set written [daysa::datasheet::write [file join $reference run lpngd] {} $reference]
    set paths [lmap path $written {string range $path [string length $reference/] end}]

    # Lay the fixture out as the sign-off of a target fx, as make signoff TARGET=targets/fx.tcl would, and build its
    set target [file join $runs default_target]
    file delete -force $target
    file mkdir [file join $target signoff] [file join $target build fx signoff] [file join $target build signoff]
    file copy [file join $root signoff target.toml] [file join $fixture signoff stage.toml] [file join $target signoff]
    file copy [file join $fixture signoff lpngd.limits.toml] [file join $target build fx signoff limits.toml]
    file copy [file join $reference run lpngd] [file join $target build signoff lpngd-fx]
    set report [file join $target build signoff lpngd-fx report.json]
    write_file $report [string map {{"name": "lpngd"} {"name": "lpngd-fx"}} [read_file $report]]
    set written [daysa::datasheet::write [file join $target build signoff lpngd-fx] {} $target]
    lappend paths {*}[lmap path $written {string range $path [string length $target/] end}]
    set first [lindex [split [read_file [lindex $written 0]] \n] 0]
    list $paths $first
} -result {{doc/datasheet.md doc/datasheet/ac.png doc/datasheet/enable.png doc/datasheet/advance.png build/fx/datasheet.md build/fx/datasheet/ac.png build/fx/datasheet/enable.png build/fx/datasheet/advance.png} {<!-- Written by daysa datasheet from the sign-off run in build/signoff/lpngd-fx; do not edit -->}}

test datasheet-command {the command line refuses a missing run folder, a stray word and a datasheet not named .md} -body {
    global runs
    set missing [daysa_run datasheet [file join $runs nowhere]]
    set stray [daysa_run datasheet [file join $runs nowhere] again]
    set named [daysa_run datasheet [file join $runs nowhere] -o [file join $runs notes.txt]]
    puts "datasheet-command: $missing; $stray; $named"
    list [lindex $missing 0] [regexp {nowhere is no sign-off run folder} [lindex $missing 1]] \
        [lindex $stray 0] [regexp {^usage: } [lindex $stray 1]] \
        [lindex $named 0] [regexp {notes.txt must end in .md} [lindex $named 1]]
} -result {1 1 2 1 1 1}

cleanupTests
