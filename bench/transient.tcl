namespace eval transient {
    # fewest points accepted in a record
    variable least_points 20
}

proc transient::number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    expr {abs(double($text)) < 1e30}
}

# A wrdata record as a dict of time and of each vector, every one a list.
# wrdata writes the time next to every vector, so each line holds a time and
# a value for each vector in turn.
proc transient::read_record {path vectors} {
    variable least_points
    if {![file isfile $path]} {
        error "no record $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set width [expr {2 * [llength $vectors]}]
    set record [dict create time {}]
    foreach name $vectors {
        dict set record $name {}
    }
    set line_number 0
    set previous ""
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {[llength $fields] != $width} {
            error "$path line $line_number has [llength $fields] columns, $width expected"
        }
        foreach field $fields {
            if {![number $field]} {
                error "$path line $line_number: '$field' is not a finite number"
            }
        }
        set time [lindex $fields 0]
        foreach {scale value} $fields name $vectors {
            if {$scale != $time} {
                error "$path line $line_number: the time columns differ"
            }
            dict lappend record $name [expr {double($value)}]
        }
        if {$previous ne "" && $time <= $previous} {
            error "$path line $line_number: the time does not rise at $time s"
        }
        set previous $time
        dict lappend record time [expr {double($time)}]
    }
    if {[llength [dict get $record time]] < $least_points} {
        error "$path holds [llength [dict get $record time]] points, at least $least_points needed"
    }
    return $record
}

# times at which VALUES cross LEVEL, each with 1 rising or -1 falling
proc transient::crossings {times values level} {
    set found {}
    for {set index 1} {$index < [llength $times]} {incr index} {
        set before [expr {[lindex $values $index-1] - $level}]
        set after [expr {[lindex $values $index] - $level}]
        if {($before < 0) == ($after < 0)} {
            continue
        }
        set t0 [lindex $times $index-1]
        set t1 [lindex $times $index]
        lappend found [list [expr {$t0 + ($t1 - $t0) * $before / ($before - $after)}] \
            [expr {$after >= 0 ? 1 : -1}]]
    }
    return $found
}

# the times of the crossings of one sense
proc transient::edges {times values level sense} {
    set found {}
    foreach crossing [crossings $times $values $level] {
        if {[lindex $crossing 1] == $sense} {
            lappend found [lindex $crossing 0]
        }
    }
    return $found
}

proc transient::level_at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error [format "the record spans %.4f to %.4f ns and does not reach %.4f ns" \
            [expr {1e9 * [lindex $times 0]}] [expr {1e9 * [lindex $times end]}] [expr {1e9 * $time}]]
    }
    set index 1
    while {[lindex $times $index] < $time} {
        incr index
    }
    set t0 [lindex $times $index-1]
    set t1 [lindex $times $index]
    set v0 [lindex $values $index-1]
    set v1 [lindex $values $index]
    expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}
}
