source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file normalize [info script]]] guard_ring.tcl]

# Pitches of the tile's parts, in um. Row 0 sits on the write-assist row and
# row 1 is mirrored onto it, so that the two access strips meet at the n-well
# separator and the pull-down p-wells lie on the top and bottom edges.
proc tile_pitches {} {
    global plan strap rule pitch
    strap_plan
    array unset pitch
    set pitch(bitcell_width) $plan(width)
    set pitch(bitcell_height) $plan(height)
    set pitch(bitcell_area) [expr {$plan(width) * $plan(height)}]
    set pitch(strap_width) $strap(width)
    set pitch(assist_height) [assist_property height]

    # margins keep the cells' diffusion and taps off the guard ring's n-well
    set tap_reach [expr {$rule(licon) / 2.0 + $rule(tap_licon)}]
    set pitch(margin_side) [up_to_grid [expr {$rule(ndiff_nwell) - $rule(diff_space) / 2.0}]]
    set pitch(margin_top) [up_to_grid [expr {max($tap_reach + $rule(ptap_nwell),
        $rule(ndiff_nwell) - $plan(pd_bot))}]]
    set pitch(core_width) [expr {2 * $pitch(margin_side) + 2 * $plan(width) + $strap(width)}]
    set pitch(core_height) [expr {$pitch(assist_height) + 2 * $plan(height) + $pitch(margin_top)}]
    set pitch(tile_width) [expr {$pitch(core_width) + 2 * $::ring_offset(extent)}]
    set pitch(tile_height) [expr {$pitch(core_height) + 2 * $::ring_offset(extent)}]
    foreach key [array names pitch] {
        set pitch($key) [format %.4f $pitch($key)]
    }
}

proc assist_property {key} {
    global assist_cell
    if {![info exists assist_cell($key)]} {
        error "write_assist.mag carries no $key; rebuild it"
    }
    return $assist_cell($key)
}

proc read_assist_cell {} {
    global assist_cell
    load write_assist
    foreach key {nwell_top vdd_rail vss_rail height} {
        set value [property $key]
        if {$value eq ""} {
            error "write_assist.mag carries no $key; rebuild it"
        }
        set assist_cell($key) $value
    }
}

# wells of a bitcell row between x0 and x1, for the margins and the strap foot
proc row_wells {x0 x1 y flip} {
    global plan
    set sign [expr {$flip eq "" ? 1 : -1}]
    set bands [list pwell 0 $plan(nwell_bot) nwell $plan(nwell_bot) $plan(nwell_top) \
        pwell $plan(nwell_top) $plan(strip_top) nwell $plan(strip_top) $plan(height)]
    foreach {layer bottom top} $bands {
        set a [expr {$y + $sign * $bottom}]
        set b [expr {$y + $sign * $top}]
        paint_rect $layer $x0 [expr {min($a, $b)}] $x1 [expr {max($a, $b)}]
    }
}

