source [file join [file dirname [file normalize [info script]]] periphery.tcl]

# The sense amplifier is drawn as rows of fingers with vertical gates, so
# that matched devices can share one diffusion in a common-centroid order
# with dummies at its ends. A row is one or more islands of diffusion; an
# island alternates source or drain regions and gates. Above each row runs
# a channel of metal1 lanes that its regions reach in li, and below it a
# channel of lanes that its gates reach from poly contacts. Lanes join the
# metal2 track of their net through a via1, and tracks run up the cell.

array set sense_rule [list \
    lane_height [to_grid $rule(via1)] \
    lane_pitch [to_grid [expr {$rule(via1) + $rule(m1_space)}]] \
    lane_end [to_grid [expr {$rule(via1) / 2.0 + $rule(via1_metal_end)}]] \
    track_space [to_grid [expr {$rule(via1) + $rule(m2_space)}]] \
    region_end [to_grid [expr {$rule(diff_licon_end) + $rule(licon) + $rule(licon_gate)}]] \
    region [to_grid [expr {2 * $rule(licon_gate) + $rule(licon)}]] \
    pad_width [to_grid [expr {$rule(licon) + 2 * $rule(poly_licon)}]] \
    pad_half [to_grid [expr {$rule(licon) / 2.0 + $rule(poly_licon_end)}]] \
    pad_below 0.4 \
    first_lane 0.25 \
    rail_height [to_grid [expr {2 * $rule(tap_licon) + $rule(licon)}]] \
    edge_diff [to_grid [expr {$rule(diff_space) / 2.0}]] \
    edge_nwell [to_grid [expr {$rule(nwell_space) / 2.0}]]]

# Gates of different nets keep their poly contacts the poly spacing apart.
set sense_rule(gate_pitch) [to_grid [expr {$sense_rule(pad_width) + $rule(poly_space)}]]

proc sense_size {key kind} {
    global size rule
    if {![info exists size($key)] || ![string is double -strict $size($key)]
            || $size($key) <= 0} {
        error "sense_plan: size($key) is missing or not a positive number"
    }
    sense_check_size $key $size($key) $kind
}

proc sense_check_size {what value kind} {
    global rule
    set steps [expr {$value / $rule(grid)}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "sense_plan: $what $value is off the [grid_value 1] um grid"
    }
    if {$kind eq "length" && [grid_steps $value] < [grid_steps $rule(poly_width)]} {
        error "sense_plan: $what $value is shorter than the poly width"
    }
    if {$kind eq "width" && [grid_steps $value] < [grid_steps 0.42]} {
        error "sense_plan: $what $value is narrower than the kit's 0.42 um"
    }
    to_grid $value
}

# a finger width of a device of width total drawn as count fingers
proc sense_finger {key count} {
    global size
    set total [sense_size $key width]
    set finger [expr {$total / $count}]
    sense_check_size "size($key) over $count fingers" $finger width
}

# Geometry of the cell from its floorplan, into the global array sense
proc sense_plan {spec} {
    global rule sense sense_rule
    array unset sense
    foreach key {width tracks rows ports} {
        if {![dict exists $spec $key]} {
            error "sense_plan: the floorplan has no $key"
        }
    }
    set sense(width) [to_grid [dict get $spec width]]
    set sense(ports) [dict get $spec ports]
    set sense(edges) [expr {[dict exists $spec edges] ? [dict get $spec edges] : {}}]
    set sense(tracks) {}
    set least [to_grid [expr {$rule(via1) / 2.0 + $rule(m2_space) / 2.0}]]
    foreach {net x} [dict get $spec tracks] {
        set x [to_grid $x]
        if {[grid_steps $x] < [grid_steps $least]
                || [grid_steps $x] > [grid_steps [expr {$sense(width) - $least}]]} {
            error "sense_plan: track $net at x = $x is closer to a side edge than half the metal2 spacing"
        }
        if {[lsearch -exact -index 0 $sense(tracks) $net] >= 0} {
            error "sense_plan: net $net has two tracks"
        }
        lappend sense(tracks) [list $net $x]
    }

    sense_read_rows [dict get $spec rows]
    sense_place_rows
    sense_channels
    sense_wells
    sense_route_tracks
    sense_check_ports
}

