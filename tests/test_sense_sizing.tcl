source [file join $project_root sizing sense.tcl]

proc sense_fails_with {pattern body} {
    expr {[catch {uplevel 1 $body} message] && [string match -nocase *$pattern* $message]}
}

proc sense_near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# Records of a read on 1.62 V: every line at LEVEL until 3.2 ns, then the
# rising data line climbs at SLOPE volts per ns from the wordline's 50%
# point at 3.2 ns while its pair stays at LEVEL.
proc sense_record {value level slope {end 4.0e-9}} {
    set rows {}
    for {set step 0} {$step <= 100} {incr step} {
        set time [expr {3.0e-9 + $step * ($end - 3.0e-9) / 100.0}]
        set row [dict create time $time vddc0 1.62 vddc1 1.62 q 0 qb 1.62]
        foreach net {bl0 blb0 bl1 blb1 dl dlb} {
            dict set row $net $level
        }
        set rise [expr {max(0.0, ($time - 3.2e-9) * 1e9 * $slope)}]
        dict set row [expr {$value ? "dl" : "dlb"}] [expr {$level + $rise}]
        lappend rows $row
    }
    return $rows
}

# split

foreach value {0 1} {
    check "split of value $value reaches 60 mV plus the residual" {
        set found [sense::split_figures [sense_record $value 0.002 0.5] 1.62 3.1e-9 3.2e-9 $value 0.060]
        expr {[sense_near [dict get $found residual] 0.002 1e-12] && [sense_near [dict get $found needed] 0.062 1e-12]
              && [sense_near [dict get $found delay] 0.124e-9 1e-14]}
    }
}

check "split of the wrong line is never reached" {
    sense_fails_with "reaches only" {sense::split_figures [sense_record 1 0.0 0.5] 1.62 3.1e-9 3.2e-9 0 0.060}
}

check "split just short of the target at the end fails" {
    sense_fails_with "reaches only" {sense::split_figures [sense_record 0 0.0 0.0599 4.2e-9] 1.62 3.1e-9 3.2e-9 0 0.060}
}

check "split just past the target at the end is found" {
    set found [sense::split_figures [sense_record 0 0.0 0.0601 4.2e-9] 1.62 3.1e-9 3.2e-9 0 0.060]
    expr {[dict get $found delay] < 1.0e-9 && [dict get $found delay] > 0.99e-9}
}

check "split that falls back below the target counts from its last crossing" {
    set rows [sense_record 0 0.0 0.5]
    set index 0
    foreach row $rows {
        if {[dict get $row time] > 3.4e-9 && [dict get $row time] < 3.5e-9} {
            lset rows $index [dict replace $row dlb 0.01]
        }
        incr index
    }
    set found [sense::split_figures $rows 1.62 3.1e-9 3.2e-9 0 0.060]
    expr {[dict get $found delay] > 0.29e-9}
}

check "split already there at the wordline fails" {
    sense_fails_with "already" {sense::split_figures [sense_record 0 0.0 0.5] 1.62 3.1e-9 2.9e-9 0 -0.01}
}

check "record that begins after the reset phase fails" {
    sense_fails_with "begins after" {sense::split_figures [sense_record 0 0.0 0.5] 1.62 2.9e-9 3.2e-9 0 0.060}
}

check "residual of a pair apart near ground counts" {
    set rows {}
    foreach row [sense_record 1 0.0 0.5] {
        lappend rows [dict replace $row blb1 0.004 bl1 -0.003]
    }
    set found [sense::split_figures $rows 1.62 3.1e-9 3.2e-9 1 0.060]
    expr {[sense_near [dict get $found residual] 0.007 1e-12] && [dict get $found net] eq "bl1-blb1"}
}

foreach {name first second} {"later first" 0.1113e-9 0.0791e-9 "later second" 0.0791e-9 0.1113e-9} {
    check "stated delay takes the latest run, $name" {
        set figures [dict create a [dict create delay $first] b [dict create delay $second]]
        sense_near [sense::stated_delay $figures] 0.12e-9 1e-15
    }
}

check "stated delay on the grid stays" {
    sense_near [sense::stated_delay [dict create a [dict create delay 0.12e-9]]] 0.12e-9 1e-15
}

check "stated delay of no run fails" {
    sense_fails_with "no split" {sense::stated_delay {}}
}

# limits file

proc sense_limits_case {text} {
    set path [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] sense_limits_[pid].toml]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

check "offset limits of the locked row" {
    set limits [sense::row_limits [file join $project_root signoff sram16x16.limits.toml] sense_offset_mc]
    expr {[dict get $limits min] == -30 && [dict get $limits max] == 30}
}

