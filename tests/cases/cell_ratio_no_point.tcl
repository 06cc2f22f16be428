# search that finds no cell, as when no candidate has an assist that meets
# every row; main must print a FAIL line and exit non-zero
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] sizing cell_ratio.tcl]

proc cell_ratio::search {points vbb log} {
    error "cell_ratio: none of the 3 read candidates has an assist that meets every row"
}

exit [cell_ratio::main $argv]
