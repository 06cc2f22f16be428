package require Tcl 8.6

# WHO, the last argument, names the calling script in the messages
namespace eval ngspice {
    variable spinit [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] \
        sky130A libs.tech combined spinit]

    # lines that make a run worthless, as the sign-off reads its logs
    variable errors {^\s*((Error|ERROR|Fatal|FATAL)\M|error:)|simulation\(s\) aborted|Timestep too small|no such command|is not a valid .* line|^Undefined parameter|Unable to open|^Too (few|many) parameters|singular matrix|no convergence|can't find|unknown subckt|no such vector}

    # A run is stopped once its output passes this many lines, since ngspice
    # sets no limit on the steps of a whole run (it reads itl5 and ignores it).
    # A corner sweep of sizing/body_bias.tcl, the longest log, writes about 540.
    variable line_limit 100000
}

# command line

# SETTINGS with the -name value pairs of ARGUMENTS over them
proc ngspice::options {settings arguments who} {
    if {[llength $arguments] % 2} {
        error "$who: options come in pairs, -name value"
    }
    set result $settings
    foreach {name value} $arguments {
        set key [string range $name 1 end]
        if {[string index $name 0] ne "-" || ![dict exists $settings $key]} {
            error "$who: unknown option '$name', expected one of -[join [dict keys $settings] { -}]"
        }
        dict set result $key $value
    }
    return $result
}

# decks

proc ngspice::deck {title models body who} {
    if {$title eq "" || [string first \n $title] >= 0} {
        error "$who: a deck title is one line, not '$title'"
    }
    return [join [list "* $title" {*}$models {*}$body .end] \n]\n
}

# Model header of one corner, as the sign-off writes it. MISMATCH 1 turns on
# the local mismatch of the kit with SEED. A typical resistor or capacitor
# corner still needs the nominal parameter file, which defines sw_rdp and the
# other sheet values.
proc ngspice::header {models corner temperature seed mismatch} {
    set process [dict get $corner process]
    set res [expr {[dict exists $corner res] ? [dict get $corner res] : "typical"}]
    set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "typical"}]
    set lines [list ".param MC_MM_SWITCH=[expr {$mismatch ? 1 : 0}]" ".param MC_PR_SWITCH=0" ".param corner_factor=1" \
        ".param process_mc_factor=1" ".param mismatch_factor=1" \
        ".include [file join $models continuous parameters_fet_$process.spice]" \
        ".include [file join $models continuous parameters_res_[expr {$res eq "typical" ? "nom" : $res}].spice]" \
        ".include [file join $models continuous parameters_cap_[expr {$cap eq "typical" ? "nom" : $cap}].spice]"]
    foreach file {models_global models_fet models_bjt models_diodes models_resistors models_capacitors} {
        lappend lines ".include [file join $models continuous $file.spice]"
    }
    lappend lines ".include [file join $models corners $process.spice]" \
        ".include [file join $models corners $process specialized_cells.spice]" \
        ".include [file join $models rescap res_${res}__cap_$cap.spice]" \
        ".include [file join $models rescap res_${res}__cap_${cap}__lin.spice]" \
        ".option seed=$seed" ".temp $temperature" ".param vdd=[dict get $corner vdd]"
    join $lines \n
}

