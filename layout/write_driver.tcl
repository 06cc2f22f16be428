source [file join [file dirname [file normalize [info script]]] periphery.tcl]

generate {periphery_draw write_driver [write_driver_floorplan]}
