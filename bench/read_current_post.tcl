namespace eval read_current {
    # a body within this level of ground counts as grounded, one above it as biased
    variable ground_level 1e-3

    # Q stands at least this share of VDD above QB while the cell holds its one
    variable state_share 0.5
}

proc read_current::number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    expr {abs(double($text)) < 1e30}
}

# rows of read_current.dat as dicts keyed body, current, q, qb, vddc and
# supply, where lines starting with # are comments
proc read_current::read_rows {path} {
    if {![file isfile $path]} {
        error "no operating points $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set rows {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields] || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        if {[lindex $fields 0] ne "read_row" || [llength $fields] != 7} {
            error "$path line $line_number is not a row of six values: $line"
        }
        foreach field [lrange $fields 1 end] {
            if {![number $field]} {
                error "$path line $line_number: '$field' is not a finite number"
            }
        }
        set row [dict create]
        foreach key {body current q qb vddc supply} value [lrange $fields 1 end] {
            dict set row $key [expr {double($value)}]
        }
        lappend rows $row
    }
    if {[llength $rows] != 2} {
        error "$path holds [llength $rows] operating points, two expected"
    }
    return $rows
}

# the grounded and the biased point, in either order of the file
proc read_current::points {rows} {
    variable ground_level
    set grounded {}
    set biased {}
    foreach row $rows {
        set body [dict get $row body]
        if {abs($body) <= $ground_level} {
            lappend grounded $row
        } elseif {$body > $ground_level} {
            lappend biased $row
        }
    }
    if {[llength $grounded] != 1 || [llength $biased] != 1} {
        error "the bodies are at [join [lmap row $rows {format %.4f [dict get $row body]}] { and }] V, not one at ground and one raised above it"
    }
    list [lindex $grounded 0] [lindex $biased 0]
}

proc read_current::check_point {name row} {
    variable state_share
    set supply [dict get $row supply]
    if {$supply <= 0} {
        error "$name: VDD is [dict get $row supply] V"
    }
    set gap [expr {[dict get $row q] - [dict get $row qb]}]
    if {$gap < $state_share * $supply} {
        error [format "%s: Q stands %.4f V above QB, less than %.0f%% of VDD, so the cell does not hold its one" \
            $name $gap [expr {100 * $state_share}]]
    }
    if {[dict get $row current] <= 0} {
        error [format "%s: %.4g A flows into BL0, no read current" $name [dict get $row current]]
    }
}

proc read_current::figures {path} {
    lassign [points [read_rows $path]] grounded biased
    check_point "body at ground" $grounded
    check_point "body at [format %.3f [dict get $biased body]] V" $biased
    if {[dict get $grounded supply] != [dict get $biased supply]} {
        error "the two points ran at VDD [dict get $grounded supply] and [dict get $biased supply] V"
    }
    set current_0 [dict get $grounded current]
    set current_vbb [dict get $biased current]
    dict create \
        current_0_ua [expr {1e6 * $current_0}] \
        current_vbb_ua [expr {1e6 * $current_vbb}] \
        gain_pct [expr {100 * ($current_vbb / $current_0 - 1)}] \
        q_0_v [dict get $grounded q] \
        q_vbb_v [dict get $biased q] \
        vddc_vbb_v [dict get $biased vddc]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)] || ![file isdirectory $env(SIGNOFF_DIR)]} {
        puts stderr "read_current_post: SIGNOFF_DIR does not name a run folder"
        exit 1
    }
    if {[catch {read_current::figures [file join $env(SIGNOFF_DIR) read_current.dat]} figures]} {
        puts stderr "read_current_post: $figures"
        exit 1
    }
    foreach {name format} {current_0_ua %.3f current_vbb_ua %.3f gain_pct %.2f
            q_0_v %.4f q_vbb_v %.4f vddc_vbb_v %.4f} {
        puts [format "%s = $format" $name [dict get $figures $name]]
    }
}
