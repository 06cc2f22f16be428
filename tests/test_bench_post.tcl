source [file join $project_root bench snm.tcl]
source [file join $test_root cases snm_butterflies.tcl]

set post_scripts [file join $project_root bench]
set fixtures [file join $test_root fixtures]
set run_root [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] bench_post_[pid]]

# run folders
proc run_folder {name files} {
    global run_root
    set folder [file join $run_root $name]
    file delete -force $folder
    file mkdir $folder
    dict for {file text} $files {
        set handle [open [file join $folder $file] w]
        puts -nonewline $handle $text
        close $handle
    }
    return $folder
}

# run a post script as signoff does, returning its exit code and figures
proc run_post {bench folder} {
    global post_scripts env
    set saved [array get env SIGNOFF_DIR]
    if {$folder eq ""} {
        unset -nocomplain env(SIGNOFF_DIR)
    } else {
        set env(SIGNOFF_DIR) $folder
    }
    set code [catch {exec tclsh [file join $post_scripts ${bench}_post.tcl] 2>@1} output]
    unset -nocomplain env(SIGNOFF_DIR)
    array set env $saved

    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    list $code $figures $output
}

proc post_fails {bench folder} {
    lassign [run_post $bench $folder] code figures
    expr {$code != 0 && ![dict size $figures]}
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# wrdata text: every vector with its scale beside it
proc wrdata {scale vectors} {
    set text ""
    set index 0
    foreach x $scale {
        set line {}
        foreach vector $vectors {
            lappend line [format %.10e $x] [format %.10e [lindex $vector $index]]
        }
        append text " [join $line {  }] \n"
        incr index
    }
    return $text
}

# write records
#
# The scale is time. The wordline, vector 0, stays at ground while WA rises,
# which the sweep variable below zero stands for, and then follows it. Each
# direction's Q - QB gap runs linearly through zero at its trip point, so that
# the interpolated crossing is exact. The one direction starts with Q low.
proc write_sweep {trip_one trip_zero {supply 1.8} {start 0}} {
    set times {}
    set vectors {{} {} {} {} {} {}}
    for {set step [expr {round($start * 100)}]} {$step <= 180} {incr step} {
        set sweep [expr {$step * 0.01}]
        lappend times [expr {[llength $times] * 1e-6}]
        set one [expr {max(-0.8, min(0.8, $sweep - $trip_one))}]
        set zero [expr {-max(-0.8, min(0.8, $sweep - $trip_zero))}]
        lset vectors 0 end+1 [expr {max($sweep, 0.0)}]
        lset vectors 1 end+1 [expr {0.9 + $one / 2}]
        lset vectors 2 end+1 [expr {0.9 - $one / 2}]
        lset vectors 3 end+1 [expr {0.9 + $zero / 2}]
        lset vectors 4 end+1 [expr {0.9 - $zero / 2}]
        lset vectors 5 end+1 $supply
    }
    wrdata $times $vectors
}

proc write_margin {name text} {
    lassign [run_post write_margin [run_folder $name [dict create write_margin.dat $text]]] code figures
    if {$code} {
        error "write_margin_post failed"
    }
    return $figures
}

# the smaller margin of the two directions, each order
foreach {name trip_one trip_zero} {one_later 1.45 1.40 zero_later 1.40 1.45} {
    check write_post_worst_direction_$name {
        set figures [write_margin write_$name [write_sweep $trip_one $trip_zero]]
        expr {[near [dict get $figures margin_mv] 350 0.01]
              && [near [dict get $figures margin_one_mv] [expr {1000 * (1.8 - $trip_one)}] 0.01]
              && [near [dict get $figures margin_zero_mv] [expr {1000 * (1.8 - $trip_zero)}] 0.01]}
    }
}

# either side of the 300 mV row
foreach {name trip passes} {above_limit 1.499 1 below_limit 1.501 0} {
    check write_post_$name {
        set figures [write_margin write_$name [write_sweep 1.2 $trip]]
        set margin [dict get $figures margin_mv]
        expr {[near $margin [expr {1000 * (1.8 - $trip)}] 0.01] && ($margin >= 300) == $passes}
    }
}

# the supply comes from the sweep itself
check write_post_supply_from_sweep {
    set figures [write_margin write_low_supply [write_sweep 1.2 1.3 1.62]]
    near [dict get $figures margin_mv] 320 0.01
}

check write_post_missing_fails {post_fails write_margin [run_folder write_missing {}]}
check write_post_no_run_folder_fails {post_fails write_margin ""}
check write_post_garbled_fails {
    set clean [write_sweep 1.2 1.3]
    set text [string map {"1.0000000000e+00 " "1.0000000000e+00x "} $clean]
    expr {$text ne $clean
          && [post_fails write_margin [run_folder write_garbled [dict create write_margin.dat $text]]]}
}
check write_post_no_supply_vector_fails {
    set text [wrdata {0 0.1 0.2 0.3 0.4 0.5} {{0 0.1 0.2 0.3 0.4 0.5} {0 0 0 1 1 1} {1 1 1 0 0 0} {1 1 0 0 0 0} {0 0 1 1 1 1}}]
    post_fails write_margin [run_folder write_four_vectors [dict create write_margin.dat $text]]
}
check write_post_never_written_fails {
    post_fails write_margin [run_folder write_never [dict create write_margin.dat [write_sweep 1.2 1.85]]]
}
check write_post_written_at_ground_fails {
    post_fails write_margin [run_folder write_at_ground [dict create write_margin.dat [write_sweep -0.1 1.3]]]
}
# the sweep of the bench raises WA first, on a scale below zero
check write_post_assist_ramp {
    set figures [write_margin write_ramp [write_sweep 1.45 1.40 1.8 -1.8]]
    expr {[near [dict get $figures margin_one_mv] 350 0.01] && [near [dict get $figures margin_zero_mv] 400 0.01]}
}
check write_post_flips_with_assist_fails {
    post_fails write_margin [run_folder write_flips_with_assist [dict create write_margin.dat [write_sweep -0.5 1.3 1.8 -1.8]]]
}

# a jump to the new state and back, as after a point that failed to converge
proc write_jump {name vector old new} {
    set lines [split [string trimright [write_sweep 1.2 1.3] \n] \n]
    set fields [regexp -all -inline {\S+} [lindex $lines 100]]
    lset fields [expr {2 * $vector + 1}] $new
    lset fields [expr {2 * $vector + 3}] $old
    lset lines 100 " [join $fields {  }] "
    post_fails write_margin [run_folder $name [dict create write_margin.dat "[join $lines \n]\n"]]
}
check write_post_jump_one_fails {write_jump write_jump_one 1 0.1 1.7}
check write_post_jump_zero_fails {write_jump write_jump_zero 3 1.7 0.1}
check write_post_jump_sweep_is_clean {
    set figures [write_margin write_no_jump [write_sweep 1.2 1.3]]
    near [dict get $figures margin_one_mv] 600 0.01
}

check write_post_flips_back_fails {
    set text [write_sweep 1.2 1.3]
    set lines [split [string trimright $text \n] \n]
    set last [lindex $lines end]
    set fields [regexp -all -inline {\S+} $last]
    lset fields 3 0.0
    lset fields 5 1.8
    lset lines end " [join $fields {  }] "
    post_fails write_margin [run_folder write_flips_back [dict create write_margin.dat "[join $lines \n]\n"]]
}

# hold butterflies, four curves in two bitline orders
proc pwl_points {parameters} {
    global butterfly_supply
    lassign $parameters a b low
    set points {}
    for {set step 0} {$step <= 180} {incr step} {
        set x [expr {$step * 0.01}]
        if {$x <= $a} {
            set y $butterfly_supply
        } elseif {$x >= $b} {
            set y $low
        } else {
            set y [expr {$butterfly_supply + ($low - $butterfly_supply) * ($x - $a) / ($b - $a)}]
        }
        lappend points $y
    }
    return $points
}

proc hold_sweep {bl_pair blb_pair} {
    global butterflies
    set scale {}
    for {set step 0} {$step <= 180} {incr step} {
        lappend scale [expr {$step * 0.01}]
    }
    set vectors {}
    foreach pair [list $bl_pair $blb_pair] {
        lappend vectors [pwl_points [dict get $butterflies $pair a]]
        lappend vectors [pwl_points [dict get $butterflies $pair b]]
    }
    wrdata $scale $vectors
}

proc hold_margin {name text} {
    lassign [run_post assist_hold [run_folder $name [dict create assist_hold.dat $text]]] code figures
    if {$code} {
        error "assist_hold_post failed"
    }
    return $figures
}

# the closed forms of test_snm give 293.33 mV for symmetric and 81 mV for above_limit
foreach {name bl blb bl_mv blb_mv} {
    blb_worse symmetric above_limit 293.33 81.0
    bl_worse above_limit symmetric 81.0 293.33
} {
    check hold_post_worst_order_$name {
        set figures [hold_margin hold_$name [hold_sweep $bl $blb]]
        expr {[near [dict get $figures hold_bl_mv] $bl_mv 1.0]
              && [near [dict get $figures hold_blb_mv] $blb_mv 1.0]
              && [near [dict get $figures hold_mv] 81.0 1.0]}
    }
}

# either side of the 50 mV row, the near order first and then second
foreach {name bl blb passes} {
    above_limit_bl above_hold_limit symmetric 1
    below_limit_bl below_hold_limit symmetric 0
    above_limit_blb symmetric above_hold_limit 1
    below_limit_blb symmetric below_hold_limit 0
} {
    check hold_post_$name {
        set figures [hold_margin hold_$name [hold_sweep $bl $blb]]
        set hold [dict get $figures hold_mv]
        expr {[near $hold [expr {$passes ? 51.0 : 49.0}] 0.2] && ($hold >= 50) == $passes}
    }
}

check hold_post_missing_fails {post_fails assist_hold [run_folder hold_missing {}]}
check hold_post_garbled_fails {
    set text [string map {"1.8000000000e+00 " "nan "} [hold_sweep symmetric symmetric]]
    post_fails assist_hold [run_folder hold_garbled [dict create assist_hold.dat $text]]
}
check hold_post_two_vectors_fails {
    set text [wrdata {0 0.1 0.2 0.3 0.4 0.5} {{1.8 1.7 1.2 0.4 0.1 0} {1.8 1.7 1.2 0.4 0.1 0}}]
    post_fails assist_hold [run_folder hold_two_vectors [dict create assist_hold.dat $text]]
}

# read butterfly through the post script
check read_post_symmetric {
    set text [hold_sweep symmetric symmetric]
    lassign [run_post read_snm [run_folder read_symmetric [dict create read_snm.dat $text]]] code figures
    expr {$code == 0 && [near [dict get $figures snm_mv] 293.33 1.0]
          && [near [dict get $figures snm_rotated_mv] 293.33 1.0]}
}

# either side of the 150 mV row
foreach {name margin passes} {above_read_limit 151.0 1 below_read_limit 149.0 0} {
    check read_post_$name {
        set text [hold_sweep $name $name]
        lassign [run_post read_snm [run_folder read_$name [dict create read_snm.dat $text]]] code figures
        set snm [dict get $figures snm_mv]
        expr {$code == 0 && [near $snm $margin 0.2] && [near [dict get $figures snm_rotated_mv] $margin 0.2]
              && ($snm >= 150) == $passes}
    }
}

check read_post_missing_fails {post_fails read_snm [run_folder read_missing {}]}
check read_post_garbled_fails {
    set text [string map {"1.8000000000e+00 " "1.8e+00e "} [hold_sweep symmetric symmetric]]
    post_fails read_snm [run_folder read_garbled [dict create read_snm.dat $text]]
}
check read_post_monostable_reads_zero {
    set text [hold_sweep monostable monostable]
    lassign [run_post read_snm [run_folder read_monostable [dict create read_snm.dat $text]]] code figures
    expr {$code == 0 && [dict get $figures snm_mv] == 0.0}
}

# simulated runs at tt
#
# The fixtures are what ngspice-45 wrote for the three decks at tt 27 C on
# 2026-12-25, as signoff assembles them with the schematic of bitcell_tile and
# the sizing table of pull-up 2/0.15, pull-down 0.42/0.45, access 0.42/0.4,
# header 22/0.15 and VBB 0.45 V, with the hold sweep at 10 mV and the write
# record at 1 us to keep them small.
# butterfly_write_tt.out is ngspice's output for the write deck, with its own
# reading of the two trip points, the last crossing of Q and QB.
# butterfly_write_tt_slow.out is its output for the same deck with the
# wordline ramp ten times slower, a second simulation of the trip points.
proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

check read_fixture_methods_agree {
    set folder [run_folder read_fixture {}]
    file copy [file join $fixtures butterfly_tt.dat] [file join $folder read_snm.dat]
    lassign [run_post read_snm $folder] code figures
    expr {$code == 0 && [dict get $figures snm_mv] > 50
          && [near [dict get $figures snm_mv] [dict get $figures snm_rotated_mv] 1]}
}

check hold_fixture_methods_agree {
    set path [file join $fixtures butterfly_hold_tt.dat]
    set worst {}
    foreach first {0 2} {
        set curve_a [snm::read_curve $path $first]
        set curve_b [snm::read_curve $path [expr {$first + 1}]]
        set square [snm::largest_square $curve_a $curve_b]
        set rotated [snm::rotated_axis $curve_a $curve_b]
        if {![near $square $rotated 3e-3] || $square <= 0.02} {
            error "square [format %.4f $square] V against rotated [format %.4f $rotated] V"
        }
        lappend worst $square
    }
    set folder [run_folder hold_fixture {}]
    file copy $path [file join $folder assist_hold.dat]
    lassign [run_post assist_hold $folder] code figures
    expr {$code == 0 && [near [dict get $figures hold_mv] [expr {1000 * min([lindex $worst 0], [lindex $worst 1])}] 0.01]}
}

proc write_fixture_margins {} {
    global fixtures
    set folder [run_folder write_fixture {}]
    file copy [file join $fixtures butterfly_write_tt.dat] [file join $folder write_margin.dat]
    lassign [run_post write_margin $folder] code figures
    if {$code} {
        error "write_margin_post failed on the fixture"
    }
    return $figures
}

check write_fixture_trip_points {
    set log [read_text [file join $fixtures butterfly_write_tt.out]]
    if {![regexp {trip_one_v\s+=\s+(\S+)} $log -> trip_one] || ![regexp {trip_zero_v\s+=\s+(\S+)} $log -> trip_zero]} {
        error "no trip points in the log"
    }
    set figures [write_fixture_margins]
    expr {[near [dict get $figures margin_one_mv] [expr {1000 * (1.8 - $trip_one)}] 1.0]
          && [near [dict get $figures margin_zero_mv] [expr {1000 * (1.8 - $trip_zero)}] 1.0]}
}

# the ten times slower ramp flips each cell at nearly the same wordline
check write_fixture_slow_ramp {
    set log [read_text [file join $fixtures butterfly_write_tt_slow.out]]
    if {![regexp {trip_one_v\s+=\s+(\S+)} $log -> slow_one] || ![regexp {trip_zero_v\s+=\s+(\S+)} $log -> slow_zero]} {
        error "no trip points in the log"
    }
    set figures [write_fixture_margins]
    set close 1
    foreach direction {one zero} slow [list $slow_one $slow_zero] {
        set trip [expr {1.8 - [dict get $figures margin_${direction}_mv] / 1000.0}]
        if {abs($trip - $slow) > 0.01} {
            set close 0
        }
    }
    set close
}

file delete -force $run_root
