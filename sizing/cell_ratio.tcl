package require Tcl 8.6

source [file join [file dirname [file dirname [file normalize [info script]]]] bench snm.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] sizing table.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] sizing ngspice.tcl]

namespace eval cell_ratio {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable library [file join $pdk_root sky130A libs.tech combined sky130.lib.spice]

    # search grid and run settings, all replaceable from the command line
    #
    # wire_res stands in series with each read column's VDDC line for the
    # extracted wiring. With WA low and 150 uA drawn from the tile's VDDC0 pin
    # at sf -40 C, the pin sits 43.3 mV below VDD on the extracted tile and
    # 32.5 mV on the schematic, which is 72 ohm more.
    variable settings [dict create \
        corners all \
        steps 345 \
        pu_w {1.0 5.0} pu_steps 41 \
        ax_l {0.15 0.40} ax_steps 6 \
        pd_l {0.15 0.90} pd_steps 6 \
        keep 3 \
        level_step 0.04 level_low 0.48 hold_every 1 \
        hdr_w {2.0 24.0} hdr_steps 12 \
        wire_res 72 \
        clamp_w {4.0 24.0} clamp_steps 6 \
        pull_w {0.42 0.84} pull_wsteps 2 \
        pull_l {2.0 12.0} pull_steps 6 \
        samples 50 seed 1 \
        jobs 2 \
        work build/ratio/run \
        table sizing/sizing.tcl \
        limits signoff/sram16x16.limits.toml \
        config signoff/sram16x16.toml \
        check "" \
        write 1]

    # fixed sizes: minimum lengths for the pull-up, header and clamp, and the
    # narrowest width that the kit's nfet_01v8 bins cover
    variable fixed [dict create pu_l 0.15 pd_w 0.42 ax_w 0.42 wa_hdr_l 0.15 wa_clamp_l 0.15]

    # targets of the search, above the rows' limits, so that the extracted
    # tile keeps its margin
    # The read guard adds 10 mV to 15 mV, since the extracted tile read 10.5 mV
    # below this script's column read at sf -40 C with the same VDDC level, a
    # loss inside the cell that the wire resistance does not model.
    variable read_guard 0.025
    variable write_guard 0.015
    variable hold_guard 0.015

    # column of the macro and the estimated capacitance of its VDDC line
    variable column_cells 16
    variable wire_cap 20e-15

    # figures of the rows that this script sizes for
    variable kinds {read_snm.snm_mv read write_margin.margin_mv write assist_hold.hold_mv hold}

    variable runs {}
    variable deck_count 0
}

# command line

proc cell_ratio::parse_arguments {arguments} {
    variable settings
    if {[llength $arguments] % 2} {
        error "cell_ratio: options come in pairs, -name value"
    }
    foreach {name value} $arguments {
        set key [string range $name 1 end]
        if {[string index $name 0] ne "-" || ![dict exists $settings $key]} {
            error "cell_ratio: unknown option '$name', expected one of -[join [dict keys $settings] { -}]"
        }
        dict set settings $key $value
    }
    foreach key {steps pu_steps ax_steps pd_steps keep hold_every hdr_steps clamp_steps pull_wsteps pull_steps samples seed jobs} {
        set value [dict get $settings $key]
        if {![string is integer -strict $value] || $value < 1} {
            error "cell_ratio: -$key must be a positive whole number, not '$value'"
        }
    }
    if {[dict get $settings steps] < 50} {
        error "cell_ratio: -steps [dict get $settings steps] is too coarse for a butterfly, 50 or more"
    }
    if {[dict get $settings jobs] > 2} {
        error "cell_ratio: [dict get $settings jobs] parallel runs asked for, 1 or 2 allowed"
    }
    foreach key {pu_w ax_l pd_l hdr_w clamp_w pull_w pull_l} {
        set range [dict get $settings $key]
        if {[llength $range] != 2 || ![string is double -strict [lindex $range 0]] ||
            ![string is double -strict [lindex $range 1]] || [lindex $range 0] <= 0 ||
            [lindex $range 1] < [lindex $range 0]} {
            error "cell_ratio: -$key must be two rising positive sizes, not '$range'"
        }
    }
    foreach key {level_step level_low} {
        set value [dict get $settings $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "cell_ratio: -$key must be a positive voltage, not '$value'"
        }
    }
    set value [dict get $settings wire_res]
    if {![string is double -strict $value] || $value < 0} {
        error "cell_ratio: -wire_res must be a resistance of 0 ohm or more, not '$value'"
    }
    if {[dict get $settings write] ni {0 1}} {
        error "cell_ratio: -write is 0 or 1"
    }
    return $settings
}

proc cell_ratio::path {name} {
    variable root
    variable settings
    file normalize [file join $root [dict get $settings $name]]
}

# sizes on the 5 nm grid of the layout
proc cell_ratio::size_grid {range steps} {
    lassign $range low high
    set values {}
    for {set step 0} {$step < $steps} {incr step} {
        set value [expr {$steps == 1 ? $low : $low + ($high - $low) * $step / ($steps - 1.0)}]
        set value [format %.3f [expr {round($value / 0.005) * 0.005}]]
        set value [string trimright [string trimright $value 0] .]
        if {$value ni $values} {
            lappend values $value
        }
    }
    return $values
}

# assist levels from the supply down, on the level grid
proc cell_ratio::level_grid {vdd} {
    variable settings
    set step [dict get $settings level_step]
    set low [dict get $settings level_low]
    set levels {}
    set count [expr {int(floor(($vdd - $low) / $step + 1e-9))}]
    for {set index 0} {$index <= $count} {incr index} {
        lappend levels [format %.3f [expr {$vdd - $index * $step}]]
    }
    return $levels
}

# sizing table and case files: lines of set size(KEY) VALUE
proc cell_ratio::read_sizes {path} {
    set sizes [table_read $path cell_ratio]
    dict for {key value} $sizes {
        if {![string is double -strict $value] || $value <= 0} {
            error "cell_ratio: $path gives $key = '$value', not a positive number"
        }
    }
    return $sizes
}

proc cell_ratio::need {sizes keys path} {
    foreach key $keys {
        if {![dict exists $sizes $key]} {
            error "cell_ratio: $path has no $key"
        }
    }
}

# limits file

# The reader takes the subset of TOML that the limits file uses: tables of
# arrays, key = value with numbers, strings, flat arrays and inline tables.
proc cell_ratio::toml_value {text} {
    set text [string trim $text]
    if {[regexp {^"(.*)"$} $text -> inner]} {
        return $inner
    }
    if {[string is double -strict $text]} {
        return $text
    }
    if {$text in {true false}} {
        return [expr {$text eq "true"}]
    }
    if {[regexp {^\[(.*)\]$} $text -> inner]} {
        set values {}
        foreach item [split $inner ,] {
            if {[string trim $item] ne ""} {
                lappend values [toml_value $item]
            }
        }
        return $values
    }
    if {[regexp {^\{(.*)\}$} $text -> inner]} {
        set table {}
        foreach {- key value} [regexp -all -inline {(\w+)\s*=\s*(\[[^\]]*\]|"[^"]*"|[^,]+)} $inner] {
            dict set table $key [toml_value $value]
        }
        return $table
    }
    error "cell_ratio: limits value '$text' is not understood"
}

proc cell_ratio::read_limits {path} {
    if {![file isfile $path]} {
        error "cell_ratio: no limits file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set corners {}
    set specs {}
    set section ""
    set entry {}
    foreach line [concat [split $text \n] {[[end]]}] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[{1,2}(\w+)\]{1,2}$} $line -> next]} {
            if {$section eq "corner"} {
                lappend corners $entry
            } elseif {$section eq "spec"} {
                lappend specs $entry
            }
            set section $next
            set entry {}
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            error "cell_ratio: limits line '$line' is not understood"
        }
        if {$section in {corner spec}} {
            dict set entry $key [toml_value $value]
        }
    }
    dict create corners $corners specs $specs
}

