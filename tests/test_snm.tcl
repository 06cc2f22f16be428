source [file join $project_root bench snm.tcl]
source [file join $test_root cases snm_butterflies.tcl]

proc pwl_curve {parameters supply} {
    lassign $parameters a b low
    set points {}
    set steps [expr {round($supply * 1000)}]
    for {set step 0} {$step <= $steps} {incr step} {
        set x [expr {$step / 1000.0}]
        if {$x <= $a} {
            set y $supply
        } elseif {$x >= $b} {
            set y $low
        } else {
            set y [expr {$supply + ($low - $supply) * ($x - $a) / ($b - $a)}]
        }
        lappend points [list $x $y]
    }
    return $points
}

# closed form of one lobe of a piecewise-linear pair
#
# The largest square has its lower left corner at the lower knee of the
# driving curve and its upper right corner on the falling part of the other
# curve, provided that both slopes exceed unity together.
proc pwl_lobe {drive other supply} {
    lassign $drive a1 b1 low1
    lassign $other a2 b2 low2
    set k1 [expr {($supply - $low1) / ($b1 - $a1)}]
    set k2 [expr {($supply - $low2) / ($b2 - $a2)}]
    set side [expr {($supply - $b1 - $k2 * ($low1 - $a2)) / (1 + $k2)}]
    if {$k1 * $k2 <= 1 || $low1 + $side < $a2 || $low1 + $side > $b2} {
        error "the closed form does not hold for $drive against $other"
    }
    return $side
}

proc butterfly {name} {
    global butterflies butterfly_supply
    set pair [dict get $butterflies $name]
    list [pwl_curve [dict get $pair a] $butterfly_supply] [pwl_curve [dict get $pair b] $butterfly_supply]
}

