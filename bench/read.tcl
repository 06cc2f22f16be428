set read_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $read_root sizing table.tcl]
source [file join $read_root sizing ngspice.tcl]

namespace eval read {
    variable root $::read_root
    variable table [file join $root sizing sizing.tcl]

    # edges in seconds: a write of the opposite value into row 1 of column 0,
    # the reset phase of the corner, then the read of row 0 and the sense
    # enable, as sizing/sense.tcl measures the split
    variable timing [dict create release 0.5e-9 access 0.6e-9 window 2.0e-9 lead 0.1e-9 edge 50e-12]

    # Time the outputs have after SAE. The data lines go on parting after
    # sense enable, so the outputs resolve faster than in bench/offset.tcl.
    variable allowed 2.5e-9

    # split needed, twice the offset limit of row sense_offset_mc, in volts
    variable offset_limit 0.030

    # an output counts as full-swing beyond this fraction of VDD
    variable swing 0.9

    variable vectors {dl dlb bl0 blb0 bl1 blb1 so sob}
}

# sizing table: reset time of the corner, sense-enable delay and VBB
proc read::sizes {path corner} {
    set values [table_read $path read]
    set result {}
    foreach {name key} [list reset reset_ns_$corner delay sae_delay_ns vbb vbb] {
        if {![dict exists $values $key]} {
            error "read: $path has no $key"
        }
        set value [dict get $values $key]
        if {![string is double -strict $value] || $value <= 0 || $value > 10} {
            error "read: $path gives $key '$value'"
        }
        dict set result $name $value
    }
    dict set result reset [expr {[dict get $result reset] * 1e-9}]
    dict set result delay [expr {[dict get $result delay] * 1e-9}]
    return $result
}

proc read::edges {sizes} {
    variable timing
    set finish [expr {[dict get $timing access] + [dict get $timing window]}]
    set release [expr {$finish + [dict get $sizes reset]}]
    set wordline [expr {$release + [dict get $timing lead]}]
    dict create finish $finish release $release wordline $wordline enable [expr {$wordline + [dict get $sizes delay]}]
}

proc read::steps {low high start times edge} {
    set half [expr {$edge / 2.0}]
    set state $start
    set points [list 0 [expr {$state ? $high : $low}]]
    foreach time $times {
        lappend points [format %.6g [expr {$time - $half}]] [expr {$state ? $high : $low}]
        set state [expr {!$state}]
        lappend points [format %.6g [expr {$time + $half}]] [expr {$state ? $high : $low}]
    }
    return "pwl([join $points])"
}

# Deck of both reads, one copy of column16 with its sense amplifier for each value
# read from cell 00, with the reset time and sense-enable delay of the
# table. Every other cell of a copy holds the other value, so that the
# leakage of the off access devices works against the split, and row 1 is
# written with it first. The deck takes the longest reset time of the
# table at every corner.
proc read::deck {sizes title} {
    variable timing
    variable allowed
    variable vectors
    set edge [dict get $timing edge]
    set at [edges $sizes]
    set stop [expr {[dict get $at enable] + $allowed + 20e-12}]
    set vbb [dict get $sizes vbb]

    set lines [list "* $title" "vvdd vdd 0 {vdd}" \
        "vrst rst 0 [steps 0 "{vdd}" 1 [list [dict get $timing release] [dict get $at finish] [dict get $at release]] $edge]"]
    foreach net {we wa0 wl1} {
        lappend lines "v$net $net 0 [steps 0 "{vdd}" 0 [list [dict get $timing access] [dict get $at finish]] $edge]"
    }
    lappend lines "vbody1 body1 0 [steps 0 $vbb 0 [list [dict get $timing access] [dict get $at finish]] $edge]" \
        "vwl0 wl0 0 [steps 0 "{vdd}" 0 [list [dict get $at wordline]] $edge]" \
        "vbody0 body0 0 [steps 0 $vbb 0 [list [dict get $at wordline]] $edge]" \
        "vsae sae 0 [steps 0 "{vdd}" 0 [list [dict get $at enable]] $edge]"
    set levels {}
    foreach value {0 1} {
        set ports [list bl0_$value blb0_$value bl1_$value blb1_$value dl_$value dlb_$value wl0 wl1]
        for {set row 2} {$row < 16} {incr row} {
            lappend ports 0
        }
        lappend ports body0 body1
        for {set row 2} {$row < 16} {incr row} {
            lappend ports 0
        }
        lappend ports wa0 0 vddc0_$value vddc1_$value rst 0 vdd d_$value we sae so_$value sob_$value \
            q_$value qb_$value vdd 0
        lappend lines "" "xcolumn$value [join $ports] column16" \
            "cso$value so_$value 0 5f" "csob$value sob_$value 0 5f" \
            "vd$value d_$value 0 [expr {$value ? 0 : "{vdd}"}]"
        lappend levels "v(q_$value)=[expr {$value ? "{vdd}" : 0}]" "v(qb_$value)=[expr {$value ? 0 : "{vdd}"}]"
        foreach column {0 1} {
            for {set row 0} {$row < 16} {incr row} {
                if {$row == 0 && $column == 0} {
                    continue
                }
                lappend levels "v(xcolumn$value.xcell$column\[$row\]_q)=[expr {$value ? 0 : "{vdd}"}]" \
                    "v(xcolumn$value.xcell$column\[$row\]_qb)=[expr {$value ? "{vdd}" : 0}]"
            }
        }
    }
    lappend lines "" ".ic [join $levels]"
    set recorded {}
    foreach value {0 1} {
        foreach name $vectors {
            lappend recorded "v(${name}_$value)"
        }
    }
    # steps of at most 20 ps, as the recovery bench takes
    lappend lines "" .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        [format "tran 10p %.6g %.6g 20p" $stop [expr {[dict get $at release] - 0.2e-9}]] \
        "wrdata read.dat [join $recorded]" .endc .end
    join $lines \n
}

