source [file join [file dirname [info script]] harness.tcl]

foreach test [lsort [glob -nocomplain -directory $test_root test_*.tcl]] {
    puts "# [file tail $test]"
    if {[catch {source $test} message]} {
        incr tally::failed
        puts "FAIL  [file tail $test]  crashed: $message"
    }
}

puts "$tally::missed listed misses"
puts "$tally::passed passed, $tally::failed failed"
exit [expr {$tally::failed > 0}]
