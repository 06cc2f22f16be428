source [file join $project_root bench offset.tcl]

set offset_cases [file join $test_root cases]
set offset_fixtures [file join $test_root fixtures]
set offset_root [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] offset_test_[pid]]
file delete -force $offset_root
file mkdir $offset_root
set offset::notes [open /dev/null w]

proc offset_fails_with {pattern body} {
    if {![catch {uplevel 1 $body} message]} {
        return 0
    }
    string match $pattern $message
}

# model latches: SO high below the trip point, or above it where FLIPPED
proc offset_latch {trip flipped input} {
    global offset_calls
    incr offset_calls
    set high [expr {$input < $trip}]
    expr {$flipped ? !$high : $high}
}

proc offset_constant {value input} {
    return $value
}

proc offset_unresolved {trip input} {
    if {abs($input - $trip) < 2e-3} {
        error "offset: unresolved, SO 0.810 V and SOB 0.800 V at the end of the allowed time"
    }
    expr {$input < $trip}
}

proc offset_figure {trip flipped} {
    lassign [offset::search [list offset_latch $trip $flipped] $offset::range $offset::widest $offset::bracket] low high above steps
    expr {500.0 * ($low + $high)}
}

# search

foreach {name trip} {
    just_past_upper 0.0303 just_within_upper 0.0297 just_past_lower -0.0303 just_within_lower -0.0297
} {
    check offset_search_$name {
        set figure [offset_figure $trip 0]
        set within [expr {abs($figure) <= 30.0}]
        expr {abs($figure - 1000.0 * $trip) <= 0.25 && $within == [string match *within* $name]}
    }
}

check offset_search_both_signs_and_polarities {
    set wrong {}
    foreach trip {-0.0871 -0.0304 -0.0041 0.0 0.0007 0.0188 0.0299 0.0955} {
        foreach flipped {0 1} {
            set offset_calls 0
            set figure [offset_figure $trip $flipped]
            if {abs($figure - 1000.0 * $trip) > 0.25 || $offset_calls > $offset::most_evaluations} {
                lappend wrong [list $trip $flipped $figure $offset_calls]
            }
        }
    }
    expr {![llength $wrong]}
}

check offset_search_bracket_and_steps {
    lassign [offset::search [list offset_latch 0.0123 0] 0.1 0.8 0.5e-3] low high above steps
    expr {$high - $low <= 0.5e-3 && $low < 0.0123 && $high >= 0.0123 && $above == 0
          && [llength $steps] == 11 && [lindex $steps 0 0] == -0.1 && [lindex $steps 1 0] == 0.1}
}

foreach {name trip} {
    past_first_range_above 0.1004 past_first_range_below -0.1004 broken_pair_above 0.6047 broken_pair_below -0.6047
    just_within_widest_above 0.7996 just_within_widest_below -0.7996
} {
    check offset_search_widens_$name {
        set wrong {}
        foreach flipped {0 1} {
            set offset_calls 0
            set figure [offset_figure $trip $flipped]
            if {abs($figure - 1000.0 * $trip) > 0.25 || $offset_calls > $offset::most_evaluations} {
                lappend wrong [list $flipped $figure $offset_calls]
            }
        }
        expr {![llength $wrong]}
    }
}

check offset_search_widens_by_doubling {
    lassign [offset::search [list offset_latch 0.3 0] 0.1 0.8 0.5e-3] low high above steps
    set ends {}
    foreach step [lrange $steps 0 5] {
        lappend ends [lindex $step 0]
    }
    expr {$ends eq {-0.1 0.1 -0.2 0.2 -0.4 0.4} && $low < 0.3 && $high >= 0.3}
}

foreach {name trip} {beyond_widest_above 0.8004 beyond_widest_below -0.8004} {
    check offset_search_$name {
        offset_fails_with "*outside the widest range*" {offset_figure $trip 0}
    }
}

check offset_search_same_output_fails {
    offset_fails_with "*outside the widest range*" {offset::search {offset_constant 1} 0.1 0.8 0.5e-3}
}

check offset_search_unresolved_step_fails {
    offset_fails_with "*unresolved*" {offset::search {offset_unresolved 0.0011} 0.1 0.8 0.5e-3}
}

check offset_search_not_a_decision_fails {
    offset_fails_with "*not a decision*" {offset::search {offset_constant 0.5} 0.1 0.8 0.5e-3}
}

check offset_search_undecided_fails {
    set saved $offset::most_evaluations
    set offset::most_evaluations 6
    set failed [offset_fails_with "*undecided*" {offset_figure 0.0123 0}]
    set offset::most_evaluations $saved
    expr {$failed}
}

foreach {name range widest width} {
    range_zero 0 0.8 0.5e-3 width_above_range 0.1 0.8 0.2 width_garbled 0.1 0.8 half
    widest_below_range 0.1 0.05 0.5e-3 widest_garbled 0.1 wide 0.5e-3
} {
    check offset_search_$name {
        offset_fails_with "offset:*" {offset::search {offset_latch 0 0} $range $widest $width}
    }
}

# decisions