# record of the deck: for each value, rows of time and each vector by name
proc read::record {path} {
    variable vectors
    set names {}
    foreach value {0 1} {
        foreach name $vectors {
            lappend names ${name}_$value
        }
    }
    set lines [ngspice::wrdata_lines $path read]
    set title [string tolower [join [regexp -all -inline {\S+} [lindex $lines 0]]]]
    set expected [join [concat time [lmap name $names {format v(%s) $name}]]]
    if {$title ne $expected} {
        error "read: $path names the columns '$title', not '$expected'"
    }
    set result {}
    foreach values [ngspice::read_sweep $path [llength $names] read] {
        foreach value {0 1} {
            set row [dict create time [lindex $values 0]]
            foreach name $vectors {
                dict set row $name [lindex $values [expr {1 + [lsearch -exact $names ${name}_$value]}]]
            }
            dict lappend result $value $row
        }
    }
    return $result
}

# value of every vector at TIME, by linear interpolation
proc read::at {rows time} {
    set previous ""
    foreach row $rows {
        if {[dict get $row time] >= $time} {
            if {$previous eq ""} {
                error "read: the record begins after [format %.3f [expr {$time * 1e9}]] ns"
            }
            set t0 [dict get $previous time]
            set t1 [dict get $row time]
            set share [expr {$t1 > $t0 ? ($time - $t0) / ($t1 - $t0) : 1.0}]
            set result [dict create time $time]
            dict for {name value} $row {
                if {$name ne "time"} {
                    dict set result $name [expr {[dict get $previous $name] + $share * ($value - [dict get $previous $name])}]
                }
            }
            return $result
        }
        set previous $row
    }
    error "read: the record ends before [format %.3f [expr {$time * 1e9}]] ns"
}

# Figures of the read of VALUE: the residual before RST falls, the split
# of the data lines at the SAE 50% point in the direction of the value, the
# split needed and the output, 1 where SO ends high; split_ok is 1 only
# where the split reaches the need and the output is the value read.
proc read::figures {rows vdd sizes value} {
    variable offset_limit
    variable swing
    variable timing
    variable allowed
    set at [edges $sizes]
    set before [at $rows [expr {[dict get $at release] - [dict get $timing edge] / 2.0}]]
    set residual 0.0
    foreach net {bl0 blb0 bl1 blb1 dl dlb} {
        set residual [expr {max($residual, abs([dict get $before $net]))}]
    }
    foreach {a b} {bl0 blb0 bl1 blb1 dl dlb} {
        set residual [expr {max($residual, abs([dict get $before $a] - [dict get $before $b]))}]
    }
    set enable [at $rows [dict get $at enable]]
    set split [expr {([dict get $enable dl] - [dict get $enable dlb]) * ($value ? 1 : -1)}]
    set need [expr {2 * $offset_limit + $residual}]

    set end [at $rows [expr {[dict get $at enable] + $allowed}]]
    set so [dict get $end so]
    set sob [dict get $end sob]
    if {$so >= $swing * $vdd && $sob <= (1 - $swing) * $vdd} {
        set output 1
    } elseif {$sob >= $swing * $vdd && $so <= (1 - $swing) * $vdd} {
        set output 0
    } else {
        error "read: unresolved, SO [format %.3f $so] V and SOB [format %.3f $sob] V at the end of the allowed time"
    }
    dict create residual $residual split $split need $need output $output \
        ok [expr {$split >= $need && $output == $value}]
}

