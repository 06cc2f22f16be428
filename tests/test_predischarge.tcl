source [file join $project_root sizing predischarge.tcl]

proc reset_case {name} {
    global test_root
    file join $test_root cases $name
}

proc reset_fixture {name} {
    global test_root
    file join $test_root fixtures $name
}

proc reset_near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

proc reset_fails_with {pattern body} {
    expr {[catch {uplevel 1 $body} message] && [string match -nocase *$pattern* $message]}
}

# reset time and net of a case at 1.8 V, reset at 2.6 ns, 10 mV, 1 ns hold
proc reset_case_time {name {group all}} {
    predischarge::reset_time [predischarge::read_trace [reset_case $name]] 1.8 2.6e-9 0.010 1e-9 $group
}

proc reset_unsettled {body} {
    expr {[catch {uplevel 1 $body} message options]
        && [lrange [dict get $options -errorcode] 0 1] eq {PREDISCHARGE UNSETTLED}}
}

# reset time

check "bit line crossing 10 mV between two samples" {
    lassign [reset_case_time predischarge_settles.txt] time net
    expr {[reset_near $time 0.36667e-9 1e-14] && $net eq "bl0"}
}

check "bit line just past 10 mV at the end fails" {
    reset_unsettled {reset_case_time predischarge_end_above.txt}
}

check "bit line at exactly 10 mV to the end counts as settled" {
    lassign [reset_case_time predischarge_end_at_limit.txt] time net
    reset_near $time 0.36667e-9 1e-14
}

check "trace that dips below 10 mV and comes back above takes the later crossing" {
    lassign [reset_case_time predischarge_dips.txt] time net
    reset_near $time 0.44545e-9 1e-14
}

check "supply settling after the bit line sets the time" {
    lassign [reset_case_time predischarge_supply_last.txt] time net
    expr {[reset_near $time 0.36667e-9 1e-14] && $net eq "vddc0"}
}

check "data line settling after the supply sets the time" {
    lassign [reset_case_time predischarge_line_last.txt] time net
    expr {[reset_near $time 0.36667e-9 1e-14] && $net eq "dl"}
}

check "groups split the two nets of a case" {
    set lines [lindex [reset_case_time predischarge_supply_last.txt lines] 0]
    set supplies [lindex [reset_case_time predischarge_supply_last.txt supplies] 0]
    expr {[reset_near $lines 0.16667e-9 1e-14] && [reset_near $supplies 0.36667e-9 1e-14]}
}

check "data lines within 10 mV of ground but 16 mV apart are not settled" {
    lassign [reset_case_time predischarge_pair.txt] time net
    expr {[reset_near $time 0.35e-9 1e-14] && $net eq "dl-dlb"}
}

check "column supply 15 mV short of VDD fails" {
    expr {[catch {reset_case_time predischarge_vddc_short.txt} message options]
        && [lindex [dict get $options -errorcode] 1] eq "UNSETTLED" && [string match *vddc1* $message]}
}

check "supply above VDD is no residual" {
    set rows [predischarge::read_trace [reset_case predischarge_supply_last.txt]]
    lassign [predischarge::residual [lindex $rows end-1] 1.8 supplies] value net
    expr {$value <= 0}
}

check "trace ending 0.53 ns after the crossing fails" {
    reset_unsettled {reset_case_time predischarge_short.txt}
}

check "no residual at the reset instant fails" {
    reset_fails_with "no write to recover from" {reset_case_time predischarge_no_residual.txt}
}

check "trace that ends before the reset instant fails" {
    reset_fails_with "does not span the reset instant" {
        predischarge::reset_time [predischarge::read_trace [reset_case predischarge_settles.txt]] 1.8 5e-9 0.010 1e-9
    }
}

check "missing trace fails" {
    fails {predischarge::read_trace [reset_case predischarge_missing.txt]}
}

check "empty trace fails" {
    fails {predischarge::read_trace [reset_case predischarge_empty.txt]}
}

check "garbled number in a trace fails" {
    fails {predischarge::read_trace [reset_case predischarge_garbled.txt]}
}

check "trace with a short row fails" {
    fails {predischarge::read_trace [reset_case predischarge_short_row.txt]}
}

check "trace whose columns are named in another order fails" {
    reset_fails_with "names the columns" {predischarge::read_trace [reset_case predischarge_header.txt]}
}

# write

check "written cell holding 1 passes" {
    predischarge::check_write [predischarge::read_trace [reset_case predischarge_settles.txt]] 1.8 2.6e-9
}

check "cell left at 0 by the write fails" {
    expr {[catch {predischarge::check_write [predischarge::read_trace [reset_case predischarge_no_write.txt]] 1.8 2.6e-9} message options]
        && [dict get $options -errorcode] eq {PREDISCHARGE WRITE}}
}

# runs

