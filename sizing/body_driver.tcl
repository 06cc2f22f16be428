package require Tcl 8.6

set project_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $project_root sizing sense.tcl]
source [file join $project_root bench body_current.tcl]

namespace eval body_driver {
    variable root $::project_root

    # command line
    #
    # Each point is a corner of the limits file and a temperature. fs 100 C
    # joins ss, since its reset time is shorter and the extracted row16
    # settles there as late as at ss. The margin is the share of the reset
    # time that the later of the rise and the fall must leave free, for the
    # BODY rail and the driver's wiring, which this load does not hold; the
    # extracted row16 rose 37% later than this load at ss 100 C.
    variable settings [dict create \
        points {{ss 100} {ss -40} {fs 100}} \
        jobs 2 \
        margin 0.35 \
        work build/body_driver/run \
        table sizing/sizing.tcl \
        limits signoff/sram16x16.limits.toml \
        core build/mag/row16_core.mag \
        write 1]

    # widths tried for the pass and the clamp, in um, smallest first
    variable widths {0.42 0.6 0.84 1.0 1.26 1.5 2.0 2.5 3.0 4.0 5.0 6.0 8.0}

    # The inverter keeps the starting ratio to the clamp, 0.42 and 0.84 um
    # for a clamp of 1.0 um, and never falls below the least width.
    variable inverter_share 0.42
    variable least_width 0.42

    # clamp width while the pass is searched, the starting size
    variable first_clamp 1.0
}

proc body_driver::parse_arguments {arguments} {
    variable settings
    set result [ngspice::options $settings $arguments body_driver]
    set jobs [dict get $result jobs]
    if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 2} {
        error "body_driver: -jobs is 1 or 2, not '$jobs'"
    }
    set margin [dict get $result margin]
    if {![string is double -strict $margin] || $margin < 0 || $margin >= 1} {
        error "body_driver: -margin must be a fraction from 0 to below 1, not '$margin'"
    }
    foreach point [dict get $result points] {
        if {[llength $point] != 2 || ![string is double -strict [lindex $point 1]]} {
            error "body_driver: a point is a corner and a temperature, not '$point'"
        }
    }
    if {![llength [dict get $result points]]} {
        error "body_driver: -points names none"
    }
    if {[dict get $result write] ni {0 1}} {
        error "body_driver: -write is 0 or 1"
    }
    return $result
}

proc body_driver::path {settings name} {
    variable root
    file normalize [file join $root [dict get $settings $name]]
}

proc body_driver::trial_sizes {pass clamp} {
    variable inverter_share
    variable least_width
    set inverter [expr {max($least_width, round(100 * $inverter_share * $clamp) / 100.0)}]
    dict create bd_pass_w $pass bd_clamp_w $clamp bd_inv_n_w $inverter bd_inv_p_w [expr {2 * $inverter}]
}

# load

# Ladder of row 0 and its access devices. PLACEMENT taps puts each bulk on
# BODY0, as the extraction of row16 does and the bench body_settle sees it.
# PLACEMENT strip puts it on the ladder node nearest its gate, where its
# junction current flows through the strip. Both diffusions of every device
# are at ground, so that each junction is forward-biased by the whole of
# VBB, the heaviest load it can be.
proc body_driver::load {core_path table placement} {
    if {$placement ni {taps strip}} {
        error "body_driver: junctions go on the taps or along the strip, not '$placement'"
    }
    set sizes [table_read $table body_driver]
    foreach key {ax_w ax_l} {
        if {![dict exists $sizes $key]} {
            error "body_driver: $table has no $key"
        }
    }
    set rows [strip::rows $core_path]
    set row [lindex $rows 0]
    if {[dict get $row row] != 0} {
        error "body_driver: $core_path has no row 0"
    }
    set ladder [strip::ladder [list $row] vdd]
    set nodes [dict get $ladder positions 0]
    foreach tap [dict get $row taps] {
        lappend nodes [list body0 [lindex $tap 0]] [list body0 [lindex $tap 1]]
    }

    set core [strip::read_mag $core_path]
    set cell_path [file join [file dirname $core_path] bitcell.mag]
    set diffusions [body_current::cell_diffusions $cell_path]
    set gates [lsort -unique -real [lmap item $diffusions {dict get $item x}]]
    set lines [dict get $ladder lines]
    set count 0
    foreach use [dict get $core uses] {
        if {[dict get $use cell] ne "bitcell" || ![regexp {^cell_0_(\d+)$} [dict get $use name] -> column]} {
            continue
        }
        foreach gate $gates side {q qb} {
            set x [lindex [strip::place [dict get $use transform] [list $gate 0 $gate 0]] 0]
            set bulk [expr {$placement eq "taps" ? "body0" : [nearest $nodes $x]}]
            set area {}
            set perimeter {}
            foreach item $diffusions {
                if {[strip::near [dict get $item x] $gate]} {
                    dict set area [dict get $item side] [dict get $item area]
                    dict set perimeter [dict get $item side] [dict get $item perimeter]
                }
            }
            lappend lines [format "xaccess%d_%s 0 wl0 0 %s sky130_fd_pr__nfet_01v8 L=%s W=%s nf=1 ad=%.6g pd=%.6g as=%.6g ps=%.6g" \
                $column $side $bulk [dict get $sizes ax_l] [dict get $sizes ax_w] \
                [dict get $area bitline] [dict get $perimeter bitline] [dict get $area storage] [dict get $perimeter storage]]
            incr count
        }
    }
    if {!$count} {
        error "body_driver: $core_path has no bitcell on row 0"
    }
    dict create lines $lines far [dict get $ladder farthest 0] devices $count control [strip::control $ladder]
}

