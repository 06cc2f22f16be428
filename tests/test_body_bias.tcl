source [file join $project_root sizing body_bias.tcl]
source [file join $test_root cases body_bias_levels.tcl]

proc bias_case {name} {
    global test_root
    file join $test_root cases $name
}

proc bias_fixture {name} {
    global test_root
    file join $test_root fixtures $name
}

proc bias_near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

proc bias_fails_with {pattern body} {
    expr {[catch {uplevel 1 $body} message] && [string match -nocase *$pattern* $message]}
}

# synthetic threshold curves
proc bias_synthetic_fit {vth0 gamma phi2} {
    set vsb {}
    set vth {}
    foreach body [bias::fit_points 13] {
        set source_body [expr {-$body}]
        lappend vsb $source_body
        lappend vth [expr {$vth0 + $gamma * (sqrt($phi2 + $source_body) - sqrt($phi2))}]
    }
    bias::fit_body_effect $vsb $vth
}

foreach {vth0 gamma phi2} {0.50 0.45 0.85 0.78 0.28 0.41} {
    check "fit recovers gamma $gamma and 2 phi F $phi2" {
        set fit [bias_synthetic_fit $vth0 $gamma $phi2]
        expr {[bias_near [dict get $fit gamma] $gamma 1e-4] && [bias_near [dict get $fit phi2] $phi2 1e-3] \
            && [bias_near [dict get $fit vth0] $vth0 1e-5] && [dict get $fit rms] < 1e-6}
    }
}

check "fit spans reverse and forward body bias" {
    set points [bias::fit_points 13]
    expr {[lindex $points 0] == -1.0 && [lindex $points end] > 0 && [lindex $points end] < 0.5}
}

check "fit with three points fails" {
    fails {bias::fit_body_effect {0 0.5 1} {0.4 0.5 0.6}}
}

check "fit with a garbled point fails" {
    fails {bias::fit_body_effect {0 0.25 0.5 1} {0.4 0.45 x 0.6}}
}

check "fit of a straight line fails at the end of the scan" {
    fails {bias::fit_body_effect {-0.2 0 0.25 0.5 1} {0.38 0.4 0.425 0.45 0.5}}
}

# the fixtures and the figures below come from the run of tclsh sizing/body_bias.tcl
# started Fri Dec 25 00:04:01 UTC 2026

# model thresholds of the fit deck, against the fit of the same run
check "fit of the simulated model thresholds" {
    lassign [bias::fit_rows [bias::read_log [bias_fixture body_bias_fit.out]] [bias::fit_points 13]] vsb vth
    set fit [bias::fit_body_effect $vsb $vth]
    expr {[llength $vsb] == 14 && [lindex $vsb 0] == 1.0 && [bias_near [dict get $fit gamma] 0.3763 5e-4]
        && [bias_near [dict get $fit phi2] 0.6162 1e-3] && [bias_near [dict get $fit vth0] 0.6213 5e-4]}
}

check "fit log with rows for other body levels fails" {
    set bodies [lmap body [bias::fit_points 13] {format %.2f [expr {$body + 0.05}]}]
    bias_fails_with "where -0.95 V was expected" {bias::fit_rows [bias::read_log [bias_fixture body_bias_fit.out]] $bodies}
}

check "fit log with fewer rows than body levels fails" {
    bias_fails_with "14 fit rows, 15 expected" {bias::fit_rows [bias::read_log [bias_fixture body_bias_fit.out]] [bias::fit_points 14]}
}

check "constant current threshold on an exponential curve" {
    set curve {}
    for {set step 0} {$step <= 100} {incr step} {
        set gate [expr {$step * 0.01}]
        lappend curve [list $gate [expr {1e-9 * exp(($gate - 0.3) / 0.05)}]]
    }
    bias_near [bias::constant_current_threshold $curve 1e-7] [expr {0.3 + 0.05 * log(100)}] 1e-6
}

check "constant current never reached fails" {
    fails {bias::constant_current_threshold {{0 1e-12} {0.5 1e-10} {1 1e-9}} 1e-6}
}

