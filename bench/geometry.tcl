namespace eval geometry {
    # um per lambda of each technology whose layouts the bench reads
    variable lambda {sky130A 0.01}

    variable cell bitcell
    variable model sky130_fd_pr__nfet_01v8
}

proc geometry::read_text {path what} {
    if {![file isfile $path]} {
        error "no $what $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc geometry::integer {text} {
    regexp {^[-+]?[0-9]+$} $text
}

# um per internal unit and the bitcell uses of a Magic layout, each use a
# dict with its row, column and transform a b c d e f
proc geometry::read_layout {path} {
    variable lambda
    variable cell
    set lines [split [read_text $path layout] \n]

    set first [lsearch -not -regexp $lines {^\s*$}]
    if {$first < 0 || [string trim [lindex $lines $first]] ne "magic"} {
        error "$path is not a Magic layout, its first line is not 'magic'"
    }

    set tech ""
    set magscale ""
    set uses {}
    set use ""
    set line_number 0
    foreach line $lines {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            tech {
                set tech [lindex $fields 1]
            }
            magscale {
                lassign $fields - numerator denominator
                if {[llength $fields] != 3 || ![integer $numerator] || ![integer $denominator]
                        || $numerator <= 0 || $denominator <= 0} {
                    error "$path line $line_number: '$line' is not a magscale of two positive whole numbers"
                }
                set magscale [list $numerator $denominator]
            }
            use {
                if {$use ne ""} {
                    lappend uses $use
                }
                if {[llength $fields] != 3} {
                    error "$path line $line_number: '$line' is not a use of one cell by one instance"
                }
                set use [dict create cell [lindex $fields 1] instance [lindex $fields 2] line $line_number]
            }
            array {
                if {$use ne "" && [dict get $use cell] eq $cell} {
                    error "$path line $line_number: $cell use [dict get $use instance] is an array, which the bench does not read"
                }
            }
            transform {
                if {$use eq ""} {
                    error "$path line $line_number: a transform outside any use"
                }
                if {[dict exists $use transform]} {
                    error "$path line $line_number: a second transform of [dict get $use instance]"
                }
                set values [lrange $fields 1 end]
                set whole [expr {[llength $values] == 6}]
                foreach value $values {
                    set whole [expr {$whole && [integer $value]}]
                }
                if {!$whole} {
                    error "$path line $line_number: '$line' is not a transform of six whole numbers"
                }
                dict set use transform [lmap value $values {scan $value %d}]
            }
            << {
                if {$use ne ""} {
                    lappend uses $use
                    set use ""
                }
            }
        }
    }
    if {$use ne ""} {
        lappend uses $use
    }

    if {$tech eq ""} {
        error "$path names no technology"
    }
    if {![dict exists $lambda $tech]} {
        error "$path is drawn in $tech, and the bench knows the scale of [join [dict keys $lambda] {, }] only"
    }
    if {$magscale eq ""} {
        error "$path has no magscale line"
    }
    lassign $magscale numerator denominator
    set scale [expr {[dict get $lambda $tech] * $numerator / double($denominator)}]

    set cells {}
    foreach use $uses {
        if {[dict get $use cell] ne $cell} {
            continue
        }
        set instance [dict get $use instance]
        if {![regexp {^cell_([0-9]+)_([0-9]+)$} $instance -> row column]} {
            error "$path line [dict get $use line]: $cell use $instance is not named cell_ROW_COLUMN"
        }
        if {![dict exists $use transform]} {
            error "$path line [dict get $use line]: $cell use $instance has no transform"
        }
        lassign [dict get $use transform] a b c d e f
        if {$b != 0 || $d != 0 || abs($a) != 1 || abs($e) != 1} {
            error "$path: $cell use $instance is rotated or scaled, transform [dict get $use transform]"
        }
        lappend cells [dict create instance $instance row [scan $row %d] column [scan $column %d] \
            x $c x_sign $a y $f y_sign $e]
    }
    if {![llength $cells]} {
        error "$path places no $cell"
    }
    dict create scale $scale cells $cells
}

# offset and sign of each row or column, in index order, which every cell of
# one row or column must share
proc geometry::lines {cells index offset sign} {
    set places [dict create]
    set seen [dict create]
    foreach cell $cells {
        set key [list [dict get $cell row] [dict get $cell column]]
        if {[dict exists $seen $key]} {
            error "two bitcells at row [lindex $key 0], column [lindex $key 1]"
        }
        dict set seen $key 1
        set place [list [dict get $cell $offset] [dict get $cell $sign]]
        set number [dict get $cell $index]
        if {[dict exists $places $number] && [dict get $places $number] ne $place} {
            error "the bitcells of $index $number do not line up, [dict get $cell instance] stands apart"
        }
        dict set places $number $place
    }
    set count [dict size $places]
    for {set number 0} {$number < $count} {incr number} {
        if {![dict exists $places $number]} {
            error "no bitcell in $index $number, [lsort -integer [dict keys $places]] present"
        }
    }
    lmap number [lsort -integer [dict keys $places]] {dict get $places $number}
}

