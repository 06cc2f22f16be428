# sense_plan is plain Tcl, so each case runs it in a child interpreter with
# the sizing table and changes to it or to the floorplan, without Magic.
proc sense_case {{changes {}} {edit {}} {script {array get sense}}} {
    global project_root
    set child [layout_interp [file join $project_root sizing sizing.tcl] $changes sense.tcl]
    set status [catch {
        set spec [$child eval sense_amp_floorplan]
        if {$edit ne ""} {
            set spec [apply $edit $spec]
        }
        $child eval [list sense_plan $spec]
        $child eval $script
    } message]
    interp delete $child
    if {$status} {
        error $message
    }
    return $message
}

proc sense_refused {pattern {changes {}} {edit {}}} {
    expr {[catch {sense_case $changes $edit} message] && [string match -nocase *$pattern* $message]}
}

proc sense_nm {value} {
    expr {int(round($value * 1000.0))}
}

# centre of the fingers of a device, in nm, from the gates and rows of a plan
proc sense_centroid {plan device} {
    set x 0.0
    set y 0.0
    set count 0
    foreach key [dict keys $plan *,gates] {
        lassign [split $key ,] r i
        if {![string is integer -strict $i]} {
            continue
        }
        foreach gate [dict get $plan $key] {
            if {[lindex $gate 0] eq $device} {
                set finger [dict get $plan $r,$i,finger]
                set x [expr {$x + [lindex $gate 3]}]
                set y [expr {$y + [dict get $plan $r,bottom] + $finger / 2.0}]
                incr count
            }
        }
    }
    list [sense_nm [expr {$x / $count}]] [sense_nm [expr {$y / $count}]] $count
}

# the first and last gates of every island of a matched row
proc sense_island_ends {plan rows} {
    set ends {}
    foreach r $rows {
        foreach key [lsort [dict keys $plan $r,*,gates]] {
            set gates [dict get $plan $key]
            lappend ends [lindex $gates 0 0] [lindex $gates end 0]
        }
    }
    return $ends
}

check "sense_amp spans the two columns and the strap of column16" {
    set plan [sense_case]
    expr {[sense_nm [dict get $plan width]] == 5840}
}

# 0.285 + 6 x 0.5 + 5 x 0.28 + 0.285
check "input row length equals the hand calculation" {
    set plan [sense_case]
    expr {[sense_nm [dict get $plan 5,length]] == 4970 && [sense_nm [dict get $plan 6,length]] == 4970}
}

# Gates of different nets at 0.15 um keep their poly contacts 0.21 apart:
# 0.27 + 0.21 = 0.48 between centres, against 0.43 for one net.
check "gates of different nets are 0.48 apart, of one net 0.43" {
    set gates [dict get [sense_case] 1,0,gates]
    set pitches {}
    foreach a [lrange $gates 0 end-1] b [lrange $gates 1 end] {
        lappend pitches [expr {[sense_nm [lindex $b 3]] - [sense_nm [lindex $a 3]]}]
    }
    expr {$pitches eq "480 430 480"}
}

foreach {pair a b} {input MIN_L MIN_R {NFET latch} MLATN_L MLATN_R {PFET latch} MLATP_L MLATP_R} {
    check "$pair is common-centroid, four fingers each" [list apply {{a b} {
        set plan [sense_case]
        set left [sense_centroid $plan $a]
        set right [sense_centroid $plan $b]
        expr {$left eq $right && [lindex $left 2] == 4}
    }} $a $b]
}

check "every island of the matched rows ends in dummies" {
    set ends [sense_island_ends [sense_case] {1 2 3 4 5 6}]
    expr {[llength $ends] == 20 && [llength [lsearch -all -not -glob $ends MDUM_*]] == 0}
}

check "the unmatched rows have no dummies" {
    set ends [sense_island_ends [sense_case] {0 7}]
    expr {[llength [lsearch -all -glob $ends MDUM_*]] == 0}
}

check "DL and DLB sit on the column mux's data lines and reach the bottom edge" {
    set plan [sense_case]
    set tracks [dict get $plan tracks]
    expr {[lsearch -exact $tracks {DL 1.12}] >= 0 && [lsearch -exact $tracks {DLB 3.36}] >= 0
        && [sense_nm [lindex [dict get $plan DL,span] 0]] == 0
        && [sense_nm [lindex [dict get $plan DLB,span] 0]] == 0}
}

check "VDD and VSS sit on the strap's supply lines and reach the bottom edge" {
    set plan [sense_case]
    set tracks [dict get $plan tracks]
    expr {[lsearch -exact $tracks {VDD 4.96}] >= 0 && [lsearch -exact $tracks {VSS 5.36}] >= 0
        && [sense_nm [lindex [dict get $plan VDD,span] 0]] == 0
        && [sense_nm [lindex [dict get $plan VSS,span] 0]] == 0}
}

check "SAE, SO and SOB reach the top edge" {
    set plan [sense_case]
    set height [sense_nm [dict get $plan height]]
    expr {[sense_nm [lindex [dict get $plan SAE,span] 1]] == $height
        && [sense_nm [lindex [dict get $plan SO,span] 1]] == $height
        && [sense_nm [lindex [dict get $plan SOB,span] 1]] == $height}
}