# choice rule
proc bias_level_table {{changes {}}} {
    global level_rows
    set rows {}
    foreach {corner temperature vbb read injected sink snm column limit write} $level_rows {
        set row [dict create corner $corner temperature $temperature vbb $vbb read $read \
            injected $injected sink $sink snm $snm column $column limit $limit write $write write_limit 0.300]
        foreach {where key value} $changes {
            if {$where eq "$corner $temperature $vbb"} {
                dict set row $key $value
            }
        }
        lappend rows $row
    }
    return $rows
}

check "choice takes the highest read current within every limit" {
    expr {[dict get [bias::choose [bias_level_table] 0.01 0.010] vbb] == 0.50}
}

check "choice takes a lower level whose worst read current is higher" {
    set rows [bias_level_table {{ss 100 0.45} read 165e-6 {sf -40 0.45} read 195e-6}]
    expr {[dict get [bias::choose $rows 0.01 0.010] vbb] == 0.45}
}

check "choice refuses a level whose injected current is just past the bound" {
    set rows [bias_level_table {{ss 100 0.50} injected 0.6061e-6}]
    set choice [bias::choose $rows 0.01 0.010]
    expr {[dict get $choice vbb] == 0.45 && [lindex [dict get $choice refused] 1 0] eq "injected current"}
}

check "choice admits a level whose injected current is just within the bound" {
    set rows [bias_level_table {{ss 100 0.50} injected 0.5939e-6}]
    expr {[dict get [bias::choose $rows 0.01 0.010] vbb] == 0.50}
}

check "choice refuses a level whose read SNM is just past its guard" {
    set rows [bias_level_table {{sf -40 0.50} snm 0.0899}]
    set choice [bias::choose $rows 0.01 0.010]
    expr {[dict get $choice vbb] == 0.45 && [lindex [dict get $choice refused] 1 0] eq "read SNM"}
}

check "choice admits a level whose read SNM is just within its guard" {
    set rows [bias_level_table {{sf -40 0.50} snm 0.0901}]
    expr {[dict get [bias::choose $rows 0.01 0.010] vbb] == 0.50}
}

check "choice refuses a level whose column read SNM is just past its limit" {
    set rows [bias_level_table {{sf -40 0.50} column 0.0799}]
    set choice [bias::choose $rows 0.01 0.010]
    expr {[dict get $choice vbb] == 0.45 && [lindex [dict get $choice refused] 1 0] eq "column read SNM"}
}

check "choice admits a level whose column read SNM is just within its limit" {
    set rows [bias_level_table {{sf -40 0.50} column 0.0801}]
    expr {[dict get [bias::choose $rows 0.01 0.010] vbb] == 0.50}
}

check "choice with a row lacking its column read SNM fails" {
    set rows [bias_level_table {{ss 100 0.45} column ""}]
    fails {bias::choose $rows 0.01 0.010}
}

check "choice refuses a level whose write margin is just past its limit" {
    set rows [bias_level_table {{ss 100 0.50} write 0.2995}]
    set choice [bias::choose $rows 0.01 0.010]
    expr {[dict get $choice vbb] == 0.45 && [lindex [dict get $choice refused] 1 0] eq "write margin"}
}

check "choice admits a level whose write margin is just within its limit" {
    set rows [bias_level_table {{ss 100 0.50} write 0.3005}]
    expr {[dict get [bias::choose $rows 0.01 0.010] vbb] == 0.50}
}

check "choice refuses a level at which the cell does not flip" {
    set rows [bias_level_table {{sf -40 0.50} write none}]
    expr {[dict get [bias::choose $rows 0.01 0.010] vbb] == 0.45}
}

check "choice takes the lower level on a tie of read current" {
    set rows [bias_level_table {{ss 100 0.50} read 155e-6}]
    expr {[dict get [bias::choose $rows 0.01 0.010] vbb] == 0.45}
}

check "choice with no level admitted fails" {
    set rows [bias_level_table {{ss 100 0.40} injected 1e-6 {ss 100 0.45} injected 1e-6 {ss 100 0.50} injected 1e-6}]
    fails {bias::choose $rows 0.01 0.010}
}

check "choice with a level lacking read SNM fails" {
    set rows [bias_level_table {{ss 100 0.45} snm "" {sf -40 0.45} snm ""}]
    fails {bias::choose $rows 0.01 0.010}
}

