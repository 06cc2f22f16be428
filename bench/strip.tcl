namespace eval strip {
    # Magic's sky130A internal unit at magscale 1 1, in um
    variable lambda 0.01

    # sections of the ladder of each piece of the strip
    variable sections 8

    # Isolated p-well sheet resistance and its laws, from the kit's
    # sky130_fd_pr__res_iso_pw in libs.tech/combined/continuous/models_resistors.spice.
    # sw_pw_rs is set per resistor corner in continuous/parameters_res_nom,
    # _high and _low.spice (3816, 4850 and 2800 ohm per square), which signoff
    # and the sizing decks include. The model's own temperature law about
    # 30 C is kept. Its pinch term (bv 0.0302 per volt from the deep n-well)
    # is taken with the strip at ground, the largest it gets. The contact-head
    # length dl of the drawn resistor does not apply to a strip between taps.
    # The Magic tech file's rpw figure, 3050 ohm per square, is lower.
    variable resistance {sw_pw_rs*sw_pw_rs_mc*(1+0.0302*vdd)*(1+3.531e-3*(temper-30)+7.238e-6*(temper-30)*(temper-30))}

    variable diode sky130_fd_pr__model__parasitic__diode_pw2dn
}

# magic files

# Paint, labels and uses of one .mag file, in um.
proc strip::read_mag {path} {
    variable lambda
    if {![file isfile $path]} {
        error "strip: no layout $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines [split $text \n]
    if {[string trim [lindex $lines 0]] ne "magic"} {
        error "strip: $path is not a Magic layout"
    }
    set scale 1.0
    set layer ""
    set use ""
    set paint [dict create]
    set labels {}
    set uses {}
    set ended 0
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        set word [lindex $fields 0]
        switch -- $word {
            magic - timestamp - string {}
            tech {
                if {[lindex $fields 1] ne "sky130A"} {
                    error "strip: $path is drawn in [lindex $fields 1], not sky130A"
                }
            }
            magscale {
                lassign [lrange $fields 1 2] numerator denominator
                if {![string is integer -strict $numerator] || ![string is integer -strict $denominator] || $denominator < 1} {
                    error "strip: $path line $number: '$line'"
                }
                set scale [expr {double($numerator) / $denominator}]
            }
            << {
                set layer [lindex $fields 1]
                if {$layer eq "end"} {
                    set ended 1
                }
            }
            rect {
                set corners [lrange $fields 1 4]
                if {[llength $fields] != 5 || ![coordinates $corners]} {
                    error "strip: $path line $number: '$line'"
                }
                dict lappend paint $layer [lmap value $corners {expr {$value * $lambda * $scale}}]
            }
            rlabel - flabel {
                set at [expr {$word eq "rlabel" ? 2 : 4}]
                set corners [lrange $fields $at [expr {$at + 3}]]
                if {![coordinates $corners]} {
                    error "strip: $path line $number: '$line'"
                }
                lappend labels [dict create text [lindex $fields end] layer [lindex $fields 1] \
                    box [lmap value $corners {expr {$value * $lambda * $scale}}]]
            }
            use {
                if {[llength $fields] < 3} {
                    error "strip: $path line $number: a use without an instance name"
                }
                set use [dict create cell [lindex $fields 1] name [lindex $fields 2]]
                lappend uses $use
            }
            array {
                error "strip: $path line $number: arrayed uses are not read"
            }
            transform {
                set values [lrange $fields 1 end]
                if {$use eq "" || [llength $values] != 6 || ![coordinates $values]} {
                    error "strip: $path line $number: '$line'"
                }
                set last [expr {[llength $uses] - 1}]
                lassign $values a b c d e f
                lset uses $last [dict replace [lindex $uses $last] transform \
                    [list $a $b [expr {$c * $lambda * $scale}] $d $e [expr {$f * $lambda * $scale}]]]
            }
            box - parent - node - port - equiv - merge - flags {}
            default {
                error "strip: $path line $number: '$line' is not read"
            }
        }
    }
    if {!$ended} {
        error "strip: $path ends before << end >>"
    }
    foreach use $uses {
        if {![dict exists $use transform]} {
            error "strip: $path places [dict get $use name] without a transform"
        }
    }
    dict create paint $paint labels $labels uses $uses
}

proc strip::coordinates {values} {
    foreach value $values {
        if {![string is integer -strict $value]} {
            return 0
        }
    }
    return 1
}

