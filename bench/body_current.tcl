set body_current_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $body_current_root bench body_settle.tcl]

namespace eval body_current {
    variable root $::body_current_root

    # SEL0 and WL0 rise at access and stay high; the current is averaged over
    # the last part of the record, in s
    variable timing [dict create access 0.1e-9 stop 3.0e-9 average 0.5e-9 edge 50e-12 step 20e-12]

    # the two halves of the averaging window may differ by this share
    variable steady 0.02

    # The deck's access diffusions and those of the extraction may differ
    # by this share of their summed area.
    variable area_match 0.02

    variable npn sky130_fd_pr__npn_05v5_W1p00L1p00

    variable vectors {vbb_current body0 far}
}

# layout

# Access diffusions of one bitcell of a .mag, in cell coordinates: for each
# access gate in the strip, the diffusion on each side of it with its area
# in um2 and perimeter in um, its side (storage where it faces the pull-up n-well below the
# strip, bitline otherwise) and the gate's x centre.
proc body_current::cell_diffusions {path} {
    set cell [strip::read_mag $path]
    lassign [strip::band $cell $path] y0 y1
    set paint [dict get $cell paint]
    set gates {}
    if {[dict exists $paint nmos]} {
        foreach rect [dict get $paint nmos] {
            lassign $rect x0 v0 x1 v1
            if {$v0 >= $y0 - 1e-6 && $v1 <= $y1 + 1e-6} {
                lappend gates $rect
            }
        }
    }
    if {![llength $gates]} {
        error "body_current: $path has no NMOS gate in its strip"
    }
    set pieces {}
    foreach layer {ndiff ndiffc} {
        if {[dict exists $paint $layer]} {
            foreach rect [dict get $paint $layer] {
                lassign $rect x0 v0 x1 v1
                if {$v0 >= $y0 - 1e-6 && $v1 <= $y1 + 1e-6} {
                    lappend pieces $rect
                }
            }
        }
    }
    set groups [groups $pieces]
    set result {}
    foreach gate $gates {
        lassign $gate g0 h0 g1 h1
        set found {}
        foreach group $groups {
            lassign [bounds $group] x0 v0 x1 v1
            if {$x0 < $g1 - 1e-6 && $x1 > $g0 + 1e-6 && ([strip::near $v0 $h1] || [strip::near $v1 $h0])} {
                set area 0.0
                foreach rect $group {
                    lassign $rect a0 b0 a1 b1
                    set area [expr {$area + ($a1 - $a0) * ($b1 - $b0)}]
                }
                if {abs($area - ($x1 - $x0) * ($v1 - $v0)) > 1e-6} {
                    error "body_current: $path has an access diffusion that is not a rectangle"
                }
                set side [expr {[strip::near $v1 $h0] ? "storage" : "bitline"}]
                lappend found [dict create area $area perimeter [expr {2 * ($x1 - $x0 + $v1 - $v0)}] \
                    side $side x [expr {($g0 + $g1) / 2.0}]]
            }
        }
        if {[llength $found] != 2} {
            error "body_current: $path has [llength $found] diffusions beside an access gate, two expected"
        }
        lappend result {*}$found
    }
    return $result
}

# rectangles joined where they touch or overlap
proc body_current::groups {rects} {
    set groups {}
    foreach rect $rects {
        set joined [list $rect]
        set rest {}
        foreach group $groups {
            set touches 0
            foreach other $group {
                if {[touch $rect $other]} {
                    set touches 1
                    break
                }
            }
            if {$touches} {
                lappend joined {*}$group
            } else {
                lappend rest $group
            }
        }
        set groups [concat $rest [list $joined]]
    }
    return $groups
}

proc body_current::touch {a b} {
    lassign $a x0 y0 x1 y1
    lassign $b u0 v0 u1 v1
    expr {$x0 <= $u1 + 1e-6 && $u0 <= $x1 + 1e-6 && $y0 <= $v1 + 1e-6 && $v0 <= $y1 + 1e-6
        && !(([strip::near $x0 $u1] || [strip::near $u0 $x1]) && ([strip::near $y0 $v1] || [strip::near $v0 $y1]))}
}

proc body_current::bounds {group} {
    lassign [lindex $group 0] x0 y0 x1 y1
    foreach rect $group {
        lassign $rect a0 b0 a1 b1
        set x0 [expr {min($x0, $a0)}]
        set y0 [expr {min($y0, $b0)}]
        set x1 [expr {max($x1, $a1)}]
        set y1 [expr {max($y1, $b1)}]
    }
    list $x0 $y0 $x1 $y1
}

