# core_pitches is plain Tcl once the write-assist height is known, so each
# case runs it in a child interpreter of tclsh, without Magic. The bitcell of
# the table pu3.1_pd0.5 is 2.240 x 5.385 um and its strap 1.360 um wide.
proc core_plan {rows columns {assist_height 19.095}} {
    global test_root
    set child [layout_interp [file join $test_root cases layout_sizes_pu3.1_pd0.5.tcl] {} core.tcl]
    set status [catch {
        if {$assist_height ne ""} {
            $child eval [list set assist_cell(height) $assist_height]
        }
        $child eval [list core_pitches $rows $columns]
    } message]
    if {!$status} {
        set result [$child eval {concat [array get pitch] [array get place]}]
    }
    interp delete $child
    if {$status} {
        error $message
    }
    return $result
}

proc core_refused {pattern rows columns {assist_height 19.095}} {
    expr {[catch {core_plan $rows $columns $assist_height} message]
        && [string match -nocase *$pattern* $message]}
}

proc same_um {values expected} {
    if {[llength $values] != [llength $expected]} {
        return 0
    }
    foreach value $values hand $expected {
        if {abs($value - $hand) > 0.0005} {
            return 0
        }
    }
    return 1
}

# sizes
check "core: 2x2 is the tile, 0.205 + 1.36 + 2 x 2.24 + 1.36 + 0.205 wide with its straps at 0.205 and 6.045" {
    set plan [core_plan 2 2]
    expr {[same_um [dict get $plan core_width] 7.61] && [same_um [dict get $plan strap_x] {0.205 6.045}]
        && [same_um [dict get $plan column_x] {1.565 3.805}]}
}

check "core: 16 rows stand 19.095 + 16 x 5.385 + 0.335 tall, odd rows mirrored onto the row below" {
    set plan [core_plan 16 2]
    set rows [dict get $plan row_y]
    expr {[same_um [dict get $plan core_height] 105.59] && [same_um [dict get $plan top] 105.255]
        && [same_um [lrange $rows 0 3] {19.095 29.865 29.865 40.635}]
        && [same_um [lindex $rows 15] 105.255]
        && [dict get $plan row_flip] eq [lrepeat 8 {} v]}
}

check "core: 16 columns have a strap before the first and after every fourth, at 0.205, 10.525, 20.845, 31.165 and 41.485" {
    set plan [core_plan 2 16]
    expr {[same_um [dict get $plan strap_x] {0.205 10.525 20.845 31.165 41.485}]
        && [same_um [lrange [dict get $plan column_x] 3 5] {8.285 11.885 14.125}]
        && [same_um [dict get $plan core_width] [expr {0.41 + 16 * 2.24 + 5 * 1.36}]]}
}

check "core: 5 columns have a strap before the first, after the fourth and after the last" {
    set plan [core_plan 2 5]
    expr {[same_um [dict get $plan strap_x] {0.205 10.525 14.125}]
        && [same_um [dict get $plan core_width] [expr {0.41 + 5 * 2.24 + 3 * 1.36}]]}
}

check "core: 4 columns have a strap on each side" {
    set plan [core_plan 2 4]
    same_um [dict get $plan strap_x] {0.205 10.525}
}

# Farthest point of the strip from a strap column, in bitcell widths, over
# every column count. The strip runs across the core box, and the distance
# is taken from the nearer edge of the nearer strap.
proc farthest_from_strap {plan} {
    set width [dict get $plan bitcell_width]
    set strap [dict get $plan strap_width]
    set edges [list 0]
    foreach x [dict get $plan strap_x] {
        lappend edges $x [expr {$x + $strap}]
    }
    lappend edges [dict get $plan core_width]
    set farthest [expr {[lindex $edges 1] - [lindex $edges 0]}]
    foreach {left right} [lrange $edges 2 end-2] {
        set farthest [expr {max($farthest, ($right - $left) / 2.0)}]
    }
    set farthest [expr {max($farthest, [lindex $edges end] - [lindex $edges end-1])}]
    expr {$farthest / $width}
}

check "core: the first strap lies before column 0 and no strip point is more than two columns from a strap" {
    set good 1
    for {set columns 2} {$columns <= 16} {incr columns} {
        set plan [core_plan 2 $columns]
        set first [lindex [dict get $plan strap_x] 0]
        if {![same_um $first 0.205]
                || $first + [dict get $plan strap_width] > [lindex [dict get $plan column_x] 0] + 0.0005
                || [farthest_from_strap $plan] > 2.0 + 1e-6} {
            set good 0
        }
    }
    set good
}

check "core: 16 columns put the farthest strip point midway in a run of four, 4.48 um from either strap" {
    set plan [core_plan 2 16]
    expr {abs([farthest_from_strap $plan] - 2.0) < 1e-6}
}

check "core: the ring adds 2.015 um on every side" {
    set plan [core_plan 4 3]
    expr {[same_um [dict get $plan tile_width] [expr {[dict get $plan core_width] + 4.03}]]
        && [same_um [dict get $plan tile_height] [expr {[dict get $plan core_height] + 4.03}]]}
}

check "core: the write-assist height sets the foot of row 0" {
    set plan [core_plan 2 2 5.185]
    same_um [lindex [dict get $plan row_y] 0] 5.185
}

# refused sizes
check "core: 16 x 16 builds, 18 rows and 17 columns are refused" {
    expr {![catch {core_plan 16 16}] && [core_refused "even number of rows from 2 to 16" 18 2]
        && [core_refused "2 to 16 columns" 2 17]}
}

check "core: an odd row count is refused, since rows come in mirrored pairs" {
    core_refused "even number of rows" 3 2
}

check "core: no rows, one column and a garbled count are refused" {
    expr {[core_refused "0 rows" 0 2] && [core_refused "1 columns" 2 1]
        && [core_refused "two rows" two 2] && [core_refused "columns" 2 2.5]}
}

check "core: a write-assist cell without its height is refused" {
    core_refused "carries no height" 2 2 ""
}
