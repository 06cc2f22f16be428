source [file join $project_root bench geometry.tcl]

set geometry_root [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] geometry_[pid]]
set geometry_netlist [file join $test_root cases geometry_tile.spice]

# The fixture bitcell_tile.mag is build/mag/bitcell_tile.mag as Magic wrote it
# in the build by make layout netlists benches of 2026-12-25 04:52:57 UTC,
# from the sizing table with pull-up 2.4/0.15, pull-down 0.42/0.45 and access
# 0.42/0.4. The bench names the subcircuit after the layout's file, so every
# layout here is called bitcell_tile.mag.
set geometry_fixture [file join $test_root fixtures bitcell_tile.mag]

# run the bench as signoff does, returning its exit code, figures and output
proc geometry_run {layout {netlist ""}} {
    global env project_root geometry_netlist
    if {$netlist eq ""} {
        set netlist $geometry_netlist
    }
    set saved [array get env SIGNOFF_NETLIST]
    if {$netlist eq "unset"} {
        unset -nocomplain env(SIGNOFF_NETLIST)
    } else {
        set env(SIGNOFF_NETLIST) $netlist
    }
    set code [catch {exec tclsh [file join $project_root bench geometry.tcl] $layout 2>@1} output]
    unset -nocomplain env(SIGNOFF_NETLIST)
    array set env $saved

    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    list $code $figures $output
}

proc geometry_fails {pattern layout {netlist ""}} {
    lassign [geometry_run $layout $netlist] code figures output
    expr {$code != 0 && ![dict size $figures] && [string match -nocase *$pattern* $output]}
}

