# bitcell_plan and strap_plan are plain Tcl, so each case runs them in a child
# interpreter of tclsh with its own sizing table, without Magic.
proc layout_case {name} {
    global test_root
    file join $test_root cases layout_sizes_$name.tcl
}

# geometry of the table with changes, as a dict, or the error it raised
proc layout_plan {table {changes {}} {procedure bitcell_plan}} {
    set child [layout_interp $table $changes]
    set status [catch {$child eval $procedure} message]
    if {!$status} {
        set result [$child eval {array get plan}]
        if {$procedure eq "strap_plan"} {
            set result [$child eval {array get strap}]
        }
    }
    interp delete $child
    if {$status} {
        error $message
    }
    return $result
}

proc layout_refused {pattern table changes} {
    expr {[catch {layout_plan $table $changes} message]
        && [string match -nocase *$pattern* $message]}
}

proc layout_nm {value} {
    expr {int(round($value * 1000.0))}
}

proc layout_access_gap {plan} {
    layout_nm [expr {[dict get $plan x6] - [dict get $plan x2] - [dict get $plan ax_w]}]
}

set base [layout_case pu3.1_pd0.5]
set edge [layout_case access_edge]

# access spacing
check "access 0.69 um at pull-up length 0.2 um, exactly at the spacing, builds" {
    set plan [layout_plan $edge]
    expr {[layout_access_gap $plan] == 270}
}

# two access centres 2 (pu_l + 0.28) apart, less one access width
check "access gap at the edge point equals the hand calculation" {
    set plan [layout_plan $edge]
    set hand [expr {2 * (0.2 + 0.28) - 0.69}]
    expr {[layout_access_gap $plan] == [layout_nm $hand]
        && [layout_nm [expr {[dict get $plan x6] - [dict get $plan x2]}]] == 960}
}

check "access 0.695 um at pull-up length 0.2 um is refused" {
    layout_refused "closer than the diffusion spacing" $edge {ax_w 0.695}
}

check "access 0.59 um at pull-up length 0.15 um, exactly at the spacing, builds" {
    set plan [layout_plan $base {ax_w 0.59}]
    expr {[layout_access_gap $plan] == 270}
}

check "access 0.595 um at pull-up length 0.15 um is refused" {
    layout_refused "closer than the diffusion spacing" $base {ax_w 0.595}
}

check "access width a rounding error above 0.69 um builds at the edge point" {
    set plan [layout_plan $edge [list ax_w [expr {0.23 * 3}] pu_l [expr {0.1 + 0.1}]]]
    expr {[layout_access_gap $plan] == 270}
}

check "strap plan builds at the edge point" {
    set strap [layout_plan $edge {} strap_plan]
    expr {[layout_nm [dict get $strap width]] > 0}
}

# gate lengths against the poly width
foreach key {pu_l pd_l ax_l} {
    check "$key 0.15 um, exactly the poly width, builds" {
        set plan [layout_plan $base [list $key 0.15]]
        expr {[layout_nm [dict get $plan $key]] == 150}
    }
    check "$key 0.145 um is refused" {
        layout_refused "shorter than the poly width" $base [list $key 0.145]
    }
}

# A sizing script that computes a length can write 0.6 - 0.45 as 0.14999999999999997,
# which is 0.15 um on the grid.
check "pu_l a rounding error below 0.15 um builds" {
    set plan [layout_plan $base [list pu_l [expr {0.6 - 0.45}]]]
    expr {[layout_nm [dict get $plan pu_l]] == 150}
}

check "pd_w a rounding error below 0.42 um builds" {
    set plan [layout_plan $base [list pd_w [expr {0.7 - 0.28}]]]
    expr {[layout_nm [dict get $plan pd_w]] == 420}
}