check "the n-tap rail at the n-well's foot keeps every PFET row within 15 um" {
    set plan [sense_case]
    set rail [lindex [dict get $plan well_rail] 1]
    set top [lindex [dict get $plan vdd_rail] 0]
    set far 0
    foreach r {3 4 5 6 7} {
        set far [expr {max($far, min([dict get $plan $r,top] - $rail, $top - [dict get $plan $r,bottom]))}]
    }
    expr {$far > 0 && $far < 15.0}
}

check "the n-well keeps 0.34 um from the last NFET row" {
    set plan [sense_case]
    expr {[sense_nm [lindex [dict get $plan nwell] 0]] - [sense_nm [dict get $plan 2,top]] >= 340}
}

check "one input device at 0.15 um, as in the fault, still plans" {
    set edit {{spec} {
        set rows [dict get $spec rows]
        foreach r {5 6} {
            set row [lindex $rows $r]
            set items [lindex $row 1 0 1]
            set items [lmap item $items {
                expr {[lindex $item 0] eq "MIN_L" ? [lreplace $item 2 2 0.15] : $item}
            }]
            lset rows $r 1 0 1 $items
        }
        dict set spec rows $rows
    }}
    set plan [sense_case {} $edit]
    expr {[dict get $plan MIN_L,length] == 0.15 && [dict get $plan MIN_R,length] == 0.5}
}

# lanes that do not overlap share a slot, in either order
foreach order {{a b} {b a}} {
    check "lanes apart share a slot, given in the order $order" [list apply {{order} {
        set x [dict create a 1.0 b 3.0]
        set connections [lmap net $order {list $net [dict get $x $net]}]
        set lanes [sense_case {} {} [list apply {{connections} {
            global sense
            set sense(tracks) {}
            list [sense_lanes test $connections] $sense(test,lanes)
        }} $connections]]
        expr {[lindex $lanes 0] == 1}
    }} $order]
    check "lanes that overlap take two slots, given in the order $order" [list apply {{order} {
        set x [dict create a 1.0 b 1.2]
        set connections [lmap net $order {list $net [dict get $x $net]}]
        set lanes [sense_case {} {} [list apply {{connections} {
            global sense
            set sense(tracks) {}
            list [sense_lanes test $connections] $sense(test,lanes)
        }} $connections]]
        expr {[lindex $lanes 0] == 2}
    }} $order]
}

# 0.32 + 0.14 at 1.0 and 1.46: the metal1 spacing exactly, then one grid step short
check "lanes the metal1 spacing apart share a slot" {
    set lanes [sense_case {} {} {
        set sense(tracks) {}
        sense_lanes test {{a 1.0} {b 1.46}}
    }]
    expr {$lanes == 1}
}

check "lanes one grid step closer than the metal1 spacing take two slots" {
    set lanes [sense_case {} {} {
        set sense(tracks) {}
        sense_lanes test {{a 1.0} {b 1.455}}
    }]
    expr {$lanes == 2}
}

check "an input finger of 0.415 um, just under the kit's least width, is refused" {
    sense_refused "narrower than the kit" {sa_in_w 1.66}
}

check "an input finger of 0.42 um plans" {
    expr {![catch {sense_case {sa_in_w 1.68}}]}
}

check "a width that splits off the grid is refused" {
    sense_refused "off the" {sa_in_w 4.01}
}

check "a gate shorter than the poly width is refused" {
    sense_refused "shorter than the poly width" {sa_l 0.145}
}

check "a missing size is refused" {
    sense_refused "size(sa_tail_w) is missing" {sa_tail_w unset}
}

check "a garbled size is refused" {
    sense_refused "not a positive number" {sa_in_l wide}
}

# 6 x 0.605 + 5 x 0.28 + 2 x 0.285 = 5.6 against 5.84 - 2 x 0.135 = 5.57
check "an input row one grid step longer than the cell allows is refused" {
    sense_refused "wider than the cell" {sa_in_l 0.605}
}

check "an input row that just fits plans" {
    expr {![catch {sense_case {sa_in_l 0.6}}]}
}

check "a floorplan without rows is refused" {
    sense_refused "has no rows" {} {{spec} {dict unset spec rows; set spec}}
}

check "an island that does not alternate regions and gates is refused" {
    sense_refused "does not alternate" {} {{spec} {
        set rows [dict get $spec rows]
        lset rows 0 1 3 1 [lrange [lindex $rows 0 1 3 1] 0 end-1]
        dict set spec rows $rows
    }}
}

check "a gate that is not DEVICE NET LENGTH is refused" {
    sense_refused "is not DEVICE NET LENGTH" {} {{spec} {
        set rows [dict get $spec rows]
        lset rows 0 1 3 1 1 {MSAEB_N SAE}
        dict set spec rows $rows
    }}
}

check "an NFET row above a PFET row is refused" {
    sense_refused "inside the n-well" {} {{spec} {
        set rows [dict get $spec rows]
        dict set spec rows [linsert $rows end [lindex $rows 0]]
    }}
}

check "two tracks whose spans overlap closer than the metal2 spacing are refused" {
    sense_refused "closer than the metal2 spacing" {} {{spec} {
        set tracks [dict get $spec tracks]
        set index [lsearch -exact $tracks SAE]
        dict set spec tracks [lreplace $tracks [expr {$index + 1}] [expr {$index + 1}] 4.6]
    }}
}

check "a net in two channels without a track is refused" {
    sense_refused "has no track" {} {{spec} {
        set tracks [dict get $spec tracks]
        set index [lsearch -exact $tracks tail]
        dict set spec tracks [lreplace $tracks $index [expr {$index + 1}]]
    }}
}
