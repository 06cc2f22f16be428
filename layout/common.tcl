# SIZING_TABLE names another table, for the size sweeps and the fault copies
if {[info exists env(SIZING_TABLE)]} {
    source $env(SIZING_TABLE)
} else {
    source [file join [file dirname [file normalize [info script]]] .. sizing sizing.tcl]
}

proc um {value} {
    format %.3fum $value
}

proc paint_rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc erase_rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    erase $layer
}

proc pin_label {name layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
    label $name c $layer
    port make
}

# Loading a name would reopen the .mag of an earlier run and paint over it,
# so the old file goes first.
proc new_cell {name} {
    file delete -force $name.mag
    load $name
    snap internal
    select top cell
}

proc finish_cell {name} {
    select top cell
    save $name
}

# A Tcl error leaves Magic running with status 0, so leave with status 1.
proc generate {script} {
    if {[catch {uplevel #0 $script} message]} {
        puts stderr "[file tail [info script]]: $message"
        exit 1
    }
    quit -noprompt
}

# sky130 rules that the cell generators build on, in um
array set rule {
    grid            0.005
    diff_space      0.27
    diff_end        0.25
    ndiff_nwell     0.34
    pdiff_nwell     0.18
    ntap_nwell      0.18
    ptap_nwell      0.13
    nwell_width     0.84
    nwell_space     1.27
    well_gap        0.02
    poly_width      0.15
    poly_space      0.21
    poly_diff       0.075
    poly_tap        0.055
    gate_overhang   0.13
    licon           0.17
    licon_space     0.17
    licon_gate      0.055
    diff_licon      0.04
    diff_licon_end  0.06
    tap_licon       0.12
    poly_licon      0.05
    poly_licon_end  0.08
    pc_diff         0.19
    pc_pdiff        0.235
    li_width        0.17
    li_space        0.17
    li_licon_end    0.08
    li_area         0.0561
    mcon            0.17
    mcon_space      0.19
    m1_mcon         0.03
    m1_mcon_end     0.06
    m1_width        0.14
    m1_space        0.14
    m1_area         0.083
    via1            0.26
    via1_metal_end  0.03
    m2_width        0.14
    m2_space        0.14
}

# Rule checks compare whole grid steps, because a difference of grid values
# such as 0.96 - 0.69 falls a hair short of 0.27 in floating point.
proc grid_steps {value} {
    global rule
    expr {round($value / $rule(grid))}
}

# whole nanometres over 1000 give the double nearest the grid value
proc grid_value {steps} {
    global rule
    expr {$steps * round($rule(grid) * 1000.0) / 1000.0}
}

proc to_grid {value} {
    grid_value [grid_steps $value]
}

proc up_to_grid {value} {
    global rule
    grid_value [expr {int(ceil($value / $rule(grid) - 1e-6))}]
}

proc paint_centered {layer x y half_width half_height} {
    paint_rect $layer [expr {$x - $half_width}] [expr {$y - $half_height}] \
        [expr {$x + $half_width}] [expr {$y + $half_height}]
}

# place a subcell with its origin at (x, y); flip "v" mirrors it top to bottom
proc place_cell {name instance x y {flip ""}} {
    box 0 0 0 0
    if {$flip eq ""} {
        getcell $name child 0 0 parent [um $x] [um $y]
    } else {
        getcell $name child 0 0 parent [um $x] [um $y] $flip
    }
    identify $instance
}

# Geometry of the bitcell row, shared by the bitcell, the strap and the tile.
# The cell origin is the centre line of the pull-down p-well that two mirrored
# rows share; y grows towards the n-well separator at the top edge.
proc bitcell_plan {} {
    global size rule plan
    array unset plan
    foreach key {pu_w pu_l pd_w pd_l ax_w ax_l} {
        if {![info exists size($key)] || ![string is double -strict $size($key)]
                || $size($key) <= 0} {
            error "bitcell_plan: size($key) is missing or not a positive number"
        }
    }
    set poly [grid_steps $rule(poly_width)]
    if {[grid_steps $size(pu_l)] < $poly || [grid_steps $size(pd_l)] < $poly
            || [grid_steps $size(ax_l)] < $poly} {
        error "bitcell_plan: a gate is shorter than the poly width"
    }
    set least [grid_steps 0.42]
    if {[grid_steps $size(pd_w)] < $least || [grid_steps $size(ax_w)] < $least
            || [grid_steps $size(pu_w)] < 2 * $least} {
        error "bitcell_plan: a device is narrower than the kit's 0.42 um per finger"
    }

    set hl [expr {$rule(licon) / 2.0}]
    set end [expr {$rule(licon_gate) + $rule(licon) + $rule(diff_licon)}]
    set end_y [expr {$rule(licon_gate) + $rule(licon) + $rule(diff_licon_end)}]
    set inner [expr {2 * $rule(licon_gate) + $rule(licon)}]
    set plan(end) $end
    set plan(inner) $inner

    # the pull-up is drawn as two fingers around each storage node
    set pu_l [to_grid $size(pu_l)]
    set pd_l [to_grid $size(pd_l)]
    set ax_l [to_grid $size(ax_l)]
    set pd_w [to_grid $size(pd_w)]
    set ax_w [to_grid $size(ax_w)]
    set finger [to_grid [expr {$size(pu_w) / 2.0}]]
    foreach key {pu_l pd_l ax_l pd_w ax_w finger} { set plan($key) [set $key] }

    # x, relative to the cell centre: VDDC g QB Q g QB VDDC g Q QB g Q VDDC
    set g3r [expr {-$inner / 2.0}]
    set g3l [expr {$g3r - $pu_l}]
    set x2 [expr {$g3l - $inner / 2.0}]
    set g1r [expr {$x2 - $inner / 2.0}]
    set g1l [expr {$g1r - $pu_l}]
    set x0 [expr {$g1l - $rule(licon_gate) - $hl}]
    set pu_half [expr {$end - $g1l}]

    # pull-down gates sit under the outer fingers, or grow inwards when long
    if {$g1l + $pd_l <= $g3r} {
        set pdl $g1l
    } else {
        set pdl [expr {$g3r - $pd_l}]
    }
    set pdr [expr {$pdl + $pd_l}]
    set q_pd [expr {$pdl - $rule(licon_gate) - $hl}]
    set pd_half [expr {$end - $pdl}]

    # word-line contact beside the right access device
    set pc_left [expr {-$x2 + $ax_w / 2.0 + $rule(pc_diff)}]
    set pc_right [expr {$pc_left + $rule(licon)}]

    set edge [expr {$rule(diff_space) / 2.0}]
    set width [expr {2 * (max($pu_half, $pd_half) + $edge)}]
    set width [expr {max($width, $pc_right + $rule(li_space) + $hl + $rule(li_licon_end) - $x2)}]
    set width [expr {max($width, $pc_right + $rule(pc_diff) + $ax_w / 2.0 - $x2)}]
    set width [expr {2 * [up_to_grid [expr {$width / 2.0}]]}]
    set cx [expr {$width / 2.0}]
    set plan(width) $width
    set plan(cx) $cx

    foreach {key value} [list x0 $x0 x2 $x2 g1l $g1l g1r $g1r g3l $g3l g3r $g3r \
            pdl $pdl pdr $pdr q_pd $q_pd pc_left $pc_left pc_right $pc_right] {
        set plan($key) [to_grid [expr {$cx + $value}]]
    }
    # mirror images on the QB side
    foreach {key mirror} {x8 x0 x6 x2 g7r g1l g7l g1r g5r g3l g5l g3r
            qgr pdl qgl pdr qb_pd q_pd} {
        set plan($key) [to_grid [expr {2 * $cx - $plan($mirror)}]]
    }
    set plan(pu_left) [to_grid [expr {$cx - $pu_half}]]
    set plan(pu_right) [to_grid [expr {$cx + $pu_half}]]
    set plan(pd_left) [to_grid [expr {$cx - $pd_half}]]
    set plan(pd_right) [to_grid [expr {$cx + $pd_half}]]

    # y, from the shared pull-down p-well upwards
    set pad [expr {$rule(licon) + 2 * $rule(poly_licon)}]
    set clear [expr {$rule(gate_overhang) + $rule(poly_space)}]
    set y [expr {$rule(gate_overhang) + $rule(poly_space) / 2.0}]
    set plan(pd_bot) $y
    set plan(pd_top) [expr {$y + $pd_w}]
    set plan(pad_b_bot) [expr {$plan(pd_top) + $clear}]
    set plan(pad_b_top) [expr {$plan(pad_b_bot) + $pad}]
    set plan(pu_bot) [expr {$plan(pad_b_top) + $clear}]
    set plan(pu_top) [expr {$plan(pu_bot) + $finger}]
    set plan(pad_t_bot) [expr {$plan(pu_top) + $clear}]
    set plan(pad_t_top) [expr {$plan(pad_t_bot) + $pad}]
    set plan(ax_bot) [expr {$plan(pad_t_top) - $rule(poly_licon) + $rule(pc_diff)}]
    set plan(drain_c) [expr {$plan(ax_bot) + $rule(diff_licon_end) + $hl}]
    set plan(gate_bot) [expr {$plan(ax_bot) + $end_y}]
    set plan(gate_top) [expr {$plan(gate_bot) + $ax_l}]
    set plan(source_c) [expr {$plan(gate_top) + $rule(licon_gate) + $hl}]
    set plan(ax_top) [expr {$plan(gate_top) + $end_y}]
    set plan(nwell_bot) [expr {$plan(pd_top) + $rule(ndiff_nwell)}]
    set plan(nwell_top) [expr {$plan(ax_bot) - $rule(ndiff_nwell)}]
    set plan(strip_top) [expr {$plan(ax_top) + $rule(ndiff_nwell)}]
    set plan(height) [expr {$plan(strip_top) + $rule(nwell_width) / 2.0}]
    set plan(pd_c) [expr {($plan(pd_bot) + $plan(pd_top)) / 2.0}]
    set plan(pu_c) [expr {($plan(pu_bot) + $plan(pu_top)) / 2.0}]
    set plan(pad_b_c) [expr {($plan(pad_b_bot) + $plan(pad_b_top)) / 2.0}]
    set plan(pad_t_c) [expr {($plan(pad_t_bot) + $plan(pad_t_top)) / 2.0}]
    set plan(gate_c) [expr {($plan(gate_bot) + $plan(gate_top)) / 2.0}]

    # metal1 tracks along the row
    set plan(wl_bot) [expr {$plan(drain_c) - $hl - $rule(m1_mcon)}]
    set plan(wl_top) [expr {$plan(drain_c) + $hl + $rule(m1_mcon)}]
    set plan(bl_pad) [expr {$rule(via1) / 2.0 + $rule(via1_metal_end)}]
    set plan(body_bot) [expr {$plan(source_c) + $plan(bl_pad) + $rule(m1_space)}]
    set plan(body_top) [expr {$plan(body_bot) + $rule(mcon) + 2 * $rule(m1_mcon)}]
    set plan(body_c) [expr {($plan(body_bot) + $plan(body_top)) / 2.0}]
    set plan(vss_half) [expr {$hl + $rule(m1_mcon)}]
    set plan(node_pad) 0.145
    set plan(node_c) [expr {$plan(wl_bot) - $rule(m1_space) - $plan(node_pad)}]

    foreach key [array names plan] {
        if {[string is double -strict $plan($key)]} {
            set plan($key) [to_grid $plan($key)]
        }
    }

    # rule checks of the row geometry
    if {[grid_steps [expr {$plan(x6) - $plan(x2) - $ax_w}]] < [grid_steps $rule(diff_space)]} {
        error "bitcell_plan: access devices of $ax_w um closer than the diffusion spacing"
    }
    if {[grid_steps [expr {$plan(strip_top) - $plan(nwell_top)}]] < [grid_steps $rule(nwell_space)]} {
        error "bitcell_plan: access strip narrower than the n-well spacing"
    }
    if {2 * [grid_steps $plan(nwell_bot)] < [grid_steps $rule(nwell_space)]} {
        error "bitcell_plan: pull-down p-well narrower than the n-well spacing"
    }
    if {[grid_steps [expr {$plan(node_c) - $plan(node_pad) - $rule(m1_space)}]]
            < [grid_steps [expr {$plan(pu_c) + $rule(via1) / 2.0}]]} {
        error "bitcell_plan: no room for the storage-node pads above the supply bar"
    }
    if {[grid_steps [expr {$plan(body_top) + $rule(m1_space)}]]
            > [grid_steps [expr {$plan(height) - $plan(bl_pad)}]]} {
        error "bitcell_plan: body strap reaches the separator tap"
    }
}

# Geometry of the strap column, which sits to the right of a bitcell
proc strap_plan {} {
    global plan rule strap
    bitcell_plan
    array unset strap
    set edge [expr {$rule(diff_space) / 2.0}]

    # the word-line contact of the bitcell on the left keeps the p-tap spacing
    set pc_reach [expr {$plan(pc_right) + $rule(pc_pdiff) - $plan(width)}]
    set left [expr {max($edge, $pc_reach)}]
    set tap_width [expr {2 * $rule(tap_licon) + 3 * $rule(licon) + 2 * $rule(licon_space)}]
    set width [expr {2 * [up_to_grid [expr {($left + $tap_width + $edge) / 2.0}]]}]
    set strap(width) $width
    set strap(tap_left) [to_grid $left]
    set strap(tap_right) [to_grid [expr {$width - $edge}]]
    set via [expr {$rule(via1) / 2.0}]
    set strap(vdd_x) [to_grid [expr {$width / 2.0 - $via - $rule(m2_space) / 2.0}]]
    set strap(vss_x) [to_grid [expr {$width / 2.0 + $via + $rule(m2_space) / 2.0}]]
}

# Widths of the fingers of a device of total width total, no finger wider
# than most. The fewest fingers are taken, and where the total does not split
# evenly on the grid, the first fingers are one grid step wider than the rest.
proc assist_fingers {name total most} {
    global rule
    set steps [expr {$total / $rule(grid)}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "assist_plan: $name width $total is off the [grid_value 1] um grid"
    }
    set steps [expr {int(round($steps))}]
    set least [grid_steps 0.42]
    if {$steps < $least} {
        error "assist_plan: $name width $total is narrower than the kit's 0.42 um per finger"
    }
    set most [grid_steps $most]
    if {$most < $least} {
        error "assist_plan: no finger of 0.42 um fits the column, [grid_value $most] um at most"
    }
    set count [expr {($steps + $most - 1) / $most}]
    set base [expr {$steps / $count}]
    set wider [expr {$steps % $count}]
    set widths {}
    for {set k 0} {$k < $count} {incr k} {
        lappend widths [grid_value [expr {$k < $wider ? $base + 1 : $base}]]
    }
    return $widths
}

# Rows of a stack of fingers whose diffusion starts at bottom. Contact rows
# alternate between source and drain, and the end named source_end is a
# source, since a supply rail lies beyond it.
#
# Where wider fingers meet narrower ones, the diffusion steps in at jog. The
# step has to lie the diffusion extension past the wider gate below it and
# the poly to diffusion spacing under the narrower gate above it, so that
# contact row is drawn taller than the others.
proc assist_stack {device bottom source_end} {
    global rule assist
    set fingers $assist($device,fingers)
    set count [llength $fingers]
    set wider [llength [lsearch -all -exact $fingers [lindex $fingers 0]]]
    set length $assist($device,length)
    set step [expr {$length + 2 * $rule(licon_gate) + $rule(licon)}]
    set extra [grid_value [expr {max(0, [grid_steps [expr {$rule(diff_end) + $rule(poly_diff)}]]
        - [grid_steps [expr {2 * $rule(licon_gate) + $rule(licon)}]])}]]
    set assist($device,jog) ""
    set rows {}
    set kinds {}
    set gates {}
    set shift 0
    for {set k 0} {$k <= $count} {incr k} {
        if {$k == $wider && $wider < $count} {
            set assist($device,jog) [to_grid [expr {[lindex $gates end] + $length + $rule(diff_end)}]]
            set shift $extra
        }
        set licon [expr {$bottom + $rule(diff_licon) + $k * $step + ($k > $wider ? $shift : 0)}]
        lappend rows [to_grid [expr {$licon + $rule(licon) / 2.0}]]
        set from_source [expr {$source_end eq "top" ? $count - $k : $k}]
        lappend kinds [expr {$from_source % 2 ? "drain" : "source"}]
        if {$k < $count} {
            set gate [expr {$licon + $rule(licon) + $rule(licon_gate)}]
            if {$k == $wider} {
                set gate [expr {$gate + $shift}]
            }
            lappend gates [to_grid $gate]
        }
    }
    set assist($device,bottom) [to_grid $bottom]
    set assist($device,top) [to_grid [expr {$bottom + 2 * $rule(diff_licon) + $rule(licon)
        + $count * $step + $shift}]]
    set assist($device,rows) $rows
    set assist($device,kinds) $kinds
    set assist($device,gates) $gates
    return $assist($device,top)
}

# Geometry of the write-assist cell under a bitcell column of the given width,
# with the column's VDDC line at x = cx. Each device is a stack of fingers
# whose gates run across the cell to a poly spine at the left edge, so that a
# wide device makes the cell taller and a long gate lengthens one finger.
proc assist_plan {width cx} {
    global size rule assist
    array unset assist
    foreach key {wa_hdr_w wa_hdr_l wa_clamp_w wa_clamp_l wa_pull_w wa_pull_l} {
        if {![info exists size($key)] || ![string is double -strict $size($key)]
                || $size($key) <= 0} {
            error "assist_plan: size($key) is missing or not a positive number"
        }
    }
    foreach device {hdr clamp pull} {
        if {[grid_steps $size(wa_${device}_l)] < [grid_steps $rule(poly_width)]} {
            error "assist_plan: the $device gate is shorter than the poly width"
        }
    }

    # x: poly spine and its contacts, diffusion, VDDC via, source bus
    set hl [expr {$rule(licon) / 2.0}]
    set assist(width) [to_grid $width]
    set assist(cx) [to_grid $cx]
    set assist(spine_left) [to_grid [expr {$rule(poly_space) / 2.0}]]
    set assist(spine_right) [to_grid [expr {$assist(spine_left) + $rule(licon) + 2 * $rule(poly_licon)}]]
    set assist(pc_left) [to_grid [expr {$assist(spine_left) + $rule(poly_licon)}]]
    set assist(pc_right) [to_grid [expr {$assist(pc_left) + $rule(licon)}]]
    set assist(diff_left) [to_grid [expr {$assist(pc_right) + $rule(pc_pdiff)}]]
    set assist(wa_left) [to_grid [expr {($assist(pc_left) + $assist(pc_right) - $rule(via1)) / 2.0}]]
    set assist(wa_right) [to_grid [expr {$assist(wa_left) + $rule(via1)}]]
    set assist(li_left) [to_grid [expr {$assist(diff_left) + $rule(diff_licon_end) - $rule(li_licon_end)}]]
    set assist(finger_most) [to_grid [expr {$width - $rule(gate_overhang) - $rule(poly_space) / 2.0
        - $assist(diff_left)}]]
    set assist(via_left) [to_grid [expr {$cx - $rule(via1) / 2.0}]]
    set assist(via_right) [to_grid [expr {$cx + $rule(via1) / 2.0}]]
    set assist(drain_mcon_right) [to_grid [expr {$assist(via_right) - $rule(m1_mcon)}]]
    set assist(bus_left) [to_grid [expr {$assist(via_right) + $rule(m1_space)}]]

    foreach device {hdr clamp pull} {
        set assist($device,length) [to_grid $size(wa_${device}_l)]
        set assist($device,fingers) [assist_fingers $device $size(wa_${device}_w) $assist(finger_most)]
    }

    # The source bus reaches over the widest finger of any device, and at
    # least one metal1 contact wide.
    set widest 0
    foreach device {hdr clamp pull} {
        foreach finger $assist($device,fingers) {
            set widest [expr {max($widest, [grid_steps $finger])}]
        }
    }
    set assist(widest) [grid_value $widest]
    set assist(bus_right) [grid_value [expr {max([grid_steps $assist(diff_left)] + $widest,
        [grid_steps [expr {$assist(bus_left) + $rule(mcon) + 2 * $rule(m1_mcon)}]])}]]

    # rule checks across the cell and with the next column
    if {[grid_steps $assist(via_left)] < [grid_steps [expr {$assist(wa_right) + $rule(m2_space)}]]
            || [grid_steps [expr {$assist(drain_mcon_right) - $assist(li_left) - $rule(m1_mcon)}]]
                < [grid_steps $rule(mcon)]} {
        error "assist_plan: VDDC at x = $cx leaves no room for WA and the drain contacts"
    }
    if {[grid_steps [expr {$assist(bus_right) + $rule(m1_space)}]]
            > [grid_steps [expr {$width + $assist(wa_left)}]]} {
        error "assist_plan: the source bus at x = $assist(bus_right) reaches the next column"
    }

    # y: header, VDD rail, clamp, n-well edge, pull-down, VSS rail
    set top [assist_stack hdr $rule(pdiff_nwell) top]
    set assist(vdd_bottom) [to_grid [expr {$top + $rule(diff_space)}]]
    set tap [expr {2 * $rule(tap_licon) + $rule(licon)}]
    set top [assist_stack clamp [expr {$assist(vdd_bottom) + $tap + $rule(diff_space)}] bottom]
    set assist(nwell_top) [to_grid [expr {$top + $rule(pdiff_nwell)}]]
    set top [assist_stack pull [expr {$assist(nwell_top) + $rule(ndiff_nwell)}] top]
    set assist(vss_bottom) [to_grid [expr {$top + $rule(diff_space)}]]
    set assist(rail_over) 0.035
    set assist(height) [to_grid [expr {$assist(vss_bottom) + $tap + $assist(rail_over)}]]
    set assist(tap) [to_grid $tap]

    # WA runs up to the highest gate contact, VDDC down to the lowest drain
    set assist(wa_top) 0
    set assist(vddc_bottom) $assist(height)
    foreach device {hdr clamp pull} {
        foreach y $assist($device,rows) kind $assist($device,kinds) {
            if {$kind ne "drain"} {
                continue
            }
            set pad_top [to_grid [expr {$y + $rule(via1) / 2.0 + $rule(via1_metal_end)}]]
            set pad_bottom [to_grid [expr {$y - $rule(via1) / 2.0 - $rule(via1_metal_end)}]]
            if {$device ne "clamp" && [grid_steps $pad_top] > [grid_steps $assist(wa_top)]} {
                set assist(wa_top) $pad_top
            }
            if {[grid_steps $pad_bottom] < [grid_steps $assist(vddc_bottom)]} {
                set assist(vddc_bottom) $pad_bottom
            }
        }
    }
}