# device widths against the kit's least finger
foreach {key least past} {pd_w 0.42 0.415 ax_w 0.42 0.415 pu_w 0.84 0.835} {
    check "$key $least um, exactly the least width, builds" {
        set plan [layout_plan $base [list $key $least]]
        expr {[dict exists $plan width]}
    }
    check "$key $past um is refused" {
        layout_refused "narrower than the kit's 0.42 um" $base [list $key $past]
    }
}

# pitch against the hand calculation; the pull-up governs the width at pd_l 0.5,
# the pull-down at pd_l 0.8
check "bitcell pitch at pu_w 3.1, pd_l 0.5 is 2.240 x 5.385 um" {
    set plan [layout_plan $base]
    expr {[layout_nm [dict get $plan width]] == 2240 && [layout_nm [dict get $plan height]] == 5385}
}

check "bitcell pitch at pu_w 3.1, pd_l 0.8 is 2.680 x 5.385 um" {
    set plan [layout_plan [layout_case pu3.1_pd0.8]]
    expr {[layout_nm [dict get $plan width]] == 2680 && [layout_nm [dict get $plan height]] == 5385}
}

check "bitcell height at pu_w 4.2 grows by half the width step" {
    set plan [layout_plan [layout_case pu4.2_pd0.5]]
    expr {[layout_nm [dict get $plan height]] == 5385 + 550}
}

# missing and garbled sizes
check "a missing size is refused" {
    layout_refused "size(pd_w) is missing" $base {pd_w unset}
}

check "a garbled size is refused" {
    layout_refused "not a positive number" $base {ax_w 0.42um}
}

check "a zero size is refused" {
    layout_refused "not a positive number" $base {pu_l 0}
}

check "a missing sizing table is refused" {
    fails {layout_plan [layout_case nokit]}
}

# write assist, at the bitcell's width and VDDC line unless given
proc layout_assist {table {changes {}} {width ""} {cx ""}} {
    set child [layout_interp $table $changes]
    set status [catch {
        $child eval bitcell_plan
        if {$width eq ""} {
            set width [$child eval {set plan(width)}]
            set cx [$child eval {set plan(cx)}]
        }
        $child eval [list assist_plan $width $cx]
        $child eval {array get assist}
    } message]
    interp delete $child
    if {$status} {
        error $message
    }
    return $message
}

proc layout_assist_refused {pattern table changes {width ""} {cx ""}} {
    expr {[catch {layout_assist $table $changes $width $cx} message]
        && [string match -nocase *$pattern* $message]}
}

proc layout_assist_nm {list} {
    set result {}
    foreach value $list {
        lappend result [layout_nm $value]
    }
    return $result
}

proc layout_assist_sum {list} {
    set sum 0
    foreach value $list {
        incr sum [layout_nm $value]
    }
    return $sum
}

set assist [layout_case assist_hdr22]

# finger capacity of a 2.24 um column, 2.24 - 0.56 - 0.13 - 0.105
check "assist finger capacity at width 2.24 equals the hand calculation" {
    set wa [layout_assist $assist]
    expr {[layout_nm [dict get $wa width]] == 2240
        && [layout_nm [dict get $wa finger_most]] == [layout_nm [expr {2.24 - 0.56 - 0.13 - 0.105}]]}
}

check "assist header of 1.445 um, one finger's capacity, is one finger" {
    set wa [layout_assist $assist {wa_hdr_w 1.445}]
    expr {[layout_assist_nm [dict get $wa hdr,fingers]] eq {1445}}
}

check "assist header of 1.45 um takes two fingers of 0.725 um" {
    set wa [layout_assist $assist {wa_hdr_w 1.45}]
    expr {[layout_assist_nm [dict get $wa hdr,fingers]] eq {725 725}}
}

check "assist clamp of 14.45 um is ten fingers at capacity" {
    set wa [layout_assist $assist {wa_clamp_w 14.45}]
    set fingers [dict get $wa clamp,fingers]
    expr {[llength $fingers] == 10 && [lsort -unique [layout_assist_nm $fingers]] eq {1445}
        && [dict get $wa clamp,jog] eq ""}
}

