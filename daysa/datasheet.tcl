# Datasheet of a sign-off run

package require json
package require csv

namespace eval daysa::datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Share by which the plotted GD(10 kHz) may differ from the judged figure
    variable curve_share 0.01

    # Shares by which a value may differ from its run's log, as printed and as a statistic of samples
    variable printed_share 1e-9
    variable statistic_share 1e-6

    # Figure of the row that the plotted group delay is held to
    variable curve_figure ac.gd_10k_us

    # Header of the sign-off's spec/table.md
    variable table_header {Row Limit Worst Unit Where Least Greatest Status}
}

# Text of a file, which must be there
proc daysa::datasheet::read_text {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Lines of a file without their line ends, which may be CRLF
proc daysa::datasheet::read_lines {path} {
    lmap line [split [string trimright [read_text $path] \r\n] \n] {string trimright $line \r}
}

# Commit, date and tree state that make signoff writes into the run folder
proc daysa::datasheet::read_commit {run} {
    set path [file join $run commit.txt]
    if {![file isfile $path]} {
        error "$path is missing: make signoff writes it after the sign-off, and a run without it has no commit or date"
    }
    set fields [dict create]
    set number 0
    foreach line [read_lines $path] {
        incr number
        if {![regexp {^(commit|date|tree) (\S+)$} $line -> key value] || [dict exists $fields $key]} {
            error "$path line $number cannot be read: '$line'"
        }
        dict set fields $key $value
    }

    # Check each field's form
    foreach {key pattern words} {
        commit {^[0-9a-f]{7,40}$} {a hexadecimal commit}
        date {^\d{4}-\d\d-\d\dT\d\d:\d\d:\d\dZ$} {a UTC date as date -u +%Y-%m-%dT%H:%M:%SZ writes it}
        tree {^(clean|modified)$} {clean or modified}
    } {
        if {![dict exists $fields $key]} {
            error "$path holds no '$key' line"
        }
        if {![regexp $pattern [dict get $fields $key]]} {
            error "$path gives $key as '[dict get $fields $key]', not $words"
        }
    }
    return $fields
}

# Verdict, name, checks and figures of report.json
proc daysa::datasheet::read_report {run} {
    set path [file join $run report.json]
    if {[catch {json::json2dict [read_text $path]} report]} {
        error "$path cannot be read as JSON: $report"
    }
    if {[catch {dict size $report}]} {
        error "$path holds no JSON object"
    }
    foreach key {name verdict not_run checks figures} {
        if {![dict exists $report $key]} {
            error "$path holds no '$key'"
        }
    }
    if {[dict get $report verdict] ni {PASS OPEN PARTIAL FAIL}} {
        error "$path gives the verdict '[dict get $report verdict]', which is none of PASS, OPEN, PARTIAL and FAIL"
    }

    # Check statuses and spec items
    dict for {name check} [dict get $report checks] {
        if {[catch {dict get $check status} status] || $status ni {pass fail error open n/a}} {
            error "$path gives the check '$name' no status of pass, fail, error, open or n/a"
        }
    }
    if {![dict exists $report checks spec items]} {
        error "$path holds no spec check with items: the run judged no specification"
    }
    foreach item [dict get $report checks spec items] {
        if {[catch {list [dict get $item name] [dict get $item status] [dict get $item text]}]} {
            error "$path holds a spec item without a name, status or text: '$item'"
        }
    }
    dict for {name value} [dict get $report figures] {
        if {![daysa::sim::finite $value]} {
            error "$path gives the figure '$name' as '$value', which is not a number"
        }
    }
    return $report
}

# The verdict line that the sign-off printed last, made again from its report
proc daysa::datasheet::verdict_line {report path} {
    set named [dict create pass {} fail {} open {} n/a {}]
    dict for {name check} [dict get $report checks] {
        set status [string map {error fail} [dict get $check status]]
        dict lappend named $status $name
    }
    set passed [dict get $named pass]
    set failed [dict get $named fail]
    set open [dict get $named open]
    set not_run [dict get $report not_run]

    # Judge as the sign-off does
    if {[llength $failed] || !([llength $passed] || [llength $open])} {
        set verdict FAIL
    } elseif {[llength $not_run]} {
        set verdict PARTIAL
    } else {
        set verdict [expr {[llength $open] ? "OPEN" : "PASS"}]
    }
    if {$verdict ne [dict get $report verdict]} {
        error "$path gives the verdict [dict get $report verdict], but its checks make it $verdict"
    }
    set parts [list "[llength $passed] passed[expr {$verdict eq "FAIL" && ![llength $passed] && ![llength $failed] ? ", and a run that judges nothing fails" : ""}]"]
    foreach {words names} [list failed $failed open $open "not applicable" [dict get $named n/a] "not run" $not_run] {
        if {[llength $names]} {
            lappend parts "$words: [join $names {, }]"
        }
    }
    return "SIGNOFF $verdict [dict get $report name][expr {$verdict eq "PASS" ? "" : " (not signed off)"}]: [join $parts {; }]"
}

# Fields of one CSV line, quoted or not
proc daysa::datasheet::csv_fields {line path number} {
    if {![csv::iscomplete $line]} {
        error "$path line $number cannot be read: '$line'"
    }
    csv::split $line
}

# Records of spec/values.csv, each a dict of row, where, value, unit and line, read by the header's names
proc daysa::datasheet::read_values {run} {
    set path [file join $run spec values.csv]
    set lines [read_lines $path]
    set header [csv_fields [lindex $lines 0] $path 1]
    foreach name {row where value unit} {
        if {$name ni $header} {
            error "$path has no column '$name' in its header '[lindex $lines 0]'"
        }
    }

    # Read lines by column name
    set records {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv_fields $line $path $number]
        if {[llength $fields] != [llength $header]} {
            error "$path line $number holds [llength $fields] fields for [llength $header] columns: '$line'"
        }
        set record [dict create line $number]
        foreach name $header field $fields {
            dict set record $name $field
        }
        if {![daysa::sim::finite [dict get $record value]] || [dict get $record row] eq {} || [dict get $record where] eq {}} {
            error "$path line $number cannot be read: '$line'"
        }
        lappend records $record
    }
    return $records
}

