source [file join [file dirname [file normalize [info script]]] common.tcl]

# A periphery cell is a column of bands from its bottom edge up: tap rails,
# groups of devices that share a gate net, and gate bands. Every device is a
# stack of fingers whose gates run across the cell from a poly spine at the
# left edge, so that a wide device makes the cell taller. Each source and
# drain row reaches its net's metal2 track through li, metal1 and via1, and
# each gate band contacts the spine and carries the gate net in metal1,
# either as a rail across the cell or as a bar to the net's track.

# spacings of the periphery cells, from the kit's rules
array set periphery_rule [list \
    track_space [to_grid [expr {$rule(via1) + $rule(m2_space)}]] \
    tap_height [to_grid [expr {2 * $rule(tap_licon) + $rule(licon)}]] \
    pad_half [to_grid [expr {$rule(via1) / 2.0 + $rule(via1_metal_end)}]] \
    poly_pad_half [to_grid [expr {$rule(licon) / 2.0 + $rule(poly_licon_end)}]] \
    edge_diff [to_grid [expr {$rule(diff_space) / 2.0}]] \
    edge_poly [to_grid [expr {$rule(poly_space) / 2.0}]] \
    edge_nwell [to_grid [expr {$rule(nwell_space) / 2.0}]] \
    pin_height 0.3]

# A gate band's metal1 keeps the metal1 spacing to the pad of the nearest
# row, which reaches past the diffusion, and its poly contact keeps the
# contact spacing to p-diffusion.
set periphery_rule(band_reach) [to_grid [expr {max(2 * $periphery_rule(pad_half) + $rule(m1_space)
    - $rule(diff_licon) - $rule(licon) / 2.0, $rule(pc_pdiff) + $rule(licon) / 2.0)}]]

proc periphery_size {key kind} {
    global size rule
    if {![info exists size($key)] || ![string is double -strict $size($key)]
            || $size($key) <= 0} {
        error "periphery_plan: size($key) is missing or not a positive number"
    }
    set steps [expr {$size($key) / $rule(grid)}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "periphery_plan: size($key) $size($key) is off the [grid_value 1] um grid"
    }
    if {$kind eq "length" && [grid_steps $size($key)] < [grid_steps $rule(poly_width)]} {
        error "periphery_plan: size($key) $size($key) is shorter than the poly width"
    }
    if {$kind eq "width" && [grid_steps $size($key)] < [grid_steps 0.42]} {
        error "periphery_plan: size($key) $size($key) is narrower than the kit's 0.42 um"
    }
    to_grid $size($key)
}

# Equal fingers of a device of width total, none wider than most. The fewest
# fingers whose width lies on the grid are taken.
proc periphery_fingers {name total most} {
    set steps [grid_steps $total]
    set most [grid_steps $most]
    set least [grid_steps 0.42]
    if {$most < $least} {
        error "periphery_plan: no finger of 0.42 um fits the cell, [grid_value $most] um at most"
    }
    for {set count [expr {($steps + $most - 1) / $most}]} {$steps / $count >= $least} {incr count} {
        if {$steps % $count == 0} {
            return [lrepeat $count [grid_value [expr {$steps / $count}]]]
        }
    }
    error "periphery_plan: $name width [grid_value $steps] um splits into no equal fingers of 0.42 um or more"
}

