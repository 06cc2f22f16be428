source [file join [file dirname [file normalize [info script]]] common.tcl]

# The core box (0,0)-(width,height) is the inner edge of the n-well band, so
# the core's n-well stripes merge with the band and its isolated p-wells end
# at n-well. Every offset below is measured outward from the core box, the
# same on all four sides, and the cell's outer extent is ring_offset(extent).
array set ring_offset {
    dnwell        1.03
    nwell         1.43
    ntap_inner    0.84
    ntap_outer    1.25
    vdd_inner     0.795
    vdd_outer     1.295
    ptap_inner    1.56
    ptap_outer    1.97
    vss_inner     1.515
    vss_outer     2.015
    extent        2.015
    contact       0.17
}

# Periphery n-well starts this far out from the core box (nwell.7).
set ring_offset(keepout) [expr {$ring_offset(dnwell) + 4.5}]

proc ring_band {layer width height inner outer} {
    set x0 [expr {-$outer}]
    set y0 [expr {-$outer}]
    set x1 [expr {$width + $outer}]
    set y1 [expr {$height + $outer}]
    set band [expr {$outer - $inner}]
    paint_rect $layer $x0 $y0 $x1 [expr {$y0 + $band}]
    paint_rect $layer $x0 [expr {$y1 - $band}] $x1 $y1
    paint_rect $layer $x0 $y0 [expr {$x0 + $band}] $y1
    paint_rect $layer [expr {$x1 - $band}] $y0 $x1 $y1
}

proc ring_taps {tap contact width height inner outer metal_inner metal_outer} {
    global ring_offset
    ring_band $tap $width $height $inner $outer
    ring_band li $width $height $inner $outer
    ring_band metal1 $width $height $metal_inner $metal_outer
    set middle [expr {($inner + $outer) / 2.0}]
    set half [expr {$ring_offset(contact) / 2.0}]
    ring_band $contact $width $height [expr {$middle - $half}] [expr {$middle + $half}]
    ring_band mcon $width $height [expr {$middle - $half}] [expr {$middle + $half}]
}

proc ring_on_grid {value} {
    expr {abs($value * 200.0 - round($value * 200.0)) < 1e-6}
}

proc guard_ring {name width height} {
    global ring_offset
    if {![string is double -strict $width] || ![string is double -strict $height]
            || $width <= 0 || $height <= 0} {
        error "guard_ring $name: core size '$width' x '$height' is not a positive number"
    }
    if {![ring_on_grid $width] || ![ring_on_grid $height]} {
        error "guard_ring $name: core size $width x $height is off the 0.005 um grid"
    }

    new_cell $name

    # deep n-well and its edge band
    set d $ring_offset(dnwell)
    paint_rect dnwell [expr {-$d}] [expr {-$d}] [expr {$width + $d}] [expr {$height + $d}]
    ring_band nwell $width $height 0 $ring_offset(nwell)

    # n-tap ring at VDD
    ring_taps nsd nsc $width $height $ring_offset(ntap_inner) $ring_offset(ntap_outer) \
        $ring_offset(vdd_inner) $ring_offset(vdd_outer)

    # substrate tap ring at VSS
    ring_taps psd psc $width $height $ring_offset(ptap_inner) $ring_offset(ptap_outer) \
        $ring_offset(vss_inner) $ring_offset(vss_outer)

    # labels on the bottom side
    set x [expr {$width / 2.0}]
    pin_label VDD metal1 $x [expr {-$ring_offset(vdd_outer)}] [expr {$x + 0.5}] [expr {-$ring_offset(vdd_inner)}]
    pin_label VSS metal1 $x [expr {-$ring_offset(vss_outer)}] [expr {$x + 0.5}] [expr {-$ring_offset(vss_inner)}]

    finish_cell $name
}
