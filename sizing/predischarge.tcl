package require Tcl 8.6

set project_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $project_root sizing table.tcl]
source [file join $project_root sizing ngspice.tcl]

namespace eval predischarge {
    variable root $::project_root
    variable pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable library [file join $pdk_root sky130A libs.tech combined sky130.lib.spice]
    variable magicrc [file join $pdk_root sky130A libs.tech magic sky130A.magicrc]
    variable xschemrc [file join $pdk_root sky130A libs.tech xschem xschemrc]

    # command line
    #
    # The margin covers what the recovery bench sees and this load does not.
    # Its rc extraction adds wire resistance and, in the resistor pieces,
    # about 80% more capacitance, and the reset deck on it gave times 25 to
    # 36% longer than this script's at the same points.
    variable settings [dict create \
        corners all \
        temperatures {-40 27 100} \
        steps 7 \
        jobs 2 \
        margin 0.50 \
        tolerance 0.05 \
        work build/predischarge/run \
        layout build/mag \
        table sizing/sizing.tcl \
        limits signoff/sram16x16.limits.toml \
        write 1]

    # scenario, 50% points and edges in seconds
    variable timing [dict create rst_fall 0.5e-9 access 0.6e-9 window 2.0e-9 edge 50e-12 \
        after 2.5e-9 lead 0.1e-9 step 2e-12 largest 5e-12]

    variable limit 0.010

    # A reset time counts only where the trace runs on this long below the
    # limit, so that a late rise is seen.
    variable hold 1.0e-9

    # reset-time ceiling of the row at ss 100 C
    variable ceiling 1.0e-9

    # hand calculation: foot of the linear range and the drain voltage of
    # the on-resistance, in volts, and its point
    variable hand_foot 0.2
    variable hand_small 0.02
    variable hand_point {tt 27}

    # Widths that the search sizes, in the order it takes them, each with its
    # path and largest width, two fingers of its cell's finger capacity.
    # Widths of the write path keep the table's width as their least, since
    # the write time depends on them and this script does not measure it.
    # The mux NFETs are among them: they hold the low bit line of the
    # written pair, and at 0.42 um the cell at fs 100 C has not flipped when
    # the window ends.
    variable search {
        pre_w {reset 3.11} eq_w {reset 3.11} wd_rst_w {reset 7.59}
        mux_n_w {write 7.59} mux_p_w {write 7.59} wd_n_w {write 7.59} wd_p_w {write 7.59}
    }
    variable least_width 0.42

    # point of the search
    variable sizing_corner ss
    variable sizing_temperature 100

    # cells whose devices come from their schematics, and the keys they read
    variable cells {predischarge column_mux write_driver}
    variable cell_keys {pre_w pre_l eq_w eq_l mux_n_w mux_p_w mux_l wd_inv_n_w wd_inv_p_w wd_n_w wd_p_w wd_rst_w wd_l}

    # nets of the residual: lines held at ground, pairs held together, and
    # column supplies held at VDD
    variable grounded {bl0 blb0 bl1 blb1 dl dlb}
    variable pairs {{bl0 blb0} {bl1 blb1} {dl dlb}}
    variable supplies {vddc0 vddc1}
    variable vectors {bl0 blb0 bl1 blb1 dl dlb vddc0 vddc1 q qb}
}

# command line

proc predischarge::parse_arguments {arguments} {
    variable settings
    set result [ngspice::options $settings $arguments predischarge]
    foreach key {steps jobs} {
        set value [dict get $result $key]
        if {![string is integer -strict $value] || $value < 1} {
            error "predischarge: -$key must be a positive whole number, not '$value'"
        }
    }
    if {[dict get $result steps] < 2} {
        error "predischarge: -steps [dict get $result steps] leaves no grid, 2 or more"
    }
    if {[dict get $result jobs] > 2} {
        error "predischarge: [dict get $result jobs] parallel runs asked for, 1 or 2 allowed"
    }
    foreach key {margin tolerance} {
        set value [dict get $result $key]
        if {![string is double -strict $value] || $value < 0 || $value >= 1} {
            error "predischarge: -$key must be a fraction from 0 to below 1, not '$value'"
        }
    }
    set temperatures [dict get $result temperatures]
    if {![llength $temperatures]} {
        error "predischarge: -temperatures names no temperature"
    }
    foreach temp $temperatures {
        if {![string is double -strict $temp]} {
            error "predischarge: temperature '$temp' is not a number"
        }
    }
    if {[dict get $result write] ni {0 1}} {
        error "predischarge: -write is 0 or 1"
    }
    return $result
}

proc predischarge::path {settings name} {
    variable root
    file normalize [file join $root [dict get $settings $name]]
}

# corners of the limits file: name, process and supply of each [[corner]]

proc predischarge::read_corners {path} {
    if {![file isfile $path]} {
        error "predischarge: no limits file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set corners {}
    set entry {}
    set section ""
    set number 0
    foreach line [concat [split $text \n] {[[end]]}] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[{1,2}\s*(\w+)\s*\]{1,2}$} $line -> next]} {
            if {$section eq "corner"} {
                foreach key {name process vdd} {
                    if {![dict exists $entry $key]} {
                        error "predischarge: $path: a corner has no $key"
                    }
                }
                lappend corners $entry
            }
            set section $next
            set entry {}
            continue
        }
        if {$section ne "corner"} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            error "predischarge: $path line $number is not understood: $line"
        }
        set value [string trim $value]
        if {[regexp {^"(.*)"$} $value -> inner]} {
            set value $inner
        }
        dict set entry $key $value
    }
    if {![llength $corners]} {
        error "predischarge: $path holds no corner"
    }
    foreach corner $corners {
        set vdd [dict get $corner vdd]
        if {![string is double -strict $vdd] || $vdd <= 0 || $vdd > 5} {
            error "predischarge: $path: corner [dict get $corner name] has supply '$vdd'"
        }
        if {[dict get $corner process] ni {tt ss ff sf fs}} {
            error "predischarge: $path: corner [dict get $corner name] has process '[dict get $corner process]'"
        }
    }
    return $corners
}

proc predischarge::select_corners {corners wanted} {
    if {$wanted eq "all"} {
        return $corners
    }
    set chosen {}
    foreach name $wanted {
        set match {}
        foreach corner $corners {
            if {[dict get $corner name] eq $name} {
                set match $corner
            }
        }
        if {$match eq ""} {
            error "predischarge: corner '$name' is not in the limits file"
        }
        lappend chosen $match
    }
    return $chosen
}

