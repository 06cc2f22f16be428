source [file join $project_root bench read_current_post.tcl]

set current_root [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] read_current_[pid]]

# read_current_tt.dat is the record of the read_current deck at tt 27 C, from
# the run of signoff sim signoff/sram16x16.toml read_current --corner tt
# --samples 0 -j 2 started at 04:55:25 UTC on 2026-12-25. Its first row is
# the point with the body at 0.50 V.
#
# read_current_device_tt.out is the output of the deck
# tests/cases/read_current_device.spice from 04:56:31 UTC. The deck takes the
# access device alone, with the diffusions of the kit symbol as
# sizing/body_bias.tcl draws them, with those of the extracted tile, and with
# the extracted resistances between the device of cell 00 and the pins Q and
# BL0. Each row holds the body, the drain and the three currents. body_bias_sweep.out is the output
# of the tt 27 C deck of sizing/body_bias.tcl, whose rows hold the body
# level and the read current of the device alone, gate and drain at VDD.
set current_fixture [file join $test_root fixtures read_current_tt.dat]
set device_fixture [file join $test_root fixtures read_current_device_tt.out]
set sweep_fixture [file join $test_root fixtures body_bias_sweep.out]

proc current_read {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# run the post script as signoff does, on a run folder holding TEXT as
# read_current.dat (none when TEXT is "missing")
proc current_run {name text} {
    global current_root project_root env
    set folder [file join $current_root $name]
    file delete -force $folder
    file mkdir $folder
    if {$text ne "missing"} {
        set handle [open [file join $folder read_current.dat] w]
        puts -nonewline $handle $text
        close $handle
    }
    set saved [array get env SIGNOFF_DIR]
    if {$name eq "no_folder"} {
        unset -nocomplain env(SIGNOFF_DIR)
    } else {
        set env(SIGNOFF_DIR) $folder
    }
    set code [catch {exec tclsh [file join $project_root bench read_current_post.tcl] 2>@1} output]
    unset -nocomplain env(SIGNOFF_DIR)
    array set env $saved

    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} {
            dict set figures $figure $value
        }
    }
    list $code $figures $output
}

proc current_fails {pattern name text} {
    lassign [current_run $name $text] code figures output
    expr {$code != 0 && ![dict size $figures] && [string match -nocase *$pattern* $output]}
}

# a record of two points, each {body current q qb vddc supply}
proc current_rows {args} {
    set lines {}
    foreach row $args {
        lappend lines "read_row [join $row]"
    }
    return "[join $lines \n]\n"
}

set biased_point {0.5 0.000119095 1.51419 6.70409E-05 1.76685 1.8}
set grounded_point {0 0.000105627 1.55048 4.28519E-05 1.77064 1.8}

proc current_point {point index value} {
    lreplace $point $index $index $value
}

# the recorded run
check "read current of the tt record is 105.627 and 119.095 uA, a gain of 12.75%" {
    lassign [current_run fixture [current_read $current_fixture]] code figures
    expr {$code == 0 && [dict get $figures current_0_ua] eq "105.627"
        && [dict get $figures current_vbb_ua] eq "119.095" && [dict get $figures gain_pct] eq "12.75"
        && [dict get $figures q_0_v] eq "1.5505" && [dict get $figures q_vbb_v] eq "1.5142"}
}

check "read current gain of the tt record equals the hand calculation" {
    set figures [read_current::figures $current_fixture]
    expr {abs([dict get $figures gain_pct] - 100 * (119.095 / 105.627 - 1)) < 1e-9}
}

check "read current points in either order give the same figures" {
    lassign [current_run biased_first [current_rows $biased_point $grounded_point]] first_code first
    lassign [current_run grounded_first [current_rows $grounded_point $biased_point]] second_code second
    expr {$first_code == 0 && $second_code == 0 && $first eq $second && [dict get $first gain_pct] eq "12.75"}
}

check "read current gain falls below zero when the biased point carries less" {
    set weaker [current_point $biased_point 1 0.0001]
    lassign [current_run weaker [current_rows $weaker $grounded_point]] code figures
    expr {$code == 0 && abs([dict get $figures gain_pct] - 100 * (100 / 105.627 - 1)) < 0.01}
}

# the cell's state
check "read current with Q 0.901 V above QB at VDD 1.8 V is taken" {
    set point [current_point [current_point $grounded_point 2 0.901] 3 0]
    lassign [current_run state_held [current_rows $biased_point $point]] code
    expr {$code == 0}
}

check "read current with Q 0.899 V above QB at VDD 1.8 V fails" {
    set point [current_point [current_point $grounded_point 2 0.899] 3 0]
    current_fails "does not hold its one" state_lost [current_rows $biased_point $point]
}

check "read current of a cell holding a zero fails" {
    set point [current_point [current_point $biased_point 2 0.0001] 3 1.7]
    current_fails "does not hold its one" holds_zero [current_rows $point $grounded_point]
}

check "read current flowing out of BL0 fails" {
    set point [current_point $grounded_point 1 -0.000105627]
    current_fails "no read current" reversed [current_rows $biased_point $point]
}

# body levels
check "read current with a body of 0.9 mV counts it as grounded" {
    set point [current_point $grounded_point 0 0.0009]
    lassign [current_run body_near_ground [current_rows $biased_point $point]] code
    expr {$code == 0}
}

check "read current with bodies of 1.1 mV and 0.50 V fails" {
    set point [current_point $grounded_point 0 0.0011]
    current_fails "not one at ground" body_off_ground [current_rows $biased_point $point]
}