# Lines of the sign-off's spec/table.md, each a dict by the header's names
proc daysa::datasheet::read_table {run} {
    variable table_header
    set path [file join $run spec table.md]
    set lines [read_lines $path]
    set expected "| [join $table_header { | }] |"
    if {[lindex $lines 0] ne $expected || ![regexp {^(\|---)+\|$} [lindex $lines 1]]} {
        error "$path does not start with the sign-off's header '$expected'"
    }
    set entries {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set cells [split [string map [list "\\|" \x00] $line] |]
        if {[llength $cells] != [llength $table_header] + 2 || [lindex $cells 0] ne {} || [lindex $cells end] ne {}} {
            error "$path line $number cannot be read: '$line'"
        }
        set entry [dict create line $number]
        foreach name $table_header cell [lrange $cells 1 end-1] {
            dict set entry $name [string map [list \x00 |] [string trim $cell]]
        }
        lappend entries $entry
    }
    return $entries
}

# Text of a TOML line outside its comment
proc daysa::datasheet::uncommented {line} {
    set quote {}
    for {set index 0} {$index < [string length $line]} {incr index} {
        set character [string index $line $index]
        if {$quote ne {}} {
            if {$character eq "\\" && $quote eq "\""} {
                incr index
            } elseif {$character eq $quote} {
                set quote {}
            }
        } elseif {$character in {\" '}} {
            set quote $character
        } elseif {$character eq "#"} {
            return [string trim [string range $line 0 [expr {$index - 1}]]]
        }
    }
    return [string trim $line]
}

# Parts of a TOML array or inline table, split at the commas outside strings and brackets
proc daysa::datasheet::toml_parts {text} {
    set parts {}
    set part {}
    set depth 0
    set quote {}
    for {set index 0} {$index < [string length $text]} {incr index} {
        set character [string index $text $index]
        if {$quote ne {}} {
            if {$character eq "\\" && $quote eq "\""} {
                append part $character
                incr index
                set character [string index $text $index]
            } elseif {$character eq $quote} {
                set quote {}
            }
        } elseif {$character in {\" '}} {
            set quote $character
        } elseif {$character in [list "\[" "\{"]} {
            incr depth
        } elseif {$character in [list "\]" "\}"]} {
            incr depth -1
        } elseif {$character eq "," && $depth == 0} {
            lappend parts [string trim $part]
            set part {}
            continue
        }
        append part $character
    }
    if {[string trim $part] ne {}} {
        lappend parts [string trim $part]
    }
    return $parts
}

# Value of a TOML value text: strings, numbers, booleans, arrays and inline tables
proc daysa::datasheet::toml_value {text path number} {
    if {[regexp {^"((?:[^"\\]|\\.)*)"$} $text -> body]} {
        return [subst -nocommands -novariables $body]
    }
    if {[regexp {^'([^']*)'$} $text -> body]} {
        return $body
    }
    if {$text in {true false}} {
        return [expr {$text eq "true"}]
    }
    if {[daysa::sim::finite [string map {_ {}} $text]]} {
        return [string map {_ {}} $text]
    }
    if {[regexp {^\[(.*)\]$} $text -> body]} {
        return [lmap part [toml_parts $body] {toml_value $part $path $number}]
    }
    if {[regexp {^\{(.*)\}$} $text -> body]} {
        set table [dict create]
        foreach part [toml_parts $body] {
            if {![regexp {^([\w.-]+)\s*=\s*(.+)$} $part -> key value]} {
                error "$path line $number cannot be read: '$text'"
            }
            dict set table $key [toml_value $value $path $number]
        }
        return $table
    }
    error "$path line $number cannot be read: '$text'"
}

# Tables of a TOML file in order, each a list of kind (top, table or array), name and entries
proc daysa::datasheet::toml {path} {
    set lines [read_lines $path]
    set tables {}
    set table [list top {} [dict create]]
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set number [expr {$index + 1}]
        set line [uncommented [lindex $lines $index]]
        if {$line eq {}} {
            continue
        }
        if {[regexp {^\[\[\s*([\w.-]+)\s*\]\]$} $line -> name] || [regexp {^\[\s*([\w.-]+)\s*\]$} $line -> name]} {
            lappend tables $table
            set table [list [expr {[string match {\[\[*} $line] ? "array" : "table"}] $name [dict create]]
            continue
        }
        if {![regexp {^([\w.-]+)\s*=\s*(.+)$} $line -> key value]} {
            error "$path line $number cannot be read: '[lindex $lines $index]'"
        }

        # Join a multi-line array
        while {[regexp -all {\[} $value] > [regexp -all {\]} $value] && $index + 1 < [llength $lines]} {
            incr index
            append value " " [uncommented [lindex $lines $index]]
        }
        lset table 2 [dict replace [lindex $table 2] $key [toml_value $value $path $number]]
    }
    lappend tables $table
    return $tables
}

# A configuration path with its [vars] put in
proc daysa::datasheet::expand {text vars path} {
    set expanded {}
    while {[regexp -indices {\$(\w+)} $text whole name]} {
        set name [string range $text {*}$name]
        if {![dict exists $vars $name]} {
            error "$path uses \$$name, which its \[vars\] do not set"
        }
        append expanded [string range $text 0 [lindex $whole 0]-1] [dict get $vars $name]
        set text [string range $text [lindex $whole 1]+1 end]
    }
    append expanded $text
}

# Corners, benches and rows of the configuration that judged a run, found by the run's name
# lpngd is the reference target, signed off by signoff/lpngd.toml; lpngd-NAME is target NAME,
# signed off by signoff/target.toml with target = NAME, as make signoff runs them.
proc daysa::datasheet::configuration {root name} {
    if {$name eq "lpngd"} {
        set config signoff/lpngd.toml
        set given {}
        set target reference
    } elseif {[regexp {^lpngd-([\w.+-]+)$} $name -> target]} {
        set config signoff/target.toml
        set given [dict create target $target]
    } else {
        error "the run is named '$name', and a run of lpngd is named lpngd or lpngd-NAME"
    }
    set tables [toml [file join $root $config]]

    # Check the run's name
    set top [lindex $tables 0 2]
    set vars [dict create]
    foreach table $tables {
        if {[lrange $table 0 1] eq {table vars}} {
            set vars [lindex $table 2]
        }
    }
    set vars [dict merge $vars $given]
    dict for {key value} $vars {
        dict set vars $key [expand $value $vars $config]
    }
    set named [expr {[dict exists $top name] ? [expand [dict get $top name] $vars $config] : "lpngd"}]
    if {$named ne $name} {
        error "$config names its runs '$named', not '$name'"
    }

    # Read the includes, then the file
    set files {}
    foreach include [expr {[dict exists $top include] ? [dict get $top include] : {}}] {
        set file [expand $include $vars $config]
        if {![file isfile [file join $root $file]]} {
            error "$file, which $config includes, is missing"
        }
        lappend files $file [toml [file join $root $file]]
    }
    lappend files $config $tables

    set corners {}
    set benches [dict create]
    set rows {}
    foreach {file tables} $files {
        foreach table $tables {
            lassign $table kind table_name entries
            if {$kind ne "array"} {
                continue
            }
            if {$table_name in {corner bench} && ![dict exists $entries name]} {
                error "$file has a \[\[$table_name\]\] without a name"
            }
            if {$table_name eq "corner"} {
                lappend corners [dict get $entries name] [expr {[dict exists $entries process] ? [dict get $entries process] : {}}]
            } elseif {$table_name eq "bench"} {
                dict set benches [dict get $entries name] $entries
            } elseif {$table_name eq "spec"} {
                lappend rows [dict replace [spec_row $entries $file] file $file]
            }
        }
    }
    if {![llength $corners]} {
        error "$config and its includes set no \[\[corner\]\]"
    }
    set names [lmap row $rows {dict get $row name}]
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "$config and its includes give two rows the same name"
    }
    set row_files {}
    foreach row $rows {
        if {[dict get $row file] ni $row_files} {
            lappend row_files [dict get $row file]
        }
    }
    dict create file $config files $row_files target $target corners $corners benches $benches rows $rows
}

# A [[spec]] row with every key that the datasheet reads, the missing ones empty
proc daysa::datasheet::spec_row {entries file} {
    set row [dict merge [dict create name {} about {} figure {} min {} max {} unit {} stretch 0 \
        samples 0 statistic worst corners {} reason {}] $entries]
    if {[dict get $row name] eq {}} {
        error "$file has a \[\[spec\]\] row without a name"
    }
    foreach bar {min max} {
        if {[dict get $row $bar] ne {} && ![daysa::sim::finite [dict get $row $bar]]} {
            error "$file gives the row [dict get $row name] the $bar '[dict get $row $bar]'"
        }
    }
    return $row
}

# Limit of a row as the sign-off's table writes it
proc daysa::datasheet::signoff_limit {row} {
    set words {}
    foreach {word bar} {least min most max} {
        if {[dict get $row $bar] ne {}} {
            lappend words "at $word [format %.7g [dict get $row $bar]]"
        }
    }
    expr {[llength $words] ? [join $words {, }] : "no limit"}
}

# Margin of a value inside a row's limits, negative outside, 0 where there are none
proc daysa::datasheet::margin {row value} {
    set margins {}
    if {[dict get $row min] ne {}} {
        lappend margins [expr {$value - [dict get $row min]}]
    }
    if {[dict get $row max] ne {}} {
        lappend margins [expr {[dict get $row max] - $value}]
    }
    expr {[llength $margins] ? [tcl::mathfunc::min {*}$margins] : 0.0}
}

# The pair of value and where with the least margin, the first of equal ones
proc daysa::datasheet::worst {row pairs} {
    set found {}
    foreach pair $pairs {
        if {$found eq {} || [margin $row [lindex $pair 0]] < [margin $row [lindex $found 0]]} {
            set found $pair
        }
    }
    return $found
}

# Status of a row's values as the sign-off words it
proc daysa::datasheet::status {row pairs} {
    if {![llength $pairs]} {
        set word "not measured"
    } elseif {[signoff_limit $row] eq "no limit"} {
        set word measured
    } else {
        set word [expr {[margin $row [lindex [worst $row $pairs] 0]] >= 0 ? "met" : "missed"}]
    }
    return $word[expr {[dict get $row stretch] ? " (stretch)" : ""}]
}

# Kind and parts of a value's place: a corner, a sample, a statistic of samples or the layout
proc daysa::datasheet::place {where corners path number} {
    set conditions {(?: [\w.]+=\S+)*}
    if {[regexp "^(\\S+)($conditions)\$" $where -> corner]} {
        set kind corner
    } elseif {[regexp "^(\\S+)($conditions) sample (\\d+)\$" $where -> corner]} {
        set kind sample
    } elseif {[regexp "^(\\S+)($conditions), (mean|sigma|sigma/mean|3sigma) of (\\d+) samples\$" $where -> corner changes statistic count]} {
        if {$corner ni $corners || $count < 2} {
            error "$path line $number places a value at '$where', which is no statistic of samples at a corner"
        }
        return [list statistic $corner "$corner$changes" $statistic $count]
    } elseif {[regexp {^the bounding box of (\S+)$} $where -> cell]} {
        return [list layout $cell]
    } else {
        error "$path line $number places a value at '$where', which is no corner, sample or layout"
    }
    if {$corner ni $corners} {
        error "$path line $number places a value at '$where', and the configuration has no corner $corner"
    }
    list $kind $corner
}

# Figures of a run folder as the sign-off reads them: the deck's log, then its post script's over it
proc daysa::datasheet::run_figures {folder bench} {
    variable logs
    if {[info exists logs($folder)]} {
        return $logs($folder)
    }
    set figures [dict create]
    set names [expr {[dict exists $bench command] ? {command.log} : {run.log}}]
    if {[dict exists $bench post]} {
        lappend names post.log
    }
    foreach name $names {
        set path [file join $folder $name]
        if {![file isfile $path]} {
            error "$path is missing, so the values of its run cannot be checked"
        }
        set printed [dict create]
        foreach line [read_lines $path] {
            if {[regexp {^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:,-?0\.0*e\+00)?(?:\s|$)} $line -> figure value]} {
                dict lappend printed [string tolower $figure] $value
            }
        }
        set figures [dict merge $figures $printed]
    }
    set logs($folder) $figures
}