foreach {name text expected} {
    so_high "so_end = 1.62\nsob_end = 0.0" 1
    so_low "so_end = 1.0e-3\nsob_end = 1.619" 0
    just_within_swing "so_end = 1.459\nsob_end = 0.161" 1
} {
    check offset_decision_$name {
        expr {[offset::decision $text 1.62] == $expected}
    }
}

foreach {name text pattern} {
    just_past_swing "so_end = 1.457\nsob_end = 0.0" "*unresolved*"
    both_high "so_end = 1.62\nsob_end = 1.61" "*unresolved*"
    missing_sob "so_end = 1.62" "*0 values of sob_end*"
    twice "so_end = 1.62\nsob_end = 0\nso_end = 1.62" "*2 values of so_end*"
    garbled "so_end = 1.6x\nsob_end = 0" "*not a voltage*"
    nan "so_end = nan\nsob_end = 0" "*not a voltage*"
} {
    check offset_decision_${name}_fails {
        offset_fails_with $pattern {offset::decision $text 1.62}
    }
}

# report

check offset_report_signs {
    set negative [offset::report -0.0125 -0.0121 1 {a b c}]
    set positive [offset::report 0.0121 0.0125 0 {a b c}]
    expr {[string match "offset_mv = -12.300\n*" $negative] && [string match "offset_mv = 12.300\n*" $positive]
          && [string match "*bracket_mv = 0.400\nsteps = 3\n*" $positive]}
}

# whole runs against the stand-in for ngspice

proc offset_run {mode trip} {
    global env offset_root offset_cases
    set folder [file join $offset_root run_${mode}_[string map {. _ - m} $trip]]
    file delete -force $folder
    file mkdir $folder
    set header [file join $folder header.spice]
    set handle [open $header w]
    puts $handle "* header"
    close $handle
    set saved [array get env SIGNOFF_*]
    array set env [list SIGNOFF_DIR $folder SIGNOFF_HEADER $header SIGNOFF_NETLIST $header \
                        SIGNOFF_VDD 1.62 SIGNOFF_CORNER ss]
    set saved_ngspice $offset::ngspice
    set offset::ngspice [list tclsh [file join $offset_cases offset_fake_ngspice.tcl] $mode $trip]
    set code [catch {offset::main} result]
    set offset::ngspice $saved_ngspice
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    array set env $saved
    list $code $result
}

foreach {name trip} {negative -0.0217 positive 0.0302 broken_pair -0.6047} {
    check offset_run_$name {
        lassign [offset_run none $trip] code result
        expr {$code == 0 && [regexp {^offset_mv = (\S+)\n} $result -> figure]
              && abs($figure - 1000.0 * $trip) <= 0.25}
    }
}

foreach {mode pattern} {
    unresolved "*unresolved*"
    garbled "*not a voltage*"
    startup_error "*unknown subckt*"
} {
    check offset_run_${mode}_fails {
        lassign [offset_run $mode 0.01] code result
        expr {$code != 0 && [string match $pattern $result]}
    }
}

check offset_run_without_header_fails {
    global env
    set saved [array get env SIGNOFF_*]
    array set env [list SIGNOFF_DIR $offset_root SIGNOFF_HEADER [file join $offset_root none.spice] \
                        SIGNOFF_NETLIST [file join $offset_root none.spice] SIGNOFF_VDD 1.62 SIGNOFF_CORNER ss]
    set failed [offset_fails_with "*no file*" {offset::main}]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    array set env $saved
    expr {$failed}
}

check offset_run_without_environment_fails {
    global env
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    set failed [offset_fails_with "*is not set*" {offset::main}]
    array set env $saved
    expr {$failed}
}

# second method
#
# offset_ss_nominal.out is what bench/offset.tcl printed in the sign-off run
# folder for the extracted sense_amp at ss without mismatch, and
# offset_ramp_ss_nominal.out the log of bench/offset_ramp.spice in the same
# run. The staircase fires the latch again after 2 ns of reset, where the
# bisection fires it once from its operating point, and reads a few mV
# lower; a factor of two, a swapped sign or a swapped output would still
# show.
proc offset_fixture {name} {
    global offset_fixtures
    set handle [open [file join $offset_fixtures $name]]
    set text [read $handle]
    close $handle
    return $text
}

check offset_bisection_against_ramp {
    set bisection [offset_fixture offset_ss_nominal.out]
    set ramp [offset_fixture offset_ramp_ss_nominal.out]
    expr {[regexp -line {^offset_mv = (\S+)$} $bisection -> first]
          && [regexp -line {^ramp_offset_mv = (\S+)$} $ramp -> second]
          && [regexp -line {^so_high_above = 1$} $bisection] && [regexp -line {^so_high_above = 1\.0+e\+00$} $ramp]
          && abs($first - $second) <= 0.1 * abs($first) && $first > 0 && $second > 0}
}

check offset_steps_of_the_fixture_agree_with_the_figure {
    set text [offset_fixture offset_ss_nominal.out]
    regexp -line {^offset_mv = (\S+)$} $text -> figure
    set wrong 0
    set count 0
    foreach {- input output} [regexp -all -inline -line {^input ([-+0-9.]+) mV: .* SO (high|low)$} $text] {
        incr count
        if {($input > $figure) != ($output eq "high")} {
            incr wrong
        }
    }
    expr {$count == 11 && !$wrong}
}

file delete -force $offset_root
