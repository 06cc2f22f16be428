source [file join $project_root sizing cell_ratio.tcl]

proc ratio_case {name} {
    global test_root
    file join $test_root cases $name
}

proc ratio_fixture {name} {
    global test_root
    file join $test_root fixtures $name
}

proc ratio_points {} {
    global project_root
    set limits [cell_ratio::read_limits [file join $project_root signoff sram16x16.limits.toml]]
    dict lappend limits specs {*}[dict get [cell_ratio::read_limits [file join $project_root signoff sram16x16.toml]] specs]
    cell_ratio::points $limits
}

proc ratio_point {name} {
    foreach point [dict get [ratio_points] points] {
        if {[dict get $point name] eq $name} {
            return $point
        }
    }
    error "no point $name"
}

proc ratio_near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# piecewise-linear inverter at 1.8 V: the supply below a, falling linearly
# to low at b
proc ratio_inverter {x a b low} {
    if {$x <= $a} {
        return 1.8
    }
    if {$x >= $b} {
        return $low
    }
    expr {1.8 + ($low - 1.8) * ($x - $a) / ($b - $a)}
}

# rows of a hold table, BL order in columns 1 and 2 and BLB order in 3 and 4
proc ratio_hold_rows {bl blb} {
    set rows {}
    for {set step 0} {$step <= 360} {incr step} {
        set x [expr {$step * 0.005}]
        set row [list $x]
        foreach curve [concat $bl $blb] {
            lappend row [ratio_inverter $x {*}$curve]
        }
        lappend rows $row
    }
    return $rows
}

proc ratio_column {rows column} {
    lmap row $rows {list [lindex $row 0] [lindex $row $column]}
}

# points of the limits file

check "cell_ratio points: fifteen points, sf -40 C first and fs 100 C second" {
    set points [dict get [ratio_points] points]
    expr {[llength $points] == 15 && [dict get [lindex $points 0] name] eq "sf -40"
        && [dict get [lindex $points 1] name] eq "fs 100"}
}

check "cell_ratio points: read limits and their rows" {
    set tt [ratio_point "tt 27"]
    set sf [ratio_point "sf 100"]
    set cold [ratio_point "tt -40"]
    expr {[dict get $tt read] == 0.150 && [dict get $tt rows read] eq "read_snm_tt"
        && [dict get $sf read] == 0.080 && [dict get $sf rows read] eq "read_snm_corners"
        && [dict get $cold read] eq "" && [dict get $cold write] == 0.300}
}

check "cell_ratio points: assist_hold of the project at every point" {
    set ok 1
    foreach point [dict get [ratio_points] points] {
        if {[dict get $point hold] != 0.050 || [dict get $point rows hold] ne "assist_hold"} {
            set ok 0
        }
    }
    set ok
}

check "cell_ratio points: the read mismatch row at ss 1.4 V 100 C" {
    set rows [dict get [ratio_points] mismatch]
    set row [lindex $rows 0]
    expr {[llength $rows] == 1 && [dict get $row row] eq "read_snm_mc" && [dict get $row vdd] == 1.4
        && [dict get $row temp] == 100 && [dict get $row samples] == 50}
}

check "cell_ratio points: a hold row over mismatch without a statistic adds no point or row" {
    set limits [cell_ratio::read_limits [file join $project_root signoff sram16x16.limits.toml]]
    set plain [cell_ratio::points $limits]
    dict lappend limits specs [dict create name hold_every_sample figure assist_hold.hold_mv min 50 \
        samples 20 corners sf]
    set with [cell_ratio::points $limits]
    expr {[llength [dict get $with points]] == [llength [dict get $plain points]]
        && [llength [dict get $with mismatch]] == [llength [dict get $plain mismatch]]}
}

check "cell_ratio points: a read row over mismatch without a statistic fails" {
    set limits [cell_ratio::read_limits [file join $project_root signoff sram16x16.limits.toml]]
    dict lappend limits specs [dict create name read_every_sample figure read_snm.snm_mv min 80 \
        samples 20 corners sf]
    fails {cell_ratio::points $limits}
}

check "cell_ratio limits: a missing limits file fails" {
    fails {cell_ratio::read_limits [ratio_case cell_ratio_no_such.toml]}
}