check "choice with a level missing at one corner fails" {
    set rows [lsearch -all -inline -not -glob [bias_level_table] "*corner sf temperature -40 vbb 0.45 *"]
    expr {[llength $rows] == 5 && [bias_fails_with "level 0.450 V was swept at {ss 100}" {bias::choose $rows 0.01 0.010}]}
}

check "choice with a corner swept twice at one level fails" {
    set rows [bias_level_table]
    lappend rows [lindex $rows 0]
    bias_fails_with "two rows for ss 100 at 0.400 V" {bias::choose $rows 0.01 0.010}
}

check "choice with a garbled row fails" {
    set rows [bias_level_table {{ss 100 0.45} read 1.5e-4x}]
    fails {bias::choose $rows 0.01 0.010}
}

check "choice with a row lacking its sink current fails" {
    set rows [bias_level_table {{ss 100 0.45} sink 0}]
    fails {bias::choose $rows 0.01 0.010}
}

check "injected current takes the larger junction model, in either order" {
    set mos [dict create drain 3e-9 diode 1e-9 emitter 0.5e-9]
    set diode [dict create drain 1e-9 diode 3e-9 emitter 0.5e-9]
    expr {[bias_near [bias::injected $mos] 3.5e-9 1e-21] && [bias_near [bias::injected $diode] 3.5e-9 1e-21]}
}

check "injected current of a point without its diode current fails" {
    fails {bias::injected [dict create drain 1e-9 emitter 1e-9]}
}

# worst corner, both orders
proc bias_two_corners {first second} {
    set rows {}
    foreach {corner values} [list ss $first sf $second] {
        lassign $values read injected snm column write
        lappend rows [dict create corner $corner temperature 27 vbb 0.5 read $read injected $injected \
            sink 100e-6 snm $snm column $column limit 0.080 write $write write_limit 0.300]
    }
    dict get [bias::summarize $rows] 0.500
}

foreach {order first second} {
    "ss worst" {150e-6 2e-6 0.090 0.082 0.400} {160e-6 1e-6 0.100 0.085 0.500}
    "sf worst" {160e-6 1e-6 0.100 0.085 0.500} {150e-6 2e-6 0.090 0.082 0.400}
} {
    set worst [lindex $order 0]
    check "worst corner picked with $order" {
        set level [bias_two_corners $first $second]
        expr {[dict get $level ratio_at] eq "$worst 27" && [bias_near [dict get $level ratio] 0.02 1e-12]
            && [dict get $level read_at] eq "$worst 27" && [bias_near [dict get $level read] 150e-6 1e-15]
            && [dict get $level margin_at] eq "$worst 27" && [bias_near [dict get $level snm] 0.090 1e-12]
            && [dict get $level column_at] eq "$worst 27" && [bias_near [dict get $level column] 0.082 1e-12]
            && [dict get $level write_at] eq "$worst 27" && [bias_near [dict get $level write] 0.400 1e-12]}
    }
}

# ngspice output
check "sweep log parses" {
    set table [bias::sweep_rows [bias::read_log [bias_fixture body_bias_sweep.out]] [bias::levels 14]]
    expr {[llength $table] == 15 && [dict get [lindex $table 1] vbb] eq "0.05"
        && [dict get [lindex $table 10] read] == 0.000126446 && [dict get [lindex $table 0] sink] == 0.000100682
        && [dict get [lindex $table 10] drain] == 2.01701e-09 && [dict get [lindex $table 12] collector] == 1.53333e-09}
}

check "sweep log of other levels fails" {
    bias_fails_with "where 0.10 V was expected" {
        bias::sweep_rows [bias::read_log [bias_fixture body_bias_sweep.out]] [lmap level [bias::levels 14] {format %.2f [expr {2 * $level}]}]
    }
}

check "sweep log with fewer levels than asked fails" {
    bias_fails_with "15 sweep rows, 16 expected" {
        bias::sweep_rows [bias::read_log [bias_fixture body_bias_sweep.out]] [bias::levels 15]
    }
}

check "missing ngspice output fails" {
    bias_fails_with "no ngspice output" {bias::read_log [bias_case body_bias_missing.out]}
}

