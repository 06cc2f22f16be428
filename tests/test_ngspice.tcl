source [file join $project_root sizing ngspice.tcl]

proc spice_case {name} {
    global test_root
    file join $test_root cases $name
}

proc spice_fails_with {pattern body} {
    expr {[catch {uplevel 1 $body} message] && [string match -nocase *$pattern* $message]}
}

close [file tempfile spice_probe]
set spice_work [file join [file dirname $spice_probe] ngspice_test_[pid]]
file delete $spice_probe
file delete -force $spice_work

# decks of the runs below, written where the pool asks for them
array set spice_decks {}

proc spice_place {name slot} {
    global spice_work spice_decks spice_slots
    if {![info exists spice_decks($name)]} {
        error "no deck for $name"
    }
    lappend spice_slots $slot
    set folder [file join $spice_work $name]
    set deck [ngspice::prepare $folder deck.spice $spice_decks($name) test]
    list $deck [file join $folder run.log]
}

proc spice_run {names {jobs 1}} {
    global spice_slots
    set spice_slots {}
    ngspice::run_pool $names $jobs spice_place test
}

proc spice_log {results name} {
    ngspice::read_log [dict get $results $name log] test
}

# 1.8 V across two 1 kohm resistors, so the middle sits at 0.9 V and
# follows half the input in the sweep
set spice_decks(divider) [ngspice::deck "divider of two equal resistors" {} {
    "vin in 0 1.8"
    "rtop in out 1k"
    "rbottom out 0 1k"
    .control
    "set wr_singlescale"
    "set wr_vecnames"
    op
    "print v(out)"
    "echo divider_row $&v(out) $&v(in)"
    "wrdata point.txt v(out)"
    "dc vin 0 1.8 0.1"
    "wrdata sweep.txt v(out)"
    .endc
} test]

# ngspice ends this run with exit status 0, and only its log tells
set spice_decks(missing_vector) [ngspice::deck "a vector that the circuit lacks" {} {
    "vin in 0 1.8"
    "rload in 0 1k"
    .control
    "set wr_singlescale"
    "set wr_vecnames"
    op
    "wrdata point.txt v(nowhere)"
    .endc
} test]

set spice_decks(unknown_subcircuit) [ngspice::deck "an instance of no subcircuit" {} {
    "vin in 0 1.8"
    "xload in 0 nothing"
    .control
    op
    .endc
} test]

set spice_lines {}
for {set line 0} {$line < 40} {incr line} {
    lappend spice_lines "echo counted_row $line"
}
set spice_decks(counted) [ngspice::deck "forty lines of output" {} [list "vin in 0 1.8" "rload in 0 1k" \
    .control op {*}$spice_lines .endc] test]

# decks

check "ngspice deck: title first, then models and body, then .end" {
    set lines [split [ngspice::deck "title" {".lib models tt" ".temp 27"} {"r1 a 0 1k"} test] \n]
    expr {$lines eq {{* title} {.lib models tt} {.temp 27} {r1 a 0 1k} .end {}}}
}

check "ngspice deck: a title of two lines or none fails" {
    expr {[spice_fails_with "one line" {ngspice::deck "first\nsecond" {} {} test}]
        && [spice_fails_with "one line" {ngspice::deck "" {} {} test}]}
}

check "ngspice prepare: the folder holds the deck and the kit's start-up file with one thread" {
    set deck [ngspice::prepare [file join $spice_work prepared] deck.spice "* deck\n.end\n" test]
    set handle [open [file join $spice_work prepared .spiceinit]]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set handle [open $deck]
    set text [read $handle]
    close $handle
    expr {[lindex $lines end] eq "set num_threads=1" && [llength $lines] > 1 && $text eq "* deck\n.end\n"}
}

check "ngspice prepare: a missing start-up file fails" {
    set saved $ngspice::spinit
    set ngspice::spinit [spice_case ngspice_no_such_spinit]
    set failed [spice_fails_with "no ngspice start-up file" {
        ngspice::prepare [file join $spice_work unprepared] deck.spice "* deck\n.end\n" test
    }]
    set ngspice::spinit $saved
    set failed
}

# a good run against the hand calculation

set spice_good [spice_run divider]

check "ngspice run: the divider runs clean" {
    set result [dict get $spice_good divider]
    set text [spice_log $spice_good divider]
    expr {[dict get $result status] eq "" && [dict get $result seconds] >= 0
        && [ngspice::error_lines $text] eq ""
        && [regexp {Note: Simulation executed from \.control section} $text]}
}

check "ngspice run: print and echo give 0.9 V, half the input" {
    set text [spice_log $spice_good divider]
    set printed [ngspice::rows $text v(out) 1 test]
    set echoed [ngspice::rows $text divider_row 2 test]
    expr {[llength $printed] == 1 && abs([lindex $printed 0 0] - 0.9) < 1e-9
        && [llength $echoed] == 1 && abs([lindex $echoed 0 0] - 0.9) < 1e-9 && abs([lindex $echoed 0 1] - 1.8) < 1e-9}
}

