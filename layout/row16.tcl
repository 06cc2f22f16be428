source [file join [file dirname [file normalize [info script]]] slice.tcl]

# The core of 2 rows and 16 columns in its ring, with a body driver for each
# row left of the ring.
proc row16 {name} {
    global plan rule pitch place ring_offset drivers
    set rows 2
    set columns 16
    core ${name}_core $rows $columns
    row_driver_plan
    set via [expr {$rule(via1) / 2.0}]
    set pad $drivers(pad)
    set width $drivers(width)
    set side $pitch(margin_side)
    set foot $pitch(assist_height)

    new_cell $name
    place_cell ${name}_core core 0 0
    foreach row {0 1} {
        place_cell body_driver driver_$row $drivers(x,$row) $drivers(y)
    }

    # BODY up from each driver's top edge and across the ring onto its row's line
    set top [expr {$drivers(y) + $drivers(height)}]
    foreach row {0 1} y $place(row_y) {
        set x [expr {$drivers(x,$row) + $drivers(body_x)}]
        set y_body $drivers(body_y,$row)
        set x_via $drivers(via_x)
        paint_rect metal2 [expr {$x - $via}] [expr {$top - $pad}] [expr {$x + $via}] [expr {$y_body + $pad}]
        paint_rect metal2 [expr {$x - $via}] [expr {$y_body - $pad}] [expr {$x_via + $pad}] [expr {$y_body + $pad}]
        paint_centered via1 $x_via $y_body $via $via
        paint_centered metal1 $x_via $y_body $pad $pad
        set sign [expr {$row % 2 ? -1 : 1}]
        set a [expr {$y + $sign * $plan(body_bot)}]
        set b [expr {$y + $sign * $plan(body_top)}]
        paint_rect metal1 $x_via [expr {min($a, $b)}] $side [expr {max($a, $b)}]
    }

    # VBB of both drivers on one bar under them
    set x0 [expr {$drivers(x,1) + $drivers(vbb_x) - $via}]
    set x1 [expr {$drivers(x,0) + $drivers(vbb_x) + $via}]
    paint_rect metal2 $x0 $drivers(vbb_bottom) $x1 $drivers(y)
    foreach row {0 1} {
        set x [expr {$drivers(x,$row) + $drivers(vbb_x)}]
        paint_rect metal2 [expr {$x - $via}] $drivers(y) [expr {$x + $via}] [expr {$drivers(y) + $pad}]
    }

    # rails joined between the drivers and carried to the ring
    set right [expr {$drivers(x,0) + $width}]
    foreach net {VSS VDD} {
        lassign [cell_pin body_driver $net] layer x_low y_low x_high y_high
        paint_rect metal1 [expr {$drivers(x,1) + $width}] [expr {$drivers(y) + $y_low}] \
            $drivers(x,0) [expr {$drivers(y) + $y_high}]
    }
    lassign [cell_pin body_driver VSS] layer x_low y_low x_high y_high
    paint_rect metal1 $right [expr {$drivers(y) + $y_low}] $drivers(vss_x) [expr {$drivers(y) + $y_high}]
    set y_vdd [rail_to_line body_driver VDD $drivers(y) $right $drivers(vdd_outer_x)]
    paint_rect metal2 [expr {$drivers(vdd_outer_x) - $pad}] [expr {$y_vdd - $pad}] \
        [expr {$drivers(vdd_x) + $pad}] [expr {$y_vdd + $pad}]
    paint_centered via1 $drivers(vdd_x) $y_vdd $via $via

    # ports, in the order of the schematic
    set top_edge $place(top)
    set pin 0.3
    foreach x $place(column_x) column [indices $columns] {
        foreach {net x_cell} [list BL $plan(x2) BLB $plan(x6)] {
            pin_label $net$column metal2 [expr {$x + $x_cell - $via}] [expr {$top_edge - $pin}] \
                [expr {$x + $x_cell + $via}] $top_edge
        }
    }
    foreach y $place(row_y) row [indices $rows] {
        set sign [expr {$row % 2 ? -1 : 1}]
        set a [expr {$y + $sign * $plan(wl_bot)}]
        set b [expr {$y + $sign * $plan(wl_top)}]
        pin_label WL$row metal1 0 [expr {min($a, $b)}] $side [expr {max($a, $b)}]
    }
    foreach row {0 1} {
        lassign [cell_pin body_driver SEL] layer x_low y_low x_high y_high
        pin_label SEL$row $layer [expr {$drivers(x,$row) + $x_low}] [expr {$drivers(y) + $y_low}] \
            [expr {$drivers(x,$row) + $x_high}] [expr {$drivers(y) + $y_high}]
    }
    pin_label VBB metal2 $x0 $drivers(vbb_bottom) $x1 $drivers(y)
    foreach y $place(row_y) row [indices $rows] {
        set sign [expr {$row % 2 ? -1 : 1}]
        set a [expr {$y + $sign * $plan(body_bot)}]
        set b [expr {$y + $sign * $plan(body_top)}]
        pin_label BODY$row metal1 0 [expr {min($a, $b)}] $side [expr {max($a, $b)}]
    }
    foreach x $place(column_x) column [indices $columns] {
        pin_label WA$column metal2 [expr {$x + 0.11}] 0 [expr {$x + 0.37}] $pin
    }
    foreach x $place(column_x) column [indices $columns] {
        set x [expr {$x + $plan(cx)}]
        pin_label VDDC$column metal2 [expr {$x - $via}] [expr {$top_edge - $pin}] [expr {$x + $via}] $top_edge
    }
    set half [expr {$rule(mcon) / 2.0 + $rule(m1_mcon)}]
    foreach {net x_cell} [list Q $plan(x2) QB $plan(x6)] {
        set x [expr {[lindex $place(column_x) 0] + $x_cell}]
        set y [expr {$foot + $plan(node_c)}]
        pin_label $net metal1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    set x [expr {$pitch(core_width) / 2.0}]
    pin_label VDD metal1 $x [expr {-$ring_offset(vdd_outer)}] [expr {$x + 0.5}] [expr {-$ring_offset(vdd_inner)}]
    pin_label VSS metal1 $x [expr {-$ring_offset(vss_outer)}] [expr {$x + 0.5}] [expr {-$ring_offset(vss_inner)}]

    finish_cell $name

    set pitch(driver_0_x) [format %.4f $drivers(x,0)]
    set pitch(driver_1_x) [format %.4f $drivers(x,1)]
    set pitch(driver_y) [format %.4f $drivers(y)]
    set pitch(row16_width) [format %.4f [expr {$pitch(core_width) + $ring_offset(extent) - $drivers(left)}]]
    set pitch(row16_height) [format %.4f [expr {$pitch(core_height) + $ring_offset(extent) - $drivers(bottom)}]]
}

generate {
    row16 row16
    print_pitches row16
}
