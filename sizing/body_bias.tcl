set project_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $project_root sizing table.tcl]
source [file join $project_root sizing ngspice.tcl]
source [file join $project_root bench snm.tcl]

namespace eval bias {
    variable pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable library [file join $pdk_root sky130A libs.tech combined sky130.lib.spice]
    variable bjt_models [file join $pdk_root sky130A libs.tech combined continuous models_bjt.spice]
    variable fet_models [file join $pdk_root sky130A libs.tech combined continuous models_fet.spice]

    variable supply {tt 1.8 ss 1.62 ff 1.62 sf 1.62 fs 1.62}
    variable grid 0.05

    # limits of the rows read_snm_tt (tt at 27 C) and read_snm_corners
    # (the skewed corners at -40, 27 and 100 C); other points are reported only
    variable snm_limits {tt {27 0.150} skewed {-40 0.080 27 0.080 100 0.080}}

    # limit of the row write_margin, at every corner and temperature
    variable write_limit 0.300

    # the kit symbol's diffusion length beside the gate, against 0.285 um in the extracted tile
    variable diffusion 0.29

    variable sweep_step 0.005

    # figures of the design review at tt, the junction current of finding O1
    # and the npn collector current per um2 of emitter
    variable review_figures {
        "two junctions, no area" -40 0.50 4.5e-6
        "two junctions, no area" -40 0.60 120e-6
        "two junctions, no area" 100 0.50 3e-9
        "two junctions, no area" 100 0.60 37e-9
        "two junctions, with area" -40 0.50 ""
        "two junctions, with area" -40 0.60 ""
        "two junctions, with area" 100 0.50 ""
        "two junctions, with area" 100 0.60 ""
        "npn collector per um2" 100 0.50 0.08e-6
        "npn collector per um2" 100 0.60 1.6e-6
        "npn collector per um2" 100 0.70 30e-6
    }

    # largest difference allowed between the two SNM constructions
    variable snm_agreement 0.002

    # 100 nA per square, the constant-current threshold definition
    variable current_per_square 100e-9
    variable fit_drain 0.05

    # the read current at tt 27 C is taken again at this level with every node
    # lowered by it, and the two must agree within the tolerance
    variable shift_level 0.50
    variable shift_tolerance 0.005

    variable boltzmann_over_charge 8.617087e-5
    variable kelvin 273.15

    # runs that the page names
    variable page_run B1
    variable extraction_run {C3 "``bash .ci/run`` on a clean clone, whose sign-off run extracts bitcell_tile" "Fri Dec 25 06:37:12 UTC 2026"}

    variable options [dict create \
        -corners {tt ss ff sf fs} \
        -temperatures {-40 27 100} \
        -steps 14 \
        -fit_steps 13 \
        -bound 0.01 \
        -snm_guard 0.025 \
        -jobs 2 \
        -table sizing/sizing.tcl \
        -folder build/bias/run \
        -doc doc/body_bias.rst]
}

proc bias::parse_options {arguments} {
    variable options
    set chosen $options
    if {[llength $arguments] % 2} {
        error "body_bias: options come in pairs: [dict keys $options]"
    }
    foreach {name value} $arguments {
        if {![dict exists $options $name]} {
            error "body_bias: unknown option $name, expected one of [dict keys $options]"
        }
        dict set chosen $name $value
    }

    variable supply
    foreach corner [dict get $chosen -corners] {
        if {![dict exists $supply $corner]} {
            error "body_bias: unknown corner $corner"
        }
    }
    foreach temperature [dict get $chosen -temperatures] {
        if {![string is double -strict $temperature]} {
            error "body_bias: temperature '$temperature' is not a number"
        }
    }
    foreach name {-steps -fit_steps -jobs} {
        set value [dict get $chosen $name]
        if {![string is integer -strict $value] || $value < 1} {
            error "body_bias: $name must be a positive whole number, not '$value'"
        }
    }
    if {[dict get $chosen -jobs] > 2} {
        error "body_bias: at most two ngspice runs at once, not [dict get $chosen -jobs]"
    }
    foreach name {-bound -snm_guard} {
        if {![string is double -strict [dict get $chosen $name]]} {
            error "body_bias: $name must be a number"
        }
    }
    return $chosen
}

proc bias::levels {steps} {
    variable grid
    set levels {}
    for {set step 0} {$step <= $steps} {incr step} {
        lappend levels [format %.2f [expr {$step * $grid}]]
    }
    return $levels
}

proc bias::read_sizes {path} {
    set table [table_read $path body_bias]
    set size [dict create]
    foreach key {pu_w pu_l pd_w pd_l ax_w ax_l vddc_write wa_hdr_w wa_hdr_l wa_clamp_w wa_clamp_l wa_pull_w wa_pull_l} {
        if {![dict exists $table $key]} {
            error "body_bias: the sizing table has no $key"
        }
        set value [dict get $table $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "body_bias: size $key = '$value' is not a positive number"
        }
        dict set size $key $value
    }
    return $size
}

# decks

proc bias::device {name type drain gate source body width length} {
    variable diffusion
    set area [format %.6g [expr {$width * $diffusion}]]
    set perimeter [format %.6g [expr {2 * ($width + $diffusion)}]]
    format "x%s %s %s %s %s sky130_fd_pr__%s_01v8 w=%s l=%s ad=%s as=%s pd=%s ps=%s" \
        $name $drain $gate $source $body $type $width $length $area $area $perimeter $perimeter
}

proc bias::deck_name {corner temperature} {
    string map {- m} "${corner}_$temperature"
}

proc bias::sweep_deck {corner temperature vdd sizes levels} {
    variable library
    variable diffusion
    variable sweep_step
    set name [deck_name $corner $temperature]
    set width [dict get $sizes ax_w]
    set length [dict get $sizes ax_l]
    set area [format %.6g [expr {$width * $diffusion}]]
    set perimeter [format %.6g [expr {2 * ($width + $diffusion)}]]

    set lines [list "" \
        "vsupply supply 0 $vdd" \
        "vbody body 0 0" \
        "" \
        "* access device at read bias" \
        [device read nfet read_drain supply 0 body $width $length] \
        "vread_drain read_drain 0 $vdd" \
        "" \
        "* access device junctions" \
        [device junction nfet junction_drain 0 junction_source body $width $length] \
        "vjunction_drain junction_drain 0 0" \
        "vjunction_source junction_source 0 0" \
        "" \
        "* the same device without diffusion areas, as the design review ran it" \
        "xbare bare_drain 0 bare_source body sky130_fd_pr__nfet_01v8 w=$width l=$length" \
        "vbare_drain bare_drain 0 0" \
        "vbare_source bare_source 0 0" \
        "" \
        "* parasitic npn of one access diffusion" \
        "xnpn npn_collector body npn_emitter 0 sky130_fd_pr__npn_05v5_W1p00L1p00 m=$area" \
        "vnpn_collector npn_collector 0 $vdd" \
        "vnpn_emitter npn_emitter 0 0" \
        "" \
        "* p-well diode of the same diffusion" \
        "xdiode body diode_cathode sky130_fd_pr__diode_pw2nd_05v5 area=$area perim=$perimeter" \
        "vdiode_cathode diode_cathode 0 0" \
        "" \
        "* corner factors of the npn saturation current and gain" \
        "vsaturation_factor saturation_factor 0 {1/sw_func_rdn**2}" \
        "vgain_factor gain_factor 0 {(sw_func_pw_rs*sw_pw_rs_mc)**2.2}" \
        "" \
        "* pull-down sink" \
        [device sink nfet sink_drain supply 0 0 [dict get $sizes pd_w] [dict get $sizes pd_l]] \
        "vsink_drain sink_drain 0 $vdd" \
        "" \
        "* half cell, wordline at vdd, bitline at ground, pull-up source at vdd" \
        "vinput input 0 0" \
        [device pullup pfet output input supply supply [dict get $sizes pu_w] [dict get $sizes pu_l]] \
        [device pulldown nfet output input 0 0 [dict get $sizes pd_w] [dict get $sizes pd_l]] \
        [device access nfet output supply 0 body $width $length] \
        "" \
        "* the same cell with its pull-up sources on VDDC behind the write assist, WA low," \
        "* input node forced, both bitlines at ground" \
        "vcolumn_input column_input 0 0" \
        [device column_pullup_out pfet column_output column_input column_vddc supply [dict get $sizes pu_w] [dict get $sizes pu_l]] \
        [device column_pulldown_out nfet column_output column_input 0 0 [dict get $sizes pd_w] [dict get $sizes pd_l]] \
        [device column_access_out nfet column_output supply 0 body $width $length] \
        [device column_pullup_in pfet column_input column_output column_vddc supply [dict get $sizes pu_w] [dict get $sizes pu_l]] \
        [device column_pulldown_in nfet column_input column_output 0 0 [dict get $sizes pd_w] [dict get $sizes pd_l]] \
        [device column_access_in nfet column_input supply 0 body $width $length] \
        [device header pfet column_vddc 0 supply supply [dict get $sizes wa_hdr_w] [dict get $sizes wa_hdr_l]] \
        [device clamp pfet column_vddc column_vddc supply supply [dict get $sizes wa_clamp_w] [dict get $sizes wa_clamp_l]] \
        [device pull nfet column_vddc 0 0 0 [dict get $sizes wa_pull_w] [dict get $sizes wa_pull_l]] \
        "" \
        "* write cell, q low at the start, bitline at vdd, bitline bar at ground," \
        "* pull-up sources on the assist level, n-well at vdd" \
        "vwordline wordline 0 0" \
        "vassist assist 0 [dict get $sizes vddc_write]" \
        [device write_pullup_q pfet write_q write_qb assist supply [dict get $sizes pu_w] [dict get $sizes pu_l]] \
        [device write_pullup_qb pfet write_qb write_q assist supply [dict get $sizes pu_w] [dict get $sizes pu_l]] \
        [device write_pulldown_q nfet write_q write_qb 0 0 [dict get $sizes pd_w] [dict get $sizes pd_l]] \
        [device write_pulldown_qb nfet write_qb write_q 0 0 [dict get $sizes pd_w] [dict get $sizes pd_l]] \
        [device write_access_q nfet supply wordline write_q body $width $length] \
        [device write_access_qb nfet 0 wordline write_qb body $width $length] \
        ".nodeset v(write_q)=0 v(write_qb)=$vdd"]

    lappend lines "" ".control" "set num_threads=1" "op" \
        "let saturation = v(saturation_factor)" \
        "let gain = v(gain_factor)" \
        "echo factor_row \$&saturation \$&gain" \
        "foreach vbb $levels" \
        "  alter vbody dc = \$vbb" \
        "  op" \
        "  let read = -i(vread_drain)" \
        "  let source = i(vjunction_source)" \
        "  let drain = i(vjunction_drain)" \
        "  let bare = i(vbare_drain)" \
        "  let emitter = i(vnpn_emitter)" \
        "  let collector = -i(vnpn_collector)" \
        "  let diode = i(vdiode_cathode)" \
        "  let sink = -i(vsink_drain)" \
        "  echo bias_row \$vbb \$&read \$&source \$&drain \$&bare \$&emitter \$&collector \$&diode \$&sink" \
        "  dc vinput 0 $vdd $sweep_step" \
        "  wrdata ${name}_butterfly_{\$vbb}.dat v(output)" \
        "  dc vcolumn_input 0 $vdd $sweep_step" \
        "  wrdata ${name}_column_{\$vbb}.dat v(column_output)" \
        "  dc vwordline 0 $vdd $sweep_step" \
        "  wrdata ${name}_write_{\$vbb}.dat v(write_q) v(write_qb)" \
        "end" "echo bias_done" ".endc"
    ngspice::deck "body bias sweep at $corner, $temperature C, $vdd V" \
        [list ".lib $library $corner" ".temp $temperature"] $lines body_bias
}

