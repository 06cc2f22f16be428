source [file join $project_root bench recovery_post.tcl]
source [file join $project_root bench write_time_post.tcl]

set slice_root [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] slice_benches_[pid]]
set slice_sizes [file join $test_root cases recovery_sizes.tcl]

proc slice_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# wrdata text of TRACES, each a piecewise-linear list in ns and V, sampled
# every STEP ns up to END ns, with the time beside every vector
proc slice_record {names traces end {step 0.01}} {
    set text ""
    set count [expr {int(round($end / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * $step}]
        set line {}
        foreach name $names {
            lappend line [format %.10e [expr {1e-9 * $time}]] [format %.10e [trace_level [dict get $traces $name] $time]]
        }
        append text " [join $line {  }] \n"
    }
    return $text
}

# recovery records
#
# Every line starts at ground and VDDC at VDD. RST falls at 0.5 ns and rises
# at 2.6 ns, WL0 rises at 0.6 ns and falls at 2.6 ns, both over 50 ps, so
# that the stated reset time of tt, 0.39 ns, falls at 2.99 ns. CHANGES
# replaces the traces of some vectors.
proc recovery_traces {{changes {}} {supply 1.8}} {
    set traces [dict create]
    foreach name {bl0 blb0 bl1 blb1 dl dlb} {
        dict set traces $name {0 0 3.2 0}
    }
    foreach name {vddc0 vddc1 vdd} {
        dict set traces $name [list 0 $supply 3.2 $supply]
    }
    dict set traces rst [list 0 $supply 0.475 $supply 0.525 0 2.575 0 2.625 $supply 3.2 $supply]
    dict set traces wl0 [list 0 0 0.575 0 0.625 $supply 2.575 $supply 2.625 0 3.2 0]
    dict merge $traces $changes
}

proc recovery_case {name changes {end 3.2}} {
    case_file $::slice_root $name.dat [slice_record $recovery::vectors [recovery_traces $changes] $end]
}

proc recovery_figures {name changes {corner tt} {table ""}} {
    global slice_sizes
    if {$table eq ""} {
        set table $slice_sizes
    }
    recovery::figures [recovery_case $name $changes] $table $corner
}

proc slice_near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# a residual either side of 10 mV at the stated time, each read as it is
foreach {name level} {just_past 0.01005 just_within 0.00995} {
    check recovery_vddc_$name {
        set figures [recovery_figures vddc_$name [list vddc0 [list 0 1.8 2.6 1.4 2.99 [expr {1.8 - $level}] 3.2 1.8]]]
        expr {[slice_near [dict get $figures residual_mv] [expr {1e3 * $level}] 1e-6]
              && [dict get $figures net] eq "vdd-vddc0"}
    }
}

check recovery_bitline_just_past {
    set figures [recovery_figures bitline_just_past {blb1 {0 0 2.6 1.0 2.99 0.01002 3.2 0}}]
    expr {[slice_near [dict get $figures residual_mv] 10.02 1e-6] && [dict get $figures net] eq "blb1"}
}

# The residual is read at the stated time, not as the greatest of the phase:
# BL0 passes 10 mV only at 2.99 ns, and DL falls within 10 mV just before it.
check recovery_read_at_stated_time {
    set figures [recovery_figures rebound {bl0 {0 0 2.9 0.002 2.99 0.012 3.2 0.012}
        dl {0 0 2.6 1.8 2.98 0.009 2.99 0.008 3.2 0}}]
    expr {[slice_near [dict get $figures residual_mv] 12.0 1e-6] && [dict get $figures net] eq "bl0"}
}

check recovery_earlier_excess_ignored {
    set figures [recovery_figures settled {bl0 {0 0 2.6 1.8 2.98 0.011 2.99 0.006 3.2 0}}]
    expr {[slice_near [dict get $figures residual_mv] 6.0 1e-6] && [dict get $figures net] eq "bl0"}
}

# a bitline and VDDC0 in both orders, and a pair apart while both lie near
# ground
foreach {name bl1 vddc0 net value} {bitline_first 0.012 0.008 bl1 12.0 vddc_first 0.008 0.012 vdd-vddc0 12.0} {
    check recovery_worst_$name {
        set figures [recovery_figures worst_$name [list bl1 [list 0 $bl1 3.2 $bl1] \
            vddc0 [list 0 [expr {1.8 - $vddc0}] 3.2 [expr {1.8 - $vddc0}]]]]
        expr {[slice_near [dict get $figures residual_mv] $value 1e-6] && [dict get $figures net] eq $net}
    }
}

check recovery_pair_apart {
    set figures [recovery_figures pair_apart {dl {0 0.007 3.2 0.007} dlb {0 -0.006 3.2 -0.006}}]
    expr {[slice_near [dict get $figures residual_mv] 13.0 1e-6] && [dict get $figures net] eq "dl-dlb"}
}

check recovery_reset_time_of_corner {
    set figures [recovery_figures corner_ss {vddc1 {0 1.8 2.6 1.4 3.03 1.789 3.2 1.8}} ss]
    expr {[slice_near [dict get $figures residual_mv] 11.0 1e-6] && [slice_near [dict get $figures reset_start_ns] 2.6 1e-6]}
}

# tables, corners and records that must fail
check recovery_missing_corner_key_fails {
    fails {recovery_figures no_ss {} ss [file join $test_root cases recovery_sizes_no_ss.tcl]}
}

check recovery_garbled_reset_time_fails {
    fails {recovery_figures garbled_ss {} ss [file join $test_root cases recovery_sizes_garbled.tcl]}
}

check recovery_unknown_corner_fails {
    fails {recovery_figures unknown {} slow_hot}
}

check recovery_missing_table_fails {
    fails {recovery_figures no_table {} tt [file join $test_root cases no_such_table.tcl]}
}

check recovery_missing_record_fails {
    fails {recovery::figures [file join $slice_root no_such.dat] $slice_sizes tt}
}

check recovery_empty_record_fails {
    fails {recovery::figures [file join $test_root cases recovery_empty.dat] $slice_sizes tt}
}

check recovery_garbled_record_fails {
    fails {recovery::figures [file join $test_root cases recovery_garbled.dat] $slice_sizes tt}
}

check recovery_short_line_fails {
    set text [slice_record $recovery::vectors [recovery_traces] 3.2]
    set lines [split [string trimright $text \n] \n]
    lset lines 100 [lrange [lindex $lines 100] 0 end-2]
    set path [case_file $::slice_root short_line.dat "[join $lines \n]\n"]
    fails {recovery::figures $path $slice_sizes tt}
}

check recovery_record_ends_before_stated_time_fails {
    fails {recovery::figures [recovery_case ends_early {} 2.98] $slice_sizes tt}
}

check recovery_reset_edges_apart_fails {
    fails {recovery_figures late_wordline {wl0 {0 0 0.575 0 0.625 1.8 2.6 1.8 2.65 0 3.2 0}}}
}

check recovery_no_reset_phase_fails {
    fails {recovery_figures no_reset {rst {0 1.8 0.475 1.8 0.525 0 3.2 0}}}
}

# the whole script, as signoff runs it
proc recovery_script {folder corner} {
    global project_root env
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
    if {$folder ne ""} {
        set env(SIGNOFF_DIR) $folder
    }
    if {$corner ne ""} {
        set env(SIGNOFF_CORNER) $corner
    }
    set code [catch {exec tclsh [file join $project_root bench recovery_post.tcl] 2>@1} output]
    array unset env SIGNOFF_*
    array set env $saved
    list $code $output
}

check recovery_script_prints_figure {
    set folder [file join $slice_root script_run]
    file mkdir $folder
    file copy -force [recovery_case script {} 4.0] [file join $folder recovery.dat]
    lassign [recovery_script $folder tt] code output
    expr {!$code && [regexp -line {^residual_mv = 0\.000$} $output] && [regexp -line {^reset_ns = \d} $output]}
}

check recovery_script_without_record_fails {
    set folder [file join $slice_root script_empty]
    file mkdir $folder
    lassign [recovery_script $folder tt] code output
    expr {$code && ![regexp {residual_mv =} $output]}
}

check recovery_script_without_corner_fails {
    lassign [recovery_script [file join $slice_root script_run] ""] code output
    expr {$code && ![regexp {residual_mv =} $output]}
}

check recovery_script_without_folder_fails {
    lassign [recovery_script "" tt] code output
    expr {$code && ![regexp {residual_mv =} $output]}
}

# recovery_tt.dat is the record of the recovery deck at tt 27 C from run R1
# of the notes Timing of a cycle, under a reset time of 0.39 ns.
# recovery_tt_meas.out is the output of the same deck run again by ngspice
# alone in a copy of the run folder, with meas lines that find each vector at
# 2.99 ns. The rerun gives the same curves within a few microvolts, and
# ngspice's own reading at that time is the second method of the post
# script's.
proc recovery_meas {path} {
    set found {}
    foreach line [split [slice_file $path] \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)} $line -> name value] && [string match at_* $name]} {
            dict set found [string range $name 3 end] $value
        }
    }
    return $found
}