# Geometry of a cell from its floorplan. The plan goes into the global array
# periphery, with the bands in the list periphery(bands).
proc periphery_plan {spec} {
    global rule periphery periphery_rule
    array unset periphery
    foreach key {width tracks bands ports} {
        if {![dict exists $spec $key]} {
            error "periphery_plan: the floorplan has no $key"
        }
    }
    set width [to_grid [dict get $spec width]]
    set periphery(width) $width
    set periphery(ports) [dict get $spec ports]
    set periphery(pins) [expr {[dict exists $spec pins] ? [dict get $spec pins] : {}}]

    # x: spine, diffusion limits, tracks
    set periphery(spine_left) [to_grid [expr {$rule(poly_space) / 2.0}]]
    set periphery(spine_right) [to_grid [expr {$periphery(spine_left) + $rule(licon) + 2 * $rule(poly_licon)}]]
    set periphery(pc_left) [to_grid [expr {$periphery(spine_left) + $rule(poly_licon)}]]
    set periphery(pc_right) [to_grid [expr {$periphery(pc_left) + $rule(licon)}]]
    set periphery(diff_min) [to_grid [expr {$periphery(spine_right) + $rule(poly_diff)}]]
    set periphery(diff_max) [to_grid [expr {$width - $rule(gate_overhang) - $rule(poly_space) / 2.0}]]
    set periphery(finger_most) [grid_value [expr {[grid_steps $periphery(diff_max)] - [grid_steps $periphery(diff_min)]}]]
    set via [expr {$rule(via1) / 2.0}]
    set track_least [to_grid [expr {$via + $rule(m2_space) / 2.0}]]
    set periphery(tracks) {}
    foreach {net x} [dict get $spec tracks] {
        set x [to_grid $x]
        if {[grid_steps $x] < [grid_steps $track_least]
                || [grid_steps $x] > [grid_steps [expr {$width - $track_least}]]} {
            error "periphery_plan: track $net at x = $x is closer to a side edge than half the metal2 spacing"
        }
        lappend periphery(tracks) [list $net $x]
    }

    periphery_read_bands [dict get $spec bands]
    periphery_check_gates
    periphery_place_devices
    periphery_stack_bands
    periphery_nwell_band
    periphery_spines
    periphery_route_tracks
    periphery_check_ports
}

# kinds, nets and devices of the bands of a floorplan
proc periphery_read_bands {bands} {
    global periphery
    set count [llength $bands]
    if {$count == 0} {
        error "periphery_plan: the floorplan has no bands"
    }
    set periphery(bands) {}
    set periphery(devices) {}
    for {set i 0} {$i < $count} {incr i} {
        set band [lindex $bands $i]
        lassign $band kind net
        set periphery($i,kind) $kind
        set periphery($i,net) $net
        switch -- $kind {
            rail {
                set type [lindex $band 2]
                if {$type ni {n p}} {
                    error "periphery_plan: rail $net has tap type '$type', not n or p"
                }
                set periphery($i,type) $type
            }
            group {
                lassign [lrange $band 2 end] type devices
                if {$type ni {n p}} {
                    error "periphery_plan: group $net has device type '$type', not n or p"
                }
                if {[llength $devices] == 0} {
                    error "periphery_plan: group $net has no devices"
                }
                set periphery($i,type) $type
                set periphery($i,devices) {}
                foreach device $devices {
                    if {[llength $device] != 5} {
                        error "periphery_plan: device '$device' is not NAME SOURCE DRAIN WIDTH LENGTH"
                    }
                    lassign $device name source drain width_key length_key
                    if {[lsearch -exact $periphery(devices) $name] >= 0} {
                        error "periphery_plan: device $name comes twice"
                    }
                    set periphery($name,type) $type
                    set periphery($name,gate) $net
                    set periphery($name,source) $source
                    set periphery($name,drain) $drain
                    set periphery($name,length) [periphery_size $length_key length]
                    set total [periphery_size $width_key width]
                    set periphery($name,fingers) [periphery_fingers $name $total $periphery(finger_most)]
                    lappend periphery($i,devices) $name
                    lappend periphery(devices) $name
                }
            }
            gate {
                set metal [lindex $band 2]
                if {$metal ni {rail bar}} {
                    error "periphery_plan: gate band $net is drawn as '$metal', not rail or bar"
                }
                set periphery($i,metal) $metal
            }
            default {
                error "periphery_plan: band kind '$kind' is not rail, group or gate"
            }
        }
        lappend periphery(bands) $i
    }
}

# each group reaches a gate band of its net next to it, and each gate band a group
proc periphery_check_gates {} {
    global periphery
    set count [llength $periphery(bands)]
    for {set i 0} {$i < $count} {incr i} {
        if {$periphery($i,kind) eq "gate" && $i > 0 && $periphery([expr {$i - 1}],kind) eq "gate"} {
            error "periphery_plan: two gate bands follow each other"
        }
        if {$periphery($i,kind) ne "group"} {
            continue
        }
        set periphery($i,below) 0
        set periphery($i,above) 0
        foreach side {below above} j [list [expr {$i - 1}] [expr {$i + 1}]] {
            if {$j >= 0 && $j < $count && $periphery($j,kind) eq "gate"
                    && $periphery($j,net) eq $periphery($i,net)} {
                set periphery($i,$side) 1
            }
        }
        if {!$periphery($i,below) && !$periphery($i,above)} {
            error "periphery_plan: group $periphery($i,net) has no gate band of its net next to it"
        }
    }
    for {set i 0} {$i < $count} {incr i} {
        if {$periphery($i,kind) ne "gate"} {
            continue
        }
        set used 0
        foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
            if {$j >= 0 && $j < $count && $periphery($j,kind) eq "group"
                    && $periphery($j,net) eq $periphery($i,net)} {
                set used 1
            }
        }
        if {!$used} {
            error "periphery_plan: gate band $periphery($i,net) has no group of its net next to it"
        }
    }
}

