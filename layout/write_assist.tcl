source [file join [file dirname [file normalize [info script]]] common.tcl]

# Rows from the bottom edge: header, VDD rail with n-taps, clamp, pull-down,
# VSS rail with p-taps. Every device is a stack of fingers whose gates run
# across the cell (assist_plan in layout/common.tcl). Drains meet VDDC on
# metal2 at the column's VDDC line, sources a metal1 bus on the right that
# runs to the device's rail. WA enters on metal2 at the left of the bottom
# edge and the rails run the full width.

# Gate contact in the WA channel, centred at height y. Its poly keeps half
# the poly spacing from the edge so that the next column may abut here.
proc assist_wa_contact {y} {
    global assist
    paint_rect poly $assist(spine_left) [expr {$y - 0.165}] $assist(spine_right) [expr {$y + 0.165}]
    paint_rect li $assist(pc_left) [expr {$y - 0.175}] $assist(pc_right) [expr {$y + 0.175}]
    paint_rect metal1 $assist(wa_left) [expr {$y - 0.17}] $assist(wa_right) [expr {$y + 0.17}]
    paint_rect pc $assist(pc_left) [expr {$y - 0.085}] $assist(pc_right) [expr {$y + 0.085}]
    paint_rect mcon $assist(pc_left) [expr {$y - 0.085}] $assist(pc_right) [expr {$y + 0.085}]
    paint_rect via1 $assist(wa_left) [expr {$y - 0.13}] $assist(wa_right) [expr {$y + 0.13}]
}

# gate contact of the clamp, joined in li to its drain row at height y
proc assist_diode_contact {y} {
    global assist
    paint_rect poly $assist(spine_left) [expr {$y - 0.165}] $assist(spine_right) [expr {$y + 0.165}]
    paint_rect pc $assist(pc_left) [expr {$y - 0.085}] $assist(pc_right) [expr {$y + 0.085}]
    paint_rect li [expr {$assist(pc_left) - 0.08}] [expr {$y - 0.085}] [expr {$assist(li_left) + 0.1}] [expr {$y + 0.085}]
}

# One device as drawn from its plan. Returns the rows of its sources.
proc assist_device {device diffusion contact} {
    global assist
    set fingers $assist($device,fingers)
    set rows $assist($device,rows)
    set count [llength $fingers]
    set left $assist(diff_left)
    set length $assist($device,length)

    # fingers meet in the middle of a contact row, or at the jog
    set edges [list $assist($device,bottom)]
    for {set k 1} {$k < $count} {incr k} {
        if {[lindex $fingers $k] != [lindex $fingers [expr {$k - 1}]]} {
            lappend edges $assist($device,jog)
        } else {
            lappend edges [lindex $rows $k]
        }
    }
    lappend edges $assist($device,top)
    for {set k 0} {$k < $count} {incr k} {
        set bottom [lindex $edges $k]
        set top [lindex $edges [expr {$k + 1}]]
        set right [expr {$left + [lindex $fingers $k]}]
        paint_rect $diffusion $left $bottom $right $top
        set gate [lindex $assist($device,gates) $k]
        paint_rect poly $assist(spine_left) $gate [expr {$right + 0.13}] [expr {$gate + $length}]
    }
    paint_rect poly $assist(spine_left) [lindex $assist($device,gates) 0] \
        $assist(spine_right) [expr {[lindex $assist($device,gates) end] + $length}]

    set sources {}
    for {set k 0} {$k <= $count} {incr k} {
        set y [lindex $rows $k]
        set narrow [lindex $fingers [expr {min($k, $count - 1)}]]
        if {$k > 0} {
            set narrow [expr {min($narrow, [lindex $fingers [expr {$k - 1}]])}]
        }
        set right [expr {$left + $narrow}]
        paint_rect $contact [expr {$left + 0.06}] [expr {$y - 0.085}] [expr {$right - 0.06}] [expr {$y + 0.085}]
        if {[lindex $assist($device,kinds) $k] eq "drain"} {
            paint_rect li $assist(li_left) [expr {$y - 0.085}] \
                [expr {max($right + 0.02, $assist(drain_mcon_right))}] [expr {$y + 0.085}]
            paint_rect metal1 $assist(li_left) [expr {$y - 0.17}] $assist(via_right) [expr {$y + 0.17}]
            paint_rect mcon [expr {$assist(li_left) + 0.03}] [expr {$y - 0.085}] \
                $assist(drain_mcon_right) [expr {$y + 0.085}]
            paint_rect via1 $assist(via_left) [expr {$y - 0.13}] $assist(via_right) [expr {$y + 0.13}]
            if {$device eq "clamp"} {
                assist_diode_contact $y
            } else {
                assist_wa_contact $y
            }
        } else {
            paint_rect li $assist(li_left) [expr {$y - 0.085}] \
                [expr {max($right + 0.02, $assist(bus_right) - 0.03)}] [expr {$y + 0.085}]
            paint_rect mcon [expr {$assist(bus_left) + 0.03}] [expr {$y - 0.085}] \
                [expr {$assist(bus_right) - 0.03}] [expr {$y + 0.085}]
            lappend sources $y
        }
    }
    return $sources
}