check recovery_fixture_against_ngspice {
    set figures [recovery::figures [file join $test_root fixtures recovery_tt.dat] $slice_sizes tt]
    set meas [recovery_meas [file join $test_root fixtures recovery_tt_meas.out]]
    if {[dict size $meas] != 9} {
        error "the fixture holds [dict size $meas] readings, 9 expected"
    }
    set residuals [dict get $figures residuals]
    set ok [slice_near [dict get $figures reset_start_ns] 2.6 1e-3]
    foreach name {bl0 blb0 bl1 blb1 dl dlb} {
        set ok [expr {$ok && [slice_near [dict get $residuals $name] [expr {abs([dict get $meas $name])}] 2e-5]}]
    }
    foreach {line pair} {bl0 blb0 bl1 blb1 dl dlb} {
        set apart [expr {abs([dict get $meas $line] - [dict get $meas $pair])}]
        set ok [expr {$ok && [slice_near [dict get $residuals $line-$pair] $apart 2e-5]}]
    }
    foreach name {vddc0 vddc1} {
        set below [expr {[dict get $meas vdd] - [dict get $meas $name]}]
        set ok [expr {$ok && [slice_near [dict get $residuals vdd-$name] $below 2e-5]}]
    }
    expr {$ok && [slice_near [dict get $figures residual_mv] 7.969 0.001] && [dict get $figures net] eq "vdd-vddc0"}
}

