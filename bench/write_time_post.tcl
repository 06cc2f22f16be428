source [file join [file dirname [file normalize [info script]]] transient.tcl]

namespace eval write_time {
    # vectors of write_time.dat, in the order of the deck's wrdata
    variable vectors {q qb wl0 vdd}

    # QB must end below this share of VDD, so that the cell holds the one
    # that was written
    variable low_share 0.2
}

# wordline 50% to the crossing of Q and QB, in s, with both instants
proc write_time::flip {record} {
    variable low_share
    set times [dict get $record time]
    set supply [lindex [dict get $record vdd] 0]
    if {$supply <= 0} {
        error "VDD is $supply V"
    }
    set rises [transient::edges $times [dict get $record wl0] [expr {$supply / 2.0}] 1]
    if {[llength $rises] != 1} {
        error "WL0 rises through half of VDD [llength $rises] times, once expected"
    }
    set wordline [lindex $rises 0]

    set gaps [lmap q [dict get $record q] qb [dict get $record qb] {expr {$q - $qb}}]
    if {[lindex $gaps 0] >= 0} {
        error "Q does not start below QB, so the cell does not hold its zero"
    }
    set edges [transient::crossings $times $gaps 0.0]
    if {![llength $edges]} {
        error [format "Q and QB do not cross in the record, which ends at %.4f ns with Q %.4f V below QB" \
            [expr {1e9 * [lindex $times end]}] [expr {-[lindex $gaps end]}]]
    }
    if {[llength $edges] > 1} {
        error [format "Q and QB cross %d times, first at %.4f ns" [llength $edges] [expr {1e9 * [lindex $edges 0 0]}]]
    }
    set crossing [lindex $edges 0 0]
    if {$crossing < $wordline} {
        error [format "Q and QB cross at %.4f ns, before the wordline at %.4f ns" \
            [expr {1e9 * $crossing}] [expr {1e9 * $wordline}]]
    }
    set low [lindex [dict get $record qb] end]
    if {$low >= $low_share * $supply} {
        error [format "QB ends at %.4f V, so the cell does not yet hold the written one" $low]
    }
    list [expr {$crossing - $wordline}] $wordline $crossing
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)] || ![file isdirectory $env(SIGNOFF_DIR)]} {
        puts stderr "write_time_post: SIGNOFF_DIR does not name a run folder"
        exit 1
    }
    if {[catch {
        write_time::flip [transient::read_record [file join $env(SIGNOFF_DIR) write_time.dat] $write_time::vectors]
    } flip]} {
        puts stderr "write_time_post: $flip"
        exit 1
    }
    lassign $flip span wordline crossing
    puts [format "flip_ns = %.4f" [expr {1e9 * $span}]]
    puts [format "wordline_ns = %.4f" [expr {1e9 * $wordline}]]
}