# Whether two numbers agree within a share of the larger
proc daysa::datasheet::agree {first second share} {
    expr {abs($first - $second) <= $share * max(abs($first), abs($second)) + 1e-300}
}

# Statistic of sample values as the sign-off takes it, a list of one or two values
proc daysa::datasheet::statistic {name values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares [tcl::mathop::+ {*}[lmap value $values {expr {($value - $mean) ** 2}}]]
    set sigma [expr {sqrt($squares / ($count - 1))}]
    switch -- $name {
        mean {return [list $mean]}
        sigma {return [list $sigma]}
        sigma/mean {return [list [expr {$mean == 0 ? Inf : $sigma / abs($mean)}]]}
        3sigma {return [list [expr {$mean - 3 * $sigma}] [expr {$mean + 3 * $sigma}]]}
    }
}

# Hold each value of values.csv to the figure printed in its own run folder, so that a value
# put under another corner's name cannot pass; a statistic is made again from its samples
proc daysa::datasheet::check_logs {run configuration results report} {
    variable printed_share
    variable statistic_share
    variable logs
    array unset logs
    set path [file join $run spec values.csv]
    set checked 0
    foreach result $results {
        set row [dict get $result row]
        set name [dict get $row name]
        regexp {^(.*)\.([^.]*)$} [dict get $row figure] -> bench_name quantity
        set quantity [string tolower $quantity]
        set bench [expr {[dict exists $configuration benches $bench_name] ? [dict get $configuration benches $bench_name] : {}}]
        foreach record [dict get $result records] {
            set where [dict get $record where]
            set value [dict get $record value]
            set number [dict get $record line]
            set place [dict get $record place]
            switch -- [lindex $place 0] {
                layout {
                    set found [expr {[dict exists $report figures spec.$name] ? [list [dict get $report figures spec.$name]] : {}}]
                    set source "report.json's figure spec.$name"
                    set share $printed_share
                }
                statistic {
                    lassign $place -> corner base statistic count
                    set samples [sample_folders $run $bench_name $base $count $path $number]
                    set found [statistic $statistic [lmap folder $samples {
                        printed_value $folder $bench $quantity $path $number
                    }]]
                    set source "the $count sample runs of $bench_name at $base"
                    set share $statistic_share
                }
                default {
                    set folder [file join $run spec $bench_name [regsub -all {[^\w.+-]} $where _]]
                    set figures [run_figures $folder $bench]
                    if {![dict exists $figures $quantity]} {
                        error "$path line $number gives $name at $where, but the run in $folder printed no $quantity"
                    }
                    set found [dict get $figures $quantity]
                    set source "the run in $folder"
                    set share $printed_share
                }
            }
            set agreeing 0
            foreach printed $found {
                if {[agree $value $printed $share]} {
                    set agreeing 1
                }
            }
            if {!$agreeing} {
                error "$path line $number gives $name at $where as $value, but $source gives [join $found {, }]: values.csv does not match its runs"
            }
            incr checked
        }
    }
    return $checked
}

