source [file join $project_root bench body_current.tcl]

set current_root [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] body_current_[pid]]
set current_cases [file join $test_root cases]

# Record of body_current.dat up to END ns in steps of 20 ps: the VBB source
# current settles from -10 uA to -LEVEL uA and from 2.5 ns, where the
# averaging window begins, moves by SLOPE uA per ns.
proc current_record {level {slope 0.0} {end 3.0}} {
    set text ""
    for {set index 0} {$index <= int(round($end / 0.02))} {incr index} {
        set time [expr {$index * 0.02}]
        set current [expr {-1e-6 * ($level + 10.0 * exp(-$time / 0.1) + $slope * max(0.0, $time - 2.5))}]
        set line {}
        foreach value [list $current 0.5 0.499] {
            lappend line [format %.10e [expr {1e-9 * $time}]] [format %.10e $value]
        }
        append text " [join $line {  }] \n"
    }
    return $text
}

proc current_figures {name text {deck body_current_deck.spice} {cells body_current_cells.spice}} {
    global current_cases
    body_current::figures [case_file $::current_root $name.dat $text] [file join $current_cases $deck] [file join $current_cases $cells]
}

# the figure

check "body_current: a steady current is the row current in uA, drawn from VBB" {
    set figures [current_figures steady [current_record 0.16]]
    expr {abs([dict get $figures row_ua] - 0.16) < 1e-4 && [dict get $figures npn] == 4}
}

# The halves of the window differ by a quarter of a nanosecond of slope,
# against the share of the later half's mean.
proc current_slope {share} {
    expr {$share * 0.16 / (0.25 - $share * 0.375)}
}

check "body_current: halves of the window 1.9% apart are taken, with their mean" {
    set slope [current_slope 0.019]
    set figures [current_figures moving_within [current_record 0.16 $slope]]
    expr {abs([dict get $figures row_ua] - (0.16 + 0.25 * $slope)) < 1e-5}
}

check "body_current: halves of the window 2.1% apart fail" {
    fails { current_figures moving_past [current_record 0.16 [current_slope 0.021]] }
}

check "body_current: NPN areas 1% off the extraction are taken" {
    set figures [current_figures close [current_record 0.16] body_current_deck_close.spice]
    expr {abs([dict get $figures area] - 4 * 0.1209) < 1e-6}
}

# inputs that must fail

check "body_current: NPN areas 3% off the extraction fail" {
    fails { current_figures wide [current_record 0.16] body_current_deck_wide.spice }
}

check "body_current: one NPN fewer than the extracted diffusions fails" {
    fails { current_figures three [current_record 0.16] body_current_deck_three.spice }
}

check "body_current: a missing extracted netlist fails" {
    fails { current_figures no_cells [current_record 0.16] body_current_deck.spice absent.spice }
}

check "body_current: a missing deck fails" {
    fails { current_figures no_deck [current_record 0.16] absent.spice }
}

check "body_current: a record that ends early fails" {
    fails { current_figures early [current_record 0.16 0.0 2.5] }
}

check "body_current: a garbled record fails" {
    fails { current_figures garbled [string map {"e-07 " "e-O7 "} [current_record 0.16]] }
}

check "body_current: a missing record fails" {
    global current_root current_cases
    fails { body_current::figures [file join $current_root absent.dat] [file join $current_cases body_current_deck.spice] [file join $current_cases body_current_cells.spice] }
}

check "body_current: an extraction without access devices on BODY0 fails" {
    global current_cases
    set text [string map {BODY0 BODY7} [read [set handle [open [file join $current_cases body_current_cells.spice]]]]]
    close $handle
    fails { current_figures no_body [current_record 0.16] body_current_deck.spice [case_file $::current_root cells_no_body.spice $text] }
}

# layout

check "body_current: each access gate of the cell has a bitline and a storage diffusion of the drawn area" {
    global current_cases
    set found [body_current::cell_diffusions [file join $current_cases body_cells bitcell.mag]]
    set sides [lsort [lmap item $found {dict get $item side}]]
    set areas [lmap item $found {format %.4f [dict get $item area]}]
    expr {$sides eq {bitline bitline storage storage} && [lsort -unique $areas] eq {0.1197}}
}

# The tt figure against hand calculations. body_current_tt.out is the post
# script's output at tt 27 C in run S2 of the page Body settling, and
# body_current_devices_tt.out the output of the deck
# tests/cases/body_current_devices.spice in run J1 there.
proc current_bench {} {
    global test_root
    set handle [open [file join $test_root fixtures body_current_tt.out]]
    set text [read $handle]
    close $handle
    if {![regexp -line {^row_ua = (\S+)$} $text -> value]} {
        error "no row_ua in the fixture"
    }
    return $value
}

# The page Body bias gives 2.02 nA for one diffusion's MOS junction at
# 0.50 V at tt 27 C, and 0.16 uA for a row, counting all 64 diffusions at
# the pw2nd diode's 2.5 nA. Every cell of the bench holds a zero, so the
# two diffusions of the device on the Q side sit at ground, 32 in the row.
check "body_current: the tt figure lies within 30% of 32 grounded diffusions of the page Body bias" {
    set hand [expr {32 * 2.02e-3}]
    set bench [current_bench]
    expr {$bench > 0.7 * $hand && $bench < 1.3 * $hand && $bench < 0.16}
}

# Second simulation: the device on the Q side, the device on the QB side
# with its storage diffusion at VDD, and the NPN base current of each of the
# three grounded diffusions, for each of the 16 cells.
check "body_current: the tt figure lies within 5% of 16 cells of lone devices" {
    global test_root
    set handle [open [file join $test_root fixtures body_current_devices_tt.out]]
    set text [read $handle]
    close $handle
    if {![regexp -line {^device_row (\S+) (\S+) (\S+)$} $text -> low high npn]} {
        error "no device_row in the fixture"
    }
    set cells [expr {1e6 * 16 * ($low + $high + 3 * $npn)}]
    expr {abs([current_bench] - $cells) < 0.05 * $cells}
}

file delete -force $current_root