proc bias::fit_points {steps} {
    set points {}
    for {set step 0} {$step <= $steps} {incr step} {
        set body [format %.2f [expr {1.3 * $step / $steps - 1.0}]]
        lappend points [expr {$body eq "-0.00" ? "0.00" : $body}]
    }
    return $points
}

proc bias::fit_deck {sizes bodies} {
    variable library
    variable fit_drain
    variable supply
    variable shift_level
    set vdd [dict get $supply tt]
    set shifted [format %.6g [expr {$vdd - $shift_level}]]
    set width [dict get $sizes ax_w]
    set length [dict get $sizes ax_l]
    set lines [list "" \
        "vgate gate 0 1.8" \
        "vbody body 0 0" \
        [device fit nfet fit_drain gate 0 body $width $length] \
        "vfit_drain fit_drain 0 $fit_drain" \
        "" \
        "* one square micron of npn at 0.6 V base bias" \
        "xunit collector base unit_emitter 0 sky130_fd_pr__npn_05v5_W1p00L1p00" \
        "vcollector collector 0 1.8" \
        "vbase base 0 0.6" \
        "vunit_emitter unit_emitter 0 0" \
        "" \
        "* corner factors of the npn saturation current and gain" \
        "vsaturation_factor saturation_factor 0 {1/sw_func_rdn**2}" \
        "vgain_factor gain_factor 0 {(sw_func_pw_rs*sw_pw_rs_mc)**2.2}" \
        "" \
        "* access device at read bias with every node lowered by $shift_level V" \
        "vshift_gate shift_gate 0 $shifted" \
        "vshift_drain shift_drain 0 $shifted" \
        "vshift_source shift_source 0 -$shift_level" \
        [device shift nfet shift_drain shift_gate shift_source 0 $width $length] \
        "" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "let shift = -i(vshift_drain)" \
        "echo shift_row \$&shift" \
        "let emitter = i(vunit_emitter)" \
        "let collector = -i(vcollector)" \
        "let saturation = v(saturation_factor)" \
        "let gain = v(gain_factor)" \
        "echo npn_row \$&emitter \$&collector \$&saturation \$&gain" \
        "foreach vb $bodies" \
        "  alter vbody dc = \$vb" \
        "  alter vgate dc = 1.8" \
        "  op" \
        "  let vth = @m.xfit.msky130_fd_pr__nfet_01v8\[vth\]" \
        "  echo fit_row \$vb \$&vth" \
        "  dc vgate 0 1.2 0.002" \
        "  let drain = -i(vfit_drain)" \
        "  wrdata fit_{\$vb}.dat drain" \
        "end" \
        "echo bias_done" \
        ".endc"]
    ngspice::deck "body effect fit and npn hand calculation point at tt, 27 C" \
        [list ".lib $library tt" ".temp 27"] $lines body_bias
}

# runs

# each deck runs in a folder of its own, named after it
proc bias::deck_file {folder name file} {
    file join $folder $name $file
}

proc bias::deck_paths {folder name slot} {
    list [deck_file $folder $name $name.spice] [deck_file $folder $name $name.log]
}

# output

proc bias::read_log {path} {
    ngspice::read_log $path body_bias
}

# rows of one kind from an ngspice log, each a list of numbers of the given
# width; any line with the word error, a malformed row or a missing end mark
# fails
proc bias::parse_rows {text kind width} {
    set found [ngspice::error_lines $text {(^|\W)error\M}]
    if {[llength $found]} {
        lassign [lindex $found 0] number line
        error "body_bias: ngspice reported at line $number: $line"
    }
    set rows [ngspice::rows $text $kind $width body_bias]
    if {![regexp -line {^\s*bias_done(\s|$)} $text]} {
        error "body_bias: the ngspice run did not reach its end"
    }
    return $rows
}

proc bias::sweep_rows {text levels} {
    set rows [parse_rows $text bias_row 9]
    if {[llength $rows] != [llength $levels]} {
        error "body_bias: [llength $rows] sweep rows, [llength $levels] expected"
    }
    set table {}
    foreach row $rows level $levels {
        lassign $row vbb read source drain bare emitter collector diode sink
        if {abs($vbb - $level) > 1e-9} {
            error "body_bias: sweep row for $vbb V where $level V was expected"
        }
        lappend table [dict create vbb $level read $read source $source drain $drain bare $bare \
            emitter $emitter collector $collector diode $diode sink $sink]
    }
    return $table
}

# source-body voltages and model thresholds of the fit deck
proc bias::fit_rows {text bodies} {
    set rows [parse_rows $text fit_row 2]
    if {[llength $rows] != [llength $bodies]} {
        error "body_bias: [llength $rows] fit rows, [llength $bodies] expected"
    }
    set vsb {}
    set vth {}
    foreach row $rows body $bodies {
        lassign $row echoed threshold
        if {abs($echoed - $body) > 1e-9} {
            error "body_bias: fit row for $echoed V where $body V was expected"
        }
        lappend vsb [expr {-$body}]
        lappend vth $threshold
    }
    list $vsb $vth
}

# fit of equation (1)
#
# For a fixed 2 phi F the equation is linear in VTH0 and gamma, so the fit
# scans 2 phi F and solves the other two by least squares at each value.

proc bias::linear_fit {vsb vth phi2} {
    set count [llength $vsb]
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach source_body $vsb threshold $vth {
        set x [expr {sqrt($phi2 + $source_body) - sqrt($phi2)}]
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $threshold}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $threshold}]
    }
    set determinant [expr {$count * $sxx - $sx * $sx}]
    if {$determinant <= 0} {
        error "body_bias: the fit points do not span any body bias"
    }
    set gamma [expr {($count * $sxy - $sx * $sy) / $determinant}]
    set vth0 [expr {($sy - $gamma * $sx) / $count}]
    set residual 0.0
    foreach source_body $vsb threshold $vth {
        set x [expr {sqrt($phi2 + $source_body) - sqrt($phi2)}]
        set residual [expr {$residual + ($threshold - $vth0 - $gamma * $x) ** 2}]
    }
    list $vth0 $gamma $residual
}

proc bias::fit_body_effect {vsb vth} {
    if {[llength $vsb] != [llength $vth] || [llength $vsb] < 4} {
        error "body_bias: a fit needs at least four threshold points"
    }
    foreach value [concat $vsb $vth] {
        if {![string is double -strict $value]} {
            error "body_bias: fit point '$value' is not a number"
        }
    }
    set lowest [tcl::mathfunc::min {*}$vsb]

    # 2 phi F must keep every root real; the scan ends at 3 V, far above silicon's range
    set low [expr {max(-$lowest, 0.0) + 1e-4}]
    set high 3.0
    set count 600
    set best_index -1
    set best_residual Inf
    for {set index 0} {$index <= $count} {incr index} {
        set phi2 [expr {$low + ($high - $low) * $index / $count}]
        set residual [lindex [linear_fit $vsb $vth $phi2] 2]
        if {$residual < $best_residual} {
            set best_residual $residual
            set best_index $index
        }
    }
    if {$best_index == 0 || $best_index == $count} {
        error "body_bias: the best 2 phi F lies at the end of the scan, [format %.3f [expr {$low + ($high - $low) * $best_index / $count}]] V"
    }

    set step [expr {($high - $low) / $count}]
    set left [expr {$low + ($best_index - 1) * $step}]
    set right [expr {$low + ($best_index + 1) * $step}]
    set ratio [expr {(sqrt(5.0) - 1) / 2}]
    for {set iteration 0} {$iteration < 80} {incr iteration} {
        set inner_left [expr {$right - $ratio * ($right - $left)}]
        set inner_right [expr {$left + $ratio * ($right - $left)}]
        if {[lindex [linear_fit $vsb $vth $inner_left] 2] <= [lindex [linear_fit $vsb $vth $inner_right] 2]} {
            set right $inner_right
        } else {
            set left $inner_left
        }
    }
    set phi2 [expr {($left + $right) / 2}]
    lassign [linear_fit $vsb $vth $phi2] vth0 gamma residual
    dict create vth0 $vth0 gamma $gamma phi2 $phi2 \
        rms [expr {sqrt($residual / [llength $vsb])}]
}

# gate voltage at which the drain current first reaches the given current,
# interpolated on a logarithmic current scale
proc bias::constant_current_threshold {curve current} {
    set previous {}
    foreach point $curve {
        lassign $point gate drain
        if {$drain <= 0} {
            set previous {}
            continue
        }
        if {$drain >= $current} {
            if {![llength $previous]} {
                error "body_bias: the sweep starts above the threshold current"
            }
            lassign $previous gate0 drain0
            set t [expr {(log($current) - log($drain0)) / (log($drain) - log($drain0))}]
            return [expr {$gate0 + $t * ($gate - $gate0)}]
        }
        set previous $point
    }
    error "body_bias: the drain current never reaches [format %.3g $current] A"
}

# npn hand calculation
#
# Gummel-Poon with the kit's level 1 temperature laws: saturation current
# scaled by the energy gap and xti from tref, gain by tbf1 and tbf2, emission
# coefficient by tnf1 and tnf2, the Early effect of the reverse collector
# junction, and the simulator's gmin across the emitter junction, which
# carries most of the emitter current below 0.5 V at -40 C.

proc bias::model_value {text name} {
    if {![regexp -nocase "\\m$name\\s*=\\s*'?(\[-+0-9.eE\]+)" $text -> value]} {
        error "body_bias: npn model has no $name"
    }
    if {![string is double -strict $value]} {
        error "body_bias: npn model value $name = '$value' is not a number"
    }
    return $value
}

proc bias::npn_parameters {path} {
    if {![file isfile $path]} {
        error "body_bias: no kit bjt models at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {\.subckt\s+sky130_fd_pr__npn_05v5_W1p00L1p00\s.*?\.ends} $text subcircuit]} {
        error "body_bias: no sky130_fd_pr__npn_05v5_W1p00L1p00 in $path"
    }
    set parameters [dict create]
    foreach name {dkisnpn1x1 dkbfnpn1x1 is bf ise nf ne vaf xti eg tref tbf1 tbf2 tnf1 tnf2} {
        dict set parameters $name [model_value $subcircuit $name]
    }
    return $parameters
}