# command line

check "cell_ratio arguments: three parallel runs are refused" {
    fails {cell_ratio::parse_arguments {-jobs 3}}
}

check "cell_ratio arguments: an unknown option is refused" {
    fails {cell_ratio::parse_arguments {-speed 2}}
}

check "cell_ratio arguments: a coarse butterfly is refused" {
    fails {cell_ratio::parse_arguments {-steps 49}}
}

# picks

check "cell_ratio worst: the least figure, in both orders" {
    set a [dict create name a read 0.091]
    set b [dict create name b read 0.090]
    expr {[dict get [cell_ratio::worst [list $a $b] read] name] eq "b"
        && [dict get [cell_ratio::worst [list $b $a] read] name] eq "b"}
}

check "cell_ratio worst: a write that never flips is the least" {
    set a [dict create name a write 0.310]
    set b [dict create name b write ""]
    expr {[dict get [cell_ratio::worst [list $a $b] write] name] eq "b"
        && [dict get [cell_ratio::worst [list $b $a] write] name] eq "b"}
}

check "cell_ratio highest level: every lower level must meet the target" {
    expr {[cell_ratio::highest_level {1.62 0.2999 1.60 0.3001 1.58 0.35} 0.300] eq "1.60"
        && [cell_ratio::highest_level {1.62 0.31 1.60 0.2999 1.58 0.35} 0.300] eq "1.58"
        && [cell_ratio::highest_level {1.62 0.31 1.60 0.32 1.58 0.2999} 0.300] eq ""}
}

check "cell_ratio lowest level: every higher level must meet the floor" {
    expr {[cell_ratio::lowest_level {1.62 0.20 1.52 0.0501 1.42 0.0499} 0.050] eq "1.52"
        && [cell_ratio::lowest_level {1.62 0.20 1.52 0.0499 1.42 0.09} 0.050] eq "1.62"
        && [cell_ratio::lowest_level {1.62 0.0499 1.52 0.09} 0.050] eq ""}
}

check "cell_ratio least area: pull-up width first, in both orders" {
    set narrow [dict create pu_w 2.0 pu_l 0.15 pd_w 0.42 pd_l 0.15 ax_w 0.42 ax_l 0.4]
    set wide [dict create pu_w 3.5 pu_l 0.15 pd_w 0.42 pd_l 0.15 ax_w 0.42 ax_l 0.15]
    expr {[lindex [cell_ratio::least_area [list $narrow $wide]] 0] eq $narrow
        && [lindex [cell_ratio::least_area [list $wide $narrow]] 0] eq $narrow}
}

check "cell_ratio least area: on equal area the longer pull-down first, in both orders" {
    set short [dict create pu_w 2.0 pu_l 0.15 pd_w 0.42 pd_l 0.15 ax_w 0.42 ax_l 0.4]
    set long [dict create pu_w 2.0 pu_l 0.15 pd_w 0.42 pd_l 0.45 ax_w 0.42 ax_l 0.4]
    expr {[cell_ratio::cell_area $short] == [cell_ratio::cell_area $long]
        && [lindex [cell_ratio::least_area [list $short $long]] 0] eq $long
        && [lindex [cell_ratio::least_area [list $long $short]] 0] eq $long}
}

check "cell_ratio trials: the level farthest from both ends of the windows, in both orders" {
    set windows [dict create "sf -40" {0.50 1.62} "fs 100" {0.60 1.30}]
    set levels [dict create "sf -40" {0.55 0.70 0.40} "fs 100" {1.00 1.10 0.80}]
    set first [cell_ratio::rank_trials {a b c} $levels $windows]
    set levels [dict create "sf -40" {0.70 0.55 0.40} "fs 100" {1.10 1.00 0.80}]
    set second [cell_ratio::rank_trials {b a c} $levels $windows]
    expr {$first eq {b a} && $second eq {b a}}
}

# judgement against the limits

