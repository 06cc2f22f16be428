# periphery_plan is plain Tcl, so each case runs it in a child interpreter
# with a sizing table and changes to it or to the floorplan, without Magic.
proc periphery_case_plan {cell {changes {}} {edit {}}} {
    global project_root
    set child [layout_interp [file join $project_root sizing sizing.tcl] $changes periphery.tcl]
    set status [catch {
        set spec [$child eval ${cell}_floorplan]
        if {$edit ne ""} {
            set spec [apply $edit $spec]
        }
        $child eval [list periphery_plan $spec]
        $child eval {array get periphery}
    } message]
    interp delete $child
    if {$status} {
        error $message
    }
    return $message
}

proc periphery_refused {pattern cell {changes {}} {edit {}}} {
    expr {[catch {periphery_case_plan $cell $changes $edit} message]
        && [string match -nocase *$pattern* $message]}
}

proc periphery_nm {value} {
    expr {int(round($value * 1000.0))}
}

# move one track of a floorplan
proc periphery_move {net x} {
    list spec [format {
        set tracks [dict get $spec tracks]
        set index [lsearch -exact $tracks %s]
        dict set spec tracks [lreplace $tracks [expr {$index + 1}] [expr {$index + 1}] %s]
    } $net $x]
}

# VSS rail 0.135 to 0.545, three devices of 0.25 + 0.43 with two diffusion
# spaces, the RST band 0.335 above them and its poly pad 0.27 under the edge
check "predischarge height equals the hand calculation" {
    set plan [periphery_case_plan predischarge]
    set hand [expr {0.135 + 0.41 + 0.27 + 3 * (0.25 + 0.43) + 2 * 0.27 + 0.335 + 0.165 + 0.105}]
    expr {[periphery_nm [dict get $plan height]] == [periphery_nm $hand]
        && [periphery_nm [dict get $plan height]] == 4000
        && [periphery_nm [dict get $plan width]] == 2240}
}

check "predischarge tracks BL and BLB sit under the bitcell's bitlines" {
    set plan [periphery_case_plan predischarge]
    expr {[lmap value [dict get $plan BL,span] {periphery_nm $value}] eq "0 4000"
        && [lsearch -exact [dict get $plan tracks] {BL 0.69}] >= 0
        && [lsearch -exact [dict get $plan tracks] {BLB 1.55}] >= 0}
}

# 2.24 - 0.235 - 0.45
check "a predischarge device of 1.555 um, the finger capacity, is one finger" {
    set plan [periphery_case_plan predischarge {pre_w 1.555}]
    expr {[dict get $plan MPRE_BL,fingers] eq "1.555"}
}

check "a predischarge device of 1.56 um takes two fingers of 0.78 um" {
    set plan [periphery_case_plan predischarge {pre_w 1.56}]
    expr {[dict get $plan MPRE_BL,fingers] eq "0.78 0.78"}
}

check "a width of 3.115 um, 623 grid steps, takes seven equal fingers" {
    set plan [periphery_case_plan predischarge {eq_w 3.115}]
    expr {[llength [dict get $plan MEQ,fingers]] == 7 && [lindex [dict get $plan MEQ,fingers] 0] == 0.445}
}

check "a width of 1.565 um, a prime number of steps, is refused" {
    periphery_refused "splits into no equal fingers" predischarge {pre_w 1.565}
}

check "a width of 0.42 um builds" {
    set plan [periphery_case_plan column_mux {mux_n_w 0.42}]
    expr {[dict get $plan MN_BL0,fingers] eq "0.42"}
}

check "a width of 0.415 um is refused" {
    periphery_refused "narrower than the kit's 0.42 um" column_mux {mux_n_w 0.415}
}

check "a gate length of 0.15 um builds" {
    set plan [periphery_case_plan write_driver {wd_l 0.15}]
    expr {[dict get $plan MHDR,length] == 0.15}
}

check "a gate length of 0.145 um is refused" {
    periphery_refused "shorter than the poly width" write_driver {wd_l 0.145}
}