check "ngspice run: the wrdata point and sweep give half the input" {
    set folder [file dirname [dict get $spice_good divider deck]]
    set point [ngspice::read_point [file join $folder point.txt] 1 test]
    set rows [ngspice::read_sweep [file join $folder sweep.txt] 1 test]
    set ok [expr {abs([lindex $point 0] - 0.9) < 1e-9 && [llength $rows] == 19}]
    foreach row $rows {
        lassign $row input output
        set ok [expr {$ok && abs($output - $input / 2) < 1e-9}]
    }
    set ok
}

# runs that fail

check "ngspice run: a missing ngspice fails" {
    set saved $env(PATH)
    set empty [file join $spice_work empty]
    file mkdir $empty
    set env(PATH) $empty
    array unset ::auto_execs ngspice
    set failed [spice_fails_with "ngspice is not on the path" {spice_run divider}]
    set env(PATH) $saved
    array unset ::auto_execs ngspice
    set failed
}

set spice_bad [spice_run {missing_vector unknown_subcircuit} 2]

check "ngspice run: an error line in the log of a run that exits 0 is found" {
    set lines [ngspice::error_lines [spice_log $spice_bad missing_vector]]
    expr {[dict get $spice_bad missing_vector status] eq ""
        && [llength [lsearch -all -index 1 -glob $lines "*no such vector nowhere*"]] == 1}
}

check "ngspice run: an unknown subcircuit ends the run with an error and an error line" {
    set lines [ngspice::error_lines [spice_log $spice_bad unknown_subcircuit]]
    expr {[dict get $spice_bad unknown_subcircuit status] ne ""
        && [llength [lsearch -all -index 1 -glob $lines "*unknown subckt*"]] >= 1}
}

check "ngspice run: a wrdata file that the run did not write fails" {
    set folder [file dirname [dict get $spice_bad missing_vector deck]]
    expr {[spice_fails_with "no result file" {ngspice::read_point [file join $folder point.txt] 1 test}]
        && [spice_fails_with "no result file" {ngspice::read_sweep [file join $folder point.txt] 1 test}]}
}

check "ngspice run: a missing log fails" {
    spice_fails_with "no ngspice output" {ngspice::read_log [spice_case ngspice_no_such.out] test}
}

# The output of the counted deck has a fixed number of lines, so the run
# passes with a limit of that count and stops with one less.
proc spice_limited {limit} {
    set saved $ngspice::line_limit
    set ngspice::line_limit $limit
    try {
        set result [dict get [spice_run counted] counted]
    } finally {
        set ngspice::line_limit $saved
    }
    return $result
}

set spice_counted [spice_run counted]
set spice_count [regexp -all \n [spice_log $spice_counted counted]]

check "ngspice run: output just past the line limit stops the run, at the limit it passes" {
    set at [spice_limited $spice_count]
    set past [spice_limited [expr {$spice_count - 1}]]
    expr {$spice_count > 40 && [dict get $at status] eq ""
        && [dict get $past status] eq "stopped after [expr {$spice_count - 1}] lines of output"}
}

# pool

check "ngspice pool: three runs on two slots, each with its result" {
    set results [spice_run {divider counted missing_vector} 2]
    expr {[lsort [dict keys $results]] eq {counted divider missing_vector}
        && [lsort -unique $spice_slots] eq {0 1} && [llength $spice_slots] == 3}
}

check "ngspice pool: no slots or a deck given twice fails" {
    expr {[spice_fails_with "parallel runs" {spice_run divider 0}]
        && [spice_fails_with "deck divider given twice" {spice_run {divider divider}}]}
}

# Placing a run empties its folder, so a log there is that of this run.
check "ngspice pool: a failure to place a run is raised after the runs started have ended" {
    set failed [spice_fails_with "no deck for" {spice_run {divider no_such_deck} 2}]
    expr {$failed && [file isfile [file join $spice_work divider run.log]]}
}

# value lines

check "ngspice rows: a garbled value fails" {
    set text [ngspice::read_log [spice_case ngspice_garbled_value.out] test]
    spice_fails_with "'9.0000x0e-01' is not a finite number" {ngspice::rows $text v(out) 1 test}
}

check "ngspice rows: a row short of its values or with nan fails" {
    set text [ngspice::read_log [spice_case ngspice_garbled_value.out] test]
    expr {[spice_fails_with "holds 1 values, 2 expected" {ngspice::rows $text divider_row 2 test}]
        && [spice_fails_with "'nan' is not a finite number" {ngspice::rows $text v(in) 1 test}]}
}

check "ngspice error lines: a pattern of the caller replaces that of the sign-off" {
    set text "Warning: singular matrix\nan error in row 3\n"
    expr {[ngspice::error_lines $text] eq {{1 {Warning: singular matrix}}}
        && [ngspice::error_lines $text {(^|\W)error\M}] eq {{2 {an error in row 3}}}}
}

file delete -force $spice_work
