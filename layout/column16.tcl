source [file join [file dirname [file normalize [info script]]] slice.tcl]

# The core of 16 rows and 2 columns in its ring, with the bit-line periphery
# of the slice above it: a predischarge cell on each column, the column mux
# across both, the write driver and the sense amplifier on top. The periphery
# starts at column 0, past the first strap column.
proc column16 {name} {
    global plan strap rule pitch place ring_offset
    set rows 16
    core ${name}_core $rows 2
    foreach cell {predischarge column_mux write_driver sense_amp} {
        set height($cell) [read_cell_pins $cell]
    }
    set via [expr {$rule(via1) / 2.0}]
    set reach [expr {$via + $rule(via1_metal_end)}]
    set width $plan(width)
    set left [lindex $place(column_x) 0]
    set foot $pitch(assist_height)
    set core_height $pitch(core_height)

    # periphery cells stack from the n-well keep-out of the core's deep n-well
    set pre_y [expr {$core_height + $ring_offset(keepout)}]
    set mux_y [expr {$pre_y + $height(predischarge)}]
    set driver_y [expr {$mux_y + $height(column_mux)}]
    set sense_y [expr {$driver_y + $height(write_driver)}]
    set top_y [expr {$sense_y + $height(sense_amp)}]

    # bit lines and data lines of the cells on the column's tracks
    foreach {cell net x} [list predischarge BL $plan(x2) predischarge BLB $plan(x6) \
            column_mux BL0 $plan(x2) column_mux BLB0 $plan(x6) \
            column_mux BL1 [expr {$width + $plan(x2)}] column_mux BLB1 [expr {$width + $plan(x6)}] \
            write_driver DL [pin_centre column_mux DL x] write_driver DLB [pin_centre column_mux DLB x] \
            sense_amp DL [pin_centre column_mux DL x] sense_amp DLB [pin_centre column_mux DLB x]] {
        check_track $cell $net $x
    }

    new_cell $name
    place_cell ${name}_core core 0 0
    foreach x $place(column_x) column {0 1} {
        place_cell predischarge pre_$column $x $pre_y
    }
    place_cell column_mux mux $left $mux_y
    place_cell write_driver driver $left $driver_y
    place_cell sense_amp sense $left $sense_y

    # data lines on up through the write driver's DL and DLB tracks to the sense amplifier
    set pin 0.3
    foreach net {DL DLB} {
        set x [expr {$left + [pin_centre column_mux $net x]}]
        paint_rect metal2 [expr {$x - $via}] $driver_y [expr {$x + $via}] [expr {$sense_y + $pin}]
    }

    # bit lines from the top row across the ring to the predischarge cells
    foreach x $place(column_x) {
        foreach x_cell [list $plan(x2) $plan(x6)] {
            paint_rect metal2 [expr {$x + $x_cell - $via}] $place(top) [expr {$x + $x_cell + $via}] $pre_y
        }
    }

    # Periphery supplies from the strap's VDD and VSS lines, which go on up
    # past their vias on the ring to a via on each rail, and end on the
    # sense amplifier's own VDD and VSS tracks.
    set strap_x [lindex $place(strap_x) end]
    set vdd_x [expr {$strap_x + $strap(vdd_x)}]
    set vss_x [expr {$strap_x + $strap(vss_x)}]
    set right [expr {$left + 2 * $width}]
    foreach {cell y_cell} [list column_mux $mux_y write_driver $driver_y] {
        rail_to_line $cell VDD $y_cell $right $vdd_x
    }
    foreach {cell y_cell} [list predischarge $pre_y column_mux $mux_y write_driver $driver_y] {
        rail_to_line $cell VSS $y_cell $right $vss_x
    }
    set vdd_ring [expr {($ring_offset(vdd_inner) + $ring_offset(vdd_outer)) / 2.0}]
    set vss_ring [expr {($ring_offset(vss_inner) + $ring_offset(vss_outer)) / 2.0}]
    paint_rect metal2 [expr {$vdd_x - $via}] [expr {$core_height + $vdd_ring}] \
        [expr {$vdd_x + $via}] [expr {$sense_y + $pin}]
    paint_rect metal2 [expr {$vss_x - $via}] [expr {$core_height + $vss_ring}] \
        [expr {$vss_x + $via}] [expr {$sense_y + $pin}]

    # RST of the predischarge cells and the write driver, joined on a metal2
    # line left of the core box, clear of the cells' own tracks
    set rst_x -0.4
    set rst_bottom [rail_to_line predischarge RST $pre_y $left $rst_x]
    set rst_top [rail_to_line write_driver RST $driver_y $left $rst_x]
    paint_rect metal2 [expr {$rst_x - $via}] [expr {$rst_bottom - $reach}] \
        [expr {$rst_x + $via}] [expr {$rst_top + $reach}]

    # ports, in the order of the schematic
    set top $place(top)
    foreach x $place(column_x) column {0 1} {
        foreach {net x_cell} [list BL $plan(x2) BLB $plan(x6)] {
            pin_label $net$column metal2 [expr {$x + $x_cell - $via}] [expr {$top - $pin}] \
                [expr {$x + $x_cell + $via}] $top
        }
    }
    foreach net {DL DLB} {
        label_cell_pin column_mux $net $left $mux_y
    }
    foreach net {WL BODY} {
        set key [string tolower $net]
        foreach y $place(row_y) row [indices $rows] {
            set sign [expr {$row % 2 ? -1 : 1}]
            set a [expr {$y + $sign * $plan(${key}_bot)}]
            set b [expr {$y + $sign * $plan(${key}_top)}]
            pin_label $net$row metal1 0 [expr {min($a, $b)}] $pitch(margin_side) [expr {max($a, $b)}]
        }
    }
    foreach x $place(column_x) column {0 1} {
        pin_label WA$column metal2 [expr {$x + 0.11}] 0 [expr {$x + 0.37}] $pin
    }
    foreach x $place(column_x) column {0 1} {
        set x [expr {$x + $plan(cx)}]
        pin_label VDDC$column metal2 [expr {$x - $via}] [expr {$top - $pin}] [expr {$x + $via}] $top
    }
    label_cell_pin predischarge RST $left $pre_y
    foreach net {A0 A0B} {
        label_cell_pin column_mux $net $left $mux_y
    }
    foreach net {D WE} {
        label_cell_pin write_driver $net $left $driver_y
    }
    foreach net {SAE SO SOB} {
        label_cell_pin sense_amp $net $left $sense_y
    }
    set half [expr {$rule(mcon) / 2.0 + $rule(m1_mcon)}]
    foreach {net x_cell} [list Q $plan(x2) QB $plan(x6)] {
        set x [expr {$left + $x_cell}]
        set y [expr {$foot + $plan(node_c)}]
        pin_label $net metal1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    set x [expr {$pitch(core_width) / 2.0}]
    pin_label VDD metal1 $x [expr {-$ring_offset(vdd_outer)}] [expr {$x + 0.5}] [expr {-$ring_offset(vdd_inner)}]
    pin_label VSS metal1 $x [expr {-$ring_offset(vss_outer)}] [expr {$x + 0.5}] [expr {-$ring_offset(vss_inner)}]

    finish_cell $name

    set pitch(predischarge_y) [format %.4f $pre_y]
    set pitch(column_mux_y) [format %.4f $mux_y]
    set pitch(write_driver_y) [format %.4f $driver_y]
    set pitch(sense_amp_y) [format %.4f $sense_y]
    set pitch(slice_height) [format %.4f [expr {$top_y + $ring_offset(extent)}]]
}

generate {
    column16 column16
    print_pitches column16
}
