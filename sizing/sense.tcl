package require Tcl 8.6

set project_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $project_root sizing table.tcl]
source [file join $project_root sizing ngspice.tcl]
source [file join $project_root sizing predischarge.tcl]
source [file join $project_root bench offset.tcl]
source [file join $project_root bench read.tcl]

namespace eval sense {
    variable root $::project_root
    variable pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable models [file join $pdk_root sky130A libs.tech combined]

    # command line
    #
    # The margin is the share of the offset limit that the greatest offset
    # of the samples must leave free, for what the extracted layout adds to
    # the schematic's mismatch.
    variable settings [dict create \
        corners ss \
        samples 50 \
        first_seed 1 \
        jobs 2 \
        margin 0.3 \
        work build/sense/run \
        table sizing/sizing.tcl \
        limits signoff/sram16x16.limits.toml \
        offset 1 \
        split 1 \
        write 1]

    # limit row of the offset, and the corner of the delay
    variable offset_row sense_offset_mc
    variable split_corner ss

    # The delay is rounded up to this grid, in seconds.
    variable grid 10e-12

    # Sizes that the offset search tries in turn, from the smallest pair;
    # the first whose samples all meet the limit with the margin is taken.
    # Each entry gives the input pair's width and length and the latch
    # NFET and PFET widths, in um. The generator draws each of these
    # devices as four fingers of at least 0.42 um.
    variable candidates {
        {2.0 0.5 2.0 2.0}
        {4.0 0.5 2.0 2.0}
        {2.0 1.0 2.0 2.0}
        {4.0 1.0 2.0 2.0}
        {4.0 1.0 4.0 4.0}
        {6.0 1.0 4.0 4.0}
        {8.0 1.0 4.0 4.0}
    }
    variable candidate_keys {sa_in_w sa_in_l sa_latch_n_w sa_latch_p_w}

    variable sense_keys {sa_in_w sa_in_l sa_tail_w sa_latch_n_w sa_latch_p_w sa_l sa_rst_w sa_out_n_w sa_out_p_w}
}

# command line

proc sense::parse_arguments {arguments} {
    variable settings
    set result [ngspice::options $settings $arguments sense]
    foreach key {samples first_seed jobs} {
        set value [dict get $result $key]
        if {![string is integer -strict $value] || $value < 1} {
            error "sense: -$key must be a positive whole number, not '$value'"
        }
    }
    if {[dict get $result jobs] > 2} {
        error "sense: [dict get $result jobs] parallel runs asked for, 1 or 2 allowed"
    }
    set margin [dict get $result margin]
    if {![string is double -strict $margin] || $margin < 0 || $margin >= 1} {
        error "sense: -margin must be a fraction from 0 to below 1, not '$margin'"
    }
    foreach key {offset split write} {
        if {[dict get $result $key] ni {0 1}} {
            error "sense: -$key is 0 or 1"
        }
    }
    if {![llength [dict get $result corners]]} {
        error "sense: -corners names no corner"
    }
    return $result
}

proc sense::path {settings name} {
    variable root
    file normalize [file join $root [dict get $settings $name]]
}

# limits of a [[spec]] row of the limits file, as a dict of min and max
proc sense::row_limits {path row} {
    if {![file isfile $path]} {
        error "sense: no limits file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set section ""
    set name ""
    set found {}
    set seen 0
    foreach line [concat [split $text \n] {[[end]]}] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[{1,2}\s*(\w+)\s*\]{1,2}$} $line -> next]} {
            set section $next
            set name ""
            continue
        }
        if {$section ne "spec" || ![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            continue
        }
        set value [string trim $value]
        if {$key eq "name"} {
            set name [string trim $value \"]
            if {$name eq $row} {
                incr seen
            }
        } elseif {$name eq $row && $key in {min max}} {
            if {![string is double -strict $value]} {
                error "sense: $path: row $row has $key '$value'"
            }
            dict set found $key $value
        }
    }
    if {$seen != 1} {
        error "sense: $path holds row $row $seen times, once expected"
    }
    foreach key {min max} {
        if {![dict exists $found $key]} {
            error "sense: $path: row $row has no $key"
        }
    }
    if {[dict get $found min] >= [dict get $found max]} {
        error "sense: $path: row $row has min [dict get $found min] above its max"
    }
    return $found
}

