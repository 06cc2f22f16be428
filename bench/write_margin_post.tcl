source [file join [file dirname [info script]] snm.tcl]

proc fail {message} {
    puts stderr "write_margin_post: $message"
    exit 1
}

proc read_curves {path count} {
    set curves {}
    for {set vector 0} {$vector < $count} {incr vector} {
        lappend curves [snm::read_curve $path $vector]
    }
    return $curves
}

# Q - QB of one cell, signed so that its old state is negative
proc gaps {name q_curve qb_curve sign} {
    set gaps {}
    foreach q $q_curve qb $qb_curve {
        if {$q eq "" || $qb eq ""} {
            error "$name: the vectors differ in length"
        }
        lappend gaps [expr {$sign * ([lindex $q 1] - [lindex $qb 1])}]
    }
    if {[lindex $gaps 0] >= 0} {
        error "$name: the cell does not hold its old state at the start of the record"
    }
    return $gaps
}

# indices at which a gap sequence changes sign
proc flips {gaps} {
    set flips {}
    set index 0
    foreach gap $gaps {
        if {$index && ($gap > 0) != ([lindex $gaps $index-1] > 0)} {
            lappend flips $index
        }
        incr index
    }
    return $flips
}

# a cell that must keep its state while the wordline is at ground
proc holds {name q_curve qb_curve sign} {
    set flips [flips [gaps $name $q_curve $qb_curve $sign]]
    if {[llength $flips]} {
        set first [lindex $q_curve [lindex $flips 0] 0]
        error "$name: the cell flips with the wordline at ground, from the body bias and the write assist alone, first at [format %.3g $first] s"
    }
}

# a level that moves by less than 1 mV over the last microsecond of a record
proc settled {name curve} {
    set end [lindex $curve end]
    set start [expr {[lindex $end 0] - 1e-6}]
    if {[lindex $curve 0 0] > $start} {
        error "$name: the record is shorter than a microsecond"
    }
    foreach point $curve {
        if {[lindex $point 0] >= $start && abs([lindex $point 1] - [lindex $end 1]) > 1e-3} {
            error "$name: the level has not settled, [format %.4f [lindex $point 1]] V at [format %.3g [lindex $point 0]] s against [format %.4f [lindex $end 1]] V at the end"
        }
    }
}

# lowest wordline above which the cell stays in its new state
#
# SIGN is +1 where Q starts below QB and must end above it, -1 for the other
# direction. The crossing of Q and QB is interpolated between the last point
# of the old state and the first point of the new one.
proc trip_point {name q_curve qb_curve sign} {
    set gaps [gaps $name $q_curve $qb_curve $sign]
    set flips [flips $gaps]
    if {![llength $flips]} {
        error "$name: the cell is not written, not even with the wordline at [format %.3f [lindex $q_curve end 0]] V"
    }
    set after [lindex $flips 0]
    if {[llength $flips] > 1} {
        error "$name: the cell changes state [llength $flips] times, first at a wordline of [format %.4f [lindex $q_curve $after 0]] V"
    }
    set before [expr {$after - 1}]
    set low [lindex $q_curve $before 0]
    set high [lindex $q_curve $after 0]
    set gap_low [lindex $gaps $before]
    set gap_high [lindex $gaps $after]
    expr {$low + ($high - $low) * $gap_low / ($gap_low - $gap_high)}
}

if {![info exists env(SIGNOFF_DIR)] || ![file isdirectory $env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR does not name a run folder"
}

if {[catch {
    # transient with the wordline at ground: Q and QB of cell 00 in xone and
    # in xzero, the same of cell 10, then VDDC0 of xone and of xzero
    set prep [read_curves [file join $env(SIGNOFF_DIR) write_margin_prep.dat] 10]
    lassign $prep q_one qb_one q_zero qb_zero q_one_held qb_one_held q_zero_held qb_zero_held \
        vddc_one vddc_zero
    holds "writing a one" $q_one $qb_one 1
    holds "writing a zero" $q_zero $qb_zero -1
    holds "cell 10 beside the written one" $q_one_held $qb_one_held 1
    holds "cell 10 beside the written zero" $q_zero_held $qb_zero_held -1
    foreach name {one zero} curve [list $vddc_one $vddc_zero] {
        settled "VDDC0 beside the written $name" $curve
    }

    # DC sweeps of each tile's wordline, each against the wordline: Q, QB
    # and VDD in 64 steps, and Q and QB in steps of 1 mV around the trip of
    # the first
    set trips {}
    foreach name {one zero} sign {1 -1} {
        set path [file join $env(SIGNOFF_DIR) write_margin_$name.dat]
        lassign [read_curves $path 3] q qb supply_curve
        set supply [lindex $supply_curve 0 1]
        foreach point $supply_curve {
            if {abs([lindex $point 1] - $supply) > 1e-6} {
                error "writing a $name: the supply is not constant over the sweep"
            }
        }
        if {$supply <= 0} {
            error "writing a $name: the supply is $supply V"
        }
        if {[dict exists $trips supply] && [dict get $trips supply] != $supply} {
            error "the two sweeps have different supplies"
        }
        dict set trips supply $supply
        set first [lindex $q 0 0]
        set last [lindex $q end 0]
        if {abs($first) > 1e-6 || abs($last - $supply) > 1e-3} {
            error "writing a $name: the wordline runs from $first to $last V, not from ground to the supply of $supply V"
        }
        if {$sign * ([lindex $q 0 1] - [lindex $qb 0 1]) >= 0} {
            error "writing a $name: the cell holds the written state at the first point of the sweep, with the wordline at ground, so it flips from the body bias and the write assist alone"
        }
        set coarse [trip_point "writing a $name" $q $qb $sign]
        set step [expr {[lindex $q 1 0] - [lindex $q 0 0]}]

        lassign [read_curves [file join $env(SIGNOFF_DIR) write_margin_${name}_fine.dat] 2] q qb
        set trip [trip_point "writing a $name, in 1 mV steps" $q $qb $sign]
        if {abs($trip - $coarse) > $step} {
            error "writing a $name: the trip is [format %.4f $trip] V in 1 mV steps, against [format %.4f $coarse] V in the first sweep"
        }
        dict set trips $name $trip
    }
} message]} {
    fail $message
}

set supply [dict get $trips supply]
set margin_one [expr {$supply - [dict get $trips one]}]
set margin_zero [expr {$supply - [dict get $trips zero]}]
puts [format "margin_mv = %.2f" [expr {1000 * min($margin_one, $margin_zero)}]]
puts [format "margin_one_mv = %.2f" [expr {1000 * $margin_one}]]
puts [format "margin_zero_mv = %.2f" [expr {1000 * $margin_zero}]]