check "failed ngspice run is a problem" {
    set problems [predischarge::log_problems [reset_fixture predischarge_failed_run.out]]
    expr {[llength $problems] >= 2 && [lsearch -glob $problems *aborted*] >= 0}
}

check "missing ngspice log is a problem" {
    expr {[llength [predischarge::log_problems [reset_case predischarge_missing.out]]] == 1}
}

check "clean ngspice run has no problem" {
    expr {[predischarge::log_problems [reset_fixture predischarge_hand_tt27.out]] eq {}}
}

# stated time

check "stated time rounds up to 10 ps" {
    expr {[predischarge::stated {0.3386e-9 0.3e-9} 0.5] eq "0.51"}
}

check "stated time takes the largest temperature in either order" {
    expr {[predischarge::stated {0.3e-9 0.3386e-9} 0.5] eq "0.51"
        && [predischarge::stated {0.3386e-9 0.3e-9} 0.5] eq "0.51"}
}

check "stated time on a step stays on it" {
    expr {[predischarge::stated {0.2e-9} 0.5] eq "0.30" && [predischarge::stated {0.3e-9} 0.0] eq "0.30"}
}

check "stated time just past a step takes the next" {
    expr {[predischarge::stated {0.30001e-9} 0.0] eq "0.31"}
}

check "stated time of no run fails" {
    fails {predischarge::stated {} 0.5}
}

# grids and input files

check "width grid runs in equal ratios on the 5 nm grid" {
    set grid [predischarge::width_grid 0.42 3.11 7]
    expr {$grid eq {0.42 0.585 0.82 1.145 1.595 2.23 3.11}}
}

check "width grid upside down fails" {
    fails {predischarge::width_grid 3.11 0.42 7}
}

check "corners of the limits file" {
    set corners [predischarge::read_corners [file join $project_root signoff sram16x16.limits.toml]]
    expr {[lmap corner $corners {dict get $corner name}] eq {tt ss ff sf fs}
        && [dict get [predischarge::corner $corners ss] vdd] == 1.62}
}

check "garbled limits file fails" {
    fails {predischarge::read_corners [reset_case predischarge_limits_garbled.toml]}
}

check "corner without a supply fails" {
    reset_fails_with "has no vdd" {predischarge::read_corners [reset_case predischarge_limits_no_vdd.toml]}
}

check "unknown corner on the command line fails" {
    set corners [predischarge::read_corners [file join $project_root signoff sram16x16.limits.toml]]
    fails {predischarge::select_corners $corners {tt xx}}
}

check "three parallel runs fail" {
    fails {predischarge::parse_arguments {-jobs 3}}
}

check "capacitor values in farads, femtofarads and picofarads" {
    expr {[lindex [predischarge::capacitor "C1 a b 0.5f"] 2] == 0.5e-15
        && [lindex [predischarge::capacitor "C2 a b 0"] 2] == 0
        && [reset_near [lindex [predischarge::capacitor "C3 a b 1.2p"] 2] 1.2e-12 1e-24]
        && [predischarge::capacitor "X1 a b c d model"] eq {}}
}

check "garbled capacitor fails" {
    fails {predischarge::capacitor "C1 a b 0.5x"}
}

# assembly

# a small extraction: predischarge with an inner net, the flattened core
# with one access device per storage node, and the top with a coupling
# capacitor to an inner net of the predischarge
proc reset_extraction {} {
    set lines {".subckt predischarge BL BLB RST VSS inner"
        "X0 BL RST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15"
        "C0 BL VSS 1.0f" "C1 inner VSS 2.0f" ".ends"}
    lappend lines ".subckt column16_core_flat BL0 BLB0 BL1 BLB1 Q QB VSS"
    for {set row 0} {$row < 16} {incr row} {
        foreach column {0 1} {
            foreach {line node} [list BL$column a_${row}_${column}_q# BLB$column a_${row}_${column}_qb#] {
                if {$row == 0 && $column == 0} {
                    set node [expr {[string match BLB* $line] ? "QB" : "Q"}]
                }
                lappend lines "X${row}_${column}_$line $line WL$row $node BODY$row sky130_fd_pr__nfet_01v8 w=0.42 l=0.4"
            }
        }
    }
    lappend lines "C0 BL0 VSS 10f" ".ends"
    lappend lines ".subckt column16 BL0 BLB0 BL1 BLB1 Q QB RST VSS"
    lappend lines "Xpre_0 BL0 BLB0 RST VSS pre_0/inner predischarge"
    lappend lines "Xcore BL0 BLB0 BL1 BLB1 Q QB VSS column16_core_flat"
    lappend lines "C0 BL0 pre_0/inner 0.5f" "C1 BL0 VSS 3f" ".ends"
    join $lines \n
}

proc reset_schematics {} {
    dict create predischarge [dict create ports {BL BLB RST VSS} lines {
        "XMPRE_BL BL RST VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.82"
    }]
}