check "a gate length off the grid is refused" {
    periphery_refused "off the 0.005 um grid" predischarge {eq_l 0.152}
}

check "a length a rounding error off the grid builds" {
    set plan [periphery_case_plan predischarge [list eq_l [expr {0.6 - 0.45}]]]
    expr {[periphery_nm [dict get $plan MEQ,length]] == 150}
}

check "a missing size is refused" {
    periphery_refused "size(wd_rst_w) is missing" write_driver {wd_rst_w unset}
}

check "a garbled size is refused" {
    periphery_refused "not a positive number" column_mux {mux_p_w 2um}
}

check "a zero size is refused" {
    periphery_refused "not a positive number" predischarge {pre_l 0}
}

# tracks against the metal2 spacing, 0.26 wide and 0.14 apart
check "source and drain tracks 0.40 um apart build" {
    set plan [periphery_case_plan column_mux {} [periphery_move DL 1.09]]
    expr {[periphery_nm [dict get $plan MN_BL0,drain_x]] == 1090}
}

check "source and drain tracks 0.395 um apart are refused" {
    periphery_refused "source and drain tracks of MN_BL0" column_mux {} [periphery_move DL 1.085]
}

check "tracks of two nets 0.395 um apart where both run are refused" {
    periphery_refused "tracks WEB and WE run closer" write_driver {} [periphery_move WE 4.185]
}

check "tracks of two nets at one x in separate bands build" {
    set plan [periphery_case_plan write_driver]
    lassign [dict get $plan VSS,span] vss_low vss_high
    lassign [dict get $plan VDDW,span] vddw_low vddw_high
    expr {[periphery_nm $vddw_low] - [periphery_nm $vss_high] >= 140}
}

check "a track 0.2 um from the side edge builds" {
    set plan [periphery_case_plan column_mux {} [periphery_move A0 0.2]]
    expr {[lsearch -exact [dict get $plan tracks] {A0 0.2}] >= 0}
}

check "a track 0.195 um from the side edge is refused" {
    periphery_refused "closer to a side edge" column_mux {} [periphery_move A0 0.195]
}

# wells and edges
check "column mux n-well keeps 0.635 um from the top edge" {
    set plan [periphery_case_plan column_mux]
    lassign [dict get $plan nwell] bottom top
    expr {[periphery_nm [dict get $plan height]] - [periphery_nm $top] == 635}
}

check "write driver n-well lies 0.34 um past the last NFET" {
    set plan [periphery_case_plan write_driver]
    lassign [dict get $plan nwell] bottom top
    set ndiff [dict get $plan MINV_DN,top]
    expr {[periphery_nm $bottom] - [periphery_nm $ndiff] >= 340}
}

# floorplans that the plan cannot draw
check "a group with no gate band of its net is refused" {
    periphery_refused "has no gate band of its net" predischarge {} {spec {
        dict set spec bands [lrange [dict get $spec bands] 0 1]
    }}
}

check "a gate bar of a net without a track is refused" {
    periphery_refused "has no track" column_mux {} {spec {
        set tracks [dict get $spec tracks]
        dict set spec tracks [lrange $tracks 2 end]
    }}
}

check "a port that is neither a rail nor a pin is refused" {
    periphery_refused "port Q is neither" predischarge {} {spec {
        dict lappend spec ports Q
    }}
}

check "an n-well over an NFET group is refused" {
    periphery_refused "the n-well would cover group" column_mux {} {spec {
        set bands [dict get $spec bands]
        dict set spec bands [linsert $bands 8 {group A0 n {{MEXTRA BL0 DL mux_n_w mux_l}}}]
    }}
}

check "every size table of the sweep builds all three floorplans" {
    global test_root
    set built 0
    foreach table [glob [file join $test_root cases layout_sizes_*.tcl]] {
        set child [layout_interp $table {} periphery.tcl]
        foreach cell {predischarge column_mux write_driver} {
            $child eval [list periphery_plan [$child eval ${cell}_floorplan]]
            incr built
        }
        interp delete $child
    }
    expr {$built == 33}
}

