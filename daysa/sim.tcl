# ngspice runs

namespace eval daysa::sim {
    variable libraries {
        res {typ res_typ bcs res_bcs wcs res_wcs}
        cap {typ cap_typ bcs cap_bcs wcs cap_wcs}
        mos {tt mos_tt ss mos_ss ff mos_ff}
        mos_mismatch {tt mos_tt_mismatch ss mos_ss_mismatch ff mos_ff_mismatch}
    }

    # Compiled models that every run loads beside the kit's
    variable osdi {}

    # Corners of the specification
    variable corners {
        tt {process tt vdd 3.3 temp 27 res typ cap typ}
        slow_cold {process ss vdd 2.97 temp -40 res wcs cap wcs}
        fast_hot {process ff vdd 3.63 temp 125 res bcs cap bcs}
    }
}

# One setting of a corner
proc daysa::sim::corner {name key} {
    variable corners
    if {![dict exists $corners $name]} {
        error "unknown corner '$name'"
    }
    return [dict get $corners $name $key]
}

# Model libraries of a named corner, as deck lines, with the kit's mismatch if asked
proc daysa::sim::corner_models {name {mismatch no}} {
    return [models [corner $name process] [corner $name res] [corner $name cap] $mismatch]
}

# Model libraries of a corner, as deck lines, with the kit's mismatch if asked
proc daysa::sim::models {{process tt} {res typ} {cap typ} {mismatch no}} {
    variable libraries
    set mos [expr {$mismatch ? "mos_mismatch" : "mos"}]
    return [join [list \
        ".lib cornerMOShv.lib [dict get $libraries $mos $process]" \
        ".lib cornerRES.lib [dict get $libraries res $res]" \
        ".lib cornerCAP.lib [dict get $libraries cap $cap]"] \n]
}

# Start one deck in its own folder on one thread and return the channel
proc daysa::sim::start {folder deck} {
    global env
    variable osdi
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set init [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file isfile $init]} {
        error "the kit's .spiceinit is missing under PDK_ROOT"
    }
    file mkdir $folder

    # Copy the kit's init with one thread
    set source [open $init r]
    set text [read $source]
    close $source
    set channel [open [file join $folder .spiceinit] w]
    puts $channel $text
    puts $channel "set num_threads=1"
    foreach path $osdi {
        if {![file isfile $path]} {
            error "the compiled model $path is missing"
        }
        puts $channel "osdi [file normalize $path]"
    }
    close $channel
    set channel [open [file join $folder run.sp] w]
    puts $channel $deck
    close $channel

    # Point ngspice at SG13G2, whatever the machine's default kit
    # The child takes the folder as its working directory when the pipe opens.
    set env(PDK) ihp-sg13g2
    set env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $folder
    set failed [catch {open [list | ngspice -b run.sp 2>@1] r} pipe]
    cd $here
    if {$failed} {
        error "ngspice did not start in $folder: $pipe"
    }
    return $pipe
}

# Wait for a started deck and return what ngspice printed. A measure named in
# may_fail may fail, as it may in signoff, and its figure is then missing.
proc daysa::sim::finish {folder pipe {may_fail {}}} {
    set output [read $pipe]
    set failed [catch {close $pipe} message]

    set channel [open [file join $folder run.log] w]
    puts $channel $output
    close $channel
    if {$failed} {
        error "ngspice failed in $folder: [lindex [split [string trim $output] \n] end]"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error:\s*measure\s+(\S+)} $line -> name] && [string tolower $name] in $may_fail} {
            continue
        }
        if {[regexp -nocase {^\s*error|could not find|no such} $line]} {
            error "ngspice reported '$line' in $folder"
        }
    }
    return $output
}

# Run one deck in its own folder on one thread and return what ngspice printed
proc daysa::sim::run {folder deck {may_fail {}}} {
    return [finish $folder [start $folder $deck] $may_fail]
}

# Names and values of the lines printed as name = value, in order
proc daysa::sim::printed {output} {
    set pairs {}
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            lappend pairs $name $value
        }
    }
    return $pairs
}

# Lines of a text file, without the line ends at its end
proc daysa::sim::read_lines {path} {
    set channel [open $path r]
    try {
        return [split [string trimright [read $channel]] \n]
    } finally {
        close $channel
    }
}

# Whether a value is a finite number
# Tcl reads inf and nan as doubles, so both are refused apart.
proc daysa::sim::finite {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) <= 1e300}
}

# Figures printed as name = number
proc daysa::sim::figures {output} {
    set figures [dict create]
    foreach {name value} [printed $output] {
        if {[string is double -strict $value]} {
            if {![finite $value]} {
                error "ngspice printed $name = $value, which is not a finite number"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

# One figure, which must have been printed
proc daysa::sim::figure {output name} {
    set figures [figures $output]
    if {![dict exists $figures $name]} {
        error "ngspice printed no figure '$name'"
    }
    return [dict get $figures $name]
}
