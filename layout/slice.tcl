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
        } elseif {[regexp {^string height (\S+)$} $line -> height]} {
            set cell_pins($name,height) $height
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
