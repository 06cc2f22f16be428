source [file join [file dirname [file normalize [info script]]] core.tcl]

proc column16 {name} {
    global plan rule pitch place ring_offset
    set rows 16
    core ${name}_core $rows 2
    set via [expr {$rule(via1) / 2.0}]
    set side $pitch(margin_side)
    set foot $pitch(assist_height)
    set periphery_y [expr {$pitch(core_height) + $ring_offset(keepout)}]

    new_cell $name
    place_cell ${name}_core core 0 0

    # bit lines from the top row across the ring to the periphery
    foreach x $place(column_x) {
        foreach x_cell [list $plan(x2) $plan(x6)] {
            paint_rect metal2 [expr {$x + $x_cell - $via}] $place(top) [expr {$x + $x_cell + $via}] $periphery_y
        }
    }

    # ports, in the order of the schematic
    set top $place(top)
    set pin 0.3
    foreach x $place(column_x) column {0 1} {
        foreach {net x_cell} [list BL $plan(x2) BLB $plan(x6)] {
            pin_label $net$column metal2 [expr {$x + $x_cell - $via}] [expr {$top - $pin}] \
                [expr {$x + $x_cell + $via}] $top
        }
    }
    foreach net {WL BODY} {
        foreach y $place(row_y) row [indices $rows] {
            set sign [expr {$row % 2 ? -1 : 1}]
            set key [string tolower $net]
            set a [expr {$y + $sign * $plan(${key}_bot)}]
            set b [expr {$y + $sign * $plan(${key}_top)}]
            pin_label $net$row metal1 0 [expr {min($a, $b)}] $side [expr {max($a, $b)}]
        }
    }
    foreach x $place(column_x) column {0 1} {
        pin_label WA$column metal2 [expr {$x + 0.11}] 0 [expr {$x + 0.37}] $pin
    }
    foreach x $place(column_x) column {0 1} {
        set x [expr {$x + $plan(cx)}]
        pin_label VDDC$column metal2 [expr {$x - $via}] [expr {$top - $pin}] [expr {$x + $via}] $top
    }
    set half [expr {$rule(mcon) / 2.0 + $rule(m1_mcon)}]
    foreach {net x_cell} [list Q $plan(x2) QB $plan(x6)] {
        set x [expr {$side + $x_cell}]
        set y [expr {$foot + $plan(node_c)}]
        pin_label $net metal1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    set x [expr {$pitch(core_width) / 2.0}]
    pin_label VDD metal1 $x [expr {-$ring_offset(vdd_outer)}] [expr {$x + 0.5}] [expr {-$ring_offset(vdd_inner)}]
    pin_label VSS metal1 $x [expr {-$ring_offset(vss_outer)}] [expr {$x + 0.5}] [expr {-$ring_offset(vss_inner)}]

    finish_cell $name
}

generate {
    column16 column16
    print_pitches column16
}