proc bias::npn_emitter_current {parameters base collector temperature saturation_factor gain_factor} {
    variable boltzmann_over_charge
    variable kelvin
    dict with parameters {}
    set absolute [expr {$temperature + $kelvin}]
    set nominal [expr {$tref + $kelvin}]
    set vt [expr {$boltzmann_over_charge * $absolute}]
    set dt [expr {$absolute - $nominal}]
    set factor [expr {($absolute / $nominal - 1) * $eg / $vt + $xti * log($absolute / $nominal)}]
    set saturation [expr {$is * $dkisnpn1x1 * $saturation_factor * exp($factor)}]
    set gain [expr {$bf * $dkbfnpn1x1 * $gain_factor * (1 + $tbf1 * $dt + $tbf2 * $dt * $dt)}]
    set emission [expr {$nf * (1 + $tnf1 * $dt + $tnf2 * $dt * $dt)}]
    set leakage [expr {$ise * exp($factor / $ne)}]
    set early [expr {$vaf / $gain_factor}]
    set base_collector [expr {$base - $collector}]

    set forward [expr {$saturation * (exp($base / ($emission * $vt)) - 1)}]
    set collector_current [expr {$forward * (1 - $base_collector / $early)}]
    set base_current [expr {$forward / $gain + $leakage * (exp($base / ($ne * $vt)) - 1) + 1e-12 * $base}]
    dict create emitter [expr {$collector_current + $base_current}] \
        collector $collector_current gain $gain saturation $saturation
}

# source junction of nfet_01v8
#
# BSIM4 with tempmod 0 and permod 1: area and sidewall saturation currents,
# the gate edge left out of the perimeter, scaled by its own energy gap law
# from tnom, and the simulator's gmin across the junction.

proc bias::junction_parameters {path} {
    if {![file isfile $path]} {
        error "body_bias: no kit fet models at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set start [string first ".subckt  sky130_fd_pr__nfet_01v8  " $text]
    if {$start < 0} {
        error "body_bias: no sky130_fd_pr__nfet_01v8 in $path"
    }
    set block [string range $text $start [string first ".ends" $text $start]]
    set parameters [dict create]
    foreach name {jss jsws njs xtis tnom} {
        dict set parameters $name [model_value $block $name]
    }
    return $parameters
}

proc bias::energy_gap {absolute} {
    expr {1.16 - 7.02e-4 * $absolute * $absolute / ($absolute + 1108.0)}
}

proc bias::junction_current {parameters width base temperature} {
    variable boltzmann_over_charge
    variable kelvin
    variable diffusion
    dict with parameters {}
    set absolute [expr {$temperature + $kelvin}]
    set nominal [expr {$tnom + $kelvin}]
    set vt [expr {$boltzmann_over_charge * $absolute}]
    set vt_nominal [expr {$boltzmann_over_charge * $nominal}]
    set factor [expr {exp(([energy_gap $nominal] / $vt_nominal - [energy_gap $absolute] / $vt \
        + $xtis * log($absolute / $nominal)) / $njs)}]
    set area [expr {$width * $diffusion * 1e-12}]
    set sidewall [expr {2 * $diffusion * 1e-6 + $width * 1e-6}]
    set saturation [expr {($area * $jss + $sidewall * $jsws) * $factor}]
    expr {$saturation * (exp($base / ($njs * $vt)) - 1) + 1e-12 * $base}
}

# BSIM4 falls back to a fixed 1e-14 A saturation current, with no temperature
# law, for a junction drawn with neither area nor perimeter
proc bias::bare_junction_current {base temperature emission} {
    variable boltzmann_over_charge
    variable kelvin
    set vt [expr {$boltzmann_over_charge * ($temperature + $kelvin)}]
    expr {1e-14 * (exp($base / ($emission * $vt)) - 1) + 1e-12 * $base}
}

# a sweep that stopped short, as after a failed step, must not pass for a whole one
proc bias::check_span {name curve low high} {
    variable sweep_step
    set first [lindex $curve 0 0]
    set last [lindex $curve end 0]
    if {abs($first - $low) > $sweep_step || abs($last - $high) > $sweep_step} {
        error "body_bias: $name runs from $first to $last V, not $low to $high V"
    }
}

# read current at tt 27 C against the same device with every node lowered by
# the body level, which puts its body at ground
proc bias::check_shift {sweeps levels shifted} {
    variable shift_level
    variable shift_tolerance
    if {![dict exists $sweeps "tt 27"]} {
        error "body_bias: the read current check needs the tt corner at 27 C"
    }
    set point [sweep_point $sweeps "tt 27" $levels [format %.2f $shift_level]]
    compare "the read current at tt 27 C, $shift_level V" $shifted [dict get $point read] $shift_tolerance
    dict get $point read
}

# both constructions of the read SNM, which must agree
proc bias::read_snm {curve where} {
    variable snm_agreement
    set margin [snm::largest_square $curve $curve]
    set rotated [snm::rotated_axis $curve $curve]
    if {abs($margin - $rotated) > $snm_agreement} {
        error "body_bias: read SNM at $where is [millivolts $margin] mV by the largest square and [millivolts $rotated] mV by the rotated axis"
    }
    list $margin $rotated
}

# write margin
#
# The wordline steps up from a stored state with Q low, so the cell is
# bistable up to the first point at which Q stands above QB, and that point
# is taken without interpolation.

proc bias::write_margin {curve_q curve_qb vdd} {
    if {[llength $curve_q] != [llength $curve_qb]} {
        error "body_bias: the write sweep holds [llength $curve_q] points of Q and [llength $curve_qb] of QB"
    }
    check_span "the write sweep" $curve_q 0 $vdd
    lassign [lindex $curve_q 0] - q
    lassign [lindex $curve_qb 0] - qb
    if {!($qb > 0.1 && $q < 0.5 * $qb)} {
        error "body_bias: the write sweep does not start with Q low (Q $q V, QB $qb V)"
    }
    set trip ""
    foreach point_q $curve_q point_qb $curve_qb {
        lassign $point_q wordline q
        lassign $point_qb wordline_qb qb
        if {abs($wordline - $wordline_qb) > 1e-9} {
            error "body_bias: the write sweep of Q and QB differ at $wordline V"
        }
        if {$trip eq "" && $q > $qb} {
            set trip $wordline
        } elseif {$trip ne "" && $q <= $qb} {
            error "body_bias: the cell flips back at wordline $wordline V"
        }
    }
    if {$trip eq ""} {
        return -code error -errorcode {BODY_BIAS NO_FLIP} "body_bias: the cell does not flip with the wordline at $vdd V"
    }
    expr {$vdd - $trip}
}

# current into a storage node held low
#
# The kit models the n+ to p-well junction twice, as the nfet_01v8 drain
# junction and as the pw2nd_05v5 diode, and the diode carries more than twice
# the current at 100 C, so the larger one is taken. The npn emitter current
# adds to it.
proc bias::injected {point} {
    expr {max([dict get $point drain], [dict get $point diode]) + [dict get $point emitter]}
}

# level choice
#
# Each row is one corner, temperature and level: vbb, read, injected (junction
# plus npn emitter current into one storage-node diffusion), sink, write with
# its write limit, and snm and column with their limit where the read SNM row
# applies (empty otherwise). snm is taken with the pull-up sources at VDD and
# column with them on VDDC behind the write-assist header. A write of none
# means that the cell did not flip. A level is admitted when the injected
# current stays within bound times the sink current at every corner, the
# worst read SNM clears its limit by the guard, the worst column read SNM
# meets its limit and every write margin meets its limit. Of the admitted
# levels the one with the highest worst-corner read current wins, the lower
# level on a tie.

proc bias::number_field {row key vbb} {
    if {![dict exists $row $key] || ![string is double -strict [dict get $row $key]]} {
        error "body_bias: row at $vbb V has no numeric $key"
    }
    dict get $row $key
}

proc bias::summarize {rows} {
    set levels [dict create]
    foreach row $rows {
        if {![dict exists $row vbb] || ![string is double -strict [dict get $row vbb]]} {
            error "body_bias: row '$row' has no numeric vbb"
        }
        set vbb [format %.3f [dict get $row vbb]]
        foreach key {read injected sink} {
            set $key [number_field $row $key $vbb]
        }
        if {$sink <= 0} {
            error "body_bias: row at $vbb V has no sink current"
        }
        set where [expr {[dict exists $row corner] ? "[dict get $row corner] [dict get $row temperature]" : ""}]
        set ratio [expr {$injected / $sink}]
        if {![dict exists $levels $vbb]} {
            dict set levels $vbb [dict create ratio -Inf ratio_at "" read Inf read_at "" \
                margin Inf margin_at "" snm "" column_margin Inf column_at "" column "" \
                write_margin Inf write_at "" write "" points {}]
        }
        set level [dict get $levels $vbb]
        if {$where in [dict get $level points]} {
            error "body_bias: two rows for $where at $vbb V"
        }
        dict lappend level points $where
        if {$ratio > [dict get $level ratio]} {
            dict set level ratio $ratio
            dict set level ratio_at $where
        }
        if {$read < [dict get $level read]} {
            dict set level read $read
            dict set level read_at $where
        }
        if {[dict exists $row snm] && [dict get $row snm] ne "" \
                && [dict exists $row limit] && [dict get $row limit] ne ""} {
            set snm [number_field $row snm $vbb]
            set margin [expr {$snm - [number_field $row limit $vbb]}]
            if {$margin < [dict get $level margin]} {
                dict set level margin $margin
                dict set level margin_at $where
                dict set level snm $snm
            }
            set column [number_field $row column $vbb]
            set column_margin [expr {$column - [dict get $row limit]}]
            if {$column_margin < [dict get $level column_margin]} {
                dict set level column_margin $column_margin
                dict set level column_at $where
                dict set level column $column
            }
        }
        if {![dict exists $row write]} {
            error "body_bias: row at $vbb V has no write margin"
        }
        set write_limit [number_field $row write_limit $vbb]
        if {[dict get $row write] eq "none"} {
            set write_margin -Inf
        } else {
            set write_margin [expr {[number_field $row write $vbb] - $write_limit}]
        }
        if {$write_margin < [dict get $level write_margin]} {
            dict set level write_margin $write_margin
            dict set level write_at $where
            dict set level write [dict get $row write]
        }
        dict set levels $vbb $level
    }
    return $levels
}

proc bias::choose {rows bound guard} {
    set levels [summarize $rows]
    if {![dict size $levels]} {
        error "body_bias: no levels to choose from"
    }
    set best ""
    set refusals {}
    set refused [dict create]
    set expected ""
    foreach vbb [lsort -real [dict keys $levels]] {
        set level [dict get $levels $vbb]
        set points [lsort [dict get $level points]]
        if {$expected eq ""} {
            set expected $points
            set first $vbb
        } elseif {$points ne $expected} {
            error "body_bias: level $vbb V was swept at {[join $points {, }]} but level $first V at {[join $expected {, }]}"
        }
        if {[dict get $level snm] eq ""} {
            error "body_bias: level $vbb V has no read SNM"
        }
        if {[dict get $level ratio] > $bound} {
            set figure "[format %.3g [expr {100 * [dict get $level ratio]}]]% of the sink"
            lappend refusals "$vbb V: injected current $figure at [dict get $level ratio_at]"
            dict set refused $vbb [list "injected current" $figure [dict get $level ratio_at]]
            continue
        }
        if {[dict get $level margin] < $guard} {
            set figure "[format %.1f [expr {1000 * [dict get $level snm]}]] mV, [format %.1f [expr {1000 * [dict get $level margin]}]] mV from its limit"
            lappend refusals "$vbb V: read SNM $figure at [dict get $level margin_at]"
            dict set refused $vbb [list "read SNM" $figure [dict get $level margin_at]]
            continue
        }
        if {[dict get $level column_margin] < 0} {
            set figure "[format %.1f [expr {1000 * [dict get $level column]}]] mV, [format %.1f [expr {-1000 * [dict get $level column_margin]}]] mV below its limit"
            lappend refusals "$vbb V: column read SNM $figure at [dict get $level column_at]"
            dict set refused $vbb [list "column read SNM" $figure [dict get $level column_at]]
            continue
        }
        if {[dict get $level write_margin] < 0} {
            set write [dict get $level write]
            set figure [expr {$write eq "none" ? "no flip" : "[format %.1f [expr {1000 * $write}]] mV"}]
            lappend refusals "$vbb V: write margin $figure at [dict get $level write_at]"
            dict set refused $vbb [list "write margin" $figure [dict get $level write_at]]
            continue
        }
        if {$best eq "" || [dict get $level read] > [dict get $levels $best read]} {
            set best $vbb
        }
    }
    if {$best eq ""} {
        error "body_bias: no level meets the limits: [join $refusals {; }]"
    }
    dict create vbb [expr {double($best)}] level [dict get $levels $best] \
        levels $levels refusals $refusals refused $refused
}

# report

proc bias::engineering {value unit} {
    set magnitude [expr {abs($value)}]
    if {$magnitude < 1e-18} {
        return "0"
    }
    foreach {scale prefix} {1 "" 1e-3 m 1e-6 u 1e-9 n 1e-12 p 1e-15 f} {
        if {$magnitude >= $scale} {
            return "[format %.3g [expr {$value / $scale}]] $prefix$unit"
        }
    }
    return "[format %.3g [expr {$value / 1e-18}]] a$unit"
}

proc bias::table {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule [string trimright [join [lmap cell $header width $widths {format "%-*s" $width $cell}] "  "]] $rule]
    foreach row $rows {
        lappend lines [string trimright [join [lmap cell $row width $widths {format "%-*s" $width $cell}] "  "]]
    }
    lappend lines $rule
    join $lines \n
}

