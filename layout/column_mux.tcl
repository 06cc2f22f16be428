source [file join [file dirname [file normalize [info script]]] periphery.tcl]

generate {periphery_draw column_mux [column_mux_floorplan]}
