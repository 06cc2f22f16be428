# a table without the body bias
set size(reset_ns_ss) 0.51
set size(reset_ns_tt) 0.43