# rows, islands, regions and gates, with their x
proc sense_read_rows {rows} {
    global rule sense sense_rule
    if {[llength $rows] == 0} {
        error "sense_plan: the floorplan has no rows"
    }
    set sense(rows) {}
    set sense(devices) {}
    set r 0
    foreach row $rows {
        lassign $row type islands
        if {$type ni {n p}} {
            error "sense_plan: row $r has device type '$type', not n or p"
        }
        if {[llength $islands] == 0} {
            error "sense_plan: row $r has no islands"
        }
        set sense($r,type) $type
        set sense($r,islands) {}
        set x 0
        set i 0
        foreach island $islands {
            lassign $island finger items
            set finger [sense_check_size "finger width of row $r" $finger width]
            if {[llength $items] < 3 || [llength $items] % 2 == 0} {
                error "sense_plan: island $i of row $r does not alternate regions and gates"
            }
            set key $r,$i
            set sense($key,finger) $finger
            set sense($key,regions) {}
            set sense($key,gates) {}
            if {$i > 0} {
                set x [expr {$x + $rule(diff_space)}]
            }
            set sense($key,left) [to_grid $x]
            set previous ""
            set count [llength $items]
            for {set k 0} {$k < $count} {incr k} {
                set item [lindex $items $k]
                if {$k % 2 == 0} {
                    if {[llength $item] != 1} {
                        error "sense_plan: region '$item' of row $r is not one net"
                    }
                    if {$k == 0} {
                        set span $sense_rule(region_end)
                        set centre [expr {$x + $rule(diff_licon_end) + $rule(licon) / 2.0}]
                    } elseif {$k == $count - 1} {
                        set span $sense_rule(region_end)
                        set centre [expr {$x + $rule(licon_gate) + $rule(licon) / 2.0}]
                    } else {
                        set span $sense_rule(region)
                        set next [lindex $items [expr {$k + 1}]]
                        if {[lindex $previous 1] ne [lindex $next 1]} {
                            set reach [expr {$sense_rule(gate_pitch) - ([lindex $previous 2] + [lindex $next 2]) / 2.0}]
                            set span [up_to_grid [expr {max($span, $reach)}]]
                        }
                        set centre [expr {$x + $span / 2.0}]
                    }
                    lappend sense($key,regions) [list $item [to_grid $centre]]
                    set x [expr {$x + $span}]
                } else {
                    if {[llength $item] != 3} {
                        error "sense_plan: gate '$item' of row $r is not DEVICE NET LENGTH"
                    }
                    lassign $item device net length
                    set length [sense_check_size "length of $device" $length length]
                    set gate_left [to_grid $x]
                    set x [expr {$x + $length}]
                    lappend sense($key,gates) [list $device $net $length [to_grid [expr {$gate_left + $length / 2.0}]]]
                    set previous [list $device $net $length]
                    if {[info exists sense($device,type)] && $sense($device,type) ne $type} {
                        error "sense_plan: device $device is drawn both as n and as p"
                    }
                    if {[info exists sense($device,length)] && [grid_steps $sense($device,length)] != [grid_steps $length]} {
                        error "sense_plan: fingers of $device have unequal lengths"
                    }
                    set sense($device,type) $type
                    set sense($device,length) $length
                    lappend sense($device,fingers) $finger
                    if {[lsearch -exact $sense(devices) $device] < 0} {
                        lappend sense(devices) $device
                    }
                }
            }
            set sense($key,right) [to_grid $x]
            lappend sense($r,islands) $i
            incr i
        }
        set sense($r,length) [to_grid $x]
        lappend sense(rows) $r
        incr r
    }
}

# rows centred across the cell
proc sense_place_rows {} {
    global sense sense_rule
    foreach r $sense(rows) {
        set length $sense($r,length)
        if {[grid_steps [expr {$length + 2 * $sense_rule(edge_diff)}]] > [grid_steps $sense(width)]} {
            error "sense_plan: row $r is [format %.3f $length] um long, wider than the cell"
        }
        set shift [to_grid [expr {($sense(width) - $length) / 2.0}]]
        set sense($r,shift) $shift
        set top 0
        foreach i $sense($r,islands) {
            set key $r,$i
            foreach edge {left right} {
                set sense($key,$edge) [to_grid [expr {$sense($key,$edge) + $shift}]]
            }
            set sense($key,regions) [lmap region $sense($key,regions) {
                list [lindex $region 0] [to_grid [expr {[lindex $region 1] + $shift}]]
            }]
            set sense($key,gates) [lmap gate $sense($key,gates) {
                lreplace $gate 3 3 [to_grid [expr {[lindex $gate 3] + $shift}]]
            }]
            set top [expr {max($top, $sense($key,finger))}]
        }
        set sense($r,finger) $top
    }
}

