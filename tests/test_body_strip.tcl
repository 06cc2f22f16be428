source [file join $project_root bench body_current.tcl]

set strip_root [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] body_strip_[pid]]
set strip_cells [file join $test_root cases body_cells]

# A core .mag of ROWS rows by COLUMNS bitcells of the cells in
# tests/cases/body_cells, in their units of 5 nm, with a strap before each
# column named in STRAPS (COLUMNS names the place after the last), side
# margins of p-well and a BODY label on each row. Odd rows are mirrored.
# EXTRA lines go before << end >>.
proc strip_core {name columns straps {rows 2} {extra {}} {labels 1}} {
    global strip_root strip_cells
    file mkdir $strip_root
    foreach cell {bitcell strap} {
        file copy -force [file join $strip_cells $cell.mag] [file join $strip_root $cell.mag]
    }
    set margin 41
    set height 1057
    set uses {}
    set x $margin
    for {set column 0} {$column <= $columns} {incr column} {
        if {$column in $straps} {
            lappend uses [list strap $x]
            incr x 272
        }
        if {$column < $columns} {
            lappend uses [list bitcell $x $column]
            incr x 448
        }
    }
    set right [expr {$x + $margin}]
    set text "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< pwell >>\n"
    set placed ""
    set count 0
    for {set row 0} {$row < $rows} {incr row} {
        set mirrored [expr {$row % 2}]
        set y [expr {3819 + ($row + $mirrored) * $height}]
        set sign [expr {$mirrored ? -1 : 1}]
        set a [expr {$y + $sign * 643}]
        set b [expr {$y + $sign * 973}]
        set low [expr {min($a, $b)}]
        set high [expr {max($a, $b)}]
        append text "rect 0 $low $margin $high\nrect $x $low $right $high\n"
        foreach use $uses {
            lassign $use cell at column
            set instance [expr {$cell eq "strap" ? "strap_[incr count]" : "cell_${row}_$column"}]
            append placed "use $cell  $instance\ntimestamp 0\ntransform 1 0 $at 0 $sign $y\nbox 0 0 448 1057\n"
        }
        if {$labels} {
            set label_y [expr {$y + $sign * 950}]
            lappend extra "<< labels >>" "rlabel metal1 0 [expr {$label_y - 23}] 41 [expr {$label_y + 23}] 0 BODY$row"
        }
    }
    append text $placed [join $extra \n] "\n<< end >>\n"
    set path [file join $strip_root $name.mag]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc strip_far {path} {
    set rows [strip::rows $path]
    dict get [strip::ladder $rows] farthest 0
}

proc strip_near {a b {tolerance 1e-6}} {
    expr {abs($a - $b) <= $tolerance}
}

# taps and farthest points

# Straps after every fourth column and the last leave the left end free:
# 0.205 um of margin, four cells and the strap's 0.135 um before its tap.
check "strip: free left end is the farthest point with straps after the columns" {
    set far [strip_far [strip_core after 6 {4 6}]]
    expr {[strip_near [dict get $far distance] 9.30] && [dict get $far tied] eq "right"
        && [dict get $far node] eq "strip0_0_0"}
}

check "strip: a strap before column 0 ties both ends of every span" {
    set path [strip_core both 8 {0 4 8}]
    set far [strip_far $path]
    set pieces [strip::pieces [lindex [strip::rows $path] 0]]
    expr {[strip_near [dict get $far distance] 4.615] && [dict get $far tied] eq "both"
        && [lsort -unique [lmap piece $pieces {dict get $piece tied}]] eq {both left right}}
}

check "strip: the longer span is found with the short span first" {
    set far [strip_far [strip_core short_first 6 {0 2 6}]]
    strip_near [dict get $far distance] [expr {(4 * 2.24 + 2 * 0.135) / 2.0}]
}

check "strip: the longer span is found with the long span first" {
    set far [strip_far [strip_core long_first 6 {0 4 6}]]
    strip_near [dict get $far distance] [expr {(4 * 2.24 + 2 * 0.135) / 2.0}]
}

check "strip: the mirrored row has the taps and extent of the row below it" {
    set rows [strip::rows [strip_core mirrored 6 {0 4 6}]]
    lassign $rows first second
    expr {[dict get $first taps] eq [dict get $second taps] && [dict get $first extent] eq [dict get $second extent]
        && [dict get $second net] eq "BODY1" && [strip_near [dict get $first width] 1.65]}
}

check "strip: a tap at the very end leaves no end piece there" {
    set path [strip_core edge 4 {0 4}]
    set info [lindex [strip::rows $path] 0]
    set info [dict replace $info extent [list [lindex [dict get $info taps] 0 0] [lindex [dict get $info taps] end 1]]]
    expr {[llength [strip::pieces $info]] == 1}
}

# The tile of tests/fixtures/bitcell_tile, generated before the strap
# column before column 0, has one strap after its two columns: its strip
# runs free for the margin, two cells and the strap's edge before the tap.
check "strip: the generated tile with one strap after its columns has its far point at the free end" {
    global test_root
    set rows [strip::rows [file join $test_root fixtures bitcell_tile bitcell_tile.mag]]
    set far [dict get [strip::ladder $rows] farthest 1]
    expr {[llength $rows] == 2 && [strip_near [dict get $far distance] [expr {0.205 + 2 * 2.24 + 0.135}]]
        && [dict get $far tied] eq "right" && [llength [dict get [lindex $rows 1] taps]] == 1}
}

# ladder

# The sections of each piece add up to its squares, and the diodes to the
# strip's area and to its two long edges plus each free end.
check "strip: the ladder holds the whole strip once" {
    set rows [strip::rows [strip_core totals 6 {4 6} 1]]
    set ladder [strip::ladder $rows]
    set info [lindex $rows 0]
    set width [dict get $info width]
    lassign [dict get $info extent] left right
    set area 0.0
    set perimeter 0.0
    foreach line [dict get $ladder lines] {
        if {[regexp {area=(\S+) perim=(\S+)} $line -> a p]} {
            set area [expr {$area + $a}]
            set perimeter [expr {$perimeter + $p}]
        }
    }
    set squares 0.0
    foreach line [dict get $ladder lines] {
        if {[regexp {\*([0-9.e+-]+)\}$} $line -> share]} {
            set squares [expr {$squares + $share}]
        }
    }
    set tapped 0.0
    foreach tap [dict get $info taps] {
        set tapped [expr {$tapped + [lindex $tap 1] - [lindex $tap 0]}]
    }
    expr {[strip_near $area [expr {($right - $left) * $width}] 1e-4]
        && [strip_near $perimeter [expr {2 * ($right - $left) + 2 * $width}] 1e-4]
        && [strip_near $squares [expr {($right - $left - $tapped) / $width}] 1e-3]}
}