# Folders of the first samples of a bench at a corner, in the order of their seeds
proc daysa::datasheet::sample_folders {run bench base count path number} {
    set prefix [regsub -all {[^\w.+-]} $base _]_sample_
    set folders {}
    foreach folder [glob -nocomplain -directory [file join $run spec $bench] -type d $prefix*] {
        if {[regexp "^[string map {. \\.} $prefix](\\d+)\$" [file tail $folder] -> seed]} {
            lappend folders [list $seed $folder]
        }
    }
    if {[llength $folders] < $count} {
        error "$path line $number rests on $count samples, and [file join $run spec $bench] holds [llength $folders] sample runs at $base"
    }
    lmap pair [lrange [lsort -integer -index 0 $folders] 0 [expr {$count - 1}]] {lindex $pair 1}
}

# First value that a sample's run printed under a name
proc daysa::datasheet::printed_value {folder bench quantity path number} {
    set figures [run_figures $folder $bench]
    if {![dict exists $figures $quantity]} {
        error "$path line $number rests on the sample run in $folder, which printed no $quantity"
    }
    lindex [dict get $figures $quantity] 0
}

# Results of every row of the configuration: its records from values.csv, its line of table.md and status
proc daysa::datasheet::results {run configuration records entries} {
    set corners [dict keys [dict get $configuration corners]]
    set path [file join $run spec values.csv]
    set table_path [file join $run spec table.md]

    # Place each record
    set rows [dict create]
    foreach row [dict get $configuration rows] {
        dict set rows [dict get $row name] $row
    }
    set by_row [dict create]
    foreach record $records {
        set name [dict get $record row]
        set number [dict get $record line]
        if {![dict exists $rows $name]} {
            error "$path line $number holds the row $name, which [dict get $configuration file] and its includes do not have"
        }
        if {[dict get $record unit] ne [dict get $rows $name unit]} {
            error "$path line $number gives $name in '[dict get $record unit]', and the configuration in '[dict get $rows $name unit]'"
        }
        dict set record place [place [dict get $record where] $corners $path $number]
        dict lappend by_row $name $record
    }

    # Match rows to table.md lines
    set unmatched $entries
    set results {}
    foreach row [dict get $configuration rows] {
        set name [dict get $row name]
        set words [expr {[dict get $row about] ne {} ? [dict get $row about] : $name}]
        set index [lsearch -exact [lmap entry $unmatched {dict get $entry Row}] $words]
        set entry [expr {$index < 0 ? {} : [lindex $unmatched $index]}]
        if {$index >= 0} {
            set unmatched [lreplace $unmatched $index $index]
        }
        set row_records [expr {[dict exists $by_row $name] ? [dict get $by_row $name] : {}}]
        set pairs [lmap record $row_records {list [dict get $record value] [dict get $record where]}]
        complete $row $row_records $corners $path
        set result [dict create row $row records $row_records pairs $pairs entry $entry status [status $row $pairs]]

        # Compare with the sign-off's table
        if {$entry ne {}} {
            set number [dict get $entry line]
            if {[dict get $entry Limit] ne [signoff_limit $row]} {
                error "$table_path line $number gives $name the limit '[dict get $entry Limit]', and the configuration '[signoff_limit $row]': the configuration changed since the run"
            }
            if {[regsub { on the schematic} [dict get $entry Status] {}] ne [dict get $result status]} {
                error "$table_path line $number gives $name the status '[dict get $entry Status]', but values.csv makes it '[dict get $result status]'"
            }
            if {[llength $pairs] && [dict get $entry Where] ne [lindex [worst $row $pairs] 1]} {
                error "$table_path line $number gives the worst of $name at '[dict get $entry Where]', but values.csv puts it at '[lindex [worst $row $pairs] 1]'"
            }
        } elseif {[llength $pairs]} {
            error "$table_path has no line for the row $name, which values.csv holds"
        }
        lappend results $result
    }
    if {[llength $unmatched]} {
        set entry [lindex $unmatched 0]
        error "$table_path line [dict get $entry line] holds the row '[dict get $entry Row]', which [dict get $configuration file] and its includes do not have: the configuration changed since the run"
    }
    return $results
}

