source [file join [file dirname [info script]] snm.tcl]

namespace eval retention {
    # grid of the figure, in volts
    variable grid 0.01

    # steps of each half of a butterfly, so that the sweep step follows the level
    variable steps 50
    variable fine_steps 200

    # first levels tried below the top, in volts
    variable guesses {0.40 0.30}

    # levels that a search may evaluate below the top before it is undecided
    variable most_evaluations 20

    # ngspice output that voids a run
    variable error_pattern {(?i)^\s*(error|fatal)\b|error:|no such command|is not a valid|unable to open|cannot open|can't open|unknown subckt|unknown model|undefined parameter|aborted|timestep too small|iteration limit|no convergence|interrupted|too few|too many}

    variable mark 0

    variable ngspice {ngspice -p}

    # channel of the line printed for each level
    variable notes stdout

    variable bench [file join [file dirname [file normalize [info script]]] retention.spice]
}

proc retention::level {index} {
    variable grid
    expr {$index * $grid}
}

proc retention::index {volts} {
    variable grid
    expr {int(floor($volts / $grid + 1e-6))}
}

# smaller lobe of a lobe dict, checked
proc retention::margin {lobes} {
    if {[catch {dict get $lobes high} high] || [catch {dict get $lobes low} low]
        || ![string is double -strict $high] || ![string is double -strict $low]
        || $high < 0 || $low < 0} {
        error "retention: '$lobes' is not a pair of lobes"
    }
    expr {min($high, $low)}
}

# search

# lowest grid level at which the hold SNM is positive
#
# EVALUATE is a command prefix that takes a grid index and returns the lobes
# of the butterfly at that level as a dict of high and low. The search takes
# a cell that holds at one level to hold at every level above it. Level 0
# holds nothing, so a cell that still holds one step above it is undecided.
# Returns the index and a dict of the lobes of every level evaluated.
proc retention::search {evaluate top {guesses {}}} {
    variable most_evaluations

    if {![string is integer -strict $top] || $top < 2} {
        error "retention: the top of the search, '$top', is not a grid index of at least 2"
    }
    set lobes [{*}$evaluate $top]
    set records [dict create $top $lobes]
    if {[margin $lobes] <= 0} {
        error "retention: the cell holds no state at the top of the search, [format %.2f [level $top]] V"
    }

    set low 0
    set high $top
    set misses 0
    set count 0
    while {$high - $low > 1} {
        if {[incr count] > $most_evaluations} {
            error "retention: undecided between [format %.2f [level $low]] and [format %.2f [level $high]] V after $most_evaluations levels"
        }
        lassign [next_index $records $low $high $guesses $misses] index expected
        if {$index <= $low || $index >= $high} {
            error "retention: level index $index lies outside the bracket $low to $high"
        }
        set lobes [{*}$evaluate $index]
        dict set records $index $lobes
        set holds [expr {[margin $lobes] > 0}]
        if {$holds} {
            set high $index
        } else {
            set low $index
        }
        if {$expected ne "" && $expected != $holds} {
            incr misses
        } else {
            set misses 0
        }
    }

    if {$low == 0} {
        error "retention: the cell still holds at [format %.2f [level $high]] V, the lowest level of the grid"
    }
    list $high $records
}

# next level to evaluate, strictly inside the bracket, and the outcome that it
# is expected to have, empty for a guess or a bisection
#
# Near the retention voltage the hold SNM falls almost linearly with VDD, so
# the two lowest holding levels predict the first level that holds. The SNM
# falls a little faster close to that level, so a prediction from far above
# tends to land a step or two low, and the search then walks up one level at
# a time. Three misses in a row hand over to bisection.
proc retention::next_index {records low high guesses misses} {
    foreach volts $guesses {
        set index [index $volts]
        if {$index > $low && $index < $high && ![dict exists $records $index]} {
            return [list $index ""]
        }
    }

    set holding {}
    dict for {index lobes} $records {
        if {[margin $lobes] > 0} {
            lappend holding [list $index [margin $lobes]]
        }
    }
    set holding [lsort -integer -index 0 $holding]
    if {$misses < 3 && [llength $holding] >= 2} {
        lassign [lindex $holding 0] first first_margin
        lassign [lindex $holding 1] second second_margin
        if {$second_margin > $first_margin} {
            set zero [expr {$first - $first_margin * ($second - $first) / double($second_margin - $first_margin)}]
            set predicted [expr {int(floor($zero)) + 1}]
            if {$predicted >= $high} {
                return [list [expr {$high - 1}] 0]
            }
            if {$predicted > $low} {
                return [list $predicted 1]
            }
            return [list [expr {$low + 1}] 1]
        }
    }
    list [expr {($low + $high) / 2}] ""
}

# ngspice session
#
# ngspice reads commands from a pipe. After each command the session sends an
# echo of a fresh mark and reads up to the line that is exactly that mark,
# since the prompt repeats every command, the echo included.

proc retention::error_line {line} {
    variable error_pattern
    regexp $error_pattern $line
}

proc retention::open_session {command log} {
    set channel [open |[concat $command [list 2>@1]] r+]
    fconfigure $channel -buffering line
    set session [dict create channel $channel log [open $log w]]
    if {[catch {send $session ""} message options]} {
        catch {close_session $session}
        return -options $options $message
    }
    return $session
}

# send one command, returning its output
proc retention::send {session command} {
    variable mark
    set channel [dict get $session channel]
    set log [dict get $session log]
    set token retention_mark_[incr mark]
    # an ngspice that has already died shows first as a broken pipe
    if {[catch {
        if {$command ne ""} {
            puts $channel $command
        }
        puts $channel "echo $token"
    }]} {
        error "retention: ngspice ended before answering '$command'"
    }

    set lines {}
    set errors {}
    while {1} {
        if {[gets $channel line] < 0} {
            error "retention: ngspice ended before answering '$command'"
        }
        puts $log $line
        if {[string trim $line] eq $token} {
            break
        }
        if {[error_line $line]} {
            lappend errors [string trim $line]
        }
        lappend lines $line
    }
    if {[llength $errors]} {
        error "retention: ngspice answered '$command' with: [join $errors {; }]"
    }
    join $lines \n
}

proc retention::close_session {session} {
    set channel [dict get $session channel]
    set log [dict get $session log]
    catch {puts $channel quit}
    catch {
        while {[gets $channel line] >= 0} {
            puts $log $line
        }
    }
    set failed [catch {close $channel} message]
    close $log
    if {$failed} {
        error "retention: ngspice closed with: $message"
    }
}

# butterfly

# both halves of a butterfly of STEPS steps from one wrdata file, checked to
# span the level
#
# Well below the retention voltage both curves can stay near VDD over the
# whole sweep and meet only in the corner of the box. They then share less
# than two sweep steps of the diagonal, so no lobe is wider than one step,
# and the butterfly counts as holding nothing.
proc retention::lobes {path level steps} {
    set step [expr {double($level) / $steps}]
    set curves {}
    foreach vector {0 1} {
        set curve [snm::read_curve $path $vector]
        set first [lindex $curve 0 0]
        set last [lindex $curve end 0]
        if {[llength $curve] != $steps + 1 || abs($first) > 1e-9 || abs($last - $level) > 0.5 * $step} {
            error "retention: $path vector $vector runs from $first to $last V in [llength $curve] points, not from 0 to $level V in [expr {$steps + 1}]"
        }
        lappend curves $curve
    }

    lassign $curves forced_q forced_qb
    set diagonal_q {}
    foreach point $forced_q {
        lappend diagonal_q [expr {[lindex $point 0] - [lindex $point 1]}]
    }
    set diagonal_qb {}
    foreach point $forced_qb {
        lappend diagonal_qb [expr {[lindex $point 1] - [lindex $point 0]}]
    }
    set shared [expr {min([tcl::mathfunc::max {*}$diagonal_q], [tcl::mathfunc::max {*}$diagonal_qb])
                      - max([tcl::mathfunc::min {*}$diagonal_q], [tcl::mathfunc::min {*}$diagonal_qb])}]
    if {$shared < 2 * $step} {
        return [dict create high 0.0 low 0.0]
    }
    snm::square_lobes $forced_q $forced_qb
}

# hold butterfly at one level in STEPS steps, written to PATH
proc retention::butterfly {session path level steps} {
    set step [format %.9g [expr {$level / $steps}]]
    file delete $path

    # The resistor of the recorded node opens to 1e18 ohm, since at 1e12 ohm
    # it would draw more current than the cell near its retention voltage.
    foreach command [list \
        "alter vdd dc = $level" \
        "alter rqb = 1e18" \
        "alter rq = 1e-3" \
        "dc vsweep 0 $level $step" \
        "set forced_q = \$curplot" \
        "alter rq = 1e18" \
        "alter rqb = 1e-3" \
        "dc vsweep 0 $level $step" \
        "wrdata $path {\$forced_q}.v(qb) v(q)" \
        "alter rqb = 1e18" \
        "destroy all"] {
        send $session $command
    }
    lobes $path $level $steps
}

# lobes of cell 00 at one grid level, through an open session
#
# Where the curves nearly touch, the straight segments of a coarse sweep can
# close a lobe of a fraction of a millivolt that a finer sweep does not show,
# as at fs 100 C one level below the retention voltage. A lobe smaller than
# the coarse step is therefore taken again with the fine step, and the fine
# figure stands.
proc retention::hold {session folder index} {
    variable steps
    variable fine_steps
    variable notes

    set level [format %.3f [level $index]]
    set name [format retention_%dmv [expr {round(1000 * $level)}]]
    set lobes [butterfly $session [file join $folder $name.dat] $level $steps]
    set sweep "$steps steps"
    set margin [margin $lobes]
    if {$margin > 0 && $margin < $level / $steps} {
        set lobes [butterfly $session [file join $folder ${name}_fine.dat] $level $fine_steps]
        set sweep "[format %.2f [expr {1000 * $margin}]] mV in $steps steps, then $fine_steps steps"
    }
    puts $notes [format "level %.2f V: hold SNM %.2f mV, lobes %.2f and %.2f mV (%s)" $level \
        [expr {1000 * [margin $lobes]}] [expr {1000 * [dict get $lobes high]}] [expr {1000 * [dict get $lobes low]}] $sweep]
    return $lobes
}

# deck

# circuit lines of the exported bench, between its title line and .end
proc retention::circuit {bench} {
    if {![file isfile $bench]} {
        error "retention: no bench deck $bench"
    }
    set handle [open $bench]
    set lines [split [read $handle] \n]
    close $handle

    set body {}
    set ended 0
    foreach line [lrange $lines 1 end] {
        set card [string tolower [string trim $line]]
        if {$card eq ".end"} {
            set ended 1
            break
        }
        if {[string match .control* $card]} {
            error "retention: $bench holds a .control block, but bench/retention.tcl drives ngspice itself"
        }
        lappend body $line
    }
    if {!$ended} {
        error "retention: $bench has no .end"
    }
    join $body \n
}

proc retention::write_deck {path header netlist bench title} {
    foreach file [list $header $netlist] {
        if {![file isfile $file]} {
            error "retention: no file $file"
        }
    }
    set handle [open $path w]
    puts $handle "* $title"
    puts $handle ".include \"$header\""
    puts $handle ".include \"$netlist\""
    puts $handle [circuit $bench]
    puts $handle .end
    close $handle
}

proc retention::main {} {
    global env
    variable guesses
    variable bench
    variable ngspice

    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "retention: $name is not set"
        }
    }
    set folder $env(SIGNOFF_DIR)
    if {![file isdirectory $folder]} {
        error "retention: SIGNOFF_DIR does not name a run folder"
    }
    if {![string is double -strict $env(SIGNOFF_VDD)]} {
        error "retention: SIGNOFF_VDD is '$env(SIGNOFF_VDD)'"
    }

    set deck [file join $folder retention.sp]
    write_deck $deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $bench "retention of bitcell_tile at $env(SIGNOFF_CORNER)"

    set session [open_session [concat $ngspice [list $deck]] [file join $folder retention_ngspice.log]]
    set failed [catch {
        search [list retention::hold $session $folder] [index $env(SIGNOFF_VDD)] $guesses
    } result options]
    set closing [catch {close_session $session} message]
    if {$failed} {
        return -options $options $result
    }
    if {$closing} {
        error $message
    }
    report {*}$result
}

# figures of a finished search: the level, the SNM there and the lobe that
# is left one step below, where the smaller lobe is zero
proc retention::report {index records} {
    set below [expr {$index - 1}]
    if {![dict exists $records $index] || ![dict exists $records $below]} {
        error "retention: the search did not evaluate [format %.2f [level $index]] V and the level below it"
    }
    set lobes [dict get $records $index]
    set lobes_below [dict get $records $below]
    set lines {}
    lappend lines [format "drv_v = %.2f" [level $index]]
    lappend lines [format "snm_mv = %.2f" [expr {1000 * [margin $lobes]}]]
    lappend lines [format "lobe_below_mv = %.2f" [expr {1000 * max([dict get $lobes_below high], [dict get $lobes_below low])}]]
    join $lines \n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {puts [retention::main]} message]} {
        puts stderr $message
        exit 1
    }
}