# split at sense enable

# Residual at the end of the reset phase, before RST begins to fall, the
# data lines' split at each row from the wordline's 50% point on, and the first time after which the
# split stays at or above TARGET plus the residual. The split is the level
# of the line that the cell raises less that of its pair. Returns a dict of
# residual, net, delay and the split at the end of the record.
proc sense::split_figures {rows vdd reset_end wordline value target} {
    set before ""
    foreach row $rows {
        if {[dict get $row time] <= $reset_end} {
            set before $row
        } else {
            break
        }
    }
    if {$before eq ""} {
        error "sense: the record begins after the end of the reset phase"
    }
    lassign [predischarge::residual $before $vdd lines] residual net
    set needed [expr {$target + $residual}]

    set rising [expr {$value ? "dl" : "dlb"}]
    set other [expr {$value ? "dlb" : "dl"}]
    set last ""
    set previous ""
    set crossing ""
    set split ""
    foreach row $rows {
        set time [dict get $row time]
        if {$time < $wordline} {
            continue
        }
        set split [expr {[dict get $row $rising] - [dict get $row $other]}]
        if {$split < $needed} {
            set crossing ""
        } elseif {$crossing eq ""} {
            if {$previous eq ""} {
                error "sense: the split is already [format %.1f [expr {1000 * $split}]] mV at the wordline's 50% point"
            }
            lassign $previous t0 s0
            set crossing [expr {$t0 + ($needed - $s0) / ($split - $s0) * ($time - $t0)}]
        }
        set previous [list $time $split]
    }
    if {$previous eq ""} {
        error "sense: the record ends before the wordline's 50% point"
    }
    if {$crossing eq ""} {
        error "sense: the split reaches only [format %.1f [expr {1000 * $split}]] mV of [format %.1f [expr {1000 * $needed}]] mV by the end of the record"
    }
    dict create residual $residual net $net needed $needed delay [expr {$crossing - $wordline}] final $split
}

proc sense::split_place {decks folder name slot} {
    set deck [ngspice::prepare [file join $folder $name] deck.spice [dict get $decks $name] sense]
    list $deck [file join [file dirname $deck] run.log]
}

# Delay from the wordline's 50% point to the split of each value read, at
# each corner of CORNERS at its own temperature, on the netlists of
# column16 and sense_amp that the sign-off simulates. The deck is that of
# bench/read.tcl with the corner's reset time and SAE held low, so that
# the latch does not disturb the data lines.
proc sense::split_run {settings table corners target log} {
    variable root
    set folder [file join [path $settings work] split]
    file delete -force $folder
    file mkdir $folder
    set extracted [file join $folder extracted]
    if {[catch {exec sh -c {cd "$1" && exec signoff extract signoff/sram16x16.toml column16 sense_amp --out "$2" > "$2.log" 2>&1} \
            sh $root $extracted} message]} {
        error "sense: signoff extract failed: $message, see $extracted.log"
    }
    set netlists {}
    foreach cell {column16 sense_amp} {
        set path [lindex [glob -nocomplain -directory $extracted -types f $cell.spice [file join * $cell.spice]] 0]
        if {$path eq ""} {
            error "sense: signoff extract wrote no $cell.spice under $extracted"
        }
        lappend netlists $path
    }
    variable netlists_used $netlists

    set decks {}
    set points {}
    set saved $read::allowed
    set read::allowed 0
    foreach corner $corners {
        set name [dict get $corner name]
        if {![dict exists $table reset_ns_$name]} {
            error "sense: the sizing table states no reset time for $name"
        }
        set sizes [dict create reset [expr {[dict get $table reset_ns_$name] * 1e-9}] delay 1.0e-9 vbb [dict get $table vbb]]
        set lines [split [read::deck $sizes "sense split at $name"] \n]
        set models [list ".lib $predischarge::library [dict get $corner process]" ".temp [dict get $corner temp]" \
            ".param vdd=[dict get $corner vdd]" {*}[lmap path $netlists {format ".include \"%s\"" $path}]]
        dict set decks $name [join [linsert $lines 1 {*}$models] \n]
        lappend points [list $name $corner $sizes]
    }
    set read::allowed $saved
    set results [ngspice::run_pool [dict keys $decks] 2 [list [namespace current]::split_place $decks $folder] sense]
    set figures {}
    foreach point $points {
        lassign $point name corner sizes
        set result [dict get $results $name]
        set problems [predischarge::log_problems [dict get $result log]]
        if {[dict get $result status] ne "" || [llength $problems]} {
            error "sense: run $name failed: [dict get $result status] [join $problems {; }]"
        }
        set at [read::edges $sizes]
        set records [read::record [file join $folder $name read.dat]]
        foreach value {0 1} {
            set found [split_figures [dict get $records $value] [dict get $corner vdd] \
                [expr {[dict get $at release] - [dict get $read::timing edge] / 2.0}] [dict get $at wordline] $value $target]
            puts $log [format "split %s, read of %d: residual %s mV on %s, split of %s mV after %s ns, %s mV at the end, %.0f s" \
                $name $value [predischarge::millivolts [dict get $found residual]] [dict get $found net] \
                [predischarge::millivolts [dict get $found needed]] [predischarge::nanoseconds [dict get $found delay]] \
                [predischarge::millivolts [dict get $found final]] [dict get $result seconds]]
            dict set figures ${name}_read$value $found
        }
    }
    return $figures
}

