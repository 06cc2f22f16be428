namespace eval offset {
    # common mode of the data lines, in volts, near their predischarged level
    variable common 0.05

    # the search starts from inputs this far either side of zero, in volts,
    # and doubles the range up to the widest while both ends decide alike
    variable range 0.1
    variable widest 0.8

    # width of the final bracket, in volts
    variable bracket 0.5e-3

    # inputs that a search may evaluate before it is undecided
    variable most_evaluations 24

    # sense enable 50% point and edge, and the time the outputs have to
    # reach the rails after it, in seconds
    variable enable 0.2e-9
    variable edge 50e-12
    variable allowed 5.0e-9

    # an output counts as full-swing beyond this fraction of VDD from its
    # starting rail
    variable swing 0.9

    # load on each output, in farads
    variable load 5e-15

    variable error_pattern {(?i)^\s*(error|fatal)\b|error:|no such command|is not a valid|unable to open|cannot open|can't open|unknown subckt|unknown model|undefined parameter|aborted|timestep too small|iteration limit|no convergence|interrupted|too few|too many|singular matrix}

    variable mark 0

    variable ngspice {ngspice -p}

    # channel of the line printed for each step
    variable notes stdout
}

# search

# Input offset by bisection of the differential input v(DL) - v(DLB).
#
# EVALUATE is a command prefix that takes the differential input in volts
# and returns the decision, 1 where SO ends high and 0 where it ends low,
# or raises an error where the outputs do not resolve. The decisions at
# -RANGE and +RANGE must differ. Where they agree, the range doubles up to
# WIDEST, so that a gross offset such as a broken pair still gets a figure.
# The bracket then halves until it is no wider than WIDTH. Returns the
# bracket, the decision above it and a list of every step as input and
# decision.
proc offset::search {evaluate range widest width} {
    variable most_evaluations
    if {![string is double -strict $range] || $range <= 0} {
        error "offset: the range '$range' is not a positive voltage"
    }
    if {![string is double -strict $widest] || $widest < $range} {
        error "offset: the widest range '$widest' is not a voltage at or above the range"
    }
    if {![string is double -strict $width] || $width <= 0 || $width >= $range} {
        error "offset: the bracket width '$width' is not a voltage below the range"
    }
    set steps {}
    while {1} {
        set low [expr {-$range}]
        set high $range
        foreach input [list $low $high] {
            if {[llength $steps] >= $most_evaluations} {
                error "offset: undecided at [millivolts $range] mV either side after [llength $steps] inputs"
            }
            lappend steps [list $input [decide_value [{*}$evaluate $input]]]
        }
        set below [lindex $steps end-1 1]
        set above [lindex $steps end 1]
        if {$below != $above} {
            break
        }
        if {$range >= $widest} {
            error "offset: the output is [expr {$above ? "high" : "low"}] at both [millivolts $low] and [millivolts $high] mV, so the offset lies outside the widest range"
        }
        set range [expr {min(2.0 * $range, $widest)}]
    }
    while {$high - $low > $width * (1 + 1e-9)} {
        if {[llength $steps] >= $most_evaluations} {
            error "offset: undecided between [millivolts $low] and [millivolts $high] mV after [llength $steps] inputs"
        }
        set input [expr {($low + $high) / 2.0}]
        set decision [decide_value [{*}$evaluate $input]]
        lappend steps [list $input $decision]
        if {$decision == $above} {
            set high $input
        } else {
            set low $input
        }
    }
    list $low $high $above $steps
}

proc offset::decide_value {value} {
    if {$value ni {0 1}} {
        error "offset: '$value' is not a decision"
    }
    return $value
}

proc offset::millivolts {volts} {
    format %.2f [expr {1000.0 * $volts}]
}

# decision of one step from the measured outputs at the end of the allowed
# time; both must sit at opposite rails
proc offset::decision {text vdd} {
    set values {}
    foreach name {so_end sob_end} {
        set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)" $text]
        if {[llength $found] != 2} {
            error "offset: the step gives [expr {[llength $found] / 2}] values of $name, one expected"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value] || abs($value) > 10} {
            error "offset: $name is '$value', not a voltage"
        }
        dict set values $name $value
    }
    variable swing
    set so [dict get $values so_end]
    set sob [dict get $values sob_end]
    set top [expr {$swing * $vdd}]
    set bottom [expr {(1 - $swing) * $vdd}]
    if {$so >= $top && $sob <= $bottom} {
        return 1
    }
    if {$sob >= $top && $so <= $bottom} {
        return 0
    }
    error "offset: unresolved, SO [format %.3f $so] V and SOB [format %.3f $sob] V at the end of the allowed time"
}

# ngspice session
#
# ngspice reads commands from a pipe. After each command the session sends an
# echo of a fresh mark and reads up to the line that is exactly that mark,
# since the prompt repeats every command, the echo included.