check "assist clamp of 14.455 um takes eleven fingers" {
    set wa [layout_assist $assist {wa_clamp_w 14.455}]
    expr {[llength [dict get $wa clamp,fingers]] == 11}
}

# 20 um over 14 fingers is 4000 grid steps, 285 each and 10 left over
check "assist clamp of 20 um is ten fingers of 1.43 and four of 1.425 um" {
    set wa [layout_assist $assist]
    set fingers [layout_assist_nm [dict get $wa clamp,fingers]]
    expr {$fingers eq [concat [lrepeat 10 1430] [lrepeat 4 1425]]}
}

check "assist finger widths add up to the device width" {
    set good 1
    foreach total {0.42 0.84 1.0 4.3 14.45 20 22 37.3 40} {
        set wa [layout_assist $assist [list wa_hdr_w $total]]
        set fingers [dict get $wa hdr,fingers]
        set widths [lsort -unique [layout_assist_nm $fingers]]
        if {[layout_assist_sum $fingers] != [layout_nm $total]
                || [lindex $widths end] > 1445 || [lindex $widths 0] < 420
                || [lindex $widths end] - [lindex $widths 0] > 5} {
            set good 0
        }
    }
    set good
}

# the step lies 0.25 past the wider gate and 0.075 under the narrower one
check "assist jog row is 0.045 um taller than the others" {
    set wa [layout_assist $assist]
    set gates [dict get $wa clamp,gates]
    set rows [dict get $wa clamp,rows]
    set jog [dict get $wa clamp,jog]
    expr {[layout_nm [expr {$jog - [lindex $gates 9] - 0.15}]] == 250
        && [layout_nm [expr {[lindex $gates 10] - $jog}]] == 75
        && [layout_nm [expr {[lindex $rows 11] - [lindex $rows 10]}]] == 475
        && [layout_nm [expr {[lindex $rows 10] - [lindex $rows 9]}]] == 430}
}

check "assist rows next to a rail are sources" {
    set wa [layout_assist $assist {wa_hdr_w 4.3}]
    expr {[dict get $wa hdr,kinds] eq {drain source drain source}
        && [lindex [dict get $wa clamp,kinds] 0] eq "source"
        && [dict get $wa pull,kinds] eq {drain source}}
}

# header 16 x 0.43, VDD rail, clamp 14 x 0.43 and the jog, n-well edge,
# pull-down of 6 um, VSS rail, each stack 0.25 um of contact row and ends
check "assist height at header 22, clamp 20, pull-down 0.84/6 equals the hand calculation" {
    set wa [layout_assist $assist]
    set stack 0.25
    set hand [expr {0.18 + $stack + 16 * 0.43 + 0.27 + 0.41 + 0.27
        + $stack + 14 * 0.43 + 0.045 + 0.18 + 0.34
        + $stack + 6 + 0.28 + 0.27 + 0.41 + 0.035}]
    expr {[layout_nm [dict get $wa height]] == [layout_nm $hand]
        && [layout_nm [dict get $wa height]] == 22340}
}

check "assist pull-down of 8 um lengthens the cell by 2 um" {
    set short [layout_assist $assist]
    set long [layout_assist $assist {wa_pull_l 8}]
    expr {[layout_nm [dict get $long height]] - [layout_nm [dict get $short height]] == 2000}
}

# the source bus covers the widest finger of either device
check "assist source bus covers a wide header over a narrow clamp" {
    set wa [layout_assist $assist {wa_hdr_w 14.45 wa_clamp_w 1.0}]
    expr {[layout_nm [dict get $wa bus_right]] == 2005 && [layout_nm [dict get $wa widest]] == 1445}
}

check "assist source bus covers a wide clamp over a narrow header" {
    set wa [layout_assist $assist {wa_hdr_w 1.0 wa_clamp_w 14.45}]
    expr {[layout_nm [dict get $wa bus_right]] == 2005 && [layout_nm [dict get $wa widest]] == 1445}
}