# device x: centred between the source and drain tracks, inside the limits
proc periphery_place_devices {} {
    global periphery periphery_rule
    foreach name $periphery(devices) {
        foreach end {source drain} {
            set periphery($name,${end}_x) [periphery_track_x $periphery($name,$end) \
                "$end of $name"]
        }
        if {[grid_steps [expr {abs($periphery($name,source_x) - $periphery($name,drain_x))}]]
                < [grid_steps $periphery_rule(track_space)]} {
            error "periphery_plan: source and drain tracks of $name are closer than $periphery_rule(track_space) um"
        }
        set finger [lindex $periphery($name,fingers) 0]
        set centre [expr {($periphery($name,source_x) + $periphery($name,drain_x)) / 2.0}]
        set left [to_grid [expr {$centre - $finger / 2.0}]]
        set left [grid_value [expr {max([grid_steps $periphery(diff_min)],
            min([grid_steps $left], [grid_steps $periphery(diff_max)] - [grid_steps $finger]))}]]
        set periphery($name,left) $left
        set periphery($name,right) [grid_value [expr {[grid_steps $left] + [grid_steps $finger]}]]
    }
}

# y: bands from the bottom edge up, and the cell's height
proc periphery_stack_bands {} {
    global rule periphery periphery_rule
    set count [llength $periphery(bands)]
    set reach $periphery_rule(band_reach)
    set previous ""
    set last_element ""
    for {set i 0} {$i < $count} {incr i} {
        set kind $periphery($i,kind)
        if {$kind eq "gate"} {
            if {$previous eq ""} {
                set centre [expr {$periphery_rule(poly_pad_half) + $periphery_rule(edge_poly)}]
            } else {
                set centre [expr {$periphery($previous,top) + $reach}]
            }
            set periphery($i,centre) [to_grid $centre]
            set periphery($i,bottom) $periphery($i,centre)
            set periphery($i,top) $periphery($i,centre)
            set previous $i
            continue
        }
        set well [periphery_well $i]
        if {$previous eq ""} {
            set bottom [expr {$well eq "nwell" ? $periphery_rule(edge_nwell) + [periphery_nwell_reach $i]
                : $periphery_rule(edge_diff)}]
        } elseif {$periphery($previous,kind) eq "gate"} {
            set bottom [expr {$periphery($previous,centre) + $reach}]
        } else {
            set bottom [expr {$periphery($previous,top) + $rule(diff_space)}]
        }
        if {$last_element ne "" && [periphery_well $last_element] ne $well} {
            set outer [expr {$well eq "nwell" ? $last_element : $i}]
            set inner [expr {$well eq "nwell" ? $i : $last_element}]
            set across [expr {[periphery_substrate_reach $outer] + [periphery_nwell_reach $inner]}]
            set bottom [expr {max($bottom, $periphery($last_element,top) + $across)}]
        }
        set bottom [to_grid $bottom]
        set periphery($i,bottom) $bottom
        if {$kind eq "rail"} {
            set periphery($i,top) [to_grid [expr {$bottom + $periphery_rule(tap_height)}]]
        } else {
            set y $bottom
            foreach name $periphery($i,devices) {
                periphery_stack $name $y
                set y [expr {$periphery($name,top) + $rule(diff_space)}]
            }
            set periphery($i,top) $periphery([lindex $periphery($i,devices) end],top)
        }
        set previous $i
        set last_element $i
    }
    set last [expr {$count - 1}]
    if {$periphery($last,kind) eq "gate"} {
        set height [expr {$periphery($last,centre) + $periphery_rule(poly_pad_half)
            + $periphery_rule(edge_poly)}]
    } elseif {[periphery_well $last] eq "nwell"} {
        set height [expr {$periphery($last,top) + [periphery_nwell_reach $last] + $periphery_rule(edge_nwell)}]
    } else {
        set height [expr {$periphery($last,top) + $periphery_rule(edge_diff)}]
    }
    set periphery(height) [to_grid $height]
}