# Split at the SAE 50% point with the latch firing at DELAY, at CORNER, for
# both values: the edge of SAE couples into the data lines through the
# input pair, which the search with SAE held low does not see.
proc sense::confirm_run {settings table corner delays target} {
    variable netlists_used
    set folder [file join [path $settings work] confirm]
    file mkdir $folder
    set name [dict get $corner name]
    set decks {}
    foreach delay $delays {
        set sizes [dict create reset [expr {[dict get $table reset_ns_$name] * 1e-9}] delay $delay vbb [dict get $table vbb]]
        set lines [split [read::deck $sizes "sense split with SAE at $name"] \n]
        set models [list ".lib $predischarge::library [dict get $corner process]" ".temp [dict get $corner temp]" \
            ".param vdd=[dict get $corner vdd]" {*}[lmap path $netlists_used {format ".include \"%s\"" $path}]]
        dict set decks [format %s_%.0fps $name [expr {$delay * 1e12}]] [join [linsert $lines 1 {*}$models] \n]
    }
    set results [ngspice::run_pool [dict keys $decks] 2 [list [namespace current]::split_place $decks $folder] sense]
    set found {}
    foreach delay $delays run [dict keys $decks] {
        set result [dict get $results $run]
        set problems [predischarge::log_problems [dict get $result log]]
        if {[dict get $result status] ne "" || [llength $problems]} {
            error "sense: run $run failed: [dict get $result status] [join $problems {; }]"
        }
        set sizes [dict create reset [expr {[dict get $table reset_ns_$name] * 1e-9}] delay $delay vbb [dict get $table vbb]]
        set records [read::record [file join $folder $run read.dat]]
        set least ""
        foreach value {0 1} {
            set figures [read::figures [dict get $records $value] [dict get $corner vdd] $sizes $value]
            set short [expr {[dict get $figures split] - [dict get $figures need]}]
            if {$least eq "" || $short < $least} {
                set least $short
            }
        }
        dict set found $delay $least
    }
    return $found
}

# The least delay on the grid, from START on, at which both reads reach
# the need at the SAE 50% point with the latch firing, two delays a round.
proc sense::confirm {settings table corner start target log} {
    variable grid
    set delay $start
    for {set round 0} {$round < 5} {incr round} {
        set delays [list $delay [expr {$delay + $grid}]]
        set found [confirm_run $settings $table $corner $delays $target]
        foreach candidate $delays {
            set least [dict get $found $candidate]
            puts $log [format "with SAE at %.2f ns: least split less need %s mV" [expr {$candidate * 1e9}] [predischarge::millivolts $least]]
            if {$least >= 0} {
                return $candidate
            }
        }
        set delay [expr {$delay + 2 * $grid}]
    }
    error "sense: the split at sense enable stays short of the need up to [format %.2f [expr {$delay * 1e9}]] ns"
}