# Refuse a measured row that lacks a corner it holds, or a sample it draws
proc daysa::datasheet::complete {row records corners path} {
    set counts [dict create]
    foreach record $records {
        dict incr counts [lrange [dict get $record place] 0 1]
    }
    set name [dict get $row name]
    set kinds [lsort -unique [lmap place [dict keys $counts] {lindex $place 0}]]
    if {[llength $kinds] > 1} {
        error "$path places the values of $name at [join $kinds { and }] both"
    }
    if {$kinds eq "sample"} {
        dict for {place count} $counts {
            if {$count != [dict get $row samples]} {
                error "$path holds $count values of $name at [lindex $place 1] for its [dict get $row samples] samples"
            }
        }
    } elseif {$kinds eq "corner"} {
        foreach corner [expr {[llength [dict get $row corners]] ? [dict get $row corners] : $corners}] {
            if {![dict exists $counts [list corner $corner]]} {
                error "$path holds values of $name, but none at $corner"
            }
        }
    }
}

# Hold each binding row to the sign-off's item and figure in report.json, and return the results with notes
proc daysa::datasheet::check_report {run results report} {
    set path [file join $run report.json]
    set items [dict create]
    foreach item [dict get $report checks spec items] {
        dict set items [dict get $item name] $item
    }
    set checked {}
    foreach result $results {
        set row [dict get $result row]
        set name [dict get $row name]
        set notes {}

        # Compare the worst with the figure
        if {[llength [dict get $result pairs]]} {
            set value [lindex [worst $row [dict get $result pairs]] 0]
            set figure {}
            foreach key [list spec.$name spec.$name.schematic] {
                if {[dict exists $report figures $key]} {
                    set figure [dict get $report figures $key]
                }
            }
            if {$figure eq {}} {
                error "$path holds no figure spec.$name, though values.csv holds values of $name"
            }
            if {![agree $value $figure 1e-9]} {
                error "$path gives the worst of $name as $figure, but values.csv makes it $value"
            }
        }

        # Take the sign-off's judgement
        if {![dict get $row stretch] && [dict get $result entry] ne {}} {
            if {![dict exists $items $name]} {
                error "$path holds no spec item $name for the binding row"
            }
            set item [dict get $items $name]
            set passed [expr {[dict get $item status] eq "pass"}]
            if {$passed && [dict get $result status] ne "met"} {
                error "$path passes $name, but values.csv makes it [dict get $result status]"
            }
            if {!$passed && [dict get $result status] eq "met"} {
                dict set result status missed
                lappend notes "The sign-off failed it: [dict get $item text]"
            } elseif {!$passed && [dict get $result status] eq "not measured"} {
                lappend notes "It is not measured: [dict get $item text]"
            }
            if {[dict exists $item pending]} {
                lappend notes "It is an open item: [dict get $item pending]"
            }
        }

        # Give a stretch row's reason
        if {[dict get $row stretch] && ![llength [dict get $result pairs]]} {
            foreach note [dict get $report checks spec notes] {
                if {[string match "stretch row $name, not measured: *" $note]} {
                    lappend notes "It is not measured: [string range $note [string length "stretch row $name, not measured: "] end]"
                }
            }
        }
        if {[dict get $result entry] eq {}} {
            lappend notes "The run has no such row, so the configuration gained it after the run"
        }
        dict set result notes $notes
        lappend checked $result
    }
    return $checked
}