proc bias::percent {value} {
    format %.3g [expr {100.0 * $value}]
}

proc bias::share {value} {
    expr {$value < 1e-5 ? "<0.001" : [percent $value]}
}

proc bias::millivolts {value} {
    format %.1f [expr {1000.0 * $value}]
}

proc bias::compare {label simulated expected tolerance} {
    if {$expected <= 0 || abs($simulated / $expected - 1) > $tolerance} {
        error "body_bias: $label is [engineering $simulated A] simulated against [engineering $expected A] calculated"
    }
}

proc bias::write_decks {folder sizes levels bodies corners temperatures} {
    variable supply
    ngspice::prepare [file join $folder fit] fit.spice [fit_deck $sizes $bodies] body_bias
    set runs {}
    foreach corner $corners {
        foreach temperature $temperatures {
            set vdd [dict get $supply $corner]
            set limit [snm_limit $corner $temperature]
            set name [deck_name $corner $temperature]
            ngspice::prepare [file join $folder $name] $name.spice \
                [sweep_deck $corner $temperature $vdd $sizes $levels] body_bias
            lappend runs [dict create corner $corner temperature $temperature vdd $vdd limit $limit name $name]
        }
    }
    return $runs
}

proc bias::snm_limit {corner temperature} {
    variable snm_limits
    set group [expr {$corner eq "tt" ? "tt" : "skewed"}]
    dict for {point limit} [dict get $snm_limits $group] {
        if {$point == $temperature} {
            return $limit
        }
    }
    return ""
}

# page

proc bias::caption {text} {
    variable page_run
    return "$text, from run $page_run.\n"
}

proc bias::sweep_point {sweeps key levels level} {
    set index [lsearch $levels $level]
    if {![dict exists $sweeps $key] || $index < 0} {
        error "body_bias: no sweep point at $key, $level V"
    }
    lindex [dict get $sweeps $key] $index
}

proc bias::spread {values} {
    list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]
}

proc bias::where {key} {
    lassign $key corner temperature
    return "$corner $temperature C"
}

proc bias::range_text {low high format unit} {
    set low [format $format $low]
    set high [format $format $high]
    set space [expr {$unit eq "%" ? "" : " "}]
    expr {$low eq $high ? "$low$space$unit" : "$low to $high$space$unit"}
}

# levels shown on the page, ground and those near the chosen level
proc bias::page_levels {levels chosen} {
    set shown [list [lindex $levels 0]]
    foreach level [lrange $levels 1 end] {
        if {abs($level - $chosen) <= 0.15 + 1e-9} {
            lappend shown $level
        }
    }
    return $shown
}

