set body_settle_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $body_settle_root sizing table.tcl]
source [file join $body_settle_root bench transient.tcl]
source [file join $body_settle_root bench strip.tcl]

namespace eval body_settle {
    variable root $::body_settle_root
    variable table [file join $root sizing sizing.tcl]
    variable core [file join $root build mag row16_core.mag]
    variable schematic [file join $root build xschem row16.spice]

    # Edges in seconds, SEL0 and WL0 rising at access and falling a window
    # later. Steps of at most 20 ps kept the rise and fall within 2 ps of a
    # run in 5 ps steps at tt 27 C, at a quarter of its time.
    variable timing [dict create access 0.2e-9 window 0.8e-9 after 0.8e-9 edge 50e-12 step 20e-12]

    # the strip point counts as settled within this distance of its level, in V
    variable limit 0.010

    variable vectors {wl0 body0 far vbb vdd}
    variable columns 16
}

# sizing table

# VBB and the reset time of every corner, in V and ns
proc body_settle::sizes {path} {
    set values [table_read $path body_settle]
    if {![dict exists $values vbb]} {
        error "body_settle: $path has no vbb"
    }
    set vbb [dict get $values vbb]
    if {![transient::number $vbb] || $vbb <= 0 || $vbb >= 1.0} {
        error "body_settle: $path gives vbb '$vbb'"
    }
    set reset {}
    foreach key [lsort [dict keys $values reset_ns_*]] {
        set value [dict get $values $key]
        if {![transient::number $value] || $value <= 0 || $value > 10} {
            error "body_settle: $path gives $key '$value', not a time in ns"
        }
        dict set reset [string range $key 9 end] [expr {double($value)}]
    }
    if {![dict size $reset]} {
        error "body_settle: $path states no reset time"
    }
    dict create vbb [expr {double($vbb)}] reset $reset
}

proc body_settle::reset_ns {path corner} {
    set reset [dict get [sizes $path] reset]
    if {![dict exists $reset $corner]} {
        error "body_settle: $path states no reset time for '$corner', only [join [dict keys $reset] {, }]"
    }
    dict get $reset $corner
}

# deck

proc body_settle::steps {low high times edge} {
    set half [expr {$edge / 2.0}]
    set points [list 0 $low]
    set level $low
    foreach time $times {
        lappend points [format %.6g [expr {$time - $half}]] $level
        set level [expr {$level eq $low ? $high : $low}]
        lappend points [format %.6g [expr {$time + $half}]] $level
    }
    return "pwl([join $points])"
}

# storage nodes of every cell of the row16 schematic but the one on Q and QB
proc body_settle::storage {path} {
    if {![file isfile $path]} {
        error "body_settle: no schematic netlist $path; run make netlists"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {(?s)\n\.subckt row16 [^\n]*\n(.*?)\n\.ends} "\n$text" -> body]} {
        error "body_settle: $path holds no row16"
    }
    set names {}
    foreach line [split $body \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields end] eq "bitcell" && [string match x* [lindex $fields 0]]} {
            lappend names [lindex $fields 0]
        }
    }
    return $names
}

# row16 ports with row 0 on SEL0 and WL0, row 1 released, bitlines and WA at
# ground and VDDC at VDD
proc body_settle::ports {} {
    variable columns
    set ports {}
    for {set column 0} {$column < $columns} {incr column} {
        lappend ports 0 0
    }
    lappend ports wl0 0 sel0 0 vbb body0 body1
    for {set column 0} {$column < $columns} {incr column} {
        lappend ports 0
    }
    for {set column 0} {$column < $columns} {incr column} {
        lappend ports vdd
    }
    lappend ports q qb vdd 0
    return $ports
}

# The cells of both rows hold a zero. .ic holds the states, as in the
# recovery deck, where .nodeset left every cell on its metastable point at
# ff -40 C.
proc body_settle::levels {cells} {
    set levels [list "v(q)=0" "v(qb)={vdd}"]
    foreach cell $cells {
        lappend levels "v(xrow.$cell.q)=0" "v(xrow.$cell.qb)={vdd}"
    }
    return ".ic [join $levels]"
}