proc predischarge::corner {corners name} {
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "predischarge: the limits file has no corner $name"
}

# extraction

# column16 is extracted with its core flattened, since the core's cells
# overlap in their wells, which Magic's hierarchical extraction reports as
# errors. The periphery cells stay subcircuits, so that their devices can be
# replaced.
proc predischarge::extract {layout folder} {
    variable magicrc
    foreach cell {column16 column16_core predischarge column_mux write_driver sense_amp} {
        if {![file isfile [file join $layout $cell.mag]]} {
            error "predischarge: no layout [file join $layout $cell.mag]; run make layout"
        }
    }
    if {![file isfile $magicrc]} {
        error "predischarge: no Magic start-up file $magicrc"
    }
    if {[auto_execok magic] eq ""} {
        error "predischarge: magic is not on the path"
    }
    file delete -force $folder
    file mkdir $folder

    set handle [open [file join $layout column16.mag]]
    set text [read $handle]
    close $handle
    set count [regsub -all -line {^use column16_core( +\S+)( .*)?$} $text {use column16_core_flat\1} text]
    if {$count != 1} {
        error "predischarge: column16.mag places column16_core $count times, once expected"
    }
    set handle [open [file join $folder column16.mag] w]
    puts -nonewline $handle $text
    close $handle

    # The kit's sram library holds a write_driver and a sense_amp of its own,
    # so the project's cells are loaded by path before column16 asks for them.
    set script [join [list \
        "crashbackups stop" "drc off" "locking disable" \
        [list cd $folder] [list addpath $layout] \
        "foreach cell {predischarge column_mux write_driver sense_amp} { load [list $layout]/\$cell }" \
        "load column16_core" "select top cell" "expand" "flatten column16_core_flat" \
        "load column16_core_flat" "save column16_core_flat" \
        "load column16" "select top cell" "expand" \
        "extract do local" "extract no resistance" "extract all" \
        {puts "feedback [feedback count]"} \
        "ext2spice lvs" "ext2spice hierarchy on" "ext2spice cthresh 0" "ext2spice -o column16.spice" \
        {puts "extraction finished"} "quit -noprompt"] \n]
    set handle [open [file join $folder extract.tcl] w]
    puts $handle $script
    close $handle

    set log [file join $folder extract.log]
    if {[catch {exec sh -c {cd "$1" && exec magic -dnull -noconsole -rcfile "$2" extract.tcl < /dev/null > extract.log 2>&1} \
            sh $folder $magicrc} message]} {
        error "predischarge: magic failed: $message, see $log"
    }
    set output [ngspice::read_log $log predischarge]
    if {![regexp -line {^extraction finished$} $output]} {
        error "predischarge: the extraction did not finish, see $log"
    }
    if {![regexp -line {^feedback (\d+)$} $output -> feedback] || $feedback != 0} {
        error "predischarge: the extraction left feedback entries, see $log"
    }
    if {[regexp -line {^.*(Error|error:|couldn't be read).*$} $output line]} {
        error "predischarge: extraction: $line"
    }
    set netlist [file join $folder column16.spice]
    if {![file isfile $netlist]} {
        error "predischarge: the extraction wrote no $netlist"
    }
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    return $text
}

# netlists

# subcircuits of a SPICE text, by name: ports and element lines, with
# continuation lines joined
proc predischarge::subcircuits {text source} {
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "predischarge: $source begins with a continuation line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set result {}
    set name ""
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields] || [string index [lindex $fields 0] 0] eq "*"} {
            continue
        }
        set head [string tolower [lindex $fields 0]]
        if {$head eq ".subckt"} {
            if {$name ne ""} {
                error "predischarge: $source: subcircuit [lindex $fields 1] begins inside $name"
            }
            set name [lindex $fields 1]
            if {[dict exists $result $name]} {
                error "predischarge: $source defines $name twice"
            }
            dict set result $name [dict create ports [lrange $fields 2 end] lines {}]
        } elseif {$head eq ".ends"} {
            if {$name eq ""} {
                error "predischarge: $source: .ends outside a subcircuit"
            }
            set name ""
        } elseif {$name ne ""} {
            dict with result $name {
                lappend lines $line
            }
        }
    }
    if {$name ne ""} {
        error "predischarge: $source: subcircuit $name has no .ends"
    }
    return $result
}