# corner and temperature points of the rows this script sizes for
#
# Each point carries, for the read SNM, the write margin and the hold SNM of
# an unselected cell of a written column, the least figure that a row asks
# for there and the name of that row; a point that no row of a kind covers
# has an empty limit of that kind. Rows with samples are mismatch rows.
proc cell_ratio::points {limits} {
    variable kinds
    set corners {}
    foreach corner [dict get $limits corners] {
        dict set corners [dict get $corner name] $corner
    }

    set points {}
    set mismatch {}
    foreach spec [dict get $limits specs] {
        set name [dict get $spec name]
        set figure [dict get $spec figure]
        if {[dict exists $spec stretch] && [dict get $spec stretch]} {
            continue
        }
        if {![dict exists $kinds $figure]} {
            continue
        }
        set kind [dict get $kinds $figure]
        set names [expr {[dict exists $spec corners] ? [dict get $spec corners] : [dict keys $corners]}]
        set at [expr {[dict exists $spec at] ? [dict get $spec at] : {}}]

        # A hold row over mismatch with no statistic asks every sample to
        # meet its min, which the hold samples of every point already judge.
        if {[dict exists $spec samples] && ![dict exists $spec statistic]} {
            if {$kind ne "hold"} {
                error "cell_ratio: mismatch row $name of kind $kind has no statistic"
            }
            continue
        }
        if {[dict exists $spec samples]} {
            foreach corner_name $names {
                set corner [dict get $corners $corner_name]
                lappend mismatch [dict create row $name kind $kind process [dict get $corner process] \
                    vdd [expr {[dict exists $at vdd] ? [dict get $at vdd] : [dict get $corner vdd]}] \
                    temp [expr {[dict exists $at temp] ? [dict get $at temp] : [dict get $corner temp]}] \
                    samples [dict get $spec samples] statistic [dict get $spec statistic] \
                    max [dict get $spec max]]
            }
            continue
        }

        if {![dict exists $spec min]} {
            error "cell_ratio: row $name has no min"
        }
        set limit [expr {[dict get $spec min] / 1000.0}]
        foreach corner_name $names {
            if {![dict exists $corners $corner_name]} {
                error "cell_ratio: row $name names an unknown corner $corner_name"
            }
            set corner [dict get $corners $corner_name]
            set vdd [expr {[dict exists $at vdd] ? [dict get $at vdd] : [dict get $corner vdd]}]
            set temps [expr {[dict exists $at temp] ? [dict get $at temp] : [dict get $corner temp]}]
            foreach temp $temps {
                set key "[dict get $corner process] $temp"
                if {![dict exists $points $key]} {
                    dict set points $key [dict create name $key process [dict get $corner process] \
                        vdd $vdd temp $temp read {} write {} hold {} rows {}]
                }
                if {[dict get $points $key vdd] != $vdd} {
                    error "cell_ratio: rows ask for two supplies at $key"
                }
                set old [dict get $points $key $kind]
                if {$old eq "" || $limit > $old} {
                    dict set points $key $kind $limit
                    dict set points $key rows $kind $name
                }
            }
        }
    }

    # worst read and write points first, as the design review asks
    set first {}
    foreach key {"sf -40" "fs 100"} {
        if {[dict exists $points $key]} {
            lappend first [dict get $points $key]
            dict unset points $key
        }
    }
    dict create points [concat $first [dict values $points]] mismatch $mismatch
}

proc cell_ratio::select_points {points wanted} {
    if {$wanted eq "all"} {
        return $points
    }
    set chosen {}
    foreach item [split $wanted ,] {
        if {![regexp {^\s*(\w+):(-?[0-9.]+)\s*$} $item -> process temp]} {
            error "cell_ratio: corner '$item' is not PROCESS:TEMP"
        }
        set found 0
        foreach point $points {
            if {[dict get $point process] eq $process && [dict get $point temp] == $temp} {
                lappend chosen $point
                set found 1
            }
        }
        if {!$found} {
            error "cell_ratio: no row asks for $process at $temp C"
        }
    }
    return $chosen
}

# netlists

# diffusion areas, perimeters and squares as in the xschem symbols of the kit
proc cell_ratio::device {name drain gate source body type width length} {
    set model [expr {$type eq "p" ? "sky130_fd_pr__pfet_01v8" : "sky130_fd_pr__nfet_01v8"}]
    set w "{$width}"
    set diffusion "{$width*0.29}"
    set perimeter "{2*($width+0.29)}"
    set squares "{0.29/$width}"
    return "$name $drain $gate $source $body $model w=$w l={$length} ad=$diffusion as=$diffusion pd=$perimeter ps=$perimeter nrd=$squares nrs=$squares"
}

# the cell and the write assist take their sizes from global parameters; the
# trial assist takes them per instance, so that one deck holds many
proc cell_ratio::subcircuits {} {
    set lines {}
    lappend lines ".subckt core q qb bl blb wl body vddc vdd vss"
    lappend lines [device xpua q qb vddc vdd p pu_w pu_l]
    lappend lines [device xpub qb q vddc vdd p pu_w pu_l]
    lappend lines [device xpda q qb vss vss n pd_w pd_l]
    lappend lines [device xpdb qb q vss vss n pd_w pd_l]
    lappend lines [device xaxa bl wl q body n ax_w ax_l]
    lappend lines [device xaxb blb wl qb body n ax_w ax_l]
    lappend lines ".ends"
    lappend lines ".subckt write_assist wa vddc vdd vss"
    lappend lines [device xheader vddc wa vdd vdd p wa_hdr_w wa_hdr_l]
    lappend lines [device xclamp vddc vddc vdd vdd p wa_clamp_w wa_clamp_l]
    lappend lines [device xpull vddc wa vss vss n wa_pull_w wa_pull_l]
    lappend lines ".ends"
    lappend lines ".subckt assist_try wa vddc vdd vss hdr_w=2 hdr_l=0.15 clamp_w=1 clamp_l=0.15 pull_w=0.42 pull_l=0.5"
    lappend lines [device xheader vddc wa vdd vdd p hdr_w hdr_l]
    lappend lines [device xclamp vddc vddc vdd vdd p clamp_w clamp_l]
    lappend lines [device xpull vddc wa vss vss n pull_w pull_l]
    lappend lines ".ends"
    join $lines \n
}

proc cell_ratio::deck {point title mismatch seed body} {
    variable library
    set section [dict get $point process]
    if {$mismatch} {
        append section _mm
    }
    set models [list ".lib $library $section" ".option seed=$seed" ".temp [dict get $point temp]"]
    ngspice::deck "cell_ratio $title at [dict get $point name] C, [dict get $point vdd] V" $models $body cell_ratio
}

proc cell_ratio::param_line {values} {
    set words {}
    dict for {key value} $values {
        lappend words "$key=$value"
    }
    return ".param [join $words]"
}

proc cell_ratio::alter_lines {values} {
    set lines {}
    dict for {key value} $values {
        lappend lines "alterparam $key=$value"
    }
    lappend lines reset
    return $lines
}

proc cell_ratio::number {value} {
    format %.6g $value
}

proc cell_ratio::cell_sizes {sizes} {
    variable fixed
    set cell {}
    foreach key {ax_w ax_l pd_w pd_l pu_w pu_l} {
        dict set cell $key [expr {[dict exists $sizes $key] ? [dict get $sizes $key] : [dict get $fixed $key]}]
    }
    return $cell
}

proc cell_ratio::assist_sizes {sizes} {
    set assist {}
    foreach key {wa_hdr_w wa_hdr_l wa_clamp_w wa_clamp_l wa_pull_w wa_pull_l} {
        dict set assist $key [dict get $sizes $key]
    }
    return $assist
}

# sweep of a forced storage node, a little past both rails so that the
# lobes of the butterfly close inside the swept range
proc cell_ratio::node_sweep {source vdd} {
    variable settings
    set low -0.05
    set high [expr {$vdd + 0.05}]
    set step [expr {($high - $low) / ([dict get $settings steps] - 1)}]
    return "dc $source [number $low] [number $high] [number $step]"
}

proc cell_ratio::wordline_sweep {source vdd} {
    variable settings
    set step [expr {$vdd / ([dict get $settings steps] - 1)}]
    return "dc $source 0 [number $vdd] [number $step]"
}

# half cells of a butterfly on one forced node, in both bitline orders for
# a hold, as the two orders differ once the cell is not symmetric
proc cell_ratio::hold_halves {forced prefix vddc} {
    list \
        "x${prefix}aq $forced ${prefix}aqb vdd 0 0 0 $vddc vdd 0 core" \
        "x${prefix}aqb ${prefix}aq $forced vdd 0 0 0 $vddc vdd 0 core" \
        "x${prefix}bq $forced ${prefix}bqb 0 vdd 0 0 $vddc vdd 0 core" \
        "x${prefix}bqb ${prefix}bq $forced 0 vdd 0 0 $vddc vdd 0 core"
}

proc cell_ratio::hold_vectors {prefix} {
    return "v(${prefix}aqb) v(${prefix}aq) v(${prefix}bqb) v(${prefix}bq)"
}

# read column: one cell whose VDDC line runs from a header with WA low
# through the wiring resistance, with each storage node forced from the read
# sweep source rs through a switched resistor and VDDC held through another
proc cell_ratio::read_column {prefix header} {
    list \
        "x${prefix}header 0 ${prefix}hv vdd 0 $header" \
        "r${prefix}wire ${prefix}hv ${prefix}v {wire_res}" \
        "x${prefix}cell ${prefix}q ${prefix}qb 0 0 vdd body ${prefix}v vdd 0 core" \
        "r${prefix}q rs ${prefix}q 1e12" \
        "r${prefix}qb rs ${prefix}qb 1e12" \
        "v${prefix}hold ${prefix}held 0 0" \
        "r${prefix}hold ${prefix}held ${prefix}v 1e12"
}

# a trial header for a read column, whose clamp and pull stay off with WA low
proc cell_ratio::trial_header {width} {
    variable fixed
    return "assist_try hdr_w=$width hdr_l=[dict get $fixed wa_hdr_l] clamp_w=1 clamp_l=0.15 pull_w=0.42 pull_l=0.5"
}

