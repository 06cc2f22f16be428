source [file join [file dirname [info script]] harness.tcl]

foreach test [lsort [glob -nocomplain -directory $test_root test_*.tcl]] {
    puts "# [file tail $test]"
    if {[catch {source $test} message]} {
        incr failed
        puts "FAIL  [file tail $test]  crashed: $message"
    }
}

puts "$passed passed, $failed failed, $missed listed misses"
exit [expr {$failed > 0}]
