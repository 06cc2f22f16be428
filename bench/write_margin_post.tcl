source [file join [file dirname [info script]] snm.tcl]

proc fail {message} {
    puts stderr "write_margin_post: $message"
    exit 1
}

# lowest wordline above which the cell stays in its new state
#
# The curves are taken from a transient in which WA rises first with the
# wordline at ground and the wordline then ramps up, so that a cell flipping
# at a wordline of zero flips from the assist alone and has no trip point.
# SIGN is +1 where Q starts below QB and must end above it, -1 for the other
# direction. The crossing of Q and QB is interpolated between the last point
# of the old state and the first point of the new one. A record that leaves
# the old state and finds it again is not a write, and gives no trip point.
proc trip_point {name wordline q_curve qb_curve sign} {
    set gaps {}
    set wordlines {}
    foreach point $wordline q $q_curve qb $qb_curve {
        if {$point eq "" || $q eq "" || $qb eq ""} {
            error "$name: the vectors differ in length"
        }
        lappend wordlines [lindex $point 1]
        lappend gaps [expr {$sign * ([lindex $q 1] - [lindex $qb 1])}]
    }
    if {[lindex $gaps 0] >= 0} {
        error "$name: the cell does not hold its old state at the start"
    }

    set flips {}
    set index 0
    foreach gap $gaps {
        if {$index && ($gap > 0) != ([lindex $gaps $index-1] > 0)} {
            lappend flips $index
        }
        incr index
    }
    if {![llength $flips]} {
        error "$name: no crossing, the cell is not written with the wordline at the end"
    }
    if {[llength $flips] > 1} {
        error "$name: the cell changes state [llength $flips] times, first at a wordline of [lindex $wordlines [lindex $flips 0]] V"
    }

    set after [lindex $flips 0]
    set before [expr {$after - 1}]
    set low [lindex $wordlines $before]
    set high [lindex $wordlines $after]
    if {$high <= 0} {
        error "$name: the cell flips as the assist comes on, with the wordline at ground"
    }
    set gap_low [lindex $gaps $before]
    set gap_high [lindex $gaps $after]
    expr {$low + ($high - $low) * $gap_low / ($gap_low - $gap_high)}
}

if {![info exists env(SIGNOFF_DIR)] || ![file isdirectory $env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR does not name a run folder"
}

# vectors: the wordline, Q and QB of xone, Q and QB of xzero, VDD
if {[catch {
    set path [file join $env(SIGNOFF_DIR) write_margin.dat]
    set curves {}
    for {set vector 0} {$vector < 6} {incr vector} {
        lappend curves [snm::read_curve $path $vector]
    }
    lassign $curves wordline q_one qb_one q_zero qb_zero supply_curve

    set supply [lindex $supply_curve 0 1]
    foreach point $supply_curve {
        if {abs([lindex $point 1] - $supply) > 1e-6} {
            error "the supply is not constant over the run"
        }
    }
    if {$supply <= 0} {
        error "the supply is $supply V"
    }

    set trip_one [trip_point "writing a one" $wordline $q_one $qb_one 1]
    set trip_zero [trip_point "writing a zero" $wordline $q_zero $qb_zero -1]
} message]} {
    fail $message
}

set margin_one [expr {$supply - $trip_one}]
set margin_zero [expr {$supply - $trip_zero}]
puts [format "margin_mv = %.2f" [expr {1000 * min($margin_one, $margin_zero)}]]
puts [format "margin_one_mv = %.2f" [expr {1000 * $margin_one}]]
puts [format "margin_zero_mv = %.2f" [expr {1000 * $margin_zero}]]
