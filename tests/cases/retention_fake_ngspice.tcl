# stand-in for ngspice -p in tests/test_retention.tcl
lassign $argv mode width
fconfigure stdout -buffering line

# symmetric butterfly whose halves fall from the level to ground over WIDTH
# volts centred on half the level, so that the cell holds above WIDTH
proc butterfly {path level width points} {
    set handle [open $path w]
    set low [expr {$level / 2.0 - $width / 2.0}]
    set high [expr {$level / 2.0 + $width / 2.0}]
    for {set point 0} {$point < $points} {incr point} {
        set x [expr {$level * $point / double($points - 1)}]
        if {$x <= $low} {
            set y $level
        } elseif {$x >= $high} {
            set y 0.0
        } else {
            set y [expr {$level * ($high - $x) / ($high - $low)}]
        }
        set line [format " %.10e  %.10e  %.10e  %.10e " $x $y $x $y]
        if {$::mode eq "garbled" && $point == 20} {
            set line [string map {e-01 e-0l} $line]
        }
        puts $handle $line
    }
    close $handle
}

# faults
if {$mode eq "startup_error"} {
    puts "Error: unknown subckt: xdut 0 0 0 0 bitcell_tile"
}
puts "Circuit: * stand-in"
set count 0
set level 0.0
set points 0
while {[gets stdin line] >= 0} {
    incr count
    puts "ngspice $count -> $line"
    switch -glob -- $line {
        "echo *" {
            puts [string range $line 5 end]
        }
        quit {
            puts "ngspice-45 done"
            exit [expr {$mode eq "exit_status"}]
        }
        "alter vdd dc = *" {
            set level [lindex $line end]
        }
        "dc *" {
            if {$mode eq "dies"} {
                exit 3
            }
            if {$mode eq "dc_error"} {
                puts "doAnalyses: iteration limit reached"
                puts "dc simulation(s) aborted"
            }
            set points [expr {round([lindex $line 3] / [lindex $line 4]) + 1}]
            puts "No. of Data Rows : $points"
        }
        "wrdata *" {
            # a coarse sweep sees a narrower fall, which closes lobes one level early
            set fall $width
            if {$mode eq "coarse_lobe" && $points < 100} {
                set fall [expr {$width - 0.01}]
            }
            butterfly [lindex [split $line " "] 1] $level $fall $points
        }
    }
}