proc bitcell_tile {name} {
    global plan strap rule pitch ring_offset
    read_assist_cell
    tile_pitches
    set width $plan(width)
    set height $plan(height)
    set side $pitch(margin_side)
    set foot $pitch(assist_height)
    set core_width $pitch(core_width)
    set core_height $pitch(core_height)
    set strap_x [expr {$side + 2 * $width}]
    set row_y [list $foot [expr {$foot + 2 * $height}]]
    set row_flip [list "" v]
    set via [expr {$rule(via1) / 2.0}]

    guard_ring ${name}_ring $core_width $core_height
    new_cell $name

    # cells
    place_cell ${name}_ring ring 0 0
    foreach row {0 1} {
        set y [lindex $row_y $row]
        set flip [lindex $row_flip $row]
        foreach column {0 1} {
            place_cell bitcell cell_${row}_${column} [expr {$side + $column * $width}] $y $flip
        }
        place_cell strap strap_$row $strap_x $y $flip
    }
    foreach column {0 1} {
        place_cell write_assist assist_$column [expr {$side + $column * $width}] 0
    }

    # wells in the side margins and under the strap column
    foreach row {0 1} {
        set y [lindex $row_y $row]
        set flip [lindex $row_flip $row]
        row_wells 0 $side $y $flip
        row_wells [expr {$strap_x + $strap(width)}] $core_width $y $flip
    }
    set nwell_top [assist_property nwell_top]
    paint_rect nwell 0 0 $core_width $nwell_top
    paint_rect pwell 0 $nwell_top $core_width $foot
    paint_rect pwell 0 [expr {$core_height - $pitch(margin_top)}] $core_width $core_height

    # Supply rails of the assist row carried under the strap column. The
    # strap's own via joins VSS, and its ground tap meets the assist row's.
    set vdd_x [expr {$strap_x + $strap(vdd_x)}]
    set vss_x [expr {$strap_x + $strap(vss_x)}]
    set rail_end [expr {$vss_x + $via + $rule(via1_metal_end)}]
    lassign [assist_property vdd_rail] bottom top
    paint_rect metal1 $strap_x $bottom $rail_end $top
    paint_centered via1 $vdd_x [expr {($bottom + $top) / 2.0}] $via $via
    lassign [assist_property vss_rail] bottom top
    paint_rect metal1 $strap_x $bottom $rail_end $top
    set tap_reach [expr {$rule(licon) / 2.0 + $rule(tap_licon)}]
    paint_rect psd [expr {$strap_x - 0.05}] [expr {$foot - $tap_reach}] \
        [expr {$strap_x + $strap(tap_left) + 0.05}] [expr {$top - 0.035}]

    # strap supplies on metal2 out to the guard ring, with vias onto its rings
    set vdd_ring [expr {($ring_offset(vdd_inner) + $ring_offset(vdd_outer)) / 2.0}]
    set vss_ring [expr {($ring_offset(vss_inner) + $ring_offset(vss_outer)) / 2.0}]
    foreach {x ring} [list $vdd_x $vdd_ring $vss_x $vss_ring] {
        paint_rect metal2 [expr {$x - $via}] [expr {-$ring - $via - $rule(via1_metal_end)}] \
            [expr {$x + $via}] [expr {$core_height + $ring + $via + $rule(via1_metal_end)}]
        paint_centered via1 $x [expr {-$ring}] $via $via
        paint_centered via1 $x [expr {$core_height + $ring}] $via $via
    }

    # ports, numbered in the order drawn
    set top [expr {$foot + 2 * $height}]
    set pin 0.3
    foreach column {0 1} {
        set x [expr {$side + $column * $width}]
        foreach {net x_cell} [list BL $plan(x2) BLB $plan(x6)] {
            pin_label $net$column metal2 [expr {$x + $x_cell - $via}] [expr {$top - $pin}] \
                [expr {$x + $x_cell + $via}] $top
        }
    }
    foreach row {0 1} {
        set y [lindex $row_y $row]
        set sign [expr {$row == 0 ? 1 : -1}]
        foreach {net bottom top_edge} [list WL $plan(wl_bot) $plan(wl_top) BODY $plan(body_bot) $plan(body_top)] {
            set a [expr {$y + $sign * $bottom}]
            set b [expr {$y + $sign * $top_edge}]
            pin_label $net$row metal1 0 [expr {min($a, $b)}] $side [expr {max($a, $b)}]
        }
    }
    foreach column {0 1} {
        set x [expr {$side + $column * $width}]
        pin_label WA$column metal2 [expr {$x + 0.11}] 0 [expr {$x + 0.37}] $pin
    }
    foreach column {0 1} {
        set x [expr {$side + $column * $width + $plan(cx)}]
        pin_label VDDC$column metal2 [expr {$x - $via}] [expr {$top - $pin}] [expr {$x + $via}] $top
    }
    set half [expr {$rule(mcon) / 2.0 + $rule(m1_mcon)}]
    foreach {net x_cell} [list Q $plan(x2) QB $plan(x6)] {
        set x [expr {$side + $x_cell}]
        set y [expr {$foot + $plan(node_c)}]
        pin_label $net metal1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    set x [expr {$core_width / 2.0}]
    pin_label VDD metal1 $x [expr {-$ring_offset(vdd_outer)}] [expr {$x + 0.5}] [expr {-$ring_offset(vdd_inner)}]
    pin_label VSS metal1 $x [expr {-$ring_offset(vss_outer)}] [expr {$x + 0.5}] [expr {-$ring_offset(vss_inner)}]

    finish_cell $name

    puts "bitcell_tile pitches, um and um2:"
    foreach key [lsort [array names pitch]] {
        puts [format "  %-16s %s" $key $pitch($key)]
    }
}

generate {bitcell_tile bitcell_tile}
