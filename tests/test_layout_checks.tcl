# exit status and output of a check, run through PYTHON_EXE as make runs it
proc layout_check {script path args} {
    global env project_root
    set python python3
    if {[info exists env(PYTHON_EXE)]} {
        set python $env(PYTHON_EXE)
    }
    set command [list $python [file join $project_root checks $script.py] $path {*}$args]
    set status [catch {exec {*}$command 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "$script did not run: $output"
        }
        set status [lindex $code 2]
    }
    return [list $status $output]
}

proc layout_cases {name} {
    global test_root
    file join $test_root cases $name
}

# worst distance of each p-well, bottom to top, and the summary figure
proc well_distances {output} {
    set distances {}
    foreach line [split $output \n] {
        if {[regexp {^p-well .* worst ([0-9.]+) um} $line -> value]} {
            lappend distances $value
        }
    }
    return $distances
}

proc summary_distance {output} {
    if {![regexp -line {^tap distance (pass|FAIL).*worst ([0-9.]+) um$} $output -> verdict value]} {
        error "no summary line in: $output"
    }
    return $value
}

proc passes {result} {
    expr {[lindex $result 0] == 0 && [string match "*pass*" [lindex [split [string trim [lindex $result 1]] \n] end]]}
}

proc fails_with {result words} {
    expr {[lindex $result 0] == 1 && [string match "*FAIL*" [lindex $result 1]]
        && [string match "*$words*" [lindex $result 1]]}
}

# reach
check "tap distance: a strip reaching exactly 15 um passes" {
    set result [layout_check tap_distance [layout_cases taps_reach_limit.mag]]
    expr {[passes $result] && [well_distances [lindex $result 1]] eq {15.000}}
}

check "tap distance: a strip reaching 15.005 um fails" {
    set result [layout_check tap_distance [layout_cases taps_reach_past.mag]]
    expr {[fails_with $result "worst 15.005 um at (15.33, 0.83)  out of reach"]
        && [summary_distance [lindex $result 1]] == 15.005}
}

# Magic's own LU.2.1 on the same two strips, each with n-diffusion at its far
# end, agrees with the check to the grid step.
proc latchup_errors {name} {
    global env
    set pdk /opt/pdk
    if {[info exists env(PDK_ROOT)]} {
        set pdk $env(PDK_ROOT)
    }
    set script [join [list "load [file rootname [layout_cases $name]]" "drc style drc(full)" \
        "select top cell" "drc check" "drc catchup" {puts "errors: [drc listall why]"}  "quit -noprompt"] \n]
    set output [exec magic -dnull -noconsole -rcfile $pdk/sky130A/libs.tech/magic/sky130A.magicrc << $script 2>@1]
    if {![regexp -line {^errors: (.*)$} $output -> errors]} {
        error "Magic gave no DRC result: $output"
    }
    regexp -all {LU\.2\.1} $errors
}

check "tap distance: Magic's LU.2.1 passes the 15 um strip and flags the 15.005 um one" {
    expr {[latchup_errors taps_reach_limit.mag] == 0 && [latchup_errors taps_reach_past.mag] == 1}
}

# worst of two wells in both orders
check "tap distance: two strips, the longer on top, report 6 and 9 um and worst 9 um" {
    set result [layout_check tap_distance [layout_cases taps_two_strips_longer_top.mag]]
    expr {[passes $result] && [well_distances [lindex $result 1]] eq {6.000 9.000}
        && [summary_distance [lindex $result 1]] == 9.0}
}

check "tap distance: two strips, the longer below, report 9 and 6 um and worst 9 um" {
    set result [layout_check tap_distance [layout_cases taps_two_strips_longer_bottom.mag]]
    expr {[passes $result] && [well_distances [lindex $result 1]] eq {9.000 6.000}
        && [summary_distance [lindex $result 1]] == 9.0}
}

# contacts at 0.325 and 14.325 um of a 20.65 um strip: 7 um midway, 6.325 um at the right end
check "tap distance: each part is measured from its nearest contact" {
    set result [layout_check tap_distance [layout_cases taps_two_contacts.mag]]
    expr {[passes $result] && [well_distances [lindex $result 1]] eq {7.000}}
}

# 7.5 down the left arm, 1.27 across the foot, 8 up the right arm
check "tap distance: reach goes around n-well, 16.77 um where the straight line is under 3 um" {
    set result [layout_check tap_distance [layout_cases taps_around_nwell.mag]]
    fails_with $result "worst 16.770 um at (2.77, 9.00)  out of reach"
}

# taps
check "tap distance: a strip whose tap has no contact fails, its neighbour passes" {
    set result [layout_check tap_distance [layout_cases taps_no_tap.mag]]
    set lines [split [lindex $result 1] \n]
    expr {[fails_with $result "1 of 2 p-wells untapped"]
        && [string match "*y 0.000 to 1.650*worst 6.000 um*pass" [lindex $lines 1]]
        && [string match "*y 3.150 to 4.800  contacts 0  no contacted tap" [lindex $lines 2]]}
}

