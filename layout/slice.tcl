source [file join [file dirname [file normalize [info script]]] core.tcl]

# Height and pin boxes of a built cell, in um, read from its .mag. Magic
# without a window cannot find a label, hence the file.
proc read_cell_pins {name {folder .}} {
    global cell_pins
    set path [file join $folder $name.mag]
    if {[catch {open $path} handle]} {
        error "$name.mag is missing; build it first"
    }
    set lines [split [read $handle] \n]
    close $handle
    if {[lindex $lines 0] ne "magic" || [lsearch -exact $lines "tech sky130A"] < 0
            || [lsearch -exact $lines "magscale 1 2"] < 0} {
        error "$name.mag is not a sky130A layout at magscale 1 2"
    }
    array unset cell_pins $name,*
    set cell_pins($name,pins) {}
    foreach line $lines {
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> layer x0 y0 x1 y1 net]} {
            lappend cell_pins($name,pins) $net
            set cell_pins($name,$net) [list $layer [grid_value $x0] [grid_value $y0] \
                [grid_value $x1] [grid_value $y1]]
        } elseif {[regexp {^string (height|width) (\S+)$} $line -> key value]} {
            set cell_pins($name,$key) $value
        }
    }
    if {![info exists cell_pins($name,height)] || ![string is double -strict $cell_pins($name,height)]
            || $cell_pins($name,height) <= 0} {
        error "$name.mag carries no height; rebuild it"
    }
    return $cell_pins($name,height)
}

proc cell_pin {name net} {
    global cell_pins
    if {![info exists cell_pins($name,$net)]} {
        error "$name.mag has no pin $net"
    }
    return $cell_pins($name,$net)
}

proc pin_centre {name net axis} {
    lassign [cell_pin $name $net] layer x0 y0 x1 y1
    expr {$axis eq "x" ? ($x0 + $x1) / 2.0 : ($y0 + $y1) / 2.0}
}

proc check_track {name net x} {
    set centre [pin_centre $name $net x]
    if {[grid_steps [expr {$centre - $x}]] != 0} {
        error "$name.mag has $net at x = [format %.3f $centre], off its track at [format %.3f $x]"
    }
}

# a pin of a cell placed at (x, y), labelled again in the top cell
proc label_cell_pin {name net x y} {
    lassign [cell_pin $name $net] layer x0 y0 x1 y1
    pin_label $net $layer [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]
}

# A metal1 rail of a cell placed at height y_cell, carried sideways from the
# cell's edge to x, with a via1 there onto a metal2 line. Returns the rail's
# centre.
proc rail_to_line {name net y_cell edge x} {
    global rule
    lassign [cell_pin $name $net] layer x0 y0 x1 y1
    if {$layer ne "metal1"} {
        error "$name.mag has $net on $layer, not on a metal1 rail"
    }
    set via [expr {$rule(via1) / 2.0}]
    set reach [expr {$via + $rule(via1_metal_end)}]
    set bottom [expr {$y_cell + $y0}]
    set top [expr {$y_cell + $y1}]
    if {[grid_steps [expr {$y1 - $y0}]] < [grid_steps $rule(via1)]} {
        error "$name.mag has its $net rail [format %.3f [expr {$y1 - $y0}]] um tall, too narrow for a via1"
    }
    if {$x > $edge} {
        paint_rect metal1 $edge $bottom [expr {$x + $reach}] $top
    } else {
        paint_rect metal1 [expr {$x - $reach}] $bottom $edge $top
    }
    paint_centered via1 $x [expr {($bottom + $top) / 2.0}] $via $via
    expr {($bottom + $top) / 2.0}
}

