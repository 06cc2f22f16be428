source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file normalize [info script]]] guard_ring.tcl]

# Pitches and places of a core of rows by columns, in um. Row 0 sits on the
# write-assist row and each odd row is mirrored onto the row below it, so that
# two access strips meet at an n-well separator and the pull-down p-wells lie
# on the edges of each pair. A strap column precedes column 0 and follows
# every fourth bitcell column and the last one, so that no point of a row's
# access strip lies more than two columns from a BODY tap.
proc core_pitches {rows columns} {
    global plan strap rule pitch place
    if {![string is integer -strict $rows] || $rows < 2 || $rows > 16 || $rows % 2} {
        error "core: $rows rows; a core has an even number of rows from 2 to 16"
    }
    if {![string is integer -strict $columns] || $columns < 2 || $columns > 16} {
        error "core: $columns columns; a core has 2 to 16 columns"
    }
    strap_plan
    array unset pitch
    array unset place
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

    # columns and strap columns from left to right
    set place(column_x) {}
    set x $pitch(margin_side)
    set place(strap_x) [list $x]
    set x [to_grid [expr {$x + $strap(width)}]]
    for {set column 0} {$column < $columns} {incr column} {
        lappend place(column_x) $x
        set x [to_grid [expr {$x + $plan(width)}]]
        if {($column + 1) % 4 == 0 || $column == $columns - 1} {
            lappend place(strap_x) $x
            set x [to_grid [expr {$x + $strap(width)}]]
        }
    }
    set place(right) $x

    set place(row_y) {}
    set place(row_flip) {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend place(row_y) [to_grid [expr {$pitch(assist_height) + ($row + $row % 2) * $plan(height)}]]
        lappend place(row_flip) [expr {$row % 2 ? "v" : ""}]
    }
    set place(top) [to_grid [expr {$pitch(assist_height) + $rows * $plan(height)}]]

    set pitch(core_width) [expr {$x + $pitch(margin_side)}]
    set pitch(core_height) [expr {$place(top) + $pitch(margin_top)}]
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

# The core of rows by columns with its write-assist row, strap columns and
# guard ring, and its pins. The origin is the lower left corner of the core box.
proc core {name rows columns} {
    global plan strap rule pitch place ring_offset
    read_assist_cell
    core_pitches $rows $columns
    set width $plan(width)
    set height $plan(height)
    set side $pitch(margin_side)
    set foot $pitch(assist_height)
    set core_width $pitch(core_width)
    set core_height $pitch(core_height)
    set via [expr {$rule(via1) / 2.0}]

    guard_ring ${name}_ring $core_width $core_height
    new_cell $name

    # cells, straps numbered in the order placed
    place_cell ${name}_ring ring 0 0
    set count 0
    foreach y $place(row_y) flip $place(row_flip) row [indices $rows] {
        foreach x $place(column_x) column [indices $columns] {
            place_cell bitcell cell_${row}_${column} $x $y $flip
        }
        foreach x $place(strap_x) {
            place_cell strap strap_$count $x $y $flip
            incr count
        }
    }
    foreach x $place(column_x) column [indices $columns] {
        place_cell write_assist assist_$column $x 0
    }

    # wells in the side margins and under the strap columns
    foreach y $place(row_y) flip $place(row_flip) {
        row_wells 0 $side $y $flip
        row_wells $place(right) $core_width $y $flip
    }
    set nwell_top [assist_property nwell_top]
    paint_rect nwell 0 0 $core_width $nwell_top
    paint_rect pwell 0 $nwell_top $core_width $foot
    paint_rect pwell 0 [expr {$core_height - $pitch(margin_top)}] $core_width $core_height

    # Supply rails of the assist row carried under each strap column. The
    # strap's own via joins VSS, and its ground tap meets the assist row's.
    # Between two assist cells the rails and the tap cross the whole strap.
    # At the first and last strap they stop past the strap's supply lines.
    set tap_reach [expr {$rule(licon) / 2.0 + $rule(tap_licon)}]
    set rail_reach [expr {$via + $rule(via1_metal_end)}]
    foreach strap_x $place(strap_x) {
        set vdd_x [expr {$strap_x + $strap(vdd_x)}]
        set vss_x [expr {$strap_x + $strap(vss_x)}]
        set assist_left [expr {$strap_x > $side + $rule(grid) / 2.0}]
        set assist_right [expr {$strap_x + $strap(width) < $place(right) - $rule(grid) / 2.0}]
        set rail_left [expr {$assist_left ? $strap_x : $vdd_x - $rail_reach}]
        set rail_right [expr {$assist_right ? $strap_x + $strap(width) : $vss_x + $rail_reach}]
        lassign [assist_property vdd_rail] bottom top
        paint_rect metal1 $rail_left $bottom $rail_right $top
        paint_centered via1 $vdd_x [expr {($bottom + $top) / 2.0}] $via $via
        lassign [assist_property vss_rail] bottom top
        paint_rect metal1 $rail_left $bottom $rail_right $top
        if {$assist_left} {
            paint_rect psd [expr {$strap_x - 0.05}] [expr {$foot - $tap_reach}] \
                [expr {$strap_x + $strap(tap_left) + 0.05}] [expr {$top - 0.035}]
        }
        if {$assist_right} {
            paint_rect psd [expr {$strap_x + $strap(tap_right) - 0.05}] [expr {$foot - $tap_reach}] \
                [expr {$strap_x + $strap(width) + 0.05}] [expr {$top - 0.035}]
        }
    }

    # strap supplies on metal2 out to the guard ring, with vias onto its rings
    set vdd_ring [expr {($ring_offset(vdd_inner) + $ring_offset(vdd_outer)) / 2.0}]
    set vss_ring [expr {($ring_offset(vss_inner) + $ring_offset(vss_outer)) / 2.0}]
    foreach strap_x $place(strap_x) {
        foreach {x ring} [list [expr {$strap_x + $strap(vdd_x)}] $vdd_ring \
                [expr {$strap_x + $strap(vss_x)}] $vss_ring] {
            paint_rect metal2 [expr {$x - $via}] [expr {-$ring - $via - $rule(via1_metal_end)}] \
                [expr {$x + $via}] [expr {$core_height + $ring + $via + $rule(via1_metal_end)}]
            paint_centered via1 $x [expr {-$ring}] $via $via
            paint_centered via1 $x [expr {$core_height + $ring}] $via $via
        }
    }

    # ports, numbered in the order drawn
    set top $place(top)
    set pin 0.3
    foreach x $place(column_x) column [indices $columns] {
        foreach {net x_cell} [list BL $plan(x2) BLB $plan(x6)] {
            pin_label $net$column metal2 [expr {$x + $x_cell - $via}] [expr {$top - $pin}] \
                [expr {$x + $x_cell + $via}] $top
        }
    }
    foreach y $place(row_y) row [indices $rows] {
        set sign [expr {$row % 2 ? -1 : 1}]
        foreach {net bottom top_edge} [list WL $plan(wl_bot) $plan(wl_top) BODY $plan(body_bot) $plan(body_top)] {
            set a [expr {$y + $sign * $bottom}]
            set b [expr {$y + $sign * $top_edge}]
            pin_label $net$row metal1 0 [expr {min($a, $b)}] $side [expr {max($a, $b)}]
        }
    }
    foreach x $place(column_x) column [indices $columns] {
        pin_label WA$column metal2 [expr {$x + 0.11}] 0 [expr {$x + 0.37}] $pin
    }
    foreach x $place(column_x) column [indices $columns] {
        set x [expr {$x + $plan(cx)}]
        pin_label VDDC$column metal2 [expr {$x - $via}] [expr {$top - $pin}] [expr {$x + $via}] $top
    }
    set half [expr {$rule(mcon) / 2.0 + $rule(m1_mcon)}]
    foreach {net x_cell} [list Q $plan(x2) QB $plan(x6)] {
        set x [expr {[lindex $place(column_x) 0] + $x_cell}]
        set y [expr {$foot + $plan(node_c)}]
        pin_label $net metal1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    set x [expr {$core_width / 2.0}]
    pin_label VDD metal1 $x [expr {-$ring_offset(vdd_outer)}] [expr {$x + 0.5}] [expr {-$ring_offset(vdd_inner)}]
    pin_label VSS metal1 $x [expr {-$ring_offset(vss_outer)}] [expr {$x + 0.5}] [expr {-$ring_offset(vss_inner)}]

    finish_cell $name
}

proc indices {count} {
    set values {}
    for {set k 0} {$k < $count} {incr k} {
        lappend values $k
    }
    return $values
}

proc print_pitches {name} {
    global pitch
    puts "$name pitches, um and um2:"
    foreach key [lsort [array names pitch]] {
        puts [format "  %-16s %s" $key $pitch($key)]
    }
}