proc offset::open_session {command log} {
    set channel [open |[concat $command [list 2>@1]] r+]
    fconfigure $channel -buffering line
    set session [dict create channel $channel log [open $log w]]
    if {[catch {send $session ""} message options]} {
        catch {close_session $session}
        return -options $options $message
    }
    return $session
}

proc offset::send {session command} {
    variable mark
    variable error_pattern
    set channel [dict get $session channel]
    set log [dict get $session log]
    set token offset_mark_[incr mark]
    if {[catch {
        if {$command ne ""} {
            puts $channel $command
        }
        puts $channel "echo $token"
    }]} {
        error "offset: ngspice ended before answering '$command'"
    }
    set lines {}
    set errors {}
    while {1} {
        if {[gets $channel line] < 0} {
            error "offset: ngspice ended before answering '$command'"
        }
        puts $log $line
        if {[string trim $line] eq $token} {
            break
        }
        if {[regexp $error_pattern $line]} {
            lappend errors [string trim $line]
        }
        lappend lines $line
    }
    if {[llength $errors]} {
        error "offset: ngspice answered '$command' with: [join $errors {; }]"
    }
    join $lines \n
}

proc offset::close_session {session} {
    set channel [dict get $session channel]
    set log [dict get $session log]
    catch {puts $channel quit}
    catch {
        while {[gets $channel line] >= 0} {
            puts $log $line
        }
    }
    set failed [catch {close $channel} message]
    close $log
    if {$failed} {
        error "offset: ngspice closed with: $message"
    }
}

# one step: the inputs set about the common mode, a transient from the
# reset state through the rise of SAE, and the decision
proc offset::step {session vdd input} {
    variable common
    variable notes
    set dl [format %.6f [expr {$common + $input / 2.0}]]
    set dlb [format %.6f [expr {$common - $input / 2.0}]]
    send $session "alter vdl dc = $dl"
    send $session "alter vdlb dc = $dlb"
    set text [send $session "run"]
    set value [decision $text $vdd]
    puts $notes [format "input %+.2f mV: DL %.4f V, DLB %.4f V, SO %s" [expr {1000.0 * $input}] $dl $dlb \
        [expr {$value ? "high" : "low"}]]
    send $session "destroy all"
    return $value
}

# deck

proc offset::deck {header netlist vdd title} {
    variable common
    variable enable
    variable edge
    variable allowed
    variable load
    foreach file [list $header $netlist] {
        if {![file isfile $file]} {
            error "offset: no file $file"
        }
    }
    set stop [expr {$enable + $allowed}]
    set lines [list "* $title" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        "xdut dl dlb sae so sob vdd 0 sense_amp" \
        "vvdd vdd 0 $vdd" \
        "vdl dl 0 $common" \
        "vdlb dlb 0 $common" \
        [format "vsae sae 0 pwl(0 0 %.6g 0 %.6g %s)" [expr {$enable - $edge / 2}] [expr {$enable + $edge / 2}] $vdd] \
        "cso so 0 $load" \
        "csob sob 0 $load" \
        [format ".tran 2p %.6g 0 10p" [expr {$stop + 20e-12}]] \
        [format ".meas tran so_end find v(so) at=%.6g" $stop] \
        [format ".meas tran sob_end find v(sob) at=%.6g" $stop] \
        .end]
    join $lines \n
}

proc offset::main {} {
    global env
    variable range
    variable widest
    variable bracket
    variable ngspice

    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "offset: $name is not set"
        }
    }
    set folder $env(SIGNOFF_DIR)
    if {![file isdirectory $folder]} {
        error "offset: SIGNOFF_DIR does not name a run folder"
    }
    set vdd $env(SIGNOFF_VDD)
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "offset: SIGNOFF_VDD is '$vdd'"
    }

    set path [file join $folder offset.sp]
    set handle [open $path w]
    puts $handle [deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $vdd "offset of sense_amp at $env(SIGNOFF_CORNER)"]
    close $handle

    set session [open_session [concat $ngspice [list $path]] [file join $folder offset_ngspice.log]]
    set failed [catch {
        search [list offset::step $session $vdd] $range $widest $bracket
    } result options]
    set closing [catch {close_session $session} message]
    if {$failed} {
        return -options $options $result
    }
    if {$closing} {
        error $message
    }
    report {*}$result
}

# Figures of a finished search. The offset is the middle of the bracket,
# signed as the differential input v(DL) - v(DLB) at which the decision
# turns over.
proc offset::report {low high above steps} {
    set lines {}
    lappend lines [format "offset_mv = %.3f" [expr {500.0 * ($low + $high)}]]
    lappend lines [format "bracket_mv = %.3f" [expr {1000.0 * ($high - $low)}]]
    lappend lines "steps = [llength $steps]"
    lappend lines "so_high_above = $above"
    join $lines \n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {puts [offset::main]} message]} {
        puts stderr $message
        exit 1
    }
}