proc predischarge::capacitor {line} {
    set fields [regexp -all -inline {\S+} $line]
    if {[string toupper [string index [lindex $fields 0] 0]] ne "C"} {
        return {}
    }
    set scales {"" 1 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {[llength $fields] != 4 || ![regexp {^([0-9.eE+-]+)([npfa]?)$} [lindex $fields 3] -> value unit]
            || ![string is double -strict $value]} {
        error "predischarge: capacitor line not understood: $line"
    }
    list [lindex $fields 1] [lindex $fields 2] [expr {$value * [dict get $scales $unit]}]
}

proc predischarge::write_subcircuit {name ports lines} {
    join [list ".subckt $name $ports" {*}$lines ".ends"] \n
}

# The extracted column16 with the devices of the periphery cells taken from
# their schematics. Each cell keeps the extracted capacitance among its
# ports; that of its inner nets, which the schematic names otherwise, and
# the coupling of the parent's wires to those inner nets are dropped and
# counted. Returns the netlist text, the dropped capacitance and the
# storage nodes of the core's cells.
proc predischarge::assemble {extracted schematics} {
    variable cells
    set parsed [subcircuits $extracted "the extraction"]
    if {![dict exists $parsed column16]} {
        error "predischarge: the extraction holds no column16"
    }
    set dropped 0.0
    set storage {}
    set inner {}
    set out {}
    dict for {name body} $parsed {
        if {$name eq "column16"} {
            continue
        }
        if {$name ni $cells} {
            set lines [dict get $body lines]
            if {$name eq "column16_core_flat"} {
                lassign [name_cells $lines [dict get $body ports]] lines storage
            }
            lappend out [write_subcircuit $name [dict get $body ports] $lines]
            continue
        }
        if {![dict exists $schematics $name]} {
            error "predischarge: no schematic netlist of $name"
        }
        set schematic [dict get $schematics $name]
        set ports [dict get $schematic ports]
        foreach port $ports {
            if {$port ni [dict get $body ports]} {
                error "predischarge: the extracted $name has no port $port"
            }
        }
        set kept {}
        foreach line [dict get $body lines] {
            set cap [capacitor $line]
            if {![llength $cap]} {
                continue
            }
            lassign $cap a b value
            if {$a in $ports && $b in $ports} {
                lappend kept $line
            } else {
                set dropped [expr {$dropped + $value}]
            }
        }
        lappend out [write_subcircuit $name $ports [concat [dict get $schematic lines] $kept]]
        dict set inner $name [dict get $body ports]
    }

    # instances of the replaced cells take the schematic's ports by name
    set top {}
    set removed {}
    foreach line [dict get $parsed column16 lines] {
        set fields [regexp -all -inline {\S+} $line]
        set cell [lindex $fields end]
        if {[string toupper [string index $line 0]] eq "X" && [dict exists $inner $cell]} {
            set extracted_ports [dict get $inner $cell]
            set nodes [lrange $fields 1 end-1]
            if {[llength $nodes] != [llength $extracted_ports]} {
                error "predischarge: [lindex $fields 0] has [llength $nodes] nodes for the [llength $extracted_ports] ports of $cell"
            }
            set map [dict create {*}[join [lmap port $extracted_ports node $nodes {list $port $node}]]]
            set ports [dict get $schematics $cell ports]
            foreach port $extracted_ports {
                if {$port ni $ports} {
                    dict set removed [dict get $map $port] 1
                }
            }
            lappend top [join [list [lindex $fields 0] {*}[lmap port $ports {dict get $map $port}] $cell]]
        } else {
            lappend top $line
        }
    }
    set lines {}
    foreach line $top {
        set cap [capacitor $line]
        if {[llength $cap]} {
            lassign $cap a b value
            if {[dict exists $removed $a] || [dict exists $removed $b]} {
                set dropped [expr {$dropped + $value}]
                continue
            }
        } else {
            foreach node [lrange [regexp -all -inline {\S+} $line] 1 end] {
                if {[dict exists $removed $node]} {
                    error "predischarge: inner net $node of a periphery cell reaches a device of column16"
                }
            }
        }
        lappend lines $line
    }
    lappend out [write_subcircuit column16 [dict get $parsed column16 ports] $lines]
    if {![llength $storage]} {
        error "predischarge: the extraction holds no column16_core_flat"
    }
    dict create netlist [join $out \n] dropped $dropped storage $storage
}

# Storage nodes of the core's cells, found through their access devices
# (gate WLr, body BODYr, one side on a bit line), take the names q_r_c and
# qb_r_c, so that the deck can set each cell's state. The cell whose nodes
# are the ports Q and QB keeps them.
proc predischarge::name_cells {lines ports} {
    set names {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[string toupper [string index $line 0]] ne "X" || [llength $fields] < 6} {
            continue
        }
        lassign $fields - drain gate source body
        if {![regexp {^WL(\d+)$} $gate -> row] || $body ne "BODY$row"} {
            continue
        }
        set found 0
        foreach {line_node node} [list $drain $source $source $drain] {
            if {[regexp {^BL(B?)([01])$} $line_node -> bar column]} {
                set kind [expr {$bar eq "" ? "q" : "qb"}]
                set key $row,$column,$kind
                if {[dict exists $names $key]} {
                    error "predischarge: cell $row, $column has two $kind access devices"
                }
                dict set names $key $node
                set found 1
            }
        }
        if {!$found} {
            error "predischarge: access device on no bit line: $line"
        }
    }
    set rename {}
    set storage {}
    for {set row 0} {$row < 16} {incr row} {
        foreach column {0 1} {
            set pair {}
            foreach kind {q qb} {
                if {![dict exists $names $row,$column,$kind]} {
                    error "predischarge: the core has no $kind node for cell $row, $column"
                }
                set node [dict get $names $row,$column,$kind]
                if {$node in $ports} {
                    lappend pair $node
                } else {
                    if {[dict exists $rename $node]} {
                        error "predischarge: node $node serves two cells"
                    }
                    dict set rename $node ${kind}_${row}_$column
                    lappend pair ${kind}_${row}_$column
                }
            }
            lappend storage [list $row $column {*}$pair]
        }
    }
    set renamed {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        lappend renamed [join [lmap field $fields {
            expr {[dict exists $rename $field] ? [dict get $rename $field] : $field}
        }]]
    }
    list $renamed $storage
}

# extracted capacitance of one net of column16, from its wires and from
# the periphery cells' port capacitance that the assembly keeps; each
# coupling capacitor counts whole, as if its far side stood still
proc predischarge::net_capacitance {assembled net} {
    set parsed [subcircuits $assembled "the assembled netlist"]
    set total 0.0
    set count 0
    set lines [dict get $parsed column16 lines]
    set scopes [list [list column16 $net]]
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[string toupper [string index $line 0]] ne "X"} {
            continue
        }
        set cell [lindex $fields end]
        set nodes [lrange $fields 1 end-1]
        set ports [dict get $parsed $cell ports]
        foreach node $nodes port $ports {
            if {$node eq $net} {
                lappend scopes [list $cell $port]
            }
        }
    }
    foreach scope $scopes {
        lassign $scope cell node
        foreach line [dict get $parsed $cell lines] {
            set cap [capacitor $line]
            if {[llength $cap] && ([lindex $cap 0] eq $node || [lindex $cap 1] eq $node)} {
                set total [expr {$total + [lindex $cap 2]}]
                incr count
            }
        }
    }
    if {!$count} {
        error "predischarge: the extraction gives net $net no capacitance"
    }
    return $total
}

# schematic netlists of the periphery cells, exported by xschem from a
# table that holds the trial sizes
proc predischarge::export {folder sizes} {
    variable root
    variable cells
    variable xschemrc
    if {[auto_execok xschem] eq ""} {
        error "predischarge: xschem is not on the path"
    }
    file delete -force $folder
    file mkdir $folder
    set table [file join $folder sizing.tcl]
    set handle [open $table w]
    foreach key [lsort [dict keys $sizes]] {
        puts $handle [list set size($key) [dict get $sizes $key]]
    }
    close $handle

    # xschem exits 1 without a netlist where HOME has no .xschem folder
    if {[info exists ::env(HOME)]} {
        file mkdir [file join $::env(HOME) .xschem]
    }
    set library [file join $root xschem]
    set result {}
    foreach cell $cells {
        set command [list xschem -n -s -q -x --rcfile $xschemrc \
            --tcl "set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$library" \
            --preinit "source [list $table]; append XSCHEM_LIBRARY_PATH :$library" \
            -o $folder [file join $library $cell.sch]]
        if {[catch {exec {*}$command > [file join $folder $cell.out] 2>@1} message]} {
            error "predischarge: xschem failed on $cell: $message"
        }
        set netlist [file join $folder $cell.spice]
        if {![file isfile $netlist]} {
            error "predischarge: xschem wrote no $netlist"
        }
        set handle [open $netlist]
        set text [read $handle]
        close $handle
        if {[regexp {=\?|IS MISSING} $text]} {
            error "predischarge: $netlist lacks a size or a symbol"
        }
        set parsed [subcircuits $text $netlist]
        if {![dict exists $parsed $cell] || [dict size $parsed] != 1} {
            error "predischarge: $netlist does not hold $cell alone"
        }
        dict set result $cell [dict get $parsed $cell]
    }
    return $result
}

