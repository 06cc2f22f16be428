source [file join [file dirname [file normalize [info script]]] common.tcl]

# x positions of contacts in a row of pitch pitch between left and right
proc contact_row {left right size pitch} {
    set count [expr {int(floor(($right - $left - $size) / $pitch + 1e-6)) + 1}]
    set used [expr {($count - 1) * $pitch + $size}]
    set start [to_grid [expr {$left + ($right - $left - $used) / 2.0}]]
    set row {}
    for {set i 0} {$i < $count} {incr i} {
        lappend row [expr {$start + $i * $pitch + $size / 2.0}]
    }
    return $row
}

# A tap of type tap with contacts of type contact in one row at height y.
# Metal1 contacts go at mcon_y, except where they would land on a via1.
proc tap_row {tap contact left right bottom top y mcon_y {keep_out {}}} {
    global rule
    set hl [expr {$rule(licon) / 2.0}]
    paint_rect $tap $left $bottom $right $top
    set inner_left [expr {$left + $rule(tap_licon)}]
    set inner_right [expr {$right - $rule(tap_licon)}]
    set row [contact_row $inner_left $inner_right $rule(licon) [expr {$rule(licon) + $rule(licon_space)}]]
    foreach x $row {
        paint_centered $contact $x $y $hl $hl
    }
    set li_left [expr {[lindex $row 0] - $hl - $rule(li_licon_end)}]
    set li_right [expr {[lindex $row end] + $hl + $rule(li_licon_end)}]
    paint_rect li $li_left [expr {min($y, $mcon_y) - $hl}] $li_right [expr {max($y, $mcon_y) + $hl}]
    foreach x [contact_row $li_left $li_right $rule(mcon) [expr {$rule(mcon) + $rule(mcon_space)}]] {
        set clear 1
        foreach {from to} $keep_out {
            if {$x + $hl > $from && $x - $hl < $to} { set clear 0 }
        }
        if {$clear} {
            paint_centered mcon $x $mcon_y $hl $hl
        }
    }
    return $row
}

proc strap {name} {
    global plan rule strap
    strap_plan
    foreach key [array names plan] { set $key $plan($key) }
    set width $strap(width)
    set hl [expr {$rule(licon) / 2.0}]
    set via [expr {$rule(via1) / 2.0}]
    set half_tap [expr {$hl + $rule(tap_licon)}]
    set vdd_x $strap(vdd_x)
    set vss_x $strap(vss_x)

    new_cell $name

    # Wells, as in the bitcell row. The separator is drawn whole, over the
    # mirrored row's half, so that the n-tap on the shared edge sits in n-well
    # in a lone strap too.
    paint_rect pwell 0 0 $width $nwell_bot
    paint_rect nwell 0 $nwell_bot $width $nwell_top
    paint_rect pwell 0 $nwell_top $width $strip_top
    paint_rect nwell 0 $strip_top $width [expr {2 * $height - $strip_top}]

    # own piece of the row's deep n-well, over the wells and the ground tap
    paint_rect dnwell 0 [expr {-$half_tap}] $width [expr {2 * $height - $strip_top}]

    # rails that pass through
    paint_rect poly 0 $gate_bot $width $gate_top
    paint_rect metal1 0 [expr {-$vss_half}] $width $vss_half
    paint_rect metal1 0 $wl_bot $width $wl_top
    paint_rect metal1 0 $body_bot $width $body_top

    # Body tap of the access strip, between the word line and the separator.
    # Magic rebuilds p-well from a GDS as taps grown by ptap_nwell with gaps
    # up to nwell_width closed, so a tap at the least spacing would bridge
    # the separator and join BODY0 to BODY1. The tap keeps well_gap more.
    set bottom [expr {$gate_top + $rule(poly_tap)}]
    set top [expr {$strip_top - $rule(ptap_nwell) - $rule(well_gap)}]
    tap_row psd psc $strap(tap_left) $strap(tap_right) $bottom $top \
        [expr {($bottom + $top) / 2.0}] $body_c

    # ground tap of the pull-down p-well, on the shared centre line
    set keep [list [expr {$vss_x - $via}] [expr {$vss_x + $via}]]
    tap_row psd psc $strap(tap_left) $strap(tap_right) [expr {-$half_tap}] $half_tap 0 0 $keep
    paint_rect metal1 [expr {$vss_x - $via - $rule(via1_metal_end)}] [expr {-$via}] \
        [expr {$vss_x + $via + $rule(via1_metal_end)}] $via
    paint_centered via1 $vss_x 0 $via $via

    # n-well tap of the pull-ups, one column of contacts
    set bottom [expr {$nwell_bot + $rule(ntap_nwell)}]
    set top [expr {$nwell_top - $rule(ntap_nwell)}]
    paint_rect nsd [expr {$vdd_x - $half_tap}] $bottom [expr {$vdd_x + $half_tap}] $top
    set cb [expr {$bottom + $rule(diff_licon_end)}]
    set ct [expr {$top - $rule(diff_licon_end)}]
    paint_rect nsc [expr {$vdd_x - $hl}] $cb [expr {$vdd_x + $hl}] $ct
    paint_rect li [expr {$vdd_x - $hl}] [expr {$cb - $rule(li_licon_end)}] \
        [expr {$vdd_x + $hl}] [expr {$ct + $rule(li_licon_end)}]
    set mcon_y [expr {$pu_c - $via - $rule(m1_space)}]
    set via_y [expr {$pu_c + $hl}]
    paint_rect metal1 [expr {$vdd_x - $via}] [expr {$mcon_y - $hl - $rule(m1_mcon_end)}] \
        [expr {$vdd_x + $via}] [expr {$via_y + $via + $rule(via1_metal_end)}]
    paint_centered mcon $vdd_x $mcon_y $hl $hl
    paint_centered via1 $vdd_x $via_y $via $via

    # n-well tap of the separator, on the top edge that two rows share
    paint_rect nsd [expr {$vss_x - $half_tap}] [expr {$height - $half_tap}] \
        [expr {$vss_x + $half_tap}] [expr {$height + $half_tap}]
    paint_centered nsc $vss_x $height $hl $hl
    paint_centered li $vss_x $height [expr {$hl + $rule(li_licon_end)}] $hl
    paint_rect metal1 [expr {$vdd_x - $via - $rule(via1_metal_end)}] [expr {$height - $via}] \
        [expr {$vss_x + $hl + $rule(m1_mcon_end)}] [expr {$height + $via}]
    paint_centered mcon $vss_x $height $hl $hl
    paint_centered via1 $vdd_x $height $via $via

    # metal2 supplies along the column, covering the vias on the edges
    set reach [expr {$via + $rule(via1_metal_end)}]
    paint_rect metal2 [expr {$vdd_x - $via}] [expr {-$reach}] [expr {$vdd_x + $via}] [expr {$height + $reach}]
    paint_rect metal2 [expr {$vss_x - $via}] [expr {-$reach}] [expr {$vss_x + $via}] [expr {$height + $reach}]

    # ports
    set pin 0.3
    pin_label BODY metal1 0 $body_bot $pin $body_top
    pin_label VDD metal2 [expr {$vdd_x - $via}] [expr {$height - $pin}] [expr {$vdd_x + $via}] $height
    pin_label VSS metal2 [expr {$vss_x - $via}] [expr {$height - $pin}] [expr {$vss_x + $via}] $height

    finish_cell $name
}

generate {strap strap}
