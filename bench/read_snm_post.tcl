source [file join [file dirname [info script]] snm.tcl]

proc fail {message} {
    puts stderr "read_snm_post: $message"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)] || ![file isdirectory $env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR does not name a run folder"
}

# vector 0 is QB with Q forced, vector 1 is Q with QB forced
if {[catch {
    set path [file join $env(SIGNOFF_DIR) read_snm.dat]
    set forced_q [snm::read_curve $path 0]
    set forced_qb [snm::read_curve $path 1]
    set square [snm::largest_square $forced_q $forced_qb]
    set rotated [snm::rotated_axis $forced_q $forced_qb]
} message]} {
    fail $message
}

puts [format "snm_mv = %.2f" [expr {1000 * $square}]]
puts [format "snm_rotated_mv = %.2f" [expr {1000 * $rotated}]]
