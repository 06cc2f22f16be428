source [file join $project_root bench retention.tcl]

set retention_cases [file join $test_root cases]
set retention_fixtures [file join $test_root fixtures]
set retention_root [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] retention_test_[pid]]
file delete -force $retention_root
file mkdir $retention_root
set retention::notes [open /dev/null w]

proc retention_near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc retention_fails_with {pattern body} {
    if {![catch {uplevel 1 $body} message]} {
        return 0
    }
    string match $pattern $message
}

# model cells

# hold SNM linear in VDD, zero at ZERO volts, with the high lobe the smaller
proc retention_linear {zero index} {
    set margin [expr {max(0.0, 0.5 * ([retention::level $index] - $zero))}]
    dict create high $margin low [expr {1.5 * $margin}]
}

# hold SNM of a given shape, first positive at index DRV, the low lobe the
# smaller where ORDER is low
proc retention_shape {shape drv top order index} {
    global retention_calls
    incr retention_calls
    if {$index < $drv} {
        return [dict create high 0.0 low 0.0]
    }
    set x [expr {($index - $drv + 0.5) / double($top)}]
    switch $shape {
        linear {set margin [expr {0.4 * $x}]}
        knee {set margin [expr {0.4 * $x + 0.02 * sqrt($x)}]}
        concave {set margin [expr {0.4 * sqrt($x)}]}
        convex {set margin [expr {0.4 * $x * $x}]}
        step {set margin 0.3}
    }
    if {$order eq "low"} {
        return [dict create high [expr {1.2 * $margin}] low $margin]
    }
    dict create high $margin low [expr {1.2 * $margin}]
}

proc retention_always {index} {
    dict create high 0.05 low 0.05
}

proc retention_never {index} {
    dict create high 0.0 low 0.0
}

# search

foreach {name zero expected} {
    zero_just_above_grid 0.1601 17
    zero_just_below_grid 0.1599 16
} {
    check retention_search_$name {
        lassign [retention::search [list retention_linear $zero] 180 {0.40 0.30}] index records
        expr {$index == $expected && [dict exists $records [expr {$index - 1}]]
              && [retention::margin [dict get $records [expr {$index - 1}]]] == 0}
    }
}

check retention_search_every_shape_and_level {
    set wrong {}
    set most 0
    foreach shape {linear knee concave convex step} order {high low high low high} {
        foreach top {162 180} {
            for {set drv 2} {$drv <= $top} {incr drv} {
                set retention_calls 0
                set index [lindex [retention::search [list retention_shape $shape $drv $top $order] $top {0.40 0.30}] 0]
                if {$index != $drv} {
                    lappend wrong "$shape $top $drv gave $index"
                }
                set most [expr {max($most, $retention_calls)}]
            }
        }
    }
    if {[llength $wrong]} {
        error [join [lrange $wrong 0 4] {; }]
    }
    expr {$most <= $retention::most_evaluations + 1}
}

check retention_search_never_loses_state_fails {
    retention_fails_with "*still holds at 0.01 V*" {retention::search retention_always 180 {0.40 0.30}}
}

check retention_search_no_state_at_top_fails {
    retention_fails_with "*no state at the top*" {retention::search retention_never 180 {0.40 0.30}}
}

check retention_search_undecided_fails {
    set saved $retention::most_evaluations
    set retention::most_evaluations 3
    set caught [retention_fails_with "*undecided*" {retention::search [list retention_linear 0.1601] 180 {0.40 0.30}}]
    set retention::most_evaluations $saved
    set caught
}

check retention_search_garbled_lobes_fail {
    retention_fails_with "*not a pair of lobes*" {retention::search [list apply {{index} {list high 0.1}}] 180 {}}
}

check retention_search_bad_top_fails {
    retention_fails_with "*top of the search*" {retention::search retention_always 1 {}}
}

# smaller lobe and larger lobe, each order
check retention_margin_smaller_lobe {
    expr {[retention::margin {high 0.001 low 0.002}] == 0.001 && [retention::margin {high 0.002 low 0.001}] == 0.001}
}

check retention_margin_negative_lobe_fails {
    retention_fails_with "*not a pair of lobes*" {retention::margin {high -0.001 low 0.002}}
}

foreach {name below} {high_left {high 0.003 low 0.0} low_left {high 0.0 low 0.003}} {
    check retention_report_lobe_below_$name {
        set text [retention::report 17 [dict create 17 {high 0.004 low 0.0025} 16 $below]]
        expr {$text eq "drv_v = 0.17\nsnm_mv = 2.50\nlobe_below_mv = 3.00"}
    }
}

check retention_report_without_level_below_fails {
    retention_fails_with "*did not evaluate*" {retention::report 17 [dict create 17 {high 0.004 low 0.0025}]}
}

# butterflies