# Access diffusions of row ROW of a core layout: for each cell, column by
# column, its diffusions with the emitter net of the NPN. Every cell holds a
# zero, so Q is low and QB high; the storage diffusion on the QB side (the
# right-hand device of an unmirrored cell) sits at VDD and the others at
# ground, the bitlines being grounded ports.
proc body_current::diffusions {core_path row} {
    set core [strip::read_mag $core_path]
    set cell_path [file join [file dirname $core_path] bitcell.mag]
    set cell [cell_diffusions $cell_path]
    set middle [expr {([tcl::mathfunc::min {*}[lmap item $cell {dict get $item x}]] \
        + [tcl::mathfunc::max {*}[lmap item $cell {dict get $item x}]]) / 2.0}]
    set result {}
    foreach use [dict get $core uses] {
        if {[dict get $use cell] ne "bitcell" || ![regexp "^cell_${row}_(\\d+)$" [dict get $use name] -> column]} {
            continue
        }
        foreach item $cell {
            set right [expr {[dict get $item x] > $middle}]
            set emitter [expr {$right && [dict get $item side] eq "storage" ? "vdd" : "0"}]
            lappend result [dict create column $column area [dict get $item area] \
                side [dict get $item side] emitter $emitter]
        }
    }
    if {![llength $result]} {
        error "body_current: $core_path has no bitcell on row $row"
    }
    lsort -integer -index 1 $result
}

# NPN lines, one for each diffusion, scaled by the kit device's multiplier
# as doc/body_bias.rst does; the collector is the deep n-well at VDD
proc body_current::npn_lines {diffusions} {
    variable npn
    set lines {}
    foreach item $diffusions index [strip::indices [llength $diffusions]] {
        lappend lines "xnpn$index vdd body0 [dict get $item emitter] 0 $npn m=[format %.6g [dict get $item area]]"
    }
    return $lines
}

# deck

proc body_current::deck {vbb ladder cells diffusions title} {
    variable timing
    set far [dict get $ladder farthest 0 node]
    set access [dict get $timing access]
    set edge [dict get $timing edge]
    set rise "pwl(0 0 [format %.6g [expr {$access - $edge / 2.0}]] 0 [format %.6g [expr {$access + $edge / 2.0}]] {vdd})"
    set area 0.0
    foreach item $diffusions {
        set area [expr {$area + [dict get $item area]}]
    }
    # Gear integration, since the trapezoidal rule left the current of the
    # VBB source ringing from one step to the next by three times its mean.
    set lines [list "* $title" "" ".options method=gear" ".param vbb=$vbb" "vvdd vdd 0 {vdd}" "vvbb vbb 0 {vbb}" \
        "vsel0 sel0 0 $rise" "vwl0 wl0 0 $rise" \
        "xrow [join [body_settle::ports]] row16" "" \
        "* p-well strips, from bench/strip.tcl on the layout" {*}[dict get $ladder lines] "" \
        [format "* NPN of each access diffusion of row 0, %d diffusions of %.4f um2 in all, from the layout" \
            [llength $diffusions] $area] \
        {*}[npn_lines $diffusions] "" [body_settle::levels $cells] "" \
        .control "set num_threads=1" {*}[strip::control $ladder] \
        [format "tran 10p %.6g 0 %.6g" [dict get $timing stop] [dict get $timing step]] \
        "wrdata body_current.dat i(vvbb) v(body0) v($far)" \
        .endc .end]
    join $lines \n
}

proc body_current::write_deck {path} {
    set vbb [dict get [body_settle::sizes $body_settle::table] vbb]
    set ladder [body_settle::ladder $body_settle::core]
    set diffusions [diffusions $body_settle::core 0]
    set title "static VBB current of row 0 of row16 selected, generated by bench/body_current.tcl from the sizing table and the layout"
    set handle [open $path w]
    puts $handle [deck $vbb $ladder [body_settle::storage $body_settle::schematic] $diffusions $title]
    close $handle
}