# a layout of bitcell uses, each {row column a c e f}, with the other lines
# of a Magic tile around them
proc geometry_layout {name cells {header {tech sky130A magscale {1 2}}}} {
    global geometry_root
    set folder [file join $geometry_root $name]
    file delete -force $folder
    file mkdir $folder
    set lines [list magic]
    foreach {key value} $header {
        lappend lines "$key $value"
    }
    lappend lines "timestamp 1798174377" "<< checkpaint >>" "rect -403 -403 1653 6403"
    lappend lines "use write_assist  assist_0" "timestamp 1798174377" "transform 1 0 41 0 1 0" "box 0 0 448 3819"
    foreach cell $cells {
        lassign $cell row column a c e f
        lappend lines "use bitcell  cell_${row}_$column" "timestamp 1798174376" \
            "transform $a 0 $c 0 $e $f" "box -9 -23 457 1057"
    }
    lappend lines "<< labels >>" "rlabel metal1 625 -259 725 -159 0 VDD" "port 15 nsew" "<< end >>"
    set path [file join $folder bitcell_tile.mag]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# a grid of cells at the given column and row origins, with the signs of the
# columns and rows
proc geometry_grid {columns rows {column_signs {}} {row_signs {}}} {
    set cells {}
    set row 0
    foreach y $rows {
        set e [expr {[llength $row_signs] ? [lindex $row_signs $row] : ($row % 2 ? -1 : 1)}]
        set column 0
        foreach x $columns {
            set a [expr {[llength $column_signs] ? [lindex $column_signs $column] : 1}]
            lappend cells [list $row $column $a $x $e $y]
            incr column
        }
        incr row
    }
    return $cells
}

proc geometry_text {name text} {
    global geometry_root
    set folder [file join $geometry_root $name]
    file delete -force $folder
    file mkdir $folder
    set path [file join $folder bitcell_tile.mag]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc geometry_netlist_text {name text} {
    global geometry_root
    set folder [file join $geometry_root $name]
    file mkdir $folder
    set path [file join $folder tile.spice]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# a tile netlist with the two access devices of each cell on its wordline
proc geometry_access_netlist {rows columns} {
    set lines [list "* tile of $rows rows and $columns columns" ".subckt bitcell_tile BL0 WL0 VSS"]
    set number 0
    for {set row 0} {$row < $rows} {incr row} {
        for {set device 0} {$device < 2 * $columns} {incr device} {
            lappend lines "X$number BL$device WL$row node$number BODY$row sky130_fd_pr__nfet_01v8 w=0.42 l=0.4"
            incr number
        }
    }
    lappend lines ".ends bitcell_tile"
    join $lines \n
}

proc geometry_read {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

set geometry_tile [geometry_grid {41 489} {3819 5933}]

# the tile of the build
check "geometry of the built tile is 2.240 x 5.285 um, 11.8384 um2, four cells" {
    lassign [geometry_run $geometry_fixture] code figures
    expr {$code == 0 && [dict get $figures bitcell_width_um] eq "2.240"
        && [dict get $figures bitcell_height_um] eq "5.285"
        && [dict get $figures bitcell_um2] eq "11.8384" && [dict get $figures bitcells] == 4}
}

# Hand calculation of bitcell_plan at pull-up 2.4/0.15, pull-down 0.42/0.45
# and access 0.42/0.4. Across the cell the pull-up row holds four gates, two
# end contact rows of gate spacing, contact and diffusion beyond it, three
# inner contact rows of a contact with the gate spacing on both sides, and
# half the diffusion spacing at each edge. Up the cell, from the pull-down
# centre line, lie the gate overhang and half the poly spacing, the pull-down,
# a clearance of overhang and poly spacing on either side of the lower gate
# pad, one pull-up finger, the same clearance, the upper pad, the access
# diffusion at the poly contact's spacing from the pad's contact, the access
# device with a contact row at each end, the n-diffusion to n-well spacing
# and half the n-well separator.
proc geometry_hand {} {
    set licon 0.17
    set licon_gate 0.055
    set diff_licon 0.04
    set diff_licon_end 0.06
    set diff_space 0.27
    set gate_overhang 0.13
    set poly_space 0.21
    set poly_licon 0.05
    set pc_diff 0.19
    set ndiff_nwell 0.34
    set nwell_width 0.84
    set pu_w 2.4
    set pu_l 0.15
    set pd_w 0.42
    set ax_l 0.4

    set end [expr {$licon_gate + $licon + $diff_licon}]
    set inner [expr {2 * $licon_gate + $licon}]
    set width [expr {2 * $end + 3 * $inner + 4 * $pu_l + $diff_space}]

    set clear [expr {$gate_overhang + $poly_space}]
    set pad [expr {$licon + 2 * $poly_licon}]
    set access_end [expr {$licon_gate + $licon + $diff_licon_end}]
    set height [expr {$gate_overhang + $poly_space / 2.0 + $pd_w + 2 * $clear + $pad + $pu_w / 2
        + $clear + $pad - $poly_licon + $pc_diff + 2 * $access_end + $ax_l
        + $ndiff_nwell + $nwell_width / 2}]
    list $width $height
}

check "geometry hand calculation gives 2.240 x 5.285 um" {
    lassign [geometry_hand] width height
    expr {abs($width - 2.240) < 1e-9 && abs($height - 5.285) < 1e-9}
}

check "geometry hand calculation equals bitcell_plan at the same sizes" {
    lassign [geometry_hand] width height
    set child [layout_interp [file join $test_root cases geometry_sizes.tcl] {}]
    set status [catch {
        $child eval bitcell_plan
        list [$child eval {set plan(width)}] [$child eval {set plan(height)}]
    } plan]
    interp delete $child
    expr {!$status && abs([lindex $plan 0] - $width) < 1e-9 && abs([lindex $plan 1] - $height) < 1e-9}
}

check "geometry of the built tile equals the hand calculation" {
    lassign [geometry_hand] width height
    lassign [geometry_run $geometry_fixture] code figures
    expr {$code == 0 && abs([dict get $figures bitcell_um2] - $width * $height) < 1e-4}
}

# a pitch just past the 10 um2 of the row must read as such, not as a
# hundredth or a hundred times of it
check "geometry of a 2.000 x 5.005 um pitch is 10.0100 um2" {
    set layout [geometry_layout past_limit [geometry_grid {41 441} {3819 5821}]]
    lassign [geometry_run $layout] code figures
    expr {$code == 0 && [dict get $figures bitcell_um2] eq "10.0100"
        && [dict get $figures bitcell_width_um] eq "2.000" && [dict get $figures bitcell_height_um] eq "5.005"}
}

check "geometry at magscale 1 1 with halved units gives the same pitch" {
    set cells [geometry_grid {20 244} {1909 2966}]
    set layout [geometry_layout lambda_units $cells {tech sky130A magscale {1 1}}]
    lassign [geometry_run $layout] code figures
    expr {$code == 0 && [dict get $figures bitcell_width_um] eq "2.240"
        && [dict get $figures bitcell_height_um] eq "5.285"}
}

# row and column orientation
check "geometry of upright rows takes the distance of their origins" {
    set layout [geometry_layout upright [geometry_grid {41 489} {3819 4876} {} {1 1}]]
    lassign [geometry_run $layout] code figures
    expr {$code == 0 && [dict get $figures bitcell_height_um] eq "5.285"}
}

check "geometry of mirrored columns takes half the distance of their origins" {
    set layout [geometry_layout mirrored_columns [geometry_grid {41 937} {3819 5933} {1 -1}]]
    lassign [geometry_run $layout] code figures
    expr {$code == 0 && [dict get $figures bitcell_width_um] eq "2.240"}
}

check "geometry of four rows mirrored in pairs" {
    set layout [geometry_layout four_rows [geometry_grid {41 489} {3819 5933 5933 8047}]]
    set netlist [geometry_netlist_text four_rows [geometry_access_netlist 4 2]]
    lassign [geometry_run $layout $netlist] code figures
    expr {$code == 0 && [dict get $figures bitcell_height_um] eq "5.285" && [dict get $figures bitcells] == 8}
}

# unequal pitches, in both orders
check "geometry refuses column gaps of 448 then 460 units" {
    geometry_fails "not on one column pitch" [geometry_layout gaps_narrow_first [geometry_grid {41 489 949} {3819 5933}]]
}

check "geometry refuses column gaps of 460 then 448 units" {
    geometry_fails "not on one column pitch" [geometry_layout gaps_wide_first [geometry_grid {41 501 949} {3819 5933}]]
}

check "geometry refuses row pairs of 1057 then 1063 units" {
    geometry_fails "not on one row pitch" [geometry_layout rows_narrow_first [geometry_grid {41 489} {3819 5933 5933 8059}]]
}

check "geometry refuses row pairs of 1063 then 1057 units" {
    geometry_fails "not on one row pitch" [geometry_layout rows_wide_first [geometry_grid {41 489} {3819 5945 5945 8059}]]
}

check "geometry refuses mirrored rows that face each other with a gap" {
    geometry_fails "face each other" [geometry_layout facing_gap [geometry_grid {41 489} {3819 5933 5943 8057}]]
}

check "geometry refuses a cell out of line with its row" {
    set cells [lreplace $geometry_tile 1 1 {0 1 1 489 1 3821}]
    geometry_fails "do not line up" [geometry_layout out_of_row $cells]
}

check "geometry refuses a cell out of line with its column" {
    set cells [lreplace $geometry_tile 2 2 {1 0 1 43 -1 5933}]
    geometry_fails "do not line up" [geometry_layout out_of_column $cells]
}

check "geometry refuses columns in the wrong order" {
    geometry_fails "wrong order" [geometry_layout reversed [geometry_grid {489 41} {3819 5933}]]
}

check "geometry refuses a single row" {
    geometry_fails "one row alone" [geometry_layout one_row [geometry_grid {41 489} {3819}]]
}

check "geometry refuses a missing cell of the grid" {
    geometry_fails "not a full grid" [geometry_layout missing_cell [lrange $geometry_tile 0 2]]
}

check "geometry refuses two cells at one place of the grid" {
    geometry_fails "two bitcells at row 1, column 1" [geometry_layout twice [concat $geometry_tile [list [lindex $geometry_tile 3]]]]
}

check "geometry refuses a rotated cell" {
    set layout [geometry_layout rotated $geometry_tile]
    set text [string map {"transform 1 0 489 0 1 3819" "transform 0 -1 489 1 0 3819"} [geometry_read $layout]]
    geometry_fails "rotated" [geometry_text rotated $text]
}

# missing and garbled layouts
check "geometry fails on a missing layout" {
    geometry_fails "no layout" [file join $geometry_root none bitcell_tile.mag]
}

check "geometry fails on an empty layout" {
    geometry_fails "not a Magic layout" [geometry_text empty ""]
}

check "geometry fails on a garbled transform" {
    set text [string map {"transform 1 0 489 0 1 3819" "transform 1 0 489 0 1 38l9"} [geometry_read $geometry_fixture]]
    geometry_fails "six whole numbers" [geometry_text garbled_transform $text]
}

check "geometry fails on a short transform" {
    set text [string map {"transform 1 0 489 0 1 3819" "transform 1 0 489 0 1"} [geometry_read $geometry_fixture]]
    geometry_fails "six whole numbers" [geometry_text short_transform $text]
}

check "geometry fails on a bitcell without a transform" {
    set text [string map {"transform 1 0 489 0 1 3819\n" ""} [geometry_read $geometry_fixture]]
    geometry_fails "has no transform" [geometry_text no_transform $text]
}

check "geometry fails on a layout without magscale" {
    set text [string map {"magscale 1 2\n" ""} [geometry_read $geometry_fixture]]
    geometry_fails "no magscale" [geometry_text no_magscale $text]
}

check "geometry fails on a garbled magscale" {
    set text [string map {"magscale 1 2" "magscale 1 two"} [geometry_read $geometry_fixture]]
    geometry_fails "not a magscale" [geometry_text garbled_magscale $text]
}

check "geometry fails on another technology" {
    set text [string map {"tech sky130A" "tech nokit"} [geometry_read $geometry_fixture]]
    geometry_fails "knows the scale of sky130A only" [geometry_text other_tech $text]
}

check "geometry fails on a layout without bitcells" {
    geometry_fails "places no bitcell" [geometry_layout no_cells {}]
}

check "geometry fails on a bitcell of another name" {
    set text [string map {"use bitcell  cell_1_1" "use bitcell  spare"} [geometry_read $geometry_fixture]]
    geometry_fails "not named cell_ROW_COLUMN" [geometry_text other_name $text]
}

check "geometry fails on an arrayed bitcell" {
    set text [string map {"use bitcell  cell_1_1\n" "use bitcell  cell_1_1\narray 0 1 448 0 0 1057\n"} [geometry_read $geometry_fixture]]
    geometry_fails "is an array" [geometry_text arrayed $text]
}

# the extracted netlist
check "geometry fails without SIGNOFF_NETLIST" {
    geometry_fails "SIGNOFF_NETLIST" $geometry_fixture unset
}

check "geometry fails on a missing netlist" {
    geometry_fails "no netlist" $geometry_fixture [file join $geometry_root none tile.spice]
}

check "geometry fails on a netlist of another cell" {
    set netlist [geometry_netlist_text other_cell [string map {bitcell_tile strap} [geometry_read $geometry_netlist]]]
    geometry_fails "defines bitcell_tile 0 times" $geometry_fixture $netlist
}

check "geometry fails on a netlist that does not end the tile" {
    set netlist [geometry_netlist_text unended [string map {".ends bitcell_tile" ""} [geometry_read $geometry_netlist]]]
    geometry_fails "does not end" $geometry_fixture $netlist
}

check "geometry fails on seven access devices for four cells" {
    set netlist [geometry_netlist_text seven [string map {"X11 BLB1 WL1 " "X11 BLB1 WA1 "} [geometry_read $geometry_netlist]]]
    geometry_fails "holds 7 access devices" $geometry_fixture $netlist
}

check "geometry counts an access device written over two lines" {
    expr {[geometry::access_count [geometry::read_devices $geometry_netlist bitcell_tile]] == 8}
}

file delete -force $geometry_root
