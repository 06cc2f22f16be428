# slice.tcl reads cells as text and paints through Magic's box and paint,
# which a child interpreter of tclsh records instead of drawing.
proc slice_interp {} {
    global project_root
    set child [interp create]
    $child eval [list source [file join $project_root layout slice.tcl]]
    $child eval {
        set painted {}
        proc box {args} {
            set ::last_box [lmap value $args {string map {um {}} $value}]
        }
        proc paint {layer} {
            lappend ::painted [list $layer {*}$::last_box]
        }
    }
    return $child
}

proc slice_run {script} {
    set child [slice_interp]
    set status [catch {$child eval $script} result]
    interp delete $child
    if {$status} {
        error $result
    }
    return $result
}

proc slice_refused {pattern script} {
    expr {[catch {slice_run $script} message] && [string match -nocase *$pattern* $message]}
}

set slice_cases [file join $test_root cases]

# reading a cell
# rlabel BL spans 112 to 164 internal units of 5 nm: x 0.56 to 0.82, centre 0.69
check "slice: a cell's height and pin boxes are read in um" {
    set result [slice_run [list apply {{folder} {
        list [read_cell_pins slice_cell $folder] [cell_pin slice_cell BL] [pin_centre slice_cell RST y]
    }} $slice_cases]]
    lassign $result height bl rst
    expr {$height == 4.0 && [lindex $bl 0] eq "metal2"
        && [lrange $bl 1 end] == {0.56 0.0 0.82 0.3} && abs($rst - 3.73) < 1e-9}
}

check "slice: a pin on its track passes, 5 nm off on either side fails" {
    set script {
        read_cell_pins slice_cell %s
        check_track slice_cell BL 0.69
        list [catch {check_track slice_cell BL 0.695} message] $message [catch {check_track slice_cell BL 0.685}]
    }
    lassign [slice_run [format $script $slice_cases]] low message high
    expr {$low && $high && [string match "*BL at x = 0.690, off its track at 0.695*" $message]}
}

check "slice: a missing cell fails" {
    slice_refused "slice_absent.mag is missing" [list read_cell_pins slice_absent $slice_cases]
}

check "slice: a cell without its height fails" {
    slice_refused "carries no height" [list read_cell_pins slice_no_height $slice_cases]
}

check "slice: a cell with a negative height fails" {
    slice_refused "carries no height" [list read_cell_pins slice_negative_height $slice_cases]
}

check "slice: a cell of another kit fails" {
    slice_refused "not a sky130A layout" [list read_cell_pins slice_other_tech $slice_cases]
}

check "slice: a garbled cell fails" {
    slice_refused "not a sky130A layout" [list read_cell_pins slice_garbled $slice_cases]
}

check "slice: a pin the cell does not have fails" {
    slice_refused "has no pin DL" [list apply {{folder} {
        read_cell_pins slice_cell $folder
        cell_pin slice_cell DL
    }} $slice_cases]
}

# rails carried to a metal2 line
# VSS spans y 0.135 to 0.545, so a via at x 5.565 on a cell placed at y 100
# lands at 100.34 and the metal1 runs from the edge at 4.685 to 5.565 + 0.16.
check "slice: a rail carried right ends 0.16 um past its via, which sits on the rail's centre" {
    set script {
        read_cell_pins slice_cell %s
        set centre [rail_to_line slice_cell VSS 100 4.685 5.565]
        list $centre $painted
    }
    lassign [slice_run [format $script $slice_cases]] centre painted
    lassign [lindex $painted 0] layer x0 y0 x1 y1
    lassign [lindex $painted 1] via vx0 vy0 vx1 vy1
    expr {abs($centre - 100.34) < 1e-9 && $layer eq "metal1" && $x0 == 4.685 && $x1 == 5.725
        && $y0 == 100.135 && $y1 == 100.545 && $via eq "via1" && $vx0 == 5.435 && $vx1 == 5.695
        && $vy0 == 100.210 && $vy1 == 100.470}
}

check "slice: a rail carried left starts 0.16 um before its via" {
    set script {
        read_cell_pins slice_cell %s
        rail_to_line slice_cell RST 0 0.205 -0.4
        lindex $painted 0
    }
    lassign [slice_run [format $script $slice_cases]] layer x0 y0 x1 y1
    expr {$layer eq "metal1" && $x0 == -0.56 && $x1 == 0.205 && $y0 == 3.57 && $y1 == 3.89}
}

check "slice: a pin on metal2 is no rail to carry" {
    slice_refused "BL on metal2, not on a metal1 rail" [format {
        read_cell_pins slice_cell %s
        rail_to_line slice_cell BL 0 2.24 3
    } $slice_cases]
}

check "slice: a rail narrower than a via1 is refused" {
    slice_refused "THIN rail 0.150 um tall, too narrow for a via1" [format {
        read_cell_pins slice_cell %s
        rail_to_line slice_cell THIN 0 2.24 3
    } $slice_cases]
}