# The n-tap stops short of the side edges so that the n-well encloses it in
# a lone copy, while rails and wells run through to join abutted copies.
# The metal1 contacts leave a gap at keep_out, where the bitcell above has
# its own ground contact on the shared edge.
proc assist_tap_rail {tap contact y0 width inset {keep_out {}}} {
    paint_rect $tap $inset $y0 [expr {$width - $inset}] [expr {$y0 + 0.41}]
    paint_rect li 0 $y0 $width [expr {$y0 + 0.41}]
    paint_rect metal1 0 [expr {$y0 - 0.035}] $width [expr {$y0 + 0.445}]
    set x0 [expr {max(0.1, $inset + 0.12)}]
    paint_rect $contact $x0 [expr {$y0 + 0.12}] [expr {$width - $x0}] [expr {$y0 + 0.29}]
    set pieces [list $x0 [expr {$width - $x0}]]
    if {$keep_out ne ""} {
        lassign $keep_out from to
        set pieces [list $x0 $from $to [expr {$width - $x0}]]
    }
    foreach {left right} $pieces {
        if {$right - $left >= 0.17} {
            paint_rect mcon $left [expr {$y0 + 0.12}] $right [expr {$y0 + 0.29}]
        }
    }
}

proc write_assist {name width vddc_x} {
    global assist
    assist_plan $width $vddc_x
    set height $assist(height)
    set vdd_bottom $assist(vdd_bottom)
    set vss_bottom $assist(vss_bottom)
    set bus_left $assist(bus_left)
    set bus_right $assist(bus_right)

    new_cell $name

    # header, sources up to the VDD rail
    set sources [assist_device hdr pdiff pdc]
    paint_rect metal1 $bus_left [expr {[lindex $sources 0] - 0.145}] $bus_right $vdd_bottom

    # VDD rail
    assist_tap_rail nsd nsc $vdd_bottom $width 0.18

    # clamp, sources down to the VDD rail
    set sources [assist_device clamp pdiff pdc]
    paint_rect metal1 $bus_left [expr {$vdd_bottom + 0.41}] $bus_right [expr {[lindex $sources end] + 0.145}]
    paint_rect nwell 0 0 $width $assist(nwell_top)

    # pull-down, sources up to the VSS rail
    set sources [assist_device pull ndiff ndc]
    paint_rect metal1 $bus_left [expr {[lindex $sources 0] - 0.145}] $bus_right $vss_bottom

    # VSS rail
    set clear [expr {0.085 + 0.19}]
    assist_tap_rail psd psc $vss_bottom $width 0 \
        [list [to_grid [expr {$vddc_x - $clear}]] [to_grid [expr {$vddc_x + $clear}]]]

    # WA and VDDC on metal2
    paint_rect metal2 $assist(wa_left) 0 $assist(wa_right) $assist(wa_top)
    paint_rect metal2 $assist(via_left) $assist(vddc_bottom) $assist(via_right) $height

    # pins
    pin_label WA metal2 $assist(wa_left) 0 $assist(wa_right) 0.3
    pin_label VDDC metal2 $assist(via_left) [expr {$height - 0.3}] $assist(via_right) $height
    pin_label VDD metal1 0 [expr {$vdd_bottom - 0.035}] $width [expr {$vdd_bottom + 0.445}]
    pin_label VSS metal1 0 [expr {$vss_bottom - 0.035}] $width $height

    # rows that the tile continues under its strap column
    property nwell_top [format %.3f $assist(nwell_top)]
    property vdd_rail [format "%.3f %.3f" [expr {$vdd_bottom - 0.035}] [expr {$vdd_bottom + 0.445}]]
    property vss_rail [format "%.3f %.3f" [expr {$vss_bottom - 0.035}] $height]
    property height [format %.3f $height]

    finish_cell $name
    foreach device {hdr clamp pull} {
        set widths [lsort -unique -real -decreasing $assist($device,fingers)]
        set count [llength $assist($device,fingers)]
        puts "write_assist $device: $count [expr {$count == 1 ? "finger" : "fingers"}] of [join $widths { and }] / $assist($device,length) um"
    }
    puts [format "write_assist %s: width %.3f um, height %.3f um" $name $width $height]
    return [list $width $height]
}

# one cell under each bitcell column, VDDC under the column's VDDC line
generate {
    bitcell_plan
    write_assist write_assist $plan(width) $plan(cx)
}