# the n-well is one band across the cell
proc periphery_nwell_band {} {
    global periphery
    set count [llength $periphery(bands)]
    set inside {}
    for {set i 0} {$i < $count} {incr i} {
        if {$periphery($i,kind) ne "gate" && [periphery_well $i] eq "nwell"} {
            lappend inside $i
        }
    }
    set periphery(nwell) {}
    if {[llength $inside] > 0} {
        set first [lindex $inside 0]
        set last [lindex $inside end]
        for {set i $first} {$i <= $last} {incr i} {
            if {$periphery($i,kind) ne "gate" && [periphery_well $i] ne "nwell"} {
                error "periphery_plan: the n-well would cover [periphery_describe $i]"
            }
        }
        set periphery(nwell) [list \
            [to_grid [expr {$periphery($first,bottom) - [periphery_nwell_reach $first]}]] \
            [to_grid [expr {$periphery($last,top) + [periphery_nwell_reach $last]}]]]
    }
}

# spines run from the first gate to the last, and on to the gate bands
proc periphery_spines {} {
    global periphery periphery_rule
    set count [llength $periphery(bands)]
    for {set i 0} {$i < $count} {incr i} {
        if {$periphery($i,kind) ne "group"} {
            continue
        }
        set first [lindex $periphery($i,devices) 0]
        set last [lindex $periphery($i,devices) end]
        set bottom [lindex $periphery($first,gates) 0]
        set top [expr {[lindex $periphery($last,gates) end] + $periphery($last,length)}]
        set pad $periphery_rule(poly_pad_half)
        if {$periphery($i,below)} {
            set bottom [expr {$periphery([expr {$i - 1}],centre) - $pad}]
        }
        if {$periphery($i,above)} {
            set top [expr {$periphery([expr {$i + 1}],centre) + $pad}]
        }
        set periphery($i,spine) [list [to_grid $bottom] [to_grid $top]]
    }
}

# Metal2 tracks reach the vias of their rows, gate bands and rails and the
# edges named by the pins, and tracks of different nets keep the metal2
# spacing where they run side by side.
proc periphery_route_tracks {} {
    global rule periphery periphery_rule
    set count [llength $periphery(bands)]
    foreach pair $periphery(tracks) {
        set periphery([lindex $pair 0],vias) {}
    }
    foreach name $periphery(devices) {
        foreach y $periphery($name,rows) kind $periphery($name,kinds) {
            lappend periphery($periphery($name,$kind),vias) $y
        }
    }
    for {set i 0} {$i < $count} {incr i} {
        set net $periphery($i,net)
        set tracked [expr {[lsearch -exact -index 0 $periphery(tracks) $net] >= 0}]
        switch -- $periphery($i,kind) {
            rail {
                set periphery($i,centre) [to_grid [expr {($periphery($i,bottom) + $periphery($i,top)) / 2.0}]]
                if {$tracked} {
                    lappend periphery($net,vias) $periphery($i,centre)
                }
            }
            gate {
                if {$periphery($i,metal) eq "bar" && !$tracked} {
                    error "periphery_plan: gate band $net is a bar but $net has no track"
                }
                if {$tracked} {
                    lappend periphery($net,vias) $periphery($i,centre)
                }
            }
        }
    }

    # metal2 tracks span their vias and reach the edges named by the pins
    set end $periphery_rule(pad_half)
    foreach pair $periphery(tracks) {
        set net [lindex $pair 0]
        set edges [expr {[dict exists $periphery(pins) $net] ? [dict get $periphery(pins) $net] : {}}]
        set ys $periphery($net,vias)
        if {[llength $ys] == 0 && [llength $edges] < 2} {
            error "periphery_plan: track $net joins nothing"
        }
        set low [expr {[llength $ys] ? [tcl::mathfunc::min {*}$ys] - $end : $periphery(height)}]
        set high [expr {[llength $ys] ? [tcl::mathfunc::max {*}$ys] + $end : 0}]
        foreach edge $edges {
            switch -- $edge {
                bottom { set low 0 }
                top { set high $periphery(height) }
                default { error "periphery_plan: pin of $net at edge '$edge', not bottom or top" }
            }
        }
        set periphery($net,span) [list [to_grid $low] [to_grid $high]]
    }
    dict for {net edges} $periphery(pins) {
        if {[lsearch -exact -index 0 $periphery(tracks) $net] < 0} {
            error "periphery_plan: pin $net has no track"
        }
    }

    # tracks of different nets keep the metal2 spacing where they run side by side
    set tracks $periphery(tracks)
    for {set a 0} {$a < [llength $tracks]} {incr a} {
        for {set b [expr {$a + 1}]} {$b < [llength $tracks]} {incr b} {
            lassign [lindex $tracks $a] net_a x_a
            lassign [lindex $tracks $b] net_b x_b
            if {[grid_steps [expr {abs($x_a - $x_b)}]] >= [grid_steps $periphery_rule(track_space)]} {
                continue
            }
            lassign $periphery($net_a,span) low_a high_a
            lassign $periphery($net_b,span) low_b high_b
            if {[grid_steps $low_b] < [grid_steps [expr {$high_a + $rule(m2_space)}]]
                    && [grid_steps $low_a] < [grid_steps [expr {$high_b + $rule(m2_space)}]]} {
                error "periphery_plan: tracks $net_a and $net_b run closer than the metal2 spacing"
            }
        }
    }
}