check "assembly keeps the port capacitance and drops that of inner nets" {
    set assembled [predischarge::assemble [reset_extraction] [reset_schematics]]
    set parsed [predischarge::subcircuits [dict get $assembled netlist] test]
    expr {[reset_near [dict get $assembled dropped] 2.5e-15 1e-20]
        && [dict get $parsed predischarge ports] eq {BL BLB RST VSS}
        && [lsearch -glob [dict get $parsed predischarge lines] XMPRE_BL*] >= 0
        && [lsearch -glob [dict get $parsed predischarge lines] X0*] < 0
        && [lsearch -exact [dict get $parsed column16 lines] "Xpre_0 BL0 BLB0 RST VSS predischarge"] >= 0}
}

check "bit-line capacitance from the top, the core and the periphery ports" {
    set assembled [predischarge::assemble [reset_extraction] [reset_schematics]]
    reset_near [predischarge::net_capacitance [dict get $assembled netlist] BL0] 14e-15 1e-20
}

check "storage nodes of every cell take their names" {
    set storage [dict get [predischarge::assemble [reset_extraction] [reset_schematics]] storage]
    expr {[llength $storage] == 32 && [lindex $storage 0] eq {0 0 Q QB}
        && [lindex $storage end] eq {15 1 q_15_1 qb_15_1}}
}

check "core with a cell missing its access device fails" {
    set text [regsub -line {^X7_1_BLB1 .*$} [reset_extraction] ""]
    reset_fails_with "no qb node for cell 7, 1" {predischarge::assemble $text [reset_schematics]}
}

check "assembly without the schematic of a periphery cell fails" {
    fails {predischarge::assemble [reset_extraction] {}}
}

check "extraction without column16 fails" {
    fails {predischarge::assemble [regsub -all {column16 } [reset_extraction] {other }] [reset_schematics]}
}

# hand calculation

check "hand calculation of a constant current and resistance" {
    set currents {1.8 100e-6 1.0 100e-6 0.2 100e-6}
    set figures [predischarge::hand_time 10e-15 $currents 5e-15 1000 1.8 0.010]
    expr {[reset_near [dict get $figures upper] 160e-12 1e-16]
        && [reset_near [dict get $figures lower] [expr {5e-12 * log(20)}] 1e-16]}
}

check "hand calculation without a current fails" {
    fails {predischarge::hand_time 10e-15 {1.8 100e-6 1.0 0 0.2 100e-6} 5e-15 1000 1.8 0.010}
}

check "hand log with a copy lacking a value fails" {
    reset_fails_with "lacks capbd" {predischarge::hand_inputs [ngspice::read_log [reset_case predischarge_hand_missing.out] test] 1.8}
}

check "hand log with a garbled value fails" {
    reset_fails_with "not understood" {predischarge::hand_inputs [ngspice::read_log [reset_case predischarge_hand_garbled.out] test] 1.8}
}

# The fixtures are the hand deck's log and the trace of tt 27 C of run R1
# of Predischarge sizing, whose extraction gave BL0 and DL the wire
# capacitance below. The simulated time is that of the lines alone, since
# VDDC0 sets the reset time.
proc reset_hand_ratio {{scale 1.0}} {
    set inputs [predischarge::hand_inputs [ngspice::read_log [reset_fixture predischarge_hand_tt27.out] test] 1.8]
    set wires [dict create bl0 [expr {21.92e-15 * $scale}] dl [expr {4.89e-15 * $scale}]]
    dict set inputs capacitance bl0 [expr {[dict get $inputs capacitance bl0] * $scale}]
    dict set inputs capacitance dl [expr {[dict get $inputs capacitance dl] * $scale}]
    set hand [dict get [predischarge::hand_figures $inputs $wires 1.8 0.010] time]
    set rows [predischarge::read_trace [reset_fixture predischarge_reset_tt27.txt]]
    set simulated [lindex [predischarge::reset_time $rows 1.8 2.6e-9 0.010 1e-9 lines] 0]
    expr {$hand / $simulated}
}

check "hand calculation of the lines at tt 27 C within 1.4 times the simulation" {
    set ratio [reset_hand_ratio]
    expr {$ratio > 1 / 1.4 && $ratio < 1.4}
}

check "hand calculation with twice or half the capacitance falls outside" {
    set double [reset_hand_ratio 2.0]
    set half [reset_hand_ratio 0.5]
    expr {!($double > 1 / 1.4 && $double < 1.4) && !($half > 1 / 1.4 && $half < 1.4)}
}

check "reset time of the tt 27 C fixture as run R1 printed it" {
    set rows [predischarge::read_trace [reset_fixture predischarge_reset_tt27.txt]]
    lassign [predischarge::reset_time $rows 1.8 2.6e-9 0.010 1e-9] time net
    expr {[reset_near $time 0.275e-9 0.5e-12] && $net eq "vddc0"}
}