# Lanes of one channel: each net spans its contacts and its track, and
# lanes that do not overlap share a slot. Returns the slot count.
proc sense_lanes {channel connections} {
    global rule sense sense_rule
    set spans {}
    foreach net [lsort -unique [lmap connection $connections {lindex $connection 0}]] {
        set xs [lmap connection $connections {
            if {[lindex $connection 0] ne $net} continue
            lindex $connection 1
        }]
        set index [lsearch -exact -index 0 $sense(tracks) $net]
        if {$index >= 0} {
            lappend xs [lindex $sense(tracks) $index 1]
            lappend sense($net,vias) $channel
        }
        set left [to_grid [expr {[tcl::mathfunc::min {*}$xs] - $sense_rule(lane_end)}]]
        set right [to_grid [expr {[tcl::mathfunc::max {*}$xs] + $sense_rule(lane_end)}]]
        lappend spans [list $net $left $right $xs]
    }
    set slots {}
    set sense($channel,lanes) {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net left right xs
        set slot 0
        foreach end $slots {
            if {[grid_steps [expr {$end + $rule(m1_space)}]] <= [grid_steps $left]} {
                break
            }
            incr slot
        }
        if {$slot == [llength $slots]} {
            lappend slots $right
        } else {
            lset slots $slot $right
        }
        lappend sense($channel,lanes) [list $net $slot $left $right $xs]
    }
    llength $slots
}

# y: rails, rows and the channels between them
proc sense_channels {} {
    global rule sense sense_rule
    set pitch $sense_rule(lane_pitch)
    set sense(vss_rail) [list $sense_rule(edge_diff) [to_grid [expr {$sense_rule(edge_diff) + $sense_rule(rail_height)}]]]
    set y [lindex $sense(vss_rail) 1]
    set sense(well_rail) {}
    set previous ""
    foreach r $sense(rows) {
        # an n-tap rail where the n-well begins, within the latch-up distance of the p rows
        if {$previous ne "" && $sense($previous,type) eq "n" && $sense($r,type) eq "p"} {
            set bottom [to_grid [expr {max($y + $rule(m1_space),
                $sense($previous,top) + $rule(ndiff_nwell) + $rule(ntap_nwell))}]]
            set sense(well_rail) [list $bottom [to_grid [expr {$bottom + $sense_rule(rail_height)}]]]
            set y [lindex $sense(well_rail) 1]
        }
        set previous $r

        # gate lanes and poly contacts below the row
        set connections {}
        foreach i $sense($r,islands) {
            foreach gate $sense($r,$i,gates) {
                lappend connections [list [lindex $gate 1] [lindex $gate 3]]
            }
        }
        set count [sense_lanes gates,$r $connections]
        set first [expr {$y + $rule(m1_space) + $sense_rule(lane_height) / 2.0}]
        set sense(gates,$r,first) [to_grid $first]
        set pad [expr {$first + ($count - 1) * $pitch + $sense_rule(pad_below)}]
        set sense($r,pad) [to_grid $pad]
        set sense($r,bottom) [to_grid [expr {$pad + $sense_rule(pad_below)}]]
        set sense($r,top) [to_grid [expr {$sense($r,bottom) + $sense($r,finger)}]]

        # region lanes above the row
        set connections {}
        foreach i $sense($r,islands) {
            foreach region $sense($r,$i,regions) {
                lappend connections $region
            }
        }
        set count [sense_lanes regions,$r $connections]
        set first [to_grid [expr {$sense($r,top) + $sense_rule(first_lane)}]]
        set sense(regions,$r,first) $first
        set y [to_grid [expr {$first + ($count - 1) * $pitch + $sense_rule(lane_height) / 2.0}]]
    }
    set bottom [to_grid [expr {$y + $rule(m1_space)}]]
    set sense(vdd_rail) [list $bottom [to_grid [expr {$bottom + $sense_rule(rail_height)}]]]

    # lane centres
    foreach r $sense(rows) {
        foreach side {gates regions} {
            set sense($side,$r,lanes) [lmap lane $sense($side,$r,lanes) {
                lassign $lane net slot left right xs
                list $net [to_grid [expr {$sense($side,$r,first) + $slot * $pitch}]] $left $right $xs
            }]
        }
    }
}