# write_time records
#
# WL0 rises through half of VDD at 0.6 ns. Q rises from ground to 1.2 V and
# QB falls from VDD to 0.1 V, both linearly over 0.6 ns, so that they cross
# FLIP ns after the wordline.
proc write_traces {flip {supply 1.8}} {
    set start [expr {0.6 + $flip - 0.6 * $supply / (1.2 + $supply - 0.1)}]
    set end [expr {$start + 0.6}]
    dict create \
        q [list 0 0 $start 0 $end 1.2 4 1.2] \
        qb [list 0 $supply $start $supply $end 0.1 4 0.1] \
        wl0 [list 0 0 0.575 0 0.625 $supply 4 $supply] \
        vdd [list 0 $supply 4 $supply]
}

proc write_case {name traces end} {
    case_file $::slice_root $name.dat [slice_record $write_time::vectors $traces $end 0.005]
}

proc write_flip {name traces end} {
    write_time::flip [transient::read_record [write_case $name $traces $end] $write_time::vectors]
}

# either side of the 2.0 ns window, each read as it is
foreach {name flip} {just_within 1.995 just_past 2.005} {
    check write_time_$name {
        lassign [write_flip write_$name [write_traces $flip] 3.0] span wordline
        expr {[slice_near [expr {1e9 * $span}] $flip 1e-6] && [slice_near [expr {1e9 * $wordline}] 0.6 1e-6]}
    }
}