# decks

# piecewise-linear source through 50% points: a list of times, each
# turning the level over from its previous state
proc predischarge::steps {low high start times edge} {
    set half [expr {$edge / 2.0}]
    set level [expr {$start ? $high : $low}]
    set points [list 0 $level]
    foreach time $times {
        lappend points [expr {$time - $half}] $level
        set level [expr {$level == $high ? $low : $high}]
        lappend points [expr {$time + $half}] $level
    }
    return "pwl([join [lmap value $points {format %.6g $value}]])"
}

proc predischarge::reset_instant {} {
    variable timing
    expr {[dict get $timing access] + [dict get $timing window]}
}

# Row 0 of column 0 holds 0, the state before the write; the other rows
# alternate, so that both states load the bit lines.
proc predischarge::deck {assembled corner temp vbb} {
    variable library
    variable timing
    variable vectors
    set vdd [dict get $corner vdd]
    set edge [dict get $timing edge]
    set access [dict get $timing access]
    set reset [reset_instant]
    set stop [expr {$reset + [dict get $timing after]}]
    set save [expr {$reset - [dict get $timing lead]}]

    set body [list [dict get $assembled netlist]]
    set ports {BL0 BLB0 BL1 BLB1 DL DLB}
    foreach kind {WL BODY} {
        for {set row 0} {$row < 16} {incr row} {
            lappend ports $kind$row
        }
    }
    lappend ports WA0 WA1 VDDC0 VDDC1 RST A0 A0B D WE SAE SO SOB Q QB VDD VSS
    lappend body "xcolumn [join $ports] column16"
    lappend body "vvdd VDD 0 $vdd" "vvss VSS 0 0" "vsae SAE 0 0"
    lappend body "vrst RST 0 [steps 0 $vdd 1 [list [dict get $timing rst_fall] $reset] $edge]"
    foreach net {WE WA0 WL0} {
        lappend body "v[string tolower $net] $net 0 [steps 0 $vdd 0 [list $access $reset] $edge]"
    }
    lappend body "vbody0 BODY0 0 [steps 0 $vbb 0 [list $access $reset] $edge]"
    for {set row 1} {$row < 16} {incr row} {
        lappend body "vwl$row WL$row 0 0" "vbody$row BODY$row 0 0"
    }
    lappend body "vwa1 WA1 0 0" "vd D 0 $vdd" "va0 A0 0 0" "va0b A0B 0 $vdd"
    set levels {}
    foreach cell [dict get $assembled storage] {
        lassign $cell row column q qb
        set high [expr {$row % 2}]
        set prefix [expr {$q eq "Q" && $qb eq "QB" ? "" : "xcolumn.xcore."}]
        lappend levels "v($prefix$q)=[expr {$high ? $vdd : 0}]" "v($prefix$qb)=[expr {$high ? 0 : $vdd}]"
    }
    lappend body ".ic [join $levels]"

    # Without a largest step, ngspice stops short of the end with a time
    # step too small. Rows are kept from shortly before the reset instant.
    lappend body .control "set wr_singlescale" "set wr_vecnames" \
        "tran [format %.6g [dict get $timing step]] [format %.6g $stop] [format %.6g $save] [format %.6g [dict get $timing largest]]" \
        "wrdata reset.txt [join [lmap name $vectors {format v(%s) $name}]]" .endc
    set models [list ".lib $library [dict get $corner process]" ".temp $temp"]
    ngspice::deck "predischarge reset at [dict get $corner name] $temp C, $vdd V" $models $body predischarge
}

# measurement

# rows of a wrdata file of the reset deck, each a dict of time and every
# vector by name
proc predischarge::read_trace {path} {
    variable vectors
    set lines [ngspice::wrdata_lines $path predischarge]
    set title [regexp -all -inline {\S+} [lindex $lines 0]]
    set expected [concat time [lmap name $vectors {format v(%s) $name}]]
    if {[string tolower $title] ne $expected} {
        error "predischarge: $path names the columns '[join $title]', not '[join $expected]'"
    }
    set rows {}
    foreach values [ngspice::read_sweep $path [llength $vectors] predischarge] {
        lappend rows [dict create time [lindex $values 0] {*}[join [lmap name $vectors value [lrange $values 1 end] {
            list $name $value
        }]]]
    }
    return $rows
}

# The residual of one row: the largest distance of a line from ground, of
# a pair from each other, and of a column supply below VDD. GROUP picks
# the lines and pairs, the supplies, or all. Returns the distance and the
# net or pair that sets it.
proc predischarge::residual {row vdd {group all}} {
    variable grounded
    variable pairs
    variable supplies
    set worst -1.0
    set net ""
    if {$group in {all lines}} {
        foreach name $grounded {
            set value [expr {abs([dict get $row $name])}]
            if {$value > $worst} {
                lassign [list $value $name] worst net
            }
        }
        foreach pair $pairs {
            lassign $pair a b
            set value [expr {abs([dict get $row $a] - [dict get $row $b])}]
            if {$value > $worst} {
                lassign [list $value $a-$b] worst net
            }
        }
    }
    if {$group in {all supplies}} {
        foreach name $supplies {
            set value [expr {$vdd - [dict get $row $name]}]
            if {$value > $worst} {
                lassign [list $value $name] worst net
            }
        }
    }
    if {$net eq ""} {
        error "predischarge: no residual group '$group'"
    }
    list $worst $net
}