# ngspice takes no resistor of 0 ohm
proc cell_ratio::wire_res {} {
    variable settings
    number [expr {max([dict get $settings wire_res], 1e-3)}]
}

# The read column follows bench/read_snm.spice. Two operating points, with Q
# and then QB forced to ground, give the VDDC level while the cell drives its
# read current through the header in either state, and VDDC is held at the
# lower one for both sweeps. Left to the header, the forced node's pull-up
# would draw far more than a read does. The file NAME_q.txt holds QB and
# VDDC of each cell with Q forced, NAME_qb.txt Q and VDDC with QB forced.
proc cell_ratio::read_column_control {prefixes vdd name} {
    set lines {}
    foreach prefix $prefixes {
        lappend lines "alter r${prefix}hold = 1e12" "alter r${prefix}q = 1e-3" "alter r${prefix}qb = 1e12"
    }
    lappend lines "alter vread dc = 0" op
    foreach prefix $prefixes {
        lappend lines "let level = v(${prefix}v)" "set ${prefix}low = \$&level"
        lappend lines "alter r${prefix}q = 1e12" "alter r${prefix}qb = 1e-3"
    }
    lappend lines op
    foreach prefix $prefixes {
        lappend lines "let level = v(${prefix}v)" \
            "let held = (\$${prefix}low + level - abs(\$${prefix}low - level)) / 2" \
            "alter v${prefix}hold dc = \$&held" "alter r${prefix}hold = 1e-3" \
            "alter r${prefix}qb = 1e12" "alter r${prefix}q = 1e-3"
    }
    lappend lines [node_sweep vread $vdd]
    lappend lines "wrdata ${name}_q.txt [join [lmap prefix $prefixes {string cat "v(${prefix}qb) v(${prefix}v)"}]]"
    foreach prefix $prefixes {
        lappend lines "alter r${prefix}q = 1e12" "alter r${prefix}qb = 1e-3"
    }
    lappend lines [node_sweep vread $vdd]
    lappend lines "wrdata ${name}_qb.txt [join [lmap prefix $prefixes {string cat "v(${prefix}q) v(${prefix}v)"}]]"
    return $lines
}

# cell deck, VDDC from an ideal source: the read butterfly with VDDC at VDD,
# and at each assist level the write trip (BL at VDD, BLB at ground, Q low
# at the start) and the hold butterfly of an unselected cell of the written
# column (word line and body at ground)
#
# A bench that a deck does not sweep still costs time at every point, so a
# deck holds only the benches it is asked for.
proc cell_ratio::cell_deck {point cells vbb benches {write_levels {}} {hold_levels {}} {header ""}} {
    set vdd [dict get $point vdd]
    set lines {}
    lappend lines [param_line [dict create vdd $vdd vbb $vbb wire_res [wire_res]]]
    lappend lines [param_line [lindex $cells 0]]
    lappend lines [subcircuits]
    lappend lines "vdd vdd 0 {vdd}" "vbody body 0 {vbb}" "vlevel level 0 {vdd}"

    if {"read" in $benches || "column_read" in $benches} {
        lappend lines "vread rs 0 0"
    }
    if {"read" in $benches} {
        lappend lines "xreadq rs rqb 0 0 vdd body vdd vdd 0 core"
        lappend lines "xreadqb rq rs 0 0 vdd body vdd vdd 0 core"
    }
    if {"column_read" in $benches} {
        lappend lines {*}[read_column c [trial_header $header]]
    }
    if {"write" in $benches} {
        lappend lines "vwrite ww 0 0"
        lappend lines "xwrite wq wqb vdd 0 ww body level vdd 0 core"
        lappend lines ".nodeset v(wq)=0"
    }
    if {"hold" in $benches} {
        lappend lines "vhold hs 0 0" {*}[hold_halves hs h level]
    }

    set levels [lsort -real -decreasing -unique [concat $write_levels $hold_levels]]
    lappend lines .control "set wr_singlescale" "set wr_vecnames"
    set index 0
    foreach cell $cells {
        lappend lines {*}[alter_lines $cell]
        if {"read" in $benches} {
            lappend lines [node_sweep vread $vdd] "wrdata read_$index.txt v(rqb) v(rq)"
        }
        if {"column_read" in $benches} {
            lappend lines {*}[read_column_control c $vdd cread_$index]
        }
        foreach level $levels {
            lappend lines "alter vlevel dc = [number $level]"
            set step [lsearch -real $write_levels $level]
            if {"write" in $benches && $step >= 0} {
                lappend lines [wordline_sweep vwrite $vdd] "wrdata write_${index}_$step.txt v(wq) v(wqb)"
            }
            set step [lsearch -real $hold_levels $level]
            if {"hold" in $benches && $step >= 0} {
                lappend lines [node_sweep vhold $vdd] "wrdata hold_${index}_$step.txt [hold_vectors h]"
            }
        }
        incr index
    }
    lappend lines .endc
    deck $point "cell bench" 0 1 $lines
}

# one column: the cell of the selected row with its storage nodes named,
# then cells of other rows with word line and body at ground, held in
# alternating states, the write assist and the VDDC line
#
# A node set on the high node must match VDDC: set to VDD on an assisted
# column, it leads the operating point to the metastable state of a
# symmetric cell. A column with an assist is given the level it is expected
# to reach, and others have the low node set alone.
proc cell_ratio::column {prefix bl blb wl body wa q qb cells {assist write_assist} {high ""}} {
    set vddc ${prefix}vddc
    set lines [list "x${prefix}_0 $q $qb $bl $blb $wl $body $vddc vdd 0 core"]
    for {set row 1} {$row < $cells} {incr row} {
        lappend lines "x${prefix}_$row ${prefix}q$row ${prefix}qb$row $bl $blb 0 0 $vddc vdd 0 core"
        set low [expr {$row % 2 ? "q" : "qb"}]
        set other [expr {$row % 2 ? "qb" : "q"}]
        if {$high eq ""} {
            lappend lines ".nodeset v(${prefix}$low$row)=0"
        } else {
            lappend lines ".nodeset v(${prefix}$low$row)=0 v(${prefix}$other$row)=$high"
        }
    }
    lappend lines "x${prefix}assist $wa $vddc vdd 0 $assist"
    lappend lines "c${prefix}wire $vddc 0 {wire_cap}"
    return $lines
}

# column deck: VDDC from the write assist
#
# The level is the operating point of a written column with WA high and its
# word lines low, whose other rows hold both states. The write trip and the
# hold butterfly of an unselected cell then run with VDDC held at that level,
# as a DC sweep of the column itself jumps between states once the selected
# cell loads the weakly driven VDDC line. The cell's own current lowers VDDC
# a little as the word line rises, so a held level gives the smaller margin.
# The read butterfly is that of a read column through the chosen assist.
proc cell_ratio::column_deck {point cell assist vbb guess} {
    variable wire_cap
    set vdd [dict get $point vdd]
    set lines {}
    lappend lines [param_line [dict create vdd $vdd vbb $vbb wire_cap $wire_cap wire_res [wire_res]]]
    lappend lines [param_line $cell]
    lappend lines [param_line $assist]
    lappend lines [subcircuits]
    lappend lines "vdd vdd 0 {vdd}" "vbody body 0 {vbb}"

    set guess [number $guess]
    lappend lines {*}[column w vdd 0 0 body vdd wq wqb 3 write_assist $guess]
    lappend lines ".nodeset v(wq)=0 v(wqb)=$guess v(wvddc)=$guess"

    lappend lines "vlevel level 0 {vdd}" "vwrite ww 0 0"
    lappend lines "xwrite tq tqb vdd 0 ww body level vdd 0 core"
    lappend lines ".nodeset v(tq)=0"
    lappend lines "vhold hs 0 0" {*}[hold_halves hs h level]

    lappend lines "vread rs 0 0" {*}[read_column r write_assist]

    lappend lines .control "set wr_singlescale" "set wr_vecnames"
    lappend lines "op" "wrdata clevel.txt v(wvddc) v(wq) v(wqb)"
    lappend lines "let written = v(wvddc)" "alter vlevel dc = \$&written"
    lappend lines [wordline_sweep vwrite $vdd] "wrdata cwrite.txt v(tq) v(tqb) v(level)"
    lappend lines [node_sweep vhold $vdd] "wrdata chold.txt [hold_vectors h] v(level)"
    lappend lines {*}[read_column_control r $vdd cread]
    lappend lines .endc
    deck $point "column bench" 0 1 $lines
}

# fall deck: a full column, all word lines low, whose WA rises at 100 ps
proc cell_ratio::fall_deck {point cell assist} {
    variable wire_cap
    variable column_cells
    set lines {}
    lappend lines [param_line [dict create vdd [dict get $point vdd] wire_cap $wire_cap]]
    lappend lines [param_line $cell]
    lappend lines [param_line $assist]
    lappend lines [subcircuits]
    lappend lines "vdd vdd 0 {vdd}"
    lappend lines "vfall twa 0 pulse(0 {vdd} 100p 50p 50p 100n 200n)"
    lappend lines {*}[column t vdd 0 0 0 twa tq tqb $column_cells]
    lappend lines ".nodeset v(tqb)=0"
    lappend lines .control "set wr_singlescale" "set wr_vecnames"
    lappend lines "tran 10p 40n" "wrdata cfall.txt v(twa) v(tvddc)"
    lappend lines .endc
    deck $point "fall bench" 0 1 $lines
}