# every port is a rail, a gate rail or a track with a pin
proc periphery_check_ports {} {
    global periphery
    set count [llength $periphery(bands)]
    foreach port $periphery(ports) {
        set found 0
        for {set i 0} {$i < $count} {incr i} {
            if {$periphery($i,net) eq $port && ($periphery($i,kind) eq "rail"
                    || ($periphery($i,kind) eq "gate" && $periphery($i,metal) eq "rail"))} {
                set periphery($port,port) [list rail $i]
                set found 1
                break
            }
        }
        if {!$found && [dict exists $periphery(pins) $port]} {
            set periphery($port,port) [list pin [lindex [dict get $periphery(pins) $port] 0]]
            set found 1
        }
        if {!$found} {
            error "periphery_plan: port $port is neither a rail nor a track with a pin"
        }
    }
}

# x of a track over the gate spine
proc periphery_spine_track {} {
    global rule
    to_grid [expr {$rule(poly_space) / 2.0 + $rule(licon) / 2.0 + $rule(poly_licon)}]
}

proc periphery_track_x {net what} {
    global periphery
    set index [lsearch -exact -index 0 $periphery(tracks) $net]
    if {$index < 0} {
        error "periphery_plan: $what is net $net, which has no track"
    }
    lindex $periphery(tracks) $index 1
}

proc periphery_well {i} {
    global periphery
    expr {$periphery($i,type) eq "p" && $periphery($i,kind) eq "group"
        || $periphery($i,type) eq "n" && $periphery($i,kind) eq "rail" ? "nwell" : "substrate"}
}

# n-well enclosure of a p device or an n-tap
proc periphery_nwell_reach {i} {
    global rule periphery
    expr {$periphery($i,kind) eq "rail" ? $rule(ntap_nwell) : $rule(pdiff_nwell)}
}

# spacing of an n device or a p-tap to the n-well
proc periphery_substrate_reach {i} {
    global rule periphery
    expr {$periphery($i,kind) eq "rail" ? $rule(ptap_nwell) : $rule(ndiff_nwell)}
}

proc periphery_describe {i} {
    global periphery
    expr {$periphery($i,kind) eq "rail" ? "rail $periphery($i,net)" : "group $periphery($i,net)"}
}

# Rows of a stack of fingers whose diffusion starts at bottom. Rows alternate
# between source and drain from a source row at the bottom.
proc periphery_stack {name bottom} {
    global rule periphery
    set fingers $periphery($name,fingers)
    set length $periphery($name,length)
    set step [expr {$length + 2 * $rule(licon_gate) + $rule(licon)}]
    set rows {}
    set kinds {}
    set gates {}
    for {set k 0} {$k <= [llength $fingers]} {incr k} {
        set licon [expr {$bottom + $rule(diff_licon) + $k * $step}]
        lappend rows [to_grid [expr {$licon + $rule(licon) / 2.0}]]
        lappend kinds [expr {$k % 2 ? "drain" : "source"}]
        if {$k < [llength $fingers]} {
            lappend gates [to_grid [expr {$licon + $rule(licon) + $rule(licon_gate)}]]
        }
    }
    set periphery($name,bottom) [to_grid $bottom]
    set periphery($name,top) [to_grid [expr {$bottom + 2 * $rule(diff_licon) + $rule(licon)
        + [llength $fingers] * $step}]]
    set periphery($name,rows) $rows
    set periphery($name,kinds) $kinds
    set periphery($name,gates) $gates
}

# drawing

