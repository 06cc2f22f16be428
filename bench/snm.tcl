namespace eval snm {
    # fewest points accepted in a transfer curve
    variable least_points 5

    # a lobe that reaches the end of the swept range counts as closed there when
    # its square has shrunk below this side, as in a hold butterfly whose curves
    # meet at the corner of the supply box
    variable end_gap 1e-3

    # clearance that a square keeps from both curves, in volts
    variable touch 1e-6

    # step of the rotated-axis grid, in volts along the rotated axis
    variable rotated_step 1e-4
}

proc snm::number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    expr {abs(double($text)) < 1e30}
}

# read one transfer curve written by ngspice wrdata
#
# wrdata writes the scale next to every vector, so a file of n vectors has 2n
# columns, x y x y ...; VECTOR picks one of them. Lines starting with # are
# comments.
proc snm::read_curve {path {vector 0}} {
    variable least_points

    if {![file isfile $path]} {
        error "snm: no curve file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set points {}
    set width 0
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields] || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }

        if {!$width} {
            set width [llength $fields]
            if {$width % 2} {
                error "snm: $path line $line_number has $width columns, not x y pairs"
            }
            if {2 * $vector + 1 >= $width} {
                error "snm: $path holds [expr {$width / 2}] vectors, vector $vector asked for"
            }
        } elseif {[llength $fields] != $width} {
            error "snm: $path line $line_number has [llength $fields] columns, $width expected"
        }
        foreach field $fields {
            if {![number $field]} {
                error "snm: $path line $line_number: '$field' is not a finite number"
            }
        }
        foreach {scale value} $fields {
            if {$scale != [lindex $fields 0]} {
                error "snm: $path line $line_number: the scale columns differ"
            }
        }
        lappend points [list [expr {double([lindex $fields [expr {2 * $vector}]])}] \
            [expr {double([lindex $fields [expr {2 * $vector + 1}]])}]]
    }

    if {[llength $points] < $least_points} {
        error "snm: $path holds [llength $points] points, at least $least_points needed"
    }

    # a falling sweep is turned round, anything else out of order is refused
    if {[lindex $points end 0] < [lindex $points 0 0]} {
        set points [lreverse $points]
    }
    check_curve $path $points
    return $points
}

# validate a curve given as {x y} pairs, returning its x and y lists
proc snm::check_curve {name curve} {
    variable least_points

    if {[catch {llength $curve} count]} {
        error "snm: $name is not a list"
    }
    if {$count < $least_points} {
        error "snm: $name has $count points, at least $least_points needed"
    }

    set xs {}
    set ys {}
    foreach point $curve {
        if {[catch {llength $point} size] || $size != 2} {
            error "snm: $name holds '$point', not an x y pair"
        }
        lassign $point x y
        if {![number $x] || ![number $y]} {
            error "snm: $name holds '$point', not a pair of finite numbers"
        }
        if {[llength $xs] && $x <= [lindex $xs end]} {
            error "snm: $name is not strictly increasing in x at x = $x"
        }
        lappend xs [expr {double($x)}]
        lappend ys [expr {double($y)}]
    }
    list $xs $ys
}

# index of the last element of an increasing list not above value, -1 if none
proc snm::below {values value} {
    set low -1
    set high [llength $values]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $values $middle] <= $value} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# split a signed gap sequence into runs of one sign closed by crossings
#
# Returns {sign first last} for every run that a crossing closes at both ends,
# the first and last crossing of the curves bounding a lobe.
proc snm::closed_runs {gaps} {
    variable end_gap

    set runs {}
    set sign 0
    set first -1
    set closed_start 0
    set after_zero 0
    set index -1
    set last_index [expr {[llength $gaps] - 1}]
    foreach gap $gaps {
        incr index
        set here [expr {$gap > 0 ? 1 : ($gap < 0 ? -1 : 0)}]
        if {$here == 0} {
            if {$sign != 0 && $closed_start} {
                lappend runs [list $sign $first [expr {$index - 1}]]
            }
            set sign 0
            set after_zero 1
            continue
        }
        if {$here == $sign} {
            continue
        }

        if {$sign != 0 && $closed_start} {
            lappend runs [list $sign $first [expr {$index - 1}]]
        }
        if {$sign != 0 || $after_zero} {
            set closed_start 1
        } else {
            set closed_start [expr {abs($gap) <= $end_gap}]
        }
        set sign $here
        set first $index
        set after_zero 0
    }

    if {$sign != 0 && $closed_start && abs([lindex $gaps end]) <= $end_gap} {
        lappend runs [list $sign $first $last_index]
    }
    return $runs
}