# assist deck: the VDDC level that every trial clamp and pull reach with WA
# high, from the assist devices alone
proc cell_ratio::assist_deck {point pulls} {
    variable fixed
    set lines {}
    lappend lines [param_line [dict create vdd [dict get $point vdd]]]
    lappend lines [subcircuits]
    lappend lines "vdd vdd 0 {vdd}"
    set vectors {}
    set index 0
    foreach trial $pulls {
        lassign $trial clamp_w pull_w pull_l
        lappend lines "xp$index vdd p${index}vddc vdd 0 assist_try hdr_w=1 hdr_l=[dict get $fixed wa_hdr_l]\
            clamp_w=$clamp_w clamp_l=[dict get $fixed wa_clamp_l] pull_w=$pull_w pull_l=$pull_l"
        lappend vectors "v(p${index}vddc)"
        incr index
    }
    lappend lines .control "set wr_singlescale" "set wr_vecnames"
    lappend lines "op" "wrdata assist.txt $vectors"
    lappend lines .endc
    deck $point "assist bench" 0 1 $lines
}

# header deck: a read column of the cell through every trial header
proc cell_ratio::header_deck {point cell vbb widths} {
    set vdd [dict get $point vdd]
    set lines {}
    lappend lines [param_line [dict create vdd $vdd vbb $vbb wire_res [wire_res]]]
    lappend lines [param_line $cell]
    lappend lines [subcircuits]
    lappend lines "vdd vdd 0 {vdd}" "vbody body 0 {vbb}" "vread rs 0 0"
    set prefixes {}
    set index 0
    foreach width $widths {
        lappend lines {*}[read_column h$index [trial_header $width]]
        lappend prefixes h$index
        incr index
    }
    lappend lines .control "set wr_singlescale" "set wr_vecnames"
    lappend lines {*}[read_column_control $prefixes $vdd header]
    lappend lines .endc
    deck $point "header bench" 0 1 $lines
}

# mismatch deck: every sample is its own cell instance, whose storage nodes
# are forced in turn through switched resistors from one sweep source
#
# A read sample has its word line at VDD, body at VBB and both bitlines at
# ground. A hold sample has word line and body at ground, VDDC at the given
# level and its bitlines at write levels, in both orders, which alter
# switches without drawing new samples.
proc cell_ratio::mismatch_deck {point cell samples seed vbb kind {level ""}} {
    set vdd [dict get $point vdd]
    set lines {}
    lappend lines [param_line [dict create vdd $vdd vbb $vbb]]
    lappend lines [param_line $cell]
    lappend lines [subcircuits]
    lappend lines "vdd vdd 0 {vdd}" "vbody body 0 {vbb}" "vsweep ms 0 0"
    if {$kind eq "read"} {
        set terminals "0 0 vdd body vdd"
        set orders {read {}}
    } else {
        lappend lines "vlevel level 0 [number $level]" "vbl bl 0 {vdd}" "vblb blb 0 0"
        set terminals "bl blb 0 0 level"
        set orders [list a {} b [list "alter vbl dc = 0" "alter vblb dc = [number $vdd]"]]
    }
    for {set sample 0} {$sample < $samples} {incr sample} {
        lappend lines "xsample$sample q$sample qb$sample $terminals vdd 0 core"
        lappend lines "rq$sample ms q$sample 1e12" "rqb$sample ms qb$sample 1e12"
    }

    set forced_q {}
    set forced_qb {}
    set outputs_q {}
    set outputs_qb {}
    for {set sample 0} {$sample < $samples} {incr sample} {
        lappend forced_q "alter rq$sample = 0.01" "alter rqb$sample = 1e12"
        lappend forced_qb "alter rq$sample = 1e12" "alter rqb$sample = 0.01"
        lappend outputs_q v(qb$sample)
        lappend outputs_qb v(q$sample)
    }
    lappend lines .control "set wr_singlescale" "set wr_vecnames"
    foreach {order switch} $orders {
        lappend lines {*}$switch
        lappend lines {*}$forced_q [node_sweep vsweep $vdd] "wrdata mismatch_${order}_q.txt $outputs_q"
        lappend lines {*}$forced_qb [node_sweep vsweep $vdd] "wrdata mismatch_${order}_qb.txt $outputs_qb"
    }
    lappend lines .endc
    deck $point "$kind mismatch bench" 1 $seed $lines
}

# runs

proc cell_ratio::place {decks name slot} {
    set folder [file join [path work] worker$slot $name]
    set deck [ngspice::prepare $folder deck.spice [dict get $decks $name] cell_ratio]
    list $deck [file join $folder run.log]
}

# ngspice lines that make a run worthless, as the sign-off reads its logs
proc cell_ratio::log_errors {path} {
    if {![file isfile $path]} {
        return [list "no log $path"]
    }
    set text [ngspice::read_log $path cell_ratio]
    set found [lmap item [ngspice::error_lines $text] {lindex $item 1}]
    if {![regexp {Note: Simulation executed from \.control section} $text]} {
        lappend found "the control section did not finish"
    }
    return $found
}

# run decks, given as name and text, at most jobs at once, each in a folder
# of its own under the folder of the worker that runs it; returns the
# folder of every deck and fails on any error
proc cell_ratio::run_decks {decks} {
    variable settings
    variable runs
    set names [lmap {name deck} $decks {set name}]
    set results [ngspice::run_pool $names [dict get $settings jobs] [list [namespace current]::place $decks] cell_ratio]
    set failures {}
    dict for {name result} $results {
        set folder [file dirname [dict get $result deck]]
        lappend runs [list $folder [dict get $result seconds]]
        set problems [log_errors [dict get $result log]]
        if {[dict get $result status] ne ""} {
            lappend problems "exit: [dict get $result status]"
        }
        if {[llength $problems]} {
            lappend failures "$folder: [join [lrange $problems 0 2] {; }]"
        }
    }
    if {[llength $failures]} {
        error "cell_ratio: ngspice failed\n[join $failures \n]"
    }
    set folders {}
    foreach name $names {
        dict set folders $name [file dirname [dict get $results $name deck]]
    }
    return $folders
}

# results

proc cell_ratio::read_table {path vectors} {
    ngspice::read_sweep $path $vectors cell_ratio
}

proc cell_ratio::read_op {path vectors} {
    ngspice::read_point $path $vectors cell_ratio
}

# butterfly from two columns of a table, the first the output of the half
# cell whose Q is forced (curve A, QB against Q), the second the output of
# the one whose QB is forced (curve B, Q against QB)
proc cell_ratio::pair_snm {rows first second} {
    set curve_a {}
    set curve_b {}
    foreach row $rows {
        lappend curve_a [list [lindex $row 0] [lindex $row $first]]
        lappend curve_b [list [lindex $row 0] [lindex $row $second]]
    }
    snm::largest_square $curve_a $curve_b
}

proc cell_ratio::butterfly_snm {path {vectors 2}} {
    pair_snm [read_table $path $vectors] 1 2
}

# rows of the read columns in a file pair of read_column_control, the
# output of cell i with Q forced in column 2i+1 and with QB forced in 2i+2,
# and the VDDC level that each cell was held at
proc cell_ratio::read_column_rows {folder name count} {
    set forced_q [read_table [file join $folder ${name}_q.txt] [expr {2 * $count}]]
    set forced_qb [read_table [file join $folder ${name}_qb.txt] [expr {2 * $count}]]
    if {[llength $forced_q] != [llength $forced_qb]} {
        error "cell_ratio: $folder: the two sweeps of $name hold [llength $forced_q] and [llength $forced_qb] rows"
    }
    set rows {}
    foreach a $forced_q b $forced_qb {
        if {abs([lindex $a 0] - [lindex $b 0]) > 1e-9} {
            error "cell_ratio: $folder: the two sweeps of $name differ at [lindex $a 0] V"
        }
        set row [list [lindex $a 0]]
        for {set index 0} {$index < $count} {incr index} {
            lappend row [lindex $a [expr {2 * $index + 1}]] [lindex $b [expr {2 * $index + 1}]]
        }
        lappend rows $row
    }
    set levels {}
    for {set index 0} {$index < $count} {incr index} {
        set column [expr {2 * $index + 2}]
        set level [lindex $forced_q 0 $column]
        foreach row [concat $forced_q $forced_qb] {
            if {abs([lindex $row $column] - $level) > 1e-4} {
                error "cell_ratio: $folder: VDDC of read column $index in $name moves from $level V to [lindex $row $column] V"
            }
        }
        lappend levels $level
    }
    dict create rows $rows levels $levels
}

proc cell_ratio::column_read_snm {folder name} {
    header_snm [dict get [read_column_rows $folder $name 1] rows] 0
}