# The kit's sram macro library, which is on Magic's search path, holds a
# cell named write_driver, and load would read it. The cell is therefore
# created in memory first.
proc periphery_new_cell {name} {
    file delete -force $name.mag
    cellname create $name
    load $name
    snap internal
    select top cell
}

proc periphery_via {x y} {
    global rule
    set via [expr {$rule(via1) / 2.0}]
    paint_centered via1 $x $y $via $via
}

proc periphery_rail {i} {
    global rule periphery
    set width $periphery(width)
    set bottom $periphery($i,bottom)
    set top $periphery($i,top)
    if {$periphery($i,type) eq "p"} {
        set tap psd
        set contact psc
        set inset 0
    } else {
        set tap nsd
        set contact nsc
        set inset $rule(ntap_nwell)
    }

    # The p-tap runs to the side edges so that abutted copies join. The n-tap
    # stops short of them, so that the n-well encloses it in a lone copy.
    paint_rect $tap $inset $bottom [expr {$width - $inset}] $top
    paint_rect li 0 $bottom $width $top
    paint_rect metal1 0 $bottom $width $top
    set x0 [expr {$inset + $rule(tap_licon)}]
    set c0 [expr {$bottom + $rule(tap_licon)}]
    set c1 [expr {$top - $rule(tap_licon)}]
    paint_rect $contact $x0 $c0 [expr {$width - $x0}] $c1
    set x0 [expr {max(0.1, $x0)}]
    paint_rect mcon $x0 $c0 [expr {$width - $x0}] $c1
    set index [lsearch -exact -index 0 $periphery(tracks) $periphery($i,net)]
    if {$index >= 0} {
        periphery_via [lindex $periphery(tracks) $index 1] $periphery($i,centre)
    }
}

proc periphery_gate_band {i} {
    global rule periphery
    set y $periphery($i,centre)
    global periphery_rule
    set hl [expr {$rule(licon) / 2.0}]
    set pad $periphery_rule(poly_pad_half)
    set half $periphery_rule(pad_half)
    paint_rect poly $periphery(spine_left) [expr {$y - $pad}] $periphery(spine_right) [expr {$y + $pad}]
    paint_rect pc $periphery(pc_left) [expr {$y - $hl}] $periphery(pc_right) [expr {$y + $hl}]
    paint_rect li $periphery(pc_left) [expr {$y - $pad}] $periphery(pc_right) [expr {$y + $pad}]
    paint_rect mcon $periphery(pc_left) [expr {$y - $hl}] $periphery(pc_right) [expr {$y + $hl}]
    set net $periphery($i,net)
    set index [lsearch -exact -index 0 $periphery(tracks) $net]
    if {$periphery($i,metal) eq "rail"} {
        paint_rect metal1 0 [expr {$y - $half}] $periphery(width) [expr {$y + $half}]
    } else {
        set x [lindex $periphery(tracks) $index 1]
        set left [expr {min($periphery(pc_left) - $rule(m1_mcon), $x - $rule(via1) / 2.0)}]
        paint_rect metal1 $left [expr {$y - $half}] [expr {$x + $rule(via1) / 2.0}] [expr {$y + $half}]
    }
    if {$index >= 0} {
        periphery_via [lindex $periphery(tracks) $index 1] $y
    }
}

proc periphery_device {name} {
    global rule periphery
    set left $periphery($name,left)
    set right $periphery($name,right)
    set length $periphery($name,length)
    if {$periphery($name,type) eq "n"} {
        set diffusion ndiff
        set contact ndc
    } else {
        set diffusion pdiff
        set contact pdc
    }
    global periphery_rule
    set hl [expr {$rule(licon) / 2.0}]
    set half $periphery_rule(pad_half)
    set via [expr {$rule(via1) / 2.0}]

    paint_rect $diffusion $left $periphery($name,bottom) $right $periphery($name,top)
    foreach gate $periphery($name,gates) {
        paint_rect poly $periphery(spine_left) $gate [expr {$right + $rule(gate_overhang)}] [expr {$gate + $length}]
    }

    # each row in li to a metal1 pad on its track
    set contact_left [expr {$left + $rule(diff_licon_end)}]
    set contact_right [expr {$right - $rule(diff_licon_end)}]
    foreach y $periphery($name,rows) kind $periphery($name,kinds) {
        set x $periphery($name,${kind}_x)
        paint_rect $contact $contact_left [expr {$y - $hl}] $contact_right [expr {$y + $hl}]
        set li_left [expr {min($contact_left - $rule(li_licon_end), $x - $hl)}]
        set li_right [expr {max($contact_right + $rule(li_licon_end), $x + $hl)}]
        paint_rect li $li_left [expr {$y - $hl}] $li_right [expr {$y + $hl}]
        paint_rect metal1 [expr {$x - $via}] [expr {$y - $half}] [expr {$x + $via}] [expr {$y + $half}]
        paint_centered mcon $x $y $hl $hl
        periphery_via $x $y
    }
}