proc body_settle::ladder {core_path} {
    set rows [strip::rows $core_path]
    if {[llength $rows] != 2} {
        error "body_settle: $core_path has [llength $rows] rows, row16 has 2"
    }
    strip::ladder $rows vdd
}

proc body_settle::deck {vbb ladder cells title} {
    variable timing
    variable vectors
    set edge [dict get $timing edge]
    set access [dict get $timing access]
    set finish [expr {$access + [dict get $timing window]}]
    set stop [expr {$finish + [dict get $timing after]}]
    set far [dict get $ladder farthest 0 node]
    set lines [list "* $title" "" ".param vbb=$vbb" "vvdd vdd 0 {vdd}" "vvbb vbb 0 {vbb}"]
    foreach net {sel0 wl0} {
        lappend lines "v$net $net 0 [steps 0 "{vdd}" [list $access $finish] $edge]"
    }
    lappend lines "xrow [join [ports]] row16" "" \
        "* p-well strips, from bench/strip.tcl on the layout; the farthest point of row 0 is $far" \
        {*}[dict get $ladder lines] "" [levels $cells] "" \
        .control "set num_threads=1" {*}[strip::control $ladder] \
        [format "tran 10p %.6g 0 %.6g" $stop [dict get $timing step]] \
        "wrdata body_settle.dat [join [lmap name $vectors {format v(%s) [expr {$name eq "far" ? $far : $name}]}]]" \
        .endc .end
    join $lines \n
}

proc body_settle::write_deck {path} {
    variable table
    variable core
    variable schematic
    set vbb [dict get [sizes $table] vbb]
    set ladder [ladder $core]
    set far [dict get $ladder farthest 0]
    set title [format "body settling of row 0 of row16, generated by bench/body_settle.tcl from the sizing table and the layout, farthest strip point %.3f um from a tap" \
        [dict get $far distance]]
    set handle [open $path w]
    puts $handle [deck $vbb $ladder [storage $schematic] $title]
    close $handle
}

# measurement

# the time at which VALUES enter for good the band of LIMIT about TARGET,
# between FROM and TO; it fails where they are outside at TO
proc body_settle::entry {times values target limit from to} {
    set inside_at_end [expr {abs([transient::level_at $times $values $to] - $target) <= $limit}]
    if {!$inside_at_end} {
        return ""
    }
    set last ""
    for {set index 0} {$index < [llength $times]} {incr index} {
        set time [lindex $times $index]
        if {$time < $from} {
            continue
        }
        if {$time > $to} {
            break
        }
        if {abs([lindex $values $index] - $target) > $limit} {
            set last $index
        }
    }
    if {$last eq ""} {
        return $from
    }
    set t0 [lindex $times $last]
    set t1 [lindex $times $last+1]
    set d0 [expr {abs([lindex $values $last] - $target) - $limit}]
    set d1 [expr {abs([lindex $values $last+1] - $target) - $limit}]
    expr {$t0 + ($t1 - $t0) * $d0 / ($d0 - $d1)}
}

