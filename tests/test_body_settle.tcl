source [file join $project_root bench body_settle.tcl]

set settle_root [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] body_settle_[pid]]
set settle_sizes [file join $test_root cases body_settle_sizes.tcl]

# Record of body_settle.dat. WL0 rises through half of VDD at 0.6 ns and
# falls through it at 1.8 ns over 50 ps, and WL0 leaves its top 1% at
# 1.7755 ns. The farthest point rises in a straight line from 0.6 ns to
# VBB, so that it enters the 10 mV band at 98% of RAMP_UP after 0.6 ns, and
# falls likewise from 1.8 ns over RAMP_DOWN. CHANGES replaces traces.
proc settle_record {ramp_up ramp_down {changes {}} {end 2.8} {vbb 0.5}} {
    set traces [dict create \
        wl0 {0 0 0.575 0 0.625 1.8 1.775 1.8 1.825 0 2.8 0} \
        body0 [list 0 0 0.6 $vbb 1.8 $vbb 1.9 0 2.8 0] \
        far [list 0 0 0.6 0 [expr {0.6 + $ramp_up}] $vbb 1.7 $vbb 1.8 $vbb [expr {1.8 + $ramp_down}] 0 2.8 0] \
        vbb [list 0 $vbb 2.8 $vbb] \
        vdd {0 1.8 2.8 1.8}]
    set traces [dict merge $traces $changes]
    set text ""
    for {set index 0} {$index <= int(round($end / 0.005))} {incr index} {
        set time [expr {$index * 0.005}]
        set line {}
        foreach name $body_settle::vectors {
            lappend line [format %.10e [expr {1e-9 * $time}]] [format %.10e [trace_level [dict get $traces $name] $time]]
        }
        append text " [join $line {  }] \n"
    }
    return $text
}

proc settle_figures {name text {corner tt} {table ""}} {
    global settle_sizes
    if {$table eq ""} {
        set table $settle_sizes
    }
    body_settle::figures [case_file $::settle_root $name.dat $text] $table $corner
}

proc settle_near {a b {tolerance 2e-4}} {
    expr {abs($a - $b) <= $tolerance}
}

# limits

check "body_settle: a fall just within the reset time of tt leaves a positive slack" {
    set figures [settle_figures within [settle_record 0.2 [expr {0.425 / 0.98}]]]
    expr {[settle_near [dict get $figures fall_ns] 0.425] && [settle_near [dict get $figures slack_ns] 0.005]
        && [dict get $figures later] eq "fall"}
}

check "body_settle: a fall just past the reset time of tt leaves a negative slack" {
    set figures [settle_figures past [settle_record 0.2 [expr {0.435 / 0.98}]]]
    settle_near [dict get $figures slack_ns] -0.005
}

check "body_settle: a rise just past the reset time of ss leaves a negative slack" {
    set figures [settle_figures rise_past [settle_record [expr {0.515 / 0.98}] 0.2] ss]
    expr {[settle_near [dict get $figures rise_ns] 0.515] && [settle_near [dict get $figures slack_ns] -0.005]
        && [dict get $figures reset_ns] == 0.51}
}

check "body_settle: a rise just within the reset time of ss leaves a positive slack" {
    set figures [settle_figures rise_within [settle_record [expr {0.505 / 0.98}] 0.2] ss]
    settle_near [dict get $figures slack_ns] 0.005
}

# the later edge, in both orders

check "body_settle: a later rise sets the slack" {
    set figures [settle_figures rise_later [settle_record [expr {0.3 / 0.98}] [expr {0.2 / 0.98}]]]
    expr {[dict get $figures later] eq "rise" && [settle_near [dict get $figures slack_ns] 0.13]}
}

check "body_settle: a later fall sets the slack" {
    set figures [settle_figures fall_later [settle_record [expr {0.2 / 0.98}] [expr {0.3 / 0.98}]]]
    expr {[dict get $figures later] eq "fall" && [settle_near [dict get $figures slack_ns] 0.13]}
}

# A point that overshoots and dips out of the band again settles only when
# it comes back for good.
check "body_settle: the last entry into the band counts" {
    set far {0 0 0.6 0 0.8 0.5 1.0 0.47 1.1 0.5 1.8 0.5 2.0 0 2.8 0}
    set figures [settle_figures dip [settle_record 0.2 0.2 [dict create far $far]]]
    settle_near [dict get $figures rise_ns] [expr {1.0 + 0.1 * 2.0 / 3.0 - 0.6}]
}

check "body_settle: the rise ends where WL0 leaves its high level, not at its 50% point" {
    set far {0 0 0.6 0 1.7 0.5 1.776 0.5 1.8 0.45 2.0 0 2.8 0}
    set figures [settle_figures early_fall [settle_record 0.2 0.2 [dict create far $far]]]
    settle_near [dict get $figures rise_ns] [expr {1.1 * 0.98}]
}

# inputs that must fail

check "body_settle: a point that has not reached VBB when WL0 starts to fall fails" {
    fails { settle_figures late [settle_record 1.2 0.2] }
}