# the NPN instances of a deck: count and summed area
proc body_current::deck_npn {path} {
    variable npn
    if {![file isfile $path]} {
        error "body_current: no deck $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set count 0
    set area 0.0
    foreach line [split $text \n] {
        if {[regexp "^xnpn\\d+ \\S+ body0 \\S+ \\S+ $npn m=(\\S+)$" $line -> m]} {
            if {![transient::number $m] || $m <= 0} {
                error "body_current: $path gives an NPN m=$m"
            }
            incr count
            set area [expr {$area + $m}]
        }
    }
    dict create count $count area $area
}

# The access devices of row 0 in the extracted netlist: NFETs whose bulk is
# a piece of BODY0, with the area of both diffusions.
proc body_current::extracted_npn {path} {
    if {![file isfile $path]} {
        error "body_current: no extracted netlist $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set count 0
    set area 0.0
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^[xm]} [lindex $fields 0]] || [llength $fields] < 6} {
            continue
        }
        set model [lindex $fields 5]
        if {![string match *nfet* $model] || ![regexp -nocase {^body0(__\S*)?$} [lindex $fields 4]]} {
            continue
        }
        set values {}
        foreach field [lrange $fields 6 end] {
            if {[regexp {^(\w+)=(\S+)$} $field -> key value]} {
                dict set values [string tolower $key] $value
            }
        }
        foreach key {ad as} {
            if {![dict exists $values $key] || ![transient::number [dict get $values $key]]} {
                error "body_current: $path gives [lindex $fields 0] no number for $key"
            }
            set area [expr {$area + [dict get $values $key]}]
        }
        incr count 2
    }
    if {!$count} {
        error "body_current: $path has no NFET on BODY0"
    }
    dict create count $count area $area
}

# measurement

proc body_current::figures {record_path deck_path netlist_path} {
    variable vectors
    variable timing
    variable steady
    variable area_match
    set deck [deck_npn $deck_path]
    set extracted [extracted_npn $netlist_path]
    if {[dict get $deck count] != [dict get $extracted count]} {
        error "body_current: the deck has [dict get $deck count] NPN instances and the extraction [dict get $extracted count] access diffusions on BODY0"
    }
    if {abs([dict get $deck area] - [dict get $extracted area]) > $area_match * [dict get $extracted area]} {
        error [format "body_current: the deck's NPN area %.4f um2 differs from the extraction's %.4f um2; run tclsh bench/body_current.tcl deck" \
            [dict get $deck area] [dict get $extracted area]]
    }
    set record [transient::read_record $record_path $vectors]
    set times [dict get $record time]
    set end [lindex $times end]
    set window [dict get $timing average]
    if {$end < [dict get $timing stop] - 1e-12} {
        error [format "body_current: the record ends at %.3f ns" [expr {1e9 * $end}]]
    }
    set middle [expr {$end - $window / 2.0}]
    set early [average $times [dict get $record vbb_current] [expr {$end - $window}] $middle]
    set late [average $times [dict get $record vbb_current] $middle $end]
    if {abs($late - $early) > $steady * abs($late)} {
        error [format "body_current: the VBB current moves from %.4g to %.4g A over the last %.2f ns" $early $late [expr {1e9 * $window}]]
    }
    dict create row_ua [expr {-1e6 * ($early + $late) / 2.0}] npn [dict get $deck count] \
        area [dict get $deck area] far_v [lindex [dict get $record far] end]
}

# mean of a piecewise-linear record between two times
proc body_current::average {times values from to} {
    set sum 0.0
    set previous_time $from
    set previous_value [transient::level_at $times $values $from]
    foreach time $times value $values {
        if {$time <= $from} {
            continue
        }
        if {$time > $to} {
            break
        }
        set sum [expr {$sum + ($time - $previous_time) * ($value + $previous_value) / 2.0}]
        set previous_time $time
        set previous_value $value
    }
    set value [transient::level_at $times $values $to]
    set sum [expr {$sum + ($to - $previous_time) * ($value + $previous_value) / 2.0}]
    expr {$sum / ($to - $from)}
}

proc body_current::report {figures} {
    join [list \
        [format "row_ua = %.5f" [dict get $figures row_ua]] \
        [format "far_v = %.4f" [dict get $figures far_v]] \
        [format "%d NPN instances of %.4f um2 in all match the extracted access diffusions" \
            [dict get $figures npn] [dict get $figures area]]] \n
}

proc body_current::main {arguments} {
    global env
    variable root
    set deck [file join $root bench body_current.spice]
    if {$arguments eq "deck"} {
        write_deck $deck
        return "wrote $deck"
    }
    if {[llength $arguments]} {
        error "body_current: '$arguments' is not understood; no argument runs the post script, 'deck' writes the deck"
    }
    if {![info exists env(SIGNOFF_DIR)] || ![file isdirectory $env(SIGNOFF_DIR)]} {
        error "body_current: SIGNOFF_DIR does not name a run folder"
    }
    report [figures [file join $env(SIGNOFF_DIR) body_current.dat] $deck [file join $env(SIGNOFF_DIR) cells.spice]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {puts [body_current::main $argv]} message]} {
        puts stderr $message
        exit 1
    }
}