# The strip of the fixture's tile is 6.25 um long, tapped at one end, and its
# farthest BODY contact is 5.705 um from the strip's other end, so a tap with
# one contact of three left out still meets the kit's distance. The check
# cannot catch that fault, and passes it.
check "tap distance: the tile's strip with one BODY contact of three removed passes at 5.365 um" {
    set result [layout_check tap_distance [layout_cases taps_two_of_three.mag]]
    expr {[passes $result] && [well_distances [lindex $result 1]] eq {5.365}}
}

# inputs
check "tap distance: a missing layout fails" {
    fails_with [layout_check tap_distance [layout_cases taps_absent.mag]] "taps_absent.mag is missing"
}

check "tap distance: a garbled layout fails" {
    fails_with [layout_check tap_distance [layout_cases layout_garbled.mag]] "cannot read"
}

check "tap distance: an empty file fails" {
    fails_with [layout_check tap_distance [layout_cases layout_empty.mag]] "not a Magic layout"
}

check "tap distance: a layout of another kit fails" {
    fails_with [layout_check tap_distance [layout_cases layout_other_tech.mag]] "not a sky130A layout"
}

check "tap distance: a layout whose subcell is missing fails" {
    fails_with [layout_check tap_distance [layout_cases layout_missing_subcell.mag]] "subcells not found: ring_core_absent"
}

check "tap distance: a layout without deep n-well fails" {
    fails_with [layout_check tap_distance [layout_cases taps_no_dnwell.mag]] "has no dnwell"
}

check "tap distance: no layout named fails" {
    fails_with [layout_check tap_distance ""] "is missing"
}

# tile of the fixture, against the hand calculation
# strap_0 sits at x 4.685 and its first BODY contact spans x 0.255 to 0.425 of
# the strap. The strip starts at x 0 and is 1.65 um tall, so its far end is
# 4.685 + 0.34 = 5.025 um from that contact along x.
check "tap distance: the tile's access strips reach the 5.025 um of the hand calculation" {
    set result [layout_check tap_distance [file join $test_root fixtures bitcell_tile bitcell_tile.mag]]
    set hand [expr {4.685 + (0.255 + 0.425) / 2.0}]
    set distances [well_distances [lindex $result 1]]
    expr {[passes $result] && [llength $distances] == 4
        && abs([lindex $distances 1] - $hand) < 0.001 && abs([lindex $distances 2] - $hand) < 0.001}
}

# guard ring
check "guard ring: a closed ring passes" {
    set result [layout_check guard_ring [layout_cases ring_closed.mag]]
    expr {[passes $result] && [regexp -all {pass} [lindex $result 1]] == 5}
}

check "guard ring: the closed ring's strip meets the tap distance" {
    passes [layout_check tap_distance [layout_cases ring_closed.mag]]
}

check "guard ring: an n-tap ring with a gap fails" {
    fails_with [layout_check guard_ring [layout_cases ring_ntap_gap.mag]] "n-tap ring  missing or open"
}

check "guard ring: an n-tap ring whose contacts have a gap fails" {
    fails_with [layout_check guard_ring [layout_cases ring_ntap_contact_gap.mag]] "contacts missing or open"
}

check "guard ring: a substrate ring with a gap fails" {
    fails_with [layout_check guard_ring [layout_cases ring_ptap_gap.mag]] "substrate p-tap ring  missing or open"
}

check "guard ring: an n-well ring with a gap fails" {
    fails_with [layout_check guard_ring [layout_cases ring_nwell_gap.mag]] "n-well ring  not closed"
}

check "guard ring: a missing substrate ring fails" {
    fails_with [layout_check guard_ring [layout_cases ring_no_ptap.mag]] "substrate p-tap ring  missing or open"
}

check "guard ring: a core without any ring fails" {
    fails_with [layout_check guard_ring [layout_cases ring_missing.mag]] "has no dnwell"
}

check "guard ring: a device outside the deep n-well fails" {
    fails_with [layout_check guard_ring [layout_cases ring_device_outside.mag]] "outside the deep n-well at x 7.000 to 8.150"
}

check "guard ring: a missing layout fails" {
    fails_with [layout_check guard_ring [layout_cases ring_absent.mag]] "ring_absent.mag is missing"
}

check "guard ring: a garbled layout fails" {
    fails_with [layout_check guard_ring [layout_cases layout_garbled.mag]] "cannot read"
}

# the n-tap ring spans 0.84 to 1.25 um outward from the 6.25 by 30 um core box
check "guard ring: the tile passes and its n-tap ring spans the core box grown by 1.25 um" {
    set result [layout_check guard_ring [file join $test_root fixtures bitcell_tile bitcell_tile.mag]]
    set hand [format "x %.3f to %.3f  y %.3f to %.3f" -1.25 [expr {6.25 + 1.25}] -1.25 [expr {30 + 1.25}]]
    expr {[passes $result] && [string match "*n-tap ring  $hand  closed*" [lindex $result 1]]}
}
