source [file join $project_root sizing body_driver.tcl]

check "body_driver: the inverter keeps the starting ratio to the clamp" {
    set sizes [body_driver::trial_sizes 8.0 4.0]
    expr {[dict get $sizes bd_inv_n_w] == 1.68 && [dict get $sizes bd_inv_p_w] == 3.36 && [dict get $sizes bd_pass_w] == 8.0}
}

check "body_driver: the inverter of a small clamp stays at the least width" {
    set sizes [body_driver::trial_sizes 1.0 0.42]
    expr {[dict get $sizes bd_inv_n_w] == 0.42 && [dict get $sizes bd_inv_p_w] == 0.84}
}

# a rise just within and just past the bound, at the first and at the last point
proc driver_figures {first last} {
    dict create {ss 100} [dict create rise_ns $first fall_ns 0.2 bound 0.3315] \
        {fs 100} [dict create rise_ns $last fall_ns 0.2 bound 0.2925]
}

check "body_driver: rises just within the bound at every point meet it" {
    body_driver::meets [driver_figures 0.3314 0.2924] rise
}

check "body_driver: a rise just past the bound at the first point misses" {
    expr {![body_driver::meets [driver_figures 0.3316 0.2924] rise]}
}

check "body_driver: a rise just past the bound at the last point misses" {
    expr {![body_driver::meets [driver_figures 0.3314 0.2926] rise]}
}

check "body_driver: a point that never settles misses" {
    expr {![body_driver::meets [driver_figures Inf 0.2] rise]}
}

check "body_driver: a third parallel run is refused" {
    fails { body_driver::parse_arguments {-jobs 3} }
}

check "body_driver: a point without a temperature is refused" {
    fails { body_driver::parse_arguments {-points {{ss 100} {fs}}} }
}

check "body_driver: a margin of the whole reset time is refused" {
    fails { body_driver::parse_arguments {-margin 1.0} }
}

check "body_driver: junctions placed neither on the taps nor along the strip are refused" {
    global project_root
    fails { body_driver::load [file join $project_root build mag row16_core.mag] [file join $project_root sizing sizing.tcl] middle }
}
