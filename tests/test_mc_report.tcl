source [file join $project_root bench mc_report.tcl]

set mc_root [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] mc_report_[pid]]

proc mc_write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# a spec folder with one sample run for each value, and the sim output
proc mc_case {name values {verdict ""}} {
    global mc_root
    set folder [file join $mc_root $name]
    file delete -force $folder
    set index 0
    foreach value $values {
        incr index
        mc_write [file join $folder spec read_snm ss_temp_100.0_vdd_1.4_sample_$index post.log] \
            "snm_mv = $value\nsnm_rotated_mv = $value\n"
    }
    if {$verdict eq ""} {
        set verdict "row read_snm_mc, met: 0.1 (at most 0.25) at ss temp=100.0 vdd=1.4, sigma/mean of [llength $values] samples"
    }
    mc_write [file join $folder sim.out] "read_snm ss temp=100.0 vdd=1.4 mismatch: snm_mv=1..9\n$verdict\nNot a sign-off.\n"
    return $folder
}

proc mc_report_of {folder} {
    mc::report [file join $folder sim.out] [file join $folder spec] {read_snm_mc read_snm snm_mv} "run X" "Fri"
}

# statistics against a hand calculation: mean 5, sum of squares 32 over 7
check mc_statistics_hand {
    set stats [mc::statistics {2 4 4 4 5 5 7 9}]
    expr {[dict get $stats mean] == 5.0 && abs([dict get $stats sigma] - sqrt(32.0 / 7)) < 1e-12
        && [dict get $stats count] == 8}
}
check mc_least_greatest_rising {
    set stats [mc::statistics {1.5 3.25}]
    expr {[dict get $stats least] == 1.5 && [dict get $stats greatest] == 3.25}
}
check mc_least_greatest_falling {
    set stats [mc::statistics {3.25 1.5}]
    expr {[dict get $stats least] == 1.5 && [dict get $stats greatest] == 3.25}
}
check mc_one_sample_fails {
    fails { mc::statistics {1.0} }
}

# verdict lines of signoff sim
check mc_verdict_parsed {
    set rows [mc::verdicts "row read_snm_mc, missed: 0.3378321 (at most 0.25) at sf temp=-40.0 vdd=1.4, sigma/mean of 50 samples\nrow retention_mc, met: 0.31 V (at most 0.9) at sf"]
    set snm [dict get $rows read_snm_mc]
    set drv [dict get $rows retention_mc]
    expr {[dict get $snm status] eq "missed" && [dict get $snm samples] == 50
        && [dict get $snm statistic] eq "sigma/mean" && [dict get $snm where] eq "sf temp=-40.0 vdd=1.4"
        && [dict get $drv unit] eq "V" && [dict get $drv samples] eq "" && [dict get $drv value] == 0.31}
}
check mc_verdict_worst_sample_parsed {
    set rows [mc::verdicts "row retention_mc, met: 0.49 V (at most 0.9) at fs sample 425; 1500 values from 0.11 to 0.49"]
    set drv [dict get $rows retention_mc]
    expr {[dict get $drv where] eq "fs" && [dict get $drv sample] == 425 && [dict get $drv values] == 1500
        && [dict get $drv samples] eq "" && [dict get $drv value] == 0.49}
}
check mc_verdict_garbled_fails {
    fails { mc::verdicts "row read_snm_mc, met 0.03 at most 0.25" }
}

# whole reports
check mc_report_figures {
    set text [mc_report_of [mc_case good {10 20 30}]]
    expr {[string match "*   \* - M1\n     - run X\n     - Fri\n*" $text] && [string match "*\n     - 20\n     - 10\n     - 10\n     - 30\n*" $text]
        && [string match "*ss temp=100.0 vdd=1.4*" $text]}
}
check mc_report_missing_figure_fails {
    set folder [mc_case missing {10 20 30}]
    mc_write [file join $folder spec read_snm ss_temp_100.0_vdd_1.4_sample_2 post.log] "snm_rotated_mv = 20\n"
    fails { mc_report_of $folder }
}
check mc_report_garbled_figure_fails {
    fails { mc_report_of [mc_case garbled {10 twenty 30}] }
}
check mc_report_count_differs_fails {
    fails { mc_report_of [mc_case count {10 20 30} "row read_snm_mc, met: 0.1 (at most 0.25) at ss temp=100.0 vdd=1.4, sigma/mean of 500 samples"] }
}
check mc_report_no_verdict_fails {
    fails { mc_report_of [mc_case no_verdict {10 20 30} "row read_snm_tt, met: 334 mV (at least 150) at tt"] }
}
check mc_report_no_samples_fails {
    fails { mc_report_of [mc_case no_samples {10 20 30} "row read_snm_mc, met: 0.1 (at most 0.25) at ss temp=100.0 vdd=1.4"] }
}
check mc_report_worst_sample {
    set text [mc_report_of [mc_case worst {10 20 30} "row read_snm_mc, met: 10 mV (at least 5) at ss temp=100.0 vdd=1.4 sample 1; 3 values from 10 to 30"]]
    expr {[string match "*     - 3\n     - 20\n*" $text] && [string match "*every sample*met with 10 at ss temp=100.0 vdd=1.4 sample 1*" $text]}
}
check mc_report_worst_sample_count_differs_fails {
    fails { mc_report_of [mc_case worst_count {10 20 30} "row read_snm_mc, met: 10 mV (at least 5) at ss temp=100.0 vdd=1.4 sample 1; 4 values from 10 to 30"] }
}
check mc_report_values_without_sample_fails {
    fails { mc_report_of [mc_case values_only {10 20 30} "row read_snm_mc, met: 10 mV (at least 5) at ss temp=100.0 vdd=1.4; 3 values from 10 to 30"] }
}
check mc_report_no_runs_fails {
    set folder [mc_case no_runs {10 20}]
    file delete -force [file join $folder spec read_snm]
    fails { mc_report_of $folder }
}
check mc_report_missing_log_fails {
    fails { mc::report [file join $mc_root nothing sim.out] [file join $mc_root nothing spec] {read_snm_mc read_snm snm_mv} "run X" "Fri" }
}

file delete -force $mc_root