proc body_driver::nearest {nodes x} {
    set best ""
    foreach node $nodes {
        lassign $node name position
        if {$best eq "" || abs($position - $x) < $distance} {
            set best $name
            set distance [expr {abs($position - $x)}]
        }
    }
    return $best
}

# decks

# the header of a run without mismatch, as the sign-off writes it
proc body_driver::header {corner temperature} {
    ngspice::header [file join $sense::pdk_root sky130A libs.tech combined] $corner $temperature 1 0
}

proc body_driver::deck {corner temperature driver load vbb} {
    set timing $body_settle::timing
    set edge [dict get $timing edge]
    set access [dict get $timing access]
    set finish [expr {$access + [dict get $timing window]}]
    set stop [expr {$finish + [dict get $timing after]}]
    set far [dict get $load far node]
    set body [list [header $corner $temperature] \
        ".subckt body_driver [dict get $driver ports]" {*}[dict get $driver lines] .ends "" \
        "vvdd vdd 0 {vdd}" "vvbb vbb 0 $vbb"]
    foreach net {sel0 wl0} {
        lappend body "v$net $net 0 [body_settle::steps 0 "{vdd}" [list $access $finish] $edge]"
    }
    lappend body "xdriver sel0 body0 vbb vdd 0 body_driver" {*}[dict get $load lines] \
        .control "set num_threads=1" {*}[dict get $load control] \
        [format "tran 10p %.6g 0 %.6g" $stop [dict get $timing step]] \
        "wrdata body_settle.dat v(wl0) v(body0) v($far) v(vbb) v(vdd)" .endc
    ngspice::deck "body driver on the strip of row 0 at [dict get $corner name] $temperature C" {} $body body_driver
}

proc body_driver::place {decks folder name slot} {
    set deck [ngspice::prepare [file join $folder $name] deck.spice [dict get $decks $name] body_driver]
    list $deck [file join [file dirname $deck] run.log]
}

# Rise, fall and the slack left past the bound of each point of a trial,
# keyed by corner and temperature. A strip point that never settles within
# the record misses, and the search goes on to the next width.
proc body_driver::trial {settings sizes load log} {
    set table [path $settings table]
    set name [format "pass%s_clamp%s" [dict get $sizes bd_pass_w] [dict get $sizes bd_clamp_w]]
    set folder [file join [path $settings work] $name]
    set values [dict merge [table_read $table body_driver] $sizes]
    set saved $predischarge::cells
    set predischarge::cells {body_driver}
    set failed [catch {predischarge::export [file join $folder export] $values} exported options]
    set predischarge::cells $saved
    if {$failed} {
        return -options $options $exported
    }
    set corners [predischarge::read_corners [path $settings limits]]
    set decks {}
    foreach point [dict get $settings points] {
        lassign $point corner temperature
        dict set decks ${corner}_$temperature [deck [predischarge::corner $corners $corner] $temperature \
            [dict get $exported body_driver] $load [dict get $values vbb]]
    }
    set results [ngspice::run_pool [dict keys $decks] [dict get $settings jobs] \
        [list [namespace current]::place $decks $folder] body_driver]
    set figures {}
    foreach point [dict get $settings points] {
        lassign $point corner temperature
        set result [dict get $results ${corner}_$temperature]
        set text [ngspice::read_log [dict get $result log] body_driver]
        if {[dict get $result status] ne "" || [llength [ngspice::error_lines $text]]} {
            error "body_driver: run ${corner}_$temperature of $name failed: [dict get $result status] [lindex [ngspice::error_lines $text] 0]"
        }
        set record [file join [file dirname [dict get $result deck]] body_settle.dat]
        set bound [expr {[body_settle::reset_ns $table $corner] * (1 - [dict get $settings margin])}]
        if {[catch {body_settle::figures $record $table $corner} item]} {
            if {![string match "*farthest strip point is*" $item]} {
                error $item
            }
            puts $log [format "%-22s %s %4s C  %s" $name $corner $temperature [string range $item 13 end]]
            set item [dict create rise_ns Inf fall_ns Inf]
        } else {
            puts $log [format "%-22s %s %4s C  rise %.4f ns  fall %.4f ns  bound %.4f ns" $name $corner $temperature \
                [dict get $item rise_ns] [dict get $item fall_ns] $bound]
        }
        dict set item bound $bound
        dict set figures $point $item
    }
    flush $log
    return $figures
}

