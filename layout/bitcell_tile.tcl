source [file join [file dirname [file normalize [info script]]] core.tcl]

generate {
    core bitcell_tile 2 2
    print_pitches bitcell_tile
}