foreach {name text pattern} {
    "row missing" "\[\[spec\]\]\nname = \"other\"\nmax = 1\n" "0 times"
    "row twice" "\[\[spec\]\]\nname = \"r\"\nmin = -1\nmax = 1\n\[\[spec\]\]\nname = \"r\"\nmin = -1\nmax = 1\n" "2 times"
    "no min" "\[\[spec\]\]\nname = \"r\"\nmax = 30\n" "no min"
    "garbled max" "\[\[spec\]\]\nname = \"r\"\nmin = -30\nmax = 3O\n" "has max"
    "min above max" "\[\[spec\]\]\nname = \"r\"\nmin = 30\nmax = -30\n" "above its max"
} {
    check "limits file with $name fails" {
        set path [sense_limits_case $text]
        set failed [sense_fails_with $pattern {sense::row_limits $path r}]
        file delete $path
        expr {$failed}
    }
}

# sizing of the pair

proc sense_model {sigmas sizes} {
    set sigma [dict get $sigmas [dict get $sizes sa_in_w]]
    lmap unit {-2.3 -1.1 0.0 0.7 2.1} {expr {$unit * $sigma}}
}

check "first candidate within the margin is taken" {
    set sigmas {2.0 0.0105 4.0 0.005 6.0 0.004 8.0 0.003}
    set result [sense::size [list sense_model $sigmas] {} {min -30 max 30} 0.2 [open /dev/null w]]
    expr {[dict get $result sizes sa_in_w] == 4.0 && [dict get $result sizes sa_in_l] == 0.5}
}

check "greatest offset just past the margin moves on" {
    set sigmas {2.0 [expr {0.024 / 2.3 + 1e-6}] 4.0 0.005 6.0 0.004 8.0 0.003}
    set sigmas [subst $sigmas]
    set result [sense::size [list sense_model $sigmas] {} {min -30 max 30} 0.2 [open /dev/null w]]
    expr {[dict get $result sizes sa_in_w] == 4.0}
}

check "greatest offset just within the margin is taken" {
    set sigmas [subst {2.0 [expr {0.024 / 2.3 - 1e-6}] 4.0 0.005 6.0 0.004 8.0 0.003}]
    set result [sense::size [list sense_model $sigmas] {} {min -30 max 30} 0.2 [open /dev/null w]]
    expr {[dict get $result sizes sa_in_w] == 2.0}
}

check "no candidate within the margin fails" {
    set sigmas {2.0 0.1 4.0 0.1 6.0 0.1 8.0 0.1}
    sense_fails_with "no candidate" {sense::size [list sense_model $sigmas] {} {min -30 max 30} 0.2 [open /dev/null w]}
}

foreach {name values mean sigma least greatest} {
    "rising" {-0.002 0.001 0.004} 0.001 0.003 -0.002 0.004
    "falling" {0.004 0.001 -0.002} 0.001 0.003 -0.002 0.004
} {
    check "offset statistics, $name" {
        set figures [sense::statistics $values]
        expr {[sense_near [dict get $figures mean] $mean 1e-12] && [sense_near [dict get $figures sigma] $sigma 1e-12]
              && [dict get $figures least] == $least && [dict get $figures greatest] == $greatest}
    }
}

check "offset statistics of one sample fail" {
    sense_fails_with "at least 2" {sense::statistics {0.001}}
}

# header and command line

check "header of a mismatch sample at ss" {
    set corner [predischarge::corner [predischarge::read_corners [file join $project_root signoff sram16x16.limits.toml]] ss]
    set text [sense::header $corner 100 7]
    set missing {}
    foreach line [split $text \n] {
        if {[regexp {^\.include (\S+)$} $line -> file] && ![file isfile $file]} {
            lappend missing $file
        }
    }
    expr {![llength $missing] && [string match "*MC_MM_SWITCH=1*" $text] && [string match "*.option seed=7\n*" $text]
          && [string match "*parameters_res_high.spice*" $text] && [string match "*.param vdd=1.62" $text]}
}

check "header of the typical corner carries the nominal resistor and capacitor parameters" {
    set corner [predischarge::corner [predischarge::read_corners [file join $project_root signoff sram16x16.limits.toml]] tt]
    set text [sense::header $corner 27 1]
    expr {[string match "*parameters_res_nom.spice*" $text] && [string match "*parameters_cap_nom.spice*" $text]
          && [string match "*res_typical__cap_typical.spice*" $text]}
}

foreach {name arguments} {
    "odd options" {-samples}
    "unknown option" {-sample 5}
    "no samples" {-samples 0}
    "margin of one" {-margin 1}
    "write of two" {-write 2}
} {
    check "command line with $name fails" {
        fails {sense::parse_arguments $arguments}
    }
}
