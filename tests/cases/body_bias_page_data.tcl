# test case for the page of sizing/body_bias.tcl: made-up figures of a whole run, in the shape that bias::main hands to bias::document
proc bias_page_data {} {
    set options [bias::parse_options {}]
    set levels [bias::levels 14]
    set sizes [dict create pu_w 2.4 pu_l 0.15 pd_w 0.42 pd_l 0.45 ax_w 0.42 ax_l 0.4 vddc_write 1.219 \
        wa_hdr_w 18 wa_hdr_l 0.15 wa_clamp_w 20 wa_clamp_l 0.15 wa_pull_w 0.84 wa_pull_l 4]

    set sweeps [dict create]
    set snm_table [dict create]
    set column_table [dict create]
    set write_table [dict create]
    set checks [dict create]
    set npn_checks [dict create]
    set factors [dict create]
    set rows {}
    set offset 0
    foreach corner {tt ss ff sf fs} {
        foreach temperature {-40 27 100} {
            set key "$corner $temperature"
            incr offset
            set sweep {}
            foreach level $levels {
                set junction [expr {5e-7 * exp(($level - 0.5) / 0.015) * (1 + 0.01 * $offset)}]
                set point [dict create read [expr {(100 + $offset) * 1e-6 * (1 + 0.3 * $level)}] sink 100e-6 \
                    drain $junction source $junction bare [expr {2 * $junction}] diode [expr {1.3 * $junction}] \
                    emitter [expr {0.1 * $junction}] collector [expr {0.09 * $junction}]]
                lappend sweep $point
                set snm [expr {0.300 - 0.1 * $level + 0.001 * $offset}]
                dict set snm_table "$key $level" $snm
                dict set column_table "$key $level" [expr {$snm - 0.02}]
                dict set write_table "$key $level" [expr {0.400 + 0.2 * $level}]
                set limit [expr {$corner eq "tt" ? ($temperature == 27 ? 0.150 : "") : 0.080}]
                lappend rows [dict create corner $corner temperature $temperature vbb $level \
                    read [dict get $point read] injected [bias::injected $point] sink 100e-6 \
                    snm [expr {$limit eq "" ? "" : $snm}] column [expr {$snm - 0.02}] limit $limit \
                    write [expr {0.400 + 0.2 * $level}] write_limit 0.300]
            }
            dict set sweeps $key $sweep
            dict set checks $key [list 2e-9 2.01e-9 3e-8 3.02e-8]
            dict set npn_checks $key [dict create 0.50 {4e-11 4.01e-11} 0.60 {1.6e-9 1.61e-9}]
            dict set factors $key {1 1}
        }
    }

    set npn_model [dict create tref 30 is 4.5584e-18 dkisnpn1x1 0.87913 eg 1.188 xti 1.0713 nf 1.0394 \
        tnf1 0 tnf2 0 bf 39.28 dkbfnpn1x1 0.98501 tbf1 0 tbf2 0 vaf 100 ise 1e-20 ne 1.5]
    set vsb {1.00 0.50 0.00 -0.30}
    dict create command "tclsh sizing/body_bias.tcl" date "Fri Dec 25 02:25:05 UTC 2026" version ngspice-45 \
        sizes $sizes table sizing/sizing.tcl options $options levels $levels \
        vsb $vsb vth_model {0.80 0.72 0.62 0.54} vth_current {0.76 0.69 0.59 0.51} criterion 105e-9 \
        fit_model {vth0 0.62 gamma 0.38 phi2 0.62 rms 0.0004} fit_current {vth0 0.59 gamma 0.38 phi2 0.72 rms 0.0004} \
        npn_model $npn_model npn {saturation 2.5e-18 gain 37.8 emitter 1.3e-8} npn_emitter 1.302e-8 npn_collector 1.27e-8 \
        sweeps $sweeps checks $checks npn_checks $npn_checks \
        snm_table $snm_table column_table $column_table write_table $write_table \
        choice [bias::choose $rows [dict get $options -bound] [dict get $options -snm_guard]] area 0.1218 \
        shift_read 126.45e-6 shift_direct 126.45e-6 factors $factors seconds 150 runs 16
}
