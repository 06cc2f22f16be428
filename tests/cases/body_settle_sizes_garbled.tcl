# a reset time that is not a number
set size(reset_ns_ss) 0.51
set size(reset_ns_tt) 0.4.3
set size(vbb) 0.50