proc bias::document {data} {
    variable shift_level
    variable shift_tolerance
    variable supply
    variable diffusion
    variable grid
    variable sweep_step
    variable snm_agreement
    variable write_limit
    variable fit_drain
    variable boltzmann_over_charge
    variable kelvin
    variable page_run
    variable extraction_run
    dict with data {}

    set vbb [format %.2f [dict get $choice vbb]]
    set length [dict get $sizes ax_l]
    set width [dict get $sizes ax_w]
    set shown [page_levels $levels $vbb]
    set header [list corner "T (C)" {*}$shown]
    set perimeter [expr {2 * ($width + $diffusion)}]
    set bound [dict get $options -bound]
    set guard [dict get $options -snm_guard]
    set skewed {}
    foreach corner [dict keys $supply] {
        if {$corner ne "tt"} {
            lappend skewed $corner
        }
    }

    set page {}
    lappend page ".. generated by sizing/body_bias.tcl, which writes this page at the end of each run" ""
    lappend page "Body bias" "=========" ""
    lappend page "The access devices of each row sit in an isolated p-well strip inside deep n-well. The strip is held at ground in standby and forward-biased to VBB while its row is accessed, which lowers the access threshold and raises the read current. sizing/body_bias.tcl derives VBB from ngspice runs on the sky130 models, writes it as the vbb key of sizing/sizing.tcl and writes this page from the same run." ""
    lassign $extraction_run extraction extraction_command extraction_date
    lappend page ".. list-table:: Runs" "   :header-rows: 1" "   :widths: 10 64 26" ""
    foreach {name run_command started} [list Run Command Started $page_run "``$command``" $date \
            $extraction $extraction_command $extraction_date] {
        lappend page "   * - $name" "     - $run_command" "     - $started"
    }
    lappend page ""
    lappend page "Every figure on this page comes from run $page_run, except the extracted diffusions in the Method section, which come from run $extraction. Run $page_run used $version with the sky130A combined model library, one thread per run and at most [dict get $options -jobs] runs at a time. It took the sizes that $table held at its start, pull-up [dict get $sizes pu_w]/[dict get $sizes pu_l], pull-down [dict get $sizes pd_w]/[dict get $sizes pd_l] and access $width/$length um with a write-assist level of [dict get $sizes vddc_write] V, made $runs ngspice runs in [format %.0f $seconds] s and wrote VBB $vbb V to $table." ""
    lappend page "The tables on this page show the grounded body and the levels within 0.15 V of the chosen one. [dict get $options -folder]/report.rst holds every level and corner after a run." ""

    lappend page "Method" "------" ""
    set corner_supply [lmap corner $skewed {dict get $supply $corner}]
    lappend page "The script writes one deck for the fit and one for each process corner ([join [dict keys $supply] {, }]) at each temperature ([join [dict get $options -temperatures] {, }] C). VDD is [dict get $supply tt] V at tt and [lindex $corner_supply 0] V at the other corners. Each corner deck steps the body from 0 to [lindex $levels end] V in [format %.0f [expr {1000 * $grid}]] mV steps and records the figures below. Every MOS device carries the drain and source areas and perimeters of the kit symbol, with $diffusion um of diffusion beside the gate, [format %.4g $area] um2 and [format %.4g $perimeter] um for an access diffusion. The extraction of bitcell_tile in run $extraction, with 0.42/0.4 access devices, gives 0.1197 um2 and 1.41 um for each access diffusion, or 0.285 um beside the gate, so the areas here are about 2% larger than those the benches see." ""
    lappend page ".. list-table::" "   :header-rows: 1" "   :widths: 22 78" ""
    foreach {figure circuit} [list \
        Figure Circuit \
        "Read current" "Access device with gate and drain at VDD, source at ground and body at VBB." \
        "Junction current" "Access device with drain, gate and source at ground and body at VBB. The source-body and drain-body currents are read apart." \
        "No-area junction" "The same device drawn without areas and perimeters, as the design review ran it." \
        "pw2nd diode" "sky130_fd_pr__diode_pw2nd_05v5 of the same area and perimeter, anode at VBB and cathode at ground." \
        "NPN current" "sky130_fd_pr__npn_05v5_W1p00L1p00 scaled by its instance multiplier to one diffusion's area, base at VBB, emitter at ground and collector at VDD. The emitter is the n+ diffusion, the base the isolated p-well and the collector the deep n-well." \
        "Sink current" "Pull-down with gate and drain at VDD." \
        "Injected current" "The larger of the drain junction current and the pw2nd diode current, plus the NPN emitter current. All of it flows into a storage node held at ground." \
        "Read SNM" "Half cell with the wordline at VDD, body at VBB, bitline at ground and pull-up source at VDD. Its transfer curve is swept from 0 to VDD in [format %.0f [expr {1000 * $sweep_step}]] mV steps, and the SNM is the largest square of the butterfly formed by the curve and its mirror image." \
        "Column read SNM" "The same with both halves of the cell present, one storage node forced, and the pull-up sources on a VDDC line of their own. The write-assist header ([dict get $sizes wa_hdr_w]/[dict get $sizes wa_hdr_l]) drives that line from VDD with WA low, beside the clamp ([dict get $sizes wa_clamp_w]/[dict get $sizes wa_clamp_l]) and the pull ([dict get $sizes wa_pull_w]/[dict get $sizes wa_pull_l]), as in bitcell_tile. This is the read column of sizing/cell_ratio.tcl." \
        "Write margin" "Cell storing Q low with the bitline at VDD, the bitline bar at ground, the pull-up sources at the write-assist level and the n-well at VDD. The wordline rises in [format %.0f [expr {1000 * $sweep_step}]] mV steps, and the margin is VDD less the first wordline voltage at which Q stands above QB."] {
        lappend page "   * - $figure" "     - $circuit"
    }
    lappend page ""
    lappend page "Both halves of the cell are the same circuit without mismatch, so one transfer curve serves as both halves of the butterfly. Each read SNM is also taken by the rotated-axis construction of bench/snm.tcl, and the run fails where the two differ by more than [format %.0f [expr {1000 * $snm_agreement}]] mV. The run also fails where a junction or NPN current differs by more than 10% from its hand calculation, where a sweep stops short of its range, or where ngspice reports an error." ""

    # fit
    lappend page "Body effect fit" "---------------" ""
    lappend page "Equation (1) of A 4-Kb 667-MHz CMOS SRAM Using Dynamic Threshold Voltage Wordline Transistors (section 2) gives the threshold over the source-body voltage as Vth = Vth0 + gamma (sqrt(2 phi F + VSB) - sqrt(2 phi F)). The fit deck biases the $width/$length access device at tt 27 C with its drain at [format %.0f [expr {1000 * $fit_drain}]] mV and steps VSB from [format %.1f [tcl::mathfunc::max {*}$vsb]] V of reverse bias to [format %.1f [expr {-[tcl::mathfunc::min {*}$vsb]}]] V of forward bias. Two thresholds are read at each step. The model threshold is the BSIM4 vth of the operating point with the gate at 1.8 V. The constant-current threshold is the gate voltage at which the drain current reaches 100 nA times W/L, here [engineering $criterion A], in a gate sweep of 2 mV steps. For a fixed 2 phi F the equation is linear in Vth0 and gamma, so the fit scans 2 phi F and solves the other two by least squares at each value." ""
    set fit_rows {}
    set differences {}
    foreach source_body $vsb model $vth_model current $vth_current {
        lappend differences [expr {1000 * ($current - $model)}]
        lappend fit_rows [list [format %.2f [expr {$source_body + 0.0}]] [format %.4f $model] [format %.4f $current] \
            [format %+.1f [lindex $differences end]]]
    }
    lappend page [caption "Threshold of nfet_01v8 $width/$length over VSB at tt 27 C"] \
        [table {"VSB (V)" "model vth (V)" "constant current (V)" "difference (mV)"} $fit_rows] ""
    set fit_summary {}
    foreach {label fit} [list "model vth" $fit_model "constant current" $fit_current] {
        lappend fit_summary [list $label [format %.4f [dict get $fit vth0]] [format %.4f [dict get $fit gamma]] \
            [format %.4f [dict get $fit phi2]] [format %.2f [expr {1000 * [dict get $fit rms]}]]]
    }
    lappend page [caption "Fit of equation (1)"] \
        [table {"threshold" "VTH0 (V)" "gamma (V^0.5)" "2 phi F (V)" "rms error (mV)"} $fit_summary] ""
    set gamma [dict get $fit_model gamma]
    set phi2 [dict get $fit_model phi2]
    lassign [spread [lmap value $differences {expr {abs($value)}}]] low high
    set sentences [list "The model threshold gives a gamma of [format %.2f $gamma] V^0.5 and a 2 phi F of [format %.2f $phi2] V with an rms error of [format %.1f [expr {1000 * [dict get $fit_model rms]}]] mV, and the constant-current threshold gives [format %.2f [dict get $fit_current gamma]] V^0.5 and [format %.2f [dict get $fit_current phi2]] V."]
    if {$high - $low < 5} {
        lappend sentences "The two thresholds differ by [range_text $low $high %.0f mV] over the whole range, a nearly constant offset, so the body effect does not depend on the definition."
    } else {
        lappend sentences "The two thresholds differ by [range_text $low $high %.0f mV], an offset that changes over the range, so the two fits agree on gamma within [format %.0f [expr {100 * abs([dict get $fit_current gamma] / $gamma - 1)}]]% but not on 2 phi F."
    }
    set gamma_place [expr {$gamma < 0.3 ? "below" : $gamma > 0.4 ? "above" : "inside"}]
    set phi_place [expr {$phi2 < 0.5 ? "below" : $phi2 > 0.7 ? "above" : "inside"}]
    if {$gamma_place eq $phi_place} {
        set places "both lie $gamma_place these ranges"
    } else {
        set places "the fitted gamma lies $gamma_place its range and the fitted 2 phi F $phi_place its own"
    }
    lappend sentences "Section 2.1 of the reference paper expects gamma between 0.3 and 0.4 V^0.5 and 2 phi F between 0.5 and 0.7 V, and $places."
    lappend sentences "By the paper's argument the lowest threshold lies at a forward bias equal to 2 phi F, [format %.2f $phi2] V for nfet_01v8. Equation (1) does not extend past that bias, so the sweeps below use the model's own currents at every level."
    lappend page [join $sentences " "] ""

    # sweep
    lappend page "Level sweep" "-----------" ""
    lappend page "The read SNM limits are 150 mV at tt 27 C (row read_snm_tt) and 80 mV at the four skewed corners at every temperature (row read_snm_corners). The tt points at other temperatures have no limit and are shown for reference. The write margin limit is [format %.0f [expr {1000 * $write_limit}]] mV at every corner and temperature (row write_margin)." ""
    set read_rows {}
    set ratio_rows {}
    set snm_rows {}
    set column_rows {}
    set write_rows {}
    dict for {key sweep} $sweeps {
        set points [lmap level $shown {sweep_point $sweeps $key $levels $level}]
        lappend read_rows [concat $key [lmap point $points {format %.1f [expr {1e6 * [dict get $point read]}]}]]
        lappend ratio_rows [concat $key [lmap point $points {
            share [expr {[injected $point] / [dict get $point sink]}]}] \
            [format %.1f [expr {1e6 * [dict get [lindex $sweep 0] sink]}]]]
        lappend snm_rows [concat $key [lmap level $shown {millivolts [dict get $snm_table "$key $level"]}]]
        lappend column_rows [concat $key [lmap level $shown {millivolts [dict get $column_table "$key $level"]}]]
        lappend write_rows [concat $key [lmap level $shown {
            set write [dict get $write_table "$key $level"]
            expr {$write eq "none" ? "none" : [millivolts $write]}}]]
    }
    lappend page [caption "Access device read current (uA) over VBB (V)"] [table $header $read_rows] ""
    lappend page "The fit deck takes the read current at tt 27 C once more on a device whose nodes are all lowered by $shift_level V, so that its body sits at ground and its source at -$shift_level V. It carries [format %.2f [expr {1e6 * $shift_read}]] uA against [format %.2f [expr {1e6 * $shift_direct}]] uA in the sweep at $shift_level V, and the run fails where the two differ by more than [format %.1f [expr {100 * $shift_tolerance}]]%. The check would catch a body bias of the wrong sign or on the wrong level." ""
    lappend page [caption "Injected current over the pull-down sink current (%) over VBB (V), with the sink current. Shares below 0.001% are shown as <0.001"] \
        [table [concat $header {"sink (uA)"}] $ratio_rows] ""
    lappend page [caption "Read SNM (mV) over VBB (V), pull-up sources at VDD"] [table $header $snm_rows] ""
    lappend page [caption "Column read SNM (mV) over VBB (V), pull-up sources on VDDC behind the write assist"] [table $header $column_rows] ""
    lappend page [caption "Write margin (mV) over VBB (V), with the pull-up sources at [dict get $sizes vddc_write] V (none where the cell does not flip)"] \
        [table $header $write_rows] ""

    set snm_drop {}
    set write_rise {}
    set read_gain {}
    dict for {key sweep} $sweeps {
        set ground [lindex $sweep 0]
        set point [sweep_point $sweeps $key $levels $vbb]
        lappend snm_drop [expr {1000 * ([dict get $snm_table "$key [lindex $levels 0]"] - [dict get $snm_table "$key $vbb"])}]
        set before [dict get $write_table "$key [lindex $levels 0]"]
        set after [dict get $write_table "$key $vbb"]
        if {$before ne "none" && $after ne "none"} {
            lappend write_rise [expr {1000 * ($after - $before)}]
        }
        lappend read_gain [expr {100 * ([dict get $point read] / [dict get $ground read] - 1)}]
    }
    set sentences [list "From 0 to $vbb V the read SNM falls by [range_text {*}[spread $snm_drop] %.0f mV] and the read current rises by [range_text {*}[spread $read_gain] %.1f %]."]
    if {[llength $write_rise]} {
        lappend sentences "The write margin rises by [range_text {*}[spread $write_rise] %.0f mV] over the same span, because forward bias strengthens the access device in a write as it does in a read."
    }
    lappend page [join $sentences " "] ""

    # choice
    lappend page "Choice of VBB" "-------------" ""
    lappend page "A level is admitted when it meets three conditions at every corner and temperature." ""
    lappend page ".. list-table::" "   :header-rows: 1" "   :widths: 25 75" ""
    foreach {condition rule} [list \
        Condition Bound \
        Injection "The injected current is at most [percent $bound]% of the pull-down's sink current. In a square-law estimate the low node then rises by about [format %.2g [expr {50 * $bound}]]% of the pull-down's gate overdrive, a few millivolts." \
        "Read SNM" "The read SNM exceeds its limit by at least [millivolts $guard] mV, the read guard of sizing/cell_ratio.tcl, and the column read SNM meets the limit. The column read here puts one half cell behind the header, a lighter test than the column read of sizing/cell_ratio.tcl, which sizes the pull-up for the extracted tile." \
        "Write margin" "The write margin is at least [format %.0f [expr {1000 * $write_limit}]] mV."] {
        lappend page "   * - $condition" "     - $rule"
    }
    lappend page ""
    lappend page "Of the admitted levels, the one with the highest worst-corner read current is chosen, and the lower level on a tie." ""
    set choice_rows {}
    dict for {level summary} [dict get $choice levels] {
        set write [dict get $summary write]
        lappend choice_rows [list [format %.2f $level] [share [dict get $summary ratio]] [dict get $summary ratio_at] \
            [millivolts [dict get $summary snm]] [dict get $summary margin_at] \
            [millivolts [dict get $summary column]] [dict get $summary column_at] \
            [expr {$write eq "none" ? "none" : [millivolts $write]}] [dict get $summary write_at] \
            [format %.1f [expr {1e6 * [dict get $summary read]}]] [dict get $summary read_at]]
    }
    lappend page [caption "Worst point of each level"] \
        [table {"VBB (V)" "injected (%)" "at" "SNM (mV)" "at" "column SNM (mV)" "at" "write (mV)" "at" "read (uA)" "at"} $choice_rows] ""
    set refusal_rows {}
    dict for {level refusal} [dict get $choice refused] {
        lappend refusal_rows [list [format %.2f $level] {*}$refusal]
    }
    if {[llength $refusal_rows]} {
        lappend page [caption "Levels refused, with the first condition each fails and its worst point"] \
            [table {"VBB (V)" "condition" "worst figure" "at"} $refusal_rows] ""
    }

    set level [dict get $choice level]
    set worst_key [dict get $level read_at]
    set worst_ground [dict get [lindex [dict get $sweeps $worst_key] 0] read]
    set sentences [list "The chosen level is $vbb V."]
    set above [lindex $levels [expr {[lsearch $levels $vbb] + 1}]]
    if {$above ne "" && [dict exists [dict get $choice refused] [format %.3f $above]]} {
        lassign [dict get [dict get $choice refused] [format %.3f $above]] condition figure at
        lappend sentences "The level above it, $above V, is refused by its $condition at [where $at]."
    }
    lappend sentences "At $vbb V the worst read SNM is [millivolts [dict get $level snm]] mV at [where [dict get $level margin_at]], the worst column read SNM [millivolts [dict get $level column]] mV at [where [dict get $level column_at]], the worst injected current [share [dict get $level ratio]]% of the sink at [where [dict get $level ratio_at]] and the worst write margin [millivolts [dict get $level write]] mV at [where [dict get $level write_at]]."
    lappend sentences "The worst-corner read current, at [where $worst_key], rises from [format %.1f [expr {1e6 * $worst_ground}]] uA with a grounded body to [format %.1f [expr {1e6 * [dict get $level read]}]] uA, a gain of [format %.1f [expr {100 * ([dict get $level read] / $worst_ground - 1)}]]%."
    if {[dict exists $sweeps "tt 27"]} {
        set sweep [dict get $sweeps "tt 27"]
        set ground [dict get [lindex $sweep 0] read]
        set point [sweep_point $sweeps "tt 27" $levels $vbb]
        set gain [expr {100 * ([dict get $point read] / $ground - 1)}]
        set top [expr {100 * ([dict get [lindex $sweep end] read] / $ground - 1)}]
        lappend sentences "At tt 27 C it rises from [format %.1f [expr {1e6 * $ground}]] uA to [format %.1f [expr {1e6 * [dict get $point read]}]] uA, a gain of [format %.1f $gain]%."
    }
    lappend page [join $sentences " "] ""

    if {[dict exists $sweeps "tt 27"]} {
        set row_current [expr {64e6 * ([injected $point] - [dict get $point collector])}]
        set sentences [list "Two stretch rows of the specification depend on this level."]
        lappend sentences "Row read_current_gain asks for 30% at tt, which the chosen level [expr {$gain >= 30 ? "reaches" : "does not reach"}] with [format %.1f $gain]%, and the highest level of the sweep, [lindex $levels end] V, gives [format %.1f $top]%."
        lappend sentences "Row body_current allows 2 uA per accessed row at tt. Counting 64 diffusions per row (16 cells with two access devices of two diffusions each), the junction and NPN base currents at tt 27 C come to [format %.2g $row_current] uA at $vbb V, [expr {$row_current <= 2 ? "within" : "above"}] the row's limit. That count is an upper bound. The page Body settling and body current explains why and gives the figure of the bench body_current on the extracted row16. The locked row names the macro and stays in signoff/pending until the macro's bench is written."
        lappend page [join $sentences " "] ""
    }

    # junction and temperature
    lappend page "Junction current and temperature" "--------------------------------" ""
    variable review_figures
    set review $review_figures
    set review_rows {}
    set review_error 0
    foreach {figure temperature at expected} $review {
        set point [sweep_point $sweeps "tt $temperature" $levels $at]
        switch -glob -- $figure {
            "*no area" {set value [expr {[dict get $point bare] * 2}]}
            "*with area" {set value [expr {[dict get $point source] + [dict get $point drain]}]}
            default {set value [expr {[dict get $point collector] / $area}]}
        }
        if {$expected ne "" && [string match "*no area" $figure]} {
            set review_error [expr {max($review_error, abs($value / $expected - 1))}]
        }
        lappend review_rows [list $figure $temperature $at \
            [expr {$expected eq "" ? "" : [engineering $expected A]}] [engineering $value A]]
    }
    set cold [sweep_point $sweeps "tt -40" $levels 0.50]
    set hot [sweep_point $sweeps "tt 100" $levels 0.50]
    set decades [expr {log10([dict get $hot drain] / [dict get $cold drain])}]
    set diode_rise [expr {log10([dict get $hot diode] / [dict get $cold diode])}]
    set sentences [list "Design review of the architecture (finding O1) found that the junction current of nfet_01v8 falls as temperature rises, from 4.5 uA at -40 C to 3 nA at 100 C for two junctions at 0.5 V."]
    lappend sentences "Run $page_run gives the same figures, within [format %.0f [expr {100 * $review_error}]]%, for the device drawn without areas and perimeters. BSIM4 then uses a fixed saturation current of 1e-14 A with no temperature law, so only the thermal voltage changes, and the current falls as the temperature rises."
    lappend sentences "With the diffusion areas given, as in the schematic netlist and the extracted tile, the saturation current follows the BSIM4 energy-gap law, and the current of one diffusion at 0.50 V rises by [format %.1f $decades] decades from -40 to 100 C."
    lappend page [join $sentences " "] ""
    lappend page [caption "Figures of Design review of the architecture (findings O1 and L4) at tt"] \
        [table [list figure "T (C)" "VBB (V)" "design review" "run $page_run"] $review_rows] ""

    set diode_rows {}
    set ratios {}
    foreach temperature [dict get $options -temperatures] {
        foreach at {0.50 0.60} {
            set point [sweep_point $sweeps "tt $temperature" $levels $at]
            lappend ratios $temperature [expr {[dict get $point diode] / [dict get $point drain]}]
            lappend diode_rows [list $temperature $at [engineering [dict get $point drain] A] \
                [engineering [dict get $point diode] A] \
                [format %.2f [lindex $ratios end]] [engineering [dict get $point bare] A]]
        }
    }
    set sentences [list "The kit's p-well diode sky130_fd_pr__diode_pw2nd_05v5, with the area and perimeter of the same diffusion, rises with temperature in the same way, by [format %.1f $diode_rise] decades from -40 to 100 C at 0.50 V."]
    set parts {}
    foreach temperature [dict get $options -temperatures] {
        set values {}
        foreach {t ratio} $ratios {
            if {$t == $temperature} {lappend values $ratio}
        }
        lappend parts "[range_text {*}[spread $values] %.2f times] at $temperature C"
    }
    lset parts 0 [regsub { times } [lindex $parts 0] { times the MOS junction current }]
    lappend sentences "It carries [join [lrange $parts 0 end-1] {, }] and [lindex $parts end]."
    lappend page [join $sentences " "] ""
    lappend page [caption "One access diffusion at tt, nfet_01v8 drain junction against the pw2nd_05v5 diode. The last column is the device drawn without areas"] \
        [table {"T (C)" "VBB (V)" "nfet_01v8" "pw2nd_05v5" "ratio" "no area"} $diode_rows] ""

    set next [lindex $levels [expr {[lsearch $levels $vbb] + 1}]]
    set mos_share [dict create]
    foreach at [list $vbb $next] {
        if {$at eq ""} continue
        set worst 0
        set worst_at ""
        dict for {key sweep} $sweeps {
            set point [sweep_point $sweeps $key $levels $at]
            set value [expr {([dict get $point drain] + [dict get $point emitter]) / [dict get $point sink]}]
            if {$value > $worst} {
                set worst $value
                set worst_at $key
            }
        }
        dict set mos_share $at [list $worst $worst_at]
    }
    set hottest [lindex [dict get $level ratio_at] 1]
    set sentences [list "The benches run on the extracted tile, whose access devices carry their areas, so they see the rising trend of the MOS junction. The kit's two models of the same junction differ by up to [format %.1f [tcl::mathfunc::max {*}[lmap {temperature ratio} $ratios {set ratio}]]] times, so the injected current takes the larger of the two at every point."]
    if {$hottest > 27} {
        lappend sentences "At the chosen level the largest injected share lies at [where [dict get $level ratio_at]], not at the cold corners that O1 named."
    } else {
        lappend sentences "At the chosen level the largest injected share lies at [where [dict get $level ratio_at]]."
    }
    lassign [dict get $mos_share $vbb] worst worst_at
    set text "With the MOS junction alone, the worst injected share would be [share $worst]% at [where $worst_at] at $vbb V"
    if {$next ne ""} {
        lassign [dict get $mos_share $next] worst_next worst_next_at
        append text " and [share $worst_next]% at [where $worst_next_at] at $next V"
    }
    lappend sentences "$text."
    lappend page [join $sentences " "] ""

    set check_rows {}
    set junction_error 0
    dict for {key values} $checks {
        lassign $values drain expected bare expected_bare
        set junction_error [expr {max($junction_error, abs($drain / $expected - 1), abs($bare / $expected_bare - 1))}]
        if {[lindex $key 0] eq "tt"} {
            lappend check_rows [list {*}$key [engineering $drain A] [engineering $expected A] \
                [engineering $bare A] [engineering $expected_bare A]]
        }
    }
    lappend page "The script checks the simulated junction currents against the BSIM4 junction equations at 0.50 V at every corner and temperature, where they agree within [format %.1f [expr {100 * $junction_error}]]%." ""
    lappend page [caption "Junction current of one diffusion at 0.50 V against the BSIM4 equations, tt"] \
        [table {corner "T (C)" "with area" "calculated" "no area" "calculated"} $check_rows] ""

    # npn
    lappend page "Parasitic NPN" "-------------" ""
    set tref [dict get $npn_model tref]
    set point [sweep_point $sweeps "tt 27" $levels 0.60]
    set absolute [expr {27 + $kelvin}]
    set nominal [expr {$tref + $kelvin}]
    set vt [expr {$boltzmann_over_charge * $absolute}]
    set dt [expr {$absolute - $nominal}]
    set is_ref [expr {[dict get $npn_model is] * [dict get $npn_model dkisnpn1x1]}]
    set factor_values [concat {*}[dict values $factors]]
    if {[tcl::mathfunc::min {*}$factor_values] == 1 && [tcl::mathfunc::max {*}$factor_values] == 1} {
        set factor_text "Its corner factors of saturation current and gain are 1 at every corner of run $page_run."
    } else {
        set factor_text "Its corner factors of saturation current and gain range from [format %.3g [tcl::mathfunc::min {*}$factor_values]] to [format %.3g [tcl::mathfunc::max {*}$factor_values]] over the corners of run $page_run, and the calculation at tt takes those of tt."
    }
    set is_hot [dict get $npn saturation]
    set emission [expr {[dict get $npn_model nf] * (1 + [dict get $npn_model tnf1] * $dt + [dict get $npn_model tnf2] * $dt * $dt)}]
    set gain [dict get $npn gain]
    set collector [expr {$is_hot * exp(0.6 / ($emission * $vt))}]
    set ideal [expr {$collector * $area * (1 + 1 / $gain)}]
    set full [expr {$area * [dict get [npn_emitter_current $npn_model 0.6 [dict get $supply tt] 27 {*}[dict get $factors "tt 27"]] emitter]}]
    set simulated [dict get $point emitter]
    lappend page "The hand calculation below takes one access diffusion at tt 27 C, with the base at 0.60 V, the emitter at ground and the collector at [dict get $supply tt] V. The npn_05v5 model has its reference temperature at $tref C. $factor_text" ""
    lappend page ".. list-table::" "   :header-rows: 1" "   :widths: 60 40" ""
    foreach {step value} [list \
        Step Value \
        "IS at $tref C, [format %.5g [dict get $npn_model is]] A times dkisnpn1x1 [format %.5g [dict get $npn_model dkisnpn1x1]]" "[format %.4g $is_ref] A per um2" \
        "IS at 27 C, with EG [format %.5g [dict get $npn_model eg]] eV and XTI [format %.5g [dict get $npn_model xti]]" "[format %.4g $is_hot] A per um2" \
        "NF at 27 C, [format %.5g [dict get $npn_model nf]] with TNF1 and TNF2" [format %.4f $emission] \
        "Thermal voltage at 27 C" "[format %.2f [expr {1000 * $vt}]] mV" \
        "BF at 27 C, [format %.5g [dict get $npn_model bf]] times dkbfnpn1x1 [format %.5g [dict get $npn_model dkbfnpn1x1]] with TBF1 and TBF2" [format %.2f $gain] \
        "IC = IS exp(VBE / NF VT)" "[engineering $collector A] per um2" \
        "IC of one diffusion of [format %.4g $area] um2" [engineering [expr {$collector * $area}] A] \
        "IE = IC (1 + 1/BF)" [engineering $ideal A] \
        "IE with the Early effect (VAF [dict get $npn_model vaf] V), the ISE base current and the simulator's gmin" [engineering $full A] \
        "Simulated emitter current at tt 27 C, 0.60 V, from run $page_run" [engineering $simulated A]] {
        lappend page "   * - $step" "     - $value"
    }
    lappend page ""
    set npn_error 0
    dict for {key values} $npn_checks {
        foreach at {0.50 0.60} {
            lassign [dict get $values $at] value hand
            set npn_error [expr {max($npn_error, abs($value / $hand - 1))}]
        }
    }
    set sentences [list "IS and BF alone come within [format %.1f [expr {100 * abs($ideal / $simulated - 1)}]]% of the simulation."]
    lappend sentences "The unit device of 1 um2 in the fit deck gives [format %.4g [expr {1e9 * $npn_emitter}]] nA of emitter current at the same bias, against [format %.4g [expr {1e9 * [dict get $npn emitter]}]] nA by the full calculation."
    lappend sentences "The script repeats the full calculation at 0.50 and 0.60 V at every corner and temperature, where it agrees with the simulation within [format %.1f [expr {100 * $npn_error}]]%."
    lappend sentences "The collector current per um2 at 100 C is set against the figures of finding L4 in the design review table above."
    lappend page [join $sentences " "] ""
    set npn_rows {}
    dict for {key values} $npn_checks {
        if {[lindex $key 0] ne "tt"} continue
        set row $key
        foreach at {0.50 0.60} {
            lassign [dict get $values $at] value hand
            lappend row [engineering $value A] [engineering $hand A]
        }
        lappend npn_rows $row
    }
    lappend page [caption "NPN emitter current of one access diffusion against the Gummel-Poon equations, tt"] \
        [table {corner "T (C)" "0.50 V" "calculated" "0.60 V" "calculated"} $npn_rows] ""

    lappend page "Limits of the derivation" "------------------------" ""
    lappend page "The write margin here takes the pull-up sources from an ideal source at the write-assist level, while sizing/cell_ratio.tcl and the write_margin bench use the write-assist devices. No run includes local mismatch. The NPN emitter and the MOS drain junction model the same n+ to p-well junction, so their sum counts the junction twice and overstates the injected current. The sizes are those of the table at the start of the run, and \`make sizing\` runs the derivation again after sizing/cell_ratio.tcl."
    join $page \n
}