# a curve laid on the butterfly's axes (x = Q, y = QB), ordered by
# increasing x - y, which every transfer curve with a slope under unity has
proc snm::plane {name inputs outputs input_is_x} {
    if {$input_is_x} {
        set xs $inputs
        set ys $outputs
    } else {
        set xs [lreverse $outputs]
        set ys [lreverse $inputs]
    }
    set diagonal {}
    foreach x $xs y $ys {
        set c [expr {$x - $y}]
        if {[llength $diagonal] && $c <= [lindex $diagonal end]} {
            error "snm: $name rises with a slope of unity or more near ($x, $y)"
        }
        lappend diagonal $c
    }
    dict create x $xs y $ys c $diagonal
}

# largest square method
#
# A square fits a lobe when no part of either curve enters it. Its corners on
# the line of slope one through a point of curve A are tried at every point of
# A, the best is refined between its neighbours, and each square is checked
# against the curves themselves, so that a curve which is not monotonic shrinks
# it instead of being assumed away.

# fractional index at which a plane curve reaches diagonal c, -1 outside it
proc snm::position_at {curve c} {
    set cs [dict get $curve c]
    if {$c < [lindex $cs 0] || $c > [lindex $cs end]} {
        return -1
    }
    set index [below $cs $c]
    if {$index == [llength $cs] - 1} {
        incr index -1
    }
    set c0 [lindex $cs $index]
    set c1 [lindex $cs $index+1]
    expr {$index + ($c - $c0) / ($c1 - $c0)}
}

proc snm::ray_hit {curve c} {
    set position [position_at $curve $c]
    if {$position < 0} {
        return {}
    }
    point_at $curve $position
}

proc snm::segment_enters {x0 y0 x1 y1 left right bottom top} {
    set t0 0.0
    set t1 1.0
    set dx [expr {$x1 - $x0}]
    set dy [expr {$y1 - $y0}]
    foreach {p q} [list [expr {-$dx}] [expr {$x0 - $left}] $dx [expr {$right - $x0}] \
                       [expr {-$dy}] [expr {$y0 - $bottom}] $dy [expr {$top - $y0}]] {
        if {$p == 0} {
            if {$q <= 0} {
                return 0
            }
            continue
        }
        set r [expr {double($q) / $p}]
        if {$p < 0} {
            if {$r > $t0} {
                set t0 $r
            }
        } elseif {$r < $t1} {
            set t1 $r
        }
        if {$t0 >= $t1} {
            return 0
        }
    }
    return 1
}

# does a curve, given by its increasing inputs, enter the open box?
proc snm::curve_enters {inputs outputs input_is_x left right bottom top} {
    if {$input_is_x} {
        set low $left
        set high $right
    } else {
        set low $bottom
        set high $top
    }
    set first [expr {max([below $inputs $low], 0)}]
    set last [expr {min([below $inputs $high] + 1, [llength $inputs] - 1)}]
    for {set i $first} {$i < $last} {incr i} {
        set in0 [lindex $inputs $i]
        set in1 [lindex $inputs $i+1]
        set out0 [lindex $outputs $i]
        set out1 [lindex $outputs $i+1]
        if {$input_is_x} {
            set enters [segment_enters $in0 $out0 $in1 $out1 $left $right $bottom $top]
        } else {
            set enters [segment_enters $out0 $in0 $out1 $in1 $left $right $bottom $top]
        }
        if {$enters} {
            return 1
        }
    }
    return 0
}

proc snm::square_clear {curves left bottom side} {
    variable touch
    if {$side <= 2 * $touch} {
        return 1
    }
    set box [list [expr {$left + $touch}] [expr {$left + $side - $touch}] \
                  [expr {$bottom + $touch}] [expr {$bottom + $side - $touch}]]
    dict with curves {
        if {[curve_enters $xa $ya 1 {*}$box] || [curve_enters $xb $yb 0 {*}$box]} {
            return 0
        }
    }
    return 1
}