check "cell_ratio judgement: read SNM just under and over 150 mV at tt 27 C" {
    set point [ratio_point "tt 27"]
    set under [cell_ratio::shortfalls $point {read 0.1499}]
    set over [cell_ratio::shortfalls $point {read 0.1501}]
    expr {[llength $under] == 1 && [string match "read_snm_tt at tt 27 C*" [lindex $under 0]] && ![llength $over]}
}

check "cell_ratio judgement: read SNM just under and over 80 mV at sf -40 C" {
    set point [ratio_point "sf -40"]
    set under [cell_ratio::shortfalls $point {read 0.0799}]
    set over [cell_ratio::shortfalls $point {read 0.0801}]
    expr {[string match "read_snm_corners at sf -40 C*" [lindex $under 0]] && ![llength $over]}
}

check "cell_ratio judgement: write margin just under and over 300 mV at fs 100 C" {
    set point [ratio_point "fs 100"]
    set under [cell_ratio::shortfalls $point {write 0.2999}]
    set over [cell_ratio::shortfalls $point {write 0.3001}]
    expr {[string match "write_margin at fs 100 C*" [lindex $under 0]] && ![llength $over]}
}

check "cell_ratio judgement: a write that never flips fails write_margin" {
    string match "write_margin at *" [lindex [cell_ratio::shortfalls [ratio_point "tt -40"] {write ""}] 0]
}

check "cell_ratio judgement: assist hold just under and over 50 mV" {
    set point [ratio_point "ss 100"]
    set under [cell_ratio::shortfalls $point {hold 0.0499}]
    set over [cell_ratio::shortfalls $point {hold 0.0501}]
    expr {[string match "assist_hold at ss 100 C*" [lindex $under 0]] && ![llength $over]}
}

check "cell_ratio judgement: the search target is the limit and its guard" {
    set point [ratio_point "sf -40"]
    expr {[llength [cell_ratio::shortfalls $point {read 0.0949} 0.015]] == 1
        && [llength [cell_ratio::shortfalls $point {read 0.0951} 0.015]] == 0}
}

check "cell_ratio judgement: the column read target is the limit and its guard" {
    set point [ratio_point "ff -40"]
    expr {[llength [cell_ratio::shortfalls $point {column_read 0.0949} 0.015]] == 1
        && [llength [cell_ratio::shortfalls $point {column_read 0.0951} 0.015]] == 0
        && [llength [cell_ratio::shortfalls $point {column_read 0.0799}]] == 1
        && [llength [cell_ratio::shortfalls $point {column_read 0.0801}]] == 0}
}

check "cell_ratio header: a column read just under the guarded target rules the header out, at either point" {
    set reads [list [ratio_point "sf -40"] [ratio_point "ff -40"]]
    set under [expr {0.08 + $cell_ratio::read_guard - 0.0001}]
    set over [expr {0.08 + $cell_ratio::read_guard + 0.0001}]
    set first [cell_ratio::least_header $reads {20 22} [list "sf -40" [list $under $over] "ff -40" {0.2 0.2}]]
    set second [cell_ratio::least_header $reads {20 22} [list "sf -40" {0.2 0.2} "ff -40" [list $under $over]]]
    expr {$first == 22 && $second == 22}
}

check "cell_ratio header: no header fails when every column read is under the guarded target" {
    set reads [list [ratio_point "sf -40"]]
    set under [expr {0.08 + $cell_ratio::read_guard - 0.0001}]
    fails {cell_ratio::least_header $reads {20 22} [list "sf -40" [list $under ""]]}
}

check "cell_ratio judgement: least hold mismatch sample just under and over 50 mV" {
    set points [list [ratio_point "ss 100"]]
    set under [cell_ratio::hold_mismatch_shortfalls $points {"ss 100" {least 0.0499 count 50}}]
    set over [cell_ratio::hold_mismatch_shortfalls $points {"ss 100" {least 0.0501 count 50}}]
    expr {[string match "assist_hold at ss 100 C: least of 50 mismatch samples 49.9 mV*" [lindex $under 0]]
        && ![llength $over]}
}

check "cell_ratio judgement: a point without mismatch samples fails assist_hold" {
    string match "assist_hold at ss 100 C: no mismatch*" \
        [lindex [cell_ratio::hold_mismatch_shortfalls [list [ratio_point "ss 100"]] {}] 0]
}