# symmetric piecewise-linear butterfly with knees on sweep points, falling
# from LEVEL to ground between LOW and HIGH
proc retention_butterfly {path level low high steps {garble ""}} {
    set handle [open $path w]
    for {set point 0} {$point <= $steps} {incr point} {
        set x [expr {$level * $point / double($steps)}]
        if {$x <= $low} {
            set y $level
        } elseif {$x >= $high} {
            set y 0.0
        } else {
            set y [expr {$level * ($high - $x) / ($high - $low)}]
        }
        set line [format "%.10e %.10e %.10e %.10e" $x $y $x $y]
        if {$garble ne "" && $point == 10} {
            set line [string map {e- $garble} $line]
        }
        puts $handle $line
    }
    close $handle
    return $path
}

# side of the largest square of that butterfly, from its knees
proc retention_pwl_side {level low high} {
    set slope [expr {$level / ($high - $low)}]
    expr {($level - $high + $slope * $low) / (1 + $slope)}
}

check retention_lobes_closed_form {
    set path [retention_butterfly [file join $retention_root pwl.dat] 0.2 0.08 0.12 50]
    set lobes [retention::lobes $path 0.2 50]
    set side [retention_pwl_side 0.2 0.08 0.12]
    expr {[retention_near $side 0.08 1e-12] && [retention_near [dict get $lobes high] $side 1e-4]
          && [retention_near [dict get $lobes low] $side 1e-4]}
}

check retention_lobes_monostable_is_zero {
    set path [retention_butterfly [file join $retention_root flat.dat] 0.2 -0.02 0.22 50]
    expr {[retention::margin [retention::lobes $path 0.2 50]] == 0}
}

# both halves near VDD over the whole sweep, as well below the retention voltage at fs 100 C
check retention_lobes_corner_only_is_zero {
    set path [file join $retention_root corner.dat]
    set handle [open $path w]
    for {set point 0} {$point <= 50} {incr point} {
        set x [expr {0.2 * $point / 50.0}]
        set y [expr {0.2 - 0.0005 * $point / 50.0}]
        puts $handle [format "%.10e %.10e %.10e %.10e" $x $y $x $y]
    }
    close $handle
    expr {[retention::margin [retention::lobes $path 0.2 50]] == 0}
}

check retention_lobes_missing_file_fails {
    retention_fails_with "*no curve file*" {retention::lobes [file join $retention_root none.dat] 0.2 50}
}

check retention_lobes_garbled_sweep_fails {
    set path [retention_butterfly [file join $retention_root garbled.dat] 0.2 0.08 0.12 50 "x-"]
    retention_fails_with "*not a finite number*" {retention::lobes $path 0.2 50}
}

check retention_lobes_sweep_ending_early_fails {
    set path [retention_butterfly [file join $retention_root short.dat] 0.19 0.08 0.12 50]
    retention_fails_with "*not from 0 to 0.2 V*" {retention::lobes $path 0.2 50}
}

check retention_lobes_wrong_point_count_fails {
    set path [retention_butterfly [file join $retention_root count.dat] 0.2 0.08 0.12 40]
    retention_fails_with "*in 41 points*" {retention::lobes $path 0.2 50}
}

check retention_lobes_one_vector_fails {
    set path [file join $retention_root one.dat]
    set handle [open $path w]
    for {set point 0} {$point <= 50} {incr point} {
        puts $handle [format "%.10e %.10e" [expr {0.004 * $point}] [expr {0.2 - 0.004 * $point}]]
    }
    close $handle
    retention_fails_with "*1 vectors, vector 1 asked for*" {retention::lobes $path 0.2 50}
}