proc periphery_draw {name spec} {
    global rule periphery
    periphery_plan $spec
    set width $periphery(width)
    set height $periphery(height)
    set via [expr {$rule(via1) / 2.0}]

    periphery_new_cell $name

    if {[llength $periphery(nwell)] == 2} {
        paint_rect nwell 0 [lindex $periphery(nwell) 0] $width [lindex $periphery(nwell) 1]
    }
    foreach i $periphery(bands) {
        switch -- $periphery($i,kind) {
            rail { periphery_rail $i }
            gate { periphery_gate_band $i }
            group {
                foreach device $periphery($i,devices) {
                    periphery_device $device
                }
                lassign $periphery($i,spine) bottom top
                paint_rect poly $periphery(spine_left) $bottom $periphery(spine_right) $top
            }
        }
    }
    foreach pair $periphery(tracks) {
        lassign $pair net x
        lassign $periphery($net,span) bottom top
        paint_rect metal2 [expr {$x - $via}] $bottom [expr {$x + $via}] $top
    }

    # pins in the order of the ports
    set half $::periphery_rule(pad_half)
    foreach port $periphery(ports) {
        lassign $periphery($port,port) kind where
        if {$kind eq "rail"} {
            if {$periphery($where,kind) eq "rail"} {
                pin_label $port metal1 0 $periphery($where,bottom) $width $periphery($where,top)
            } else {
                set y $periphery($where,centre)
                pin_label $port metal1 0 [expr {$y - $half}] $width [expr {$y + $half}]
            }
        } else {
            set x [periphery_track_x $port "pin"]
            set pin $::periphery_rule(pin_height)
            if {$where eq "bottom"} {
                pin_label $port metal2 [expr {$x - $via}] 0 [expr {$x + $via}] $pin
            } else {
                pin_label $port metal2 [expr {$x - $via}] [expr {$height - $pin}] [expr {$x + $via}] $height
            }
        }
    }
    property height [format %.3f $height]
    property width [format %.3f $width]

    finish_cell $name
    foreach device $periphery(devices) {
        set fingers $periphery($device,fingers)
        set count [llength $fingers]
        puts [format "%s %s: %d %s of %.3f / %.3f um, x %.3f to %.3f" $name $device $count \
            [expr {$count == 1 ? "finger" : "fingers"}] [lindex $fingers 0] $periphery($device,length) \
            $periphery($device,left) $periphery($device,right)]
    }
    puts [format "%s: width %.3f um, height %.3f um" $name $width $height]
}

# floorplans, on the bitcell's column pitch and bitline tracks

proc predischarge_floorplan {} {
    global plan
    bitcell_plan
    dict create \
        width $plan(width) \
        tracks [list BL $plan(x2) BLB $plan(x6) VSS $plan(cx)] \
        pins {BL {bottom top} BLB {bottom top}} \
        ports {BL BLB RST VSS} \
        bands {
            {rail VSS p}
            {group RST n {
                {MPRE_BL VSS BL pre_w pre_l}
                {MPRE_BLB VSS BLB pre_w pre_l}
                {MEQ BL BLB eq_w eq_l}}}
            {gate RST rail}
        }
}