proc expected_lobes {name} {
    global butterflies butterfly_supply
    set pair [dict get $butterflies $name]
    dict create \
        high [pwl_lobe [dict get $pair a] [dict get $pair b] $butterfly_supply] \
        low [pwl_lobe [dict get $pair b] [dict get $pair a] $butterfly_supply]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# closed forms
lassign [butterfly symmetric] curve_a curve_b
set expected [dict get [expected_lobes symmetric] high]
check snm_symmetric_closed_form_value {near $expected 0.29333 1e-5}
check snm_symmetric_square {near [snm::largest_square $curve_a $curve_b] $expected 1e-3}
check snm_symmetric_rotated {near [snm::rotated_axis $curve_a $curve_b] $expected 1e-3}

# outer crossings at the corners of the supply box
lassign [butterfly corner] curve_a curve_b
set expected [dict get [expected_lobes corner] high]
check snm_corner_square {near [snm::largest_square $curve_a $curve_b] $expected 1e-3}
check snm_corner_rotated {near [snm::rotated_axis $curve_a $curve_b] $expected 1e-3}

# unequal lobes, each order
lassign [butterfly unequal] curve_a curve_b
set expected [expected_lobes unequal]
set smaller [expr {min([dict get $expected high], [dict get $expected low])}]
check snm_unequal_lobes_differ {
    expr {[dict get $expected low] - [dict get $expected high] > 0.05}
}
check snm_unequal_square_lobes {
    set lobes [snm::square_lobes $curve_a $curve_b]
    expr {[near [dict get $lobes high] [dict get $expected high] 1e-3]
          && [near [dict get $lobes low] [dict get $expected low] 1e-3]}
}
check snm_unequal_high_smaller_square {near [snm::largest_square $curve_a $curve_b] $smaller 1e-3}
check snm_unequal_low_smaller_square {near [snm::largest_square $curve_b $curve_a] $smaller 1e-3}
check snm_unequal_high_smaller_rotated {near [snm::rotated_axis $curve_a $curve_b] $smaller 1e-3}
check snm_unequal_low_smaller_rotated {near [snm::rotated_axis $curve_b $curve_a] $smaller 1e-3}
check snm_unequal_swapped_lobes {
    set lobes [snm::square_lobes $curve_b $curve_a]
    expr {[near [dict get $lobes low] [dict get $expected high] 1e-3]
          && [near [dict get $lobes high] [dict get $expected low] 1e-3]}
}

# either side of the 150 mV, 80 mV and 50 mV rows
foreach {name margin limit passes} {
    above_read_limit 0.151 0.150 1
    below_read_limit 0.149 0.150 0
    above_limit 0.081 0.080 1
    below_limit 0.079 0.080 0
    above_hold_limit 0.051 0.050 1
    below_hold_limit 0.049 0.050 0
} {
    lassign [butterfly $name] curve_a curve_b
    set expected [dict get [expected_lobes $name] high]
    check snm_${name}_closed_form_value {near $expected $margin 1e-5}
    check snm_${name}_square {
        set value [snm::largest_square $curve_a $curve_b]
        expr {[near $value $expected 2e-4] && ($value >= $limit) == $passes}
    }
    check snm_${name}_rotated {
        set value [snm::rotated_axis $curve_a $curve_b]
        expr {[near $value $expected 2e-4] && ($value >= $limit) == $passes}
    }
}

# a butterfly crossing once has no lobe and a margin of exactly zero
lassign [butterfly monostable] curve_a curve_b
check snm_monostable_square {expr {[snm::largest_square $curve_a $curve_b] == 0.0}}
check snm_monostable_rotated {expr {[snm::rotated_axis $curve_a $curve_b] == 0.0}}

# a coarse sweep whose outer crossings lie at the ends of the shared range,
# as in a read butterfly whose high level is below the top of the sweep
proc stepped_curve {step high} {
    set points {}
    set count [expr {round(1.8 / $step)}]
    for {set index 0} {$index <= $count} {incr index} {
        set x [expr {$index * $step}]
        if {$x <= 0.7} {
            set y $high
        } elseif {$x >= 0.9} {
            set y 0.0
        } else {
            set y [expr {$high * (0.9 - $x) / 0.2}]
        }
        lappend points [list $x $y]
    }
    return $points
}
set fine [stepped_curve 0.001 1.5266]
set coarse [stepped_curve 0.005 1.5266]
check snm_coarse_sweep_square {
    set reference [snm::largest_square $fine $fine]
    expr {$reference > 0.2 && [near [snm::largest_square $coarse $coarse] $reference 2e-3]}
}
check snm_coarse_sweep_rotated {
    near [snm::rotated_axis $coarse $coarse] [snm::largest_square $fine $fine] 2e-3
}

# simulated butterfly, both methods
set simulated [file join $test_root fixtures butterfly_tt.dat]
check snm_simulated_methods_agree {
    set curve_a [snm::read_curve $simulated 0]
    set curve_b [snm::read_curve $simulated 1]
    set square [snm::largest_square $curve_a $curve_b]
    set rotated [snm::rotated_axis $curve_a $curve_b]
    expr {$square > 0.05 && [near $square $rotated 1e-3]}
}

# curve files
set cases [file join $test_root cases]
check snm_read_two_vectors {
    set curve [snm::read_curve [file join $cases snm_two_vectors.dat] 1]
    expr {[llength $curve] == 5 && [lindex $curve 2] eq {0.2 1.0}}
}
check snm_read_missing_fails {fails {snm::read_curve [file join $cases snm_missing.dat]}}
check snm_read_empty_fails {fails {snm::read_curve [file join $cases snm_empty.dat]}}
check snm_read_garbled_fails {fails {snm::read_curve [file join $cases snm_garbled.dat]}}
check snm_read_short_line_fails {fails {snm::read_curve [file join $cases snm_short_line.dat]}}
check snm_read_unordered_fails {fails {snm::read_curve [file join $cases snm_unordered.dat]}}
check snm_read_nan_fails {fails {snm::read_curve [file join $cases snm_nan.dat]}}
check snm_read_few_points_fails {fails {snm::read_curve [file join $cases snm_few_points.dat]}}
check snm_read_scales_differ_fails {fails {snm::read_curve [file join $cases snm_scales_differ.dat]}}
check snm_read_absent_vector_fails {fails {snm::read_curve [file join $cases snm_two_vectors.dat] 2}}

# garbled curves handed over directly
lassign [butterfly symmetric] curve_a curve_b
check snm_square_empty_curve_fails {fails {snm::largest_square {} $curve_b}}
check snm_square_word_fails {fails {snm::largest_square [lreplace $curve_a 3 3 {0.003 high}] $curve_b}}
check snm_square_unordered_fails {fails {snm::largest_square [lreverse $curve_a] $curve_b}}
check snm_square_triple_fails {fails {snm::largest_square [lreplace $curve_a 3 3 {0.003 1.8 0}] $curve_b}}
check snm_rotated_empty_curve_fails {fails {snm::rotated_axis $curve_a {}}}
check snm_rotated_word_fails {fails {snm::rotated_axis $curve_a [lreplace $curve_b 3 3 {0.003 high}]}}