check "cell_ratio judgement: a hold target is raised by the mismatch spread, only below 50 mV" {
    set points [list [ratio_point "ss -40"] [ratio_point "fs 100"]]
    set columns {"ss -40" {hold 0.2} "fs 100" {hold 0.3}}
    set raised [cell_ratio::raised_targets $points $columns {"ss -40" {least 0.0499} "fs 100" {least 0.0501}}]
    expr {[dict keys $raised] eq {{ss -40}} && [ratio_near [dict get $raised "ss -40"] [expr {0.05 + $cell_ratio::hold_guard + 0.2 - 0.0499}] 1e-12]}
}

check "cell_ratio judgement: read mismatch sigma/mean just over and under 0.25" {
    set row [lindex [dict get [ratio_points] mismatch] 0]
    expr {[cell_ratio::statistic_shortfall $row "ss 100" {mean 0.1 sigma 0.02501}] ne ""
        && [cell_ratio::statistic_shortfall $row "ss 100" {mean 0.1 sigma 0.02499}] eq ""
        && [cell_ratio::statistic_shortfall $row "ss 100" {mean 0.0 sigma 0.01}] ne ""}
}

check "cell_ratio judgement: an unknown mismatch statistic fails" {
    fails {cell_ratio::statistic_shortfall {row read_snm_mc statistic mean max 0.25} "ss 100" {mean 0.1 sigma 0.01}}
}

check "cell_ratio main: a search without a result prints FAIL, writes no table and exits non-zero" {
    close [file tempfile probe]
    set work [file join [file dirname $probe] cell_ratio_no_point_[pid]]
    file delete $probe
    set failed [catch {exec [info nameofexecutable] [ratio_case cell_ratio_no_point.tcl] -work $work -write 0} output]
    file delete -force $work
    expr {$failed && [regexp {\nFAIL cell_ratio: none of the 3 read candidates} $output]
        && [regexp {no table written} $output]}
}

# simulator output

check "cell_ratio output: a missing table fails" {
    fails {cell_ratio::read_table [ratio_case cell_ratio_no_such.txt] 2}
}

check "cell_ratio output: a garbled table fails" {
    fails {cell_ratio::butterfly_snm [ratio_case cell_ratio_garbled.txt]}
}

check "cell_ratio output: a cut table fails" {
    fails {cell_ratio::write_margin [ratio_case cell_ratio_short.txt] 1.62}
}

check "cell_ratio output: a table of the wrong width fails" {
    fails {cell_ratio::hold_snm [ratio_fixture cell_ratio_read_tt.txt]}
}

check "cell_ratio output: an operating point with two rows fails" {
    fails {cell_ratio::read_op [ratio_case cell_ratio_short.txt] 2}
}

check "cell_ratio output: an ngspice log with an error and no end fails" {
    set found [cell_ratio::log_errors [ratio_case cell_ratio_error.out]]
    expr {[llength $found] == 3 && [lindex $found end] eq "the control section did not finish"}
}

check "cell_ratio output: a clean ngspice log passes" {
    expr {[cell_ratio::log_errors [ratio_fixture cell_ratio_run.out]] eq ""}
}

check "cell_ratio output: a missing log fails" {
    expr {[llength [cell_ratio::log_errors [ratio_case cell_ratio_no_such.out]]] == 1}
}

check "cell_ratio sizes: a missing sizing file fails" {
    fails {cell_ratio::read_sizes [ratio_case cell_ratio_no_such.tcl]}
}

check "cell_ratio sizes: a garbled sizing file fails" {
    fails {cell_ratio::read_sizes [ratio_case cell_ratio_garbled_sizes.tcl]}
}

check "cell_ratio limits: a garbled limits file fails" {
    fails {cell_ratio::read_limits [ratio_case cell_ratio_garbled_limits.toml]}
}

# figures against a second method and a reading of the curves

# The rotated-axis construction of bench/snm.tcl measures the same squares
# by another route.
check "cell_ratio read SNM at tt 27 C matches the rotated-axis construction" {
    set rows [cell_ratio::read_table [ratio_fixture cell_ratio_read_tt.txt] 2]
    set square [cell_ratio::butterfly_snm [ratio_fixture cell_ratio_read_tt.txt]]
    set rotated [snm::rotated_axis [ratio_column $rows 1] [ratio_column $rows 2]]
    expr {$square > 0.150 && abs($square - $rotated) < 0.002}
}