proc read::report {value figures} {
    join [list \
        [format "value = %d" $value] \
        [format "split_mv = %.2f" [expr {1000 * [dict get $figures split]}]] \
        [format "need_mv = %.2f" [expr {1000 * [dict get $figures need]}]] \
        [format "residual_mv = %.3f" [expr {1000 * [dict get $figures residual]}]] \
        [format "output = %d" [dict get $figures output]] \
        [format "split_ok = %d" [dict get $figures ok]]] \n
}

# the deck, from the sizing table, with the longest reset time of its corners
proc read::write_deck {path} {
    variable table
    set values [table_read $table read]
    set longest ""
    foreach key [dict keys $values reset_ns_*] {
        set corner [string range $key 9 end]
        set sizes [sizes $table $corner]
        if {$longest eq "" || [dict get $sizes reset] > [dict get $longest reset]} {
            set longest $sizes
            set slowest $corner
        }
    }
    if {$longest eq ""} {
        error "read: $table states no reset time"
    }
    set handle [open $path w]
    puts -nonewline $handle [deck $longest "read of both values from cell 00 of column16, generated by bench/read.tcl from the sizing table, reset time of $slowest"]
    close $handle
}

# figures of a finished run of the deck in FOLDER; the deck's edges must
# be those of the table
proc read::post {folder vdd deck} {
    variable table
    set sizes [deck_sizes $deck]
    set values [table_read $table read]
    foreach {name key scale} {delay sae_delay_ns 1e-9 vbb vbb 1} {
        if {abs([dict get $sizes $name] - [dict get $values $key] * $scale) > 1e-15} {
            error "read: the deck's $name differs from $key of the sizing table; run tclsh bench/read.tcl deck"
        }
    }
    set records [record [file join $folder read.dat]]
    set lines {}
    foreach value {0 1} {
        lappend lines [report $value [figures [dict get $records $value] $vdd $sizes $value]]
    }
    join $lines \n
}

# reset time, delay and VBB of a deck, from the edges of its sources
proc read::deck_sizes {path} {
    variable timing
    if {![file isfile $path]} {
        error "read: no deck $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set points {}
    foreach name {rst wl0 sae body0} {
        if {![regexp -line "^v$name $name 0 pwl\\((\[^)\]*)\\)$" $text -> list]} {
            error "read: $path has no source v$name"
        }
        dict set points $name $list
    }
    set edge [dict get $timing edge]
    set release [expr {[lindex [dict get $points rst] 10] + $edge / 2.0}]
    set wordline [expr {[lindex [dict get $points wl0] 2] + $edge / 2.0}]
    set enable [expr {[lindex [dict get $points sae] 2] + $edge / 2.0}]
    set finish [expr {[dict get $timing access] + [dict get $timing window]}]
    dict create reset [expr {$release - $finish}] delay [expr {$enable - $wordline}] vbb [lindex [dict get $points body0] end]
}

proc read::main {arguments} {
    global env
    variable root
    set deck [file join $root bench read.spice]
    if {$arguments eq "deck"} {
        write_deck $deck
        return "wrote $deck"
    }
    if {[llength $arguments]} {
        error "read: '$arguments' is not understood; no argument runs the post script, 'deck' writes the deck"
    }
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "read: $name is not set"
        }
    }
    if {![string is double -strict $env(SIGNOFF_VDD)]} {
        error "read: SIGNOFF_VDD is '$env(SIGNOFF_VDD)'"
    }
    post $env(SIGNOFF_DIR) $env(SIGNOFF_VDD) $deck
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {puts [read::main $argv]} message]} {
        puts stderr $message
        exit 1
    }
}