proc bias::main {arguments} {
    global project_root
    variable shift_level
    variable review_figures
    variable bjt_models
    variable fet_models
    variable current_per_square
    variable fit_drain
    variable diffusion
    variable write_limit

    set options [parse_options $arguments]
    set command [string trimright "tclsh sizing/body_bias.tcl [join $arguments { }]"]
    set began [clock milliseconds]
    set date [clock format [expr {$began / 1000}] -gmt 1 -format "%a %b %d %H:%M:%S UTC %Y"]

    set table_path [file normalize [file join $project_root [dict get $options -table]]]
    set folder [file normalize [file join $project_root [dict get $options -folder]]]
    set sizes [read_sizes $table_path]
    set levels [levels [dict get $options -steps]]
    if {"0.50" ni $levels || "0.60" ni $levels} {
        error "body_bias: the hand calculations are made at 0.50 and 0.60 V, so -steps must be 12 or more"
    }
    if {[dict get $options -doc] ne ""} {
        variable supply
        if {[lsort [dict get $options -corners]] ne [lsort [dict keys $supply]]
                || [lsort -real [dict get $options -temperatures]] ne {-40 27 100} || "0.70" ni $levels} {
            error "body_bias: the page needs every corner at -40, 27 and 100 C and levels up to 0.70 V, so give -doc {} for a partial run"
        }
    }
    set bodies [fit_points [dict get $options -fit_steps]]
    set width [dict get $sizes ax_w]
    file mkdir $folder
    file delete [file join $folder report.rst]

    set runs [write_decks $folder $sizes $levels $bodies [dict get $options -corners] [dict get $options -temperatures]]
    set outcome [ngspice::run_pool [concat fit [lmap run $runs {dict get $run name}]] [dict get $options -jobs] \
        [list [namespace current]::deck_paths $folder] body_bias]
    dict for {name result} $outcome {
        if {[dict get $result status] ne ""} {
            error "body_bias: $name: ngspice ended with an error: [dict get $result status]"
        }
    }

    # fit
    set text [read_log [deck_file $folder fit fit.log]]
    set criterion [expr {$current_per_square * $width / [dict get $sizes ax_l]}]
    lassign [fit_rows $text $bodies] vsb vth_model
    set vth_current {}
    foreach body $bodies {
        set curve [snm::read_curve [deck_file $folder fit fit_$body.dat]]
        lappend vth_current [constant_current_threshold $curve $criterion]
    }
    set fit_model [fit_body_effect $vsb $vth_model]
    set fit_current [fit_body_effect $vsb $vth_current]

    # npn hand calculation
    set npn_rows [parse_rows $text npn_row 4]
    if {[llength $npn_rows] != 1} {
        error "body_bias: [llength $npn_rows] npn rows, one expected"
    }
    lassign [lindex $npn_rows 0] npn_emitter npn_collector saturation_factor gain_factor
    set npn_model [npn_parameters $bjt_models]
    set npn [npn_emitter_current $npn_model 0.6 1.8 27 $saturation_factor $gain_factor]
    compare "the npn emitter current at tt 27 C, 0.6 V" $npn_emitter [dict get $npn emitter] 0.1
    set shift_rows [parse_rows $text shift_row 1]
    if {[llength $shift_rows] != 1} {
        error "body_bias: [llength $shift_rows] shifted read current rows, one expected"
    }
    set shift_read [lindex $shift_rows 0 0]

    # sweeps, junction hand calculations, read SNM
    set junction [junction_parameters $fet_models]
    set area [expr {$width * $diffusion}]
    set npn_checks [dict create]
    set sweeps [dict create]
    set factors [dict create]
    set checks [dict create]
    set rows {}
    set snm_table [dict create]
    set column_table [dict create]
    set write_table [dict create]
    set snm_check {}
    foreach run $runs {
        dict with run {}
        set text [read_log [deck_file $folder $name $name.log]]
        set sweep [sweep_rows $text $levels]
        dict set sweeps "$corner $temperature" $sweep

        set factor_rows [parse_rows $text factor_row 2]
        if {[llength $factor_rows] != 1} {
            error "body_bias: $name holds [llength $factor_rows] npn factor rows, one expected"
        }
        lassign [lindex $factor_rows 0] saturation_factor gain_factor
        dict set factors "$corner $temperature" [list $saturation_factor $gain_factor]
        foreach level {0.50 0.60} {
            set point [lindex $sweep [lsearch $levels $level]]
            set hand [expr {$area * [dict get [npn_emitter_current $npn_model $level $vdd $temperature \
                $saturation_factor $gain_factor] emitter]}]
            compare "the npn emitter current at $corner $temperature C, $level V" [dict get $point emitter] $hand 0.1
            dict set npn_checks "$corner $temperature" $level [list [dict get $point emitter] $hand]
        }

        set point [lindex $sweep [lsearch $levels 0.50]]
        set expected [junction_current $junction $width 0.5 $temperature]
        set expected_bare [bare_junction_current 0.5 $temperature [dict get $junction njs]]
        compare "the drain junction current at $corner $temperature C, 0.5 V" [dict get $point drain] $expected 0.1
        compare "the junction current without area at $corner $temperature C, 0.5 V" [dict get $point bare] $expected_bare 0.1
        dict set checks "$corner $temperature" [list [dict get $point drain] $expected [dict get $point bare] $expected_bare]

        foreach point $sweep {
            set level [dict get $point vbb]
            set row [dict create corner $corner temperature $temperature vbb $level \
                read [dict get $point read] sink [dict get $point sink] \
                injected [injected $point] \
                snm "" column "" limit $limit write_limit $write_limit]

            # both halves of the cell are one circuit without mismatch, so one curve serves as both
            set curve [snm::read_curve [deck_file $folder $name ${name}_butterfly_${level}.dat]]
            check_span "the butterfly sweep at $corner $temperature C, $level V" $curve 0 $vdd
            lassign [read_snm $curve "$corner $temperature C, $level V"] margin rotated
            dict set snm_table "$corner $temperature $level" $margin
            set curve [snm::read_curve [deck_file $folder $name ${name}_column_${level}.dat]]
            check_span "the column butterfly sweep at $corner $temperature C, $level V" $curve 0 $vdd
            set column [lindex [read_snm $curve "$corner $temperature C, $level V on VDDC"] 0]
            dict set column_table "$corner $temperature $level" $column
            if {$limit ne ""} {
                dict set row snm $margin
                dict set row column $column
            }
            if {$level eq "0.50" && $snm_check eq ""} {
                set snm_check [list $corner $temperature $level $margin $rotated]
            }

            set write_file [deck_file $folder $name ${name}_write_${level}.dat]
            set curve_q [snm::read_curve $write_file 0]
            set curve_qb [snm::read_curve $write_file 1]
            if {[catch {write_margin $curve_q $curve_qb $vdd} write details]} {
                if {[dict get $details -errorcode] ne {BODY_BIAS NO_FLIP}} {
                    error $write
                }
                set write none
            }
            dict set row write $write
            dict set write_table "$corner $temperature $level" $write
            lappend rows $row
        }
    }

    set shift_direct [check_shift $sweeps $levels $shift_read]

    set chosen [expr {![catch {choose $rows [dict get $options -bound] [dict get $options -snm_guard]} choice]}]
    if {$chosen} {
        set vbb [format %.2f [dict get $choice vbb]]
        table_write $table_path [list vbb $vbb]
    }

    # report
    set report [list "Body bias derivation" "" "Made by \"$command\", started $date." ""]
    lappend report "Sizes read from [dict get $options -table]: [join [lmap key {pu_w pu_l pd_w pd_l ax_w ax_l} {format "%s %s" $key [dict get $sizes $key]}] {, }]." ""

    lappend report "Threshold of nfet_01v8 $width/[dict get $sizes ax_l] at tt 27 C, drain at $fit_drain V, constant current [engineering $criterion A]" ""
    set fit_table {}
    foreach source_body $vsb model $vth_model current $vth_current {
        lappend fit_table [list [format %.2f [expr {$source_body + 0.0}]] [format %.4f $model] [format %.4f $current] \
            [format %+.1f [expr {1000 * ($current - $model)}]]]
    }
    lappend report [table {"VSB (V)" "model vth (V)" "constant current (V)" "difference (mV)"} $fit_table] ""
    set fit_summary {}
    foreach {label fit} [list "model vth" $fit_model "constant current" $fit_current] {
        lappend fit_summary [list $label [format %.4f [dict get $fit vth0]] [format %.4f [dict get $fit gamma]] \
            [format %.4f [dict get $fit phi2]] [format %.2f [expr {1000 * [dict get $fit rms]}]]]
    }
    lappend report [table {"threshold" "VTH0 (V)" "gamma (V^0.5)" "2 phi F (V)" "rms error (mV)"} $fit_summary] ""

    lappend report "npn_05v5 W1p00L1p00 of 1 um2 at tt 27 C, base 0.6 V, emitter 0 V, collector 1.8 V" ""
    lappend report [table {"figure" "simulated" "hand calculation"} [list \
        [list "emitter current" [engineering $npn_emitter A] [engineering [dict get $npn emitter] A]] \
        [list "collector current" [engineering $npn_collector A] [engineering [dict get $npn collector] A]] \
        [list "saturation current" "" [engineering [dict get $npn saturation] A]] \
        [list "gain" "" [format %.2f [dict get $npn gain]]]]] ""

    lappend report "Junction current of one diffusion at 0.50 V, simulated against the BSIM4 equations" ""
    set check_rows {}
    dict for {key values} $checks {
        lassign $values drain expected bare expected_bare
        lappend check_rows [list {*}$key [engineering $drain A] [engineering $expected A] \
            [engineering $bare A] [engineering $expected_bare A]]
    }
    lappend report [table {corner "T (C)" "with area" "calculated" "no area" "calculated"} $check_rows] ""

    lappend report "npn emitter current of one access diffusion, collector at VDD, simulated against the Gummel-Poon equations" ""
    set npn_rows {}
    dict for {key values} $npn_checks {
        set row $key
        foreach level {0.50 0.60} {
            lassign [dict get $values $level] simulated hand
            lappend row [engineering $simulated A] [engineering $hand A]
        }
        lappend npn_rows $row
    }
    lappend report [table {corner "T (C)" "0.50 V" "calculated" "0.60 V" "calculated"} $npn_rows] ""

    lappend report "Figures of the design review against this run, tt" ""
    set review_rows {}
    foreach {figure temperature level expected} $review_figures {
        if {![dict exists $sweeps "tt $temperature"] || $level ni $levels} {
            continue
        }
        set point [lindex [dict get $sweeps "tt $temperature"] [lsearch $levels $level]]
        switch -glob -- $figure {
            "*no area" {set value [expr {[dict get $point bare] * 2}]}
            "*with area" {set value [expr {[dict get $point source] + [dict get $point drain]}]}
            default {set value [expr {[dict get $point collector] / $area}]}
        }
        lappend review_rows [list $figure $temperature $level \
            [expr {$expected eq "" ? "" : [engineering $expected A]}] [engineering $value A]]
    }
    lappend report [table {figure "T (C)" "VBB (V)" "design review" "this run"} $review_rows] ""

    foreach temperature [dict get $options -temperatures] {
        set key [lsearch -inline -glob [dict keys $sweeps] "* $temperature"]
        lappend report "Body currents of one access diffusion ([format %.4g [expr {$width * $diffusion}]] um2) at [lindex $key 0] $temperature C" ""
        set current_rows {}
        foreach point [dict get $sweeps $key] {
            lappend current_rows [list [dict get $point vbb] [engineering [dict get $point source] A] \
                [engineering [dict get $point drain] A] [engineering [dict get $point bare] A] \
                [engineering [dict get $point diode] A] [engineering [dict get $point emitter] A] \
                [engineering [dict get $point collector] A]]
        }
        lappend report [table {"VBB (V)" "source" "drain" "no area" "pw2nd diode" "npn emitter" "npn collector"} $current_rows] ""
    }

    lappend report "Junction of one access diffusion at tt, nfet_01v8 drain junction against the pw2nd_05v5 diode of the same area" ""
    set diode_rows {}
    foreach temperature [dict get $options -temperatures] {
        if {![dict exists $sweeps "tt $temperature"]} {
            continue
        }
        foreach level {0.50 0.60} {
            set point [lindex [dict get $sweeps "tt $temperature"] [lsearch $levels $level]]
            lappend diode_rows [list $temperature $level [engineering [dict get $point drain] A] \
                [engineering [dict get $point diode] A] \
                [format %.2f [expr {[dict get $point diode] / [dict get $point drain]}]] \
                [engineering [dict get $point bare] A]]
        }
    }
    lappend report [table {"T (C)" "VBB (V)" "nfet_01v8" "pw2nd_05v5" "ratio" "no area"} $diode_rows] ""

    set header [list corner "T (C)" {*}$levels]
    set read_rows {}
    set ratio_rows {}
    set sink_rows {}
    dict for {key sweep} $sweeps {
        lappend read_rows [concat $key [lmap point $sweep {format %.1f [expr {1e6 * [dict get $point read]}]}]]
        lappend ratio_rows [concat $key [lmap point $sweep {
            share [expr {[injected $point] / [dict get $point sink]}]}]]
        lappend sink_rows [concat $key [format %.1f [expr {1e6 * [dict get [lindex $sweep 0] sink]}]]]
    }
    lappend report "Access device read current (uA), gate and drain at VDD, body at VBB" "" [table $header $read_rows] ""
    lappend report "Read current at tt 27 C with every node lowered by $shift_level V: [format %.3f [expr {1e6 * $shift_read}]] uA, against [format %.3f [expr {1e6 * $shift_direct}]] uA in the sweep." ""
    if {[dict exists $sweeps "tt 27"]} {
        set sweep [dict get $sweeps "tt 27"]
        set grounded [dict get [lindex $sweep 0] read]
        lappend report "Read current gain at tt 27 C over a grounded body (%)" "" \
            [table [list {*}$levels] [list [lmap point $sweep {
                format %.1f [expr {100.0 * ([dict get $point read] / $grounded - 1)}]}]]] ""

        # a row of 16 cells has 32 access devices with two diffusions each in its strip
        lappend report "Body current of one accessed row at tt 27 C (uA), 64 diffusions, junction and npn base current" "" \
            [table [list {*}$levels] [list [lmap point $sweep {
                format %.3g [expr {64e6 * ([injected $point] - [dict get $point collector])}]}]]] ""
    }
    lappend report "Pull-down sink current (uA), gate and drain at VDD" "" [table {corner "T (C)" "sink (uA)"} $sink_rows] ""
    lappend report "Current into a storage node (the larger of drain junction and pw2nd diode, plus npn emitter) over the sink current (%)" "" [table $header $ratio_rows] ""

    set snm_rows {}
    set column_rows {}
    set write_rows {}
    foreach key [dict keys $sweeps] {
        lappend snm_rows [concat $key [lmap level $levels {millivolts [dict get $snm_table "$key $level"]}]]
        lappend column_rows [concat $key [lmap level $levels {millivolts [dict get $column_table "$key $level"]}]]
        lappend write_rows [concat $key [lmap level $levels {
            set write [dict get $write_table "$key $level"]
            expr {$write eq "none" ? "none" : [millivolts $write]}}]]
    }
    lappend report "Read SNM (mV), wordline at VDD, body at VBB, bitlines at ground" "" [table $header $snm_rows] ""
    lappend report "Column read SNM (mV), the same with the pull-up sources on VDDC behind the write assist" "" [table $header $column_rows] ""
    lappend report "Write margin (mV), bitlines at write levels, body at VBB, pull-up sources at [dict get $sizes vddc_write] V (none: no flip)" "" \
        [table $header $write_rows] ""
    if {[llength $snm_check]} {
        lassign $snm_check corner temperature level margin rotated
        lappend report "At $corner $temperature C and $level V the largest square gives [millivolts $margin] mV and the rotated axis [millivolts $rotated] mV." ""
    }

    lappend report "Choice with the injected current at most [percent [dict get $options -bound]]% of the sink current, the read SNM [millivolts [dict get $options -snm_guard]] mV above its limit, the column read SNM at its limit and the write margin at least [millivolts $write_limit] mV" ""
    set choice_rows {}
    dict for {level summary} [summarize $rows] {
        set write [dict get $summary write]
        lappend choice_rows [list $level [share [dict get $summary ratio]] [dict get $summary ratio_at] \
            [millivolts [dict get $summary snm]] [dict get $summary margin_at] \
            [millivolts [dict get $summary column]] [dict get $summary column_at] \
            [expr {$write eq "none" ? "none" : [millivolts $write]}] [dict get $summary write_at] \
            [format %.1f [expr {1e6 * [dict get $summary read]}]] [dict get $summary read_at]]
    }
    lappend report [table {"VBB (V)" "worst injected (%)" "at" "worst SNM (mV)" "at" "worst column SNM (mV)" "at" "worst write (mV)" "at" "worst read (uA)" "at"} $choice_rows] ""
    if {$chosen} {
        lappend report "Chosen VBB $vbb V, written to [dict get $options -table]." ""
        foreach refusal [dict get $choice refusals] {
            lappend report "Refused $refusal."
        }
    } else {
        lappend report "No level chosen, [dict get $options -table] left as it was." "" $choice
    }

    lappend report "" "Run times" ""
    set time_rows {}
    dict for {name result} $outcome {
        lappend time_rows [list $name [format %.1f [dict get $result seconds]]]
    }
    lappend time_rows [list total [format %.1f [expr {([clock milliseconds] - $began) / 1000.0}]]]
    lappend report [table {run "wall time (s)"} $time_rows]

    set handle [open [file join $folder report.rst] w]
    puts $handle [join $report \n]
    close $handle
    if {!$chosen} {
        error "$choice (report in [dict get $options -folder]/report.rst)"
    }

    # page
    if {[dict get $options -doc] ne ""} {
        set version ngspice
        if {![catch {exec ngspice --version} text]} {
            regexp {ngspice-\S+} $text version
        }
        set data [dict create command $command date $date version $version sizes $sizes \
            table [dict get $options -table] options $options levels $levels \
            vsb $vsb vth_model $vth_model vth_current $vth_current criterion $criterion \
            fit_model $fit_model fit_current $fit_current \
            npn_model $npn_model npn $npn npn_emitter $npn_emitter npn_collector $npn_collector \
            sweeps $sweeps checks $checks npn_checks $npn_checks \
            snm_table $snm_table column_table $column_table write_table $write_table choice $choice area $area \
            shift_read $shift_read shift_direct $shift_direct factors $factors \
            seconds [expr {([clock milliseconds] - $began) / 1000.0}] runs [dict size $outcome]]
        set handle [open [file join $folder page.dict] w]
        puts $handle $data
        close $handle
        set page [file join $project_root [dict get $options -doc]]
        set handle [open $page.tmp w]
        puts $handle [document $data]
        close $handle
        file rename -force $page.tmp $page
    }
    puts "body_bias: VBB $vbb V written to [dict get $options -table], report in [dict get $options -folder]/report.rst"
    dict create vbb $vbb fit_model $fit_model fit_current $fit_current \
        npn_simulated $npn_emitter npn_hand [dict get $npn emitter] choice $choice
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bias::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
