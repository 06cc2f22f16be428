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
# write_margin_prep.dat is the transient with the wordline at ground, on a
# time scale of 6 us: Q and QB of cell 00 in xone and in xzero, the same of
# cell 10, and VDDC0 of both tiles. write_margin_one.dat and
# write_margin_zero.dat are the DC sweeps of each tile's wordline in 64 steps,
# with Q, QB and VDD, and the _fine files the sweeps in 1 mV steps from two
# steps below the first point of the new state to one step above, with Q and
# QB. Each direction's Q - QB gap runs linearly through zero at its trip
# point, so that the interpolated crossing is exact. Cell 00 of xone starts
# with Q low, and cell 10 of each tile holds the state opposite to the
# written data.
#
# OPTIONS may set prep_flip (a vector of the prep record that swaps with its
# partner from 3 us on), vddc (VDDC0 from 4 us and at the end), top (the last
# wordline of the sweeps in 64 steps) and shift (added to the wordlines of
# the sweeps in 1 mV steps, which still start in the old state).
proc write_records {trip_one trip_zero {supply 1.8} {options {}}} {
    set prep_flip [expr {[dict exists $options prep_flip] ? [dict get $options prep_flip] : -1}]
    lassign [expr {[dict exists $options vddc] ? [dict get $options vddc] : {1.0 1.0}}] vddc_early vddc_end
    set top [expr {[dict exists $options top] ? [dict get $options top] : $supply}]
    set shift [expr {[dict exists $options shift] ? [dict get $options shift] : 0.0}]

    set low 0.0
    set high [expr {$supply * 0.6}]
    set times {}
    set prep {{} {} {} {} {} {} {} {} {} {}}
    for {set step 0} {$step <= 60} {incr step} {
        lappend times [expr {$step * 1e-7}]
        set levels [list $low $high $high $low $low $high $high $low]
        if {$prep_flip >= 0 && $step >= 30} {
            set partner [expr {$prep_flip ^ 1}]
            set swapped [lindex $levels $partner]
            lset levels $partner [lindex $levels $prep_flip]
            lset levels $prep_flip $swapped
        }
        set vddc [expr {$step < 40 ? 1.8 : ($step < 60 ? $vddc_early : $vddc_end)}]
        lappend levels $vddc $vddc
        for {set vector 0} {$vector < 10} {incr vector} {
            lset prep $vector end+1 [lindex $levels $vector]
        }
    }
    set files [dict create write_margin_prep.dat [wrdata $times $prep]]

    foreach name {one zero} trip [list $trip_one $trip_zero] sign {1 -1} {
        set wordlines {}
        set curves {{} {} {}}
        set old 0
        for {set step 0} {$step <= 64} {incr step} {
            set wordline [expr {$top * $step / 64.0}]
            set gap [expr {max(-0.8, min(0.8, $wordline - $trip))}]
            if {$gap < 0} {
                incr old
            }
            lappend wordlines $wordline
            lset curves 0 end+1 [expr {0.9 + $sign * $gap / 2}]
            lset curves 1 end+1 [expr {0.9 - $sign * $gap / 2}]
            lset curves 2 end+1 $supply
        }
        dict set files write_margin_$name.dat [wrdata $wordlines $curves]

        set first [expr {max(0.0, ($old - 2) * $supply / 64.0)}]
        set last [expr {min($supply, $first + 3 * $supply / 64.0)}]
        set wordlines {}
        set curves {{} {}}
        for {set step 0} {$first + $step * 0.001 <= $last + 1e-9} {incr step} {
            set wordline [expr {$first + $step * 0.001 + $shift}]
            set gap [expr {max(-0.8, min(0.8, $wordline - $shift - $trip))}]
            lappend wordlines $wordline
            lset curves 0 end+1 [expr {0.9 + $sign * $gap / 2}]
            lset curves 1 end+1 [expr {0.9 - $sign * $gap / 2}]
        }
        dict set files write_margin_${name}_fine.dat [wrdata $wordlines $curves]
    }
    return $files
}

proc write_margin {name files} {
    lassign [run_post write_margin [run_folder $name $files]] code figures output
    if {$code} {
        error "write_margin_post failed: $output"
    }
    return $figures
}

proc write_fails {name files} {
    post_fails write_margin [run_folder $name $files]
}

# a record with one line changed by SCRIPT, which gets the line's fields
proc write_edit {files file line script} {
    set lines [split [string trimright [dict get $files $file] \n] \n]
    set fields [regexp -all -inline {\S+} [lindex $lines $line]]
    set fields [apply [list fields $script] $fields]
    lset lines $line " [join $fields {  }] "
    dict set files $file "[join $lines \n]\n"
}

