# signoff's lvs refuses a schematic with no device, and netgen calls the pin
# lists of two such cells equivalent even when one of them lacks a port, so
# the ports of a cell of taps are read here from Magic's .ext file.

namespace eval tap_cell {
    # tap resistance classes of the sky130A extraction style, by index
    variable tap_classes {4 120000 5 197000}
    variable keywords {timestamp version tech style scale resistclasses port node substrate
        equiv cap subcap attr killnode resist parameters}
}

proc tap_cell::read_text {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# ports of the subcircuit cell, which must hold no device
proc tap_cell::schematic_ports {text cell} {
    set lines [split [string map {"\n+" " "} $text] \n]
    set ports {}
    set inside 0
    foreach line $lines {
        set line [string trim $line]
        if {!$inside} {
            if {[string equal -nocase [lindex $line 0] .subckt] && [lindex $line 1] eq $cell} {
                set ports [lrange $line 2 end]
                set inside 1
            }
            continue
        }
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string equal -nocase [lindex $line 0] .ends]} {
            if {![llength $ports]} {
                error "the schematic's $cell has no port"
            }
            return $ports
        }
        error "the schematic's $cell holds '[lindex $line 0]', and this check compares cells of taps only"
    }
    error [expr {$inside ? "the schematic's $cell has no .ends" : "the schematic has no subcircuit $cell"}]
}

# ports, nodes with their tap area, and joined names of an .ext file
proc tap_cell::extraction {text} {
    variable tap_classes
    variable keywords
    set ports {}
    set taps {}
    set joins {}
    set classes {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {[catch {llength $line}]} {
            error "line $number is not a list of fields: $line"
        }
        set word [lindex $line 0]
        switch -- $word {
            resistclasses {
                set classes [lrange $line 1 end]
                foreach {index value} $tap_classes {
                    if {[lindex $classes $index] ne $value} {
                        error "line $number: resistance classes are not those of sky130A"
                    }
                }
            }
            port {
                lappend ports [lindex $line 1]
            }
            node - substrate {
                if {![llength $classes]} {
                    error "line $number: a node before the resistance classes"
                }
                set areas [lrange $line 7 end]
                if {[llength $line] < 7 || [llength $areas] != 2 * [llength $classes]} {
                    error "line $number: a node without an area and perimeter for each class"
                }
                set area 0
                foreach {index value} $tap_classes {
                    set value [lindex $areas [expr {2 * $index}]]
                    if {![string is integer -strict $value]} {
                        error "line $number: tap area '$value' is not a number"
                    }
                    incr area $value
                }
                dict set taps [lindex $line 1] $area
            }
            equiv {
                if {[llength $line] != 3} {
                    error "line $number: equiv names [expr {[llength $line] - 1}] nodes"
                }
                lappend joins [lrange $line 1 2]
            }
            fet - device {
                error "line $number: the layout holds a device, and this check compares cells of taps only"
            }
            use - merge {
                error "line $number: the layout has subcells, which this check does not read"
            }
            default {
                if {$word ni $keywords} {
                    error "line $number: unknown record '$word'"
                }
            }
        }
    }
    if {![llength $classes]} {
        error "no resistance classes; not an .ext file"
    }
    dict create ports $ports taps $taps joins $joins
}

# the node that a name belongs to, following equiv records
proc tap_cell::root {joins name} {
    set names [list $name]
    set changed 1
    while {$changed} {
        set changed 0
        foreach pair $joins {
            lassign $pair a b
            if {($a in $names) != ($b in $names)} {
                lappend names [expr {$a in $names ? $b : $a}]
                set changed 1
            }
        }
    }
    lindex [lsort $names] 0
}

# report lines, each ending in pass or the fault
proc tap_cell::judge {extraction ports} {
    set joins [dict get $extraction joins]
    set taps [dict get $extraction taps]
    set lines {}
    set roots {}
    foreach port $ports {
        if {$port ni [dict get $extraction ports]} {
            lappend lines "$port  has no label in the layout"
            continue
        }
        set root [tap_cell::root $joins $port]
        if {[dict exists $roots $root]} {
            lappend lines "$port  is one net with [dict get $roots $root]"
            continue
        }
        dict set roots $root $port
        set area 0
        dict for {name value} $taps {
            if {[tap_cell::root $joins $name] eq $root} {
                incr area $value
            }
        }
        if {$area > 0} {
            lappend lines "$port  a net of its own with a tap  pass"
        } else {
            lappend lines "$port  reaches no tap"
        }
    }
    foreach port [dict get $extraction ports] {
        if {$port ni $ports} {
            lappend lines "$port  is a port of the layout, not of the schematic"
        }
    }
    return $lines
}

proc tap_cell::check {cell ext_path schematic_path} {
    set ports [tap_cell::schematic_ports [tap_cell::read_text $schematic_path] $cell]
    set extraction [tap_cell::extraction [tap_cell::read_text $ext_path]]
    tap_cell::judge $extraction $ports
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "tap_cell: give the cell, its .ext file and its schematic, as in tclsh checks/tap_cell.tcl strap build/checks/strap/strap.ext build/xschem/strap.spice"
        exit 1
    }
    lassign $argv cell ext_path schematic_path
    puts "ports of $cell"
    if {[catch {tap_cell::check $cell $ext_path $schematic_path} lines]} {
        puts "tap cell FAIL: $lines"
        exit 1
    }
    set passed 1
    foreach line $lines {
        puts $line
        if {![string match "*  pass" $line]} {
            set passed 0
        }
    }
    puts "tap cell [expr {$passed ? "PASS" : "FAIL"}]"
    exit [expr {!$passed}]
}