# Number as the datasheet prints it
proc daysa::datasheet::number {value} {
    format %.5g $value
}

# Limit of a row as the datasheet prints it
proc daysa::datasheet::limit {row} {
    set low [dict get $row min]
    set high [dict get $row max]
    if {$low ne {} && $high ne {}} {
        return "[format %.7g $low] to [format %.7g $high]"
    } elseif {$low ne {}} {
        return "at least [format %.7g $low]"
    } elseif {$high ne {}} {
        return "at most [format %.7g $high]"
    }
    return none
}

# Cells of a row's line in the datasheet's table
proc daysa::datasheet::table_cells {result corners} {
    set row [dict get $result row]
    set measured [llength [dict get $result pairs]]
    set held [expr {[llength [dict get $row corners]] ? [dict get $row corners] : $corners}]

    # Sort values by place
    set at [dict create]
    set samples [dict create]
    set other {}
    foreach record [dict get $result records] {
        set place [dict get $record place]
        set pair [list [dict get $record value] [dict get $record where]]
        switch -- [lindex $place 0] {
            corner {dict lappend at [lindex $place 1] $pair}
            sample {dict lappend samples [lindex $place 1] $pair}
            statistic {lappend other "[lindex $place 3] [number [dict get $record value]] of [lindex $place 4] samples at [lindex $place 1]"}
            layout {lappend other "[number [dict get $record value]], [dict get $record where]"}
        }
    }
    dict for {corner pairs} $samples {
        set values [lmap pair $pairs {lindex $pair 0}]
        lappend other "worst [number [lindex [worst $row $pairs] 0]] of [llength $pairs] samples at $corner\
            (from [number [tcl::mathfunc::min {*}$values]] to [number [tcl::mathfunc::max {*}$values]])"
    }

    # Mark unheld and unmeasured corners
    set cells {}
    set by_place [expr {[dict get $row samples] > 0 || [regexp {\.(area_um2|width_um|height_um)$} [dict get $row figure]]}]
    foreach corner $corners {
        if {[dict exists $at $corner]} {
            lappend cells [number [lindex [worst $row [dict get $at $corner]] 0]]
        } elseif {$by_place} {
            lappend cells {}
        } elseif {$corner ni $held} {
            lappend cells n/a
        } else {
            lappend cells "not measured"
        }
    }
    if {$by_place && !$measured} {
        set other [list "not measured"]
    }
    concat $cells [list [join $other "; "]]
}