# the delay to state: the latest of the runs, rounded up to the grid
proc sense::stated_delay {figures} {
    variable grid
    set latest ""
    dict for {run found} $figures {
        set delay [dict get $found delay]
        if {$latest eq "" || $delay > $latest} {
            set latest $delay
        }
    }
    if {$latest eq ""} {
        error "sense: no split was measured"
    }
    expr {ceil($latest / $grid - 1e-6) * $grid}
}

# offset

# the header of one mismatch sample, as the sign-off writes it
proc sense::header {corner temp seed} {
    variable models
    ngspice::header $models $corner $temp $seed 1
}

# schematic netlist of sense_amp, exported by xschem with the trial sizes
proc sense::export {folder sizes} {
    set saved $predischarge::cells
    set predischarge::cells {sense_amp}
    set failed [catch {predischarge::export $folder $sizes} result options]
    set predischarge::cells $saved
    if {$failed} {
        return -options $options $result
    }
    set cell [dict get $result sense_amp]
    set path [file join $folder sense_amp.spice]
    set handle [open $path w]
    puts $handle [join [list ".subckt sense_amp [dict get $cell ports]" {*}[dict get $cell lines] .ends] \n]
    close $handle
    return $path
}

# Offset of each sample, from bench/offset.tcl run as the sign-off runs it,
# with its own header and folder, JOBS samples at a time.
proc sense::offsets {folder netlist corner temp samples first jobs log} {
    variable root
    variable running
    set queue {}
    for {set seed $first} {$seed < $first + $samples} {incr seed} {
        set run [file join $folder sample_$seed]
        file delete -force $run
        file mkdir $run
        file copy [file join $predischarge::pdk_root sky130A libs.tech combined spinit] [file join $run .spiceinit]
        set handle [open [file join $run .spiceinit] a]
        puts $handle "set num_threads=1"
        close $handle
        set handle [open [file join $run header.spice] w]
        puts $handle [header $corner $temp $seed]
        close $handle
        lappend queue $seed
    }

    set running 0
    set results {}
    set saved [array get ::env SIGNOFF_*]
    while {[llength $queue] || $running} {
        while {$running < $jobs && [llength $queue]} {
            set queue [lassign $queue seed]
            set run [file join $folder sample_$seed]
            array set ::env [list SIGNOFF_DIR $run SIGNOFF_HEADER [file join $run header.spice] \
                SIGNOFF_NETLIST $netlist SIGNOFF_VDD [dict get $corner vdd] SIGNOFF_CORNER [dict get $corner name] \
                SIGNOFF_SEED $seed]
            set command [list sh -c {cd "$1" && exec tclsh "$2" > command.log 2>&1} sh $run [file join $root bench offset.tcl]]
            set channel [open |$command r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list [namespace current]::offset_done $channel $seed]
            incr running
        }
        vwait [namespace current]::running
    }
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $saved

    set figures {}
    for {set seed $first} {$seed < $first + $samples} {incr seed} {
        set text [ngspice::read_log [file join $folder sample_$seed command.log] sense]
        if {![regexp -line {^offset_mv = (\S+)$} $text -> value] || ![string is double -strict $value]} {
            error "sense: sample $seed gave no offset: [string trim $text]"
        }
        lappend figures [expr {$value * 1e-3}]
    }
    return $figures
}

proc sense::offset_done {channel seed} {
    variable running
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    catch {close $channel}
    incr running -1
}

proc sense::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "sense: [llength $values] offsets, at least 2 needed"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    dict create count $count mean $mean sigma [expr {sqrt($squares / ($count - 1))}] \
        least [tcl::mathfunc::min {*}$values] greatest [tcl::mathfunc::max {*}$values]
}