# Read from the fixture: Q first rises above QB between the rows at word
# line 1.4363365 V and 1.4410458 V, and the first flipped row counts.
check "cell_ratio write margin at fs 100 C agrees with a reading of the sweep" {
    set margin [cell_ratio::write_margin [ratio_fixture cell_ratio_write_fs100.txt] 1.62]
    ratio_near $margin [expr {1.62 - 1.4410458}] 1e-6
}

check "cell_ratio write margin: a sweep that never flips gives no margin" {
    expr {[cell_ratio::margin_or_none [ratio_case cell_ratio_never_flips.txt] 1.62] eq ""}
}

# The case jumps to the new state at 0.81 V and back at 1.215 V, and stays
# flipped from 1.62 V alone.
check "cell_ratio write margin: a jump to the new state and back does not count" {
    ratio_near [cell_ratio::write_margin [ratio_case cell_ratio_flips_back.txt] 1.62] 0.0 1e-9
}

# The two pairs have the closed-form margins 293.33 mV and 81 mV of the snm
# tests.
check "cell_ratio hold SNM: the smaller of the two bitline orders, in both orders" {
    set wide_pair {{0.7 0.9 0.5} {0.7 0.9 0.5}}
    set narrow_pair {{0.7 0.9 0.7795113} {0.7 0.9 0.7795113}}
    set first [ratio_hold_rows $wide_pair $narrow_pair]
    set second [ratio_hold_rows $narrow_pair $wide_pair]
    set wide [cell_ratio::pair_snm $first 1 2]
    set narrow [cell_ratio::pair_snm $first 3 4]
    expr {[ratio_near $wide 0.29333 1e-3] && [ratio_near $narrow 0.081 1e-3]
        && [cell_ratio::hold_pair_least $first] == $narrow
        && [cell_ratio::hold_pair_least $second] == $narrow}
}

check "cell_ratio header: a butterfly that jumps gives no figure, which is too narrow" {
    set rows [ratio_hold_rows {{0.7 0.9 0.5} {0.7 0.9 0.5}} {}]
    set good [cell_ratio::header_snm $rows 0]
    lset rows 161 1 1.5
    expr {[ratio_near $good 0.29333 1e-3] && [cell_ratio::header_snm $rows 0] eq ""}
}

check "cell_ratio header: a header table with too few points fails" {
    fails {cell_ratio::header_snm [lrange [ratio_hold_rows {{0.7 0.9 0.5} {0.7 0.9 0.5}} {}] 0 1] 0}
}

# Curve A of the first case has the wide inverter and curve B the narrow
# one, and the second case swaps them, so that its lobes swap too.
check "cell_ratio column read: the smaller of two unequal lobes, in both orders" {
    set values {}
    foreach name {cell_ratio_lobes_wide_first cell_ratio_lobes_narrow_first} {
        set rows [dict get [cell_ratio::read_column_rows [file join $test_root cases] $name 1] rows]
        set lobes [snm::square_lobes [ratio_column $rows 1] [ratio_column $rows 2]]
        lappend values [cell_ratio::column_read_snm [file join $test_root cases] $name] \
            [dict get $lobes high] [dict get $lobes low] [snm::rotated_axis [ratio_column $rows 1] [ratio_column $rows 2]]
    }
    lassign $values first high1 low1 rotated1 second high2 low2 rotated2
    expr {$high1 - $low1 > 0.2 && $low2 - $high2 > 0.2 && [ratio_near $first $low1 1e-9] && [ratio_near $second $high2 1e-9]
        && [ratio_near $first $second 1e-6] && [ratio_near $first $rotated1 0.002] && [ratio_near $second $rotated2 0.002]}
}

check "cell_ratio column read: a missing sweep fails" {
    fails {cell_ratio::read_column_rows [file join $test_root cases] cell_ratio_column_half 1}
}

