source [file join [file dirname [file normalize [info script]]] common.tcl]

proc contact_column {type li x bottom top} {
    global rule
    set hl [expr {$rule(licon) / 2.0}]
    paint_rect $type [expr {$x - $hl}] $bottom [expr {$x + $hl}] $top
    if {$li} {
        paint_rect li [expr {$x - $hl}] [expr {$bottom - $rule(li_licon_end)}] \
            [expr {$x + $hl}] [expr {$top + $rule(li_licon_end)}]
    }
}

proc bitcell {name} {
    global plan rule
    bitcell_plan
    foreach key [array names plan] { set $key $plan($key) }
    set hl [expr {$rule(licon) / 2.0}]
    set li_end [expr {$hl + $rule(li_licon_end)}]
    set via [expr {$rule(via1) / 2.0}]

    new_cell $name

    # Wells. The pull-up n-well reaches past the side edges where the pull-up
    # diffusion is closer to them than the n-well overlap, so that a lone cell
    # meets the rule; in a row it lies over its neighbour's n-well.
    set overhang [expr {max(0.0, $rule(pdiff_nwell) - $pu_left)}]
    paint_rect pwell 0 0 $width $nwell_bot
    paint_rect nwell [expr {-$overhang}] $nwell_bot [expr {$width + $overhang}] $nwell_top
    paint_rect pwell 0 $nwell_top $width $strip_top
    paint_rect nwell 0 $strip_top $width $height

    # The cell draws its own piece of the row's deep n-well, so that a lone
    # cell keeps its access strip apart from the pull-down p-well. In an
    # array it lies inside the guard ring's deep n-well.
    paint_rect dnwell 0 0 $width $height

    # diffusion
    paint_rect ndiff $pd_left $pd_bot $pd_right $pd_top
    paint_rect pdiff $pu_left $pu_bot $pu_right $pu_top
    foreach x [list $x2 $x6] {
        paint_rect ndiff [expr {$x - $ax_w / 2.0}] $ax_bot [expr {$x + $ax_w / 2.0}] $ax_top
    }

    # pull-up fingers and their joints; QB gates join below, Q gates above
    set over $rule(gate_overhang)
    paint_rect poly $g1l [expr {$pd_top + $over}] $g1r [expr {$pu_top + $over}]
    paint_rect poly $g3l $pad_b_bot $g3r [expr {$pu_top + $over}]
    paint_rect poly $g5l [expr {$pu_bot - $over}] $g5r $pad_t_top
    paint_rect poly $g7l [expr {$pd_top + $over}] $g7r $pad_t_top
    set pad_half [expr {$hl + $rule(poly_licon_end)}]
    paint_rect poly $g1l $pad_b_bot [expr {$cx + $pad_half}] $pad_b_top
    paint_rect poly [expr {$cx - $pad_half}] $pad_t_bot $g7r $pad_t_top

    # pull-down gates
    paint_rect poly $pdl [expr {$pd_bot - $over}] $pdr [expr {$pd_top + $over}]
    paint_rect poly $qgl [expr {$pd_bot - $over}] $qgr [expr {$pd_top + $over}]

    # word line with its contact beside the right access device
    paint_rect poly 0 $gate_bot $width $gate_top
    paint_rect poly [expr {$pc_left - $rule(poly_licon)}] [expr {$gate_c - $pad_half}] \
        [expr {$pc_right + $rule(poly_licon)}] [expr {$gate_c + $pad_half}]

    # poly contacts of the cross-coupling and the word line
    paint_centered pc $cx $pad_b_c $hl $hl
    paint_centered pc $cx $pad_t_c $hl $hl
    paint_rect pc $pc_left [expr {$gate_c - $hl}] $pc_right [expr {$gate_c + $hl}]

    # diffusion contacts
    set pu_cb [expr {$pu_bot + $rule(diff_licon_end)}]
    set pu_ct [expr {$pu_top - $rule(diff_licon_end)}]
    foreach x [list $x0 $cx $x8] {
        contact_column pdc 1 $x $pu_cb $pu_ct
    }
    foreach x [list $x2 $x6] {
        contact_column pdc 0 $x $pu_cb $pu_ct
    }
    set pd_cb [expr {$pd_bot + $rule(diff_licon_end)}]
    set pd_ct [expr {$pd_top - $rule(diff_licon_end)}]
    foreach x [list $q_pd $cx $qb_pd] {
        contact_column ndc 1 $x $pd_cb $pd_ct
    }
    set source_hi [expr {$source_c + $hl}]
    foreach x [list $x2 $x6] {
        paint_centered ndc $x $drain_c $hl $hl
        paint_centered ndc $x $source_c $hl $hl
        paint_centered li $x $drain_c $li_end $hl
        paint_rect li [expr {$x - $li_end}] [expr {$source_c - $hl}] \
            [expr {$x + $li_end}] [expr {$source_hi + $rule(li_licon_end)}]
    }

    # storage nodes in local interconnect
    paint_rect li [expr {$x2 - $hl}] [expr {$pd_c - $hl}] [expr {$x2 + $hl}] $drain_c
    paint_rect li [expr {$q_pd - $hl}] [expr {$pd_c - $hl}] [expr {$x2 + $hl}] [expr {$pd_c + $hl}]
    paint_rect li [expr {$x2 - $hl}] [expr {$pad_t_c - $hl}] [expr {$cx + $li_end}] [expr {$pad_t_c + $hl}]
    paint_rect li [expr {$x6 - $hl}] [expr {$pd_c - $hl}] [expr {$x6 + $hl}] $drain_c
    paint_rect li [expr {$x6 - $hl}] [expr {$pd_c - $hl}] [expr {$qb_pd + $hl}] [expr {$pd_c + $hl}]
    paint_rect li [expr {$cx - $li_end}] [expr {$pad_b_c - $hl}] [expr {$x6 + $hl}] [expr {$pad_b_c + $hl}]

    # ground from the pull-down sources to the shared rail
    paint_rect li [expr {$cx - $hl}] [expr {-$hl}] [expr {$cx + $hl}] $pd_c
    paint_rect li $pc_left [expr {$drain_c - $hl}] $pc_right [expr {$gate_c + $li_end}]

    # metal1 along the row: ground, word-line strap, body strap
    paint_rect metal1 0 [expr {-$vss_half}] $width $vss_half
    paint_rect metal1 0 $wl_bot $width $wl_top
    paint_rect metal1 0 $body_bot $width $body_top

    # column supply bar over the pull-up sources
    set bar_end [expr {$hl + $rule(m1_mcon_end)}]
    paint_rect metal1 [expr {$x0 - $bar_end}] [expr {$pu_c - $via}] [expr {$x8 + $bar_end}] [expr {$pu_c + $via}]

    # bitline landing pads and storage-node pads
    foreach x [list $x2 $x6] {
        paint_centered metal1 $x $source_c $via $bl_pad
        paint_centered metal1 $x $node_c $node_pad $node_pad
    }

    # metal2 columns: BL, VDDC, BLB
    foreach x [list $x2 $cx $x6] {
        paint_rect metal2 [expr {$x - $via}] 0 [expr {$x + $via}] $height
    }

    # contacts to metal
    paint_centered mcon $cx 0 $hl $hl
    paint_centered mcon [expr {($pc_left + $pc_right) / 2.0}] $drain_c $hl $hl
    foreach x [list $x0 $cx $x8] {
        paint_centered mcon $x $pu_c $hl $hl
    }
    foreach x [list $x2 $x6] {
        paint_centered mcon $x $source_c $hl $hl
        paint_centered mcon $x $node_c $hl $hl
        paint_centered via1 $x $source_c $via $via
    }
    paint_centered via1 $cx $pu_c $via $via

    # ports, in the order of the schematic
    set pin 0.3
    foreach {net x} [list BL $x2 BLB $x6] {
        pin_label $net metal2 [expr {$x - $via}] [expr {$height - $pin}] [expr {$x + $via}] $height
    }
    pin_label WL metal1 0 $wl_bot $pin $wl_top
    pin_label BODY metal1 0 $body_bot $pin $body_top
    pin_label VDDC metal2 [expr {$cx - $via}] [expr {$height - $pin}] [expr {$cx + $via}] $height
    # no VDD metal in the cell, so its pin is the pull-up n-well
    pin_label VDD nwell 0 $nwell_bot $pin $nwell_top
    pin_label VSS metal1 0 [expr {-$vss_half}] $pin $vss_half

    # The cell has no tap, so BODY and VSS are labelled a second time on the
    # p-wells that the strap taps in a row. The labels stay small and away
    # from the separator, because Magic grows p-well labels read from a GDS
    # by half the n-well width and would bridge two mirrored strips.
    set strip_c [expr {($nwell_top + $strip_top) / 2.0}]
    set well_pin 0.2
    pin_label BODY pwell [expr {$cx - $well_pin / 2.0}] [expr {$strip_c - $well_pin / 2.0}] \
        [expr {$cx + $well_pin / 2.0}] [expr {$strip_c + $well_pin / 2.0}]
    pin_label VSS pwell 0 [expr {$nwell_bot / 2.0 - $well_pin / 2.0}] \
        $well_pin [expr {$nwell_bot / 2.0 + $well_pin / 2.0}]

    finish_cell $name
}

generate {bitcell bitcell}
