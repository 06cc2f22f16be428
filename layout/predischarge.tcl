source [file join [file dirname [file normalize [info script]]] periphery.tcl]

generate {periphery_draw predischarge [predischarge_floorplan]}
