# Stand-in for ngspice -p in the offset tests: a latch of offset OFFSET
# volts on a 1.62 V supply, SO high where v(DL) - v(DLB) lies below it.
# MODE garbled prints a value that is no number, unresolved leaves both
# outputs halfway, and startup_error fails on loading the deck.
lassign $argv mode offset
set dl 0.0
set dlb 0.0
fconfigure stdout -buffering line
if {$mode eq "startup_error"} {
    puts "Error: unknown subckt: xdut dl dlb sae so sob vdd 0 sense_amp"
}
while {[gets stdin line] >= 0} {
    set fields [regexp -all -inline {\S+} $line]
    switch -- [lindex $fields 0] {
        echo {
            puts [join [lrange $fields 1 end]]
        }
        alter {
            set [string range [lindex $fields 1] 1 end] [lindex $fields end]
        }
        run {
            set input [expr {$dl - $dlb}]
            if {$mode eq "unresolved"} {
                lassign {0.81 0.80} so sob
            } elseif {$input < $offset} {
                lassign {1.62 0.0} so sob
            } else {
                lassign {0.0 1.62} so sob
            }
            if {$mode eq "garbled"} {
                set so 1.6x
            }
            puts "so_end              =  $so"
            puts "sob_end             =  $sob"
        }
        quit {
            exit 0
        }
    }
}