# Places of the two body drivers of a two-row core, left of its guard ring,
# and the routes of their lines, in the global array drivers. Driver 0 stands
# nearer the ring and drives row 0, whose BODY line lies below that of row 1,
# so that the BODY line of driver 1 passes over the end of that of driver 0.
# The drivers keep the n-well spacing between them, and their n-wells the
# keep-out of the core's deep n-well.
proc row_driver_plan {{folder .}} {
    global plan rule place ring_offset drivers cell_pins
    array unset drivers
    if {[llength $place(row_y)] != 2} {
        error "row_driver_plan: the core has [llength $place(row_y)] rows, not 2"
    }
    set height [read_cell_pins body_driver $folder]
    if {![info exists cell_pins(body_driver,width)] || ![string is double -strict $cell_pins(body_driver,width)]
            || $cell_pins(body_driver,width) <= 0} {
        error "body_driver.mag carries no width; rebuild it"
    }
    set width $cell_pins(body_driver,width)
    foreach {net edge} {BODY top VBB bottom} {
        lassign [cell_pin body_driver $net] layer x0 y0 x1 y1
        if {$layer ne "metal2" || ($edge eq "top" && [grid_steps [expr {$y1 - $height}]] != 0)
                || ($edge eq "bottom" && [grid_steps $y0] != 0)} {
            error "body_driver.mag has no $net pin on metal2 at its $edge edge"
        }
        set drivers([string tolower $net]_x) [to_grid [expr {($x0 + $x1) / 2.0}]]
    }
    set drivers(width) $width
    set drivers(height) $height
    set pad [expr {$rule(via1) / 2.0 + $rule(via1_metal_end)}]
    set drivers(pad) [to_grid $pad]

    # BODY vias between the core box and the ring's VDD metal1
    set via_x [to_grid [expr {-$ring_offset(vdd_inner) / 2.0}]]
    if {[grid_steps [expr {$via_x + $pad + $rule(m1_space)}]] > 0
            || [grid_steps [expr {$via_x - $pad - $rule(m1_space)}]] < [grid_steps [expr {-$ring_offset(vdd_inner)}]]} {
        error "row_driver_plan: no room for a via1 between the core box and the ring's VDD metal1"
    }
    set drivers(via_x) $via_x
    foreach y $place(row_y) row {0 1} {
        set sign [expr {$row % 2 ? -1 : 1}]
        set drivers(body_y,$row) [to_grid [expr {$y + $sign * $plan(body_c)}]]
    }
    if {[grid_steps [expr {$drivers(body_y,1) - $drivers(body_y,0)}]]
            < [grid_steps [expr {2 * $pad + $rule(m2_space)}]]} {
        error "row_driver_plan: BODY lines of rows 0 and 1 at y = $drivers(body_y,0) and $drivers(body_y,1) leave no room between the drivers' routes"
    }

    # drivers side by side, their tops just under the BODY route of row 0
    set drivers(x,0) [to_grid [expr {-$ring_offset(keepout) - $width}]]
    set drivers(x,1) [to_grid [expr {$drivers(x,0) - $rule(nwell_space) - $width}]]
    set top [to_grid [expr {$drivers(body_y,0) - $pad - $rule(m2_space)}]]
    set drivers(y) [to_grid [expr {$top - $height}]]

    # supply links to the ring: VSS in metal1 onto the VSS band, VDD over it
    # in metal2 from a via outside the ring
    set drivers(vss_x) [to_grid [expr {-($ring_offset(vss_inner) + $ring_offset(vss_outer)) / 2.0}]]
    set drivers(vdd_x) [to_grid [expr {-($ring_offset(vdd_inner) + $ring_offset(vdd_outer)) / 2.0}]]
    set drivers(vdd_outer_x) [to_grid [expr {-$ring_offset(extent) - $rule(m1_space) - $pad}]]
    if {[grid_steps [expr {$drivers(vdd_outer_x) - $pad}]] < [grid_steps [expr {-$ring_offset(keepout)}]]} {
        error "row_driver_plan: no room for the VDD via between the drivers and the ring"
    }

    # VBB bar under both drivers
    set drivers(vbb_bottom) [to_grid [expr {$drivers(y) - 2 * $pad}]]
    set drivers(left) $drivers(x,1)
    set drivers(bottom) [expr {min($drivers(vbb_bottom), -$ring_offset(extent))}]
}