# hold butterflies of both bitline orders, columns 1 and 2 for BL high and
# 3 and 4 for BLB high; the worse one counts
proc cell_ratio::hold_pair_least {rows} {
    expr {min([pair_snm $rows 1 2], [pair_snm $rows 3 4])}
}

proc cell_ratio::hold_snm {path {vectors 4}} {
    hold_pair_least [read_table $path $vectors]
}

# write margin: VDD less the lowest word line level above which the cell,
# which starts with Q low, stays flipped
#
# The first point after the last one with Q at or below QB is taken, without
# interpolation, so that the trip lies between that point and the one before
# it. Near the lowest assist levels the cell has little gain and the sweep
# can jump to the new state and back; as in bench/write_margin_post.tcl such
# jumps do not lower the trip. A cell already flipped with the word line at
# ground, as at a VDDC too low to hold against the bitline's leakage, has the
# whole supply as its margin, and the hold SNM rules that level out.
proc cell_ratio::write_margin {path vdd {vectors 2}} {
    set rows [read_table $path $vectors]
    set wordline [lindex $rows 0 0]
    set step [expr {[lindex $rows 1 0] - $wordline}]
    if {abs($wordline) > 1e-9 || abs([lindex $rows end 0] - $vdd) > 1.5 * $step} {
        error "cell_ratio: $path sweeps the word line from $wordline to [lindex $rows end 0], not 0 to $vdd"
    }
    set trip ""
    foreach row $rows {
        lassign $row wordline q qb
        if {$q <= $qb} {
            set trip ""
        } elseif {$trip eq ""} {
            set trip $wordline
        }
    }
    if {$trip eq ""} {
        return -code error -errorcode {CELL_RATIO NO_FLIP} "cell_ratio: $path never flips up to $vdd V"
    }
    expr {$vdd - $trip}
}

# a margin that never flips is reported as empty, and fails every limit
proc cell_ratio::margin_or_none {path vdd {vectors 2}} {
    if {[catch {write_margin $path $vdd $vectors} margin options]} {
        if {[dict get $options -errorcode] eq {CELL_RATIO NO_FLIP}} {
            return ""
        }
        return -options $options $margin
    }
    return $margin
}

# time from WA crossing half the supply to VDDC within a tenth of its swing
# from its settled level; a VDDC still moving in the last nanosecond gives
# no figure
proc cell_ratio::fall_time {path vdd} {
    set rows [read_table $path 2]
    set end [lindex $rows end 0]
    set final [lindex $rows end 2]
    set late ""
    foreach row $rows {
        if {[lindex $row 0] >= $end - 1e-9} {
            set late [lindex $row 2]
            break
        }
    }
    if {abs($late - $final) > 0.002} {
        return ""
    }
    if {$vdd - $final < 0.05} {
        error "cell_ratio: $path: VDDC does not fall ([number $final] V)"
    }
    set target [expr {$final + 0.1 * ($vdd - $final)}]
    set begin ""
    set previous ""
    foreach row $rows {
        lassign $row time wa vddc
        if {$previous ne ""} {
            lassign $previous time0 wa0 vddc0
            if {$begin eq "" && $wa0 < $vdd / 2 && $wa >= $vdd / 2} {
                set begin [expr {$time0 + ($vdd / 2 - $wa0) * ($time - $time0) / ($wa - $wa0)}]
            }
            if {$begin ne "" && $vddc0 > $target && $vddc <= $target} {
                set crossing [expr {$time0 + ($vddc0 - $target) * ($time - $time0) / ($vddc0 - $vddc)}]
                return [expr {max($crossing - $begin, 0.0)}]
            }
        }
        set previous $row
    }
    error "cell_ratio: $path: VDDC never reaches [number $target] V after WA rises"
}

# judgement

proc cell_ratio::read_points {points} {
    lmap point $points {expr {[dict get $point read] ne "" ? $point : [continue]}}
}

proc cell_ratio::write_points {points} {
    lmap point $points {expr {[dict get $point write] ne "" ? $point : [continue]}}
}

# shortfalls of one point's figures against its limits, the read, write and
# hold limits raised by a guard; a figure that a point has no limit for is
# not judged, and a missing figure that it has a limit for is a shortfall
proc cell_ratio::shortfalls {point figures {guard 0.0}} {
    set found {}
    set name [dict get $point name]
    foreach {kind figure} {read read write write hold hold read column_read} {
        set limit [dict get $point $kind]
        if {$limit eq "" || ![dict exists $figures $figure]} {
            continue
        }
        set target [expr {$limit + $guard}]
        set value [dict get $figures $figure]
        if {$value eq "" || $value < $target} {
            set row [expr {$figure eq "column_read" ? "column read" : [dict get $point rows $kind]}]
            lappend found "$row at $name C: $figure [millivolts $value] mV below [millivolts $target] mV"
        }
    }
    return $found
}

proc cell_ratio::millivolts {value} {
    if {$value eq ""} {
        return "none"
    }
    format %.1f [expr {$value * 1000.0}]
}

# the entry with the least figure; the earlier entry wins a tie, and an
# empty figure (a write that never flips) is the least of all
proc cell_ratio::worst {entries key} {
    set chosen ""
    foreach entry $entries {
        set value [dict get $entry $key]
        if {$chosen eq ""} {
            set chosen $entry
            continue
        }
        set least [dict get $chosen $key]
        if {$least ne "" && ($value eq "" || $value < $least)} {
            set chosen $entry
        }
    }
    if {$chosen eq ""} {
        error "cell_ratio: no figures to pick the worst $key from"
    }
    return $chosen
}

# highest level of a falling list from which every lower level also meets
# the target, or empty
proc cell_ratio::highest_level {pairs target} {
    set lowest_first {}
    foreach {level value} $pairs {
        set lowest_first [linsert $lowest_first 0 $level $value]
    }
    set found ""
    foreach {level value} $lowest_first {
        if {$value eq "" || $value < $target} {
            break
        }
        set found $level
    }
    return $found
}

# lowest level of a falling list down to which every level meets the floor,
# or empty
proc cell_ratio::lowest_level {pairs floor} {
    set found ""
    foreach {level value} $pairs {
        if {$value eq "" || $value < $floor} {
            break
        }
        set found $level
    }
    return $found
}

# evaluation runs

proc cell_ratio::deck_name {stage point} {
    variable deck_count
    incr deck_count
    return [format %s_%s_%03d $stage [string map {" " _ - m} [dict get $point name]] $deck_count]
}

# read SNM of many cells at many points, a deck per point and share of
# cells, with VDDC at VDD or, given a header width, on a read column
proc cell_ratio::read_figures {points cells vbb stage {shares 1} {header ""}} {
    set bench [expr {$header eq "" ? "read" : "column_read"}]
    set decks {}
    set plan {}
    set size [expr {int(ceil([llength $cells] / double($shares)))}]
    foreach point $points {
        for {set first 0} {$first < [llength $cells]} {incr first $size} {
            set name [deck_name $stage $point]
            set part [lrange $cells $first [expr {$first + $size - 1}]]
            lappend decks $name [cell_deck $point $part $vbb $bench {} {} $header]
            lappend plan [list [dict get $point name] $name [llength $part]]
        }
    }
    set folders [run_decks $decks]
    set figures {}
    foreach item $plan {
        lassign $item point_name name count
        set folder [dict get $folders $name]
        for {set index 0} {$index < $count} {incr index} {
            if {$bench eq "read"} {
                dict lappend figures $point_name [butterfly_snm [file join $folder read_$index.txt]]
            } else {
                dict lappend figures $point_name [header_snm [dict get [read_column_rows $folder cread_$index 1] rows] 0]
            }
        }
    }
    return $figures
}

# write margin and hold SNM of cells over the level grid at many points, a
# dict by point for each cell
proc cell_ratio::level_figures {points cells vbb stage} {
    variable settings
    set decks {}
    set plan {}
    foreach cell $cells {
        foreach point $points {
            set writes [level_grid [dict get $point vdd]]
            set holds {}
            for {set index 0} {$index < [llength $writes]} {incr index [dict get $settings hold_every]} {
                lappend holds [lindex $writes $index]
            }
            set name [deck_name $stage $point]
            lappend decks $name [cell_deck $point [list $cell] $vbb {write hold} $writes $holds]
            lappend plan [list $point $name $writes $holds]
        }
    }
    set folders [run_decks $decks]
    set results {}
    foreach cell $cells {
        set figures {}
        foreach point $points {
            set plan [lassign $plan item]
            lassign $item point name writes holds
            set folder [dict get $folders $name]
            set vdd [dict get $point vdd]
            set write {}
            set step 0
            foreach level $writes {
                lappend write $level [margin_or_none [file join $folder write_0_$step.txt] $vdd]
                incr step
            }
            set hold {}
            set step 0
            foreach level $holds {
                lappend hold $level [hold_snm [file join $folder hold_0_$step.txt]]
                incr step
            }
            dict set figures [dict get $point name] [dict create write $write hold $hold]
        }
        lappend results $figures
    }
    return $results
}

