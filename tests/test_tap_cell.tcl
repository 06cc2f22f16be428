source [file join $project_root checks tap_cell.tcl]

set tap_cell_root [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] tap_cell_[pid]]
set tap_cell_classes "resistclasses 4400000 2200000 950000 3050000 120000 197000 114000 191000"

# a node record with the given p-tap and n-tap areas and no other area
proc tap_cell_node {name ptap ntap {word node}} {
    format {%s "%s" 10 2.5 0 0 m1 0 0 0 0 0 0 0 0 %d 40 %d 40 0 0 0 0} $word $name $ntap $ptap
}

proc tap_cell_ext {records} {
    global tap_cell_classes
    join [concat [list "tech sky130A" "scale 1000 1 500000" $tap_cell_classes] $records] \n
}

set tap_cell_strap [tap_cell_ext [list {port "VSS" 3 150 997 202 1057 m2} {port "BODY" 1 0 936 60 982 m1} \
    {port "VDD" 2 70 997 122 1057 m2} [tap_cell_node VSS 17876 0] [tap_cell_node BODY 18312 0] \
    [tap_cell_node VDD 0 37228] [tap_cell_node m1_0_717# 0 0]]]
set tap_cell_schematic ".subckt strap BODY VDD VSS\n*.PININFO BODY:B VDD:B VSS:B\n.ends\n"

proc tap_cell_lines {ext {schematic ""}} {
    global tap_cell_root tap_cell_schematic
    if {$schematic eq ""} {
        set schematic $tap_cell_schematic
    }
    set ext_path [case_file $tap_cell_root strap.ext $ext]
    set schematic_path [case_file $tap_cell_root strap.spice $schematic]
    tap_cell::check strap $ext_path $schematic_path
}

proc tap_cell_passes {lines} {
    expr {[llength $lines] > 0 && [llength [lsearch -all -inline -not $lines "*  pass"]] == 0}
}

proc tap_cell_says {lines pattern} {
    expr {![tap_cell_passes $lines] && [llength [lsearch -all $lines $pattern]] == 1}
}

check "tap cell: three ports, each a net of its own with a tap, pass" {
    tap_cell_passes [tap_cell_lines $tap_cell_strap]
}

check "tap cell: the schematic's ports in another order pass" {
    tap_cell_passes [tap_cell_lines $tap_cell_strap ".subckt strap VSS BODY\n+ VDD\n.ends\n"]
}

check "tap cell: ports shorted by equiv fail, whichever name comes first" {
    set ext [tap_cell_ext [list {port "VSS" 3 150 997 202 1057 m2} {port "BODY" 1 0 936 60 982 m1} \
        {port "VDD" 2 70 997 122 1057 m2} [tap_cell_node VSS 36188 0 substrate] \
        [tap_cell_node VDD 0 37228] {equiv "VSS" "BODY"}]]
    set swapped [string map {{equiv "VSS" "BODY"} {equiv "BODY" "VSS"}} $ext]
    expr {[tap_cell_says [tap_cell_lines $ext] "VSS  is one net with BODY"]
        && [tap_cell_says [tap_cell_lines $swapped] "VSS  is one net with BODY"]}
}

check "tap cell: a chain of equiv records joins the first and last name" {
    set ext [tap_cell_ext [list {port "VSS" 3 150 997 202 1057 m2} {port "BODY" 1 0 936 60 982 m1} \
        {port "VDD" 2 70 997 122 1057 m2} [tap_cell_node VSS 17876 0] [tap_cell_node VDD 0 37228] \
        {equiv "BODY" "a_1_1#"} {equiv "a_1_1#" "VSS"}]]
    tap_cell_says [tap_cell_lines $ext] "VSS  is one net with BODY"
}

check "tap cell: one unit of tap area passes and none fails" {
    set one [string map [list [tap_cell_node BODY 18312 0] [tap_cell_node BODY 1 0]] $tap_cell_strap]
    set none [string map [list [tap_cell_node BODY 18312 0] [tap_cell_node BODY 0 0]] $tap_cell_strap]
    expr {[tap_cell_passes [tap_cell_lines $one]] && [tap_cell_says [tap_cell_lines $none] "BODY  reaches no tap"]}
}

check "tap cell: a tap reached through an equiv name counts for the port" {
    set ext [string map [list [tap_cell_node BODY 18312 0] "[tap_cell_node BODY 0 0]\n[tap_cell_node p_2_2# 18312 0]\nequiv \"p_2_2#\" \"BODY\""] $tap_cell_strap]
    tap_cell_passes [tap_cell_lines $ext]
}

check "tap cell: a schematic port without a label fails" {
    set ext [string map [list {port "BODY" 1 0 936 60 982 m1} ""] $tap_cell_strap]
    tap_cell_says [tap_cell_lines $ext] "BODY  has no label in the layout"
}

check "tap cell: a layout port that the schematic lacks fails" {
    tap_cell_says [tap_cell_lines $tap_cell_strap ".subckt strap BODY VDD\n.ends\n"] \
        "VSS  is a port of the layout, not of the schematic"
}

check "tap cell: a device in the layout fails" {
    fails { tap_cell_lines "$tap_cell_strap\ndevice msubckt sky130_fd_pr__nfet_01v8 0 0 1 1" }
}

check "tap cell: a device in the schematic fails" {
    fails { tap_cell_lines $tap_cell_strap ".subckt strap BODY VDD VSS\nXM1 VDD BODY VSS VSS sky130_fd_pr__nfet_01v8\n.ends\n" }
}

check "tap cell: a layout with subcells fails" {
    fails { tap_cell_lines "$tap_cell_strap\nuse bitcell cell_0_0 0 1 0 0 1 0" }
}

check "tap cell: resistance classes of another style fail" {
    fails { tap_cell_lines [string map {"120000 197000" "197000 120000"} $tap_cell_strap] }
}

check "tap cell: a node with a missing area field fails" {
    fails { tap_cell_lines [string map [list [tap_cell_node VDD 0 37228] [string range [tap_cell_node VDD 0 37228] 0 end-2]] $tap_cell_strap] }
}

check "tap cell: a tap area that is not a number fails" {
    fails { tap_cell_lines [string map {{40 18312 40} {40 18.3x 40}} $tap_cell_strap] }
}

check "tap cell: an unknown record fails" {
    fails { tap_cell_lines "$tap_cell_strap\nwire 1 2 3" }
}

check "tap cell: an unbalanced line fails" {
    fails { tap_cell_lines "$tap_cell_strap\nport \"VSS 3" }
}

check "tap cell: an empty .ext file fails" {
    fails { tap_cell_lines "" }
}

check "tap cell: a missing .ext file fails" {
    fails { tap_cell::check strap [file join $tap_cell_root none.ext] [file join $project_root xschem strap.sch] }
}

check "tap cell: a schematic without the subcircuit fails" {
    fails { tap_cell_lines $tap_cell_strap ".subckt other BODY VDD VSS\n.ends\n" }
}

check "tap cell: a subcircuit without .ends fails" {
    fails { tap_cell_lines $tap_cell_strap ".subckt strap BODY VDD VSS\n" }
}

# the command line exits 1 on a fault and on a missing input
check "tap cell: the command exits 1 on shorted ports and on a missing file" {
    set ext [case_file $tap_cell_root short.ext [string map [list [tap_cell_node VSS 17876 0] "[tap_cell_node VSS 17876 0]\nequiv \"VSS\" \"VDD\""] $tap_cell_strap]]
    set schematic [case_file $tap_cell_root strap.spice $tap_cell_schematic]
    set script [file join $project_root checks tap_cell.tcl]
    set short [catch {exec tclsh $script strap $ext $schematic} output]
    set missing [catch {exec tclsh $script strap [file join $tap_cell_root none.ext] $schematic}]
    expr {$short && $missing && [string match "*tap cell FAIL*" $output]}
}

file delete -force $tap_cell_root