# 1 where EDGE meets its bound at every point of a trial
proc body_driver::meets {figures edge} {
    dict for {point item} $figures {
        if {[dict get $item ${edge}_ns] > [dict get $item bound]} {
            return 0
        }
    }
    return 1
}

# The smallest width of the list whose EDGE meets the bound, with the other
# device at OTHER. The pass sets the rise and the clamp the fall.
proc body_driver::search {settings load edge other log} {
    variable widths
    foreach width $widths {
        set sizes [expr {$edge eq "rise" ? [trial_sizes $width $other] : [trial_sizes $other $width]}]
        if {[meets [trial $settings $sizes $load $log] $edge]} {
            return $width
        }
    }
    error "body_driver: no width up to [lindex $widths end] um brings the $edge within its bound"
}

# distance of the farthest strip point from VBB just before the wordline
# starts to fall, in V, at each point of a trial
proc body_driver::floor {settings sizes load log} {
    trial $settings $sizes $load $log
    set name [format "pass%s_clamp%s" [dict get $sizes bd_pass_w] [dict get $sizes bd_clamp_w]]
    set result {}
    foreach point [dict get $settings points] {
        lassign $point corner temperature
        set path [file join [path $settings work] $name ${corner}_$temperature body_settle.dat]
        set record [transient::read_record $path $body_settle::vectors]
        set times [dict get $record time]
        set vdd [lindex [dict get $record vdd] 0]
        set fall [lindex [transient::edges $times [dict get $record wl0] [expr {$vdd / 2.0}] -1] 0]
        if {$fall eq ""} {
            error "body_driver: WL0 does not fall in $path"
        }
        set fall [expr {$fall - [dict get $body_settle::timing edge]}]
        set gap [expr {[transient::level_at $times [dict get $record vbb] $fall] - [transient::level_at $times [dict get $record far] $fall]}]
        puts $log [format "junctions along the strip, %s %4s C: the farthest point is %.1f mV below VBB before WL0 falls" \
            $corner $temperature [expr {1e3 * $gap}]]
        dict set result $point $gap
    }
    return $result
}

proc body_driver::main {arguments} {
    variable first_clamp
    set settings [parse_arguments $arguments]
    set log stdout
    set table [path $settings table]
    set load [load [path $settings core] $table taps]
    puts $log [format "margin %.2f of the reset time; %d access devices; farthest strip point %s, %.3f um from a tap" \
        [dict get $settings margin] [dict get $load devices] [dict get $load far node] [dict get $load far distance]]

    set pass [search $settings $load rise $first_clamp $log]
    set clamp [search $settings $load fall $pass $log]
    set sizes [trial_sizes $pass $clamp]
    set figures [trial $settings $sizes $load $log]
    foreach edge {rise fall} {
        if {![meets $figures $edge]} {
            error "body_driver: the chosen pair misses the $edge bound"
        }
    }
    puts $log "chosen: [join [lmap {key value} $sizes {format %s=%s $key $value}] {, }]"

    # the same sizes with the junctions where they sit, which the bench
    # cannot see, for the record
    dict set settings work [file join [dict get $settings work] strip]
    floor $settings $sizes [load [path $settings core] $table strip] $log
    if {[dict get $settings write]} {
        table_write $table $sizes
        puts $log "wrote [dict get $settings table]"
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {body_driver::main $argv} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