# One n-well over the p rows and the VDD rail; the p rows come last.
proc sense_wells {} {
    global rule sense sense_rule
    set p_rows {}
    set n_rows {}
    foreach r $sense(rows) {
        lappend $sense($r,type)_rows $r
    }
    if {[llength $p_rows] == 0} {
        error "sense_plan: no p row, so the VDD rail has no n-well"
    }
    set first [lindex $p_rows 0]
    foreach r $n_rows {
        if {$r > $first} {
            error "sense_plan: n row $r lies above p row $first, inside the n-well"
        }
    }
    if {[llength $sense(well_rail)] == 2} {
        set bottom [to_grid [expr {[lindex $sense(well_rail) 0] - $rule(ntap_nwell)}]]
    } else {
        set bottom [to_grid [expr {$sense($first,bottom) - $rule(pdiff_nwell)}]]
    }
    set top [to_grid [expr {[lindex $sense(vdd_rail) 1] + $rule(ntap_nwell)}]]
    if {[llength $n_rows] > 0} {
        set last [lindex $n_rows end]
        if {[grid_steps [expr {$bottom - $sense($last,top)}]] < [grid_steps $rule(ndiff_nwell)]} {
            error "sense_plan: the n-well comes closer than $rule(ndiff_nwell) um to row $last"
        }
    } elseif {[grid_steps [expr {$bottom - [lindex $sense(vss_rail) 1]}]] < [grid_steps $rule(ptap_nwell)]} {
        error "sense_plan: the n-well comes closer than $rule(ptap_nwell) um to the VSS rail"
    }
    set sense(nwell) [list $bottom $top]
    set sense(height) [to_grid [expr {$top + $sense_rule(edge_nwell)}]]
}

# tracks span their vias and the edges named for them
proc sense_route_tracks {} {
    global rule sense sense_rule
    set rails [list VSS [sense_rail_centre vss_rail] VDD [sense_rail_centre vdd_rail]]
    if {[llength $sense(well_rail)] == 2} {
        dict lappend rails VDD [sense_rail_centre well_rail]
    }
    foreach pair $sense(tracks) {
        set net [lindex $pair 0]
        set ys {}
        if {[info exists sense($net,vias)]} {
            foreach channel $sense($net,vias) {
                lappend ys [sense_lane_y $channel $net]
            }
        }
        if {[dict exists $rails $net]} {
            lappend ys {*}[dict get $rails $net]
        }
        set edges [expr {[dict exists $sense(edges) $net] ? [dict get $sense(edges) $net] : {}}]
        if {[llength $ys] == 0} {
            error "sense_plan: track $net joins nothing"
        }
        set low [expr {[tcl::mathfunc::min {*}$ys] - $sense_rule(lane_end)}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + $sense_rule(lane_end)}]
        foreach edge $edges {
            switch -- $edge {
                bottom { set low 0 }
                top { set high $sense(height) }
                default { error "sense_plan: track $net reaches edge '$edge', not bottom or top" }
            }
        }
        set sense($net,span) [list [to_grid $low] [to_grid $high]]
        set sense($net,ys) $ys
    }
    dict for {net edges} $sense(edges) {
        if {[lsearch -exact -index 0 $sense(tracks) $net] < 0} {
            error "sense_plan: net $net reaches an edge but has no track"
        }
    }

    # every lane net with vias in two channels needs a track
    foreach r $sense(rows) {
        foreach side {gates regions} {
            foreach lane $sense($side,$r,lanes) {
                set net [lindex $lane 0]
                if {[lsearch -exact -index 0 $sense(tracks) $net] < 0} {
                    lappend local($net) $side,$r
                }
            }
        }
    }
    foreach net [array names local] {
        if {[llength $local($net)] > 1} {
            error "sense_plan: net $net runs in [llength $local($net)] channels but has no track"
        }
    }

    set tracks $sense(tracks)
    for {set a 0} {$a < [llength $tracks]} {incr a} {
        for {set b [expr {$a + 1}]} {$b < [llength $tracks]} {incr b} {
            lassign [lindex $tracks $a] net_a x_a
            lassign [lindex $tracks $b] net_b x_b
            if {[grid_steps [expr {abs($x_a - $x_b)}]] >= [grid_steps $sense_rule(track_space)]} {
                continue
            }
            lassign $sense($net_a,span) low_a high_a
            lassign $sense($net_b,span) low_b high_b
            if {[grid_steps $low_b] < [grid_steps [expr {$high_a + $rule(m2_space)}]]
                    && [grid_steps $low_a] < [grid_steps [expr {$high_b + $rule(m2_space)}]]} {
                error "sense_plan: tracks $net_a and $net_b run closer than the metal2 spacing"
            }
        }
    }
}