# The reset time: from the reset instant to the least time after which the
# residual stays at or below the limit, by linear interpolation between the
# last sample above it and the next. The trace must run on for HOLD past
# that time, and the residual must exceed the limit at the reset instant,
# or there was nothing to recover from. A trace that does not settle raises
# the error code PREDISCHARGE UNSETTLED. Returns the time and the net that
# was last above the limit.
proc predischarge::reset_time {rows vdd reset limit hold {group all}} {
    set after {}
    set before ""
    foreach row $rows {
        if {[dict get $row time] < $reset} {
            set before $row
        } else {
            lappend after $row
        }
    }
    if {$before eq "" || [llength $after] < 2} {
        error "predischarge: the trace does not span the reset instant at [nanoseconds $reset] ns"
    }
    set first [lindex [residual [lindex $after 0] $vdd $group] 0]
    if {$first <= $limit} {
        error "predischarge: the residual is [millivolts $first] mV at the reset instant, so there was no write to recover from"
    }
    set last -1
    set net ""
    set index 0
    foreach row $after {
        lassign [residual $row $vdd $group] value name
        if {$value > $limit} {
            set last $index
            set net $name
            set above $value
        }
        incr index
    }
    set end [dict get [lindex $after end] time]
    if {$last == [llength $after] - 1} {
        return -code error -errorcode {PREDISCHARGE UNSETTLED} \
            "predischarge: the residual is still [millivolts $above] mV on $net at the end of the trace, [nanoseconds $end] ns"
    }
    set t0 [dict get [lindex $after $last] time]
    set t1 [dict get [lindex $after $last+1] time]
    set r1 [lindex [residual [lindex $after $last+1] $vdd $group] 0]
    set crossing [expr {$t0 + ($above - $limit) / ($above - $r1) * ($t1 - $t0)}]
    if {$end - $crossing < $hold} {
        return -code error -errorcode {PREDISCHARGE UNSETTLED} \
            "predischarge: the trace ends [nanoseconds [expr {$end - $crossing}]] ns after the residual falls within [millivolts $limit] mV on $net, [nanoseconds $hold] ns needed"
    }
    list [expr {$crossing - $reset}] $net
}

# The written cell must hold 1 at the reset instant and at the end, or the
# scenario wrote nothing; raises PREDISCHARGE WRITE otherwise.
proc predischarge::check_write {rows vdd reset} {
    set at ""
    foreach row $rows {
        if {$at eq "" && [dict get $row time] >= $reset} {
            set at $row
        }
    }
    if {$at eq ""} {
        error "predischarge: the trace ends before the reset instant"
    }
    foreach {row when} [list $at "at the reset instant" [lindex $rows end] "at the end"] {
        set split [expr {[dict get $row q] - [dict get $row qb]}]
        if {$split < $vdd / 2.0} {
            return -code error -errorcode {PREDISCHARGE WRITE} \
                "predischarge: the written cell holds Q - QB = [millivolts $split] mV $when, not 1"
        }
    }
    return 1
}

proc predischarge::millivolts {value} {
    format %.1f [expr {$value * 1000}]
}

proc predischarge::nanoseconds {value} {
    format %.3f [expr {$value * 1e9}]
}

# runs

# A context holds the extracted netlist, the folder of the runs, VBB, the
# corners and the cache of results by trial.
proc predischarge::trial_name {sizes corner temp} {
    set words [list [dict get $corner name] $temp]
    foreach key [trial_keys] {
        lappend words $key [dict get $sizes $key]
    }
    join $words _
}

proc predischarge::trial_keys {} {
    variable search
    dict keys $search
}

proc predischarge::place {decks folder name slot} {
    set deck [ngspice::prepare [file join $folder $name] deck.spice [dict get $decks $name] predischarge]
    list $deck [file join [file dirname $deck] run.log]
}

proc predischarge::log_problems {path} {
    if {![file isfile $path]} {
        return [list "no log $path"]
    }
    set text [ngspice::read_log $path predischarge]
    set found [lmap item [ngspice::error_lines $text] {lindex $item 1}]
    if {![regexp {Note: Simulation executed from \.control section} $text]} {
        lappend found "the control section did not finish"
    }
    return $found
}

# Figures of one finished run: the reset time and the net that sets it,
# and the times of the lines and of the supplies alone; a run that does not
# settle or whose write fails gives its message instead.
proc predischarge::figures {folder vdd} {
    variable limit
    variable hold
    set rows [read_trace [file join $folder reset.txt]]
    set reset [reset_instant]
    if {[catch {
        check_write $rows $vdd $reset
        lassign [reset_time $rows $vdd $reset $limit $hold] time net
        set lines [lindex [reset_time $rows $vdd $reset $limit $hold lines] 0]
        set supplies [lindex [reset_time $rows $vdd $reset $limit $hold supplies] 0]
    } message options]} {
        if {[lrange [dict get $options -errorcode] 0 0] ne "PREDISCHARGE"} {
            return -options $options $message
        }
        return [dict create failed $message]
    }
    dict create time $time net $net lines $lines supplies $supplies
}

# Runs every trial not yet in the cache, a trial being sizes, a corner and
# a temperature, and returns the figures of all of them in order.
proc predischarge::evaluate {contextName trials} {
    upvar 1 $contextName context
    set decks {}
    set exports {}
    foreach trial $trials {
        lassign $trial sizes corner temp
        set name [trial_name $sizes $corner $temp]
        if {[dict exists $context cache $name] || [dict exists $decks $name]} {
            continue
        }
        set sizes_name [trial_name $sizes [dict create name sizes] 0]
        if {![dict exists $exports $sizes_name]} {
            set schematics [export [file join [dict get $context folder] schematics $sizes_name] $sizes]
            dict set exports $sizes_name [assemble [dict get $context extracted] $schematics]
        }
        dict set decks $name [deck [dict get $exports $sizes_name] $corner $temp [dict get $context vbb]]
        dict set context supply $name [dict get $corner vdd]
    }
    if {[dict size $decks]} {
        set folder [file join [dict get $context folder] runs]
        set results [ngspice::run_pool [dict keys $decks] [dict get $context jobs] \
            [list [namespace current]::place $decks $folder] predischarge]
        set failures {}
        foreach name [dict keys $decks] {
            set result [dict get $results $name]
            set problems [log_problems [dict get $result log]]
            if {[dict get $result status] ne ""} {
                lappend problems "exit: [dict get $result status]"
            }
            if {[llength $problems]} {
                lappend failures "$name: [join [lrange $problems 0 2] {; }]"
                continue
            }
            dict incr context runs
            dict set context cache $name [figures [file dirname [dict get $result deck]] [dict get $context supply $name]]
        }
        if {[llength $failures]} {
            error "predischarge: ngspice failed\n[join $failures \n]"
        }
    }
    lmap trial $trials {
        lassign $trial sizes corner temp
        dict get $context cache [trial_name $sizes $corner $temp]
    }
}

# search

# a width in um as the table writes it, 0.82 or 1.0
proc predischarge::width_text {width} {
    expr {double([format %.3f $width])}
}