# a rectangle through a Magic transform
proc strip::place {transform rect} {
    lassign $transform a b c d e f
    lassign $rect x0 y0 x1 y1
    set xa [expr {$a * $x0 + $b * $y0 + $c}]
    set ya [expr {$d * $x0 + $e * $y0 + $f}]
    set xb [expr {$a * $x1 + $b * $y1 + $c}]
    set yb [expr {$d * $x1 + $e * $y1 + $f}]
    list [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]
}

proc strip::near {a b} {
    expr {abs($a - $b) < 1e-6}
}

# The isolated access strip of a cell: its p-well band that n-well bounds
# above and below, as y0 y1. A cell with none or more than one fails.
proc strip::band {cell path} {
    set paint [dict get $cell paint]
    set nwell [expr {[dict exists $paint nwell] ? [dict get $paint nwell] : {}}]
    set pwell [expr {[dict exists $paint pwell] ? [dict get $paint pwell] : {}}]
    set found {}
    foreach rect $pwell {
        lassign $rect x0 y0 x1 y1
        set below 0
        set above 0
        foreach well $nwell {
            lassign $well u0 v0 u1 v1
            if {$u0 < $x1 && $u1 > $x0} {
                if {[near $v1 $y0]} { set below 1 }
                if {[near $v0 $y1]} { set above 1 }
            }
        }
        if {$below && $above} {
            lappend found [list $y0 $y1]
        }
    }
    set found [lsort -unique $found]
    if {[llength $found] != 1} {
        error "strip: $path has [llength $found] p-well bands between n-wells, one expected"
    }
    lindex $found 0
}

# p+ tap of a strap cell inside its strip band, as x0 x1
proc strip::tap {cell band path} {
    lassign $band y0 y1
    set paint [dict get $cell paint]
    set left ""
    set right ""
    foreach layer {psubdiff psubdiffcont} {
        if {![dict exists $paint $layer]} {
            continue
        }
        foreach rect [dict get $paint $layer] {
            lassign $rect x0 v0 x1 v1
            if {$v0 >= $y0 - 1e-6 && $v1 <= $y1 + 1e-6} {
                if {$left eq "" || $x0 < $left} { set left $x0 }
                if {$right eq "" || $x1 > $right} { set right $x1 }
            }
        }
    }
    if {$left eq ""} {
        error "strip: $path has no p+ tap in its strip"
    }
    list $left $right
}

# The strip of each row of a core layout: the row, its BODY net, the strip's
# width, its extent and its taps along x, all in um. Subcells are read from
# the folder of the core.
proc strip::rows {core_path} {
    set core [read_mag $core_path]
    set folder [file dirname $core_path]
    set cells [dict create]
    foreach use [dict get $core uses] {
        set name [dict get $use cell]
        if {$name in {bitcell strap} && ![dict exists $cells $name]} {
            set path [file join $folder $name.mag]
            set cell [read_mag $path]
            set band [band $cell $path]
            dict set cells $name [dict create cell $cell band $band path $path]
            if {$name eq "strap"} {
                dict set cells $name tap [tap $cell $band $path]
            }
        }
    }
    if {![dict exists $cells bitcell]} {
        error "strip: $core_path places no bitcell"
    }

    # rows from the bitcells
    set rows [dict create]
    foreach use [dict get $core uses] {
        if {[dict get $use cell] ne "bitcell"} {
            continue
        }
        if {![regexp {^cell_(\d+)_(\d+)$} [dict get $use name] -> row column]} {
            error "strip: $core_path names a bitcell [dict get $use name], not cell_ROW_COLUMN"
        }
        lassign [dict get $cells bitcell band] y0 y1
        lassign [place [dict get $use transform] [list 0 $y0 0 $y1]] -> v0 -> v1
        set piece [place [dict get $use transform] [list 0 $y0 [cell_width bitcell $cells] $y1]]
        if {[dict exists $rows $row]} {
            if {![near [dict get $rows $row y0] $v0] || ![near [dict get $rows $row y1] $v1]} {
                error "strip: $core_path row $row has bitcells at two heights"
            }
        } else {
            dict set rows $row [dict create y0 $v0 y1 $v1 pieces {} taps {}]
        }
        dict with rows $row {
            lappend pieces [list [lindex $piece 0] [lindex $piece 2]]
        }
    }

    # straps and their taps, each on the row whose band it shares
    foreach use [dict get $core uses] {
        if {[dict get $use cell] ne "strap"} {
            continue
        }
        lassign [dict get $cells strap band] y0 y1
        lassign [dict get $cells strap tap] t0 t1
        set piece [place [dict get $use transform] [list 0 $y0 [cell_width strap $cells] $y1]]
        set tapped [place [dict get $use transform] [list $t0 $y0 $t1 $y1]]
        set owner ""
        dict for {row info} $rows {
            if {[near [dict get $info y0] [lindex $piece 1]] && [near [dict get $info y1] [lindex $piece 3]]} {
                set owner $row
            }
        }
        if {$owner eq ""} {
            error "strip: $core_path places [dict get $use name] on no row of bitcells"
        }
        dict with rows $owner {
            lappend pieces [list [lindex $piece 0] [lindex $piece 2]]
            lappend taps [list [lindex $tapped 0] [lindex $tapped 2]]
        }
    }

    # p-well of the core itself in each band, such as the side margins
    set own [expr {[dict exists $core paint pwell] ? [dict get $core paint pwell] : {}}]
    set result {}
    foreach row [lsort -integer [dict keys $rows]] {
        set info [dict get $rows $row]
        set y0 [dict get $info y0]
        set y1 [dict get $info y1]
        set pieces [dict get $info pieces]
        foreach rect $own {
            lassign $rect x0 v0 x1 v1
            if {$v0 <= $y0 + 1e-6 && $v1 >= $y1 - 1e-6} {
                lappend pieces [list $x0 $x1]
            }
        }
        lassign [merge $pieces] extent gap
        if {$gap ne ""} {
            error [format "strip: $core_path row $row: the strip is broken at x %.3f um" $gap]
        }
        set net BODY$row
        if {![label_within $core $net $y0 $y1]} {
            error "strip: $core_path has no BODY$row label beside the strip of row $row"
        }
        lappend result [dict create row $row net $net width [expr {$y1 - $y0}] \
            extent $extent taps [lsort -real -index 0 [dict get $info taps]]]
    }
    return $result
}