# write margin of cells with VDDC at one fixed level, the early point's
# case without assist
proc cell_ratio::fixed_level_figures {points cell vbb level stage} {
    set decks {}
    set plan {}
    foreach point $points {
        set value [expr {$level eq "vdd" ? [dict get $point vdd] : $level}]
        set name [deck_name $stage $point]
        lappend decks $name [cell_deck $point [list $cell] $vbb {read write hold} [list $value] [list $value]]
        lappend plan [list $point $name]
    }
    set folders [run_decks $decks]
    set figures {}
    foreach item $plan {
        lassign $item point name
        set folder [dict get $folders $name]
        dict set figures [dict get $point name] [dict create \
            read [butterfly_snm [file join $folder read_0.txt]] \
            write [margin_or_none [file join $folder write_0_0.txt] [dict get $point vdd]] \
            hold [hold_snm [file join $folder hold_0_0.txt]]]
    }
    return $figures
}

# VDDC level of every trial clamp and pull at many points
proc cell_ratio::assist_figures {points pulls stage} {
    set decks {}
    set plan {}
    foreach point $points {
        set name [deck_name $stage $point]
        lappend decks $name [assist_deck $point $pulls]
        lappend plan [list $point $name]
    }
    set folders [run_decks $decks]
    set figures {}
    foreach item $plan {
        lassign $item point name
        dict set figures [dict get $point name] \
            [read_op [file join [dict get $folders $name] assist.txt] [llength $pulls]]
    }
    return $figures
}

# A narrow header lets the half cell's own current move its VDDC, and the
# sweep can then jump between two solutions so that the transfer curve is no
# longer monotonic. Such a header gets no figure, which counts as too narrow.
proc cell_ratio::header_snm {rows index} {
    if {[catch {pair_snm $rows [expr {2 * $index + 1}] [expr {2 * $index + 2}]} snm]} {
        if {[string match "snm: * rises with a slope of unity or more*" $snm]} {
            return ""
        }
        error $snm
    }
    return $snm
}

# read SNM through every trial header at many points
proc cell_ratio::header_figures {points cell vbb widths stage} {
    set decks {}
    set plan {}
    foreach point $points {
        set name [deck_name $stage $point]
        lappend decks $name [header_deck $point $cell $vbb $widths]
        lappend plan [list $point $name]
    }
    set folders [run_decks $decks]
    set figures {}
    foreach item $plan {
        lassign $item point name
        set rows [dict get [read_column_rows [dict get $folders $name] header [llength $widths]] rows]
        set values {}
        for {set index 0} {$index < [llength $widths]} {incr index} {
            lappend values [header_snm $rows $index]
        }
        dict set figures [dict get $point name] $values
    }
    return $figures
}

# figures of the cell with its write assist at many points
proc cell_ratio::column_figures {points cell assist vbb stage} {
    set trial [list [lmap key {wa_clamp_w wa_pull_w wa_pull_l} {dict get $assist $key}]]
    set guesses [assist_figures $points $trial $stage]
    set decks {}
    set plan {}
    foreach point $points {
        set name [deck_name $stage $point]
        lappend decks $name [column_deck $point $cell $assist $vbb [lindex [dict get $guesses [dict get $point name]] 0]]
        set fall [deck_name $stage $point]
        lappend decks $fall [fall_deck $point $cell $assist]
        lappend plan [list $point $name $fall]
    }
    set folders [run_decks $decks]
    set figures {}
    foreach item $plan {
        lassign $item point name fall
        set folder [dict get $folders $name]
        set vdd [dict get $point vdd]
        lassign [read_op [file join $folder clevel.txt] 3] lowest q qb
        if {!($qb - $q > 0.1)} {
            error "cell_ratio: $folder: the written column's cell does not hold Q low (Q $q V, QB $qb V)"
        }
        foreach file {cwrite.txt chold.txt} width {3 5} {
            set level [lindex [read_table [file join $folder $file] $width] 0 $width]
            if {abs($level - $lowest) > 1e-4} {
                error "cell_ratio: $folder: $file ran at $level V, not at the column's level $lowest V"
            }
        }
        set hold [read_table [file join $folder chold.txt] 5]
        dict set figures [dict get $point name] [dict create \
            write [margin_or_none [file join $folder cwrite.txt] $vdd 3] \
            level $lowest \
            hold [hold_pair_least $hold] \
            column_read [column_read_snm $folder cread] \
            fall [fall_time [file join [dict get $folders $fall] cfall.txt] $vdd]]
    }
    return $figures
}

proc cell_ratio::mismatch_figures {point cell vbb kind level stage} {
    variable settings
    set samples [dict get $settings samples]
    set name [deck_name $stage $point]
    set deck [mismatch_deck $point $cell $samples [dict get $settings seed] $vbb $kind $level]
    set folder [dict get [run_decks [list $name $deck]] $name]
    set orders [expr {$kind eq "read" ? {read} : {a b}}]
    set tables {}
    foreach order $orders {
        dict set tables $order [list \
            [read_table [file join $folder mismatch_${order}_q.txt] $samples] \
            [read_table [file join $folder mismatch_${order}_qb.txt] $samples]]
    }
    set values {}
    for {set sample 0} {$sample < $samples} {incr sample} {
        set least ""
        foreach order $orders {
            lassign [dict get $tables $order] forced_q forced_qb
            set curve_a [lmap row $forced_q {list [lindex $row 0] [lindex $row $sample+1]}]
            set curve_b [lmap row $forced_qb {list [lindex $row 0] [lindex $row $sample+1]}]
            set snm [snm::largest_square $curve_a $curve_b]
            if {$least eq "" || $snm < $least} {
                set least $snm
            }
        }
        lappend values $least
    }
    if {[llength [lsort -unique -real $values]] < 2} {
        error "cell_ratio: $folder: every mismatch sample gives the same SNM, so no mismatch was drawn"
    }
    return $values
}

proc cell_ratio::statistics {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set square 0.0
    foreach value $values {
        set square [expr {$square + ($value - $mean) ** 2}]
    }
    set sigma [expr {$count > 1 ? sqrt($square / ($count - 1)) : 0.0}]
    dict create mean $mean sigma $sigma least [tcl::mathfunc::min {*}$values] count $count
}


# search

# cell area from the bitcell generator's own floor plan
proc cell_ratio::cell_area {cell} {
    variable root
    set interpreter [interp create]
    set failed [catch {
        $interpreter eval [list set ::env(SIZING_TABLE) [file join $root sizing sizing.tcl]]
        $interpreter eval [list source [file join $root layout common.tcl]]
        dict for {key value} $cell {
            $interpreter eval [list set ::size($key) $value]
        }
        $interpreter eval bitcell_plan
        $interpreter eval {expr {$::plan(width) * $::plan(height)}}
    } area]
    interp delete $interpreter
    if {$failed} {
        error "cell_ratio: no floor plan for [dict values $cell]: $area"
    }
    return $area
}

proc cell_ratio::cell_name {cell} {
    format "pu %s/%s pd %s/%s ax %s/%s" {*}[lmap key {pu_w pu_l pd_w pd_l ax_w ax_l} {dict get $cell $key}]
}

proc cell_ratio::meets {value target} {
    expr {$value ne "" && $value >= $target}
}

# cells of the least pull-up width on the grid that meet the read target at
# every read point, one for each access and pull-down length, smallest first
#
# The read SNM is that of a read column through the widest header of the
# header grid. Every cell of the grid is run at the first read point (sf at
# -40 C); the least width of each length pair that meets the target there is
# then run at the other read points and widened a grid step at a time until
# it meets them all.
proc cell_ratio::search_cells {points vbb log} {
    variable settings
    variable fixed
    variable read_guard
    set header [lindex [size_grid [dict get $settings hdr_w] [dict get $settings hdr_steps]] end]
    set reads [read_points $points]
    set first [lindex $reads 0]
    set widths [size_grid [dict get $settings pu_w] [dict get $settings pu_steps]]
    set pairs {}
    foreach ax_l [size_grid [dict get $settings ax_l] [dict get $settings ax_steps]] {
        foreach pd_l [size_grid [dict get $settings pd_l] [dict get $settings pd_steps]] {
            lappend pairs [list $ax_l $pd_l]
        }
    }
    set cells {}
    foreach pair $pairs {
        lassign $pair ax_l pd_l
        foreach width $widths {
            lappend cells [dict merge $fixed [dict create pu_w $width ax_l $ax_l pd_l $pd_l]]
        }
    }
    set cells [lmap cell $cells {cell_sizes $cell}]
    set values [dict get [read_figures [list $first] $cells $vbb read [dict get $settings jobs] $header] [dict get $first name]]
    set target [expr {[dict get $first read] + $read_guard}]
    puts $log "read search at [dict get $first name] C: [llength $cells] cells, header $header um, target [millivolts $target] mV"

    set chosen {}
    set index 0
    foreach pair $pairs {
        set found ""
        foreach width $widths {
            set value [lindex $values $index]
            if {$found eq "" && [meets $value $target]} {
                set found $index
            }
            incr index
        }
        if {$found ne ""} {
            lappend chosen [list [lindex $cells $found] [lindex $values $found]]
        }
    }
    if {![llength $chosen]} {
        error "cell_ratio: no cell of the grid meets [millivolts $target] mV read SNM at [dict get $first name] C"
    }

    set others [lrange $reads 1 end]
    set open $chosen
    set passed {}
    while {[llength $open] && [llength $others]} {
        set cells [lmap item $open {lindex $item 0}]
        set figures [read_figures $others $cells $vbb confirm 1 $header]
        set next {}
        set index 0
        foreach cell $cells {
            set short 0
            foreach point $others {
                if {![meets [lindex [dict get $figures [dict get $point name]] $index] [expr {[dict get $point read] + $read_guard}]]} {
                    set short 1
                }
            }
            if {!$short} {
                lappend passed $cell
            } else {
                set wider [lsearch -exact $widths [dict get $cell pu_w]]
                if {$wider + 1 < [llength $widths]} {
                    lappend next [list [dict replace $cell pu_w [lindex $widths $wider+1]] {}]
                }
            }
            incr index
        }
        set open $next
    }
    if {![llength $others]} {
        set passed [lmap item $chosen {lindex $item 0}]
    }
    if {![llength $passed]} {
        error "cell_ratio: no cell of the grid meets the read target at every read point"
    }
    least_area $passed
}