# Markdown of the datasheet
proc daysa::datasheet::markdown {source configuration results verdict commit plots} {
    set corners [dict keys [dict get $configuration corners]]
    set target [dict get $configuration target]
    set lines [list "<!-- Written by daysa datasheet from the sign-off run in $source; do not edit -->" \
        "# lpngd datasheet" {} \
        "lpngd is a low-pass negative-group-delay (NGD) stage on the IHP SG13G2 kit. You place it in front of a\
        sensor's converter, where it advances the sensor signal: below the group-delay crossing, OUT leads IN by\
        about the magnitude of the group delay. A passive RC network gives the negative group delay and loses\
        signal on the way, and an amplifier of gain 1/alpha behind it restores that loss. A four-bit code on\
        TRIM0 to TRIM3 trims the delay." {} \
        [expr {$target eq "reference" ? "This sheet is of the reference target." : "This sheet is of the target $target."}]\
        "Its figures are those of the sign-off run named below, judged against the rows of\
        [join [dict get $configuration files] { and }]." {} \
        "## Pins" {} \
        "| Pin | Direction | Function |" "|---|---|---|" \
        "| IN | input | Signal input, at a common mode of VDD/2 |" \
        "| OUT | output | Advanced output, for a load of 5 pF |" \
        "| SENSE | input | Feedback tap; tie it to OUT at the load |" \
        "| EN | input | Enable; high (VDD) powers the stage and low (VSS) powers it down. Drive it from 3.3 V\
        logic with a fast edge, such as the 10 ns of the enable testbench. An EN that rises over microseconds,\
        from an RC filter or a weak driver, fails the row enable_settle, because at the slow and cold corners\
        the bias can stay off for far longer than 10 µs |" \
        "| TRIM0 to TRIM3 | input | Delay trim code; TRIM3 switches the largest group, and a high bit connects\
        its group. Drive each bit to VSS or VDD, because a 1.2 V core-logic high leaves its group unconnected |" \
        "| VDD | supply | Supply, 3.3 V ±10% |" \
        "| VSS | supply | Ground and substrate |" {} \
        "## Specification" {} \
        "Each row holds at every corner after extraction, where n/a marks a corner that the row leaves out.\
        A corner's value is the worst of its runs; a stretch row gates nothing." {} \
        "| Row | Description | Limit | Unit | [join $corners { | }] | Mismatch or layout | Status |" \
        "|---|---|---|---|[string repeat ---| [llength $corners]]---|---|"]

    # Write the rows and notes
    set notes {}
    foreach result $results {
        set row [dict get $result row]
        set name [dict get $row name]
        set cells [concat [list $name [dict get $row about] [limit $row] [dict get $row unit]] \
            [table_cells $result $corners] [list [dict get $result status]]]
        lappend lines "| [join [lmap cell $cells {string map {| \\|} $cell}] { | }] |"
        set sentences [dict get $result notes]
        if {[llength [dict get $row corners]] && [dict get $row reason] ne {}} {
            set sentences [linsert $sentences 0 "It holds only at [join [dict get $row corners] {, }]: [dict get $row reason]"]
        }
        if {[llength $sentences]} {
            lappend notes "$name: [join [lmap sentence $sentences {string trimright $sentence .}] {. }]."
        }
    }
    if {[llength $notes]} {
        lappend lines {} {*}[lmap note $notes {string cat "- " $note}]
    }

    # Name the run and its verdict
    lappend lines {} "## Sign-off run" {} \
        "| Item | Value |" "|---|---|" \
        "| Run | $source |" \
        "| Verdict | `$verdict` |" \
        "| Commit | [dict get $commit commit][expr {[dict get $commit tree] eq "clean" ? "" : ", with uncommitted changes in the tree"}] |" \
        "| Date | [dict get $commit date] |" {} \
        "## Plots" {}
    foreach {file title words} $plots {
        lappend lines "!\[$title\]($file)" {} "$words" {}
    }
    return "[join [lrange $lines 0 end-1] \n]\n"
}

# The run folder as the datasheet names it: relative to the project, or by its own name outside it
proc daysa::datasheet::source_name {run root} {
    set run [file normalize $run]
    set root [file normalize $root]
    if {[string first $root/ $run] == 0} {
        return [string range $run [string length $root/] end]
    }
    return "[file tail $run], a folder outside the project"
}

# Run the plot script into a folder, and return the group delay at 10 kHz that it read from each corner's curve
proc daysa::datasheet::plot {run folder corners typical advances} {
    variable root
    set python [expr {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne {} ? $::env(PYTHON_EXE) : "python3"}]

    # Keep the script's errors apart from the figures it prints
    lassign [chan pipe] errors writer
    set failed [catch {exec $python [file join $root daysa plots.py] $run $folder --corners [join $corners ,] \
        --typical $typical --tone-advance-us [dict get $advances tone] --pulse-advance-us [dict get $advances pulse] \
        2>@ $writer} output]
    close $writer
    set warnings [lsearch -all -inline -not -exact [split [string trim [read $errors]] \n] {}]
    close $errors
    if {$failed} {
        error "plots.py failed: [expr {[llength $warnings] ? [lindex $warnings end] : $output}]"
    }
    set read_back [dict create]
    foreach line [concat [split $output \n] $warnings] {
        if {[regexp {^curve: ac (\S+) gd_10k_us = (\S+)$} $line -> corner value]} {
            dict set read_back $corner $value
        } else {
            puts $line
        }
    }
    return $read_back
}