proc strip::cell_width {name cells} {
    set pwell [dict get $cells $name cell paint pwell]
    set right 0.0
    foreach rect $pwell {
        set right [expr {max($right, [lindex $rect 2])}]
    }
    return $right
}

# extent of abutting x ranges, and the first gap between them if any
proc strip::merge {ranges} {
    set ranges [lsort -real -index 0 $ranges]
    lassign [lindex $ranges 0] left right
    foreach range [lrange $ranges 1 end] {
        lassign $range x0 x1
        if {$x0 > $right + 1e-6} {
            return [list [list $left $right] $right]
        }
        set right [expr {max($right, $x1)}]
    }
    list [list $left $right] ""
}

proc strip::label_within {core net y0 y1} {
    foreach label [dict get $core labels] {
        if {[dict get $label text] eq $net} {
            lassign [dict get $label box] -> v0 -> v1
            if {$v0 < $y1 + 2.0 && $v1 > $y0 - 2.0} {
                return 1
            }
        }
    }
    return 0
}

# pieces of a strip

# The pieces of one row's strip between and beyond its taps. Each piece is
# a dict of from, to (um), and the sides tied to BODY: both, left or right.
proc strip::pieces {info} {
    lassign [dict get $info extent] left right
    set taps [dict get $info taps]
    if {![llength $taps]} {
        error "strip: row [dict get $info row] has no BODY tap"
    }
    set pieces {}
    lassign [lindex $taps 0] first
    if {$first > $left + 1e-6} {
        lappend pieces [dict create from $left to $first tied right]
    }
    foreach previous [lrange $taps 0 end-1] next [lrange $taps 1 end] {
        set from [lindex $previous 1]
        set to [lindex $next 0]
        if {$to > $from + 1e-6} {
            lappend pieces [dict create from $from to $to tied both]
        }
    }
    set last [lindex $taps end 1]
    if {$right > $last + 1e-6} {
        lappend pieces [dict create from $last to $right tied left]
    }
    return $pieces
}

# distance of a piece's farthest point from a tap, in um
proc strip::reach {piece} {
    set length [expr {[dict get $piece to] - [dict get $piece from]}]
    expr {[dict get $piece tied] eq "both" ? $length / 2.0 : $length}
}

# ladder

proc strip::number {value} {
    format %.6g $value
}