# cells sorted by area, on a tie the shorter access device and then the
# longer pull-down first, as a longer pull-down matches better
proc cell_ratio::least_area {cells} {
    set ranked {}
    foreach cell $cells {
        lappend ranked [list [cell_area $cell] [dict get $cell ax_l] [dict get $cell pd_l] $cell]
    }
    lmap item [lsort -real -index 0 [lsort -real -index 1 [lsort -real -decreasing -index 2 $ranked]]] {lindex $item 3}
}

# window of assist levels at each point: the highest level at which the write
# margin meets its target, and the lowest down to which the hold SNM meets
# the point's hold target, by default the hold limit and its guard
proc cell_ratio::windows {points figures {targets {}}} {
    variable write_guard
    variable hold_guard
    set windows {}
    foreach point $points {
        set name [dict get $point name]
        set high [highest_level [dict get $figures $name write] [expr {[dict get $point write] + $write_guard}]]
        if {[dict exists $targets $name]} {
            set floor [dict get $targets $name]
        } else {
            set floor [expr {[dict get $point hold] eq "" ? 0.0 : [dict get $point hold] + $hold_guard}]
        }
        set low [lowest_level [dict get $figures $name hold] $floor]
        dict set windows $name [list $low $high]
    }
    return $windows
}

proc cell_ratio::window_open {window} {
    lassign $window low high
    expr {$low ne "" && $high ne "" && $low <= $high}
}

# trial assists ranked by the least distance of their level from either end
# of the window, over all points; a trial outside a window is dropped
proc cell_ratio::rank_trials {trials levels windows} {
    set ranked {}
    set index 0
    foreach trial $trials {
        set least ""
        dict for {name window} $windows {
            lassign $window low high
            set level [lindex [dict get $levels $name] $index]
            set distance [expr {min($level - $low, $high - $level)}]
            if {$least eq "" || $distance < $least} {
                set least $distance
            }
        }
        if {$least ne "" && $least >= 0} {
            lappend ranked [list $least $trial]
        }
        incr index
    }
    lmap item [lsort -real -decreasing -index 0 $ranked] {lindex $item 1}
}

proc cell_ratio::trials {} {
    variable settings
    set trials {}
    foreach clamp [size_grid [dict get $settings clamp_w] [dict get $settings clamp_steps]] {
        foreach pull_w [size_grid [dict get $settings pull_w] [dict get $settings pull_wsteps]] {
            foreach pull_l [size_grid [dict get $settings pull_l] [dict get $settings pull_steps]] {
                lappend trials [list $clamp $pull_w $pull_l]
            }
        }
    }
    return $trials
}

# least header width whose column read SNM meets the read target, the limit
# and its guard, at every read point
proc cell_ratio::search_header {points cell vbb log} {
    variable settings
    set reads [read_points $points]
    set widths [size_grid [dict get $settings hdr_w] [dict get $settings hdr_steps]]
    set figures [header_figures $reads $cell $vbb $widths header]
    set width [least_header $reads $widths $figures]
    puts $log "header: $width um, the least width whose column read SNM meets every read target"
    return $width
}

proc cell_ratio::least_header {reads widths figures} {
    variable read_guard
    set index 0
    foreach width $widths {
        set short 0
        foreach point $reads {
            set value [lindex [dict get $figures [dict get $point name]] $index]
            if {![meets $value [expr {[dict get $point read] + $read_guard}]]} {
                set short 1
            }
        }
        if {!$short} {
            return $width
        }
        incr index
    }
    error "cell_ratio: no header up to [lindex $widths end] um keeps the column read SNM at its targets"
}

# mismatch figures of the assist hold at the VDDC level of each point
proc cell_ratio::hold_mismatch {points cell vbb columns} {
    set figures {}
    foreach point $points {
        set level [dict get $columns [dict get $point name] level]
        set values [mismatch_figures $point $cell $vbb hold $level mismatch]
        dict set figures [dict get $point name] [statistics $values]
    }
    return $figures
}

proc cell_ratio::search {points vbb log} {
    variable settings
    set cells [search_cells $points $vbb $log]
    foreach cell $cells {
        puts $log "read candidate: [cell_name $cell], [format %.3f [cell_area $cell]] um2"
    }

    # write and hold windows, the first write point first
    set writes [write_points $points]
    set first [lindex $writes [expr {max([lsearch -index 1 -exact $writes "fs 100"], 0)}]]
    set rest [lmap point $points {expr {$point eq $first ? [continue] : $point}}]
    set candidates [lrange $cells 0 [expr {[dict get $settings keep] - 1}]]
    set firsts [level_figures [list $first] $candidates $vbb window]
    foreach cell $candidates figures $firsts {
        set window [dict get [windows [list $first] $figures] [dict get $first name]]
        puts $log "[cell_name $cell]: window at [dict get $first name] C: [join $window { to }] V"
        if {![window_open $window]} {
            continue
        }
        set figures [dict merge $figures [lindex [level_figures $rest [list $cell] $vbb window] 0]]
        set windows [windows $points $figures]
        set closed [dict keys [dict filter $windows script {name window} {expr {![window_open $window]}}]]
        if {[llength $closed]} {
            puts $log "[cell_name $cell]: no window at [join $closed {, }] C"
            continue
        }
        set result [search_assist $points $cell $vbb $figures $log]
        if {$result ne ""} {
            return $result
        }
    }
    error "cell_ratio: none of the [llength $candidates] read candidates has an assist that meets every row"
}

# assist devices for one cell: trials ranked within the windows, each
# checked on the column and then over mismatch
#
# A mismatch shortfall at a point raises that point's hold target by the
# spread between the nominal hold SNM and the least sample, which moves the
# floor of its window up, and the trials are ranked again.
proc cell_ratio::search_assist {points cell vbb figures log} {
    variable settings
    variable fixed
    variable write_guard
    set trials [trials]
    set levels [assist_figures $points $trials assist]
    set header [search_header $points $cell $vbb $log]
    set targets {}
    set dropped {}
    for {set round 0} {$round < 2 * [dict get $settings keep]} {incr round} {
        set windows [windows $points $figures $targets]
        set closed [dict keys [dict filter $windows script {name window} {expr {![window_open $window]}}]]
        if {[llength $closed]} {
            puts $log "[cell_name $cell]: no window at [join $closed {, }] C"
            return ""
        }
        set ranked [lmap trial [rank_trials $trials $levels $windows] {
            expr {$trial in $dropped ? [continue] : $trial}
        }]
        if {![llength $ranked]} {
            puts $log "[cell_name $cell]: no trial assist within every window"
            return ""
        }
        lassign [lindex $ranked 0] clamp_w pull_w pull_l
        set assist [dict create wa_hdr_w $header wa_hdr_l [dict get $fixed wa_hdr_l] \
            wa_clamp_w $clamp_w wa_clamp_l [dict get $fixed wa_clamp_l] wa_pull_w $pull_w wa_pull_l $pull_l]
        puts $log "[cell_name $cell]: trying clamp $clamp_w/[dict get $fixed wa_clamp_l] pull $pull_w/$pull_l"

        set columns [column_figures $points $cell $assist $vbb column]
        set found {}
        foreach point $points {
            lappend found {*}[shortfalls $point [dict get $columns [dict get $point name]] $write_guard]
        }
        if {[llength $found]} {
            puts $log "  column shortfalls: [join $found {; }]"
            lappend dropped [list $clamp_w $pull_w $pull_l]
            continue
        }

        set holds [hold_mismatch $points $cell $vbb $columns]
        set raised [raised_targets $points $columns $holds]
        if {[dict size $raised]} {
            dict for {name target} $raised {
                puts $log "  assist_hold at $name C: least of [dict get $holds $name count] samples\
                    [millivolts [dict get $holds $name least]] mV, hold target raised to [millivolts $target] mV"
            }
            set targets [dict merge $targets $raised]
            continue
        }
        return [dict create cell $cell assist $assist columns $columns holds $holds windows $windows \
            levels $figures trials $trials trial_levels $levels]
    }
    puts $log "[cell_name $cell]: no assist after [expr {2 * [dict get $settings keep]}] rounds"
    return ""
}