# side of the square between a point of A and curve B along the line of slope
# one, shrunk until neither curve enters it; sign +1 for the lobe where B lies
# above and right of A (Q high), -1 for the other
proc snm::fitted_side {curves plane_b x y sign} {
    set hit [ray_hit $plane_b [expr {$x - $y}]]
    if {![llength $hit]} {
        return 0.0
    }
    set side [expr {$sign * ([lindex $hit 0] - $x)}]
    if {$side <= 0} {
        return 0.0
    }
    if {$sign > 0} {
        set left $x
        set bottom $y
    } else {
        lassign $hit left bottom
    }
    if {[square_clear $curves $left $bottom $side]} {
        return $side
    }

    set fits 0.0
    set fails $side
    for {set step 0} {$step < 40} {incr step} {
        set trial [expr {($fits + $fails) / 2}]
        if {$sign > 0} {
            set clear [square_clear $curves $left $bottom $trial]
        } else {
            set clear [square_clear $curves [expr {$x - $trial}] [expr {$y - $trial}] $trial]
        }
        if {$clear} {
            set fits $trial
        } else {
            set fails $trial
        }
    }
    return $fits
}

proc snm::point_at {plane position} {
    set xs [dict get $plane x]
    set ys [dict get $plane y]
    set index [expr {min(int(floor($position)), [llength $xs] - 2)}]
    set t [expr {$position - $index}]
    list [expr {[lindex $xs $index] + $t * ([lindex $xs $index+1] - [lindex $xs $index])}] \
         [expr {[lindex $ys $index] + $t * ([lindex $ys $index+1] - [lindex $ys $index])}]
}

proc snm::square_lobes {vtc_a vtc_b} {
    lassign [check_curve "curve A" $vtc_a] xa ya
    lassign [check_curve "curve B" $vtc_b] xb yb
    set plane_a [plane "curve A" $xa $ya 1]
    set plane_b [plane "curve B" $xb $yb 0]
    set curves [dict create xa $xa ya $ya xb $xb yb $yb]

    # signed gaps from each point of A
    #
    # The ends of the diagonal range that both curves share are added as points
    # of their own, so that a lobe closed by a crossing at the end of a sweep is
    # seen as closed whatever the step of the sweep.
    set low [expr {max([lindex [dict get $plane_a c] 0], [lindex [dict get $plane_b c] 0])}]
    set high [expr {min([lindex [dict get $plane_a c] end], [lindex [dict get $plane_b c] end])}]
    set gaps {}
    set positions {}
    if {$high > $low} {
        set points [list [position_at $plane_a $low] $low]
        set index 0
        foreach c [dict get $plane_a c] {
            if {$c > $low && $c < $high} {
                lappend points $index $c
            }
            incr index
        }
        lappend points [position_at $plane_a $high] $high
        foreach {position c} $points {
            set x [lindex [point_at $plane_a $position] 0]
            lappend gaps [expr {[lindex [ray_hit $plane_b $c] 0] - $x}]
            lappend positions $position
        }
    }
    if {[llength $gaps] < 3} {
        error "snm: the two curves share too little of the diagonal range"
    }

    set lobes [dict create high 0.0 low 0.0]
    set names [dict create 1 high -1 low]
    set last_position [expr {[llength [dict get $plane_a x]] - 1}]
    foreach run [closed_runs $gaps] {
        lassign $run sign first last
        set name [dict get $names $sign]

        # candidates by their diagonal, largest first, until no larger one can remain
        set candidates {}
        for {set i $first} {$i <= $last} {incr i} {
            lappend candidates [list [expr {$sign * [lindex $gaps $i]}] [lindex $positions $i]]
        }
        set best 0.0
        set best_position -1
        foreach candidate [lsort -real -decreasing -index 0 $candidates] {
            lassign $candidate diagonal position
            if {$diagonal <= $best} {
                break
            }
            set side [fitted_side $curves $plane_b {*}[point_at $plane_a $position] $sign]
            if {$side > $best} {
                set best $side
                set best_position $position
            }
        }
        if {$best_position < 0} {
            continue
        }

        # golden section between the neighbours of the best point
        set low [expr {max($best_position - 1, 0)}]
        set high [expr {min($best_position + 1, $last_position)}]
        set ratio [expr {(sqrt(5.0) - 1) / 2}]
        set inner_low [expr {$high - $ratio * ($high - $low)}]
        set inner_high [expr {$low + $ratio * ($high - $low)}]
        set side_low [fitted_side $curves $plane_b {*}[point_at $plane_a $inner_low] $sign]
        set side_high [fitted_side $curves $plane_b {*}[point_at $plane_a $inner_high] $sign]
        for {set step 0} {$step < 40} {incr step} {
            if {$side_low >= $side_high} {
                set high $inner_high
                set inner_high $inner_low
                set side_high $side_low
                set inner_low [expr {$high - $ratio * ($high - $low)}]
                set side_low [fitted_side $curves $plane_b {*}[point_at $plane_a $inner_low] $sign]
            } else {
                set low $inner_low
                set inner_low $inner_high
                set side_low $side_high
                set inner_high [expr {$low + $ratio * ($high - $low)}]
                set side_high [fitted_side $curves $plane_b {*}[point_at $plane_a $inner_high] $sign]
            }
        }
        set best [expr {max($best, $side_low, $side_high)}]

        if {$best > [dict get $lobes $name]} {
            dict set lobes $name $best
        }
    }
    return $lobes
}