proc sense_rail_centre {rail} {
    global sense
    lassign $sense($rail) bottom top
    to_grid [expr {($bottom + $top) / 2.0}]
}

# VSS and VDD are the rails, every other port a track at an edge
proc sense_check_ports {} {
    global sense
    foreach port $sense(ports) {
        if {$port in {VSS VDD}} {
            continue
        }
        if {![dict exists $sense(edges) $port]} {
            error "sense_plan: port $port has no track at an edge"
        }
    }
}

# drawing

proc sense_rail {rail net} {
    global rule sense
    lassign $sense($rail) bottom top
    set width $sense(width)
    if {$net eq "VSS"} {
        set tap psd
        set contact psc
        set inset 0
    } else {
        set tap nsd
        set contact nsc
        set inset $rule(ntap_nwell)
    }
    paint_rect $tap $inset $bottom [expr {$width - $inset}] $top
    paint_rect li 0 $bottom $width $top
    paint_rect metal1 0 $bottom $width $top
    set x0 [expr {$inset + $rule(tap_licon)}]
    set c0 [expr {$bottom + $rule(tap_licon)}]
    set c1 [expr {$top - $rule(tap_licon)}]
    paint_rect $contact $x0 $c0 [expr {$width - $x0}] $c1
    set x0 [expr {max(0.1, $x0)}]
    paint_rect mcon $x0 $c0 [expr {$width - $x0}] $c1
}

proc sense_via {x y} {
    global rule
    set via [expr {$rule(via1) / 2.0}]
    paint_centered via1 $x $y $via $via
}

proc sense_draw_lanes {r} {
    global rule sense sense_rule
    set half [expr {$sense_rule(lane_height) / 2.0}]
    set hl [expr {$rule(mcon) / 2.0}]
    foreach side {gates regions} {
        foreach lane $sense($side,$r,lanes) {
            lassign $lane net y left right xs
            paint_rect metal1 $left [expr {$y - $half}] $right [expr {$y + $half}]
            set index [lsearch -exact -index 0 $sense(tracks) $net]
            if {$index >= 0} {
                sense_via [lindex $sense(tracks) $index 1] $y
            }
        }
    }
}

# the lane centre of a net in a channel
proc sense_lane_y {channel net} {
    global sense
    foreach lane $sense($channel,lanes) {
        if {[lindex $lane 0] eq $net} {
            return [lindex $lane 1]
        }
    }
    error "sense_plan: $channel has no lane $net"
}

