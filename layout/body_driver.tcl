source [file join [file dirname [file normalize [info script]]] periphery.tcl]

generate {periphery_draw body_driver [body_driver_floorplan]}