# widths from LOW to TOP in equal ratios, on the 5 nm grid
proc predischarge::width_grid {low top steps} {
    if {$top < $low} {
        error "predischarge: a grid from $low to $top um"
    }
    set widths {}
    for {set index 0} {$index < $steps} {incr index} {
        set width [expr {$low * pow($top / $low, double($index) / ($steps - 1))}]
        lappend widths [width_text [expr {round($width / 0.005) * 0.005}]]
    }
    lsort -unique -real $widths
}

proc predischarge::key_grid {key sizes steps} {
    variable search
    variable least_width
    lassign [dict get $search $key] path top
    set low [expr {$path eq "reset" ? $least_width : [dict get $sizes $key]}]
    width_grid $low $top $steps
}

# One pass over the keys in order. The start has every reset-path width at
# its largest and the write path at the table's widths; its reset time is
# the floor. Each key then takes the least width of its grid at which the
# reset time stays within the tolerance of the floor, the others held.
proc predischarge::size {contextName table tolerance steps log} {
    upvar 1 $contextName context
    variable search
    variable sizing_corner
    variable sizing_temperature
    set corner [corner [dict get $context corners] $sizing_corner]
    set sizes $table
    dict for {key entry} $search {
        lassign $entry path top
        if {$path eq "reset"} {
            dict set sizes $key [width_text $top]
        }
    }
    set start [lindex [evaluate context [list [list $sizes $corner $sizing_temperature]]] 0]
    if {[dict exists $start failed]} {
        error "predischarge: the start of the search fails: [dict get $start failed]"
    }
    set floor [dict get $start time]
    set target [expr {$floor * (1 + $tolerance)}]
    puts $log [format "search at %s %s C: floor %s ns set by %s, target %s ns" $sizing_corner $sizing_temperature \
        [nanoseconds $floor] [dict get $start net] [nanoseconds $target]]

    set scans {}
    foreach key [dict keys $search] {
        set grid [key_grid $key $sizes $steps]
        set trials [lmap width $grid {list [dict replace $sizes $key $width] $corner $sizing_temperature}]
        set results [evaluate context $trials]
        set chosen ""
        set line {}
        foreach width $grid result $results {
            if {[dict exists $result failed]} {
                lappend line "$width: fails"
                continue
            }
            lappend line "$width: [nanoseconds [dict get $result time]]"
            if {$chosen eq "" && [dict get $result time] <= $target} {
                set chosen $width
            }
        }
        if {$chosen eq ""} {
            error "predischarge: no width of $key keeps the reset time within [nanoseconds $target] ns"
        }
        dict set sizes $key $chosen
        dict set scans $key [list $grid $results]
        puts $log "  $key [join $line {, }] -> $chosen"
    }
    dict create sizes $sizes floor $floor target $target scans $scans
}

# results

# stated reset time: the largest of a corner's temperatures with the
# margin, rounded up to 10 ps, in ns
proc predischarge::stated {times margin} {
    if {![llength $times]} {
        error "predischarge: no reset time to state"
    }
    set largest [tcl::mathfunc::max {*}$times]
    set steps [expr {int(ceil($largest * (1 + $margin) / 10e-12 - 1e-6))}]
    format %.2f [expr {$steps * 0.01}]
}

proc predischarge::report {points results stated log} {
    puts $log [format "%-6s %-7s %6s %6s  %-10s %-10s %-10s %s" corner process vdd temp "reset ns" "set by" "lines ns" "supplies ns"]
    foreach point $points result $results {
        lassign $point corner temp
        if {[dict exists $result failed]} {
            puts $log [format "%-6s %-7s %6s %6s  %s" [dict get $corner name] [dict get $corner process] \
                [dict get $corner vdd] $temp [dict get $result failed]]
            continue
        }
        puts $log [format "%-6s %-7s %6s %6s  %-10s %-10s %-10s %s" [dict get $corner name] [dict get $corner process] \
            [dict get $corner vdd] $temp [nanoseconds [dict get $result time]] [dict get $result net] \
            [nanoseconds [dict get $result lines]] [nanoseconds [dict get $result supplies]]]
    }
    dict for {name value} $stated {
        puts $log "stated reset time at $name: $value ns"
    }
}

# hand calculation

# Devices with a drain or source on one of NETS of column16, one level down
# from its top: each as its line and the pairs of terminal and net that
# sit on the nets.
proc predischarge::line_devices {assembled nets} {
    set parsed [subcircuits $assembled "the assembled netlist"]
    set devices {}
    foreach line [dict get $parsed column16 lines] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string toupper [string index $line 0]] ne "X"} {
            continue
        }
        set cell [lindex $fields end]
        set on {}
        foreach node [lrange $fields 1 end-1] port [dict get $parsed $cell ports] {
            if {$node in $nets} {
                dict set on $port $node
            }
        }
        if {![dict size $on]} {
            continue
        }
        foreach device [dict get $parsed $cell lines] {
            set terminals [lrange [regexp -all -inline {\S+} $device] 1 5]
            if {![regexp {^sky130_fd_pr__[np]fet_01v8$} [lindex $terminals 4]]} {
                continue
            }
            set sides {}
            foreach terminal {drain source} node [list [lindex $terminals 0] [lindex $terminals 2]] {
                if {[dict exists $on $node]} {
                    lappend sides [list $terminal [dict get $on $node]]
                }
            }
            if {[llength $sides]} {
                lappend devices [list $device $sides]
            }
        }
    }
    return $devices
}

# first device line of a cell whose name matches
proc predischarge::device_line {assembled cell name} {
    set parsed [subcircuits $assembled "the assembled netlist"]
    foreach line [dict get $parsed $cell lines] {
        if {[string equal -nocase [lindex [regexp -all -inline {\S+} $line] 0] $name]} {
            return $line
        }
    }
    error "predischarge: $cell has no device $name"
}

# Voltages at which the hand calculation takes the pull-down current: the
# supply, the middle of the upper range, the foot of the linear range and
# a small drain voltage for the on-resistance.
proc predischarge::hand_voltages {vdd} {
    variable hand_foot
    variable hand_small
    list $vdd [expr {($vdd + $hand_foot) / 2.0}] $hand_foot $hand_small
}