proc sense_draw_row {r} {
    global rule sense sense_rule
    set hl [expr {$rule(licon) / 2.0}]
    set bottom $sense($r,bottom)
    set pad $sense($r,pad)
    set pad_half $sense_rule(pad_half)
    if {$sense($r,type) eq "n"} {
        set diffusion ndiff
        set contact ndc
    } else {
        set diffusion pdiff
        set contact pdc
    }
    foreach i $sense($r,islands) {
        set key $r,$i
        set top [expr {$bottom + $sense($key,finger)}]
        paint_rect $diffusion $sense($key,left) $bottom $sense($key,right) $top

        # regions in li up to their lanes
        foreach region $sense($key,regions) {
            lassign $region net x
            set lane [sense_lane_y regions,$r $net]
            paint_rect $contact [expr {$x - $hl}] [expr {$bottom + $rule(diff_licon_end)}] \
                [expr {$x + $hl}] [expr {$top - $rule(diff_licon_end)}]
            paint_rect li [expr {$x - $hl}] [expr {$bottom + $rule(diff_licon_end) - $rule(li_licon_end)}] \
                [expr {$x + $hl}] [expr {$lane + $hl}]
            paint_centered mcon $x $lane $hl $hl
        }

        # gates down to poly contacts, and in li to their lanes
        set previous ""
        foreach gate $sense($key,gates) {
            lassign $gate device net length x
            set half [expr {$length / 2.0}]
            paint_rect poly [expr {$x - $half}] [expr {$pad - $pad_half}] [expr {$x + $half}] \
                [expr {$top + $rule(gate_overhang)}]
            set pad_x [expr {max($half, $sense_rule(pad_width) / 2.0)}]
            paint_rect poly [expr {$x - $pad_x}] [expr {$pad - $pad_half}] [expr {$x + $pad_x}] [expr {$pad + $pad_half}]
            paint_centered pc $x $pad $hl $hl
            set lane [sense_lane_y gates,$r $net]
            paint_rect li [expr {$x - $hl}] [expr {$lane - $hl}] [expr {$x + $hl}] [expr {$pad + $pad_half}]
            paint_centered mcon $x $lane $hl $hl
            if {$previous ne "" && [lindex $previous 0] eq $net} {
                paint_rect poly [lindex $previous 1] [expr {$pad - $pad_half}] $x [expr {$pad + $pad_half}]
            }
            set previous [list $net $x]
        }
    }
}

proc sense_draw {name spec} {
    global rule sense
    sense_plan $spec
    set width $sense(width)
    set height $sense(height)
    set via [expr {$rule(via1) / 2.0}]

    # the kit's sram library holds a cell sense_amp too, as for write_driver
    periphery_new_cell $name
    paint_rect nwell 0 [lindex $sense(nwell) 0] $width [lindex $sense(nwell) 1]
    sense_rail vss_rail VSS
    sense_rail vdd_rail VDD
    if {[llength $sense(well_rail)] == 2} {
        sense_rail well_rail VDD
    }
    foreach r $sense(rows) {
        sense_draw_row $r
        sense_draw_lanes $r
    }
    foreach pair $sense(tracks) {
        lassign $pair net x
        lassign $sense($net,span) low high
        paint_rect metal2 [expr {$x - $via}] $low [expr {$x + $via}] $high
        foreach rail {vss_rail vdd_rail well_rail} rail_net {VSS VDD VDD} {
            if {$net eq $rail_net && [llength $sense($rail)] == 2} {
                sense_via $x [sense_rail_centre $rail]
            }
        }
    }

    # pins in the order of the ports
    set pin 0.3
    foreach port $sense(ports) {
        if {$port in {VSS VDD}} {
            lassign $sense([string tolower $port]_rail) bottom top
            pin_label $port metal1 0 $bottom $width $top
            continue
        }
        set x [lindex $sense(tracks) [lsearch -exact -index 0 $sense(tracks) $port] 1]
        if {"bottom" in [dict get $sense(edges) $port]} {
            pin_label $port metal2 [expr {$x - $via}] 0 [expr {$x + $via}] $pin
        } else {
            pin_label $port metal2 [expr {$x - $via}] [expr {$height - $pin}] [expr {$x + $via}] $height
        }
    }
    property height [format %.3f $height]
    finish_cell $name

    foreach device $sense(devices) {
        set count [llength $sense($device,fingers)]
        puts [format "%s %s: %d %s of %.3f / %.3f um" $name $device $count \
            [expr {$count == 1 ? "finger" : "fingers"}] [lindex $sense($device,fingers) 0] $sense($device,length)]
    }
    foreach r $sense(rows) {
        puts [format "%s row %d: y %.3f to %.3f, x %.3f to %.3f" $name $r $sense($r,bottom) $sense($r,top) \
            $sense($r,shift) [expr {$sense($r,shift) + $sense($r,length)}]]
    }
    puts [format "%s: width %.3f um, height %.3f um" $name $width $height]
}