# static noise margin in volts, the smaller lobe; a lobe that no pair of
# crossings closes (a monostable butterfly) counts as 0, never below
proc snm::largest_square {vtc_a vtc_b} {
    set lobes [square_lobes $vtc_a $vtc_b]
    expr {min([dict get $lobes high], [dict get $lobes low])}
}

# rotated-axis method
#
# Both curves are turned by 45 degrees, u = (x - y)/sqrt2 and v = (x + y)/sqrt2,
# and sampled on one grid of u. The diagonal of a square is then a vertical
# span between the curves, so each lobe gives the largest v difference over
# sqrt2.

proc snm::resample {us vs grid} {
    set values {}
    set index 0
    set last [expr {[llength $us] - 2}]
    foreach u $grid {
        while {$index < $last && [lindex $us $index+1] < $u} {
            incr index
        }
        set u0 [lindex $us $index]
        set u1 [lindex $us $index+1]
        set v0 [lindex $vs $index]
        set v1 [lindex $vs $index+1]
        lappend values [expr {$v0 + ($u - $u0) * ($v1 - $v0) / ($u1 - $u0)}]
    }
    return $values
}

proc snm::rotated_lobes {vtc_a vtc_b} {
    variable rotated_step

    lassign [check_curve "curve A" $vtc_a] xa ya
    lassign [check_curve "curve B" $vtc_b] xb yb
    set r [expr {1.0 / sqrt(2.0)}]

    set ua {}
    set va {}
    foreach x $xa y $ya {
        lappend ua [expr {($x - $y) * $r}]
        lappend va [expr {($x + $y) * $r}]
    }
    set ub {}
    set vb {}
    foreach y $xb x $yb {
        lappend ub [expr {($x - $y) * $r}]
        lappend vb [expr {($x + $y) * $r}]
    }
    set ub [lreverse $ub]
    set vb [lreverse $vb]
    foreach name {A B} us [list $ua $ub] {
        for {set i 1} {$i < [llength $us]} {incr i} {
            if {[lindex $us $i] <= [lindex $us $i-1]} {
                error "snm: curve $name rises with a slope of unity or more"
            }
        }
    }

    set start [expr {max([lindex $ua 0], [lindex $ub 0])}]
    set end [expr {min([lindex $ua end], [lindex $ub end])}]
    set count [expr {int(ceil(($end - $start) / $rotated_step))}]
    if {$count < 3} {
        error "snm: the two curves share too little of the rotated axis"
    }
    set grid {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend grid [expr {$start + ($end - $start) * $i / $count}]
    }

    set sides {}
    foreach a [resample $ua $va $grid] b [resample $ub $vb $grid] {
        lappend sides [expr {($b - $a) * $r}]
    }

    set lobes [dict create high 0.0 low 0.0]
    foreach run [closed_runs $sides] {
        lassign $run sign first last
        set name [expr {$sign > 0 ? "high" : "low"}]
        set best 0.0
        foreach side [lrange $sides $first $last] {
            set best [expr {max($best, $sign * $side)}]
        }
        if {$best > [dict get $lobes $name]} {
            dict set lobes $name $best
        }
    }
    return $lobes
}

proc snm::rotated_axis {vtc_a vtc_b} {
    set lobes [rotated_lobes $vtc_a $vtc_b]
    expr {min([dict get $lobes high], [dict get $lobes low])}
}