check "strip: each span carries the sheet resistance of the kit's corner and its temperature law" {
    set ladder [strip::ladder [strip::rows [strip_core law 4 {0 4} 1]]]
    set line [lsearch -inline [dict get $ladder lines] rstrip*]
    expr {[string first "sw_pw_rs*sw_pw_rs_mc" $line] > 0 && [string first "temper-30" $line] > 0}
}

check "strip: the farthest node of a span lies at its middle" {
    set path [strip_core middle 4 {0 4} 1]
    set ladder [strip::ladder [strip::rows $path] VDD 4]
    set far [dict get $ladder farthest 0]
    set position [lsearch -inline -index 0 [dict get $ladder positions 0] [dict get $far node]]
    strip_near [lindex $position 1] [expr {([dict get $far from] + [dict get $far to]) / 2.0}]
}

check "strip: every diode gets its series resistance zeroed" {
    set ladder [strip::ladder [strip::rows [strip_core zeroed 4 {0 4}]]]
    expr {[llength [strip::control $ladder]] == [llength [lsearch -all [dict get $ladder lines] x*]]
        && [lindex [strip::control $ladder] 0] eq "altermod xtap0_0:diodeint rs=0"}
}

# access diffusions of a row, read from the same layout

check "body_current: the storage diffusion of the QB device of row 0 sits at VDD and the rest at ground" {
    set found [body_current::diffusions [strip_core diffusions 4 {0 4}] 0]
    set high {}
    foreach item $found {
        if {[dict get $item emitter] eq "vdd"} {
            lappend high [dict get $item column]
        }
    }
    expr {[llength $found] == 16 && $high eq {0 1 2 3}}
}

check "body_current: a row without bitcells fails" {
    fails { body_current::diffusions [strip_core no_row 4 {0 4} 2] 5 }
}

# inputs that must fail

check "strip: a layout without straps fails" {
    fails { strip::ladder [strip::rows [strip_core bare 4 {}]] }
}

check "strip: an odd section count fails" {
    fails { strip::ladder [strip::rows [strip_core odd 4 {0 4}]] VDD 5 }
}

check "strip: a missing layout fails" {
    fails { strip::rows [file join $strip_root absent.mag] }
}

check "strip: a garbled rectangle fails" {
    fails { strip::rows [strip_core garbled 4 {0 4} 2 {"<< metal1 >>" "rect 0 0 41 x"}] }
}

check "strip: a layout that ends early fails" {
    set path [strip_core early 4 {0 4}]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle [string range $text 0 [string first "<< end >>" $text]-1]
    close $handle
    fails { strip::rows $path }
}

check "strip: a strip broken between two cells fails" {
    set path [strip_core broken 4 {0 4}]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set moved [string map {"transform 1 0 1657 0 1 3819" "transform 1 0 1757 0 1 3819"} $text]
    set handle [open $path w]
    puts -nonewline $handle $moved
    close $handle
    expr {$moved ne $text && [fails { strip::rows $path }]}
}

check "strip: a row without its BODY label fails" {
    fails { strip::rows [strip_core unlabelled 4 {0 4} 2 {} 0] }
}

check "strip: a cell drawn in another process fails" {
    set path [strip_core other 4 {0 4}]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle [string map {"tech sky130A" "tech nokit"} $text]
    close $handle
    fails { strip::rows $path }
}

file delete -force $strip_root