# Floorplan of the sense amplifier over the column mux and write driver of
# column16. DL and DLB sit on the tracks of those cells, and VDD and VSS on
# the strap column's supply lines. Matched rows are drawn in pairs, the
# second the mirror image of the first, so that each pair is a cross-quad.
# No dummy has both sides on one net, which Magic's extraction reports.
proc sense_amp_floorplan {} {
    global plan strap
    strap_plan
    set pitch $plan(width)
    set width [expr {2 * $pitch + $strap(width)}]

    set in_l [sense_size sa_in_l length]
    set l [sense_size sa_l length]
    set in [sense_finger sa_in_w 4]
    set latch_n [sense_finger sa_latch_n_w 4]
    set latch_p [sense_finger sa_latch_p_w 4]
    set tail [sense_finger sa_tail_w 2]
    set rst [sense_finger sa_rst_w 1]
    set out_n [sense_finger sa_out_n_w 1]
    set out_p [sense_finger sa_out_p_w 1]

    set input [list VDD [list MDUM_IN VDD $in_l] tail [list MIN_L DL $in_l] mid_l [list MIN_L DL $in_l] tail \
        [list MIN_R DLB $in_l] mid_r [list MIN_R DLB $in_l] tail [list MDUM_IN VDD $in_l] VDD]
    set latch_n_left [list VSS [list MDUM_LATN_L VSS $l] latch_l [list MLATN_L latch_r $l] VSS \
        [list MLATN_L latch_r $l] latch_l [list MDUM_LATN_L VSS $l] VSS]
    set latch_n_right [list VSS [list MDUM_LATN_R VSS $l] latch_r [list MLATN_R latch_l $l] VSS \
        [list MLATN_R latch_l $l] latch_r [list MDUM_LATN_R VSS $l] VSS]
    set latch_p_left [list VDD [list MDUM_LATP_L VDD $l] mid_l [list MLATP_L latch_r $l] latch_l \
        [list MLATP_L latch_r $l] mid_l [list MDUM_LATP_L VDD $l] VDD]
    set latch_p_right [list VDD [list MDUM_LATP_R VDD $l] mid_r [list MLATP_R latch_l $l] latch_r \
        [list MLATP_R latch_l $l] mid_r [list MDUM_LATP_R VDD $l] VDD]

    dict create \
        width $width \
        tracks [list tail 0.32 SO 0.72 DL 1.12 mid_l 1.52 latch_l 2.00 latch_r 2.48 mid_r 2.96 DLB 3.36 \
            SOB 3.76 SAEB 4.16 SAE 4.56 VDD [expr {2 * $pitch + $strap(vdd_x)}] \
            VSS [expr {2 * $pitch + $strap(vss_x)}]] \
        edges {DL bottom DLB bottom VDD bottom VSS bottom SAE top SO top SOB top} \
        ports {DL DLB SAE SO SOB VDD VSS} \
        rows [list \
            [list n [list \
                [list $rst [list mid_l [list MRST_MID_L SAEB $l] VSS [list MRST_L SAEB $l] latch_l]] \
                [list $out_n [list SO [list MSO_N latch_l $l] VSS [list MSOB_N latch_r $l] SOB]] \
                [list $rst [list latch_r [list MRST_R SAEB $l] VSS [list MRST_MID_R SAEB $l] mid_r]] \
                [list $out_n [list SAEB [list MSAEB_N SAE $l] VSS]]]] \
            [list n [list [list $latch_n $latch_n_left] [list $latch_n $latch_n_right]]] \
            [list n [list [list $latch_n $latch_n_right] [list $latch_n $latch_n_left]]] \
            [list p [list [list $latch_p $latch_p_left] [list $latch_p $latch_p_right]]] \
            [list p [list [list $latch_p $latch_p_right] [list $latch_p $latch_p_left]]] \
            [list p [list [list $in $input]]] \
            [list p [list [list $in [lreverse $input]]]] \
            [list p [list \
                [list $out_p [list SO [list MSO_P latch_l $l] VDD [list MSOB_P latch_r $l] SOB]] \
                [list $tail [list tail [list MTAIL SAEB $l] VDD [list MTAIL SAEB $l] tail]] \
                [list $out_p [list SAEB [list MSAEB_P SAE $l] VDD]]]]]
}
