source [file join [file dirname [file normalize [info script]]] sense.tcl]

generate {sense_draw sense_amp [sense_amp_floorplan]}