proc body_settle::figures {record_path table corner} {
    variable vectors
    variable limit
    set reset [reset_ns $table $corner]
    set vbb [dict get [sizes $table] vbb]
    set record [transient::read_record $record_path $vectors]
    set times [dict get $record time]
    set vdd [lindex [dict get $record vdd] 0]
    if {$vdd <= 0} {
        error "body_settle: VDD is $vdd V"
    }
    set edges [transient::crossings $times [dict get $record wl0] [expr {$vdd / 2.0}]]
    if {[llength $edges] != 2 || [lindex $edges 0 1] != 1 || [lindex $edges 1 1] != -1} {
        error "body_settle: WL0 crosses half of VDD [llength $edges] times, not once rising and then once falling"
    }
    set rise [lindex $edges 0 0]
    set fall [lindex $edges 1 0]
    set level [transient::level_at $times [dict get $record vbb] $rise]
    if {abs($level - $vbb) > 1e-3} {
        error [format "body_settle: the deck drives VBB at %.3f V and the sizing table gives %.3f V; run tclsh bench/body_settle.tcl deck" $level $vbb]
    }

    # SEL0 falls with WL0 and the clamp acts before the wordline's 50%
    # point, so the rise must be over where WL0 leaves its top 1%
    set leaves [transient::edges $times [dict get $record wl0] [expr {0.99 * $vdd}] -1]
    if {[llength $leaves] != 1 || [lindex $leaves 0] > $fall} {
        error "body_settle: WL0 does not leave its high level once before it falls"
    }
    set leaves [lindex $leaves 0]
    set far [dict get $record far]
    set risen [entry $times $far $vbb $limit $rise $leaves]
    if {$risen eq ""} {
        error [format "body_settle: the farthest strip point is %.1f mV from VBB when WL0 starts to fall" \
            [expr {1e3 * abs([transient::level_at $times $far $leaves] - $vbb)}]]
    }
    set end [lindex $times end]
    set fallen [entry $times $far 0.0 $limit $fall $end]
    if {$fallen eq ""} {
        error [format "body_settle: the farthest strip point is %.1f mV from ground at the end of the record" \
            [expr {1e3 * abs([lindex $far end])}]]
    }
    set rise_ns [expr {1e9 * ($risen - $rise)}]
    set fall_ns [expr {1e9 * ($fallen - $fall)}]
    set later [expr {$fall_ns > $rise_ns ? "fall" : "rise"}]
    dict create rise_ns $rise_ns fall_ns $fall_ns reset_ns $reset \
        slack_ns [expr {$reset - max($rise_ns, $fall_ns)}] later $later lag_ps [lag $record $vbb]
}

# Delay of the farthest point behind the tap at half of VBB, on the rise
# and on the fall, in ps. Where the tap moves slowly against the strip,
# it is the Elmore delay of the strip from the tap to that point.
proc body_settle::lag {record vbb} {
    set times [dict get $record time]
    set half [expr {$vbb / 2.0}]
    set result {}
    foreach sense {1 -1} {
        set tap [transient::edges $times [dict get $record body0] $half $sense]
        set far [transient::edges $times [dict get $record far] $half $sense]
        if {[llength $tap] != 1 || [llength $far] != 1} {
            error "body_settle: the tap or the farthest point crosses half of VBB more than once in one sense"
        }
        lappend result [expr {1e12 * ([lindex $far 0] - [lindex $tap 0])}]
    }
    return $result
}

proc body_settle::report {figures} {
    join [list \
        [format "rise_ns = %.4f" [dict get $figures rise_ns]] \
        [format "fall_ns = %.4f" [dict get $figures fall_ns]] \
        [format "slack_ns = %.4f" [dict get $figures slack_ns]] \
        "the [dict get $figures later] sets the slack against a reset time of [dict get $figures reset_ns] ns" \
        [format "the farthest point lags the tap by %.1f ps rising and %.1f ps falling at half of VBB" {*}[dict get $figures lag_ps]]] \n
}

proc body_settle::main {arguments} {
    global env
    variable root
    set deck [file join $root bench body_settle.spice]
    if {$arguments eq "deck"} {
        write_deck $deck
        return "wrote $deck"
    }
    if {[llength $arguments]} {
        error "body_settle: '$arguments' is not understood; no argument runs the post script, 'deck' writes the deck"
    }
    foreach name {SIGNOFF_DIR SIGNOFF_CORNER} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "body_settle: $name is not set"
        }
    }
    variable table
    report [figures [file join $env(SIGNOFF_DIR) body_settle.dat] $table $env(SIGNOFF_CORNER)]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {puts [body_settle::main $argv]} message]} {
        puts stderr $message
        exit 1
    }
}