# pitch of neighbouring rows or columns, in internal units
#
# An upright cell spans its pitch p above (right of) its origin o, a mirrored
# one below (left of) it. Two neighbours abut where o1 + p u1 = o2 - p m2,
# with u1 = 1 for an upright first cell and m2 = 1 for a mirrored second one,
# so each pair gives p = (o2 - o1) / (u1 + m2). A mirrored cell followed by an
# upright one shares its origin line and gives no pitch. All pairs must agree.
proc geometry::pitch {what places} {
    if {[llength $places] < 2} {
        error "one $what alone defines no $what pitch"
    }
    set pitch ""
    set index 0
    foreach left [lrange $places 0 end-1] right [lrange $places 1 end] {
        lassign $left left_offset left_sign
        lassign $right right_offset right_sign
        set edges [expr {($left_sign > 0) + ($right_sign < 0)}]
        set gap [expr {$right_offset - $left_offset}]
        if {$edges == 0} {
            if {$gap != 0} {
                error "${what}s $index and [expr {$index + 1}] face each other with their origins $gap units apart"
            }
        } else {
            set this [expr {double($gap) / $edges}]
            if {$this <= 0} {
                error "${what}s $index and [expr {$index + 1}] overlap or stand in the wrong order"
            }
            if {$pitch ne "" && $this != $pitch} {
                error "the bitcells are not on one $what pitch, [format %g $pitch] units before $what $index and [format %g $this] after it"
            }
            set pitch $this
        }
        incr index
    }
    if {$pitch eq ""} {
        error "no two ${what}s of the layout abut along their pitch"
    }
    return $pitch
}

# nets of the devices of the subcircuit NAME, each a list of the device's
# nets and its model, from a SPICE netlist with + continuation lines
proc geometry::read_devices {path name} {
    set text [read_text $path netlist]
    set text [regsub -all {\n\+} $text " "]
    set inside 0
    set found 0
    set closed 0
    set devices {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt"} {
            set inside [string equal -nocase [lindex $fields 1] $name]
            incr found $inside
            continue
        }
        if {$first eq ".ends"} {
            if {$inside} {
                set inside 0
                set closed 1
            }
            continue
        }
        if {$inside && [regexp -nocase {^[xm]} $first]} {
            set nets {}
            foreach field [lrange $fields 1 end] {
                if {[string first = $field] >= 0} {
                    break
                }
                lappend nets $field
            }
            lappend devices [list [lrange $nets 0 end-1] [lindex $nets end]]
        }
    }
    if {$found != 1} {
        error "$path defines $name $found times, once expected"
    }
    if {$inside || !$closed} {
        error "$path does not end the subcircuit $name"
    }
    return $devices
}

# kit NMOS with the gate on a wordline, the access devices
proc geometry::access_count {devices} {
    variable model
    set count 0
    foreach device $devices {
        lassign $device nets device_model
        if {[string equal -nocase $device_model $model] && [llength $nets] == 4
                && [regexp -nocase {^WL[0-9]+(__|$)} [lindex $nets 1]]} {
            incr count
        }
    }
    return $count
}

proc geometry::figures {layout netlist} {
    set tile [read_layout $layout]
    set cells [dict get $tile cells]
    set scale [dict get $tile scale]
    set columns [lines $cells column x x_sign]
    set rows [lines $cells row y y_sign]
    if {[llength $cells] != [llength $rows] * [llength $columns]} {
        error "the layout places [llength $cells] bitcells, not a full grid of [llength $rows] rows and [llength $columns] columns"
    }
    set width [pitch column $columns]
    set height [pitch row $rows]

    set name [file rootname [file tail $layout]]
    set access [access_count [read_devices $netlist $name]]
    if {$access != 2 * [llength $cells]} {
        error "$netlist holds $access access devices on the wordlines of $name, and the layout places [llength $cells] bitcells"
    }

    dict create \
        bitcell_width_um [expr {$width * $scale}] \
        bitcell_height_um [expr {$height * $scale}] \
        bitcell_um2 [expr {$width * $scale * $height * $scale}] \
        bitcells [llength $cells]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "geometry: give the tile's layout, as in tclsh bench/geometry.tcl build/mag/bitcell_tile.mag"
        exit 1
    }
    if {![info exists env(SIGNOFF_NETLIST)] || $env(SIGNOFF_NETLIST) eq ""} {
        puts stderr "geometry: SIGNOFF_NETLIST does not name the extracted netlist"
        exit 1
    }
    if {[catch {geometry::figures [lindex $argv 0] $env(SIGNOFF_NETLIST)} figures]} {
        puts stderr "geometry: $figures"
        exit 1
    }
    foreach {name format} {bitcell_width_um %.3f bitcell_height_um %.3f bitcell_um2 %.4f bitcells %d} {
        puts [format "%s = $format" $name [dict get $figures $name]]
    }
}
