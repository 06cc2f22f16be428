source [file join $project_root bench read.tcl]

set read_split_root [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] read_split_test_[pid]]
file delete -force $read_split_root
file mkdir $read_split_root

proc read_split_fails_with {pattern body} {
    expr {[catch {uplevel 1 $body} message] && [string match -nocase *$pattern* $message]}
}

proc read_split_near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

set read_split_sizes [dict create reset 0.51e-9 delay 0.12e-9 vbb 0.5]

# Records on 1.62 V from 2.9 to 6.0 ns: every line at LEVEL, the line that
# the value raises climbing from the wordline's 50% point at 3.21 ns to
# SPLIT at sense enable, 3.33 ns, and the outputs at SO and SOB from 4 ns.
proc read_split_rows {value level split so sob} {
    set rows {}
    for {set step 0} {$step <= 310} {incr step} {
        set time [expr {2.9e-9 + $step * 1e-11}]
        set row [dict create time $time so 1.62 sob 1.62]
        foreach net {bl0 blb0 bl1 blb1 dl dlb} {
            dict set row $net $level
        }
        set rise [expr {max(0.0, ($time - 3.21e-9) / 0.12e-9 * $split)}]
        dict set row [expr {$value ? "dl" : "dlb"}] [expr {$level + $rise}]
        if {$time >= 4e-9} {
            dict set row so $so
            dict set row sob $sob
        }
        lappend rows $row
    }
    return $rows
}

foreach value {0 1} {
    set so [expr {$value ? 1.62 : 0.0}]
    set sob [expr {$value ? 0.0 : 1.62}]
    foreach {name split expected} {just_past 0.0621 1 just_short 0.0619 0} {
        check "read split of value $value $name the need" {
            set figures [read::figures [read_split_rows $value 0.002 $split $so $sob] 1.62 $read_split_sizes $value]
            expr {[dict get $figures ok] == $expected && [read_split_near [dict get $figures need] 0.062 1e-12]
                  && [read_split_near [dict get $figures split] $split 1e-9] && [dict get $figures output] == $value}
        }
    }
    check "read of value $value with the wrong output fails the row" {
        set figures [read::figures [read_split_rows $value 0.0 0.2 $sob $so] 1.62 $read_split_sizes $value]
        expr {[dict get $figures ok] == 0 && [dict get $figures output] == !$value}
    }
}

foreach {name so sob} {both_high 1.62 1.62 just_short_of_swing 1.457 0.0 halfway 0.9 0.7} {
    check "read with outputs $name fails" {
        read_split_fails_with "unresolved" {read::figures [read_split_rows 1 0.0 0.2 $so $sob] 1.62 $read_split_sizes 1}
    }
}

foreach {name first second} {bitline_larger blb1 dl pair_larger dl blb1} {
    check "read residual takes the worst line, $name" {
        set rows {}
        foreach row [read_split_rows 1 0.0 0.2 1.62 0.0] {
            if {[dict get $row time] < 3.2e-9} {
                set row [dict replace $row $first 0.007 $second 0.004]
            }
            lappend rows $row
        }
        set figures [read::figures $rows 1.62 $read_split_sizes 1]
        read_split_near [dict get $figures residual] 0.007 1e-12
    }
}

check "read record that ends before the allowed time fails" {
    set rows [lrange [read_split_rows 1 0.0 0.2 1.62 0.0] 0 250]
    read_split_fails_with "ends before" {read::figures $rows 1.62 $read_split_sizes 1}
}

# records and decks

proc read_split_file {name text} {
    global read_split_root
    set path [file join $read_split_root $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc read_split_title {} {
    set names {}
    foreach value {0 1} {
        foreach name $read::vectors {
            lappend names v(${name}_$value)
        }
    }
    join [concat time $names]
}

check "read record of both copies" {
    set lines [list [read_split_title]]
    for {set step 0} {$step < 6} {incr step} {
        set values [list [expr {$step * 1e-11}]]
        for {set column 0} {$column < 16} {incr column} {
            lappend values [expr {$column + $step / 10.0}]
        }
        lappend lines [join $values]
    }
    set records [read::record [read_split_file both.dat [join $lines \n]]]
    expr {[dict get [lindex [dict get $records 0] 2] dl] == 0.2 && [dict get [lindex [dict get $records 1] 2] dl] == 8.2
          && [dict get [lindex [dict get $records 1] 5] sob] == 15.5}
}

foreach {name text pattern} {
    missing "" "no result file"
    garbled "time v(dl_0)\n0 1x\n" "names the columns"
} {
    check "read record $name fails" {
        if {$text eq ""} {
            set path [file join $read_split_root none.dat]
        } else {
            set path [read_split_file $name.dat $text]
        }
        read_split_fails_with $pattern {read::record $path}
    }
}

check "read record with a garbled value fails" {
    set lines [list [read_split_title]]
    for {set step 0} {$step < 6} {incr step} {
        lappend lines [join [concat [expr {$step * 1e-11}] [lrepeat 15 0.1] [expr {$step == 3 ? "0.1x" : 0.1}]]]
    }
    read_split_fails_with "not a voltage" {read::record [read_split_file value.dat [join $lines \n]]}
}

check "read deck edges agree with the sizing table" {
    set sizes [read::deck_sizes [file join $project_root bench read.spice]]
    set table [table_read [file join $project_root sizing sizing.tcl] test]
    expr {[read_split_near [dict get $sizes delay] [expr {[dict get $table sae_delay_ns] * 1e-9}] 1e-15]
          && [read_split_near [dict get $sizes reset] [expr {[dict get $table reset_ns_ss] * 1e-9}] 1e-15]}
}

proc read_split_file_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

check "read post script with a stale deck fails" {
    set text [read_split_file_text [file join $project_root bench read.spice]]
    if {![regexp {vsae sae 0 pwl\(0 0 (\S+) } $text -> start]} {
        error "bench/read.spice has no sense-enable source"
    }
    set later [format %.4g [expr {$start + 1e-10}]]
    set deck [read_split_file stale.spice [string map [list "pwl(0 0 $start " "pwl(0 0 $later "] $text]]
    read_split_fails_with "differs from sae_delay_ns" {read::post $read_split_root 1.62 $deck}
}

check "read sizes of a table without the corner fail" {
    set path [read_split_file sizes.tcl "set size(sae_delay_ns) 0.12\nset size(vbb) 0.5\n"]
    read_split_fails_with "no reset_ns_ss" {read::sizes $path ss}
}

check "read sizes of a garbled table fail" {
    set path [read_split_file garbled.tcl "set size(sae_delay_ns) fast\nset size(vbb) 0.5\nset size(reset_ns_ss) 0.51\n"]
    read_split_fails_with "sae_delay_ns 'fast'" {read::sizes $path ss}
}

file delete -force $read_split_root