# Operating-point deck: a copy of every device on the lines, its line side
# at half the supply, gate and other side at ground and body at its rail,
# for the junction and overlap capacitance; and the predischarge and reset
# NFETs, gate at VDD, at each voltage of hand_voltages. A copy is named
# xjN_DRAIN_SOURCE after the nets of its line sides, 0 for a side off the
# lines, so that the log alone tells which net each value loads.
proc predischarge::hand_deck {assembled devices corner temp} {
    variable library
    set vdd [dict get $corner vdd]
    set body [list "vvdd vdd 0 $vdd" "vline line 0 [expr {$vdd / 2.0}]"]
    set prints {}
    set index 0
    foreach item $devices {
        lassign $item line sides
        set fields [regexp -all -inline {\S+} $line]
        set model [lindex $fields 5]
        set nets {drain 0 source 0}
        foreach side $sides {
            dict set nets {*}$side
        }
        set drain [expr {[dict get $nets drain] eq "0" ? 0 : "line"}]
        set source [expr {[dict get $nets source] eq "0" ? 0 : "line"}]
        set rail [expr {[string match *pfet* $model] ? "vdd" : 0}]
        incr index
        set name [string tolower "xj${index}_[dict get $nets drain]_[dict get $nets source]"]
        lappend body [join [list $name $drain 0 $source $rail {*}[lrange $fields 5 end]]]
        foreach {terminal parameters} {drain {capbd cgdo} source {capbs cgso}} {
            if {[dict get $nets $terminal] ne "0"} {
                foreach parameter $parameters {
                    lappend prints "print @m.$name.m$model\[$parameter\]"
                }
            }
        }
    }
    foreach {name cell device} {pre predischarge XMPRE_BL reset write_driver XMRST_DL} {
        set fields [regexp -all -inline {\S+} [device_line $assembled $cell $device]]
        set step 0
        foreach voltage [hand_voltages $vdd] {
            incr step
            lappend body "vd${name}$step d${name}$step 0 $voltage" \
                [join [list x${name}$step d${name}$step vdd 0 0 {*}[lrange $fields 5 end]]]
            lappend prints "print i(vd${name}$step)"
        }
    }
    lappend body .control op {*}$prints .endc
    set models [list ".lib $library [dict get $corner process]" ".temp $temp"]
    ngspice::deck "predischarge hand calculation at [dict get $corner name] $temp C, $vdd V" $models $body predischarge
}

# From the log of the hand deck: the device capacitance on each net, and
# the current of each NFET at each voltage of hand_voltages. Every copy
# must give both values of each of its line sides, once.
proc predischarge::hand_inputs {text vdd} {
    set values {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![string match @m.xj* $line]} {
            continue
        }
        if {![regexp {^@m\.xj(\d+)_(\w+)_(\w+)\.m\S+\[(capbd|cgdo|capbs|cgso)\] = (\S+)$} [string trim $line] -> index drain source parameter value]
                || ![string is double -strict $value] || $value < 0 || $value > 1e-12} {
            error "predischarge: hand log line $number is not understood: $line"
        }
        if {[dict exists $values $index $parameter]} {
            error "predischarge: the hand log gives $parameter of copy $index twice"
        }
        dict set values $index nets [list $drain $source]
        dict set values $index $parameter $value
    }
    if {![dict size $values]} {
        error "predischarge: the hand log holds no device capacitance"
    }
    set capacitance {}
    dict for {index entry} $values {
        lassign [dict get $entry nets] drain source
        foreach net [list $drain $source] parameters {{capbd cgdo} {capbs cgso}} {
            foreach parameter $parameters {
                set present [dict exists $entry $parameter]
                if {$present != ($net ne "0")} {
                    error "predischarge: the hand log [expr {$present ? "gives" : "lacks"}] $parameter of copy $index"
                }
                if {$present} {
                    if {![dict exists $capacitance $net]} {
                        dict set capacitance $net 0.0
                    }
                    dict set capacitance $net [expr {[dict get $capacitance $net] + [dict get $entry $parameter]}]
                }
            }
        }
    }
    set currents {}
    foreach name {pre reset} {
        set step 0
        foreach voltage [hand_voltages $vdd] {
            incr step
            set rows [ngspice::rows $text "i(vd$name$step)" 1 predischarge]
            if {[llength $rows] != 1} {
                error "predischarge: the hand log holds [llength $rows] values of i(vd$name$step)"
            }
            set current [expr {-[lindex $rows 0 0]}]
            if {$current <= 0} {
                error "predischarge: the $name NFET draws [lindex $rows 0 0] A at $voltage V"
            }
            dict set currents $name $voltage $current
        }
    }
    dict create capacitance $capacitance currents $currents
}

# Time for the lines to come within the limit. Above the foot of the linear
# range, BL0 and DL fall together through the mux, a node of capacitance
# JOINT discharged by the predischarge and reset NFETs, by Simpson's rule on
# C/I with CURRENTS their summed current at the supply, the middle and the
# foot. Below the foot, BL0 of capacitance LINE settles through the
# on-resistance of its predischarge NFET as an RC decay.
proc predischarge::hand_time {joint currents line resistance vdd limit} {
    lassign [hand_voltages $vdd] top middle foot
    foreach voltage [list $top $middle $foot] {
        if {![dict exists $currents $voltage] || [dict get $currents $voltage] <= 0} {
            error "predischarge: no current at $voltage V for the hand calculation"
        }
    }
    if {$joint <= 0 || $line <= 0 || $resistance <= 0 || $limit <= 0 || $limit >= $foot} {
        error "predischarge: hand calculation with C $joint and $line F, R $resistance ohm and limit $limit V"
    }
    set upper [expr {$joint * ($top - $foot) / 6.0 * (1.0 / [dict get $currents $top]
        + 4.0 / [dict get $currents $middle] + 1.0 / [dict get $currents $foot])}]
    set lower [expr {$resistance * $line * log($foot / $limit)}]
    dict create upper $upper lower $lower time [expr {$upper + $lower}]
}