check "read current with both bodies at ground fails" {
    current_fails "not one at ground" both_grounded [current_rows $grounded_point $grounded_point]
}

check "read current with a body below ground fails" {
    set point [current_point $biased_point 0 -0.5]
    current_fails "not one at ground" body_below [current_rows $point $grounded_point]
}

check "read current at two supplies fails" {
    set point [current_point $grounded_point 5 1.62]
    current_fails "two points ran at VDD" two_supplies [current_rows $biased_point $point]
}

# missing and garbled records
check "read current without a run folder fails" {
    current_fails "SIGNOFF_DIR" no_folder [current_rows $biased_point $grounded_point]
}

check "read current without a record fails" {
    current_fails "no operating points" missing missing
}

check "read current of an empty record fails" {
    current_fails "0 operating points" empty ""
}

check "read current of one point fails" {
    current_fails "1 operating points" one_point [current_rows $biased_point]
}

check "read current of three points fails" {
    current_fails "3 operating points" three_points [current_rows $biased_point $grounded_point $grounded_point]
}

check "read current of a short row fails" {
    current_fails "not a row of six values" short_row [current_rows [lrange $biased_point 0 4] $grounded_point]
}

check "read current of a garbled value fails" {
    current_fails "not a finite number" garbled [current_rows [current_point $biased_point 1 0.000119O95] $grounded_point]
}

check "read current of a nan fails" {
    current_fails "not a finite number" not_a_number [current_rows [current_point $biased_point 1 nan] $grounded_point]
}

check "read current of an ngspice message in the record fails" {
    set text "[current_rows $biased_point $grounded_point]Error: no such vector i(vbl0)\n"
    current_fails "not a row" message $text
}

# Against sizing/body_bias.tcl. Its 13.0% comes from the device alone, gate and
# drain at VDD and source at ground. In the bench, Q sags while the cell
# drives its read current, and the extracted tile puts about 247 Ohm between
# the Q pin and the device's drain and 242 Ohm between its source and BL0.
proc current_device_rows {path} {
    set rows {}
    foreach line [split [current_read $path] \n] {
        if {[lindex $line 0] eq "device_row"} {
            lappend rows [lrange $line 1 end]
        }
    }
    if {[llength $rows] != 4 || [string first device_done [current_read $path]] < 0} {
        error "$path does not hold four device rows and the end mark"
    }
    return $rows
}

proc current_gain {biased grounded} {
    expr {100 * ($biased / $grounded - 1)}
}

check "read current of the device alone at VDD is that of sizing/body_bias.tcl" {
    lassign [current_device_rows $device_fixture] ground_vdd biased_vdd
    set sweep [current_read $sweep_fixture]
    regexp -line {^bias_row 0\.00 (\S+)} $sweep -> sizing_ground
    regexp -line {^bias_row 0\.50 (\S+)} $sweep -> sizing_biased
    expr {[lindex $ground_vdd 2] == $sizing_ground && [lindex $biased_vdd 2] == $sizing_biased
        && abs([current_gain $sizing_biased $sizing_ground] - 13.02) < 0.01}
}

check "read current of the device alone does not depend on the extracted diffusions" {
    set same 1
    foreach row [current_device_rows $device_fixture] {
        set same [expr {$same && [lindex $row 2] == [lindex $row 3]}]
    }
    expr {$same}
}

check "read current drain levels of the device deck are the bench's Q" {
    lassign [current_device_rows $device_fixture] - - ground_q biased_q
    set figures [read_current::figures $current_fixture]
    expr {abs([lindex $ground_q 1] - [dict get $figures q_0_v]) < 1e-5
        && abs([lindex $biased_q 1] - [dict get $figures q_vbb_v]) < 1e-5
        && [lindex $ground_q 0] == 0 && [lindex $biased_q 0] == 0.5}
}

check "read current of the bench is the device's at the bench's Q with the extracted resistances" {
    lassign [current_device_rows $device_fixture] - - ground_q biased_q
    set figures [read_current::figures $current_fixture]
    expr {abs(1e6 * [lindex $ground_q 4] / [dict get $figures current_0_ua] - 1) < 1e-4
        && abs(1e6 * [lindex $biased_q 4] / [dict get $figures current_vbb_ua] - 1) < 1e-4}
}

# 13.02% at VDD, 12.80% at the sagged Q, 12.75% with the resistances as well
check "read current gain falls from 13.02 to 12.80% with the sag of Q and to 12.75% with the resistances" {
    lassign [current_device_rows $device_fixture] ground_vdd biased_vdd ground_q biased_q
    set alone [current_gain [lindex $biased_vdd 2] [lindex $ground_vdd 2]]
    set sagged [current_gain [lindex $biased_q 2] [lindex $ground_q 2]]
    set wired [current_gain [lindex $biased_q 4] [lindex $ground_q 4]]
    set bench [dict get [read_current::figures $current_fixture] gain_pct]
    expr {abs($alone - 13.02) < 0.01 && abs($sagged - 12.80) < 0.01 && abs($wired - 12.75) < 0.01
        && abs($wired - $bench) < 0.01}
}

# the sag alone costs 1.6% of the current, the resistances a further 4.1%
check "read current at the sagged Q and with the resistances against the device at VDD" {
    lassign [current_device_rows $device_fixture] ground_vdd - ground_q
    set sag [expr {1 - [lindex $ground_q 2] / [lindex $ground_vdd 2]}]
    set wiring [expr {1 - [lindex $ground_q 4] / [lindex $ground_q 2]}]
    expr {abs($sag - 0.0157) < 0.0005 && abs($wiring - 0.0408) < 0.0005}
}

file delete -force $current_root