# the smaller margin of the two directions, each order
foreach {name trip_one trip_zero} {one_later 1.45 1.40 zero_later 1.40 1.45} {
    check write_post_worst_direction_$name {
        set figures [write_margin write_$name [write_records $trip_one $trip_zero]]
        expr {[near [dict get $figures margin_mv] 350 0.01]
              && [near [dict get $figures margin_one_mv] [expr {1000 * (1.8 - $trip_one)}] 0.01]
              && [near [dict get $figures margin_zero_mv] [expr {1000 * (1.8 - $trip_zero)}] 0.01]}
    }
}

# either side of the 300 mV row, each printed for the row to judge
foreach {name trip passes} {above_limit 1.4995 1 below_limit 1.5005 0} {
    check write_post_$name {
        set figures [write_margin write_$name [write_records 1.2 $trip]]
        set margin [dict get $figures margin_mv]
        expr {[near $margin [expr {1000 * (1.8 - $trip)}] 0.01] && ($margin >= 300) == $passes}
    }
}

check write_post_supply_from_sweep {
    set figures [write_margin write_low_supply [write_records 1.2 1.3 1.62]]
    near [dict get $figures margin_mv] 320 0.01
}

# a trip within the first step is a trip, not a failure
check write_post_trip_at_first_step {
    set figures [write_margin write_first_step [write_records 0.0005 1.3]]
    near [dict get $figures margin_one_mv] 1799.5 0.01
}

# the sweep in 1 mV steps must find the trip where the first sweep does
check write_post_fine_sweep_elsewhere_fails {
    write_fails write_elsewhere [write_records 1.2 1.3 1.8 {shift 0.06}]
}

foreach file {write_margin_prep.dat write_margin_one.dat write_margin_zero_fine.dat} {
    check write_post_missing_${file}_fails {
        write_fails write_missing_$file [dict remove [write_records 1.2 1.3] $file]
    }
    check write_post_garbled_${file}_fails {
        set files [write_records 1.2 1.3]
        set garbled [write_edit $files $file 3 {lreplace $fields 1 1 "[lindex $fields 1]x"}]
        expr {[dict get $garbled $file] ne [dict get $files $file] && [write_fails write_garbled_$file $garbled]}
    }
}
check write_post_no_run_folder_fails {post_fails write_margin ""}
check write_post_short_line_fails {
    write_fails write_short_line [write_edit [write_records 1.2 1.3] write_margin_one.dat 20 {lrange $fields 0 end-2}]
}
check write_post_two_vectors_fails {
    set files [write_records 1.2 1.3]
    dict set files write_margin_zero.dat [wrdata {0 0.1 0.2 0.3 0.4 0.5} {{1 1 1 0 0 0} {0 0 0 1 1 1}}]
    write_fails write_two_vectors $files
}

check write_post_never_written_fails {write_fails write_never [write_records 1.2 1.85]}
check write_post_never_written_one_fails {write_fails write_never_one [write_records 1.85 1.2]}
check write_post_sweep_ends_early_fails {
    write_fails write_ends_early [write_records 1.2 1.3 1.8 {top 1.5}]
}

# a cell that already holds the new state when the sweep starts, each way
check write_post_written_at_start_fails {write_fails write_at_start [write_records -0.1 1.3]}
check write_post_written_at_start_zero_fails {write_fails write_at_start_zero [write_records 1.3 -0.1]}
check write_post_written_at_start_message {
    lassign [run_post write_margin [run_folder write_at_start_message [write_records -0.1 1.3]]] code figures output
    expr {$code != 0 && ![dict size $figures] && [string match "*first point of the sweep, with the wordline at ground*" $output]}
}

# a flip in the prep record, with the wordline at ground, for each cell
foreach {vector name} {0 one 2 zero 4 held_one 6 held_zero} {
    check write_post_flips_at_ground_${name}_fails {
        write_fails write_ground_$name [write_records 1.2 1.3 1.8 [dict create prep_flip $vector]]
    }
}
check write_post_flip_at_ground_message {
    set folder [run_folder write_ground_message [write_records 1.2 1.3 1.8 {prep_flip 0}]]
    lassign [run_post write_margin $folder] code figures output
    expr {$code != 0 && ![dict size $figures] && [string match "*flips with the wordline at ground*" $output]}
}

check write_post_vddc_unsettled_fails {
    write_fails write_unsettled [write_records 1.2 1.3 1.8 {vddc {1.01 1.0}}]
}
check write_post_vddc_settled_within_a_millivolt {
    set figures [write_margin write_settled [write_records 1.2 1.3 1.8 {vddc {1.0009 1.0}}]]
    near [dict get $figures margin_mv] 500 0.01
}

