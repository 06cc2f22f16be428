source [file join [file dirname [file normalize [info script]]] .. sizing table.tcl]
source [file join [file dirname [file normalize [info script]]] transient.tcl]

namespace eval recovery {
    # vectors of recovery.dat, in the order of the deck's wrdata
    variable vectors {bl0 blb0 bl1 blb1 dl dlb vddc0 vddc1 vdd rst wl0}

    variable corners {tt ss ff sf fs}

    # WL0 must fall within this time of the rise of RST, in s
    variable edge_skew 5e-12
}

# The reset time that the sizing table states for a corner, in ns.
proc recovery::reset_ns {table corner} {
    variable corners
    if {$corner ni $corners} {
        error "'$corner' is not a corner of the sizing table, which states [join $corners {, }]"
    }
    set sizes [table_read $table recovery_post]
    set key reset_ns_$corner
    if {![dict exists $sizes $key]} {
        error "$table states no reset time for $corner, size($key)"
    }
    set value [dict get $sizes $key]
    if {![transient::number $value] || $value <= 0} {
        error "$table gives size($key) as '$value', not a positive time in ns"
    }
    expr {double($value)}
}

# The start of the reset phase, where RST rises through half of VDD after it
# has fallen for the access. WL0 must fall at the same instant.
proc recovery::reset_start {record} {
    variable edge_skew
    set times [dict get $record time]
    set half [expr {[lindex [dict get $record vdd] 0] / 2.0}]
    if {$half <= 0} {
        error "VDD is [lindex [dict get $record vdd] 0] V"
    }
    set edges [transient::crossings $times [dict get $record rst] $half]
    if {[llength $edges] != 2 || [lindex $edges 0 1] != -1 || [lindex $edges 1 1] != 1} {
        error "RST crosses half of VDD [llength $edges] times, not once falling and then once rising"
    }
    set start [lindex $edges 1 0]
    set falls [transient::edges $times [dict get $record wl0] $half -1]
    if {[llength $falls] != 1 || abs([lindex $falls 0] - $start) > $edge_skew} {
        error [format "WL0 does not fall once at the rise of RST, %.4f ns" [expr {1e9 * $start}]]
    }
    return $start
}

# each distance at TIME, in V, as a list of name and value
proc recovery::residuals {record time} {
    set times [dict get $record time]
    foreach name {bl0 blb0 bl1 blb1 dl dlb vddc0 vddc1 vdd} {
        set level($name) [transient::level_at $times [dict get $record $name] $time]
    }
    set found {}
    foreach name {bl0 blb0 bl1 blb1 dl dlb} {
        lappend found $name [expr {abs($level($name))}]
    }
    foreach {line pair} {bl0 blb0 bl1 blb1 dl dlb} {
        lappend found $line-$pair [expr {abs($level($line) - $level($pair))}]
    }
    foreach name {vddc0 vddc1} {
        lappend found vdd-$name [expr {$level(vdd) - $level($name)}]
    }
    return $found
}

# the greatest distance and its name; the first of equal ones
proc recovery::worst {residuals} {
    set name ""
    set greatest ""
    foreach {key value} $residuals {
        if {$greatest eq "" || $value > $greatest} {
            set name $key
            set greatest $value
        }
    }
    list $name $greatest
}

proc recovery::figures {record_path table corner} {
    set reset [reset_ns $table $corner]
    variable vectors
    set record [transient::read_record $record_path $vectors]
    set start [reset_start $record]
    set time [expr {$start + 1e-9 * $reset}]
    set residuals [residuals $record $time]
    lassign [worst $residuals] name greatest
    dict create residual_mv [expr {1e3 * $greatest}] net $name reset_ns $reset \
        reset_start_ns [expr {1e9 * $start}] residuals $residuals
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)] || ![file isdirectory $env(SIGNOFF_DIR)]} {
        puts stderr "recovery_post: SIGNOFF_DIR does not name a run folder"
        exit 1
    }
    if {![info exists env(SIGNOFF_CORNER)]} {
        puts stderr "recovery_post: SIGNOFF_CORNER is not set"
        exit 1
    }
    set table [file join [file dirname [file normalize [info script]]] .. sizing sizing.tcl]
    if {[catch {recovery::figures [file join $env(SIGNOFF_DIR) recovery.dat] $table $env(SIGNOFF_CORNER)} figures]} {
        puts stderr "recovery_post: $figures"
        exit 1
    }
    puts [format "residual_mv = %.3f" [dict get $figures residual_mv]]
    puts [format "reset_ns = %.3f" [dict get $figures reset_ns]]
    puts "the residual is that of [dict get $figures net]"
}
