# Magic leaves with status 0 after a Tcl error, so an error leaves with status 1.
if {[catch {
    set layout [file join $env(LAYOUT_PATH) $env(CELL).mag]
    if {![file exists $layout]} {
        error "$layout is missing"
    }
    addpath $env(LAYOUT_PATH)
    load $env(CELL)
    select top cell
    extract do local
    extract all
} message]} {
    puts stderr "extract: $message"
    exit 1
}
quit -noprompt
