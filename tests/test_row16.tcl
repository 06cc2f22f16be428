# row_driver_plan is plain Tcl once the core's pitches are known, so each
# case runs it in a child interpreter of tclsh, without Magic. The bitcell of
# the table pu3.1_pd0.5 is 5.385 um tall with its BODY line centred 4.895 um
# above the row's edge, and the driver cell under tests/cases is 2.24 x 6.64 um.
proc row_driver_case {folder {edit {}} {rows 2}} {
    global test_root project_root
    set child [layout_interp [file join $test_root cases layout_sizes_pu3.1_pd0.5.tcl] {} slice.tcl]
    set status [catch {
        $child eval [list set assist_cell(height) 19.095]
        $child eval [list core_pitches $rows 16]
        $child eval $edit
        $child eval [list row_driver_plan [file join $project_root tests cases $folder]]
        $child eval {array get drivers}
    } result]
    interp delete $child
    if {$status} {
        error $result
    }
    return $result
}

proc row_driver_refused {pattern folder {edit {}} {rows 2}} {
    expr {[catch {row_driver_case $folder $edit $rows} message]
        && [string match -nocase *$pattern* $message]}
}

proc row_driver_nm {value} {
    expr {int(round($value * 1000.0))}
}

# BODY lines at 19.095 + 4.895 and 29.865 - 4.895; the drivers' tops 0.16 +
# 0.14 under the lower one; driver 0 ends at the keep-out of 1.03 + 4.5 and
# driver 1 keeps the n-well spacing of 1.27 from it
check "row drivers: places equal the hand calculation" {
    set plan [row_driver_case row_driver]
    set hand {body_y,0 23.99 body_y,1 24.97 y 17.05 x,0 -7.77 x,1 -11.28 via_x -0.4
        vdd_outer_x -2.315 vdd_x -1.045 vss_x -1.765 vbb_bottom 16.73 body_x 1.4 vbb_x 2.0}
    set ok 1
    foreach {key value} $hand {
        if {[row_driver_nm [dict get $plan $key]] != [row_driver_nm $value]} {
            set ok 0
        }
    }
    set ok
}

# the routes need two via pads and the metal2 spacing, 0.46 um, between the lines
check "row drivers: BODY lines 0.46 um apart build" {
    set plan [row_driver_case row_driver {set plan(body_c) 5.155}]
    expr {[row_driver_nm [dict get $plan body_y,1]] - [row_driver_nm [dict get $plan body_y,0]] == 460}
}

check "row drivers: BODY lines 0.45 um apart are refused" {
    row_driver_refused "leave no room between the drivers' routes" row_driver {set plan(body_c) 5.16}
}

# a via pad of 0.32 um with the metal1 spacing on both sides needs 0.6 um
check "row drivers: 0.6 um inside the ring's VDD metal1 holds the BODY via" {
    set plan [row_driver_case row_driver {set ring_offset(vdd_inner) 0.6}]
    expr {[row_driver_nm [dict get $plan via_x]] == -300}
}

check "row drivers: 0.595 um inside the ring's VDD metal1 is refused" {
    row_driver_refused "no room for a via1 between the core box" row_driver {set ring_offset(vdd_inner) 0.595}
}

check "row drivers: a keep-out 0.46 um past the ring holds the VDD via" {
    set plan [row_driver_case row_driver {set ring_offset(keepout) 2.475}]
    expr {[row_driver_nm [dict get $plan x,0]] == -4715}
}

check "row drivers: a keep-out 0.455 um past the ring is refused" {
    row_driver_refused "no room for the VDD via" row_driver {set ring_offset(keepout) 2.47}
}

# inputs the plan cannot use
check "row drivers: a core of 4 rows is refused" {
    row_driver_refused "has 4 rows, not 2" row_driver {} 4
}

check "row drivers: a missing driver cell fails" {
    row_driver_refused "body_driver.mag is missing" row_driver_absent
}

check "row drivers: a driver cell without its width fails" {
    row_driver_refused "carries no width" row_driver_no_width
}

check "row drivers: a BODY pin short of the top edge fails" {
    row_driver_refused "no BODY pin on metal2 at its top edge" row_driver_body_inside
}

# the body driver's floorplan through periphery_plan
proc body_driver_case {{changes {}}} {
    global project_root
    set child [layout_interp [file join $project_root sizing sizing.tcl] $changes periphery.tcl]
    set status [catch {
        $child eval {periphery_plan [body_driver_floorplan]}
        $child eval {array get periphery}
    } result]
    interp delete $child
    if {$status} {
        error $result
    }
    return $result
}

# VSS rail 0.135 to 0.545, clamp 0.27 above it, the SELB band 0.335 over and
# under, pass device and inverter NFET with a diffusion space, the SEL band,
# the inverter PFET, the VDD rail and its n-well with half the n-well spacing,
# at one finger of 0.68 um per device of 1.0, 1.0, 0.42 and 0.84 um
check "body driver: height equals the hand calculation" {
    set plan [body_driver_case {bd_pass_w 1.0 bd_clamp_w 1.0 bd_inv_n_w 0.42 bd_inv_p_w 0.84 bd_l 0.15}]
    set hand [expr {0.135 + 0.41 + 0.27 + 0.68 + 2 * 0.335 + 0.68 + 0.27 + 0.68 + 2 * 0.335 + 0.68
        + 0.27 + 0.41 + 0.18 + 0.635}]
    expr {[row_driver_nm [dict get $plan height]] == [row_driver_nm $hand]
        && [row_driver_nm $hand] == 6640}
}

# the finger capacity of the cell is 2.24 - 0.235 - 0.45
check "body driver: a pass device of 1.555 um is one finger, 1.56 um two" {
    set one [body_driver_case {bd_pass_w 1.555}]
    set two [body_driver_case {bd_pass_w 1.56}]
    expr {[dict get $one MPASS,fingers] eq "1.555" && [dict get $two MPASS,fingers] eq "0.78 0.78"}
}

check "body driver: a clamp of 0.42 um builds, 0.415 um is refused" {
    set plan [body_driver_case {bd_clamp_w 0.42}]
    expr {[dict get $plan MCLAMP,fingers] eq "0.42"
        && [catch {body_driver_case {bd_clamp_w 0.415}} message]
        && [string match "*narrower than the kit's 0.42 um*" $message]}
}

check "body driver: a missing gate length is refused" {
    expr {[catch {body_driver_case {bd_l unset}} message]
        && [string match "*size(bd_l) is missing*" $message]}
}

check "body driver: a garbled width is refused" {
    expr {[catch {body_driver_case {bd_inv_p_w 0.84um}} message]
        && [string match "*size(bd_inv_p_w) is missing or not a positive number*" $message]}
}

check "body driver: every size table of the sweep builds its floorplan" {
    global test_root
    set built 0
    foreach table [glob [file join $test_root cases layout_sizes_*.tcl]] {
        set child [layout_interp $table {} periphery.tcl]
        $child eval {periphery_plan [body_driver_floorplan]}
        incr built
        interp delete $child
    }
    expr {$built == 11}
}
