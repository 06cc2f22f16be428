source [file join [file dirname [info script]] snm.tcl]

proc fail {message} {
    puts stderr "assist_hold_post: $message"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)] || ![file isdirectory $env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR does not name a run folder"
}

# vectors 0 and 1 with BL at VDD, 2 and 3 with BLB at VDD, each pair QB with
# Q forced and Q with QB forced
if {[catch {
    set path [file join $env(SIGNOFF_DIR) assist_hold.dat]
    set margins {}
    foreach order {bl blb} first {0 2} {
        set forced_q [snm::read_curve $path $first]
        set forced_qb [snm::read_curve $path [expr {$first + 1}]]
        dict set margins $order [snm::largest_square $forced_q $forced_qb]
    }
} message]} {
    fail $message
}

set worst [expr {min([dict get $margins bl], [dict get $margins blb])}]
puts [format "hold_mv = %.2f" [expr {1000 * $worst}]]
puts [format "hold_bl_mv = %.2f" [expr {1000 * [dict get $margins bl]}]]
puts [format "hold_blb_mv = %.2f" [expr {1000 * [dict get $margins blb]}]]