check "cell_ratio column read: a VDDC that is not held fails" {
    fails {cell_ratio::read_column_rows [file join $test_root cases] cell_ratio_moving_level 1}
}

# The fixture is the column read of the sizes of the run started 00:46:49 UTC
# at sf -40 C with -wire_res 0, from the run of
# tclsh sizing/cell_ratio.tcl -check sizing/sizing.tcl -corners sf:-40 -work build/ratio/cmp0 -wire_res 0 -jobs 1
# started 01:03:35 UTC. The bench file is read_snm.dat of bench/read_snm.spice
# on the schematic of the same sizes at sf -40 C, from the signoff sim run of
# build/probe/tree at 00:55:14 UTC, which gave 74.11 mV and held VDDC0 at
# 1594.63 mV.
check "cell_ratio column read at sf -40 C agrees with the read_snm bench on the schematic" {
    set folder [file join $test_root fixtures]
    set script [cell_ratio::column_read_snm $folder cell_ratio_column_sf]
    set level [lindex [dict get [cell_ratio::read_column_rows $folder cell_ratio_column_sf 1] levels] 0]
    set path [file join $folder cell_ratio_bench_read_sf.dat]
    set bench [snm::largest_square [snm::read_curve $path 0] [snm::read_curve $path 1]]
    expr {[ratio_near $bench 0.07411 0.0001] && [ratio_near $script $bench 0.003] && [ratio_near $level 1.5946 0.003]}
}

check "cell_ratio statistics: mean, sample sigma and least, in both orders" {
    set figures [cell_ratio::statistics {0.10 0.12 0.08 0.10}]
    set reversed [cell_ratio::statistics {0.10 0.08 0.12 0.10}]
    expr {[ratio_near [dict get $figures mean] 0.10 1e-12] && [ratio_near [dict get $figures sigma] [expr {sqrt(0.0008 / 3)}] 1e-12]
        && [dict get $figures least] == 0.08 && [dict get $reversed least] == 0.08}
}

# WA crosses 0.81 V at 0.125 ns. VDDC falls linearly from 1.62 V at 0.15 ns
# to 1.0 V at 2.15 ns, so it reaches 1.062 V, a tenth of the swing above its
# settled level, at 0.15 + 0.558 / 0.31 = 1.95 ns, and the fall takes 1.825 ns.
check "cell_ratio fall time agrees with a hand calculation" {
    ratio_near [cell_ratio::fall_time [ratio_case cell_ratio_fall.txt] 1.62] 1.825e-9 1e-13
}

check "cell_ratio fall time: a VDDC still moving at the end gives none" {
    expr {[cell_ratio::fall_time [ratio_case cell_ratio_fall_moving.txt] 1.62] eq ""}
}

# check mode on the early point, from the result files of its check run

# The stand-in for run_decks hands each deck the result files that ngspice
# wrote for that point in the check run of the early point.
proc ratio_fixture_decks {decks} {
    set folders {}
    foreach {name deck} $decks {
        if {![regexp {^check_(.+)_[0-9]+$} $name -> point]} {
            error "unexpected deck $name"
        }
        dict set folders $name [file join [ratio_fixture cell_ratio_early] $point]
    }
    return $folders
}

proc ratio_early_check {} {
    global project_root
    set points [cell_ratio::select_points [dict get [ratio_points] points] sf:-40,fs:100,tt:27]
    lassign [file tempfile log_path] log
    rename cell_ratio::run_decks ratio_saved_run_decks
    rename ratio_fixture_decks cell_ratio::run_decks
    try {
        set found [cell_ratio::check $points 0.45 [ratio_case cell_ratio_early_point.tcl] $log]
    } finally {
        rename cell_ratio::run_decks ratio_fixture_decks
        rename ratio_saved_run_decks cell_ratio::run_decks
        close $log
        file delete $log_path
    }
    return $found
}

check "cell_ratio check: the early point fails read_snm_corners at sf -40 C and write_margin at fs 100 C alone" {
    set found [ratio_early_check]
    expr {[llength $found] == 2
        && [string match "read_snm_corners at sf -40 C: read *" [lindex $found 0]]
        && [string match "write_margin at fs 100 C: write *" [lindex $found 1]]}
}