# The first candidate whose every sample lies within the limits, in mV,
# narrowed by the margin. EVALUATE takes a dict of sizes and returns the
# offsets in volts.
proc sense::size {evaluate table limits margin log} {
    variable candidates
    variable candidate_keys
    set low [expr {[dict get $limits min] * 1e-3 * (1 - $margin)}]
    set high [expr {[dict get $limits max] * 1e-3 * (1 - $margin)}]
    foreach candidate $candidates {
        set sizes $table
        foreach key $candidate_keys value $candidate {
            dict set sizes $key $value
        }
        set offsets [{*}$evaluate $sizes]
        set figures [statistics $offsets]
        set met [expr {[dict get $figures least] >= $low && [dict get $figures greatest] <= $high}]
        puts $log [format "offset at %s: mean %.2f, sigma %.2f, least %.2f, greatest %.2f mV over %d samples, %s %s" \
            [join [lmap key $candidate_keys value $candidate {format "%s %s" $key $value}] {, }] \
            [expr {1000 * [dict get $figures mean]}] [expr {1000 * [dict get $figures sigma]}] \
            [expr {1000 * [dict get $figures least]}] [expr {1000 * [dict get $figures greatest]}] \
            [dict get $figures count] [expr {$met ? "within" : "outside"} ] [format "%.1f to %.1f mV" [expr {1000 * $low}] [expr {1000 * $high}]]]
        if {$met} {
            return [dict create sizes $sizes figures $figures]
        }
    }
    error "sense: no candidate size keeps every sample within [format %.1f [expr {1000 * $low}]] to [format %.1f [expr {1000 * $high}]] mV"
}

proc sense::offset_trial {folder corner temp samples first jobs log sizes} {
    variable candidate_keys
    set name [join [lmap key $candidate_keys {dict get $sizes $key}] _]
    set trial [file join $folder $name]
    set netlist [export [file join $trial schematic] $sizes]
    offsets $trial $netlist $corner $temp $samples $first $jobs $log
}

# main

proc sense::main {arguments} {
    variable offset_row
    variable split_corner
    variable sense_keys
    set settings [parse_arguments $arguments]
    set began [clock milliseconds]
    set log stdout
    puts $log "[join [concat sense $arguments]] at [clock format [expr {$began / 1000}] -gmt 1 -format {%a %b %d %H:%M:%S UTC %Y}]"

    set table [table_read [path $settings table] sense]
    set limits [row_limits [path $settings limits] $offset_row]
    set all [predischarge::read_corners [path $settings limits]]
    set corners [predischarge::select_corners $all [dict get $settings corners]]
    set values {}

    if {[dict get $settings offset]} {
        foreach key $sense_keys {
            if {![dict exists $table $key]} {
                error "sense: [dict get $settings table] has no $key"
            }
        }
        set corner [predischarge::corner $all $split_corner]
        set folder [file join [path $settings work] offset]
        file mkdir $folder
        set result [size [list [namespace current]::offset_trial $folder $corner [dict get $corner temp] \
            [dict get $settings samples] [dict get $settings first_seed] [dict get $settings jobs] $log] \
            $table $limits [dict get $settings margin] $log]
        set sizes [dict get $result sizes]
        foreach key $sense_keys {
            dict set values $key [dict get $sizes $key]
        }
        set table [dict merge $table $values]
        puts $log "sizes: [join [lmap key $sense_keys {format "%s %s" $key [dict get $sizes $key]}] {, }]"
    }

    if {[dict get $settings split]} {
        set target [expr {2 * max(abs([dict get $limits min]), abs([dict get $limits max])) * 1e-3}]
        set figures [split_run $settings $table $corners $target $log]
        set delay [stated_delay $figures]
        set names [lmap corner $corners {dict get $corner name}]
        if {$split_corner in $names} {
            set delay [confirm $settings $table [predischarge::corner $all $split_corner] $delay $target $log]
        }
        puts $log [format "sense enable delay %.2f ns after the wordline's 50%% point" [expr {$delay * 1e9}]]
        if {$split_corner in $names} {
            dict set values sae_delay_ns [format %.2f [expr {$delay * 1e9}]]
        }
    }

    puts $log [format "%.0f s" [expr {([clock milliseconds] - $began) / 1000.0}]]
    if {[dict get $settings samples] != 50 || [dict get $settings first_seed] != 1} {
        foreach key $sense_keys {
            dict unset values $key
        }
    }
    if {![dict size $values] || ![dict get $settings write]} {
        puts $log "no table written: [expr {[dict size $values] ? {-write 0} : {no part ran at full count and corner}}]"
        return 0
    }
    table_write [path $settings table] $values
    puts $log "wrote [join [dict keys $values]] to [dict get $settings table]"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sense::main $argv} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
