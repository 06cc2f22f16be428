# the recovery test table with a reset time that is not a number
set size(reset_ns_ff) 0.37
set size(reset_ns_fs) 0.39
set size(reset_ns_sf) 0.44
set size(reset_ns_ss) 0.43ns
set size(reset_ns_tt) 0.39