check write_time_never_crosses_fails {
    set traces [dict create q {0 0 3 0.6} qb {0 1.8 3 1.0}]
    fails {write_flip never [dict merge [write_traces 1.5] $traces] 2.6}
}

check write_time_crosses_before_wordline_fails {
    fails {write_flip early [dict merge [write_traces 1.5] {q {0 0 0.2 0 0.5 1.2 3 1.2} qb {0 1.8 0.2 1.8 0.5 0.1 3 0.1}}] 2.6}
}

check write_time_crosses_back_fails {
    fails {write_flip back [dict merge [write_traces 1.5] {q {0 0 1.2 0 1.6 1.2 1.8 0 3 0} qb {0 1.8 1.2 1.8 1.6 0.1 1.8 1.8 3 1.8}}] 2.6}
}

check write_time_starts_written_fails {
    fails {write_flip written [dict merge [write_traces 1.5] {q {0 1.2 3 1.2} qb {0 0.1 3 0.1}}] 2.6}
}

check write_time_stops_before_qb_low_fails {
    fails {write_flip unsettled [write_traces 1.5] 2.15}
}

# a wordline that only falls, as a swapped edge would read it
check write_time_no_wordline_rise_fails {
    fails {write_flip falling [dict merge [write_traces 1.5] {wl0 {0 1.8 0.575 1.8 0.625 0 3 0}}] 2.6}
}

check write_time_missing_record_fails {
    fails {transient::read_record [file join $slice_root no_such_write.dat] $write_time::vectors}
}

check write_time_empty_record_fails {
    fails {transient::read_record [file join $test_root cases recovery_empty.dat] $write_time::vectors}
}

check write_time_garbled_record_fails {
    set lines [split [string trimright [slice_record $write_time::vectors [write_traces 1.5] 2.6 0.005] \n] \n]
    lset lines 200 [lreplace [lindex $lines 200] 3 3 1.2.3]
    set path [case_file $::slice_root garbled_write.dat "[join $lines \n]\n"]
    fails {transient::read_record $path $write_time::vectors}
}

check write_time_script_without_record_fails {
    global env
    set folder [file join $slice_root write_script_empty]
    file mkdir $folder
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) $folder
    set code [catch {exec tclsh [file join $project_root bench write_time_post.tcl] 2>@1} output]
    unset env(SIGNOFF_DIR)
    array set env $saved
    expr {$code && ![regexp {flip_ns =} $output]}
}

# write_time_fs100.dat is the record of the write_time deck at fs 100 C from
# run W1 of the notes Timing of a cycle. write_time_fs100_meas.out is the
# output of the same deck run again by ngspice alone, with meas lines for the
# rise of WL0 through half of VDD and for the crossing of Q and QB, ngspice's
# own reading of the two edges. The crossing lies well before the end of the
# record, where the deck stops on the fall of QB.
check write_time_fixture_against_ngspice {
    set record [transient::read_record [file join $test_root fixtures write_time_fs100.dat] $write_time::vectors]
    lassign [write_time::flip $record] flip wordline crossing
    set meas {}
    foreach line [split [slice_file [file join $test_root fixtures write_time_fs100_meas.out]] \n] {
        if {[regexp {^(wordline_at|crossing_at)\s+=\s+(\S+)} $line -> name value]} {
            dict set meas $name $value
        }
    }
    if {[dict size $meas] != 2} {
        error "the fixture holds [dict size $meas] readings, 2 expected"
    }
    set times [dict get $record time]
    set stop [lindex $times end]
    expr {[slice_near $wordline [dict get $meas wordline_at] 1e-13]
          && [slice_near $crossing [dict get $meas crossing_at] 2e-13]
          && [slice_near [expr {1e9 * $flip}] 1.5641 1e-4]
          && $crossing < $stop - 20e-12}
}

file delete -force $slice_root