# Transients of the schematics at tt, from the decks under tests/cases as
# run in $PDK_ROOT/sky130A/libs.tech/combined. Each level is compared with
# the level that a closed switch or a released line takes by hand.
proc periphery_tran_read {path} {
    if {![file isfile $path]} {
        error "no ngspice output $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[regexp -line -nocase {^.*error.*$} $text line]} {
        error "ngspice reported: $line"
    }
    set values [dict create]
    foreach line [split $text \n] {
        if {![regexp {^([a-z_0-9]+)\s+=\s+(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "measurement $name is not a number: $value"
        }
        dict set values $name $value
    }
    if {[dict size $values] == 0} {
        error "no measurements in $path"
    }
    return $values
}

proc periphery_level {values name hand tolerance} {
    if {![dict exists $values $name]} {
        error "no measurement $name"
    }
    expr {abs([dict get $values $name] - $hand) <= $tolerance}
}

proc periphery_fixture {cell} {
    global test_root
    periphery_tran_read [file join $test_root fixtures ${cell}_tran_tt.out]
}

check "predischarge pulls both bit lines from 1.8 V to within 1 mV of ground" {
    set values [periphery_fixture predischarge]
    expr {[periphery_level $values bl_before 1.8 0.001] && [periphery_level $values blb_before 1.8 0.001]
        && [periphery_level $values bl_after 0 0.001] && [periphery_level $values blb_after 0 0.001]}
}

check "column mux passes 0 V and 1.8 V both ways within 1 mV" {
    set values [periphery_fixture column_mux]
    set good 1
    foreach {name hand} {read_low 0 read_high 1.8 read_low_after 0 read_column1 1.8 readb_high 1.8
            readb_low 0 write_low 0 write_high 1.8 writeb_high 1.8 write_column1 1.8} {
        set good [expr {$good && [periphery_level $values $name $hand 0.001]}]
    }
    expr {$good && [periphery_level $values write_unselected 0 0.001]}
}

# A 1 x 0.15 um NFET at 1.3 V overdrive holds 8.4 fF/um2 x 0.15 um2 x 1.3 V,
# 1.64 fC, half of which goes to the bit line of 50 fF when it turns off. The
# estimate leaves out the gate overlaps, which A0 and A0B move in opposite
# directions.
check "deselected bit line takes the hand estimate of the NFET's charge within a factor of 2" {
    set values [periphery_fixture column_mux]
    set hand [expr {-8.4e-15 * 0.15 * 1.3 / 2 / 50e-15}]
    set held [dict get $values write_column0_held]
    expr {$held < $hand / 2 && $held > 2 * $hand && [periphery_level $values write_column0_held $hand 0.01]}
}

check "write driver drives, resets and releases its data lines" {
    set values [periphery_fixture write_driver]
    set good 1
    foreach {name hand} {reset_dl 0 reset_dlb 0 one_dl 1.8 one_dlb 0 zero_dl 0 zero_dlb 1.8
            both_dl 0 both_dlb 0} {
        set good [expr {$good && [periphery_level $values $name $hand 0.001]}]
    }
    expr {$good && [periphery_level $values released_dl 0.9 0.005]
        && [periphery_level $values released_dlb 0.9 0.005]}
}

check "a level just past its tolerance fails, in both directions" {
    set values {level 1.7989}
    expr {![periphery_level $values level 1.8 0.001] && [periphery_level $values level 1.8 0.0012]
        && ![periphery_level {level 1.8011} level 1.8 0.001]}
}

check "a missing measurement fails" {
    fails {periphery_level [periphery_fixture predischarge] bl_middle 0 0.001}
}

check "a garbled measurement fails" {
    fails {periphery_tran_read [file join $test_root cases periphery_tran_garbled.out]}
}

check "an ngspice error fails" {
    fails {periphery_tran_read [file join $test_root cases periphery_tran_error.out]}
}

check "a missing ngspice output fails" {
    fails {periphery_tran_read [file join $test_root cases periphery_tran_missing.out]}
}