# hold targets of the points whose least mismatch sample misses the hold
# limit: the limit and its guard, raised by the spread between the nominal
# figure and the least sample
proc cell_ratio::raised_targets {points columns holds} {
    variable hold_guard
    set raised {}
    foreach point $points {
        set name [dict get $point name]
        set limit [dict get $point hold]
        if {$limit eq ""} {
            continue
        }
        set least [dict get $holds $name least]
        if {$least < $limit} {
            dict set raised $name [expr {$limit + $hold_guard + [dict get $columns $name hold] - $least}]
        }
    }
    return $raised
}

proc cell_ratio::hold_mismatch_shortfalls {points holds} {
    set found {}
    foreach point $points {
        set name [dict get $point name]
        set limit [dict get $point hold]
        if {$limit eq ""} {
            continue
        }
        if {![dict exists $holds $name]} {
            lappend found "[dict get $point rows hold] at $name C: no mismatch samples"
            continue
        }
        set least [dict get $holds $name least]
        if {$least < $limit} {
            lappend found "[dict get $point rows hold] at $name C: least of [dict get $holds $name count] mismatch\
                samples [millivolts $least] mV below [millivolts $limit] mV"
        }
    }
    return $found
}

# a statistic of a mismatch row against its maximum
proc cell_ratio::statistic_shortfall {row name statistics} {
    if {[dict get $row statistic] ne "sigma/mean"} {
        error "cell_ratio: row [dict get $row row] asks for the statistic [dict get $row statistic]"
    }
    set mean [dict get $statistics mean]
    if {$mean <= 0 || [dict get $statistics sigma] / $mean > [dict get $row max]} {
        return "[dict get $row row] at $name C: sigma/mean above [dict get $row max]"
    }
    return ""
}

# check mode

# figures of the sizes in a case file at every point, judged against the
# rows' limits without a guard; a file without the assist sizes is run with
# VDDC at VDD in the write, as a cell without write assist
proc cell_ratio::check {points vbb path log} {
    set sizes [read_sizes $path]
    need $sizes {pu_w pu_l pd_w pd_l ax_w ax_l} $path
    set cell [cell_sizes $sizes]
    set assisted [expr {[llength [dict filter $sizes key wa_*]] > 0}]
    if {$assisted} {
        need $sizes {wa_hdr_w wa_hdr_l wa_clamp_w wa_clamp_l wa_pull_w wa_pull_l} $path
        set figures [column_figures $points $cell [assist_sizes $sizes] $vbb check]
        set reads [read_figures [read_points $points] [list $cell] $vbb check]
        dict for {name values} $reads {
            dict set figures $name read [lindex $values 0]
        }
    } else {
        set figures [fixed_level_figures $points $cell $vbb vdd check]
    }
    puts $log "check of $path: [cell_name $cell], [expr {$assisted ? "with write assist" : "VDDC at VDD in the write"}]"
    report_table $points $figures {} $log
    set found {}
    foreach point $points {
        lappend found {*}[shortfalls $point [dict get $figures [dict get $point name]]]
    }
    return $found
}

# report

proc cell_ratio::report_table {points figures holds log} {
    puts $log [format "%-8s %9s %9s %9s %9s %9s %15s %8s" point read col_read write vddc hold mc_least/mean fall_ns]
    foreach point $points {
        set name [dict get $point name]
        set entry [dict get $figures $name]
        set cells {}
        foreach key {read column_read write} {
            lappend cells [expr {[dict exists $entry $key] ? [millivolts [dict get $entry $key]] : "-"}]
        }
        set level [expr {[dict exists $entry level] ? [format %.3f [dict get $entry level]] : "vdd"}]
        set hold [expr {[dict exists $entry hold] ? [millivolts [dict get $entry hold]] : "-"}]
        set statistics "-"
        if {[dict exists $holds $name]} {
            set statistics "[millivolts [dict get $holds $name least]]/[millivolts [dict get $holds $name mean]]"
        }
        set fall "-"
        if {[dict exists $entry fall]} {
            set fall [expr {[dict get $entry fall] eq "" ? "over 39" : [format %.3f [expr {[dict get $entry fall] * 1e9}]]}]
        }
        puts $log [format "%-8s %9s %9s %9s %9s %9s %15s %8s" $name {*}$cells $level $hold $statistics $fall]
    }

    # least of each figure
    foreach key {read column_read write hold} {
        set entries {}
        foreach point $points {
            set entry [dict get $figures [dict get $point name]]
            if {[dict exists $entry $key]} {
                lappend entries [dict create name [dict get $point name] $key [dict get $entry $key]]
            }
        }
        if {[llength $entries]} {
            set least [worst $entries $key]
            puts $log "least $key: [millivolts [dict get $least $key]] mV at [dict get $least name] C"
        }
    }
}

# read mismatch rows: each sample's read SNM, judged by the row's statistic
proc cell_ratio::read_mismatch {mismatch cell vbb log} {
    set found {}
    foreach row $mismatch {
        if {[dict get $row kind] ne "read"} {
            continue
        }
        set point [dict create name "[dict get $row process] [dict get $row temp]" \
            process [dict get $row process] vdd [dict get $row vdd] temp [dict get $row temp]]
        set values [mismatch_figures $point $cell $vbb read "" mismatch]
        set statistics [statistics $values]
        set mean [dict get $statistics mean]
        set ratio [expr {$mean > 0 ? [dict get $statistics sigma] / $mean : "inf"}]
        puts $log [format "%s at %s C %s V: %d samples, mean %s mV, sigma %s mV, least %s mV, sigma/mean %s" \
            [dict get $row row] [dict get $point name] [dict get $row vdd] [dict get $statistics count] \
            [millivolts $mean] [millivolts [dict get $statistics sigma]] \
            [millivolts [dict get $statistics least]] [expr {$ratio eq "inf" ? $ratio : [format %.3f $ratio]}]]
        set line [statistic_shortfall $row [dict get $point name] $statistics]
        if {$line ne ""} {
            lappend found $line
        }
    }
    return $found
}

# main

proc cell_ratio::main {arguments} {
    variable settings
    variable runs
    set started [clock milliseconds]
    set settings [parse_arguments $arguments]
    set limits [read_limits [path limits]]
    dict lappend limits specs {*}[dict get [read_limits [path config]] specs]
    set all [points $limits]
    set points [select_points [dict get $all points] [dict get $settings corners]]
    set table [read_sizes [path table]]
    need $table vbb [path table]
    set vbb [dict get $table vbb]
    file mkdir [path work]
    set log stdout
    puts $log "cell_ratio $arguments at [clock format [clock seconds] -gmt 1], VBB $vbb V from [dict get $settings table]"

    if {[dict get $settings check] ne ""} {
        set found [check $points $vbb [file normalize [dict get $settings check]] $log]
        foreach line $found {
            puts $log "FAIL $line"
        }
        puts $log [format "%s after %.0f s" [expr {[llength $found] ? "check failed" : "check passed"}] \
            [expr {([clock milliseconds] - $started) / 1000.0}]]
        return [expr {[llength $found] > 0}]
    }

    if {[catch {search $points $vbb $log} result]} {
        puts $log "FAIL $result"
        puts $log "no table written"
        return 1
    }
    set cell [dict get $result cell]
    set assist [dict get $result assist]
    set figures [dict get $result columns]
    set reads [read_figures [read_points $points] [list $cell] $vbb final]
    dict for {name values} $reads {
        dict set figures $name read [lindex $values 0]
    }
    set found {}
    foreach point $points {
        lappend found {*}[shortfalls $point [dict get $figures [dict get $point name]]]
    }
    lappend found {*}[hold_mismatch_shortfalls $points [dict get $result holds]]
    lappend found {*}[read_mismatch [dict get $all mismatch] $cell $vbb $log]

    puts $log "chosen: [cell_name $cell], [format %.3f [cell_area $cell]] um2"
    puts $log "assist: header [dict get $assist wa_hdr_w]/[dict get $assist wa_hdr_l]\
        clamp [dict get $assist wa_clamp_w]/[dict get $assist wa_clamp_l]\
        pull [dict get $assist wa_pull_w]/[dict get $assist wa_pull_l]"
    foreach point $points {
        set name [dict get $point name]
        puts $log "window at $name C: [join [dict get $result windows $name] { to }] V"
    }
    report_table $points $figures [dict get $result holds] $log
    set level [tcl::mathfunc::max {*}[lmap point $points {dict get $figures [dict get $point name] level}]]
    foreach line $found {
        puts $log "FAIL $line"
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    puts $log [format "%d ngspice runs, %.0f s" [llength $runs] $seconds]
    if {[llength $found]} {
        puts $log "no table written"
        return 1
    }
    if {[dict get $settings write]} {
        table_write [path table] [dict merge $cell $assist [dict create vddc_write [format %.3f $level]]]
        puts $log "wrote [dict get $settings table]"
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cell_ratio::main $argv} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