proc predischarge::hand {contextName sizes corner temp log} {
    upvar 1 $contextName context
    variable limit
    set folder [file join [dict get $context folder] hand]
    set schematics [export [file join $folder schematics] $sizes]
    set assembled [dict get [assemble [dict get $context extracted] $schematics] netlist]
    set devices [line_devices $assembled {BL0 DL}]
    set deck [hand_deck $assembled $devices $corner $temp]
    set results [ngspice::run_pool hand 1 [list [namespace current]::place [dict create hand $deck] $folder] predischarge]
    set result [dict get $results hand]
    set problems [log_problems [dict get $result log]]
    if {[dict get $result status] ne "" || [llength $problems]} {
        error "predischarge: the hand deck failed: [dict get $result status] [join $problems {; }]"
    }
    set vdd [dict get $corner vdd]
    set inputs [hand_inputs [ngspice::read_log [dict get $result log] predischarge] $vdd]
    set wires [dict create bl0 [net_capacitance $assembled BL0] dl [net_capacitance $assembled DL]]
    set figures [hand_figures $inputs $wires $vdd $limit]
    puts $log [format "hand calculation at %s %s C, from %d devices on BL0 and DL:" [dict get $corner name] $temp [llength $devices]]
    puts $log [format "  BL0 wires %.2f fF, devices %.2f fF; DL wires %.2f fF, devices %.2f fF" \
        [expr {[dict get $wires bl0] * 1e15}] [expr {[dict get $inputs capacitance bl0] * 1e15}] \
        [expr {[dict get $wires dl] * 1e15}] [expr {[dict get $inputs capacitance dl] * 1e15}]]
    foreach voltage [hand_voltages $vdd] {
        puts $log [format "  at %s V: predischarge %.1f uA, reset %.1f uA" $voltage \
            [expr {[dict get $inputs currents pre $voltage] * 1e6}] [expr {[dict get $inputs currents reset $voltage] * 1e6}]]
    }
    puts $log [format "  upper range %s ns on %.2f fF; predischarge R %.0f ohm, linear range %s ns on %.2f fF; lines within %s mV after %s ns" \
        [nanoseconds [dict get $figures upper]] [expr {[dict get $figures joint] * 1e15}] [dict get $figures resistance] \
        [nanoseconds [dict get $figures lower]] [expr {[dict get $figures line] * 1e15}] [millivolts $limit] \
        [nanoseconds [dict get $figures time]]]
    return $figures
}

# the hand calculation from the inputs of the log and the wire capacitance
# of BL0 and DL from the extraction
proc predischarge::hand_figures {inputs wires vdd limit} {
    variable hand_small
    foreach net {bl0 dl} {
        if {![dict exists $inputs capacitance $net]} {
            error "predischarge: the hand log holds no device on $net"
        }
    }
    set line [expr {[dict get $wires bl0] + [dict get $inputs capacitance bl0]}]
    set joint [expr {$line + [dict get $wires dl] + [dict get $inputs capacitance dl]}]
    set total {}
    foreach voltage [hand_voltages $vdd] {
        dict set total $voltage [expr {[dict get $inputs currents pre $voltage] + [dict get $inputs currents reset $voltage]}]
    }
    set resistance [expr {$hand_small / [dict get $inputs currents pre $hand_small]}]
    dict merge [hand_time $joint $total $line $resistance $vdd $limit] \
        [dict create joint $joint line $line resistance $resistance]
}

# main

proc predischarge::main {arguments} {
    variable search
    variable cell_keys
    variable sizing_corner
    variable sizing_temperature
    variable ceiling
    set settings [parse_arguments $arguments]
    set began [clock milliseconds]
    set log stdout
    puts $log "[join [concat predischarge $arguments]] at [clock format [expr {$began / 1000}] -gmt 1 -format {%a %b %d %H:%M:%S UTC %Y}]"

    set table [table_read [path $settings table] predischarge]
    foreach key [concat $cell_keys vbb] {
        if {![dict exists $table $key]} {
            error "predischarge: [dict get $settings table] has no $key"
        }
    }
    set all [read_corners [path $settings limits]]
    set corners [select_corners $all [dict get $settings corners]]
    set folder [path $settings work]
    file mkdir $folder

    set context [dict create folder $folder jobs [dict get $settings jobs] vbb [dict get $table vbb] \
        corners $all cache {} runs 0]
    dict set context extracted [extract [path $settings layout] [file join $folder extract]]
    set assembled [assemble [dict get $context extracted] [export [file join $folder schematics table] $table]]
    puts $log [format "load: inner-net capacitance of the periphery cells left out, %.2f fF" \
        [expr {[dict get $assembled dropped] * 1e15}]]

    set result [size context $table [dict get $settings tolerance] [dict get $settings steps] $log]
    set sizes [dict get $result sizes]
    puts $log "sizes: [join [lmap key [dict keys $search] {format "%s %s" $key [dict get $sizes $key]}] {, }]"

    set points {}
    foreach corner $corners {
        foreach temp [dict get $settings temperatures] {
            lappend points [list $corner $temp]
        }
    }
    set results [evaluate context [lmap point $points {list $sizes {*}$point}]]
    set failed {}
    set times {}
    foreach point $points figures $results {
        lassign $point corner temp
        if {[dict exists $figures failed]} {
            lappend failed "[dict get $corner name] $temp C"
        } else {
            dict lappend times [dict get $corner name] [dict get $figures time]
        }
    }
    set stated {}
    if {![llength $failed]} {
        foreach corner $corners {
            dict set stated [dict get $corner name] [stated [dict get $times [dict get $corner name]] [dict get $settings margin]]
        }
    }
    report $points $results $stated $log

    variable hand_point
    lassign $hand_point hand_corner hand_temperature
    set hand [hand context $sizes [corner $all $hand_corner] $hand_temperature $log]
    set simulated [lindex [evaluate context [list [list $sizes [corner $all $hand_corner] $hand_temperature]]] 0]
    if {![dict exists $simulated failed]} {
        puts $log [format "  against the lines' time of the simulation, %s ns: ratio %.2f" \
            [nanoseconds [dict get $simulated lines]] [expr {[dict get $hand time] / [dict get $simulated lines]}]]
    }

    set sizing [lindex [evaluate context [list [list $sizes [corner $all $sizing_corner] $sizing_temperature]]] 0]
    set seconds [expr {([clock milliseconds] - $began) / 1000.0}]
    puts $log [format "%d ngspice runs, %.0f s" [dict get $context runs] $seconds]
    if {[llength $failed]} {
        puts $log "FAIL no reset time at [join $failed {, }]"
        puts $log "no table written"
        return 1
    }
    if {[dict get $sizing time] > $ceiling} {
        puts $log "FAIL reset time [nanoseconds [dict get $sizing time]] ns at $sizing_corner $sizing_temperature C, above [nanoseconds $ceiling] ns"
        puts $log "no table written"
        return 1
    }
    set complete [expr {[llength $corners] == [llength $all]
        && [lsort -real [dict get $settings temperatures]] eq {-40 27 100}}]
    if {!$complete || ![dict get $settings write]} {
        puts $log "no table written: [expr {$complete ? {-write 0} : {not every corner and temperature was run}}]"
        return 0
    }
    set values {}
    foreach key [dict keys $search] {
        dict set values $key [dict get $sizes $key]
    }
    dict for {name value} $stated {
        dict set values reset_ns_$name $value
    }
    table_write [path $settings table] $values
    puts $log "wrote [dict get $settings table]"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {predischarge::main $argv} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