# SPICE lines of the ladder of every row, the farthest node of each, and
# the position of each node along x.
# A span tied at both ends hangs from BODY at both, an end piece at one.
# Each section's diode is split between its two nodes, so that the taps
# carry half a section and the whole strip is counted once. The strip under
# each tap is a diode on BODY. VDD is the deep n-well.
proc strip::ladder {rows {vdd VDD} {count ""}} {
    variable resistance
    variable diode
    set sections [expr {$count eq "" ? $strip::sections : $count}]
    if {![string is integer -strict $sections] || $sections < 2 || $sections % 2} {
        error "strip: $sections sections; an even number of at least 2 puts a node at the middle of a span"
    }
    set lines {}
    set diodes {}
    set farthest {}
    set positions {}
    foreach info $rows {
        set row [dict get $info row]
        set body [string tolower [dict get $info net]]
        set width [dict get $info width]
        set best ""
        foreach tap [dict get $info taps] count [indices [llength [dict get $info taps]]] {
            lassign $tap x0 x1
            set length [expr {$x1 - $x0}]
            lappend diodes xtap${row}_$count
            lappend lines "xtap${row}_$count $body $vdd $diode area=[number [expr {$length * $width}]] perim=[number [expr {2 * $length}]]"
        }
        foreach piece [pieces $info] index [indices [llength [pieces $info]]] {
            set from [dict get $piece from]
            set to [dict get $piece to]
            set tied [dict get $piece tied]
            set step [expr {($to - $from) / $sections}]
            set nodes {}
            for {set k 0} {$k <= $sections} {incr k} {
                if {($k == 0 && $tied ne "right") || ($k == $sections && $tied ne "left")} {
                    lappend nodes $body
                } else {
                    lappend nodes strip${row}_${index}_$k
                }
            }
            if {$tied eq "right"} {
                set nodes [lreverse $nodes]
            }
            set ohms "{$resistance*[number [expr {$step / $width}]]}"
            for {set k 1} {$k <= $sections} {incr k} {
                lappend lines "rstrip${row}_${index}_$k [lindex $nodes $k-1] [lindex $nodes $k] r=$ohms"
            }
            for {set k 0} {$k <= $sections} {incr k} {
                set share [expr {$k == 0 || $k == $sections ? 0.5 : 1.0}]
                set area [expr {$share * $step * $width}]
                set perimeter [expr {2 * $share * $step}]
                if {$tied ne "both" && $k == $sections} {
                    set perimeter [expr {$perimeter + $width}]
                }
                lappend diodes xstrip${row}_${index}_$k
                lappend lines "xstrip${row}_${index}_$k [lindex $nodes $k] $vdd $diode area=[number $area] perim=[number $perimeter]"
            }
            for {set k 0} {$k <= $sections} {incr k} {
                set x [expr {$tied eq "right" ? $to - $k * $step : $from + $k * $step}]
                dict lappend positions $row [list [lindex $nodes $k] $x]
            }
            set far [lindex $nodes [expr {$tied eq "both" ? $sections / 2 : $sections}]]
            set distance [reach $piece]
            if {$best eq "" || $distance > [dict get $best distance] + 1e-6} {
                set best [dict create node $far distance $distance from $from to $to tied $tied]
            }
        }
        if {$best eq ""} {
            error "strip: row $row is tapped along its whole length"
        }
        dict set farthest $row $best
    }
    dict create lines $lines diodes $diodes farthest $farthest positions $positions
}

# Control lines that zero the series resistance of each strip diode. The
# kit's pw2dn model gives rs as 900e-12 ohm m2, which ngspice turns into
# about a nanohm, and a chain of such diodes stops on a time step too small.
# The ladder carries the well's resistance itself.
proc strip::control {ladder} {
    lmap name [dict get $ladder diodes] {format "altermod %s:diodeint rs=0" $name}
}

proc strip::indices {count} {
    set values {}
    for {set k 0} {$k < $count} {incr k} {
        lappend values $k
    }
    return $values
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "strip: give the core layout, such as build/mag/row16_core.mag"
        exit 1
    }
    if {[catch {
        set rows [strip::rows [lindex $argv 0]]
        set ladder [strip::ladder $rows]
        foreach info $rows {
            set far [dict get $ladder farthest [dict get $info row]]
            puts [format "* row %d: width %.3f um, extent %.3f to %.3f um, taps %s, farthest node %s at %.3f um from a tap" \
                [dict get $info row] [dict get $info width] {*}[dict get $info extent] \
                [join [lmap tap [dict get $info taps] {format %.3f-%.3f {*}$tap}] {, }] \
                [dict get $far node] [dict get $far distance]]
        }
        puts [join [dict get $ladder lines] \n]
    } message]} {
        puts stderr $message
        exit 1
    }
}