# a jump to the new state and back, as after a point that failed to converge
foreach {name file line old new} {
    one write_margin_one.dat 10 0.1 1.7
    zero write_margin_zero.dat 10 1.7 0.1
    one_fine write_margin_one_fine.dat 5 0.1 1.7
} {
    check write_post_jump_${name}_fails {
        set files [write_edit [write_records 1.2 1.3] $file $line [list lreplace \$fields 1 3 [lindex \$fields 0] $new [lindex \$fields 0] $old]]
        write_fails write_jump_$name $files
    }
}

# written, and then back in the old state at the end of the sweep
check write_post_flips_back_fails {
    set files [write_edit [write_records 1.2 1.3] write_margin_one.dat end {lreplace $fields 1 1 0.0}]
    write_fails write_flips_back [write_edit $files write_margin_one.dat end {lreplace $fields 3 3 1.8}]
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
# The fixtures are what ngspice-45 wrote at tt 27 C on 2026-12-25, as signoff
# assembles the decks with the schematic of bitcell_tile and the sizing table
# of pull-up 2/0.15, pull-down 0.42/0.45, access 0.42/0.4, header 22/0.15 and
# VBB 0.45 V. The read and hold fixtures come from sweeps at 10 mV.
# bench_write_tt_*.dat and bench_write_tt.out are the records and the output
# of the write_margin deck as it stands, the output with ngspice's own
# reading of the two trip points in the sweeps in 1 mV steps, from the run of
# signoff sim signoff/sram16x16.toml write_margin --corner tt --at temp=27
# --samples 0 --schematic started at 01:12:36 UTC. bench_write_ramp_tt.out is
# the output of the write_margin_ramp deck, a 200 us wordline ramp with VDDC0
# left to the write assist, from the same command for write_margin_ramp
# started at 01:03:13 UTC.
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
    foreach name {prep one one_fine zero zero_fine} {
        file copy [file join $fixtures bench_write_tt_$name.dat] [file join $folder write_margin_$name.dat]
    }
    lassign [run_post write_margin $folder] code figures output
    if {$code} {
        error "write_margin_post failed on the fixture: $output"
    }
    return $figures
}

proc log_value {file name} {
    global fixtures
    set log [read_text [file join $fixtures $file]]
    if {![regexp "(?n)^$name\\s+=\\s+(\\S+)" $log -> value] || ![string is double -strict $value]} {
        error "no $name in $file"
    }
    return $value
}

check write_fixture_trip_points {
    set figures [write_fixture_margins]
    expr {[near [dict get $figures margin_one_mv] [expr {1000 * (1.8 - [log_value bench_write_tt.out trip_one_v])}] 0.5]
          && [near [dict get $figures margin_zero_mv] [expr {1000 * (1.8 - [log_value bench_write_tt.out trip_zero_v])}] 0.5]}
}

# The ramp lets VDDC0 sag with the contention current, from 1.075 V to about
# 1.061 V at the trip, so its margin lies above the bench's, by about 20 mV
# at this point. A factor of two or a margin read as the trip point lies far
# out.
check write_fixture_second_method {
    set figures [write_fixture_margins]
    set close 1
    foreach direction {one zero} {
        set ramp [log_value bench_write_ramp_tt.out margin_${direction}_ramp_mv]
        set trip [log_value bench_write_ramp_tt.out trip_${direction}_ramp_v]
        set bench [dict get $figures margin_${direction}_mv]
        if {!($ramp >= $bench && $ramp - $bench <= 40) || ![near $ramp [expr {1000 * (1.8 - $trip)}] 0.01]} {
            set close 0
        }
    }
    expr {$close && [near [dict get $figures margin_mv] 1043.44 0.01]}
}

# bench_write_vbb08_sf_*.dat come from the sf -40 C deck of the schematic
# sweep started at 01:12:36 UTC with .param vbb raised from 0.45 to 0.8 V,
# run at 01:24:46 UTC by ngspice-45 alone with ngbehavior=hsa as signoff runs
# it. Cell 00 of both tiles then holds the written state at the first point
# of its sweep, with the wordline at ground.
check write_fixture_flip_at_ground_fails {
    set folder [run_folder write_fixture_ground {}]
    foreach name {prep one one_fine zero zero_fine} {
        file copy [file join $fixtures bench_write_vbb08_sf_$name.dat] [file join $folder write_margin_$name.dat]
    }
    lassign [run_post write_margin $folder] code figures output
    expr {$code != 0 && ![dict size $figures] && [string match "*with the wordline at ground*" $output]}
}

file delete -force $run_root