# The select rails lie between the NFETs and the PFETs. The A0 gates of the
# column 0 PFETs sit at the top and reach the A0 rail through a track over
# the spine.
proc column_mux_floorplan {} {
    global plan
    bitcell_plan
    set pitch $plan(width)
    set spine [periphery_spine_track]
    dict create \
        width [expr {2 * $pitch}] \
        tracks [list A0 $spine BL0 $plan(x2) DL $plan(cx) BLB0 $plan(x6) \
            BL1 [expr {$pitch + $plan(x2)}] DLB [expr {$pitch + $plan(cx)}] BLB1 [expr {$pitch + $plan(x6)}]] \
        pins {BL0 bottom BLB0 bottom BL1 bottom BLB1 bottom DL top DLB top} \
        ports {BL0 BLB0 BL1 BLB1 DL DLB A0 A0B VDD VSS} \
        bands {
            {rail VSS p}
            {group A0 n {
                {MN_BL1 BL1 DL mux_n_w mux_l}
                {MN_BLB1 BLB1 DLB mux_n_w mux_l}}}
            {gate A0 rail}
            {group A0B n {
                {MN_BL0 BL0 DL mux_n_w mux_l}
                {MN_BLB0 BLB0 DLB mux_n_w mux_l}}}
            {gate A0B rail}
            {group A0B p {
                {MP_BL1 BL1 DL mux_p_w mux_l}
                {MP_BLB1 BLB1 DLB mux_p_w mux_l}}}
            {group A0 p {
                {MP_BL0 BL0 DL mux_p_w mux_l}
                {MP_BLB0 BLB0 DLB mux_p_w mux_l}}}
            {gate A0 bar}
            {rail VDD n}
        }
}

# Ten track positions, five in each column: over the spine, the bitcell's
# BL, VDDC and BLB lines, and beside the column edge. Nets whose rows lie in
# separate bands share a position.
proc write_driver_floorplan {} {
    global plan
    bitcell_plan
    set pitch $plan(width)
    set spine [periphery_spine_track]
    set slots [list $spine $plan(x2) $plan(cx) $plan(x6) [expr {$pitch - $spine}]]
    foreach x $slots {
        lappend slots [expr {$pitch + $x}]
    }
    set net_slots {RST 0 m_l 1 n_l 1 DL 2 DB 3 VSS 4 VDDW 4 VDD 5 m_r 6 n_r 6 DLB 7 WEB 8 WE 9}
    set tracks {}
    foreach {net slot} $net_slots {
        lappend tracks $net [lindex $slots $slot]
    }
    dict create \
        width [expr {2 * $pitch}] \
        tracks $tracks \
        pins {DL bottom DLB bottom} \
        ports {D WE RST DL DLB VDD VSS} \
        bands {
            {rail VSS p}
            {group RST n {
                {MRST_DL VSS DL wd_rst_w wd_l}
                {MRST_DLB VSS DLB wd_rst_w wd_l}}}
            {gate RST rail}
            {group WE n {
                {MEN_DL VSS m_l wd_n_w wd_l}
                {MEN_DLB VSS m_r wd_n_w wd_l}
                {MINV_WEN VSS WEB wd_inv_n_w wd_l}}}
            {gate WE rail}
            {group DB n {
                {MPULL_DL m_l DL wd_n_w wd_l}}}
            {gate DB bar}
            {group D n {
                {MPULL_DLB m_r DLB wd_n_w wd_l}
                {MINV_DN VSS DB wd_inv_n_w wd_l}}}
            {gate D rail}
            {group D p {
                {MPUSH_DLB n_r DLB wd_p_w wd_l}
                {MINV_DP VDD DB wd_inv_p_w wd_l}}}
            {group DB p {
                {MPUSH_DL n_l DL wd_p_w wd_l}}}
            {gate DB bar}
            {group WEB p {
                {MEN_P_DL VDDW n_l wd_p_w wd_l}
                {MEN_P_DLB VDDW n_r wd_p_w wd_l}}}
            {gate WEB bar}
            {group WE p {
                {MINV_WEP VDD WEB wd_inv_p_w wd_l}}}
            {gate WE bar}
            {group RST p {
                {MHDR VDD VDDW wd_p_w wd_l}}}
            {gate RST bar}
            {rail VDD n}
        }
}

# The body driver stands beside a row, left of its guard ring. VBB leaves at
# the bottom edge and BODY at the top, and VDD shares the VBB track position
# above the pass device.
proc body_driver_floorplan {} {
    set spine [periphery_spine_track]
    dict create \
        width 2.24 \
        tracks [list SELB $spine VSS 0.8 BODY 1.4 VBB 2.0 VDD 2.0] \
        pins {BODY top VBB bottom} \
        ports {SEL BODY VBB VDD VSS} \
        bands {
            {rail VSS p}
            {group SELB n {
                {MCLAMP VSS BODY bd_clamp_w bd_l}}}
            {gate SELB bar}
            {group SEL n {
                {MPASS VBB BODY bd_pass_w bd_l}
                {MINV_N VSS SELB bd_inv_n_w bd_l}}}
            {gate SEL rail}
            {group SEL p {
                {MINV_P VDD SELB bd_inv_p_w bd_l}}}
            {rail VDD n}
        }
}