# Hold the group delay read from each corner's plotted curve to the judged figure of the same corner
proc daysa::datasheet::check_curves {run results read_back} {
    variable curve_share
    variable curve_figure
    set checked 0
    foreach result $results {
        if {[dict get $result row figure] ne $curve_figure} {
            continue
        }
        foreach record [dict get $result records] {
            lassign [dict get $record place] kind corner
            if {$kind ne "corner"} {
                continue
            }
            set figure [dict get $record value]
            if {![dict exists $read_back $corner] || ![daysa::sim::finite [dict get $read_back $corner]]} {
                error "plots.py read no group delay at 10 kHz from the ac curve at $corner"
            }
            set curve [dict get $read_back $corner]
            set apart [expr {abs($curve - $figure) / abs($figure)}]
            if {$apart > $curve_share} {
                error [format "the ac curve in %s gives %.5g us at 10 kHz, %.2f%% off the judged %s of %.5g us at %s, more than %.0f%%" \
                    [file join $run spec ac $corner ac.txt] $curve [expr {100 * $apart}] [dict get $result row name] $figure $corner \
                    [expr {100 * $curve_share}]]
            }
            puts [format "datasheet: %s at %s: the curve gives %.5g us, %.3f%% off the judged %.5g us" \
                [dict get $result row name] $corner $curve [expr {100 * $apart}] $figure]
            incr checked
        }
    }
    if {!$checked} {
        error "no value of $curve_figure at a corner is in the run, so the plotted group delay cannot be held to a judged figure"
    }
}

# Advances that the advance bench's post script measured at a corner
proc daysa::datasheet::advances {run configuration corner} {
    set bench [dict get $configuration benches advance]
    set folder [file join $run spec advance $corner]
    set figures [run_figures $folder $bench]
    set advances [dict create]
    foreach name {tone pulse} {
        if {![dict exists $figures ${name}_advance_us]} {
            error "the advance run in $folder printed no ${name}_advance_us"
        }
        dict set advances $name [lindex [dict get $figures ${name}_advance_us] 0]
    }
    return $advances
}

# Write the datasheet of a run folder and its plots, and return the paths written
# The configuration is read under root; the markdown goes by default where the run's target keeps it.
proc daysa::datasheet::write {run markdown root} {
    if {$markdown ne {} && [file extension $markdown] ne ".md"} {
        error "the datasheet $markdown must end in .md, so that its plots get a folder of their own"
    }
    if {![file isdirectory $run]} {
        error "$run is no sign-off run folder"
    }
    puts "datasheet: reading $run"

    # Read the run and its configuration
    set commit [read_commit $run]
    set report [read_report $run]
    set verdict [verdict_line $report [file join $run report.json]]
    set configuration [configuration $root [dict get $report name]]
    set records [read_values $run]
    set entries [read_table $run]
    puts "datasheet: run [dict get $report name] of commit [dict get $commit commit], [dict get $commit date]; [dict get $report verdict]"

    # Cross-check the values
    set results [results $run $configuration $records $entries]
    set results [check_report $run $results $report]
    set checked [check_logs $run $configuration $results $report]
    puts "datasheet: [llength $results] rows; $checked values agree with the runs that printed them"

    # Choose where the datasheet goes
    if {$markdown eq {}} {
        set markdown [expr {[dict get $configuration target] eq "reference" ? [file join $root doc datasheet.md] :
            [file join $root build [dict get $configuration target] datasheet.md]}]
    }
    set folder [file rootname $markdown]

    # Plot into a folder of its own, and keep the plots only once their curves agree with the figures
    set corners [dict keys [dict get $configuration corners]]
    set typical [lindex $corners 0]
    foreach {corner process} [dict get $configuration corners] {
        if {$process eq "tt"} {
            set typical $corner
            break
        }
    }
    set fresh $folder.new
    file delete -force $fresh
    if {[catch {
        set read_back [plot $run $fresh $corners $typical [advances $run $configuration $typical]]
        check_curves $run $results $read_back
    } message]} {
        file delete -force $fresh
        error $message
    }
    file delete -force $folder
    file rename $fresh $folder

    # Write the markdown beside the plots
    set name [file tail $folder]
    set plots [list \
        $name/ac.png "Group delay and gain" \
        "Group delay and gain against frequency at each corner, after the delay trim." \
        $name/enable.png "Enable and supply ramp" \
        "OUT and the supply current after EN rises, and after the supply ramps up with EN tied to it, at each corner." \
        $name/advance.png "Advance" \
        "IN and OUT of the tone and pulse runs at $typical, each about its mean and OUT at the rms of IN, with OUT shifted\
        later by the advance measured in each run."]
    set text [markdown [source_name $run $root] $configuration $results $verdict $commit $plots]
    file mkdir [file dirname $markdown]
    set channel [open $markdown w]
    puts -nonewline $channel $text
    close $channel
    list $markdown {*}[lmap file {ac.png enable.png advance.png} {file join $folder $file}]
}