foreach {name pattern} {
    truncated "did not reach its end"
    garbled "'0.0001868x7' is not a finite number"
    short_row "holds 8 values, 9 expected"
    nan "'nan' is not a finite number"
    error "ngspice reported at line 3"
} {
    check "$name ngspice output fails" {
        bias_fails_with $pattern {bias::sweep_rows [bias::read_log [bias_case body_bias_$name.out]] {0.00 0.05 0.10}}
    }
}

# read current with every node lowered by the body level
proc bias_sweeps {} {
    dict create "tt 27" [bias::sweep_rows [bias::read_log [bias_fixture body_bias_sweep.out]] [bias::levels 14]]
}

check "shifted read current of the fit deck matches the sweep" {
    set shifted [lindex [bias::parse_rows [bias::read_log [bias_fixture body_bias_fit.out]] shift_row 1] 0 0]
    bias_near [bias::check_shift [bias_sweeps] [bias::levels 14] $shifted] 0.000126446 1e-12
}

check "shifted read current just past its tolerance fails" {
    fails {bias::check_shift [bias_sweeps] [bias::levels 14] [expr {0.000126446 * 1.0051}]}
}

check "shifted read current just within its tolerance passes" {
    expr {![catch {bias::check_shift [bias_sweeps] [bias::levels 14] [expr {0.000126446 * 0.9951}]}]}
}

check "shifted read current compared with the next level fails" {
    fails {bias::check_shift [bias_sweeps] [bias::levels 14] 0.000127604}
}

check "shifted read current without the tt 27 C sweep fails" {
    fails {bias::check_shift [dict create "ss 27" {}] [bias::levels 14] 0.000126446}
}

# comparisons with hand calculations
check "comparison within its tolerance passes" {
    expr {![catch {bias::compare x 1.099e-9 1e-9 0.1}] && ![catch {bias::compare x 0.901e-9 1e-9 0.1}]}
}

check "comparison just past its tolerance fails, above and below" {
    expr {[fails {bias::compare x 1.101e-9 1e-9 0.1}] && [fails {bias::compare x 0.899e-9 1e-9 0.1}]}
}

check "comparison against nothing fails" {
    fails {bias::compare x 1e-9 0 0.1}
}

# read SNM constructions
check "read SNM of the simulated butterfly by both constructions" {
    set curve [snm::read_curve [bias_fixture body_bias_butterfly.dat]]
    lassign [bias::read_snm $curve "tt 27 C, 0.45 V"] square rotated
    expr {[bias_near $square 0.3208 5e-4] && [bias_near $rotated $square 1e-5]}
}

proc bias_snm_with_offset {offset} {
    rename snm::rotated_axis bias_saved_rotated_axis
    proc snm::rotated_axis {a b} [list expr "\[snm::largest_square \$a \$b\] + $offset"]
    set curve [snm::read_curve [bias_fixture body_bias_butterfly.dat]]
    set failed [catch {bias::read_snm $curve test} message]
    rename snm::rotated_axis {}
    rename bias_saved_rotated_axis snm::rotated_axis
    return $failed
}

check "read SNM constructions just past their agreement fail" {
    expr {[bias_snm_with_offset 0.0021] && [bias_snm_with_offset -0.0021]}
}

check "read SNM constructions just within their agreement pass" {
    expr {![bias_snm_with_offset 0.0019] && ![bias_snm_with_offset -0.0019]}
}

# write margin
proc bias_write_sweep {vdd trip {start_low 1} {back ""}} {
    set curve_q {}
    set curve_qb {}
    set steps [expr {round($vdd / 0.005)}]
    for {set step 0} {$step <= $steps} {incr step} {
        set wordline [expr {$step * 0.005}]
        set flipped [expr {$trip ne "" && $wordline >= $trip - 1e-9 && ($back eq "" || $wordline < $back)}]
        if {!$start_low} {
            set flipped [expr {!$flipped}]
        }
        lappend curve_q [list $wordline [expr {$flipped ? 1.3 : 0.002}]]
        lappend curve_qb [list $wordline [expr {$flipped ? 0.002 : 1.3}]]
    }
    list $curve_q $curve_qb
}