# ngspice output
#
# retention_ngspice_errors.out holds what ngspice-45 printed on a pipe for a
# deck with an unknown subcircuit, for an unknown command, for wrdata without
# arguments and for an alter of a missing device.
proc retention_read {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

check retention_error_lines_of_ngspice {
    set flagged {}
    foreach line [split [retention_read [file join $retention_fixtures retention_ngspice_errors.out]] \n] {
        if {[retention::error_line $line]} {
            lappend flagged [string trim $line]
        }
    }
    expr {$flagged eq [list "Error: unknown subckt: xdut a 0 nosuchcell" "Simulation interrupted due to error!" \
                           "foo: no such command available in ngspice" "wrdata: too few args." \
                           "Error: no such device or model name r9"]}
}

check retention_no_error_lines_in_runs {
    set flagged {}
    foreach log {retention_ngspice_tt.out retention_ngspice_sf1.out} {
        foreach line [split [retention_read [file join $retention_fixtures $log]] \n] {
            if {[retention::error_line $line]} {
                lappend flagged $line
            }
        }
    }
    expr {![llength $flagged]}
}

# deck
check retention_circuit_of_bench {
    set body [retention::circuit $retention::bench]
    expr {[string match "*\nxdut *bitcell_tile\n*" $body] && ![string match "*.control*" $body]
          && ![string match "*generated by*" $body]}
}

proc retention_case_deck {name text} {
    global retention_root
    set path [file join $retention_root $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

check retention_circuit_with_control_fails {
    set path [retention_case_deck control.spice "* title\nV1 a 0 1\n.control\nop\n.endc\n.end\n"]
    retention_fails_with "*.control block*" {retention::circuit $path}
}

check retention_circuit_without_end_fails {
    set path [retention_case_deck open.spice "* title\nV1 a 0 1\n"]
    retention_fails_with "*no .end*" {retention::circuit $path}
}

check retention_deck_without_header_fails {
    set path [retention_case_deck netlist.spice "* cells\n"]
    retention_fails_with "*no file*" {
        retention::write_deck [file join $retention_root deck.sp] [file join $retention_root none.spice] $path $retention::bench title
    }
}

# whole runs against the stand-in for ngspice
#
# The stand-in's cell holds above its fall width, so a width just past a
# grid level moves the figure by one step.
proc retention_run {mode width {vdd 0.5}} {
    global env retention_root retention_cases
    set folder [file join $retention_root run_${mode}_[string map {. _} $width]]
    file delete -force $folder
    file mkdir $folder
    set header [retention_case_deck header_$mode.spice "* header\n"]
    set saved [array get env SIGNOFF_*]
    array set env [list SIGNOFF_DIR $folder SIGNOFF_HEADER $header SIGNOFF_NETLIST $header \
                        SIGNOFF_VDD $vdd SIGNOFF_CORNER tt]
    set saved_ngspice $retention::ngspice
    set retention::ngspice [list tclsh [file join $retention_cases retention_fake_ngspice.tcl] $mode $width]
    set code [catch {retention::main} result]
    set retention::ngspice $saved_ngspice
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    array set env $saved
    list $code $result $folder
}

foreach {name width expected} {below_grid 0.195 0.20 above_grid 0.205 0.21} {
    check retention_run_fall_$name {
        lassign [retention_run none $width] code result
        expr {$code == 0 && [regexp "^drv_v = $expected\n" $result]}
    }
}

check retention_run_coarse_lobe_taken_again {
    lassign [retention_run coarse_lobe 0.205] code result folder
    expr {$code == 0 && [regexp "^drv_v = 0.21\n" $result]
          && [file exists [file join $folder retention_200mv_fine.dat]]}
}

foreach {mode pattern} {
    startup_error "*unknown subckt*"
    dc_error "*simulation(s) aborted*"
    dies "*ended before answering*"
    exit_status "*closed with*"
    garbled "*not a finite number*"
} {
    check retention_run_${mode}_fails {
        lassign [retention_run $mode 0.195] code result
        expr {$code != 0 && [string match $pattern $result]}
    }
}

check retention_run_no_state_at_top_fails {
    lassign [retention_run none 0.195 0.15] code result
    expr {$code != 0 && [string match "*no state at the top*" $result]}
}

check retention_run_without_header_fails {
    global env
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    set caught [retention_fails_with "*SIGNOFF_DIR is not set*" {retention::main}]
    array set env $saved
    set caught
}

check retention_script_exits_non_zero_without_run_folder {
    global env
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    set code [catch {exec tclsh [file join $project_root bench retention.tcl] 2>@1} output]
    array set env $saved
    expr {$code != 0 && [string match "*is not set*" $output]}
}

# second method
#
# The fixtures come from the nominal runs of 2026-12-25 listed in
# retention_sources.txt: the search of bench/retention.tcl, whose output is
# retention_<corner>.out, and the batch deck bench/retention_sweep.spice,
# whose butterflies at every level from 0.12 to 0.20 V in 1 mV steps are in
# retention_sweep_<corner>. The sweep's retention voltage is the lowest level
# above which every level holds.
proc retention_sweep_drv {corner} {
    global retention_fixtures
    set folder [file join $retention_fixtures retention_sweep_$corner]
    set margins {}
    foreach mv {120 130 140 150 160 170 180 190 200} {
        set path [file join $folder retention_sweep_$mv.dat]
        dict set margins $mv [snm::largest_square [snm::read_curve $path 0] [snm::read_curve $path 1]]
    }
    set drv ""
    foreach mv [lreverse [dict keys $margins]] {
        if {[dict get $margins $mv] <= 0} {
            break
        }
        set drv $mv
    }
    if {$drv eq "" || $drv == 120} {
        error "the sweep of $corner does not bracket its retention voltage"
    }
    list [expr {$drv / 1000.0}] [dict get $margins $drv]
}

proc retention_bench_figure {corner name} {
    global retention_fixtures
    set text [retention_read [file join $retention_fixtures retention_$corner.out]]
    if {![regexp "(?n)^$name = (\\S+)$" $text -> value] || ![string is double -strict $value]} {
        error "no $name in retention_$corner.out"
    }
    return $value
}

foreach corner {tt sf} {
    check retention_second_method_$corner {
        lassign [retention_sweep_drv $corner] drv margin
        set bench_drv [retention_bench_figure $corner drv_v]
        set bench_snm [retention_bench_figure $corner snm_mv]
        expr {abs($bench_drv - $drv) <= 0.0101 && [retention_near $bench_snm [expr {1000 * $margin}] [expr {0.1 + 0.05 * $bench_snm}]]}
    }
}

close $retention::notes
set retention::notes stdout
file delete -force $retention_root
