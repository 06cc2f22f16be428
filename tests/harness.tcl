set test_root [file normalize [file dirname [info script]]]
set project_root [file dirname $test_root]

array set listed_miss {}
set miss_file [file join $test_root misses.txt]
if {[file exists $miss_file]} {
    set handle [open $miss_file]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        set listed_miss([lindex $line 0]) [lrange $line 1 end]
    }
    close $handle
}

# test files run at global level, so the counts live in their own namespace
namespace eval tally {
    variable passed 0
    variable failed 0
    variable missed 0
}

# a body returns true for a pass; an error inside it is a failure, never a pass
proc check {name body} {
    global listed_miss
    if {[catch {uplevel 1 $body} result]} {
        set ok 0
        set detail "error: $result"
    } elseif {![string is boolean -strict $result]} {
        set ok 0
        set detail "not a truth value: $result"
    } else {
        set ok [string is true $result]
        set detail ""
    }

    if {$ok} {
        incr tally::passed
        puts "pass  $name"
    } elseif {[info exists listed_miss($name)]} {
        incr tally::missed
        puts "miss  $name  (listed: $listed_miss($name)) $detail"
    } else {
        incr tally::failed
        puts "FAIL  $name  $detail"
    }
}

proc fails {body} {
    expr {[catch {uplevel 1 $body}] != 0}
}

# a test input written to FOLDER, returned as its path
proc case_file {folder name text} {
    file mkdir $folder
    set path [file join $folder $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# the level of a piecewise-linear trace of time and level pairs at TIME
proc trace_level {trace time} {
    foreach {t0 v0} [lrange $trace 0 end-2] {t1 v1} [lrange $trace 2 end] {
        if {$t1 eq ""} {
            break
        }
        if {$time >= $t0 && $time <= $t1} {
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    lindex $trace end
}

# A child interpreter of tclsh that has sourced LIBRARY under layout/ with
# the sizing table TABLE, and then the changes to size(), each a key and a
# value or "unset". The generators read the table as they are sourced.
proc layout_interp {table changes {library common.tcl}} {
    global env project_root
    set saved [array get env SIZING_TABLE]
    set env(SIZING_TABLE) $table
    set child [interp create]
    set status [catch {$child eval [list source [file join $project_root layout $library]]} message]
    unset env(SIZING_TABLE)
    array set env $saved
    if {$status} {
        interp delete $child
        error $message
    }
    foreach {key value} $changes {
        if {$value eq "unset"} {
            $child eval [list unset -nocomplain size($key)]
        } else {
            $child eval [list set size($key) $value]
        }
    }
    return $child
}