check "write margin is VDD less the first flipped wordline" {
    bias_near [bias::write_margin {*}[bias_write_sweep 1.62 1.2] 1.62] 0.42 1e-9
}

check "write margin of the simulated fs 100 C sweep" {
    set path [bias_fixture body_bias_write.dat]
    bias_near [bias::write_margin [snm::read_curve $path 0] [snm::read_curve $path 1] 1.62] 0.430 1e-9
}

check "write margin of a cell that does not flip is reported as such" {
    expr {[catch {bias::write_margin {*}[bias_write_sweep 1.62 ""] 1.62} message details]
        && [dict get $details -errorcode] eq {BODY_BIAS NO_FLIP}}
}

check "write sweep that starts flipped fails" {
    fails {bias::write_margin {*}[bias_write_sweep 1.62 1.2 0] 1.62}
}

check "write sweep that flips back fails" {
    fails {bias::write_margin {*}[bias_write_sweep 1.62 1.2 1 1.4] 1.62}
}

check "write sweep that stops short fails" {
    lassign [bias_write_sweep 1.62 1.2] curve_q curve_qb
    fails {bias::write_margin [lrange $curve_q 0 end-20] [lrange $curve_qb 0 end-20] 1.62}
}

check "sweep ending within a step of its end passes its span check and past a step fails" {
    expr {![catch {bias::check_span sweep {{0 0} {0.8 0} {1.6175 0}} 0 1.62}]
        && [fails {bias::check_span sweep {{0 0} {0.8 0} {1.6125 0}} 0 1.62}]
        && [fails {bias::check_span sweep {{0.0075 0} {0.8 0} {1.62 0}} 0 1.62}]}
}

check "garbled write sweep fails" {
    fails {snm::read_curve [bias_case body_bias_write_garbled.dat] 1}
}

# npn hand calculation at its reference temperature
check "npn emitter current at tref is IS exp(V/NF VT) times 1 + 1/BF" {
    set parameters [dict create dkisnpn1x1 1 dkbfnpn1x1 1 is 1e-18 bf 40 ise 0 nf 1 ne 2 vaf 1e9 \
        xti 0 eg 1.1 tref 27 tbf1 0 tbf2 0 tnf1 0 tnf2 0]
    set result [bias::npn_emitter_current $parameters 0.6 0.6 27 1 1]
    set vt [expr {8.617087e-5 * 300.15}]
    set expected [expr {1e-18 * (exp(0.6 / $vt) - 1) * (1 + 1.0 / 40) + 0.6e-12}]
    bias_near [dict get $result emitter] $expected [expr {1e-9 * $expected}]
}

# the kit's models against simulated currents; PDK_ROOT must hold the kit
check "npn emitter current of the kit model matches the simulated unit device" {
    lassign [lindex [bias::parse_rows [bias::read_log [bias_fixture body_bias_fit.out]] npn_row 4] 0] emitter - saturation gain
    set hand [bias::npn_emitter_current [bias::npn_parameters $bias::bjt_models] 0.6 1.8 27 $saturation $gain]
    expr {abs($emitter / [dict get $hand emitter] - 1) < 0.02}
}

check "npn emitter current of one diffusion matches the sweep at 0.60 V and not twice it" {
    set point [lindex [bias::sweep_rows [bias::read_log [bias_fixture body_bias_sweep.out]] [bias::levels 14]] 12]
    set hand [expr {0.42 * 0.29 * [dict get [bias::npn_emitter_current [bias::npn_parameters $bias::bjt_models] \
        0.6 1.8 27 1 1] emitter]}]
    expr {![catch {bias::compare npn [dict get $point emitter] $hand 0.1}]
        && [fails {bias::compare npn [expr {2 * [dict get $point emitter]}] $hand 0.1}]}
}

check "junction current of the kit model matches the sweep at 0.50 and 0.60 V" {
    set table [bias::sweep_rows [bias::read_log [bias_fixture body_bias_sweep.out]] [bias::levels 14]]
    set parameters [bias::junction_parameters $bias::fet_models]
    set ok 1
    foreach index {10 12} base {0.5 0.6} {
        set drain [dict get [lindex $table $index] drain]
        set hand [bias::junction_current $parameters 0.42 $base 27]
        set ok [expr {$ok && abs($drain / $hand - 1) < 0.02}]
    }
    set ok
}