# ngspice reads .spiceinit from the folder it runs in, and the kit's models
# need the settings of the kit's start-up file there; one thread is added.
proc ngspice::prepare {folder name text who} {
    variable spinit
    if {![file isfile $spinit]} {
        error "$who: no ngspice start-up file $spinit"
    }
    file delete -force $folder
    file mkdir $folder
    file copy $spinit [file join $folder .spiceinit]
    set handle [open [file join $folder .spiceinit] a]
    puts $handle "set num_threads=1"
    close $handle
    set path [file join $folder $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# runs

# PLACE is given a name and a free slot below JOBS, prepares that run and
# returns the paths of its deck and its log. Each result holds status, empty
# for a clean exit, seconds, deck and log, by name in the order of ending.
proc ngspice::run_pool {names jobs place who} {
    variable finished
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "$who: '$jobs' parallel runs asked for"
    }
    set seen {}
    foreach name $names {
        if {[dict exists $seen $name]} {
            error "$who: deck $name given twice"
        }
        dict set seen $name 1
    }
    if {[auto_execok ngspice] eq ""} {
        error "$who: ngspice is not on the path"
    }
    set ::env(OMP_NUM_THREADS) 1

    set free {}
    for {set slot 0} {$slot < $jobs} {incr slot} {
        lappend free $slot
    }
    set queue $names
    set active 0
    set results {}
    set finished {}
    set failure {}
    while {[llength $queue] || $active} {
        while {[llength $free] && [llength $queue]} {
            set queue [lassign $queue name]
            set free [lassign $free slot]
            if {[catch {{*}$place $name $slot} paths options]} {
                set failure [list $paths $options]
                set queue {}
                lappend free $slot
                break
            }
            lassign $paths deck log
            start $name $slot $deck $log
            incr active
        }

        # runs already started end before a failure is raised
        while {$active && ![llength $finished]} {
            vwait [namespace current]::finished
        }
        foreach item $finished {
            lassign $item name slot result
            dict set results $name $result
            lappend free $slot
            incr active -1
        }
        set free [lsort -integer $free]
        set finished {}
    }
    if {[llength $failure]} {
        return -options [lindex $failure 1] [lindex $failure 0]
    }
    return $results
}

proc ngspice::start {name slot deck log} {
    variable run
    variable output
    set command [list sh -c {cd "$1" && exec ngspice -b "$2" 2>&1} sh [file dirname $deck] [file tail $deck]]
    set run($name) [dict create slot $slot deck $deck log $log began [clock milliseconds] lines 0 stopped 0]
    set output($name) ""
    if {[catch {open |$command r} channel]} {
        finish $name "ngspice did not start: $channel"
        return
    }
    fconfigure $channel -blocking 0
    fileevent $channel readable [list [namespace current]::collect $channel $name]
}

proc ngspice::collect {channel name} {
    variable run
    variable output
    variable line_limit
    set text [read $channel]
    append output($name) $text
    dict incr run($name) lines [regexp -all \n $text]
    if {[dict get $run($name) lines] > $line_limit && ![dict get $run($name) stopped]} {
        dict set run($name) stopped 1
        catch {exec kill -KILL {*}[pid $channel]}
    }
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [expr {[catch {close $channel} message] ? $message : ""}]
    if {[dict get $run($name) stopped]} {
        set status "stopped after $line_limit lines of output"
    }
    finish $name $status
}

proc ngspice::finish {name status} {
    variable run
    variable output
    variable finished
    set log [dict get $run($name) log]
    if {[catch {
        set handle [open $log w]
        puts -nonewline $handle $output($name)
        close $handle
    } message]} {
        append status [expr {$status eq "" ? "" : "; "}] "log not written: $message"
    }
    set seconds [expr {([clock milliseconds] - [dict get $run($name) began]) / 1000.0}]
    lappend finished [list $name [dict get $run($name) slot] \
        [dict create status $status seconds $seconds deck [dict get $run($name) deck] log $log]]
    unset run($name) output($name)
}

# output

proc ngspice::read_log {path who} {
    if {![file isfile $path]} {
        error "$who: no ngspice output $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# line number and text of each line that matches the pattern, by default
# that of the sign-off
proc ngspice::error_lines {text {pattern ""}} {
    variable errors
    if {$pattern eq ""} {
        set pattern $errors
    }
    set found {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp -nocase -- $pattern $line]} {
            lappend found [list $number [string trim $line]]
        }
    }
    return $found
}

# lines of a name and its values, as echo writes them, or of a name, an
# equals sign and a value, as print writes them
proc ngspice::rows {text name width who} {
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] ne $name} {
            continue
        }
        set values [lrange $fields 1 end]
        if {[lindex $values 0] eq "="} {
            set values [lrange $values 1 end]
        }
        if {[llength $values] != $width} {
            error "$who: line $number holds [llength $values] values, $width expected: $line"
        }
        foreach value $values {
            if {![string is double -strict $value] || [string match -nocase *nan* $value] \
                    || [string match -nocase *inf* $value]} {
                error "$who: line $number: '$value' is not a finite number"
            }
        }
        lappend rows $values
    }
    return $rows
}

# wrdata files, written with wr_singlescale and wr_vecnames: a title line,
# then rows of numbers with one column more than there are vectors

proc ngspice::wrdata_lines {path who} {
    if {![file isfile $path]} {
        error "$who: no result file $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    return $lines
}

proc ngspice::read_sweep {path vectors who} {
    set lines [wrdata_lines $path $who]
    set title [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $title] != $vectors + 1} {
        error "$who: $path names [llength $title] columns, [expr {$vectors + 1}] expected"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $vectors + 1} {
            error "$who: $path line $number has [llength $fields] columns, [expr {$vectors + 1}] expected"
        }
        foreach field $fields {
            if {![string is double -strict $field] || abs($field) > 1e6} {
                error "$who: $path line $number: '$field' is not a voltage or time"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] < 5} {
        error "$who: $path holds [llength $rows] rows, at least 5 needed"
    }
    set previous ""
    foreach row $rows {
        set scale [lindex $row 0]
        if {$previous ne "" && $scale <= $previous} {
            error "$who: $path scale does not rise at $scale"
        }
        set previous $scale
    }
    return $rows
}

# the single row of an operating point, less its leading scale column
proc ngspice::read_point {path vectors who} {
    set lines [wrdata_lines $path $who]
    if {[llength $lines] != 2} {
        error "$who: $path holds [llength $lines] lines, a title and one row expected"
    }
    set fields [regexp -all -inline {\S+} [lindex $lines 1]]
    if {[llength [regexp -all -inline {\S+} [lindex $lines 0]]] != $vectors + 1 || [llength $fields] != $vectors + 1} {
        error "$who: $path does not hold [expr {$vectors + 1}] columns"
    }
    foreach field $fields {
        if {![string is double -strict $field] || abs($field) > 1e6} {
            error "$who: $path: '$field' is not a voltage"
        }
    }
    lrange $fields 1 end
}