check "assist source bus keeps a contact's width over narrow devices" {
    set wa [layout_assist $assist {wa_hdr_w 0.6 wa_clamp_w 0.5}]
    expr {[layout_nm [dict get $wa bus_right]] == 1120 + 130 + 140 + 230}
}

# WA reaches the highest gate contact, VDDC the lowest drain, in either order
check "assist WA reaches the pull-down contact above the header's" {
    set wa [layout_assist $assist]
    expr {[layout_nm [dict get $wa wa_top]] == [layout_nm [lindex [dict get $wa pull,rows] 0]] + 160}
}

check "assist VDDC starts at the header's lowest drain, odd and even counts" {
    set odd [layout_assist $assist {wa_hdr_w 4.3}]
    set even [layout_assist $assist]
    expr {[layout_nm [dict get $odd vddc_bottom]] == [layout_nm [lindex [dict get $odd hdr,rows] 0]] - 160
        && [layout_nm [dict get $even vddc_bottom]] == [layout_nm [lindex [dict get $even hdr,rows] 1]] - 160}
}

# column width and VDDC line at their limits
check "assist column of 1.215 um holds a finger of 0.42 um" {
    set wa [layout_assist $assist {wa_hdr_w 0.42 wa_clamp_w 0.42 wa_pull_w 0.42} 1.215 0.64]
    expr {[layout_nm [dict get $wa finger_most]] == 420}
}

check "assist column of 1.21 um is refused" {
    layout_assist_refused "no finger of 0.42 um fits" $assist {wa_hdr_w 0.42 wa_clamp_w 0.42 wa_pull_w 0.42} 1.21 0.64
}

check "assist VDDC at x 0.635 is refused" {
    layout_assist_refused "leaves no room for WA" $assist {} 2.24 0.635
}

check "assist VDDC at x 1.71 builds" {
    set wa [layout_assist $assist {} 2.24 1.71]
    expr {[layout_nm [dict get $wa bus_right]] == 2210}
}

check "assist VDDC at x 1.715 is refused" {
    layout_assist_refused "reaches the next column" $assist {} 2.24 1.715
}

# sizes against the kit's least finger and gate
check "assist pull-down of 0.42 um builds" {
    set wa [layout_assist $assist {wa_pull_w 0.42}]
    expr {[layout_assist_nm [dict get $wa pull,fingers]] eq {420}}
}

check "assist pull-down of 0.415 um is refused" {
    layout_assist_refused "narrower than the kit's 0.42 um" $assist {wa_pull_w 0.415}
}

check "assist clamp gate of 0.145 um is refused" {
    layout_assist_refused "shorter than the poly width" $assist {wa_clamp_l 0.145}
}

check "assist header width off the grid is refused" {
    layout_assist_refused "off the 0.005 um grid" $assist {wa_hdr_w 22.002}
}

check "assist header width a rounding error off 22 um builds" {
    set wa [layout_assist $assist [list wa_hdr_w [expr {0.1 * 220}]]]
    expr {[layout_assist_sum [dict get $wa hdr,fingers]] == 22000}
}

# missing and garbled sizes
check "assist missing clamp width is refused" {
    layout_assist_refused "size(wa_clamp_w) is missing" $assist {wa_clamp_w unset}
}

check "assist garbled header width is refused" {
    layout_assist_refused "not a positive number" $assist {wa_hdr_w 22um}
}

check "assist zero pull-down length is refused" {
    layout_assist_refused "not a positive number" $assist {wa_pull_l 0}
}

check "assist plan of a missing sizing table is refused" {
    fails {layout_assist [layout_case nokit]}
}

check "every size table of the sweep builds a plan" {
    set tables [glob -nocomplain [file join $test_root cases layout_sizes_*.tcl]]
    set built 0
    foreach table $tables {
        layout_plan $table
        layout_assist $table
        incr built
    }
    expr {$built == 11}
}