check "body_settle: a record that ends before the point reaches ground fails" {
    fails { settle_figures short [settle_record 0.2 0.5 {} 2.2] }
}

check "body_settle: a record that ends before the wordline falls fails" {
    fails { settle_figures before_fall [settle_record 0.2 0.2 {} 1.7] }
}

check "body_settle: a missing record fails" {
    global settle_sizes
    fails { body_settle::figures [file join $settle_root absent.dat] $settle_sizes tt }
}

check "body_settle: an empty record fails" {
    fails { settle_figures empty "" }
}

check "body_settle: a garbled record fails" {
    fails { settle_figures garbled [string map {"1.8000000000e+00 " "1.8OO0000000e+00 "} [settle_record 0.2 0.2]] }
}

check "body_settle: a record of too few columns fails" {
    set text [settle_record 0.2 0.2]
    set lines [lmap line [split [string trim $text] \n] {join [lrange $line 0 end-2]}]
    fails { settle_figures narrow [join $lines \n] }
}

check "body_settle: a wordline that rises twice fails" {
    set wl0 {0 0 0.575 0 0.625 1.8 1.0 1.8 1.05 0 1.1 0 1.15 1.8 1.775 1.8 1.825 0 2.8 0}
    fails { settle_figures twice [settle_record 0.2 0.2 [dict create wl0 $wl0]] }
}

check "body_settle: a deck whose VBB differs from the table fails" {
    fails { settle_figures stale [settle_record 0.2 0.2 {} 2.8 0.55] }
}

check "body_settle: a corner that the table does not state fails" {
    fails { settle_figures unknown [settle_record 0.2 0.2] ff }
}

check "body_settle: a garbled reset time fails" {
    global test_root
    fails { settle_figures table_garbled [settle_record 0.2 0.2] tt [file join $test_root cases body_settle_sizes_garbled.tcl] }
}

check "body_settle: a table without VBB fails" {
    global test_root
    fails { settle_figures table_no_vbb [settle_record 0.2 0.2] tt [file join $test_root cases body_settle_sizes_no_vbb.tcl] }
}

check "body_settle: the post script fails without a run folder" {
    global project_root
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    set failed [catch {exec tclsh [file join $project_root bench body_settle.tcl] 2>@1}]
    array set env $saved
    expr {$failed}
}

file delete -force $settle_root

# Hand calculation of the strip against the bench. body_settle_tt27.dat is
# the record of the bench at tt 27 C in run S2 of the page Body settling.
# Where the tap moves slowly against the strip, the farthest point follows
# it by the Elmore delay of the half span, R C / 2, with R the half span's
# p-well resistance and C its pw2dn capacitance. The strip is taken at half
# of VBB, 1.55 V of reverse bias from the deep n-well.
proc settle_elmore {} {
    # half span and width of the row16 strip, um
    set length 4.615
    set width 1.65

    # isolated p-well sheet resistance at tt 27 C: sw_pw_rs of
    # parameters_res_nom.spice, the pinch term of sky130_fd_pr__res_iso_pw
    # at 1.8 V and its temperature law about 30 C
    set sheet [expr {3816.0 * (1 + 0.0302 * 1.8) * (1 + 3.531e-3 * -3 + 7.238e-6 * 9)}]
    set resistance [expr {$sheet * $length / $width}]

    # pw2dn at 27 C, from models_diodes.spice: cj 3.824e-4 F/m2 (0.3824 fF
    # per um2) with cta, mj and pb with tpb; cjsw 0.3743 fF per um with ctp,
    # mjsw and php with tphp
    set reverse 1.55
    set area [expr {0.3824 * (1 - 0.0016157 * 3) * pow(1 + $reverse / (0.58758 + 0.0025003 * 3), -0.33982)}]
    set side [expr {0.3743 * (1 - 0.0008 * 3) * pow(1 + $reverse / (0.5348 + 0.001675 * 3), -0.23357)}]
    set capacitance [expr {1e-15 * ($area * $length * $width + $side * 2 * $length)}]
    expr {1e12 * $resistance * $capacitance / 2.0}
}

check "body_settle: the strip's lag at tt 27 C lies within 30% of the Elmore delay by hand" {
    global test_root
    set record [transient::read_record [file join $test_root fixtures body_settle_tt27.dat] $body_settle::vectors]
    set hand [settle_elmore]
    set ok [expr {abs($hand - 24.4) < 0.2}]
    foreach lag [body_settle::lag $record 0.5] {
        set ok [expr {$ok && $lag > 0.7 * $hand && $lag < 1.3 * $hand}]
    }
    set ok
}

check "body_settle: the fixture of run S2 gives its figures again" {
    global test_root
    set figures [body_settle::figures [file join $test_root fixtures body_settle_tt27.dat] \
        [file join $test_root cases body_settle_sizes.tcl] tt]
    expr {[settle_near [dict get $figures rise_ns] 0.2021] && [settle_near [dict get $figures fall_ns] 0.2490]}
}