check "missing kit models fail" {
    expr {[fails {bias::npn_parameters [bias_case body_bias_missing.spice]}]
        && [fails {bias::junction_parameters [bias_case body_bias_missing.spice]}]}
}

check "npn model without its saturation current fails" {
    bias_fails_with "npn model has no is" {bias::npn_parameters [bias_case body_bias_npn_garbled.spice]}
}

# options and sizes
check "more than two ngspice runs at once fails" {
    fails {bias::parse_options {-jobs 3}}
}

check "an unknown corner fails" {
    fails {bias::parse_options {-corners {tt nokit}}}
}

check "an unknown option or a lone option fails" {
    expr {[fails {bias::parse_options {-speed 2}}] && [fails {bias::parse_options {-jobs}}]}
}

check "sizing table without a size fails" {
    bias_fails_with "has no pd_l" {bias::read_sizes [bias_case body_bias_sizes_short.tcl]}
}

check "sizing table with a garbled size fails" {
    bias_fails_with "is not a positive number" {bias::read_sizes [bias_case body_bias_sizes_garbled.tcl]}
}

check "missing sizing table fails" {
    fails {bias::read_sizes [bias_case body_bias_sizes_missing.tcl]}
}

# junction hand calculation at its nominal temperature
check "junction current at tnom is area and sidewall saturation current times exp(V/NJS VT)" {
    set parameters [dict create jss 2e-3 jsws 4e-10 njs 1.1 xtis 2 tnom 27]
    set width 0.42
    set saturation [expr {0.42 * 0.29 * 1e-12 * 2e-3 + (2 * 0.29 + 0.42) * 1e-6 * 4e-10}]
    set vt [expr {8.617087e-5 * 300.15}]
    set expected [expr {$saturation * (exp(0.5 / (1.1 * $vt)) - 1) + 0.5e-12}]
    bias_near [bias::junction_current $parameters $width 0.5 27] $expected [expr {1e-9 * $expected}]
}

check "junction current with areas rises with temperature and without them falls" {
    set parameters [dict create jss 2e-3 jsws 4e-10 njs 1.1 xtis 2 tnom 27]
    expr {[bias::junction_current $parameters 0.42 0.5 100] > 10 * [bias::junction_current $parameters 0.42 0.5 27]
        && [bias::bare_junction_current 0.5 100 1.1] < [bias::bare_junction_current 0.5 27 1.1]}
}

# page
source [file join $test_root cases body_bias_page_data.tcl]

proc bias_page_lines {data} {
    split [bias::document $data] \n
}

check "page names runs B1 and C3 in a table before its first section" {
    set lines [bias_page_lines [bias_page_data]]
    set top [lrange $lines 0 [lsearch $lines Method]]
    set table [lsearch $top ".. list-table:: Runs"]
    expr {$table > 0 && [lrange $top [expr {$table + 7}] [expr {$table + 12}]] eq [list \
        "   * - B1" "     - ``tclsh sizing/body_bias.tcl``" "     - Fri Dec 25 02:25:05 UTC 2026" \
        "   * - C3" "     - ``bash .ci/run`` on a clean clone, whose sign-off run extracts bitcell_tile" "     - Fri Dec 25 06:37:12 UTC 2026"]}
}

check "page captions cite run B1 by name" {
    set captions [lsearch -all -inline -regexp [bias_page_lines [bias_page_data]] {, from run B1\.$}]
    expr {[llength $captions] == 13}
}

check "page carries a date only in its table of runs" {
    set dated [lsearch -all -inline -regexp [bias_page_lines [bias_page_data]] {(Mon|Tue|Wed|Thu|Fri|Sat|Sun) [A-Z][a-z]{2} [0-9]{2}|UTC|[0-9]{2}:[0-9]{2}}]
    expr {$dated eq [list "     - Fri Dec 25 02:25:05 UTC 2026" "     - Fri Dec 25 06:37:12 UTC 2026"]}
}

check "page without the start of its run fails" {
    fails {bias::document [dict remove [bias_page_data] date]}
}
